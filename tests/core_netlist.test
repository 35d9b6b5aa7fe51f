package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools core_netlist.tcl]
set cases [file join $root tests cases]
set temporary [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary intrim-core-netlist-[pid]]
file mkdir $scratch

proc run {source target args} {
    set status [catch {exec [info nameofexecutable] $::script $source $target {*}$args 2>@1} output]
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

# wiring branches

set strings [file join $cases core_netlist_strings.spice]
set wiring [file join $cases core_netlist_strings.wiring]

# the annotation with its lines changed: pairs of a pattern and its replacement
proc wiring_with {name changes} {
    set handle [open $::wiring r]
    set text [read $handle]
    close $handle
    set path [file join $::scratch $name.wiring]
    set handle [open $path w]
    foreach {pattern replacement} $changes {
        set text [regsub -all -line $pattern $text $replacement]
    }
    puts -nonewline $handle $text
    close $handle
    return $path
}

test core-netlist-wiring {each branch of 1 mOhm or more moves its rppd terminal behind a resistor} -body {
    set target [file join $scratch strings.spice]
    lassign [run $strings $target $wiring] status output
    list $status $output [lsearch -all -inline -regexp [lines_of $target] {^(X[1-5]|Rw)}]
} -result [list 0 "core_netlist: 1 npn13G2, 1 devices on one net left out, 0 + 0 clamp units named, 7 wiring resistors inserted, in [file join $scratch strings.spice]" [list \
    {X1 w_tn_mid_vdd w_vdd_tn_mid vss rppd l=77.12u w=2u} \
    {Rw_tn_mid_vdd tn_mid w_tn_mid_vdd 11.326046 tc1=0.0033} \
    {Rw_vdd_tn_mid vdd w_vdd_tn_mid 1.766824 tc1=0.0033} \
    {X2 w_tn_mid_tn0 w_tn0_tn_mid vss rppd l=77.12u w=2u} \
    {Rw_tn_mid_tn0 tn_mid w_tn_mid_tn0 13.281536 tc1=0.0033} \
    {Rw_tn0_tn_mid tn0 w_tn0_tn_mid 16.161317 tc1=0.0033} \
    {X3 w_tn1_tn0 tn0 vss rppd l=6.15u w=20u} \
    {Rw_tn1_tn0 tn1 w_tn1_tn0 12.943436 tc1=0.0033} \
    {X4 w_tn1_tn2 w_tn2_tn1 vss rppd l=6.18u w=20u} \
    {Rw_tn1_tn2 tn1 w_tn1_tn2 10.264325 tc1=0.0033} \
    {Rw_tn2_tn1 tn2 w_tn2_tn1 0.001200 tc1=0.0033}]]

test core-netlist-wiring-tc1 {the resistors take the annotation's tc1} -body {
    set target [file join $scratch tc1.spice]
    run $strings $target [wiring_with tc1 {{^tc1 .*$} {tc1 4e-3}}]
    lsort -unique [regexp -all -inline {tc1=\S+} [join [lines_of $target] \n]]
} -result {tc1=4e-3}

test core-netlist-wiring-unmatched {a branch that matches no rppd fails} -body {
    run $strings [file join $scratch out.spice] [wiring_with unmatched {{^tn2 tn1 } {tn2 tn3 }}]
} -result [list 1 "core_netlist: no rppd of $strings joins tn2 to tn3, the branch given in [file join $scratch unmatched.wiring]"]

test core-netlist-wiring-shared {a branch between two nets that two rppd join fails} -body {
    set source [file join $scratch parallel.spice]
    set handle [open $strings r]
    set text [read $handle]
    close $handle
    set handle [open $source w]
    puts -nonewline $handle [string map {"X5 vss vss vss" "X5 tn2 tn1 vss"} $text]
    close $handle
    run $source [file join $scratch out.spice] $wiring
} -result {1 {core_netlist: two rppd join tn2 to tn1, so the branch of tn2 toward tn1 has no place}}

test core-netlist-wiring-malformed {an annotation without its tc1 line or with a garbled line fails} -body {
    set result {}
    foreach {name changes} {
        no_tc1 {{^tc1 .*$} {* tc1 left out}}
        bad_tc1 {{^tc1 .*$} {tc1 hot}}
        two_words {{^tn1 tn2 .*$} {tn1 tn2}}
        bad_value {{^tn1 tn2 .*$} {tn1 tn2 10.2x}}
        negative {{^tn1 tn2 .*$} {tn1 tn2 -10.2}}
        not_finite {{^tn1 tn2 .*$} {tn1 tn2 nan}}
        twice {{^tn2 tn1 .*$} {tn1 tn2 1.0}}
    } {
        lappend result [lindex [run $strings [file join $scratch out.spice] [wiring_with $name $changes]] 0]
    }
    set result
} -result {1 1 1 1 1 1 1}

test core-netlist-wiring-missing {a missing or empty annotation fails} -body {
    set empty [file join $scratch empty.wiring]
    close [open $empty w]
    list [run $strings [file join $scratch out.spice] [file join $scratch absent.wiring]] \
        [run $strings [file join $scratch out.spice] [wiring_with bare {{^(?!tc1 ).*$} {}}]] \
        [lindex [run $strings [file join $scratch out.spice] $empty] 0]
} -result [list [list 1 "core_netlist: cannot read [file join $scratch absent.wiring]"] [list 1 "core_netlist: [file join $scratch bare.wiring] holds no branch"] 1]

file delete -force $scratch
cleanupTests
