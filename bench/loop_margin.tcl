# ----------------------------------------------------------------------
# loop_margin.tcl  Phase and gain margin of a loop-gain table
# ----------------------------------------------------------------------

# signoff reads every 'name = value' line of both streams as a figure,
# so a run that succeeds prints the figures alone, and a failure prints
# one line with no equals sign in it.

namespace eval loop_margin {
    variable header {frequency gain_db phase_deg}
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
# Figures
# ----------------------------------------------------------------------

# Least phase margin over the unity crossings with its frequency, and
# least gain margin over the -180 degree crossings, of a table read from
# the path given
proc loop_margin::margins {path rows} {
    set unity [crossings $rows 1 0.0]
    set turn  [crossings $rows 2 -180.0]
    if {[llength $unity] == 0} {
        fail $path "the gain never crosses 0 dB"
    }
    if {[llength $turn] == 0} {
        fail $path "the phase never crosses -180 degrees"
    }

    # The phase is used as given, unwrapped, so a margin under zero
    # stays under zero.
    set phase_margin ""
    foreach crossing $unity {
        lassign $crossing frequency gain phase
        set margin [expr {180 + $phase}]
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

proc loop_margin::figures {path} {
    margins $path [read_table $path]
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
