# ----------------------------------------------------------------------
# corners.tcl  Benches at corners that signoff does not run
# ----------------------------------------------------------------------

namespace eval corners {
    variable script [file normalize [info script]]
    variable root   [file dirname [file dirname $script]]
    variable kit    ihp-sg13g2

    # Kit sections. The diode corner follows the MOS corner at ss and ff
    # and stays typical at the skewed corners, as in the decks signoff
    # writes.
    variable mos_corners     {tt ss ff sf fs}
    variable diode_sections  {tt dio_tt  ss dio_ss  ff dio_ff  sf dio_tt  fs dio_tt}
    variable passive_corners {typ wcs bcs}

    variable netlist  [file join $root build sizing ldo.spice]
    variable defaults [file join $root bench defaults.spice]
    variable limits   [file join $root signoff ldo.limits.toml]

    # Crossing study grid
    variable study_vin  {3.0 3.3 3.6}
    variable study_temp {-40 27 85}
    variable study_rows {vout iq undershoot}

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Worker pool state
    variable running 0
    variable output
    variable outcome
}

source [file join $corners::root sizing toml.tcl]
source [file join $corners::root sizing sweep.tcl]

proc corners::fail {message} {
    return -code error -errorcode CORNERS "corners: $message"
}

proc corners::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc corners::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------
# Combinations
# ----------------------------------------------------------------------

# A combination is a dict of mos, passive, vin and temp.
proc corners::check {combination} {
    variable mos_corners
    variable passive_corners

    foreach key {mos passive vin temp} {
        if {![dict exists $combination $key]} {
            fail "combination '$combination' has no $key"
        }
    }
    set mos [dict get $combination mos]
    if {$mos ni $mos_corners} {
        fail "unknown MOS corner '$mos', not one of [join $mos_corners {, }]"
    }
    set passive [dict get $combination passive]
    if {$passive ni $passive_corners} {
        fail "unknown passive corner '$passive', not one of [join $passive_corners {, }]"
    }
    foreach {key unit} {vin V temp C} {
        set value [dict get $combination $key]
        if {![string is double -strict $value]} {
            fail "$key '$value' is not a number of $unit"
        }
    }
}

proc corners::label {combination} {
    dict with combination {
        return "$mos/$passive/$vin V/$temp C"
    }
}

proc corners::folder_name {combination} {
    dict with combination {
        return "${mos}_${passive}_${vin}_${temp}"
    }
}

# Combination of a command-line word MOS/PASSIVE/VIN/TEMP
proc corners::parse_combination {word} {
    set fields [split $word /]
    if {[llength $fields] != 4} {
        fail "'$word' is not MOS/PASSIVE/VIN/TEMP"
    }
    lassign $fields mos passive vin temp
    set combination [dict create mos $mos passive $passive vin $vin temp $temp]
    check $combination
    return $combination
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

# Kit sections, seed, temperature and supply of one combination
proc corners::model_lines {combination} {
    variable kit
    variable diode_sections

    check $combination
    set root_folder [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $root_folder $kit libs.tech ngspice models]
    dict with combination {}
    list \
        "* at $mos, res $passive, cap $passive, $vin V, $temp C" \
        ".lib $models/cornerMOSlv.lib mos_$mos" \
        ".lib $models/cornerMOShv.lib mos_$mos" \
        ".lib $models/cornerRES.lib res_$passive" \
        ".lib $models/cornerCAP.lib cap_$passive" \
        ".lib $models/cornerHBT.lib hbt_typ" \
        ".lib $models/cornerDIO.lib [dict get $diode_sections $mos]" \
        ".include $models/sg13g2_bondpad.lib" \
        ".option seed=1" \
        ".temp $temp" \
        ".param vdd=$vin"
}

# The bench's title line, the model lines, the defaults with the run's
# parameters after them, the netlist, then the rest of the bench. ngspice
# takes the last value of a parameter given twice, so a parameter of
# the run wins over defaults.spice.
proc corners::deck {bench combination parameters netlist} {
    variable defaults

    if {![file isfile $bench]} {
        fail "no bench $bench"
    }
    if {![file isfile $netlist]} {
        fail "no netlist $netlist, run make netlist first"
    }
    set lines [split [read_file $bench] \n]
    set deck [list [lindex $lines 0] {*}[model_lines $combination]]
    lappend deck ".include \"$defaults\""
    dict for {name value} $parameters {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name] || ![regexp {^\S+$} $value]} {
            fail "parameter '$name = $value' is not a name and one value"
        }
        lappend deck ".param $name=$value"
    }
    lappend deck ".include \"[file normalize $netlist]\""
    join [concat $deck [lrange $lines 1 end]] \n
}

