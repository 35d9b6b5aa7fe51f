package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require intrim::model

set cases [file join $root tests cases]
set temporary [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary intrim-model-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

proc records_of {name} {
    set path [case $name]
    return [intrim::model::read_records $path]
}

proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]

# log reading

test read-input {the input log gives every record with its values} -body {
    set records [records_of model_input.log]
    set zero [intrim::model::record x $records input {code 0}]
    list [llength $records] [dict get $zero difference_uv] [dict get $zero ib_n_na]
} -result {17 100.1 39.0}

test read-record-match {a record is found by its code, in either sign} -body {
    set records [records_of model_input.log]
    list [dict get [intrim::model::record x $records gain1 {code 31}] g1] \
        [dict get [intrim::model::record x $records gain1 {code 0}] g1]
} -result {21.0 20.0}

test read-missing-file {a missing log is rejected} -body {
    intrim::model::read_records [case model_no_such.log]
} -returnCodes error -match regexp -result {model_no_such\.log: no such log}

test read-empty {an empty log is rejected} -body {
    intrim::model::read_records [case model_bad_empty.log]
} -returnCodes error -match regexp -result {model_bad_empty\.log: the log is empty}

test read-no-record {a log without records is rejected} -body {
    intrim::model::read_records [case model_bad_no_record.log]
} -returnCodes error -match regexp -result {model_bad_no_record\.log: the log holds no record line}

test read-garbled {a cut record is rejected with its line} -body {
    intrim::model::read_records [case model_bad_garbled.log]
} -returnCodes error -match regexp -result {model_bad_garbled\.log:[0-9]+: garbled record line}

test read-nan {nan is rejected} -body {
    intrim::model::read_records [case model_bad_nan.log]
} -returnCodes error -match regexp -result {model_bad_nan\.log:[0-9]+: gain1 g1 is not a number}

test read-sentinel {a value that kept its sentinel is rejected} -body {
    intrim::model::read_records [case model_bad_sentinel.log]
} -returnCodes error -match regexp -result {model_bad_sentinel\.log:[0-9]+: gain1 g1 still holds the sentinel}

test read-transient {a transient fallback is rejected} -body {
    intrim::model::read_records [case model_bad_transient.log]
} -returnCodes error -match regexp -result {model_bad_transient\.log:[0-9]+: .*transient fallback}

test read-error {an ngspice error is rejected} -body {
    intrim::model::read_records [case model_bad_error.log]
} -returnCodes error -match regexp -result {model_bad_error\.log:[0-9]+: ngspice error}

test read-stale {a record repeating its predecessor after a convergence failure is rejected} -body {
    intrim::model::read_records [case model_bad_stale.log]
} -returnCodes error -match regexp -result {model_bad_stale\.log:[0-9]+: the bias record repeats}

test read-repeated {a record given twice is rejected} -body {
    set path [case model_bad_repeated.log]
    intrim::model::input_values $path [intrim::model::read_records $path]
} -returnCodes error -match regexp -result {model_bad_repeated\.log: the gain1 code=31 record is given 2 times}

test read-missing-temperature {a sweep without its cold end is rejected} -body {
    set path [case model_bad_missing.log]
    intrim::model::input_values $path [intrim::model::read_records $path]
} -returnCodes error -match regexp -result {model_bad_missing\.log: no bias temp=-40 record}

test read-missing-value {a record without a wanted value is rejected} -body {
    intrim::model::value x {g1 20.0} sense_uv
} -returnCodes error -result {x: the record lacks sense_uv}

# fits

test ratio-known {the string ratio of a geometric string} -body {
    set logs {}
    for {set tap 1} {$tap <= 31} {incr tap} {
        lappend logs $tap [expr {$tap * log(1.0045)}]
    }
    near [intrim::model::string_ratio $logs] 0.0045 1e-12
} -result 1

test ratio-reversed {a string that falls from tap to tap is rejected} -body {
    intrim::model::string_ratio {1 -0.004 2 -0.008}
} -returnCodes error -match glob -result {*taps are reversed}

