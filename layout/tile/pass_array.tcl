# ----------------------------------------------------------------------
# pass_array.tcl  Pass PMOS array with sense fingers at its centre
# ----------------------------------------------------------------------

# The array is R rows of n pass fingers. Every second finger is mirrored
# so that neighbours share contact columns, and column k sits half a
# pitch before gate k. Even columns are sources and odd columns drains.
# The sense fingers sit in the middle of the centre row. Each sense
# drain column is shared only with an off finger, whose gate is tied to
# its own source column. Spare positions hold off fingers in pairs that
# are point-symmetric about the centre finger, so the main fingers keep
# the centroid of the sense fingers.

if {[namespace which -command finger_row::leaf_labels] eq ""} {
    source [file join [file dirname [file normalize [info script]]] finger_row.tcl]
}

namespace eval pass_array {
    namespace export schema build schematic

    # Leaves
    variable unit   pmos_unit_pass
    variable dummy  end_dummy_pass

    # Rule values in um
    variable metal1_space  0.18
    variable wide_space    0.24   ;# Mn.e, next to Metal2 or Metal3 wider than 0.39 um
    variable via_size      0.20
    variable via_side      0.005
    variable via_end       0.045

    # Wiring in um
    variable gate_width    0.30
    variable drain_strap   1.12
    variable bus_width     2.00
    variable island_width  0.60
    variable line_width    0.40

    # Device of the schematic
    variable device        sg13_hv_pmos
    variable device_size   "w=4u l=0.45u ng=1"

    # Drain net of each sense finger, in sense order
    variable sense_nets    {SENSE TAIL}
}

# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

proc pass_array::schema {} {
    dict create units count sense {1 2} rows count
}

proc pass_array::ports {parameters} {
    variable sense_nets
    concat {D G S} [lrange $sense_nets 0 [dict get $parameters sense]-1]
}

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

# Returns a dict of rows, columns and fingers. Each finger is a dict of
# role, name, row, index, drain and gate, the nets of its drain column
# and of its gate. Every source is S.
proc pass_array::placement {parameters} {
    variable sense_nets
    foreach key {units sense rows} {
        if {![dict exists $parameters $key]} {
            error "pass_array: parameter '$key' is missing"
        }
    }
    set units [dict get $parameters units]
    set sense [dict get $parameters sense]
    set rows  [dict get $parameters rows]

    if {$sense ni {1 2}} {
        error "pass_array: sense must be 1 or 2, not '$sense'"
    }
    if {![string is entier -strict $rows] || $rows < 1 || $rows % 2 == 0} {
        error "pass_array: rows must be odd, so that one row holds the centroid, not '$rows'"
    }
    if {![string is entier -strict $units] || $units < 2 || $units % 2 != 0} {
        error "pass_array: units must be even, so that the main fingers can stand\
               point-symmetric about the sense fingers, not '$units'"
    }

    # Centre row pattern
    set centre_count [expr {$sense == 1 ? 3 : 5}]
    set columns [expr {max($centre_count, ($units + $centre_count + $rows - 1) / $rows)}]
    if {$columns % 2 == 0} {
        incr columns
    }
    set middle_row [expr {($rows - 1) / 2}]
    set middle     [expr {($columns - 1) / 2}]
    set roles [dict create]
    if {$sense == 1} {
        set pattern {off sense off}
    } else {
        set pattern {off sense off sense off}
    }
    set first [expr {$middle - ($centre_count - 1) / 2}]
    foreach role $pattern {
        dict set roles [list $middle_row $first] $role
        incr first
    }

    # Spare positions, farthest from the centre first
    set spare [expr {$rows * $columns - $units - $centre_count}]
    set candidates {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set index 0} {$index < $columns} {incr index} {
            set distance [expr {($row - $middle_row) ** 2 + ($index - $middle) ** 2}]
            lappend candidates [list $distance $row $index]
        }
    }
    set candidates [lsort -integer -index 2 $candidates]
    set candidates [lsort -integer -index 1 $candidates]
    set candidates [lsort -integer -decreasing -index 0 $candidates]
    foreach candidate $candidates {
        if {$spare == 0} {
            break
        }
        lassign $candidate distance row index
        set image [list [expr {$rows - 1 - $row}] [expr {$columns - 1 - $index}]]
        if {[dict exists $roles [list $row $index]] || [dict exists $roles $image]} {
            continue
        }
        dict set roles [list $row $index] off
        dict set roles $image off
        incr spare -2
    }
    if {$spare != 0} {
        error "pass_array: $spare spare positions cannot be paired point-symmetrically"
    }

    # Sense drain columns
    set sense_columns [dict create]
    set number 0
    for {set index 0} {$index < $columns} {incr index} {
        set position [list $middle_row $index]
        if {[dict exists $roles $position] && [dict get $roles $position] eq "sense"} {
            dict set sense_columns [drain_column $index] [lindex $sense_nets $number]
            incr number
        }
    }

    # Fingers with names and nets
    set fingers {}
    set sense_number 0
    set off_number 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set index 0} {$index < $columns} {incr index} {
            set role main
            if {[dict exists $roles [list $row $index]]} {
                set role [dict get $roles [list $row $index]]
            }
            set drain D
            if {$row == $middle_row && [dict exists $sense_columns [drain_column $index]]} {
                set drain [dict get $sense_columns [drain_column $index]]
                if {$role eq "main"} {
                    error "pass_array: main finger $row $index would share the $drain column"
                }
            }
            switch -- $role {
                main  {set name main_${row}_$index; set gate G}
                sense {set name sense_[incr sense_number]; set gate G}
                off   {set name off_[incr off_number]; set gate S}
            }
            lappend fingers [dict create role $role name $name row $row index $index \
                drain $drain gate $gate]
        }
    }
    dict create rows $rows columns $columns middle_row $middle_row middle $middle \
        fingers $fingers
}

