#!/usr/bin/env tclsh
# usage: tclsh tools/core_netlist.tcl EXTRACTED OUTPUT
# Copies an extracted netlist for simulation in three steps. Every npn13G2 gets selft=0, as the
# schematic has it: the pair, replica and dummy devices dissipate under 2 uW each, and the kit's
# thermal node stalls the closed-loop operating point of devices at zero current. Every device
# whose terminals all lie on one net is left out, as LVS leaves it out: it carries no current
# and no charge, but an npn13G2 held off keeps ngspice's Newton iteration from converging, so a
# dummy costs every operating point a source-stepping run. Every NMOS whose channel runs between
# vdd and dn (dp) is a unit of a drain clamp and takes the schematic's name xmclampn1, xmclampn2
# (xmclampp1, ...) in netlist order, so that benches can probe its current on either netlist.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/core_netlist.tcl EXTRACTED OUTPUT"
    exit 2
}
lassign $argv source target
if {![file readable $source]} {
    puts stderr "core_netlist: cannot read $source"
    exit 1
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
    lappend result $line
}
if {!$npn} {
    puts stderr "core_netlist: $source holds no npn13G2"
    exit 1
}

file mkdir [file dirname $target]
set handle [open $target.new w]
puts -nonewline $handle [join $result \n]
close $handle
file rename -force $target.new $target
puts "core_netlist: $npn npn13G2, $dropped devices on one net left out, [dict get $clamps n] + [dict get $clamps p] clamp units named, in $target"