test ratio-empty {no tap is rejected} -body {
    intrim::model::string_ratio {}
} -returnCodes error -result {no tap ratio to fit}

test departure-known {the departure of one tap off the law} -body {
    near [intrim::model::law_departure [list 1 [expr {log(1.004)}] 2 [expr {2 * log(1.004) + 0.001}]] 0.004] 0.001
} -result 1

test line-known {a line's slope and its value at x0} -body {
    lassign [intrim::model::line_fit {{-40 366.0} {27 500.0} {85 616.0}} 27] slope value
    list [near $slope 2.0] [near $value 500.0]
} -result {1 1}

test line-one-point {a line of one point is rejected} -body {
    intrim::model::line_fit {{27 500.0}}
} -returnCodes error -result {a line needs two points, got 1}

test line-same-x {a line of one x is rejected} -body {
    intrim::model::line_fit {{27 500.0} {27 510.0}}
} -returnCodes error -result {a line needs two distinct x values}

test bias-known {the bias exponent of an exact law} -body {
    set points {}
    foreach temp {-40 27 85} {
        lappend points [list $temp [expr {40.0 * exp(2.5 * (1.0 - 300.15 / ($temp + 273.15)))}]]
    }
    lassign [intrim::model::bias_fit $points] ib exponent
    list [near $ib 40.0] [near $exponent 2.5]
} -result {1 1}

test bias-negative {a negative bias current is rejected} -body {
    intrim::model::bias_fit {{-40 20.0} {27 -1.0}}
} -returnCodes error -match glob -result {the bias current at 27 C is -1.0*}

# parameters

proc synthetic {} {
    set input [intrim::model::input_values [case model_input.log] [records_of model_input.log]]
    set later [intrim::model::later_values [case model_later.log] [records_of model_later.log]]
    return [intrim::model::parameters $input $later]
}

test parameters-pair {pair offset, string ratios and slopes each way} -body {
    set parameters [synthetic]
    list [near [dict get $parameters vos_pair] 100e-6 1e-11] \
        [near [dict get $parameters ratio_n] 0.005 1e-8] [near [dict get $parameters ratio_p] 0.004 1e-8] \
        [near [dict get $parameters slope_n] 1.05 1e-5] [near [dict get $parameters slope_p] 1.08 1e-5]
} -result {1 1 1 1 1}

test parameters-servo {the servo's residual is taken out at its own gain} -body {
    set input [intrim::model::input_values [case model_input.log] [records_of model_input.log]]
    list [near [dict get $input offset_zero] 100.0 0.01] [dict get $input gain1] [dict get $input bias_na] \
        [llength [dict get $input sense_points]]
} -result {1 20.0 40.0 9}

test parameters-later {later stages, bias and output} -body {
    set parameters [synthetic]
    list [near [dict get $parameters vos_later] 500e-6 1e-12] \
        [near [dict get $parameters vos_later_tc] 2e-6 1e-11] \
        [near [dict get $parameters gain] 2e5 1e-3] [dict get $parameters pole] \
        [near [dict get $parameters ib] 40e-9 1e-15] [near [dict get $parameters ib_exp] 2.5 1e-4] \
        [near [dict get $parameters rout] 1e5 1e-3] [near [dict get $parameters rout_hf] 400.0 1e-6]
} -result {1 1 1 15.0 1 1 1 1}

test parameters-reversed {a reversed sign bit is caught} -body {
    set path [case model_bad_reversed.log]
    set input [intrim::model::input_values $path [intrim::model::read_records $path]]
    set later [intrim::model::later_values [case model_later.log] [records_of model_later.log]]
    intrim::model::parameters $input $later
} -returnCodes error -match glob -result {code +31 moves the pair by +* uV and code -31 by -* uV, so the sign bit or the sides are reversed}

test parameters-output {an output admittance under the load's is rejected} -body {
    set input [intrim::model::input_values [case model_input.log] [records_of model_input.log]]
    set later [intrim::model::later_values [case model_later.log] [records_of model_later.log]]
    dict set later y_low 0.9e-4
    intrim::model::parameters $input $later
} -returnCodes error -match glob -result {the output admittance at low frequency*}

