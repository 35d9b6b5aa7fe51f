# usage: tclsh tools/plot_waves.tcl PLOT WAVES PNG
#        tclsh tools/plot_waves.tcl vectors PLOT
# Draws one of the plots below from a waves.txt of tools/spicerun as a PNG, through ImageMagick.
# The second form prints the vectors that the run must write, for WAVES=... of tools/spicerun.

set plots {
    startup {
        title "Start-up at typ, extracted core: follower, 10 us supply ramp, input 0.25 V above VDD/2"
        xlabel "time (us)" ylabel "V" xrange {0 30}
        vectors {v(out) v(inp) v(vdd)}
        traces {
            {"out" v(out) {} 1.0}
            {"inp" v(inp) {} 1.0}
            {"vdd" v(vdd) {} 1.0}
        }
    }
    function {
        title "Gain-of-10 stage at typ, extracted core: output and ten times the input step, about VDD/2"
        xlabel "time (us)" ylabel "V"
        vectors {v(out) v(inp_source) v(mid) v(xamp.xcore.cn)-v(xamp.xcore.tail) v(xamp.xcore.cp)-v(xamp.xcore.tail)}
        traces {
            {"out - vdd/2" v(out) v(mid) 1.0}
            {"10 x (input - vdd/2)" v(inp_source) v(mid) 10.0}
            {"vce of pair, side N" v(xamp.xcore.cn)-v(xamp.xcore.tail) {} 1.0}
            {"vce of pair, side P" v(xamp.xcore.cp)-v(xamp.xcore.tail) {} 1.0}
        }
    }
}

proc usage {message} {
    puts stderr "plot_waves: $message"
    puts stderr "usage: tclsh tools/plot_waves.tcl PLOT WAVES PNG"
    exit 2
}

# columns of wrdata: x y for every vector
proc read_waves {path} {
    if {[catch {open $path} channel]} {
        usage "cannot read $path"
    }
    set rows {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        set values {}
        foreach field [regexp -all -inline {\S+} $line] {
            if {![string is double -strict $field]} {
                close $channel
                usage "$path:$number: not a number: $field"
            }
            lappend values $field
        }
        lappend rows $values
    }
    close $channel
    if {[llength $rows] < 2} {
        usage "$path holds no waveform"
    }
    return $rows
}

proc nice_step {span} {
    set raw [expr {$span / 6.0}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$factor * $decade >= $raw} {
            return [expr {$factor * $decade}]
        }
    }
}

proc ticks {low high} {
    set step [nice_step [expr {$high - $low}]]
    set values {}
    for {set value [expr {ceil($low / $step) * $step}]} {$value <= $high + 1e-9 * $step} {set value [expr {$value + $step}]} {
        lappend values [expr {abs($value) < 1e-9 * $step ? 0.0 : $value}]
    }
    return $values
}

if {[lindex $argv 0] eq "vectors" && [llength $argv] == 2} {
    set name [lindex $argv 1]
    if {![dict exists $plots $name]} {
        usage "no plot named $name (known: [dict keys $plots])"
    }
    puts [dict get $plots $name vectors]
    exit 0
}
lassign $argv name waves_path png_path
if {[llength $argv] != 3} {
    usage "three arguments expected"
}
if {![dict exists $plots $name]} {
    usage "no plot named $name (known: [dict keys $plots])"
}
set plot [dict get $plots $name]
set vectors [dict get $plot vectors]
set rows [read_waves $waves_path]
if {[llength [lindex $rows 0]] != 2 * [llength $vectors]} {
    usage "$waves_path has [llength [lindex $rows 0]] columns, not two for each of $vectors"
}

# traces in us and V
set series {}
foreach trace [dict get $plot traces] {
    lassign $trace label vector reference_vector scale
    set column [lsearch -exact $vectors $vector]
    set reference [expr {$reference_vector eq "" ? "" : [lsearch -exact $vectors $reference_vector]}]
    if {$column < 0 || $reference eq "-1"} {
        usage "trace $label names a vector outside $vectors"
    }
    set points {}
    foreach row $rows {
        set time [expr {[lindex $row 0] * 1e6}]
        if {[dict exists $plot xrange]} {
            lassign [dict get $plot xrange] first last
            if {$time < $first || $time > $last} continue
        }
        set value [lindex $row [expr {2 * $column + 1}]]
        if {$reference ne ""} {
            set value [expr {$value - [lindex $row [expr {2 * $reference + 1}]]}]
        }
        lappend points $time [expr {$value * $scale}]
    }
    lappend series $label $points
}

