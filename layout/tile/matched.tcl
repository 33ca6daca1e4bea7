# ----------------------------------------------------------------------
# matched.tcl  Rows of matched fingers for mirrors and pairs
# ----------------------------------------------------------------------

# The mirror and pair tilers describe a cell as rows of device letters,
# each row with the type of its first contact column, S or D. Every
# second finger is mirrored, so the columns alternate between source and
# drain, and a drain column between two fingers belongs to one device.
# Each row ends in a full unit finger on each side with its gate on the
# source net, so that every active finger sees the same diffusion and
# poly on both sides. All sources are one net.
#
# Each row has a source rail below, one Metal2 drain strap per device
# across the diffusion, and one gate strap per gate net above the pads,
# the first on Metal1 and the second on Metal2. Every strap runs left to
# a Metal3 line of its net in a bank beside the rows, which holds the
# ports.

foreach needed {finger_row} {
    if {![namespace exists ::$needed]} {
        source [file join [file dirname [file normalize [info script]]] $needed.tcl]
    }
}

namespace eval matched {
    namespace export check schematic build

    # Leaf, model and size of each device type
    variable kinds {
        nmos  {nmos_unit  sg13_hv_nmos  {w=2u l=20u ng=1}}
        pmos  {pmos_unit  sg13_hv_pmos  {w=5u l=2u ng=1}}
    }

    # Rule values in um
    variable metal1_space  0.18   ;# M1.b
    variable metal2_space  0.21   ;# Mn.b
    variable wide_space    0.24   ;# Mn.e, next to Metal3 wider than 0.39 um
    variable via_size      0.20
    variable via_side      0.005
    variable via_end       0.045

    # Wiring in um
    variable rail_width    0.30
    variable strap_width   0.30
    variable landing_width 0.50   ;# Metal2 under a Via1 and Via2 stack, for Mn.d
    variable line_width    0.40
}

# ----------------------------------------------------------------------
# Columns and fingers
# ----------------------------------------------------------------------

# A layout is a dict of kind, devices (letters in order), drains and
# gates (dicts from letter to net), ports (nets in port order) and rows.
# Each row is a dict of edge, the type of column 1, and fingers.
# Positions 0 and n + 1 of a row of n fingers hold the end dummies, and
# column k lies between positions k - 1 and k.
proc matched::column_type {edge column} {
    if {($column - 1) % 2 == 0} {
        return $edge
    }
    expr {$edge eq "S" ? "D" : "S"}
}

# Nets of the columns of a row, from column 0 to column n + 2
proc matched::column_nets {layout row} {
    set fingers [dict get $row fingers]
    set count   [llength $fingers]
    set nets {S}
    for {set column 1} {$column <= $count + 1} {incr column} {
        if {[column_type [dict get $row edge] $column] eq "S"} {
            lappend nets S
            continue
        }
        set left  [lindex $fingers $column-2]
        set right [lindex $fingers $column-1]
        if {$column > 1 && $column <= $count && $left ne $right} {
            error "matched: drain column $column joins devices $left and $right"
        }
        set device [expr {$column > 1 ? $left : $right}]
        lappend nets [dict get $layout drains $device]
    }
    lappend nets S
}

# Every finger of the layout as a dict of name, role, row, position,
# mirrored and its drain, gate and source nets
proc matched::fingers {layout} {
    set found {}
    set number [dict create end 0]
    set row_number 0
    foreach row [dict get $layout rows] {
        set nets  [column_nets $layout $row]
        set count [llength [dict get $row fingers]]
        for {set position 0} {$position <= $count + 1} {incr position} {
            set mirrored [expr {[column_type [dict get $row edge] $position] eq "D"}]
            set left  [lindex $nets $position]
            set right [lindex $nets $position+1]
            set drain  [expr {$mirrored ? $left : $right}]
            set source [expr {$mirrored ? $right : $left}]
            if {$position == 0 || $position == $count + 1} {
                set role end
                set gate S
            } else {
                set role [lindex [dict get $row fingers] $position-1]
                set gate [dict get $layout gates $role]
            }
            dict incr number $role
            lappend found [dict create name ${role}_[dict get $number $role] role $role \
                row $row_number position $position mirrored $mirrored \
                drain $drain gate $gate source $source]
        }
        incr row_number
    }
    return $found
}

