# ----------------------------------------------------------------------
# network.test  Loop gain and phase margin of the nodal model
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root sizing network.tcl]

set pi [expr {acos(-1)}]

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected within $tolerance"
}

proc attempt {script} {
    if {[catch {uplevel 1 $script} result]} {
        return "error: $result"
    }
    return $result
}

# ----------------------------------------------------------------------
# Single pole
# ----------------------------------------------------------------------

# An inverting gm into R parallel C, with the output fed back to the
# input, so that the loop gain is gm R / (1 + j w R C).
set gm          1e-4
set resistance  1e7
set capacitance 1e-12
set single [list \
    [network::vccs out GND in GND $gm] \
    [network::conductance out GND [expr {1.0 / $resistance}]] \
    [network::capacitance out GND $capacitance]]
set single_points [network::loop_gain $single {out} {in 1.0} out]

test network-1.1 {single pole starts at gm R and falls at 20 dB a decade} -body {
    list [within [network::gain_at $single_points 1e3] [expr {20 * log10($gm * $resistance)}] 0.1] \
         [within [expr {[network::gain_at $single_points 1e7] - [network::gain_at $single_points 1e8]}] 20 0.1]
} -result {ok ok}

test network-1.2 {single pole crosses at gm over 2 pi C with 90 degrees} -body {
    lassign [network::margin $single_points] margin crossing
    set unity [expr {$gm / (2 * $pi * $capacitance)}]
    list [within [expr {$crossing / $unity}] 1.0 0.02] [within $margin 90 1]
} -result {ok ok}

# ----------------------------------------------------------------------
# Two poles
# ----------------------------------------------------------------------

# Gain 100 with a pole at 10 kHz, then a non-inverting gain of 10 with
# a pole at 10 MHz, the gain-bandwidth product. By hand, with u the
# crossing over the second pole, u^2 (1 + u^2) = 1 gives u = 0.786, so
# the crossing is at 7.86 MHz. There the second pole takes atan(0.786)
# = 38.17 degrees and the first 89.93, which leaves 51.9 degrees.
set first_gm  1e-4
set first_r   1e6
set second_gm 1e-3
set second_r  1e4
set two [list \
    [network::vccs first GND in GND $first_gm] \
    [network::conductance first GND [expr {1.0 / $first_r}]] \
    [network::capacitance first GND [expr {1.0 / (2 * $pi * $first_r * 1e4)}]] \
    [network::vccs GND out first GND $second_gm] \
    [network::conductance out GND [expr {1.0 / $second_r}]] \
    [network::capacitance out GND [expr {1.0 / (2 * $pi * $second_r * 1e7)}]]]
set two_points [network::loop_gain $two {first out} {in 1.0} out]

test network-2.1 {two poles start at 60 dB and 5.7 degrees of lag} -body {
    list [within [lindex $two_points 0 1] 60 0.1] [within [lindex $two_points 0 2] -5.7 0.1]
} -result {ok ok}

test network-2.2 {two poles cross at 7.86 MHz with the hand margin of 51.9 degrees} -body {
    lassign [network::margin $two_points] margin crossing
    list [within [expr {$crossing / 7.86e6}] 1.0 0.02] [within $margin 51.9 1]
} -result {ok ok}

# ----------------------------------------------------------------------
# Margin of point lists
# ----------------------------------------------------------------------

# Two downward crossings at 10^3.5 and 10^5.5 Hz, each from the level
# down to its negative with the phase flat across it, and a rising
# crossing at 10^4.5 Hz between them, where the phase is the mean of
# the two, so that its margin lies between theirs
proc crossings {level first_phase second_phase} {
    list [list 1e3 $level $first_phase] [list 1e4 -$level $first_phase] \
         [list 1e5 $level $second_phase] [list 1e6 -$level $second_phase]
}

test network-3.1 {second crossing worse gives its margin, frequency and three crossings} -body {
    lassign [network::margin [crossings 10 -120 -150]] margin crossing count
    list $margin [within $crossing [expr {pow(10, 5.5)}] 1e-3] $count
} -result {30.0 ok 3}

test network-3.2 {first crossing worse gives its margin and frequency} -body {
    lassign [network::margin [crossings 10 -150 -120]] margin crossing count
    list $margin [within $crossing [expr {pow(10, 3.5)}] 1e-6] $count
} -result {30.0 ok 3}

# loop_gain gives its levels as real numbers, as these do
test network-3.3 {second crossing worse, at levels written as real numbers} -body {
    lassign [network::margin [crossings 10.0 -120 -150]] margin crossing
    list $margin [within $crossing [expr {pow(10, 5.5)}] 1e-3]
} -result {30.0 ok}

test network-3.4 {first crossing worse, at levels written as real numbers} -body {
    lassign [network::margin [crossings 10.0 -150 -120]] margin crossing
    list $margin [within $crossing [expr {pow(10, 3.5)}] 1e-6]
} -result {30.0 ok}

# A rising crossing at -170 degrees between two falling ones at -100
test network-3.7 {rising crossing worse than both falling ones sets the margin} -body {
    lassign [network::margin {{1e3 10 -100} {1e4 -10 -100} {1e5 -10 -170} {1e6 10 -170} {1e7 -10 -100}}] margin crossing count
    list $margin [within $crossing [expr {pow(10, 5.5)}] 1e-3] $count
} -result {10.0 ok 3}

test network-3.5 {list that stays above 0 dB fails} -body {
    attempt {network::margin {{1e3 40 -90} {1e4 20 -90} {1e5 1 -90}}}
} -result {error: network: the loop gain never crosses 0 dB}

test network-3.6 {list that starts below 0 dB fails} -body {
    attempt {network::margin {{1e3 -1 -90} {1e4 -20 -90} {1e5 -40 -90}}}
} -result {error: network: the loop gain never crosses 0 dB}

# ----------------------------------------------------------------------
# Gain at one frequency
# ----------------------------------------------------------------------

test network-4.1 {gain between points is interpolated on log frequency} -body {
    network::gain_at {{1e3 40 -90} {1e5 0 -90}} 1e4
} -result 20.0

test network-4.2 {frequency above and below the sweep fails} -body {
    list [attempt {network::gain_at $single_points 2e9}] \
         [attempt {network::gain_at $single_points 500}]
} -result {{error: network: 2e9 Hz lies outside the sweep} {error: network: 500 Hz lies outside the sweep}}

cleanupTests
