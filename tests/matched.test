# ----------------------------------------------------------------------
# matched.test  Mirror and pair tilers and their shared rows
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set scratch [scratch_folder matched]

# Placement and schematic need no Magic
foreach tiler {parameters finger_row matched mirror pair} {
    source [file join $tile $tiler.tcl]
}

# Rows of a placement as EDGE:fingers
proc pattern {layout} {
    set found {}
    foreach row [dict get $layout rows] {
        lappend found "[dict get $row edge]:[join [dict get $row fingers] {}]"
    }
    return $found
}

proc mirror_rows {device fingers order rows} {
    pattern [mirror::layout [dict create device $device fingers $fingers order $order rows $rows]]
}

proc pair_rows {device fingers rows} {
    pattern [pair::layout [dict create device $device fingers $fingers rows $rows]]
}

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "accepted"
}

# ----------------------------------------------------------------------
# Row patterns
# ----------------------------------------------------------------------

test matched-1.1 {1:1 in one ABBA row ends on the drains of a} -body {
    mirror_rows nmos 2,2 abba 1
} -result {D:abba}

test matched-1.2 {1:1 in two ABAB rows forms a cross} -body {
    mirror_rows nmos 2,2 abab 2
} -result {D:ab D:ba}

test matched-1.3 {1:4 in one ABBA row holds a in the middle between source ends} -body {
    mirror_rows nmos 2,8 abba 1
} -result {S:bbbbaabbbb}

test matched-1.4 {1:4 in two ABAB rows turns the second row end for end} -body {
    mirror_rows nmos 2,8 abab 2
} -result {D:abbbb S:bbbba}

test matched-1.5 {1:2 in two ABAB rows} -body {
    mirror_rows pmos 2,4 abab 2
} -result {D:abb S:bba}

test matched-1.6 {three devices in one ABBA row} -body {
    mirror_rows nmos 2,4,2 abba 1
} -result {D:abbccbba}

test matched-1.7 {pair in one row alternates its drain columns} -body {
    list [pair_rows pmos 2 1] [pair_rows pmos 4 1]
} -result {D:abba D:abbaabba}

test matched-1.8 {pair in two rows swaps a and b in the second} -body {
    list [pair_rows pmos 2 2] [pair_rows pmos 6 2]
} -result {{D:ab D:ba} {D:abbaab D:baabba}}

# ----------------------------------------------------------------------
# Centroids of the placements
# ----------------------------------------------------------------------

# Centroid of each device in finger positions and rows, counted here
# apart from the tiler's own check
proc centroids {layout} {
    set sums [dict create]
    set row_number 0
    foreach row [dict get $layout rows] {
        set position 0
        foreach device [dict get $row fingers] {
            incr position
            dict lappend sums $device [list $position $row_number]
        }
        incr row_number
    }
    set found {}
    foreach device [lsort [dict keys $sums]] {
        set x 0.0
        set y 0.0
        foreach item [dict get $sums $device] {
            set x [expr {$x + [lindex $item 0]}]
            set y [expr {$y + [lindex $item 1]}]
        }
        set count [llength [dict get $sums $device]]
        lappend found $device [format %.3f [expr {$x / $count}]] [format %.3f [expr {$y / $count}]]
    }
    return $found
}

test matched-2.1 {every accepted mirror puts its devices on one centroid} -body {
    set found {}
    foreach {fingers order rows} {2,2 abba 1  2,2 abab 2  2,8 abba 1  2,8 abab 2
                                  2,4 abab 2  2,4,2 abba 1  4,4 abba 2} {
        set layout [mirror::layout [dict create device nmos fingers $fingers order $order rows $rows]]
        set points {}
        foreach {device x y} [centroids $layout] {
            lappend points [list $x $y]
        }
        lappend found [llength [lsort -unique $points]]
    }
    set found
} -result {1 1 1 1 1 1 1}

test matched-2.2 {every accepted pair puts a and b on one centroid} -body {
    set found {}
    foreach {fingers rows} {2 1  4 1  2 2  4 2  6 2} {
        lappend found [centroids [pair::layout [dict create device pmos fingers $fingers rows $rows]]]
    }
    set found
} -result {{a 2.500 0.000 b 2.500 0.000} {a 4.500 0.000 b 4.500 0.000} {a 1.500 0.500 b 1.500 0.500} {a 2.500 0.500 b 2.500 0.500} {a 3.500 0.500 b 3.500 0.500}}

# A hand-made layout of two devices in one row, in the given order
proc lone_row {fingers} {
    dict create kind nmos devices {a b} drains {a DA b DB} gates {a G b G} \
        ports {DA DB G S} rows [list [dict create edge D fingers $fingers]]
}

