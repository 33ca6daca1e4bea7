# ----------------------------------------------------------------------
# flag.test  Flag bench on its stand-in, and the flag reader
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root bench flag.tcl]
set scratch [scratch_folder flag]
set runner  [file join $root bench corners.tcl]
set reader  [file join $root bench flag.tcl]
set bench   [file join $root bench flag.sp]
set standin [file join $cases flag_standin.spice]
set typical tt/typ/3.3/27

# The stand-in's sense copy is 1/98 of its pass current, and every run
# below gives it a design ratio of 100.
set ratio 100

# Trips of the stand-in, each with how far the printed figure may lie
# from it, and one fine step
#
# The load trips are the pass-current edges of 2.31 and 7.91 mA less
# 10 uA into the divider at 1.20 V and 1.2 nA into the 1 Gohm of Rshort.
# Each edge then lies 1.2 nA below a row of the 50 uA coarse sweep, at
# 2.30 and 7.90 mA, and the fine legs of 2 uA that start 4 uA below the
# row under it have a row there too. Both legs cross half-way between
# that row and the one below, at 2.299 and 7.899 mA, 0.9988 uA from the
# edge, inside half a step. The 0.5 uA beyond that is half the last
# decimal printed.
#
# The VOUT edges of 1.137 and 1.262 V fall on rows of the 0.2 mV fine
# legs, which read PASS or FAIL as the leg's value happens to round.
# Each leg then crosses 0.1 mV to one side, and so can the mean where
# both round alike. The 50 uV beyond that is half the last decimal
# printed.
set trips {
    trip_ilo_ma  2.2999988  0.0015    0.002
    trip_ihi_ma  7.8999988  0.0015    0.002
    trip_vlo_v   1.137      0.00015   0.0002
    trip_vhi_v   1.262      0.00015   0.0002
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected within $tolerance"
}

