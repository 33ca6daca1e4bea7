# ----------------------------------------------------------------------
# centroid.test  Centroid check of pass arrays, mirrors and pairs
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set check [file join $root layout check centroid.tcl]

set scratch [scratch_folder centroid]

proc centroid_check {args} {
    run_check $::check {*}$args
}

proc check_file {file} {
    centroid_check -path $::leaf $file
}

# ----------------------------------------------------------------------
# Cells under test and their broken copies
# ----------------------------------------------------------------------

set built [file join $scratch built]
set build_output [magic_run $built {parameters finger_row pass_array} {
    foreach {name units sense} {pass_k8 8 1 pass_k8_two 8 2} {
        set parameters [dict create units $units sense $sense rows 3]
        if {[catch {pass_array::build $name $parameters [pwd]} message]} {
            puts "ERROR $message"
        } else {
            puts "MADE $message"
        }
    }
}]

set k8     [file join $built pass_k8.mag]
set k8_two [file join $built pass_k8_two.mag]
set row    [file join $cases pass_row.mag]
set abba   [file join $cases mirror_abba.mag]
set three  [file join $cases mirror_three.mag]
set cross  [file join $cases pair_cross.mag]
set four   [file join $cases mirror_four.mag]

# Copy of a cell under a new name, edited by a script that gets the
# text in the variable text
proc variant {source name script} {
    set text [read_text $source]
    eval $script
    set file [file join $::scratch variants $name.mag]
    file mkdir [file dirname $file]
    write_text $file $text
    return $file
}

# Moves an instance by dx and dy in file units of 0.005 um
proc move {text instance dx dy} {
    set pattern "(\nuse \\S+\\s+$instance\\M\[^\n\]*\n(?:\[^u\]\[^\n\]*\n)*?transform) (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (\\S+)\n"
    if {![regexp $pattern $text whole head a b c d e f]} {
        error "no instance $instance"
    }
    set moved "$head $a $b [expr {$c + $dx}] $d $e [expr {$f + $dy}]\n"
    string map [list $whole $moved] $text
}

# Removes an instance with its lines up to the next use or section
proc drop {text instance} {
    set pattern "\nuse \\S+\\s+$instance\\M\[^\n\]*\n(?:(?:timestamp|array|transform|box)\[^\n\]*\n)*"
    if {![regsub $pattern $text "\n" text]} {
        error "no instance $instance"
    }
    return $text
}

# Gives instances new names, taken as pairs of old and new name
proc relabel {text names} {
    foreach {old new} $names {
        if {![regsub "(\nuse \\S+\\s+)$old\\M" $text "\\1$new" text]} {
            error "no instance $old"
        }
    }
    return $text
}

# One pass-finger pitch in file units
set pass_pitch 178

test centroid-1.1 {both small pass arrays are built} -body {
    marked $build_output MADE
} -result {pass_k8 pass_k8_two}

# ----------------------------------------------------------------------
# Check, cells that hold
# ----------------------------------------------------------------------

test centroid-2.1 {built pass array with one sense finger holds} -body {
    check_file $k8
} -result {0 {centroid holds: pass_k8, 8 main and 1 sense fingers in 3 rows}}

test centroid-2.2 {built pass array with two sense fingers holds} -body {
    check_file $k8_two
} -result {0 {centroid holds: pass_k8_two, 8 main and 2 sense fingers in 3 rows}}

test centroid-2.3 {hand-drawn pass row holds} -body {
    check_file $row
} -result {0 {centroid holds: pass_row, 2 main and 1 sense fingers in 1 row}}

test centroid-2.4 {hand-drawn NMOS mirror ABBA in one row holds} -body {
    check_file $abba
} -result {0 {centroid holds: mirror_abba, 2 a and 2 b fingers in 1 row}}

test centroid-2.5 {hand-drawn PMOS pair AB over BA in two rows holds} -body {
    check_file $cross
} -result {0 {centroid holds: pair_cross, 2 a and 2 b fingers in 2 rows}}

