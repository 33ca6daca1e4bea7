# ----------------------------------------------------------------------
# flag.tcl  Flag cases, trip points and sense error
# ----------------------------------------------------------------------

# Run as the post step of the flag bench, the script prints nothing but
# 'name = value' figures, and a failure is a single line without an
# equals sign, so that signoff reads no figure from it.

namespace eval flag {
    # Conditions of the flag bench and what PASS must read in each
    variable conditions {
        healthy     pass
        short_load  fail
        hard_short  fail
        load_1m6    fail
        load_3m4    pass
        load_5m4    pass
        load_9m6    fail
        vout_1v12   fail
        vout_1v16   pass
        vout_1v24   pass
        vout_1v28   fail
    }

    # Load in A, or forced VOUT in V, at which the deck must read each
    # condition. A case read at another point of its sweep fails, so
    # that a changed step or range cannot move a test point unseen.
    variable drives {
        healthy     5e-3
        short_load  10e-3
        hard_short  5e-3
        load_1m6    1.6e-3
        load_3m4    3.4e-3
        load_5m4    5.4e-3
        load_9m6    9.6e-3
        vout_1v12   1.12
        vout_1v16   1.16
        vout_1v24   1.24
        vout_1v28   1.28
    }
    variable drive_tolerance 1e-4

    variable short_cases   {short_load hard_short}
    variable current_cases {load_1m6 load_3m4 load_5m4 load_9m6}

    # Forced cases with the figure of the VOUT each reached
    variable voltage_cases {
        vout_1v12   vout_reached_1v12
        vout_1v16   vout_reached_1v16
        vout_1v24   vout_reached_1v24
        vout_1v28   vout_reached_1v28
    }

    # PASS reads high above this fraction of VIN and low below the
    # other. Anything between is undecided, and a wrong case.
    variable high 0.9
    variable low  0.1

    # Files that the bench writes in its run folder, and their headers
    variable files {
        flag_cases.txt flag_sense.txt
        flag_current_up.txt flag_current_down.txt flag_vout_up.txt flag_vout_down.txt
    }
    variable headers {
        cases   {condition drive vin_v pass_v vout_v}
        sense   {quantity value}
        current {i-sweep load_a pass_v vin_v}
        vout    {v-sweep vout_v pass_v vin_v}
    }
    variable sense_rows {sense_a load_a sense_ratio}
}

source [file join [file dirname [file normalize [info script]]] table.tcl]

proc flag::fail {path message} {
    return -code error -errorcode {FLAG} "flag: $path: $message"
}

# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

# Lines of a file after its header, which must read as given
proc flag::read_lines {path header} {
    if {[catch {open $path r} channel]} {
        fail $path "cannot read the file"
    }
    set text [read $channel]
    close $channel

    set lines [split [string trimright $text] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        fail $path "header is not '$header'"
    }
    return [lrange $lines 1 end]
}

# Numbers of each named row of a file as a dict. The first line is the
# header, and each row after it holds one of the names and a finite
# number for every other column. A row missing, named twice or not
# named at all fails.
proc flag::read_rows {path header names} {
    set lines [read_lines $path $header]
    set columns [llength $header]
    set rows [dict create]
    set line_number 1
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            fail $path "line $line_number holds [llength $fields] fields, not $columns"
        }
        set values [lassign $fields name]
        if {![regexp {^\w+$} $name]} {
            fail $path "line $line_number does not begin with a name"
        }
        if {$name ni $names} {
            fail $path "line $line_number names '$name', which the bench does not write"
        }
        if {[dict exists $rows $name]} {
            fail $path "line $line_number lists $name a second time"
        }
        foreach field $values {
            if {![regexp $::table::number $field] || abs(double($field)) == Inf} {
                fail $path "line $line_number holds a field that is not a finite number"
            }
        }
        dict set rows $name [lmap field $values {expr {double($field)}}]
    }
    foreach name $names {
        if {![dict exists $rows $name]} {
            fail $path "no row $name"
        }
    }
    return $rows
}

# ----------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------