# Exit code and figures of one deck on a netlist at tt, run by the
# corner runner in a folder of its own. The figures are a dict, or the
# runner's output where the run failed.
proc bench_run {name deck netlist args} {
    set folder [file join $::scratch $name]
    lassign [run_check $::runner run -bench $deck -netlist $netlist -at $::typical \
        -out $folder -jobs 1 {*}$args] status output
    if {$status != 0} {
        return [list $status $output]
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\S+: (\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    list 0 $figures
}

# Figures of the flag bench on a netlist, read by the flag reader
proc flag_figures {name deck netlist} {
    lassign [bench_run $name $deck $netlist -param sense_ratio=$::ratio \
        -post "tclsh bench/flag.tcl"] status figures
    if {$status != 0} {
        error "flag bench in $name failed: $figures"
    }
    return $figures
}

# A copy of the stand-in in the scratch folder with one line replaced
proc standin_variant {name pattern replacement} {
    set text [read_text $::standin]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "no line of the stand-in matches '$pattern'"
    }
    set path [file join $::scratch $name.spice]
    write_text $path $text
    return $path
}

# Exit code and output of the reader on the right set of case files with
# some of them replaced, given as pairs of cases, sense, current_coarse,
# current_fine, vout_coarse or vout_fine and a file. A bare name is a
# file of tests/cases.
proc reader {args} {
    set files [dict merge {
        cases           flag_cases_right.txt
        sense           flag_sense.txt
        current_coarse  flag_current_coarse.txt
        current_fine    flag_current_fine.txt
        vout_coarse     flag_vout_coarse.txt
        vout_fine       flag_vout_fine.txt
    } $args]
    set paths [lmap name [dict values $files] {
        expr {[file pathtype $name] eq "relative" ? [file join $::cases $name] : $name}
    }]
    run_check $::reader {*}$paths
}

# The five counts that the reader prints for a case table
proc counts {cases} {
    lassign [reader cases $cases] status output
    if {$status != 0} {
        return "exit $status: $output"
    }
    set found {}
    foreach name {healthy_pass short_fail iwindow_ok vwindow_ok cases_right} {
        regexp -line "^$name = (\\S+)\$" $output -> value
        lappend found $value
    }
    return $found
}

# The lines of the figures named, as the reader prints them
proc printed {output names} {
    lmap name $names {
        if {![regexp -line "^$name = .*\$" $output line]} {
            error "reader printed no figure $name"
        }
        set line
    }
}

# Low and high trip of one coarse table of tests/cases, current or vout
proc window {kind name} {
    set path [file join $::cases $name]
    set rows [flag::read_coarse $path [dict get $flag::headers ${kind}_coarse]]
    lmap trip [flag::coarse_trips $path $rows] {format %.6g [lindex $trip 0]}
}

# Crossing that one fine leg of a low window gives, against coarse rows
# at 2.0 and 2.5 mA, from rows of drive and PASS at a VIN of 3.3 V. The
# result is the crossing or the reader's message.
proc leg_crossing {rows} {
    set leg {name "low window sweep up" direction up trip low}
    set rows [lmap {drive pass} $rows {list $drive $pass 3.3}]
    if {[catch {flag::fine_crossing leg.txt $leg $rows {2.25e-3 2.0e-3 2.5e-3} {7.75e-3 7.5e-3 8.0e-3}} \
            result]} {
        return [regsub {^flag: leg.txt: } $result {}]
    }
    format %.6g $result
}

# ----------------------------------------------------------------------
# Runs on the stand-in
# ----------------------------------------------------------------------

set healthy [flag_figures healthy $bench $standin]

# The stand-in with its 5.4 mA test point forced wrong, in a scratch copy
set copy [file join $scratch wrong]
file mkdir [file join $copy tests cases]
file copy $standin [file join $copy tests cases flag_standin.spice]
exec patch -d $copy -p1 -i [file join $cases flag_wrong_case.patch]
set wrong [flag_figures wrong $bench [file join $copy tests cases flag_standin.spice]]

# The bench with its 5.4 mA case read at 8.4 mA, in a scratch copy
set copy [file join $scratch moved]
file mkdir [file join $copy bench]
file copy $bench [file join $copy bench flag.sp]
exec patch -d $copy -p1 -i [file join $cases flag_moved_point.patch]
set moved [bench_run moved [file join $copy bench flag.sp] $standin -param sense_ratio=$ratio \
    -post "tclsh bench/flag.tcl"]

# ----------------------------------------------------------------------
# Flag cases on the stand-in
# ----------------------------------------------------------------------

test flag-1.1 {stand-in reads all ten cases right} -body {
    lmap name {healthy_pass short_fail iwindow_ok vwindow_ok cases_right} {
        dict get $healthy $name
    }
} -result {1 1 1 1 10}

# With the high edge at 5.21 mA of pass current, the 5.4 mA point
# reads FAIL and the healthy 5 mA point, 5.01 mA of pass current, still
# reads PASS, so the current window and one case go wrong and nothing
# else.
test flag-1.2 {one case forced wrong prints nine right cases} -body {
    lmap name {healthy_pass short_fail iwindow_ok vwindow_ok cases_right} {
        dict get $wrong $name
    }
} -result {1 1 0 1 9}

# A case read at another point of its sweep than its test point fails
# the run and names the point.
test flag-1.5 {case read at 8.4 mA in place of 5.4 mA fails} -body {
    lassign $moved status output
    list $status [regexp {load_5m4 was read at 0.0084, not at 5.4e-3} $output]
} -result {1 1}

# Eforce at a gain of 1 holds VOUT at the level whatever SENSE sits at,
# and the stand-in regulates SENSE to 1.20 V in all four.
test flag-1.3 {each forced case reaches its test voltage within 1 mV} -body {
    lmap {name level} {
        vout_reached_1v12 1.12  vout_reached_1v16 1.16
        vout_reached_1v24 1.24  vout_reached_1v28 1.28
    } {
        within [dict get $healthy $name] $level 1e-3
    }
} -result {ok ok ok ok}

# The stand-in with a longer upper divider resistor regulates SENSE to
# 1.22 V, where a fixed offset of the forcing source from 1.20 V would
# leave each forced VOUT 20 mV off.
test flag-1.4 {forced cases reach their test voltages with SENSE at 1.22 V} -body {
    set netlist [standin_variant high_sense {^Rtop .*$} \
        {Rtop           SENSE        feedback     62k}]
    set figures [flag_figures high_sense $bench $netlist]
    concat [dict get $figures cases_right] [lmap {name level} {
        vout_reached_1v12 1.12  vout_reached_1v16 1.16
        vout_reached_1v24 1.24  vout_reached_1v28 1.28
    } {
        within [dict get $figures $name] $level 1e-3
    }]
} -result {10 ok ok ok ok}

# ----------------------------------------------------------------------
# Trip points on the stand-in
# ----------------------------------------------------------------------

set number 1
foreach {name expected tolerance step} $trips {
    test flag-2.$number "$name equals the stand-in's $expected within $tolerance" -body {
        within [dict get $healthy $name] $expected $tolerance
    } -result ok
    incr number
}

# The leg up approaches each trip from one side and the leg down from
# the other. The load edges lie between the same two rows both ways, so
# their gaps are 0, and a VOUT edge on a row leaves at most one step
# between the two crossings. The gap prints to the decimals of its trip,
# so half the last decimal is added as above.
test flag-2.5 {fine legs up and down cross each trip within one step of each other} -body {
    lmap {name expected tolerance step} $trips {
        within [dict get $healthy [regsub {_(ma|v)$} $name {_gap_\1}]] 0 \
            [expr {$step + $tolerance - $step / 2}]
    }
} -result {ok ok ok ok}

# The fine legs step 2 uA and 0.2 mV, so each trip is known to 1 uA and
# 0.1 mV.
test flag-2.6 {resolution is half the fine step} -body {
    list [dict get $healthy trip_current_resolution_ma] [dict get $healthy trip_vout_resolution_v]
} -result {0.001 0.0001}

# The load legs force VOUT to the VOUT of the coarse sweep, drawn as a
# line through the rows around each trip, and the reader refuses a row
# with SENSE more than 1 uV from VOUT. The stand-in's loop moves SENSE
# by a few microvolts over the whole load range, so each line holds it
# to much less.
test flag-2.7 {load legs hold SENSE on VOUT} -body {
    set folder [file join $scratch healthy tt_typ_3.3_27]
    set rows [flag::read_numbers [file join $folder flag_current_fine.txt] \
        [dict get $flag::headers current_fine]]
    set largest 0.0
    foreach row $rows {
        if {[lindex $row 2] != 0} {
            set largest [expr {max($largest, abs([lindex $row end]))}]
        }
    }
    expr {$largest < 0.1e-6}
} -result 1

# ----------------------------------------------------------------------
# Sense error on the stand-in
# ----------------------------------------------------------------------

# At 5 mA the pass current is the load, 10 uA of divider at 1.20 V and
# 1.2 nA into the 1 Gohm, and the kit device carries 1/98 of it. A
# ratio of 100 then reads 100 / 98 times the load current, less one.
# An operating point of the stand-in reads the hand value. The sweep
# point that the bench reads is reached from the point 50 uA below it
# and lies 0.0027 % above the hand value at tt, inside ngspice's
# convergence limit.
test flag-3.1 {sense error equals the hand value of the stand-in within 0.005 %} -body {
    set pass [expr {5e-3 + 1.2 / 120e3 + 1.2 / 1e9}]
    set hand [expr {($ratio * $pass / 98 / 5e-3 - 1) * 100}]
    within [dict get $healthy sense_err_pct] $hand 5e-3
} -result ok

test flag-3.2 {run without the sense ratio fails} -body {
    lassign [bench_run no_ratio $bench $standin -post "tclsh bench/flag.tcl"] status output
    set log [read_text [file join $scratch no_ratio tt_typ_3.3_27 run.log]]
    list $status [regexp {tt_typ_3.3_27: failed} $output] \
        [regexp -line {^Undefined parameter \[sense_ratio\]} $log]
} -result {1 1 1}

# The stand-in with its kit device replaced by a resistor has no device
# for the probe to read. ngspice prints the error, and the sense row
# then takes the vector of node SENSE over the whole load sweep, so the
# run fails and the reader alone would fail it too.
test flag-3.3 {run on a netlist without the sense cascode fails} -body {
    set netlist [standin_variant no_cascode {^Xsense_cascode .*$} \
        {Rsense_load    sense_drain  VIN          10k}]
    lassign [bench_run no_cascode $bench $netlist -param sense_ratio=$ratio \
        -post "tclsh bench/flag.tcl"] status output
    set folder [file join $scratch no_cascode tt_typ_3.3_27]
    lassign [run_check $reader {*}[lmap file $flag::files {file join $folder $file}]] \
        reader_status reader_output
    list $status [regexp {failed, ngspice reported 'Error: RHS "abs\(@n.xdut.xsense_cascode} $output] \
        $reader_status [regexp {flag_sense.txt: line 2 holds \d+ fields, not 2$} $reader_output]
} -result {1 1 1 1}

# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

# The current tables run at a VIN of 3.3 V, so PASS crosses at 1.65 V.
# The coarse sweep rises between 2 and 3 mA and falls between 7 and
# 8 mA, and the fine legs step 10 uA. The low window's leg up rises from
# 1.00 V at 2.22 mA to 1.80 V at 2.23 mA and crosses 0.65 / 0.80 of the
# way, at 2.228125 mA, and its leg down rises from 1.21 V to 2.31 V over
# the same rows and crosses 0.44 / 1.10 of the way, at 2.224 mA. The trip
# is 2.2260625 mA, 0.004125 mA between the legs. The high window's legs
# fall from 2.45 to 0.85 V and from 2.65 to 1.05 V between 7.62 and
# 7.63 mA, at 0.80 / 1.60 and 1.00 / 1.60 of the way, 7.625 and
# 7.62625 mA. The trip is 7.625625 mA, 0.00125 mA between the legs.
# Half the fine step, 5 uA, prints the trips to 1 uA.
#
# The VOUT tables run at 3.0 V, so PASS crosses at 1.50 V. The coarse
# sweep rises between 1.12 and 1.14 V and falls between 1.26 and
# 1.28 V, and the fine legs step 1 mV. Between 1.132 and 1.133 V the low
# window's legs rise from 1.1 to 1.9 V and from 1.2 to 2.2 V and cross
# at 1.1325 and 1.1323 V. The trip is 1.1324 V, 0.2 mV between the legs.
# Between 1.267 and 1.268 V the high window's legs fall from 2.1 to
# 0.9 V and from 1.9 to 0.7 V and cross at 1.2675 and 1.267333 V. The
# trip is 1.267417 V, 0.167 mV between the legs. Half the fine step,
# 0.5 mV, prints the trips to 0.1 mV.
test flag-4.1 {right set prints every figure} -body {
    reader
} -result {0 {healthy_pass = 1
short_fail = 1
iwindow_ok = 1
vwindow_ok = 1
cases_right = 10
vout_reached_1v12 = 1.12003
vout_reached_1v16 = 1.15998
vout_reached_1v24 = 1.24001
vout_reached_1v28 = 1.27996
trip_ilo_ma = 2.226
trip_ihi_ma = 7.626
trip_vlo_v = 1.1324
trip_vhi_v = 1.2674
trip_ilo_gap_ma = 0.004
trip_ihi_gap_ma = 0.001
trip_vlo_gap_v = 0.0002
trip_vhi_gap_v = 0.0002
trip_current_resolution_ma = 0.005
trip_vout_resolution_v = 0.0005
sense_err_pct = 2.00000}}

test flag-4.2 {rows in another order read the same} -body {
    expr {[reader cases flag_cases_shuffled.txt] eq [reader]}
} -result 1

# 49 uA of sense current at a ratio of 100 reads 4.9 mA for 5 mA, 2 %
# low.
test flag-4.3 {sense copy below the load prints the magnitude of its error} -body {
    printed [lindex [reader sense flag_sense_low.txt] 1] sense_err_pct
} -result {{sense_err_pct = 2.00000}}

# ----------------------------------------------------------------------
# Groupings
# ----------------------------------------------------------------------

test flag-5.1 {healthy part reading FAIL} -body {
    counts flag_cases_healthy_fail.txt
} -result {0 1 1 1 9}

# Either fault alone reading PASS loses the short case.
test flag-5.2 {shorted load reading PASS with the hard short FAIL} -body {
    counts flag_cases_short_load_pass.txt
} -result {1 0 1 1 9}

test flag-5.3 {hard short reading PASS with the shorted load FAIL} -body {
    counts flag_cases_hard_short_pass.txt
} -result {1 0 1 1 9}

test flag-5.4 {1.6 mA reading PASS} -body {
    counts flag_cases_load_1m6_pass.txt
} -result {1 1 0 1 9}

test flag-5.5 {5.4 mA reading FAIL} -body {
    counts flag_cases_load_5m4_fail.txt
} -result {1 1 0 1 9}

test flag-5.6 {VOUT at 1.16 V reading FAIL} -body {
    counts flag_cases_vout_1v16_fail.txt
} -result {1 1 1 0 9}

test flag-5.7 {VOUT at 1.28 V reading PASS} -body {
    counts flag_cases_vout_1v28_pass.txt
} -result {1 1 1 0 9}

# ----------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------

# These tables run at 3.0 V, where 90 % is 2.7 V and 10 % is 0.3 V. At
# 3.3 V, 2.701 V would be undecided, so each row is read against its
# own VIN.
test flag-6.1 {healthy PASS at 2.701 V of 3.0 V reads PASS} -body {
    counts flag_cases_high_decided.txt
} -result {1 1 1 1 10}

test flag-6.2 {healthy PASS at 2.699 V of 3.0 V is undecided and wrong} -body {
    counts flag_cases_high_undecided.txt
} -result {0 1 1 1 9}

test flag-6.3 {shorted load PASS at 0.299 V of 3.0 V reads FAIL} -body {
    counts flag_cases_low_decided.txt
} -result {1 1 1 1 10}

test flag-6.4 {shorted load PASS at 0.301 V of 3.0 V is undecided and wrong} -body {
    counts flag_cases_low_undecided.txt
} -result {1 0 1 1 9}

test flag-6.5 {readings just past and just inside both limits at 3.3 V} -body {
    list [flag::reading 3.3 2.971] [flag::reading 3.3 2.969] [flag::reading 3.3 0.329] \
         [flag::reading 3.3 0.331]
} -result {pass undecided fail undecided}

# ----------------------------------------------------------------------
# Coarse sweeps
# ----------------------------------------------------------------------

# The first row at 3 mA reads 1.66 V, just above 1.65 V, so the low trip
# goes to 3 mA. The high one crosses at 7.40 mA, 1.00 / 2.50 of the way
# from 7 to 8 mA.
test flag-7.1 {low trip below the first row goes to the bottom of the sweep} -body {
    window current flag_current_coarse_below.txt
} -result {0.003 0.0074}

# The last row at 1.24 V reads 1.51 V, just above 1.50 V, so the high
# trip goes to 1.24 V. The low one crosses 1.20 / 1.50 of the way from
# 1.12 to 1.14 V, at 1.136 V.
test flag-7.2 {high trip above the last row goes to the top of the sweep} -body {
    window vout flag_vout_coarse_above.txt
} -result {1.136 1.24}

# PASS peaks at 1.64 V, just below 1.65 V, so the low trip goes to the
# top at 9 mA and the high trip to the bottom at 1 mA.
test flag-7.3 {window that never reads PASS puts its trips at the far ends} -body {
    window current flag_current_coarse_never.txt
} -result {0.009 0.001}

test flag-7.4 {two rising crossings fail} -body {
    reader vout_coarse flag_vout_coarse_two_rises.txt
} -match glob -result {1 {flag: */flag_vout_coarse_two_rises.txt: PASS crosses half of VIN 2 times rising and 1 times falling}}

test flag-7.5 {two falling crossings fail} -body {
    reader current_coarse flag_current_coarse_two_falls.txt
} -match glob -result {1 {flag: */flag_current_coarse_two_falls.txt: PASS crosses half of VIN 1 times rising and 2 times falling}}

test flag-7.6 {drive repeated in a coarse sweep fails} -body {
    reader current_coarse flag_current_coarse_flat.txt
} -match glob -result {1 {flag: */flag_current_coarse_flat.txt: line 7 does not move the drive up}}

test flag-7.7 {VOUT header on a current sweep fails} -body {
    reader current_coarse flag_current_coarse_header.txt
} -match glob -result {1 {flag: */flag_current_coarse_header.txt: header is not 'v-sweep load_a pass_v vin_v'}}

test flag-7.8 {word in a sweep field fails} -body {
    reader vout_coarse flag_vout_coarse_word.txt
} -match glob -result {1 {flag: */flag_vout_coarse_word.txt: line 6 holds a field that is not a finite number}}

test flag-7.9 {sweep of one row fails} -body {
    reader current_coarse flag_current_coarse_one_row.txt
} -match glob -result {1 {flag: */flag_current_coarse_one_row.txt: fewer than two rows}}

test flag-7.10 {VIN of zero in a coarse row fails} -body {
    reader current_coarse flag_current_coarse_zero_supply.txt
} -match glob -result {1 {flag: */flag_current_coarse_zero_supply.txt: line 3 has a VIN that is not positive}}

test flag-7.11 {each missing sweep file fails} -body {
    set absent [file join $scratch absent.txt]
    lmap table {current_coarse current_fine vout_coarse vout_fine} {
        expr {[reader $table $absent] eq [list 1 "flag: $absent: cannot read the file"]}
    }
} -result {1 1 1 1}

# ----------------------------------------------------------------------
# Inputs that fail
# ----------------------------------------------------------------------

test flag-8.1 {missing condition fails} -body {
    reader cases flag_cases_missing.txt
} -match glob -result {1 {flag: */tests/cases/flag_cases_missing.txt: no row vout_1v28}}

test flag-8.2 {condition listed twice fails} -body {
    reader cases flag_cases_doubled.txt
} -match glob -result {1 {flag: */flag_cases_doubled.txt: line 7 lists load_3m4 a second time}}

test flag-8.3 {unknown condition fails} -body {
    reader cases flag_cases_unknown.txt
} -match glob -result {1 {flag: */flag_cases_unknown.txt: line 7 names 'load_2m5', which the bench does not write}}

test flag-8.4 {garbled number fails} -body {
    reader cases flag_cases_garbled.txt
} -match glob -result {1 {flag: */flag_cases_garbled.txt: line 7 holds a field that is not a finite number}}

test flag-8.5 {row with a field missing fails} -body {
    reader cases flag_cases_short_row.txt
} -match glob -result {1 {flag: */flag_cases_short_row.txt: line 8 holds 4 fields, not 5}}

test flag-8.6 {wrong header fails} -body {
    reader cases flag_cases_header.txt
} -match glob -result {1 {flag: */flag_cases_header.txt: header is not 'condition drive vin_v pass_v vout_v'}}

test flag-8.7 {VIN of zero fails} -body {
    reader cases flag_cases_zero_supply.txt
} -match glob -result {1 {flag: */flag_cases_zero_supply.txt: VIN of hard_short is not positive}}

test flag-8.8 {missing case file fails} -body {
    reader cases [file join $scratch absent.txt]
} -result [list 1 "flag: [file join $scratch absent.txt]: cannot read the file"]

test flag-8.9 {missing sense file fails} -body {
    reader sense [file join $scratch absent.txt]
} -result [list 1 "flag: [file join $scratch absent.txt]: cannot read the file"]

test flag-8.10 {sense value that is not a number fails} -body {
    reader sense flag_sense_garbled.txt
} -match glob -result {1 {flag: */flag_sense_garbled.txt: line 2 holds a field that is not a finite number}}

test flag-8.11 {zero load current fails} -body {
    reader sense flag_sense_no_load.txt
} -match glob -result {1 {flag: */flag_sense_no_load.txt: load current is not positive}}

test flag-8.12 {sense ratio of zero fails} -body {
    reader sense flag_sense_no_ratio.txt
} -match glob -result {1 {flag: */flag_sense_no_ratio.txt: sense ratio is not positive}}

test flag-8.13 {no file given and no SIGNOFF_DIR fails} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    try {
        run_check $reader
    } finally {
        array set env $saved
    }
} -result {2 {flag: no files given and SIGNOFF_DIR is not set}}

test flag-8.14 {five files given fail with the usage} -body {
    run_check $reader {*}[lrepeat 5 [file join $cases flag_cases_right.txt]]
} -result {2 {flag: usage: tclsh bench/flag.tcl [CASES SENSE CURRENT_COARSE CURRENT_FINE VOUT_COARSE VOUT_FINE]}}

# A field such as 'load_3m4=3.3' quoted back would print an equals sign
# in the failure line.
test flag-8.15 {row that begins with no name fails} -body {
    reader cases flag_cases_equals.txt
} -match glob -result {1 {flag: */flag_cases_equals.txt: line 6 does not begin with a name}}

# The reader allows a case 1e-4 of its drive away from its test point.
# 1.6 mA reads 0.94e-4 off at 1.60015 mA and 1.06e-4 off at 1.60017 mA.
test flag-8.16 {case 0.94e-4 off its test point is read} -body {
    lindex [reader cases flag_cases_drive_inside.txt] 0
} -result 0

test flag-8.17 {case 1.06e-4 off its test point fails and names it} -body {
    reader cases flag_cases_drive_past.txt
} -match glob -result {1 {flag: */flag_cases_drive_past.txt: load_1m6 was read at 0.00160017, not at 1.6e-3}}

# ----------------------------------------------------------------------
# Fine legs
# ----------------------------------------------------------------------

test flag-9.1 {fine legs in another order print the same} -body {
    expr {[reader current_fine flag_current_fine_shuffled.txt] eq [reader]}
} -result 1

# The coarse rows around the low trip lie at 2.0 and 2.5 mA, and each
# leg below steps 10 uA, so a crossing may lie from 1.99 to 2.51 mA.
# PASS rises from 1.15 to 2.15 V between two rows, so it crosses half
# of VIN half-way between them.
test flag-9.2 {leg crossing just inside the top of the coarse rows is read} -body {
    leg_crossing {2.494e-3 0.2 2.504e-3 1.15 2.514e-3 2.15 2.524e-3 3.2}
} -result 0.002509

test flag-9.3 {leg crossing just past the top of the coarse rows fails} -body {
    leg_crossing {2.496e-3 0.2 2.506e-3 1.15 2.516e-3 2.15 2.526e-3 3.2}
} -result {the low window sweep up crosses half of VIN rising at 0.002511, outside the coarse rows 0.002 and 0.0025}

test flag-9.4 {leg crossing just inside the bottom of the coarse rows is read} -body {
    leg_crossing {1.976e-3 0.2 1.986e-3 1.15 1.996e-3 2.15 2.006e-3 3.2}
} -result 0.001991

test flag-9.5 {leg crossing just past the bottom of the coarse rows fails} -body {
    leg_crossing {1.974e-3 0.2 1.984e-3 1.15 1.994e-3 2.15 2.004e-3 3.2}
} -result {the low window sweep up crosses half of VIN rising at 0.001989, outside the coarse rows 0.002 and 0.0025}

# The high window's leg up stays at 3.20 V, where the coarse sweep falls
# between 7 and 8 mA.
test flag-9.6 {leg that misses the trip of the coarse sweep fails} -body {
    reader current_fine flag_current_fine_missed.txt
} -match glob -result {1 {flag: */flag_current_fine_missed.txt: the high window sweep up does not cross half of VIN falling, which the coarse sweep does between 0.007 and 0.008}}

test flag-9.7 {leg that disagrees with the coarse sweep fails} -body {
    reader vout_fine flag_vout_fine_disagree.txt
} -match glob -result {1 {flag: */flag_vout_fine_disagree.txt: the low window sweep up crosses half of VIN rising at 1.1505, outside the coarse rows 1.12 and 1.14}}

# The first row at 3 mA reads PASS, so the coarse sweep crosses nowhere
# rising, and the right set's low window leg up rises at 2.228125 mA.
test flag-9.8 {leg that crosses where the coarse sweep does not fails} -body {
    reader current_coarse flag_current_coarse_below.txt
} -match glob -result {1 {flag: */flag_current_fine.txt: the low window sweep up crosses half of VIN rising at 0.00222813, which the coarse sweep does not}}

test flag-9.9 {leg that crosses twice the same way fails} -body {
    reader current_fine flag_current_fine_twice.txt
} -match glob -result {1 {flag: */flag_current_fine_twice.txt: the low window sweep up crosses half of VIN 2 times rising}}

test flag-9.10 {row labelled with no leg fails} -body {
    reader current_fine flag_current_fine_leg.txt
} -match glob -result {1 {flag: */flag_current_fine_leg.txt: line 14 holds leg 5, which is not 0 to 4}}

test flag-9.11 {leg left out fails} -body {
    reader vout_fine flag_vout_fine_no_leg.txt
} -match glob -result {1 {flag: */flag_vout_fine_no_leg.txt: fewer than two rows in the high window sweep down}}

test flag-9.12 {drive repeated in a fine leg fails} -body {
    reader vout_fine flag_vout_fine_flat.txt
} -match glob -result {1 {flag: */flag_vout_fine_flat.txt: line 20 does not move the drive down in the low window sweep down}}

test flag-9.13 {VIN of zero in a fine row fails} -body {
    reader current_fine flag_current_fine_zero_supply.txt
} -match glob -result {1 {flag: */flag_current_fine_zero_supply.txt: line 5 has a VIN that is not positive}}

# SENSE 1.01 uV from VOUT on a row of a load leg is past the 1 uV of the
# tie, 0.99 uV the other way is inside it, and 5 mV on a move row is
# read for nothing.
test flag-9.14 {SENSE just past 1 uV from VOUT on a load leg fails} -body {
    reader current_fine flag_current_fine_tie_past.txt
} -match glob -result {1 {flag: */flag_current_fine_tie_past.txt: line 10 holds SENSE 1.01e-06 V from VOUT, more than 1e-6 V}}

test flag-9.15 {SENSE just inside 1 uV from VOUT, and off it on a move, read as the right set} -body {
    list [expr {[reader current_fine flag_current_fine_tie_inside.txt] eq [reader]}] \
         [expr {[reader current_fine flag_current_fine_tie_move.txt] eq [reader]}]
} -result {1 1}

# The resolution is half the largest step of any leg. Here the low
# window's legs step 10 uA and the high window's 20 uA, then the other
# way round.
test flag-9.16 {resolution takes the larger step of the two windows in either order} -body {
    set rows {}
    foreach {low high} {1e-5 2e-5 2e-5 1e-5} {
        set path [file join $scratch steps.txt]
        set lines [list [join [dict get $flag::headers current_fine]]]
        set index 0
        foreach {label start step} [list 3 7.60e-3 $high 4 7.60e-3 $high 2 2.20e-3 $low 1 2.20e-3 $low] {
            set drives [lmap k {0 1 2 3 4 5} {expr {$start + $k * $step}}]
            if {$label in {2 4}} {
                set drives [lreverse $drives]
            }
            foreach drive $drives {
                set low_trip  [expr {$label in {1 2} && $drive > $start + 2.5 * $step}]
                set high_trip [expr {$label in {3 4} && $drive < $start + 2.5 * $step}]
                set pass [expr {$low_trip || $high_trip ? 3.2 : 0.1}]
                lappend lines "[incr index] $label $drive $pass 3.3 0"
            }
        }
        write_text $path [join $lines \n]\n
        lappend rows [printed [lindex [reader current_fine $path] 1] trip_current_resolution_ma]
    }
    set rows
} -result {{{trip_current_resolution_ma = 0.01}} {{trip_current_resolution_ma = 0.01}}}

test flag-9.17 {decimals that print a figure to its resolution} -body {
    lmap resolution {0.001 0.0015 0.0001 5e-5 0.5 2} {flag::decimals $resolution}
} -result {3 3 4 5 1 0}

test flag-9.18 {fine row with a field missing fails} -body {
    reader vout_fine flag_vout_fine_short_row.txt
} -match glob -result {1 {flag: */flag_vout_fine_short_row.txt: line 6 holds 4 fields, not 5}}

file delete -force $scratch
cleanupTests
