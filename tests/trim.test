package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require intrim::trim

set cases [file join [file dirname [file normalize [info script]]] cases]
set temporary [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary intrim-trim-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

proc table_of {name} {
    set path [case $name]
    return [intrim::trim::table $path [intrim::trim::read_points $path]]
}

proc verify_of {name} {
    return [intrim::trim::read_points [case $name]]
}

proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# picking a code

test pick-positive {a positive offset is trimmed by a positive code} -body {
    set table [table_of table_positive.log]
    list [intrim::trim::pick $table] [dict get $table [intrim::trim::pick $table]]
} -result {11 -42.0}

test pick-negative {a negative offset is trimmed by a negative code} -body {
    set table [table_of table_negative.log]
    list [intrim::trim::pick $table] [dict get $table 0]
} -result {-17 -2000.0}

test pick-uneven {uneven steps give their own best code} -body {
    intrim::trim::pick [table_of table_uneven.log]
} -result 3

test pick-worst-first {the worst of two readings judges a code, worst given last} -body {
    intrim::trim::pick [table_of table_repeated_a.log]
} -result 10

test pick-worst-last {the worst of two readings judges a code, worst given first} -body {
    intrim::trim::pick [table_of table_repeated_b.log]
} -result 10

test pick-tie {equal residuals go to the smaller code, then the positive one} -body {
    list [intrim::trim::pick {-2 5.0 -1 3.0 0 9.0 1 -3.0 2 4.0}] \
        [intrim::trim::pick {-2 5.0 -1 3.0 0 9.0 1 -4.0 2 4.0}]
} -result {1 -1}

test worst-order {worst takes the largest magnitude in either order} -body {
    list [intrim::trim::worst {12.0 -30.0 25.0}] [intrim::trim::worst {25.0 -30.0 12.0}] \
        [intrim::trim::worst {-3.0 4.0}]
} -result {-30.0 -30.0 4.0}

# table figures

test steps-first {first steps each way} -body {
    intrim::trim::first_steps x [table_of table_positive.log]
} -result {-116.0 116.0}

test steps-reversed {a reversed sign bit is caught} -body {
    intrim::trim::first_steps [case table_reversed.log] [table_of table_reversed.log]
} -returnCodes error -match regexp -result {table_reversed\.log: the first step has the wrong sign}

test span-even {span each way of even steps} -body {
    near [intrim::trim::span_mv [table_of table_positive.log]] 3.596
} -result 1

test span-uneven {span of uneven steps} -body {
    near [intrim::trim::span_mv [table_of table_uneven.log]] 3.498
} -result 1

test step-uneven {largest step of uneven steps} -body {
    near [intrim::trim::step_max_uv [table_of table_uneven.log]] 118.0
} -result 1

test step-even {largest step of even steps} -body {
    near [intrim::trim::step_max_uv [table_of table_positive.log]] 116.0
} -result 1

# residual and drift

test drift-falling {a falling offset gives a positive drift} -body {
    near [intrim::trim::drift_uv_per_c x [verify_of verify_falling.log] 11] 8.0
} -result 1

test drift-curved {a curved offset equal at both ends still drifts} -body {
    near [intrim::trim::drift_uv_per_c x [verify_of verify_curved.log] 11] 0.4
} -result 1

test residual-load {the residual is the worst load} -body {
    list [intrim::trim::residual_uv x [verify_of verify_falling.log] 11] \
        [intrim::trim::residual_uv x [verify_of verify_curved.log] 11]
} -result {14.0 60.0}

test drift-missing {a missing temperature point is rejected} -body {
    set path [case verify_no_cold.log]
    intrim::trim::drift_uv_per_c $path [intrim::trim::read_points $path] 11
} -returnCodes error -match regexp -result {verify_no_cold\.log: no point at code 11, -40 C}

# bad logs

test log-missing {a missing log is rejected} -body {
    intrim::trim::read_points [case no_such.log]
} -returnCodes error -match regexp -result {no_such\.log: no such log}

test log-empty {an empty log is rejected} -body {
    intrim::trim::read_points [case bad_empty.log]
} -returnCodes error -match regexp -result {bad_empty\.log: the log is empty}

test log-garbled {a cut point line is rejected with its line} -body {
    intrim::trim::read_points [case bad_garbled.log]
} -returnCodes error -match regexp -result {bad_garbled\.log:[0-9]+: garbled point line}

test log-garbled-value {a cut number is rejected with its line} -body {
    intrim::trim::read_points [case bad_garbled_value.log]
} -returnCodes error -match regexp -result {bad_garbled_value\.log:[0-9]+: the offset at code 9, 27 C is not a number}

test log-nan {nan is rejected} -body {
    intrim::trim::read_points [case bad_nan.log]
} -returnCodes error -match regexp -result {bad_nan\.log:[0-9]+: the offset at code 9}

test log-sentinel {a point that kept its sentinel is rejected} -body {
    intrim::trim::read_points [case bad_sentinel.log]
} -returnCodes error -match regexp -result {bad_sentinel\.log:[0-9]+: .*sentinel}

test log-transient {a transient fallback is rejected} -body {
    intrim::trim::read_points [case bad_transient.log]
} -returnCodes error -match regexp -result {bad_transient\.log:[0-9]+: .*transient fallback}

test log-stale {a point repeating its predecessor after a convergence failure is rejected} -body {
    intrim::trim::read_points [case bad_stale.log]
} -returnCodes error -match regexp -result {bad_stale\.log:[0-9]+: the offset at code 10, 27 C repeats}

test log-error {an ngspice error is rejected} -body {
    intrim::trim::read_points [case bad_error.log]
} -returnCodes error -match regexp -result {bad_error\.log:[0-9]+: ngspice error}

test table-missing-code {a table without every code is rejected} -body {
    intrim::trim::table x [lrange [verify_of table_positive.log] 0 61]
} -returnCodes error -result {x: no point at code 31, 27 C, load mid}

# pins and deck

test pins-code {sign-magnitude pin levels} -body {
    list [intrim::trim::pin_levels -5 3.3] [intrim::trim::pin_levels 18 3] [intrim::trim::pin_levels 0 3.3]
} -result {{3.3 0 0 3.3 0 3.3} {0 3 0 0 3 0} {0 0 0 0 0 0}}

test pins-range {a code out of range is rejected} -body {
    intrim::trim::pin_levels 32 3.3
} -returnCodes error -result {code 32 is not an integer from -31 to 31}

test deck-point {each table point clears its sentinel on a fresh plot before its operating point} -body {
    set lines [split [intrim::trim::table_deck h.sp n.sp t.sp 3.3 {{-3 85 vss}}] \n]
    set at [lsearch $lines "destroy all"]
    list [lrange $lines $at [expr {$at + 4}]] [lsearch -inline -glob $lines "echo *"] \
        [lsearch -inline -glob $lines "alter vtm0 *"] [lsearch -inline -glob $lines "alter vtm1 *"]
} -result {{{destroy all} {let vos_uv = -9.99e9} {let temp_now = -9.99e9} {option temp=85} {alter vret dc=0}} {echo "point code=-3 temp=$&temp_now load=vss vos_uv=$&vos_uv"} {alter vtm0 dc=3.3} {alter vtm1 dc=3.3}}

test deck-reading {the table reads V(OUT) - V(MID) and the temperature that the circuit reports} -body {
    set lines [split [intrim::trim::table_deck h.sp n.sp t.sp 3.3 {{5 27 mid}}] \n]
    set at [lsearch $lines op]
    list [lrange $lines $at [expr {$at + 2}]] [lsearch -inline -glob $lines "rsource_*"] \
        [lsearch -all -inline -glob $lines "rsource_*"]
} -result {{op {let vos_uv = (v(out) - v(mid)) * 1e6} {let temp_now = v(temperature)}} {rsource_p mid inp 1k} {{rsource_p mid inp 1k} {rsource_n out inn 1k}}}

test deck-load {an unknown load is rejected} -body {
    intrim::trim::table_deck h.sp n.sp t.sp 3.3 {{0 27 vdd}}
} -returnCodes error -result {load vdd is neither mid nor vss}

test deck-verify {the verify run sweeps up from 27 C and down from 25 C for each load at its code} -body {
    set lines [split [intrim::trim::verify_deck h.sp n.sp t.sp 3.0 -17 {mid vss}] \n]
    set at [lsearch $lines "*let vos_uv = vos_all*"]
    list [lsearch -all -inline -regexp $lines {^(op|dc temp .*)$}] [lsearch -all -inline -glob $lines "alter vret *"] \
        [lsearch -inline -glob $lines "vts *"] [lsearch -inline -glob $lines "vtm0 *"] \
        [lrange $lines [expr {$at - 3}] [expr {$at - 1}]]
} -result {{{dc temp 27 85 29} {dc temp 25 -40 -5} {dc temp 27 85 29} {dc temp 25 -40 -5}} {{alter vret dc=1.5} {alter vret dc=0}} {vts ts_drive 0 3.0} {vtm0 tm0_drive 0 3.0} {{  let vos_uv = -9.99e9} {  let input_uv = -9.99e9} {  let temp_now = -9.99e9}}}

test deck-verify-both {every verify point prints the tester's reading beside the input offset} -body {
    set lines [split [intrim::trim::verify_deck h.sp n.sp t.sp 3.3 2 {mid}] \n]
    list [lsearch -all -inline -glob $lines "let *_all = *"] [lsearch -all -inline -regexp $lines {^\s*let (vos|input)_uv = }] \
        [lsort -unique [lmap line [lsearch -all -inline -glob $lines "*echo *"] {string trim $line}]]
} -result {{{let vos_all = (v(out) - v(mid)) * 1e6} {let input_all = (v(inn) - v(inp)) * 1e6} {let temps_all = v(temperature)} {let vos_all = (v(out) - v(mid)) * 1e6} {let input_all = (v(inn) - v(inp)) * 1e6} {let temps_all = v(temperature)}} {{  let vos_uv = -9.99e9} {  let input_uv = -9.99e9} {  let vos_uv = vos_all[index]} {  let input_uv = input_all[index]} {  let vos_uv = -9.99e9} {  let input_uv = -9.99e9} {  let vos_uv = vos_all[index]} {  let input_uv = input_all[index]}} {{echo "point code=2 temp=$&temp_now load=mid vos_uv=$&vos_uv input_uv=$&input_uv"}}}

# code search on synthetic tables

# A table that falls by step_uv a code from offset_uv at code 0, and a
# measure command that reads it and counts the codes asked for.
proc linear_table {offset_uv step_uv} {
    set table [dict create]
    for {set code -31} {$code <= 31} {incr code} {
        dict set table $code [expr {$offset_uv - $step_uv * $code}]
    }
    return $table
}

proc fake_measure {table codes} {
    incr ::asked [llength $codes]
    set result [dict create]
    foreach code $codes {
        dict set result $code [dict get $table $code]
    }
    return $result
}

proc search_of {table} {
    set ::asked 0
    set found [intrim::trim::search [list fake_measure $table]]
    return [list [intrim::trim::pick $found] [intrim::trim::pick $table] $::asked]
}

test search-positive {the search ends on the whole table's code for a positive offset} -body {
    search_of [linear_table 1300.0 115.0]
} -result {11 11 6}

test search-negative {the search ends on the whole table's code for a negative offset} -body {
    search_of [linear_table -2000.0 115.0]
} -result {-17 -17 6}

test search-end {an offset beyond the span ends on the last code} -body {
    search_of [linear_table 4000.0 115.0]
} -result {31 31 5}

test search-uneven {a first step that mispredicts makes the search walk on} -body {
    set table [linear_table 1230.0 100.0]
    for {set code 2} {$code <= 31} {incr code} {
        dict set table $code [expr {1130.0 - 150.0 * ($code - 1)}]
    }
    search_of $table
} -result {9 9 9}

test search-reversed {a reversed sign bit stops the search} -body {
    intrim::trim::search [list fake_measure [linear_table 500.0 -115.0]]
} -returnCodes error -result {search: the first step has the wrong sign (code +1: +115.000 uV, code -1: -115.000 uV), so the sign bit or the sides are reversed}

test search-zero {a part already within half a step stays at code 0} -body {
    search_of [linear_table 40.0 115.0]
} -result {0 0 3}

# the production procedure on canned runs

# A simulator that answers every table deck with one log and the verify
# deck with another, both from tests/cases.
# the repeat of a run gets the same log as the run
proc canned {table verify folder name text} {
    return [case [expr {[string match verify* $name] ? $verify : $table}]]
}

proc trim_part {log part table verify} {
    set setup [dict create header h.sp netlist n.sp top t.sp vdd 3.3 folder [temporaryDirectory] \
        part $part trimlog $log whole 0 simulator [list canned $table $verify]]
    return [intrim::trim::procedure $setup 100.0]
}

proc fresh_log {} {
    set path [file join [temporaryDirectory] parts.log]
    file delete $path
    return $path
}

proc log_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [string trim $text]
}

