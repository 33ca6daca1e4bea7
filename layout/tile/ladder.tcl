# ----------------------------------------------------------------------
# ladder.tcl  Serpentine resistor ladders of unit segments
# ----------------------------------------------------------------------

# Usage, in Magic after the caller has set its search path:
#     addpath layout/leaf
#     set parameters [parameters::read layout/params/ladder_rppd.params [ladder::schema]]
#     ladder::build ladder_rppd $parameters build/mag
#     ladder::schematic ladder_rppd_ring $parameters build/schematic/ladder_rppd_ring.spice B
#
# The segment is read through Magic. Its resistor body gives the model,
# w and l, and its labels A and Z give the Metal1 pads of the bottom and
# top heads. Segments stand upright, side by side, and are never
# mirrored.

foreach needed {parameters finger_row} {
    if {![namespace exists ::$needed]} {
        source [file join [file dirname [file normalize [info script]]] $needed.tcl]
    }
}

namespace eval ladder {
    namespace export schema build schematic

    # Rule values in um
    variable salicide_overhang 0.20   ;# Sal.c, SalBlock past the body as Magic writes it
    variable salicide_space    0.42   ;# Sal.b
    variable salicide_to_poly  0.20   ;# Sal.d
    variable implant_overhang  0.18   ;# Rhi.c, Rhi.e, Rppd.b, Rppd.d
    variable implant_space     0.31   ;# pSD.b, EXTB.b
    variable metal2_space      0.21   ;# M2.b
    variable via_size          0.20   ;# Magic's via1 square around one 0.19 um cut
    variable via_side          0.005  ;# V1.c less the cut border
    variable via_end           0.045  ;# V1.c1 and M2.c1 less the cut border
    variable strap_width       0.30
    variable strap_overhang    0.25
    variable stub_width        0.30

    # Magic layer of a resistor body and its model
    variable models {
        xpolyres  rhigh
        ppolyres  rppd
    }

    variable per_um 200
}

# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

proc ladder::schema {} {
    dict create \
        segment  {rhigh_segment rppd_segment} \
        ladders  {1 2} \
        segments count \
        taps     indices \
        dummies  natural
}

# Refuses a list that parameters::read would refuse, and a set that
# cannot be built
proc ladder::check {parameters} {
    set schema [schema]
    dict for {key kind} $schema {
        if {![dict exists $parameters $key]} {
            error "ladder: parameter '$key' is missing"
        }
        set value [dict get $parameters $key]
        if {![parameters::valid $kind $value]} {
            error "ladder: $key must be [parameters::describe $kind], not '$value'"
        }
    }
    foreach key [dict keys $parameters] {
        if {![dict exists $schema $key]} {
            error "ladder: unknown parameter '$key'"
        }
    }

    set count [dict get $parameters segments]
    set taps  [parameters::indices [dict get $parameters taps]]
    if {[llength $taps] == 0} {
        return
    }
    if {[dict get $parameters ladders] != 1} {
        error "ladder: taps need a single ladder, and this list asks for [dict get $parameters ladders]"
    }
    set last [expr {$count - 1}]
    if {$last == 0} {
        error "ladder: a ladder of one segment has no junction to tap"
    }
    foreach tap $taps {
        if {$tap > $last} {
            error "ladder: tap at junction $tap is past the last junction, $last of a ladder of $count segments"
        }
    }
}

# ----------------------------------------------------------------------
# Unit segment
# ----------------------------------------------------------------------

# Model, body, pads A and Z and outline of a segment, in internal units
# with x taken from the centre line of the body
proc ladder::leaf {cell} {
    variable models
    set saved_units [units]
    units internal
    try {
        set labels [finger_row::leaf_labels $cell {A Z}]
        select top cell
        set outline [box values]
        set bodies {}
        dict for {layer model} $models {
            select clear
            select area $layer
            if {$layer in [lindex [what -list] 0]} {
                lappend bodies [list $model [select bbox]]
            }
        }
        select clear
    } finally {
        units {*}$saved_units
    }

    if {[llength $bodies] != 1} {
        error "ladder: leaf $cell has [llength $bodies] resistor types, expected one"
    }
    lassign [lindex $bodies 0] model body
    lassign $body x1 y1 x2 y2
    if {($x1 + $x2) % 2 != 0} {
        error "ladder: body of $cell has no centre line on the grid"
    }
    set axis [expr {($x1 + $x2) / 2}]
    set pad_a [shift [dict get $labels A] $axis]
    set pad_z [shift [dict get $labels Z] $axis]
    if {[lindex $pad_a 3] > $y1 || [lindex $pad_z 1] < $y2} {
        error "ladder: pad A of $cell must lie below its body and pad Z above"
    }
    dict create model $model axis $axis width [expr {$x2 - $x1}] length [expr {$y2 - $y1}] \
        outline [shift $outline $axis] bottom $pad_a top $pad_z
}

proc ladder::shift {box axis} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $axis}] $y1 [expr {$x2 - $axis}] $y2
}

