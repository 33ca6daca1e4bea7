# ----------------------------------------------------------------------
# ring.test  Ring check and guard-ring tiler
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root layout check ring.tcl]
set tiler [file join $root layout tile guard_ring.tcl]
set leaf  [file join $root layout leaf]
set cases [file join $root tests cases]

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary ring_test_[pid]]
file mkdir $scratch

# Exit code and printed line of the ring check
proc ring_check {args} {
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

proc check_case {case} {
    ring_check -path $::leaf [file join $::cases $case]
}

# Point of an "open" line, as {x y}
proc open_point {line} {
    if {![regexp {near \((-?[0-9.]+), (-?[0-9.]+)\) um$} $line -> x y]} {
        return {}
    }
    list $x $y
}

proc inside {point x0 y0 x1 y1} {
    lassign $point x y
    expr {$point ne {} && $x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1}
}

# Runs a Magic script in its own folder, with the tiler loaded and the
# leaf and case folders on the search path, and returns what it printed
proc magic_run {folder body} {
    file mkdir $folder
    set script [file join $folder run.tcl]
    set channel [open $script w]
    puts $channel [list source $::tiler]
    puts $channel [list addpath $::leaf]
    puts $channel [list addpath $::cases]
    puts $channel [list set guard_ring::folder $folder]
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

# Lines a wrapped cell printed, by marker word
proc marked {output marker} {
    set found {}
    foreach line [split $output \n] {
        if {[string match "$marker *" $line]} {
            lappend found [string range $line [string length $marker]+1 end]
        }
    }
    return $found
}

proc count_uses {file side} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    llength [regexp -all -inline -line "^use ring_edge_\\w+\\s+${side}_\\d+" $text]
}

set wrap_body {
    proc attempt {args} {
        if {[catch {guard_ring::wrap {*}$args} message]} {
            puts "ERROR $message"
        } else {
            puts "MADE $message"
            puts "PORTS [guard_ring::ports [file join $guard_ring::folder $message.mag]]"
        }
    }
}

# ----------------------------------------------------------------------
# Ring check, closed rings
# ----------------------------------------------------------------------

test ring-1.1 {closed p-tap ring passes} -body {
    check_case ring_closed.mag
} -result {0 {ring closed: ring_closed}}

test ring-1.2 {closed n-tap ring with its well reaching past it passes} -body {
    check_case ring_closed_ntap.mag
} -result {0 {ring closed: ring_closed_ntap}}

test ring-1.3 {ring of arrayed and turned pieces in lambda units passes} -body {
    check_case ring_array.mag
} -result {0 {ring closed: ring_array}}

test ring-1.4 {corner shifted 0.1 um to overlap both neighbours passes} -body {
    check_case ring_shifted.mag
} -result {0 {ring closed: ring_shifted}}

# ----------------------------------------------------------------------
# Ring check, open rings
# ----------------------------------------------------------------------

test ring-1.5 {one edge segment removed fails near that segment} -body {
    lassign [check_case ring_segment_removed.mag] code line
    list $code [string match "ring open: ring_segment_removed near *" $line] \
        [inside [open_point $line] 1.36 0.68 1.82 1.36]
} -result {1 1 1}

test ring-1.6 {gap of one grid step fails at the gap} -body {
    lassign [check_case ring_gap_step.mag] code line
    list $code [string match "ring open: ring_gap_step near *" $line] \
        [inside [open_point $line] 0.675 -0.46 0.69 0.0]
} -result {1 1 1}

test ring-1.7 {corner removed, edges meeting at a point, fails} -body {
    lassign [check_case ring_corner_removed.mag] code line
    list $code [inside [open_point $line] 1.36 1.36 1.82 1.82]
} -result {1 1}

test ring-1.8 {metal outside a closed ring fails} -body {
    lassign [check_case ring_stray.mag] code line
    list $code [string match "ring open: ring_stray near *" $line]
} -result {1 1}

# ----------------------------------------------------------------------
# Ring check, no decision
# ----------------------------------------------------------------------

test ring-1.9 {missing file fails} -body {
    check_case ring_absent.mag
} -match glob -result {2 {ring check failed: no file *ring_absent.mag}}

test ring-1.10 {garbled rectangle fails} -body {
    check_case ring_garbled.mag
} -match glob -result {2 {ring check failed: *'18six' is not an integer}}

test ring-1.11 {file cut short before its end line fails} -body {
    check_case ring_truncated.mag
} -match glob -result {2 {ring check failed: *no '<< end >>' line}}

test ring-1.12 {cell with no taps fails} -body {
    check_case ring_no_tap.mag
} -result {2 {ring check failed: no tap in the cell}}

test ring-1.13 {ring with nothing inside fails} -body {
    check_case ring_empty.mag
} -result {2 {ring check failed: no geometry inside the taps}}

test ring-1.14 {missing subcell fails} -body {
    check_case ring_missing_subcell.mag
} -match glob -result {2 {ring check failed: subcell ring_edge_gone not found *}}

test ring-1.15 {unknown technology fails} -body {
    check_case ring_nokit.mag
} -match glob -result {2 {ring check failed: *unknown tech nokit}}

test ring-1.16 {pieces off the search path fail} -body {
    ring_check [file join $cases ring_closed.mag]
} -match glob -result {2 {ring check failed: subcell ring_corner_ptap not found *}}

test ring-1.17 {no cell named fails} -body {
    ring_check -path $leaf
} -result {2 {ring check failed: usage: ring.tcl ?-path DIR ...? CELL.mag}}

# ----------------------------------------------------------------------
# Tiler
# ----------------------------------------------------------------------

test ring-2.1 {p-tap ring at the default spacing is closed, 4 by 3 pieces} -body {
    set folder [file join $scratch ptap]
    set output [magic_run $folder "$wrap_body\nattempt ring_inner ring_inner_ptap ptap B"]
    set file [file join $folder ring_inner_ptap.mag]
    list [marked $output MADE] [count_uses $file bottom] [count_uses $file left] \
        [ring_check -path $leaf -path $cases $file]
} -result {ring_inner_ptap 4 3 {0 {ring closed: ring_inner_ptap}}}

test ring-2.2 {n-tap ring fits 2 rows exactly at the default spacing, closed in one well} -body {
    set folder [file join $scratch ntap]
    set output [magic_run $folder "$wrap_body\nattempt ring_inner ring_inner_ntap ntap B"]
    set file [file join $folder ring_inner_ntap.mag]
    set channel [open $file r]
    set wells [regexp -all -inline {<< nwell >>\nrect [-0-9 ]+\n<<} [read $channel]]
    close $channel
    list [marked $output MADE] [count_uses $file bottom] [count_uses $file left] \
        [llength $wells] [ring_check -path $leaf -path $cases $file]
} -result {ring_inner_ntap 3 2 1 {0 {ring closed: ring_inner_ntap}}}

test ring-2.3 {ring grows by one piece just past a whole number of pieces} -body {
    set folder [file join $scratch grow]
    magic_run $folder "$wrap_body
        attempt ring_inner ring_exact ptap B 0.86
        attempt ring_inner ring_past ptap B 0.865"
    list [count_uses [file join $folder ring_exact.mag] bottom] \
         [count_uses [file join $folder ring_past.mag] bottom]
} -result {4 5}

test ring-2.4 {ports of the inner cell are copied and the ring net added} -body {
    set folder [file join $scratch ports]
    set output [magic_run $folder "$wrap_body\nattempt ring_inner ring_ports ptap B"]
    set ports {}
    foreach port [lindex [marked $output PORTS] 0] {
        lappend ports [list [dict get $port text] [dict get $port layer] \
            [dict get $port box] [dict get $port index] [dict get $port kinds]]
    }
    lsort -index 3 -integer $ports
} -result {{A metal1 {20 20 60 80} 1 {signal input}} {Z metal1 {140 20 180 80} 2 {}} {B metal1 {-264 -246 -172 -154} 3 {}}}

test ring-2.5 {missing piece is a Tcl error} -body {
    set folder [file join $scratch missing]
    set output [magic_run $folder "$wrap_body
        path search [list $cases]
        attempt ring_inner ring_missing ptap B"]
    list [marked $output ERROR] [file exists [file join $folder ring_missing.mag]]
} -result {{{guard_ring: ring_corner_ptap.mag is not on the search path}} 0}

test ring-2.6 {unknown ring type is a Tcl error} -body {
    set folder [file join $scratch type]
    marked [magic_run $folder "$wrap_body\nattempt ring_inner ring_type xtap B"] ERROR
} -result {{guard_ring: type must be ntap or ptap, not 'xtap'}}

file delete -force $scratch
cleanupTests
