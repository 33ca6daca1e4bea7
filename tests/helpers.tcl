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
