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
        flag_current_coarse.txt flag_current_fine.txt flag_vout_coarse.txt flag_vout_fine.txt
    }
    variable headers {
        cases          {condition drive vin_v pass_v vout_v}
        sense          {quantity value}
        current_coarse {v-sweep load_a pass_v vin_v}
        current_fine   {v-sweep leg load_a pass_v vin_v tie_error_v}
        vout_coarse    {v-sweep vout_v pass_v vin_v}
        vout_fine      {v-sweep leg vout_v pass_v vin_v}
    }
    variable sense_rows {sense_a load_a sense_ratio}

    # The fine load legs force VOUT to the VOUT that the loop regulates
    # to, and each of their rows must hold SENSE this close to VOUT, in
    # V, to stand for a tie of the two.
    variable tie_limit 1e-6

    # Legs of a fine table by their label, with the way each moves the
    # drive and the trip it resolves. Label 0 marks the moves between
    # windows, which are read for nothing.
    variable legs {
        1 {name "low window sweep up"    direction up   trip low}
        2 {name "low window sweep down"  direction down trip low}
        3 {name "high window sweep up"   direction up   trip high}
        4 {name "high window sweep down" direction down trip high}
    }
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

# Rows of a sweep table as lists of finite numbers, one list for each
# line after the header, with the line number in front. VIN must be
# positive.
proc flag::read_numbers {path header} {
    set lines [read_lines $path $header]
    set columns [llength $header]
    set vin_column [lsearch -exact $header vin_v]
    set rows {}
    set line_number 1
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            fail $path "line $line_number holds [llength $fields] fields, not $columns"
        }
        foreach field $fields {
            if {![regexp $::table::number $field] || abs(double($field)) == Inf} {
                fail $path "line $line_number holds a field that is not a finite number"
            }
        }
        if {!([lindex $fields $vin_column] > 0)} {
            fail $path "line $line_number has a VIN that is not positive"
        }
        lappend rows [list $line_number {*}[lmap field $fields {expr {double($field)}}]]
    }
    return $rows
}

# Rows of drive, PASS and VIN that move the drive one way, with the line
# number of each row in the file
proc flag::moving {path rows direction what} {
    set last ""
    foreach row $rows {
        lassign $row line_number drive
        if {$last ne "" && (($direction eq "up" && $drive <= $last) ||
                            ($direction eq "down" && $drive >= $last))} {
            fail $path "line $line_number does not move the drive $direction$what"
        }
        set last $drive
    }
    if {[llength $rows] < 2} {
        fail $path "fewer than two rows$what"
    }
    lmap row $rows {lrange $row 1 end}
}

# Rows of a coarse table, which sweeps the drive up
proc flag::read_coarse {path header} {
    moving $path [lmap row [read_numbers $path $header] {
        lassign $row line_number - drive pass vin
        list $line_number $drive $pass $vin
    }] up ""
}

# Rows of a fine table as a dict from each leg label to its rows, each
# leg moving the drive its own way. A table of the load legs holds how
# far SENSE sat from VOUT, which must stay within the tie limit.
proc flag::read_fine {path header} {
    variable legs
    variable tie_limit

    set found [dict create]
    foreach row [read_numbers $path $header] {
        lassign $row line_number - label drive pass vin tie_error
        if {$label != round($label) || $label < 0 || $label > 4} {
            fail $path "line $line_number holds leg [format %g $label], which is not 0 to 4"
        }
        if {$label != 0 && $tie_error ne "" && abs($tie_error) > $tie_limit} {
            fail $path "line $line_number holds SENSE [format %.3g $tie_error] V from VOUT, more than $tie_limit V"
        }
        dict lappend found [expr {int($label)}] [list $line_number $drive $pass $vin]
    }
    set rows [dict create]
    dict for {label leg} $legs {
        set leg_rows [expr {[dict exists $found $label] ? [dict get $found $label] : {}}]
        dict set rows $label [moving $path $leg_rows [dict get $leg direction] \
            " in the [dict get $leg name]"]
    }
    return $rows
}

