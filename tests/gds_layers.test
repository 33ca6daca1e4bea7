# ----------------------------------------------------------------------
# gds_layers.test  Resistor implant layers added to Magic's GDS
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set step   [file join $root layout gds_layers.py]
set leaf   [file join $root layout leaf]
set cases  [file join $root tests cases]
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary gds_layers_test_[pid]]
file mkdir $scratch

# GDS of each cell, written by Magic into the scratch folder. Each cell
# is written once, because Magic drops a resistor's pSD when it writes
# the same cell a second time in one run.
proc write_gds {args} {
    set script [file join $::scratch write.tcl]
    set channel [open $script w]
    puts $channel [list addpath $::leaf]
    puts $channel [list addpath $::cases]
    foreach cell $args {
        puts $channel [list load $cell]
        puts $channel [list gds write [file join $::scratch $cell.gds]]
    }
    puts $channel "quit -noprompt"
    close $channel

    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $::scratch
    try {
        exec magic -dnull -noconsole -rcfile $rc $script >& [file join $::scratch write.log]
    } finally {
        cd $here
    }
    foreach cell $args {
        if {![file isfile [file join $::scratch $cell.gds]]} {
            error "Magic wrote no GDS of $cell, see [file join $::scratch write.log]"
        }
    }
}

# Exit code and printed lines of the GDS step
proc step {args} {
    if {[catch {exec $::python $::step {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

proc copy {cell name} {
    set file [file join $::scratch $name.gds]
    file copy -force [file join $::scratch $cell.gds] $file
    return $file
}

# For layers 111/0 and 7/0 of a file: "empty", "exact" where the layer
# equals all poly grown 0.18 um, or "differs"
set measure {
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()

def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()

grow = int(round(0.18 / layout.dbu))
expected = (region(5, 0) + region(128, 0)).merged().sized(grow)
words = []
for layer in ((111, 0), (7, 0)):
    found = region(*layer)
    if found.is_empty():
        words.append("empty")
    elif (found ^ expected).is_empty():
        words.append("exact")
    else:
        words.append("differs")
print(" ".join(words))
}

proc layers {file} {
    exec $::python -c $::measure $file
}

write_gds rhigh_segment rppd_segment gds_both_types

# ----------------------------------------------------------------------
# Layers added
# ----------------------------------------------------------------------

test gds_layers-1.1 {Magic's rhigh has neither layer before the step} -body {
    layers [copy rhigh_segment rhigh_before]
} -result {empty empty}

test gds_layers-1.2 {rhigh gets EXTBlock and nSD over its poly grown 0.18 um, nowhere else} -body {
    set file [copy rhigh_segment rhigh_marked]
    list [step --mag $leaf $file] [layers $file]
} -result {{0 {gds_layers: rhigh_marked.gds: rhigh_segment (rhigh)}} {exact exact}}

test gds_layers-1.3 {rppd gets EXTBlock and no nSD} -body {
    set file [copy rppd_segment rppd_marked]
    list [step --mag $leaf $file] [layers $file]
} -result {{0 {gds_layers: rppd_marked.gds: rppd_segment (rppd)}} {exact empty}}

# ----------------------------------------------------------------------
# Refused files
# ----------------------------------------------------------------------

test gds_layers-2.1 {resistor cell with no .mag source fails} -body {
    set empty [file join $scratch empty]
    file mkdir $empty
    step --mag $empty [copy rhigh_segment rhigh_sourceless]
} -match glob -result {1 {gds_layers: cell rhigh_segment holds a poly resistor but no rhigh_segment.mag is in */empty}}

test gds_layers-2.2 {.mag source with both resistor types fails} -body {
    step --mag $cases [copy gds_both_types both_types]
} -match glob -result {1 {gds_layers: */gds_both_types.mag: expected one resistor type, found \['rhigh', 'rppd'\]}}

test gds_layers-2.3 {second run on one file fails and leaves the layers as the first wrote them} -body {
    set file [copy rhigh_segment rhigh_twice]
    list [lindex [step --mag $leaf $file] 0] [step --mag $leaf $file] [layers $file]
} -match glob -result {0 {1 {gds_layers: */rhigh_twice.gds: cell rhigh_segment already carries layer 111/0}} {exact exact}}

test gds_layers-2.4 {missing GDS file fails} -body {
    step --mag $leaf [file join $scratch absent.gds]
} -match glob -result {1 {gds_layers: no file */absent.gds}}

file delete -force $scratch
cleanupTests
