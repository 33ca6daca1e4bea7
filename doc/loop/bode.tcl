# ----------------------------------------------------------------------
# bode.tcl  Bode plot of loop-gain tables as SVG
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench loop_margin.tcl]

namespace eval bode {
    variable width        720
    variable height       600
    variable left         80
    variable right        700
    variable gain_top     60
    variable gain_bottom  280
    variable phase_top    320
    variable phase_bottom 540

    variable start        1e2
    variable stop         1e10
    variable per_decade   10
    variable gain_step    20
    variable phase_step   45

    # Colour-blind safe, one per curve in order
    variable colours {#0072b2 #d55e00 #009e73 #cc79a7 #e69f00 #56b4e9 #000000}
}

proc bode::fail {message} {
    return -code error -errorcode {BODE} "bode: $message"
}

# ----------------------------------------------------------------------
# Scales
# ----------------------------------------------------------------------

proc bode::x {frequency} {
    variable left
    variable right
    variable start
    variable stop
    set share [expr {log10($frequency / $start) / log10($stop / $start)}]
    format %.1f [expr {$left + $share * ($right - $left)}]
}

proc bode::y {value low high top bottom} {
    format %.1f [expr {$bottom - ($value - $low) / double($high - $low) * ($bottom - $top)}]
}

proc bode::gain_y {value} {
    variable gain_range
    variable gain_top
    variable gain_bottom
    y $value {*}$gain_range $gain_top $gain_bottom
}

proc bode::phase_y {value} {
    variable phase_range
    variable phase_top
    variable phase_bottom
    y $value {*}$phase_range $phase_top $phase_bottom
}

# Whole steps around the values, with the level always inside
proc bode::range {values step level} {
    set low  [expr {min($level, [tcl::mathfunc::min {*}$values])}]
    set high [expr {max($level, [tcl::mathfunc::max {*}$values])}]
    list [expr {$step * floor($low / $step)}] [expr {$step * ceil($high / $step)}]
}

# Three digits and a prefix, as 5.23 M
proc bode::engineering {frequency} {
    foreach {scale prefix} {1e9 G 1e6 M 1e3 k 1 {}} {
        if {$frequency >= $scale} {
            break
        }
    }
    list [format %.3g [expr {$frequency / $scale}]] $prefix
}

proc bode::escape {text} {
    string map {& &amp; < &lt; > &gt; \" &quot;} $text
}

# ----------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------

# Rows inside the axis, at most per_decade a decade, and the last
proc bode::thin {table rows} {
    variable start
    variable stop
    variable per_decade
    set inside {}
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$frequency >= $start * (1 - 1e-9) && $frequency <= $stop * (1 + 1e-9)} {
            lappend inside $row
        }
    }
    set kept {}
    set last ""
    foreach row $inside {
        set place [expr {log10([lindex $row 0]) * $per_decade}]
        if {$last eq "" || $place - $last >= 1 - 1e-6} {
            lappend kept $row
            set last $place
        }
    }
    if {[llength $inside] < 2} {
        fail "$table has fewer than two rows between [join [engineering $start] { }]Hz and [join [engineering $stop] { }]Hz"
    }
    if {[lindex $kept end] ne [lindex $inside end]} {
        lappend kept [lindex $inside end]
    }
    return $kept
}

proc bode::path {rows column colour} {
    set points {}
    foreach row $rows {
        set value [lindex $row $column]
        if {$column == 1} {
            lappend points "[x [lindex $row 0]],[gain_y $value]"
        } else {
            lappend points "[x [lindex $row 0]],[phase_y $value]"
        }
    }
    format {<polyline points="%s" fill="none" stroke="%s" stroke-width="1.5"/>} \
        [join $points " "] $colour
}

# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

