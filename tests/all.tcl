# ----------------------------------------------------------------------
# all.tcl  Run every test file and count the cases
# ----------------------------------------------------------------------

# Each tests/*.test runs in its own tclsh from the project root, so that
# a crash in one file cannot hide the others. A file that dies without
# its tcltest summary counts as one failed case, and a skipped case
# counts as failed, because a test that cannot run has not passed.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# ----------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------

# tests/misses holds one known miss a line, name then reason. A listed
# miss is run and printed but does not fail the job. One that passes
# again fails the job until its line is removed.
proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $handle
            error "tests/misses: no reason given in line '$line'"
        }
        dict set misses $name $reason
    }
    close $handle
    return $misses
}

# ----------------------------------------------------------------------
# One file
# ----------------------------------------------------------------------

proc run_file {path} {
    set status [catch {exec [info nameofexecutable] $path -verbose e 2>@1} output]
    set names {}
    foreach {whole name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend names $name
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total passed skipped failed]} {
        puts $output
        puts "[file tail $path]: no tcltest summary, counted as one failed case"
        return [list 0 1 [list [file tail $path]]]
    }
    if {$skipped > 0} {
        puts $output
        puts "[file tail $path]: $skipped skipped, counted as failed"
    } elseif {$failed > 0} {
        puts $output
    }
    if {$total != $passed + $skipped + $failed} {
        puts "[file tail $path]: summary does not add up, counted as one failed case"
        return [list $passed [expr {$skipped + $failed + 1}] $names]
    }
    return [list $passed [expr {$skipped + $failed}] $names]
}

# ----------------------------------------------------------------------
# Every file
# ----------------------------------------------------------------------

set misses [read_misses tests/misses]
set passed 0
set failed 0
set missed {}
set files [lsort [glob -nocomplain tests/*.test]]
if {[llength $files] == 0} {
    puts "no test files under tests/"
    puts "0 passed, 1 failed"
    exit 1
}

foreach path $files {
    lassign [run_file $path] file_passed file_failed names
    incr passed $file_passed
    incr failed $file_failed
    foreach name $names {
        if {[dict exists $misses $name]} {
            lappend missed $name
        }
    }
}

# ----------------------------------------------------------------------
# Misses and verdict
# ----------------------------------------------------------------------

set stale {}
dict for {name reason} $misses {
    if {$name in $missed} {
        puts "listed miss: $name ($reason)"
    } else {
        lappend stale $name
    }
}
foreach name $stale {
    puts "listed miss that no longer fails: $name, remove it from tests/misses"
}

# A listed miss is printed above and counted apart, so the last line
# counts only the failures that fail the job.
set failing [expr {$failed - [llength $missed] + [llength $stale]}]
puts "[llength $missed] listed misses"
puts "$passed passed, $failing failed"
exit [expr {$failing > 0 ? 1 : 0}]
