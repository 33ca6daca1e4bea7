# ----------------------------------------------------------------------
# cap_array.tcl  Grid of MIM units with plate straps
# ----------------------------------------------------------------------

foreach needed {finger_row guard_ring} {
    if {![namespace exists ::$needed]} {
        source [file join [file dirname [file normalize [info script]]] $needed.tcl]
    }
}

namespace eval cap_array {
    namespace export schema build schematic

    variable unit mim_unit
}

# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

proc cap_array::schema {} {
    dict create rows count columns count
}

# ----------------------------------------------------------------------
# Unit geometry
# ----------------------------------------------------------------------

# Label boxes of the unit in internal units, and its bounding box
proc cap_array::unit_geometry {} {
    variable unit
    set labels [finger_row::leaf_labels $unit {TOP BOTTOM}]
    load $unit -silent
    select top cell
    set bounds [box values]
    select clear
    list [dict get $labels TOP] $bounds
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

proc cap_array::build {name parameters folder} {
    variable unit
    set rows    [dict get $parameters rows]
    set columns [dict get $parameters columns]

    finger_row::new_cell cap_array $name $folder {
        lassign [unit_geometry] top bounds
        lassign $top    tx1 ty1 tx2 ty2
        lassign $bounds bx1 by1 bx2 by2

        # The Metal5 margin of one unit is Mim.c, and neighbours share it
        set margin [expr {round([guard_ring::rule Mim.c] * 200)}]
        set space  [expr {round([guard_ring::rule Mim.b] * 200)}]
        set pitch_x [expr {$bx2 - $bx1 - 2 * $margin + $space}]
        set pitch_y [expr {$by2 - $by1 - 2 * $margin + $space}]
        if {$tx2 - $tx1 + $space != $pitch_x || $ty2 - $ty1 + $space != $pitch_y} {
            error "cap_array: TOP of $unit does not span its MIM, as this tiler expects"
        }

        cellname create $name
        load $name -silent

        # Units
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                box 0 0 0 0
                getcell $unit child 0 0 parent \
                    [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]
                identify unit_${row}_$column
            }
        }

        # Top plate strap over every unit
        set right [expr {($columns - 1) * $pitch_x}]
        set upper [expr {($rows - 1) * $pitch_y}]
        box values $tx1 $ty1 [expr {$right + $tx2}] [expr {$upper + $ty2}]
        paint metal6
        label TOP c metal6
        port make 1

        # Bottom plate strap along the left margin
        box values $bx1 $by1 [expr {$bx1 + $margin}] [expr {$upper + $by2}]
        paint metal5
        label BOTTOM c metal5
        port make 2
    }
}

# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

# Each unit is its own cap_cmim line, so that LVS sums the same units
proc cap_array::schematic {name parameters file body} {
    variable unit
    set rows    [dict get $parameters rows]
    set columns [dict get $parameters columns]

    set saved_units [units]
    units internal
    try {
        lassign [lindex [unit_geometry] 0] x1 y1 x2 y2
    } finally {
        units {*}$saved_units
    }
    set width  [format %g [expr {($x2 - $x1) / 200.0}]]
    set length [format %g [expr {($y2 - $y1) / 200.0}]]

    set lines {}
    lappend lines "* [string repeat - 70]"
    lappend lines "* $name.spice  $rows by $columns MIM units of $width by $length um"
    lappend lines "* [string repeat - 70]"
    lappend lines "* Written by layout/tile/cap_array.tcl from the cell's parameter list."
    lappend lines ""
    lappend lines ".subckt $name TOP BOTTOM $body"
    set index 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            incr index
            lappend lines "XC$index TOP BOTTOM cap_cmim w=${width}u l=${length}u"
        }
    }
    lappend lines ".ends"

    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    return $file
}