test centroid-2.6 {hand-drawn mirror BACCAB of three devices holds} -body {
    check_file $three
} -result {0 {centroid holds: mirror_three, 2 a, 2 b and 2 c fingers in 1 row}}

test centroid-2.7 {hand-drawn mirror ABBABAAB of four-finger devices holds} -body {
    check_file $four
} -result {0 {centroid holds: mirror_four, 4 a and 4 b fingers in 1 row}}

test centroid-2.8 {one finger of four moved one grid step in x holds at a quarter step} -body {
    check_file [variant $four quarter_x {set text [move $text a_2 1 0]}]
} -result {0 {centroid holds: quarter_x, 4 a and 4 b fingers in 1 row}}

test centroid-2.9 {one finger of four moved one grid step in y holds at a quarter step} -body {
    check_file [variant $four quarter_y {set text [move $text b_3 0 -1]}]
} -result {0 {centroid holds: quarter_y, 4 a and 4 b fingers in 1 row}}

test centroid-2.10 {one main finger of eight moved one grid step holds} -body {
    check_file [variant $k8 main_step {set text [move $text main_2_1 1 0]}]
} -result {0 {centroid holds: main_step, 8 main and 1 sense fingers in 3 rows}}

test centroid-2.11 {instance names outside the pattern are ignored} -body {
    check_file [variant $abba ignored {
        set text [string map [list "<< end >>" "use nmos_unit  spare\ntransform 1 0 40000 0 1 0\n<< end >>"] $text]
    }]
} -result {0 {centroid holds: ignored, 2 a and 2 b fingers in 1 row}}

# ----------------------------------------------------------------------
# Check, broken cells
# ----------------------------------------------------------------------

test centroid-3.1 {sense finger one grid step off in x fails} -body {
    check_file [variant $k8 step_x {set text [move $text sense_1 1 0]}]
} -result {1 {centroid broken: step_x, centroid of sense is off that of main by (0.0050, 0.0000) um}}

test centroid-3.2 {sense finger one grid step off in y fails} -body {
    check_file [variant $k8 step_y {set text [move $text sense_1 0 -1]}]
} -result {1 {centroid broken: step_y, centroid of sense is off that of main by (0.0000, -0.0050) um}}

test centroid-3.3 {sense finger moved one pitch right fails} -body {
    check_file [variant $k8 right {set text [move $text sense_1 $::pass_pitch 0]}]
} -result {1 {centroid broken: right, centroid of sense is off that of main by (0.8900, 0.0000) um}}

test centroid-3.4 {sense finger moved one pitch left fails} -body {
    check_file [variant $k8 left {set text [move $text sense_1 -$::pass_pitch 0]}]
} -result {1 {centroid broken: left, centroid of sense is off that of main by (-0.8900, 0.0000) um}}

test centroid-3.5 {sense finger two grid steps off in x fails} -body {
    check_file [variant $k8 steps_x {set text [move $text sense_1 -2 0]}]
} -result {1 {centroid broken: steps_x, centroid of sense is off that of main by (-0.0100, 0.0000) um}}

test centroid-3.6 {sense finger two grid steps off in y fails} -body {
    check_file [variant $k8 steps_y {set text [move $text sense_1 0 2]}]
} -result {1 {centroid broken: steps_y, centroid of sense is off that of main by (0.0000, 0.0100) um}}

test centroid-3.7 {one of two sense fingers moved one pitch fails at half a pitch} -body {
    check_file [variant $k8_two two {set text [move $text sense_2 -$::pass_pitch 0]}]
} -result {1 {centroid broken: two, centroid of sense is off that of main by (-0.4450, 0.0000) um}}

test centroid-3.8 {main finger moved one pitch fails} -body {
    check_file [variant $k8 main {set text [move $text main_2_1 $::pass_pitch 0]}]
} -result {1 {centroid broken: main, centroid of sense is off that of main by (-0.1113, 0.0000) um}}

