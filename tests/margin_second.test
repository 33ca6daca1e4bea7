# ----------------------------------------------------------------------
# margin_second.test  Phase margin at 0.1 mA read from closed-loop runs
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root bench damping.tcl]
source [file join $root bench loop_margin.tcl]
set scratch [scratch_folder margin_second]

proc attempt {script} {
    if {[catch {uplevel 1 $script} result]} {
        return "error: $result"
    }
    return $result
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected within $tolerance"
}

proc apart {value other tolerance} {
    if {abs($value - $other) > $tolerance} {
        return ok
    }
    return "$value, within $tolerance of $other"
}

proc case {name} {
    file join $::cases $name
}

# ----------------------------------------------------------------------
# Second-order relations
# ----------------------------------------------------------------------

test margin_second-1.1 {damping of 0.3, 0.5, 0.6 and 1 gives 33.27, 51.83, 59.19 and 76.35 degrees} -body {
    lmap {zeta expected} {0.3 33.27 0.5 51.83 0.6 59.19 1.0 76.35} {
        within [damping::margin $zeta] $expected 0.01
    }
} -result {ok ok ok ok}

test margin_second-1.2 {damping of zero, below zero or no number has no margin} -body {
    list [attempt {damping::margin 0}] [attempt {damping::margin -0.1}] [attempt {damping::margin abc}]
} -result {{error: damping: no phase margin for a damping ratio of 0} {error: damping: no phase margin for a damping ratio of -0.1} {error: damping: no phase margin for a damping ratio of abc}}

test margin_second-1.3 {swing ratio of a damping of 0.5 gives 0.5, ratios of 0 and 1 fail} -body {
    set ratio [expr {exp(-acos(-1) * 0.5 / sqrt(0.75))}]
    list [within [damping::from_decrement $ratio] 0.5 1e-12] \
         [attempt {damping::from_decrement 1.0}] [attempt {damping::from_decrement 0.0}]
} -result {ok {error: damping: swing ratio 1.0 is not between 0 and 1} {error: damping: swing ratio 0.0 is not between 0 and 1}}

# Peaks checked against a sweep of |S| over x = w / wn in steps of 1e-4
test margin_second-1.4 {sensitivity peaks of 0.5 and 0.6 are 1.4679 and 1.3528 and give their damping back} -body {
    list [within [damping::sensitivity_peak 0.5] 1.4679 1e-4] \
         [within [damping::sensitivity_peak 0.6] 1.3528 1e-4] \
         [within [damping::from_sensitivity [damping::sensitivity_peak 0.5]] 0.5 1e-6] \
         [within [damping::from_sensitivity [damping::sensitivity_peak 0.6]] 0.6 1e-6]
} -result {ok ok ok ok}

test margin_second-1.5 {sensitivity peaks of 9.5 and 10.5, either side of the limit of 10, read and fail} -body {
    list [within [damping::from_sensitivity [damping::sensitivity_peak 9.5]] 9.5 1e-6] \
         [attempt {damping::from_sensitivity [damping::sensitivity_peak 10.5]}]
} -result {ok {error: damping: sensitivity peak 1.00213 is not above 1.00234, the peak at a damping of 10}}

# ----------------------------------------------------------------------
# Step tables
# ----------------------------------------------------------------------

# Each table steps the load from 100 to 105 uA at 0.1 us and, in the
# two-edge tables, back 4 us later. After each edge the deviation is
# -A exp(-zeta wn t) sin(wd t), with A = 1 mV, wn = 2 pi 1 MHz and
# wd = wn sqrt(1 - zeta^2), sampled each 20 ns, so the first extremum is
# the largest. Changes of that shape are named with each case.

test margin_second-2.1 {ringing of 0.3 on the rise and 0.5 on the fall reads 0.3} -body {
    set figures [damping::step [case damping_step_sine.txt]]
    list [within [dict get $figures zeta] 0.3 0.001] [within [dict get $figures pm_deg] 33.27 0.1] \
         [within [dict get $figures ring_hz] [expr {1e6 * sqrt(1 - 0.09)}] 5e3]
} -result {ok ok ok}

test margin_second-2.2 {ringing of 0.5 on the rise and 0.3 on the fall reads 0.3} -body {
    set figures [damping::step [case damping_step_reversed.txt]]
    list [within [dict get $figures zeta] 0.3 0.001] [within [dict get $figures pm_deg] 33.27 0.1]
} -result {ok ok}