test part-pass {a part within the limit is logged as a pass with the run's own temperature} -body {
    set log [fresh_log]
    set figures [trim_part $log good part_good_table.log part_good_verify.log]
    list [log_text $log] [dict get $figures status] [near [dict get $figures ios_drop_uv] 2.5] \
        [near [dict get $figures drift_uv_per_c] [expr {70.0 / 300.145}] 1e-4] \
        [dict get $figures offset_untrimmed_uv]
} -result {{part=good status=pass reason=within-limit code=+10 residual_uv=+70.000 temp=26.995 limit_uv=100} pass 1 1 1570.0}

test part-over-limit {a residual over the limit at the best code inside the span is a fail} -body {
    set log [fresh_log]
    set figures [trim_part $log limit part_limit_table.log part_limit_verify.log]
    list [log_text $log] [dict get $figures status] [dict get $figures reason]
} -result {{part=limit status=fail reason=over-limit code=-4 residual_uv=-130.000 temp=27 limit_uv=100} fail over-limit}

test part-beyond-span {an offset that code +31 cannot reach is a fail beyond the span} -body {
    set log [fresh_log]
    set figures [trim_part $log span part_span_table.log part_span_verify.log]
    list [log_text $log] [dict get $figures status] [near [dict get $figures ios_drop_uv] 5.1]
} -result {{part=span status=fail reason=beyond-span code=+31 residual_uv=+1406.200 temp=27 limit_uv=100} fail 1}