# ----------------------------------------------------------------------
# One run, in a worker process
# ----------------------------------------------------------------------

# The post command names its script from the project root, as in
# signoff/ldo.toml, and runs in the run folder, so a word that names a
# file of the root is made absolute.
proc corners::post_command {post} {
    variable root
    set words {}
    foreach word $post {
        set path [file join $root $word]
        if {[file pathtype $word] eq "relative" && [file isfile $path]} {
            set word $path
        }
        lappend words $word
    }
    return $words
}

# Runs ngspice and then the post command in the run folder. ngspice can
# end with status 0 after errors of its control script, so its log is
# searched for them too. Only a line that begins with the word counts,
# because the log repeats the title line, which may hold it.
proc corners::simulate {folder post} {
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b run.sp >& run.log} message options]
        set log [read_file run.log]
        set line ""
        regexp -nocase -line {^\s*(error\M|.*simulation(\(s\))? aborted).*$} $log line
        if {$status} {
            set code [dict get $options -errorcode]
            set exit [expr {[lindex $code 0] eq "CHILDSTATUS" ? "status [lindex $code 2]" : $message}]
            fail "ngspice ended with $exit, [string trim $line], see [file join $folder run.log]"
        }
        if {$line ne ""} {
            fail "ngspice reported '[string trim $line]', see [file join $folder run.log]"
        }
        if {$post ne ""} {
            set ::env(SIGNOFF_DIR) $folder
            if {[catch {exec {*}[post_command $post] >& post.log}]} {
                set first [lindex [split [string trim [read_file post.log]] \n] 0]
                fail "post step '$post' failed: $first"
            }
        }
    } finally {
        cd $here
    }
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

# Every 'name = value' line of a log as a dict. A value that is not a
# finite number, or a name printed twice, fails.
proc corners::figures {text source} {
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

# Figures of the ngspice log and the post log of a finished run. A run
# must print each required figure, or at least one where none is named.
proc corners::collect {folder required} {
    set log [file join $folder run.log]
    if {![file isfile $log]} {
        fail "no log [file join $folder run.log]"
    }
    set found [figures [read_file $log] $log]
    set post [file join $folder post.log]
    if {[file isfile $post]} {
        dict for {name value} [figures [read_file $post] $post] {
            if {[dict exists $found $name]} {
                fail "$folder: $name printed by ngspice and by the post step"
            }
            dict set found $name $value
        }
    }
    if {[dict size $found] == 0} {
        fail "$folder: no figure printed"
    }
    foreach name $required {
        if {![dict exists $found $name]} {
            fail "$folder: no figure $name printed"
        }
    }
    return $found
}

# ----------------------------------------------------------------------
# Worker pool
# ----------------------------------------------------------------------

proc corners::finish {channel name} {
    variable running
    variable output
    variable outcome

    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set text [string trim $output($name)]
    regsub {^corners: } $text {} text
    if {$status && $text eq ""} {
        set text $message
    }
    dict set outcome $name [list $status $text]
    unset output($name)
    incr running -1
}

# Runs the prepared folders, each in a worker process of its own, at
# most jobs at once, and returns the status and message of each by name
proc corners::pool {work jobs} {
    variable script
    variable running
    variable outcome

    set outcome [dict create]
    set running 0
    set queue $work
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue item]
            lassign $item name folder post
            set command [list [info nameofexecutable] $script simulate $folder $post]
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list corners::finish $channel $name]
            incr running
        }
        vwait ::corners::running
    }
    return $outcome
}

