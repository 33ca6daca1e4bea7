# ----------------------------------------------------------------------
# helpers.tcl  Procedures shared by the test files
# ----------------------------------------------------------------------

set root  [file dirname [file dirname [file normalize [info script]]]]
set tile  [file join $root layout tile]
set leaf  [file join $root layout leaf]
set cases [file join $root tests cases]

# Scratch folder of one test file, emptied by its last line
proc scratch_folder {name} {
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $temporary ${name}_test_[pid]]
    file mkdir $folder
    return $folder
}

proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Runs a Magic script in its own folder with the given tilers loaded and
# the leaves on the search path, and returns what it printed
proc magic_run {folder tilers body} {
    file mkdir $folder
    set script [file join $folder run.tcl]
    set channel [open $script w]
    foreach tiler $tilers {
        puts $channel [list source [file join $::tile $tiler.tcl]]
    }
    puts $channel [list addpath $::leaf]
    puts $channel $body
    puts $channel "quit -noprompt"
    close $channel

    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $folder
    try {
        exec magic -dnull -noconsole -rcfile $rc $script 2>@1
    } finally {
        cd $here
    }
}

# Lines printed after a marker word
proc marked {output marker} {
    set found {}
    foreach line [split $output \n] {
        if {[string match "$marker *" $line]} {
            lappend found [string range $line [string length $marker]+1 end]
        }
    }
    return $found
}

# Exit code and printed lines of a check script run in its own tclsh
proc run_check {script args} {
    set command [list [info nameofexecutable] $script {*}$args]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------

# The kit's .spiceinit finds its models through PDK, which the machine
# may set to another kit, so it is set here as the Makefile does.
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# Exit code and log of one ngspice run of a deck in its own folder
proc ngspice_status {folder deck} {
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    write_text [file join $folder deck.sp] $deck
    set here [pwd]
    cd $folder
    try {
        set status 0
        if {[catch {exec ngspice -b deck.sp >& deck.log} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -options $options $message
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
    }
    list $status [read_text [file join $folder deck.log]]
}

# Log of one ngspice run. A run that exits with an error or prints one
# fails.
proc ngspice_log {folder deck} {
    lassign [ngspice_status $folder $deck] status log
    if {$status != 0} {
        error "ngspice in $folder exited with $status, see [file join $folder deck.log]"
    }
    if {[regexp -nocase -line {^.*\merror\M.*$} $log line]} {
        error "ngspice in $folder: $line"
    }
    return $log
}

# Number printed as 'name = value' in a log
proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        error "ngspice printed no figure $name"
    }
    return $value
}

# Regulator of a schematic with SENSE at VOUT and 100 uA of load through a
# zero-volt source, at the kit sections, temperature and supply given
proc regulator_deck {title schematic sections temperature supply control} {
    set lines [list $title]
    foreach {file section} $sections {
        lappend lines ".lib $file $section"
    }
    lappend lines \
        ".temp $temperature" \
        ".include $schematic" \
        "" \
        "Xdut       VIN   0      VREF  VOUT  VOUT  PASS  ldo" \
        "Vsupply    VIN   0      $supply" \
        "Vreference VREF  0      0.6" \
        "Vload      VOUT  load   0" \
        "Iload      load  0      100u" \
        "" \
        ".control" \
        "set num_threads = 1" \
        {*}$control \
        ".endc" \
        "" \
        ".end"
    join $lines \n
}

# Bench defaults with the load sink. They come before a deck's own
# parameters, because the last definition of a parameter wins.
set bench_defaults ".include [file join $root bench defaults.spice]"

# Deck of one bench as signoff builds it: the bench's title line, then
# the defaults, the run's parameters, kit sections and schematic, then
# the rest of the bench
proc bench_deck_at {bench schematic sections temperature supply load} {
    set lines [split [read_text [file join $::root bench $bench]] \n]
    set deck [list [lindex $lines 0] $::bench_defaults ".param vdd=$supply" ".param iload=$load"]
    foreach {file section} $sections {
        lappend deck ".lib $file $section"
    }
    lappend deck ".temp $temperature" ".include $schematic"
    join [concat $deck [lrange $lines 1 end]] \n
}
