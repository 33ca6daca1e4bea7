# ----------------------------------------------------------------------
# damping.tcl  Equivalent damping and phase margin of closed-loop runs
# ----------------------------------------------------------------------

# Run as a script, it prints its figures as 'name = value' lines alone,
# and on a failure one line with no equals sign in it, as
# loop_margin.tcl does.

namespace eval damping {
    variable pi [expr {acos(-1)}]

    # Swings under this fraction of the largest swing of an edge are
    # taken for numerical noise and end its ringing.
    variable swing_floor 1e-4

    # The sensitivity peak of a loop damped more than this lies within
    # a quarter of a percent of one and decides nothing.
    variable zeta_max    10.0
}

source [file join [file dirname [file normalize [info script]]] table.tcl]

proc damping::fail {path message} {
    return -code error -errorcode {DAMPING} "damping: $path: $message"
}

# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

# Rows of numbers under the given header, with the first column rising
proc damping::read_table {path header} {
    if {[catch {table::read $path $header 3} rows]} {
        fail $path $rows
    }
    return $rows
}

# ----------------------------------------------------------------------
# Second-order relations
# ----------------------------------------------------------------------

# All three rest on the loop L = wn^2 / (s (s + 2 zeta wn)), whose
# closed-loop poles are the roots of s^2 + 2 zeta wn s + wn^2.

# Phase margin of that loop: at its crossover u^2 = sqrt(1 + 4 zeta^4)
# - 2 zeta^2, with u the crossover over wn, so PM = atan(2 zeta / u).
proc damping::margin {zeta} {
    variable pi
    if {![string is double -strict $zeta] || !($zeta > 0) || $zeta == Inf} {
        return -code error -errorcode {DAMPING} "damping: no phase margin for a damping ratio of $zeta"
    }
    set crossover [expr {sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2)}]
    expr {atan2(2 * $zeta, $crossover) * 180 / $pi}
}

# Damping of a pole pair whose swings shrink by the given ratio per half
# period: the ratio is exp(-pi zeta / sqrt(1 - zeta^2)), so with
# d = -ln(ratio), zeta = d / sqrt(pi^2 + d^2).
proc damping::from_decrement {ratio} {
    variable pi
    if {!($ratio > 0) || !($ratio < 1)} {
        return -code error -errorcode {DAMPING} "damping: swing ratio $ratio is not between 0 and 1"
    }
    set decrement [expr {-log($ratio)}]
    expr {$decrement / sqrt($pi ** 2 + $decrement ** 2)}
}

# Peak of |S| = |1 / (1 + L)| of that loop. With x = w / wn and
# a = 4 zeta^2, |S|^2 = x^2 (x^2 + a) / ((1 - x^2)^2 + a x^2), whose
# derivative in x^2 vanishes at x^2 = (1 + sqrt(1 + 2 a)) / 2.
proc damping::sensitivity_peak {zeta} {
    set a [expr {4.0 * $zeta ** 2}]
    set u [expr {(1 + sqrt(1 + 2 * $a)) / 2}]
    expr {sqrt($u * ($u + $a) / ((1 - $u) ** 2 + $a * $u))}
}

# Damping whose sensitivity peak is the given one. The peak falls
# steadily from infinity at zeta = 0, so bisection finds it.
proc damping::from_sensitivity {peak} {
    variable zeta_max
    set least [sensitivity_peak $zeta_max]
    if {!($peak > $least)} {
        return -code error -errorcode {DAMPING} \
            [format "damping: sensitivity peak %.5f is not above %.5f, the peak at a damping of %g" \
                 $peak $least $zeta_max]
    }
    set low  0.0
    set high $zeta_max
    while {$high - $low > 1e-9} {
        set middle [expr {($low + $high) / 2}]
        if {[sensitivity_peak $middle] > $peak} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2}
}

# ----------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------

