namespace eval ::intrim::model {
    variable pins {ts tm4 tm3 tm2 tm1 tm0}
    # sweeps from a fresh point at 27 C each way, since an operating point from scratch fails at either end
    variable sweeps {"dc temp 27 -40 -16.75" "dc temp 27 85 14.5"}
}

proc ::intrim::model::tap_nets {} {
    variable taps
    set nets {}
    foreach side {n p} {
        for {set tap 0} {$tap <= $taps} {incr tap} {
            lappend nets t$side$tap
        }
    }
    return [join $nets]
}

# Lines that clear each named vector to the sentinel.
proc ::intrim::model::clear {names} {
    set lines {}
    foreach name $names {
        lappend lines "let $name = $::intrim::trim::sentinel"
    }
    return $lines
}

proc ::intrim::model::pin_lines {code vdd} {
    variable pins
    set lines {}
    foreach pin $pins level [::intrim::trim::pin_levels $code $vdd] {
        lappend lines "alter v$pin dc=$level"
    }
    return $lines
}

# The echo of one record: kind, fixed words, then each named vector.
proc ::intrim::model::echo {kind words names} {
    set fields [concat $kind $words]
    foreach name $names {
        lappend fields "$name=\$&$name"
    }
    return "echo \"record [join $fields]\""
}

# Both temperature sweeps, each on a fresh plot, printing every element of
# the swept vectors as one record, with the temperature that the circuit
# reports, cleared to the sentinel first. The second sweep leaves out its
# first point, 27 C, which the first one printed.
proc ::intrim::model::sweep_lines {kind vectors} {
    variable sweeps
    set lines {}
    set first 0
    foreach sweep $sweeps {
        lappend lines "destroy all" $sweep {*}[sweep_print $kind $vectors $first]
        set first 1
    }
    return $lines
}

proc ::intrim::model::sweep_print {kind vectors first} {
    set names [concat temp [dict keys $vectors]]
    set lines [list "let temp_all = v(temperature)"]
    dict for {name expression} $vectors {
        lappend lines "let ${name}_all = $expression"
    }
    lappend lines "let index = $first" "while index < length(temp_all)"
    foreach line [clear $names] {
        lappend lines "  $line"
    }
    foreach name $names {
        lappend lines "  let $name = ${name}_all\[index\]"
    }
    lappend lines "  [echo $kind {} $names]" "  let index = index + 1" "end"
    return $lines
}

# input stage

# The input stage with its switches, the reference that biases it and the
# second stage that loads its sense nodes. A servo moves INN until the sense
# nodes are equal, and opens above a microhertz for the first-stage gain.
# Both inputs see 1 kOhm, as in the trim follower. The offsets are read as
# V(INN) - V(INP) at the pins, which is what the model's vos_pair means,
# because the model adds its own base currents through the fixture's
# resistors.
proc ::intrim::model::input_fixture {header netlist vdd} {
    variable pins
    set half [expr {$vdd / 2.0}]
    set lines [list "* intrim input stage, trim switches, bias and second-stage load" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "vsupply vdd 0 $vdd" "vcm cm 0 $half" \
        "vbase_p cm base_p 0" "rsource_p base_p inp 1k" \
        "vbase_n servo base_n 0" "rsource_n base_n inn 1k" \
        "bservo servo_raw 0 v = 0.02 * tanh(5e4 * (v(tn31) - v(tp31)))" \
        "rservo servo_raw servo_slow 1meg" "cservo servo_slow 0 1" \
        "eservo servo_dc cm servo_slow 0 1" "vdifference servo servo_dc dc 0 ac 1" \
        "xreference vdd 0 nbias pbias ptat_ref" \
        "xcore vdd 0 inp inn nbias pbias dn dp [tap_nets] input_stage" \
        "xswitches vdd 0 [join $pins] dn dp [tap_nets] trim_switches" \
        "xsecond vdd 0 tn31 tp31 out2 nbias second_stage" \
        "* the gates draw no current, so out2 held near its level in the amplifier sets only the second stage's bias" \
        "vout2 out2 0 [expr {$vdd - 0.8}]" \
        "btemperature temperature 0 v=temper"]
    foreach pin $pins {
        lappend lines "v$pin ${pin}_drive 0 0" "r$pin ${pin}_drive $pin 1k"
    }
    lappend lines ".control" "set noaskquit" "option gminsteps=0 noopiter" "option temp=27"
    return $lines
}

