# ----------------------------------------------------------------------
# tail_doubled.test  Planted tail faults against the Iq row
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root sizing toml.tcl]

set scratch  [scratch_folder tail_doubled]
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

# Sizes a patched copy of the project and returns the schematic it
# writes. Every output goes to the scratch folder, because the script's
# defaults would overwrite the project's own build.
proc faulty_schematic {name patch} {
    if {![file exists $::built] || ![file isdirectory $::sweeps]} {
        error "no built schematic or sweeps, run make netlist first"
    }
    set folder [file join $::scratch $name]
    set copy   [file join $folder project]
    file mkdir [file join $copy signoff]
    file copy [file join $::root sizing] [file join $copy sizing]
    file copy [file join $::root signoff ldo.limits.toml] [file join $copy signoff]
    exec patch -d $copy -p1 -i [file join $::root tests faults $patch]
    exec [info nameofexecutable] [file join $copy sizing ldo.tcl] \
        -limits    [file join $copy signoff ldo.limits.toml] \
        -inputs    [file join $copy sizing ldo.inputs] \
        -sweeps    $::sweeps \
        -schematic [file join $folder faulty.spice] \
        -bench     [file join $folder faulty_bench.spice] \
        -sizes     [file join $folder faulty_sizes.tcl]
    return [file join $folder faulty.spice]
}

# Lines of a netlist without its comments and blank lines
proc netlist_lines {netlist} {
    lmap line [split [read_text $netlist] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} continue
        set line
    }
}

# Banks whose lines differ between two written schematics, each with
# its width ratio and finger ratio. Any other difference is an error.
proc changed_banks {healthy faulty} {
    set before [netlist_lines $healthy]
    set after  [netlist_lines $faulty]
    if {[llength $before] != [llength $after]} {
        error "[file tail $faulty] has [llength $after] lines where [file tail $healthy] has [llength $before]"
    }
    set pattern {^X(\w+)(\s.*\s)w=([0-9.]+)u (l=\S+) ng=(\d+)$}
    set changed {}
    foreach old $before new $after {
        if {$old eq $new} {
            continue
        }
        if {![regexp $pattern $old -> name nets width length fingers]
                || ![regexp $pattern $new -> new_name new_nets new_width new_length new_fingers]
                || [list $name $nets $length] ne [list $new_name $new_nets $new_length]} {
            error "[file tail $faulty] differs beyond the size of one bank: $new"
        }
        lappend changed $name [expr {double($new_width) / $width}] [expr {double($new_fingers) / $fingers}]
    }
    return $changed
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
    # A solution from ngspice's transient fallback can print a supply
    # current that its node voltages do not give, so it is refused.
    if {[string match "*Transient op started*" $log]} {
        error "operating point at [dict get $corner name] came from the transient fallback"
    }
    set iq [figure $log iq_ua]
    if {$iq <= 0} {
        error "Iq of $iq uA at [dict get $corner name] is no supply current"
    }
    return $iq
}

# Greatest Iq of a schematic over the corners of the limits table, with
# its corner. Every corner's figure is printed.
proc greatest_iq {name netlist} {
    set greatest 0.0
    set worst    ""
    foreach corner [dict get $::limits corner] {
        set corner_name [dict get $corner name]
        set iq [corner_iq $netlist $corner [file join $::scratch $name $corner_name]]
        puts [format "%-20s %-16s %7.3f uA" $name $corner_name $iq]
        if {$iq > $greatest} {
            set greatest $iq
            set worst    $corner_name
        }
    }
    puts [format "%-20s greatest %.3f uA at %s, limit %s uA" $name $greatest $worst $::iq_limit]
    list $greatest $worst
}

# ----------------------------------------------------------------------
# Bank comparison
# ----------------------------------------------------------------------

test tail_banks_same {a netlist against itself changes no bank} -body {
    changed_banks [file join $cases tail_banks.spice] [file join $cases tail_banks.spice]
} -result {}

test tail_banks_doubled {a doubled bank is named with its ratios} -body {
    changed_banks [file join $cases tail_banks.spice] [file join $cases tail_banks_doubled.spice]
} -result {tail 2.0 2.0}

test tail_banks_halved {the same two netlists in the other order give the halving} -body {
    changed_banks [file join $cases tail_banks_doubled.spice] [file join $cases tail_banks.spice]
} -result {tail 0.5 0.5}

test tail_banks_gate_moved {a bank on another net fails} -body {
    changed_banks [file join $cases tail_banks.spice] [file join $cases tail_banks_gate_moved.spice]
} -returnCodes error -match glob -result {*differs beyond the size of one bank*}

test tail_banks_added {a bank more fails} -body {
    changed_banks [file join $cases tail_banks.spice] [file join $cases tail_banks_added.spice]
} -returnCodes error -match glob -result {*has 4 lines where*has 3*}

test tail_banks_garbled {a bank without its finger count fails} -body {
    changed_banks [file join $cases tail_banks.spice] [file join $cases tail_banks_garbled.spice]
} -returnCodes error -match glob -result {*differs beyond the size of one bank*}

test tail_banks_missing {a missing netlist fails} -body {
    changed_banks [file join $cases tail_banks.spice] [file join $cases tail_banks_none.spice]
} -returnCodes error -match glob -result {*tail_banks_none.spice*}

# ----------------------------------------------------------------------
# Healthy schematic
# ----------------------------------------------------------------------

test tail_healthy_met {the built schematic meets the iq row at every corner} -body {
    if {![file exists $built]} {
        error "no built schematic, run make netlist first"
    }
    lassign [greatest_iq healthy $built] greatest
    expr {$greatest <= $iq_limit}
} -result 1

# ----------------------------------------------------------------------
# Fixed tail doubled
# ----------------------------------------------------------------------

test tail_doubled_applies {the patch applies to a copy and doubles the tail bank alone} -body {
    set faulty [faulty_schematic tail_doubled tail_doubled.patch]
    changed_banks $built $faulty
} -result {tail 2.0 2.0}

# The design's Iq sits near 36 uA at the fast corners, and doubling the
# fixed tail of 4.7 uA adds about 10 uA, two branches of the OTA.
test tail_doubled_caught {the doubled tail lifts Iq over the iq row at some corner} -body {
    lassign [greatest_iq tail_doubled [file join $scratch tail_doubled faulty.spice]] greatest
    expr {$greatest > $iq_limit}
} -result 1

# ----------------------------------------------------------------------
# Whole tail doubled, fixed tail and adaptive copy together
# ----------------------------------------------------------------------

test tail_whole_doubled_applies {the patch applies to a copy and doubles the two tail banks alone} -body {
    set faulty [faulty_schematic tail_whole_doubled tail_whole_doubled.patch]
    changed_banks $built $faulty
} -result {copy_tail 2.0 2.0 tail 2.0 2.0}

# Doubling the adaptive copy as well adds about 4 uA more at the fast
# corners, which brings ff_hot onto the limit itself.
test tail_whole_doubled_caught {the doubled whole tail lifts Iq over the iq row at some corner} -body {
    lassign [greatest_iq tail_whole_doubled [file join $scratch tail_whole_doubled faulty.spice]] greatest
    expr {$greatest > $iq_limit}
} -result 1

file delete -force $scratch
cleanupTests
