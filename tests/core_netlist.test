package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools core_netlist.tcl]
set cases [file join $root tests cases]
set temporary [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary intrim-core-netlist-[pid]]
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

test core-netlist-npn {every npn13G2 kept gets selft=0, and only devices on one net are left out} -body {
    set target [file join $scratch core.spice]
    lassign [run [file join $cases core_netlist.spice] $target] status output
    set lines [lines_of $target]
    list $status $output [lsearch -all -inline -glob $lines "X*"] [llength [lsearch -all -glob $lines "Cw*"]]
} -result [list 0 "core_netlist: 3 npn13G2, 2 devices on one net left out, 2 + 1 clamp units named, in [file join $scratch core.spice]" \
    {{X0 cn inn tail vss npn13g2 nx=1 selft=0} {X1 cp inp tail vss npn13g2 nx=1 selft=0} {X2 cn vss tail vss sg13_hv_nmos w=2u l=0.5u} {X5 tail tail tail vss npn13g2 nx=1 selft=0} {X9 dn gate cn vss sg13_hv_nmos w=2u l=0.5u}} 1]

test core-netlist-clamps {an nmos between vdd and dn or dp, either way round, takes its clamp name in order} -body {
    set target [file join $scratch clamps.spice]
    run [file join $cases core_netlist.spice] $target
    lsearch -all -inline -glob [lines_of $target] "xmclamp*"
} -result {{xmclampn1 dn tp0 vdd vss sg13_hv_nmos w=2u l=1u} {xmclampp1 vdd tn0 dp vss sg13_hv_nmos w=2u l=1u} {xmclampn2 vdd tp0 dn vss sg13_hv_nmos w=2u l=1u}}

test core-netlist-twice {a netlist that already sets selft is refused} -body {
    set once [file join $scratch once.spice]
    run [file join $cases core_netlist.spice] $once
    lindex [run $once [file join $scratch twice.spice]] 0
} -result 1

test core-netlist-missing {a missing netlist fails} -body {
    run [file join $scratch absent.spice] [file join $scratch out.spice]
} -result [list 1 "core_netlist: cannot read [file join $scratch absent.spice]"]

test core-netlist-no-npn {a netlist without npn13G2 fails} -body {
    set source [file join $scratch plain.spice]
    set handle [open $source w]
    puts $handle "X2 cn vss tail vss sg13_hv_nmos w=2u l=0.5u"
    close $handle
    run $source [file join $scratch out.spice]
} -result [list 1 "core_netlist: [file join $scratch plain.spice] holds no npn13G2"]

test core-netlist-continuation {a continuation line is refused, since its terminals could be split} -body {
    set source [file join $scratch continued.spice]
    set handle [open $source w]
    puts $handle "X0 cn inn tail vss npn13g2\n+ nx=1"
    close $handle
    lindex [run $source [file join $scratch out.spice]] 0
} -result 1

test core-netlist-no-terminals {an instance with no terminals is refused} -body {
    set source [file join $scratch bare.spice]
    set handle [open $source w]
    puts $handle "X0 cn inn tail vss npn13g2 nx=1\nX1 rppd w=2u"
    close $handle
    lindex [run $source [file join $scratch out.spice]] 0
} -result 1

file delete -force $scratch
cleanupTests