# ranges
set xs {}
set ys {}
foreach {label points} $series {
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }
}
set xmin [tcl::mathfunc::min {*}$xs]
set xmax [tcl::mathfunc::max {*}$xs]
set ymin [tcl::mathfunc::min {*}$ys]
set ymax [tcl::mathfunc::max {*}$ys]
set margin [expr {0.05 * ($ymax - $ymin)}]
set ymin [expr {$ymin - $margin}]
set ymax [expr {$ymax + $margin}]

set image_width 720
set image_height 420
set left 60
set right 170
set top 36
set bottom 50
set plot_width [expr {$image_width - $left - $right}]
set plot_height [expr {$image_height - $top - $bottom}]
proc px {x} {
    global left plot_width xmin xmax
    format %.1f [expr {$left + ($x - $xmin) / ($xmax - $xmin) * $plot_width}]
}
proc py {y} {
    global top plot_height ymin ymax
    format %.1f [expr {$top + ($ymax - $y) / ($ymax - $ymin) * $plot_height}]
}

# drawing in ImageMagick's vector language
proc quoted {text} {
    return "'[string map {' {\'}} $text]'"
}
set draw {}
lappend draw "viewbox 0 0 $image_width $image_height" "fill white" "rectangle 0,0 $image_width,$image_height"
lappend draw "font DejaVu-Sans" "font-size 12" "stroke #dddddd" "stroke-width 1"
foreach x [ticks $xmin $xmax] {
    lappend draw "line [px $x],$top [px $x],[expr {$top + $plot_height}]"
}
foreach y [ticks $ymin $ymax] {
    lappend draw "line $left,[py $y] [expr {$left + $plot_width}],[py $y]"
}
lappend draw "stroke black" "fill none" "rectangle $left,$top [expr {$left + $plot_width}],[expr {$top + $plot_height}]"

lappend draw "stroke none" "fill black" "text-anchor middle"
lappend draw "text [expr {$image_width / 2}],20 [quoted [dict get $plot title]]"
foreach x [ticks $xmin $xmax] {
    lappend draw "text [px $x],[expr {$top + $plot_height + 16}] [quoted [format %g $x]]"
}
lappend draw "text [expr {$left + $plot_width / 2}],[expr {$image_height - 12}] [quoted [dict get $plot xlabel]]"
lappend draw "text-anchor end"
foreach y [ticks $ymin $ymax] {
    lappend draw "text [expr {$left - 6}],[expr {[py $y] + 4}] [quoted [format %g $y]]"
}
lappend draw "text-anchor start"
lappend draw "text 8,[expr {$top - 8}] [quoted [dict get $plot ylabel]]"

set colours {#1f4e9c #c0392b #27864a #8e44ad #d4860b}
set index 0
foreach {label points} $series {
    set colour [lindex $colours $index]
    set path {}
    foreach {x y} $points {
        lappend path "[px $x],[py $y]"
    }
    set legend_x [expr {$left + $plot_width + 12}]
    set legend_y [expr {$top + 14 + 18 * $index}]
    lappend draw "fill none" "stroke $colour" "stroke-width 1.5" "polyline [join $path { }]"
    lappend draw "line $legend_x,[expr {$legend_y - 4}] [expr {$legend_x + 20}],[expr {$legend_y - 4}]"
    lappend draw "stroke none" "fill black" "text [expr {$legend_x + 26}],$legend_y [quoted $label]"
    incr index
}

set mvg_path [file rootname $png_path].mvg
set channel [open $mvg_path w]
puts $channel [join $draw \n]
close $channel
exec magick -size ${image_width}x$image_height MVG:$mvg_path -strip -set comment "generated by tools/plot_waves.tcl $name" -colors 64 PNG8:$png_path
file delete $mvg_path
