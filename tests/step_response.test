# ----------------------------------------------------------------------
# step_response.test  Step reader of the load, line and start-up runs
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root bench step_response.tcl]
set scratch [scratch_folder step_response]
set reader  [file join $root bench step_response.tcl]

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

# Figures of one kind read from one case table, or the error it gives
proc figures {kind name} {
    attempt {step_response::$kind [file join $::cases $name]}
}

proc load_swings {name undershoot overshoot} {
    set figures [figures load $name]
    if {[string match "error: *" $figures]} {
        return $figures
    }
    list [within [dict get $figures undershoot_mv] $undershoot 1e-9] \
         [within [dict get $figures overshoot_mv]  $overshoot  1e-9]
}

proc line_swing {name largest} {
    set figures [figures line $name]
    if {[string match "error: *" $figures]} {
        return $figures
    }
    within [dict get $figures line_tran_mv] $largest 1e-9
}

proc startup_time {name microseconds} {
    set figure [figures startup $name]
    if {[string match "error: *" $figure]} {
        return $figure
    }
    within $figure $microseconds 1e-9
}

# ----------------------------------------------------------------------
# Load step
# ----------------------------------------------------------------------

# Every hand-made load table holds one row a microsecond. The load sits
# at 0.1 mA for rows 0 to 11, passes 5.05 mA in row 12, holds 10 mA in
# rows 13 to 17, passes 5.05 mA again in row 18 and is back at 0.1 mA
# from row 19 to row 23. The rising edge is therefore row 12 and the
# falling edge row 18. VOUT holds 1.2000 V before the rise, and one
# value in rows 16 and 17 and another in rows 22 and 23, so that both
# segments end settled.

# Lowest VOUT in rows 12 to 17 is 1.1820 V, 18 mV below the level.
# Highest in rows 18 to 23 is 1.2150 V, 15 mV above it.
test step_response-1.1 {plain load step gives 18 mV under and 15 mV over} -body {
    load_swings step_load.txt 18 15
} -result {ok ok}

# Dips to 1.1820 V in row 13 and 1.1880 V in row 15, then the same two
# the other way round. The deeper one gives 18 mV in both, and a reader
# that kept the later or the earlier dip would give 12 mV in one.
test step_response-1.2 {deeper of two dips first is picked} -body {
    load_swings step_load_dips_first.txt 18 15
} -result {ok ok}

test step_response-1.3 {deeper of two dips second is picked} -body {
    load_swings step_load_dips_second.txt 18 15
} -result {ok ok}

# Peaks of 1.2150 V in row 19 and 1.2090 V in row 21, then in the other
# order. The higher gives 15 mV in both, the lower would give 9 mV.
test step_response-1.4 {higher of two peaks first is picked} -body {
    load_swings step_load_peaks_first.txt 18 15
} -result {ok ok}

test step_response-1.5 {higher of two peaks second is picked} -body {
    load_swings step_load_peaks_second.txt 18 15
} -result {ok ok}

# VOUT drops to 1.1700 V in row 18, the first row of the falling edge.
# That belongs to the overshoot window, so the undershoot stays 18 mV
# and not 30 mV. The highest after the fall stays 1.2150 V.
test step_response-1.6 {dip at the falling edge is not counted as undershoot} -body {
    load_swings step_load_dip_after_fall.txt 18 15
} -result {ok ok}

# VOUT holds 1.2300 V in rows 16 and 17, the last rows at 10 mA, which
# are before the fall, so the overshoot stays 15 mV and not 30 mV.
test step_response-1.7 {VOUT high in the last rows before the fall is not counted as overshoot} -body {
    load_swings step_load_peak_before_fall.txt 18 15
} -result {ok ok}

# ----------------------------------------------------------------------
# Edges of the drive
# ----------------------------------------------------------------------

# The load starts at 10 mA and drops to 0.1 mA in row 12
test step_response-2.1 {load that falls first fails} -body {
    figures load step_load_falls_first.txt
} -match glob -result {error: step_response: */tests/cases/step_load_falls_first.txt: the drive falls before it rises}

# A drive that never rises either never moves or falls first, and the
# flat one is caught as never moving.
test step_response-2.2 {load that never rises fails} -body {
    figures load step_load_flat.txt
} -match glob -result {error: step_response: */step_load_flat.txt: the drive never moves}

