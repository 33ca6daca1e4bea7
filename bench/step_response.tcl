# ----------------------------------------------------------------------
# step_response.tcl  Swings of VOUT in load, line and start-up runs
# ----------------------------------------------------------------------

# Run as a script, it prints its figures as 'name = value' lines alone,
# and on a failure one line with no equals sign in it, as
# loop_margin.tcl does.

namespace eval step_response {
    # A drive departs from a level once it moves by this fraction of
    # its whole swing.
    variable departure   1e-4

    # VOUT before the first edge must stay within this band, in volts,
    # over at least this many rows, or the run did not start settled.
    # After each edge it must stay within the same band over the last
    # window of its segment, in seconds, or the run never settled.
    variable settle_band   1e-3
    variable settle_rows   10
    variable settle_window 1e-6

    # Start-up ends once VOUT stays within 2 % of its nominal 1.20 V.
    variable nominal     1.20
    variable band        0.02
}

source [file join [file dirname [file normalize [info script]]] table.tcl]

proc step_response::fail {path message} {
    return -code error -errorcode {STEP_RESPONSE} "step_response: $path: $message"
}

proc step_response::read_table {path header} {
    if {[catch {table::read $path $header 3} rows]} {
        fail $path $rows
    }
    return $rows
}

# ----------------------------------------------------------------------
# Edges of the drive
# ----------------------------------------------------------------------

# Row indices where the drive in column 2 leaves its first value upward,
# where it reaches its highest value, where it then leaves that value
# downward and where it is back at its first value. A drive that falls
# first or never comes back fails.
proc step_response::edges {path rows} {
    variable departure

    set low  [lindex $rows 0 2]
    set high $low
    foreach row $rows {
        set high [expr {max($high, [lindex $row 2])}]
    }
    set least $low
    foreach row $rows {
        set least [expr {min($least, [lindex $row 2])}]
    }
    set swing [expr {$high - $least}]
    if {$swing <= 0} {
        fail $path "the drive never moves"
    }
    set threshold [expr {$departure * $swing}]

    # A drive that moves and never falls below its first value rises
    # somewhere, so the search below always ends in a row.
    set index 0
    foreach row $rows {
        set step [expr {[lindex $row 2] - $low}]
        if {$step < -$threshold} {
            fail $path "the drive falls before it rises"
        }
        if {$step > $threshold} {
            set rise $index
            break
        }
        incr index
    }

    # falling edge, after the drive has reached its top
    set top ""
    for {set index $rise} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index 2] > $high - $threshold} {
            set top $index
            break
        }
    }
    set fall ""
    for {set index $top} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index 2] < $high - $threshold} {
            set fall $index
            break
        }
    }
    if {$fall eq ""} {
        fail $path "the drive never falls back"
    }
    if {abs([lindex $rows end 2] - $low) > $threshold} {
        fail $path "the drive does not end at its first level"
    }

    # end of the falling edge, which the last row bounds
    for {set index $fall} {$index < [llength $rows]} {incr index} {
        if {abs([lindex $rows $index 2] - $low) <= $threshold} {
            set bottom $index
            break
        }
    }
    list $rise $top $fall $bottom
}

# VOUT before the rising edge, which both swings are measured against
proc step_response::settled_level {path rows rise} {
    variable settle_band
    variable settle_rows

    if {$rise < $settle_rows} {
        fail $path "no settled level: only $rise of $settle_rows rows before the first edge"
    }
    set before [lrange $rows 0 [expr {$rise - 1}]]
    set lowest  [lindex $before 0 1]
    set highest $lowest
    foreach row $before {
        set lowest  [expr {min($lowest,  [lindex $row 1])}]
        set highest [expr {max($highest, [lindex $row 1])}]
    }
    if {$highest - $lowest > $settle_band} {
        fail $path [format "no settled level: VOUT moves %.3g mV before the first edge" \
            [expr {($highest - $lowest) * 1e3}]]
    }
    lindex $before 0 1
}

# ----------------------------------------------------------------------
# Settling after each edge
# ----------------------------------------------------------------------

# VOUT over the last window of one segment must span no more than the
# band. The window must start after the edge has ended and hold at least
# two rows, or the segment cannot be judged.
proc step_response::segment_settles {path name segment edge_end} {
    variable settle_band
    variable settle_window

    # Times are compared with a slack of a part in 1e9 of the window,
    # because the start of the window can round to either side of a row
    # printed exactly one window before the end.
    set end   [lindex $segment end 0]
    set start [expr {$end - $settle_window}]
    set slack [expr {$settle_window * 1e-9}]
    set window_us [format %g [expr {$settle_window * 1e6}]]

    if {$start < $edge_end - $slack} {
        fail $path [format "too short to judge %s: the last %s us starts at %g us, before the edge ends at %g us" \
            $name $window_us [expr {$start * 1e6}] [expr {$edge_end * 1e6}]]
    }

    set window {}
    foreach row $segment {
        if {[lindex $row 0] >= $start - $slack} {
            lappend window [lindex $row 1]
        }
    }
    if {[llength $window] < 2} {
        fail $path "too few rows to judge $name: only [llength $window] of 2 in the last $window_us us"
    }

    # The band takes the same slack, so that a span printed as exactly
    # the band is within it.
    set lowest  [tcl::mathfunc::min {*}$window]
    set highest [tcl::mathfunc::max {*}$window]
    if {$highest - $lowest > $settle_band * (1 + 1e-9)} {
        fail $path [format "not settled %s: VOUT spans %.3g mV in the last %s us, over the %g mV band" \
            $name [expr {($highest - $lowest) * 1e3}] $window_us [expr {$settle_band * 1e3}]]
    }
}

