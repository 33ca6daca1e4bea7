# ----------------------------------------------------------------------
# split_fingers.tcl  Copy of a schematic with banks split into fingers
# ----------------------------------------------------------------------

namespace eval split_fingers {
    variable script [file normalize [info script]]
    variable root   [file dirname [file dirname [file dirname $script]]]

    variable models {sg13_hv_pmos sg13_hv_nmos}

    # The kit computes the diffusion areas of a bank from ng, so areas
    # given on the line belong to the whole bank and cannot be shared out.
    variable bank_parameters {as ad ps pd}

    # Power of ten in metres of each scale letter
    variable scales {"" 0  m -3  u -6  n -9  p -12  f -15}
}

proc split_fingers::fail {message} {
    return -code error -errorcode SPLIT_FINGERS "split_fingers: $message"
}

# ----------------------------------------------------------------------
# Widths
# ----------------------------------------------------------------------

# Whole nanometres of a width such as 360u, 0.45u or 3.6e-4. A width
# finer than a nanometre fails.
proc split_fingers::nanometres {value where} {
    variable scales

    if {![regexp -nocase {^([0-9]*)(?:\.([0-9]*))?(?:e([-+]?[0-9]+))?([a-z]?)$} \
              $value -> whole fraction exponent scale]
            || "$whole$fraction" eq ""} {
        fail "$where has w '$value', which is not a number with a scale letter"
    }
    set scale [string tolower $scale]
    if {![dict exists $scales $scale]} {
        fail "$where has w '$value', whose scale letter '$scale' is not one of m, u, n, p, f"
    }
    if {$exponent eq ""} {
        set exponent 0
    }

    # Digits and a power of ten, kept exact
    set digits [string trimleft $whole$fraction 0]
    if {$digits eq ""} {
        fail "$where has w '$value', which is zero"
    }
    set power [expr {[scan $exponent %d] + [dict get $scales $scale] + 9 - [string length $fraction]}]
    if {$power >= 0} {
        return [expr {$digits * 10 ** $power}]
    }
    set divisor [expr {10 ** -$power}]
    if {$digits % $divisor != 0} {
        fail "$where has w '$value', which is not a whole number of nanometres"
    }
    expr {$digits / $divisor}
}

# Micrometres of a width in nanometres, without trailing zeros
proc split_fingers::micrometres {nanometres} {
    set text [format %d.%03d [expr {$nanometres / 1000}] [expr {$nanometres % 1000}]]
    return [string trimright [string trimright $text 0] .]u
}

# ----------------------------------------------------------------------
# Device lines
# ----------------------------------------------------------------------

# Whether a word of the line is a kit model
proc split_fingers::names_model {line} {
    variable models
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string tolower $word] in $models} {
            return 1
        }
    }
    return 0
}

# Name, nets, model and parameters of a kit MOS line. The line must be
# an instance of four nets and the model, then NAME=VALUE words.
proc split_fingers::parse_mos {line where} {
    variable models

    set words [regexp -all -inline {\S+} $line]
    if {![regexp -nocase {^x} [lindex $words 0]] || [string tolower [lindex $words 5]] ni $models} {
        fail "$where is not a kit MOS of four nets: '[string trim $line]'"
    }

    set parameters {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([^=]+)$} $word -> key value]} {
            fail "$where has '$word', which is not NAME=VALUE: '[string trim $line]'"
        }
        set key [string tolower $key]
        if {[dict exists $parameters $key]} {
            fail "$where gives $key twice"
        }
        dict set parameters $key $value
    }
    list [lindex $words 0] [lrange $words 1 4] [lindex $words 5] $parameters
}