proc bode::grid {lines top bottom label step range format} {
    variable left
    variable right
    variable start
    variable stop

    upvar 1 $lines svg
    lassign $range low high

    # decades
    for {set frequency $start} {$frequency <= $stop * 1.001} {set frequency [expr {$frequency * 10}]} {
        set position [x $frequency]
        lappend svg "<line x1=\"$position\" y1=\"$top\" x2=\"$position\" y2=\"$bottom\" class=\"grid\"/>"
    }

    # levels
    for {set value $low} {$value <= $high + 1e-9} {set value [expr {$value + $step}]} {
        set position [y $value $low $high $top $bottom]
        lappend svg "<line x1=\"$left\" y1=\"$position\" x2=\"$right\" y2=\"$position\" class=\"grid\"/>"
        lappend svg "<text x=\"[expr {$left - 6}]\" y=\"[expr {$position + 4}]\" class=\"tick\" text-anchor=\"end\">[format $format $value]</text>"
    }

    lappend svg "<rect x=\"$left\" y=\"$top\" width=\"[expr {$right - $left}]\" height=\"[expr {$bottom - $top}]\" class=\"frame\"/>"
    set middle [expr {($top + $bottom) / 2}]
    lappend svg "<text x=\"24\" y=\"$middle\" class=\"axis\" text-anchor=\"middle\" transform=\"rotate(-90 24 $middle)\">$label</text>"
}

# Whether a margin label at x and y would cover one already placed
proc bode::covered {labels x y} {
    foreach placed $labels {
        lassign $placed placed_x placed_y
        if {abs($x - $placed_x) < 40 && abs($y - $placed_y) < 14} {
            return 1
        }
    }
    return 0
}

