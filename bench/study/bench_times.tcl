# ----------------------------------------------------------------------
# bench_times.tcl  CPU time of each bench run, schematic against split
# ----------------------------------------------------------------------

namespace eval bench_times {
    variable script [file normalize [info script]]
    variable root   [file dirname [file dirname [file dirname $script]]]

    variable signoff_folder [file join $root build signoff]
    variable netlist        [file join $root build sizing ldo.spice]
    variable out            [file join $root build study times]
    variable time_command   /usr/bin/time

    # A figure of the split copy agrees when it lies within this share of
    # the larger of the two magnitudes. The copy is a stand-in for timing
    # only. The kit model shares the inner diffusions of a bank, and each
    # split finger gets two end diffusions of its own, so junction
    # capacitance grows and figures such as the undershoot move by several
    # per cent. A difference is therefore printed and counted, and only a
    # failed run fails the study.
    variable tolerance 0.01

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Pool state
    variable running 0
    variable output
    variable finished
}

source [file join $bench_times::root sizing sweep.tcl]
source [file join $bench_times::root bench study split_fingers.tcl]

proc bench_times::fail {message} {
    return -code error -errorcode BENCH_TIMES "bench_times: $message"
}

proc bench_times::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench_times::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------

# Runs of every signoff sim folder as a list of bench, run and folder.
# The same bench and run in two sim folders fails, because either could
# be stale.
proc bench_times::find_runs {signoff_folder} {
    set runs  {}
    set found [dict create]
    foreach folder [lsort [glob -nocomplain -types d -directory $signoff_folder ldo.sim.*/spec/*/*]] {
        set run   [file tail $folder]
        set bench [file tail [file dirname $folder]]
        foreach file {run.sp cells.spice} {
            if {![file isfile [file join $folder $file]]} {
                fail "$folder has no $file"
            }
        }
        if {[dict exists $found $bench $run]} {
            fail "run $bench $run is in [dict get $found $bench $run] and in $folder, remove the stale one"
        }
        dict set found $bench $run $folder
        lappend runs [list $bench $run $folder]
    }
    if {[llength $runs] == 0} {
        fail "no run folder under $signoff_folder/ldo.sim.*/spec, run signoff sim first"
    }
    return $runs
}

# Lines of a netlist that a simulator reads, with runs of white space
# made one space. signoff writes the cells of a run in this form, and
# names the subcircuit on its .ends line, which is dropped here.
proc bench_times::significant_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [regsub -all {\s+} [string trim $line] " "]
        regsub -nocase {^\.ends\M.*} $line .ends line
        if {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    return $lines
}

# The cells a run simulated must be the netlist that is split, or the
# two copies would not compare like with like.
proc bench_times::check_cells {folder netlist_lines netlist} {
    set cells [file join $folder cells.spice]
    if {[significant_lines [read_file $cells]] ne $netlist_lines} {
        fail "$cells is not the schematic $netlist, run signoff sim again after make netlist"
    }
}

# ----------------------------------------------------------------------
# Probes of split banks
# ----------------------------------------------------------------------

# Finger counts of every bank that the split copy wrote as fingers, by
# the bank's name in lower case.
proc bench_times::split_banks {text} {
    set banks [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^X(\S+)_finger([0-9]+)\s} $line -> bank finger]} {
            set bank [string tolower $bank]
            if {![dict exists $banks $bank] || [dict get $banks $bank] < $finger} {
                dict set banks $bank $finger
            }
        }
    }
    return $banks
}