test part-simulation-failed {a failed verify run is logged as a fail before its error goes on} -body {
    set log [fresh_log]
    set status [catch {trim_part $log failed part_good_table.log part_failed_verify.log} message options]
    list $status [dict get $options -errorcode] [regexp {part_failed_verify\.log:[0-9]+: .*sentinel} $message] [log_text $log]
} -result {1 {INTRIM TRIM simulation-failed} 1 {part=failed status=fail reason=simulation-failed code=+10 residual_uv=none temp=none limit_uv=100}}

test part-log-garbled {a verify log with a cut line is logged as unreadable} -body {
    set log [fresh_log]
    set status [catch {trim_part $log garbled part_good_table.log part_garbled_verify.log} message]
    list $status [regexp {part_garbled_verify\.log:[0-9]+: garbled point line} $message] [log_text $log]
} -result {1 1 {part=garbled status=fail reason=log-unreadable code=+10 residual_uv=none temp=none limit_uv=100}}

test part-log-missing {a search run that left no log is logged as unreadable, before any code} -body {
    set log [fresh_log]
    set status [catch {trim_part $log missing no_such_table.log part_good_verify.log} message]
    list $status [regexp {no_such_table\.log: no such log} $message] [log_text $log]
} -result {1 1 {part=missing status=fail reason=log-unreadable code=none residual_uv=none temp=none limit_uv=100}}

