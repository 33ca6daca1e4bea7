# ----------------------------------------------------------------------
# parameters.test  Parameter-list reader of the tilers
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root layout tile parameters.tcl]

set schema [dict create units count sense {1 2} taps indices]

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary parameters_test_[pid]]
file mkdir $scratch

# List of the given lines in a scratch file
proc list_file {name args} {
    set file [file join $::scratch $name.params]
    set channel [open $file w]
    puts $channel [join $args \n]
    close $channel
    return $file
}

proc attempt {file} {
    if {[catch {parameters::read $file $::schema} result]} {
        return "error: $result"
    }
    return $result
}

# ----------------------------------------------------------------------
# Lists that are read
# ----------------------------------------------------------------------

test parameters-1.1 {good list is read with comments and blank lines left out} -body {
    attempt [file join $cases params_good.params]
} -result {units 100 sense 1 taps 2,4}

test parameters-1.2 {taps of none gives no indices} -body {
    set list [attempt [list_file none "units 4" "sense 2" "taps none"]]
    list [dict get $list taps] [parameters::indices [dict get $list taps]]
} -result {none {}}

test parameters-1.3 {count of 1 is the least accepted} -body {
    dict get [attempt [list_file one "units 1" "sense 1" "taps 1"]] units
} -result 1

# ----------------------------------------------------------------------
# Lists that are refused
# ----------------------------------------------------------------------

test parameters-2.1 {missing file fails} -body {
    attempt [file join $cases params_absent.params]
} -match glob -result {error: parameters: no parameter list *params_absent.params}

test parameters-2.2 {value of two words fails at its line} -body {
    attempt [file join $cases params_garbled.params]
} -match glob -result {error: parameters: *params_garbled.params:6: expected 'key value', not 'sense     1 2'}

test parameters-2.3 {missing key fails} -body {
    attempt [file join $cases params_missing_key.params]
} -match glob -result {error: parameters: *params_missing_key.params: key 'sense' is missing}

test parameters-2.4 {count of 0, just past its limit, fails} -body {
    attempt [list_file zero "units 0" "sense 1" "taps 1"]
} -match glob -result {error: parameters: *zero.params:1: units must be an integer of 1 or more, not '0'}

test parameters-2.5 {word outside its choices fails} -body {
    attempt [list_file three "units 4" "sense 3" "taps 1"]
} -match glob -result {error: parameters: *three.params:2: sense must be one of 1, 2, not '3'}

test parameters-2.6 {unknown key fails} -body {
    attempt [list_file unknown "units 4" "sense 1" "taps 1" "rows 3"]
} -match glob -result {error: parameters: *unknown.params:4: unknown key 'rows'}

test parameters-2.7 {key given twice fails} -body {
    attempt [list_file twice "units 4" "sense 1" "units 5" "taps 1"]
} -match glob -result {error: parameters: *twice.params:3: key 'units' given twice}

test parameters-2.8 {taps out of order fail, in both orders of two unequal values} -body {
    list [attempt [list_file falling "units 4" "sense 1" "taps 4,2"]] \
         [attempt [list_file equal "units 4" "sense 1" "taps 2,2"]] \
         [dict get [attempt [list_file rising "units 4" "sense 1" "taps 2,4"]] taps]
} -match glob -result {{error: parameters: *taps must be rising integers*} {error: parameters: *taps must be rising integers*} 2,4}

test parameters-2.9 {tap of 0 and a garbled tap list fail} -body {
    list [attempt [list_file naught "units 4" "sense 1" "taps 0,2"]] \
         [attempt [list_file comma "units 4" "sense 1" "taps 2,,4"]]
} -match glob -result {{error: parameters: *taps must be*} {error: parameters: *taps must be*}}

test parameters-2.10 {empty list fails on its first key} -body {
    attempt [list_file empty ""]
} -match glob -result {error: parameters: *empty.params: key 'units' is missing}

# ----------------------------------------------------------------------
# Finger counts
# ----------------------------------------------------------------------

proc counts {value} {
    set file [list_file counts "fingers $value"]
    if {[catch {parameters::read $file {fingers counts}} result]} {
        return "error: $result"
    }
    dict get $result fingers
}

test parameters-3.1 {counts in any order are read} -body {
    list [counts 2,8] [counts 8,2] [counts 1] [counts 2,2,4]
} -result {2,8 8,2 1 2,2,4}

test parameters-3.2 {count of 0, an empty count and a word fail} -body {
    list [counts 2,0] [counts 2,,8] [counts 2,b] [counts 2,]
} -match glob -result {{error: parameters: *fingers must be integers of 1 or more joined by commas, not '2,0'} {error: *not '2,,8'} {error: *not '2,b'} {error: *not '2,'}}

file delete -force $scratch
cleanupTests
