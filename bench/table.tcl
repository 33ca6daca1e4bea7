# ----------------------------------------------------------------------
# table.tcl  Reader of the number tables that benches write
# ----------------------------------------------------------------------

namespace eval table {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Rows of finite numbers under the given header, with the first column
# rising. A failure raises the reason alone, without the path, so that
# each reader puts its own name and the path in front.
proc table::read {path header minimum} {
    variable number

    if {[catch {open $path r} channel]} {
        return -code error -errorcode {TABLE} "cannot read the table"
    }
    set text [::read $channel]
    close $channel

    # Header
    set lines [split [string trimright $text] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        return -code error -errorcode {TABLE} "header is not '$header'"
    }

    # Rows
    set columns [llength $header]
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            return -code error -errorcode {TABLE} \
                "line $line_number holds [llength $fields] fields, not $columns numbers"
        }
        set values {}
        foreach field $fields {
            if {![regexp $number $field] || abs(double($field)) == Inf} {
                return -code error -errorcode {TABLE} \
                    "line $line_number holds a field that is not a finite number"
            }
            lappend values [expr {double($field)}]
        }
        if {[llength $rows] > 0 && [lindex $values 0] <= [lindex $rows end 0]} {
            return -code error -errorcode {TABLE} \
                "line $line_number has a [lindex $header 0] not above the line before"
        }
        lappend rows $values
    }
    if {[llength $rows] < $minimum} {
        return -code error -errorcode {TABLE} "fewer than $minimum rows"
    }
    return $rows
}