# A spike of 0.4 mV (t / 15 ns) exp(1 - t / 15 ns), sampled each 5 ns
# for 200 ns, comes before a ringing of 0.4 on a drift of 30 uV/us.
# Read from the spike onwards, the same swings give 21 degrees.
test margin_second-2.3 {small spike before the ringing is passed over} -body {
    within [dict get [damping::step [case damping_step_spike.txt]] pm_deg] 43.07 0.5
} -result ok

# Third swing 1.05e-4 and 0.95e-4 of the first, a damping of 0.8247
# and 0.8275
test margin_second-2.4 {third swing just over the noise floor reads, just under it fails} -body {
    list [within [dict get [damping::step [case damping_step_floor_over.txt]] pm_deg] 70.85 0.1] \
         [attempt {damping::step [case damping_step_floor_under.txt]}]
} -match glob -result {ok {error: damping: */damping_step_floor_under.txt: a swing of 2.24e-08 is under 0.0001 of the largest swing, no ringing to read}}

# -1 mV (exp(-t / 400 ns) - exp(-t / 100 ns))
test margin_second-2.5 {overdamped recovery without ringing fails} -body {
    attempt {damping::step [case damping_step_overdamped.txt]}
} -match glob -result {error: damping: */damping_step_overdamped.txt: 1 extrema after an edge, at least four needed for the ringing}

test margin_second-2.6 {ringing that grows, at a damping of -0.05, fails} -body {
    attempt {damping::step [case damping_step_growing.txt]}
} -match glob -result {error: damping: */damping_step_growing.txt: the largest extremum after an edge is followed by 0 swings, three needed}

# A bump of 0.1 mV exp(-((t - 250 ns) / 40 ns)^2) on a ringing of 0.3
# splits its first minimum in two.
test margin_second-2.7 {first minimum split in two fails} -body {
    attempt {damping::step [case damping_step_notch.txt]}
} -match glob -result {error: damping: */damping_step_notch.txt: the ringing does not decay, swing ratio 6.4805}

test margin_second-2.8 {table whose load never steps fails} -body {
    attempt {damping::step [case damping_step_no_edge.txt]}
} -match glob -result {error: damping: */damping_step_no_edge.txt: the load never steps}

test margin_second-2.9 {garbled step table fails with its line} -body {
    attempt {damping::step [case damping_step_garbled.txt]}
} -match glob -result {error: damping: */damping_step_garbled.txt: line 60 holds a field that is not a finite number}

test margin_second-2.10 {missing step table fails} -body {
    attempt {damping::step [case damping_step_absent.txt]}
} -match glob -result {error: damping: */damping_step_absent.txt: cannot read the table}

test margin_second-2.11 {script prints the step figures, and one line without a figure on failure} -body {
    lassign [run_check [file join $root bench damping.tcl] step [case damping_step_sine.txt]] code output
    lassign [run_check [file join $root bench damping.tcl] step [case damping_step_overdamped.txt]] failed message
    list $code [regexp -all -line {^step_[a-z_]+ = \S+$} $output] \
         $failed [llength [split $message \n]] [string first = $message]
} -result {0 3 1 1 -1}

# ----------------------------------------------------------------------
# Blackman tables
# ----------------------------------------------------------------------

# Every table runs from 10 kHz to 100 MHz at 40 points a decade, with a
# row at 1 MHz on line 82. The dead table is 1 / (j w 30 pF). Each
# closed table is the dead one over 1 + T, or times S, for the T or S
# named with its case, with wc = 2 pi 1 MHz.

proc blackman {closed {dead damping_blackman_dead.txt}} {
    damping::blackman [case $closed] [case $dead]
}

# T = (2 / sqrt 3) wc / (s (1 + s / (sqrt 3 wc))) is 1 at wc with a phase
# of -90 - atan(1 / sqrt 3) = -120 degrees, a margin of 60. It is the
# second-order loop with wn = sqrt 2 wc and zeta = sqrt(3 / 8), whose
# |S| peaks at sqrt 1.8 = 1.3416 at sqrt 3 MHz.
test margin_second-3.1 {integrator with a pole reads 60 degrees at 1 MHz} -body {
    set rows  [dict get [blackman damping_blackman_pole.txt] rows]
    set unity [loop_margin::crossings $rows 1 0.0]
    lassign [lindex $unity 0] frequency gain phase
    list [llength $unity] [within [expr {180 + $phase}] 60 1e-6] [within $frequency 1e6 1e-3] \
         [within [lindex $rows 80 1] 0 1e-9] [within [lindex $rows 80 2] -120 1e-9]
} -result {1 ok ok ok ok}

