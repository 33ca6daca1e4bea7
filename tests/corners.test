# ----------------------------------------------------------------------
# corners.test  Corner runner of the crossing study
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root bench corners.tcl]
set scratch [scratch_folder corners]
set runner  [file join $root bench corners.tcl]
set limits  [file join $root signoff ldo.limits.toml]
set probe   [file join $cases corners_probe.spice]
set models  [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

proc attempt {script} {
    if {[catch {uplevel 1 $script} result]} {
        return "error: $result"
    }
    return $result
}

# Exit code and output of the runner on one case deck with the probe
# netlist, in a folder of the scratch area
proc run_case {folder deck args} {
    run_check $::runner run -bench [file join $::cases $deck] -netlist $::probe \
        -out [file join $::scratch $folder] {*}$args
}

# ----------------------------------------------------------------------
# Model lines
# ----------------------------------------------------------------------

test corners-1.1 {slow MOS, worst-case passives, 3.0 V and -40 C} -body {
    join [corners::model_lines {mos ss passive wcs vin 3.0 temp -40}] \n
} -result [string map [list MODELS $models] {* at ss, res wcs, cap wcs, 3.0 V, -40 C
.lib MODELS/cornerMOSlv.lib mos_ss
.lib MODELS/cornerMOShv.lib mos_ss
.lib MODELS/cornerRES.lib res_wcs
.lib MODELS/cornerCAP.lib cap_wcs
.lib MODELS/cornerHBT.lib hbt_typ
.lib MODELS/cornerDIO.lib dio_ss
.include MODELS/sg13g2_bondpad.lib
.option seed=1
.temp -40
.param vdd=3.0}]

test corners-1.2 {fast MOS, best-case passives, 3.6 V and 85 C} -body {
    join [corners::model_lines {mos ff passive bcs vin 3.6 temp 85}] \n
} -result [string map [list MODELS $models] {* at ff, res bcs, cap bcs, 3.6 V, 85 C
.lib MODELS/cornerMOSlv.lib mos_ff
.lib MODELS/cornerMOShv.lib mos_ff
.lib MODELS/cornerRES.lib res_bcs
.lib MODELS/cornerCAP.lib cap_bcs
.lib MODELS/cornerHBT.lib hbt_typ
.lib MODELS/cornerDIO.lib dio_ff
.include MODELS/sg13g2_bondpad.lib
.option seed=1
.temp 85
.param vdd=3.6}]

test corners-1.3 {skewed MOS corner keeps the typical diode} -body {
    lsearch -inline [corners::model_lines {mos sf passive typ vin 3.0 temp -40}] *cornerDIO*
} -result ".lib $models/cornerDIO.lib dio_tt"

test corners-1.4 {unknown MOS corner fails} -body {
    attempt {corners::model_lines {mos nokit passive typ vin 3.3 temp 27}}
} -result {error: corners: unknown MOS corner 'nokit', not one of tt, ss, ff, sf, fs}

test corners-1.5 {unknown passive corner fails} -body {
    attempt {corners::model_lines {mos tt passive nokit vin 3.3 temp 27}}
} -result {error: corners: unknown passive corner 'nokit', not one of typ, wcs, bcs}

test corners-1.6 {deck holds the title, the models, the defaults, then the run's parameter} -body {
    set lines [split [corners::deck [file join $cases corners_tiny.sp] \
        {mos tt passive typ vin 3.3 temp 27} {iload 100u} $probe] \n]
    list [lindex $lines 0] \
        [expr {[lsearch $lines ".param vdd=3.3"] < [lsearch -glob $lines "*defaults.spice*"]}] \
        [expr {[lsearch -glob $lines "*defaults.spice*"] < [lsearch $lines ".param iload=100u"]}] \
        [expr {[lsearch $lines ".param iload=100u"] < [lsearch -glob $lines "*corners_probe.spice*"]}]
} -result {{corners tiny bench} 1 1 1}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# 100 uA across 1 kohm, where defaults.spice alone gives 10 mA
test corners-2.1 {given load wins over the default at two combinations} -body {
    run_case given corners_tiny.sp -at ss/wcs/3.0/-40 -at ff/bcs/3.6/85 -param iload=100u
} -result {0 {ss_wcs_3.0_-40: drop_v = 0.1
ff_bcs_3.6_85: drop_v = 0.1
corners: 2 runs, 0 failed}}

test corners-2.2 {without a given load the default of 10 mA is used} -body {
    run_case default corners_tiny.sp -at tt/typ/3.3/27
} -result {0 {tt_typ_3.3_27: drop_v = 10
corners: 1 runs, 0 failed}}

test corners-2.3 {post step runs in the run folder and its figures are collected} -body {
    lassign [run_case post corners_tiny.sp -at tt/typ/3.3/27 \
        -post "tclsh tests/cases/corners_post.tcl" -figures "drop_v log_lines"] status output
    list $status [regexp {^tt_typ_3.3_27: drop_v = 10\ntt_typ_3.3_27: log_lines = [1-9][0-9]*\n} $output]
} -result {0 1}

test corners-2.4 {nokit corner among good ones fails before any run} -body {
    set out [file join $scratch nokit]
    lassign [run_check $runner run -bench [file join $cases corners_tiny.sp] -netlist $probe \
        -out $out -at tt/typ/3.3/27 -at nokit/typ/3.3/27] status output
    list $status $output [file exists $out]
} -result {1 {corners: unknown MOS corner 'nokit', not one of tt, ss, ff, sf, fs} 0}

test corners-2.5 {nokit passive corner fails before any run} -body {
    set out [file join $scratch nokit_passive]
    lassign [run_check $runner run -bench [file join $cases corners_tiny.sp] -netlist $probe \
        -out $out -at ss/nokit/3.0/-40] status output
    list $status $output [file exists $out]
} -result {1 {corners: unknown passive corner 'nokit', not one of typ, wcs, bcs} 0}

test corners-2.6 {missing netlist fails and says to build it} -body {
    run_check $runner crossings -netlist [file join $scratch absent.spice] -out [file join $scratch absent]
} -match glob -result {1 {corners: no netlist */absent.spice, run make netlist first}}

test corners-2.7 {worker count of zero fails} -body {
    run_case no_workers corners_tiny.sp -at tt/typ/3.3/27 -jobs 0
} -result {1 {corners: jobs '0' is not a count of one or more}}

# ----------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------

test corners-3.1 {ngspice that fails gives a failed run and a non-zero exit} -body {
    run_case unknown corners_unknown_subckt.sp -at tt/typ/3.3/27
} -match glob -result {1 {tt_typ_3.3_27: failed, ngspice ended with status 1, Error: unknown subckt: xmissing *
corners: 1 runs, 1 failed}}

test corners-3.2 {ngspice that ends with status 0 after an error fails} -body {
    run_case control corners_control_error.sp -at tt/typ/3.3/27
} -match glob -result {1 {tt_typ_3.3_27: failed, ngspice reported 'Error: *
corners: 1 runs, 1 failed}}

test corners-3.3 {run that prints no figure fails} -body {
    run_case silent corners_silent.sp -at tt/typ/3.3/27
} -match glob -result {1 {tt_typ_3.3_27: failed, */tt_typ_3.3_27: no figure printed
corners: 1 runs, 1 failed}}

test corners-3.4 {run that misses one of its figures fails} -body {
    run_case partial corners_tiny.sp -at tt/typ/3.3/27 -figures "drop_v vout_v"
} -match glob -result {1 {tt_typ_3.3_27: failed, */tt_typ_3.3_27: no figure vout_v printed
corners: 1 runs, 1 failed}}

test corners-3.5 {garbled figure line fails} -body {
    run_case garbled corners_garbled.sp -at tt/typ/3.3/27
} -match glob -result {1 {tt_typ_3.3_27: failed, */run.log: garbled figure line 'drop_v = 10 V'
corners: 1 runs, 1 failed}}

test corners-3.6 {post step that fails gives a failed run} -body {
    run_case post_fails corners_tiny.sp -at tt/typ/3.3/27 -post "tclsh bench/step_response.tcl line"
} -match glob -result {1 {tt_typ_3.3_27: failed, post step 'tclsh bench/step_response.tcl line' failed: step_response: */line.txt: cannot read the table
corners: 1 runs, 1 failed}}

test corners-3.7 {two workers keep the order of the runs and fail the bad one alone} -body {
    set runs {}
    foreach {name deck} {first corners_unknown_subckt.sp second corners_tiny.sp} {
        lappend runs [dict create name $name bench [file join $cases $deck] \
            combination {mos tt passive typ vin 3.3 temp 27} parameters {iload 1m} post "" required drop_v]
    }
    lmap result [corners::run_all $runs [file join $scratch pool] 2 $probe] {
        list [dict get $result name] [dict get $result status] [dict get $result figures]
    }
} -result {{first failed {}} {second ok {drop_v 1}}}

# ----------------------------------------------------------------------
# Figure lines
# ----------------------------------------------------------------------

test corners-4.1 {figure lines are read and other lines passed over} -body {
    corners::figures "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nvout_v = 1.19988\niq_ua = -2e-3\n" log
} -result {vout_v 1.19988 iq_ua -2e-3}

test corners-4.2 {value that is no number fails} -body {
    attempt {corners::figures "vout_v = 1.2.3\n" log}
} -result {error: corners: log: garbled figure line 'vout_v = 1.2.3'}

test corners-4.3 {empty value fails} -body {
    attempt {corners::figures "vout_v = \n" log}
} -result {error: corners: log: garbled figure line 'vout_v ='}

test corners-4.4 {value past the double range fails} -body {
    attempt {corners::figures "vout_v = 1e400\n" log}
} -result {error: corners: log: garbled figure line 'vout_v = 1e400'}

test corners-4.5 {figure printed twice fails} -body {
    attempt {corners::figures "vout_v = 1.2\nvout_v = 1.3\n" log}
} -result {error: corners: log: vout_v printed twice}

# ----------------------------------------------------------------------
# Worst and judgement
# ----------------------------------------------------------------------

test corners-5.1 {greatest picked when it comes first} -body {
    corners::worst {{ss_cold 61.8} {tt 44.7} {ff_hot 30.2}} greatest
} -result {ss_cold 61.8}

test corners-5.2 {greatest picked when it comes last} -body {
    corners::worst {{ff_hot 30.2} {tt 44.7} {ss_cold 61.8}} greatest
} -result {ss_cold 61.8}

test corners-5.3 {least picked when it comes first} -body {
    corners::worst {{a 1.18} {b 1.20} {c 1.19}} least
} -result {a 1.18}

test corners-5.4 {least picked when it comes last} -body {
    corners::worst {{b 1.20} {c 1.19} {a 1.18}} least
} -result {a 1.18}

test corners-5.5 {no value to pick from fails} -body {
    attempt {corners::worst {} greatest}
} -result {error: corners: no value to pick the greatest from}

test corners-5.6 {values at and just past each limit} -body {
    set row {min 1.176 max 1.224}
    lmap value {1.176 1.1759 1.224 1.2241} {corners::judge $value $row}
} -result {met missed met missed}

# ----------------------------------------------------------------------
# Limits file
# ----------------------------------------------------------------------

test corners-6.3 {row of the crossing study read from the limits file} -body {
    dict get [corners::spec_row $limits undershoot] max
} -result 150

test corners-6.4 {row that the limits file lacks fails} -body {
    attempt {corners::spec_row $limits line_transient_fast}
} -match glob -result {error: corners: */ldo.limits.toml has no row line_transient_fast}

test corners-6.5 {rows of the study map to its runs} -body {
    lmap name {vout iq undershoot} {corners::row_figures [corners::spec_row $limits $name]}
} -result {{{dc_100u vout_v} {dc_10m vout_v}} {{dc_100u iq_ua}} {{load_step undershoot_mv}}}

test corners-6.6 {row at a load the study does not run fails} -body {
    attempt {corners::row_figures [corners::spec_row $limits pm]}
} -result {error: corners: row pm asks for loop at load '100u', which the study does not run}

file delete -force $scratch
cleanupTests
