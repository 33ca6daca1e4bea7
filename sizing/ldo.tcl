# ----------------------------------------------------------------------
# ldo.tcl  Hand sizing of the ldo and its schematic
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach part {toml inputs devices network} {
    source [file join $here $part.tcl]
}

namespace eval ldo {
    variable sizing_corners     {tt ss_cold ss_hot ff_hot ff_hot_low}
    variable saturation_corners {ss_cold ss_hot ff_hot_low}
    variable units {pass pmos_unit pmos_short pmos_mirror nmos_unit nmos_short nmos_load nmos_copy bleed}

    # Drawn sizes of the unit fingers, in um
    variable unit_size {
        pass        {model sg13_hv_pmos w 4   l 0.45}
        pmos_unit   {model sg13_hv_pmos w 5   l 2}
        pmos_short  {model sg13_hv_pmos w 5   l 0.5}
        pmos_mirror {model sg13_hv_pmos w 5   l 5}
        nmos_unit   {model sg13_hv_nmos w 2   l 20}
        nmos_short  {model sg13_hv_nmos w 5   l 0.5}
        nmos_load   {model sg13_hv_nmos w 2   l 10}
        nmos_copy   {model sg13_hv_nmos w 5   l 2}
        bleed       {model sg13_hv_pmos w 0.5 l 200}
    }

    # Fixed parts of the bias, the adaptive copy and the replica, in
    # fingers of their units. The copy gate diode has half the fingers of
    # the tail copy, and the replica copy half again, so that the replica
    # carries the same adaptive current as one output branch.
    variable master_fingers     1
    variable follower_fingers   3
    variable copy_fingers       {diode 1 sink 1 gate 2 tail 4 replica 2}
    variable replica_fingers    {fixed 1 cascode 1 level 1}
    variable bias_filter_units  2
    variable cascode_filter_units 10

    # Candidates of the searches
    variable tail_candidates    {4 3 2 1}
    variable copy_segment_candidates {1 2 3}
    variable sense_segment_candidates {1 2 3 4 5 6 7 8}

    # Resistor segments: rhigh as the leaf draws it, rppd at the narrowest
    # width so that the bias resistors stay small
    variable rhigh_segment {w 1.6 l 10}
    variable rppd_segment  {w 0.5 l 20}
    variable sense_segment {w 2 l 10}
    variable mim_unit      {w 6 l 6}

    # Self-test path in fingers of its units. The comparators are
    # alike, and each names its two inputs with the one that is higher in
    # a good part first.
    variable comparator_fingers {tail 1 pair 2 load 1 switch 1 pullup 1}
    variable comparator_inputs {
        ilo {sense_level ladder_ilo}
        ihi {ladder_ihi  sense_level}
        vlo {ladder_vlo  VREF}
        vhi {VREF        ladder_vhi}
    }
    variable sense_amplifier_fingers {tail 1 pair 1 load 1}
    variable sense_filter_units 2
    variable driver_fingers {pmos 2 nmos 1}

    variable settings
    variable sweeps
    variable kit

    # Points of the self-test path, which the searches ask for again
    # and again with the same sizes
    variable cache
}

proc ldo::fail {message} {
    return -code error -errorcode SIZING $message
}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

proc ldo::options {arguments} {
    set options [dict create \
        -limits    signoff/ldo.limits.toml \
        -inputs    sizing/ldo.inputs \
        -sweeps    build/sizing/sweep \
        -schematic build/sizing/ldo.spice \
        -bench     build/sizing/ldo_bench.spice \
        -sizes     build/sizing/ldo_sizes.tcl]
    if {[llength $arguments] % 2} {
        fail "options come in pairs: [join [dict keys $options] {, }]"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            fail "unknown option $name"
        }
        dict set options $name $value
    }
    return $options
}

# Limits from the specification table
proc ldo::limits {path} {
    variable sizing_corners
    if {[catch {toml::read $path} table]} {
        fail $table
    }
    set result [dict create corners [dict create]]
    foreach corner [dict get $table corner] {
        dict set result corners [dict get $corner name] $corner
    }
    foreach name $sizing_corners {
        if {![dict exists $result corners $name]} {
            fail "corner $name is not in $path"
        }
    }
    foreach spec [dict get $table spec] {
        switch [dict get $spec name] {
            vout {
                dict set result vout_min [dict get $spec min]
                dict set result vout_max [dict get $spec max]
            }
            iq {
                dict set result iq_max [expr {[dict get $spec max] * 1e-6}]
            }
            pm {
                dict set result pm_min [dict get $spec min]
            }
            flag_trip_ilo - flag_trip_ihi {
                set window [string range [dict get $spec name] end-2 end]
                dict set result trip $window [list [expr {[dict get $spec min] * 1e-3}] \
                                                   [expr {[dict get $spec max] * 1e-3}]]
            }
            flag_trip_vlo - flag_trip_vhi {
                set window [string range [dict get $spec name] end-2 end]
                dict set result trip $window [list [dict get $spec min] [dict get $spec max]]
            }
        }
    }
    foreach key {vout_min vout_max iq_max pm_min {trip ilo} {trip ihi} {trip vlo} {trip vhi}} {
        if {![dict exists $result {*}$key]} {
            fail "$path has no limit [join $key _]"
        }
    }
    dict set result vout [expr {([dict get $result vout_min] + [dict get $result vout_max]) / 2}]
    return $result
}

proc ldo::load_sweeps {folder} {
    variable sizing_corners
    variable units
    variable sweeps
    set sweeps [dict create]
    foreach corner $sizing_corners {
        foreach unit $units {
            if {[catch {devices::load $corner $unit [file join $folder $corner $unit.tbl]} message]} {
                fail "$message (run make sweeps)"
            }
        }
        set path [file join $folder $corner passives.tbl]
        if {![file readable $path]} {
            fail "no passive sweep $path (run make sweeps)"
        }
        set channel [open $path r]
        foreach line [split [read $channel] \n] {
            if {[string trim $line] eq ""} {
                continue
            }
            if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
                close $channel
                fail "$path: unparsed line '$line'"
            }
            dict set sweeps $corner $name $value
        }
        close $channel
        foreach name {rhigh_segment_ohm rhigh_segment_body_f rppd_w0.5_sheet_ohm rppd_w0.5_end_ohm cmim_unit_f} {
            if {![dict exists $sweeps $corner $name]} {
                fail "$path has no $name"
            }
        }
    }
}

# Kit mismatch coefficients
proc ldo::kit_mismatch {} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $root ihp-sg13g2 libs.tech ngspice models]
    set result [dict create]
    set path [file join $models sg13g2_moshv_mismatch.lib]
    if {![file readable $path]} {
        fail "no kit mismatch library $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach type {nmos pmos} {
        foreach {key name} {delvto avt factuo abeta} {
            if {![regexp "sg13g2_hv_${type}_${key}_mm\\s*=\\s*(\\S+)" $text -> value]} {
                fail "$path has no $key mismatch of the hv $type"
            }
            dict set result $type $name $value
        }
    }
    set path [file join $models resistors_mod_mismatch.lib]
    if {![file readable $path]} {
        fail "no kit mismatch library $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {\n\.subckt rhigh .*?\n\.ends rhigh} $text block]
            || ![regexp -line {^\+smm_rsh=([0-9.]+)\s} $block -> value]} {
        fail "$path has no sheet mismatch of rhigh"
    }
    dict set result rhigh $value
    return $result
}

# ----------------------------------------------------------------------
# Passive values at a corner
# ----------------------------------------------------------------------

proc ldo::rppd_segment_ohm {corner} {
    variable sweeps
    variable rppd_segment
    dict with rppd_segment {}
    return [expr {[dict get $sweeps $corner rppd_w0.5_sheet_ohm] * $l / $w \
                  + [dict get $sweeps $corner rppd_w0.5_end_ohm]}]
}

proc ldo::divider_half_ohm {corner sizes} {
    variable sweeps
    return [expr {[dict get $sizes divider_segments] * [dict get $sweeps $corner rhigh_segment_ohm]}]
}

proc ldo::sense_ohm {corner sizes} {
    variable sweeps
    return [expr {[dict get $sizes sense_segments] * [dict get $sweeps $corner rppd_segment_ohm]}]
}

proc ldo::ladder_ohm {corner sizes} {
    variable sweeps
    return [expr {[dict get $sizes ladder_segments] * [dict get $sweeps $corner rhigh_segment_ohm]}]
}

# ----------------------------------------------------------------------
# Hand operating point
# ----------------------------------------------------------------------

# Current of a finger bank
proc ldo::current {corner unit fingers vgs vds {vsb 0}} {
    return [expr {$fingers * [dict get [devices::point $corner $unit $vgs $vds $vsb] id]}]
}

# Beta multiplier current, by bisection
proc ldo::multiplier_current {corner sizes vdd} {
    set resistance [expr {[dict get $sizes multiplier_segments] * [rppd_segment_ohm $corner]}]
    set ratio [dict get $sizes multiplier_ratio]
    set low 1e-9
    set high 2e-5
    for {set step 0} {$step < 60} {incr step} {
        set current [expr {sqrt($low * $high)}]
        set source [expr {$current * $resistance}]
        set drain [expr {$vdd - [devices::diode $corner pmos_unit $current]}]
        set gate [devices::diode $corner nmos_short $current]
        set wide [expr {[devices::vgs $corner nmos_short [expr {$current / $ratio}] \
                             [expr {$drain - $source}] $source] + $source}]
        if {$wide > $gate} {
            set high $current
        } else {
            set low $current
        }
    }
    return $current
}

# Copy of the sense unit's current through the degenerated NMOS
# mirror, by bisection on the logarithm of the copy. Returns the copy
# and the voltage of the copy diode.
proc ldo::copy_current {corner sizes sense vdd} {
    variable copy_fingers
    set resistance [expr {[dict get $sizes copy_segments] * [rppd_segment_ohm $corner]}]
    set diode [dict get $copy_fingers diode]
    set sink [dict get $copy_fingers sink]
    set gate [dict get $copy_fingers gate]
    set gate_voltage [devices::diode $corner nmos_copy [expr {$sense / $diode}]]
    set high [expr {$sense * $sink / $diode}]
    set low [expr {1e-3 * $high}]
    for {set step 0} {$step < 40} {incr step} {
        set copy [expr {sqrt($low * $high)}]
        set source [expr {$copy * $resistance}]
        set drain [expr {$vdd - [devices::diode $corner pmos_unit [expr {$copy / $gate}]]}]
        set vgs [devices::vgs $corner nmos_copy [expr {$copy / $sink}] [expr {$drain - $source}] $source]
        if {$vgs + $source > $gate_voltage} {
            set high $copy
        } else {
            set low $copy
        }
    }
    return [list $copy $gate_voltage]
}