test figures-known {steps, shares and departure} -body {
    set input [intrim::model::input_values [case model_input.log] [records_of model_input.log]]
    set figures [intrim::model::figures [synthetic] $input]
    list [near [dict get $figures pair_offset_uv] 100.0 1e-5] \
        [near [dict get $figures later_offset_uv] 25.0 1e-6] \
        [near [dict get $figures step_n_uv] [expr {1.05 * $vt * log(1.005) * 1e6}] 1e-3] \
        [near [dict get $figures step_p_uv] [expr {1.08 * $vt * log(1.004) * 1e6}] 1e-3] \
        [expr {[dict get $figures law_departure_uv] < 0.05}]
} -result {1 1 1 1 1}

test offset-steps {a positive code lowers the offset, a negative one raises it} -body {
    set parameters [synthetic]
    set zero [intrim::model::offset_uv $parameters 0]
    list [near $zero 125.0 1e-6] [expr {[intrim::model::offset_uv $parameters 1] < $zero}] \
        [expr {[intrim::model::offset_uv $parameters -1] > $zero}]
} -result {1 1 1}

test card-round-trip {parameters survive their file, and the card holds every one} -body {
    set path [makeFile {} model_parameters.txt]
    intrim::model::write_parameters $path [synthetic]
    set parameters [intrim::model::read_parameters $path]
    list [near [dict get $parameters slope_p] 1.08 1e-5] \
        [regexp {^\.model intrim_model intrim_va tref=300\.15 vos_pair=.* rout_hf=400\s*$} \
            [intrim::model::card intrim_model $parameters]]
} -cleanup {
    removeFile model_parameters.txt
} -result {1 1}

test card-missing {a card without a parameter is rejected} -body {
    intrim::model::card intrim_model [dict remove [synthetic] pole]
} -returnCodes error -result {the model parameters lack pole}

test parameters-garbled {a garbled parameter file is rejected} -body {
    set path [makeFile "gain1 20\npole fifteen\n" model_garbled.txt]
    intrim::model::read_parameters $path
} -cleanup {
    removeFile model_garbled.txt
} -returnCodes error -match regexp -result {model_garbled\.txt:2: garbled parameter line}

# comparison

test largest-order {the largest difference in either order of the tables} -body {
    set model {-1 10.0 0 5.0 1 -3.0}
    set amplifier {-1 12.5 0 5.5 1 -9.0}
    list [intrim::model::largest_difference $model $amplifier] \
        [intrim::model::largest_difference $amplifier $model] \
        [intrim::model::largest_difference {-1 10.0 0 5.0 1 -3.0} {-1 22.0 0 5.0 1 -3.5}]
} -result {{6.0 1} {6.0 1} {12.0 -1}}

test largest-missing {a code missing from one table is rejected} -body {
    intrim::model::largest_difference {0 5.0 1 -3.0} {0 5.0}
} -returnCodes error -result {the amplifier table has no code 1}

# sign-off samples

# A run folder of the trim bench at typ with a sample for each offset, the
# seed of each being ten more than its index.
proc sample_run {name offsets} {
    set run [makeDirectory $name]
    set index 0
    foreach offset $offsets {
        incr index
        set folder [file join $run spec trim typ_sample_$index]
        file mkdir $folder
        foreach {file text} [list command.log "best_code = 3\noffset_untrimmed_uv = $offset\ncodes_measured = 4\n" \
                header.spice "* typ sample $index\n.option seed=[expr {$index + 10}] method=gear trtol=1\n" \
                cells.spice "* cells\n"] {
            set handle [open [file join $folder $file] w]
            puts -nonewline $handle $text
            close $handle
        }
    }
    return $run
}

test samples-read {every sample gives its offset and its seed in order} -body {
    set samples [intrim::model::trim_samples [sample_run run_good {-312.5 48.25 1000.0}] 3]
    lmap sample $samples {list [dict get $sample offset_uv] [dict get $sample seed] [file tail [dict get $sample folder]]}
} -cleanup {
    removeDirectory run_good
} -result {{-312.5 11 typ_sample_1} {48.25 12 typ_sample_2} {1000.0 13 typ_sample_3}}