# The segment after the rise runs from the rising edge to the falling
# edge, and the one after the fall from the falling edge to the end.
proc step_response::settles {path rows edges} {
    lassign $edges rise top fall bottom
    segment_settles $path "after the rise" [lrange $rows $rise [expr {$fall - 1}]] \
        [lindex $rows $top 0]
    segment_settles $path "after the fall" [lrange $rows $fall end] \
        [lindex $rows $bottom 0]
}

# ----------------------------------------------------------------------
# Load step
# ----------------------------------------------------------------------

# Drop below the light-load level from the rising edge to the falling
# edge, and rise above it from the falling edge to the end, in mV
proc step_response::load {path} {
    set rows [read_table $path {time vout_v load_a}]
    set edges [edges $path $rows]
    lassign $edges rise top fall
    set level [settled_level $path $rows $rise]
    settles $path $rows $edges

    set lowest [lindex $rows $rise 1]
    foreach row [lrange $rows $rise [expr {$fall - 1}]] {
        set lowest [expr {min($lowest, [lindex $row 1])}]
    }
    set highest [lindex $rows $fall 1]
    foreach row [lrange $rows $fall end] {
        set highest [expr {max($highest, [lindex $row 1])}]
    }
    dict create \
        undershoot_mv [expr {($level - $lowest) * 1e3}] \
        overshoot_mv  [expr {($highest - $level) * 1e3}]
}

# ----------------------------------------------------------------------
# Line step
# ----------------------------------------------------------------------

# Largest move of VOUT either way from its level at the low supply,
# from the rising edge to the end, in mV
proc step_response::line {path} {
    set rows [read_table $path {time vout_v vin_v}]
    set edges [edges $path $rows]
    lassign $edges rise
    set level [settled_level $path $rows $rise]
    settles $path $rows $edges

    set largest 0.0
    foreach row [lrange $rows $rise end] {
        set largest [expr {max($largest, abs([lindex $row 1] - $level))}]
    }
    dict create line_tran_mv [expr {$largest * 1e3}]
}

# ----------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------

# Time from the start of the supply ramp until VOUT stays within 2 % of
# its nominal value, in us. A run that ends outside the band fails,
# because the core has not started within the window.
proc step_response::startup {path} {
    variable departure
    variable nominal
    variable band

    set rows [read_table $path {time vout_v vin_v}]
    set final [lindex $rows end 2]
    if {!($final > [lindex $rows 0 2])} {
        fail $path "the supply never ramps up"
    }
    # The ramp starts after the last row at the first level, which is
    # the row that the count starts from.
    set start [lindex $rows 0 0]
    foreach row $rows {
        if {[lindex $row 2] - [lindex $rows 0 2] > $departure * ($final - [lindex $rows 0 2])} {
            break
        }
        set start [lindex $row 0]
    }

    set low  [expr {$nominal * (1 - $band)}]
    set high [expr {$nominal * (1 + $band)}]
    set last_out ""
    set index 0
    foreach row $rows {
        set vout [lindex $row 1]
        if {$vout < $low || $vout > $high} {
            set last_out $index
        }
        incr index
    }
    if {$last_out eq "" || [lindex $rows $last_out 0] < $start} {
        fail $path "VOUT is inside the band before the supply ramps"
    }
    if {$last_out == [llength $rows] - 1} {
        fail $path [format "VOUT ends at %.4f V, outside %g %% of %.2f V" \
            [lindex $rows end 1] [expr {$band * 100}] $nominal]
    }

    # The row after the last one outside the band is the first inside
    # for good, and the settling time is counted to it.
    set settled [lindex $rows [expr {$last_out + 1}] 0]
    expr {($settled - $start) * 1e6}
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

proc step_response::lines {figures} {
    set text {}
    dict for {name value} $figures {
        lappend text [format "%s = %.4f" $name $value]
    }
    join $text \n
}

# The figures of each kind, with the tables that its bench writes
proc step_response::run {kind tables} {
    switch -- $kind {
        load {
            lassign $tables table
            load $table
        }
        line {
            lassign $tables table
            line $table
        }
        startup {
            lassign $tables fast slow
            dict create \
                startup_us      [startup $fast] \
                startup_slow_us [startup $slow]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "step_response: usage: tclsh bench/step_response.tcl load|line|startup \[TABLE ...\]"
    set defaults {
        load    {step.txt}
        line    {line.txt}
        startup {startup_fast.txt startup_slow.txt}
    }
    set kind [lindex $argv 0]
    if {![dict exists $defaults $kind]} {
        puts stderr $usage
        exit 2
    }
    set count [llength [dict get $defaults $kind]]
    set tables [lrange $argv 1 end]
    if {[llength $tables] == 0} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "step_response: no table given and SIGNOFF_DIR is not set"
            exit 2
        }
        foreach name [dict get $defaults $kind] {
            lappend tables [file join $env(SIGNOFF_DIR) $name]
        }
    }
    if {[llength $tables] != $count} {
        puts stderr $usage
        exit 2
    }
    if {[catch {step_response::lines [step_response::run $kind $tables]} result options]} {
        if {[dict get $options -errorcode] ne "STEP_RESPONSE"} {
            set result "step_response: $result"
        }
        puts stderr $result
        exit 1
    }
    puts $result
}
