package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root tools rules measure_rules.py]
if {![info exists env(PYTHON_EXE)]} {
    error "PYTHON_EXE is not set, so the rule script cannot run"
}
set python $env(PYTHON_EXE)

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] intrim-rules-[pid]]
file delete -force $scratch
file mkdir $scratch

set layers {
    Activ {1 0} Cont {6 0} pSD {14 0} NWell {31 0}
    Metal1 {8 0} Metal2 {10 0} Metal3 {30 0} Metal5 {67 0} TopMetal2 {134 0}
}

set writer {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
path = sys.argv[1]
top = layout.create_cell(sys.argv[2])
for line in sys.stdin:
    if line.strip():
        layer, datatype, *values = line.split()
        values = [float(value) for value in values]
        if len(values) == 4:
            shape = db.DBox(*values)
        else:
            shape = db.DPolygon([db.DPoint(x, y) for x, y in zip(values[0::2], values[1::2])])
        top.shapes(layout.layer(int(layer), int(datatype))).insert(shape)
layout.write(path)
}

# shapes as {layer x1 y1 x2 y2} boxes or {layer x1 y1 x2 y2 x3 y3 ...} polygons, in um
proc draw {name shapes} {
    set path [file join $::scratch $name.gds]
    set lines {}
    foreach shape $shapes {
        lappend lines "[dict get $::layers [lindex $shape 0]] [lrange $shape 1 end]"
    }
    exec $::python -c $::writer $path $name << [join $lines \n]
    return $path
}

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

# exit code, then the rule's verdict, layer and figure
proc judge {result rule} {
    lassign $result code output
    foreach line [split $output \n] {
        if {[regexp "^[string map {. \\.} $rule] (pass|fail): worst (\\S+) um" $line -> verdict figure]} {
            return [list $code $verdict $figure]
        }
        if {[regexp "^[string map {. \\.} $rule] (pass|fail): (\\S+) space (\\S+) um" $line -> verdict layer figure]} {
            return [list $code $verdict $layer $figure]
        }
        if {[regexp "^[string map {. \\.} $rule] (none|fail): (.*)" $line -> verdict text]} {
            return [list $code $verdict $text]
        }
    }
    return [list $code "no line for $rule" $output]
}

# a contacted tie, N+ Activ from x = 2 um to the given reach
proc tie_and_n_plus {reach} {
    return [list {Activ 0 0 1 1} {pSD -0.2 -0.2 1.2 1.2} {Cont 0.42 0.42 0.58 0.58} [list Activ 2 0 $reach 1]]
}

# two lines side by side: the first one's width, the gap, the second one's width, their run
proc pair {layer wide gap narrow run} {
    set start [expr {$wide + $gap}]
    return [list [list $layer 0 0 $wide $run] [list $layer $start 0 [expr {$start + $narrow}] $run]]
}

# LU.b

test lu-b-near {N+ Activ whose far end is 19 um from the tie passes} -body {
    judge [measure --rule LU.b [draw lu_near [tie_and_n_plus 20]]] LU.b
} -result {0 pass 19.000}

test lu-b-far {N+ Activ whose far end is 21 um from the tie fails, though its centre is 11 um away} -body {
    judge [measure --rule LU.b [draw lu_far [tie_and_n_plus 22]]] LU.b
} -result {1 fail 21.000}

test lu-b-corner {the far corner of an L of N+ Activ judges it} -body {
    set boxes [tie_and_n_plus 14]
    lappend boxes {Activ 13 1 14 14}
    judge [measure --rule LU.b [draw lu_corner $boxes]] LU.b
} -result [list 0 pass [format %.3f [expr {13 * sqrt(2)}]]]

test lu-b-nwell {N+ Activ inside NWell is not judged} -body {
    set boxes [tie_and_n_plus 20]
    lappend boxes {Activ 30 0 40 1} {NWell 29 -1 41 2}
    judge [measure --rule LU.b [draw lu_nwell $boxes]] LU.b
} -result {0 pass 19.000}

test lu-b-psd {P+ Activ beyond 20 um is not judged, and an uncontacted one is no tie} -body {
    set boxes [tie_and_n_plus 20]
    lappend boxes {Activ 30 0 40 1} {pSD 29.8 -0.2 40.2 1.2} {Activ 15 3 16 4} {pSD 14.8 2.8 16.2 4.2}
    judge [measure --rule LU.b [draw lu_psd $boxes]] LU.b
} -result {0 pass 19.000}

test lu-b-no-tie {P+ Activ without a contact is no tie} -body {
    judge [measure --rule LU.b [draw lu_no_tie {{Activ 0 0 1 1} {pSD -0.2 -0.2 1.2 1.2} {Activ 2 0 5 1}}]] LU.b
} -result {1 fail {no contacted substrate tie for the N+ Activ at x=3.500 y=0.500}}

# wide-metal spacing

test m1-e-inside {Metal1 0.21 um beside a 0.5 um line fails M1.e} -body {
    judge [measure --rule spacing [draw m1_e_inside [pair Metal1 0.5 0.21 0.2 5]]] M1.e
} -result {1 fail Metal1 0.210}

test m1-e-outside {Metal1 0.23 um beside a 0.5 um line passes M1.e} -body {
    judge [measure --rule spacing [draw m1_e_outside [pair Metal1 0.5 0.23 0.2 5]]] M1.e
} -result {0 pass Metal1 0.230}

test m1-e-narrow {two 0.3 um Metal1 lines 0.2 um apart are not judged by M1.e} -body {
    judge [measure --rule spacing [draw m1_e_narrow [pair Metal1 0.3 0.2 0.3 5]]] M1.e
} -result {0 none {no Metal1 line wider than 0.300 um}}