# Vertex of the parabola through three points, as time and value
proc damping::vertex {t0 v0 t1 v1 t2 v2} {
    set before [expr {$t1 - $t0}]
    set after  [expr {$t2 - $t1}]
    set curve  [expr {(($v2 - $v1) / $after - ($v1 - $v0) / $before) / ($before + $after)}]
    set slope  [expr {($v1 - $v0) / $before + $curve * $before}]
    list [expr {$t1 - $slope / (2 * $curve)}] [expr {$v1 - $slope ** 2 / (4 * $curve)}]
}

# Local extrema of rows of time and value, refined on a parabola
proc damping::extrema {rows} {
    set found {}
    foreach a [lrange $rows 0 end-2] b [lrange $rows 1 end-1] c [lrange $rows 2 end] {
        lassign $a t0 v0
        lassign $b t1 v1
        lassign $c t2 v2
        if {($v1 - $v0) * ($v2 - $v1) < 0} {
            lappend found [vertex $t0 $v0 $t1 $v1 $t2 $v2]
        }
    }
    return $found
}

# Runs of rows between edges of the load, each as the level before its
# edge and the rows of time and deviation after the edge. The simulated
# load current wobbles in its last digit, so a row is on an edge only
# when the load moves by more than a thousandth of the step.
proc damping::edges {path rows} {
    set loads [lmap row $rows {lindex $row 2}]
    set step  [expr {[tcl::mathfunc::max {*}$loads] - [tcl::mathfunc::min {*}$loads]}]
    set scale [tcl::mathfunc::max {*}[lmap load $loads {expr {abs($load)}}]]
    if {!($step > 1e-9 * $scale)} {
        fail $path "the load never steps"
    }

    set segments {}
    set level  ""
    set after  {}
    set moving 0
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $row time deviation load
        if {abs($load - [lindex $previous 2]) > 1e-3 * $step} {
            if {!$moving && $level ne ""} {
                lappend segments [list $level $after]
            }
            if {!$moving} {
                set level [lindex $previous 1]
            }
            set after  {}
            set moving 1
        } else {
            set moving 0
            lappend after [list $time $deviation]
        }
        set previous $row
    }
    lappend segments [list $level $after]
    return $segments
}

# Damping of the ringing after one edge. The ringing starts at the
# extremum furthest from the level before the edge, so that a small
# wiggle on the edge itself is passed over.
proc damping::edge_damping {path level rows} {
    variable swing_floor

    set peaks [extrema $rows]
    if {[llength $peaks] < 4} {
        fail $path "[llength $peaks] extrema after an edge, at least four needed for the ringing"
    }

    # Start of the ringing
    set index 0
    set furthest -1.0
    foreach peak $peaks {
        set distance [expr {abs([lindex $peak 1] - $level)}]
        if {$distance > $furthest} {
            set furthest $distance
            set start $index
        }
        incr index
    }

    # Swings from the start
    set swings {}
    foreach a [lrange $peaks 0 end-1] b [lrange $peaks 1 end] {
        lappend swings [expr {abs([lindex $b 1] - [lindex $a 1])}]
    }
    set largest [tcl::mathfunc::max {*}$swings]
    set used [lrange $swings $start [expr {$start + 2}]]
    if {[llength $used] < 3} {
        fail $path "the largest extremum after an edge is followed by [llength $used] swings, three needed"
    }
    foreach swing $used {
        if {$swing < $swing_floor * $largest} {
            fail $path [format "a swing of %.3g is under %g of the largest swing, no ringing to read" \
                            $swing $swing_floor]
        }
    }

    # A slow drift of the level adds to one swing what it takes from the
    # next, so the ratio is taken over pairs of swings.
    lassign $used first second third
    set ratio [expr {($second + $third) / ($first + $second)}]
    if {!($ratio < 1)} {
        fail $path [format "the ringing does not decay, swing ratio %.4f" $ratio]
    }
    set times [lmap peak [lrange $peaks $start [expr {$start + 3}]] {lindex $peak 0}]
    dict create \
        zeta    [from_decrement $ratio] \
        ring_hz [expr {1.5 / ([lindex $times end] - [lindex $times 0])}]
}

