#!/usr/bin/env tclsh
# usage: tclsh tools/selft.tcl EXTRACTED OUTPUT
# Copies an extracted netlist with selft=0 on every npn13G2, as the schematic has it. The pair,
# replica and dummy devices dissipate under 2 uW each, and the kit's thermal node stalls the
# closed-loop operating point of devices at zero current.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/selft.tcl EXTRACTED OUTPUT"
    exit 2
}
lassign $argv source target
if {![file readable $source]} {
    puts stderr "selft: cannot read $source"
    exit 1
}

set handle [open $source r]
set lines [split [read $handle] \n]
close $handle

set count 0
set result {}
foreach line $lines {
    if {[regexp -nocase {^x\S*(\s+\S+){4}\s+npn13g2\M} $line]} {
        if {[regexp -nocase {\mselft=} $line]} {
            puts stderr "selft: $source already sets selft: $line"
            exit 1
        }
        append line " selft=0"
        incr count
    }
    lappend result $line
}
if {!$count} {
    puts stderr "selft: $source holds no npn13G2"
    exit 1
}

file mkdir [file dirname $target]
set handle [open $target.new w]
puts -nonewline $handle [join $result \n]
close $handle
file rename -force $target.new $target
puts "selft: $count npn13G2 in $target"