test step_response-2.3 {load that stays at 10 mA to the end fails} -body {
    figures load step_load_stays_high.txt
} -match glob -result {error: step_response: */step_load_stays_high.txt: the drive never falls back}

test step_response-2.4 {load that ends at 5 mA fails} -body {
    figures load step_load_ends_midway.txt
} -match glob -result {error: step_response: */step_load_ends_midway.txt: the drive does not end at its first level}

# ----------------------------------------------------------------------
# Settled level before the first edge
# ----------------------------------------------------------------------

# The load passes 5.05 mA in the second row, so one row comes before it
test step_response-3.1 {edge in the second row fails} -body {
    figures load step_load_early_edge.txt
} -match glob -result {error: step_response: */step_load_early_edge.txt: no settled level: only 1 of 10 rows before the first edge}

# The plain table without its first three rows, then without its first
# two, leaves 9 and 10 rows at 0.1 mA before the edge.
test step_response-3.2 {nine rows before the edge fail} -body {
    figures load step_load_nine_rows.txt
} -match glob -result {error: step_response: */step_load_nine_rows.txt: no settled level: only 9 of 10 rows before the first edge}

test step_response-3.3 {ten rows before the edge give the plain swings} -body {
    load_swings step_load_ten_rows.txt 18 15
} -result {ok ok}

# VOUT reads 1.20050 V in row 4 and 1.19949 V in row 7, then the two the
# other way round, a spread of 1.01 mV against the 1 mV band.
test step_response-3.4 {VOUT moving 1.01 mV up then down before the edge fails} -body {
    figures load step_load_settle_over_up.txt
} -match glob -result {error: step_response: */step_load_settle_over_up.txt: no settled level: VOUT moves 1.01 mV before the first edge}

test step_response-3.5 {VOUT moving 1.01 mV down then up before the edge fails} -body {
    figures load step_load_settle_over_down.txt
} -match glob -result {error: step_response: */step_load_settle_over_down.txt: no settled level: VOUT moves 1.01 mV before the first edge}

# 1.20050 and 1.19951 V spread 0.99 mV. The level is the first row,
# 1.2000 V, so the swings are those of the plain table.
test step_response-3.6 {VOUT moving 0.99 mV before the edge gives the plain swings} -body {
    load_swings step_load_settle_under.txt 18 15
} -result {ok ok}

# ----------------------------------------------------------------------
# Line step
# ----------------------------------------------------------------------

# VIN runs 3.0, 3.3, 3.6, 3.3 and 3.0 V on the rows of the load tables,
# with VOUT at 1.2000 V before the rise. Each table moves VOUT 6 mV one
# way and 4 mV the other, so a reader that kept the wrong swing gives
# 4 mV.

# +6 mV in row 13, then -4 mV in row 19
test step_response-4.1 {largest move above the level, first, gives 6 mV} -body {
    line_swing step_line_above_first.txt 6
} -result ok

# +4 mV in row 13, then -6 mV in row 19
test step_response-4.2 {largest move below the level, second, gives 6 mV} -body {
    line_swing step_line_below_second.txt 6
} -result ok

# -6 mV in row 13, then +4 mV in row 19
test step_response-4.3 {largest move below the level, first, gives 6 mV} -body {
    line_swing step_line_below_first.txt 6
} -result ok

# -4 mV in row 13, then +6 mV in row 19
test step_response-4.4 {largest move above the level, second, gives 6 mV} -body {
    line_swing step_line_above_second.txt 6
} -result ok

test step_response-4.5 {line table with VIN that stays at 3.0 V fails} -body {
    figures line step_line_flat.txt
} -match glob -result {error: step_response: */step_line_flat.txt: the drive never moves}

# ----------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------

# Every start-up table holds one row a microsecond. VIN is 0 V in rows 0
# and 1 and leaves it in row 2, so the ramp starts after row 1, at 1 us,
# which is where the reader starts counting. The band runs from 1.176 to 1.224 V.

# VOUT is 1.1700 V in row 6 and 1.1900 V from row 7 on, so the settling
# time is 7 - 1 = 6 us.
test step_response-5.1 {plain ramp settles in 6 us} -body {
    startup_time step_startup.txt 6
} -result ok

# VOUT stops at 1.1500 V
test step_response-5.2 {run that ends below the band fails} -body {
    figures startup step_startup_ends_low.txt
} -match glob -result {error: step_response: */step_startup_ends_low.txt: VOUT ends at 1.1500 V, outside 2 % of 1.20 V}