# Least damping over the edges of a step table
proc damping::step {path} {
    set rows [read_table $path {time deviation_v load_a}]
    set least ""
    foreach segment [edges $path $rows] {
        lassign $segment level after
        set edge [edge_damping $path $level $after]
        if {$least eq "" || [dict get $edge zeta] < [dict get $least zeta]} {
            set least $edge
        }
    }
    dict set least pm_deg [margin [dict get $least zeta]]
    return $least
}

# ----------------------------------------------------------------------
# Blackman's impedance formula
# ----------------------------------------------------------------------

# Every path of the loop passes through VOUT, so the return ratio with
# VOUT shorted is zero and Blackman's formula at VOUT reads
# Z_closed = Z_dead / (1 + T), with Z_dead taken with the loop cut where
# loop.sp places its probe. Each row gives T = Z_dead / Z_closed - 1,
# whose phase is unwrapped as ngspice's cph does. The greatest
# |S| = |Z_closed / Z_dead| is refined on a parabola in log frequency.
# The SENSE side loads VOUT in the closed run only, so this T holds that
# load as well and does not fall away at the top of the sweep as the
# Tian probe's does.
proc damping::blackman {closed dead} {
    variable pi

    set header      {frequency z_ohm z_deg}
    set closed_rows [read_table $closed $header]
    set dead_rows   [read_table $dead $header]
    if {[llength $closed_rows] != [llength $dead_rows]} {
        fail $closed "[llength $closed_rows] rows against [llength $dead_rows] in $dead"
    }

    set rows     {}
    set points   {}
    set greatest 0
    set line_number 1
    foreach closed_row $closed_rows dead_row $dead_rows {
        incr line_number
        lassign $closed_row frequency closed_ohm closed_deg
        lassign $dead_row dead_frequency dead_ohm dead_deg
        if {$frequency != $dead_frequency} {
            fail $closed [format "line %d holds %.15g Hz, %s %.15g Hz" \
                              $line_number $frequency $dead $dead_frequency]
        }
        foreach path [list $closed $dead] ohm [list $closed_ohm $dead_ohm] {
            if {!($ohm > 0)} {
                fail $path "line $line_number holds no impedance"
            }
        }

        # Loop gain
        set ratio     [expr {$dead_ohm / $closed_ohm}]
        set angle     [expr {($dead_deg - $closed_deg) * $pi / 180}]
        set real      [expr {$ratio * cos($angle) - 1}]
        set imaginary [expr {$ratio * sin($angle)}]
        set magnitude [expr {hypot($real, $imaginary)}]
        if {!($magnitude > 0)} {
            fail $closed "line $line_number is the same as in $dead, no loop gain"
        }
        set phase [expr {atan2($imaginary, $real) * 180 / $pi}]
        if {[llength $rows] > 0} {
            set last  [lindex $rows end 2]
            set phase [expr {$phase - 360 * floor(($phase - $last) / 360 + 0.5)}]
        }
        lappend rows [list $frequency [expr {20 * log10($magnitude)}] $phase]

        # Greatest |S|
        lappend points [list [expr {log($frequency)}] [expr {1 / $ratio}]]
        if {[lindex $points end 1] > [lindex $points $greatest 1]} {
            set greatest [expr {[llength $points] - 1}]
        }
    }
    if {$greatest == 0 || $greatest == [llength $points] - 1} {
        fail $closed [format "the greatest |S| lies at %.4g Hz, the edge of the sweep" \
                          [lindex $rows $greatest 0]]
    }

    lassign [vertex {*}[join [lrange $points $greatest-1 $greatest+1]]] log_frequency peak
    dict create \
        rows    $rows \
        peak    $peak \
        peak_hz [expr {exp($log_frequency)}]
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || [lindex $argv 0] ne "step"} {
        puts stderr "damping: usage: tclsh bench/damping.tcl step TABLE"
        exit 2
    }
    set table [lindex $argv 1]
    if {[catch {damping::step $table} result options]} {
        if {[dict get $options -errorcode] ne "DAMPING"} {
            set result "damping: $table: $result"
        }
        puts stderr $result
        exit 1
    }
    foreach name {zeta pm_deg ring_hz} {
        puts [format "step_%s = %.6g" $name [dict get $result $name]]
    }
}