# Lines of the fingers of one kit MOS. A device without ng has the
# kit's single finger and keeps its line.
proc split_fingers::fingers {line where} {
    variable bank_parameters

    lassign [parse_mos $line $where] name nets model parameters
    set count 1
    if {[dict exists $parameters ng]} {
        set count [dict get $parameters ng]
        if {![regexp {^[1-9][0-9]*$} $count]} {
            fail "$where has ng '$count', which is not a whole number of one or more"
        }
    }
    if {$count == 1} {
        return [list $line]
    }

    foreach key $bank_parameters {
        if {[dict exists $parameters $key]} {
            fail "$where gives $key, which belongs to the bank and cannot be split"
        }
    }
    if {![dict exists $parameters w]} {
        fail "$where has $count fingers and no w"
    }
    set width [nanometres [dict get $parameters w] $where]
    if {$width % $count != 0} {
        fail "$where has w [dict get $parameters w], which does not divide\
              into $count fingers of whole nanometres"
    }
    dict set parameters w [micrometres [expr {$width / $count}]]
    dict set parameters ng 1

    set settings [lmap {key value} $parameters {string cat $key = $value}]
    set lines {}
    for {set finger 1} {$finger <= $count} {incr finger} {
        lappend lines [join [list ${name}_finger$finger {*}$nets $model {*}$settings]]
    }
    return $lines
}

# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

# Split text of a netlist, with the count of kit MOS lines read, of
# device lines written for them and of banks split. Instance names must
# stay apart inside each subcircuit.
proc split_fingers::split_text {text source} {
    set output       {}
    set names        [dict create]
    set scope        ""
    set mos_in       0
    set mos_out      0
    set banks        0
    set previous_mos 0
    set number       0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set where "$source: line $number"
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]

        # Comments and blank lines
        if {$first eq "" || [string index $first 0] eq "*"} {
            lappend output $line
            continue
        }

        # A continuation could carry w or ng of the line before.
        if {[string index $first 0] eq "+" && $previous_mos} {
            fail "$where continues a kit MOS line, which is not split"
        }

        # Subcircuit of the names
        if {$first eq ".subckt"} {
            set scope [string tolower [lindex [regexp -all -inline {\S+} $line] 1]]
        } elseif {$first eq ".ends"} {
            set scope ""
        }

        set previous_mos [names_model $line]
        if {$previous_mos} {
            set lines [fingers $line $where]
            incr mos_in
            incr mos_out [llength $lines]
            if {[llength $lines] > 1} {
                incr banks
            }
        } else {
            set lines [list $line]
        }

        foreach written $lines {
            set name [string tolower [lindex [regexp -all -inline {\S+} $written] 0]]
            if {[string index $name 0] ni {. +}} {
                if {[dict exists $names $scope $name]} {
                    set inside [expr {$scope eq "" ? "at the top" : "in $scope"}]
                    fail "$where writes the name $name a second time $inside"
                }
                dict set names $scope $name 1
            }
            lappend output $written
        }
    }
    list [join $output \n]\n $mos_in $mos_out $banks
}

# Writes the split copy of a netlist after a header that names this
# script and the source, and returns the three counts. A failed split
# leaves no output behind.
proc split_fingers::split_file {source target} {
    variable script
    variable root

    file delete $target
    if {![file isfile $source] || [catch {open $source r} channel]} {
        fail "cannot read the netlist $source"
    }
    set text [read $channel]
    close $channel
    lassign [split_text $text $source] body mos_in mos_out banks

    set header [join [list \
        "* Generated by [string map [list $root/ {}] $script] from $source." \
        "* Each kit MOS of ng fingers is written as ng devices of w/ng and ng=1" \
        "* on the same nets, and every other line is copied unchanged." \
        "" ""] \n]
    set channel [open $target w]
    puts -nonewline $channel $header$body
    close $channel
    list $mos_in $mos_out $banks
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

proc split_fingers::main {arguments} {
    if {[llength $arguments] != 2} {
        fail "usage: split_fingers.tcl NETLIST OUTPUT"
    }
    lassign $arguments source target
    if {[file normalize $source] eq [file normalize $target]} {
        fail "the output $target is the netlist itself"
    }
    lassign [split_file $source $target] mos_in mos_out banks
    puts "split_fingers: $mos_in kit MOS in, $mos_out out, $banks banks split, written to $target"
}

if {[info exists argv0] && [file normalize $argv0] eq $split_fingers::script} {
    if {[catch {split_fingers::main $argv} result options]} {
        if {[dict get $options -errorcode] ne "SPLIT_FINGERS"} {
            set result "split_fingers: $result"
        }
        puts stderr $result
        exit 1
    }
    exit 0
}
