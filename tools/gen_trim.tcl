#!/usr/bin/env tclsh

package require Tcl 8.6

set usage "usage: tclsh tools/gen_trim.tcl OUTDIR\nwrites trim_switches.sp, and input_stage.sp and intrim.sp with their generated blocks renewed from spice/"
if {[llength $argv] != 1} {
    puts stderr $usage
    exit 2
}
set outdir [lindex $argv 0]
if {![file isdirectory $outdir]} {
    puts stderr "gen_trim: $outdir is not a directory"
    puts stderr $usage
    exit 2
}

set root [file dirname [file dirname [file normalize [info script]]]]
set template [file join $root spice input_stage.sp]
set begin_marker "* trim strings, written by tools/gen_trim.tcl"
set end_marker "* end of trim strings"
set pair_begin "* input pair and bootstrap replica, written by tools/gen_trim.tcl"
set pair_end "* end of input pair and bootstrap replica"

# input pair and replica
# The kit draws one area mismatch for every npn13G2 instance, so the pair is 48 separate
# instances a side, drawn as an 8 by 12 common-centroid array. The replica's 20 instances
# take the 10 uA bootstrap current at the pair's density (25 uA over 48 at 27 C).
set pair_devices 48
set replica_devices 20

# string values
# Each step moves the offset by VT * ln(1 + d) * 1.018 * (1 + Ib / Ic): the pair's emission
# coefficient and the bleed (Ib / Ic near 5 %) add about 8 %, so d is 0.00417 for a step of 116 uV.
# Segments 20 um wide hold the contacts (35 ohm um each end, -950 ppm/K against +170 for the
# body) to 3.7 to 4.2 % of a segment, so the step moves by under 0.5 % between the passive
# corners and a sample trimmed near code 31 gains about 0.14 uV/C of drift.
set top_resistance 20000.0
set top_width 2.0
set ratio_step 0.00417
set segment_width 20.0
set segments 31

# rppd card of the kit, lengths in um
# The card gives R = 260 * l / (w + 0.012) + 2 * 35 / w at typ: the subcircuit widens w by 6 nm,
# the r3_cmc model adds its own xw of 6 nm, and each end adds 35 ohm um of contact. Each length
# below solves this for l and is rounded to the 5 nm grid, which moves a segment by under 0.05 ohm.
set sheet 260.0
set contact 35.0
set widening 0.012
set grid 0.005

proc number {value} {
    set text [format %.4f $value]
    regsub {\.?0+$} $text {} text
    return $text
}

proc rppd_length {resistance width} {
    global sheet contact widening grid
    set length [expr {($resistance - 2.0 * $contact / $width) * ($width + $widening) / $sheet}]
    return [format %.3f [expr {round($length / $grid) * $grid}]]
}

proc string_lines {side} {
    global top_resistance top_width ratio_step segment_width segments
    set lines {}
    # two halves in series, as drawn, so that their midpoint is a net of the schematic and of the
    # extracted core alike and takes a node guess in both
    set half [expr {$top_resistance / 2.0}]
    set length [rppd_length $half $top_width]
    lappend lines "xrtop_${side}1 vdd t${side}_mid vss rppd w=[number $top_width]u l=${length}u b=0 ; [format %.1f $half] ohm" \
        "xrtop_${side}2 t${side}_mid t${side}0 vss rppd w=[number $top_width]u l=${length}u b=0 ; [format %.1f $half] ohm"
    for {set k 0} {$k < $segments} {incr k} {
        set resistance [expr {$top_resistance * $ratio_step * pow(1.0 + $ratio_step, $k)}]
        set length [rppd_length $resistance $segment_width]
        set next [expr {$k + 1}]
        lappend lines "xrseg_$side$k t$side$k t$side$next vss rppd w=[number $segment_width]u l=${length}u b=0 ; [format %.2f $resistance] ohm"
    }
    return $lines
}

proc read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text "\n"] "\n"]
}

proc write_lines {path lines} {
    set channel [open $path.new w]
    fconfigure $channel -translation lf
    puts $channel [join $lines "\n"]
    close $channel
    file rename -force $path.new $path
}

