# ----------------------------------------------------------------------
# build.tcl  Leaf rows and tiled cells in guard rings, as GDS
# ----------------------------------------------------------------------

set root      [file dirname [file dirname [file normalize [info script]]]]
set mag       [file join $root build mag]
set gds       [file join $root build gds]
set schematic [file join $root build schematic]
file mkdir $mag $gds $schematic

addpath [file join $root layout leaf]
addpath $mag
foreach tiler {parameters finger_row guard_ring cap_array pass_array ladder matched mirror pair} {
    source [file join $root layout tile $tiler.tcl]
}
set guard_ring::folder $mag

# ----------------------------------------------------------------------
# Test cells of the device leaves
# ----------------------------------------------------------------------

# unit             dummy            ring   via stack on the gate
set test_cells {
    pmos_unit_pass   end_dummy_pass   ntap   no
    pmos_unit        end_dummy_pmos   ntap   no
    nmos_unit        end_dummy_nmos   ptap   yes
}

# Via stack centred on the gate strap of a row. The 20 um NMOS gate
# leaves room for its Metal1 square, so the stack is signed off there.
proc gate_via_stack {row} {
    units internal
    lassign [dict get [finger_row::leaf_labels $row {G}] G] x1 y1 x2 y2
    load $row
    box 0 0 0 0
    getcell via_stack child 0 0 parent [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    save
}

# ----------------------------------------------------------------------
# Passive leaves
# ----------------------------------------------------------------------

# Their GDS is written alone as well, so that the GDS step can be tested
# on a single resistor.
set passive_leaves {mim_unit rhigh_segment rppd_segment}

# ----------------------------------------------------------------------
# Tiled test instances
# ----------------------------------------------------------------------

# Each instance is built from its parameter list in layout/params by
# the tiler named here. The same list writes the schematic of the ring
# cell, whose ports are the instance's ports followed by the ring net B.

# cell             tiler          ring
set tiled_cells {
    cap_2p           cap_array      ptap
    pass_k100        pass_array     ntap
    divider_rhigh    ladder         ptap
    ladder_rppd      ladder         ptap
    mirror_n1x1      mirror         ptap
    mirror_n1x4      mirror         ptap
    mirror_p1x1      mirror         ntap
    pair_p           pair           ntap
}

proc build_tiled {cell tiler ring} {
    global root mag gds schematic
    set list [file join $root layout params $cell.params]
    set parameters [parameters::read $list [${tiler}::schema]]
    ${tiler}::build $cell $parameters $mag
    guard_ring::wrap $cell ${cell}_ring $ring B
    ${tiler}::schematic ${cell}_ring $parameters \
        [file join $schematic ${cell}_ring.spice] B

    fresh_passive_leaves
    load ${cell}_ring
    gds write [file join $gds ${cell}_ring.gds]
    puts "build: ${cell}_ring written"
}

# Magic leaves marks on a resistor's tiles once it has written them, and
# a later GDS write of the same leaf then drops the leaf's pSD. Each
# write that holds a passive leaf starts from leaves read afresh.
proc fresh_passive_leaves {} {
    global passive_leaves
    foreach leaf $passive_leaves {
        if {[cellname list exists $leaf] ne "0"} {
            flush $leaf
        }
    }
}

# A failed cell stops the build with Magic's exit status, so that make
# sees it.
if {[catch {
    foreach {unit dummy ring stack} $test_cells {
        finger_row::build ${unit}_row $unit $dummy 1 $mag
        if {$stack} {
            gate_via_stack ${unit}_row
        }
        guard_ring::wrap ${unit}_row ${unit}_ring $ring B

        load ${unit}_ring
        gds write [file join $gds ${unit}_ring.gds]
        puts "build: ${unit}_ring written"
    }
    foreach leaf $passive_leaves {
        load $leaf
        gds write [file join $gds $leaf.gds]
        puts "build: $leaf written"
    }
    foreach {cell tiler ring} $tiled_cells {
        build_tiled $cell $tiler $ring
    }
} message]} {
    puts "build: $message"
    exit 1
}

quit -noprompt