# Even fingers have the source on their left, odd ones are mirrored
proc pass_array::drain_column {index} {
    expr {$index % 2 == 0 ? $index + 1 : $index}
}

proc pass_array::source_column {index} {
    expr {$index % 2 == 0 ? $index : $index + 1}
}

# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

proc pass_array::schematic {name parameters file body} {
    variable device
    variable device_size
    set layout [placement $parameters]

    set lines {}
    foreach finger [dict get $layout fingers] {
        lappend lines [format "%-14s %-6s %-2s %-2s %s %s %s" X[dict get $finger name] \
            [dict get $finger drain] [dict get $finger gate] S $body $device $device_size]
    }

    finger_row::write_subcircuit $file "Pass array in its guard ring" [list \
        "Generated by layout/tile/pass_array.tcl for units [dict get $parameters units],\
         sense [dict get $parameters sense] and rows [dict get $parameters rows]." \
        "One line per finger, off fingers included."] \
        $name [concat [ports $parameters] $body] $lines
}

# ----------------------------------------------------------------------
# Builder
# ----------------------------------------------------------------------

proc pass_array::build {name parameters {folder .}} {
    set layout [placement $parameters]
    finger_row::new_cell pass_array $name $folder {
        draw $name $layout
    }
}

proc pass_array::draw {name layout} {
    variable unit
    variable dummy
    finger_row::internal_values pass_array {metal1_space wide_space via_size via_side via_end
                                            gate_width drain_strap bus_width island_width line_width}
    set half_via [expr {$via_size / 2}]

    # Leaf geometry
    set unit_labels  [finger_row::unit_geometry pass_array $unit]
    set dummy_labels [finger_row::leaf_labels $dummy {G}]
    lassign [dict get $unit_labels S] sx1 sy1 sx2 sy2
    lassign [dict get $unit_labels G] gx1 gy1 gx2 gy2
    lassign [dict get $dummy_labels G] tx1 ty1 tx2 ty2
    if {($tx1 + $tx2) % 2 != 0} {
        error "pass_array: gate label of '$dummy' has no centre on the grid"
    }
    if {$tx2 - $tx1 < $via_size + 2 * $via_end || $ty2 - $ty1 < $via_size + 2 * $via_end} {
        error "pass_array: tab of '$dummy' cannot hold a via"
    }
    set axis       [dict get $unit_labels axis]
    set dummy_axis [expr {($tx1 + $tx2) / 2}]

    # Pitch and edges relative to the gate centre
    set pitch       [dict get $unit_labels pitch]
    set column_half [expr {($sx2 - $sx1) / 2}]
    set pad_left    [expr {$gx1 - $axis}]
    set pad_right   [expr {$gx2 - $axis}]
    set tab_left    [expr {$tx1 - $dummy_axis}]
    if {$pitch / 2 - $column_half - $pad_right < $metal1_space} {
        error "pass_array: gate pad of '$unit' comes too close to the next column to be tied"
    }

    # Heights within a row
    set column_bottom $sy1
    set column_top    $sy2
    set gate_bottom   [expr {$gy2 + $metal1_space}]
    set gate_top      [expr {$gate_bottom + $gate_width}]
    set drain_bottom  $column_bottom
    set drain_top     [expr {$drain_bottom + $drain_strap}]
    set source_bottom [expr {$drain_top + $wide_space}]
    set source_top    $gate_top
    set row_pitch     [expr {max($gate_top + $metal1_space, $source_top + $wide_space)
                             - $column_bottom}]
    if {$source_bottom + 2 * $via_end + $via_size > $column_top} {
        error "pass_array: the drain strap leaves no room for a source via"
    }
    if {$ty1 < $source_bottom || $ty2 > $source_top} {
        error "pass_array: tab of '$dummy' is not under the source strap"
    }

    set rows     [dict get $layout rows]
    set columns  [dict get $layout columns]
    set centre_y [expr {[dict get $layout middle_row] * $row_pitch}]

    # Edges across the array
    set left_x       [expr {-$pitch}]
    set right_x      [expr {$columns * $pitch}]
    set mirror       [expr {($columns - 1) * $pitch}]
    set gate_bus_x2  [expr {$left_x + $tab_left - $metal1_space}]
    set gate_bus_x1  [expr {$gate_bus_x2 - $gate_width}]
    set drain_bus_x2 $gate_bus_x2
    set drain_bus_x1 [expr {$drain_bus_x2 - $bus_width}]
    set source_bus_x2 [expr {$drain_bus_x1 - $wide_space}]
    set source_bus_x1 [expr {$source_bus_x2 - $bus_width}]
    set bus_bottom   $drain_bottom
    set bus_top      [expr {($rows - 1) * $row_pitch + $source_top}]

    cellname create $name
    load $name -silent

    # Fingers, with gate stubs or off-finger ties
    set sense_columns [dict create]
    foreach finger [dict get $layout fingers] {
        set index [dict get $finger index]
        set x [expr {$index * $pitch}]
        set y [expr {[dict get $finger row] * $row_pitch}]
        set orientation [expr {$index % 2 == 0 ? "" : "h"}]
        finger_row::place $unit $orientation $axis $x $y [dict get $finger name]
        if {[dict get $finger role] eq "sense"} {
            dict set sense_columns [drain_column $index] [dict get $finger drain]
        }
        if {[dict get $finger gate] eq "G"} {
            finger_row::paint_rect metal1 [expr {$x + $pad_left}] [expr {$y + $gy2}] \
                [expr {$x + $pad_right}] [expr {$y + $gate_bottom}]
        } else {
            set column_x [expr {[source_column $index] * $pitch - $pitch / 2}]
            finger_row::paint_rect metal1 [expr {$column_x - $column_half}] [expr {$y + $column_top}] \
                [expr {$column_x + $column_half}] [expr {$y + $gy2}]
            finger_row::paint_rect metal1 [expr {min($x + $pad_left, $column_x - $column_half)}] \
                [expr {$y + $gy1}] \
                [expr {max($x + $pad_right, $column_x + $column_half)}] [expr {$y + $gy2}]
        }
    }

    # End dummies
    set number 0
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $row_pitch}]
        finger_row::place $dummy h $dummy_axis $left_x $y end_[incr number]
        finger_row::place $dummy "" $dummy_axis $right_x $y end_[incr number]
    }

    # Gate straps and bus
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $row_pitch}]
        finger_row::paint_rect metal1 $gate_bus_x1 [expr {$y + $gate_bottom}] \
            [expr {($columns - 1) * $pitch + $pad_right}] [expr {$y + $gate_top}]
    }
    finger_row::paint_rect metal1 $gate_bus_x1 $gate_bottom $gate_bus_x2 \
        [expr {($rows - 1) * $row_pitch + $gate_top}]

    # Source and drain straps
    set islands {}
    dict for {column net} $sense_columns {
        set x [expr {$column * $pitch - $pitch / 2}]
        lappend islands [expr {$x - $island_width / 2}] [expr {$x + $island_width / 2}]
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $row_pitch}]
        finger_row::paint_rect metal2 $source_bus_x1 [expr {$y + $source_bottom}] \
            [expr {$mirror - $source_bus_x1}] [expr {$y + $source_top}]
        if {$y == $centre_y} {
            set gap_x1 [expr {[tcl::mathfunc::min {*}$islands] - $wide_space}]
            set gap_x2 [expr {[tcl::mathfunc::max {*}$islands] + $wide_space}]
            finger_row::paint_rect metal2 $drain_bus_x1 [expr {$y + $drain_bottom}] \
                $gap_x1 [expr {$y + $drain_top}]
            finger_row::paint_rect metal2 $gap_x2 [expr {$y + $drain_bottom}] \
                [expr {$mirror - $drain_bus_x1}] [expr {$y + $drain_top}]
        } else {
            finger_row::paint_rect metal2 $drain_bus_x1 [expr {$y + $drain_bottom}] \
                [expr {$mirror - $drain_bus_x1}] [expr {$y + $drain_top}]
        }
    }

    # Column vias
    set source_via [list [expr {$source_bottom + $via_end}] [expr {$column_top - $via_end}]]
    set drain_via  [list [expr {$drain_bottom + $via_end}] [expr {$drain_top - $via_end}]]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $row_pitch}]
        for {set column 0} {$column <= $columns} {incr column} {
            set x [expr {$column * $pitch - $pitch / 2}]
            if {$column % 2 == 0} {
                lassign $source_via via_y1 via_y2
            } else {
                lassign $drain_via via_y1 via_y2
            }
            finger_row::paint_rect metal1 [expr {$x - $half_via - $via_side}] \
                [expr {$y + $via_y1 - $via_end}] \
                [expr {$x + $half_via + $via_side}] [expr {$y + $via_y2 + $via_end}]
            if {$y == $centre_y && [dict exists $sense_columns $column]} {
                finger_row::paint_rect metal2 [expr {$x - $island_width / 2}] [expr {$y + $drain_bottom}] \
                    [expr {$x + $island_width / 2}] [expr {$y + $drain_top}]
            }
            finger_row::paint_rect via1 [expr {$x - $half_via}] [expr {$y + $via_y1}] \
                [expr {$x + $half_via}] [expr {$y + $via_y2}]
        }
    }

    # End-dummy ties to the source strap, the tab centred on the dummy's axis
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $row_pitch + ($ty1 + $ty2) / 2}]
        foreach x [list $left_x $right_x] {
            finger_row::paint_rect via1 [expr {$x - $half_via}] [expr {$y - $half_via}] \
                [expr {$x + $half_via}] [expr {$y + $half_via}]
        }
    }

    # Buses at both ends
    foreach {x1 x2} [list $drain_bus_x1 $drain_bus_x2 $source_bus_x1 $source_bus_x2] {
        finger_row::paint_rect metal3 $x1 $bus_bottom $x2 $bus_top
        finger_row::paint_rect metal3 [expr {$mirror - $x2}] $bus_bottom [expr {$mirror - $x1}] $bus_top
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $row_pitch}]
        foreach {x1 x2 y1 y2} [list $drain_bus_x1 $drain_bus_x2 $drain_bottom $drain_top \
                                    $source_bus_x1 $source_bus_x2 $source_bottom $source_top] {
            finger_row::paint_rect via2 [expr {$x1 + $via_end}] [expr {$y + $y1}] \
                [expr {$x2 - $via_end}] [expr {$y + $y2}]
            finger_row::paint_rect via2 [expr {$mirror - $x2 + $via_end}] [expr {$y + $y1}] \
                [expr {$mirror - $x1 - $via_end}] [expr {$y + $y2}]
        }
    }

    # Sense lines out to the array edge, the first down and the second up
    select top cell
    lassign [box values] cell_x1 cell_y1 cell_x2 cell_y2
    select clear
    lassign $drain_via via_y1 via_y2
    set labels {}
    set number 0
    dict for {column net} $sense_columns {
        set x  [expr {$column * $pitch - $pitch / 2}]
        set x1 [expr {$x - $line_width / 2}]
        set x2 [expr {$x + $line_width / 2}]
        if {[incr number] == 1} {
            set y1 $cell_y1
            set y2 [expr {$centre_y + $drain_top}]
            set label_y1 $y1
            set label_y2 [expr {$y1 + $line_width}]
        } else {
            set y1 [expr {$centre_y + $drain_bottom}]
            set y2 $cell_y2
            set label_y1 [expr {$y2 - $line_width}]
            set label_y2 $y2
        }
        finger_row::paint_rect metal3 $x1 $y1 $x2 $y2
        finger_row::paint_rect via2 [expr {$x - $half_via}] [expr {$centre_y + $via_y1}] \
            [expr {$x + $half_via}] [expr {$centre_y + $via_y2}]
        lappend labels $net metal3 $x1 $label_y1 $x2 $label_y2
    }

    # Ports in the order D G S, then the sense drains
    set index 0
    foreach {text layer x1 y1 x2 y2} [concat \
            [list D metal3 $drain_bus_x1 $bus_bottom $drain_bus_x2 $bus_top] \
            [list G metal1 $gate_bus_x1 $gate_bottom $gate_bus_x2 \
                [expr {($rows - 1) * $row_pitch + $gate_top}]] \
            [list S metal3 $source_bus_x1 $bus_bottom $source_bus_x2 $bus_top] \
            $labels] {
        finger_row::port_label $text [incr index] $x1 $y1 $x2 $y2 $layer
    }
}