test part-reversed {a reversed sign bit is logged as a fail} -body {
    set log [fresh_log]
    catch {trim_part $log reversed table_reversed.log part_good_verify.log}
    log_text $log
} -result {part=reversed status=fail reason=sign-reversed code=none residual_uv=none temp=none limit_uv=100}

test part-one-line-each {every part of a run gets exactly one line, in order} -body {
    set log [fresh_log]
    trim_part $log first part_good_table.log part_good_verify.log
    catch {trim_part $log second part_good_table.log part_failed_verify.log}
    trim_part $log third part_span_table.log part_span_verify.log
    lmap part [intrim::trim::read_log $log] {list [dict get $part part] [dict get $part status] [dict get $part code]}
} -result {{first pass 10} {second fail 10} {third fail 31}}

test part-limit-argument {the limit is the procedure's argument} -body {
    set log [fresh_log]
    set setup [dict create header h.sp netlist n.sp top t.sp vdd 3.3 folder [temporaryDirectory] \
        part good trimlog $log whole 0 simulator [list canned part_good_table.log part_good_verify.log]]
    list [dict get [intrim::trim::procedure $setup 50.0] reason] [dict get [intrim::trim::procedure $setup 140.0] status]
} -result {over-limit pass}

test read-log-fields {a part line reads back with none as empty} -body {
    set log [fresh_log]
    intrim::trim::log_part $log p7 fail simulation-failed "" "" "" 100
    intrim::trim::log_part $log p8 pass within-limit -3 -41.25 27 100
    intrim::trim::read_log $log
} -result {{part p7 status fail reason simulation-failed code {} residual_uv {} temp {} limit_uv 100.0} {part p8 status pass reason within-limit code -3 residual_uv -41.25 temp 27.0 limit_uv 100.0}}

