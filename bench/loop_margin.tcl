# ----------------------------------------------------------------------
# loop_margin.tcl  Phase and gain margin of a loop-gain table
# ----------------------------------------------------------------------

# signoff reads every 'name = value' line of both streams as a figure,
# so a run that succeeds prints the figures alone, and a failure prints
# one line with no equals sign in it.

namespace eval loop_margin {
    variable header       {frequency gain_db phase_deg}
    variable sense_bound  90.0
    variable margin_bound 180.0
}

source [file join [file dirname [file normalize [info script]]] table.tcl]

proc loop_margin::fail {path message} {
    return -code error -errorcode {LOOP_MARGIN} "loop_margin: $path: $message"
}

# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

# Rows of frequency, gain in dB and unwrapped phase in degrees
proc loop_margin::read_table {path} {
    variable header

    if {[catch {table::read $path $header 2} rows]} {
        fail $path $rows
    }
    if {[lindex $rows 0 0] <= 0} {
        fail $path "line 2 has a frequency that is not positive"
    }
    return $rows
}

# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

# Every crossing of one column through a level, either way, as rows
# interpolated linearly in log frequency. A row exactly at the level is
# a crossing of its own, even where the curve only touches the level,
# so that no point of unity gain or -180 degrees escapes the margins.
proc loop_margin::crossings {rows column level} {
    set found {}
    set previous ""
    foreach row $rows {
        set value [lindex $row $column]
        if {$previous ne ""} {
            set value_a [lindex $previous $column]
            if {($value_a < $level && $value > $level) || ($value_a > $level && $value < $level)} {
                set weight [expr {($value_a - $level) / ($value_a - $value)}]
                lassign $previous frequency_a gain_a phase_a
                lassign $row      frequency_b gain_b phase_b
                lappend found [list \
                    [expr {exp(log($frequency_a) + $weight * (log($frequency_b) - log($frequency_a)))}] \
                    [expr {$gain_a  + $weight * ($gain_b  - $gain_a)}] \
                    [expr {$phase_a + $weight * ($phase_b - $phase_a)}]]
            }
        }
        if {$value == $level} {
            lappend found $row
        }
        set previous $row
    }
    return $found
}

# ----------------------------------------------------------------------
# Sense of the loop
# ----------------------------------------------------------------------

# Unity crossings of a table, which must have at least one. A regulator
# whose operating point does not regulate has no loop gain left, so the
# message for a gain below 0 dB throughout names that cause.
proc loop_margin::unity {path rows} {
    set found [crossings $rows 1 0.0]
    if {[llength $found] > 0} {
        return $found
    }

    set peak [lindex $rows 0 1]
    foreach row $rows {
        set peak [expr {max($peak, [lindex $row 1])}]
    }
    if {$peak < 0} {
        fail $path [format "the gain never crosses 0 dB and peaks at %.2f dB,\
            so the operating point most likely does not regulate" $peak]
    }
    fail $path "the gain never crosses 0 dB"
}

# Negative feedback at the first row. At dc the loop gain is real, with
# a phase of 0 degrees for negative feedback and 180 for positive. One
# pole below the first row turns the phase by less than 90 degrees, so a
# negative loop reads within 90 degrees of 0 there and a positive loop
# reads beyond. Exactly 90 is neither and fails. The regulator's own
# first rows lag by tens of degrees at most, because its one low pole
# sits near or above 100 Hz.
proc loop_margin::feedback {path rows} {
    variable sense_bound

    lassign [lindex $rows 0] frequency gain phase
    if {$gain <= 0} {
        fail $path [format "the first row's gain of %.2f dB at %g Hz is not above 0 dB,\
            so the loop has no gain at its lowest frequency" $gain $frequency]
    }
    if {abs($phase) >= $sense_bound} {
        fail $path [format "the first row's phase of %.2f degrees at %g Hz is not within\
            %g degrees of 0, so the feedback there is not negative" $phase $frequency $sense_bound]
    }
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

# Least phase margin over the unity crossings with its frequency, and
# least gain margin over the -180 degree crossings, of a table read from
# the path given
proc loop_margin::margins {path rows} {
    variable margin_bound

    set unity [unity $path $rows]
    set turn  [crossings $rows 2 -180.0]
    if {[llength $turn] == 0} {
        fail $path "the phase never crosses -180 degrees"
    }

    # The phase is used as given, unwrapped, so a margin under zero
    # stays under zero. A margin past 180 degrees is a phase that leads
    # at unity, and one past -180 a phase that has turned more than once,
    # and neither is read as a margin.
    set phase_margin ""
    foreach crossing $unity {
        lassign $crossing frequency gain phase
        set margin [expr {180 + $phase}]
        if {abs($margin) > $margin_bound} {
            fail $path [format "the margin of %.2f degrees at %g Hz lies outside\
                -%g to %g degrees" $margin $frequency $margin_bound $margin_bound]
        }
        if {$phase_margin eq "" || $margin < $phase_margin} {
            set phase_margin $margin
            set unity_frequency $frequency
        }
    }

    set gain_margin ""
    foreach crossing $turn {
        set margin [expr {-[lindex $crossing 1]}]
        if {$gain_margin eq "" || $margin < $gain_margin} {
            set gain_margin $margin
        }
    }

    dict create \
        pm_deg         $phase_margin \
        ugf_hz         $unity_frequency \
        gain_margin_db $gain_margin \
        crossings      [llength $unity]
}

# A loop without gain fails on its crossings before its sense is judged,
# so that the cause named is the operating point.
proc loop_margin::figures {path} {
    set rows [read_table $path]
    unity    $path $rows
    feedback $path $rows
    margins  $path $rows
}

proc loop_margin::lines {figures} {
    dict with figures {}
    format "pm_deg = %.4f\nugf_hz = %.6g\ngain_margin_db = %.4f\ncrossings = %d" \
        $pm_deg $ugf_hz $gain_margin_db $crossings
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "loop_margin: usage: tclsh bench/loop_margin.tcl \[TABLE\]"
        exit 2
    }
    if {[llength $argv] == 1} {
        set table [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set table [file join $env(SIGNOFF_DIR) loop_gain.txt]
    } else {
        puts stderr "loop_margin: no table given and SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {loop_margin::lines [loop_margin::figures $table]} result options]} {
        if {[dict get $options -errorcode] ne "LOOP_MARGIN"} {
            set result "loop_margin: $table: $result"
        }
        puts stderr $result
        exit 1
    }
    puts $result
}