test matched-2.3 {unequal centroids are refused in both orders} -body {
    list [refusal {matched::check [lone_row {a b}]}] [refusal {matched::check [lone_row {b a}]}]
} -result {{matched: devices a and b do not share a centroid in this placement} {matched: devices a and b do not share a centroid in this placement}}

# A hand-made layout of two rows, each of one device
proc stacked_rows {lower upper} {
    dict create kind nmos devices {a b} drains {a DA b DB} gates {a G b G} \
        ports {DA DB G S} rows [list [dict create edge S fingers [list $lower $lower]] \
                                    [dict create edge S fingers [list $upper $upper]]]
}

test matched-2.4 {centroids one row apart are refused in both orders} -body {
    list [refusal {matched::check [stacked_rows a b]}] [refusal {matched::check [stacked_rows b a]}]
} -result {{matched: devices a and b do not share a centroid in this placement} {matched: devices a and b do not share a centroid in this placement}}

# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

test matched-3.1 {ABAB in one row of 1:1 is refused} -body {
    refusal {mirror_rows nmos 2,2 abab 1}
} -result {matched: devices a and b do not share a centroid in this placement}

test matched-3.2 {single fingers cannot stand ABBA} -body {
    refusal {mirror_rows nmos 1,1 abba 1}
} -result {mirror: counts 1 1 in a row cannot be placed mirror symmetric in drain groups of two}

test matched-3.3 {1:2 of one reference finger a row is refused in ABBA} -body {
    refusal {mirror_rows nmos 2,4 abba 2}
} -result {mirror: counts 1 2 in a row cannot be placed mirror symmetric in drain groups of two}

test matched-3.4 {one device is not a mirror} -body {
    refusal {mirror_rows nmos 4 abba 1}
} -result {mirror: a mirror needs two devices or more, not 1}

test matched-3.5 {odd count in two rows is refused} -body {
    refusal {mirror_rows nmos 3,3 abab 2}
} -result {mirror: device a has 3 fingers, which 2 rows cannot share equally}

test matched-3.6 {three odd counts cannot all end an ABAB row} -body {
    refusal {mirror_rows nmos 1,1,1 abab 1}
} -result {mirror: 3 devices have an odd count in a row, at most two can end it}

test matched-3.7 {pair with odd fingers in one row, or per row, is refused} -body {
    list [refusal {pair_rows pmos 3 1}] [refusal {pair_rows pmos 3 2}]
} -result {{pair: fingers must be even in one row, so that the row is mirror symmetric, not '3'} {pair: 3 fingers per device cannot be shared equally by 2 rows}}

test matched-3.8 {drain column between two devices is refused} -body {
    refusal {matched::column_nets [lone_row {a b}] [dict create edge S fingers {a b}]}
} -result {matched: drain column 2 joins devices a and b}

test matched-3.9 {missing key is refused by the tilers} -body {
    list [refusal {mirror::layout {device nmos fingers 2,2 order abba}}] \
         [refusal {pair::layout {device pmos rows 1}}]
} -result {{mirror: parameter 'rows' is missing} {pair: parameter 'fingers' is missing}}

# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

# Device lines of a written schematic as {name drain gate source body}
proc devices {file model} {
    set found {}
    foreach line [split [read_text $file] \n] {
        if {[regexp "^X(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+$model\\s" $line -> \
                name drain gate source body]} {
            lappend found [list $name $drain $gate $source $body]
        }
    }
    return $found
}

proc mirror_schematic {name fingers order rows {device nmos}} {
    set file [file join $::scratch $name.spice]
    mirror::schematic $name [dict create device $device fingers $fingers order $order rows $rows] \
        $file B
    return $file
}

test matched-4.1 {1:4 subcircuit ports, sizes and no m=} -body {
    set text [read_text [mirror_schematic mirror_n1x4_ring 2,8 abba 1]]
    list [regexp -inline -line {^\.subckt .*$} $text] \
        [llength [regexp -all -inline -line {sg13_hv_nmos w=2u l=20u ng=1$} $text]] \
        [regexp {m=} $text]
} -result {{{.subckt mirror_n1x4_ring DA DB G S B}} 12 0}

test matched-4.2 {end dummies on source ends are off with every pin on S} -body {
    set found {}
    foreach device [devices [mirror_schematic ends_s 2,8 abba 1] sg13_hv_nmos] {
        if {[string match end_* [lindex $device 0]]} {
            lappend found $device
        }
    }
    set found
} -result {{end_1 S S S B} {end_2 S S S B}}

