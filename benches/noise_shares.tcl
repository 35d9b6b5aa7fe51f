#!/usr/bin/env tclsh
# Noise bench post step: each device group's input-referred share at 1 kHz,
# from the vectors that benches/noise.sp wrote in its run folder.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require intrim::noise

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "noise shares: SIGNOFF_DIR is not set"
    exit 2
}
if {[catch {intrim::noise::shares [file join $env(SIGNOFF_DIR) noise_vectors.txt]} shares]} {
    puts stderr "noise shares: $shares"
    exit 1
}
dict for {group value} $shares {
    if {$group ne "total"} {
        puts [format "share_%s_nv = %.4f" $group $value]
    }
}
