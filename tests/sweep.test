# ----------------------------------------------------------------------
# sweep.test  Kit sweeps of the sizing script
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root sizing sweep.tcl]
source [file join $root sizing devices.tcl]
set scratch [scratch_folder sweep]
set driver  [file join $root sizing sweep.tcl]

proc sweep_run {args} {
    run_check $::driver -out [file join $::scratch out] {*}$args
}

proc data_lines {file} {
    set found {}
    foreach line [split [string trimright [read_text $file]] \n] {
        if {[string index $line 0] ne "#"} {
            lappend found $line
        }
    }
    return $found
}

# Value of one column at the grid point of the vsb, vds and vgs indices
proc grid_value {file column vsb_index vds_index vgs_step} {
    set line [expr {($vsb_index * [llength $sweep::vds_values] + $vds_index) * $sweep::vgs_count + $vgs_step}]
    lindex [data_lines $file] $line [lsearch -exact $sweep::table_columns $column]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, not $expected within [expr {$tolerance * 100}] %"
}

# ----------------------------------------------------------------------
# Typical corner
# ----------------------------------------------------------------------

# One run of the driver serves the tests of this section
set typical [sweep_run tt]
set folder  [file join $scratch out tt]

test sweep-1.1 {typical corner runs and writes nine device tables and the passives} -body {
    list [lindex $typical 0] \
         [lsort [glob -nocomplain -tails -directory $folder *.tbl]]
} -result {0 {bleed.tbl nmos_copy.tbl nmos_load.tbl nmos_short.tbl nmos_unit.tbl pass.tbl passives.tbl pmos_mirror.tbl pmos_short.tbl pmos_unit.tbl}}

test sweep-1.2 {header file holds the typical sections and temperature} -body {
    read_text [file join $folder corner.inc]
} -result "* corner.inc  Kit corner tt\n.lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n.temp 27\n"