test samples-count {a run with fewer samples than the sign-off takes is rejected} -body {
    intrim::model::trim_samples [sample_run run_short {-312.5 48.25}] 3
} -cleanup {
    removeDirectory run_short
} -returnCodes error -match glob -result {*run_short/spec/trim: 2 samples at typ where 3 were expected}

test samples-gap {a run with a gap in its samples is rejected} -body {
    set run [sample_run run_gap {-312.5 48.25 1000.0}]
    file rename [file join $run spec trim typ_sample_2] [file join $run spec trim typ_sample_4]
    intrim::model::trim_samples $run 3
} -cleanup {
    removeDirectory run_gap
} -returnCodes error -match glob -result {*run_gap/spec/trim/typ_sample_2: no such folder}

test samples-missing-run {a folder without a trim bench is rejected} -body {
    intrim::model::trim_samples [makeDirectory run_empty] 3
} -cleanup {
    removeDirectory run_empty
} -returnCodes error -match glob -result {*run_empty/spec/trim: no such folder, so the run holds no trim bench}

test samples-garbled {a cut figure is rejected with its line} -body {
    set run [sample_run run_garbled {-312.5 48.2e 1000.0}]
    intrim::model::trim_samples $run 3
} -cleanup {
    removeDirectory run_garbled
} -returnCodes error -match glob -result {*typ_sample_2/command.log:2: offset_untrimmed_uv is not a number: 48.2e}

test samples-twice {a figure printed twice is rejected} -body {
    set run [sample_run run_twice {-312.5 48.25 1000.0}]
    set handle [open [file join $run spec trim typ_sample_3 command.log] a]
    puts $handle "offset_untrimmed_uv = 998.0"
    close $handle
    intrim::model::trim_samples $run 3
} -cleanup {
    removeDirectory run_twice
} -returnCodes error -match glob -result {*typ_sample_3/command.log: offset_untrimmed_uv is printed 2 times, not once}

test samples-no-log {a sample without its command log is rejected} -body {
    set run [sample_run run_no_log {-312.5 48.25 1000.0}]
    file delete [file join $run spec trim typ_sample_1 command.log]
    intrim::model::trim_samples $run 3
} -cleanup {
    removeDirectory run_no_log
} -returnCodes error -match glob -result {*typ_sample_1/command.log: no such file}

test samples-no-seed {a sample whose header has no seed is rejected} -body {
    set run [sample_run run_no_seed {-312.5 48.25 1000.0}]
    set handle [open [file join $run spec trim typ_sample_2 header.spice] w]
    puts $handle "* typ sample 2\n.option method=gear"
    close $handle
    intrim::model::trim_samples $run 3
} -cleanup {
    removeDirectory run_no_seed
} -returnCodes error -match glob -result {*typ_sample_2/header.spice: no seed}

# decks

# The analyses of a deck, each with whether a destroy all came since the one before.
proc fresh_analyses {text} {
    set result {}
    set fresh 0
    foreach line [split $text \n] {
        if {$line eq "destroy all"} {
            set fresh 1
        }
        if {[regexp {^(op$|dc |ac )} $line]} {
            lappend result [list [lindex $line 0] $fresh]
            set fresh 0
        }
    }
    return $result
}

test deck-input-fresh {every operating point and sweep of the input deck starts on a fresh plot} -body {
    set analyses [fresh_analyses [intrim::model::input_deck h.spice n.spice 3.3]]
    list [llength $analyses] [lsearch -all -inline -exact $analyses {op 0}] [lsearch -all -inline -exact $analyses {dc 0}]
} -result {8 {} {}}

test deck-later-fresh {every analysis of the later deck starts on a fresh plot} -body {
    set analyses [fresh_analyses [intrim::model::later_deck h.spice n.spice 3.3 {{85 2.66} {-40 2.9} {27 2.77}}]]
    list [llength $analyses] [lsearch -all -inline -glob $analyses {* 0}]
} -result {5 {}}

