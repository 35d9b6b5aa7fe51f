#!/usr/bin/env tclsh
# Trim bench: the production trim procedure on one part, at 27 C whatever the
# corner, then its drift at the picked code.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require intrim::trim

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "trim bench: $name is not set"
        exit 2
    }
    return $::env($name)
}

# the specification's limit on the offset after trim
set limit_uv 100.0

set folder [need SIGNOFF_DIR]
set part [need SIGNOFF_CORNER]
set whole 1
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    append part "-sample$env(SIGNOFF_SEED)"
    set whole 0
}
set setup [dict create \
    header [need SIGNOFF_HEADER] netlist [need SIGNOFF_NETLIST] \
    top [file normalize [file join [file dirname [info script]] .. spice intrim.sp]] \
    vdd [need SIGNOFF_VDD] folder $folder part $part \
    trimlog [file join $folder trim.log] whole $whole]

if {[catch {intrim::trim::procedure $setup $limit_uv} result]} {
    puts stderr "trim bench: $result"
    exit 1
}

if {[dict exists $result table]} {
    foreach code [lsort -integer [dict keys [dict get $result table]]] {
        puts [format "code %+3d offset %+10.3f uV" $code [dict get $result table $code]]
    }
}
foreach name {first_step_plus_uv first_step_minus_uv offset_untrimmed_uv offset_trimmed_uv
              ios_drop_uv drift_uv_per_c span_mv step_max_uv} {
    if {[dict exists $result $name]} {
        puts [format "%s = %.6g" $name [dict get $result $name]]
    }
}
puts "best_code = [dict get $result best_code]"
puts "codes_measured = [dict get $result codes_measured]"
