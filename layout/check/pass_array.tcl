# ----------------------------------------------------------------------
# pass_array.tcl  Sense centroid and end dummies of a pass array
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] ring.tcl]

namespace eval pass_check {

    # Centroids may differ by one grid step, in pm
    variable tolerance 5000

    # Instance name prefixes that the pass-array tiler gives by role
    variable roles {main sense off end}
}

# ----------------------------------------------------------------------
# Placed instances
# ----------------------------------------------------------------------

# Bounding box of a cell and its subcells in pm, wells and markers left out
proc pass_check::bounds {file} {
    set taps   {}
    set others {}
    ring::flatten $file {1 0 0 0 1 0} {} taps others
    set boxes [concat $taps $others]
    if {[llength $boxes] == 0} {
        ring::fail "cell [file rootname [file tail $file]] has no geometry"
    }
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
         [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# Instances of the top cell by role, each a dict of name and placed box in pm
proc pass_check::instances {file} {
    variable roles
    set cell   [ring::parse $file]
    set scale  [dict get $cell scale]
    set found  [dict create]
    foreach role $roles {
        dict set found $role {}
    }
    set leaf_boxes [dict create]

    foreach use [dict get $cell uses] {
        set name [dict get $use name]
        if {![regexp {^([a-z]+)_} $name -> role] || $role ni $roles} {
            continue
        }
        if {[dict get $use array] ne {0 0 0 0 0 0}} {
            ring::fail "instance $name is an array, whose fingers cannot be told apart"
        }
        # Magic writes a leaf's folder on its first use only
        set leaf [dict get $use cell]
        if {![dict exists $leaf_boxes $leaf]} {
            set child [ring::find_cell $leaf [dict get $cell folder] [dict get $use hint]]
            dict set leaf_boxes $leaf [bounds $child]
        }
        lassign [dict get $use transform] a b c d e f
        set transform [list $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]]
        set box [ring::place $transform [dict get $leaf_boxes $leaf] 1]
        dict lappend found $role [dict create name $name box $box]
    }
    return $found
}

proc pass_check::centre {instance} {
    lassign [dict get $instance box] x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
}

proc pass_check::centroid {instances} {
    set sum_x 0.0
    set sum_y 0.0
    foreach instance $instances {
        lassign [centre $instance] x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set count [llength $instances]
    list [expr {$sum_x / $count}] [expr {$sum_y / $count}]
}

proc pass_check::um {picometres} {
    format %.4f [expr {$picometres / 1.0e6}]
}

# ----------------------------------------------------------------------
# Rows and end dummies
# ----------------------------------------------------------------------

# Fingers whose boxes overlap in y form one row. Returns the rows from
# the bottom, each a dict of span {y0 y1} and the finger centres in x.
proc pass_check::rows {fingers} {
    set ordered {}
    foreach finger $fingers {
        lassign [dict get $finger box] x0 y0 x1 y1
        lappend ordered [list $y0 $y1 [lindex [centre $finger] 0]]
    }
    set rows {}
    set row {}
    foreach item [lsort -integer -index 0 $ordered] {
        lassign $item y0 y1 x
        if {$row ne {} && $y0 < [lindex [dict get $row span] 1]} {
            dict set row span [list [lindex [dict get $row span] 0] \
                [expr {max($y1, [lindex [dict get $row span] 1])}]]
            dict lappend row xs $x
        } else {
            if {$row ne {}} {
                lappend rows $row
            }
            set row [dict create span [list $y0 $y1] xs [list $x]]
        }
    }
    lappend rows $row
    return $rows
}

# The end dummy of a row's side stands one pitch past its outermost
# finger. The pitch is the spacing that neighbours in the row have most
# often, the least of those if several tie, so that one misplaced finger
# does not change it. Messages number the rows from 1 at the bottom.
proc pass_check::row_ends {rows dummies} {
    set broken {}
    set number 0
    foreach row $rows {
        lassign [dict get $row span] row_y0 row_y1
        set xs [lsort -real [dict get $row xs]]
        set where "row [incr number] (y = [format %.3f [expr {($row_y0 + $row_y1) / 2.0e6}]] um)"
        set counts [dict create]
        foreach x [lrange $xs 0 end-1] next [lrange $xs 1 end] {
            if {$next > $x} {
                dict incr counts [expr {$next - $x}]
            }
        }
        if {[dict size $counts] == 0} {
            ring::fail "$where has no two fingers apart, so its pitch is unknown"
        }
        set ranked [lsort -real -stride 2 -index 0 $counts]
        set pitch [lindex [lsort -integer -decreasing -stride 2 -index 1 $ranked] 0]
        set left  [expr {[lindex $xs 0] - $pitch}]
        set right [expr {[lindex $xs end] + $pitch}]
        foreach side {left right} {
            set wanted [set $side]
            set found 0
            foreach dummy $dummies {
                lassign [dict get $dummy box] x0 y0 x1 y1
                if {$y0 < $row_y1 && $y1 > $row_y0 && [lindex [centre $dummy] 0] == $wanted} {
                    set found 1
                }
            }
            if {!$found} {
                lappend broken "$where has no end dummy on its $side"
            }
        }
    }
    return $broken
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

proc pass_check::main {arguments} {
    variable tolerance
    set usage "usage: pass_array.tcl ?-path DIR ...? CELL.mag"
    set file ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word eq "-path"} {
            if {[llength $arguments] == 0} {
                ring::fail $usage
            }
            set arguments [lassign $arguments folder]
            lappend ring::search_path $folder
        } elseif {$file eq "" && ![string match -* $word]} {
            set file $word
        } else {
            ring::fail $usage
        }
    }
    if {$file eq ""} {
        ring::fail $usage
    }

    set name  [file rootname [file tail $file]]
    set found [instances [file normalize $file]]
    set sense [dict get $found sense]
    set main  [dict get $found main]
    if {[llength $sense] == 0} {
        ring::fail "no sense finger in $name"
    }
    if {[llength $main] == 0} {
        ring::fail "no main finger in $name"
    }

    # End dummies
    set rows [rows [concat $main $sense [dict get $found off]]]
    set broken [row_ends $rows [dict get $found end]]

    # Centroids
    lassign [centroid $sense] sense_x sense_y
    lassign [centroid $main] main_x main_y
    set dx [expr {$sense_x - $main_x}]
    set dy [expr {$sense_y - $main_y}]
    if {abs($dx) > $tolerance || abs($dy) > $tolerance} {
        lappend broken "sense centroid is off the main centroid by ([um $dx], [um $dy]) um"
    }

    if {[llength $broken] > 0} {
        puts "pass array broken: $name, [join $broken {, and }]"
        return 1
    }
    set count [llength $rows]
    puts "pass array holds: $name, [llength $sense] sense and [llength $main] main\
          fingers in $count [expr {$count == 1 ? "row" : "rows"}]"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pass_check::main $argv} status]} {
        puts "pass array check failed: $status"
        exit 2
    }
    exit $status
}