test deck-later-level {the sense level follows temperature in rising order} -body {
    set text [intrim::model::later_deck h.spice n.spice 3.3 {{85 2.66} {-40 2.9} {27 2.77}}]
    regexp -line {^bsense sense 0 v = (.*)$} $text -> level
    set level
} -result {pwl(temper, -40, 2.9, 27, 2.77, 85, 2.66)}

test deck-draws {the decks of a mismatch draw hold operating points alone, each on a fresh plot} -body {
    set strings [intrim::model::string_deck h.spice n.spice 3.3]
    set later [intrim::model::later_offset_deck h.spice n.spice 3.3 {{27 2.77}}]
    list [fresh_analyses $strings] [fresh_analyses $later] \
        [regexp -all -line {^echo "record taps code=(31|-31) log1=\$&log1 .* log31=\$&log31"$} $strings] \
        [regexp -all -line {^echo "record later later_uv=} $later]
} -result {{{op 1} {op 1}} {{op 1}} 2 1}

test deck-draw-sides {the string deck loads side n at +31 and side p at -31} -body {
    set lines [split [intrim::model::string_deck h.spice n.spice 3.3] \n]
    set first [lsearch $lines "alter vts dc=0"]
    set second [lsearch $lines "alter vts dc=3.3"]
    list [expr {$first < $second}] [lsearch -inline -glob $lines "let log31 = *(v(vdd) - v(tn31))*"] \
        [lsearch -inline -glob $lines "let log31 = *(v(vdd) - v(tp31))*"]
} -result {1 {let log31 = ln((v(vdd) - v(tn31)) / (v(vdd) - v(tn0))) * 1e6} {let log31 = ln((v(vdd) - v(tp31)) / (v(vdd) - v(tp0))) * 1e6}}

test tap-logs {the tap logs of a side read back in natural units} -body {
    set logs [intrim::model::tap_logs x [records_of model_input.log] -31]
    list [dict size $logs] [near [dict get $logs 31] [expr {31 * log(1.004)}] 1e-6]
} -result {31 1}

test deck-clear {each value of the input deck is cleared to the sentinel before its operating point} -body {
    set text [intrim::model::input_deck h.spice n.spice 3.3]
    set missing {}
    foreach name {difference_uv sense_uv ib_p_na ib_n_na g1 log1 log31} {
        if {![string match "*let $name = $::intrim::trim::sentinel*" $text]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

# the compiled model in ngspice

set work [makeDirectory model_va]
set compiled [file join $work intrim_va.osdi]
set parameters [dict create tref 300.15 vos_pair 200e-6 ratio_n 0.005 ratio_p 0.004 \
    slope_n 1.05 slope_p 1.08 gain1 20.0 ib 40e-9 ib_exp 2.5 vos_later 500e-6 vos_later_tc 2e-6 \
    gain 2e5 pole 15.0 rload 10e3 rout 1e5 rout_hf 400.0]

proc model_setup {} {
    set handle [open [file join $::work .spiceinit] w]
    puts $handle "osdi $::compiled"
    close $handle
    set ::env(SPICE_USERINIT_DIR) $::work
    set setup [dict create header [file join $::work header.spice] netlist [file join $::work card.spice] \
        top [file join $::work top.spice] vdd 3.3 folder $::work]
    foreach {key text} [list header "* no kit models\n" netlist [intrim::model::card intrim_model $::parameters] \
            top [intrim::model::wrapper intrim_model]] {
        set handle [open [dict get $setup $key] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $setup
}

# The follower offset from the equations, written out again: the pair's PTAT
# part, the later stages over the first-stage gain at the code, and the
# offset current through the equal 1 kOhm sources, read as V(OUT) - V(MID).
proc expected_uv {code temp} {
    dict with ::parameters {}
    set kelvin [expr {$temp + 273.15}]
    set vt [expr {1.380649e-23 * $tref / 1.602176634e-19}]
    if {$code >= 0} {
        set loaded [expr {(1.0 + $ratio_n) ** $code}]
        set pair [expr {$vos_pair - $slope_n * $vt * log($loaded)}]
        set inn_share [expr {2.0 / (1.0 + $loaded)}]
    } else {
        set loaded [expr {(1.0 + $ratio_p) ** -$code}]
        set pair [expr {$vos_pair + $slope_p * $vt * log($loaded)}]
        set inn_share [expr {2.0 * $loaded / (1.0 + $loaded)}]
    }
    set g1 [expr {$gain1 * 2.0 * $loaded / (1.0 + $loaded)}]
    set later [expr {($vos_later + $vos_later_tc * ($kelvin - $tref)) / $g1}]
    set bias [expr {$ib * exp($ib_exp * (1.0 - $tref / $kelvin)) * ($inn_share - (2.0 - $inn_share))}]
    return [expr {($pair * $kelvin / $tref + $later + $bias * 1e3) * 1e6}]
}

test va-compile {openvaf compiles the model} -body {
    exec openvaf [file join $root model intrim.va] -o $compiled 2>@1
    file exists $compiled
} -result 1

test va-codes {the follower of the trim bench at every kind of code} -body {
    set table [intrim::trim::measure_codes [model_setup] codes {0 1 -1 17 -17 31 -31}]
    set misses {}
    foreach code {0 1 -1 17 -17 31 -31} {
        if {![near [dict get $table $code] [expected_uv $code 27] 0.05]} {
            lappend misses [format "%+d: %.3f against %.3f" $code [dict get $table $code] [expected_uv $code 27]]
        }
    }
    list [near [dict get $table 0] 225.0 0.05] $misses
} -result {1 {}}

test va-drift {the verify run's temperatures follow the equations} -body {
    set setup [model_setup]
    set log [intrim::trim::simulate $::work verify [intrim::trim::verify_deck [dict get $setup header] \
        [dict get $setup netlist] [dict get $setup top] 3.3 31 mid]]
    set points [intrim::trim::read_points $log]
    set misses {}
    foreach temp {-40 85} {
        set value [intrim::trim::worst [intrim::trim::select $points 31 $temp mid]]
        if {![near $value [expected_uv 31 $temp] 0.05]} {
            lappend misses [format "%g C: %.3f against %.3f" $temp $value [expected_uv 31 $temp]]
        }
    }
    set misses
} -result {}

test va-open-pins {open pins read code 0 and a driven pin draws under 1 uA} -body {
    model_setup
    set deck [join [list "* open pins" ".include [file join $::work card.spice]" \
        ".include [file join $::work top.spice]" "vsupply vdd 0 3.3" "vmid mid 0 1.65" \
        "rsource_p mid inp 1k" "rsource_n out inn 1k" \
        "xamp vdd 0 inp inn out ts tm4 tm3 tm2 tm1 tm0 intrim" "rload out mid 10k" \
        "vtm0 tm0 0 3.3" ".control" "op" "let vos_uv = (v(out) - v(mid)) * 1e6" \
        "let pin_ua = -i(vtm0) * 1e6" "echo \"record pins vos_uv=\$&vos_uv pin_ua=\$&pin_ua\"" \
        ".endc" ".end"] \n]
    set log [intrim::trim::simulate $::work pins $deck]
    set values [intrim::model::record $log [intrim::model::read_records $log] pins]
    list [near [dict get $values vos_uv] [expected_uv 1 27] 0.05] \
        [expr {[dict get $values pin_ua] > 0.1 && [dict get $values pin_ua] < 1.0}]
} -result {1 1}

test va-loop {gain and pole in the open-loop deck of the bench} -body {
    set setup [model_setup]
    set log [intrim::trim::simulate $::work loop [intrim::model::loop_deck [dict get $setup header] \
        [dict get $setup netlist] [dict get $setup top] 3.3]]
    set values [intrim::model::record $log [intrim::model::read_records $log] loop]
    list [near [dict get $values gain_db] [expr {20.0 * log10(2e5)}] 0.01] \
        [near [dict get $values pole_hz] 15.0 0.15]
} -result {1 1}

cleanupTests
file delete -force $scratch
