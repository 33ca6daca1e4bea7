# ----------------------------------------------------------------------
# centroid.tcl  Common centroids and end dummies of matched cells
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] ring.tcl]

namespace eval centroid {

    # Centroids must differ by less than one grid step, in pm
    variable tolerance 5000

    # Roles that name no device
    variable end_role    end
    variable filler_role off
}

# ----------------------------------------------------------------------
# Placed instances
# ----------------------------------------------------------------------

# Bounding box of a cell and its subcells in pm, wells and markers left out
proc centroid::bounds {file} {
    set taps   {}
    set others {}
    ring::flatten $file {1 0 0 0 1 0} {} taps others
    set boxes [concat $taps $others]
    if {[llength $boxes] == 0} {
        ring::fail "cell [file rootname [file tail $file]] has no geometry"
    }
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
         [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# Instances of the top cell by role, each a dict of name and placed box in pm
proc centroid::instances {file} {
    set cell       [ring::parse $file]
    set scale      [dict get $cell scale]
    set found      [dict create]
    set leaf_boxes [dict create]

    foreach use [dict get $cell uses] {
        set name [dict get $use name]
        if {![regexp {^([a-z]+)_.} $name -> role]} {
            continue
        }
        if {[dict get $use array] ne {0 0 0 0 0 0}} {
            ring::fail "instance $name is an array, whose fingers cannot be told apart"
        }

        # Magic writes a leaf's folder on its first use only
        set leaf [dict get $use cell]
        if {![dict exists $leaf_boxes $leaf]} {
            set child [ring::find_cell $leaf [dict get $cell folder] [dict get $use hint]]
            dict set leaf_boxes $leaf [bounds $child]
        }
        lassign [dict get $use transform] a b c d e f
        set transform [list $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]]
        set box [ring::place $transform [dict get $leaf_boxes $leaf] 1]
        dict lappend found $role [dict create name $name box $box]
    }
    return $found
}

proc centroid::centre {instance} {
    lassign [dict get $instance box] x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
}

proc centroid::um {picometres} {
    format %.4f [expr {$picometres / 1.0e6}]
}

# ----------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------

# Finger count and the sums of twice the box centres, in integer pm
proc centroid::sums {fingers} {
    set sum_x 0
    set sum_y 0
    foreach finger $fingers {
        lassign [dict get $finger box] x0 y0 x1 y1
        incr sum_x [expr {$x0 + $x1}]
        incr sum_y [expr {$y0 + $y1}]
    }
    list [llength $fingers] $sum_x $sum_y
}

# Every pair of devices, the earlier name in sort order first. The
# differences are compared in integers, so that a mean over three
# fingers cannot round a difference of exactly one step to just below it.
proc centroid::pairs {found devices} {
    variable tolerance
    set totals [dict create]
    foreach device $devices {
        dict set totals $device [sums [dict get $found $device]]
    }

    set broken {}
    set later  $devices
    foreach first $devices {
        set later [lrange $later 1 end]
        lassign [dict get $totals $first] count_1 x_1 y_1
        foreach second $later {
            lassign [dict get $totals $second] count_2 x_2 y_2
            set scale [expr {2 * $count_1 * $count_2}]
            set dx    [expr {$count_1 * $x_2 - $count_2 * $x_1}]
            set dy    [expr {$count_1 * $y_2 - $count_2 * $y_1}]
            if {abs($dx) >= $tolerance * $scale || abs($dy) >= $tolerance * $scale} {
                lappend broken "centroid of $second is off that of $first by\
                    ([um [expr {double($dx) / $scale}]], [um [expr {double($dy) / $scale}]]) um"
            }
        }
    }
    return $broken
}

# ----------------------------------------------------------------------
# Rows and end dummies
# ----------------------------------------------------------------------

# Fingers whose boxes overlap in y form one row. Returns the rows from
# the bottom, each a dict of span {y0 y1} and the finger centres in x.
proc centroid::rows {fingers} {
    set ordered {}
    foreach finger $fingers {
        lassign [dict get $finger box] x0 y0 x1 y1
        lappend ordered [list $y0 $y1 [lindex [centre $finger] 0]]
    }
    set rows {}
    set row {}
    foreach item [lsort -integer -index 0 $ordered] {
        lassign $item y0 y1 x
        if {$row ne {} && $y0 < [lindex [dict get $row span] 1]} {
            dict set row span [list [lindex [dict get $row span] 0] \
                [expr {max($y1, [lindex [dict get $row span] 1])}]]
            dict lappend row xs $x
        } else {
            if {$row ne {}} {
                lappend rows $row
            }
            set row [dict create span [list $y0 $y1] xs [list $x]]
        }
    }
    lappend rows $row
    return $rows
}

# The end dummy of a row's side stands one pitch past its outermost
# finger. The pitch is the spacing that neighbours in the row have most
# often, the least of those if several tie, so that one misplaced finger
# does not change it. Messages number the rows from 1 at the bottom.
proc centroid::row_ends {rows dummies} {
    set broken {}
    set number 0
    foreach row $rows {
        lassign [dict get $row span] row_y0 row_y1
        set xs [lsort -real [dict get $row xs]]
        set where "row [incr number] (y = [format %.3f [expr {($row_y0 + $row_y1) / 2.0e6}]] um)"

        # Pitch
        set counts [dict create]
        foreach x [lrange $xs 0 end-1] next [lrange $xs 1 end] {
            if {$next > $x} {
                dict incr counts [expr {$next - $x}]
            }
        }
        if {[dict size $counts] == 0} {
            ring::fail "$where has no two fingers apart, so its pitch is unknown"
        }
        set ranked [lsort -real -stride 2 -index 0 $counts]
        set pitch  [lindex [lsort -integer -decreasing -stride 2 -index 1 $ranked] 0]

        # Dummies at both ends
        set left  [expr {[lindex $xs 0] - $pitch}]
        set right [expr {[lindex $xs end] + $pitch}]
        foreach side {left right} {
            set wanted [set $side]
            set found 0
            foreach dummy $dummies {
                lassign [dict get $dummy box] x0 y0 x1 y1
                if {$y0 < $row_y1 && $y1 > $row_y0 && [lindex [centre $dummy] 0] == $wanted} {
                    set found 1
                }
            }
            if {!$found} {
                lappend broken "$where has no end dummy on its $side"
            }
        }
    }
    return $broken
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

proc centroid::main {arguments} {
    variable end_role
    variable filler_role
    set usage "usage: centroid.tcl ?-path DIR ...? CELL.mag"
    set file ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word eq "-path"} {
            if {[llength $arguments] == 0} {
                ring::fail $usage
            }
            set arguments [lassign $arguments folder]
            lappend ring::search_path $folder
        } elseif {$file eq "" && ![string match -* $word]} {
            set file $word
        } else {
            ring::fail $usage
        }
    }
    if {$file eq ""} {
        ring::fail $usage
    }

    # Devices
    set name    [file rootname [file tail $file]]
    set found   [instances [file normalize $file]]
    set devices {}
    foreach role [lsort [dict keys $found]] {
        if {$role ni [list $end_role $filler_role]} {
            lappend devices $role
        }
    }
    if {[llength $devices] < 2} {
        set listed [expr {[llength $devices] == 0 ? "none" : [lindex $devices 0]}]
        ring::fail "$name has fewer than two devices ($listed), so no centroids can be compared"
    }

    # End dummies
    set fingers {}
    foreach role [concat $devices $filler_role] {
        if {[dict exists $found $role]} {
            lappend fingers {*}[dict get $found $role]
        }
    }
    set dummies {}
    if {[dict exists $found $end_role]} {
        set dummies [dict get $found $end_role]
    }
    set rows   [rows $fingers]
    set broken [row_ends $rows $dummies]

    # Centroids
    lappend broken {*}[pairs $found $devices]

    # Verdict
    if {[llength $broken] > 0} {
        puts "centroid broken: $name, [join $broken {, and }]"
        return 1
    }
    set counts {}
    foreach device $devices {
        lappend counts "[llength [dict get $found $device]] $device"
    }
    set row_count [llength $rows]
    puts "centroid holds: $name, [join [lrange $counts 0 end-1] {, }] and [lindex $counts end]\
          fingers in $row_count [expr {$row_count == 1 ? "row" : "rows"}]"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {centroid::main $argv} status]} {
        puts "centroid check failed: $status"
        exit 2
    }
    exit $status
}