# The tap logs of the fully loaded string of a side (code +31 for n, -31
# for p), from the operating point that the lines before leave.
proc ::intrim::model::tap_lines {code} {
    variable taps
    set side [expr {$code > 0 ? "n" : "p"}]
    set logs {}
    set lines {}
    for {set tap 1} {$tap <= $taps} {incr tap} {
        lappend logs log$tap
        lappend lines "let log$tap = ln((v(vdd) - v(t$side$tap)) / (v(vdd) - v(t${side}0))) * 1e6"
    }
    lappend lines [echo taps code=$code $logs]
    return [list $logs $lines]
}

# Codes 0, +31 and -31 give the pair's offset with its slope each way, and
# the taps of the fully loaded string give every code's load ratio.
proc ::intrim::model::input_deck {header netlist vdd} {
    variable taps
    set lines [input_fixture $header $netlist $vdd]

    foreach code [list 0 $taps -$taps] {
        set logs {}
        set tap_lines {}
        if {$code != 0} {
            lassign [tap_lines $code] logs tap_lines
        }
        set names {difference_uv sense_uv ib_p_na ib_n_na}
        lappend lines "destroy all" {*}[clear [concat $names $logs g1]] {*}[pin_lines $code $vdd] "op" \
            "let difference_uv = (v(inn) - v(inp)) * 1e6" \
            "let sense_uv = (v(tp31) - v(tn31)) * 1e6" \
            "let ib_p_na = i(vbase_p) * 1e9" "let ib_n_na = i(vbase_n) * 1e9" \
            [echo input code=$code $names] {*}$tap_lines
        # frequency exists only in an ac plot, so a failed ac leaves g1 at the sentinel
        lappend lines "ac lin 1 1 1" \
            "let g1 = real((v(tp31) - v(tn31)) / (v(inn) - v(inp))) * frequency / frequency" \
            [echo gain1 code=$code g1]
    }

    lappend lines {*}[pin_lines 0 $vdd] \
        {*}[sweep_lines bias {ib_na "(i(vbase_p) + i(vbase_n)) * 0.5e9" sense_v "v(tn31)"}] ".endc" ".end"
    return [join $lines \n]\n
}

