# ----------------------------------------------------------------------
# loop_margin.test  Margin reader of the loop bench and its Bode plot
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root bench loop_margin.tcl]
set scratch [scratch_folder loop_margin]
set reader  [file join $root bench loop_margin.tcl]
set drawer  [file join $root doc loop bode.tcl]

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

# Figures of one case table, or the error it gives
proc margins {name} {
    attempt {loop_margin::figures [file join $::cases $name]}
}

# Figures of the margin arithmetic alone, without the sense of the loop
proc arithmetic {name} {
    set path [file join $::cases $name]
    attempt {loop_margin::margins $path [loop_margin::read_table $path]}
}

proc check {name pm ugf gain_margin crossings {reader margins}} {
    set figures [$reader $name]
    if {[string match "error: *" $figures]} {
        return $figures
    }
    list [within [dict get $figures pm_deg] $pm 1e-9] \
         [within [expr {[dict get $figures ugf_hz] / $ugf}] 1.0 1e-9] \
         [within [dict get $figures gain_margin_db] $gain_margin 1e-9] \
         [dict get $figures crossings]
}

# ----------------------------------------------------------------------
# Crossings on hand-made tables
# ----------------------------------------------------------------------

# Every table has one row a decade from 100 Hz, so the interpolation
# between rows is exact where the columns are linear in log f. A table
# whose 100 Hz row lags 90 degrees or more starts with a row of 60 dB
# and -10 degrees at 10 Hz, which crosses nothing and gives the reader
# the negative feedback it requires.

# Gain 50 - 20 k and phase -80 - 30 k at 100 Hz times 10^k. The gain
# crosses midway between 10 and 100 kHz, at k = 2.5, where the phase is
# -155. The phase crosses -180 at k = 10 / 3, where the gain is -16.67.
test loop_margin-1.1 {one crossing midway between rows gives 25 degrees at 31.6 kHz} -body {
    check loop_one.txt 25 [expr {pow(10, 4.5)}] [expr {50.0 / 3}] 1
} -result {ok ok ok 1}

# The gain falls through 0 dB at 3.16 kHz and rises through it at
# 31.6 kHz. The phase there is -120 and -150 in the first table and
# -150 and -130 in the second, so the least margin is 30 degrees in
# both, at the second crossing and then at the first. The phase passes
# -180 midway after 100 kHz at 20 dB and three quarters of the way at
# 25 dB, so both gain margins are negative.
test loop_margin-1.2 {worse margin at the second of two crossings is picked} -body {
    check loop_two_late.txt 30 [expr {pow(10, 4.5)}] -20 2
} -result {ok ok ok 2}

test loop_margin-1.3 {worse margin at the first of two crossings is picked} -body {
    check loop_two_early.txt 30 [expr {pow(10, 3.5)}] -25 2
} -result {ok ok ok 2}

# Gain from -10 to 10 dB between 1 and 10 kHz, phase from -165 to -185,
# which passes -180 three quarters of the way, at 5 dB. The table starts
# at -30 dB, which the whole reader refuses, so the margins are read
# without the sense of the loop.
test loop_margin-1.4 {rising crossing gives 5 degrees at 3.16 kHz} -body {
    check loop_rising.txt 5 [expr {pow(10, 3.5)}] -5 1 arithmetic
} -result {ok ok ok 1}

# The phase falls through -180 at 31.6 kHz and rises back through it at
# 316 kHz. The gain there is -40 and -60 dB in the first table and -60
# and -40 dB in the second. Both cross 0 dB at 316 Hz with -105 degrees.
test loop_margin-1.5 {worse gain margin at the first of two phase crossings is picked} -body {
    check loop_turns_early.txt 75 [expr {pow(10, 2.5)}] 40 1
} -result {ok ok ok 1}

test loop_margin-1.6 {worse gain margin at the second of two phase crossings is picked} -body {
    check loop_turns_late.txt 75 [expr {pow(10, 2.5)}] 40 1
} -result {ok ok ok 1}

# From 5 to -15 dB between 1 and 10 kHz the gain crosses a quarter of
# the way, at 10^3.25 = 1778 Hz, where linear frequency would give
# 3250 Hz. The phase there is -110 - 80 / 4 = -130. The phase passes
# -180 seven eighths of the way, at -12.5 dB.
test loop_margin-1.7 {crossing a quarter of the way is placed on log frequency} -body {
    check loop_quarter.txt 50 [expr {pow(10, 3.25)}] 12.5 1
} -result {ok ok ok 1}