test m1-e-narrow-part {only the wide part of a line is judged} -body {
    set boxes [pair Metal1 0.3 0.2 0.3 5]
    lappend boxes {Metal1 -0.5 5 0.27 7} {Metal1 0.5 5 0.8 7.5}
    judge [measure --rule spacing [draw m1_e_narrow_part $boxes]] M1.e
} -result {0 pass Metal1 0.230}

test m3-e-inside {Metal3 0.23 um beside a 0.4 um line fails M3.e} -body {
    judge [measure --rule spacing [draw m3_e_inside [pair Metal3 0.4 0.23 0.2 5]]] M3.e
} -result {1 fail Metal3 0.230}

test m3-e-outside {Metal3 0.25 um beside a 0.4 um line passes M3.e} -body {
    judge [measure --rule spacing [draw m3_e_outside [pair Metal3 0.4 0.25 0.2 5]]] M3.e
} -result {0 pass Metal3 0.250}

test m2-e-short-run {a parallel run of 0.99 um is not judged by M2.e} -body {
    judge [measure --rule spacing [draw m2_e_short [pair Metal2 0.4 0.23 0.2 0.99]]] M2.e
} -result {0 none {no Metal2 line wider than 0.390 um with a parallel run over 1.000 um within 0.480 um of another}}

test m2-e-long-run {a parallel run of 1.01 um is judged by M2.e} -body {
    judge [measure --rule spacing [draw m2_e_long [pair Metal2 0.4 0.23 0.2 1.01]]] M2.e
} -result {1 fail Metal2 0.230}

test m5-f-inside {Metal5 0.59 um beside a 10.5 um line over 12 um fails M5.f} -body {
    judge [measure --rule spacing [draw m5_f_inside [pair Metal5 10.5 0.59 0.5 12]]] M5.f
} -result {1 fail Metal5 0.590}

test m5-f-outside {Metal5 0.61 um beside a 10.5 um line over 12 um passes M5.f} -body {
    judge [measure --rule spacing [draw m5_f_outside [pair Metal5 10.5 0.61 0.5 12]]] M5.f
} -result {0 pass Metal5 0.610}

test m5-f-short-run {a 10.5 um Metal5 line over a 9.99 um run is not judged by M5.f} -body {
    judge [measure --rule spacing [draw m5_f_short {{Metal5 0 0 10.5 20} {Metal5 11.09 0 11.59 9.99}}]] M5.f
} -result {0 none {no Metal5 line wider than 10.000 um with a parallel run over 10.000 um within 1.200 um of another}}

test tm2-br-inside {TopMetal2 4.99 um beside a 5.5 um line over 60 um fails TM2.bR} -body {
    judge [measure --rule spacing [draw tm2_inside [pair TopMetal2 5.5 4.99 2 60]]] TM2.bR
} -result {1 fail TopMetal2 4.990}

test tm2-br-outside {TopMetal2 5.01 um beside a 5.5 um line over 60 um passes TM2.bR} -body {
    judge [measure --rule spacing [draw tm2_outside [pair TopMetal2 5.5 5.01 2 60]]] TM2.bR
} -result {0 pass TopMetal2 5.010}

test spacing-below {a wide Metal1 line above a narrow one is judged too} -body {
    judge [measure --rule spacing [draw below {{Metal1 0 0 5 0.2} {Metal1 0 0.41 5 0.91}}]] M1.e
} -result {1 fail Metal1 0.210}

test spacing-shielded {a line between two others shields them from each other} -body {
    set boxes [pair Metal1 10.5 0.58 0.2 12]
    lappend boxes {Metal1 10.72 0 10.88 5.5} {Metal1 10.72 6.5 10.88 12}
    set result [measure --rule spacing [draw shielded $boxes]]
    concat [judge $result M1.e] [lrange [judge $result M1.f] 1 end]
} -result {0 pass Metal1 0.220 none {no Metal1 line wider than 10.000 um with a parallel run over 10.000 um within 1.200 um of another}}

# failures to run

test diagonal-metal {a diagonal Metal2 edge cannot be judged} -body {
    measure --rule spacing [draw diagonal {{Metal2 0 0 2 0 2 2 1 3 0 2}}]
} -result {2 {rules: error: M2.e: Metal2 has 2 diagonal edges, which this measure does not judge}}

test missing-gds {a missing GDS fails} -body {
    measure [file join $scratch absent.gds]
} -result [list 2 "rules: error: [file join $scratch absent.gds]: no such file"]

test garbage-gds {a GDS of garbage bytes fails} -body {
    set path [file join $scratch garbage.gds]
    set handle [open $path wb]
    puts -nonewline $handle [binary format H* [string repeat 0123456789abcdef 64]]
    close $handle
    lassign [measure $path] code output
    list $code [regexp "^rules: error: [string map {. \\.} $path]: not a readable GDS file" $output]
} -result {2 1}

test no-activ {a layout without Activ cannot be judged by LU.b} -body {
    measure [draw no_activ [pair Metal1 0.5 0.3 0.2 5]]
} -result {2 {rules: error: LU.b needs Activ (1/0), which the layout does not contain}}

test no-metal {a layout without metal cannot be judged for wide-metal spacing} -body {
    lassign [measure --rule spacing [draw no_metal [tie_and_n_plus 10]]] code output
    list $code [regexp {^rules: error: wide-metal spacing needs one of Metal1 \(8/0\), .*TopMetal2 \(134/0\)} $output]
} -result {2 1}

file delete -force $scratch
cleanupTests
