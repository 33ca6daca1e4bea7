# ----------------------------------------------------------------------
# devices.tcl  Kit sweep tables and their lookups
# ----------------------------------------------------------------------

# A table holds one finger of one device at one corner, with every
# voltage and current a magnitude referred to the source. It is kept as
# grids of vsb, vds and vgs and one list of rows for each (vsb, vds).

namespace eval devices {
    variable tables [dict create]
    variable columns {vsb vgs vds id gm gds gmb vdsat vth cgg cgd cjd cjs}
}

# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

proc devices::load {corner device path} {
    variable tables
    variable columns
    if {![file readable $path]} {
        error "devices: no sweep table $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set header {}
    set rows [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^#\s*(vsb\s.*)$} $line -> names]} {
            set header [regexp -all -inline {\S+} $names]
            continue
        }
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$header eq ""} {
            error "$path:$number: data before the column header"
        }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $header]} {
            error "$path:$number: [llength $values] values for [llength $header] columns"
        }
        set row [dict create]
        foreach name $header value $values {
            if {![string is double -strict $value]} {
                error "$path:$number: '$value' is not a number"
            }
            dict set row $name $value
        }
        set key [list [dict get $row vsb] [dict get $row vds]]
        set ordered {}
        foreach name $columns {
            if {![dict exists $row $name]} {
                error "$path: column $name is missing"
            }
            lappend ordered [dict get $row $name]
        }
        dict lappend rows $key $ordered
    }
    if {[dict size $rows] == 0} {
        error "$path: no rows"
    }

    # Grids, with each list of rows sorted by vgs
    set vsb_grid {}
    set vds_grid {}
    foreach key [dict keys $rows] {
        lappend vsb_grid [lindex $key 0]
        lappend vds_grid [lindex $key 1]
        dict set rows $key [lsort -real -index 1 [dict get $rows $key]]
    }
    set vsb_grid [lsort -real -unique $vsb_grid]
    set vds_grid [lsort -real -unique $vds_grid]
    set count [llength [dict get $rows [list [lindex $vsb_grid 0] [lindex $vds_grid 0]]]]
    foreach vsb $vsb_grid {
        foreach vds $vds_grid {
            set key [list $vsb $vds]
            if {![dict exists $rows $key] || [llength [dict get $rows $key]] != $count} {
                error "$path: the grid is not complete at vsb $vsb, vds $vds"
            }
        }
    }
    set vgs_grid [lmap row [dict get $rows [list [lindex $vsb_grid 0] [lindex $vds_grid 0]]] {lindex $row 1}]
    dict set tables $corner $device [dict create vsb $vsb_grid vds $vds_grid vgs $vgs_grid rows $rows]
}

proc devices::table {corner device} {
    variable tables
    if {![dict exists $tables $corner $device]} {
        error "devices: no table of $device at $corner"
    }
    return [dict get $tables $corner $device]
}

# ----------------------------------------------------------------------
# Interpolation helpers
# ----------------------------------------------------------------------

# Index of the lower grid point and the weight of the upper one. A
# value past either end is held at that end.
proc devices::bracket {grid value} {
    set last [expr {[llength $grid] - 1}]
    if {$value <= [lindex $grid 0]} {
        return [list 0 0.0]
    }
    if {$value >= [lindex $grid $last]} {
        return [list [expr {$last - 1}] 1.0]
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $grid $middle] <= $value} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $grid $low]
    set x1 [lindex $grid $high]
    return [list $low [expr {($value - $x0) / ($x1 - $x0)}]]
}

# Refuses a bias past either end of a grid, which the tables cannot
# answer. A step of 1 uV past the end is taken as the end.
proc devices::inside {table device name value} {
    set grid [dict get $table $name]
    if {$value < [lindex $grid 0] - 1e-6 || $value > [lindex $grid end] + 1e-6} {
        return -code error -errorcode {DEVICES RANGE} \
            "devices: $name $value V of $device lies outside the sweep"
    }
}