# Result of a command, kept under its key once worked out
proc ldo::kept {key command} {
    variable cache
    if {![info exists cache($key)]} {
        set cache($key) [uplevel 1 $command]
    }
    return $cache($key)
}

# Sense path at one corner and load
proc ldo::sense_point {corner sizes load} {
    set key [list sense $corner $load]
    foreach name {K bias_segments divider_segments ladder_segments sense_segments sense_cascode_fingers} {
        lappend key [dict get $sizes $name]
    }
    return [kept $key [list sense_path $corner $sizes $load]]
}

# The pass gate that the main units need, the sense unit's copy with
# its drain held at VOUT, the sense resistor, the cascode in its own
# well and the amplifier that drives the cascode gate
proc ldo::sense_path {corner sizes load} {
    variable settings
    variable master_fingers
    variable sense_amplifier_fingers
    dict with sizes {}
    set limits [dict get $settings limits]
    set vdd [dict get $limits corners $corner vdd]
    set vref [dict get $settings inputs reference_voltage]
    set vout [dict get $limits vout]

    # master bias and the main units
    set master [expr {$vref / ($bias_segments * [rppd_segment_ohm $corner])}]
    set vsg_master [devices::diode $corner pmos_unit [expr {$master / $master_fingers}]]
    set divider [expr {$vout / (2 * [divider_half_ohm $corner $sizes])}]
    set ladder [expr {$vout / [ladder_ohm $corner $sizes]}]
    set vsg_pass [devices::vgs $corner pass [expr {($load + $divider + $ladder) / $K}] [expr {$vdd - $vout}]]

    # copy, sense resistor and cascode
    set sense [current $corner pass 1 $vsg_pass [expr {$vdd - $vout}]]
    set level [expr {$sense * [sense_ohm $corner $sizes]}]
    set vsg_cascode [devices::vgs $corner pmos_short [expr {$sense / $sense_cascode_fingers}] \
                         [expr {$vout - $level}]]
    set gate [expr {$vout - $vsg_cascode}]

    # sense amplifier, both inputs at VOUT
    set amp_tail [dict get $sense_amplifier_fingers tail]
    set pair [dict get $sense_amplifier_fingers pair]
    set diode_fingers [dict get $sense_amplifier_fingers load]
    set source 2.2
    for {set step 0} {$step < 40} {incr step} {
        set tail [current $corner pmos_mirror $amp_tail $vsg_master [expr {$vdd - $source}]]
        set diode [devices::diode $corner nmos_load [expr {$tail / 2 / $diode_fingers}]]
        set next [expr {$vout + [devices::vgs $corner pmos_unit [expr {$tail / 2 / $pair}] \
                                      [expr {$source - $diode}] [expr {$vdd - $source}]]}]
        if {abs($next - $source) < 1e-6} {
            break
        }
        set source [expr {0.5 * ($source + $next)}]
    }

    # name, unit, fingers, type, nodes, vgs, vds, vsb
    set list [list \
        sense_test      pass        1                      pmos sense_drain     pass_gate       VIN              VIN         $vsg_pass [expr {$vdd - $vout}] 0 \
        sense_cascode   pmos_short  $sense_cascode_fingers pmos sense_level     sense_gate      sense_drain      sense_drain $vsg_cascode [expr {$vout - $level}] 0 \
        sense_amp_tail  pmos_mirror $amp_tail              pmos sense_amp_source bias_p         VIN              VIN         $vsg_master [expr {$vdd - $source}] 0 \
        sense_amp_out   pmos_unit   $pair                  pmos sense_gate      sense_drain     sense_amp_source VIN         [expr {$source - $vout}] [expr {$source - $gate}] [expr {$vdd - $source}] \
        sense_amp_ref   pmos_unit   $pair                  pmos sense_amp_diode VOUT            sense_amp_source VIN         [expr {$source - $vout}] [expr {$source - $diode}] [expr {$vdd - $source}] \
        sense_amp_diode nmos_load   $diode_fingers         nmos sense_amp_diode sense_amp_diode GND              GND         $diode $diode 0 \
        sense_amp_sink  nmos_load   $diode_fingers         nmos sense_gate      sense_amp_diode GND              GND         $diode $gate 0]
    return [dict create vsg_master $vsg_master vsg_pass $vsg_pass master $master divider $divider \
        ladder $ladder sense $sense tail $tail list $list \
        nodes [dict create sense_level $level sense_gate $gate sense_amp_source $source sense_amp_diode $diode]]
}

proc ldo::comparator_point {corner common vsg_master} {
    return [kept [list comparator $corner $common $vsg_master] \
                 [list comparator_balance $corner $common $vsg_master]]
}

# Comparator at balance with both inputs at the common mode: its tail,
# and the points of one pair device and one load for the offset
proc ldo::comparator_balance {corner common vsg_master} {
    variable settings
    variable comparator_fingers
    dict with comparator_fingers {}
    set vdd [dict get $settings limits corners $corner vdd]
    set source [expr {$common + 1.0}]
    for {set step 0} {$step < 40} {incr step} {
        set current [current $corner pmos_mirror $tail $vsg_master [expr {$vdd - $source}]]
        set diode [devices::diode $corner nmos_unit [expr {$current / 2 / $load}]]
        set vsg [devices::vgs $corner pmos_mirror [expr {$current / 2 / $pair}] \
                     [expr {$source - $diode}] [expr {$vdd - $source}]]
        set next [expr {$common + $vsg}]
        if {abs($next - $source) < 1e-6} {
            break
        }
        set source [expr {0.5 * ($source + $next)}]
    }
    set pullup_current [current $corner pmos_mirror $pullup $vsg_master $vdd]
    return [dict create tail $current pullup $pullup_current source $source \
        pair [devices::point $corner pmos_mirror $vsg [expr {$source - $diode}] [expr {$vdd - $source}]] \
        load [devices::point $corner nmos_unit $diode $diode]]
}

# Tap voltages at the nominal VOUT
proc ldo::tap_voltages {sizes} {
    variable settings
    set vout [dict get $settings limits vout]
    set result [dict create]
    dict for {window segments} [dict get $sizes ladder_taps] {
        dict set result $window [expr {$vout * $segments / [dict get $sizes ladder_segments]}]
    }
    return $result
}

# Whether each comparator reads good, from the sense level and VOUT
proc ldo::comparator_states {sizes level vout} {
    variable settings
    set vref [dict get $settings inputs reference_voltage]
    set taps [dict get $sizes ladder_taps]
    set fraction [expr {$vout / [dict get $sizes ladder_segments]}]
    return [dict create \
        ilo [expr {$level > [dict get $taps ilo] * $fraction}] \
        ihi [expr {$level < [dict get $taps ihi] * $fraction}] \
        vlo [expr {[dict get $taps vlo] * $fraction > $vref}] \
        vhi [expr {[dict get $taps vhi] * $fraction < $vref}]]
}

