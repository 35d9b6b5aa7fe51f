package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root tools rules measure_placement.py]
set antenna [file join $root tools rules run_antenna.py]
if {![info exists env(PYTHON_EXE)]} {
    error "PYTHON_EXE is not set, so the placement measure cannot run"
}
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set, so the kit's npn13G2 cell cannot be read"
}
set python $env(PYTHON_EXE)

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] intrim-placement-[pid]]
file delete -force $scratch
file mkdir $scratch

set layers {
    Activ {1 0} GatPoly {5 0} Cont {6 0} Metal1 {8 0} label {8 25} pSD {14 0}
    SalBlock {28 0} EXTBlock {111 0} PolyRes {128 0}
}

# lines of "box LAYER DATATYPE x1 y1 x2 y2", "text LAYER DATATYPE x y name" and "npn x y",
# the last an instance of the kit's npn13G2 cell with its emitter at (x, y)
set writer {
import os
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(sys.argv[2])
npn = None
for line in sys.stdin:
    kind, *values = line.split()
    if kind == "box":
        layer, datatype, *corners = values
        top.shapes(layout.layer(int(layer), int(datatype))).insert(db.DBox(*(float(value) for value in corners)))
    elif kind == "text":
        layer, datatype, x, y, name = values
        top.shapes(layout.layer(int(layer), int(datatype))).insert(db.DText(name, db.DTrans(float(x), float(y))))
    elif kind == "npn":
        if npn is None:
            kit = db.Layout()
            kit.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
            npn = layout.create_cell("npn13G2")
            npn.copy_tree(kit.cell("npn13G2"))
        top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(float(values[0]), float(values[1]))))
layout.write(sys.argv[1])
}

proc draw {name lines} {
    set path [file join $::scratch $name.gds]
    exec $::python -c $::writer $path $name << [join $lines \n]
    return $path
}

proc box {layer x1 y1 x2 y2} {
    return [list "box [dict get $::layers $layer] $x1 $y1 $x2 $y2"]
}

proc label {name x y} {
    return [list "text [dict get $::layers label] $x $y $name"]
}

# a Metal1 pad over a contact, with its label
proc pad {name x y} {
    set lines [box Cont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]]
    lappend lines {*}[box Metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
    if {$name ne ""} {
        lappend lines {*}[label $name $x $y]
    }
    return $lines
}

# one NMOS finger with its gate centred at (x, y), source left and drain right
proc finger {x y drain gate source {w 2} {l 0.5}} {
    set half [expr {$l / 2.0}]
    set lines [box Activ [expr {$x - $half - 0.6}] [expr {$y - $w / 2.0}] [expr {$x + $half + 0.6}] [expr {$y + $w / 2.0}]]
    lappend lines {*}[box GatPoly [expr {$x - $half}] [expr {$y - $w / 2.0 - 0.3}] [expr {$x + $half}] [expr {$y + $w / 2.0 + 0.9}]]
    lappend lines {*}[pad $source [expr {$x - $half - 0.3}] $y]
    lappend lines {*}[pad $drain [expr {$x + $half + 0.3}] $y]
    lappend lines {*}[pad $gate $x [expr {$y + $w / 2.0 + 0.6}]]
    return $lines
}

# cascodes A-B-B-A, 3 um apart: side n's fingers take the given shifts in x and y
proc cascodes {{shift_n {0 0 0 0}} {shift_p {0 0 0 0}} {w_p 2}} {
    set lines {}
    foreach x {0 9} {dx dy} $shift_n {
        lappend lines {*}[finger [expr {$x + $dx}] $dy dn gate cn]
    }
    foreach x {3 6} {dx dy} $shift_p {
        lappend lines {*}[finger [expr {$x + $dx}] $dy dp gate cp $w_p]
    }
    return $lines
}

# an npn13G2 of the kit with collector, base and emitter labelled
proc npn {x y collector base emitter} {
    set lines [list "npn $x $y"]
    lappend lines {*}[label $collector $x [expr {$y + 1.14}]]
    lappend lines {*}[label $base $x [expr {$y - 1.13}]]
    lappend lines {*}[label $emitter $x $y]
    return $lines
}