# pass, fail or undecided for a PASS voltage against its row's VIN
proc flag::reading {vin pass} {
    variable high
    variable low

    if {$pass > $high * $vin} {
        return pass
    }
    if {$pass < $low * $vin} {
        return fail
    }
    return undecided
}

# 1 for each condition whose PASS reads what it must, else 0
proc flag::right {path rows} {
    variable conditions
    variable drives
    variable drive_tolerance

    set found [dict create]
    dict for {name expected} $conditions {
        lassign [dict get $rows $name] drive vin pass
        set nominal [dict get $drives $name]
        if {abs($drive - $nominal) > $drive_tolerance * $nominal} {
            fail $path "$name was read at $drive, not at $nominal"
        }
        if {!($vin > 0)} {
            fail $path "VIN of $name is not positive"
        }
        dict set found $name [expr {[reading $vin $pass] eq $expected}]
    }
    return $found
}

proc flag::all_right {right names} {
    foreach name $names {
        if {![dict get $right $name]} {
            return 0
        }
    }
    return 1
}

# ----------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------

# Rows of a sweep table as lists of drive, PASS and VIN, with the drive
# moving one way only, up or down as named
proc flag::read_sweep {path header direction} {
    set lines [read_lines $path $header]
    set rows {}
    set line_number 1
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            fail $path "line $line_number holds [llength $fields] fields, not 4"
        }
        foreach field $fields {
            if {![regexp $::table::number $field] || abs(double($field)) == Inf} {
                fail $path "line $line_number holds a field that is not a finite number"
            }
        }
        lassign $fields - drive pass vin
        if {!($vin > 0)} {
            fail $path "line $line_number has a VIN that is not positive"
        }
        if {[llength $rows]} {
            set last [lindex $rows end 0]
            if {($direction eq "up" && $drive <= $last) || ($direction eq "down" && $drive >= $last)} {
                fail $path "line $line_number does not move the drive $direction"
            }
        }
        lappend rows [list [expr {double($drive)}] [expr {double($pass)}] [expr {double($vin)}]]
    }
    if {[llength $rows] < 2} {
        fail $path "fewer than two rows"
    }
    return $rows
}

# Low and high trips of the window in a sweep: where PASS crosses half
# of VIN, interpolated between the two rows around it. A trip that lies
# outside the sweep is put at the end beyond which it lies, and a window
# that never reads PASS puts the low trip at the top and the high trip
# at the bottom, so that either lies outside its row. PASS crossing more
# than once on the same side fails.
proc flag::window_trips {path rows} {
    set rows [lsort -real -index 0 $rows]
    set rises {}
    set falls {}
    set previous ""
    foreach row $rows {
        lassign $row drive pass vin
        set excess [expr {$pass - $vin / 2}]
        if {$previous ne ""} {
            lassign $previous before before_excess
            if {($before_excess > 0) != ($excess > 0)} {
                set crossing [expr {$before + ($drive - $before) * $before_excess / ($before_excess - $excess)}]
                if {$excess > 0} {
                    lappend rises $crossing
                } else {
                    lappend falls $crossing
                }
            }
        }
        set previous [list $drive $excess]
    }
    if {[llength $rises] > 1 || [llength $falls] > 1} {
        fail $path "PASS crosses half of VIN [llength $rises] times rising and [llength $falls] times falling"
    }

    set bottom [lindex $rows 0]
    set top    [lindex $rows end]
    set bottom_pass [expr {[lindex $bottom 1] > [lindex $bottom 2] / 2}]
    set top_pass    [expr {[lindex $top 1] > [lindex $top 2] / 2}]
    if {[llength $rises]} {
        set low [lindex $rises 0]
    } elseif {$bottom_pass} {
        set low [lindex $bottom 0]
    } else {
        set low [lindex $top 0]
    }
    if {[llength $falls]} {
        set high [lindex $falls 0]
    } elseif {$top_pass} {
        set high [lindex $top 0]
    } else {
        set high [lindex $bottom 0]
    }
    return [list $low $high]
}