# The lines between a begin and an end marker replaced by block; path is for
# the message only.
proc splice {lines begin end block path} {
    set first [lsearch -exact $lines $begin]
    set last [lsearch -exact $lines $end]
    if {$first < 0 || $last < $first} {
        puts stderr "gen_trim: $path needs the lines \"$begin\" and \"$end\" in that order"
        exit 1
    }
    return [concat [lrange $lines 0 $first] $block [lrange $lines $last end]]
}

# renew the strings of the input stage
if {![file readable $template]} {
    puts stderr "gen_trim: cannot read $template"
    exit 1
}
set source [read_lines $template]
set block {}
foreach side {n p} {
    lappend block "* side $side, segment k is RT * $ratio_step * (1 + $ratio_step)^k"
    lappend block {*}[string_lines $side]
}
set stage [splice $source $begin_marker $end_marker $block $template]

# renew the pair and the replica
set devices {}
lappend devices "* self-heating is off (selft=0): a device dissipates under 1 uW, and the thermal model stalls runs at zero current or in the cold"
foreach {side base} {n inn p inp} {
    lappend devices "* side $side"
    for {set i 0} {$i < $pair_devices} {incr i} {
        lappend devices "xq$side$i c$side $base tail vss npn13G2 Nx=1 selft=0"
    }
}
lappend devices "* replica"
for {set i 0} {$i < $replica_devices} {incr i} {
    lappend devices "xqrep$i replica replica tail vss npn13G2 Nx=1 selft=0"
}
set stage [splice $stage $pair_begin $pair_end $devices $template]

# switch network devices, sizes in um
set logic_n 0.5
set logic_p 1.0
set logic_length 0.45
set switch_width 2.0
set switch_length 0.45
set pull_width 0.3
set pull_length 10.0
set pull_count 16

proc mos {name type drain gate source bulk width length} {
    set area [number [expr {$width * 0.34}]]
    set perimeter [number [expr {2.0 * ($width + 0.34)}]]
    return "x$name $drain $gate $source $bulk sg13_hv_$type w=[number $width]u l=[number $length]u as=${area}p ad=${area}p ps=${perimeter}u pd=${perimeter}u"
}

proc inverter {output input} {
    global logic_n logic_p logic_length
    return [list \
        [mos m${output}_p pmos $output $input vdd vdd $logic_p $logic_length] \
        [mos m${output}_n nmos $output $input vss vss $logic_n $logic_length]]
}

proc nor2 {output a b} {
    global logic_n logic_p logic_length
    return [list \
        [mos m${output}_pa pmos ${output}_x $a vdd vdd $logic_p $logic_length] \
        [mos m${output}_pb pmos $output $b ${output}_x vdd $logic_p $logic_length] \
        [mos m${output}_na nmos $output $a vss vss $logic_n $logic_length] \
        [mos m${output}_nb nmos $output $b vss vss $logic_n $logic_length]]
}

proc nand {output inputs} {
    global logic_n logic_p logic_length
    set lines {}
    set count [llength $inputs]
    set lower vss
    for {set i 0} {$i < $count} {incr i} {
        set input [lindex $inputs $i]
        set letter [string index abc $i]
        lappend lines [mos m${output}_p$letter pmos $output $input vdd vdd $logic_p $logic_length]
        set upper [expr {$i == $count - 1 ? $output : "${output}_x$i"}]
        lappend lines [mos m${output}_n$letter nmos $upper $input $lower vss $logic_n $logic_length]
        set lower $upper
    }
    return $lines
}

proc literal {side bit value} {
    return [expr {$value ? "bit_$side$bit" : "bit_${side}${bit}_inv"}]
}

set pins {ts tm4 tm3 tm2 tm1 tm0}
set taps {}
foreach side {n p} {
    for {set k 0} {$k < 32} {incr k} {
        lappend taps t$side$k
    }
}

set net {}
lappend net "* generated by tools/gen_trim.tcl, do not edit by hand"
lappend net "* regenerate with: tclsh tools/gen_trim.tcl spice"
lappend net ".subckt trim_switches vdd vss ts tm4 tm3 tm2 tm1 tm0 dn dp"
for {set i 0} {$i < 64} {incr i 16} {
    lappend net "+ [join [lrange $taps $i [expr {$i + 15}]]]"
}
lappend net ""