test centroid-3.9 {spacings of one then two pitches tie, and the row takes one pitch} -body {
    check_file [variant $row gap_right {
        set text [move $text main_0_2 $::pass_pitch 0]
        set text [move $text end_2 $::pass_pitch 0]
    }]
} -result {1 {centroid broken: gap_right, centroid of sense is off that of main by (-0.4450, 0.0000) um}}

test centroid-3.10 {spacings of two then one pitch tie, and the row takes one pitch} -body {
    check_file [variant $row gap_left {
        set text [move $text main_0_0 -$::pass_pitch 0]
        set text [move $text end_1 -$::pass_pitch 0]
    }]
} -result {1 {centroid broken: gap_left, centroid of sense is off that of main by (0.4450, 0.0000) um}}

test centroid-3.11 {whole mirror device one grid step off in x fails against both others} -body {
    check_file [variant $three device_x {
        set text [move $text c_1 1 0]
        set text [move $text c_2 1 0]
    }]
} -result {1 {centroid broken: device_x, centroid of c is off that of a by (0.0050, 0.0000) um, and centroid of c is off that of b by (0.0050, 0.0000) um}}

test centroid-3.12 {whole mirror device one grid step off in y fails against both others} -body {
    check_file [variant $three device_y {
        set text [move $text a_1 0 1]
        set text [move $text a_2 0 1]
    }]
} -result {1 {centroid broken: device_y, centroid of b is off that of a by (0.0000, -0.0050) um, and centroid of c is off that of a by (0.0000, -0.0050) um}}

test centroid-3.13 {whole pair device one grid step off in y fails} -body {
    check_file [variant $cross pair_y {
        set text [move $text b_1 0 -1]
        set text [move $text b_2 0 -1]
    }]
} -result {1 {centroid broken: pair_y, centroid of b is off that of a by (0.0000, -0.0050) um}}

test centroid-3.14 {device a left of device b fails} -body {
    check_file [variant $abba a_left {set text [relabel $text {b_1 a_3 a_2 b_3}]}]
} -result {1 {centroid broken: a_left, centroid of b is off that of a by (40.8800, 0.0000) um}}

test centroid-3.15 {device b left of device a fails} -body {
    check_file [variant $abba b_left {set text [relabel $text {a_1 b_3 b_2 a_3}]}]
} -result {1 {centroid broken: b_left, centroid of b is off that of a by (-40.8800, 0.0000) um}}

test centroid-3.16 {of three devices, two half steps apart break only their own pair} -body {
    check_file [variant $three one_pair {
        set text [move $text a_1 1 0]
        set text [move $text c_1 -1 0]
    }]
} -result {1 {centroid broken: one_pair, centroid of c is off that of a by (-0.0050, 0.0000) um}}

test centroid-3.17 {mirror row without its left end dummy fails} -body {
    check_file [variant $abba no_left {set text [drop $text end_1]}]
} -result {1 {centroid broken: no_left, row 1 (y = 1.095 um) has no end dummy on its left}}

test centroid-3.18 {upper pair row without its right end dummy fails} -body {
    check_file [variant $cross no_right {set text [drop $text end_4]}]
} -result {1 {centroid broken: no_right, row 2 (y = 8.835 um) has no end dummy on its right}}

test centroid-3.19 {bottom pass row without its left end dummy fails} -body {
    check_file [variant $k8 pass_no_left {set text [drop $text end_1]}]
} -result {1 {centroid broken: pass_no_left, row 1 (y = 2.095 um) has no end dummy on its left}}

test centroid-3.20 {top pass row without its right end dummy fails} -body {
    check_file [variant $k8 pass_no_right {set text [drop $text end_6]}]
} -result {1 {centroid broken: pass_no_right, row 3 (y = 11.935 um) has no end dummy on its right}}

test centroid-3.21 {end dummy one grid step out fails} -body {
    check_file [variant $k8 dummy_out {set text [move $text end_4 1 0]}]
} -result {1 {centroid broken: dummy_out, row 2 (y = 7.015 um) has no end dummy on its right}}

