package require Tcl 8.6
package provide intrim::plot 1.0

namespace eval ::intrim::plot {
    variable colours {#1f4e9c #c0392b #27864a #8e44ad #d4860b #117a8b}
    variable limit_colour #555555
}

# numbers

# A finite number, or an error that names where it was read.
proc ::intrim::plot::number {text where} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "$where: not a number: $text"
    }
    set value [expr {double($text)}]
    if {$value != $value || abs($value) > 1e300} {
        error "$where: not a finite number: $text"
    }
    return $value
}

# ticks

proc ::intrim::plot::nice_step {span} {
    set raw [expr {$span / 6.0}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$factor * $decade >= $raw} {
            return [expr {$factor * $decade}]
        }
    }
}

proc ::intrim::plot::ticks {low high} {
    set step [nice_step [expr {$high - $low}]]
    set values {}
    for {set value [expr {ceil($low / $step) * $step}]} {$value <= $high + 1e-9 * $step} {set value [expr {$value + $step}]} {
        lappend values [expr {abs($value) < 1e-9 * $step ? 0.0 : $value}]
    }
    return $values
}

# Powers of ten from low to high, both positive.
proc ::intrim::plot::decades {low high} {
    set values {}
    for {set power [expr {int(ceil(log10($low) - 1e-9))}]} {10.0 ** $power <= $high * (1 + 1e-9)} {incr power} {
        lappend values [expr {10.0 ** $power}]
    }
    return $values
}

# 1, 10, 100, 1k, 10k, 100k, 1M
proc ::intrim::plot::engineering {value} {
    foreach {factor suffix} {1e6 M 1e3 k} {
        if {abs($value) >= $factor} {
            return [format %g%s [expr {$value / $factor}] $suffix]
        }
    }
    return [format %g $value]
}

# The data range widened by a share of its span each way, so that no trace
# runs along the frame. A flat range gets a span of one unit.
proc ::intrim::plot::padded {values share} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high == $low} {
        return [list [expr {$low - 0.5}] [expr {$high + 0.5}]]
    }
    set margin [expr {$share * ($high - $low)}]
    return [list [expr {$low - $margin}] [expr {$high + $margin}]]
}

# Whole decades around positive values.
proc ::intrim::plot::decade_range {values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$low <= 0} {
        error "a logarithmic axis needs positive values, not $low"
    }
    return [list [expr {10.0 ** floor(log10($low) + 1e-9)}] [expr {10.0 ** ceil(log10($high) - 1e-9)}]]
}

# panels

# A panel is a dict of its box in pixels and its axes. xscale and yscale are
# linear or log.
proc ::intrim::plot::panel {left top width height xrange yrange {xscale linear} {yscale linear}} {
    lassign $xrange xmin xmax
    lassign $yrange ymin ymax
    foreach {scale low high} [list $xscale $xmin $xmax $yscale $ymin $ymax] {
        if {$scale ni {linear log}} {
            error "scale $scale is neither linear nor log"
        }
        if {$high <= $low || ($scale eq "log" && $low <= 0)} {
            error "axis range $low to $high does not suit a $scale scale"
        }
    }
    return [dict create left $left top $top width $width height $height \
        xmin $xmin xmax $xmax ymin $ymin ymax $ymax xscale $xscale yscale $yscale]
}

proc ::intrim::plot::fraction {value low high scale} {
    if {$scale eq "log"} {
        return [expr {(log10($value) - log10($low)) / (log10($high) - log10($low))}]
    }
    return [expr {double($value - $low) / ($high - $low)}]
}

proc ::intrim::plot::px {panel x} {
    dict with panel {}
    format %.1f [expr {$left + [fraction $x $xmin $xmax $xscale] * $width}]
}

proc ::intrim::plot::py {panel y} {
    dict with panel {}
    format %.1f [expr {$top + (1.0 - [fraction $y $ymin $ymax $yscale]) * $height}]
}

proc ::intrim::plot::inside {panel x y} {
    dict with panel {}
    expr {$x >= $xmin && $x <= $xmax && $y >= $ymin && $y <= $ymax}
}

# The ticks of an axis, or the panel's own list under xticks or yticks.
proc ::intrim::plot::axis_ticks {panel axis} {
    if {[dict exists $panel ${axis}ticks]} {
        return [dict get $panel ${axis}ticks]
    }
    set low [dict get $panel ${axis}min]
    set high [dict get $panel ${axis}max]
    if {[dict get $panel ${axis}scale] eq "log"} {
        return [decades $low $high]
    }
    return [ticks $low $high]
}

# drawing, in ImageMagick's vector language

proc ::intrim::plot::quoted {text} {
    return "'[string map {' {\'}} $text]'"
}

proc ::intrim::plot::canvas {width height} {
    return [list "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height" \
        "font DejaVu-Sans" "font-size 12"]
}

# Grid lines at the ticks, then the frame.
proc ::intrim::plot::grid {panel} {
    dict with panel {}
    set bottom [expr {$top + $height}]
    set right [expr {$left + $width}]
    set draw [list "stroke #dddddd" "stroke-width 1"]
    foreach x [axis_ticks $panel x] {
        lappend draw "line [px $panel $x],$top [px $panel $x],$bottom"
    }
    foreach y [axis_ticks $panel y] {
        lappend draw "line $left,[py $panel $y] $right,[py $panel $y]"
    }
    lappend draw "stroke black" "fill none" "rectangle $left,$top $right,$bottom"
    return $draw
}

proc ::intrim::plot::title {x y text} {
    return [list "stroke none" "fill black" "text-anchor middle" "text $x,$y [quoted $text]"]
}