# a 4 by 4 array at the core's pitch: the given roles by row, bottom row first
proc npn_array {rows} {
    set nets {n {cn inn tail} p {cp inp tail} r {replica replica tail} d {vss vss vss} live {cn vss vss}}
    set lines {}
    foreach row $rows r {0 1 2 3} {
        foreach role $row c {0 1 2 3} {
            lappend lines {*}[npn [expr {$c * 7.6}] [expr {$r * 7.8}] {*}[dict get $nets $role]]
        }
    }
    return $lines
}

# an rppd standing at (x, y), with its ends labelled
proc rppd {x y w l top bottom} {
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    set lines [box PolyRes [expr {$x - $hw}] [expr {$y - $hl}] [expr {$x + $hw}] [expr {$y + $hl}]]
    lappend lines {*}[box SalBlock [expr {$x - $hw - 0.2}] [expr {$y - $hl}] [expr {$x + $hw + 0.2}] [expr {$y + $hl}]]
    lappend lines {*}[box pSD [expr {$x - $hw - 0.18}] [expr {$y - $hl - 0.61}] [expr {$x + $hw + 0.18}] [expr {$y + $hl + 0.61}]]
    lappend lines {*}[box EXTBlock [expr {$x - $hw - 0.22}] [expr {$y - $hl - 0.63}] [expr {$x + $hw + 0.22}] [expr {$y + $hl + 0.63}]]
    lappend lines {*}[box GatPoly [expr {$x - $hw}] [expr {$y - $hl - 0.43}] [expr {$x + $hw}] [expr {$y + $hl + 0.43}]]
    lappend lines {*}[pad $top $x [expr {$y + $hl + 0.215}]]
    lappend lines {*}[pad $bottom $x [expr {$y - $hl - 0.215}]]
    return $lines
}

# top resistors in halves, in the given order of sides across a row 4 um apart; the halves
# of side n join above the row and those of side p below it, on unnamed Metal1
proc halves {order} {
    set lines {}
    set seen {}
    foreach side $order j {0 1 2 3} {
        set x [expr {$j * 4.0}]
        dict lappend seen $side $x
        set tap [expr {$side eq "n" ? "tn0" : "tp0"}]
        set first [expr {[llength [dict get $seen $side]] == 1}]
        if {$side eq "n"} {
            lappend lines {*}[rppd $x 0 2 10 "" [expr {$first ? "vdd" : $tap}]]
        } else {
            lappend lines {*}[rppd $x 0 2 10 [expr {$first ? "vdd" : $tap}] ""]
        }
    }
    foreach side {n p} y {6.0 -6.0} {
        lassign [dict get $seen $side] x1 x2
        set end [expr {$side eq "n" ? 5.215 : -5.215}]
        lappend lines {*}[box Metal1 [expr {$x1 - 0.2}] [expr {min($y, $end)}] [expr {$x1 + 0.2}] [expr {max($y, $end)}]]
        lappend lines {*}[box Metal1 [expr {$x2 - 0.2}] [expr {min($y, $end)}] [expr {$x2 + 0.2}] [expr {max($y, $end)}]]
        lappend lines {*}[box Metal1 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]]
    }
    return $lines
}

# segment columns 26 um apart, slots 9 um apart from the top; a slot holds a segment such as n0
# (ends tn0 and tn1), a dummy d (both ends on vss), or a dummy with one end on a tap such as d:tn1
proc columns {slots_by_column {lengths {6 6 6 6}}} {
    set lines {}
    foreach slots $slots_by_column c {0 1 2 3} l $lengths {
        foreach slot $slots s {0 1 2 3 4 5 6 7} {
            set x [expr {$c * 26.0}]
            set y [expr {-$s * 9.0}]
            if {$slot eq "d"} {
                lappend lines {*}[rppd $x $y 20 6 vss vss]
            } elseif {[regexp {^d:(\S+)$} $slot -> tap]} {
                lappend lines {*}[rppd $x $y 20 6 vss $tap]
            } elseif {[regexp {^([np])(\d+)$} $slot -> side k]} {
                lappend lines {*}[rppd $x $y 20 $l t$side$k t$side[expr {$k + 1}]]
            }
        }
    }
    return $lines
}