# The string deck of a mismatch draw: the tap logs of each side at its full
# code, two operating points and nothing else.
proc ::intrim::model::string_deck {header netlist vdd} {
    variable taps
    set lines [input_fixture $header $netlist $vdd]
    foreach code [list $taps -$taps] {
        lassign [tap_lines $code] logs tap_lines
        lappend lines "destroy all" {*}[clear $logs] {*}[pin_lines $code $vdd] "op" {*}$tap_lines
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# later stages

# The second and output stages with the reference, into 10 kOhm to VDD/2 and
# 10 pF. Each sense node is driven through a top load resistor of the first
# stage from the sense level that the input stage sets at each temperature
# (a list of {temp volts}). The inductor closes out to the p side at dc, so
# out sits at VDD/2 plus the later stages' own offset, and opens the loop
# above a millihertz.
proc ::intrim::model::later_fixture {header netlist vdd sense_points} {
    variable rload
    set half [expr {$vdd / 2.0}]
    set table {}
    foreach point [lsort -real -index 0 $sense_points] {
        lappend table {*}$point
    }
    set level "pwl(temper, [join $table {, }])"
    return [list "* intrim second and output stages into 10 kOhm and 10 pF" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "vsupply vdd 0 $vdd" "vmid mid 0 $half" \
        "xreference vdd 0 nbias pbias ptat_ref" \
        "* the second stage's own offset moves with its common mode, so the sense level follows temperature" \
        "bsense sense 0 v = $level" \
        "xsource_n sense tn31 0 rppd w=2u l=154.5u b=0" \
        "lservo out feedback 1e9" \
        "bshift shifted feedback v = $level - $half" \
        "cinject shifted inject 1" "vinject inject 0 dc 0 ac 1" \
        "xsource_p shifted tp31 0 rppd w=2u l=154.5u b=0" \
        "xsecond vdd 0 tn31 tp31 out2 nbias second_stage" \
        "xoutput vdd 0 out2 out nbias output_stage" \
        "rload out mid $rload" "cload out mid 10p" \
        "iprobe 0 out dc 0 ac 0" \
        "btemperature temperature 0 v=temper" \
        "* without a guess the first point can settle with out2 at vss, the output stage off" \
        ".nodeset v(out)=$half v(feedback)=$half v(out2)=[expr {$vdd - 0.8}]" \
        ".control" "set noaskquit" "option gminsteps=0" "option temp=27"]
}

# The later stages' own offset at 27 C alone.
proc ::intrim::model::later_op_lines {} {
    set names {later_uv out_uv out2_v}
    return [list "destroy all" {*}[clear $names] "op" \
        "let later_uv = (v(tp31) - v(tn31)) * 1e6" \
        "let out_uv = (v(out) - v(mid)) * 1e6" \
        "let out2_v = v(out2)" \
        [echo later {} $names]]
}

proc ::intrim::model::later_deck {header netlist vdd sense_points} {
    set lines [later_fixture $header $netlist $vdd $sense_points]
    lappend lines {*}[later_op_lines]

    # a failed meas leaves its vector out of the new plot, so the cleared one is printed
    lappend lines "destroy all" {*}[clear {gain23_db corner_db pole_hz}] \
        "ac dec 20 0.001 1e6" \
        "let response_db = db(v(out) / (v(tn31) - v(tp31)))" \
        "meas ac gain23_db find response_db at=0.01" \
        "let corner_db = gain23_db - 3.0103" \
        "meas ac pole_hz when response_db=corner_db" \
        [echo gain {} {gain23_db pole_hz}]

    lappend lines "destroy all" {*}[clear {y_low y_high}] \
        "alter vinject ac=0" "alter iprobe ac=1" \
        "ac dec 20 0.001 1e6" \
        "let admittance = real(1 / v(out))" \
        "meas ac y_low find admittance at=0.01" \
        "meas ac y_high find admittance at=1e5" \
        [echo output {} {y_low y_high}]

    lappend lines {*}[sweep_lines later_temp {later_uv "(v(tp31) - v(tn31)) * 1e6"}] ".endc" ".end"
    return [join $lines \n]\n
}

# The later-stage deck of a mismatch draw: its operating point at 27 C alone.
proc ::intrim::model::later_offset_deck {header netlist vdd sense_points} {
    set lines [later_fixture $header $netlist $vdd $sense_points]
    lappend lines {*}[later_op_lines] ".endc" ".end"
    return [join $lines \n]\n
}

# whole amplifier, or its model

# Open loop of the amplifier at code 0 and 27 C into 10 kOhm and 10 pF to
# VDD/2, as in the follower: the inductor closes the loop at dc and the
# capacitor injects the test signal above a millihertz. extra holds lines
# such as node guesses.
proc ::intrim::model::loop_deck {header netlist top vdd {extra {}}} {
    variable pins
    variable rload
    set half [expr {$vdd / 2.0}]
    set lines [list "* intrim open loop at code 0 into 10 kOhm and 10 pF" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$top\"" \
        "vsupply vdd 0 $vdd" "vmid mid 0 $half" \
        "vinp inp_source mid dc 0 ac 0" "rsource_p inp_source inp 1k" \
        "rsource_n feedback inn 1k" \
        "lservo out feedback 1e9" "cinject feedback inject 1" "vinject inject mid dc 0 ac 1" \
        "xamp vdd 0 inp inn out [join $pins] intrim" \
        "rload out mid $rload" "cload out mid 10p"]
    foreach pin $pins {
        lappend lines "r$pin $pin 0 1k"
    }
    lappend lines {*}$extra ".control" "set noaskquit" "option gminsteps=0" "option temp=27" \
        "destroy all" {*}[clear {gain_db corner_db pole_hz}] \
        "ac dec 20 0.001 1e4" \
        "let loop_db = db(-v(out) / v(inn))" \
        "meas ac gain_db find loop_db at=0.01" \
        "let corner_db = gain_db - 3.0103" \
        "meas ac pole_hz when loop_db=corner_db" \
        [echo loop {} {gain_db pole_hz}] ".endc" ".end"
    return [join $lines \n]\n
}

# The subcircuit intrim around the compiled model.
proc ::intrim::model::wrapper {model} {
    variable pins
    set ports "vdd vss inp inn out [join $pins]"
    return [join [list "* intrim as its verilog-a model" \
        ".subckt intrim $ports" "nmodel $ports $model" ".ends intrim"] \n]\n
}