# ----------------------------------------------------------------------
# Crossings at a row and just past the limits
# ----------------------------------------------------------------------

# 0 dB at 1 kHz with -130 degrees, -180 degrees at 100 kHz with -40 dB
test loop_margin-2.1 {gain and phase exactly at the level of a row cross once there} -body {
    check loop_at_row.txt 50 1e3 40 1
} -result {ok ok ok 1}

# The gain crosses at 10^2.667 Hz with -120 degrees, then touches 0 dB
# at 10 kHz with -170 degrees, which leaves 10 degrees. The phase passes
# -180 a fifth of the way after 100 kHz, at -14 dB.
test loop_margin-2.2 {gain that touches 0 dB at a row counts that row} -body {
    check loop_touch.txt 10 1e4 14 2
} -result {ok ok ok 2}

# Two rows, the least a table may hold. The gain crosses a quarter of
# the way from 100 Hz to 1 kHz at -162.5 degrees, and the phase crosses
# 0.6 of the way at -14 dB. The first row lags 150 degrees, which the
# whole reader refuses, so the margins are read without the sense of
# the loop. Test 7.10 reads two rows through the whole reader.
test loop_margin-2.3 {table of two rows is read} -body {
    check loop_two_rows.txt 17.5 [expr {pow(10, 2.25)}] 14 1 arithmetic
} -result {ok ok ok 1}

test loop_margin-2.4 {table of one row fails} -body {
    margins loop_one_row.txt
} -match glob -result {error: loop_margin: */tests/cases/loop_one_row.txt: fewer than 2 rows}

test loop_margin-2.5 {gain that stays above 0 dB fails} -body {
    margins loop_above.txt
} -match glob -result {error: loop_margin: */loop_above.txt: the gain never crosses 0 dB}

test loop_margin-2.6 {phase that stops at -175 degrees fails} -body {
    margins loop_no_turn.txt
} -match glob -result {error: loop_margin: */loop_no_turn.txt: the phase never crosses -180 degrees}

test loop_margin-2.7 {frequency repeated fails} -body {
    margins loop_repeated.txt
} -match glob -result {error: loop_margin: */loop_repeated.txt: line 5 has a frequency not above the line before}

test loop_margin-2.8 {frequencies out of order fail} -body {
    margins loop_unordered.txt
} -match glob -result {error: loop_margin: */loop_unordered.txt: line 5 has a frequency not above the line before}

test loop_margin-2.9 {first frequency of 0 Hz fails} -body {
    margins loop_zero_frequency.txt
} -match glob -result {error: loop_margin: */loop_zero_frequency.txt: line 2 has a frequency that is not positive}

# ----------------------------------------------------------------------
# Missing and garbled tables
# ----------------------------------------------------------------------

test loop_margin-3.1 {missing table fails and names it} -body {
    margins loop_absent.txt
} -match glob -result {error: loop_margin: */tests/cases/loop_absent.txt: cannot read the table}

test loop_margin-3.2 {empty table fails} -body {
    margins loop_empty.txt
} -match glob -result {error: loop_margin: */loop_empty.txt: header is not 'frequency gain_db phase_deg'}

test loop_margin-3.3 {columns written in another order fail} -body {
    margins loop_header.txt
} -match glob -result {error: loop_margin: */loop_header.txt: header is not 'frequency gain_db phase_deg'}

test loop_margin-3.4 {table written without its header fails} -body {
    margins loop_no_header.txt
} -match glob -result {error: loop_margin: */loop_no_header.txt: header is not 'frequency gain_db phase_deg'}

test loop_margin-3.5 {row of two numbers fails with its line} -body {
    margins loop_two_fields.txt
} -match glob -result {error: loop_margin: */loop_two_fields.txt: line 3 holds 2 fields, not 3 numbers}

test loop_margin-3.6 {row with a word fails with its line} -body {
    margins loop_word.txt
} -match glob -result {error: loop_margin: */loop_word.txt: line 4 holds a field that is not a finite number}

test loop_margin-3.7 {row with nan fails with its line} -body {
    margins loop_nan.txt
} -match glob -result {error: loop_margin: */loop_nan.txt: line 4 holds a field that is not a finite number}