# Crossings of PASS through half of VIN in rows of drive, PASS and VIN,
# interpolated between the two rows around each. The result holds the
# rises and the falls, as PASS moves with the drive going up, each as a
# list of the crossing and the two drives around it.
proc flag::crossings {rows} {
    set rises {}
    set falls {}
    set previous ""
    foreach row [lsort -real -index 0 $rows] {
        lassign $row drive pass vin
        set excess [expr {$pass - $vin / 2}]
        if {$previous ne ""} {
            lassign $previous before before_excess
            if {($before_excess > 0) != ($excess > 0)} {
                set crossing [expr {$before + ($drive - $before) * $before_excess / ($before_excess - $excess)}]
                if {$excess > 0} {
                    lappend rises [list $crossing $before $drive]
                } else {
                    lappend falls [list $crossing $before $drive]
                }
            }
        }
        set previous [list $drive $excess]
    }
    list $rises $falls
}

# Largest step between the drives of rows
proc flag::largest_step {rows} {
    set drives [lsort -real [lmap row $rows {lindex $row 0}]]
    set largest 0.0
    foreach before [lrange $drives 0 end-1] after [lrange $drives 1 end] {
        set largest [expr {max($largest, $after - $before)}]
    }
    return $largest
}

# Low and high trips of the coarse sweep, each as the trip and the two
# rows around its crossing. A trip that lies outside the sweep is put at
# the end beyond which it lies, with no rows, and a window that never
# reads PASS puts the low trip at the top and the high trip at the
# bottom, so that either lies outside its row. PASS crossing more than
# once the same way fails.
proc flag::coarse_trips {path rows} {
    lassign [crossings $rows] rises falls
    if {[llength $rises] > 1 || [llength $falls] > 1} {
        fail $path "PASS crosses half of VIN [llength $rises] times rising and [llength $falls] times falling"
    }

    set bottom [lindex [lsort -real -index 0 $rows] 0]
    set top    [lindex [lsort -real -index 0 $rows] end]
    set bottom_pass [expr {[lindex $bottom 1] > [lindex $bottom 2] / 2}]
    set top_pass    [expr {[lindex $top 1] > [lindex $top 2] / 2}]
    if {[llength $rises]} {
        lassign [lindex $rises 0] crossing below above
        set low [list $crossing $below $above]
    } elseif {$bottom_pass} {
        set low [list [lindex $bottom 0]]
    } else {
        set low [list [lindex $top 0]]
    }
    if {[llength $falls]} {
        lassign [lindex $falls 0] crossing below above
        set high [list $crossing $below $above]
    } elseif {$top_pass} {
        set high [list [lindex $top 0]]
    } else {
        set high [list [lindex $bottom 0]]
    }
    list $low $high
}

# Crossing of the trip that a fine leg resolves. Each crossing of the
# leg must lie between the coarse rows around the coarse crossing of the
# same way, give or take one step of the leg, because a trip within a
# step of a coarse row can fall on either side of it in the two sweeps.
# The leg must cross its own trip once where the coarse sweep crossed
# it, and not at all where the coarse sweep did not.
proc flag::fine_crossing {path leg rows low high} {
    set name [dict get $leg name]
    set step [largest_step $rows]
    lassign [crossings $rows] rises falls
    set found [dict create]
    foreach way {rising falling} trip [list $low $high] crossings [list $rises $falls] {
        if {[llength $crossings] > 1} {
            fail $path "the $name crosses half of VIN [llength $crossings] times $way"
        }
        if {[llength $crossings] == 0} {
            continue
        }
        set crossing [lindex $crossings 0 0]
        set at [format %.6g $crossing]
        if {[llength $trip] == 1} {
            fail $path "the $name crosses half of VIN $way at $at, which the coarse sweep does not"
        }
        lassign $trip - below above
        if {$crossing < $below - $step || $crossing > $above + $step} {
            fail $path "the $name crosses half of VIN $way at $at, outside the coarse rows [format %.6g $below] and [format %.6g $above]"
        }
        dict set found $way $crossing
    }

    set way [expr {[dict get $leg trip] eq "low" ? "rising" : "falling"}]
    set trip [expr {[dict get $leg trip] eq "low" ? $low : $high}]
    if {[llength $trip] == 3 && ![dict exists $found $way]} {
        lassign $trip - below above
        fail $path "the $name does not cross half of VIN $way, which the coarse sweep does between [format %.6g $below] and [format %.6g $above]"
    }
    if {[dict exists $found $way]} {
        return [dict get $found $way]
    }
    return ""
}

