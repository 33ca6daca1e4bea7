# ----------------------------------------------------------------------
# inputs.tcl  Reader of the sizing input table
# ----------------------------------------------------------------------

namespace eval inputs {

    # Unit of each known input, and the scale of each unit to SI
    variable kinds {
        load_capacitance F      reference_voltage V
        load_current_min A      load_current_mid A      load_current_max A
        trip_current_low A      trip_current_high A
        trip_voltage_low V      trip_voltage_high V
        iq_budget A             saturation_margin V
        ota_offset_budget V     divider_offset_budget V
        ladder_current A        sense_headroom_current A
        pass_drive_max V        divider_current A
        divider_area_min um2    feedforward_ratio x
        fb_wiring_capacitance F multiplier_current A
        multiplier_ratio x      cascode_gm_ratio_max x
        cascode_pole_factor x   compensation_min F
        compensation_max F      bias_current A
        margin_target deg       margin_tolerance deg
    }

    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1 k 1e3 M 1e6}
}

# ----------------------------------------------------------------------
# One value with its unit
# ----------------------------------------------------------------------

proc inputs::scale {name number unit} {
    variable kinds
    variable prefixes
    set kind [dict get $kinds $name]
    if {$kind in {x um2 deg}} {
        if {$unit ne $kind} {
            error "input $name: unit '$unit' given, '$kind' expected"
        }
        return $number
    }
    if {![regexp {^(f|p|n|u|m|k|M)?(A|V|F)$} $unit -> prefix base] || $base ne $kind} {
        error "input $name: unit '$unit' given, a unit of $kind expected"
    }
    return [expr {$number * [dict get $prefixes $prefix]}]
}

# ----------------------------------------------------------------------
# Whole table
# ----------------------------------------------------------------------

proc inputs::read {path} {
    variable kinds
    if {![file readable $path]} {
        error "inputs: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            error "$path:$number: name, number and unit expected in '$line'"
        }
        lassign $words name number_text unit
        if {![dict exists $kinds $name]} {
            error "$path:$number: unknown input '$name'"
        }
        if {[dict exists $values $name]} {
            error "$path:$number: input '$name' given twice"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $number_text]} {
            error "$path:$number: '$number_text' is not a number"
        }
        if {[catch {scale $name $number_text $unit} value]} {
            error "$path:$number: $value"
        }
        dict set values $name $value
    }

    foreach name [dict keys $kinds] {
        if {![dict exists $values $name]} {
            error "$path: input '$name' is missing"
        }
    }
    return $values
}