lappend net "* pin pull-downs"
lappend net "* sixteen 10 um devices in series hold an open pin low and take under 1 uA from a driven one"
foreach pin $pins {
    set upper $pin
    for {set i 0} {$i < $pull_count} {incr i} {
        set lower [expr {$i == $pull_count - 1 ? "vss" : "${pin}_pull$i"}]
        lappend net [mos m${pin}_pull$i nmos $upper vdd $lower vss $pull_width $pull_length]
        set upper $lower
    }
}
lappend net ""

lappend net "* pin inverters, small logic throughout because the code changes only at trim"
foreach pin $pins {
    lappend net {*}[inverter ${pin}_inv $pin]
}
lappend net {*}[inverter ts_buf ts_inv]
lappend net ""

lappend net "* magnitude bits per side"
foreach bit {0 1 2 3 4} {
    lappend net {*}[nor2 bit_n$bit tm${bit}_inv ts_buf]
    lappend net {*}[nor2 bit_p$bit tm${bit}_inv ts_inv]
    lappend net {*}[inverter bit_n${bit}_inv bit_n$bit]
    lappend net {*}[inverter bit_p${bit}_inv bit_p$bit]
}
lappend net ""

foreach side {n p} {
    lappend net "* predecode, side $side, active low"
    for {set j 0} {$j < 4} {incr j} {
        lappend net {*}[nand pre_lo_$side$j [list [literal $side 1 [expr {$j >> 1 & 1}]] [literal $side 0 [expr {$j & 1}]]]]
    }
    for {set m 0} {$m < 8} {incr m} {
        lappend net {*}[nand pre_hi_$side$m [list [literal $side 4 [expr {$m >> 2 & 1}]] [literal $side 3 [expr {$m >> 1 & 1}]] [literal $side 2 [expr {$m & 1}]]]]
    }
    lappend net ""

    lappend net "* tap decoders and switches, side $side"
    lappend net "* 2 um switches keep the load node small, and their on resistance sits in the force path only"
    for {set k 0} {$k < 32} {incr k} {
        lappend net {*}[nor2 hit_$side$k pre_lo_$side[expr {$k & 3}] pre_hi_$side[expr {$k >> 2}]]
        lappend net {*}[inverter gate_$side$k hit_$side$k]
        lappend net [mos msw_$side$k pmos d$side gate_$side$k t$side$k vdd $switch_width $switch_length]
    }
    lappend net ""
}

lappend net "* wire loads"
foreach name {ts_inv ts_buf} {
    lappend net "xcw$name $name vss cparasitic c=10f"
}
foreach bit {0 1 2 3 4} {
    lappend net "xcwtm${bit}_inv tm${bit}_inv vss cparasitic c=5f"
}
foreach side {n p} {
    foreach bit {0 1 2 3 4} {
        lappend net "xcwbit_$side$bit bit_$side$bit vss cparasitic c=5f"
        lappend net "xcwbit_${side}${bit}_inv bit_${side}${bit}_inv vss cparasitic c=5f"
    }
    for {set j 0} {$j < 4} {incr j} {
        lappend net "xcwpre_lo_$side$j pre_lo_$side$j vss cparasitic c=15f"
    }
    for {set m 0} {$m < 8} {incr m} {
        lappend net "xcwpre_hi_$side$m pre_hi_$side$m vss cparasitic c=10f"
    }
    lappend net "xcwd$side d$side vss cparasitic c=10f"
}

lappend net ""
lappend net ".ends trim_switches"

# renew the tap wires of the top cell
set top_template [file join $root spice intrim.sp]
set wire_begin "* tap wires from the strings to the switch bank, written by tools/gen_trim.tcl"
set wire_end "* end of tap wires"
if {![file readable $top_template]} {
    puts stderr "gen_trim: cannot read $top_template"
    exit 1
}
set top_source [read_lines $top_template]
set wires {}
lappend wires "* 5 fF each, about 50 um of metal 2 from a tap to its switch; tn31 and tp31 carry the sense wires above"
foreach side {n p} {
    for {set k 0} {$k < 31} {incr k} {
        lappend wires "xwire_t$side$k t$side$k vss cparasitic c=5f"
    }
}
set top [splice $top_source $wire_begin $wire_end $wires $top_template]

write_lines [file join $outdir input_stage.sp] $stage
write_lines [file join $outdir intrim.sp] $top
write_lines [file join $outdir trim_switches.sp] $net
