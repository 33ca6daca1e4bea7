# ----------------------------------------------------------------------
# ladder.test  Resistor-ladder tiler and its schematic
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set tile  [file join $root layout tile]
set leaf  [file join $root layout leaf]
set cases [file join $root tests cases]

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary ladder_test_[pid]]
file mkdir $scratch

# Builds each named case in a Magic run of its own folder and returns
# what that run printed
proc build_cases {folder args} {
    file mkdir $folder
    set script [file join $folder run.tcl]
    set channel [open $script w]
    puts $channel [list source [file join $::tile parameters.tcl]]
    puts $channel [list source [file join $::tile ladder.tcl]]
    puts $channel [list addpath $::leaf]
    puts $channel {
        proc attempt {list name} {
            if {[catch {
                set parameters [parameters::read $list [ladder::schema]]
                ladder::build $name $parameters [pwd]
                ladder::schematic $name $parameters [file join [pwd] $name.spice] BODY
            } message]} {
                puts "ERROR $name $message"
            } else {
                puts "MADE $name"
            }
        }
    }
    foreach case $args {
        puts $channel [list attempt [file join $::cases $case.params] $case]
    }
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

proc marked {output marker} {
    set found {}
    foreach line [split $output \n] {
        if {[string match "$marker *" $line]} {
            lappend found [string range $line [string length $marker]+1 end]
        }
    }
    return $found
}

# Error message of one case, or "" where it was built
proc refusal {output case} {
    foreach line [marked $output ERROR] {
        if {[string match "$case *" $line]} {
            return [string range $line [string length $case]+1 end]
        }
    }
    return ""
}

proc contents {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# Instance names of a cell from left to right
proc instances {file} {
    set placed {}
    foreach {whole name x} [regexp -all -inline -line \
            {^use \S+\s+(\S+).*\n(?:timestamp .*\n)?transform -?\d+ -?\d+ (-?\d+)} [contents $file]] {
        lappend placed [list $x $name]
    }
    set names {}
    foreach pair [lsort -integer -index 0 $placed] {
        lappend names [lindex $pair 1]
    }
    return $names
}

proc uses {file cell} {
    llength [regexp -all -inline -line "^use $cell\\s" [contents $file]]
}

# Port names of a cell in index order
proc ports {file} {
    set found {}
    foreach {whole text index} [regexp -all -inline -line \
            {^[rf]label .* (\S+)\nport (\d+) } [contents $file]] {
        lappend found [list $index $text]
    }
    set names {}
    foreach pair [lsort -integer -index 0 $found] {
        lappend names [lindex $pair 1]
    }
    return $names
}

# Resistor lines of a schematic as {name a b}
proc resistors {file} {
    set found {}
    foreach line [split [contents $file] \n] {
        if {[regexp {^(XR\d+) (\S+) (\S+) BODY (rhigh|rppd) w=\S+ l=\S+$} $line -> name a b]} {
            lappend found [list $name $a $b]
        }
    }
    return $found
}

proc dummies {file} {
    set count 0
    foreach resistor [resistors $file] {
        lassign $resistor name a b
        if {$a eq $b} {
            incr count
        }
    }
    return $count
}

# Segments on the path from one net to another through unshorted
# resistors, or -1 where there is none. A net on the way that branches
# is no series junction, so no path passes it.
proc path_length {file from to} {
    set edges {}
    foreach resistor [resistors $file] {
        lassign $resistor name a b
        if {$a ne $b} {
            lappend edges $a $b
        }
    }
    walk $edges $from $to {}
}

proc walk {edges net to used} {
    if {$net eq $to} {
        return 0
    }
    set next {}
    foreach {a b} $edges {
        if {$a eq $net && $b ni $used} {
            lappend next $b
        } elseif {$b eq $net && $a ni $used} {
            lappend next $a
        }
    }
    if {[llength $used] > 0 && [llength $next] != 1} {
        return -1
    }
    foreach neighbour $next {
        set length [walk $edges $neighbour $to [linsert $used end $net]]
        if {$length >= 0} {
            return [expr {$length + 1}]
        }
    }
    return -1
}

# ----------------------------------------------------------------------
# One ladder with taps
# ----------------------------------------------------------------------

set folder [file join $scratch built]
set output [build_cases $folder ladder_taps ladder_tap_last ladder_pair ladder_pair_odd]

test ladder-1.1 {five segments between two dummies are placed} -body {
    set file [file join $folder ladder_taps.mag]
    list [marked $output MADE] [uses $file rppd_segment] \
        [llength [lsearch -all -glob [instances $file] segment_*]] \
        [llength [lsearch -all -glob [instances $file] dummy_*]]
} -result {{ladder_taps ladder_tap_last ladder_pair ladder_pair_odd} 7 5 2}

test ladder-1.2 {cell ports are the terminals, then one tap a tapped junction} -body {
    ports [file join $folder ladder_taps.mag]
} -result {TOP BOTTOM TAP1 TAP2}

test ladder-1.3 {schematic has a line a segment, the two dummies shorted} -body {
    set file [file join $folder ladder_taps.spice]
    list [llength [resistors $file]] [dummies $file]
} -result {7 2}

test ladder-1.4 {schematic ports follow the cell's, then the body} -body {
    regexp -inline -line {^\.subckt .*$} [contents [file join $folder ladder_taps.spice]]
} -result {{.subckt ladder_taps TOP BOTTOM TAP1 TAP2 BODY}}

test ladder-1.5 {taps divide the schematic at their junctions} -body {
    set file [file join $folder ladder_taps.spice]
    list [path_length $file TOP TAP1] [path_length $file TAP1 TAP2] \
        [path_length $file TAP2 BOTTOM]
} -result {1 2 2}

test ladder-1.6 {tap at the last junction is built} -body {
    set file [file join $folder ladder_tap_last.mag]
    set spice [file join $folder ladder_tap_last.spice]
    list [ports $file] [path_length $spice TAP1 BOTTOM] [dummies $spice]
} -result {{TOP BOTTOM TAP1} 1 0}

# ----------------------------------------------------------------------
# Two interleaved ladders
# ----------------------------------------------------------------------

test ladder-2.1 {two ladders hold four segments each} -body {
    set names [instances [file join $folder ladder_pair.mag]]
    list [llength [lsearch -all -glob $names a_*]] [llength [lsearch -all -glob $names b_*]]
} -result {4 4}

test ladder-2.2 {ladders alternate between two dummies at each end} -body {
    set order {}
    foreach name [instances [file join $folder ladder_pair.mag]] {
        lappend order [lindex [split $name _] 0]
    }
    set order
} -result {dummy dummy a b a b a b a b dummy dummy}

test ladder-2.3 {each half of the divider is one chain of four segments} -body {
    set file [file join $folder ladder_pair.spice]
    list [path_length $file TOP MID] [path_length $file MID BOTTOM] \
        [llength [resistors $file]] [dummies $file]
} -result {4 4 12 4}

test ladder-2.4 {divider ports are TOP, MID and BOTTOM} -body {
    list [ports [file join $folder ladder_pair.mag]] \
        [regexp -inline -line {^\.subckt .*$} [contents [file join $folder ladder_pair.spice]]]
} -result {{TOP MID BOTTOM} {{.subckt ladder_pair TOP MID BOTTOM BODY}}}

test ladder-2.5 {odd ladders meet at the top and still alternate} -body {
    set file [file join $folder ladder_pair_odd.spice]
    set order {}
    foreach name [instances [file join $folder ladder_pair_odd.mag]] {
        lappend order [lindex [split $name _] 0]
    }
    list $order [path_length $file TOP MID] [path_length $file MID BOTTOM]
} -result {{dummy a b a b a b dummy} 3 3}

# ----------------------------------------------------------------------
# Refused parameter sets
# ----------------------------------------------------------------------

set folder [file join $scratch refused]
set output [build_cases $folder ladder_tap_past ladder_pair_taps ladder_absent ladder_garbled]

test ladder-3.1 {tap just past the last junction is refused} -body {
    list [refusal $output ladder_tap_past] \
        [file exists [file join $folder ladder_tap_past.mag]]
} -result {{ladder: tap at junction 4 is past the last junction, 3 of a ladder of 4 segments} 0}

test ladder-3.2 {taps with two ladders are refused} -body {
    list [refusal $output ladder_pair_taps] \
        [file exists [file join $folder ladder_pair_taps.mag]]
} -result {{ladder: taps need a single ladder, and this list asks for 2} 0}

test ladder-3.3 {missing parameter list fails} -body {
    refusal $output ladder_absent
} -match glob -result {parameters: no parameter list */tests/cases/ladder_absent.params}

test ladder-3.4 {garbled parameter list fails at its line} -body {
    refusal $output ladder_garbled
} -match glob -result {parameters: */ladder_garbled.params:7: segments must be an integer of 1 or more, not 'six'}

test ladder-3.5 {no refused list leaves a cell or a schematic} -body {
    glob -nocomplain -directory $folder -tails *.mag *.spice
} -result {}

file delete -force $scratch
cleanupTests
