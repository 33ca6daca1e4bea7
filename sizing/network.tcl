# ----------------------------------------------------------------------
# network.tcl  Small-signal nodal model and its loop gain
# ----------------------------------------------------------------------

# A network is a list of elements over named nodes. Nodes held at a
# fixed voltage (supplies, bias lines) are absent from the node list and
# count as ac ground, and driven nodes carry a known ac voltage.

namespace eval network {}

# ----------------------------------------------------------------------
# Elements
# ----------------------------------------------------------------------

proc network::conductance {a b value} {
    return [list vccs $a $b $a $b $value]
}

proc network::capacitance {a b value} {
    return [list cap $a $b $value]
}

# Current value * (v(plus) - v(minus)) leaving node from and entering to
proc network::vccs {from to plus minus value} {
    return [list vccs $from $to $plus $minus $value]
}

# One transistor from its summed small-signal values. The junction
# capacitances cjd and cjs are optional and go to the bulk.
proc network::mos {type drain gate source bulk values} {
    set cjd 0.0
    set cjs 0.0
    dict with values {}
    if {$type eq "nmos"} {
        set elements [list \
            [vccs $drain $source $gate $source $gm] \
            [vccs $drain $source $drain $source $gds] \
            [vccs $drain $source $bulk $source $gmb]]
    } else {
        set elements [list \
            [vccs $source $drain $source $gate $gm] \
            [vccs $source $drain $source $drain $gds] \
            [vccs $source $drain $source $bulk $gmb]]
    }
    lappend elements [capacitance $gate $source [expr {max($cgg - $cgd, 0.0)}]]
    lappend elements [capacitance $gate $drain $cgd]
    if {$cjd > 0} {
        lappend elements [capacitance $drain $bulk $cjd]
    }
    if {$cjs > 0} {
        lappend elements [capacitance $source $bulk $cjs]
    }
    return $elements
}

# ----------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------

# Conductance and capacitance matrices and the right sides of the
# drives, built once so that each frequency only adds and solves
proc network::assemble {elements nodes drives} {
    set size [llength $nodes]
    set index [dict create]
    set i 0
    foreach node $nodes {
        dict set index $node $i
        incr i
    }
    set zero [lrepeat $size 0.0]
    set conductances [lrepeat $size $zero]
    set capacitances [lrepeat $size $zero]
    set drive_g $zero
    set drive_c $zero

    foreach element $elements {
        switch [lindex $element 0] {
            cap {
                lassign $element - a b value
                set pairs [list $a $a $value $a $b [expr {-$value}] \
                                $b $a [expr {-$value}] $b $b $value]
                set matrix capacitances
                set side drive_c
            }
            vccs {
                lassign $element - from to plus minus value
                set pairs [list $from $plus $value $from $minus [expr {-$value}] \
                                $to $plus [expr {-$value}] $to $minus $value]
                set matrix conductances
                set side drive_g
            }
            default {
                error "network: unknown element [lindex $element 0]"
            }
        }
        foreach {row column value} $pairs {
            if {![dict exists $index $row]} {
                continue
            }
            set r [dict get $index $row]
            if {[dict exists $index $column]} {
                set c [dict get $index $column]
                lset $matrix $r $c [expr {[lindex [set $matrix] $r $c] + $value}]
            } elseif {[dict exists $drives $column]} {
                lset $side $r [expr {[lindex [set $side] $r] - $value * [dict get $drives $column]}]
            }
        }
    }
    return [list $nodes $conductances $capacitances $drive_g $drive_c]
}

# ----------------------------------------------------------------------
# Solution at one frequency
# ----------------------------------------------------------------------

