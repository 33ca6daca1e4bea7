# ----------------------------------------------------------------------
# toml.test  Reader of the limits file
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root sizing toml.tcl]
set scratch [scratch_folder toml]

set limits [file join $root signoff ldo.limits.toml]

proc attempt {file} {
    if {[catch {toml::read $file} result]} {
        return "error: $result"
    }
    return $result
}

# Dict of the given lines read from a scratch file
proc read_lines {name args} {
    set file [file join $::scratch $name.toml]
    write_text $file [join $args \n]\n
    attempt $file
}

# Row of an array of tables by its name key
proc row {document array name} {
    foreach table [dict get $document $array] {
        if {[dict get $table name] eq $name} {
            return $table
        }
    }
    return {}
}

# ----------------------------------------------------------------------
# Limits file
# ----------------------------------------------------------------------

test toml-1.1 {limits file gives its kit, 10 corners and the spec rows} -body {
    set document [attempt $limits]
    list [dict get $document kit] [dict get $document kind] \
         [llength [dict get $document corner]] [llength [dict get $document spec]]
} -result {ihp-sg13g2 analog 10 32}

test toml-1.2 {corner with passive corners reads whole} -body {
    row [attempt $limits] corner ss_cold
} -result {name ss_cold process ss res wcs cap wcs vdd 3.0 temp -40}

test toml-1.3 {corner without passive corners has no res or cap key} -body {
    row [attempt $limits] corner tt
} -result {name tt process tt vdd 3.3 temp 27}

test toml-1.4 {spec row with an inline table reads whole} -body {
    row [attempt $limits] spec vout
} -result {name vout figure dc.vout_v cell ldo min 1.176 max 1.224 unit V about {output voltage at 0.1 and 10 mA} at {iload {100u 10m}}}

test toml-1.5 {mismatch row keeps its corner list and a stretch row its flag} -body {
    set document [attempt $limits]
    list [dict get [row $document spec vout_mc] corners] \
         [dict get [row $document spec vout_mc] samples] \
         [dict get [row $document spec noise] stretch]
} -result {{tt ss_cold ff_hot} 30 true}

test toml-1.6 {numbers come back as Tcl numbers} -body {
    set corner [row [attempt $limits] corner ss_cold]
    expr {[dict get $corner temp] + 2 * [dict get $corner vdd]}
} -result -34.0

# ----------------------------------------------------------------------
# Kinds of value
# ----------------------------------------------------------------------

test toml-2.1 {every kind of value is read} -body {
    attempt [file join $cases toml_values.toml]
} -result {title {say "hi"} count 30 scale -1.5e-3 on true off false names {tt ss_cold} numbers {0.4 -2 3} empty {} at {iload {100u 10m} vdd 3.3} bench {{name dc} {name loop}}}

test toml-2.2 {string with a # keeps it} -body {
    read_lines hash {about = "10 # of them"}
} -result {about {10 # of them}}

# ----------------------------------------------------------------------
# Files that are refused
# ----------------------------------------------------------------------

test toml-3.1 {missing file fails} -body {
    attempt [file join $cases toml_absent.toml]
} -match glob -result {error: toml: no file *toml_absent.toml}

test toml-3.2 {garbled line fails at its line} -body {
    attempt [file join $cases toml_garbled.toml]
} -match glob -result {error: toml: *toml_garbled.toml:9: unparsed line 'process   tt'}

test toml-3.3 {unterminated string fails at its line} -body {
    attempt [file join $cases toml_unterminated.toml]
} -match glob -result {error: toml: *toml_unterminated.toml:8: unterminated string}

test toml-3.4 {key given twice in one table fails, in two tables it does not} -body {
    attempt [file join $cases toml_duplicate.toml]
} -match glob -result {error: toml: *toml_duplicate.toml:16: key 'temp' given twice}

test toml-3.5 {top-level key given twice fails} -body {
    read_lines twice {kit = "a"} {kit = "b"}
} -match glob -result {error: toml: *twice.toml:2: key 'kit' given twice}

test toml-3.6 {key twice in an inline table fails} -body {
    read_lines inline {at = {iload = ["1m"], iload = ["2m"]}}
} -match glob -result {error: toml: *inline.toml:1: key 'iload' given twice}

test toml-3.7 {plain table header fails as an unparsed line} -body {
    read_lines table {[corner]} {name = "tt"}
} -match glob -result {error: toml: *table.toml:1: unparsed line '\[corner\]'}

test toml-3.8 {array over two lines fails} -body {
    read_lines open {corners = ["tt",} {"ss_cold"]}
} -match glob -result {error: toml: *open.toml:1: unterminated array}

test toml-3.9 {number with a leading zero, a bare word and text after a value fail} -body {
    list [read_lines zero {temp = 027}] \
         [read_lines word {process = tt}] \
         [read_lines after {temp = 27 C}]
} -match glob -result {{error: toml: *zero.toml:1: unparsed value '027'} {error: toml: *word.toml:1: unparsed value 'tt'} {error: toml: *after.toml:1: unparsed text 'C' after the value}}

test toml-3.10 {array that takes the name of a key fails} -body {
    read_lines clash {corner = 1} {[[corner]]} {name = "tt"}
} -match glob -result {error: toml: *clash.toml:2: array 'corner' has the name of a key}

file delete -force $scratch
cleanupTests
