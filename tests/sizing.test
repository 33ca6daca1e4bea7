# ----------------------------------------------------------------------
# sizing.test  Sizing script readers, stops and predictions
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root sizing ldo.tcl]
set scratch [scratch_folder sizing]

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

proc between {value low high} {
    if {$value >= $low && $value <= $high} {
        return ok
    }
    return "$value, not between $low and $high"
}

# ----------------------------------------------------------------------
# Input reader
# ----------------------------------------------------------------------

proc read_case {name} {
    attempt {inputs::read [file join $::cases $name]}
}

test sizing-1.1 {project inputs read all 29 names with their units applied} -body {
    set values [inputs::read [file join $root sizing ldo.inputs]]
    list [dict size $values] \
         [expr {[lsort [dict keys $values]] eq [lsort [dict keys $inputs::kinds]]}] \
         [within [dict get $values load_capacitance] 30e-12 1e-24] \
         [within [dict get $values iq_budget] 40e-6 1e-18] \
         [within [dict get $values ota_offset_budget] 8e-3 1e-15] \
         [within [dict get $values bias_current] 2.3e-6 1e-18] \
         [dict get $values divider_area_min] [dict get $values multiplier_ratio] \
         [dict get $values margin_target]
} -result {29 1 ok ok ok ok 400 4 55}

test sizing-1.11 {margin given in rad fails} -body {
    read_case inputs_margin_rad.inputs
} -match glob -result {error: */inputs_margin_rad.inputs:7: input margin_target: unit 'rad' given, 'deg' expected}

test sizing-1.2 {missing file fails} -body {
    read_case inputs_absent.inputs
} -match glob -result {error: inputs: cannot read */tests/cases/inputs_absent.inputs}

test sizing-1.3 {line of two words fails with its line} -body {
    read_case inputs_garbled.inputs
} -match glob -result {error: */inputs_garbled.inputs:7: name, number and unit expected in 'load_current_min=0.1 * mA'}

test sizing-1.4 {line with no unit fails with its line} -body {
    read_case inputs_no_unit.inputs
} -match glob -result {error: */inputs_no_unit.inputs:7: name, number and unit expected in 'load_current_min * 0.1'}

test sizing-1.5 {current given in pV fails} -body {
    read_case inputs_wrong_unit.inputs
} -match glob -result {error: */inputs_wrong_unit.inputs:7: input iq_budget: unit 'pV' given, a unit of A expected}

test sizing-1.6 {missing input fails and names it} -body {
    read_case inputs_missing.inputs
} -match glob -result {error: */inputs_missing.inputs: input 'iq_budget' is missing}

test sizing-1.7 {unknown name fails} -body {
    read_case inputs_unknown.inputs
} -match glob -result {error: */inputs_unknown.inputs:7: unknown input 'load_current_typ'}

test sizing-1.8 {name given twice fails at its second line} -body {
    read_case inputs_twice.inputs
} -match glob -result {error: */inputs_twice.inputs:7: input 'load_current_min' given twice}

test sizing-1.9 {number with a letter in it fails} -body {
    read_case inputs_not_number.inputs
} -match glob -result {error: */inputs_not_number.inputs:7: '4O' is not a number}

test sizing-1.10 {ratio given as nan fails} -body {
    read_case inputs_nan.inputs
} -match glob -result {error: */inputs_nan.inputs:7: 'nan' is not a number}

# ----------------------------------------------------------------------
# Budget and saturation stops
# ----------------------------------------------------------------------

set ldo::settings [dict create \
    limits [ldo::limits [file join $root signoff ldo.limits.toml]] \
    inputs [inputs::read [file join $root sizing ldo.inputs]]]
set light [dict get $ldo::settings inputs load_current_min]
set heavy [dict get $ldo::settings inputs load_current_max]
set ota   {tail pair_fb pair_ref load_fb load_ref sink_fb cascode sink_ref mirror_diode mirror_out}