test matched-4.3 {end dummies on drain ends share the drain of a} -body {
    set found {}
    foreach device [devices [mirror_schematic ends_d 2,2 abba 1 pmos] sg13_hv_pmos] {
        if {[string match end_* [lindex $device 0]]} {
            lappend found $device
        }
    }
    set found
} -result {{end_1 DA S S B} {end_2 DA S S B}}

test matched-4.4 {active fingers drive their own drain from G and S} -body {
    set found [dict create]
    foreach device [devices [mirror_schematic fingers 2,8 abab 2] sg13_hv_nmos] {
        lassign $device name drain gate source body
        if {![string match end_* $name]} {
            dict lappend found [string index $name 0] [list $drain $gate $source]
        }
    }
    list [lsort -unique [dict get $found a]] [llength [dict get $found a]] \
         [lsort -unique [dict get $found b]] [llength [dict get $found b]]
} -result {{{DA G S}} 2 {{DB G S}} 8}

test matched-4.5 {pair fingers take GA and GB} -body {
    set file [file join $scratch pair_p_ring.spice]
    pair::schematic pair_p_ring {device pmos fingers 2 rows 2} $file B
    set text [read_text $file]
    set found {}
    foreach device [devices $file sg13_hv_pmos] {
        lappend found [join $device]
    }
    list [regexp -inline -line {^\.subckt .*$} $text] $found
} -result {{{.subckt pair_p_ring DA DB GA GB S B}} {{end_1 DA S S B} {a_1 DA GA S B} {b_1 DB GB S B} {end_2 DB S S B} {end_3 DB S S B} {b_2 DB GB S B} {a_2 DA GA S B} {end_4 DA S S B}}}

# ----------------------------------------------------------------------
# Cells built in Magic
# ----------------------------------------------------------------------

set built [file join $scratch built]
set build_output [magic_run $built {parameters finger_row matched mirror pair} {
    foreach {name tiler parameters} {
        mirror_abba  mirror {device nmos fingers 2,2 order abba rows 1}
        mirror_three mirror {device nmos fingers 2,4,2 order abba rows 1}
        mirror_four  mirror {device nmos fingers 4,4,4,4 order abba rows 1}
        pair_cross   pair   {device pmos fingers 2 rows 2}
    } {
        if {[catch {${tiler}::build $name $parameters [pwd]} message]} {
            puts "ERROR $message"
        } else {
            puts "MADE $message"
        }
    }
}]

proc instance_names {file cell} {
    set names {}
    foreach {whole name} [regexp -all -inline -line "^use $cell\\s+(\\S+)" [read_text $file]] {
        lappend names $name
    }
    lsort $names
}

proc port_labels {file} {
    set ports {}
    foreach {whole text index} [regexp -all -inline {rlabel \S+ [-0-9 ]+ (\S+)\nport (\d+)} \
            [read_text $file]] {
        lappend ports $index $text
    }
    return $ports
}

test matched-5.1 {mirrors of two and three devices and the pair are built} -body {
    marked $build_output MADE
} -result {mirror_abba mirror_three pair_cross}

test matched-5.2 {four drain straps do not fit across the NMOS unit} -body {
    list [marked $build_output ERROR] [file exists [file join $built mirror_four.mag]]
} -result {{{matched: 4 drain straps do not fit across the 'nmos_unit' diffusion}} 0}

test matched-5.3 {built mirror holds the schematic's fingers by name} -body {
    set file [mirror_schematic mirror_three 2,4,2 abba 1]
    set names {}
    foreach device [devices $file sg13_hv_nmos] {
        lappend names [lindex $device 0]
    }
    expr {[instance_names [file join $built mirror_three.mag] nmos_unit] eq [lsort $names]}
} -result 1

test matched-5.4 {built cells label their ports in schematic order} -body {
    list [port_labels [file join $built mirror_three.mag]] \
         [port_labels [file join $built pair_cross.mag]]
} -result {{1 DA 2 DB 3 DC 4 G 5 S} {1 DA 2 DB 3 GA 4 GB 5 S}}

proc centroid_check {file} {
    run_check [file join $::root layout check centroid.tcl] -path $::leaf $file
}

test matched-5.5 {centroid check holds on every built cell} -body {
    set found {}
    foreach name {mirror_abba mirror_three pair_cross} {
        lappend found [centroid_check [file join $built $name.mag]]
    }
    join $found \n
} -result {0 {centroid holds: mirror_abba, 2 a and 2 b fingers in 1 row}
0 {centroid holds: mirror_three, 2 a, 4 b and 2 c fingers in 1 row}
0 {centroid holds: pair_cross, 2 a and 2 b fingers in 2 rows}}

file delete -force $scratch
cleanupTests
