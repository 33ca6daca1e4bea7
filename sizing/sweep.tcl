# ----------------------------------------------------------------------
# sweep.tcl  Kit sweeps of the devices and passives per corner
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] toml.tcl]

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit  ihp-sg13g2

    variable default_corners {tt ss_cold ss_hot ff_hot ff_hot_low}

    # Kit library sections
    variable process_sections {tt mos_tt  ss mos_ss  ff mos_ff  sf mos_sf  fs mos_fs}
    variable passive_corners  {typ bcs wcs}

    # Grid of the device decks, which must sweep the same values
    variable vsb_values {0 0.4 0.8 1.2 1.6 2.0 2.4 2.8 3.2}
    variable vds_values {0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.2 1.5 1.8 2.1 2.4 3.0 3.6}
    variable vgs_step   0.025
    variable vgs_count  145

    # Columns of a device table. A raw row has as many, vgs first.
    variable table_columns {vsb vgs vds id gm gds gmb vdsat vth cgg cgd cjd cjs}

    variable device_decks {nmos.sp pmos.sp}
    variable passive_deck passives.sp
    variable passive_names {
        rhigh_w1.6_sheet_ohm  rhigh_w1.6_end_ohm  rhigh_segment_ohm
        rppd_w0.5_sheet_ohm   rppd_w0.5_end_ohm
        rppd_w2_sheet_ohm     rppd_w2_end_ohm     rppd_segment_ohm
        cmim_area_f_um2       cmim_edge_f_um      cmim_unit_f
        rhigh_segment_body_f
    }
}

proc sweep::fail {message} {
    return -code error -errorcode SWEEP "sweep: $message"
}

# The kit's .spiceinit, with PDK and PDK_ROOT set for it. Another kit is
# the machine's default, so PDK is set here for the .spiceinit that
# ngspice reads.
proc sweep::environment {} {
    variable kit
    set ::env(PDK) $kit
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set spiceinit [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {
        fail "no $spiceinit"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on the path"
    }
    return $spiceinit
}

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

# Library sections and temperature of one corner of the limits file, as
# a dict of process, res, cap and temp
proc sweep::corner_setting {corner} {
    variable process_sections
    variable passive_corners

    set name [dict get $corner name]
    foreach key {process temp} {
        if {![dict exists $corner $key]} {
            fail "corner $name has no $key"
        }
    }
    set process [dict get $corner process]
    if {![dict exists $process_sections $process]} {
        fail "corner $name has process '$process', not one of [join [dict keys $process_sections] {, }]"
    }
    set setting [dict create process [dict get $process_sections $process]]

    foreach key {res cap} {
        set value typ
        if {[dict exists $corner $key]} {
            set value [dict get $corner $key]
        }
        if {$value ni $passive_corners} {
            fail "corner $name has $key '$value', not one of [join $passive_corners {, }]"
        }
        dict set setting $key ${key}_$value
    }

    set temp [dict get $corner temp]
    if {![string is double -strict $temp]} {
        fail "corner $name has temp '$temp', not a number"
    }
    dict set setting temp $temp
    return $setting
}

# Settings of the named corners, in the order named
proc sweep::corners {limits names} {
    variable kit
    set document [toml::read $limits]
    if {![dict exists $document kit] || [dict get $document kit] ne $kit} {
        set named [expr {[dict exists $document kit] ? "kit [dict get $document kit]" : "no kit"}]
        fail "$limits names $named, and the sweeps run $kit only"
    }
    if {![dict exists $document corner]} {
        fail "$limits has no corners"
    }

    set known [dict create]
    foreach corner [dict get $document corner] {
        if {![dict exists $corner name]} {
            fail "$limits has a corner without a name"
        }
        dict set known [dict get $corner name] $corner
    }

    set settings [dict create]
    foreach name $names {
        if {![dict exists $known $name]} {
            fail "unknown corner '$name', $limits names [join [dict keys $known] {, }]"
        }
        if {[dict exists $settings $name]} {
            fail "corner $name named twice"
        }
        dict set settings $name [corner_setting [dict get $known $name]]
    }
    return $settings
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

# Devices of a deck as a list of {name model w l}
proc sweep::devices {deck} {
    set channel [open $deck r]
    set text [read $channel]
    close $channel

    set found {}
    foreach {whole name model w l} [regexp -all -inline -line \
            {^X(\w+)\s+d\s+g\s+0\s+b\s+(sg13_hv_[np]mos)\s+w=(\S+)\s+l=(\S+)\s*$} $text] {
        lappend found [list $name $model $w $l]
    }
    if {[llength $found] == 0} {
        fail "$deck holds no device line"
    }
    return $found
}

proc sweep::write_header {folder corner setting} {
    set channel [open [file join $folder corner.inc] w]
    puts $channel "* corner.inc  Kit corner $corner"
    puts $channel ".lib cornerMOShv.lib [dict get $setting process]"
    puts $channel ".lib cornerRES.lib [dict get $setting res]"
    puts $channel ".lib cornerCAP.lib [dict get $setting cap]"
    puts $channel ".temp [dict get $setting temp]"
    close $channel
}

# Runs one deck in the run folder and returns its log. ngspice ends with
# status 0 after many errors of its control script, so its log is read
# for them as well.
proc sweep::run_deck {folder deck} {
    set log [file join $folder [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b $deck >& $log}]
    } finally {
        cd $here
    }

    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        fail "ngspice failed on [file tail $deck] in $folder, see [file tail $log]"
    }
    set errors [regexp -all -inline -line {^.*\m[Ee]rror\M.*$} $text]
    if {[llength $errors] > 0} {
        fail "ngspice reported errors on [file tail $deck] in $folder: [lindex $errors 0]"
    }
    return $text
}

# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

proc sweep::is_number {text} {
    regexp -nocase {^[+-]?[0-9]+(\.[0-9]*)?(e[+-]?[0-9]+)?$} $text
}

# Reads the raw rows of one device, checks them against the grid and
# returns them as table lines. Each raw row is vgs, vsb, vds, then the
# ten values of the table.
proc sweep::device_rows {file} {
    variable vsb_values
    variable vds_values
    variable vgs_step
    variable vgs_count
    variable table_columns

    if {![file isfile $file]} {
        fail "no output $file"
    }
    set channel [open $file r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel

    set expected [expr {[llength $vsb_values] * [llength $vds_values] * $vgs_count}]
    if {[llength $lines] != $expected} {
        fail "$file has [llength $lines] rows, not $expected"
    }

    set width  [llength $table_columns]
    set rows   {}
    set number 0
    foreach vsb $vsb_values {
        foreach vds $vds_values {
            for {set step 0} {$step < $vgs_count} {incr step} {
                set fields [lindex $lines $number]
                incr number
                if {[llength $fields] != $width} {
                    fail "$file:$number: [llength $fields] columns, not $width"
                }
                foreach field $fields {
                    if {![is_number $field]} {
                        fail "$file:$number: '$field' is not a number"
                    }
                }
                set values [lassign $fields vgs_read vsb_read vds_read]
                set vgs [expr {$step * $vgs_step}]
                if {abs($vgs_read - $vgs) > 1e-6 || abs($vsb_read - $vsb) > 1e-6
                        || abs($vds_read - $vds) > 1e-6} {
                    fail "$file:$number: point ($vsb_read, $vgs_read, $vds_read) is off the grid,\
                          expected ($vsb, $vgs, $vds)"
                }
                set row [format "%g %.3f %g" $vsb $vgs $vds]
                foreach value $values {
                    append row [format " %.6g" $value]
                }
                lappend rows $row
            }
        }
    }
    return $rows
}

# The raw file is removed once its table is written, which holds the
# same values in half the space.
proc sweep::write_device_table {folder device corner temp} {
    variable table_columns
    lassign $device name model w l
    set raw  [file join $folder $name.dat]
    set rows [device_rows $raw]
    set channel [open [file join $folder $name.tbl] w]
    puts $channel "# device $name model $model w $w l $l corner $corner temp $temp"
    puts $channel "# $table_columns"
    puts $channel [join $rows \n]
    close $channel
    file delete $raw
    return [llength $rows]
}

# Every passive value the deck must print, once each, in a fixed order
proc sweep::write_passive_table {folder log} {
    variable passive_names
    set found [dict create]
    foreach {whole name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $log] {
        if {$name ni $passive_names} {
            continue
        }
        if {[dict exists $found $name]} {
            fail "passives deck printed $name twice in $folder"
        }
        if {![is_number $value]} {
            fail "passives deck printed $name = '$value' in $folder, not a number"
        }
        dict set found $name $value
    }

    set lines {}
    foreach name $passive_names {
        if {![dict exists $found $name]} {
            fail "passives deck did not print $name in $folder"
        }
        lappend lines [format "%s = %.6g" $name [dict get $found $name]]
    }
    set channel [open [file join $folder passives.tbl] w]
    puts $channel [join $lines \n]
    close $channel
}

# ----------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------

# Makes the corner's run folder afresh and returns a line for the log
proc sweep::run_corner {out corner setting} {
    variable root
    variable device_decks
    variable passive_deck

    set start  [clock milliseconds]
    set folder [file join $out $corner]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) $::env(PDK) libs.tech ngspice .spiceinit] $folder
    write_header $folder $corner $setting

    set tables 0
    set rows   0
    foreach deck $device_decks {
        set deck [file join $root sizing $deck]
        run_deck $folder $deck
        foreach device [devices $deck] {
            incr rows [write_device_table $folder $device $corner [dict get $setting temp]]
            incr tables
        }
    }
    write_passive_table $folder [run_deck $folder [file join $root sizing $passive_deck]]

    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    format "sweep: %s, %d device tables of %d rows in all and passives.tbl, %.1f s" \
        $corner $tables $rows $seconds
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

proc sweep::main {arguments} {
    variable root
    variable kit
    variable default_corners

    set usage   "usage: sweep.tcl ?-limits FILE? ?-out FOLDER? ?CORNER ...?"
    set options [dict create \
        -limits [file join $root signoff ldo.limits.toml] \
        -out    [file join $root build sizing sweep]]
    set names   {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[dict exists $options $word]} {
            if {[llength $arguments] == 0} {
                fail $usage
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {[string match -* $word]} {
            fail $usage
        } else {
            lappend names $word
        }
    }
    if {[llength $names] == 0} {
        set names $default_corners
    }
    set limits [file normalize [dict get $options -limits]]
    set out    [file normalize [dict get $options -out]]

    set spiceinit [environment]

    set settings [corners $limits $names]
    set start [clock milliseconds]
    dict for {corner setting} $settings {
        puts [run_corner $out $corner $setting]
    }
    puts [format "sweep: %d corners in %.1f s" [dict size $settings] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