# Only the last row, 1.2300 V, lies outside
test step_response-5.3 {run whose last row alone is outside the band fails} -body {
    figures startup step_startup_last_out.txt
} -match glob -result {error: step_response: */step_startup_last_out.txt: VOUT ends at 1.2300 V, outside 2 % of 1.20 V}

# Only the last row, 1.1900 V at 12 us, lies inside, so 12 - 1 = 11 us
test step_response-5.4 {run that enters the band in its last row settles in 11 us} -body {
    startup_time step_startup_last_row.txt 11
} -result ok

# VOUT enters at 6 us, leaves upward to 1.2300 V at 7 us and is back at
# 8 us, so 8 - 1 = 7 us, where the first entry would give 5 us.
test step_response-5.5 {overshoot out of the band counts from its exit} -body {
    startup_time step_startup_overshoot.txt 7
} -result ok

# VOUT enters at 6 us, dips to 1.1700 V at 8 us and is back at 9 us,
# so 9 - 1 = 8 us.
test step_response-5.6 {dip out of the band counts from its exit} -body {
    startup_time step_startup_dip.txt 8
} -result ok

# Row 6 at the lower edge, 1.1760 V, is inside, which leaves the last
# exit at 5 us and 6 - 1 = 5 us. At 1.1759 V row 6 is outside, which
# gives the plain 6 us.
test step_response-5.7 {VOUT at the lower band edge of 1.176 V is inside} -body {
    startup_time step_startup_low_edge.txt 5
} -result ok

test step_response-5.8 {VOUT at 1.1759 V is outside} -body {
    startup_time step_startup_below_edge.txt 6
} -result ok

# VOUT overshoots to 1.2500 V at 5 us. Row 6 at the upper edge, 1.2240 V,
# is inside and gives 5 us, and at 1.2241 V it is outside and gives 6 us.
test step_response-5.9 {VOUT at the upper band edge of 1.224 V is inside} -body {
    startup_time step_startup_high_edge.txt 5
} -result ok

test step_response-5.10 {VOUT at 1.2241 V is outside} -body {
    startup_time step_startup_above_edge.txt 6
} -result ok

test step_response-5.11 {supply that is up from the first row fails} -body {
    figures startup step_startup_no_ramp.txt
} -match glob -result {error: step_response: */step_startup_no_ramp.txt: the supply never ramps up}

test step_response-5.12 {VOUT inside the band in every row fails} -body {
    figures startup step_startup_inside.txt
} -match glob -result {error: step_response: */step_startup_inside.txt: VOUT is inside the band before the supply ramps}

# VOUT is outside only in row 0, before the ramp starts after row 1
test step_response-5.13 {VOUT that enters the band before the ramp fails} -body {
    figures startup step_startup_early.txt
} -match glob -result {error: step_response: */step_startup_early.txt: VOUT is inside the band before the supply ramps}

# VOUT is outside last in row 2, the first row of the ramp, and inside
# from row 3, so 3 - 1 = 2 us.
test step_response-5.14 {last exit in the row where the ramp starts settles in 2 us} -body {
    startup_time step_startup_at_ramp.txt 2
} -result ok

# ----------------------------------------------------------------------
# Missing and garbled tables
# ----------------------------------------------------------------------

test step_response-6.1 {missing table fails and names it} -body {
    figures load step_absent.txt
} -match glob -result {error: step_response: */tests/cases/step_absent.txt: cannot read the table}

test step_response-6.2 {empty table fails} -body {
    figures load step_empty.txt
} -match glob -result {error: step_response: */step_empty.txt: header is not 'time vout_v load_a'}

test step_response-6.3 {columns written in another order fail} -body {
    figures load step_header.txt
} -match glob -result {error: step_response: */step_header.txt: header is not 'time vout_v load_a'}

test step_response-6.4 {load table read as a line table fails} -body {
    figures line step_load.txt
} -match glob -result {error: step_response: */step_load.txt: header is not 'time vout_v vin_v'}

test step_response-6.5 {load table read as a start-up table fails} -body {
    figures startup step_load.txt
} -match glob -result {error: step_response: */step_load.txt: header is not 'time vout_v vin_v'}

test step_response-6.6 {row with a word fails with its line} -body {
    figures load step_word.txt
} -match glob -result {error: step_response: */step_word.txt: line 6 holds a field that is not a finite number}