test margin_second-3.2 {integrator with a pole starts on the principal phase} -body {
    lassign [lindex [dict get [blackman damping_blackman_pole.txt] rows] 0] frequency gain phase
    set ratio [expr {1e4 / (sqrt(3) * 1e6)}]
    list $frequency [within $gain [expr {20 * log10(2 / (3 * $ratio)) - 10 * log10(1 + $ratio ** 2)}] 1e-9] \
         [within $phase [expr {-90 - atan($ratio) * 180 / acos(-1)}] 1e-9]
} -result {10000.0 ok ok}

test margin_second-3.3 {|S| peak of the integrator with a pole gives its damping back} -body {
    set figures [blackman damping_blackman_pole.txt]
    set peak    [dict get $figures peak]
    list [within $peak [expr {sqrt(1.8)}] 1e-3] [within [dict get $figures peak_hz] [expr {sqrt(3) * 1e6}] 5e3] \
         [within [damping::from_sensitivity $peak] [expr {sqrt(3.0 / 8)}] 1e-3]
} -result {ok ok ok}

# T = wc / (cos^2 15 s (1 + s / p)^2) with p = wc / tan 15 is 1 at wc
# with a phase of -90 - 2 15 = -120 degrees, and passes -180 at p =
# 3.732 MHz with |T| = 14 - 8 sqrt 3, a gain margin of 16.857 dB. Its
# phase ends at -265.7 degrees, which the principal value would put at
# +94.3 and loop_margin.tcl would find no -180 crossing.
test margin_second-3.4 {integrator with a double pole is unwrapped past -180 and gives both margins} -body {
    set rows    [dict get [blackman damping_blackman_turn.txt] rows]
    set figures [loop_margin::margins turn $rows]
    list [within [dict get $figures pm_deg] 60 1e-6] [within [dict get $figures gain_margin_db] 16.857 0.01] \
         [within [lindex $rows end 2] -265.725 0.001]
} -result {ok ok ok}

# S of a damping of 0.5 at 1 MHz times a bump
# (s^2 + 2 0.2 h wb s + wb^2) / (s^2 + 2 0.2 wb s + wb^2) of height
# h = 1.3 at wb = 2 pi 20 MHz, so the lower peak is the greater. The
# reversed table has a damping of 0.8 and h = 1.6, so the upper one is.
# Peaks read on a sweep of 100000 points a decade: 1.4682 at 1.169 MHz
# and 1.3033 at 19.99 MHz, then 1.2237 at 1.320 MHz and 1.6040 at
# 19.99 MHz.
test margin_second-3.5 {greater of two |S| peaks is read in both orders} -body {
    set first  [blackman damping_blackman_two_peaks.txt]
    set second [blackman damping_blackman_two_peaks_reversed.txt]
    list [within [dict get $first peak] 1.4682 1e-3] [within [dict get $first peak_hz] 1.169e6 0.01e6] \
         [within [dict get $second peak] 1.6040 1e-3] [within [dict get $second peak_hz] 20.0e6 0.2e6]
} -result {ok ok ok ok}

# S of a damping of 0.5 at 200 MHz, still rising at the top row
test margin_second-3.6 {|S| peak above the top of the sweep fails} -body {
    attempt {blackman damping_blackman_rising.txt}
} -match glob -result {error: damping: */damping_blackman_rising.txt: the greatest |S| lies at 1e+08 Hz, the edge of the sweep}

# The table of 3.1 with 1 MHz written as 1.000000000001e+06
test margin_second-3.7 {frequency off in its last digit fails, in either argument} -body {
    list [attempt {blackman damping_blackman_shifted.txt}] \
         [attempt {blackman damping_blackman_dead.txt damping_blackman_shifted.txt}]
} -match glob -result {{error: damping: */damping_blackman_shifted.txt: line 82 holds 1000000.000001 Hz, */damping_blackman_dead.txt 1000000 Hz} {error: damping: */damping_blackman_dead.txt: line 82 holds 1000000 Hz, */damping_blackman_shifted.txt 1000000.000001 Hz}}