# the top resistors away from the columns, which the dummies check needs to know
proc tops {} {
    return [concat [rppd 110 0 2 10 vdd tn0] [rppd 114 0 2 10 vdd tp0]]
}

# exit code and output of a script
proc run {script args} {
    set status [catch {exec $::python $script {*}$args 2>@1} output options]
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

proc measure {args} {
    return [run $::script {*}$args]
}

# exit code, then the group's verdict and offsets
proc judge {result group} {
    lassign $result code output
    foreach line [split $output \n] {
        if {[regexp "^$group (PASS|FAIL): .* x=(\\S+) um y=(\\S+) um" $line -> verdict x y]} {
            return [list $code $verdict $x $y]
        }
    }
    return [list $code "no line for $group" $output]
}

# exit code, then every line of the group
proc lines_of {result group} {
    lassign $result code output
    return [list $code {*}[lsearch -all -inline -regexp [split $output \n] "^$group (PASS|FAIL): "]]
}

# MOS pairs

test cascodes-matched {an A-B-B-A cascode pair shares its centroid} -body {
    judge [measure --group cascodes [draw matched [cascodes]]] cascodes
} -result {0 PASS +0.0000 +0.0000}

test cascodes-shifted-x {side n one grid step to the right fails} -body {
    judge [measure --group cascodes [draw shifted_x [cascodes {0.005 0 0.005 0}]]] cascodes
} -result {1 FAIL +0.0050 +0.0000}

test cascodes-shifted-y {side p one grid step up fails with the sign of n minus p} -body {
    judge [measure --group cascodes [draw shifted_y [cascodes {0 0 0 0} {0 0.005 0 0.005}]]] cascodes
} -result {1 FAIL +0.0000 -0.0050}

test cascodes-half-step {one finger of two a grid step off moves its side by half a step, which passes} -body {
    judge [measure --group cascodes [draw half_step [cascodes {0.005 0 0 0}]]] cascodes
} -result {0 PASS +0.0025 +0.0000}

test cascodes-unequal {a side with wider fingers fails though both centroids agree} -body {
    lines_of [measure --group cascodes [draw unequal [cascodes {0 0 0 0} {0 0 0 0} 2.5]]] cascodes
} -result {1 {cascodes FAIL: side n holds 2 gate fingers of 2.0000 um2, side p 2 of 2.5000 um2}}

test tail-about-cascodes {the tail is judged about the cascodes' centre} -body {
    set lines [cascodes]
    lappend lines {*}[finger -3 0 tail nbias vss] {*}[finger 12 0 tail nbias vss]
    set centred [judge [measure --group tail [draw tail_centred $lines]] tail]
    lappend lines {*}[finger 15 0 tail nbias vss]
    list $centred [judge [measure --group tail [draw tail_off $lines]] tail]
} -result {{0 PASS +0.0000 +0.0000} {1 FAIL +3.5000 +0.0000}}

# npn13G2 pair, replica and dummies

set checkerboard {{d r d d} {d n p d} {d p n d} {d d r d}}

test pair-checkerboard {a checkerboard pair and a point-symmetric replica pass} -body {
    set result [measure --group pair --group replica --group dummies [draw checkerboard [npn_array $::checkerboard]]]
    list [judge $result pair] [judge $result replica] [lines_of $result dummies]
} -result {{0 PASS +0.0000 +0.0000} {0 PASS +0.0000 +0.0000} {0 {dummies PASS: 10 npn13G2 and 0 rppd outside the groups, every terminal on vss}}}

test pair-columns {a pair in columns is one pitch apart across the array} -body {
    judge [measure --group pair [draw columns [npn_array {{d r d d} {d p n d} {d p n d} {d d r d}}]]] pair
} -result {1 FAIL +7.6000 +0.0000}

test replica-one-row {replicas both in the top row lie 1.5 pitches above the pair's centre} -body {
    judge [measure --group replica [draw replica_top [npn_array {{d d d d} {d n p d} {d p n d} {d r r d}}]]] replica
} -result {1 FAIL +0.0000 +11.7000}

test dummy-live {a ring dummy with its collector on cn fails} -body {
    lines_of [measure --group dummies [draw dummy_live [npn_array {{d r d d} {d n p d} {d p n live} {d d r d}}]]] dummies
} -result {1 {dummies FAIL: npn13G2 dummy at x=22.800 y=15.600 has its collector on cn, base on vss, emitter on vss}}

# rppd: top resistors, strings and their order

test top-halves {top resistors in halves A-B-B-A share their centroid} -body {
    judge [measure --group top [draw halves_abba [halves {n p p n}]]] top
} -result {0 PASS +0.0000 +0.0000}

test top-halves-named {a label on the net between two halves does not part them} -body {
    set lines [halves {n p p n}]
    lappend lines {*}[label rtn 0 6.0]
    judge [measure --group top [draw halves_named $lines]] top
} -result {0 PASS +0.0000 +0.0000}

test top-alternating {halves A-B-A-B are one pitch apart} -body {
    judge [measure --group top [draw halves_abab [halves {n p n p}]]] top
} -result {1 FAIL -4.0000 +0.0000}

set columned {{n1 n0} {p1 p0} {p2 p3} {n2 n3}}

test strings-columns {columns n, p, p, n with the strings turning at the top share their centroid} -body {
    set result [measure --segments 4 --group strings --group order [draw columned [columns $::columned]]]
    list [judge $result strings] [lines_of $result order]
} -result {{0 PASS +0.0000 +0.0000} {0 {order PASS: n0 to n3, each segment beside its partner of side p}}}

test strings-alternating {columns n, p, n, p leave side n one column pitch left of side p} -body {
    judge [measure --segments 4 --group strings [draw alternating [columns {{n1 n0} {p1 p0} {n2 n3} {p2 p3}}]]] strings
} -result {1 FAIL -26.0000 +0.0000}

test strings-near-bound {longer segments in the last two columns leave an offset, held to 0.29 um} -body {
    set within [measure --segments 4 --group strings [draw within [columns $::columned {6 6 6.1 6.1}]]]
    set beyond [measure --segments 4 --group strings [draw beyond [columns $::columned {6 6 6.2 6.2}]]]
    list [judge $within strings] [judge $beyond strings]
} -result {{0 PASS +0.2149 +0.0000} {1 FAIL +0.4262 +0.0000}}

test strings-swapped {two segments of side n exchanged leave both apart from their partners} -body {
    lines_of [measure --segments 4 --group order [draw swapped [columns {{n0 n1} {p1 p0} {p2 p3} {n2 n3}}]]] order
} -result {1 {order FAIL: n0 at x=0.000 y=0.000 and p0 at x=26.000 y=-9.000 are not beside each other} {order FAIL: n1 at x=0.000 y=-9.000 and p1 at x=26.000 y=0.000 are not beside each other}}

test strings-gap {a segment across an empty column from its partner is not beside it} -body {
    lines_of [measure --segments 2 --group order [draw gap [columns {{n1 n0} {} {p1 p0}}]]] order
} -result {1 {order FAIL: n0 at x=0.000 y=-9.000 and p0 at x=52.000 y=-9.000 are not beside each other} {order FAIL: n1 at x=0.000 y=0.000 and p1 at x=52.000 y=0.000 are not beside each other}}

test strings-parted {a narrow body between two partners parts them} -body {
    set lines [columns $::columned]
    lappend lines {*}[rppd 13 -9 2 6 vss vss]
    lines_of [measure --segments 4 --group order [draw parted $lines]] order
} -result {1 {order FAIL: n0 at x=0.000 y=-9.000 and p0 at x=26.000 y=-9.000 are not beside each other}}

test dummy-on-tap {a dummy segment with one end on a tap fails} -body {
    lines_of [measure --segments 4 --group dummies [draw dummy_tap [concat [columns {{n1 n0 d:tn1} {p1 p0} {p2 p3} {n2 n3}}] [tops]]]] dummies
} -result {1 {dummies FAIL: rppd dummy at x=0.000 y=-18.000 has its ends on tn1 and vss}}

# inputs that cannot be measured

test missing-gds {a missing GDS cannot be measured} -body {
    measure [file join $scratch absent.gds]
} -result [list 2 "placement: error: [file join $scratch absent.gds]: no such file"]

test garbage-gds {a GDS of garbage bytes cannot be measured} -body {
    set path [file join $scratch garbage.gds]
    set handle [open $path wb]
    puts -nonewline $handle [binary format H* [string repeat 0123456789abcdef 64]]
    close $handle
    lassign [measure $path] code output
    list $code [regexp "^placement: error: [string map {. \\.} $path]: not a readable GDS file" $output]
} -result {2 1}

test missing-label {a net without its label cannot be measured} -body {
    set lines [lsearch -all -inline -not -regexp [cascodes] { gate$}]
    measure --group cascodes [draw no_gate_label $lines]
} -result {2 {placement: error: no net carries the label gate}}

test loose-label {a label beside its metal cannot be measured} -body {
    set lines [lsearch -all -inline -not -regexp [cascodes] { gate$}]
    lappend lines {*}[label gate 20 20]
    measure --group cascodes [draw loose_label $lines]
} -result {2 {placement: error: the label gate at Metal1 x=20.000 y=20.000 lies on no metal of its layer}}

test missing-side {a group without one of its sides cannot be measured} -body {
    set lines [npn_array {{d r d d} {d n n d} {d n n d} {d d r d}}]
    lappend lines {*}[pad cp 40 0] {*}[pad inp 40 2]
    measure --group pair [draw no_side $lines]
} -result {2 {placement: error: pair: no npn13G2 with collector cp, base inp and emitter tail}}

test missing-segment {a string without one of its segments cannot be measured} -body {
    measure --segments 4 --group strings [draw no_segment [columns {{n1 n0} {p1 p0} {{} p3} {n2 n3}}]]
} -result {2 {placement: error: strings: no rppd between tp2 and tp3}}

test shorted-labels {two labels on one net fail, whatever the groups} -body {
    set lines [cascodes]
    lappend lines {*}[label vss 9.55 0]
    lines_of [measure --group cascodes [draw shorted $lines]] labels
} -result {1 {labels FAIL: one net carries the labels dn, vss}}

# antenna deck

# the run time left out
proc antenna {args} {
    lassign [run $::antenna {*}$args] code output
    return [list $code [regsub -all { in [0-9.]+ s \(} $output { (}]]
}

test antenna-clean {a gate with a small pad has no antenna violation} -body {
    set folder [file join $scratch antenna_clean]
    antenna [draw antenna_clean [finger 0 0 d g s]] $folder
} -result [list 0 "antenna PASS: no violation of the 31 rules of the kit's antenna deck ([file join $scratch antenna_clean antenna_clean_antenna_clean_antenna.lyrdb])"]

test antenna-plate {a gate tied to a large Metal1 plate fails Ant.b} -body {
    set lines [finger 0 0 d g s]
    lappend lines {*}[box Metal1 -10 1.4 10 21.4]
    lassign [antenna [draw antenna_plate $lines] [file join $scratch antenna_plate]] code output
    list $code [lsearch -all -inline -regexp [split $output \n] {^antenna FAIL: Ant\.b_Metal1}]
} -result {1 {{antenna FAIL: Ant.b_Metal1, 1 violation}}}

test antenna-garbled {a garbled result database cannot be judged} -body {
    set folder [file join $scratch antenna_garbled]
    file mkdir $folder
    set handle [open [file join $folder core_antenna.lyrdb] w]
    puts $handle "<report-database><categories>"
    close $handle
    lassign [antenna [file join $scratch core.gds] $folder --reread] code output
    list $code [regexp {^antenna: error: .*core_antenna\.lyrdb: not a readable result database} $output]
} -result {2 1}

test antenna-no-result {a run folder without a result database cannot be judged} -body {
    set folder [file join $scratch antenna_empty]
    file mkdir $folder
    antenna [file join $scratch core.gds] $folder --reread
} -result [list 2 "antenna: error: the run folder holds 0 result databases in [file join $scratch antenna_empty]"]

test antenna-missing-gds {a missing GDS cannot be checked} -body {
    antenna [file join $scratch absent.gds] [file join $scratch antenna_absent]
} -result [list 2 "antenna: error: [file join $scratch absent.gds]: no such file"]

file delete -force $scratch
cleanupTests