test step_response-6.7 {row of two numbers fails with its line} -body {
    figures load step_short_row.txt
} -match glob -result {error: step_response: */step_short_row.txt: line 8 holds 2 fields, not 3 numbers}

test step_response-6.8 {time repeated fails with its line} -body {
    figures load step_time_repeated.txt
} -match glob -result {error: step_response: */step_time_repeated.txt: line 10 has a time not above the line before}

test step_response-6.9 {time running back fails with its line} -body {
    figures load step_time_backward.txt
} -match glob -result {error: step_response: */step_time_backward.txt: line 15 has a time not above the line before}

test step_response-6.10 {table of two rows fails} -body {
    figures load step_two_rows.txt
} -match glob -result {error: step_response: */step_two_rows.txt: fewer than 3 rows}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

set usage "step_response: usage: tclsh bench/step_response.tcl load|line|startup \[TABLE ...\]"

test step_response-7.1 {load table prints the two swings and nothing else} -body {
    run_check $reader load [file join $cases step_load.txt]
} -result {0 {undershoot_mv = 18.0000
overshoot_mv = 15.0000}}

test step_response-7.2 {line table prints the largest move and nothing else} -body {
    run_check $reader line [file join $cases step_line_below_second.txt]
} -result {0 {line_tran_mv = 6.0000}}

# The slow table leaves 0 V after 1 us and last lies outside at 9 us
# with 1.1720 V, so 10 - 1 = 9 us.
test step_response-7.3 {start-up reads a fast and a slow table} -body {
    run_check $reader startup [file join $cases step_startup.txt] \
        [file join $cases step_startup_slow.txt]
} -result {0 {startup_us = 6.0000
startup_slow_us = 9.0000}}

test step_response-7.4 {unknown kind exits 2 with the usage} -body {
    run_check $reader noise [file join $cases step_load.txt]
} -result [list 2 $usage]

test step_response-7.5 {no kind at all exits 2 with the usage} -body {
    run_check $reader
} -result [list 2 $usage]

test step_response-7.6 {load step with two tables exits 2} -body {
    run_check $reader load [file join $cases step_load.txt] [file join $cases step_load.txt]
} -result [list 2 $usage]

test step_response-7.7 {start-up with one table exits 2} -body {
    run_check $reader startup [file join $cases step_startup.txt]
} -result [list 2 $usage]

test step_response-7.8 {without a table the load table in SIGNOFF_DIR is read} -body {
    set folder [file join $scratch load]
    file mkdir $folder
    file copy -force [file join $cases step_load_dips_second.txt] [file join $folder step.txt]
    set env(SIGNOFF_DIR) $folder
    run_check $reader load
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
} -result {0 {undershoot_mv = 18.0000
overshoot_mv = 15.0000}}

test step_response-7.9 {without a table the line table in SIGNOFF_DIR is read} -body {
    set folder [file join $scratch line]
    file mkdir $folder
    file copy -force [file join $cases step_line_above_first.txt] [file join $folder line.txt]
    set env(SIGNOFF_DIR) $folder
    run_check $reader line
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
} -result {0 {line_tran_mv = 6.0000}}

# The overshoot table gives 7 us and the dip table 8 us
test step_response-7.10 {without tables the two start-up tables in SIGNOFF_DIR are read} -body {
    set folder [file join $scratch startup]
    file mkdir $folder
    file copy -force [file join $cases step_startup_overshoot.txt] [file join $folder startup_fast.txt]
    file copy -force [file join $cases step_startup_dip.txt] [file join $folder startup_slow.txt]
    set env(SIGNOFF_DIR) $folder
    run_check $reader startup
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
} -result {0 {startup_us = 7.0000
startup_slow_us = 8.0000}}

test step_response-7.11 {no table and no SIGNOFF_DIR exits 2} -body {
    unset -nocomplain env(SIGNOFF_DIR)
    run_check $reader load
} -result {2 {step_response: no table given and SIGNOFF_DIR is not set}}

# signoff reads any 'x = y' line as a figure, so a failure prints none
test step_response-7.12 {garbled table exits 1 with one line and no figure} -body {
    lassign [run_check $reader load [file join $cases step_short_row.txt]] status output
    list $status [llength [split $output \n]] [string first = $output] \
         [string match {step_response: */step_short_row.txt: line 8 *} $output]
} -result {1 1 -1 1}