# Row of every column at one vgs on one grid line
proc devices::row_at_vgs {rows vgs} {
    variable columns
    set grid [lmap row $rows {lindex $row 1}]
    lassign [bracket $grid $vgs] index weight
    set lower [lindex $rows $index]
    set upper [lindex $rows [expr {$index + 1}]]
    set result {}
    foreach a $lower b $upper column $columns {
        if {$column in {id gm} && $a > 0 && $b > 0} {
            lappend result [expr {exp(log($a) + $weight * (log($b) - log($a)))}]
        } else {
            lappend result [expr {$a + $weight * ($b - $a)}]
        }
    }
    return $result
}

# vgs that gives the drain current on one grid line, interpolated on
# the logarithm of the current
proc devices::vgs_on_line {rows current} {
    set currents [lmap row $rows {lindex $row 3}]
    if {$current <= [lindex $currents 0] || $current >= [lindex $currents end]} {
        return -code error -errorcode {DEVICES RANGE} "devices: current $current A lies outside the sweep"
    }
    set index [lindex [bracket $currents $current] 0]
    set i0 [lindex $currents $index]
    set i1 [lindex $currents [expr {$index + 1}]]
    set weight [expr {log($current / $i0) / log($i1 / $i0)}]
    set v0 [lindex $rows $index 1]
    set v1 [lindex $rows [expr {$index + 1}] 1]
    return [expr {$v0 + $weight * ($v1 - $v0)}]
}

# Blend of a procedure's result over the four grid lines around (vsb, vds)
proc devices::blend {table vsb vds script} {
    lassign [bracket [dict get $table vsb] $vsb] vsb_index vsb_weight
    lassign [bracket [dict get $table vds] $vds] vds_index vds_weight
    set result {}
    foreach di {0 1} dw [list [expr {1 - $vsb_weight}] $vsb_weight] {
        foreach ci {0 1} cw [list [expr {1 - $vds_weight}] $vds_weight] {
            set key [list [lindex [dict get $table vsb] [expr {$vsb_index + $di}]] \
                          [lindex [dict get $table vds] [expr {$vds_index + $ci}]]]
            set values [{*}$script [dict get $table rows $key]]
            set weight [expr {$dw * $cw}]
            if {$result eq ""} {
                set result [lmap value $values {expr {$weight * $value}}]
            } else {
                set result [lmap sum $result value $values {expr {$sum + $weight * $value}}]
            }
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# Lookups of one finger
# ----------------------------------------------------------------------

# Every column at a bias point, as a dict
proc devices::point {corner device vgs vds {vsb 0}} {
    variable columns
    set table [table $corner $device]
    inside $table $device vsb $vsb
    inside $table $device vds $vds
    inside $table $device vgs $vgs
    set values [blend $table $vsb $vds [list devices::row_at_vgs_of $vgs]]
    set result [dict create]
    foreach column $columns value $values {
        dict set result $column $value
    }
    dict set result vgs $vgs
    dict set result vds $vds
    dict set result vsb $vsb
    return $result
}

proc devices::row_at_vgs_of {vgs rows} {
    return [row_at_vgs $rows $vgs]
}

proc devices::vgs_of {current rows} {
    return [list [vgs_on_line $rows $current]]
}

# vgs of one finger that carries the current
proc devices::vgs {corner device current vds {vsb 0}} {
    set table [table $corner $device]
    inside $table $device vsb $vsb
    inside $table $device vds $vds
    return [lindex [blend $table $vsb $vds [list devices::vgs_of $current]] 0]
}

# vgs of a diode, whose vds equals its vgs
proc devices::diode {corner device current {vsb 0}} {
    set vgs [lindex [dict get [table $corner $device] vds] end]
    for {set step 0} {$step < 30} {incr step} {
        set next [vgs $corner $device $current $vgs $vsb]
        if {abs($next - $vgs) < 1e-5} {
            return $next
        }
        set vgs $next
    }
    error "devices: diode of $device at $corner does not settle"
}