test centroid-3.22 {every broken rule is named} -body {
    check_file [variant $k8 both {
        set text [drop $text end_3]
        set text [move $text sense_1 $::pass_pitch 0]
    }]
} -result {1 {centroid broken: both, row 2 (y = 7.015 um) has no end dummy on its left, and centroid of sense is off that of main by (0.8900, 0.0000) um}}

# In a row of four, an inner finger off pitch makes all three spacings
# differ, and the least of them is taken as the pitch
test centroid-3.23 {inner finger of a short row one grid step off fails on its end dummies} -body {
    check_file [variant $abba short_row {set text [move $text b_1 1 0]}]
} -result {1 {centroid broken: short_row, row 1 (y = 1.095 um) has no end dummy on its left, and row 1 (y = 1.095 um) has no end dummy on its right}}

# ----------------------------------------------------------------------
# Check, no decision
# ----------------------------------------------------------------------

test centroid-4.1 {missing file fails} -body {
    check_file [file join $cases pass_absent.mag]
} -match glob -result {2 {centroid check failed: no file *pass_absent.mag}}

test centroid-4.2 {garbled transform fails} -body {
    check_file [file join $cases pass_garbled.mag]
} -match glob -result {2 {centroid check failed: *'17eight' is not an integer}}

test centroid-4.3 {file cut short before its end line fails} -body {
    check_file [file join $cases pass_truncated.mag]
} -match glob -result {2 {centroid check failed: *no '<< end >>' line}}

test centroid-4.4 {mirror of one device fails} -body {
    check_file [variant $abba one_device {set text [relabel $text {b_1 a_3 b_2 a_4}]}]
} -result {2 {centroid check failed: one_device has fewer than two devices (a), so no centroids can be compared}}

test centroid-4.5 {pass array without its sense finger fails} -body {
    check_file [variant $k8 no_sense {set text [drop $text sense_1]}]
} -result {2 {centroid check failed: no_sense has fewer than two devices (main), so no centroids can be compared}}

test centroid-4.6 {pass array whose main fingers are named outside the pattern fails} -body {
    check_file [variant $k8 no_main {regsub -all {main_} $text {Main_} text}]
} -result {2 {centroid check failed: no_main has fewer than two devices (sense), so no centroids can be compared}}

test centroid-4.7 {row of filler fingers only fails} -body {
    check_file [variant $abba fillers {set text [relabel $text {a_1 off_1 b_1 off_2 b_2 off_3 a_2 off_4}]}]
} -result {2 {centroid check failed: fillers has fewer than two devices (none), so no centroids can be compared}}

test centroid-4.8 {missing leaf fails} -body {
    check_file [variant $k8 no_leaf {regsub -all {use pmos_unit_pass } $text {use pmos_unit_gone } text}]
} -match glob -result {2 {centroid check failed: subcell pmos_unit_gone not found *}}

test centroid-4.9 {arrayed finger fails} -body {
    check_file [variant $k8 arrayed {
        regsub {(\nuse \S+\s+main_0_1\M[^\n]*\n)} $text "\\1array 0 1 178 0 0 0\n" text
    }]
} -result {2 {centroid check failed: instance main_0_1 is an array, whose fingers cannot be told apart}}

test centroid-4.10 {row of one finger fails} -body {
    check_file [variant $k8 lone {
        foreach instance {off_3 main_1_0 off_4 main_1_4} {
            set text [drop $text $instance]
        }
    }]
} -result {2 {centroid check failed: row 2 (y = 7.015 um) has no two fingers apart, so its pitch is unknown}}

test centroid-4.11 {no cell named fails} -body {
    centroid_check -path $leaf
} -result {2 {centroid check failed: usage: centroid.tcl ?-path DIR ...? CELL.mag}}

test centroid-4.12 {path option without a folder fails} -body {
    centroid_check $abba -path
} -result {2 {centroid check failed: usage: centroid.tcl ?-path DIR ...? CELL.mag}}

file delete -force $scratch
cleanupTests
