namespace eval ::intrim::trim {
    variable source_ohms 1k
    variable load_ohms 10k
    variable load_farads 10p
    variable pin_ohms 1k
}

# pin levels

# Sign-magnitude pin voltages for a code: ts, then tm4 to tm0.
proc ::intrim::trim::pin_levels {code vdd} {
    if {![string is integer -strict $code] || $code < -31 || $code > 31} {
        error "code $code is not an integer from -31 to 31"
    }
    set magnitude [expr {abs($code)}]
    set levels [list [expr {$code < 0 ? $vdd : 0}]]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {($magnitude >> $bit) & 1 ? $vdd : 0}]
    }
    return $levels
}

# unity-gain decks

# The amplifier as a follower with equal source resistance at both inputs,
# 10 kOhm returned to VDD/2 or to VSS by the source vret, and 10 pF. The trim
# pins come through 1 kOhm from the tester's drivers. The closed loop needs
# source stepping from a cold start, so the plain first iteration and gmin
# stepping are left out; a point that needs the transient fallback is
# rejected by read_points.
proc ::intrim::trim::fixture {header netlist top vdd code} {
    variable source_ohms
    variable load_ohms
    variable load_farads
    variable pin_ohms
    set pins {ts tm4 tm3 tm2 tm1 tm0}
    set lines [list "* intrim offset in unity gain" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$top\"" \
        "vsupply vdd 0 $vdd" "vmid mid 0 [expr {$vdd / 2.0}]" "vret ret 0 [expr {$vdd / 2.0}]" \
        "rsource_p mid inp $source_ohms" "rsource_n out inn $source_ohms" \
        "xamp vdd 0 inp inn out [join $pins] intrim" \
        "rload out ret $load_ohms" "cload out mid $load_farads" \
        "btemperature temperature 0 v=temper"]
    foreach pin $pins level [pin_levels $code $vdd] {
        lappend lines "v$pin ${pin}_drive 0 $level" "r$pin ${pin}_drive $pin $pin_ohms"
    }
    lappend lines ".control" "set noaskquit" "option gminsteps=0 noopiter"
    return $lines
}

proc ::intrim::trim::return_volts {load vdd} {
    if {$load ni {mid vss}} {
        error "load $load is neither mid nor vss"
    }
    return [expr {$load eq "mid" ? $vdd / 2.0 : 0}]
}

# The table: one operating point a code. Each point is cleared to the
# sentinel on a fresh plot first, so a failed point can never print its
# neighbour's value.
proc ::intrim::trim::table_deck {header netlist top vdd points} {
    variable sentinel
    set lines [fixture $header $netlist $top $vdd 0]
    foreach point $points {
        lassign $point code temp load
        lappend lines "destroy all" "let vos_uv = $sentinel" "option temp=$temp" \
            "alter vret dc=[return_volts $load $vdd]"
        foreach pin {ts tm4 tm3 tm2 tm1 tm0} level [pin_levels $code $vdd] {
            lappend lines "alter v$pin dc=$level"
        }
        lappend lines "op" "let vos_uv = (v(out) - v(inp)) * 1e6" \
            "echo \"point code=$code temp=$temp load=$load vos_uv=\$&vos_uv\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# The verify and drift run at one code: for each load, a fresh operating
# point at 27 C and sweeps in 1 C steps from there to -40 and to 85 C. A cold
# operating point from scratch fails at -40 C, and the sweep needs none.
# Every point prints the temperature that the circuit itself reports.
proc ::intrim::trim::verify_deck {header netlist top vdd code loads} {
    variable sentinel
    set lines [fixture $header $netlist $top $vdd $code]
    foreach load $loads {
        lappend lines "alter vret dc=[return_volts $load $vdd]"
        foreach sweep {"27 -40 -1" "27 85 1"} {
            lappend lines "destroy all" "dc temp $sweep" \
                "let vos_all = (v(out) - v(inp)) * 1e6" "let temps_all = v(temperature)" \
                "let index = 0" "while index < length(vos_all)" \
                "  let vos_uv = $sentinel" "  let vos_uv = vos_all\[index\]" \
                "  let temp_now = temps_all\[index\]" \
                "  echo \"point code=$code temp=\$&temp_now load=$load vos_uv=\$&vos_uv\"" \
                "  let index = index + 1" "end"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# ngspice

# Runs a deck in the folder and returns its log. ngspice's own exit code and
# a missing log are errors; the log's contents are judged by read_points.
proc ::intrim::trim::simulate {folder name text} {
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    file delete -force $log
    # stdbuf keeps ngspice's warnings in order with its printed points
    if {[catch {exec -ignorestderr stdbuf -oL ngspice -b $deck >& $log} message]} {
        if {![file exists $log]} {
            error "$deck: ngspice left no log: $message"
        }
        error "$log: ngspice failed: [lindex [split $message \n] 0]"
    }
    if {![file exists $log]} {
        error "$deck: ngspice left no log"
    }
    return $log
}

# Runs the points in one fresh ngspice run and returns the log and the
# points read back, with every wanted point checked present.
proc ::intrim::trim::measure {setup name points} {
    dict with setup {}
    set log [simulate $folder $name [table_deck $header $netlist $top $vdd $points]]
    set found [read_points $log]
    foreach point $points {
        lassign $point code temp load
        require $log $found $code $temp $load
    }
    return [list $log $found]
}

# production procedure

# Measures the table at 27 C, picks the code of least residual, verifies it in
# a fresh run with both loads, and measures drift at that code in the same
# run. Returns a dict of the figures. setup holds header, netlist, top, vdd,
# folder, part and trimlog.
proc ::intrim::trim::procedure {setup} {
    variable codes
    variable temperatures
    variable loads
    dict with setup {}

    set wanted {}
    foreach code $codes {
        lappend wanted [list $code 27 mid]
    }
    lassign [measure $setup table $wanted] table_log table_points
    set table [table $table_log $table_points]
    lassign [first_steps $table_log $table] plus minus
    set best [pick $table]

    set verify_log [simulate $folder verify [verify_deck $header $netlist $top $vdd $best $loads]]
    set verify_points [read_points $verify_log]
    require $verify_log $verify_points $best $temperatures $loads
    set again [worst [select $verify_points $best 27 mid]]
    if {abs($again - [dict get $table $best]) > 1.0} {
        error [format "%s: the fresh run at code %+d reads %.3f uV where the table read %.3f uV" \
            $verify_log $best $again [dict get $table $best]]
    }
    set residual [residual_uv $verify_log $verify_points $best]
    log_part $trimlog $part $best $residual 27

    return [dict create \
        first_step_plus_uv $plus first_step_minus_uv $minus \
        best_code $best offset_untrimmed_uv [dict get $table 0] \
        offset_trimmed_uv $residual \
        drift_uv_per_c [drift_uv_per_c $verify_log $verify_points $best] \
        span_mv [span_mv $table] step_max_uv [step_max_uv $table] \
        table $table]
}