# Trips of a window from its coarse and fine tables: the low and high
# trips, each the mean of the fine sweeps up and down, their distances,
# and the resolution, half the largest step of the fine legs. A trip
# that the coarse sweep does not cross keeps its end of the sweep and a
# distance of 0.
proc flag::trips {coarse_path fine_path coarse_header fine_header} {
    variable legs

    lassign [coarse_trips $coarse_path [read_coarse $coarse_path $coarse_header]] low high
    set fine [read_fine $fine_path $fine_header]

    set step 0.0
    set crossings [dict create]
    dict for {label leg} $legs {
        set rows [dict get $fine $label]
        set step [expr {max($step, [largest_step $rows])}]
        dict set crossings $label [fine_crossing $fine_path $leg $rows $low $high]
    }

    set result {}
    foreach trip [list $low $high] up {1 3} down {2 4} {
        if {[llength $trip] == 1} {
            lappend result [lindex $trip 0] 0.0
            continue
        }
        set up_crossing   [dict get $crossings $up]
        set down_crossing [dict get $crossings $down]
        lappend result [expr {($up_crossing + $down_crossing) / 2}] \
                       [expr {abs($up_crossing - $down_crossing)}]
    }
    lappend result [expr {$step / 2}]
}

# Decimals that print a figure to the given resolution
proc flag::decimals {resolution} {
    expr {max(0, int(ceil(-log10($resolution) - 1e-9)))}
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

# Figures of the six files as printed, in a dict in the order printed
proc flag::figures {cases_path sense_path current_coarse current_fine vout_coarse vout_fine} {
    variable conditions
    variable short_cases
    variable current_cases
    variable voltage_cases
    variable headers
    variable sense_rows

    set cases [read_rows $cases_path [dict get $headers cases] [dict keys $conditions]]
    set sense [read_rows $sense_path [dict get $headers sense] $sense_rows]
    lassign [trips $current_coarse $current_fine [dict get $headers current_coarse] \
        [dict get $headers current_fine]] ilo ilo_gap ihi ihi_gap current_resolution
    lassign [trips $vout_coarse $vout_fine [dict get $headers vout_coarse] \
        [dict get $headers vout_fine]] vlo vlo_gap vhi vhi_gap vout_resolution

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
        dict set figures $figure [format %.5f [lindex [dict get $cases $name] 3]]
    }

    # trips and the distances between the fine sweeps, to the resolution
    set current_places [decimals [expr {$current_resolution * 1e3}]]
    set vout_places    [decimals $vout_resolution]
    foreach {figure value places} [list \
        trip_ilo_ma     [expr {$ilo * 1e3}]     $current_places \
        trip_ihi_ma     [expr {$ihi * 1e3}]     $current_places \
        trip_vlo_v      $vlo                    $vout_places \
        trip_vhi_v      $vhi                    $vout_places \
        trip_ilo_gap_ma [expr {$ilo_gap * 1e3}] $current_places \
        trip_ihi_gap_ma [expr {$ihi_gap * 1e3}] $current_places \
        trip_vlo_gap_v  $vlo_gap                $vout_places \
        trip_vhi_gap_v  $vhi_gap                $vout_places] {
        dict set figures $figure [format %.*f $places $value]
    }
    dict set figures trip_current_resolution_ma [format %.3g [expr {$current_resolution * 1e3}]]
    dict set figures trip_vout_resolution_v     [format %.3g $vout_resolution]

    # sense error at 5 mA
    set load  [dict get $sense load_a]
    set ratio [dict get $sense sense_ratio]
    if {!($load > 0)} {
        fail $sense_path "load current is not positive"
    }
    if {!($ratio > 0)} {
        fail $sense_path "sense ratio is not positive"
    }
    dict set figures sense_err_pct \
        [format %.5f [expr {abs($ratio * [dict get $sense sense_a] / $load - 1) * 100}]]
    return $figures
}

proc flag::lines {figures} {
    set text {}
    dict for {name value} $figures {
        lappend text "$name = $value"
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
        puts stderr "flag: usage: tclsh bench/flag.tcl \[CASES SENSE CURRENT_COARSE CURRENT_FINE VOUT_COARSE VOUT_FINE\]"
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
