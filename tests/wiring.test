package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root tools rules measure_wiring.py]
if {![info exists env(PYTHON_EXE)]} {
    error "PYTHON_EXE is not set, so the wiring measure cannot run"
}
set python $env(PYTHON_EXE)

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] intrim-wiring-[pid]]
file delete -force $scratch
file mkdir $scratch

set layers {
    GatPoly {5 0} Cont {6 0} Metal1 {8 0} Metal1.label {8 25} Via1 {19 0} Metal2 {10 0}
    Metal2.label {10 25} pSD {14 0} SalBlock {28 0} EXTBlock {111 0} PolyRes {128 0}
}

# lines of "box LAYER DATATYPE x1 y1 x2 y2" and "text LAYER DATATYPE x y name"
set writer {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(sys.argv[2])
for line in sys.stdin:
    kind, layer, datatype, *values = line.split()
    shapes = top.shapes(layout.layer(int(layer), int(datatype)))
    if kind == "box":
        shapes.insert(db.DBox(*(float(value) for value in values)))
    else:
        shapes.insert(db.DText(values[2], db.DTrans(float(values[0]), float(values[1]))))
layout.write(sys.argv[1])
}

proc draw {name lines} {
    set path [file join $::scratch $name.gds]
    exec $::python -c $::writer $path $name << [join $lines \n]
    return $path
}

proc box {layer x1 y1 x2 y2} {
    return [list [format "box %s %.3f %.3f %.3f %.3f" [dict get $::layers $layer] $x1 $y1 $x2 $y2]]
}

proc label {metal x y name} {
    return [list [format "text %s %.3f %.3f %s" [dict get $::layers $metal.label] $x $y $name]]
}