# Refuses a layout whose drains would short or whose device centroids,
# counted in finger positions and rows, differ
proc matched::check {layout} {
    set sums [dict create]
    foreach finger [fingers $layout] {
        set role [dict get $finger role]
        if {$role eq "end"} {
            continue
        }
        dict lappend sums $role [list [dict get $finger position] [dict get $finger row]]
    }
    foreach device [dict get $layout devices] {
        if {![dict exists $sums $device]} {
            error "matched: device $device has no finger"
        }
    }
    set reference {}
    foreach device [dict get $layout devices] {
        set count [llength [dict get $sums $device]]
        set x 0
        set y 0
        foreach item [dict get $sums $device] {
            incr x [lindex $item 0]
            incr y [lindex $item 1]
        }
        # Centroids compared as fractions, so that no rounding enters
        if {$reference eq {}} {
            set reference [list $device $x $y $count]
            continue
        }
        lassign $reference first first_x first_y first_count
        if {$x * $first_count != $first_x * $count || $y * $first_count != $first_y * $count} {
            error "matched: devices $first and $device do not share a centroid in this placement"
        }
    }
    return $layout
}

# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

# Writes the subcircuit with one line per finger, end dummies included
proc matched::schematic {name layout file body title notes} {
    variable kinds
    check $layout
    lassign [dict get $kinds [dict get $layout kind]] leaf model size

    set lines {}
    foreach finger [fingers $layout] {
        lappend lines [format "%-8s %-3s %-3s %-2s %s %s %s" X[dict get $finger name] \
            [dict get $finger drain] [dict get $finger gate] [dict get $finger source] \
            $body $model $size]
    }
    finger_row::write_subcircuit $file $title $notes $name \
        [concat [dict get $layout ports] $body] $lines
}

# ----------------------------------------------------------------------
# Builder
# ----------------------------------------------------------------------

proc matched::build {name layout {folder .}} {
    check $layout
    finger_row::new_cell matched $name $folder {
        draw $name $layout
    }
}

