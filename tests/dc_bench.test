# ----------------------------------------------------------------------
# dc_bench.test  Arithmetic of the dc bench on ideal stand-ins
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set scratch [scratch_folder dc_bench]
set bench   [file join $root bench dc.sp]

# Deck as signoff builds it, with the title line of the bench first,
# then the defaults, the run's parameters and the stand-in, then the
# rest of the bench
proc bench_deck {standin} {
    set lines [split [read_text $::bench] \n]
    set deck [list [lindex $lines 0] $::bench_defaults ".param vdd=3.3" ".param iload=1m"]
    if {$standin ne ""} {
        lappend deck ".include [file join $::cases $standin]"
    }
    join [concat $deck [lrange $lines 1 end]] \n
}

# Exit code and log of the bench on one stand-in
proc bench_run {name standin} {
    ngspice_status [file join $::scratch $name] [bench_deck $standin]
}

# Figure lines of a log, as a dict of name and value
proc figures {log} {
    set found [dict create]
    foreach {line name value} [regexp -all -inline -line {^([a-z_]+) = (\S+)$} $log] {
        dict set found $name $value
    }
    return $found
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected within $tolerance"
}

# ----------------------------------------------------------------------
# Ideal regulator
# ----------------------------------------------------------------------

# One run serves the tests of this section
lassign [bench_run ideal ldo_ideal.spice] ideal_status ideal_log
set ideal [figures $ideal_log]

test dc_bench-1.1 {ideal stand-in runs and prints the four figures} -body {
    list $ideal_status [lsort [dict keys $ideal]]
} -result {0 {iq_ua line_reg_mv_v load_reg_mv_ma vout_v}}

test dc_bench-1.2 {VOUT is 1.2 V less 0.5 ohm times 1 mA} -body {
    within [dict get $ideal vout_v] [expr {1.2 - 0.5 * 1e-3}] 1e-4
} -result ok

test dc_bench-1.3 {Iq is the 10 uA of 330 kohm at 3.3 V} -body {
    within [dict get $ideal iq_ua] 10 0.1
} -result ok

test dc_bench-1.4 {line regulation is the 2 mV/V of the stand-in} -body {
    within [dict get $ideal line_reg_mv_v] 2 [expr {0.02 * 2}]
} -result ok

test dc_bench-1.5 {load regulation is the 0.5 ohm of the stand-in} -body {
    within [dict get $ideal load_reg_mv_ma] 0.5 [expr {0.02 * 0.5}]
} -result ok

# ----------------------------------------------------------------------
# Load drawn from ground
# ----------------------------------------------------------------------

# Iq is the supply current less the load current, so a load that is not
# drawn from VIN leaves 10 uA less 1 mA.
test dc_bench-2.1 {load current not drawn from VIN changes Iq} -body {
    lassign [bench_run ground ldo_ground.spice] status log
    set iq [dict get [figures $log] iq_ua]
    list $status [within $iq -990 0.1] [expr {abs($iq - [dict get $ideal iq_ua]) > 100}]
} -result {0 ok 1}

# ----------------------------------------------------------------------
# No regulator
# ----------------------------------------------------------------------

test dc_bench-3.1 {deck without an ldo subcircuit reports an ngspice error and no figure} -body {
    lassign [bench_run missing ""] status log
    list [expr {$status != 0}] [regexp -line {^Error: unknown subckt: xdut .* ldo$} $log] [figures $log]
} -result {1 1 {}}

file delete -force $scratch
cleanupTests
