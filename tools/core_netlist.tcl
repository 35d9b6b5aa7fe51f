#!/usr/bin/env tclsh
# usage: tclsh tools/core_netlist.tcl EXTRACTED OUTPUT [WIRING]
# Copies an extracted netlist for simulation in three steps. Every npn13G2 gets selft=0, as the
# schematic has it: the pair, replica and dummy devices dissipate under 2 uW each, and the kit's
# thermal node stalls the closed-loop operating point of devices at zero current. Every device
# whose terminals all lie on one net is left out, as LVS leaves it out: it carries no current
# and no charge, but an npn13G2 held off keeps ngspice's Newton iteration from converging, so a
# dummy costs every operating point a source-stepping run. Every NMOS whose channel runs between
# vdd and dn (dp) is a unit of a drain clamp and takes the schematic's name xmclampn1, xmclampn2
# (xmclampp1, ...) in netlist order, so that benches can probe its current on either netlist.
# Given WIRING, the branches that tools/rules/measure_wiring.py measures on the GDS then join the
# rppd terminals to their nets, because Magic extracts no wiring resistance.

if {[llength $argv] ni {2 3}} {
    puts stderr "usage: tclsh tools/core_netlist.tcl EXTRACTED OUTPUT \[WIRING\]"
    exit 2
}
lassign $argv source target wiring
if {![file readable $source]} {
    puts stderr "core_netlist: cannot read $source"
    exit 1
}

# a plain decimal number as ngspice reads it, without hex, nan or inf
proc decimal {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# wiring branches from tools/rules/measure_wiring.py: "tc1 VALUE", then "NET FAR OHM" lines
set branches [dict create]
if {$wiring ne ""} {
    if {![file readable $wiring] || [file isdirectory $wiring]} {
        puts stderr "core_netlist: cannot read $wiring"
        exit 1
    }
    set handle [open $wiring r]
    set wiring_lines [split [read $handle] \n]
    close $handle
    if {![regexp {^tc1\s+(\S+)\s*$} [lindex $wiring_lines 0] -> tc1] || ![decimal $tc1]} {
        puts stderr "core_netlist: $wiring does not begin with a tc1 line"
        exit 1
    }
    set number 1
    foreach line [lrange $wiring_lines 1 end] {
        incr number
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words net far ohm
        if {[llength $words] != 3 || ![decimal $ohm] || [string match -* $ohm] || $ohm >= 1e6} {
            puts stderr "core_netlist: $wiring line $number is not NET FAR OHM: $line"
            exit 1
        }
        if {[dict exists $branches $net $far]} {
            puts stderr "core_netlist: $wiring gives the branch of $net toward $far twice"
            exit 1
        }
        dict set branches $net $far $ohm
    }
    if {![dict size $branches]} {
        puts stderr "core_netlist: $wiring holds no branch"
        exit 1
    }
}

set handle [open $source r]
set lines [split [read $handle] \n]
close $handle

# terminals of an instance line: the words between its name and its model, which is the last
# word before the first parameter
proc terminals {line} {
    set words [regexp -all -inline {\S+} $line]
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        set first [llength $words]
    }
    return [lrange $words 1 $first-2]
}

set npn 0
set dropped 0
set inserted 0
set placed [dict create]
set clamps [dict create n 0 p 0]
set result {}
foreach line $lines {
    if {[regexp {^\+} $line]} {
        puts stderr "core_netlist: $source has a continuation line, which this copy does not read: $line"
        exit 1
    }
    if {[regexp -nocase {^x} $line]} {
        set nets [terminals $line]
        if {[llength $nets] < 2} {
            puts stderr "core_netlist: no terminals in $source: $line"
            exit 1
        }
        if {[llength [lsort -unique $nets]] == 1} {
            incr dropped
            continue
        }
    }
    if {[regexp -nocase {^x\S*(\s+\S+){4}\s+npn13g2\M} $line]} {
        if {[regexp -nocase {\mselft=} $line]} {
            puts stderr "core_netlist: $source already sets selft: $line"
            exit 1
        }
        append line " selft=0"
        incr npn
    }
    if {[regexp -nocase {^x\S*(\s+\S+){4}\s+sg13_hv_nmos\M} $line]} {
        lassign [terminals $line] drain gate far_end
        foreach side {n p} {
            if {[lsort [list $drain $far_end]] eq [list d$side vdd]} {
                dict incr clamps $side
                regsub {^\S+} $line "xmclamp$side[dict get $clamps $side]" line
            }
        }
    }
    set wires {}
    if {[dict size $branches] && [regexp -nocase {^x\S*(\s+\S+){3}\s+rppd\M} $line]} {
        set words [regexp -all -inline {\S+} $line]
        lassign $words -> first second
        foreach position {1 2} net [list $first $second] far [list $second $first] {
            if {![dict exists $branches $net $far]} {
                continue
            }
            if {[dict exists $placed $net $far]} {
                puts stderr "core_netlist: two rppd join $net to $far, so the branch of $net toward $far has no place"
                exit 1
            }
            dict set placed $net $far 1
            # A branch under 1 mOhm is about 1e-5 of the smallest segment, so it is left out rather
            # than given a node of its own.
            set ohm [dict get $branches $net $far]
            if {$ohm < 1e-3} {
                continue
            }
            set node w_${net}_$far
            lset words $position $node
            lappend wires "Rw_${net}_$far $net $node $ohm tc1=$tc1"
            incr inserted
        }
        set line [join $words]
    }
    lappend result $line {*}$wires
}
if {!$npn} {
    puts stderr "core_netlist: $source holds no npn13G2"
    exit 1
}
dict for {net fars} $branches {
    foreach far [dict keys $fars] {
        if {![dict exists $placed $net $far]} {
            puts stderr "core_netlist: no rppd of $source joins $net to $far, the branch given in $wiring"
            exit 1
        }
    }
}

file mkdir [file dirname $target]
set handle [open $target.new w]
puts -nonewline $handle [join $result \n]
close $handle
file rename -force $target.new $target
set summary "core_netlist: $npn npn13G2, $dropped devices on one net left out, [dict get $clamps n] + [dict get $clamps p] clamp units named"
if {$wiring ne ""} {
    append summary ", $inserted wiring resistors inserted"
}
puts "$summary, in $target"