# Trips of a window from its sweeps up and down: the mean of the two
# and their distance
proc flag::trips {up_path down_path header} {
    lassign [window_trips $up_path [read_sweep $up_path $header up]] low_up high_up
    lassign [window_trips $down_path [read_sweep $down_path $header down]] low_down high_down
    return [list [expr {($low_up + $low_down) / 2}] [expr {abs($low_up - $low_down)}] \
                 [expr {($high_up + $high_down) / 2}] [expr {abs($high_up - $high_down)}]]
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

# Figures of the six files, as a dict in the order printed
proc flag::figures {cases_path sense_path current_up current_down vout_up vout_down} {
    variable conditions
    variable short_cases
    variable current_cases
    variable voltage_cases
    variable headers
    variable sense_rows

    set cases [read_rows $cases_path [dict get $headers cases] [dict keys $conditions]]
    set sense [read_rows $sense_path [dict get $headers sense] $sense_rows]
    lassign [trips $current_up $current_down [dict get $headers current]] ilo ilo_gap ihi ihi_gap
    lassign [trips $vout_up $vout_down [dict get $headers vout]] vlo vlo_gap vhi vhi_gap

    # cases
    set right   [right $cases_path $cases]
    set healthy [dict get $right healthy]
    set short   [all_right $right $short_cases]
    set current [all_right $right $current_cases]
    set voltage [all_right $right [dict keys $voltage_cases]]
    set count   [expr {$healthy + $short}]
    foreach name [concat $current_cases [dict keys $voltage_cases]] {
        incr count [dict get $right $name]
    }
    set figures [dict create \
        healthy_pass $healthy \
        short_fail   $short \
        iwindow_ok   $current \
        vwindow_ok   $voltage \
        cases_right  $count]

    # VOUT reached in the forced cases
    dict for {name figure} $voltage_cases {
        dict set figures $figure [lindex [dict get $cases $name] 3]
    }

    # trips, the currents in mA, and the distance between the sweeps
    dict set figures trip_ilo_ma     [expr {$ilo * 1e3}]
    dict set figures trip_ihi_ma     [expr {$ihi * 1e3}]
    dict set figures trip_vlo_v      $vlo
    dict set figures trip_vhi_v      $vhi
    dict set figures trip_ilo_gap_ma [expr {$ilo_gap * 1e3}]
    dict set figures trip_ihi_gap_ma [expr {$ihi_gap * 1e3}]
    dict set figures trip_vlo_gap_v  $vlo_gap
    dict set figures trip_vhi_gap_v  $vhi_gap

    # sense error at 5 mA
    set load  [dict get $sense load_a]
    set ratio [dict get $sense sense_ratio]
    if {!($load > 0)} {
        fail $sense_path "load current is not positive"
    }
    if {!($ratio > 0)} {
        fail $sense_path "sense ratio is not positive"
    }
    dict set figures sense_err_pct [expr {abs($ratio * [dict get $sense sense_a] / $load - 1) * 100}]
    return $figures
}

# Counts as integers, every other figure to five decimals
proc flag::lines {figures} {
    set counts {healthy_pass short_fail iwindow_ok vwindow_ok cases_right}
    set text {}
    dict for {name value} $figures {
        lappend text [format [expr {$name in $counts ? "%s = %d" : "%s = %.5f"}] $name $value]
    }
    join $text \n
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 6} {
        set paths $argv
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set paths [lmap file $flag::files {file join $env(SIGNOFF_DIR) $file}]
    } elseif {[llength $argv] == 0} {
        puts stderr "flag: no files given and SIGNOFF_DIR is not set"
        exit 2
    } else {
        puts stderr "flag: usage: tclsh bench/flag.tcl \[CASES SENSE CURRENT_UP CURRENT_DOWN VOUT_UP VOUT_DOWN\]"
        exit 2
    }
    if {[catch {flag::lines [flag::figures {*}$paths]} result options]} {
        if {[dict get $options -errorcode] ne "FLAG"} {
            set result "flag: $result"
        }
        puts stderr $result
        exit 1
    }
    puts $result
}