# Complex node voltages of an assembled network, as a dict of
# {real imaginary}
proc network::solve_assembled {assembled frequency} {
    lassign $assembled nodes conductances capacitances drive_g drive_c
    set size [llength $nodes]
    set omega [expr {2 * acos(-1) * $frequency}]

    # Rows of real and imaginary parts, right side last
    for {set r 0} {$r < $size} {incr r} {
        set re($r) [concat [lindex $conductances $r] [list [lindex $drive_g $r]]]
        set im($r) [concat [lmap value [lindex $capacitances $r] {expr {$omega * $value}}] \
                           [list [expr {$omega * [lindex $drive_c $r]}]]]
    }

    # Elimination with row pivoting
    for {set k 0} {$k < $size} {incr k} {
        set best $k
        set best_size -1
        for {set r $k} {$r < $size} {incr r} {
            set magnitude [expr {hypot([lindex $re($r) $k], [lindex $im($r) $k])}]
            if {$magnitude > $best_size} {
                set best $r
                set best_size $magnitude
            }
        }
        if {$best_size <= 0} {
            error "network: singular at node [lindex $nodes $k]"
        }
        if {$best != $k} {
            set swap $re($k); set re($k) $re($best); set re($best) $swap
            set swap $im($k); set im($k) $im($best); set im($best) $swap
        }
        set pivot_re $re($k)
        set pivot_im $im($k)
        set pr [lindex $pivot_re $k]
        set pi [lindex $pivot_im $k]
        set norm [expr {$pr * $pr + $pi * $pi}]
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            set ar [lindex $re($r) $k]
            set ai [lindex $im($r) $k]
            if {$ar == 0 && $ai == 0} {
                continue
            }
            set fr [expr {($ar * $pr + $ai * $pi) / $norm}]
            set fi [expr {($ai * $pr - $ar * $pi) / $norm}]
            set row_re $re($r)
            set row_im $im($r)
            for {set c $k} {$c <= $size} {incr c} {
                set br [lindex $pivot_re $c]
                set bi [lindex $pivot_im $c]
                lset row_re $c [expr {[lindex $row_re $c] - ($fr * $br - $fi * $bi)}]
                lset row_im $c [expr {[lindex $row_im $c] - ($fr * $bi + $fi * $br)}]
            }
            set re($r) $row_re
            set im($r) $row_im
        }
    }
    set result [dict create]
    for {set k [expr {$size - 1}]} {$k >= 0} {incr k -1} {
        set sr [lindex $re($k) $size]
        set si [lindex $im($k) $size]
        for {set c [expr {$k + 1}]} {$c < $size} {incr c} {
            lassign $x($c) xr xi
            set ar [lindex $re($k) $c]
            set ai [lindex $im($k) $c]
            set sr [expr {$sr - ($ar * $xr - $ai * $xi)}]
            set si [expr {$si - ($ar * $xi + $ai * $xr)}]
        }
        set pr [lindex $re($k) $k]
        set pi [lindex $im($k) $k]
        set norm [expr {$pr * $pr + $pi * $pi}]
        set x($k) [list [expr {($sr * $pr + $si * $pi) / $norm}] \
                        [expr {($si * $pr - $sr * $pi) / $norm}]]
        dict set result [lindex $nodes $k] $x($k)
    }
    return $result
}

proc network::solve {elements nodes drives frequency} {
    return [solve_assembled [assemble $elements $nodes $drives] $frequency]
}

# ----------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------

# Loop gain -v(output) over frequency, with the drives applied. Returns
# a list of {frequency magnitude_db phase_deg}, the phase unwrapped.
proc network::loop_gain {elements nodes drives output {start 1e3} {stop 1e9} {per_decade 20}} {
    set assembled [assemble $elements $nodes $drives]
    set points {}
    set decades [expr {log10($stop / $start)}]
    set count [expr {int(round($decades * $per_decade))}]
    set previous ""
    set offset 0.0
    for {set i 0} {$i <= $count} {incr i} {
        set frequency [expr {$start * pow(10.0, double($i) / $per_decade)}]
        set voltages [solve_assembled $assembled $frequency]
        lassign [dict get $voltages $output] vr vi
        set gain_re [expr {-$vr}]
        set gain_im [expr {-$vi}]
        set magnitude [expr {20 * log10(max(hypot($gain_re, $gain_im), 1e-30))}]
        set phase [expr {atan2($gain_im, $gain_re) * 180 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase + $offset - $previous > 180} {
                set offset [expr {$offset - 360}]
            }
            while {$phase + $offset - $previous < -180} {
                set offset [expr {$offset + 360}]
            }
        }
        set phase [expr {$phase + $offset}]
        set previous $phase
        lappend points [list $frequency $magnitude $phase]
    }
    return $points
}

# Least margin over every unity crossing, falling or rising, the
# frequency where it falls and the count of crossings, as the loop
# bench reads them. A curve that never crosses gives an error.
proc network::margin {points} {
    set least ""
    set where ""
    set count 0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a fa ma pa
        lassign $b fb mb pb
        if {($ma >= 0 && $mb < 0) || ($ma < 0 && $mb >= 0)} {
            incr count
            set weight [expr {double($ma) / ($ma - $mb)}]
            set frequency [expr {exp(log($fa) + $weight * (log($fb) - log($fa)))}]
            set margin [expr {180 + $pa + $weight * ($pb - $pa)}]
            if {$least eq "" || $margin < $least} {
                set least $margin
                set where $frequency
            }
        }
    }
    if {$least eq ""} {
        return -code error -errorcode {NETWORK UNCROSSED} "network: the loop gain never crosses 0 dB"
    }
    return [list $least $where $count]
}

# Gain in dB at one frequency, from the nearest points
proc network::gain_at {points frequency} {
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a fa ma
        lassign $b fb mb
        if {$frequency >= $fa && $frequency <= $fb} {
            set weight [expr {log($frequency / $fa) / log($fb / $fa)}]
            return [expr {$ma + $weight * ($mb - $ma)}]
        }
    }
    error "network: $frequency Hz lies outside the sweep"
}