test step_response-7.13 {missing table exits 1 and names it} -body {
    run_check $reader line [file join $cases step_absent.txt]
} -match glob -result {1 {step_response: */tests/cases/step_absent.txt: cannot read the table}}

# The fast table is good, so the line printed must be the slow table's
# failure and not the fast figure.
test step_response-7.14 {slow start-up table that ends outside exits 1 with one line and no figure} -body {
    lassign [run_check $reader startup [file join $cases step_startup.txt] \
        [file join $cases step_startup_ends_low.txt]] status output
    list $status [llength [split $output \n]] [string first = $output] \
         [string match {step_response: */step_startup_ends_low.txt: VOUT ends at 1.1500 V, *} $output]
} -result {1 1 -1 1}

# The reader must not print the swings of a run that never settled
test step_response-7.15 {ringing load table exits 1 with one line and no figure} -body {
    lassign [run_check $reader load [file join $cases step_load_ring_rise.txt]] status output
    list $status [llength [split $output \n]] [string first = $output] \
         [string match {step_response: */step_load_ring_rise.txt: not settled after the rise: *} $output]
} -result {1 1 -1 1}

# ----------------------------------------------------------------------
# Settling after each edge
# ----------------------------------------------------------------------

# The fine tables come from tests/cases/step_cases.tcl, one row each
# 50 ns with the timing of the benches. The drive rises from 1 to 2 us,
# falls from 6 to 7 us and the run ends at 11 us, so the last microsecond
# after the rise runs from 5 to 6 us and the one after the fall from 10
# to 11 us. Without a change VOUT sits at 1.19900 V in the first and at
# 1.20000 V in the second, and the load tables reach 1.1820 V at 1.25 us
# and 1.2150 V at 6.25 us.

test step_response-8.1 {fine load table settles and gives 18 mV under and 15 mV over} -body {
    load_swings step_load_fine.txt 18 15
} -result {ok ok}

# +6 mV at 1.25 us and -4 mV at 6.25 us
test step_response-8.2 {fine line table settles and gives 6 mV} -body {
    line_swing step_line_fine.txt 6
} -result ok

# A 0.1 to 1 mA step with a sine of 102.5 mV at 2.5 MHz through the
# whole segment after the rise
test step_response-8.3 {load that oscillates through the segment after the rise fails} -body {
    figures load step_load_ring_rise.txt
} -match glob -result {error: step_response: */step_load_ring_rise.txt: not settled after the rise: VOUT spans 205 mV in the last 1 us, over the 1 mV band}

# A sine of 4.7 mV at 2.5 MHz after the fall alone
test step_response-8.4 {load that rings through the segment after the fall fails} -body {
    figures load step_load_ring_fall.txt
} -match glob -result {error: step_response: */step_load_ring_fall.txt: not settled after the fall: VOUT spans 9.4 mV in the last 1 us, over the 1 mV band}

test step_response-8.5 {load that rings after both edges fails on the rise first} -body {
    figures load step_load_ring_both.txt
} -match glob -result {error: step_response: */step_load_ring_both.txt: not settled after the rise: VOUT spans 9.4 mV in the last 1 us, over the 1 mV band}

# +0.50 mV at 5.00 us, the first row of the window, and -0.51 mV at
# 6.00 us, the last row before the fall, spread 1.01 mV. With -0.49 mV
# the spread is 0.99 mV.
test step_response-8.6 {VOUT spanning 1.01 mV high first after the rise fails} -body {
    figures load step_load_rise_outside.txt
} -match glob -result {error: step_response: */step_load_rise_outside.txt: not settled after the rise: VOUT spans 1.01 mV in the last 1 us, over the 1 mV band}

test step_response-8.7 {VOUT spanning 0.99 mV high first after the rise gives the fine swings} -body {
    load_swings step_load_rise_inside.txt 18 15
} -result {ok ok}

# -0.51 mV at 10.00 us and +0.50 mV at 11.00 us, the last row, then
# -0.49 mV in place of -0.51 mV
test step_response-8.8 {VOUT spanning 1.01 mV low first after the fall fails} -body {
    figures load step_load_fall_outside.txt
} -match glob -result {error: step_response: */step_load_fall_outside.txt: not settled after the fall: VOUT spans 1.01 mV in the last 1 us, over the 1 mV band}

test step_response-8.9 {VOUT spanning 0.99 mV low first after the fall gives the fine swings} -body {
    load_swings step_load_fall_inside.txt 18 15
} -result {ok ok}