test read-log-garbled {a part line without its status is rejected} -body {
    set log [fresh_log]
    set handle [open $log w]
    puts $handle "part=typ code=+1 residual_uv=+3.000 temp=27"
    close $handle
    intrim::trim::read_log $log
} -returnCodes error -match regexp -result {parts\.log:1: garbled part line}

test ios-drop-missing {a verify point without the input offset is rejected} -body {
    intrim::trim::ios_drop_uv x [verify_of verify_falling.log] 11
} -returnCodes error -match glob -result {x:*: the point at code 11, 27 C, load mid gives no input offset}

test read-input-offset {the input offset is read beside the tester's reading} -body {
    set point [lindex [verify_of part_span_verify.log] 0]
    list [dict get $point vos_uv] [dict get $point input_uv] [dict get $point temp]
} -result {1404.0 1398.9 27.0}

test part-verify-retry {a verify run with a transient fallback is repeated with fixed source steps, and its points count} -body {
    set log [fresh_log]
    set fallback [file join [temporaryDirectory] fallback_verify.log]
    set handle [open [case part_good_verify.log] r]
    set text [read $handle]
    close $handle
    set handle [open $fallback w]
    puts -nonewline $handle "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n$text"
    close $handle
    set setup [dict create header h.sp netlist n.sp top t.sp vdd 3.3 folder [temporaryDirectory] \
        part retried trimlog $log whole 0 simulator [list apply {{fallback folder name text} {
            lappend ::retried_runs $name
            switch -- $name {
                verify {return $fallback}
                verify_steps {return [case part_good_verify.log]}
                default {return [case part_good_table.log]}
            }
        }} $fallback]]
    set ::retried_runs {}
    set figures [intrim::trim::procedure $setup 100.0]
    file delete $fallback
    list [lrange $::retried_runs end-1 end] [dict get $figures status] [log_text $log]
} -result {{verify verify_steps} pass {part=retried status=pass reason=within-limit code=+10 residual_uv=+70.000 temp=26.995 limit_uv=100}}

