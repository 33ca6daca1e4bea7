# ----------------------------------------------------------------------
# pass_array.test  Pass-array tiler and schematic
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch [scratch_folder pass]

# Placement and schematic need no Magic
source [file join $tile parameters.tcl]
source [file join $tile pass_array.tcl]

# ----------------------------------------------------------------------
# Small arrays
# ----------------------------------------------------------------------

set built [file join $scratch built]
set build_output [magic_run $built {parameters finger_row pass_array} {
    foreach {name units sense} {pass_k8 8 1 pass_k8_two 8 2 pass_k9 9 1} {
        set parameters [dict create units $units sense $sense rows 3]
        if {[catch {pass_array::build $name $parameters [pwd]} message]} {
            puts "ERROR $message"
        } else {
            puts "MADE $message"
        }
    }
}]

test pass-1.1 {both small arrays are built} -body {
    marked $build_output MADE
} -result {pass_k8 pass_k8_two}

# ----------------------------------------------------------------------
# Tiler
# ----------------------------------------------------------------------

test pass-2.1 {odd K is refused by the tiler} -body {
    set parameters [parameters::read [file join $cases pass_odd.params] [pass_array::schema]]
    list [catch {pass_array::schematic pass_odd $parameters [file join $scratch odd.spice] B} message] \
        $message [file exists [file join $scratch odd.spice]]
} -result {1 {pass_array: units must be even, so that the main fingers can stand point-symmetric about the sense fingers, not '9'} 0}

test pass-2.2 {odd K is refused in Magic and no cell is written} -body {
    list [marked $build_output ERROR] [file exists [file join $built pass_k9.mag]]
} -result {{{pass_array: units must be even, so that the main fingers can stand point-symmetric about the sense fingers, not '9'}} 0}

test pass-2.3 {missing key is refused by the parameter reader} -body {
    list [catch {parameters::read [file join $cases pass_missing_key.params] [pass_array::schema]} message] \
        $message
} -match glob -result {1 {parameters: *pass_missing_key.params: key 'rows' is missing}}

test pass-2.4 {even number of rows is refused} -body {
    list [catch {pass_array::placement {units 8 sense 1 rows 4}} message] $message
} -result {1 {pass_array: rows must be odd, so that one row holds the centroid, not '4'}}

test pass-2.5 {three sense fingers are refused} -body {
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

test pass-2.6 {K = 100 in 5 rows takes 21 columns and one spare pair} -body {
    placement_summary {units 100 sense 1 rows 5}
} -result {5 21 {main 100 off 4 sense 1} 1}

test pass-2.7 {K = 8 with two sense fingers fills a centre row of 5} -body {
    placement_summary {units 8 sense 2 rows 3}
} -result {3 5 {main 8 off 5 sense 2} 1}

test pass-2.8 {K = 2 in one row widens it to hold the centre pattern} -body {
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

test pass-3.1 {schematic has K main fingers on D, G and S} -body {
    set count 0
    foreach device [devices [write_schematic pass_k8_ring 8 1]] {
        if {[string match main_* [lindex $device 0]] && [lrange $device 1 end] eq {D G S B}} {
            incr count
        }
    }
    set count
} -result 8

test pass-3.2 {sense finger alone drives SENSE, beside an off finger} -body {
    set found {}
    foreach device [devices [write_schematic pass_k8_ring 8 1]] {
        if {[lindex $device 1] eq "SENSE"} {
            lappend found $device
        }
    }
    set found
} -result {{sense_1 SENSE G S B} {off_4 SENSE S S B}}

test pass-3.3 {two sense fingers drive SENSE and TAIL apart} -body {
    set found {}
    foreach device [devices [write_schematic pass_k8_two_ring 8 2]] {
        if {[lindex $device 1] ne "D"} {
            lappend found $device
        }
    }
    set found
} -result {{off_2 SENSE S S B} {sense_1 SENSE G S B} {off_3 TAIL S S B} {sense_2 TAIL G S B}}

test pass-3.4 {subcircuit ports and sizes} -body {
    set text [read_text [write_schematic pass_k8_two_ring 8 2]]
    list [regexp -inline -line {^\.subckt .*$} $text] \
        [llength [regexp -all -inline -line {w=4u l=0\.45u ng=1$} $text]] \
        [regexp {m=} $text]
} -result {{{.subckt pass_k8_two_ring D G S SENSE TAIL B}} 15 0}

test pass-3.5 {built cell holds the schematic's fingers by name} -body {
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

test pass-3.6 {built cell labels its ports in schematic order} -body {
    set ports {}
    foreach {whole text index} [regexp -all -inline {rlabel \S+ [-0-9 ]+ (\S+)\nport (\d+)} \
            [read_text [file join $built pass_k8_two.mag]]] {
        lappend ports $index $text
    }
    set ports
} -result {1 D 2 G 3 S 4 SENSE 5 TAIL}

file delete -force $scratch
cleanupTests