# Predictions of 30 uA, 0.5 V above Vdsat at every corner, load and
# device, and the nominal trip points with 1 % of sigma on the current
# trips and 0.1 % on the VOUT trips, with the given keys changed
proc predictions {args} {
    set result [dict create]
    foreach corner $ldo::sizing_corners {
        dict set result $corner iq 30e-6
        dict set result $corner trips {ilo 2.5e-3 ihi 7.5e-3 vlo 1.14 vhi 1.26}
        dict set result $corner trip_sigmas {ilo 0.01 ihi 0.01 vlo 0.001 vhi 0.001}
        foreach load [list $::light $::heavy] {
            foreach device [concat $::ota pass] {
                dict set result $corner margins $load $device 0.5
            }
        }
    }
    foreach {key value} $args {
        dict set result {*}$key $value
    }
    return $result
}

proc check {predictions} {
    if {[catch {ldo::check $predictions} message options]} {
        return "[dict get $options -errorcode]: $message"
    }
    return passed
}

test sizing-2.1 {predictions within every limit pass} -body {
    check [predictions]
} -result passed

test sizing-2.2 {Iq of 40.1 uA at one corner stops and names the corner} -body {
    check [predictions {ff_hot iq} 40.1e-6]
} -result {SIZING: Iq 40.10 uA at ff_hot is over the budget of 40.00 uA}

test sizing-2.3 {Iq of 39.9 uA at every corner passes} -body {
    set changes {}
    foreach corner $ldo::sizing_corners {
        lappend changes [list $corner iq] 39.9e-6
    }
    check [predictions {*}$changes]
} -result passed

test sizing-2.4 {0.0999 V on an OTA device at ss_hot and 10 mA stops and names it} -body {
    check [predictions [list ss_hot margins $heavy sink_fb] 0.0999]
} -match glob -result {SIZING: sink_fb has 0.0999 V above Vdsat at ss_hot and 10 mA, under 0.1000 V}

test sizing-2.5 {0.0999 V at ff_hot_low and 0.1 mA stops and names the device} -body {
    check [predictions [list ff_hot_low margins $light pair_ref] 0.0999]
} -match glob -result {SIZING: pair_ref has 0.0999 V above Vdsat at ff_hot_low and 0.1 mA, under 0.1000 V}

test sizing-2.6 {0.1001 V on an OTA device at ss_hot and 10 mA passes} -body {
    check [predictions [list ss_hot margins $heavy sink_fb] 0.1001]
} -result passed

test sizing-2.7 {margin under 0.1 V at tt does not stop} -body {
    check [predictions [list tt margins $heavy sink_fb] 0.05 [list tt margins $light cascode] 0.0]
} -result passed

test sizing-2.8 {pass device is not held to the margin} -body {
    check [predictions [list ss_hot margins $heavy pass] 0.0 [list ss_cold margins $light pass] -0.2]
} -result passed

# The row allows the low VOUT trip from 1.12 to 1.16 V. With 0.1 % of
# sigma, 1.1567 V reaches 1.1567 + 0.00347 = 1.16017 V at 3 sigma and
# 1.1565 V reaches 1.15997 V. The low current trip of 1.66 mA with 1 %
# reaches 1.66 - 0.0498 = 1.6102 mA, and 1.648 mA reaches 1.59856 mA,
# under the 1.6 mA test point.
test sizing-2.9 {trip whose 3 sigma edge passes its upper test point stops and names it} -body {
    check [predictions {ss_hot trips vlo} 1.1567 {ss_hot trip_sigmas vlo} 0.001]
} -result {SIZING: trip vlo of 1.157 at ss_hot with 0.00347 at 3 sigma leaves 1.12 to 1.16}

test sizing-2.10 {trip whose 3 sigma edge stays under its upper test point passes} -body {
    check [predictions {ss_hot trips vlo} 1.1565 {ss_hot trip_sigmas vlo} 0.001]
} -result passed

test sizing-2.11 {trip whose 3 sigma edge passes its lower test point stops} -body {
    check [predictions {ff_hot trips ilo} 1.648e-3]
} -result {SIZING: trip ilo of 0.001648 at ff_hot with 4.94e-05 at 3 sigma leaves 0.0016 to 0.0034}

test sizing-2.12 {trip whose 3 sigma edge stays over its lower test point passes} -body {
    check [predictions {ff_hot trips ilo} 1.66e-3]
} -result passed

# ----------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------

