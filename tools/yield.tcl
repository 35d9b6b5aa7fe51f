#!/usr/bin/env tclsh
# usage: tclsh tools/yield.tcl BENCH RUN OSDI FOLDER [PARTS] [DRAWS]
# BENCH is the model bench's folder at typ, RUN a sign-off run with the trim
# bench's samples at typ. Writes FOLDER/yield.txt.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require intrim::model

set seed 1
set vdd 3.3
set limit_uv 100.0
# the sign-off's own count, offset_sigma in signoff/intrim.toml
set samples 40

proc usage {} {
    puts stderr "usage: tclsh tools/yield.tcl BENCH RUN OSDI FOLDER \[PARTS\] \[DRAWS\]"
    exit 2
}

# Box-Muller on Tcl's own generator, which repeats for a seed
proc gaussian {} {
    set u [expr {1.0 - rand()}]
    set v [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * $v)}]
}

proc statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "statistics need two values, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}] \
        [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

proc sigma {values} {
    return [lindex [statistics $values] 1]
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a path inside the project, from its root
proc shown {path} {
    global root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# mismatch draws on the kit

# Runs a deck of a draw and returns its records.
proc draw_records {folder name text} {
    set log [intrim::trim::simulate $folder $name $text]
    return [list $log [intrim::model::read_records $log]]
}

# The later stages' own offset at the sense nodes (uV) of each draw.
proc later_draws {draws folder sense_points vdd} {
    set offsets {}
    foreach draw $draws {
        set here [file join $folder later seed_[dict get $draw seed]]
        lassign [draw_records $here later [intrim::model::later_offset_deck \
            [dict get $draw header] [dict get $draw netlist] $vdd $sense_points]] log records
        lappend offsets [intrim::model::value $log [intrim::model::record $log $records later] later_uv]
    }
    return $offsets
}

# The string ratio d of each side in each draw.
proc string_draws {draws folder vdd} {
    set ratios {n {} p {}}
    foreach draw $draws {
        set here [file join $folder strings seed_[dict get $draw seed]]
        lassign [draw_records $here strings [intrim::model::string_deck \
            [dict get $draw header] [dict get $draw netlist] $vdd]] log records
        foreach side {n p} code {31 -31} {
            dict lappend ratios $side [intrim::model::string_ratio [intrim::model::tap_logs $log $records $code]]
        }
    }
    return $ratios
}

proc seeds_of {draws} {
    return "[dict get [lindex $draws 0] seed] to [dict get [lindex $draws end] seed]"
}

# arguments

if {[llength $argv] < 4 || [llength $argv] > 6} {
    usage
}
lassign $argv bench run osdi folder parts draw_count
if {$parts eq ""} {
    set parts 1000
}
if {$draw_count eq ""} {
    set draw_count 24
}
if {![string is integer -strict $parts] || $parts < 2
        || ![string is integer -strict $draw_count] || $draw_count < 2 || $draw_count > $samples} {
    usage
}
if {![file exists $osdi]} {
    puts stderr "yield: no compiled model $osdi (make model)"
    exit 1
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "yield: PDK_ROOT is not set"
    exit 1
}
set folder [file normalize $folder]
set bench [file normalize $bench]
set run [file normalize $run]
file delete -force [file join $folder later] [file join $folder strings] [file join $folder work]
file mkdir $folder

# spreads

# the kit's decks run with the kit's own init, one thread
set kit_init [file join $folder kit]
file mkdir $kit_init
set env(PDK) ihp-sg13g2
if {[catch {
    write_file [file join $kit_init .spiceinit] \
        "[intrim::model::read_text [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]\nset num_threads=1\n"
    set env(SPICE_USERINIT_DIR) $kit_init

    set nominal [intrim::model::read_parameters [file join $bench parameters.txt]]
    set input_log [file join $bench input.log]
    set sense_points [dict get [intrim::model::input_values $input_log \
        [intrim::model::read_records $input_log]] sense_points]

    set signoff [intrim::model::trim_samples $run $samples]
    set sigma_untrimmed_uv [sigma [lmap sample $signoff {dict get $sample offset_uv}]]

    set draws [lrange $signoff 0 [expr {$draw_count - 1}]]
    set sigma_later_sense_uv [sigma [later_draws $draws $folder $sense_points $vdd]]
    set ratios [string_draws $draws $folder $vdd]
    set sigma_ratio_n [sigma [dict get $ratios n]]
    set sigma_ratio_p [sigma [dict get $ratios p]]
} message]} {
    puts stderr "yield: $message"
    exit 1
}

set gain1 [dict get $nominal gain1]
set later_input_uv [expr {$sigma_later_sense_uv / $gain1}]
if {$later_input_uv >= $sigma_untrimmed_uv} {
    puts stderr [format "yield: the later stages alone give %.1f uV at the input, over the %.1f uV of the samples" \
        $later_input_uv $sigma_untrimmed_uv]
    exit 1
}
set sigma_pair_uv [expr {sqrt($sigma_untrimmed_uv ** 2 - $later_input_uv ** 2)}]

# model parts, the model alone

set work [file join $folder work]
file mkdir $work
write_file [file join $folder .spiceinit] "set num_threads=1\nosdi [file normalize $osdi]\n"
set env(SPICE_USERINIT_DIR) $folder
set header [file join $folder header.spice]
set card [file join $folder card.spice]
set top [file join $folder top.spice]
write_file $header "* the model needs no kit models\n"
write_file $top [intrim::model::wrapper intrim_model]
set trimlog [file join $folder trim.log]
file delete $trimlog

expr {srand($seed)}
set drawn {pair {} later {} ratio_n {} ratio_p {}}
set lines {}
set failures {}
set judged {}
foreach name {untrimmed trimmed drift} {
    set $name {}
}
for {set part 1} {$part <= $parts} {incr part} {
    set pair_uv [expr {$sigma_pair_uv * [gaussian]}]
    set later_uv [expr {$sigma_later_sense_uv * [gaussian]}]
    set ratio_n [expr {[dict get $nominal ratio_n] + $sigma_ratio_n * [gaussian]}]
    set ratio_p [expr {[dict get $nominal ratio_p] + $sigma_ratio_p * [gaussian]}]
    foreach name {pair later ratio_n ratio_p} value [list $pair_uv $later_uv $ratio_n $ratio_p] {
        dict lappend drawn $name $value
    }
    set parameters $nominal
    dict set parameters vos_pair [expr {[dict get $nominal vos_pair] + $pair_uv * 1e-6}]
    dict set parameters vos_later [expr {[dict get $nominal vos_later] + $later_uv * 1e-6}]
    dict set parameters ratio_n $ratio_n
    dict set parameters ratio_p $ratio_p
    write_file $card [intrim::model::card intrim_model $parameters]
    set setup [dict create header $header netlist $card top $top vdd $vdd \
        folder $work part model$part trimlog $trimlog whole 0]
    set drawn_text [format "%4d %+9.1f %+9.1f %.6f %.6f" $part $pair_uv $later_uv $ratio_n $ratio_p]
    if {[catch {intrim::trim::procedure $setup $limit_uv} figures]} {
        lappend failures $part
        lappend lines "$drawn_text stopped: $figures"
        continue
    }
    dict with figures {
        lappend untrimmed $offset_untrimmed_uv
        lappend trimmed $offset_trimmed_uv
        lappend drift $drift_uv_per_c
        if {$status ne "pass"} {
            lappend judged $part
        }
        lappend lines [format "%s %+3d %+9.2f %+8.2f %6.3f %s" $drawn_text \
            $best_code $offset_untrimmed_uv $offset_trimmed_uv $drift_uv_per_c $reason]
    }
}

# report

set report [list "command: tclsh tools/yield.tcl [join $argv]" \
    "model parameters: [shown [file join $bench parameters.txt]]" "" "spreads and the runs they come from:" \
    [format "  offset before trim: %.1f uV sigma over %d samples, trim bench at typ, %s/typ_sample_1 to %d/command.log" \
        $sigma_untrimmed_uv $samples [shown [file join $run spec trim]] $samples] \
    [format "  later stages: %.1f uV sigma at the sense nodes over %d draws (seeds %s), %s/seed_N/later.log, %.2f uV at the input over a first-stage gain of %.3f" \
        $sigma_later_sense_uv $draw_count [seeds_of $draws] [shown [file join $folder later]] $later_input_uv $gain1] \
    [format "  string ratio: %.3g (n) and %.3g (p) sigma about %.6f and %.6f over %d draws (seeds %s), %s/seed_N/strings.log" \
        $sigma_ratio_n $sigma_ratio_p [dict get $nominal ratio_n] [dict get $nominal ratio_p] \
        $draw_count [seeds_of $draws] [shown [file join $folder strings]]] \
    [format "  input pair: %.1f uV sigma, the rest of the offset before trim" $sigma_pair_uv] \
    "" [format "parts: %d, seed %d, limit %g uV" $parts $seed $limit_uv] \
    [format "drawn: pair offset sigma %.1f uV, later stages %.1f uV, string ratio %.3g (n) and %.3g (p)" \
        [sigma [dict get $drawn pair]] [sigma [dict get $drawn later]] \
        [sigma [dict get $drawn ratio_n]] [sigma [dict get $drawn ratio_p]]] \
    "parts that stopped with an error: [llength $failures]" \
    "parts that the procedure failed: [llength $judged]" ""]
lappend report [format "%-30s %10s %10s %10s %10s" figure mean sigma least greatest]
foreach name {untrimmed trimmed drift} title {"offset before trim (uV)" "offset after trim (uV)" "drift after trim (uV/C)"} {
    if {[llength [set $name]] < 2} {
        lappend report [format "%-30s %10s" $title "no value"]
        continue
    }
    lappend report [format "%-30s %10.3f %10.3f %10.3f %10.3f" $title {*}[statistics [set $name]]]
}
set over_offset [llength [lsearch -all -inline -not -exact [lmap value $trimmed {expr {abs($value) > $limit_uv}}] 0]]
set over_drift [llength [lsearch -all -inline -not -exact [lmap value $drift {expr {$value > 3.0}}] 0]]
set heading "part  pair_uv  later_uv  ratio_n  ratio_p code untrimmed trimmed drift reason"
lappend report "" "parts over $limit_uv uV after trim: $over_offset" "parts over 3 uV/C: $over_drift" "" \
    $heading {*}$lines
write_file [file join $folder yield.txt] "[join $report \n]\n"
puts [join [lrange $report 0 [expr {[lsearch -exact $report $heading] - 1}]] \n]
exit [expr {[llength $failures] ? 1 : 0}]