# The table of 3.1 with its top row left off
test margin_second-3.8 {table one row short fails} -body {
    attempt {blackman damping_blackman_short.txt}
} -match glob -result {error: damping: */damping_blackman_short.txt: 160 rows against 161 in */damping_blackman_dead.txt}

test margin_second-3.9 {garbled table fails with its line, closed or dead} -body {
    list [attempt {blackman damping_blackman_garbled.txt}] \
         [attempt {blackman damping_blackman_pole.txt damping_blackman_garbled.txt}]
} -match glob -result {{error: damping: */damping_blackman_garbled.txt: line 102 holds a field that is not a finite number} {error: damping: */damping_blackman_garbled.txt: line 102 holds a field that is not a finite number}}

test margin_second-3.10 {missing table fails, closed or dead} -body {
    list [attempt {blackman damping_blackman_absent.txt}] \
         [attempt {blackman damping_blackman_pole.txt damping_blackman_absent.txt}]
} -match glob -result {{error: damping: */damping_blackman_absent.txt: cannot read the table} {error: damping: */damping_blackman_absent.txt: cannot read the table}}

# The table of 3.1 with zero ohm on line 122
test margin_second-3.11 {row of zero ohm fails, closed or dead} -body {
    list [attempt {blackman damping_blackman_zero.txt}] \
         [attempt {blackman damping_blackman_dead.txt damping_blackman_zero.txt}]
} -match glob -result {{error: damping: */damping_blackman_zero.txt: line 122 holds no impedance} {error: damping: */damping_blackman_zero.txt: line 122 holds no impedance}}

test margin_second-3.12 {closed table equal to the dead one has no loop gain} -body {
    attempt {blackman damping_blackman_dead.txt}
} -match glob -result {error: damping: */damping_blackman_dead.txt: line 2 is the same as in */damping_blackman_dead.txt, no loop gain}

test margin_second-3.13 {step table read as an impedance table fails on its header} -body {
    attempt {blackman damping_step_sine.txt}
} -match glob -result {error: damping: */damping_step_sine.txt: header is not 'frequency z_ohm z_deg'}

# ----------------------------------------------------------------------
# Regulator at tt and 0.1 mA
# ----------------------------------------------------------------------

set schematic [file join $root build sizing ldo.spice]

# Blackman's formula reads its margin a little above pm_deg, because in
# the closed run the divider and Cc draw their current from VOUT and in
# the dead run from the held SENSE. On the build/sizing/ldo.spice in
# place when this test was written it read 1.03 degrees above at tt for
# 0.1 mA, 1.00 at 1 mA, 0.84 at 10 mA, and at 0.1 mA 1.11 at ss_cold,
# 0.96 at ss_hot, 0.95 at ff_hot and 1.06 at ff_cold, hence 1.5 degrees.
# With SENSE driven from VOUT by an ideal controlled source in the
# closed run, the same formula came within 0.25 degrees of pm_deg at tt
# and 0.1 mA.
set exact 1.5

proc built_schematic {} {
    if {![file readable $::schematic]} {
        error "no ldo.spice in build/sizing, run make netlist"
    }
    return $::schematic
}

# Deck of a bench at tt and 0.1 mA
proc tt_deck {bench schematic} {
    bench_deck_at $bench $schematic {cornerMOShv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ} \
        27 3.3 100u
}

# Copy of the schematic whose compensation capacitors return to VOUT
proc closed_schematic {} {
    set text  [read_text [built_schematic]]
    set total [regexp -all -line {^Xcompensation\d+\s} $text]
    set moved [regsub -all -line {^(Xcompensation\d+\s+)SENSE(\s)} $text {\1VOUT \2} text]
    if {$total == 0 || $moved != $total} {
        error "ldo.spice holds $total compensation capacitors, $moved of them from SENSE"
    }
    set path [file join $::scratch ldo_cc_closed.spice]
    write_text $path $text
    return $path
}

# Figures of loop_margin.tcl on the loop bench of one schematic
proc probe {name schematic} {
    set folder [file join $::scratch $name]
    ngspice_log $folder [tt_deck loop.sp $schematic]
    lassign [run_check [file join $::root bench loop_margin.tcl] [file join $folder loop_gain.txt]] code output
    if {$code != 0} {
        error "loop_margin.tcl on $name exited with $code: $output"
    }
    dict create pm_deg [figure $output pm_deg] ugf_hz [figure $output ugf_hz]
}