# Iq greatest at the last sizing corner and least at the first, margin
# least and greatest at corners in between
set figures {
    tt         {iq 31e-6 loop {0.0001 {margin 62}}}
    ss_cold    {iq 33e-6 loop {0.0001 {margin 48}}}
    ss_hot     {iq 35e-6 loop {0.0001 {margin 71}}}
    ff_hot     {iq 36e-6 loop {0.0001 {margin 55}}}
    ff_hot_low {iq 39e-6 loop {0.0001 {margin 64}}}
}
set reversed [dict create]
foreach corner [lreverse [dict keys $figures]] {
    dict set reversed $corner [dict get $figures $corner]
}

test sizing-3.1 {greatest Iq in both orders} -body {
    list [ldo::worst $figures iq max] [ldo::worst $reversed iq max]
} -result {{ff_hot_low 39e-6} {ff_hot_low 39e-6}}

test sizing-3.2 {least Iq in both orders} -body {
    list [ldo::worst $figures iq min] [ldo::worst $reversed iq min]
} -result {{tt 31e-6} {tt 31e-6}}

test sizing-3.3 {least margin on a nested key in both orders} -body {
    list [ldo::worst $figures {loop 0.0001 margin} min] [ldo::worst $reversed {loop 0.0001 margin} min]
} -result {{ss_cold 48} {ss_cold 48}}

test sizing-3.4 {greatest margin on a nested key in both orders} -body {
    list [ldo::worst $figures {loop 0.0001 margin} max] [ldo::worst $reversed {loop 0.0001 margin} max]
} -result {{ss_hot 71} {ss_hot 71}}

# ----------------------------------------------------------------------
# Sweep table reader
# ----------------------------------------------------------------------

# devices_small.tbl gives id = base (1 + 0.1 vds), halved at vsb 1,
# with base 0.1, 1, 10, 40 and 90 uA at vgs 0.4 to 1.2 V.
proc load_case {name} {
    attempt {devices::load case $name [file join $::cases $name.tbl]}
}

test sizing-4.1 {small table reads its grids and five rows a line} -body {
    load_case devices_small
    set table [devices::table case devices_small]
    list [dict get $table vsb] [dict get $table vds] \
         [llength [dict get $table rows {0 0.5}]] [llength [dict get $table rows {1 1.0}]]
} -result {{0 1} {0.5 1.0} 5 5}

test sizing-4.2 {current at a grid point gives back its vgs} -body {
    list [within [devices::vgs case devices_small 11e-6 1.0 0] 0.8 1e-9] \
         [within [devices::vgs case devices_small 21e-6 0.5 1] 1.0 1e-9]
} -result {ok ok}

test sizing-4.3 {current between grid points falls on the log scale} -body {
    within [devices::vgs case devices_small [expr {sqrt(11e-6 * 44e-6)}] 1.0 0] 0.9 1e-9
} -result ok

test sizing-4.4 {point at a grid point gives the row} -body {
    set point [devices::point case devices_small 0.8 1.0 0]
    list [within [dict get $point id] 11e-6 1e-15] [within [dict get $point gm] 110e-6 1e-14] \
         [dict get $point vth] [dict get $point vdsat]
} -result {ok ok 0.5 0.3}

test sizing-4.5 {diode settles where its vgs gives its current} -body {
    set settled [devices::diode case devices_small 22e-6]
    list [within [devices::diode case devices_small 44e-6] 1.0 1e-9] \
         [within [devices::vgs case devices_small 22e-6 $settled] $settled 1e-5]
} -result {ok ok}

test sizing-4.6 {missing table fails} -body {
    load_case devices_absent
} -match glob -result {error: devices: no sweep table */tests/cases/devices_absent.tbl}

test sizing-4.7 {value that is no number fails with its line} -body {
    load_case devices_not_number
} -match glob -result {error: */devices_not_number.tbl:13: 'abc' is not a number}

test sizing-4.8 {row with too few columns fails with its line} -body {
    load_case devices_short_row
} -match glob -result {error: */devices_short_row.tbl:18: 12 values for 13 columns}

test sizing-4.9 {grid short of one row fails} -body {
    load_case devices_incomplete
} -match glob -result {error: */devices_incomplete.tbl: the grid is not complete at vsb 1, vds 0.5}

test sizing-4.10 {current above and below the table fails} -body {
    list [attempt {devices::vgs case devices_small 1e-3 1.0 0}] \
         [attempt {devices::vgs case devices_small 1e-9 1.0 0}]
} -result {{error: devices: current 1e-3 A lies outside the sweep} {error: devices: current 1e-9 A lies outside the sweep}}