# Hand operating point at one corner and load
proc ldo::operating_point {corner sizes load} {
    variable settings
    variable master_fingers
    variable follower_fingers
    variable copy_fingers
    variable replica_fingers
    dict with sizes {}
    set limits [dict get $settings limits]
    set vdd [dict get $limits corners $corner vdd]
    set vref [dict get $settings inputs reference_voltage]
    set vout [dict get $limits vout]

    # master bias, pass gate and the self-test sense path
    set path [sense_point $corner $sizes $load]
    set master [dict get $path master]
    set vsg_master [dict get $path vsg_master]
    set divider [dict get $path divider]
    set vsg_pass [dict get $path vsg_pass]
    set pg [expr {$vdd - $vsg_pass}]

    # follower, its source on VREF
    set pb [expr {$vdd - $vsg_master}]
    set fg [expr {$vref + [devices::vgs $corner nmos_short [expr {$master / $follower_fingers}] \
                               [expr {$pb - $vref}] $vref]}]

    # adaptive copy from the second sense unit
    set cd 1.0
    for {set step 0} {$step < 4} {incr step} {
        set sense [current $corner pass 1 $vsg_pass [expr {$vdd - $cd}]]
        set cd [devices::diode $corner nmos_copy [expr {$sense / [dict get $copy_fingers diode]}]]
    }
    lassign [copy_current $corner $sizes $sense $vdd] copy cd
    set vsg_copy [devices::diode $corner pmos_unit [expr {$copy / [dict get $copy_fingers gate]}]]
    set vcopy [expr {$vdd - $vsg_copy}]
    set degeneration [expr {$copy * $copy_segments * [rppd_segment_ohm $corner]}]

    # OTA tail with the copy, and the input pair
    set cs 2.0
    for {set step 0} {$step < 40} {incr step} {
        set tail [current $corner pmos_unit $tail_fingers $vsg_master [expr {$vdd - $cs}]]
        set copy_tail [current $corner pmos_unit [dict get $copy_fingers tail] $vsg_copy [expr {$vdd - $cs}]]
        set half [expr {($tail + $copy_tail) / 2}]
        set nd [devices::diode $corner nmos_load [expr {$half / $load_fingers}]]
        set next [expr {$vref + [devices::vgs $corner pmos_mirror [expr {$half / $pair_fingers}] \
                                      [expr {$cs - $nd}] [expr {$vdd - $cs}]]}]
        if {abs($next - $cs) < 1e-6} {
            break
        }
        set cs [expr {0.5 * ($cs + $next)}]
    }

    # replica stack that sets the cascode gate
    set vcg 1.5
    for {set step 0} {$step < 20} {incr step} {
        set replica [expr {[current $corner pmos_mirror [dict get $replica_fingers fixed] $vsg_master [expr {$vdd - $vcg}]] \
                           + [current $corner pmos_unit [dict get $copy_fingers replica] $vsg_copy [expr {$vdd - $vcg}]]}]
        set level [devices::diode $corner nmos_short [expr {$replica / [dict get $replica_fingers level]}]]
        set next [expr {$level + [devices::diode $corner nmos_short \
                                       [expr {$replica / [dict get $replica_fingers cascode]}] $level]}]
        if {abs($next - $vcg) < 1e-6} {
            break
        }
        set vcg $next
    }

    # cascode sources and the PMOS output mirror
    set mg [expr {$vdd - [devices::diode $corner pmos_mirror [expr {$half / $output_fingers}]]}]
    set xc 0.6
    set xr 0.6
    for {set step 0} {$step < 40} {incr step} {
        set next_c [expr {$vcg - [devices::vgs $corner nmos_short [expr {$half / $cascode_fingers}] \
                                        [expr {$pg - $xc}] $xc]}]
        set next_r [expr {$vcg - [devices::vgs $corner nmos_short [expr {$half / $cascode_fingers}] \
                                        [expr {$mg - $xr}] $xr]}]
        if {abs($next_c - $xc) < 1e-6 && abs($next_r - $xr) < 1e-6} {
            break
        }
        set xc [expr {0.5 * ($xc + $next_c)}]
        set xr [expr {0.5 * ($xr + $next_r)}]
    }

    # forcing amplifier, biased by the beta multiplier
    set multiplier [multiplier_current $corner $sizes $vdd]
    set pbm [expr {$vdd - [devices::diode $corner pmos_unit $multiplier]}]
    set bs [expr {$multiplier * $multiplier_segments * [rppd_segment_ohm $corner]}]
    set nbm [devices::diode $corner nmos_short $multiplier]
    set amplifier $multiplier
    set fd [devices::diode $corner nmos_unit [expr {$amplifier / 2}]]
    set fcs 2.0
    for {set step 0} {$step < 40} {incr step} {
        set next [expr {$vref + [devices::vgs $corner pmos_unit [expr {$amplifier / 2}] \
                                      [expr {$fcs - $fd}] [expr {$vdd - $fcs}]]}]
        if {abs($next - $fcs) < 1e-6} {
            break
        }
        set fcs [expr {0.5 * ($fcs + $next)}]
    }

    # start-up bleed, pulled down to ground while the core runs
    set bleed [current $corner bleed 1 $vdd $vdd]

    # window comparators, whose pull-up draws only while it reads bad
    set comparators 0.0
    set pullups 0.0
    set taps [tap_voltages $sizes]
    dict for {window good} [comparator_states $sizes [dict get $path nodes sense_level] $vout] {
        set common [expr {$window in {vlo vhi} ? $vref : [dict get $taps $window]}]
        set point [comparator_point $corner $common $vsg_master]
        set comparators [expr {$comparators + [dict get $point tail]}]
        if {!$good} {
            set pullups [expr {$pullups + [dict get $point pullup]}]
        }
    }

    set replica_fixed [dict get $replica_fingers fixed]
    set replica_cascode [dict get $replica_fingers cascode]
    set replica_level [dict get $replica_fingers level]
    set copy_diode [dict get $copy_fingers diode]
    set copy_sink [dict get $copy_fingers sink]
    set copy_gate [dict get $copy_fingers gate]
    set copy_tail_fingers [dict get $copy_fingers tail]
    set copy_replica [dict get $copy_fingers replica]
    set sink_fingers [expr {2 * $load_fingers}]

    # name, unit, fingers, type, nodes, vgs, vds, vsb
    set list [list \
        master              pmos_unit   $master_fingers    pmos bias_p          bias_p          VIN             VIN  $vsg_master $vsg_master 0 \
        follower            nmos_short  $follower_fingers  nmos bias_p          follower_gate   bias_tap        GND  [expr {$fg - $vref}] [expr {$pb - $vref}] $vref \
        tail                pmos_unit   $tail_fingers      pmos pair_source     bias_p          VIN             VIN  $vsg_master [expr {$vdd - $cs}] 0 \
        copy_tail           pmos_unit   $copy_tail_fingers pmos pair_source     copy_gate       VIN             VIN  $vsg_copy [expr {$vdd - $cs}] 0 \
        pair_fb             pmos_mirror $pair_fingers      pmos diode_fb        feedback        pair_source     VIN  [expr {$cs - $vref}] [expr {$cs - $nd}] [expr {$vdd - $cs}] \
        pair_ref            pmos_mirror $pair_fingers      pmos cascode_source  VREF            pair_source     VIN  [expr {$cs - $vref}] [expr {$cs - $xc}] [expr {$vdd - $cs}] \
        load_fb             nmos_load   $load_fingers      nmos diode_fb        diode_fb        GND             GND  $nd $nd 0 \
        sink_fb             nmos_load   $sink_fingers      nmos cascode_source  diode_fb        GND             GND  $nd $xc 0 \
        sink_ref            nmos_load   $load_fingers      nmos reference_source diode_fb       GND             GND  $nd $xr 0 \
        cascode             nmos_short  $cascode_fingers   nmos pass_gate       cascode_gate    cascode_source  GND  [expr {$vcg - $xc}] [expr {$pg - $xc}] $xc \
        cascode_ref         nmos_short  $cascode_fingers   nmos mirror_gate     cascode_gate    reference_source GND [expr {$vcg - $xr}] [expr {$mg - $xr}] $xr \
        mirror_diode        pmos_mirror $output_fingers    pmos mirror_gate     mirror_gate     VIN             VIN  [expr {$vdd - $mg}] [expr {$vdd - $mg}] 0 \
        mirror_out          pmos_mirror $output_fingers    pmos pass_gate       mirror_gate     VIN             VIN  [expr {$vdd - $mg}] [expr {$vdd - $pg}] 0 \
        replica_fixed       pmos_mirror $replica_fixed     pmos cascode_gate    bias_p          VIN             VIN  $vsg_master [expr {$vdd - $vcg}] 0 \
        copy_replica        pmos_unit   $copy_replica      pmos cascode_gate    copy_gate       VIN             VIN  $vsg_copy [expr {$vdd - $vcg}] 0 \
        replica_cascode     nmos_short  $replica_cascode   nmos cascode_gate    cascode_gate    replica_level   GND  [expr {$vcg - $level}] [expr {$vcg - $level}] $level \
        replica_level       nmos_short  $replica_level     nmos replica_level   replica_level   GND             GND  $level $level 0 \
        sense_tail          pass        1                  pmos copy_diode      pass_gate       VIN             VIN  $vsg_pass [expr {$vdd - $cd}] 0 \
        copy_diode          nmos_copy   $copy_diode        nmos copy_diode      copy_diode      GND             GND  $cd $cd 0 \
        copy_sink           nmos_copy   $copy_sink         nmos copy_gate       copy_diode      copy_degeneration GND [expr {$cd - $degeneration}] [expr {$vcopy - $degeneration}] $degeneration \
        copy_mirror         pmos_unit   $copy_gate         pmos copy_gate       copy_gate       VIN             VIN  $vsg_copy $vsg_copy 0 \
        amp_tail            pmos_unit   1                  pmos amp_source      multiplier_p    VIN             VIN  [expr {$vdd - $pbm}] [expr {$vdd - $fcs}] 0 \
        amp_ref             pmos_unit   1                  pmos amp_diode       VREF            amp_source      VIN  [expr {$fcs - $vref}] [expr {$fcs - $fd}] [expr {$vdd - $fcs}] \
        amp_fb              pmos_unit   1                  pmos follower_gate   bias_tap        amp_source      VIN  [expr {$fcs - $vref}] [expr {$fcs - $fg}] [expr {$vdd - $fcs}] \
        amp_load_ref        nmos_unit   1                  nmos amp_diode       amp_diode       GND             GND  $fd $fd 0 \
        amp_load_out        nmos_unit   1                  nmos follower_gate   amp_diode       GND             GND  $fd $fg 0 \
        multiplier_source   pmos_unit   1                  pmos multiplier_n    multiplier_p    VIN             VIN  [expr {$vdd - $pbm}] [expr {$vdd - $nbm}] 0 \
        multiplier_diode_p  pmos_unit   1                  pmos multiplier_p    multiplier_p    VIN             VIN  [expr {$vdd - $pbm}] [expr {$vdd - $pbm}] 0 \
        multiplier_diode_n  nmos_short  1                  nmos multiplier_n    multiplier_n    GND             GND  $nbm $nbm 0 \
        multiplier_wide     nmos_short  $multiplier_ratio  nmos multiplier_p    multiplier_n    multiplier_resistor GND  [expr {$nbm - $bs}] [expr {$pbm - $bs}] $bs \
        pass                pass        $K                 pmos VOUT            pass_gate       VIN             VIN  $vsg_pass [expr {$vdd - $vout}] 0 \
        {*}[dict get $path list]]
    set devices [dict create]
    foreach {name unit fingers type drain gate source bulk vgs vds vsb} $list {
        set point [devices::point $corner $unit $vgs $vds $vsb]
        dict set devices $name [dict create unit $unit fingers $fingers type $type \
            nodes [list $drain $gate $source $bulk] point $point \
            margin [expr {$vds - [dict get $point vdsat]}]]
    }

    set total [expr {$tail + $copy_tail}]
    set self_test [expr {[dict get $path sense] + [dict get $path tail] + $comparators + $pullups \
                         + [dict get $path ladder]}]
    set iq [expr {$master + 2 * $total + $copy + $replica + $sense + $amplifier + 2 * $multiplier \
                  + $bleed + $divider + $self_test}]
    return [dict create corner $corner load $load vdd $vdd devices $devices \
        nodes [dict create bias_p $pb follower_gate $fg pair_source $cs diode_fb $nd cascode_gate $vcg \
                           replica_level $level cascode_source $xc reference_source $xr mirror_gate $mg \
                           pass_gate $pg copy_diode $cd copy_gate $vcopy copy_degeneration $degeneration \
                           multiplier_p $pbm multiplier_n $nbm multiplier_resistor $bs amp_source $fcs amp_diode $fd \
                           {*}[dict get $path nodes]] \
        currents [dict create master $master tail $tail copy $copy copy_tail $copy_tail half $half \
                              replica $replica sense $sense divider $divider amplifier $amplifier \
                              multiplier $multiplier bleed $bleed sense_test [dict get $path sense] \
                              sense_amplifier [dict get $path tail] ladder [dict get $path ladder] \
                              comparators $comparators pullups $pullups self_test $self_test] \
        iq $iq]
}

# ----------------------------------------------------------------------
# Offset at VOUT
# ----------------------------------------------------------------------

# Spread of one finger bank
proc ldo::spread {unit fingers} {
    variable unit_size
    variable kit
    set size [dict get $unit_size $unit]
    set type [expr {[string match *nmos* [dict get $size model]] ? "nmos" : "pmos"}]
    set area [expr {$fingers * [dict get $size w] * [dict get $size l]}]
    return [list [expr {[dict get $kit $type avt] / sqrt($area)}] \
                 [expr {[dict get $kit $type abeta] / sqrt($area)}]]
}

# Squared relative current error of one bank from its own spread
proc ldo::current_error {op name} {
    set device [dict get $op devices $name]
    set point [dict get $device point]
    lassign [spread [dict get $device unit] [dict get $device fingers]] vt beta
    set gm_over_id [expr {[dict get $point gm] / [dict get $point id]}]
    return [expr {pow($gm_over_id * $vt, 2) + pow($beta, 2)}]
}

