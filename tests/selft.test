package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools selft.tcl]
set cases [file join $root tests cases]
set temporary [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary intrim-selft-[pid]]
file mkdir $scratch

proc run {source target} {
    set status [catch {exec [info nameofexecutable] $::script $source $target 2>@1} output]
    return [list $status [lindex [split $output \n] 0]]
}

proc lines_of {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

test selft-npn {every npn13G2 and nothing else gets selft=0} -body {
    set target [file join $scratch core.spice]
    lassign [run [file join $cases selft_core.spice] $target] status output
    set lines [lines_of $target]
    list $status $output [lsearch -all -inline -glob $lines "X*"]
} -result [list 0 "selft: 2 npn13G2 in [file join $scratch core.spice]" \
    {{X0 cn inn tail vss npn13g2 nx=1 selft=0} {X1 cp inp tail vss npn13g2 nx=1 selft=0} {X2 cn vss tail vss sg13_hv_nmos w=2u l=0.5u}}]

test selft-twice {a netlist that already sets selft is refused} -body {
    set once [file join $scratch once.spice]
    run [file join $cases selft_core.spice] $once
    lindex [run $once [file join $scratch twice.spice]] 0
} -result 1

test selft-missing {a missing netlist fails} -body {
    run [file join $scratch absent.spice] [file join $scratch out.spice]
} -result [list 1 "selft: cannot read [file join $scratch absent.spice]"]

test selft-no-npn {a netlist without npn13G2 fails} -body {
    set source [file join $scratch plain.spice]
    set handle [open $source w]
    puts $handle "X2 cn vss tail vss sg13_hv_nmos w=2u l=0.5u"
    close $handle
    run $source [file join $scratch out.spice]
} -result [list 1 "selft: [file join $scratch plain.spice] holds no npn13G2"]

file delete -force $scratch
cleanupTests
