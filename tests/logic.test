package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches logic.tcl]
source [file join $here .. benches flow.tcl]

proc case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# testbench results

test result-pass {a clean bench gives its counts} -body {
    intrim::logic::read_result [case logic_bench_pass.log] failures
} -result {failures 0 checks 12166}

test result-fail {failures are counted as printed} -body {
    dict get [intrim::logic::read_result [case logic_bench_fail.log] failures] failures
} -result 3

test result-unknown {unknown outputs are counted apart from failures} -body {
    set result [intrim::logic::read_result [case logic_reset_unknown.log] {unknown_outputs failures}]
    list [dict get $result unknown_outputs] [dict get $result failures]
} -result {2 0}

test result-reset-pass {the reset test of three amplifiers} -body {
    intrim::logic::read_result [case logic_reset_pass.log] {unknown_outputs failures}
} -result {unknown_outputs 0 failures 0 checks 43}

test result-crashed {a bench that stopped before its result fails} -body {
    intrim::logic::read_result [case logic_bench_crashed.log] failures
} -returnCodes error -match glob -result {expected one RESULT line, found 0}

test result-twice {two result lines fail} -body {
    intrim::logic::read_result [case logic_bench_twice.log] failures
} -returnCodes error -match glob -result {expected one RESULT line, found 2}

test result-garbled {a count that is not a number fails} -body {
    intrim::logic::read_result [case logic_reset_garbled.log] {unknown_outputs failures}
} -returnCodes error -match glob -result {RESULT unknown_outputs is 'x'*}

test result-empty {a bench that checked nothing fails} -body {
    intrim::logic::read_result [case logic_bench_empty.log] failures
} -returnCodes error -result {the testbench checked nothing}

test result-missing-name {the reset count must be there} -body {
    intrim::logic::read_result [case logic_bench_pass.log] {unknown_outputs failures}
} -returnCodes error -result {RESULT line has no unknown_outputs}

test result-nothing {an empty log fails} -body {
    intrim::logic::read_result "" failures
} -returnCodes error -match glob -result {expected one RESULT line*}

# codes

test bits-positive {+5 sets tm2 and tm0} -body {
    intrim::logic::bits +5
} -result {0 0 0 1 0 1}

test bits-negative {-7 sets the sign and tm2 to tm0} -body {
    intrim::logic::bits -7
} -result {1 0 0 1 1 1}

test bits-negative-zero {-0 keeps its sign bit} -body {
    list [intrim::logic::bits -0] [intrim::logic::value -0] [intrim::logic::value -31] [intrim::logic::value 16]
} -result {{1 0 0 0 0 0} 0 -31 16}

test bits-range {a code beyond 31 fails} -body {
    intrim::logic::bits 32
} -returnCodes error -result {code 32 lies outside -31..+31}

test bits-garbled {a code that is not a number fails} -body {
    intrim::logic::bits 5x
} -returnCodes error -result {code '5x' is not a signed whole number}

test packed-order {the first code takes the lowest bits} -body {
    string range [intrim::logic::packed {+5 -7}] end-11 end
} -result {100111000101}

