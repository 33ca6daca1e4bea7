# ----------------------------------------------------------------------
# ring.tcl  Closed tap ring check for Magic cells
# ----------------------------------------------------------------------

namespace eval ring {

    # Tap layers, with the aliases Magic accepts
    variable tap_layers {
        ntapdiff       ntap      ptapdiff       ptap
        ntapdiffcont   ntapc     ptapdiffcont   ptapc
        hvntapdiff     hvntap    hvptapdiff     hvptap
        hvntapdiffcont hvntapc   hvptapdiffcont hvptapc
    }

    # Wells and markers, which may reach past the ring
    variable open_layers {
        nwell  nw  pwell  pw  pblock  pblk  obswell
        dnwell dnw digisub comment
    }

    # Sections that hold no mask geometry
    variable skipped_sections {checkpaint error_p error_s error_ps}

    # Picometres per lambda for each known technology
    variable lambda_pm {ihp-sg13g2 10000}

    variable search_path {}
    variable parsed
    array set parsed {}
}

# ----------------------------------------------------------------------
# Reading .mag files
# ----------------------------------------------------------------------

proc ring::fail {message} {
    return -code error -errorcode RING $message
}

proc ring::integers {tokens count line_number file} {
    if {[llength $tokens] != $count} {
        fail "$file:$line_number: expected $count numbers"
    }
    foreach token $tokens {
        if {![string is entier -strict $token]} {
            fail "$file:$line_number: '$token' is not an integer"
        }
    }
    return $tokens
}

proc ring::find_cell {name parent_folder hint} {
    variable search_path
    set folders [concat $search_path [list $parent_folder]]
    if {$hint ne ""} {
        lappend folders $hint [file join $parent_folder $hint]
    }
    foreach folder $folders {
        set candidate [file join $folder $name.mag]
        if {[file isfile $candidate]} {
            return [file normalize $candidate]
        }
    }
    fail "subcell $name not found (searched [join $folders {, }])"
}

