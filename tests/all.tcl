#!/usr/bin/env tclsh
# Runs every tcltest file under tests/ in its own process. A failing test
# named in tests/misses is printed as a known miss and does not fail the run.

set folder [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $folder misses]]} {
    set handle [open [file join $folder misses]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([^#\s]\S*)} $line -> name]} {
            lappend misses $name
        }
    }
    close $handle
}

set passed 0
set failed 0
set skipped 0
set unexpected {}
set known {}
foreach file [lsort [glob -directory $folder *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary, so the file did not run to its end"
        lappend unexpected [file tail $file]
        continue
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
    foreach {-> name} [regexp -all -inline {==== (\S+) .*? FAILED} $output] {
        if {$name in $misses} {
            lappend known $name
        } else {
            lappend unexpected $name
        }
    }
    if {$fail != [llength [regexp -all -inline {==== \S+ .*? FAILED} $output]]} {
        lappend unexpected "[file tail $file] (failures not named)"
    }
}
foreach name $known {
    puts "known miss: $name"
}
foreach name $misses {
    if {$name ni $known} {
        puts "listed miss $name now passes: take it off tests/misses"
        lappend unexpected $name
    }
}
puts "tcltest: $passed passed, $failed failed, $skipped skipped"
exit [expr {[llength $unexpected] ? 1 : 0}]
