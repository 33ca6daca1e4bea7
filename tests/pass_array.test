# ----------------------------------------------------------------------
# pass_array.test  Pass-array tiler, schematic and check
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root layout check pass_array.tcl]
set tile  [file join $root layout tile]
set leaf  [file join $root layout leaf]
set cases [file join $root tests cases]

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary pass_test_[pid]]
file mkdir $scratch

# Placement and schematic need no Magic
source [file join $tile parameters.tcl]
source [file join $tile pass_array.tcl]

# Exit code and printed line of the pass-array check
proc pass_check {args} {
    set command [list [info nameofexecutable] $::check {*}$args]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

proc check_file {file} {
    pass_check -path $::leaf $file
}

# Runs a Magic script in its own folder with the tilers loaded and the
# leaves on the search path, and returns what it printed
proc magic_run {folder body} {
    file mkdir $folder
    set script [file join $folder run.tcl]
    set channel [open $script w]
    foreach tiler {parameters finger_row pass_array} {
        puts $channel [list source [file join $::tile $tiler.tcl]]
    }
    puts $channel [list addpath $::leaf]
    puts $channel $body
    puts $channel "quit -noprompt"
    close $channel

    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $folder
    try {
        exec magic -dnull -noconsole -rcfile $rc $script 2>@1
    } finally {
        cd $here
    }
}

# Lines printed after a marker word
proc marked {output marker} {
    set found {}
    foreach line [split $output \n] {
        if {[string match "$marker *" $line]} {
            lappend found [string range $line [string length $marker]+1 end]
        }
    }
    return $found
}

proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------
# Small arrays and their broken copies
# ----------------------------------------------------------------------

set built [file join $scratch built]
set build_output [magic_run $built {
    foreach {name units sense} {pass_k8 8 1 pass_k8_two 8 2 pass_k9 9 1} {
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

# One pass-finger pitch in file units
set pitch 178

test pass-1.1 {both small arrays are built} -body {
    marked $build_output MADE
} -result {pass_k8 pass_k8_two}

# ----------------------------------------------------------------------
# Check, arrays that hold
# ----------------------------------------------------------------------

test pass-2.1 {built array with one sense finger holds} -body {
    check_file [file join $built pass_k8.mag]
} -result {0 {pass array holds: pass_k8, 1 sense and 8 main fingers in 3 rows}}

test pass-2.2 {built array with two sense fingers holds} -body {
    check_file [file join $built pass_k8_two.mag]
} -result {0 {pass array holds: pass_k8_two, 2 sense and 8 main fingers in 3 rows}}

test pass-2.3 {hand-drawn row holds} -body {
    check_file [file join $cases pass_row.mag]
} -result {0 {pass array holds: pass_row, 1 sense and 2 main fingers in 1 row}}

test pass-2.4 {sense finger one grid step off in x holds} -body {
    check_file [variant $k8 step_x {set text [move $text sense_1 1 0]}]
} -result {0 {pass array holds: step_x, 1 sense and 8 main fingers in 3 rows}}

test pass-2.5 {sense finger one grid step off in y holds} -body {
    check_file [variant $k8 step_y {set text [move $text sense_1 0 -1]}]
} -result {0 {pass array holds: step_y, 1 sense and 8 main fingers in 3 rows}}

# ----------------------------------------------------------------------
# Check, broken arrays
# ----------------------------------------------------------------------

test pass-3.1 {sense finger moved one pitch right fails} -body {
    check_file [variant $k8 right {set text [move $text sense_1 $::pitch 0]}]
} -result {1 {pass array broken: right, sense centroid is off the main centroid by (0.8900, 0.0000) um}}

test pass-3.2 {sense finger moved one pitch left fails} -body {
    check_file [variant $k8 left {set text [move $text sense_1 -$::pitch 0]}]
} -result {1 {pass array broken: left, sense centroid is off the main centroid by (-0.8900, 0.0000) um}}

test pass-3.3 {sense finger two grid steps off in x fails} -body {
    check_file [variant $k8 steps_x {set text [move $text sense_1 -2 0]}]
} -result {1 {pass array broken: steps_x, sense centroid is off the main centroid by (-0.0100, 0.0000) um}}

test pass-3.4 {sense finger two grid steps off in y fails} -body {
    check_file [variant $k8 steps_y {set text [move $text sense_1 0 2]}]
} -result {1 {pass array broken: steps_y, sense centroid is off the main centroid by (0.0000, 0.0100) um}}

test pass-3.5 {one of two sense fingers moved one pitch fails at half a pitch} -body {
    check_file [variant $k8_two two {set text [move $text sense_2 -$::pitch 0]}]
} -result {1 {pass array broken: two, sense centroid is off the main centroid by (-0.4450, 0.0000) um}}

test pass-3.6 {main finger moved one pitch fails} -body {
    check_file [variant $k8 main {set text [move $text main_2_1 $::pitch 0]}]
} -result {1 {pass array broken: main, sense centroid is off the main centroid by (-0.1113, 0.0000) um}}

test pass-3.7 {spacings of one then two pitches tie, and the row takes one pitch} -body {
    check_file [variant $row gap_right {
        set text [move $text main_0_2 $::pitch 0]
        set text [move $text end_2 $::pitch 0]
    }]
} -result {1 {pass array broken: gap_right, sense centroid is off the main centroid by (-0.4450, 0.0000) um}}

test pass-3.8 {spacings of two then one pitch tie, and the row takes one pitch} -body {
    check_file [variant $row gap_left {
        set text [move $text main_0_0 -$::pitch 0]
        set text [move $text end_1 -$::pitch 0]
    }]
} -result {1 {pass array broken: gap_left, sense centroid is off the main centroid by (0.4450, 0.0000) um}}

test pass-3.9 {bottom row without its left end dummy fails} -body {
    check_file [variant $k8 no_left {set text [drop $text end_1]}]
} -result {1 {pass array broken: no_left, row 1 (y = 2.095 um) has no end dummy on its left}}

test pass-3.10 {top row without its right end dummy fails} -body {
    check_file [variant $k8 no_right {set text [drop $text end_6]}]
} -result {1 {pass array broken: no_right, row 3 (y = 11.935 um) has no end dummy on its right}}

test pass-3.11 {end dummy one grid step out fails} -body {
    check_file [variant $k8 dummy_out {set text [move $text end_4 1 0]}]
} -result {1 {pass array broken: dummy_out, row 2 (y = 7.015 um) has no end dummy on its right}}

test pass-3.12 {every broken rule is named} -body {
    check_file [variant $k8 both {
        set text [drop $text end_3]
        set text [move $text sense_1 $::pitch 0]
    }]
} -result {1 {pass array broken: both, row 2 (y = 7.015 um) has no end dummy on its left, and sense centroid is off the main centroid by (0.8900, 0.0000) um}}

# ----------------------------------------------------------------------
# Check, no decision
# ----------------------------------------------------------------------

test pass-4.1 {missing file fails} -body {
    check_file [file join $cases pass_absent.mag]
} -match glob -result {2 {pass array check failed: no file *pass_absent.mag}}

test pass-4.2 {garbled transform fails} -body {
    check_file [file join $cases pass_garbled.mag]
} -match glob -result {2 {pass array check failed: *'17eight' is not an integer}}

test pass-4.3 {file cut short before its end line fails} -body {
    check_file [file join $cases pass_truncated.mag]
} -match glob -result {2 {pass array check failed: *no '<< end >>' line}}

test pass-4.4 {array without a sense finger fails} -body {
    check_file [variant $k8 no_sense {set text [string map {sense_1 spare_1} $text]}]
} -result {2 {pass array check failed: no sense finger in no_sense}}

test pass-4.5 {array without a main finger fails} -body {
    check_file [variant $k8 no_main {regsub -all {main_} $text {spare_} text}]
} -result {2 {pass array check failed: no main finger in no_main}}

test pass-4.6 {missing leaf fails} -body {
    check_file [variant $k8 no_leaf {regsub -all {use pmos_unit_pass } $text {use pmos_unit_gone } text}]
} -match glob -result {2 {pass array check failed: subcell pmos_unit_gone not found *}}

test pass-4.7 {arrayed finger fails} -body {
    check_file [variant $k8 arrayed {
        regsub {(\nuse \S+\s+main_0_1\M[^\n]*\n)} $text "\\1array 0 1 178 0 0 0\n" text
    }]
} -result {2 {pass array check failed: instance main_0_1 is an array, whose fingers cannot be told apart}}

test pass-4.8 {row of one finger fails} -body {
    check_file [variant $k8 lone {
        foreach instance {off_3 main_1_0 off_4 main_1_4} {
            set text [drop $text $instance]
        }
    }]
} -result {2 {pass array check failed: row 2 (y = 7.015 um) has no two fingers apart, so its pitch is unknown}}

test pass-4.9 {no cell named fails} -body {
    pass_check -path $leaf
} -result {2 {pass array check failed: usage: pass_array.tcl ?-path DIR ...? CELL.mag}}

# ----------------------------------------------------------------------
# Tiler
# ----------------------------------------------------------------------

test pass-5.1 {odd K is refused by the tiler} -body {
    set parameters [parameters::read [file join $cases pass_odd.params] [pass_array::schema]]
    list [catch {pass_array::schematic pass_odd $parameters [file join $scratch odd.spice] B} message] \
        $message [file exists [file join $scratch odd.spice]]
} -result {1 {pass_array: units must be even, so that the main fingers can stand point-symmetric about the sense fingers, not '9'} 0}

test pass-5.2 {odd K is refused in Magic and no cell is written} -body {
    list [marked $build_output ERROR] [file exists [file join $built pass_k9.mag]]
} -result {{{pass_array: units must be even, so that the main fingers can stand point-symmetric about the sense fingers, not '9'}} 0}

test pass-5.3 {missing key is refused by the parameter reader} -body {
    list [catch {parameters::read [file join $cases pass_missing_key.params] [pass_array::schema]} message] \
        $message
} -match glob -result {1 {parameters: *pass_missing_key.params: key 'rows' is missing}}

test pass-5.4 {even number of rows is refused} -body {
    list [catch {pass_array::placement {units 8 sense 1 rows 4}} message] $message
} -result {1 {pass_array: rows must be odd, so that one row holds the centroid, not '4'}}

test pass-5.5 {three sense fingers are refused} -body {
    list [catch {pass_array::placement {units 8 sense 3 rows 3}} message] $message
} -result {1 {pass_array: sense must be 1 or 2, not '3'}}

# Roles by position, each main finger's image is a main finger
proc placement_summary {parameters} {
    set layout [pass_array::placement $parameters]
    set rows    [dict get $layout rows]
    set columns [dict get $layout columns]
    set roles [dict create]
    foreach finger [dict get $layout fingers] {
        dict set roles [list [dict get $finger row] [dict get $finger index]] [dict get $finger role]
        dict incr counts [dict get $finger role]
    }
    set symmetric 1
    dict for {position role} $roles {
        lassign $position row index
        set image [list [expr {$rows - 1 - $row}] [expr {$columns - 1 - $index}]]
        if {($role eq "main") != ([dict get $roles $image] eq "main")} {
            set symmetric 0
        }
    }
    list $rows $columns [lsort -stride 2 $counts] $symmetric
}

test pass-5.6 {K = 100 in 5 rows takes 21 columns and one spare pair} -body {
    placement_summary {units 100 sense 1 rows 5}
} -result {5 21 {main 100 off 4 sense 1} 1}

test pass-5.7 {K = 8 with two sense fingers fills a centre row of 5} -body {
    placement_summary {units 8 sense 2 rows 3}
} -result {3 5 {main 8 off 5 sense 2} 1}

test pass-5.8 {K = 2 in one row widens it to hold the centre pattern} -body {
    placement_summary {units 2 sense 1 rows 1}
} -result {1 5 {main 2 off 2 sense 1} 1}

# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

# Device lines of a written schematic as {name drain gate source body}
proc devices {file} {
    set found {}
    foreach line [split [read_text $file] \n] {
        if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_hv_pmos\s} $line -> \
                name drain gate source body]} {
            lappend found [list $name $drain $gate $source $body]
        }
    }
    return $found
}

proc write_schematic {name units sense} {
    set file [file join $::scratch $name.spice]
    pass_array::schematic $name [dict create units $units sense $sense rows 3] $file B
    return $file
}

test pass-6.1 {schematic has K main fingers on D, G and S} -body {
    set count 0
    foreach device [devices [write_schematic pass_k8_ring 8 1]] {
        if {[string match main_* [lindex $device 0]] && [lrange $device 1 end] eq {D G S B}} {
            incr count
        }
    }
    set count
} -result 8

test pass-6.2 {sense finger alone drives SENSE, beside an off finger} -body {
    set found {}
    foreach device [devices [write_schematic pass_k8_ring 8 1]] {
        if {[lindex $device 1] eq "SENSE"} {
            lappend found $device
        }
    }
    set found
} -result {{sense_1 SENSE G S B} {off_4 SENSE S S B}}

test pass-6.3 {two sense fingers drive SENSE and TAIL apart} -body {
    set found {}
    foreach device [devices [write_schematic pass_k8_two_ring 8 2]] {
        if {[lindex $device 1] ne "D"} {
            lappend found $device
        }
    }
    set found
} -result {{off_2 SENSE S S B} {sense_1 SENSE G S B} {off_3 TAIL S S B} {sense_2 TAIL G S B}}

test pass-6.4 {subcircuit ports and sizes} -body {
    set text [read_text [write_schematic pass_k8_two_ring 8 2]]
    list [regexp -inline -line {^\.subckt .*$} $text] \
        [llength [regexp -all -inline -line {w=4u l=0\.45u ng=1$} $text]] \
        [regexp {m=} $text]
} -result {{{.subckt pass_k8_two_ring D G S SENSE TAIL B}} 15 0}

test pass-6.5 {built cell holds the schematic's fingers by name} -body {
    set names {}
    foreach {whole name} [regexp -all -inline -line {^use pmos_unit_pass\s+(\S+)} \
            [read_text [file join $built pass_k8_two.mag]]] {
        lappend names $name
    }
    set devices {}
    foreach device [devices [write_schematic pass_k8_two_ring 8 2]] {
        lappend devices [lindex $device 0]
    }
    expr {[lsort $names] eq [lsort $devices]}
} -result 1

test pass-6.6 {built cell labels its ports in schematic order} -body {
    set ports {}
    foreach {whole text index} [regexp -all -inline {rlabel \S+ [-0-9 ]+ (\S+)\nport (\d+)} \
            [read_text [file join $built pass_k8_two.mag]]] {
        lappend ports $index $text
    }
    set ports
} -result {1 D 2 G 3 S 4 SENSE 5 TAIL}

file delete -force $scratch
cleanupTests