# Offsets at VOUT, one sigma and systematic. The reference side of the
# pair folds into the cascode source, so the gate current at balance is
# half the tail times (2 e_sink_fb - e_load_fb - e_sink_ref - e_mirror),
# each e a relative current error.
proc ldo::offset {op sizes} {
    variable settings
    variable kit
    variable rhigh_segment
    set devices [dict get $op devices]
    set vout [dict get $settings limits vout]
    set vref [dict get $settings inputs reference_voltage]
    set gain [expr {$vout / $vref}]

    set pair [dict get $devices pair_fb point]
    set id_over_gm [expr {[dict get $pair id] / [dict get $pair gm]}]
    lassign [spread pmos_mirror [dict get $sizes pair_fingers]] vt beta
    set input [expr {2 * $vt * $vt + 2 * pow($id_over_gm * $beta, 2)}]
    set mirrors [expr {4 * [current_error $op sink_fb] + [current_error $op load_fb] \
                       + [current_error $op sink_ref] + [current_error $op mirror_diode] \
                       + [current_error $op mirror_out]}]
    set ota [expr {$gain * sqrt($input + $id_over_gm * $id_over_gm * $mirrors)}]

    # systematic part
    set corner [dict get $op corner]
    set nodes [dict get $op nodes]
    set vdd [dict get $op vdd]
    set load_fingers [dict get $sizes load_fingers]
    set output_fingers [dict get $sizes output_fingers]
    set diode [dict get $nodes diode_fb]
    set mirror [expr {$vdd - [dict get $nodes mirror_gate]}]
    set load [current $corner nmos_load $load_fingers $diode $diode]
    set sink_fb [current $corner nmos_load [expr {2 * $load_fingers}] $diode [dict get $nodes cascode_source]]
    set sink_ref [current $corner nmos_load $load_fingers $diode [dict get $nodes reference_source]]
    set mirror_in [current $corner pmos_mirror $output_fingers $mirror $mirror]
    set mirror_out [current $corner pmos_mirror $output_fingers $mirror [expr {$vdd - [dict get $nodes pass_gate]}]]
    set imbalance [expr {2 * ($sink_fb / (2 * $load) - 1) - ($sink_ref / $load - 1) - ($mirror_out / $mirror_in - 1)}]
    set systematic [expr {$gain * $imbalance * $id_over_gm}]

    dict with rhigh_segment {}
    set half [expr {[dict get $kit rhigh] * 0.01 / sqrt([dict get $sizes divider_segments] * $w * $l)}]
    set divider [expr {$vref * sqrt(2) * $half}]
    return [dict create ota $ota divider $divider systematic $systematic]
}

# ----------------------------------------------------------------------
# Loop gain on the probe between VOUT and SENSE
# ----------------------------------------------------------------------

# Nodes of the small-signal model. The bias lines, the forcing
# amplifier's output and the supplies count as ac ground. Each divider
# half is a T of two half resistances with its capacitance to the body
# at the middle, which stands for the spread capacitance of its rhigh.
proc ldo::model_nodes {} {
    return {feedback divider_top divider_bottom pair_source diode_fb cascode_source reference_source
            mirror_gate pass_gate VOUT cascode_gate replica_level copy_diode copy_degeneration copy_gate}
}

# SENSE is split into the ends of the divider and of Cc, so that the
# probe drives both and the inner Cc loop alone can be driven. The cut
# VOUT still carries the divider, the window ladder and Cc as loads. The
# benches draw the load through a current source, so the load adds no
# conductance at VOUT. The self-test sense unit loads the pass gate, and
# its drain, held at VOUT by the sense amplifier, counts as ac ground.
proc ldo::network {op sizes} {
    variable settings
    variable sweeps
    variable cascode_filter_units
    set corner [dict get $op corner]
    set inputs [dict get $settings inputs]
    set vout [dict get $settings limits vout]
    set half [divider_half_ohm $corner $sizes]
    set unit [dict get $sweeps $corner cmim_unit_f]
    set feedforward [expr {[dict get $sizes feedforward_units] * $unit}]
    set compensation [expr {[dict get $sizes compensation_units] * $unit}]
    set degeneration [expr {[dict get $sizes copy_segments] * [rppd_segment_ohm $corner]}]
    set body [expr {[dict get $sizes divider_segments] * [dict get $sweeps $corner rhigh_segment_body_f]}]

    set elements {}
    foreach name {tail copy_tail pair_fb pair_ref load_fb sink_fb sink_ref cascode cascode_ref
                  mirror_diode mirror_out replica_fixed copy_replica replica_cascode replica_level
                  sense_tail copy_diode copy_sink copy_mirror pass sense_test} {
        set device [dict get $op devices $name]
        set point [dict get $device point]
        set fingers [dict get $device fingers]
        set values [dict create]
        foreach key {gm gds gmb cgg cgd cjd cjs} {
            dict set values $key [expr {$fingers * abs([dict get $point $key])}]
        }
        lassign [dict get $device nodes] drain gate source bulk
        lappend elements {*}[network::mos [dict get $device type] $drain $gate $source $bulk $values]
    }
    lappend elements \
        [network::conductance sense_divider divider_top [expr {2.0 / $half}]] \
        [network::conductance divider_top feedback [expr {2.0 / $half}]] \
        [network::capacitance divider_top GND $body] \
        [network::capacitance sense_divider feedback $feedforward] \
        [network::conductance feedback divider_bottom [expr {2.0 / $half}]] \
        [network::conductance divider_bottom GND [expr {2.0 / $half}]] \
        [network::capacitance divider_bottom GND $body] \
        [network::capacitance feedback GND [dict get $inputs fb_wiring_capacitance]] \
        [network::capacitance sense_cc cascode_source $compensation] \
        [network::capacitance cascode_gate GND [expr {$cascode_filter_units * $unit}]] \
        [network::conductance copy_degeneration GND [expr {1.0 / $degeneration}]] \
        [network::capacitance VOUT GND [dict get $inputs load_capacitance]] \
        [network::conductance VOUT GND [expr {0.5 / $half}]] \
        [network::conductance VOUT GND [expr {1.0 / [ladder_ohm $corner $sizes]}]] \
        [network::capacitance VOUT GND $compensation]
    return $elements
}

# Figures of the loop at one operating point: the least margin over
# every unity crossing on the probe that cuts both paths, and the
# cascode rules of section 4.4
proc ldo::loop {op sizes {per_decade 20}} {
    variable sweeps
    set nodes [model_nodes]
    set elements [network $op $sizes]
    set points [network::loop_gain $elements $nodes {sense_divider 1.0 sense_cc 1.0} VOUT 1e3 1e9 $per_decade]
    set low [lindex $points 0 2]
    if {abs($low) > 90} {
        fail "the loop gain at [dict get $op corner] starts at $low degrees, so the loop is not negative"
    }
    lassign [network::margin $points] margin crossing count
    set inner [network::loop_gain $elements $nodes {sense_divider 0.0 sense_cc 1.0} VOUT 1e3 1e9 $per_decade]
    try {
        set inner_crossing [lindex [network::margin $inner] 1]
    } trap {NETWORK UNCROSSED} {} {
        set inner_crossing 0.0
    }
    set cascode [dict get $op devices cascode point]
    set fingers [dict get $op devices cascode fingers]
    set gm_cascode [expr {$fingers * ([dict get $cascode gm] + [dict get $cascode gmb])}]
    set pair [dict get $op devices pair_fb point]
    set gm_ota [expr {[dict get $op devices pair_fb fingers] * [dict get $pair gm]}]
    set compensation [expr {[dict get $sizes compensation_units] * [dict get $sweeps [dict get $op corner] cmim_unit_f]}]
    return [dict create margin $margin crossing $crossing crossings $count \
        gain_10k [network::gain_at $points 1e4] \
        inner_crossing $inner_crossing \
        cascode_pole [expr {$gm_cascode / (2 * acos(-1) * $compensation)}] \
        gm_ratio [expr {$gm_ota / $gm_cascode}]]
}

# ----------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------

proc ldo::loads {} {
    variable settings
    set inputs [dict get $settings inputs]
    return [list [dict get $inputs load_current_min] [dict get $inputs load_current_mid] \
                 [dict get $inputs load_current_max]]
}

# Pass units in rows of ten
proc ldo::pass_units {} {
    variable settings
    variable sizing_corners
    set inputs [dict get $settings inputs]
    set limits [dict get $settings limits]
    set weakest ""
    foreach corner $sizing_corners {
        set vdd [dict get $limits corners $corner vdd]
        set current [dict get [devices::point $corner pass [dict get $inputs pass_drive_max] \
                                   [expr {$vdd - [dict get $limits vout]}]] id]
        if {$weakest eq "" || $current < $weakest} {
            set weakest $current
        }
    }
    return [expr {10 * int(ceil([dict get $inputs load_current_max] / $weakest / 10.0))}]
}

# Multiplier resistor segments
proc ldo::multiplier_units {} {
    variable settings
    set inputs [dict get $settings inputs]
    set current [dict get $inputs multiplier_current]
    set ratio [expr {int([dict get $inputs multiplier_ratio])}]
    set gate [devices::diode tt nmos_short $current]
    set source 0.0
    for {set step 0} {$step < 40} {incr step} {
        set source [expr {$gate - [devices::vgs tt nmos_short [expr {$current / $ratio}] \
                                       [expr {2.0 - $source}] $source]}]
    }
    return [list $ratio [expr {max(1, int(round($source / $current / [rppd_segment_ohm tt])))}]]
}

# Sizes before the banks are chosen
proc ldo::base_sizes {tail} {
    variable settings
    variable rhigh_segment
    variable sweeps
    set inputs [dict get $settings inputs]
    set vout [dict get $settings limits vout]

    set half [expr {$vout / 2 / [dict get $inputs divider_current]}]
    dict with rhigh_segment {}
    set divider [expr {max(int(ceil($half / [dict get $sweeps tt rhigh_segment_ohm])), \
                           int(ceil([dict get $inputs divider_area_min] / ($w * $l))))}]
    set bias [expr {int(round([dict get $inputs reference_voltage] / [dict get $inputs bias_current] \
                              / [rppd_segment_ohm tt]))}]
    lassign [multiplier_units] ratio multiplier

    set sizes [dict create K [pass_units] tail_fingers $tail \
        pair_fingers 2 load_fingers 2 output_fingers 2 cascode_fingers 4 \
        divider_segments $divider bias_segments $bias \
        multiplier_ratio $ratio multiplier_segments $multiplier \
        copy_segments 2 feedforward_units 4 compensation_units 12]
    return [sense_banks [ladder_banks $sizes]]
}

# ----------------------------------------------------------------------
# Self-test path
# ----------------------------------------------------------------------

