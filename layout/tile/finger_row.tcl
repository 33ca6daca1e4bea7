# ----------------------------------------------------------------------
# finger_row.tcl  Unit fingers in a row between end dummies
# ----------------------------------------------------------------------

# Usage, in Magic after the caller has set its search path:
#     addpath layout/leaf
#     finger_row::build pmos_unit_pass_row pmos_unit_pass end_dummy_pass 1 build/mag
#
# The leaf geometry is read from the leaf labels. S and D of the unit
# cover the full Metal1 of the contact columns, G covers the gate pad,
# and G of the dummy covers its tab. The unit must be mirror symmetric
# about the centre of its G label, which is also its placement origin.

namespace eval finger_row {
    namespace export build

    # Rule values in um
    variable metal1_space   0.18
    variable rail_width     0.30
    variable tie_width      0.30
    variable via_size       0.20
    variable via_side       0.005
    variable via_end        0.045
    variable strap_width    0.30
    variable strap_overhang 0.25
}

# ----------------------------------------------------------------------
# Leaf lookup
# ----------------------------------------------------------------------

proc finger_row::find_leaf {cell} {
    foreach folder [path search] {
        set file [file join $folder $cell.mag]
        if {[file exists $file]} {
            return $file
        }
    }
    error "finger_row: leaf cell '$cell' is not in the search path ([path search])"
}

# Label rectangles of a leaf in internal units, keyed by label text
proc finger_row::leaf_labels {cell wanted} {
    find_leaf $cell
    load $cell -silent
    select top cell
    select clear
    select area labels
    set texts {}
    set boxes {}
    catch {set texts [setlabel text]}
    catch {set boxes [setlabel box]}
    select clear

    set found [dict create]
    foreach text $texts rect $boxes {
        if {![dict exists $found $text]} {
            dict set found $text $rect
        }
    }
    foreach text $wanted {
        if {![dict exists $found $text]} {
            error "finger_row: leaf cell '$cell' has no label $text"
        }
    }
    return $found
}

# Labels of a unit finger with its gate axis and pitch. The unit must
# be mirror symmetric about the centre of its gate label, with contact
# columns half a pitch to each side.
proc finger_row::unit_geometry {tiler unit} {
    set labels [leaf_labels $unit {S D G}]
    lassign [dict get $labels S] sx1 sy1 sx2 sy2
    lassign [dict get $labels D] dx1 dy1 dx2 dy2
    lassign [dict get $labels G] gx1 gy1 gx2 gy2
    if {($gx1 + $gx2) % 2 != 0} {
        error "$tiler: gate label of '$unit' has no centre on the grid"
    }
    set axis [expr {($gx1 + $gx2) / 2}]
    if {$sx1 + $dx2 != 2 * $axis || $sx2 + $dx1 != 2 * $axis
            || $sy1 != $dy1 || $sy2 != $dy2} {
        error "$tiler: S and D of '$unit' are not mirror images about its gate"
    }
    set pitch [expr {$dx1 - $sx1}]
    if {$pitch % 2 != 0 || $sx1 + $sx2 != 2 * $axis - $pitch} {
        error "$tiler: contact columns of '$unit' are not half a pitch from its gate"
    }
    dict set labels axis  $axis
    dict set labels pitch $pitch
    return $labels
}

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

# Sets each named value of a tiler's namespace, given there in um, as a
# local variable of the caller in internal units of 0.005 um
proc finger_row::internal_values {tiler names} {
    foreach name $names {
        upvar 1 $name value
        set value [expr {round([set ::${tiler}::$name] * 200)}]
    }
}

proc finger_row::paint_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc finger_row::place {cell orientation axis x {y 0} {instance ""}} {
    box 0 0 0 0
    if {$orientation eq ""} {
        set placed [getcell $cell child $axis 0 parent $x $y]
    } else {
        set placed [getcell $cell $orientation child $axis 0 parent $x $y]
    }
    if {$placed eq ""} {
        error "finger_row: cell '$cell' could not be placed"
    }
    if {$instance ne ""} {
        identify $instance
        set placed $instance
    }
    return $placed
}

proc finger_row::port_label {text index x1 y1 x2 y2 {layer metal1}} {
    box values $x1 $y1 $x2 $y2
    label $text c $layer
    port make $index
}

# ----------------------------------------------------------------------
# New cells
# ----------------------------------------------------------------------

# Runs a tiler's drawing script in the caller's frame, in internal
# units, and saves the new cell under folder. Every tiler builds its
# cell through this step.
proc finger_row::new_cell {tiler name folder script} {
    # Magic started without the kit's tech file reports a CIF scale of 1
    if {round(1.0 / [cif scale out]) != 200} {
        error "$tiler: Magic's internal grid is not 0.005 um, is the ihp-sg13g2 tech loaded?"
    }
    if {[cellname list exists $name] ne "0"} {
        error "$tiler: cell '$name' is already loaded"
    }
    if {![file isdirectory $folder]} {
        error "$tiler: no folder $folder to save $name in"
    }

    set saved_units [units]
    units internal
    # A stale copy on the search path would be loaded in place of the new cell
    set file [file join $folder $name.mag]
    file delete $file

    try {
        uplevel 1 $script
        box 0 0 0 0
        cellname filepath $name [file normalize $folder]
        save
        if {![file exists $file]} {
            error "$tiler: $file was not written"
        }
    } finally {
        units {*}$saved_units
    }
    return $name
}