test loop_margin-3.8 {row with -inf fails with its line} -body {
    margins loop_inf.txt
} -match glob -result {error: loop_margin: */loop_inf.txt: line 4 holds a field that is not a finite number}

# Tcl reads 1e+400 as a number and takes it as Inf
test loop_margin-3.9 {row with a number past the double range fails with its line} -body {
    margins loop_overflow.txt
} -match glob -result {error: loop_margin: */loop_overflow.txt: line 4 holds a field that is not a finite number}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

test loop_margin-4.1 {table given prints the four figures and nothing else} -body {
    run_check $reader [file join $cases loop_one.txt]
} -result {0 {pm_deg = 25.0000
ugf_hz = 31622.8
gain_margin_db = 16.6667
crossings = 1}}

test loop_margin-4.2 {without an argument the table in SIGNOFF_DIR is read} -body {
    set folder [file join $scratch signoff_dir]
    file mkdir $folder
    file copy -force [file join $cases loop_two_early.txt] [file join $folder loop_gain.txt]
    set env(SIGNOFF_DIR) $folder
    run_check $reader
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
} -result {0 {pm_deg = 30.0000
ugf_hz = 3162.28
gain_margin_db = -25.0000
crossings = 2}}

# signoff reads any 'x = y' line as a figure, so a failure prints none
test loop_margin-4.3 {garbled table exits non-zero with one line and no figure} -body {
    lassign [run_check $reader [file join $cases loop_two_fields.txt]] status output
    list $status [llength [split $output \n]] [string first = $output] \
         [string match {loop_margin: */loop_two_fields.txt: *} $output]
} -result {1 1 -1 1}

test loop_margin-4.4 {missing table exits non-zero and names it} -body {
    run_check $reader [file join $cases loop_absent.txt]
} -match glob -result {1 {loop_margin: */tests/cases/loop_absent.txt: cannot read the table}}

test loop_margin-4.5 {no argument and no SIGNOFF_DIR fails} -body {
    unset -nocomplain env(SIGNOFF_DIR)
    run_check $reader
} -result {2 {loop_margin: no table given and SIGNOFF_DIR is not set}}

# ----------------------------------------------------------------------
# Bench on an ideal loop
# ----------------------------------------------------------------------

# The loop bench runs on the stand-in of tests/cases/loop_two_pole.spice
# as signoff builds its deck. A0 = 100 * 10 = 1000 with poles at
# p1 = 994.7 Hz, p2 = 2.122 MHz and p3 = 198.9 MHz. With u = f / p2 the
# two poles cross where u^2 (1 + u^2) = (A0 p1 / p2)^2 = 0.2197, so
# u = 0.4305 and the crossing is at 913.6 kHz. There the poles take
# 89.94, 23.29 and 0.26 degrees, which leaves 66.51 degrees of margin.
# The phase reaches -180 degrees near sqrt(p2 p3) = 20.5 MHz, where the
# gain is -46.1 dB.
proc bench_deck {standin} {
    set lines [split [read_text [file join $::root bench loop.sp]] \n]
    set deck [list [lindex $lines 0] $::bench_defaults ".param vdd=3.3" ".param iload=1m" \
                   ".include [file join $::cases $standin]"]
    join [concat $deck [lrange $lines 1 end]] \n
}

set ideal_folder [file join $scratch ideal]
set ideal [attempt {
    ngspice_log $ideal_folder [bench_deck loop_two_pole.spice]
    loop_margin::figures [file join $ideal_folder loop_gain.txt]
}]

test loop_margin-5.1 {ideal two-pole loop has the hand margin of 66.5 degrees} -body {
    within [dict get $ideal pm_deg] 66.51 1
} -result ok

test loop_margin-5.2 {ideal two-pole loop crosses once at 914 kHz} -body {
    list [within [expr {[dict get $ideal ugf_hz] / 913.6e3}] 1.0 0.02] [dict get $ideal crossings]
} -result {ok 1}

test loop_margin-5.3 {ideal loop has 46.1 dB of gain margin} -body {
    within [dict get $ideal gain_margin_db] 46.1 0.5
} -result ok

# ----------------------------------------------------------------------
# Bode plot
# ----------------------------------------------------------------------