# Ladder segments and the two VOUT taps. The count starts from the
# ladder current and moves to where both VOUT trip points fall closest
# to their nominal values, the larger count on a tie.
proc ldo::ladder_banks {sizes} {
    variable settings
    variable sweeps
    set inputs [dict get $settings inputs]
    set vref [dict get $inputs reference_voltage]
    set vout [dict get $settings limits vout]
    set low [dict get $inputs trip_voltage_low]
    set high [dict get $inputs trip_voltage_high]
    set first [expr {int(round($vout / [dict get $inputs ladder_current] / [dict get $sweeps tt rhigh_segment_ohm]))}]
    set best ""
    for {set count [expr {max(20, $first - 8)}]} {$count <= $first + 8} {incr count} {
        set vlo [expr {int(round($count * $vref / $low))}]
        set vhi [expr {int(round($count * $vref / $high))}]
        set error [expr {max(abs($vref * $count / $vlo - $low), abs($vref * $count / $vhi - $high))}]
        if {$best eq "" || $error <= [lindex $best 0] + 1e-12} {
            set best [list $error $count $vlo $vhi]
        }
    }
    lassign $best - count vlo vhi
    dict set sizes ladder_segments $count
    dict set sizes ladder_taps [dict create ilo 0 ihi 0 vlo $vlo vhi $vhi]
    return $sizes
}

# Volts above Vdsat of the named devices of a sense path
proc ldo::path_margins {corner path names} {
    set result [dict create]
    foreach {name unit fingers type drain gate source bulk vgs vds vsb} [dict get $path list] {
        if {$name in $names} {
            set point [devices::point $corner $unit $vgs $vds $vsb]
            dict set result $name [expr {$vds - [dict get $point vdsat]}]
        }
    }
    return $result
}

# Fewest cascode fingers, at least 40 um wide, that keep the cascode and
# the amplifier's output sink saturated at every sizing corner with the
# load at the headroom current, above the upper test point of the
# current window
proc ldo::sense_cascode_banks {sizes} {
    variable settings
    variable sizing_corners
    set inputs [dict get $settings inputs]
    set load [dict get $inputs sense_headroom_current]
    set margin [dict get $inputs saturation_margin]
    for {set fingers 8} {$fingers <= 40} {incr fingers 2} {
        dict set sizes sense_cascode_fingers $fingers
        set fits 1
        foreach corner $sizing_corners {
            try {
                set margins [path_margins $corner [sense_point $corner $sizes $load] {sense_cascode sense_amp_sink}]
            } trap {DEVICES RANGE} {} {
                set fits 0
                break
            }
            if {[tcl::mathfunc::min {*}[dict values $margins]] < $margin} {
                set fits 0
                break
            }
        }
        if {$fits} {
            return $sizes
        }
    }
    return ""
}

# Sense resistor segments and the two current taps. Among the counts
# whose cascode can be sized, the one whose current trip points at tt
# fall closest to their nominal values is kept.
proc ldo::sense_banks {sizes} {
    variable settings
    variable sense_segment_candidates
    set inputs [dict get $settings inputs]
    set vout [dict get $settings limits vout]
    set trips [dict create ilo [dict get $inputs trip_current_low] ihi [dict get $inputs trip_current_high]]
    set count [dict get $sizes ladder_segments]
    set best ""
    foreach segments $sense_segment_candidates {
        dict set sizes sense_segments $segments
        set resistance [sense_ohm tt $sizes]
        set extra [expr {$vout / (2 * [divider_half_ohm tt $sizes]) + $vout / [ladder_ohm tt $sizes]}]
        set error 0.0
        dict for {window trip} $trips {
            set level [expr {($trip + $extra) / [dict get $sizes K] * $resistance}]
            set tap [expr {int(round($level / $vout * $count))}]
            dict set sizes ladder_taps $window $tap
            if {$tap < 1} {
                break
            }
            set reached [expr {[dict get $sizes K] * $vout * $tap / $count / $resistance - $extra}]
            set error [expr {max($error, abs($reached / $trip - 1))}]
        }
        set taps [dict get $sizes ladder_taps]
        if {!([dict get $taps ilo] >= 1 && [dict get $taps ilo] < [dict get $taps ihi]
              && [dict get $taps ihi] < [dict get $taps vhi])} {
            continue
        }
        set sized [sense_cascode_banks $sizes]
        if {$sized eq ""} {
            continue
        }
        if {$best eq "" || $error <= [lindex $best 0] + 1e-12} {
            set best [list $error $sized]
        }
    }
    if {$best eq ""} {
        fail "no sense resistor of [join $sense_segment_candidates {, }] segments has taps in order and a cascode that saturates"
    }
    return [lindex $best 1]
}

# Trip points at one corner by hand, the load current of each current
# trip and VOUT of each VOUT trip. The main units carry the divider and
# ladder currents beside the load, and the sense unit copies the main
# units' current per unit.
proc ldo::trip_points {corner sizes} {
    variable settings
    set vref [dict get $settings inputs reference_voltage]
    set vout [dict get $settings limits vout]
    set count [dict get $sizes ladder_segments]
    set taps [dict get $sizes ladder_taps]
    set resistance [sense_ohm $corner $sizes]
    set extra [expr {$vout / (2 * [divider_half_ohm $corner $sizes]) + $vout / [ladder_ohm $corner $sizes]}]
    set result [dict create]
    foreach window {ilo ihi} {
        dict set result $window [expr {[dict get $sizes K] * $vout * [dict get $taps $window] / $count / $resistance \
                                       - $extra}]
    }
    foreach window {vlo vhi} {
        dict set result $window [expr {$vref * $count / [dict get $taps $window]}]
    }
    return $result
}

# Input offset of one comparator, one sigma, from its pair and loads
proc ldo::comparator_offset {corner common vsg_master} {
    variable comparator_fingers
    set point [comparator_point $corner $common $vsg_master]
    set pair [dict get $point pair]
    set load [dict get $point load]
    lassign [spread pmos_mirror [dict get $comparator_fingers pair]] vt_pair beta_pair
    lassign [spread nmos_unit [dict get $comparator_fingers load]] vt_load beta_load
    set id_over_gm [expr {[dict get $pair id] / [dict get $pair gm]}]
    set load_error [expr {pow([dict get $load gm] / [dict get $load id] * $vt_load, 2) + $beta_load * $beta_load}]
    return [expr {sqrt(2 * $vt_pair * $vt_pair + 2 * pow($id_over_gm * $beta_pair, 2)
                       + 2 * $id_over_gm * $id_over_gm * $load_error)}]
}

# Relative one-sigma spread of each trip point from mismatch: the
# comparator offset against its tap, the ladder ratio at the tap, and
# for the current trips the copy of the single sense unit
proc ldo::trip_sigmas {corner sizes} {
    variable settings
    variable kit
    variable rhigh_segment
    set inputs [dict get $settings inputs]
    set vref [dict get $inputs reference_voltage]
    set count [dict get $sizes ladder_segments]
    set taps [dict get $sizes ladder_taps]
    set voltages [tap_voltages $sizes]
    set path [sense_point $corner $sizes [expr {([dict get $inputs trip_current_low] + [dict get $inputs trip_current_high]) / 2}]]
    set vsg_master [dict get $path vsg_master]

    dict with rhigh_segment {}
    set segment [expr {[dict get $kit rhigh] * 0.01 / sqrt($w * $l)}]
    set vdd [dict get $settings limits corners $corner vdd]
    set vout [dict get $settings limits vout]
    set point [devices::point $corner pass [dict get $path vsg_pass] [expr {$vdd - $vout}]]
    lassign [spread pass 1] vt beta
    set copy [expr {pow([dict get $point gm] / [dict get $point id] * $vt, 2) + $beta * $beta}]

    set result [dict create]
    dict for {window tap} $taps {
        set ratio [expr {double($tap) / $count}]
        set ladder [expr {(1 - $ratio) * $segment * sqrt(1.0 / $tap + 1.0 / ($count - $tap))}]
        if {$window in {vlo vhi}} {
            set offset [expr {[comparator_offset $corner $vref $vsg_master] / $vref}]
            dict set result $window [expr {sqrt($offset * $offset + $ladder * $ladder)}]
        } else {
            set level [dict get $voltages $window]
            set offset [expr {[comparator_offset $corner $level $vsg_master] / $level}]
            dict set result $window [expr {sqrt($offset * $offset + $ladder * $ladder + $copy)}]
        }
    }
    return $result
}

# True when the test, a command taking an operating point, holds at
# every sizing corner at the load
proc ldo::every_corner {sizes load test} {
    variable sizing_corners
    foreach corner $sizing_corners {
        try {
            set op [operating_point $corner $sizes $load]
        } trap {DEVICES RANGE} {} {
            return 0
        }
        if {![{*}$test $op]} {
            return 0
        }
    }
    return 1
}

# True when Iq stays in the budget at every sizing corner
proc ldo::within_budget {sizes} {
    variable settings
    set budget [dict get $settings inputs iq_budget]
    return [every_corner $sizes [dict get $settings inputs load_current_min] [list apply {{budget op} {
        expr {[dict get $op iq] <= $budget}}} $budget]]
}

# Margins at the saturation corners
proc ldo::saturated {sizes names} {
    variable settings
    variable saturation_corners
    set inputs [dict get $settings inputs]
    foreach corner $saturation_corners {
        foreach load [list [dict get $inputs load_current_min] [dict get $inputs load_current_max]] {
            set op [operating_point $corner $sizes $load]
            foreach name $names {
                if {[dict get $op devices $name margin] < [dict get $inputs saturation_margin]} {
                    return 0
                }
            }
        }
    }
    return 1
}

# Smallest matched banks within the offset budget that saturate at
# both loads with the largest tail, the copy included
proc ldo::matched_banks {sizes} {
    variable settings
    variable unit_size
    set budget [dict get $settings inputs ota_offset_budget]
    set load [dict get $settings inputs load_current_min]
    set candidates {}
    foreach pair {2 3 4 5 6 7 8 10 12} {
        foreach diode {2 3 4 5 6 8} {
            foreach output {2 3 4 5 6 8} {
                set area [expr {(2 * $pair + 2 * $output) * 25 + 4 * $diode * 20}]
                lappend candidates [list $area $pair $diode $output]
            }
        }
    }
    foreach candidate [lsort -real -index 0 $candidates] {
        lassign $candidate area pair diode output
        dict set sizes pair_fingers $pair
        dict set sizes load_fingers $diode
        dict set sizes output_fingers $output
        try {
            set fits [expr {[every_corner $sizes $load [list apply {{sizes budget op} {
                                expr {3 * [dict get [ldo::offset $op $sizes] ota] <= $budget}}} $sizes $budget]]
                            && [saturated $sizes {pair_fb pair_ref load_fb sink_fb sink_ref mirror_diode mirror_out}]}]
        } trap {DEVICES RANGE} {} {
            set fits 0
        }
        if {$fits} {
            return $sizes
        }
    }
    fail "no matched banks of up to twelve pair fingers meet the OTA offset budget and saturate"
}