proc bode::draw {title curves} {
    variable width
    variable height
    variable left
    variable right
    variable gain_top
    variable gain_bottom
    variable phase_top
    variable phase_bottom
    variable start
    variable stop
    variable gain_step
    variable phase_step
    variable gain_range
    variable phase_range

    # Ranges over every curve
    set gains  {}
    set phases {}
    foreach curve $curves {
        foreach row [dict get $curve rows] {
            lappend gains  [lindex $row 1]
            lappend phases [lindex $row 2]
        }
    }
    set gain_range  [range $gains  $gain_step  0]
    set phase_range [range $phases $phase_step -180]

    # Header and styles
    set sources {}
    foreach curve $curves {
        lappend sources "[dict get $curve label]=[dict get $curve table]"
    }
    set svg {}
    lappend svg "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\">"
    lappend svg "<!-- Generated by doc/loop/bode.tcl from [string map {-- "- -"} [escape [join $sources {, }]]] -->"
    lappend svg "<style>"
    lappend svg "text { font-family: sans-serif; font-size: 12px; }"
    lappend svg ".title { font-size: 15px; font-weight: bold; }"
    lappend svg ".tick { font-size: 11px; }"
    lappend svg ".axis { font-size: 13px; }"
    lappend svg ".halo { stroke: #ffffff; stroke-width: 3; paint-order: stroke; }"
    lappend svg ".grid { stroke: #dddddd; stroke-width: 1; }"
    lappend svg ".frame { fill: none; stroke: #444444; stroke-width: 1; }"
    lappend svg ".limit { stroke: #444444; stroke-width: 1; stroke-dasharray: 6 4; }"
    lappend svg "</style>"
    lappend svg "<rect width=\"$width\" height=\"$height\" fill=\"#ffffff\"/>"
    lappend svg "<text x=\"[expr {$width / 2}]\" y=\"30\" class=\"title\" text-anchor=\"middle\">[escape $title]</text>"

    # Axes
    grid svg $gain_top  $gain_bottom  "Gain (dB)"      $gain_step  $gain_range  %.0f
    grid svg $phase_top $phase_bottom "Phase (&#176;)" $phase_step $phase_range %.0f
    for {set frequency $start} {$frequency <= $stop * 1.001} {set frequency [expr {$frequency * 10}]} {
        lappend svg "<text x=\"[x $frequency]\" y=\"[expr {$phase_bottom + 16}]\" class=\"tick\" text-anchor=\"middle\">[join [engineering $frequency] {}]</text>"
    }
    lappend svg "<text x=\"[expr {($left + $right) / 2}]\" y=\"[expr {$phase_bottom + 40}]\" class=\"axis\" text-anchor=\"middle\">Frequency (Hz)</text>"

    # Unity gain and -180 degrees
    lappend svg "<line x1=\"$left\" y1=\"[gain_y 0]\" x2=\"$right\" y2=\"[gain_y 0]\" class=\"limit\"/>"
    lappend svg "<line x1=\"$left\" y1=\"[phase_y -180]\" x2=\"$right\" y2=\"[phase_y -180]\" class=\"limit\"/>"

    # Curves
    foreach curve $curves {
        lappend svg [path [dict get $curve rows] 1 [dict get $curve colour]]
        lappend svg [path [dict get $curve rows] 2 [dict get $curve colour]]
    }

    # The bar runs from the phase at the worst crossing to -180 degrees,
    # so its length is the margin. A label that would cover an earlier
    # one moves up a line.
    set labels {}
    foreach curve $curves {
        set colour    [dict get $curve colour]
        set margin    [dict get $curve figures pm_deg]
        set position  [x [dict get $curve figures ugf_hz]]
        set phase     [phase_y [expr {$margin - 180}]]
        set level     [phase_y -180]
        lappend svg "<circle cx=\"$position\" cy=\"[gain_y 0]\" r=\"4\" fill=\"$colour\"/>"
        lappend svg "<line x1=\"$position\" y1=\"$phase\" x2=\"$position\" y2=\"$level\" stroke=\"$colour\" stroke-width=\"2\"/>"
        lappend svg "<circle cx=\"$position\" cy=\"$phase\" r=\"4\" fill=\"$colour\"/>"

        set label_y [expr {$phase - 9}]
        while {[covered $labels $position $label_y]} {
            set label_y [expr {$label_y - 14}]
        }
        lappend labels [list $position $label_y]
        lappend svg "<text x=\"$position\" y=\"$label_y\" fill=\"$colour\" class=\"halo\" text-anchor=\"middle\">[format %.1f $margin]&#176;</text>"
    }

    # Legend, as wide as its longest label
    set label_width 0
    foreach curve $curves {
        set label_width [expr {max($label_width, 7 * [string length [dict get $curve label]])}]
    }
    set legend_width  [expr {$label_width + 190}]
    set legend_x      [expr {$right - 10 - $legend_width}]
    set legend_y      [expr {$gain_top + 10}]
    set legend_height [expr {10 + 18 * [llength $curves]}]
    lappend svg "<rect x=\"$legend_x\" y=\"$legend_y\" width=\"$legend_width\" height=\"$legend_height\" fill=\"#ffffff\" stroke=\"#999999\"/>"
    set row_y [expr {$legend_y + 18}]
    foreach curve $curves {
        set colour  [dict get $curve colour]
        set figures [dict get $curve figures]
        lappend svg "<line x1=\"[expr {$legend_x + 10}]\" y1=\"[expr {$row_y - 4}]\" x2=\"[expr {$legend_x + 34}]\" y2=\"[expr {$row_y - 4}]\" stroke=\"$colour\" stroke-width=\"2\"/>"
        lappend svg "<text x=\"[expr {$legend_x + 42}]\" y=\"$row_y\">[escape [dict get $curve label]]</text>"
        lappend svg "<text x=\"[expr {$legend_x + 52 + $label_width}]\" y=\"$row_y\">PM [format %.1f [dict get $figures pm_deg]]&#176; at [join [engineering [dict get $figures ugf_hz]] { }]Hz</text>"
        incr row_y 18
    }

    lappend svg "</svg>"
    join $svg \n
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

proc bode::main {arguments} {
    variable colours

    set title ""
    set out   ""
    set pairs {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -glob -- $word {
            -title {
                set arguments [lassign $arguments title]
            }
            -out {
                set arguments [lassign $arguments out]
            }
            -* {
                fail "unknown option $word"
            }
            default {
                if {![regexp {^([^=]+)=(.+)$} $word -> label table]} {
                    fail "'$word' is not LABEL=TABLE"
                }
                lappend pairs $label $table
            }
        }
    }
    if {$title eq "" || $out eq "" || [llength $pairs] == 0} {
        fail "usage: tclsh doc/loop/bode.tcl -title TEXT -out FILE.svg LABEL=TABLE ..."
    }

    # Every table is read and judged before the file is opened, so that
    # a bad table leaves no plot behind.
    set curves {}
    set index 0
    foreach {label table} $pairs {
        set rows [loop_margin::read_table $table]
        lappend curves [dict create \
            label   $label \
            table   $table \
            rows    [thin $table $rows] \
            figures [loop_margin::figures $table] \
            colour  [lindex $colours [expr {$index % [llength $colours]}]]]
        incr index
    }
    set text [draw $title $curves]

    set channel [open $out w]
    puts $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bode::main $argv} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ni {BODE LOOP_MARGIN}} {
            set message "bode: $message"
        }
        puts stderr $message
        exit 1
    }
}
