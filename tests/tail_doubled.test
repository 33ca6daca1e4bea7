# ----------------------------------------------------------------------
# tail_doubled.test  Planted tail fault against the Iq row
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root sizing toml.tcl]

set scratch  [scratch_folder tail_doubled]
set patch    [file join $root tests faults tail_doubled.patch]
set sweeps   [file join $root build sizing sweep]
set built    [file join $root build sizing ldo.spice]
set limits   [toml::read [file join $root signoff ldo.limits.toml]]
set iq_limit [dict get [lindex [lmap spec [dict get $limits spec] {
    if {[dict get $spec name] ne "iq"} continue
    set spec
}] 0] max]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Fingers of the tail bank in a written schematic
proc tail_fingers {netlist} {
    if {![regexp -line {^Xtail\s.*\sng=(\d+)} [read_text $netlist] -> fingers]} {
        error "no tail bank in $netlist"
    }
    return $fingers
}

# Iq in uA of a schematic at one corner of the limits table at 0.1 mA
proc corner_iq {netlist corner folder} {
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    set sections [list cornerMOShv.lib mos_[dict get $corner process] \
                       cornerRES.lib res_$res cornerCAP.lib cap_$cap]
    set log [ngspice_log $folder [regulator_deck "tail_doubled Iq" $netlist $sections \
        [dict get $corner temp] [dict get $corner vdd] {
            "op"
            "let iq_ua = (-i(Vsupply) - i(Vload)) * 1e6"
            "echo \"iq_ua = $&iq_ua\""
        }]]
    return [figure $log iq_ua]
}

# ----------------------------------------------------------------------
# Fault in a copy of the sizing script
# ----------------------------------------------------------------------

test tail_doubled_applies {the patch applies to a copy and doubles the tail bank alone} -body {
    if {![file exists $built] || ![file isdirectory $sweeps]} {
        error "no built schematic or sweeps, run make netlist first"
    }
    set copy [file join $scratch project]
    file mkdir $copy
    file copy [file join $root sizing] [file join $copy sizing]
    file mkdir [file join $copy signoff]
    file copy [file join $root signoff ldo.limits.toml] [file join $copy signoff]
    exec patch -d $copy -p1 -i $patch
    exec [info nameofexecutable] [file join $copy sizing ldo.tcl] \
        -limits [file join $copy signoff ldo.limits.toml] \
        -inputs [file join $copy sizing ldo.inputs] \
        -sweeps $sweeps \
        -schematic [file join $scratch faulty.spice] \
        -sizes [file join $scratch faulty_sizes.tcl]
    list [expr {[tail_fingers [file join $scratch faulty.spice]] == 2 * [tail_fingers $built]}] \
         [regexp -all {sg13_hv_} [read_text [file join $scratch faulty.spice]]] \
         [regexp -all {sg13_hv_} [read_text $built]]
} -match glob -result {1 * *}

# The design's Iq sits near 26 uA at the fast corners, and doubling the
# fixed tail of 4.7 uA adds about 10 uA, so the fault is caught only
# once the later blocks add their current.
test tail_doubled_caught {the doubled tail lifts Iq over the iq row at some corner} -body {
    set greatest 0.0
    set worst ""
    foreach corner [dict get $limits corner] {
        set iq [corner_iq [file join $scratch faulty.spice] $corner \
                    [file join $scratch [dict get $corner name]]]
        if {$iq > $greatest} {
            set greatest $iq
            set worst [dict get $corner name]
        }
    }
    puts "tail_doubled: greatest Iq [format %.2f $greatest] uA at $worst, limit $iq_limit uA"
    expr {$greatest > $iq_limit}
} -result 1

file delete -force $scratch
cleanupTests