# Fewest cascode fingers, in pairs, that hold gm_ota under the ratio
# limit at every corner, with the cascode saturated at both loads
proc ldo::cascode_banks {sizes} {
    variable settings
    set limit [dict get $settings inputs cascode_gm_ratio_max]
    set load [dict get $settings inputs load_current_min]
    for {set cascode 2} {$cascode <= 40} {incr cascode 2} {
        dict set sizes cascode_fingers $cascode
        if {[every_corner $sizes $load [list apply {{sizes limit op} {
                expr {[ldo::gm_ratio $op] <= $limit}}} $sizes $limit]]
                && [saturated $sizes {cascode cascode_ref sink_fb sink_ref}]} {
            return $sizes
        }
    }
    fail "no cascode of up to 40 fingers holds gm_ota under $limit gm_cas and saturates"
}

proc ldo::gm_ratio {op} {
    set cascode [dict get $op devices cascode point]
    set gm_cascode [expr {[dict get $op devices cascode fingers] * ([dict get $cascode gm] + [dict get $cascode gmb])}]
    set pair [dict get $op devices pair_fb point]
    return [expr {[dict get $op devices pair_fb fingers] * [dict get $pair gm] / $gm_cascode}]
}

# Feed-forward units
proc ldo::feedforward_banks {sizes} {
    variable settings
    variable sweeps
    set inputs [dict get $settings inputs]
    set op [operating_point tt $sizes [dict get $inputs load_current_min]]
    set gate [expr {[dict get $op devices pair_fb fingers] * [dict get $op devices pair_fb point cgg]}]
    set node [expr {$gate + [dict get $inputs fb_wiring_capacitance]}]
    dict set sizes feedforward_units [expr {int(ceil([dict get $inputs feedforward_ratio] * $node \
                                                     / [dict get $sweeps tt cmim_unit_f]))}]
    return $sizes
}

# Operating points at every sizing corner and load, which neither Cc nor
# Cff changes, so that a search over them builds each point once
proc ldo::points {sizes loads} {
    variable sizing_corners
    set result {}
    foreach corner $sizing_corners {
        foreach load $loads {
            lappend result [operating_point $corner $sizes $load]
        }
    }
    return $result
}

# Least predicted margin over the operating points, and whether every
# loop crosses unity once
proc ldo::least_margin {sizes points per_decade} {
    set least ""
    set single 1
    foreach op $points {
        set figures [loop $op $sizes $per_decade]
        set margin [dict get $figures margin]
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
        if {[dict get $figures crossings] != 1} {
            set single 0
        }
    }
    return [list $least $single]
}

# Cascode widened from the fewest fingers of the gm rule to the width
# with the greatest least margin, Cc in the middle of its window. The
# rule alone leaves the cascode pole low at the heavy loads.
proc ldo::cascode_margin {sizes} {
    set first [dict get $sizes cascode_fingers]
    set best ""
    foreach factor {1 2 3 4 5 6} {
        set cascode [expr {$first * $factor}]
        dict set sizes cascode_fingers $cascode
        if {![saturated $sizes {cascode cascode_ref sink_fb sink_ref}]} {
            continue
        }
        set least [lindex [least_margin $sizes [points $sizes [loads]] 10] 0]
        if {$best eq "" || $least > [lindex $best 0]} {
            set best [list $least $cascode]
        }
    }
    dict set sizes cascode_fingers [lindex $best 1]
    return [list [lindex $best 0] $sizes]
}

# Largest fixed tail within the Iq budget whose least margin meets the
# target with Cc in the middle of its window. The largest serves the
# load step, and the light load is where the tail costs margin.
proc ldo::tail_banks {} {
    variable settings
    variable tail_candidates
    variable sweeps
    set inputs [dict get $settings inputs]
    set unit [dict get $sweeps tt cmim_unit_f]
    set middle [expr {int(round(([dict get $inputs compensation_min] + [dict get $inputs compensation_max]) / 2 / $unit))}]
    set best ""
    set refused {}
    foreach tail $tail_candidates {
        set sizes [base_sizes $tail]
        if {![within_budget $sizes]} {
            lappend refused "$tail fingers: over the Iq budget"
            continue
        }
        try {
            set sizes [matched_banks $sizes]
            set sizes [cascode_banks $sizes]
        } trap SIZING {message} {
            lappend refused "$tail fingers: $message"
            continue
        }
        set sizes [feedforward_banks $sizes]
        dict set sizes compensation_units $middle
        lassign [cascode_margin $sizes] least sizes
        if {$least >= [dict get $inputs margin_target]} {
            return $sizes
        }
        if {$best eq "" || $least > [lindex $best 0]} {
            set best [list $least $sizes]
        }
    }
    if {$best eq ""} {
        fail "no OTA tail of one to four master fingers sizes its banks: [join $refused {; }]"
    }
    return [lindex $best 1]
}

# Cc and the copy's degeneration. Among the choices that cross unity
# once everywhere, or all when none does, the largest Cc whose least
# margin over every corner and load lies within the tolerance of the
# greatest is kept, because Cc's direct path answers a load step first.
proc ldo::compensation_banks {sizes} {
    variable settings
    variable sweeps
    variable copy_segment_candidates
    set inputs [dict get $settings inputs]
    set unit [dict get $sweeps tt cmim_unit_f]
    set first [expr {int(ceil([dict get $inputs compensation_min] / $unit))}]
    set last [expr {int(floor([dict get $inputs compensation_max] / $unit))}]
    set candidates {}
    foreach segments $copy_segment_candidates {
        dict set sizes copy_segments $segments
        if {![saturated $sizes {copy_sink copy_tail copy_replica cascode cascode_ref sink_fb sink_ref}]} {
            continue
        }
        set points [points $sizes [loads]]
        foreach units [lseq $first $last] {
            dict set sizes compensation_units $units
            lassign [least_margin $sizes $points 10] least single
            lappend candidates [list $single $least $segments $units]
        }
    }
    if {![llength $candidates]} {
        fail "no degeneration of the copy keeps the copy and the OTA saturated"
    }
    set single [tcl::mathfunc::max {*}[lmap candidate $candidates {lindex $candidate 0}]]
    set eligible [lsearch -all -inline -index 0 $candidates $single]
    set greatest [tcl::mathfunc::max {*}[lmap candidate $eligible {lindex $candidate 1}]]
    set floor [expr {$greatest - [dict get $inputs margin_tolerance]}]
    set best ""
    foreach candidate $eligible {
        lassign $candidate - least segments units
        if {$least < $floor} {
            continue
        }
        if {$best eq "" || $units > [lindex $best 2] || ($units == [lindex $best 2] && $least > [lindex $best 0])} {
            set best [list $least $segments $units]
        }
    }
    lassign $best least segments units
    dict set sizes copy_segments $segments
    dict set sizes compensation_units $units
    dict set sizes least_margin $least
    dict set sizes single_crossing $single
    return $sizes
}

proc ldo::lseq {first last} {
    set values {}
    for {set value $first} {$value <= $last} {incr value} {
        lappend values $value
    }
    return $values
}

# Whole sizing
proc ldo::size {} {
    set sizes [tail_banks]
    set sizes [compensation_banks $sizes]
    return $sizes
}

# ----------------------------------------------------------------------
# Predictions and checks
# ----------------------------------------------------------------------

proc ldo::predict {sizes} {
    variable settings
    variable sizing_corners
    set inputs [dict get $settings inputs]
    set result [dict create]
    foreach corner $sizing_corners {
        set light [operating_point $corner $sizes [dict get $inputs load_current_min]]
        dict set result $corner iq [dict get $light iq]
        dict set result $corner self_test [dict get $light currents self_test]
        dict set result $corner trips [trip_points $corner $sizes]
        dict set result $corner trip_sigmas [trip_sigmas $corner $sizes]
        dict set result $corner offset [offset $light $sizes]
        dict set result $corner currents [dict get $light currents]
        dict set result $corner nodes [dict get $light nodes]
        foreach load [loads] {
            set op [expr {$load == [dict get $inputs load_current_min] ? $light \
                              : [operating_point $corner $sizes $load]}]
            dict set result $corner loop $load [loop $op $sizes]
            dict set result $corner margins $load [dict map {name device} [dict get $op devices] {
                dict get $device margin
            }]
        }
    }
    return $result
}

# Iq and saturation stops
proc ldo::check {predictions} {
    variable settings
    variable saturation_corners
    variable sizing_corners
    set inputs [dict get $settings inputs]
    set budget [dict get $inputs iq_budget]
    set margin [dict get $inputs saturation_margin]
    set problems {}
    foreach corner $sizing_corners {
        set iq [dict get $predictions $corner iq]
        if {$iq > $budget} {
            lappend problems [format "Iq %.2f uA at %s is over the budget of %.2f uA" \
                                  [expr {$iq * 1e6}] $corner [expr {$budget * 1e6}]]
        }
    }
    foreach corner $saturation_corners {
        foreach load [list [dict get $inputs load_current_min] [dict get $inputs load_current_max]] {
            dict for {name value} [dict get $predictions $corner margins $load] {
                if {$name ne "pass" && $value < $margin} {
                    lappend problems [format "%s has %.4f V above Vdsat at %s and %g mA, under %.4f V" \
                                          $name $value $corner [expr {$load * 1e3}] $margin]
                }
            }
        }
    }
    set limits [dict get $settings limits]
    foreach corner $sizing_corners {
        dict for {window trip} [dict get $predictions $corner trips] {
            lassign [dict get $limits trip $window] low high
            set spread [expr {3 * [dict get $predictions $corner trip_sigmas $window] * $trip}]
            if {$trip - $spread < $low || $trip + $spread > $high} {
                lappend problems [format "trip %s of %.4g at %s with %.3g at 3 sigma leaves %.4g to %.4g" \
                                      $window $trip $corner $spread $low $high]
            }
        }
    }
    if {[llength $problems]} {
        fail [join $problems "\n                "]
    }
}

# Corner of a figure's extreme, the first one on a tie
proc ldo::worst {predictions key sense} {
    set worst ""
    set value ""
    dict for {corner figures} $predictions {
        set figure [dict get $figures {*}$key]
        if {$value eq "" || ($sense eq "max" && $figure > $value) || ($sense eq "min" && $figure < $value)} {
            set worst $corner
            set value $figure
        }
    }
    return [list $worst $value]
}

# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

proc ldo::number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