test packed-width {the packed codes fill the host's 96 bits} -body {
    set text [intrim::logic::packed {+1}]
    list [string range $text 0 3] [string length $text]
} -result {96'b 100}

test packed-count {the host takes at most 16 codes} -body {
    intrim::logic::packed [lrepeat 17 +1]
} -returnCodes error -result {the host takes 1 to 16 codes, not 17}

# decks

test deck-windows {window k runs from 1 us after its load to 10 ns before the next} -body {
    set deck [intrim::logic::cosim_deck 3.3 2 12000 20000]
    list [regexp -line {^meas tran w1_tm3_min min v\(tm3\) from=13000n to=31990n$} $deck] \
        [regexp -line {^meas tran w2_vos avg vos_uv from=50990n to=51990n$} $deck] \
        [regexp -line {^tran 20n 52000n 0 20n$} $deck] \
        [regexp -line {delay=30n} $deck]
} -result {1 1 1 1}

test deck-static {the static deck visits all 63 codes} -body {
    set deck [intrim::logic::static_deck 3.3]
    list [llength [regexp -all -inline -line {^op$} $deck]] \
        [regexp -line {^echo static -31 vos_uv=\$&vos_uv$} $deck] \
        [regexp {alter vts dc=3.3\nalter vtm4 dc=0.0\nalter vtm3 dc=0.0\nalter vtm2 dc=0.0\nalter vtm1 dc=3.3\nalter vtm0 dc=0.0\nop\n[^\n]*\necho static -2 } $deck]
} -result {63 1 1}

test deck-reading {both decks read V(OUT) - V(MID) of a follower with equal source resistances} -body {
    set readings {}
    foreach deck [list [intrim::logic::static_deck 3.3] [intrim::logic::cosim_deck 3.3 2 12000 20000]] {
        lappend readings [lsort -unique [regexp -all -inline -line {let vos_uv = \(.*$} $deck]] \
            [regexp -all -inline -line {^rsource_\S+ \S+ \S+ \S+$} $deck]
    }
    set readings
} -result {{{let vos_uv = (v(out) - v(mid))*1e6}} {{rsource_p mid inp 1k} {rsource_n out inn 1k}} {{let vos_uv = (v(out) - v(mid))*1e6}} {{rsource_p mid inp 1k} {rsource_n out inn 1k}}}

# judging the model run

proc judge_case {name {tolerance 2.0}} {
    set statics [intrim::logic::read_points [case logic_static.log] static]
    set windows [intrim::logic::read_points [case $name] window]
    return [intrim::logic::judge {+5 -3} $windows $statics 3.3 $tolerance]
}

test judge-pass {every window at its code passes} -body {
    lindex [judge_case logic_cosim_pass.log] 0
} -result 0

test judge-partial {a pin that moved while the next code shifted fails} -body {
    judge_case logic_cosim_partial.log
} -result {1 {{window 1, code +5: pin tm3 between 0 and 1.2 V, expected low}}}

test judge-sign {an offset at the code of the other sign fails} -body {
    judge_case logic_cosim_sign.log
} -result {1 {{window 2, code -3: offset -283.0 uV, model at that code 413.0 uV}}}

test judge-near {an offset 2.5 uV away fails at 2 uV and passes at 3 uV} -body {
    list [lindex [judge_case logic_cosim_near.log 2.0] 0] [lindex [judge_case logic_cosim_near.log 3.0] 0]
} -result {1 0}

test judge-missing {a missing window fails} -body {
    judge_case logic_cosim_missing.log
} -returnCodes error -result {the run has no window 2}

test judge-garbled {a value that is not a number fails} -body {
    judge_case logic_cosim_garbled.log
} -returnCodes error -result {window 1: 'vos_uv=nan' is not name=number}

test judge-twice {a window given twice fails} -body {
    judge_case logic_cosim_twice.log
} -returnCodes error -result {window 1 given twice}

test judge-no-static {a code without its operating point fails} -body {
    set statics [intrim::logic::read_points [case logic_static.log] static]
    set windows [intrim::logic::read_points [case logic_cosim_pass.log] window]
    intrim::logic::judge {+5 -4} $windows $statics 3.3 2.0
} -returnCodes error -result {no operating point at code -4}

# flow report

test flow-report {both corners and both counts are read} -body {
    intrim::flow::read_report [case logic_flow_report.log]
} -result {corner.slow {13.3684 0.3858} corner.fast {14.8437 0.1020} unrouted 0 antenna 0}

test flow-worst-either-order {the worst slack of either corner, given in either order} -body {
    set first [intrim::flow::figures {corner.slow {1.5 0.30} corner.fast {2.5 0.10} unrouted 0 antenna 0} 0]
    set second [intrim::flow::figures {corner.slow {2.5 0.10} corner.fast {1.5 0.30} unrouted 0 antenna 0} 0]
    list $first $second
} -result {{setup_slack_ns 1.5 hold_slack_ns 0.1 violations 0} {setup_slack_ns 1.5 hold_slack_ns 0.1 violations 0}}

test flow-negative {a negative slack stays negative} -body {
    dict get [intrim::flow::figures {corner.slow {-0.2 0.30} corner.fast {2.5 -0.05} unrouted 0 antenna 0} 0] hold_slack_ns
} -result -0.05

test flow-violations {drc errors, unrouted nets and antenna violations add up} -body {
    set drc [intrim::flow::read_drc [case logic_flow_route_drc.json]]
    dict get [intrim::flow::figures {corner.slow {1 1} corner.fast {1 1} unrouted 2 antenna 1} $drc] violations
} -result 6

test flow-drc-clean {the last iteration's count is read, not an earlier one} -body {
    intrim::flow::read_drc [case logic_flow_route.json]
} -result 0

test flow-drc-missing {route metrics without the drc count fail} -body {
    intrim::flow::read_drc [case logic_flow_route_missing.json]
} -returnCodes error -result {the route metrics have no detailedroute__route__drc_errors}

test flow-no-fast {a report without the fast corner fails} -body {
    intrim::flow::read_report [case logic_flow_no_fast.log]
} -returnCodes error -result {the report has no corner.fast}

test flow-nan {a slack that is not a number fails} -body {
    intrim::flow::read_report [case logic_flow_nan.log]
} -returnCodes error -result {slack 'nan' at corner fast is not a number}

test flow-twice {a count given twice fails} -body {
    intrim::flow::read_report [case logic_flow_twice.log]
} -returnCodes error -result {unrouted reported twice}

test flow-garbled {a line that is not understood fails} -body {
    intrim::flow::read_report [case logic_flow_garbled.log]
} -returnCodes error -result {line not understood: flow unrouted none}

test flow-empty {an empty report fails} -body {
    intrim::flow::read_report ""
} -returnCodes error -result {the report has no corner.slow}

cleanupTests
