# ----------------------------------------------------------------------
# mirror.tcl  Common-centroid current mirrors of unit fingers
# ----------------------------------------------------------------------

# Usage, in Magic after the caller has set its search path:
#     addpath layout/leaf
#     set parameters [parameters::read layout/params/mirror_n1x4.params [mirror::schema]]
#     mirror::build mirror_n1x4 $parameters build/mag
#     mirror::schematic mirror_n1x4_ring $parameters build/schematic/mirror_n1x4_ring.spice B
#
# Devices are named a, b, c and so on in the order of the fingers list,
# and each drives its own drain port DA, DB, DC. All share the gate G
# and the source S. Two neighbouring fingers share a drain column, so
# the tiler places fingers in drain groups of two, with a single finger
# only where a row ends on a drain column.

foreach needed {parameters finger_row matched} {
    if {![namespace exists ::$needed]} {
        source [file join [file dirname [file normalize [info script]]] $needed.tcl]
    }
}

namespace eval mirror {
    namespace export schema layout build schematic
}

# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

proc mirror::schema {} {
    dict create \
        device  {nmos pmos} \
        fingers counts \
        order   {abba abab} \
        rows    {1 2}
}

# ----------------------------------------------------------------------
# Row patterns
# ----------------------------------------------------------------------

# Groups of each device spread evenly along a line, ties going to the
# device named first
proc mirror::interleave {groups} {
    set items {}
    set index 0
    dict for {device count} $groups {
        for {set k 0} {$k < $count} {incr k} {
            lappend items [list [expr {(2.0 * $k + 1) / (2.0 * $count)}] $index $device]
        }
        incr index
    }
    set order {}
    foreach item [lsort -real -index 0 [lsort -integer -index 1 $items]] {
        lappend order [lindex $item 2]
    }
    return $order
}

proc mirror::doubled {groups} {
    set fingers {}
    foreach device $groups {
        lappend fingers $device $device
    }
    return $fingers
}

# Group counts of whole drain groups, or "" when a count is odd
proc mirror::halved {counts} {
    set groups [dict create]
    dict for {device count} $counts {
        if {$count % 2 != 0} {
            return ""
        }
        dict set groups $device [expr {$count / 2}]
    }
    return $groups
}

# A palindrome of groups, the one device with an odd count in the middle
proc mirror::palindrome {groups} {
    set half   [dict create]
    set middle {}
    dict for {device count} $groups {
        dict set half $device [expr {$count / 2}]
        if {$count % 2 != 0} {
            lappend middle $device
        }
    }
    if {[llength $middle] > 1} {
        return ""
    }
    set side [interleave $half]
    concat $side $middle [lreverse $side]
}

# ABBA row, mirror symmetric about its middle. It ends on source
# columns where every count is even, or else on the drain columns of
# one device's outer fingers.
proc mirror::symmetric {counts} {
    set groups [halved $counts]
    if {$groups ne ""} {
        set pattern [palindrome $groups]
        if {$pattern ne ""} {
            return [dict create edge S fingers [doubled $pattern]]
        }
    }
    dict for {end count} $counts {
        if {$count < 2} {
            continue
        }
        set rest $counts
        dict set rest $end [expr {$count - 2}]
        set groups [halved $rest]
        if {$groups eq ""} {
            continue
        }
        set pattern [palindrome $groups]
        if {$pattern ne ""} {
            return [dict create edge D fingers [concat $end [doubled $pattern] $end]]
        }
    }
    error "mirror: counts [dict values $counts] in a row cannot be placed mirror\
           symmetric in drain groups of two"
}

# ABAB row, groups spread evenly, the odd finger of up to two devices
# standing alone at the row's ends
proc mirror::alternating {counts} {
    set odd  {}
    set rest [dict create]
    dict for {device count} $counts {
        if {$count % 2 != 0} {
            lappend odd $device
            incr count -1
        }
        dict set rest $device [expr {$count / 2}]
    }
    if {[llength $odd] > 2} {
        error "mirror: [llength $odd] devices have an odd count in a row, at most two\
               can end it"
    }
    set fingers [doubled [interleave $rest]]
    if {[llength $odd] == 0} {
        return [dict create edge S fingers $fingers]
    }
    dict create edge D fingers [concat [lindex $odd 0] $fingers [lrange $odd 1 end]]
}

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

proc mirror::layout {parameters} {
    foreach key [dict keys [schema]] {
        if {![dict exists $parameters $key]} {
            error "mirror: parameter '$key' is missing"
        }
    }
    set counts [split [dict get $parameters fingers] ,]
    set rows   [dict get $parameters rows]
    if {[llength $counts] < 2} {
        error "mirror: a mirror needs two devices or more, not [llength $counts]"
    }
    if {[llength $counts] > 26} {
        error "mirror: at most 26 devices can be named"
    }

    # Devices and nets
    set devices {}
    set drains  [dict create]
    set gates   [dict create]
    set per_row [dict create]
    foreach count $counts letter [split abcdefghijklmnopqrstuvwxyz ""] {
        if {$count eq ""} {
            break
        }
        if {$count % $rows != 0} {
            error "mirror: device $letter has $count fingers, which $rows rows cannot share equally"
        }
        lappend devices $letter
        dict set drains  $letter D[string toupper $letter]
        dict set gates   $letter G
        dict set per_row $letter [expr {$count / $rows}]
    }
    set ports [concat [dict values $drains] G S]

    # Rows, the second one the first turned end for end in ABAB order
    if {[dict get $parameters order] eq "abba"} {
        set row [symmetric $per_row]
        set row_list [lrepeat $rows $row]
    } else {
        set row [alternating $per_row]
        set row_list [list $row]
        if {$rows == 2} {
            set fingers [dict get $row fingers]
            set last [matched::column_type [dict get $row edge] [expr {[llength $fingers] + 1}]]
            lappend row_list [dict create edge $last fingers [lreverse $fingers]]
        }
    }

    matched::check [dict create kind [dict get $parameters device] devices $devices \
        drains $drains gates $gates ports $ports rows $row_list]
}

# ----------------------------------------------------------------------
# Cell and schematic
# ----------------------------------------------------------------------

proc mirror::build {name parameters {folder .}} {
    matched::build $name [layout $parameters] $folder
}

proc mirror::schematic {name parameters file body} {
    set ratio [string map {, :} [dict get $parameters fingers]]
    set kind  [string toupper [dict get $parameters device]]
    matched::schematic $name [layout $parameters] $file $body \
        "$kind mirror of fingers $ratio in its guard ring" [list \
        "Generated by layout/tile/mirror.tcl for device [dict get $parameters device],\
         fingers [dict get $parameters fingers], order [dict get $parameters order]\
         and rows [dict get $parameters rows]." \
        "One line per finger, end dummies included."]
}