# One bank of unit fingers as one kit device, with the kit's own ng
proc ldo::mos_line {name unit fingers drain gate source bulk} {
    variable unit_size
    set size [dict get $unit_size $unit]
    return [format "X%-20s %-16s %-16s %-16s %-6s %s w=%su l=%su ng=%d" $name $drain $gate $source $bulk \
                [dict get $size model] [number [expr {$fingers * [dict get $size w]}]] \
                [number [dict get $size l]] $fingers]
}

# Resistor segments in series, one kit device each
proc ldo::chain {name model segment count from to} {
    dict with segment {}
    set lines {}
    set node $from
    for {set i 1} {$i <= $count} {incr i} {
        set next [expr {$i == $count ? $to : "${name}_$i"}]
        lappend lines [format "X%-20s %-16s %-16s %-23s %s w=%su l=%su" ${name}$i $node $next GND $model \
                           [number $w] [number $l]]
        set node $next
    }
    return $lines
}

# Capacitor units in parallel, top plate first
proc ldo::bank {name count top bottom} {
    variable mim_unit
    dict with mim_unit {}
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines [format "X%-20s %-16s %-40s %s w=%su l=%su" ${name}$i $top $bottom cap_cmim \
                           [number $w] [number $l]]
    }
    return $lines
}

# Resistor string from the top net to GND, with named taps given as
# the count of segments below them
proc ldo::tapped_chain {name model segment count top taps} {
    set names [dict create]
    dict for {tap below} $taps {
        dict set names [expr {$count - $below}] $tap
    }
    dict with segment {}
    set lines {}
    set node $top
    for {set i 1} {$i <= $count} {incr i} {
        if {$i == $count} {
            set next GND
        } elseif {[dict exists $names $i]} {
            set next [dict get $names $i]
        } else {
            set next ${name}_$i
        }
        lappend lines [format "X%-20s %-16s %-16s %-23s %s w=%su l=%su" ${name}$i $node $next GND $model \
                           [number $w] [number $l]]
        set node $next
    }
    return $lines
}

# One window comparator: a PMOS pair over an NMOS mirror, and an NMOS
# switch against a pull-up that drives its good line high
proc ldo::comparator_lines {window plus minus} {
    variable comparator_fingers
    dict with comparator_fingers {}
    return [list \
        [mos_line ${window}_tail   pmos_mirror $tail   ${window}_source bias_p           VIN              VIN] \
        [mos_line ${window}_plus   pmos_mirror $pair   ${window}_out    $plus            ${window}_source VIN] \
        [mos_line ${window}_minus  pmos_mirror $pair   ${window}_diode  $minus           ${window}_source VIN] \
        [mos_line ${window}_diode  nmos_unit   $load   ${window}_diode  ${window}_diode  GND              GND] \
        [mos_line ${window}_sink   nmos_unit   $load   ${window}_out    ${window}_diode  GND              GND] \
        [mos_line ${window}_switch nmos_short  $switch ${window}_good   ${window}_out    GND              GND] \
        [mos_line ${window}_pullup pmos_mirror $pullup ${window}_good   bias_p           VIN              VIN]]
}

