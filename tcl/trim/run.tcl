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
# stepping are left out. A zero optran step deselects ngspice's transient
# fallback, which took up to half an hour on a point and whose result is not
# a converged operating point, so a point that fails source stepping fails
# its run at once. A retried run steps the sources in 50 fixed steps in
# place of ngspice's adaptive steps (aid steps).
proc ::intrim::trim::fixture {header netlist top vdd code {aid source}} {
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
    if {$aid ni {source steps}} {
        error "aid $aid is neither source nor steps"
    }
    lappend lines ".control" "set noaskquit" "optran 1 1 1 0 1u 0"
    # a sweep's first point gets only itl2 iterations a step, and 50 left it short of the
    # operating point that a single op reaches in one mismatch sample
    if {$aid eq "steps"} {
        lappend lines "option gminsteps=0 srcsteps=50 noopiter itl2=100"
    } else {
        lappend lines "option gminsteps=0 noopiter itl2=100"
    }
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
# neighbour's value. The offset is read as a tester reads it, V(OUT) - V(MID),
# where the equal source resistances cancel the bias currents, and the
# temperature is the one that the circuit reports.
proc ::intrim::trim::table_deck {header netlist top vdd points {aid source}} {
    variable sentinel
    set lines [fixture $header $netlist $top $vdd 0 $aid]
    foreach point $points {
        lassign $point code temp load
        lappend lines "destroy all" "let vos_uv = $sentinel" "let temp_now = $sentinel" \
            "option temp=$temp" "alter vret dc=[return_volts $load $vdd]"
        foreach pin {ts tm4 tm3 tm2 tm1 tm0} level [pin_levels $code $vdd] {
            lappend lines "alter v$pin dc=$level"
        }
        lappend lines "op" "let vos_uv = (v(out) - v(mid)) * 1e6" "let temp_now = v(temperature)" \
            "echo \"point code=$code temp=\$&temp_now load=$load vos_uv=\$&vos_uv\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# The verify and drift run at one code: for each load, a sweep from a fresh
# operating point at 27 C up to 85 C in 29 C steps, then a sweep from a fresh
# point at 25 C down to -40 C in 5 C steps, which pass through every drift
# temperature. A cold operating point from scratch fails at -40 C, and so can
# one at 35 C, while the sweeps need neither. The first point of the upward
# sweep is the fresh point at 27 C that the search is compared with. Every
# point prints the tester's reading V(OUT) - V(MID), the input offset
# V(INN) - V(INP) beside it, and the temperature that the circuit itself
# reports.
proc ::intrim::trim::verify_deck {header netlist top vdd code loads {aid source}} {
    variable sentinel
    set lines [fixture $header $netlist $top $vdd $code $aid]
    set echo "echo \"point code=$code temp=\$&temp_now load=LOAD vos_uv=\$&vos_uv input_uv=\$&input_uv\""
    set clear [list "let vos_uv = $sentinel" "let input_uv = $sentinel" "let temp_now = $sentinel"]
    set sweep_print [list "let index = 0" "while index < length(vos_all)" \
        {*}[lmap line $clear {string cat "  " $line}] \
        "  let vos_uv = vos_all\[index\]" "  let input_uv = input_all\[index\]" \
        "  let temp_now = temps_all\[index\]" "  $echo" "  let index = index + 1" "end"]
    foreach load $loads {
        lappend lines "alter vret dc=[return_volts $load $vdd]"
        foreach sweep {"dc temp 27 85 29" "dc temp 25 -40 -5"} {
            lappend lines "destroy all" $sweep \
                "let vos_all = (v(out) - v(mid)) * 1e6" "let input_all = (v(inn) - v(inp)) * 1e6" \
                "let temps_all = v(temperature)"
            foreach line $sweep_print {
                lappend lines [string map [list LOAD $load] $line]
            }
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
            stop simulation-failed "$deck: ngspice left no log: $message"
        }
        stop simulation-failed "$log: ngspice failed: [lindex [split $message \n] 0]"
    }
    if {![file exists $log]} {
        stop simulation-failed "$deck: ngspice left no log"
    }
    return $log
}

# Runs a deck of the procedure through the setup's simulator, a command
# prefix that takes a folder, a name and the deck's text and returns the log,
# or through simulate where the setup names none.
proc ::intrim::trim::run_deck {setup name text} {
    set simulator ::intrim::trim::simulate
    if {[dict exists $setup simulator]} {
        set simulator [dict get $setup simulator]
    }
    return [{*}$simulator [dict get $setup folder] $name $text]
}

# Runs a deck of points and returns its log and the points read back, with
# every wanted point checked present. deck is a command prefix that takes the
# aid of the operating points last, and wanted a list of codes, temperatures
# and loads, three lists at a time. Adaptive source stepping from a cold
# start fails now and then on one code of one mismatch sample, where 50 fixed
# steps converge; the fixed steps cost about half as much again on every
# other point, so a run whose points cannot all be read is repeated once with
# them, in a run of its own name, and the repeat's failure stands.
proc ::intrim::trim::points_run {setup name deck wanted} {
    try {
        return [wanted_points [run_deck $setup $name [{*}$deck source]] $wanted]
    } trap {INTRIM TRIM simulation-failed} {} - trap {INTRIM TRIM log-unreadable} {} {
    }
    return [wanted_points [run_deck $setup ${name}_steps [{*}$deck steps]] $wanted]
}

proc ::intrim::trim::wanted_points {log wanted} {
    set found [read_points $log]
    foreach {codes temperatures loads} $wanted {
        require $log $found $codes $temperatures $loads
    }
    return [list $log $found]
}

# Runs the points in one fresh ngspice run and returns the log and the
# points read back.
proc ::intrim::trim::measure {setup name points} {
    dict with setup {}
    set wanted {}
    foreach point $points {
        lassign $point code temp load
        lappend wanted [list $code] [list $temp] [list $load]
    }
    return [points_run $setup $name [list table_deck $header $netlist $top $vdd $points] $wanted]
}

# code search

# Finds the code of least residual on a table that falls by about one step a
# code. measure is a command prefix that takes a list of codes and returns a
# dict from code to offset in uV. The codes 0, +1 and -1 come first, so a
# reversed sign is caught before the step is trusted. The search then starts
# at the code that the first steps predict and walks until the best code so
# far has both neighbours measured, so it ends on the same code as the whole
# table wherever the table has a single minimum of residual. Returns the dict
# of measured codes.
proc ::intrim::trim::search {measure} {
    set found [{*}$measure {0 1 -1}]
    lassign [first_steps search $found] plus minus
    set step [expr {($minus - $plus) / 2.0}]
    set guess [expr {int(round([dict get $found 0] / $step))}]
    set guess [expr {max(-31, min(31, $guess))}]
    set wanted [list [expr {$guess - 1}] $guess [expr {$guess + 1}]]
    for {set round 0} {$round < 63} {incr round} {
        set missing {}
        foreach code $wanted {
            if {$code >= -31 && $code <= 31 && ![dict exists $found $code]
                    && $code ni $missing} {
                lappend missing $code
            }
        }
        if {![llength $missing]} {
            return $found
        }
        set found [dict merge $found [{*}$measure $missing]]
        set best [pick $found]
        set wanted [list [expr {$best - 1}] [expr {$best + 1}]]
    }
    error "search: no code settled after 63 rounds"
}

# One ngspice run for a list of codes at 27 C, load mid: the offset of each.
proc ::intrim::trim::measure_codes {setup name codes} {
    set wanted {}
    foreach code $codes {
        lappend wanted [list $code 27 mid]
    }
    lassign [measure $setup $name $wanted] log points
    set result [dict create]
    foreach code $codes {
        dict set result $code [worst [select $points $code 27 mid]]
    }
    return $result
}

proc ::intrim::trim::search_run {setup codes} {
    variable search_runs
    incr search_runs
    return [measure_codes $setup search$search_runs $codes]
}

# production procedure

# Trims one part and logs it: a search at 27 C, the best code verified in a
# fresh run with both loads, and drift at that code from the same run. With
# whole set, the table of every code is measured as well, for the span and
# the largest step, and its own pick must agree with the search. setup holds
# header, netlist, top, vdd, folder, part, trimlog and whole, and may name a
# simulator (run_deck). Returns a dict of the figures, with status pass or
# fail and its reason. A part whose residual exceeds limit_uv fails without
# an error. A part that stops with an error is logged as failed before the
# error goes on.
proc ::intrim::trim::procedure {setup limit_uv} {
    variable progress [dict create code "" residual "" temp ""]
    dict with setup {}
    try {
        set figures [trim_part $setup]
    } on error {message options} {
        set reason error
        lassign [dict get $options -errorcode] family package code
        if {$family eq "INTRIM" && $package eq "TRIM"} {
            set reason $code
        }
        log_part $trimlog $part fail $reason [dict get $progress code] \
            [dict get $progress residual] [dict get $progress temp] $limit_uv
        return -options $options $message
    }

    dict with figures {
        set status pass
        set reason within-limit
        if {abs($offset_trimmed_uv) > $limit_uv} {
            set status fail
            set reason over-limit
            if {abs($best_code) == 31 && $offset_trimmed_uv * $offset_untrimmed_uv > 0} {
                set reason beyond-span
            }
        }
        log_part $trimlog $part $status $reason $best_code $offset_trimmed_uv $trim_temp $limit_uv
    }
    dict set figures status $status
    dict set figures reason $reason
    return $figures
}

proc ::intrim::trim::trim_part {setup} {
    variable codes
    variable temperatures
    variable loads
    variable search_runs 0
    variable progress
    dict with setup {}

    set found [search [list ::intrim::trim::search_run $setup]]
    lassign [first_steps search $found] plus minus
    set best [pick $found]
    dict set progress code $best
    set figures [dict create first_step_plus_uv $plus first_step_minus_uv $minus \
        best_code $best offset_untrimmed_uv [dict get $found 0] \
        codes_measured [dict size $found]]

    if {$whole} {
        set table [measure_codes $setup table $codes]
        if {[pick $table] != $best} {
            stop search-disagrees [format "%s: the whole table picks code %+d where the search picked %+d" \
                [file join $folder table.log] [pick $table] $best]
        }
        dict set figures span_mv [span_mv $table]
        dict set figures step_max_uv [step_max_uv $table]
        dict set figures table $table
    }

    lassign [points_run $setup verify [list verify_deck $header $netlist $top $vdd $best $loads] \
        [list [list $best] $temperatures $loads]] verify_log verify_points
    set again [worst [select $verify_points $best 27 mid]]
    if {abs($again - [dict get $found $best]) > 1.0} {
        stop unrepeatable [format "%s: the fresh run at code %+d reads %.3f uV where the search read %.3f uV" \
            $verify_log $best $again [dict get $found $best]]
    }
    set trimmed [residual_point $verify_log $verify_points $best]
    dict set progress residual [dict get $trimmed vos_uv]
    dict set progress temp [dict get $trimmed temp]

    dict set figures offset_trimmed_uv [dict get $trimmed vos_uv]
    dict set figures trim_temp [dict get $trimmed temp]
    dict set figures ios_drop_uv [ios_drop_uv $verify_log $verify_points $best]
    dict set figures drift_uv_per_c [drift_uv_per_c $verify_log $verify_points $best]
    return $figures
}
