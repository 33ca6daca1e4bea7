# ----------------------------------------------------------------------
# step_cases.tcl  Writes the fine-step settling tables of the step reader
# ----------------------------------------------------------------------

# Writes every table below into the folder given, or else into its own
# folder, and the same tables each time.

namespace eval step_cases {
    # Row spacing in us and ring frequency in MHz
    variable pitch     0.05
    variable frequency 2.5

    # Each drive rises from 1 to 2 us and falls from 6 to 7 us, and the
    # run ends at 11 us, as in the benches.
    variable timing    {1 2 6 7 11}

    # Level, peak after the rise and peak after the fall of VOUT, in V
    variable responses {
        load {1.19900 -0.01700  0.01500}
        line {1.20000  0.00600 -0.00400}
    }

    # Low and high drive, with the format they are printed in
    variable drives {
        load {1.000e-4 1.000e-2 %.3e}
        line {3.000    3.600    %.3f}
    }

    # Each case changes the plain response by these keys. high replaces
    # the high drive, ring_rise and ring_fall are amplitudes of a sine
    # through the whole segment, tau is the time constant of both peaks
    # in us, and offsets adds volts to the rows at the given times.
    variable cases {
        step_load_fine             {kind load}
        step_load_ring_rise        {kind load high 1.000e-3 ring_rise 0.10250}
        step_load_ring_fall        {kind load ring_fall 0.00470}
        step_load_ring_both        {kind load ring_rise 0.00470 ring_fall 0.00470}
        step_load_rise_inside      {kind load offsets {5.00  0.00050  6.00 -0.00049}}
        step_load_rise_outside     {kind load offsets {5.00  0.00050  6.00 -0.00051}}
        step_load_fall_inside      {kind load offsets {10.00 -0.00049 11.00  0.00050}}
        step_load_fall_outside     {kind load offsets {10.00 -0.00051 11.00  0.00050}}
        step_load_fall_at_band     {kind load offsets {11.00  0.00100}}
        step_load_before_window    {kind load offsets {4.95 -0.00500  9.95  0.00500}}
        step_load_short_rise       {kind load tau 0.05 timing {1 2 2.95 3.95 11}}
        step_load_short_rise_limit {kind load tau 0.05 timing {1 2 3 4 11}}
        step_load_window_start     {kind load tau 0.05 timing {1 2 3 4 11} offsets {2.00 0.00051 3.00 -0.00050}}
        step_load_short_fall       {kind load tau 0.05 timing {1 2 6 7 7.95}}
        step_load_short_fall_limit {kind load tau 0.05 timing {1 2 6 7 8}}
        step_line_fine             {kind line}
        step_line_ring_rise        {kind line ring_rise 0.00470}
        step_line_ring_fall        {kind line ring_fall 0.00470}
        step_line_rise_inside      {kind line offsets {5.00 -0.00050  6.00  0.00049}}
        step_line_rise_outside     {kind line offsets {5.00 -0.00050  6.00  0.00051}}
    }
}

# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

# Pulse of height 1 that peaks at one time constant after its start
proc step_cases::pulse {elapsed tau} {
    set ratio [expr {$elapsed / $tau}]
    expr {$ratio * exp(1 - $ratio)}
}

proc step_cases::ring {elapsed amplitude} {
    variable frequency
    expr {$amplitude * sin(2 * acos(-1) * $frequency * $elapsed)}
}

proc step_cases::drive {time low high timing} {
    lassign $timing rise_start rise_end fall_start fall_end
    if {$time <= $rise_start} {
        return $low
    }
    if {$time < $rise_end} {
        return [expr {$low + ($high - $low) * ($time - $rise_start) / ($rise_end - $rise_start)}]
    }
    if {$time <= $fall_start} {
        return $high
    }
    if {$time < $fall_end} {
        return [expr {$high + ($low - $high) * ($time - $fall_start) / ($fall_end - $fall_start)}]
    }
    return $low
}

# VOUT holds 1.2 V until the rise, moves to its level under the high
# drive with one peak, and comes back to 1.2 V after the fall with
# another.
proc step_cases::vout {time kind settings} {
    variable responses

    lassign [dict get $responses $kind] level rise_peak fall_peak
    lassign [dict get $settings timing] rise_start rise_end fall_start
    set tau [dict get $settings tau]
    if {$time <= $rise_start} {
        return 1.2
    }
    if {$time <= $fall_start} {
        set elapsed [expr {$time - $rise_start}]
        return [expr {$level + $rise_peak * [pulse $elapsed $tau] \
                          + [ring $elapsed [dict get $settings ring_rise]]}]
    }
    set elapsed [expr {$time - $fall_start}]
    expr {1.2 + $fall_peak * [pulse $elapsed $tau] \
              + [ring $elapsed [dict get $settings ring_fall]]}
}

# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

proc step_cases::table {changes} {
    variable pitch
    variable timing
    variable drives

    set kind [dict get $changes kind]
    lassign [dict get $drives $kind] low high drive_format
    set settings [dict merge \
        [dict create timing $timing tau 0.25 high $high ring_rise 0 ring_fall 0 offsets {}] \
        $changes]
    set end [lindex [dict get $settings timing] end]

    # offsets by row number, so that no time is compared as a float
    set offsets [dict create]
    dict for {time volts} [dict get $settings offsets] {
        dict set offsets [expr {round($time / $pitch)}] $volts
    }

    set header [expr {$kind eq "load" ? "load_a" : "vin_v"}]
    set lines [list [format " time      vout_v    %s" $header]]
    set count [expr {round($end / $pitch)}]
    for {set row 0} {$row <= $count} {incr row} {
        set time [expr {$row * $pitch}]
        set volts [vout $time $kind $settings]
        if {[dict exists $offsets $row]} {
            set volts [expr {$volts + [dict get $offsets $row]}]
        }
        set value [drive $time $low [dict get $settings high] [dict get $settings timing]]
        lappend lines [format "%6.2fe-6   %.5f   $drive_format" $time $volts $value]
    }
    join $lines \n
}

proc step_cases::write {folder} {
    variable cases
    dict for {name changes} $cases {
        set channel [open [file join $folder $name.txt] w]
        puts $channel [table $changes]
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [file dirname [file normalize [info script]]]
    if {[llength $argv] > 0} {
        set folder [lindex $argv 0]
    }
    step_cases::write $folder
}