# Returns a dict: scale (pm per file unit), taps, others, uses
proc ring::parse {file} {
    variable parsed
    variable tap_layers
    variable open_layers
    variable skipped_sections
    variable lambda_pm

    if {[info exists parsed($file)]} {
        return $parsed($file)
    }
    if {![file isfile $file]} {
        fail "no file $file"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set tech      ""
    set magscale  {1 1}
    set section   ""
    set taps      {}
    set others    {}
    set uses      {}
    set use       {}
    set started   0
    set ended     0
    set number    0

    foreach line $lines {
        incr number
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0} {
            continue
        }
        set keyword [lindex $tokens 0]
        set values  [lrange $tokens 1 end]

        if {!$started} {
            if {$tokens ne "magic"} {
                fail "$file:$number: not a Magic cell"
            }
            set started 1
            continue
        }

        switch -- $keyword {
            tech {
                if {[llength $values] != 1} {
                    fail "$file:$number: bad tech line"
                }
                set tech [lindex $values 0]
            }
            magscale {
                set magscale [integers $values 2 $number $file]
                if {[lindex $magscale 0] <= 0 || [lindex $magscale 1] <= 0} {
                    fail "$file:$number: bad magscale"
                }
            }
            timestamp {
                integers $values 1 $number $file
            }
            << {
                if {[llength $values] != 2 || [lindex $values 1] ne ">>"} {
                    fail "$file:$number: bad section line"
                }
                set section [lindex $values 0]
                set use {}
                if {$section eq "end"} {
                    set ended 1
                    break
                }
            }
            rect - tri {
                if {$section eq "" || $section in {labels properties elements}} {
                    fail "$file:$number: $keyword outside a layer section"
                }
                if {$keyword eq "rect"} {
                    set box [integers $values 4 $number $file]
                } else {
                    set box [integers [lrange $values 0 3] 4 $number $file]
                    if {[llength $values] != 5} {
                        fail "$file:$number: bad tri line"
                    }
                }
                lassign $box x0 y0 x1 y1
                if {$x0 >= $x1 || $y0 >= $y1} {
                    fail "$file:$number: empty or inverted rectangle"
                }
                if {$section in $skipped_sections || $section in $open_layers} {
                    continue
                }
                if {$section in $tap_layers} {
                    if {$keyword eq "tri"} {
                        fail "$file:$number: non-Manhattan tap"
                    }
                    lappend taps $box
                } else {
                    # A triangle counts as its whole bounding box, which can only add geometry to guard
                    lappend others $box
                }
            }
            use {
                if {[llength $values] < 2 || [llength $values] > 3} {
                    fail "$file:$number: bad use line"
                }
                set section ""
                lappend uses [dict create cell [lindex $values 0] name [lindex $values 1] \
                    hint [lindex $values 2] transform {} array {0 0 0 0 0 0}]
                set use [expr {[llength $uses] - 1}]
            }
            array - transform - box {
                if {$use eq ""} {
                    fail "$file:$number: $keyword outside a use"
                }
                set count [expr {$keyword eq "box" ? 4 : 6}]
                set numbers [integers $values $count $number $file]
                if {$keyword ne "box"} {
                    lset uses $use [dict replace [lindex $uses $use] $keyword $numbers]
                }
            }
            rlabel - flabel - label - port {
                if {$section ne "labels"} {
                    fail "$file:$number: $keyword outside the labels section"
                }
            }
            string {
                if {$section ne "properties"} {
                    fail "$file:$number: string outside the properties section"
                }
            }
            default {
                if {$section ne "elements"} {
                    fail "$file:$number: unknown line '$keyword'"
                }
            }
        }
    }

    if {!$ended} {
        fail "$file: no '<< end >>' line"
    }
    if {$tech eq ""} {
        fail "$file: no tech line"
    }
    if {![dict exists $lambda_pm $tech]} {
        fail "$file: unknown tech $tech"
    }
    lassign $magscale numerator denominator
    set step [expr {[dict get $lambda_pm $tech] * $numerator}]
    if {$step % $denominator != 0} {
        fail "$file: magscale $numerator $denominator below 1 pm"
    }
    foreach item $uses {
        if {[dict get $item transform] eq ""} {
            fail "$file: use of [dict get $item cell] has no transform"
        }
    }

    set result [dict create tech $tech scale [expr {$step / $denominator}] \
        taps $taps others $others uses $uses folder [file dirname $file]]
    set parsed($file) $result
    return $result
}

# ----------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------

# A transform is {a b c d e f}: x' = a x + b y + c, y' = d x + e y + f
proc ring::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    list [expr {$a*$p + $b*$s}] [expr {$a*$q + $b*$t}] [expr {$a*$r + $b*$u + $c}] \
         [expr {$d*$p + $e*$s}] [expr {$d*$q + $e*$t}] [expr {$d*$r + $e*$u + $f}]
}