# Writes a subcircuit under a ruled banner, the notes as comments
# between banner and subcircuit. Every tiler writes its schematic
# through this step.
proc finger_row::write_subcircuit {file title notes name ports lines} {
    set rule "* [string repeat - 70]"
    set text [list $rule "* [file tail $file]  $title" $rule ""]
    foreach note $notes {
        lappend text "* $note"
    }
    lappend text "" ".subckt $name [join $ports]"
    foreach line $lines {
        lappend text [string trimright $line]
    }
    lappend text ".ends"

    set channel [open $file w]
    puts $channel [join $text \n]
    close $channel
    return $file
}

# ----------------------------------------------------------------------
# Row builder
# ----------------------------------------------------------------------

proc finger_row::build {name unit dummy count {folder .}} {
    if {![string is integer -strict $count] || $count < 1} {
        error "finger_row: count must be a positive integer, not '$count'"
    }
    new_cell finger_row $name $folder {
        draw_row $name $unit $dummy $count
    }
}

proc finger_row::draw_row {name unit dummy count} {
    # Rule values in internal units
    internal_values finger_row {metal1_space rail_width tie_width via_size via_side
                                via_end strap_width strap_overhang}

    # Leaf geometry
    set unit_labels  [unit_geometry finger_row $unit]
    set dummy_labels [leaf_labels $dummy {G}]
    lassign [dict get $unit_labels S] sx1 sy1 sx2 sy2
    lassign [dict get $unit_labels G] gx1 gy1 gx2 gy2
    lassign [dict get $dummy_labels G] tx1 ty1 tx2 ty2
    if {($tx1 + $tx2) % 2 != 0} {
        error "finger_row: gate label of '$dummy' has no centre on the grid"
    }
    set axis       [dict get $unit_labels axis]
    set pitch      [dict get $unit_labels pitch]
    set dummy_axis [expr {($tx1 + $tx2) / 2}]

    # Column, pad and tab edges relative to the gate centre
    set column_left  [expr {$sx1 - $axis}]
    set column_right [expr {$sx2 - $axis}]
    set pad_left     [expr {$gx1 - $axis}]
    set pad_right    [expr {$gx2 - $axis}]
    set tab_left     [expr {$tx1 - $dummy_axis}]
    set tab_right    [expr {$tx2 - $dummy_axis}]

    cellname create $name
    load $name -silent

    # Unit fingers, every second one mirrored
    for {set i 0} {$i < $count} {incr i} {
        set orientation [expr {$i % 2 == 0 ? "" : "h"}]
        place $unit $orientation $axis [expr {$i * $pitch}]
    }

    # End dummies at the next gate positions
    set left_x  [expr {-$pitch}]
    set right_x [expr {$count * $pitch}]
    place $dummy h $dummy_axis $left_x
    place $dummy "" $dummy_axis $right_x

    # Gate strap
    set bar_x1 $pad_left
    set bar_x2 [expr {($count - 1) * $pitch + $pad_right}]
    paint_rect metal1 $bar_x1 $gy1 $bar_x2 $gy2

    # Source rail below the columns
    set rail_y2 [expr {$sy1 - $metal1_space}]
    set rail_y1 [expr {$rail_y2 - $rail_width}]
    set tie_size [expr {min($tie_width, $tab_right - $tab_left)}]
    set left_tie_x1  [expr {$left_x - $tab_right}]
    set left_tie_x2  [expr {$left_tie_x1 + $tie_size}]
    set right_tie_x2 [expr {$right_x + $tab_right}]
    set right_tie_x1 [expr {$right_tie_x2 - $tie_size}]
    if {$left_tie_x2 + $metal1_space > $column_left} {
        error "finger_row: dummy tie of '$dummy' comes too close to the end column"
    }
    paint_rect metal1 $left_tie_x1 $rail_y1 $right_tie_x2 $rail_y2

    # Dummy ties up to the tabs
    paint_rect metal1 $left_tie_x1 $rail_y2 $left_tie_x2 $ty1
    paint_rect metal1 $right_tie_x1 $rail_y2 $right_tie_x2 $ty1

    # Source columns down to the rail
    for {set k 0} {$k <= $count} {incr k 2} {
        set x [expr {$k * $pitch}]
        paint_rect metal1 [expr {$x + $column_left}] $rail_y2 \
            [expr {$x + $column_right}] $sy1
    }

    # Drain vias and strap
    set half_via [expr {$via_size / 2}]
    set via_y    [expr {($sy1 + $sy2) / 2}]
    set vias {}
    for {set k 1} {$k <= $count} {incr k 2} {
        lappend vias [expr {$k * $pitch + ($column_left + $column_right) / 2}]
    }
    foreach x $vias {
        paint_rect metal1 [expr {$x - $half_via - $via_side}] \
            [expr {$via_y - $half_via - $via_end}] \
            [expr {$x + $half_via + $via_side}] \
            [expr {$via_y + $half_via + $via_end}]
    }
    set strap_y1 [expr {$via_y - $strap_width / 2}]
    set strap_y2 [expr {$strap_y1 + $strap_width}]
    paint_rect metal2 [expr {[lindex $vias 0] - $strap_overhang}] $strap_y1 \
        [expr {[lindex $vias end] + $strap_overhang}] $strap_y2
    foreach x $vias {
        paint_rect via1 [expr {$x - $half_via}] [expr {$via_y - $half_via}] \
            [expr {$x + $half_via}] [expr {$via_y + $half_via}]
    }

    # Ports in the order D G S
    set drain_x [lindex $vias 0]
    port_label D 1 [expr {$drain_x - $half_via - $via_side}] \
        [expr {$via_y - $half_via - $via_end}] \
        [expr {$drain_x + $half_via + $via_side}] \
        [expr {$via_y + $half_via + $via_end}]
    port_label G 2 $bar_x1 $gy1 $bar_x2 $gy2
    port_label S 3 $left_tie_x1 $rail_y1 $right_tie_x2 $rail_y2
}
