# ----------------------------------------------------------------------
# cap_array.test  Cap-array tiler
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch [scratch_folder cap_array]

# Builds NAME from the given rows and columns, printing MADE or ERROR
proc build_array {folder name rows columns} {
    file mkdir $folder
    set list [file join $folder $name.params]
    set channel [open $list w]
    puts $channel "rows $rows\ncolumns $columns"
    close $channel
    magic_run $folder {parameters finger_row guard_ring cap_array} "
        if {\[catch {
            set parameters \[parameters::read [list $list] \[cap_array::schema\]\]
            cap_array::build $name \$parameters [list $folder]
            cap_array::schematic $name \$parameters [list [file join $folder $name.spice]] B
        } message\]} {
            puts \"ERROR \$message\"
        } else {
            puts MADE
        }"
}

# Unit origins of a built array, as {x y} in file units of 0.01 um
proc unit_origins {file} {
    set origins {}
    foreach {match x y} [regexp -all -inline \
            {use\s+mim_unit\s+unit_\d+_\d+[^\n]*\n(?:timestamp[^\n]*\n)?transform 1 0 (-?\d+) 0 1 (-?\d+)} \
            [read_text $file]] {
        lappend origins [list $x $y]
    }
    lsort -dictionary $origins
}

# ----------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------

test cap_array-1.1 {2 by 3 array holds 6 units on a 6.6 um grid} -body {
    set folder [file join $scratch grid]
    set output [build_array $folder grid 2 3]
    set origins [unit_origins [file join $folder grid.mag]]
    list [string match *MADE* $output] [llength $origins] [lindex $origins 0] [lindex $origins end]
} -result {1 6 {0 0} {1320 660}}

test cap_array-1.2 {schematic has one unit line per unit and the body last} -body {
    set text [read_text [file join $scratch grid grid.spice]]
    list [llength [regexp -all -inline {\nXC\d+ TOP BOTTOM cap_cmim w=6u l=6u} $text]] \
        [regexp {\.subckt grid TOP BOTTOM B\n} $text]
} -result {6 1}

test cap_array-1.3 {ports TOP on TopMetal1 and BOTTOM on Metal5 in that order} -body {
    set text [read_text [file join $scratch grid grid.mag]]
    regexp -all -inline {rlabel (metal\d) [-0-9 ]+ 0 (\w+)\nport (\d)} $text
} -result {{rlabel metal6 -300 -300 1620 960 0 TOP
port 1} metal6 TOP 1 {rlabel metal5 -360 -360 -300 1020 0 BOTTOM
port 2} metal5 BOTTOM 2}

test cap_array-1.4 {single unit array is accepted} -body {
    set folder [file join $scratch single]
    set output [build_array $folder single 1 1]
    list [string match *MADE* $output] [llength [unit_origins [file join $folder single.mag]]]
} -result {1 1}

# ----------------------------------------------------------------------
# Refused lists
# ----------------------------------------------------------------------

test cap_array-2.1 {zero rows, just past the limit, is refused} -body {
    set folder [file join $scratch zero]
    set output [build_array $folder zero 0 3]
    list [regexp {ERROR parameters: \S+:1: rows must be an integer of 1 or more, not '0'} $output] \
        [file exists [file join $folder zero.mag]]
} -result {1 0}

test cap_array-2.2 {garbled column count is refused} -body {
    set folder [file join $scratch garbled]
    set output [build_array $folder garbled 2 3x]
    regexp {ERROR parameters: \S+:2: columns must be an integer of 1 or more, not '3x'} $output
} -result 1

file delete -force $scratch
cleanupTests