# +1.00 mV at 11.00 us, the last row, prints a span of exactly 1 mV,
# but 1.20100 less 1.20000 V comes out a hair above 1e-3 in binary.
test step_response-8.10 {VOUT spanning exactly the 1 mV band after the fall gives the fine swings} -body {
    load_swings step_load_fall_at_band.txt 18 15
} -result {ok ok}

# VOUT is 5 mV off at 4.95 and 9.95 us, one row before each window
test step_response-8.11 {rows just before the last microsecond are not judged} -body {
    load_swings step_load_before_window.txt 18 15
} -result {ok ok}

# The peaks come one row after each edge starts and are gone a
# microsecond later. The fall starting at 2.95 us puts the window after
# the rise at 1.95 us, a row before the rise ends at 2 us, and the run
# ending at 7.95 us puts the window after the fall a row before 7 us.
test step_response-8.12 {window after the rise starting before the rise ends fails} -body {
    figures load step_load_short_rise.txt
} -match glob -result {error: step_response: */step_load_short_rise.txt: too short to judge after the rise: the last 1 us starts at 1.95 us, before the edge ends at 2 us}

test step_response-8.13 {window after the rise starting as the rise ends gives the swings} -body {
    load_swings step_load_short_rise_limit.txt 18 15
} -result {ok ok}

# The same table with +0.51 mV at 2.00 us and -0.50 mV at 3.00 us. The
# window starts at 3 - 1 us, which rounds to just above 2 us, and the
# row at 2.00 us must still be judged.
test step_response-8.14 {row where the window starts is judged after a rounding up} -body {
    figures load step_load_window_start.txt
} -match glob -result {error: step_response: */step_load_window_start.txt: not settled after the rise: VOUT spans 1.01 mV in the last 1 us, over the 1 mV band}

test step_response-8.15 {window after the fall starting before the fall ends fails} -body {
    figures load step_load_short_fall.txt
} -match glob -result {error: step_response: */step_load_short_fall.txt: too short to judge after the fall: the last 1 us starts at 6.95 us, before the edge ends at 7 us}

test step_response-8.16 {window after the fall starting as the fall ends gives the swings} -body {
    load_swings step_load_short_fall_limit.txt 18 15
} -result {ok ok}

# The plain hand-made table with its last row moved from 23 to 24 us,
# which leaves that row alone in the last microsecond. The plain table
# has two rows there and passes in step_response-1.1.
test step_response-8.17 {one row in the last microsecond fails} -body {
    figures load step_load_sparse_end.txt
} -match glob -result {error: step_response: */step_load_sparse_end.txt: too few rows to judge after the fall: only 1 of 2 in the last 1 us}

# Sines of 4.7 mV at 2.5 MHz after one edge of the supply
test step_response-8.18 {line step that rings after the rise fails} -body {
    figures line step_line_ring_rise.txt
} -match glob -result {error: step_response: */step_line_ring_rise.txt: not settled after the rise: VOUT spans 9.4 mV in the last 1 us, over the 1 mV band}

test step_response-8.19 {line step that rings after the fall fails} -body {
    figures line step_line_ring_fall.txt
} -match glob -result {error: step_response: */step_line_ring_fall.txt: not settled after the fall: VOUT spans 9.4 mV in the last 1 us, over the 1 mV band}

# -0.50 mV at 5.00 us and +0.51 mV at 6.00 us, then +0.49 mV
test step_response-8.20 {line VOUT spanning 1.01 mV low first after the rise fails} -body {
    figures line step_line_rise_outside.txt
} -match glob -result {error: step_response: */step_line_rise_outside.txt: not settled after the rise: VOUT spans 1.01 mV in the last 1 us, over the 1 mV band}

test step_response-8.21 {line VOUT spanning 0.99 mV low first after the rise gives 6 mV} -body {
    line_swing step_line_rise_inside.txt 6
} -result ok

test step_response-8.22 {fine tables equal what step_cases.tcl writes} -body {
    set folder [file join $scratch generated]
    file mkdir $folder
    exec [info nameofexecutable] [file join $cases step_cases.tcl] $folder
    set written [lsort [glob -tails -directory $folder *.txt]]
    set differing {}
    foreach name $written {
        if {[read_text [file join $folder $name]] ne [read_text [file join $cases $name]]} {
            lappend differing $name
        }
    }
    list [llength $written] $differing
} -result {20 {}}

file delete -force $scratch
cleanupTests
