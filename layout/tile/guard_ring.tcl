# ----------------------------------------------------------------------
# guard_ring.tcl  Closed tap ring around any cell
# ----------------------------------------------------------------------

namespace eval guard_ring {

    # Piece geometry in internal units of 5 nm, as drawn in layout/leaf
    variable width     92    ;# tap width of every piece, 0.46 um
    variable pitch    136    ;# length of an edge piece along the ring, 0.68 um
    variable per_um   200    ;# internal units per micron

    # Folder that wrap saves into, set by the caller
    variable folder   .

    variable rules
}

# ----------------------------------------------------------------------
# Rules and units
# ----------------------------------------------------------------------

# Value in um of a rule of the kit's KLayout deck, such as pSD.i1
proc guard_ring::rule {name} {
    variable rules
    if {![info exists rules]} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "guard_ring: PDK_ROOT is not set, so the kit's rules cannot be read"
        }
        set file [file join $::env(PDK_ROOT) [tech name] libs.tech klayout tech drc \
            rule_decks sg13g2_tech_default.json]
        if {![file isfile $file]} {
            error "guard_ring: no rule table $file"
        }
        set channel [open $file r]
        set text [read $channel]
        close $channel
        set rules [dict create]
        foreach {match key value} [regexp -all -inline \
                {"([A-Za-z0-9_]+)"\s*:\s*(-?[0-9]+(?:\.[0-9]+)?)} $text] {
            dict set rules $key $value
        }
    }
    set key [string map {. _} $name]
    if {![dict exists $rules $key]} {
        error "guard_ring: rule $name is not in the kit's rule table"
    }
    dict get $rules $key
}

proc guard_ring::internal {microns} {
    variable per_um
    set units [expr {round($microns * $per_um)}]
    if {abs($units - $microns * $per_um) > 1e-6} {
        error "guard_ring: $microns um is off the 0.005 um grid"
    }
    return $units
}

# The .mag file of a cell on Magic's search path, or ""
proc guard_ring::find {cell} {
    foreach folder [path search] {
        set file [file join $folder $cell.mag]
        if {[file isfile $file]} {
            return $file
        }
    }
    return ""
}

# Bounding box of a cell in internal units
proc guard_ring::bounds {cell} {
    load $cell
    select top cell
    set box [box values]
    select clear
    return $box
}

# ----------------------------------------------------------------------
# Ports of the inner cell
# ----------------------------------------------------------------------

# Port labels of a .mag file as dicts, boxes in internal units
proc guard_ring::ports {file} {
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    # Internal units per file unit
    lassign [tech lambda] lambda_numerator lambda_denominator
    set numerator   $lambda_denominator
    set denominator $lambda_numerator
    set ports {}
    set label {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                lassign [lrange $words 1 2] scale_numerator scale_denominator
                set numerator   [expr {$lambda_denominator * $scale_numerator}]
                set denominator [expr {$lambda_numerator * $scale_denominator}]
            }
            rlabel - flabel {
                set words [lrange $words 1 end]
                set layer [lindex $words 0]
                set words [lrange $words 1 end]
                if {[lindex $words 0] eq "s"} {
                    set words [lrange $words 1 end]
                }
                set box {}
                foreach value [lrange $words 0 3] {
                    if {($value * $numerator) % $denominator != 0} {
                        error "guard_ring: label in $file is off the internal grid"
                    }
                    lappend box [expr {$value * $numerator / $denominator}]
                }
                if {[llength $words] ni {6 11}} {
                    error "guard_ring: unreadable label line in $file: $line"
                }
                set label [dict create layer $layer box $box justify [lindex $words 4] \
                    text [lindex $words end] font {}]
                if {[llength $words] == 11} {
                    lassign [lrange $words 5 9] font size rotate offset_x offset_y
                    dict set label font   $font
                    dict set label size   [expr {max(1, $size * $numerator / $denominator / 8)}]
                    dict set label rotate $rotate
                    dict set label offset [list [expr {$offset_x * $numerator / $denominator / 8}] \
                                                [expr {$offset_y * $numerator / $denominator / 8}]]
                }
            }
            port {
                if {$label eq {}} {
                    error "guard_ring: port line without a label in $file"
                }
                dict set label index      [lindex $words 1]
                dict set label directions [split [lindex $words 2] ""]
                dict set label kinds      [lrange $words 3 end]
                lappend ports $label
                set label {}
            }
            default {
                set label {}
            }
        }
    }
    return $ports
}

# Makes the label under the box a port of the edit cell
proc guard_ring::port_label {label} {
    set positions {c n ne e se s sw w nw}
    set justify [lindex $positions [dict get $label justify]]
    box {*}[dict get $label box]
    if {[dict get $label font] eq ""} {
        label [dict get $label text] $justify [dict get $label layer]
    } else {
        label [dict get $label text] [dict get $label font] [dict get $label size] \
            [dict get $label rotate] {*}[dict get $label offset] $justify [dict get $label layer]
    }
    port make [dict get $label index]
    port connections {*}[dict get $label directions]

    # Port line words after the directions are use, then class
    set kinds [dict get $label kinds]
    if {[llength $kinds] > 0 && [lindex $kinds 0] ne "default"} {
        port use [lindex $kinds 0]
    }
    if {[llength $kinds] > 1 && [lindex $kinds 1] ne "default"} {
        port class [lindex $kinds 1]
    }
}

# ----------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------

proc guard_ring::place {piece instance orientation x y} {
    box 0 0 0 0
    if {$orientation eq ""} {
        getcell $piece child 0 0 parent $x $y
    } else {
        getcell $piece $orientation child 0 0 parent $x $y
    }
    identify $instance
}