# Table of one closed-loop bench
proc closed_loop {bench table} {
    set folder [file join $::scratch [file rootname $bench]]
    ngspice_log $folder [tt_deck $bench [built_schematic]]
    file join $folder $table
}

# The loop gain of Blackman's formula levels out near -39 dB at 1 GHz,
# held up by the load of SENSE, and its phase never reaches -180
# degrees. loop_margin::margins wants a gain margin too and refuses it,
# so the single unity crossing is read here.
proc blackman_margin {} {
    set figures [damping::blackman [closed_loop margin_zout.sp margin_zout.txt] \
                     [closed_loop margin_dead.sp margin_dead.txt]]
    set unity [loop_margin::crossings [dict get $figures rows] 1 0.0]
    if {[llength $unity] != 1} {
        error "the loop gain of Blackman's formula crosses 0 dB [llength $unity] times, once expected"
    }
    lassign [lindex $unity 0] frequency gain phase
    dict set figures pm_deg [expr {180 + $phase}]
    dict set figures ugf_hz $frequency
    return $figures
}

# Runs
set runs {
    probe    {probe loop [built_schematic]}
    blackman {blackman_margin}
    step     {damping::step [closed_loop margin_step.sp margin_step.txt]}
    closed   {probe loop_cc_closed [closed_schematic]}
}
set measured [dict create]
dict for {name script} $runs {
    set failed [catch $script result]
    dict set measured $name [list $failed $result]
}

# Margin of one run, or its error
proc measured {name {key pm_deg}} {
    lassign [dict get $::measured $name] failed result
    if {$failed} {
        error "$name: $result"
    }
    dict get $result $key
}

proc shown {name key format {scale 1}} {
    if {[catch {measured $name $key} value]} {
        return failed
    }
    format $format [expr {$value / $scale}]
}

# Equivalent damping of the |S| peak, reported only
proc equivalent {} {
    if {[catch {damping::from_sensitivity [measured blackman peak]} zeta]} {
        return failed
    }
    format "zeta %.3f, %.1f degrees" $zeta [damping::margin $zeta]
}

# Figures of the step, or its extrema after the first edge when
# damping::step refuses it
proc step_state {} {
    lassign [dict get $::measured step] failed result
    if {!$failed} {
        return [format "zeta %.3f, %.1f degrees, ringing %.2f MHz" \
                    [dict get $result zeta] [dict get $result pm_deg] [expr {[dict get $result ring_hz] / 1e6}]]
    }
    set table [file join $::scratch margin_step margin_step.txt]
    if {[catch {damping::edges $table [damping::read_table $table {time deviation_v load_a}]} segments]} {
        return "refused, [regsub {^damping: \S+: } $result {}]"
    }
    lassign [lindex $segments 0] level rows
    set shown [lmap peak [damping::extrema $rows] {
        format "%.2f mV at %.0f ns" [expr {([lindex $peak 1] - $level) * 1e3}] [expr {[lindex $peak 0] * 1e9}]
    }]
    format "refused, %s; after the first edge %s" [regsub {^damping: \S+: } $result {}] [join $shown ", "]
}

puts [format "Margin at tt and 0.1 mA: pm_deg %s, Blackman %s, |S| peak %s at %s MHz (%s), probe with Cc closed %s degrees, T_exact %.1f" \
          [shown probe pm_deg %.2f] [shown blackman pm_deg %.2f] [shown blackman peak %.3f] \
          [shown blackman peak_hz %.2f 1e6] [equivalent] [shown closed pm_deg %.2f] $exact]
puts "Step: [step_state]"

test margin_second-4.1 {Blackman margin lies within T_exact of pm_deg} -body {
    within [measured blackman] [measured probe] $exact
} -result ok

test margin_second-4.2 {probe that leaves Cc closed reads further than T_exact from the Blackman margin} -body {
    apart [measured closed] [measured blackman] $exact
} -result ok

test margin_second-4.3 {step figure lies nearer pm_deg than the probe that leaves Cc closed} -body {
    set step_gap   [expr {abs([measured step] - [measured probe])}]
    set closed_gap [expr {abs([measured closed] - [measured probe])}]
    if {$step_gap < $closed_gap} {
        return ok
    }
    format "step %.2f degrees from pm_deg, not under the %.2f of the probe with Cc closed" $step_gap $closed_gap
} -result ok

file delete -force $scratch
cleanupTests
