package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require intrim::trim

set cases [file join [file dirname [file normalize [info script]]] cases]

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
} -result {{{destroy all} {let vos_uv = -9.99e9} {option temp=85} {alter vret dc=0} {alter vts dc=3.3}} {echo "point code=-3 temp=85 load=vss vos_uv=$&vos_uv"} {alter vtm0 dc=3.3} {alter vtm1 dc=3.3}}

test deck-load {an unknown load is rejected} -body {
    intrim::trim::table_deck h.sp n.sp t.sp 3.3 {{0 27 vdd}}
} -returnCodes error -result {load vdd is neither mid nor vss}

test deck-verify {the verify run measures 27 C and sweeps from 25 C both ways for each load at its code} -body {
    set lines [split [intrim::trim::verify_deck h.sp n.sp t.sp 3.0 -17 {mid vss}] \n]
    list [lsearch -all -inline -regexp $lines {^(op|dc temp .*)$}] [lsearch -all -inline -glob $lines "alter vret *"] \
        [lsearch -inline -glob $lines "vts *"] [lsearch -inline -glob $lines "vtm0 *"] \
        [lindex $lines [expr {[lsearch $lines "*let vos_uv = vos_all*"] - 1}]]
} -result {{op {dc temp 25 -40 -5} {dc temp 25 85 30} op {dc temp 25 -40 -5} {dc temp 25 85 30}} {{alter vret dc=1.5} {alter vret dc=0}} {vts ts_drive 0 3.0} {vtm0 tm0_drive 0 3.0} {  let vos_uv = -9.99e9}}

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

cleanupTests
