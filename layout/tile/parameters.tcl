# ----------------------------------------------------------------------
# parameters.tcl  Parameter lists of the tiled cells
# ----------------------------------------------------------------------

# A parameter list is a text file of "key value" lines. Blank lines and
# lines that start with # are ignored. Every tiler names its keys and
# their kinds, and a list that misses one, repeats one, adds an unknown
# one or gives a value of the wrong kind is refused with the file, line
# and key in the message.

namespace eval parameters {
    namespace export read
}

# ----------------------------------------------------------------------
# Kinds of value
# ----------------------------------------------------------------------

# A kind is count, counts, natural, name, indices or a list of allowed words,
# each spelled out by describe below.
proc parameters::valid {kind value} {
    switch -- $kind {
        indices {
            if {$value eq "none"} {
                return 1
            }
            set last 0
            foreach index [split $value ,] {
                if {![string is entier -strict $index] || $index <= $last} {
                    return 0
                }
                set last $index
            }
            return 1
        }
        counts {
            foreach count [split $value ,] {
                if {![valid count $count]} {
                    return 0
                }
            }
            return 1
        }
        count {
            expr {[string is entier -strict $value] && $value >= 1}
        }
        natural {
            expr {[string is entier -strict $value] && $value >= 0}
        }
        name {
            regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value
        }
        default {
            expr {$value in $kind}
        }
    }
}

proc parameters::describe {kind} {
    switch -- $kind {
        count   {return "an integer of 1 or more"}
        counts  {return "integers of 1 or more joined by commas"}
        natural {return "an integer of 0 or more"}
        name    {return "a name of letters, digits and underscores"}
        indices {return "rising integers of 1 or more joined by commas, or none"}
        default {return "one of [join $kind {, }]"}
    }
}

# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

# Integers of an indices value, empty for none
proc parameters::indices {value} {
    if {$value eq "none"} {
        return {}
    }
    split $value ,
}

# Returns the list as a dict. The schema is a dict of key and kind.
proc parameters::read {file schema} {
    if {![file isfile $file]} {
        error "parameters: no parameter list $file"
    }
    set channel [open $file r]
    set lines [split [::read $channel] \n]
    close $channel

    set found [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)$} $line -> key value]} {
            error "parameters: $file:$number: expected 'key value', not '$line'"
        }
        if {![dict exists $schema $key]} {
            error "parameters: $file:$number: unknown key '$key'"
        }
        if {[dict exists $found $key]} {
            error "parameters: $file:$number: key '$key' given twice"
        }
        set kind [dict get $schema $key]
        if {![valid $kind $value]} {
            error "parameters: $file:$number: $key must be [describe $kind], not '$value'"
        }
        dict set found $key $value
    }

    foreach key [dict keys $schema] {
        if {![dict exists $found $key]} {
            error "parameters: $file: key '$key' is missing"
        }
    }
    return $found
}