test sweep-1.3 {device table has its two header lines and the whole grid} -body {
    set text  [read_text [file join $folder pmos_unit.tbl]]
    set lines [data_lines [file join $folder pmos_unit.tbl]]
    list [lrange [split $text \n] 0 1] [llength $lines] \
         [lrange [lindex $lines 0] 0 2] [lrange [lindex $lines 144] 0 2] \
         [lrange [lindex $lines 145] 0 2] [lrange [lindex $lines end] 0 2]
} -result {{{# device pmos_unit model sg13_hv_pmos w 5u l 2u corner tt temp 27} {# vsb vgs vds id gm gds gmb vdsat vth cgg cgd cjd cjs}} 22185 {0 0.000 0.05} {0 3.600 0.05} {0 0.000 0.1} {3.2 3.600 3.6}}

test sweep-1.4 {PMOS current rises with Vsg, and back bias raises the threshold} -body {
    set lines [data_lines [file join $folder pmos_unit.tbl]]
    set low   [lindex $lines [expr {145 * 10 + 40}]]
    set high  [lindex $lines [expr {145 * 10 + 60}]]
    set back  [lindex $lines [expr {145 * 17 * 3 + 145 * 10 + 60}]]
    list [expr {[lindex $high 3] > [lindex $low 3]}] \
         [expr {[lindex $back 8] > [lindex $high 8] + 0.3}] \
         [lindex $high 0] [lindex $back 0]
} -result {1 1 0 1.2}

test sweep-1.5 {passives table gives every value once} -body {
    set names {}
    foreach line [split [string trimright [read_text [file join $folder passives.tbl]]] \n] {
        regexp {^(\S+) = \S+$} $line -> name
        lappend names $name
    }
    set names
} -result {rhigh_w1.6_sheet_ohm rhigh_w1.6_end_ohm rhigh_segment_ohm rppd_w0.5_sheet_ohm rppd_w0.5_end_ohm rppd_w2_sheet_ohm rppd_w2_end_ohm rppd_segment_ohm cmim_area_f_um2 cmim_edge_f_um cmim_unit_f rhigh_segment_body_f}

test sweep-1.6 {typical MIM area capacitance is the kit's 1.5 fF/um2} -body {
    regexp -line {^cmim_area_f_um2 = (\S+)$} [read_text [file join $folder passives.tbl]] -> area
    format %.3g [expr {$area * 1e15}]
} -result 1.5

# The kit's rhigh card puts 90 aF/um2 on half of the body and head area
# and 25 aF/um on a perimeter of l + 0.86 + w um, at each of its two
# ends. A 1.6/10 um segment gives 2 (90 x 0.5 x 10.86 x 1.6 + 25 x
# 12.46) aF = 2.187 fF.
test sweep-1.11 {divider segment's body capacitance is the kit's card value} -body {
    regexp -line {^rhigh_segment_body_f = (\S+)$} [read_text [file join $folder passives.tbl]] -> body
    set hand [expr {2 * (90e-18 * 0.5 * 10.86 * 1.6 + 25e-18 * (10 + 0.86 + 1.6))}]
    near $body $hand 0.01
} -result ok

test sweep-1.7 {load and copy units carry their model and size} -body {
    lmap unit {nmos_load nmos_copy} {
        lindex [split [read_text [file join $folder $unit.tbl]] \n] 0
    }
} -result {{# device nmos_load model sg13_hv_nmos w 2u l 10u corner tt temp 27} {# device nmos_copy model sg13_hv_nmos w 5u l 2u corner tt temp 27}}

test sweep-1.8 {every row of every device table has positive junctions} -body {
    set drain  [lsearch -exact $sweep::table_columns cjd]
    set source [lsearch -exact $sweep::table_columns cjs]
    set found  {}
    foreach file [lsort [glob -directory $folder *.tbl]] {
        if {[file tail $file] eq "passives.tbl"} {
            continue
        }
        set bad 0
        foreach line [data_lines $file] {
            if {!([lindex $line $drain] > 0 && [lindex $line $source] > 0)} {
                incr bad
            }
        }
        lappend found [file rootname [file tail $file]] $bad
    }
    set found
} -result {bleed 0 nmos_copy 0 nmos_load 0 nmos_short 0 nmos_unit 0 pass 0 pmos_mirror 0 pmos_short 0 pmos_unit 0}

# The kit's ng = 1 diffusions are as = w 0.34 um and ps = 2 (w + 0.34 um).
# With the tt bottom, STI and gate edge parameters of the model card this
# gives 0.547 fF of drain at 1 V reverse and 0.677 fF of source at zero
# bias for 2/10, and 1.345 fF and 1.668 fF for 5/2.
test sweep-1.9 {junctions of the load and copy units match the hand estimate} -body {
    set found {}
    foreach unit {nmos_load nmos_copy} drain {0.547e-15 1.345e-15} source {0.677e-15 1.668e-15} {
        set file [file join $folder $unit.tbl]
        lappend found [near [grid_value $file cjd 0 9 40] $drain 0.05] \
                      [near [grid_value $file cjs 0 9 40] $source 0.05]
    }
    set found
} -result {ok ok ok ok}

test sweep-1.10 {drain junction shrinks with vds, source junction with vsb} -body {
    set file [file join $folder nmos_load.tbl]
    list [expr {[grid_value $file cjd 0 16 40] < 0.8 * [grid_value $file cjd 0 0 40]}] \
         [expr {[grid_value $file cjs 6 9 40] < 0.8 * [grid_value $file cjs 0 9 40]}]
} -result {1 1}

# ----------------------------------------------------------------------
# Refused runs
# ----------------------------------------------------------------------

test sweep-2.1 {unknown corner name fails before any run} -body {
    file delete -force [file join $scratch out]
    list {*}[sweep_run tt nominal] [file exists [file join $scratch out]]
} -match glob -result {1 {sweep: unknown corner 'nominal', * names tt, ss_cold, *} 0}

test sweep-2.2 {limits of the made-up kit nokit are never used} -body {
    list {*}[sweep_run -limits [file join $cases sweep_nokit.toml] tt] \
         [file exists [file join $scratch out]]
} -match glob -result {1 {sweep: *sweep_nokit.toml names kit nokit, and the sweeps run ihp-sg13g2 only} 0}

test sweep-2.3 {unknown option and a missing option value fail} -body {
    list [sweep_run -corner tt] [sweep_run tt -limits]
} -result {{1 {sweep: usage: sweep.tcl ?-limits FILE? ?-out FOLDER? ?CORNER ...?}} {1 {sweep: usage: sweep.tcl ?-limits FILE? ?-out FOLDER? ?CORNER ...?}}}

test sweep-2.4 {corner named twice fails} -body {
    sweep_run tt ss_cold tt
} -result {1 {sweep: corner tt named twice}}

test sweep-2.5 {process outside the kit's sections fails} -body {
    set limits [file join $scratch slow.toml]
    write_text $limits "kit = \"ihp-sg13g2\"\n\[\[corner\]\]\nname = \"slow\"\nprocess = \"s\"\ntemp = 27\n"
    sweep_run -limits $limits slow
} -result {1 {sweep: corner slow has process 's', not one of tt, ss, ff, sf, fs}}

# ----------------------------------------------------------------------
# Raw rows of a device
# ----------------------------------------------------------------------

# Raw file of the whole grid with every value 1, less the rows dropped
proc raw_rows {name dropped} {
    set lines {}
    foreach vsb $sweep::vsb_values {
        foreach vds $sweep::vds_values {
            for {set step 0} {$step < $sweep::vgs_count} {incr step} {
                lappend lines "[expr {$step * $sweep::vgs_step}] $vsb $vds 1 1 1 1 1 1 1 1 1 1"
            }
        }
    }
    set file [file join $::scratch $name.dat]
    write_text $file [join [lrange $lines 0 end-$dropped] \n]\n
    return $file
}

proc attempt_rows {file} {
    if {[catch {sweep::device_rows $file} result]} {
        return "error: $result"
    }
    return "[llength $result] rows"
}

test sweep-3.1 {whole grid is read} -body {
    attempt_rows [raw_rows whole 0]
} -result {22185 rows}

test sweep-3.2 {grid short of one row fails} -body {
    attempt_rows [raw_rows short 1]
} -match glob -result {error: sweep: *short.dat has 22184 rows, not 22185}

test sweep-3.3 {missing output fails} -body {
    attempt_rows [file join $scratch absent.dat]
} -match glob -result {error: sweep: no output *absent.dat}

test sweep-3.4 {row off the grid and a value that is no number fail} -body {
    set file [raw_rows swapped 0]
    set lines [split [read_text $file] \n]
    lset lines 1 "0.025 0 0.1 1 1 1 1 1 1 1 1 1 1"
    write_text $file [join $lines \n]
    set first [attempt_rows $file]
    lset lines 1 "0.025 0 0.05 nan 1 1 1 1 1 1 1 1 1"
    write_text $file [join $lines \n]
    list $first [attempt_rows $file]
} -match glob -result {{error: sweep: *swapped.dat:2: point (0, 0.025, 0.1) is off the grid, expected (0, 0.025, 0.05)} {error: sweep: *swapped.dat:2: 'nan' is not a number}}

test sweep-3.5 {row one value short or one value over fails} -body {
    set file [raw_rows width 0]
    set lines [split [read_text $file] \n]
    lset lines 2 "0.05 0 0.05 1 1 1 1 1 1 1 1 1"
    write_text $file [join $lines \n]
    set short [attempt_rows $file]
    lset lines 2 "0.05 0 0.05 1 1 1 1 1 1 1 1 1 1 1"
    write_text $file [join $lines \n]
    list $short [attempt_rows $file]
} -match glob -result {{error: sweep: *width.dat:3: 12 columns, not 13} {error: sweep: *width.dat:3: 14 columns, not 13}}

# ----------------------------------------------------------------------
# Junction columns of the table reader
# ----------------------------------------------------------------------

proc load_case {name} {
    if {[catch {devices::load case $name [file join $::cases $name.tbl]} result]} {
        return "error: $result"
    }
    return loaded
}

test sweep-4.1 {table without the cjd column fails} -body {
    load_case devices_missing_cjd
} -match glob -result {error: */devices_missing_cjd.tbl: column cjd is missing}

# devices_small.tbl gives cjd 1.2, 1.0, 0.9 and 0.8 fF at (vsb, vds) of
# (0, 0.5), (0, 1), (1, 0.5) and (1, 1), and cjs 2 fF at vsb 0 and 1.5 fF
# at vsb 1.
test sweep-4.2 {junctions at a grid point and midway between four grid lines} -body {
    load_case devices_small
    set corner [devices::point case devices_small 0.8 1.0 0]
    set middle [devices::point case devices_small 0.9 0.75 0.5]
    list [near [dict get $corner cjd] 1e-15 1e-9] [near [dict get $corner cjs] 2e-15 1e-9] \
         [near [dict get $middle cjd] 0.975e-15 1e-9] [near [dict get $middle cjs] 1.75e-15 1e-9]
} -result {ok ok ok ok}

file delete -force $scratch
cleanupTests