# A deck's probe of a device current names the whole bank, which the
# split copy no longer holds. Each such probe becomes the sum of its
# fingers' currents, or the list of them where a command takes vectors.
# A probe of any other quantity of a split bank fails, because it does
# not add over fingers.
proc bench_times::split_probes {deck banks} {
    set pattern {@n\.xdut\.x([a-z0-9_]+)\.(nsg13_hv_[np]mos)\[([a-z]+)\]}
    set lines {}
    foreach line [split $deck \n] {
        set listing [regexp -nocase {^\s*(\.save|linearize)\s} $line]
        set result ""
        set rest $line
        while {[regexp -nocase -indices $pattern $rest whole bank_at model_at parameter_at]} {
            set bank      [string tolower [string range $rest {*}$bank_at]]
            set model     [string tolower [string range $rest {*}$model_at]]
            set parameter [string tolower [string range $rest {*}$parameter_at]]
            append result [string range $rest 0 [expr {[lindex $whole 0] - 1}]]
            if {![dict exists $banks $bank]} {
                append result [string range $rest {*}$whole]
            } elseif {$parameter ne "ids"} {
                fail "probe [string range $rest {*}$whole] reads $parameter of a split bank,\
                      which does not add over fingers"
            } else {
                set probes {}
                for {set finger 1} {$finger <= [dict get $banks $bank]} {incr finger} {
                    lappend probes "@n.xdut.x${bank}_finger$finger.$model\[$parameter\]"
                }
                append result [expr {$listing ? [join $probes " "] : "([join $probes " + "])"}]
            }
            set rest [string range $rest [expr {[lindex $whole 1] + 1}] end]
        }
        lappend lines "$result$rest"
    }
    join $lines \n
}

# ----------------------------------------------------------------------
# Copies
# ----------------------------------------------------------------------

# Schematic and split copy of each run under out/BENCH/RUN. Only the
# deck, the cells and the post command are copied, so that a table the
# signoff run left behind cannot stand in for one that a copy failed to
# write.
proc bench_times::prepare {runs netlist out spiceinit} {
    set netlist_lines [significant_lines [read_file $netlist]]
    foreach item $runs {
        check_cells [lindex $item 2] $netlist_lines $netlist
    }

    file delete -force $out
    file mkdir $out
    set split_netlist [file join $out ldo_split.spice]
    lassign [split_fingers::split_file $netlist $split_netlist] mos_in mos_out banks
    puts "split: $mos_in kit MOS of the schematic written as $mos_out, $banks banks split, in $split_netlist"
    set split_banks [split_banks [read_file $split_netlist]]

    set jobs {}
    foreach item $runs {
        lassign $item bench run source
        foreach copy {schematic split} {
            set folder [file join $out $bench $run $copy]
            file mkdir $folder
            file copy [file join $source run.sp] $spiceinit $folder
            if {[file isfile [file join $source post.log.cmd]]} {
                file copy [file join $source post.log.cmd] $folder
            }
            set cells [expr {$copy eq "schematic" ? [file join $source cells.spice] : $split_netlist}]
            file copy $cells [file join $folder cells.spice]
            if {$copy eq "split"} {
                set deck [file join $folder run.sp]
                write_file $deck [split_probes [read_file $deck] $split_banks]
            }
            lappend jobs [list $bench $run $copy $folder]
        }
    }
    return $jobs
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

proc bench_times::finish {channel key} {
    variable running
    variable output
    variable finished

    append output($key) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    dict set finished $key [list $status $output($key)]
    unset output($key)
    incr running -1
}

# Starts ngspice under the timer in a copy folder
proc bench_times::start {key folder} {
    variable time_command
    variable running
    variable output

    set here [pwd]
    cd $folder
    try {
        set command [list $time_command -f %U -o cpu_seconds.txt ngspice -b run.sp 2>@1]
        set channel [open |$command r]
    } finally {
        cd $here
    }
    set output($key) ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list bench_times::finish $channel $key]
    incr running
}

# Runs every copy, at most jobs at once, and returns the exit status
# and printed text of each by its index
proc bench_times::run_pool {jobs count} {
    variable running
    variable finished

    set finished [dict create]
    set running  0
    set queue    {}
    for {set index 0} {$index < [llength $jobs]} {incr index} {
        lappend queue $index
    }
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $count && [llength $queue] > 0} {
            set queue [lassign $queue index]
            start $index [lindex $jobs $index 3]
        }
        vwait ::bench_times::running
    }
    return $finished
}

# CPU seconds in a file written by time -f %U, which must hold the one
# number alone
proc bench_times::read_time {path} {
    if {![file isfile $path]} {
        fail "no CPU time in $path"
    }
    set text [string trim [read_file $path]]
    if {![regexp {^[0-9]+(\.[0-9]+)?$} $text]} {
        fail "cannot read a CPU time in $path: '[string map {\n { / }} $text]'"
    }
    return $text
}