proc cut {layer x y size} {
    set half [expr {$size / 2.0}]
    return [box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Metal1 bar of a head, from the body outward
set bar 1.5

# an rppd along x from x0, w wide about y, with a column of contacts in each head under its bar
proc resistor {x0 y l w} {
    set x1 [expr {$x0 + $l}]
    set hw [expr {$w / 2.0}]
    set lines [box PolyRes $x0 [expr {$y - $hw}] $x1 [expr {$y + $hw}]]
    lappend lines {*}[box SalBlock $x0 [expr {$y - $hw - 0.2}] $x1 [expr {$y + $hw + 0.2}]]
    lappend lines {*}[box pSD [expr {$x0 - 0.61}] [expr {$y - $hw - 0.18}] [expr {$x1 + 0.61}] [expr {$y + $hw + 0.18}]]
    lappend lines {*}[box EXTBlock [expr {$x0 - 0.63}] [expr {$y - $hw - 0.22}] [expr {$x1 + 0.63}] [expr {$y + $hw + 0.22}]]
    lappend lines {*}[box GatPoly [expr {$x0 - 0.43}] [expr {$y - $hw}] [expr {$x1 + 0.43}] [expr {$y + $hw}]]
    set count [expr {int(($w - 0.3) / 0.36) + 1}]
    foreach x [list [expr {$x0 - 0.215}] [expr {$x1 + 0.215}]] {
        for {set i 0} {$i < $count} {incr i} {
            lappend lines {*}[cut Cont $x [expr {$y + ($i - ($count - 1) / 2.0) * 0.36}] 0.16]
        }
    }
    lappend lines {*}[box Metal1 [expr {$x0 - $::bar}] [expr {$y - $hw}] $x0 [expr {$y + $hw}]]
    lappend lines {*}[box Metal1 $x1 [expr {$y - $hw}] [expr {$x1 + $::bar}] [expr {$y + $hw}]]
    return $lines
}

# the join of two bars from xl to xr on y; a jumper breaks the Metal1 strap in its middle and
# bridges the break with poly
proc strap {join xl xr y last} {
    set hw [expr {[dict get $join width] / 2.0}]
    set lines {}
    switch [dict get $join metal] {
        1 {
            if {$xr > $xl} {
                lappend lines {*}[box Metal1 $xl [expr {$y - $hw}] $xr [expr {$y + $hw}]]
            }
        }
        2 {
            set ends [list [expr {$xl - 0.3}]]
            if {!$last} {
                lappend ends [expr {$xr + 0.3}]
            }
            set cuts [dict get $join cuts]
            foreach x $ends {
                for {set c 0} {$c < $cuts} {incr c} {
                    lappend lines {*}[cut Via1 $x [expr {$y + ($c - ($cuts - 1) / 2.0) * 0.5}] 0.19]
                }
            }
            lappend lines {*}[box Metal2 [expr {[lindex $ends 0] - 0.3}] [expr {$y - $hw}] [expr {[lindex $ends end] + 0.3}] [expr {$y + $hw}]]
        }
        jumper {
            set xm [expr {($xl + $xr) / 2.0}]
            lappend lines {*}[box Metal1 $xl [expr {$y - $hw}] [expr {$xm - 0.3}] [expr {$y + $hw}]]
            lappend lines {*}[box Metal1 [expr {$xm + 0.3}] [expr {$y - $hw}] $xr [expr {$y + $hw}]]
            lappend lines {*}[box GatPoly [expr {$xm - 0.6}] [expr {$y - 0.2}] [expr {$xm + 0.6}] [expr {$y + 0.2}]]
            lappend lines {*}[cut Cont [expr {$xm - 0.45}] $y 0.16]
            lappend lines {*}[cut Cont [expr {$xm + 0.45}] $y 0.16]
        }
    }
    return $lines
}

# One side along x: the halves of the top resistor, then the segments. A join is given by
# net as a dict of gap (um between the bars), width, metal (1, 2 or jumper), cuts (Via1 at each
# end) and at, the label's place: left or right bar, or a fraction along the strap. The last
# tap has one head, and its strap runs on to the right.
proc row {side y segments joins {omitted {}}} {
    set names [list vdd t${side}_mid]
    for {set k 0} {$k <= $segments} {incr k} {
        lappend names t$side$k
    }
    set count [expr {$segments + 2}]
    set lines [resistor 0.0 $y 10.0 2.0]
    set x1 10.0
    for {set i 1} {$i <= $count} {incr i} {
        set net [lindex $names $i]
        set join {gap 1 width 2 metal 1 cuts 2 at 0.5}
        if {$i == $count} {
            set join {gap 0 width 2 metal 1 cuts 2 at left}
        }
        if {[dict exists $joins $net]} {
            set join [dict merge $join [dict get $joins $net]]
        }
        set xl [expr {$x1 + $::bar}]
        set xr [expr {$xl + [dict get $join gap]}]
        set x0 [expr {$xr + $::bar}]
        lappend lines {*}[strap $join $xl $xr $y [expr {$i == $count}]]

        set at [dict get $join at]
        if {$at eq "left"} {
            set place [list Metal1 [expr {$x1 + $::bar / 2.0}] $y]
        } elseif {$at eq "right"} {
            set place [list Metal1 [expr {$x0 - $::bar / 2.0}] $y]
        } else {
            set metal [expr {[dict get $join metal] == 2 ? "Metal2" : "Metal1"}]
            set place [list $metal [expr {$xl + $at * ($xr - $xl)}] $y]
        }
        if {$net ni $omitted} {
            lappend lines {*}[label {*}$place $net]
        }

        if {$i < $count} {
            set l [expr {$i < 2 ? 10.0 : 6.0}]
            lappend lines {*}[resistor $x0 $y $l 2.0]
            set x1 [expr {$x0 + $l}]
        }
    }
    return $lines
}

# both sides, n above p, the heads of the first halves joined on vdd, without the labels omitted
proc core {segments {joins_n {}} {joins_p {}} {omitted {}}} {
    set lines [concat [row n 0 $segments $joins_n $omitted] [row p -6 $segments $joins_p $omitted]]
    lappend lines {*}[box Metal1 -$::bar -5 0 -1]
    if {"vdd" ni $omitted} {
        lappend lines {*}[label Metal1 [expr {-$::bar / 2.0}] -3 vdd]
    }
    return $lines
}

# exit code and output of the measure
proc measure {args} {
    set status [catch {exec $::python $::script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error $output
        }
        set code [lindex $errorcode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# a figure, a step's wiring in Ohm at typical and high-end values, a net's branch in Ohm
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

proc step {output name} {
    if {![regexp -line "^step $name \\S+ to \\S+: wiring (\\S+) Ohm .*, high (\\S+) Ohm" $output -> typical high]} {
        error "no step $name in: $output"
    }
    return [list $typical $high]
}

proc branch {output net far} {
    if {![regexp -line "^net $net: .*toward $far (\[0-9.\]+) Ohm" $output -> value]} {
        error "no branch of $net toward $far in: $output"
    }
    return $value
}

# 1 when a value lies within 3 % of the expected one
proc near {value expected} {
    return [expr {abs($value - $expected) <= 0.03 * abs($expected)}]
}

# known answers

test known-metal1 {a Metal1 strap of 100 squares between two heads reads at typical and high-end values} -body {
    set path [draw strap_m1 [core 2 {tn1 {gap 50 width 0.5 at right}}]]
    lassign [measure --segments 2 $path] code output
    lassign [step $output n0] typical high
    list $code [near $typical [expr {100 * 0.110}]] [near $high [expr {100 * 0.135}]]
} -result {0 1 1}

test known-metal2 {a Metal2 strap of 50.6 squares with two Via1 cuts at each end} -body {
    set path [draw strap_m2 [core 2 {tn1 {gap 50 width 1 metal 2 cuts 2 at right}}]]
    lassign [measure --segments 2 $path] code output
    lassign [step $output n0] typical high
    list $code [near $typical [expr {9.0 + 50.6 * 0.088}]] [near $high [expr {20.0 + 50.6 * 0.103}]]
} -result {0 1 1}

# the label as the port

test port-at-end {the label at either end of a strap puts the whole strap in the other branch} -body {
    set result {}
    foreach at {0 1} {
        lassign [measure --segments 2 [draw port_$at [core 2 [list tn1 [list gap 50 width 0.5 at $at]]]]] code output
        set toward_n0 [branch $output tn1 tn0]
        set toward_n2 [branch $output tn1 tn2]
        lappend result $code [expr {min($toward_n0, $toward_n2) < 0.2}] [near [expr {max($toward_n0, $toward_n2)}] 11.0] \
            [expr {$toward_n2 > $toward_n0 ? "tn2" : "tn0"}]
    }
    set result
} -result {0 1 1 tn2 0 1 1 tn0}

test port-in-middle {the label in the middle of a strap splits it evenly} -body {
    lassign [measure --segments 2 [draw port_middle [core 2 {tn1 {gap 50 width 0.5 at 0.5}}]]] code output
    list $code [near [branch $output tn1 tn0] 5.5] [near [branch $output tn1 tn2] 5.5]
} -result {0 1 1}

# figures

test steps-either-order {two steps of unequal wiring give the same largest figure in both orders} -body {
    set figures {}
    foreach at {0.25 0.75} {
        # the last tap's strap matches the first tap's half strap, so that only tn1 tells the steps apart
        set joins [list tn1 [list gap 40 width 0.5 at $at] tn2 {gap 1 at 0.5}]
        lassign [measure --segments 2 [draw order_$at [core 2 $joins]]] code output
        lappend figures $code [figure $output step_wiring_pct] [figure $output step_wiring_pct_high]
    }
    lassign $figures code first first_high code_2 second second_high
    # three quarters of the strap against a segment of 815 Ohm
    list $code $code_2 [expr {abs($first - $second) <= 1e-3 * $first}] [expr {abs($first_high - $second_high) <= 1e-3 * $first_high}] \
        [near $first [expr {100 * 0.75 * 80 * 0.110 / 815.0}]] [near $first_high [expr {100 * 0.75 * 80 * 0.135 / 815.0}]]
} -result {0 0 1 1 1 1}

test top-difference {a longer mid join on one side shows as the top difference, either way round} -body {
    set long {tn_mid {gap 21 width 0.5}}
    set result {}
    foreach sides [list [list $long {}] [list {} [string map {tn_ tp_} $long]]] {
        lassign [measure --segments 1 [draw top_[llength [lindex $sides 0]] [core 1 {*}$sides]]] code output
        regexp -line {^top difference: side (\S+) \S+ Ohm above side (\S+)$} $output -> higher lower
        lappend result $code $higher $lower [near [figure $output top_difference_ohm] [expr {(42 - 0.5) * 0.110}]]
    }
    set result
} -result {0 n p 1 0 p n 1}

# annotation for the netlist

test annotation {the annotation gives tc1 and then every branch at typical values} -body {
    set path [draw annotated [core 1 {tn1 {gap 20 width 0.5 at 1}}]]
    set file [file join $scratch annotated.wiring]
    lassign [measure --segments 1 --annotate $file $path] code
    set handle [open $file]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set branches {}
    foreach line [lsearch -all -inline -not -glob [lrange $lines 1 end] {\**}] {
        lassign $line net far ohm
        lappend branches [list $net $far [expr {$ohm > 1.0 ? [near $ohm 4.4] : "small"}]]
    }
    list $code [lindex $lines 0] [lsort $branches]
} -result {0 {tc1 0.0033} {{tn0 tn1 small} {tn0 tn_mid small} {tn1 tn0 1} {tn_mid tn0 small} {tn_mid vdd small} {tp0 tp1 small} {tp0 tp_mid small} {tp1 tp0 small} {tp_mid tp0 small} {tp_mid vdd small} {vdd tn_mid small} {vdd tp_mid small}}}

# inputs that cannot be measured

test missing-gds {a missing GDS cannot be measured} -body {
    measure [file join $scratch absent.gds]
} -result [list 2 "wiring: error: [file join $scratch absent.gds]: no such file"]

test garbage-gds {a GDS of garbage bytes cannot be measured} -body {
    set path [file join $scratch garbage.gds]
    set handle [open $path wb]
    puts -nonewline $handle [binary format H* [string repeat 0123456789abcdef 64]]
    close $handle
    lassign [measure $path] code output
    list $code [regexp "^wiring: error: [string map {. \\.} $path]: not a readable GDS file" $output]
} -result {2 1}

test missing-label {a tap without its label cannot be measured} -body {
    measure --segments 1 [draw no_label [core 1 {} {} tp1]]
} -result {2 {wiring: error: no net carries the label tp1}}

test loose-label {a label beside its metal cannot be measured} -body {
    set lines [core 1 {} {} tn1]
    lappend lines {*}[label Metal1 100 100 tn1]
    measure --segments 1 [draw loose_label $lines]
} -result {2 {wiring: error: the label tn1 at Metal1 x=100.000 y=100.000 lies on no metal of its layer}}

test head-not-joined {a head joined to its label through poly only cannot be measured} -body {
    lassign [measure --segments 2 [draw jumper [core 2 {tn1 {metal jumper gap 4 at left}}]]] code output
    list $code [regexp {^wiring: error: no metal joins the head of the rppd from tn1 to tn2 at x=\S+ y=\S+ to the label tn1$} $output]
} -result {2 1}

test three-heads {a tap with a third head cannot be measured} -body {
    set lines [core 2]
    lappend lines {*}[resistor 37 6 6 2] {*}[box Metal1 35.5 0 36.5 5] {*}[label Metal1 43.75 6 vss]
    measure --segments 2 [draw three_heads $lines]
} -result {2 {wiring: error: tn1 holds 3 rppd heads, and at most two can be measured}}

# a join as wide as the heads

# Two heads 20 um wide face each other across 1 um and are joined by Metal1 as wide as they are.
# From contacts to contacts the current crosses 3.57 um of Metal1 20 um wide, 0.0196 Ohm by hand.
# The extractor's square counting takes a port inside such a plate as joined to it at no cost, so
# this join reads under its hand value (listed in tests/misses).
test plate-join {a join as wide as its heads reads its Metal1 by hand within a third} -body {
    set lines [resistor 0.0 0 10.0 20.0]
    lappend lines {*}[resistor 14.0 0 6.0 20.0] {*}[resistor 24.0 0 6.0 20.0]
    lappend lines {*}[box Metal1 10.0 -10 14.0 10] {*}[box Metal1 20.0 -10 24.0 10]
    lappend lines {*}[box Metal1 30.0 -10 31.5 10] {*}[box Metal1 -1.5 -10 0.0 10]
    lappend lines {*}[label Metal1 -0.75 0 vdd] {*}[label Metal1 12.0 0 tn_mid] {*}[label Metal1 22.0 0 tn0]
    lappend lines {*}[label Metal1 30.75 0 tn1]
    lappend lines {*}[resistor 0.0 -30 10.0 20.0] {*}[resistor 14.0 -30 6.0 20.0] {*}[resistor 24.0 -30 6.0 20.0]
    lappend lines {*}[box Metal1 10.0 -40 14.0 -20] {*}[box Metal1 20.0 -40 24.0 -20]
    lappend lines {*}[box Metal1 30.0 -40 31.5 -20] {*}[box Metal1 -1.5 -40 0.0 -20]
    lappend lines {*}[box Metal1 -1.5 -20 -0.5 -10]
    lappend lines {*}[label Metal1 12.0 -30 tp_mid] {*}[label Metal1 22.0 -30 tp0] {*}[label Metal1 30.75 -30 tp1]
    lassign [measure --segments 1 [draw plate $lines]] code output
    set join [expr {[branch $output tn0 tn_mid] + [branch $output tn0 tn1]}]
    list $code [expr {abs($join - 0.0196) <= 0.0196 / 3.0}]
} -result {0 1}

# the simulated netlist

set netlist_base {
.subckt carried vdd vss tn0 tn1 tp0 tp1
X1 vdd tn_mid vss rppd l=10u w=2u
X2 tn_mid tn0 vss rppd l=10u w=2u
X3 tn0 tn1 vss rppd l=6u w=2u
X4 vdd tp_mid vss rppd l=10u w=2u
X5 tp_mid tp0 vss rppd l=10u w=2u
X6 tp0 tp1 vss rppd l=6u w=2u
X7 vss vss vdd vss npn13g2 nx=1
.ends
}

proc netlist {name text} {
    set path [file join $::scratch $name.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test netlist-carried {a netlist that carries every branch passes, one that lacks a branch or holds another value fails} -body {
    set path [draw carried [core 1 {tn1 {gap 20 width 0.5 at 1}}]]
    set wiring [file join $scratch carried.wiring]
    measure --segments 1 --annotate $wiring $path
    set base [netlist carried_base $::netlist_base]
    set annotated [file join $scratch carried.spice]
    exec [info nameofexecutable] [file join $::root tools core_netlist.tcl] $base $annotated $wiring
    set handle [open $annotated]
    set text [read $handle]
    close $handle
    regexp -line {^Rw_tn1_tn0 \S+ \S+ (\S+)} $text -> value
    set other [netlist carried_other [string map [list " $value " " [expr {$value * 1.01}] "] $text]]
    set result {}
    foreach file [list $annotated $base $other] {
        lassign [measure --segments 1 --netlist $file $path] code output
        lappend result $code [regexp {does not carry the wiring of \S+ toward \S+ \(\S+ Ohm\)} $output]
    }
    set result
} -result {0 0 2 1 2 1}

test netlist-missing {a missing netlist or one without the core's subcircuit fails} -body {
    set path [draw carried_missing [core 1]]
    lassign [measure --segments 1 --netlist [file join $scratch absent.spice] $path] code output
    lassign [measure --segments 1 --netlist [netlist other_top [string map {carried other} $::netlist_base]] $path] code_2 output_2
    list $code [regexp {absent.spice: cannot be read} $output] $code_2 [regexp {no subcircuit carried_missing} $output_2]
} -result {2 1 2 1}

file delete -force $scratch
cleanupTests