proc guard_ring::wrap {inner name type net {spacing ""}} {
    variable width
    variable pitch
    variable per_um
    variable folder

    if {$type ni {ntap ptap}} {
        error "guard_ring: type must be ntap or ptap, not '$type'"
    }
    set corner ring_corner_$type
    set edge   ring_edge_$type
    foreach cell [list $corner $edge $inner] {
        if {[find $cell] eq ""} {
            error "guard_ring: $cell.mag is not on the search path"
        }
    }
    if {$name in [cellname list allcells]} {
        error "guard_ring: a cell $name is already loaded"
    }
    if {![file isdirectory $folder]} {
        error "guard_ring: no folder $folder to save $name in"
    }
    if {round(1.0 / [cif scale out]) != $per_um} {
        error "guard_ring: Magic's internal grid is not 0.005 um"
    }

    # Spacing from the kit's rules. An n-tap stays pSD.d1 outside the pSD
    # that reaches pSD.i1 past an hv PFET gate. A p-tap's own pSD stays
    # pSD.j1 from an hv NFET gate, and the tap NW.f1 from any well inside.
    if {$spacing eq ""} {
        if {$type eq "ntap"} {
            set spacing [expr {[rule pSD.i1] + [rule pSD.d1]}]
        } else {
            set spacing [expr {max([rule pSD.j1] + [rule pSD.c1], [rule NW.f1])}]
        }
    }
    set gap     [internal $spacing]
    set overlap [internal [rule NW.e1]]
    set half    [expr {$width / 2}]
    set step    [expr {$pitch / 2}]
    set ports   [ports [find $inner]]

    set saved_units [lindex [units] 0]
    units internal
    try {
        # Pieces as drawn
        set well [expr {$type eq "ntap" ? $overlap : 0}]
        set expected_corner [list [expr {-$half - $well}] [expr {-$half - $well}] \
                                  [expr {$half + $well}]  [expr {$half + $well}]]
        set expected_edge   [list [expr {-$step - $well}] [expr {-$half - $well}] \
                                  [expr {$step + $well}]  [expr {$half + $well}]]
        if {[bounds $corner] ne $expected_corner || [bounds $edge] ne $expected_edge} {
            error "guard_ring: $corner or $edge is not the size this tiler expects"
        }

        # Opening of whole edge pieces around the inner cell
        lassign [bounds $inner] x0 y0 x1 y1
        set across  [expr {$x1 - $x0 + 2 * $gap}]
        set upward  [expr {$y1 - $y0 + 2 * $gap}]
        set columns [expr {($across + $pitch - 1) / $pitch}]
        set rows    [expr {($upward + $pitch - 1) / $pitch}]
        set left    [expr {$x0 - $gap - ($columns * $pitch - $across) / 2}]
        set bottom  [expr {$y0 - $gap - ($rows * $pitch - $upward) / 2}]
        set right   [expr {$left + $columns * $pitch}]
        set top     [expr {$bottom + $rows * $pitch}]

        cellname create $name
        load $name

        # Ports first, while no subcell label lies under them
        set last 0
        foreach label $ports {
            port_label $label
            set last [expr {max($last, [dict get $label index])}]
        }
        box [expr {$left - $width}] [expr {$bottom - $width}] $left $bottom
        paint metal1
        label $net c metal1
        port make [expr {$last + 1}]

        # Inner cell at its own origin
        place $inner core "" 0 0

        # Corners
        place $corner corner_0 "" [expr {$left - $half}]  [expr {$bottom - $half}]
        place $corner corner_1 "" [expr {$right + $half}] [expr {$bottom - $half}]
        place $corner corner_2 "" [expr {$right + $half}] [expr {$top + $half}]
        place $corner corner_3 "" [expr {$left - $half}]  [expr {$top + $half}]

        # Bottom side
        for {set i 0} {$i < $columns} {incr i} {
            place $edge bottom_$i "" [expr {$left + $i * $pitch + $step}] [expr {$bottom - $half}]
        }

        # Top side
        for {set i 0} {$i < $columns} {incr i} {
            place $edge top_$i "" [expr {$left + $i * $pitch + $step}] [expr {$top + $half}]
        }

        # Left side
        for {set j 0} {$j < $rows} {incr j} {
            place $edge left_$j 90 [expr {$left - $half}] [expr {$bottom + $j * $pitch + $step}]
        }

        # Right side
        for {set j 0} {$j < $rows} {incr j} {
            place $edge right_$j 90 [expr {$right + $half}] [expr {$bottom + $j * $pitch + $step}]
        }

        # One well over the inner cell and the ring
        if {$type eq "ntap"} {
            box [expr {$left - $width - $overlap}] [expr {$bottom - $width - $overlap}] \
                [expr {$right + $width + $overlap}] [expr {$top + $width + $overlap}]
            paint nwell
        }

        # Saved under its own name, which "save PATH" would change
        box 0 0 0 0
        cellname filepath $name [file normalize $folder]
        save
    } finally {
        units $saved_units
    }

    # Magic reports a port it could not make without raising an error,
    # so the saved cell is read back and its ports compared.
    set wanted {}
    foreach label $ports {
        lappend wanted [port_key $label]
    }
    lappend wanted [list $net metal1 [list [expr {$left - $width}] [expr {$bottom - $width}] \
        $left $bottom] [expr {$last + 1}] {e n s w}]
    set written {}
    foreach label [ports [file join $folder $name.mag]] {
        lappend written [port_key $label]
    }
    if {[lsort $written] ne [lsort $wanted]} {
        error "guard_ring: ports of $name are {$written}, expected {$wanted}"
    }
    return $name
}

proc guard_ring::port_key {label} {
    dict with label {
        return [list $text $layer $box $index [lsort $directions]]
    }
}