# Tick labels, the x label centred below and the y label above the panel.
# An empty xlabel leaves the x tick labels out too, for a panel stacked
# above another on the same x axis.
proc ::intrim::plot::labels {panel xlabel ylabel {xformat %g} {yformat %g}} {
    dict with panel {}
    set draw [list "stroke none" "fill black" "text-anchor middle"]
    if {$xlabel ne ""} {
        foreach x [axis_ticks $panel x] {
            lappend draw "text [px $panel $x],[expr {$top + $height + 16}] [quoted [label $xformat $x]]"
        }
        lappend draw "text [expr {$left + $width / 2}],[expr {$top + $height + 38}] [quoted $xlabel]"
    }
    lappend draw "text-anchor end"
    foreach y [axis_ticks $panel y] {
        lappend draw "text [expr {$left - 6}],[expr {[py $panel $y] + 4}] [quoted [label $yformat $y]]"
    }
    lappend draw "text-anchor start" "text 8,[expr {$top - 8}] [quoted $ylabel]"
    return $draw
}

# A format string, or a command prefix that takes the value.
proc ::intrim::plot::label {format value} {
    if {[string index $format 0] eq "%"} {
        return [format $format $value]
    }
    return [{*}$format $value]
}

# A trace through x y pairs, clipped to the panel by dropping outside points.
proc ::intrim::plot::trace {panel points colour {width 1.5} {dash {}}} {
    set path {}
    foreach {x y} $points {
        if {[inside $panel $x $y]} {
            lappend path "[px $panel $x],[py $panel $y]"
        }
    }
    set draw [list "fill none" "stroke $colour" "stroke-width $width"]
    if {[llength $path] < 2} {
        return $draw
    }
    if {$dash eq ""} {
        return [lappend draw "polyline [join $path { }]"]
    }
    return [concat [list "push graphic-context"] $draw \
        [list "stroke-dasharray $dash" "polyline [join $path { }]" "pop graphic-context"]]
}

# Open circles, or filled squares with shape square.
proc ::intrim::plot::markers {panel points colour {shape circle}} {
    set draw [marker_style $colour $shape]
    foreach {x y} $points {
        if {[inside $panel $x $y]} {
            lappend draw [marker [px $panel $x] [py $panel $y] $shape]
        }
    }
    return $draw
}

proc ::intrim::plot::marker_style {colour shape} {
    if {$shape eq "square"} {
        return [list "stroke none" "fill $colour"]
    }
    return [list "fill none" "stroke $colour" "stroke-width 1.2"]
}

proc ::intrim::plot::marker {x y shape} {
    if {$shape eq "square"} {
        return [format "rectangle %.1f,%.1f %.1f,%.1f" [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}]]
    }
    return [format "circle %s,%s %.1f,%s" $x $y [expr {$x + 3.0}] $y]
}

# A dashed line of a limit across the panel, or over the x span given.
proc ::intrim::plot::limit {panel axis value {from {}} {to {}}} {
    variable limit_colour
    dict with panel {}
    set draw [list "push graphic-context" "fill none" "stroke $limit_colour" "stroke-width 1.2" \
        "stroke-dasharray 6 4"]
    if {$axis eq "y"} {
        set first [expr {$from eq "" ? $left : [px $panel $from]}]
        set last [expr {$to eq "" ? $left + $width : [px $panel $to]}]
        lappend draw "line $first,[py $panel $value] $last,[py $panel $value]"
    } else {
        lappend draw "line [px $panel $value],$top [px $panel $value],[expr {$top + $height}]"
    }
    return [lappend draw "pop graphic-context"]
}

# One legend row, right of the panel: a line, a dashed line, a limit or a marker.
proc ::intrim::plot::legend {panel row colour text {style line}} {
    variable limit_colour
    dict with panel {}
    set x [expr {$left + $width + 12}]
    set y [expr {$top + 14 + 18 * $row}]
    set middle [expr {$y - 4}]
    switch -- $style {
        line {
            set draw [list "fill none" "stroke $colour" "stroke-width 1.5" \
                "line $x,$middle [expr {$x + 20}],$middle"]
        }
        dashed - limit {
            if {$style eq "limit"} {
                set colour $limit_colour
            }
            set draw [list "push graphic-context" "fill none" "stroke $colour" "stroke-width 1.2" \
                "stroke-dasharray 6 4" "line $x,$middle [expr {$x + 20}],$middle" "pop graphic-context"]
        }
        circle - square {
            set draw [marker_style $colour $style]
            lappend draw [marker [expr {$x + 10.0}] [expr {double($middle)}] $style]
        }
        default {
            error "legend style $style is none of line, dashed, limit, circle and square"
        }
    }
    lappend draw "stroke none" "fill black" "text-anchor start" "text [expr {$x + 26}],$y [quoted $text]"
    return $draw
}

# A line of text in the legend column, in the row below the legend rows.
proc ::intrim::plot::aside {panel row text} {
    dict with panel {}
    set x [expr {$left + $width + 12}]
    set y [expr {$top + 14 + 18 * $row}]
    return [list "stroke none" "fill black" "text-anchor start" "text $x,$y [quoted $text]"]
}

# The drawing as a PNG of few colours, with the comment embedded. The MVG
# goes beside the PNG and is removed once ImageMagick has read it. Every
# chunk but the comment's is left out, in place of -strip, which drops the
# comment as well, so that the file holds no date and the same drawing gives
# the same bytes.
proc ::intrim::plot::write {draw width height png comment} {
    set mvg [file rootname $png].mvg
    set channel [open $mvg w]
    fconfigure $channel -encoding utf-8
    puts $channel [join $draw \n]
    close $channel
    exec magick -size ${width}x$height MVG:$mvg -set comment $comment \
        -define png:exclude-chunk=all -define png:include-chunk=tEXt -colors 64 PNG8:$png
    file delete $mvg
}
