# ----------------------------------------------------------------------
# regulation.test  Bench loads, regulation checks, PASS at start-up
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set scratch [scratch_folder regulation]

# Exit code and log of one bench on a stand-in at 3.3 V and 27 C, with
# the stand-in's parameters given as NAME VALUE pairs
proc bench_on {name bench standin {parameters {}}} {
    set lines [split [read_text [file join $::root bench $bench]] \n]
    set deck [list [lindex $lines 0] $::bench_defaults ".param vdd=3.3" ".param iload=10m"]
    foreach {parameter value} $parameters {
        lappend deck ".param $parameter=$value"
    }
    lappend deck ".include [file join $::cases $standin]"
    ngspice_status [file join $::scratch $name] [join [concat $deck [lrange $lines 1 end]] \n]
}

# ok when a run failed and its log says why, else what happened
proc refused {result} {
    lassign $result status log
    if {$status == 0} {
        return "the run passed"
    }
    if {![regexp {does not regulate} $log]} {
        return "the run failed without the regulation message"
    }
    return ok
}

# A figure as echo or meas prints it
proc figure_of {result name} {
    lassign $result status log
    if {$status != 0} {
        return "the run failed with $status"
    }
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        return "no figure $name"
    }
    return $value
}

# ----------------------------------------------------------------------
# Load sink
# ----------------------------------------------------------------------

# With the pass device off, an ideal 10 mA sink would pull the node to
# about -1e7 V through 1 Gohm. The compliant sink leaves it between
# ground and the 50 mV where it draws its full current.
test regulation-1.1 {the dc bench's sink cannot pull a dead output below ground} -body {
    set vout [figure_of [bench_on dc_latched dc.sp ldo_latched.spice] vout_v]
    expr {$vout >= 0 && $vout < 0.05 ? "ok" : $vout}
} -result ok

test regulation-1.2 {the sink draws its full current at 1.2 V} -body {
    set result [bench_on dc_level dc.sp ldo_level.spice {vout_level 1.2}]
    set vout [figure_of $result vout_v]
    # 1 ohm behind 1.2 V at 10 mA
    expr {abs($vout - 1.19) < 1e-6 ? "ok" : $vout}
} -result ok

# ----------------------------------------------------------------------
# Latched regulator
# ----------------------------------------------------------------------

foreach {number bench} {2.1 loop.sp 2.2 psrr.sp 2.3 noise.sp 2.4 load_step.sp 2.5 line_step.sp} {
    test regulation-$number "$bench refuses a regulator whose pass device is off" -body {
        refused [bench_on latched_[file rootname $bench] $bench ldo_latched.spice]
    } -result ok
}

# ----------------------------------------------------------------------
# Band edges
# ----------------------------------------------------------------------

# The psrr bench stands for the others, which share the band of 1.14 to
# 1.26 V. VOUT sits 10 mV below the level at 10 mA.
test regulation-3.1 {VOUT just below 1.14 V is refused} -body {
    refused [bench_on low_past psrr.sp ldo_level.spice {vout_level 1.1495}]
} -result ok

test regulation-3.2 {VOUT just above 1.14 V is read} -body {
    set rejection [figure_of [bench_on low_inside psrr.sp ldo_level.spice {vout_level 1.1505}] psrr_10k_db]
    expr {abs($rejection - 60) < 0.1 ? "ok" : $rejection}
} -result ok

test regulation-3.3 {VOUT just below 1.26 V is read} -body {
    set rejection [figure_of [bench_on high_inside psrr.sp ldo_level.spice {vout_level 1.2695}] psrr_10k_db]
    expr {abs($rejection - 60) < 0.1 ? "ok" : $rejection}
} -result ok

test regulation-3.4 {VOUT just above 1.26 V is refused} -body {
    refused [bench_on high_past psrr.sp ldo_level.spice {vout_level 1.2705}]
} -result ok

# ----------------------------------------------------------------------
# PASS during the supply ramps
# ----------------------------------------------------------------------

# Start-up bench on a stand-in whose PASS follows VIN inside a window of
# VIN, with the kit's NMOS models for its start-up switch
proc startup_on {name from to} {
    set deck [bench_deck_at startup.sp [file join $::cases ldo_pass_window.spice] \
        {cornerMOShv.lib mos_tt} 27 3.3 100u]
    set deck [string map [list "\n.include [file join $::cases ldo_pass_window.spice]" \
        "\n.param pass_from=$from pass_to=$to\n.include [file join $::cases ldo_pass_window.spice]"] $deck]
    lassign [ngspice_status [file join $::scratch $name] $deck] status log
    if {$status != 0} {
        return "the run failed with $status"
    }
    list [figure $log startup_pass_us] [figure $log startup_slow_pass_us]
}

# VIN passes 1.5 to 2.0 V in 0.5 / 3.3 of each ramp, 0.152 us of the
# fast one and 151.5 us of the slow one, counted on 10 ns and 1 us rows.
test regulation-4.1 {time PASS reads high matches the window of VIN by hand} -body {
    lassign [startup_on window 1.5 2.0] fast slow
    list [expr {abs($fast - 0.1515) <= 0.011}] [expr {abs($slow - 151.5) <= 1.1}]
} -result {1 1}

# Below 1 V no device of a real driver conducts, so PASS is not counted.
test regulation-4.2 {PASS high only below 1 V of VIN is not counted} -body {
    startup_on floor 0.3 0.9
} -result {0 0}

test regulation-4.3 {PASS high from just under to just over 1 V counts from 1 V} -body {
    lassign [startup_on straddle 0.5 1.33] fast slow
    # 0.33 / 3.3 of the slow ramp is 100 us
    expr {abs($slow - 100) <= 1.1}
} -result 1

file delete -force $scratch
cleanupTests