test loop_margin-6.1 {drawer refuses a garbled table and writes no file} -body {
    set plot [file join $scratch garbled.svg]
    lassign [run_check $drawer -title garbled -out $plot \
        good=[file join $cases loop_one.txt] bad=[file join $cases loop_word.txt]] status output
    list $status [string match {loop_margin: */loop_word.txt: line 4 *} $output] [file exists $plot]
} -result {1 1 0}

# ----------------------------------------------------------------------
# Sense of the loop
# ----------------------------------------------------------------------

# The first row must have gain above 0 dB and a phase within 90 degrees
# of 0. Most tables at these bounds are loop_one.txt behind one row at
# 10 Hz, and those that pass give the figures of test 1.1.

test loop_margin-7.1 {positive-feedback table fails on its first row} -body {
    margins loop_positive.txt
} -match glob -result {error: loop_margin: */loop_positive.txt: the first row's phase of 120.00 degrees at 100 Hz is not within 90 degrees of 0, so the feedback there is not negative}

# The table starts as the loop of the latched regulator at 10 mA did, at
# 35.5 dB and +179.4 degrees, and falls through unity at 562 kHz with
# +90 degrees, a margin of 270.
test loop_margin-7.2 {table whose phase starts at +179.4 degrees fails on its first row} -body {
    margins loop_half_turn.txt
} -match glob -result {error: loop_margin: */loop_half_turn.txt: the first row's phase of 179.40 degrees at 100 Hz is not within 90 degrees of 0, so the feedback there is not negative}

test loop_margin-7.3 {latched shape read without its sense still fails on its margin} -body {
    arithmetic loop_half_turn.txt
} -match glob -result {error: loop_margin: */loop_half_turn.txt: the margin of 270.00 degrees at 562341 Hz lies outside -180 to 180 degrees}

test loop_margin-7.4 {table whose phase starts at -179.4 degrees fails on its first row} -body {
    margins loop_half_turn_lag.txt
} -match glob -result {error: loop_margin: */loop_half_turn_lag.txt: the first row's phase of -179.40 degrees at 100 Hz is not within 90 degrees of 0, so the feedback there is not negative}

test loop_margin-7.5 {first row lagging 90.1 degrees fails} -body {
    margins loop_lag_past.txt
} -match glob -result {error: loop_margin: */loop_lag_past.txt: the first row's phase of -90.10 degrees at 10 Hz is not within 90 degrees of 0, so the feedback there is not negative}

test loop_margin-7.6 {first row lagging exactly 90 degrees fails} -body {
    margins loop_lag_at_bound.txt
} -match glob -result {error: loop_margin: */loop_lag_at_bound.txt: the first row's phase of -90.00 degrees at 10 Hz is not within 90 degrees of 0, so the feedback there is not negative}

test loop_margin-7.7 {first row lagging 89.9 degrees is read} -body {
    check loop_lag_inside.txt 25 [expr {pow(10, 4.5)}] [expr {50.0 / 3}] 1
} -result {ok ok ok 1}

test loop_margin-7.8 {first row leading 90.1 degrees fails} -body {
    margins loop_lead_past.txt
} -match glob -result {error: loop_margin: */loop_lead_past.txt: the first row's phase of 90.10 degrees at 10 Hz is not within 90 degrees of 0, so the feedback there is not negative}

test loop_margin-7.9 {first row leading 89.9 degrees is read} -body {
    check loop_lead_inside.txt 25 [expr {pow(10, 4.5)}] [expr {50.0 / 3}] 1
} -result {ok ok ok 1}

# 10 dB at -60 degrees and -30 dB at -240 degrees. The gain crosses a
# quarter of the way at -105 degrees, and the phase two thirds of the
# way at -16.67 dB.
test loop_margin-7.10 {table of two rows with negative feedback is read whole} -body {
    check loop_two_rows_negative.txt 75 [expr {pow(10, 2.25)}] [expr {50.0 / 3}] 1
} -result {ok ok ok 1}

# The 10 Hz row of -0.1 dB rises through unity towards 50 dB at 100 Hz,
# so the table has a crossing and fails on its first row.
test loop_margin-7.11 {first row at -0.1 dB fails} -body {
    margins loop_gain_past.txt
} -match glob -result {error: loop_margin: */loop_gain_past.txt: the first row's gain of -0.10 dB at 10 Hz is not above 0 dB, so the loop has no gain at its lowest frequency}

test loop_margin-7.12 {first row at exactly 0 dB fails} -body {
    margins loop_gain_at_bound.txt
} -match glob -result {error: loop_margin: */loop_gain_at_bound.txt: the first row's gain of 0.00 dB at 10 Hz is not above 0 dB, so the loop has no gain at its lowest frequency}

test loop_margin-7.13 {first row at 0.1 dB is read} -body {
    check loop_gain_inside.txt 25 [expr {pow(10, 4.5)}] [expr {50.0 / 3}] 1
} -result {ok ok ok 1}

test loop_margin-7.14 {table of a rising first crossing fails on its first row} -body {
    margins loop_rising.txt
} -match glob -result {error: loop_margin: */loop_rising.txt: the first row's gain of -30.00 dB at 100 Hz is not above 0 dB, so the loop has no gain at its lowest frequency}

# The gain peaks at the first row in one table and at the second in the
# other, so the peak named is the greatest in both orders.
test loop_margin-7.15 {gain below unity throughout names the operating point} -body {
    margins loop_no_gain.txt
} -match glob -result {error: loop_margin: */loop_no_gain.txt: the gain never crosses 0 dB and peaks at -6.00 dB, so the operating point most likely does not regulate}

test loop_margin-7.16 {gain below unity that peaks late names the operating point} -body {
    margins loop_no_gain_late.txt
} -match glob -result {error: loop_margin: */loop_no_gain_late.txt: the gain never crosses 0 dB and peaks at -3.00 dB, so the operating point most likely does not regulate}

test loop_margin-7.17 {positive feedback exits non-zero with one line and no figure} -body {
    lassign [run_check $reader [file join $cases loop_half_turn.txt]] status output
    list $status [llength [split $output \n]] [string first = $output] \
         [string match {loop_margin: */loop_half_turn.txt: the first row's phase *} $output]
} -result {1 1 -1 1}

# ----------------------------------------------------------------------
# Margin bounds
# ----------------------------------------------------------------------

# Gain from 20 to -20 dB between 100 Hz and 1 kHz crosses midway, at
# 316 Hz, where the phase is the mean of the two rows. The phase passes
# -180 midway after 10 kHz, at -50 dB.
test loop_margin-8.1 {margin of 180.5 degrees fails} -body {
    margins loop_margin_lead_past.txt
} -match glob -result {error: loop_margin: */loop_margin_lead_past.txt: the margin of 180.50 degrees at 316.228 Hz lies outside -180 to 180 degrees}

test loop_margin-8.2 {margin of 179.5 degrees is read} -body {
    check loop_margin_lead_inside.txt 179.5 [expr {pow(10, 2.5)}] 50 1
} -result {ok ok ok 1}

# The phase passes -180 midway after 1 kHz at 25 dB, then falls to -350
# and past -360 by 1 MHz. The gain crosses midway after 100 kHz, at
# 316 kHz.
test loop_margin-8.3 {margin of -180.5 degrees fails} -body {
    margins loop_margin_lag_past.txt
} -match glob -result {error: loop_margin: */loop_margin_lag_past.txt: the margin of -180.50 degrees at 316228 Hz lies outside -180 to 180 degrees}

test loop_margin-8.4 {margin of -179.5 degrees is read} -body {
    check loop_margin_lag_inside.txt -179.5 [expr {pow(10, 5.5)}] -25 1
} -result {ok ok ok 1}

# Each table crosses twice, once at 185 degrees and once inside the
# bounds. The crossing past the bound fails the table wherever it falls,
# though the least margin lies inside.
test loop_margin-8.5 {margin past the bound at the first crossing fails} -body {
    margins loop_margin_past_first.txt
} -match glob -result {error: loop_margin: */loop_margin_past_first.txt: the margin of 185.00 degrees at 316.228 Hz lies outside -180 to 180 degrees}

test loop_margin-8.6 {margin past the bound at the second crossing fails} -body {
    margins loop_margin_past_second.txt
} -match glob -result {error: loop_margin: */loop_margin_past_second.txt: the margin of 185.00 degrees at 316228 Hz lies outside -180 to 180 degrees}

file delete -force $scratch
cleanupTests