# Every 'name = value' line of a log as a dict. A value that is not a
# finite number, or a name printed twice, fails.
proc bench_times::figures {text source} {
    variable number

    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![regexp $number $value] || abs(double($value)) == Inf} {
            fail "$source: garbled figure line '[string trim $line]'"
        }
        if {[dict exists $found $name]} {
            fail "$source: $name printed twice"
        }
        dict set found $name $value
    }
    return $found
}

# Checks one finished copy, runs its post command and returns its CPU
# seconds and figures. ngspice can end with status 0 after an error, so
# its log is searched too.
proc bench_times::conclude {folder status log} {
    write_file [file join $folder run.log] $log
    set line ""
    regexp -nocase -line {^\s*(error\M|.*simulation(\(s\))? aborted).*$} $log line
    set line [string trim $line]
    set see "see [file join $folder run.log]"
    if {$status ne "0"} {
        set reason "ngspice ended with status $status"
        if {$line ne ""} {
            append reason ", $line"
        }
        fail "$reason, $see"
    }
    if {$line ne ""} {
        fail "ngspice reported '$line', $see"
    }
    set seconds [read_time [file join $folder cpu_seconds.txt]]

    # signoff starts the post command with SIGNOFF_DIR naming the run
    # folder, and the post scripts of the project read nothing else.
    set found [figures $log [file join $folder run.log]]
    set post [file join $folder post.log.cmd]
    if {[file isfile $post]} {
        set command [string trim [read_file $post]]
        set ::env(SIGNOFF_DIR) $folder
        if {[catch {exec bash -c $command >& [file join $folder post.log]}]} {
            set first [lindex [split [string trim [read_file [file join $folder post.log]]] \n] 0]
            fail "post command of $folder failed: $first"
        }
        set post_log [file join $folder post.log]
        dict for {name value} [figures [read_file $post_log] $post_log] {
            if {[dict exists $found $name]} {
                fail "$folder: $name printed by ngspice and by the post command"
            }
            dict set found $name $value
        }
    }
    if {[dict size $found] == 0} {
        fail "$folder: no figure printed"
    }
    list $seconds $found
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

# agrees or differs, within the tolerance of the larger magnitude
proc bench_times::agree {schematic split} {
    variable tolerance
    set scale [expr {max(abs(double($schematic)), abs(double($split)))}]
    expr {abs($split - $schematic) <= $tolerance * $scale ? "agrees" : "differs"}
}

# Relative difference of the split copy in percent, or a dash where the
# schematic figure is zero
proc bench_times::difference {schematic split} {
    if {$schematic == 0} {
        return [expr {$split == 0 ? "0.00 %" : "-"}]
    }
    format "%+.2f %%" [expr {100.0 * ($split - $schematic) / abs($schematic)}]
}

# Rows of bench, run, figure, both values, difference and verdict. A
# figure printed by one copy alone fails.
proc bench_times::compare {bench run schematic split} {
    foreach {one other side} [list $schematic $split "split copy" $split $schematic schematic] {
        foreach name [dict keys $one] {
            if {![dict exists $other $name]} {
                fail "$bench $run: the $side prints no $name"
            }
        }
    }
    set rows {}
    dict for {name value} $schematic {
        set split_value [dict get $split $name]
        lappend rows [list $bench $run $name $value $split_value \
            [difference $value $split_value] [agree $value $split_value]]
    }
    return $rows
}

# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

proc bench_times::ratio {schematic split} {
    if {$schematic == 0} {
        fail "the schematic took 0.00 s of CPU, which gives no ratio"
    }
    format %.2f [expr {double($split) / $schematic}]
}

# Rows of bench, run, both times and their ratio, then the sums of the
# runs that have a ratio
proc bench_times::print_times {rows} {
    set format "%-10s %-16s %10s %10s %7s"
    puts [format $format bench run schematic split ratio]
    set total_schematic 0.0
    set total_split     0.0
    set summed          0
    foreach row $rows {
        puts [format $format {*}$row]
        lassign $row bench run schematic split ratio
        if {$ratio ne "-"} {
            set total_schematic [expr {$total_schematic + $schematic}]
            set total_split     [expr {$total_split + $split}]
            incr summed
        }
    }
    if {$summed > 0} {
        puts [format $format all "$summed runs" [format %.2f $total_schematic] \
            [format %.2f $total_split] [ratio $total_schematic $total_split]]
    }
}

proc bench_times::print_figures {rows} {
    set format "%-10s %-16s %-24s %12s %12s %9s  %s"
    puts [format $format bench run figure schematic split change verdict]
    foreach row $rows {
        puts [format $format {*}$row]
    }
}

# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

proc bench_times::study {options} {
    variable tolerance

    set jobs [dict get $options -jobs]
    if {$jobs ni {1 2}} {
        fail "jobs '$jobs' is not 1 or 2"
    }
    set netlist [dict get $options -netlist]
    if {![file isfile $netlist]} {
        fail "no schematic $netlist, run make netlist first"
    }
    if {[catch {sweep::environment} spiceinit]} {
        fail [regsub {^sweep: } $spiceinit {}]
    }
    if {![file executable $bench_times::time_command]} {
        fail "no $bench_times::time_command to read CPU time with"
    }

    set runs [find_runs [dict get $options -signoff]]
    set work [prepare $runs $netlist [dict get $options -out] $spiceinit]
    set start [clock milliseconds]
    set finished [run_pool $work $jobs]

    # Times and figures of each copy
    set results [dict create]
    set failures {}
    for {set index 0} {$index < [llength $work]} {incr index} {
        lassign [lindex $work $index] bench run copy folder
        lassign [dict get $finished $index] status log
        if {[catch {conclude $folder $status $log} result]} {
            regsub {^bench_times: } $result {} result
            lappend failures "$bench $run $copy: $result"
            dict set results $bench $run $copy failed
        } else {
            dict set results $bench $run $copy $result
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # Tables
    set time_rows   {}
    set figure_rows {}
    foreach item $runs {
        lassign $item bench run
        set schematic [dict get $results $bench $run schematic]
        set split     [dict get $results $bench $run split]
        if {$schematic eq "failed" || $split eq "failed"} {
            lappend time_rows [list $bench $run [lindex $schematic 0] [lindex $split 0] -]
            continue
        }
        if {[catch {ratio [lindex $schematic 0] [lindex $split 0]} ratio]} {
            lappend failures "$bench $run: [regsub {^bench_times: } $ratio {}]"
            set ratio -
        }
        lappend time_rows [list $bench $run [lindex $schematic 0] [lindex $split 0] $ratio]
        if {[catch {compare $bench $run [lindex $schematic 1] [lindex $split 1]} rows]} {
            lappend failures [regsub {^bench_times: } $rows {}]
            continue
        }
        lappend figure_rows {*}$rows
    }
    puts ""
    puts "CPU seconds of ngspice, at most $jobs runs at once"
    print_times $time_rows
    puts ""
    puts [format "Figures of the split copy against the schematic, within %g %%" [expr {100 * $tolerance}]]
    print_figures $figure_rows
    puts ""

    foreach failure $failures {
        puts "failed: $failure"
    }
    set differing [llength [lsearch -all -index 6 $figure_rows differs]]
    puts [format "bench_times: %d runs, %d copies failed, %d of %d figures differ, %.0f s" \
        [llength $runs] [llength $failures] $differing [llength $figure_rows] $seconds]
    expr {[llength $failures] > 0}
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

proc bench_times::main {arguments} {
    variable signoff_folder
    variable netlist
    variable out

    set usage "usage: bench_times.tcl ?-signoff FOLDER? ?-netlist FILE? ?-out FOLDER? ?-jobs 1|2?"
    set options [dict create -signoff $signoff_folder -netlist $netlist -out $out -jobs 2]
    if {[llength $arguments] % 2 != 0} {
        fail $usage
    }
    foreach {word value} $arguments {
        if {![dict exists $options $word]} {
            fail $usage
        }
        dict set options $word $value
    }
    foreach key {-signoff -netlist -out} {
        dict set options $key [file normalize [dict get $options $key]]
    }
    study $options
}

if {[info exists argv0] && [file normalize $argv0] eq $bench_times::script} {
    if {[catch {bench_times::main $argv} result options]} {
        if {[dict get $options -errorcode] ne "BENCH_TIMES"} {
            set result "bench_times: $result"
        }
        puts stderr $result
        exit 1
    }
    exit $result
}