# Side by side spacing of two bodies in um, from the kit's rules
proc ladder::spacing {} {
    variable salicide_overhang
    variable salicide_space
    variable salicide_to_poly
    variable implant_overhang
    variable implant_space
    expr {max(2 * $salicide_overhang + $salicide_space,
              $salicide_overhang + $salicide_to_poly,
              2 * $implant_overhang + $implant_space)}
}

# ----------------------------------------------------------------------
# Arrangement
# ----------------------------------------------------------------------

# Segments, links and ports that both the cell and the schematic follow.
# A position counts pitches from the left, an end is bottom or top.
#   segment  name position bottom-net top-net
#   link     kind net position position end, kind join (Metal1 between
#            neighbouring pads), bridge (Metal2 on the pads), raised
#            (Metal2 beyond the heads) or short (across one segment)
#   port     name index position end
proc ladder::plan {parameters} {
    check $parameters
    set count  [dict get $parameters segments]
    set extra  [dict get $parameters dummies]
    set placed {}
    set links  {}
    set ports  {}

    if {[dict get $parameters ladders] == 1} {
        set taps [parameters::indices [dict get $parameters taps]]
        set nets [list TOP]
        for {set k 1} {$k < $count} {incr k} {
            set index [lsearch -exact $taps $k]
            lappend nets [expr {$index < 0 ? "n$k" : "TAP[expr {$index + 1}]"}]
        }
        lappend nets BOTTOM

        lappend ports [list TOP 1 $extra bottom]
        for {set k 1} {$k <= $count} {incr k} {
            set position [expr {$extra + $k - 1}]
            set exit [expr {$k % 2 ? "top" : "bottom"}]
            lappend placed [serpentine segment_$k $position $exit \
                [lindex $nets [expr {$k - 1}]] [lindex $nets $k]]
            if {$k < $count} {
                lappend links [list join [lindex $nets $k] $position [expr {$position + 1}] $exit]
            }
        }
        lappend ports [list BOTTOM 2 $position $exit]
        foreach tap $taps {
            set net [lindex $nets $tap]
            lappend ports [list $net [expr {[llength $ports] + 1}] \
                [expr {$extra + $tap - 1}] [expr {$tap % 2 ? "top" : "bottom"}]]
        }
        set left  [list TOP $extra bottom]
        set right [list BOTTOM $position $exit]
    } else {
        # Ladder A from TOP out to the far end, at every second position
        set nets [list TOP]
        for {set j 1} {$j < $count} {incr j} {
            lappend nets a$j
        }
        lappend nets MID
        for {set j 1} {$j <= $count} {incr j} {
            set position [expr {$extra + 2 * ($j - 1)}]
            set exit [expr {$j % 2 ? "top" : "bottom"}]
            lappend placed [serpentine a_$j $position $exit \
                [lindex $nets [expr {$j - 1}]] [lindex $nets $j]]
            if {$j < $count} {
                lappend links [list bridge a$j $position [expr {$position + 2}] $exit]
            }
        }
        set middle_end $exit
        set a_last $position
        lappend ports [list TOP 1 $extra bottom]
        lappend ports [list MID 2 $a_last $middle_end]

        # Ladder B back from the far end, between the segments of A
        set nets [list MID]
        for {set j 1} {$j < $count} {incr j} {
            lappend nets b$j
        }
        lappend nets BOTTOM
        set entry $middle_end
        for {set j 1} {$j <= $count} {incr j} {
            set position [expr {$extra + 2 * $count - 1 - 2 * ($j - 1)}]
            set exit [expr {$entry eq "top" ? "bottom" : "top"}]
            lappend placed [serpentine b_$j $position $exit \
                [lindex $nets [expr {$j - 1}]] [lindex $nets $j]]
            if {$j < $count} {
                lappend links [list raised b$j [expr {$position - 2}] $position $exit]
            }
            set entry $exit
        }
        lappend links [list join MID $a_last [expr {$a_last + 1}] $middle_end]
        lappend ports [list BOTTOM 3 $position $exit]
        set left  [list TOP $extra bottom]
        set right [list MID [expr {$a_last + 1}] $middle_end]
    }

    # End dummies, shorted and tied to the terminal next to them
    set dummies {}
    lassign $left net position end
    for {set i 0} {$i < $extra} {incr i} {
        lappend dummies [list $i $net]
        lappend links [list join $net $i [expr {$i + 1}] $end]
    }
    lassign $right net position end
    for {set i 1} {$i <= $extra} {incr i} {
        lappend dummies [list [expr {$position + $i}] $net]
        lappend links [list join $net [expr {$position + $i - 1}] [expr {$position + $i}] $end]
    }
    set number 0
    foreach dummy $dummies {
        lassign $dummy position net
        lappend placed [list dummy_[incr number] $position $net $net]
        lappend links [list short $net $position $position {}]
    }

    dict create segments [lsort -integer -index 1 $placed] links $links ports $ports
}

# A segment entered at one end and left at the other
proc ladder::serpentine {name position exit entry_net exit_net} {
    if {$exit eq "top"} {
        list $name $position $entry_net $exit_net
    } else {
        list $name $position $exit_net $entry_net
    }
}

# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

proc ladder::build {name parameters {folder .}} {
    set plan [plan $parameters]
    finger_row::new_cell ladder $name $folder {
        draw $name [dict get $parameters segment] $plan
    }
}

proc ladder::internal {microns} {
    variable per_um
    expr {round($microns * $per_um)}
}

proc ladder::paint_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc ladder::draw {name cell plan} {
    set leaf     [leaf $cell]
    set pitch    [expr {[dict get $leaf width] + [internal [spacing]]}]
    set via      [internal $ladder::via_size]
    set side     [internal $ladder::via_side]
    set end_cap  [internal $ladder::via_end]
    set strap    [internal $ladder::strap_width]
    set overhang [internal $ladder::strap_overhang]
    set stub     [internal $ladder::stub_width]
    set space    [internal $ladder::metal2_space]
    set half_via [expr {$via / 2}]

    # Pads, vias and straps by end
    foreach end {bottom top} {
        lassign [dict get $leaf $end] x1 y1 x2 y2
        if {$x2 - $x1 < $via + 2 * $end_cap || $y2 - $y1 < $via + 2 * $side} {
            error "ladder: pad $end of $cell is too small for a via"
        }
        if {($y1 + $y2) % 2 != 0 || ($x1 + $x2) != 0} {
            error "ladder: pad $end of $cell is not centred on the body"
        }
        set outward      [expr {$end eq "top" ? 1 : -1}]
        set pad($end)    [list $x1 $y1 $x2 $y2]
        set level($end)  [expr {($y1 + $y2) / 2}]
        set raised($end) [expr {$level($end) + $outward * ($strap + $space)}]
        set reach($end)  [expr {$raised($end) + $outward * ($half_via + $end_cap)}]
    }

    cellname create $name
    load $name -silent

    # Segments
    foreach segment [dict get $plan segments] {
        lassign $segment instance position
        box 0 0 0 0
        getcell $cell child [dict get $leaf axis] 0 parent [expr {$position * $pitch}] 0
        identify $instance
    }

    # Metal1 joins, stubs and shorts
    set vias {}
    set straps {}
    foreach link [dict get $plan links] {
        lassign $link kind net from to end
        set left  [expr {$from * $pitch}]
        set right [expr {$to * $pitch}]
        switch -- $kind {
            join {
                lassign $pad($end) x1 y1 x2 y2
                paint_rect metal1 [expr {$left + $x1}] $y1 [expr {$right + $x2}] $y2
            }
            bridge {
                foreach x [list $left $right] {
                    lassign $pad($end) x1 y1 x2 y2
                    paint_rect metal1 [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2
                    lappend vias $x $level($end)
                }
                lappend straps $left $right $level($end)
            }
            raised {
                foreach x [list $left $right] {
                    set y1 [expr {min($level($end), $reach($end))}]
                    set y2 [expr {max($level($end), $reach($end))}]
                    paint_rect metal1 [expr {$x - $stub / 2}] $y1 [expr {$x + $stub / 2}] $y2
                    lappend vias $x $raised($end)
                }
                lappend straps $left $right $raised($end)
            }
            short {
                paint_rect metal1 [expr {$left - $stub / 2}] [lindex $pad(bottom) 1] \
                    [expr {$left + $stub / 2}] [lindex $pad(top) 3]
            }
        }
    }

    # Metal2 straps, then the vias under them
    foreach {left right y} $straps {
        paint_rect metal2 [expr {$left - $half_via - $overhang}] [expr {$y - $strap / 2}] \
            [expr {$right + $half_via + $overhang}] [expr {$y + $strap / 2}]
    }
    foreach {x y} $vias {
        paint_rect via1 [expr {$x - $half_via}] [expr {$y - $half_via}] \
            [expr {$x + $half_via}] [expr {$y + $half_via}]
    }

    # Ports on copies of their pads
    foreach port [dict get $plan ports] {
        lassign $port text index position end
        set x [expr {$position * $pitch}]
        lassign $pad($end) x1 y1 x2 y2
        paint_rect metal1 [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2
        label $text c metal1
        port make $index
    }
}

# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

proc ladder::schematic {name parameters file body} {
    variable per_um
    set plan [plan $parameters]
    set leaf [leaf [dict get $parameters segment]]
    set model  [dict get $leaf model]
    set width  [format %g [expr {double([dict get $leaf width]) / $per_um}]]
    set length [format %g [expr {double([dict get $leaf length]) / $per_um}]]

    set ports {}
    foreach port [lsort -integer -index 1 [dict get $plan ports]] {
        lappend ports [lindex $port 0]
    }

    set lines {}
    set number 0
    foreach segment [dict get $plan segments] {
        lassign $segment instance position bottom top
        lappend lines "XR[incr number] $bottom $top $body $model w=${width}u l=${length}u"
    }
    finger_row::write_subcircuit $file "Resistor ladder with its body net $body" \
        {"Generated by layout/tile/ladder.tcl from the ladder's parameter list."} \
        $name [concat $ports $body] $lines
}