# A run is a dict of name, bench, combination, parameters, post and
# required. Every combination and name is checked before the first run,
# and each result is the run with status ok or failed, figures and
# reason added.
proc corners::run_all {runs out jobs netlist} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "jobs '$jobs' is not a count of one or more"
    }
    if {[llength $runs] == 0} {
        fail "no run given"
    }
    set names {}
    foreach run $runs {
        check [dict get $run combination]
        set name [dict get $run name]
        if {$name in $names} {
            fail "run $name given twice"
        }
        lappend names $name
    }
    if {![file isfile $netlist]} {
        fail "no netlist $netlist, run make netlist first"
    }
    if {[catch {sweep::environment} spiceinit]} {
        fail [regsub {^sweep: } $spiceinit {}]
    }

    # decks, every one built before the first folder is written
    set texts [lmap run $runs {
        deck [dict get $run bench] [dict get $run combination] [dict get $run parameters] $netlist
    }]
    set work {}
    foreach run $runs text $texts {
        set folder [file join [file normalize $out] [dict get $run name]]
        file delete -force $folder
        file mkdir $folder
        file copy $spiceinit $folder
        write_file [file join $folder run.sp] $text\n
        lappend work [list [dict get $run name] $folder [dict get $run post]]
    }

    set outcome [pool $work $jobs]

    # figures
    set results {}
    foreach run $runs item $work {
        lassign $item name folder
        lassign [dict get $outcome $name] status message
        dict set run figures {}
        if {$status == 0 && [catch {collect $folder [dict get $run required]} message] == 0} {
            dict set run status ok
            dict set run figures $message
            dict set run reason ""
        } else {
            regsub {^corners: } $message {} message
            dict set run status failed
            dict set run reason [string map {\n " "} $message]
        }
        lappend results $run
    }
    return $results
}

proc corners::failed {results} {
    lmap result $results {
        if {[dict get $result status] ne "failed"} continue
        set result
    }
}

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

proc corners::limits_document {path} {
    variable kit
    if {[catch {toml::read $path} document]} {
        fail $document
    }
    if {![dict exists $document kit] || [dict get $document kit] ne $kit} {
        fail "$path names no kit $kit"
    }
    return $document
}

proc corners::spec_row {path name} {
    set document [limits_document $path]
    if {[dict exists $document spec]} {
        foreach row [dict get $document spec] {
            if {[dict exists $row name] && [dict get $row name] eq $name} {
                if {![dict exists $row figure]} {
                    fail "row $name of $path has no figure"
                }
                if {![dict exists $row min] && ![dict exists $row max]} {
                    fail "row $name of $path has no limit"
                }
                return $row
            }
        }
    }
    fail "$path has no row $name"
}

# met or missed. A value at a limit meets it.
proc corners::judge {value row} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return missed
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return missed
    }
    return met
}

# The entry {label value} of greatest or least value, the first of equal
# ones
proc corners::worst {entries side} {
    if {$side ni {greatest least}} {
        fail "side '$side' is not greatest or least"
    }
    if {[llength $entries] == 0} {
        fail "no value to pick the $side from"
    }
    set pick [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        set value [lindex $entry 1]
        if {($side eq "greatest" && $value > [lindex $pick 1])
                || ($side eq "least" && $value < [lindex $pick 1])} {
            set pick $entry
        }
    }
    return $pick
}

# ----------------------------------------------------------------------
# Crossing study
# ----------------------------------------------------------------------

# Runs of one combination, as key, bench, parameters, post and figures
proc corners::study_runs {} {
    set dc_figures {vout_v iq_ua line_reg_mv_v load_reg_mv_ma}
    list \
        [list dc_100u   dc.sp        {iload 100u} ""                                  $dc_figures] \
        [list dc_10m    dc.sp        {iload 10m}  ""                                  $dc_figures] \
        [list load_step load_step.sp {}           "tclsh bench/step_response.tcl load" {undershoot_mv overshoot_mv}]
}

# The figures a row judges in each combination, as {run key, figure}.
# A row at a load the study does not run, or of a figure its run does
# not print, fails.
proc corners::row_figures {row} {
    set printed [dict create]
    foreach run [study_runs] {
        dict set printed [lindex $run 0] [lindex $run end]
    }
    lassign [split [dict get $row figure] .] bench figure
    set loads {""}
    if {[dict exists $row at iload]} {
        set loads [dict get $row at iload]
    }
    set found {}
    foreach load $loads {
        set key [expr {$load eq "" ? $bench : "${bench}_$load"}]
        if {![dict exists $printed $key]} {
            fail "row [dict get $row name] asks for $bench at load '$load', which the study does not run"
        }
        if {$figure ni [dict get $printed $key]} {
            fail "row [dict get $row name] asks for $figure, which $key does not print"
        }
        lappend found [list $key $figure]
    }
    return $found
}