proc matched::draw {name layout} {
    variable kinds
    finger_row::internal_values matched {metal1_space metal2_space wide_space via_size via_side
                                         via_end rail_width strap_width landing_width line_width}
    set half_via [expr {$via_size / 2}]
    set cut_x    [expr {$half_via + $via_side}]
    set cut_y    [expr {$half_via + $via_end}]

    # Leaf geometry
    set leaf [lindex [dict get $kinds [dict get $layout kind]] 0]
    set labels [finger_row::unit_geometry matched $leaf]
    lassign [dict get $labels S] sx1 sy1 sx2 sy2
    lassign [dict get $labels G] gx1 gy1 gx2 gy2
    set axis        [dict get $labels axis]
    set pitch       [dict get $labels pitch]
    set column_half [expr {($sx2 - $sx1) / 2}]
    set pad_left    [expr {$gx1 - $axis}]
    set pad_right   [expr {$gx2 - $axis}]
    set pad_centre  [expr {($gy1 + $gy2) / 2}]

    # Heights within a row
    set rail_top    [expr {$sy1 - $metal1_space}]
    set rail_bottom [expr {$rail_top - $rail_width}]
    set gate_bands  {}
    set bottom      [expr {$gy2 + $metal1_space}]
    foreach layer {metal1 metal2} {
        lappend gate_bands [list $layer $bottom [expr {$bottom + $strap_width}]]
        set bottom [expr {$bottom + $strap_width + $wide_space}]
    }

    # Drain straps between the rail's landing and the gate pads, each
    # with its Via1 pad on the contact column
    set lowest  [expr {max($rail_top + $metal2_space + $strap_width / 2, $sy1 + $cut_y)}]
    set highest [expr {min($gy1 - $metal2_space - $strap_width / 2, $sy2 - $cut_y)}]

    # Bank lines, nearest the rows first
    set bank_right [expr {-$pitch / 2 - $column_half - $wide_space}]
    set lines [dict create]
    set x2 $bank_right
    foreach net [dict get $layout ports] {
        dict set lines $net [list [expr {$x2 - $line_width}] $x2]
        set x2 [expr {$x2 - $line_width - $wide_space}]
    }

    cellname create $name
    load $name -silent

    set fingers [fingers $layout]
    set row_y 0
    set row_number 0
    set landings {}
    foreach row [dict get $layout rows] {
        set count  [llength [dict get $row fingers]]
        set nets   [column_nets $layout $row]
        set devices {}
        foreach device [dict get $layout devices] {
            if {$device in [dict get $row fingers]} {
                lappend devices $device
            }
        }
        set gates {}
        foreach net [dict get $layout ports] {
            foreach device $devices {
                if {[dict get $layout gates $device] eq $net && $net ni $gates} {
                    lappend gates $net
                }
            }
        }
        if {[llength $gates] > [llength $gate_bands]} {
            error "matched: a row holds [llength $gates] gate nets, at most\
                   [llength $gate_bands] fit above the pads"
        }

        # Drain strap heights
        set straps [llength $devices]
        set centres {}
        if {$straps == 1} {
            lappend centres [expr {($lowest + $highest) / 2}]
        } else {
            set step [expr {($highest - $lowest) / ($straps - 1)}]
            if {$step < $strap_width + $metal2_space} {
                error "matched: $straps drain straps do not fit across the '$leaf' diffusion"
            }
            for {set i 0} {$i < $straps} {incr i} {
                lappend centres [expr {$lowest + $i * $step}]
            }
        }
        set drain_centre [dict create]
        foreach device $devices centre $centres {
            dict set drain_centre [dict get $layout drains $device] $centre
        }

        # Fingers
        foreach finger $fingers {
            if {[dict get $finger row] != $row_number} {
                continue
            }
            set x [expr {[dict get $finger position] * $pitch}]
            set orientation [expr {[dict get $finger mirrored] ? "h" : ""}]
            finger_row::place $leaf $orientation $axis $x $row_y [dict get $finger name]
        }

        # Source columns down to the rail
        set right_edge [expr {($count + 2) * $pitch - $pitch / 2 + $column_half}]
        for {set column 0} {$column <= $count + 2} {incr column} {
            if {[lindex $nets $column] ne "S"} {
                continue
            }
            set x [expr {$column * $pitch - $pitch / 2}]
            finger_row::paint_rect metal1 [expr {$x - $column_half}] [expr {$row_y + $rail_top}] \
                [expr {$x + $column_half}] [expr {$row_y + $sy1}]
        }
        set line [dict get $lines S]
        finger_row::paint_rect metal1 [lindex $line 0] [expr {$row_y + $rail_bottom}] \
            $right_edge [expr {$row_y + $rail_top}]
        lappend landings S metal1 [expr {$row_y + $rail_bottom}] [expr {$row_y + $rail_top}]

        # End-dummy gates tied up the outer columns
        foreach position [list 0 [expr {$count + 1}]] column [list 0 [expr {$count + 2}]] {
            set pad_x  [expr {$position * $pitch}]
            set column_x [expr {$column * $pitch - $pitch / 2}]
            finger_row::paint_rect metal1 [expr {$column_x - $column_half}] [expr {$row_y + $sy2}] \
                [expr {$column_x + $column_half}] [expr {$row_y + $gy2}]
            finger_row::paint_rect metal1 \
                [expr {min($pad_x + $pad_left, $column_x - $column_half)}] [expr {$row_y + $gy1}] \
                [expr {max($pad_x + $pad_right, $column_x + $column_half)}] [expr {$row_y + $gy2}]
        }

        # Drain vias and straps
        dict for {net centre} $drain_centre {
            set y [expr {$row_y + $centre}]
            set last 0
            for {set column 1} {$column <= $count + 1} {incr column} {
                if {[lindex $nets $column] ne $net} {
                    continue
                }
                set x [expr {$column * $pitch - $pitch / 2}]
                finger_row::paint_rect metal1 [expr {$x - $cut_x}] [expr {$y - $cut_y}] \
                    [expr {$x + $cut_x}] [expr {$y + $cut_y}]
                finger_row::paint_rect via1 [expr {$x - $half_via}] [expr {$y - $half_via}] \
                    [expr {$x + $half_via}] [expr {$y + $half_via}]
                set last [expr {$x + $cut_y}]
            }
            set line [dict get $lines $net]
            set y1 [expr {$y - $strap_width / 2}]
            set y2 [expr {$y1 + $strap_width}]
            finger_row::paint_rect metal2 [lindex $line 0] $y1 $last $y2
            lappend landings $net metal2 $y1 $y2
        }

        # Gate stubs and straps
        foreach net $gates band [lrange $gate_bands 0 [llength $gates]-1] {
            lassign $band layer band_bottom band_top
            set y1 [expr {$row_y + $band_bottom}]
            set y2 [expr {$row_y + $band_top}]
            set last 0
            foreach finger $fingers {
                if {[dict get $finger row] != $row_number || [dict get $finger role] eq "end"
                        || [dict get $finger gate] ne $net} {
                    continue
                }
                set x [expr {[dict get $finger position] * $pitch}]
                if {$layer eq "metal1"} {
                    finger_row::paint_rect metal1 [expr {$x + $pad_left}] [expr {$row_y + $gy2}] \
                        [expr {$x + $pad_right}] $y1
                } else {
                    set y [expr {$row_y + $pad_centre}]
                    finger_row::paint_rect via1 [expr {$x - $half_via}] [expr {$y - $half_via}] \
                        [expr {$x + $half_via}] [expr {$y + $half_via}]
                    finger_row::paint_rect metal2 [expr {$x + $pad_left}] [expr {$y - $cut_y}] \
                        [expr {$x + $pad_right}] $y1
                }
                set last [expr {$x + $pad_right}]
            }
            set line [dict get $lines $net]
            finger_row::paint_rect $layer [lindex $line 0] $y1 $last $y2
            lappend landings $net $layer $y1 $y2
        }

        set row_top [expr {$row_y + [lindex $gate_bands [llength $gates]-1 2]}]
        set row_y [expr {$row_top + $wide_space - $rail_bottom}]
        incr row_number
    }

    # Bank lines and their landings
    set bank_bottom $rail_bottom
    dict for {net line} $lines {
        lassign $line x1 x2
        finger_row::paint_rect metal3 $x1 $bank_bottom $x2 $row_top
    }
    foreach {net layer y1 y2} $landings {
        lassign [dict get $lines $net] x1 x2
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {($y1 + $y2) / 2}]
        if {$layer eq "metal1"} {
            finger_row::paint_rect via1 [expr {$x - $half_via}] [expr {$y - $half_via}] \
                [expr {$x + $half_via}] [expr {$y + $half_via}]
            finger_row::paint_rect metal2 [expr {$x - $landing_width / 2}] $y1 \
                [expr {$x + $landing_width / 2}] $y2
        }
        finger_row::paint_rect via2 [expr {$x - $half_via}] [expr {$y - $half_via}] \
            [expr {$x + $half_via}] [expr {$y + $half_via}]
    }

    # Ports on the bank lines
    set index 0
    foreach net [dict get $layout ports] {
        lassign [dict get $lines $net] x1 x2
        finger_row::port_label $net [incr index] $x1 $bank_bottom $x2 $row_top metal3
    }
}
