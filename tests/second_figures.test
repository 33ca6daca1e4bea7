# ----------------------------------------------------------------------
# second_figures.test  Load step and supply rejection measured twice
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root bench table.tcl]
set scratch [scratch_folder second_figures]
set runner  [file join $root bench corners.tcl]
set typical tt/typ/3.3/27

# Figures of one bench at tt, run by the corner runner in a folder of
# its own, as a dict
proc bench_figures {name bench args} {
    set folder [file join $::scratch $name]
    set output [exec [info nameofexecutable] $::runner run -bench [file join $::root $bench] \
        -at $::typical -out $folder -jobs 1 {*}$args 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\S+: (\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

proc ratio_within {value expected factor} {
    set ratio [expr {$value / $expected}]
    if {$ratio <= $factor && $ratio >= 1.0 / $factor} {
        return ok
    }
    format "%.4g against %.4g, ratio %.3f" $value $expected $ratio
}

proc difference_within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    format "%.4g against %.4g" $value $expected
}

# ----------------------------------------------------------------------
# Runs at tt
# ----------------------------------------------------------------------

set step   [bench_figures load_step bench/load_step.sp -post "tclsh bench/step_response.tcl load"]
set edges  [bench_figures edges bench/study/step_edges.sp]
set light  [bench_figures loop_light bench/loop.sp -param iload=100u -post "tclsh bench/loop_margin.tcl"]
set heavy  [bench_figures loop_heavy bench/loop.sp -param iload=10m -post "tclsh bench/loop_margin.tcl"]
set psrr   [bench_figures psrr bench/psrr.sp]
set ripple [bench_figures ripple bench/study/psrr_tran.sp]
set pass   [bench_figures pass bench/study/pass_conductance.sp]

# ----------------------------------------------------------------------
# Load step
# ----------------------------------------------------------------------

# Each edge alone, read by ngspice's measure, gives the swing that
# step_response.tcl reads from the whole step. At tt the undershoot is
# about 97 mV and the overshoot about 144 mV, so a swapped edge misses
# by 47 mV.
test second-1.1 {undershoot equals the rising edge run alone within 2 mV} -body {
    difference_within [dict get $step undershoot_mv] [dict get $edges undershoot_rise_mv] 2.0
} -result ok

test second-1.2 {overshoot equals the falling edge run alone within 2 mV} -body {
    difference_within [dict get $step overshoot_mv] [dict get $edges overshoot_fall_mv] 2.0
} -result ok

# A loop that answers after tau = 1 / (2 pi ugf) trails a load ramp of
# slope S by S tau of current, which the 30 pF carries for another tau,
# so the drop is S tau^2 / C. The loop is the one at 0.1 mA, where the
# edge starts. A factor of 1.5 either way catches a figure off by 2.
test second-1.3 {undershoot within 1.5 times the ramp estimate from the light-load crossover} -body {
    set slope [expr {(10e-3 - 100e-6) / 1e-6}]
    set tau   [expr {1.0 / (2 * acos(-1) * [dict get $light ugf_hz])}]
    set estimate_mv [expr {$slope * $tau ** 2 / 30e-12 * 1e3}]
    ratio_within [dict get $step undershoot_mv] $estimate_mv 1.5
} -result ok

# ----------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------

# A 10 mV ripple at 10 kHz in a transient against the ac run. 1 dB is
# about 12 %, so a figure off by 2, 6 dB, is caught.
test second-2.1 {10 kHz rejection of the ac run equals the ripple run within 1 dB} -body {
    difference_within [dict get $psrr psrr_10k_db] [dict get $ripple psrr_tran_10k_db] 1.0
} -result ok

# With the gate referred to VIN, the supply reaches VOUT through gds of
# the pass device, into gds and the 30 pF in parallel, because the load
# is a current source. The loop divides that by 1 + T at 10 kHz. 3.5 dB
# is a factor of 1.5.
test second-2.2 {10 kHz rejection within 3.5 dB of the hand estimate from T and gds} -body {
    set rows [table::read [file join $scratch loop_heavy tt_typ_3.3_27 loop_gain.txt] \
        {frequency gain_db phase_deg} 2]
    set index [lsearch -exact -real -index 0 $rows 1e4]
    lassign [lindex $rows $index] frequency gain_db phase_deg
    set magnitude [expr {10 ** ($gain_db / 20)}]
    set phase     [expr {$phase_deg * acos(-1) / 180}]
    set one_plus  [expr {hypot(1 + $magnitude * cos($phase), $magnitude * sin($phase))}]
    set gds       [expr {[dict get $pass pass_gds_us] * 1e-6}]
    set admittance [expr {hypot($gds, 2 * acos(-1) * 1e4 * 30e-12)}]
    set estimate_db [expr {20 * log10($one_plus * $admittance / $gds)}]
    difference_within [dict get $psrr psrr_10k_db] $estimate_db 3.5
} -result ok

file delete -force $scratch
cleanupTests
