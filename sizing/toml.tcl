# ----------------------------------------------------------------------
# toml.tcl  Reader of the TOML subset of the limits file
# ----------------------------------------------------------------------

# Plain [table] headers, dotted keys and values over several lines are
# not part of the subset, and fail as unparsed lines.

namespace eval toml {
    namespace export read
}

proc toml::fail {file number message} {
    return -code error -errorcode TOML "toml: $file:$number: $message"
}

# ----------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------

# Each value reader takes the line and the index of the value's first
# character, and returns the value and the index just past it.

proc toml::skip_space {text index} {
    while {[string index $text $index] in {" " "\t"}} {
        incr index
    }
    return $index
}

# True where a word or number ends at the index
proc toml::ends_value {text index} {
    expr {[regexp -start $index {\A(?:[ \t,\]\}#]|$)} $text]}
}

proc toml::string_value {text index file number} {
    set value ""
    incr index
    while {$index < [string length $text]} {
        set character [string index $text $index]
        if {$character eq "\""} {
            return [list $value [expr {$index + 1}]]
        }
        if {$character eq "\\"} {
            incr index
            set escaped [string index $text $index]
            switch -- $escaped {
                \"      {append value \"}
                \\      {append value \\}
                n       {append value \n}
                t       {append value \t}
                default {fail $file $number "unknown escape '\\$escaped' in a string"}
            }
        } else {
            append value $character
        }
        incr index
    }
    fail $file $number "unterminated string"
}

# TOML forbids leading zeros, and Tcl would read 010 as octal, so they
# are refused here.
proc toml::number_value {text index file number} {
    set rest [string range $text $index end]
    set pattern {^[+-]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?}
    if {![regexp -- $pattern $rest literal]} {
        fail $file $number "unparsed value '[string trim $rest]'"
    }
    set next [expr {$index + [string length $literal]}]
    if {![ends_value $text $next]} {
        fail $file $number "unparsed value '[string trim $rest]'"
    }
    return [list [string trimleft $literal +] $next]
}

proc toml::array_value {text index file number} {
    set items {}
    set index [skip_space $text [expr {$index + 1}]]
    while {[string index $text $index] ne "]"} {
        if {$index >= [string length $text]} {
            fail $file $number "unterminated array"
        }
        lassign [value $text $index $file $number] item index
        lappend items $item
        set index [skip_space $text $index]
        set separator [string index $text $index]
        if {$separator eq ","} {
            set index [skip_space $text [expr {$index + 1}]]
        } elseif {$separator ne "]"} {
            fail $file $number "expected ',' or ']' in an array"
        }
    }
    return [list $items [expr {$index + 1}]]
}

proc toml::inline_table {text index file number} {
    set table [dict create]
    set index [skip_space $text [expr {$index + 1}]]
    while {[string index $text $index] ne "\}"} {
        if {$index >= [string length $text]} {
            fail $file $number "unterminated inline table"
        }
        if {![regexp -start $index {\A([A-Za-z0-9_-]+)[ \t]*=[ \t]*} $text whole key]} {
            fail $file $number "expected 'key = value' in an inline table"
        }
        if {[dict exists $table $key]} {
            fail $file $number "key '$key' given twice"
        }
        lassign [value $text [expr {$index + [string length $whole]}] $file $number] item index
        dict set table $key $item
        set index [skip_space $text $index]
        set separator [string index $text $index]
        if {$separator eq ","} {
            set index [skip_space $text [expr {$index + 1}]]
        } elseif {$separator ne "\}"} {
            fail $file $number "expected ',' or '\}' in an inline table"
        }
    }
    return [list $table [expr {$index + 1}]]
}

proc toml::value {text index file number} {
    set rest [string range $text $index end]
    switch -- [string index $rest 0] {
        \"      {return [string_value $text $index $file $number]}
        \[      {return [array_value $text $index $file $number]}
        \{      {return [inline_table $text $index $file $number]}
    }
    if {![regexp {\A(true|false)} $rest word]} {
        return [number_value $text $index $file $number]
    }
    set next [expr {$index + [string length $word]}]
    if {![ends_value $text $next]} {
        fail $file $number "unparsed value '[string trim $rest]'"
    }
    return [list $word $next]
}

# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

# Returns the top-level keys as a dict, with each array of tables as a
# list of dicts under its name
proc toml::read {file} {
    if {![file isfile $file]} {
        return -code error -errorcode TOML "toml: no file $file"
    }
    set channel [open $file r]
    set lines [split [::read $channel] \n]
    close $channel

    set result [dict create]
    set arrays {}
    set table  [dict create]
    set owner  ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }

        # Header of the next table in an array
        if {[regexp {^\[\[[ \t]*([A-Za-z0-9_-]+)[ \t]*\]\]([ \t]*#.*)?$} $text -> name]} {
            if {$owner ne ""} {
                dict lappend result $owner $table
            }
            if {$name ni $arrays} {
                if {[dict exists $result $name]} {
                    fail $file $number "array '$name' has the name of a key"
                }
                lappend arrays $name
            }
            set owner $name
            set table [dict create]
            continue
        }

        # Key and value
        if {![regexp {^([A-Za-z0-9_-]+)[ \t]*=[ \t]*} $text whole key]} {
            fail $file $number "unparsed line '$text'"
        }
        lassign [value $text [string length $whole] $file $number] item index
        set index [skip_space $text $index]
        if {$index < [string length $text] && [string index $text $index] ne "#"} {
            fail $file $number "unparsed text '[string range $text $index end]' after the value"
        }
        if {$owner eq ""} {
            if {[dict exists $result $key]} {
                fail $file $number "key '$key' given twice"
            }
            dict set result $key $item
        } else {
            if {[dict exists $table $key]} {
                fail $file $number "key '$key' given twice"
            }
            dict set table $key $item
        }
    }
    if {$owner ne ""} {
        dict lappend result $owner $table
    }
    return $result
}