proc ring::place {transform box scale} {
    lassign $transform a b c d e f
    lassign $box x0 y0 x1 y1
    set xa [expr {$a*$x0*$scale + $b*$y0*$scale + $c}]
    set ya [expr {$d*$x0*$scale + $e*$y0*$scale + $f}]
    set xb [expr {$a*$x1*$scale + $b*$y1*$scale + $c}]
    set yb [expr {$d*$x1*$scale + $e*$y1*$scale + $f}]
    list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
         [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

# Appends the cell's rectangles, in pm of the top cell, to taps and others
proc ring::flatten {file transform stack tapsVar othersVar} {
    upvar 1 $tapsVar taps $othersVar others
    if {$file in $stack} {
        fail "cell [file rootname [file tail $file]] uses itself"
    }
    set cell  [parse $file]
    set scale [dict get $cell scale]
    if {[llength $stack] > 0 && [dict get $cell tech] ne [dict get [parse [lindex $stack 0]] tech]} {
        fail "$file: tech [dict get $cell tech] differs from the top cell's"
    }
    lappend stack $file

    foreach box [dict get $cell taps] {
        lappend taps [place $transform $box $scale]
    }
    foreach box [dict get $cell others] {
        lappend others [place $transform $box $scale]
    }

    foreach use [dict get $cell uses] {
        set child [find_cell [dict get $use cell] [dict get $cell folder] [dict get $use hint]]
        lassign [dict get $use transform] a b c d e f
        lassign [dict get $use array] xlo xhi xsep ylo yhi ysep

        # Array steps are in the child's axes, so they turn with the use
        for {set i 0} {$i <= abs($xhi - $xlo)} {incr i} {
            for {set j 0} {$j <= abs($yhi - $ylo)} {incr j} {
                set dx [expr {$i * $xsep}]
                set dy [expr {$j * $ysep}]
                set local [list $a $b [expr {($a*$dx + $b*$dy + $c) * $scale}] \
                                $d $e [expr {($d*$dx + $e*$dy + $f) * $scale}]]
                flatten $child [compose $transform $local] $stack taps others
            }
        }
    }
}

# ----------------------------------------------------------------------
# Flood from outside
# ----------------------------------------------------------------------

proc ring::span {edges low high} {
    # Grid cells i with edges(i) < high and edges(i+1) > low
    list [lsearch -sorted -integer -bisect $edges $low] \
         [lsearch -sorted -integer -bisect $edges [expr {$high - 1}]]
}

# Summed-area table of a 0/1 grid, (columns+1) x (rows+1)
proc ring::sums {grid columns rows} {
    set width [expr {$columns + 1}]
    set table [lrepeat [expr {$width * ($rows + 1)}] 0]
    for {set j 0} {$j < $rows} {incr j} {
        set line 0
        for {set i 0} {$i < $columns} {incr i} {
            incr line [lindex $grid [expr {$j * $columns + $i}]]
            lset table [expr {($j + 1) * $width + $i + 1}] \
                [expr {$line + [lindex $table [expr {$j * $width + $i + 1}]]}]
        }
    }
    return $table
}

proc ring::count {table columns i0 j0 i1 j1} {
    set width [expr {$columns + 1}]
    expr {[lindex $table [expr {($j1 + 1) * $width + $i1 + 1}]]
        - [lindex $table [expr {$j0 * $width + $i1 + 1}]]
        - [lindex $table [expr {($j1 + 1) * $width + $i0}]]
        + [lindex $table [expr {$j0 * $width + $i0}]]}
}

proc ring::decide {taps others} {
    if {[llength $taps] == 0} {
        fail "no tap in the cell"
    }

    # Grid from the tap edges, one step wider than all geometry
    set xs {}
    set ys {}
    foreach box $taps {
        lassign $box x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set tap_box [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                      [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    lassign $tap_box low_x low_y high_x high_y
    foreach box $others {
        lassign $box x0 y0 x1 y1
        set low_x  [expr {min($low_x, $x0)}]
        set low_y  [expr {min($low_y, $y0)}]
        set high_x [expr {max($high_x, $x1)}]
        set high_y [expr {max($high_y, $y1)}]
    }
    lappend xs [expr {$low_x - 1}] [expr {$high_x + 1}]
    lappend ys [expr {$low_y - 1}] [expr {$high_y + 1}]
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows    [expr {[llength $ys] - 1}]

    # Tap cover
    set cover [lrepeat [expr {$columns * $rows}] 0]
    foreach box $taps {
        lassign $box x0 y0 x1 y1
        lassign [span $xs $x0 $x1] i0 i1
        lassign [span $ys $y0 $y1] j0 j1
        for {set j $j0} {$j <= $j1} {incr j} {
            for {set i $i0} {$i <= $i1} {incr i} {
                lset cover [expr {$j * $columns + $i}] 1
            }
        }
    }

    # Flood through uncovered cells. Diagonal steps count, so taps that
    # meet only at a corner point leave the ring open.
    set reached [lrepeat [expr {$columns * $rows}] 0]
    set parent  [lrepeat [expr {$columns * $rows}] -1]
    set queue   [list 0]
    lset reached 0 1
    set head 0
    while {$head < [llength $queue]} {
        set cell [lindex $queue $head]
        incr head
        set i [expr {$cell % $columns}]
        set j [expr {$cell / $columns}]
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
                continue
            }
            set next [expr {$nj * $columns + $ni}]
            if {[lindex $reached $next] || [lindex $cover $next]} {
                continue
            }
            lset reached $next 1
            lset parent $next $cell
            lappend queue $next
        }
    }

    # Enclosed cells are neither tap nor reached
    set enclosed {}
    foreach covered $cover hit $reached {
        lappend enclosed [expr {!$covered && !$hit}]
    }
    set reached_sums  [sums $reached $columns $rows]
    set enclosed_sums [sums $enclosed $columns $rows]

    # Geometry off the taps must all be enclosed
    set guarded 0
    foreach box $others {
        lassign $box x0 y0 x1 y1
        lassign [span $xs $x0 $x1] i0 i1
        lassign [span $ys $y0 $y1] j0 j1
        if {[count $reached_sums $columns $i0 $j0 $i1 $j1] > 0} {
            for {set j $j0} {$j <= $j1} {incr j} {
                for {set i $i0} {$i <= $i1} {incr i} {
                    set cell [expr {$j * $columns + $i}]
                    if {[lindex $reached $cell]} {
                        return [list open [entry $cell $parent $xs $ys $columns $tap_box]]
                    }
                }
            }
        }
        if {[count $enclosed_sums $columns $i0 $j0 $i1 $j1] > 0} {
            set guarded 1
        }
    }
    if {!$guarded} {
        fail "no geometry inside the taps"
    }
    return [list closed {}]
}

# Where the flood path to a cell first enters the tap bounding box
proc ring::entry {cell parent xs ys columns tap_box} {
    lassign $tap_box bx0 by0 bx1 by1
    set found $cell
    while {$cell >= 0} {
        set i [expr {$cell % $columns}]
        set j [expr {$cell / $columns}]
        set x0 [lindex $xs $i]
        set x1 [lindex $xs [expr {$i + 1}]]
        set y0 [lindex $ys $j]
        set y1 [lindex $ys [expr {$j + 1}]]
        if {$x1 <= $bx0 || $x0 >= $bx1 || $y1 <= $by0 || $y0 >= $by1} {
            break
        }
        set found $cell
        set cell [lindex $parent $cell]
    }
    set i [expr {$found % $columns}]
    set j [expr {$found / $columns}]
    set x [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0e6}]
    set y [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0e6}]
    format "(%.3f, %.3f)" $x $y
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

proc ring::main {arguments} {
    variable search_path
    set usage "usage: ring.tcl ?-path DIR ...? CELL.mag"
    set file ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word eq "-path"} {
            if {[llength $arguments] == 0} {
                fail $usage
            }
            set arguments [lassign $arguments folder]
            lappend search_path $folder
        } elseif {$file eq "" && ![string match -* $word]} {
            set file $word
        } else {
            fail $usage
        }
    }
    if {$file eq ""} {
        fail $usage
    }

    set taps   {}
    set others {}
    flatten [file normalize $file] {1 0 0 0 1 0} {} taps others
    lassign [decide $taps $others] verdict where
    set name [file rootname [file tail $file]]
    if {$verdict eq "closed"} {
        puts "ring closed: $name"
        return 0
    }
    puts "ring open: $name near $where um"
    return 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ring::main $argv} status]} {
        puts "ring check failed: $status"
        exit 2
    }
    exit $status
}