proc corners::study_combinations {} {
    variable mos_corners
    variable passive_corners
    variable study_vin
    variable study_temp
    set combinations {}
    foreach mos $mos_corners {
        foreach passive $passive_corners {
            foreach vin $study_vin {
                foreach temp $study_temp {
                    lappend combinations [dict create mos $mos passive $passive vin $vin temp $temp]
                }
            }
        }
    }
    return $combinations
}

proc corners::crossings {options} {
    variable root
    variable study_rows

    set path [dict get $options -limits]
    set rows {}
    foreach name $study_rows {
        set row [spec_row $path $name]
        dict set row judged [row_figures $row]
        lappend rows $row
    }

    # runs
    set combinations [study_combinations]
    set runs {}
    foreach combination $combinations {
        foreach study_run [study_runs] {
            lassign $study_run key bench parameters post required
            lappend runs [dict create \
                name        [folder_name $combination]_$key \
                key         $key \
                combination $combination \
                bench       [file join $root bench $bench] \
                parameters  $parameters \
                post        $post \
                required    $required]
        }
    }
    set start [clock milliseconds]
    set results [run_all $runs [dict get $options -out] [dict get $options -jobs] \
                     [dict get $options -netlist]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # figures by combination and run key
    set table [dict create]
    foreach result $results {
        if {[dict get $result status] eq "ok"} {
            dict set table [folder_name [dict get $result combination]] [dict get $result key] \
                [dict get $result figures]
        }
    }

    # judgement
    set misses      {}
    set missed_rows [dict create]
    set entries     [dict create]
    foreach combination $combinations {
        set folder [folder_name $combination]
        foreach row $rows {
            foreach judged [dict get $row judged] {
                lassign $judged key figure
                if {![dict exists $table $folder $key]} {
                    continue
                }
                set value [dict get $table $folder $key $figure]
                set where "[label $combination], $key"
                dict lappend entries [dict get $row name] [list $where $value]
                if {[judge $value $row] eq "missed"} {
                    lappend misses [list [dict get $row name] $where $figure $value]
                    dict lappend missed_rows $folder [dict get $row name]
                }
            }
        }
    }

    # table file
    set columns {}
    foreach study_run [study_runs] {
        lassign $study_run key bench parameters post required
        foreach figure $required {
            lappend columns [list $key $figure]
        }
    }
    set lines [list [join [concat {mos passive vin_v temp_c} \
        [lmap column $columns {join $column _}] missed_rows] ,]]
    foreach combination $combinations {
        set folder [folder_name $combination]
        set fields [list {*}[dict values $combination]]
        foreach column $columns {
            lassign $column key figure
            lappend fields [expr {[dict exists $table $folder $key $figure]
                ? [dict get $table $folder $key $figure] : "failed"}]
        }
        set missed {}
        if {[dict exists $missed_rows $folder]} {
            set missed [lsort -unique [dict get $missed_rows $folder]]
        }
        lappend fields [join $missed " "]
        lappend lines [join $fields ,]
    }
    set csv [file join [dict get $options -out] crossings.csv]
    write_file $csv [join $lines \n]\n

    # summary
    set failures [failed $results]
    puts [format "crossings: %d combinations, %d runs, %d failed, %.0f s, table %s" \
        [llength $combinations] [llength $results] [llength $failures] $seconds $csv]
    foreach result $failures {
        puts "failed: [dict get $result name], [dict get $result reason]"
    }
    foreach row $rows {
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set figure [lindex [split [dict get $row figure] .] 1]
        if {![dict exists $entries $name]} {
            puts "row $name: no figure, every run failed"
            continue
        }

        # A row with a figure lost to a failed run is not decided.
        set expected [expr {[llength $combinations] * [llength [dict get $row judged]]}]
        set lost [expr {$expected - [llength [dict get $entries $name]]}]
        foreach {limit side} {min least max greatest} {
            if {![dict exists $row $limit]} {
                continue
            }
            lassign [worst [dict get $entries $name] $side] where value
            set verdict [judge $value $row]
            if {$lost > 0 && $verdict eq "met"} {
                set verdict "undecided, $lost of $expected figures lost to failed runs"
            }
            puts [format "row %s, %s %s %s %s at %s, %s %s %s: %s" $name $side $figure $value $unit \
                $where $limit [dict get $row $limit] $unit $verdict]
        }
    }
    if {[llength $misses] == 0 && [llength $failures] == 0} {
        puts "misses: none"
    } elseif {[llength $misses] == 0} {
        puts "misses: none in the runs that finished"
    }
    foreach miss $misses {
        lassign $miss name where figure value
        puts "miss: row $name, $where, $figure = $value"
    }
    expr {[llength $failures] > 0}
}

# ----------------------------------------------------------------------
# Runs named on the command line
# ----------------------------------------------------------------------

proc corners::run_command {options} {
    if {[dict get $options -bench] eq "" || [llength [dict get $options -at]] == 0} {
        fail "run needs -bench and at least one -at"
    }
    set runs {}
    foreach word [dict get $options -at] {
        set combination [parse_combination $word]
        lappend runs [dict create name [folder_name $combination] combination $combination \
            bench      [file normalize [dict get $options -bench]] \
            parameters [dict get $options -param] \
            post       [dict get $options -post] \
            required   [dict get $options -figures]]
    }
    set results [run_all $runs [dict get $options -out] [dict get $options -jobs] \
                     [dict get $options -netlist]]
    foreach result $results {
        set name [dict get $result name]
        if {[dict get $result status] ne "ok"} {
            puts "$name: failed, [dict get $result reason]"
            continue
        }
        dict for {figure value} [dict get $result figures] {
            puts "$name: $figure = $value"
        }
    }
    set failures [llength [failed $results]]
    puts "corners: [llength $results] runs, $failures failed"
    expr {$failures > 0}
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

proc corners::main {arguments} {
    variable root
    variable netlist
    variable limits

    set usage "usage: corners.tcl run -bench DECK -at MOS/PASSIVE/VIN/TEMP ... ?-param NAME=VALUE ...?\
               ?-post COMMAND? ?-figures NAMES? ?-netlist FILE? ?-jobs N? ?-out FOLDER?\n\
               \      corners.tcl crossings ?-limits FILE? ?-netlist FILE? ?-jobs N? ?-out FOLDER?"
    set arguments [lassign $arguments command]

    # A worker of the pool
    if {$command eq "simulate"} {
        if {[llength $arguments] != 2} {
            fail "usage: corners.tcl simulate FOLDER POST"
        }
        simulate {*}$arguments
        return 0
    }

    set study [file join $root build study]
    switch -- $command {
        run       {set out [file join $study corners]}
        crossings {set out [file join $study crossings]}
        default   {fail $usage}
    }
    set options [dict create -limits $limits -netlist $netlist -jobs 2 -out $out \
                     -bench "" -at {} -param {} -post "" -figures {}]
    set allowed [expr {$command eq "run"
        ? {-netlist -jobs -out -bench -at -param -post -figures}
        : {-limits -netlist -jobs -out}}]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word ni $allowed || [llength $arguments] == 0} {
            fail $usage
        }
        set arguments [lassign $arguments value]
        switch -- $word {
            -at {
                dict lappend options -at $value
            }
            -param {
                if {![regexp {^([^=]+)=(.+)$} $value -> name setting]} {
                    fail "-param '$value' is not NAME=VALUE"
                }
                dict set options -param $name $setting
            }
            default {
                dict set options $word $value
            }
        }
    }
    foreach key {-limits -netlist -out} {
        dict set options $key [file normalize [dict get $options $key]]
    }

    switch -- $command {
        run       {run_command $options}
        crossings {crossings $options}
    }
}

if {[info exists argv0] && [file normalize $argv0] eq $corners::script} {
    if {[catch {corners::main $argv} result options]} {
        if {[dict get $options -errorcode] ne "CORNERS"} {
            set result "corners: $result"
        }
        puts stderr $result
        exit 1
    }
    exit $result
}