test sizing-4.11 {bias past the grid fails, at its end it reads} -body {
    list [attempt {devices::point case devices_small 0.8 1.2 0}] \
         [attempt {devices::point case devices_small 0.8 1.0 -0.1}] \
         [attempt {devices::vgs case devices_small 11e-6 0.4 0}] \
         [dict get [devices::point case devices_small 0.8 1.0 0] vth]
} -result {{error: devices: vds 1.2 V of devices_small lies outside the sweep} {error: devices: vsb -0.1 V of devices_small lies outside the sweep} {error: devices: vds 0.4 V of devices_small lies outside the sweep} 0.5}

# ----------------------------------------------------------------------
# Kit mismatch reader
# ----------------------------------------------------------------------

test sizing-5.1 {kit gives four MOS coefficients and the rhigh sheet mismatch} -body {
    set kit [ldo::kit_mismatch]
    set checks [list [dict keys $kit] [dict keys [dict get $kit nmos]] [dict keys [dict get $kit pmos]]]
    foreach type {nmos pmos} {
        foreach name {avt abeta} {
            set value [dict get $kit $type $name]
            lappend checks [expr {[string is double -strict $value] && $value > 0 && $value < 0.02}]
        }
    }
    set rhigh [dict get $kit rhigh]
    lappend checks [expr {[string is double -strict $rhigh] && $rhigh > 0 && $rhigh < 20}]
} -result {{nmos pmos rhigh} {avt abeta} {avt abeta} 1 1 1 1 1}