proc ldo::schematic {path sizes} {
    variable rhigh_segment
    variable rppd_segment
    variable master_fingers
    variable follower_fingers
    variable copy_fingers
    variable replica_fingers
    variable bias_filter_units
    variable cascode_filter_units
    variable sense_segment
    variable sense_amplifier_fingers
    variable sense_filter_units
    variable comparator_inputs
    variable driver_fingers
    dict with sizes {}
    set lines {}
    lappend lines "* [string repeat - 70]" \
        "* ldo.spice  Transistor-level schematic of the regulator" \
        "* [string repeat - 70]" "" \
        "* Generated by sizing/ldo.tcl from signoff/ldo.limits.toml, sizing/ldo.inputs" \
        "* and the kit sweeps. Every PMOS names its well net, which is VIN for all" \
        "* but the sense cascode." "" \
        ".subckt ldo VIN GND VREF VOUT SENSE PASS" ""

    lappend lines "* pass array, K = $K" \
        [mos_line pass pass $K VOUT pass_gate VIN VIN] \
        [mos_line sense_test pass 1 sense_drain pass_gate VIN VIN] \
        [mos_line sense_tail pass 1 copy_diode pass_gate VIN VIN] ""

    lappend lines "* feedback divider and feed-forward" \
        {*}[chain divider_top rhigh $rhigh_segment $divider_segments SENSE feedback] \
        {*}[chain divider_bottom rhigh $rhigh_segment $divider_segments feedback GND] \
        {*}[bank feedforward $feedforward_units SENSE feedback] ""

    lappend lines "* master bias, VREF across rppd" \
        [mos_line master pmos_unit $master_fingers bias_p bias_p VIN VIN] \
        [mos_line follower nmos_short $follower_fingers bias_p follower_gate bias_tap GND] \
        {*}[chain bias rppd $rppd_segment $bias_segments bias_tap GND] ""

    lappend lines "* forcing amplifier" \
        [mos_line amp_tail pmos_unit 1 amp_source multiplier_p VIN VIN] \
        [mos_line amp_ref pmos_unit 1 amp_diode VREF amp_source VIN] \
        [mos_line amp_fb pmos_unit 1 follower_gate bias_tap amp_source VIN] \
        [mos_line amp_load_ref nmos_unit 1 amp_diode amp_diode GND GND] \
        [mos_line amp_load_out nmos_unit 1 follower_gate amp_diode GND GND] \
        {*}[bank bias_filter $bias_filter_units follower_gate GND] ""

    lappend lines "* beta multiplier and its start-up" \
        [mos_line multiplier_source pmos_unit 1 multiplier_n multiplier_p VIN VIN] \
        [mos_line multiplier_diode_p pmos_unit 1 multiplier_p multiplier_p VIN VIN] \
        [mos_line multiplier_diode_n nmos_short 1 multiplier_n multiplier_n GND GND] \
        [mos_line multiplier_wide nmos_short $multiplier_ratio multiplier_p multiplier_n multiplier_resistor GND] \
        {*}[chain multiplier rppd $rppd_segment $multiplier_segments multiplier_resistor GND] \
        [mos_line startup_bleed bleed 1 startup GND VIN VIN] \
        [mos_line startup_sense nmos_short 2 startup multiplier_n GND GND] \
        [mos_line startup_switch nmos_short 1 multiplier_p startup multiplier_n GND] ""

    lappend lines "* adaptive copy of the load current" \
        [mos_line copy_diode nmos_copy [dict get $copy_fingers diode] copy_diode copy_diode GND GND] \
        [mos_line copy_sink nmos_copy [dict get $copy_fingers sink] copy_gate copy_diode copy_degeneration GND] \
        {*}[chain copy_degeneration rppd $rppd_segment $copy_segments copy_degeneration GND] \
        [mos_line copy_mirror pmos_unit [dict get $copy_fingers gate] copy_gate copy_gate VIN VIN] \
        [mos_line copy_tail pmos_unit [dict get $copy_fingers tail] pair_source copy_gate VIN VIN] ""

    lappend lines "* error amplifier" \
        "* The reference side of the pair folds into the cascode source, which" \
        "* is why the fb-side sink has twice the load's fingers." \
        [mos_line tail pmos_unit $tail_fingers pair_source bias_p VIN VIN] \
        [mos_line pair_fb pmos_mirror $pair_fingers diode_fb feedback pair_source VIN] \
        [mos_line pair_ref pmos_mirror $pair_fingers cascode_source VREF pair_source VIN] \
        [mos_line load_fb nmos_load $load_fingers diode_fb diode_fb GND GND] \
        [mos_line sink_fb nmos_load [expr {2 * $load_fingers}] cascode_source diode_fb GND GND] \
        [mos_line sink_ref nmos_load $load_fingers reference_source diode_fb GND GND] \
        [mos_line cascode nmos_short $cascode_fingers pass_gate cascode_gate cascode_source GND] \
        [mos_line cascode_ref nmos_short $cascode_fingers mirror_gate cascode_gate reference_source GND] \
        [mos_line mirror_diode pmos_mirror $output_fingers mirror_gate mirror_gate VIN VIN] \
        [mos_line mirror_out pmos_mirror $output_fingers pass_gate mirror_gate VIN VIN] ""

    lappend lines "* replica that sets the cascode gate, with the same adaptive current" \
        [mos_line replica_fixed pmos_mirror [dict get $replica_fingers fixed] cascode_gate bias_p VIN VIN] \
        [mos_line copy_replica pmos_unit [dict get $copy_fingers replica] cascode_gate copy_gate VIN VIN] \
        [mos_line replica_cascode nmos_short [dict get $replica_fingers cascode] cascode_gate cascode_gate replica_level GND] \
        [mos_line replica_level nmos_short [dict get $replica_fingers level] replica_level replica_level GND GND] \
        {*}[bank cascode_filter $cascode_filter_units cascode_gate GND] ""

    lappend lines "* compensation from SENSE into the cascode source" \
        {*}[bank compensation $compensation_units SENSE cascode_source] ""

    lappend lines "* sense path, the cascode in its own n-well on its source" \
        [mos_line sense_cascode pmos_short $sense_cascode_fingers sense_level sense_gate sense_drain sense_drain] \
        {*}[chain sense_resistor rppd $sense_segment $sense_segments sense_level GND] \
        [mos_line sense_amp_tail pmos_mirror [dict get $sense_amplifier_fingers tail] sense_amp_source bias_p VIN VIN] \
        [mos_line sense_amp_out pmos_unit [dict get $sense_amplifier_fingers pair] sense_gate sense_drain sense_amp_source VIN] \
        [mos_line sense_amp_ref pmos_unit [dict get $sense_amplifier_fingers pair] sense_amp_diode VOUT sense_amp_source VIN] \
        [mos_line sense_amp_diode nmos_load [dict get $sense_amplifier_fingers load] sense_amp_diode sense_amp_diode GND GND] \
        [mos_line sense_amp_sink nmos_load [dict get $sense_amplifier_fingers load] sense_gate sense_amp_diode GND GND] \
        {*}[bank sense_filter $sense_filter_units sense_gate GND] ""

    set taps [dict create]
    dict for {window below} $ladder_taps {
        dict set taps ladder_$window $below
    }
    lappend lines "* window ladder from VOUT, taps counted in segments from GND" \
        "* [join [lmap {window below} $ladder_taps {format "%s %d" $window $below}] {, }] of $ladder_segments" \
        {*}[tapped_chain ladder rhigh $rhigh_segment $ladder_segments VOUT $taps] ""

    lappend lines "* window comparators, each good line high in a good part"
    dict for {window inputs} $comparator_inputs {
        lappend lines {*}[comparator_lines $window {*}$inputs]
    }
    lappend lines ""

    lappend lines "* AND of the four good lines and the push-pull PASS driver" \
        [mos_line flag_nand_ilo nmos_short 1 flag_nand ilo_good flag_stack_1 GND] \
        [mos_line flag_nand_ihi nmos_short 1 flag_stack_1 ihi_good flag_stack_2 GND] \
        [mos_line flag_nand_vlo nmos_short 1 flag_stack_2 vlo_good flag_stack_3 GND] \
        [mos_line flag_nand_vhi nmos_short 1 flag_stack_3 vhi_good GND GND]
    foreach window {ilo ihi vlo vhi} {
        lappend lines [mos_line flag_pull_$window pmos_short 1 flag_nand ${window}_good VIN VIN]
    }
    lappend lines \
        [mos_line flag_driver_p pmos_short [dict get $driver_fingers pmos] PASS flag_nand VIN VIN] \
        [mos_line flag_driver_n nmos_short [dict get $driver_fingers nmos] PASS flag_nand GND GND] "" ".ends"

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

proc ldo::rule {title} {
    puts ""
    puts $title
    puts [string repeat - [string length $title]]
}

proc ldo::report {sizes predictions} {
    variable settings
    variable sizing_corners
    variable saturation_corners
    variable unit_size
    variable sweeps
    variable cascode_filter_units
    set inputs [dict get $settings inputs]
    set light [dict get $inputs load_current_min]
    set heavy [dict get $inputs load_current_max]
    set op [operating_point tt $sizes $light]

    rule "Devices at tt and 0.1 mA"
    puts [format "%-20s %-14s %8s %6s %7s %10s" device model "W um" "L um" fingers "Id uA"]
    dict for {name device} [dict get $op devices] {
        set size [dict get $unit_size [dict get $device unit]]
        set fingers [dict get $device fingers]
        puts [format "%-20s %-14s %8s %6s %7d %10.3f" $name [dict get $size model] \
                  [number [expr {$fingers * [dict get $size w]}]] [number [dict get $size l]] $fingers \
                  [expr {$fingers * [dict get $device point id] * 1e6}]]
    }

    rule "Passives at tt"
    set unit [dict get $sweeps tt cmim_unit_f]
    set segment [rppd_segment_ohm tt]
    puts [format "%-22s %5d segments  %8.1f kohm each half" "divider R1 = R2" \
              [dict get $sizes divider_segments] [expr {[divider_half_ohm tt $sizes] / 1e3}]]
    puts [format "%-22s %5d segments  %8.1f kohm" "bias resistor" [dict get $sizes bias_segments] \
              [expr {[dict get $sizes bias_segments] * $segment / 1e3}]]
    puts [format "%-22s %5d segments  %8.1f kohm" "multiplier resistor" [dict get $sizes multiplier_segments] \
              [expr {[dict get $sizes multiplier_segments] * $segment / 1e3}]]
    puts [format "%-22s %5d segments  %8.1f kohm" "copy degeneration" [dict get $sizes copy_segments] \
              [expr {[dict get $sizes copy_segments] * $segment / 1e3}]]
    puts [format "%-22s %5d units     %8.3f pF" "Cff" [dict get $sizes feedforward_units] \
              [expr {[dict get $sizes feedforward_units] * $unit * 1e12}]]
    puts [format "%-22s %5d units     %8.3f pF" "Cc" [dict get $sizes compensation_units] \
              [expr {[dict get $sizes compensation_units] * $unit * 1e12}]]
    puts [format "%-22s %5d units     %8.3f pF" "cascode gate filter" $cascode_filter_units \
              [expr {$cascode_filter_units * $unit * 1e12}]]
    puts [format "%-22s %5d" "K" [dict get $sizes K]]

    rule "Self-test path"
    puts [format "%-22s %5d segments  %8.2f kohm at tt" "sense resistor" [dict get $sizes sense_segments] \
              [expr {[sense_ohm tt $sizes] / 1e3}]]
    puts [format "%-22s %5d segments  %8.1f kohm at tt" "window ladder" [dict get $sizes ladder_segments] \
              [expr {[ladder_ohm tt $sizes] / 1e3}]]
    set voltages [tap_voltages $sizes]
    dict for {window below} [dict get $sizes ladder_taps] {
        puts [format "%-22s %5d segments  %8.4f V at 1.2 V" "tap $window" $below [dict get $voltages $window]]
    }
    puts [format "%-22s %5d fingers   %8s um" "sense cascode" [dict get $sizes sense_cascode_fingers] \
              [number [expr {5 * [dict get $sizes sense_cascode_fingers]}]]]
    set path [sense_point tt $sizes [dict get $inputs sense_headroom_current]]
    puts [format "%-22s %8.4f V sense level, %.4f V cascode gate at %g mA" "headroom at tt" \
              [dict get $path nodes sense_level] [dict get $path nodes sense_gate] \
              [expr {[dict get $inputs sense_headroom_current] * 1e3}]]

    rule "Predicted trip points, with 3 sigma of mismatch"
    puts [format "%-11s %16s %16s %18s %18s" corner "ilo mA" "ihi mA" "vlo V" "vhi V"]
    foreach corner $sizing_corners {
        set cells {}
        foreach window {ilo ihi vlo vhi} {
            set trip [dict get $predictions $corner trips $window]
            set spread [expr {3 * [dict get $predictions $corner trip_sigmas $window] * $trip}]
            if {$window in {ilo ihi}} {
                lappend cells [format "%16s" [format "%.3f +- %.3f" [expr {$trip * 1e3}] [expr {$spread * 1e3}]]]
            } else {
                lappend cells [format "%18s" [format "%.4f +- %.4f" $trip $spread]]
            }
        }
        puts [format "%-11s %s" $corner [join $cells " "]]
    }

    rule "OTA currents at tt"
    puts [format "%-10s %12s %12s %12s" "load mA" "fixed uA" "copy uA" "branch uA"]
    foreach load [loads] {
        set currents [dict get [operating_point tt $sizes $load] currents]
        puts [format "%-10s %12.2f %12.2f %12.2f" [number [expr {$load * 1e3}]] \
                  [expr {[dict get $currents tail] * 1e6}] [expr {[dict get $currents copy_tail] * 1e6}] \
                  [expr {[dict get $currents half] * 1e6}]]
    }

    rule "Predicted figures at 0.1 mA"
    puts [format "%-11s %9s %9s %9s %9s %9s %9s" corner "Iq uA" "test uA" "OTA mV" "div mV" "sys mV" "VOUT mV"]
    foreach corner $sizing_corners {
        set offset [dict get $predictions $corner offset]
        set total [expr {3 * hypot([dict get $offset ota], [dict get $offset divider]) \
                         + abs([dict get $offset systematic])}]
        puts [format "%-11s %9.2f %9.2f %9.2f %9.2f %9.2f %9.2f" $corner \
                  [expr {[dict get $predictions $corner iq] * 1e6}] \
                  [expr {[dict get $predictions $corner self_test] * 1e6}] \
                  [expr {3e3 * [dict get $offset ota]}] [expr {3e3 * [dict get $offset divider]}] \
                  [expr {1e3 * [dict get $offset systematic]}] [expr {1e3 * $total}]]
    }
    puts "The test column is the self-test path's share of Iq. The offsets are 3 sigma, the systematic"
    puts "offset is signed, and the VOUT column adds them as section 5.2 does."

    rule "Predicted loop on the probe that cuts the divider and Cc paths"
    puts [format "%-11s %8s %8s %9s %6s %9s %9s %11s" corner "load mA" "pm deg" "ugf MHz" cross \
              "T10k dB" "gm ratio" "pole/inner"]
    foreach corner $sizing_corners {
        foreach load [loads] {
            set loop [dict get $predictions $corner loop $load]
            set inner [dict get $loop inner_crossing]
            puts [format "%-11s %8g %8.1f %9.2f %6d %9.1f %9.3f %11s" $corner [expr {$load * 1e3}] \
                      [dict get $loop margin] [expr {[dict get $loop crossing] / 1e6}] \
                      [dict get $loop crossings] \
                      [dict get $loop gain_10k] [dict get $loop gm_ratio] \
                      [expr {$inner > 0 ? [format %.2f [expr {[dict get $loop cascode_pole] / $inner}]] : "no loop"}]]
        }
    }

    rule "Volts above Vdsat"
    set columns {}
    foreach corner $saturation_corners {
        foreach load [list $light $heavy] {
            lappend columns [list $corner $load]
        }
    }
    puts [format "%-20s %s" device [join [lmap column $columns {
        format %15s "[lindex $column 0]/[number [expr {[lindex $column 1] * 1e3}]]"}] ""]]
    foreach name [dict keys [dict get $predictions tt margins $light]] {
        if {$name eq "pass"} {
            continue
        }
        puts [format "%-20s %s" $name [join [lmap column $columns {
            format %15.3f [dict get $predictions {*}[lindex $column 0] margins [lindex $column 1] $name]}] ""]]
    }

    rule "Worst corners"
    lassign [worst $predictions iq max] corner value
    puts [format "%-30s %-11s %.2f uA" "highest Iq" $corner [expr {$value * 1e6}]]
    foreach load [loads] {
        lassign [worst $predictions [list loop $load margin] min] corner value
        puts [format "%-30s %-11s %.1f deg" "least margin at [number [expr {$load * 1e3}]] mA" $corner $value]
    }
}

# Bench parameters that the flag bench needs from the sizes
proc ldo::write_bench {path sizes} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "* Generated by sizing/ldo.tcl. Design sense ratio of the ldo, main units per sense unit."
    puts $channel ".param sense_ratio = [dict get $sizes K]"
    close $channel
}

proc ldo::write_sizes {path sizes predictions} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Generated by sizing/ldo.tcl. Sizes and predicted figures of the ldo."
    puts $channel [list set sizes $sizes]
    puts $channel [list set predictions $predictions]
    close $channel
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

proc ldo::main {arguments} {
    variable settings
    variable kit
    set options [options $arguments]
    set limits [limits [dict get $options -limits]]
    if {[catch {inputs::read [dict get $options -inputs]} inputs]} {
        fail $inputs
    }
    set settings [dict create limits $limits inputs $inputs]
    set kit [kit_mismatch]
    load_sweeps [dict get $options -sweeps]

    set sizes [size]
    set predictions [predict $sizes]
    report $sizes $predictions
    check $predictions

    schematic [dict get $options -schematic] $sizes
    write_bench [dict get $options -bench] $sizes
    write_sizes [dict get $options -sizes] $sizes $predictions
    puts ""
    puts "wrote [dict get $options -schematic], [dict get $options -bench] and [dict get $options -sizes]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ldo::main $argv} message options]} {
        if {[dict get $options -errorcode] ne "SIZING"} {
            puts stderr [dict get $options -errorinfo]
        }
        puts stderr "sizing stopped: $message"
        exit 1
    }
}