# a run retried with fixed source steps

proc fake_run {folder name text} {
    set ::decks($name) $text
    set path [file join [temporaryDirectory] $name.log]
    set handle [open $path w]
    if {$name eq "points" || ($name eq "points_steps" && $::retry_fails)} {
        puts $handle "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started"
    }
    puts $handle "point code=-3 temp=27 load=mid vos_uv=117.37\npoint code=-2 temp=27 load=mid vos_uv=2.644"
    close $handle
    return $path
}

proc retry_setup {} {
    return [dict create header h.spice netlist n.spice top t.sp vdd 3.3 \
        folder [temporaryDirectory] simulator fake_run]
}

test retry-steps {a run with a transient fallback is repeated once with 50 fixed source steps, whose points count} -body {
    set ::retry_fails 0
    array unset ::decks
    lassign [intrim::trim::measure [retry_setup] points {{-3 27 mid} {-2 27 mid}}] log points
    list [file tail $log] [lmap point $points {dict get $point vos_uv}] \
        [string match "*option gminsteps=0 noopiter itl2=100*" $::decks(points)] \
        [string match "*option gminsteps=0 srcsteps=50 noopiter itl2=100*" $::decks(points_steps)]
} -result {points_steps.log {117.37 2.644} 1 1}

test retry-steps-fails {a retry that falls back to a transient too fails the part as a simulation that failed} -body {
    set ::retry_fails 1
    catch {intrim::trim::measure [retry_setup] points {{-3 27 mid} {-2 27 mid}}} message options
    list [lindex [dict get $options -errorcode] 2] [string match "*points_steps.log*transient fallback*" $message]
} -result {simulation-failed 1}

test retry-missing-point {a run that misses a wanted point without a warning is repeated with fixed source steps} -body {
    set setup [dict create header h.spice netlist n.spice top t.sp vdd 3.3 folder [temporaryDirectory] \
        simulator {apply {{folder name text} {
            set path [file join $folder $name.log]
            set handle [open $path w]
            puts $handle "point code=-3 temp=27 load=mid vos_uv=117.37"
            if {$name eq "short_steps"} {
                puts $handle "point code=-2 temp=27 load=mid vos_uv=2.644"
            }
            close $handle
            return $path
        }}}]
    lassign [intrim::trim::measure $setup short {{-3 27 mid} {-2 27 mid}}] log points
    list [file tail $log] [llength $points]
} -result {short_steps.log 2}

test deck-no-fallback {every deck deselects the transient fallback ahead of its options} -body {
    set lines [split [intrim::trim::table_deck h.sp n.sp t.sp 3.3 {{0 27 mid}}] \n]
    set at [lsearch $lines "optran *"]
    list [lindex $lines $at] [expr {$at < [lsearch $lines "option *"]}]
} -result {{optran 1 1 1 0 1u 0} 1}

test retry-other-error {an ngspice error is retried once, and the repeat's error stands} -body {
    set handle [open [file join [temporaryDirectory] broken.log] w]
    puts $handle "Error: no such vector"
    close $handle
    set setup [dict create header h.spice netlist n.spice top t.sp vdd 3.3 folder [temporaryDirectory] \
        simulator {apply {{folder name text} {return [file join $folder broken.log]}}}]
    catch {intrim::trim::measure $setup broken {{0 27 mid}}} message
    set message
} -match glob -result {*broken.log:1: ngspice error: Error: no such vector}

file delete [file join [temporaryDirectory] parts.log]
foreach name {points.log points_steps.log broken.log short.log short_steps.log} {
    file delete [file join [temporaryDirectory] $name]
}
cleanupTests
file delete -force $scratch