test sizing-5.2 {PDK_ROOT at an empty folder fails} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch empty_kit]
    file mkdir $env(PDK_ROOT)
} -body {
    set code [catch {ldo::kit_mismatch} message options]
    list $code [dict get $options -errorcode] $message
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result {1 SIZING {no kit mismatch library */empty_kit/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib}}

# ----------------------------------------------------------------------
# Prediction against one simulation
# ----------------------------------------------------------------------

set schematic  [file join $root build sizing ldo.spice]
set sizes_file [file join $root build sizing ldo_sizes.tcl]

# Predictions of the built schematic, read in an interpreter of its own
proc built_predictions {} {
    foreach path [list $::schematic $::sizes_file] {
        if {![file readable $path]} {
            error "no [file tail $path] in build/sizing, run make netlist"
        }
    }
    set reader [interp create]
    try {
        $reader eval [list source $::sizes_file]
        return [$reader eval {set predictions}]
    } finally {
        interp delete $reader
    }
}

test sizing-6.1 {simulated Iq at tt and 0.1 mA lies within 20 % of the prediction} -body {
    set predicted [dict get [built_predictions] tt iq]
    set log [ngspice_log [file join $scratch iq] [regulator_deck "sizing Iq at tt" $schematic \
        {cornerMOShv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ} 27 3.3 {
            "op"
            "let iq_ua = (-i(Vsupply) - i(Vload)) * 1e6"
            "echo \"iq_ua = $&iq_ua\""
        }]]
    set simulated [expr {[figure $log iq_ua] * 1e-6}]
    puts [format "Iq at tt and 0.1 mA: predicted %.2f uA, simulated %.2f uA" \
              [expr {$predicted * 1e6}] [expr {$simulated * 1e6}]]
    within $simulated $predicted [expr {0.2 * $predicted}]
} -result ok

test sizing-6.2 {sigma of VOUT over 30 mismatch samples lies within 0.6 to 1.5 of the prediction} -body {
    set offset [dict get [built_predictions] tt offset]
    set predicted [expr {hypot([dict get $offset ota], [dict get $offset divider])}]
    set log [ngspice_log [file join $scratch offset] [regulator_deck "sizing offset at tt" $schematic \
        {cornerMOShv.lib mos_tt_mismatch cornerRES.lib res_typ_mismatch cornerCAP.lib cap_typ_mismatch} 27 3.3 {
            "setseed 1"
            "let samples = 30"
            "let vout = vector(samples)"
            "let index = 0"
            "while index < samples"
            "  mc_source"
            "  op"
            "  let const.vout\[const.index\] = v(VOUT)"
            "  let const.index = const.index + 1"
            "end"
            "setplot const"
            "let sigma = sqrt(mean((vout - mean(vout))^2) * samples / (samples - 1))"
            "echo \"samples = $&index\""
            "echo \"vout_sigma_v = $&sigma\""
        }]]
    set simulated [figure $log vout_sigma_v]
    puts [format "VOUT sigma at tt: predicted %.2f mV, %d samples give %.2f mV" \
              [expr {$predicted * 1e3}] [figure $log samples] [expr {$simulated * 1e3}]]
    list [figure $log samples] [between [expr {$simulated / $predicted}] 0.6 1.5]
} -result {30 ok}

# Kit sections, temperature and supply of the three corners the loop
# prediction is held at
set loop_corners {
    tt      {{cornerMOShv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ} 27  3.3}
    ss_cold {{cornerMOShv.lib mos_ss cornerRES.lib res_wcs cornerCAP.lib cap_wcs} -40 3.0}
    ff_hot  {{cornerMOShv.lib mos_ff cornerRES.lib res_bcs cornerCAP.lib cap_bcs} 85  3.6}
}

# Margin and crossing that the loop bench and its reader give
proc bench_loop {corner load} {
    lassign [dict get $::loop_corners $corner] sections temperature supply
    set folder [file join $::scratch loop_${corner}_$load]
    ngspice_log $folder [bench_deck_at loop.sp $::schematic $sections $temperature $supply $load]
    lassign [run_check [file join $::root bench loop_margin.tcl] [file join $folder loop_gain.txt]] code output
    if {$code != 0} {
        error "loop_margin.tcl at $corner and $load exited with $code: $output"
    }
    list [figure $output pm_deg] [figure $output ugf_hz]
}

# The sizing chooses Cc on its own margins, so they must stay within 10
# degrees of the bench, and its crossing within a factor that a factor
# of 2 would pass.
test sizing-6.3 {predicted margin within 10 degrees and crossing within 1.4 times of the bench} -body {
    set predictions [built_predictions]
    set results {}
    foreach corner [dict keys $loop_corners] {
        foreach {load current} {100u 1e-4 10m 1e-2} {
            set key [lsearch -inline -exact -real [dict keys [dict get $predictions $corner loop]] $current]
            set loop [dict get $predictions $corner loop $key]
            lassign [bench_loop $corner $load] margin crossing
            puts [format "loop at %s and %s: predicted %.1f deg at %.2f MHz, bench %.1f deg at %.2f MHz" \
                      $corner $load [dict get $loop margin] [expr {[dict get $loop crossing] / 1e6}] \
                      $margin [expr {$crossing / 1e6}]]
            lappend results [within [dict get $loop margin] $margin 10.0] \
                            [between [expr {[dict get $loop crossing] / $crossing}] [expr {1 / 1.4}] 1.4]
        }
    }
    set results
} -result {ok ok ok ok ok ok ok ok ok ok ok ok}

# The flag bench finds each trip to 1 uA and 0.1 mV. A current
# trip within 5 % of the prediction and a VOUT trip within 2 mV catch a
# factor of 2, and a low trip read for a high one, which lies three
# times or 120 mV away.
test sizing-6.4 {predicted trip points at tt agree with the flag bench} -body {
    set predicted [dict get [built_predictions] tt trips]
    set sizes [apply {{path} {source $path; return $sizes}} $sizes_file]
    set folder [file join $scratch flag]
    lassign [run_check [file join $root bench corners.tcl] run \
        -bench [file join $root bench flag.sp] -at tt/typ/3.3/27 -out $folder -jobs 1 \
        -param sense_ratio=[dict get $sizes K] -post "tclsh bench/flag.tcl"] status output
    if {$status != 0} {
        error "flag bench at tt failed: $output"
    }
    set results {}
    foreach {window figure scale tolerance} {
        ilo trip_ilo_ma 1e-3 0.05  ihi trip_ihi_ma 1e-3 0.05
        vlo trip_vlo_v  1.0  2e-3  vhi trip_vhi_v  1.0  2e-3
    } {
        regexp -line "^\\S+: $figure = (\\S+)\$" $output -> value
        set simulated [expr {$value * $scale}]
        set expected [dict get $predicted $window]
        puts [format "trip %s at tt: predicted %.5g, flag bench %.5g" $window $expected $simulated]
        lappend results [within $simulated $expected \
            [expr {$window in {ilo ihi} ? $tolerance * $expected : $tolerance}]]
    }
    set results
} -result {ok ok ok ok}

file delete -force $scratch
cleanupTests
