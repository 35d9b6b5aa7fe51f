#!/usr/bin/env tclsh
# usage: tclsh tools/yield.tcl PARAMETERS OSDI FOLDER [PARTS]
# Trims PARTS model parts (1000 by default) with the production procedure and
# writes FOLDER/yield.txt: the command, the draws, the figures of offset
# before and after trim and of drift after trim, and one line a part.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require intrim::model

set seed 1
set vdd 3.3

# Spread of the untrimmed offset: 457.6 uV sigma over the 40 mismatch samples of
# the trim bench at typ on the extracted core. The later stages' share is the
# sigma of their own offset at the sense nodes, 842 uV over the same 40 seeds
# of the later-stage block at typ, divided by the first-stage gain of 19.03,
# and the pair takes the rest in quadrature.
set sigma_untrimmed_uv 457.6
set sigma_later_sense_uv 842.0
set gain1_nominal 19.03
set sigma_pair_uv [expr {sqrt($sigma_untrimmed_uv ** 2 - ($sigma_later_sense_uv / $gain1_nominal) ** 2)}]

proc usage {} {
    puts stderr "usage: tclsh tools/yield.tcl PARAMETERS OSDI FOLDER \[PARTS\]"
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

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

if {[llength $argv] < 3 || [llength $argv] > 4} {
    usage
}
lassign $argv parameter_path osdi folder parts
if {$parts eq ""} {
    set parts 1000
}
if {![string is integer -strict $parts] || $parts < 2} {
    usage
}
if {![file exists $osdi]} {
    puts stderr "yield: no compiled model $osdi (make model)"
    exit 1
}
if {[catch {intrim::model::read_parameters $parameter_path} nominal]} {
    puts stderr "yield: $nominal"
    exit 1
}

# the model alone, one thread
set folder [file normalize $folder]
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
set draws {}
set lines {}
set failures {}
foreach name {untrimmed trimmed drift} {
    set $name {}
}
for {set part 1} {$part <= $parts} {incr part} {
    set pair_uv [expr {$sigma_pair_uv * [gaussian]}]
    set later_uv [expr {$sigma_later_sense_uv * [gaussian]}]
    lappend draws [list $pair_uv $later_uv]
    set parameters $nominal
    dict set parameters vos_pair [expr {[dict get $nominal vos_pair] + $pair_uv * 1e-6}]
    dict set parameters vos_later [expr {[dict get $nominal vos_later] + $later_uv * 1e-6}]
    write_file $card [intrim::model::card intrim_model $parameters]
    set setup [dict create header $header netlist $card top $top vdd $vdd \
        folder $work part model$part trimlog $trimlog whole 0]
    if {[catch {intrim::trim::procedure $setup} figures]} {
        lappend failures $part
        lappend lines [format "%4d %+9.1f %+9.1f failed: %s" $part $pair_uv $later_uv $figures]
        continue
    }
    dict with figures {
        lappend untrimmed $offset_untrimmed_uv
        lappend trimmed $offset_trimmed_uv
        lappend drift $drift_uv_per_c
        lappend lines [format "%4d %+9.1f %+9.1f %+3d %+9.2f %+8.2f %6.3f" $part $pair_uv $later_uv \
            $best_code $offset_untrimmed_uv $offset_trimmed_uv $drift_uv_per_c]
    }
}

set report [list "command: tclsh tools/yield.tcl [join $argv]" \
    "model parameters: [file normalize $parameter_path]" \
    [format "parts: %d, seed %d, pair offset sigma %.1f uV, later stages %.1f uV at the sense nodes" \
        $parts $seed $sigma_pair_uv $sigma_later_sense_uv] \
    [format "drawn: pair offset sigma %.1f uV, later stages %.1f uV" \
        [lindex [statistics [lmap draw $draws {lindex $draw 0}]] 1] \
        [lindex [statistics [lmap draw $draws {lindex $draw 1}]] 1]] \
    "failed parts: [llength $failures]" ""]
lappend report [format "%-30s %10s %10s %10s %10s" figure mean sigma least greatest]
foreach name {untrimmed trimmed drift} title {"offset before trim (uV)" "offset after trim (uV)" "drift after trim (uV/C)"} {
    if {[llength [set $name]] < 2} {
        lappend report [format "%-30s %10s" $title "no value"]
        continue
    }
    lappend report [format "%-30s %10.3f %10.3f %10.3f %10.3f" $title {*}[statistics [set $name]]]
}
set over_offset [llength [lsearch -all -inline -not -exact [lmap value $trimmed {expr {abs($value) > 100.0}}] 0]]
set over_drift [llength [lsearch -all -inline -not -exact [lmap value $drift {expr {$value > 3.0}}] 0]]
lappend report "" "parts over 100 uV after trim: $over_offset" "parts over 3 uV/C: $over_drift" "" \
    "part  pair_uv  later_uv code untrimmed trimmed drift" {*}$lines
write_file [file join $folder yield.txt] "[join $report \n]\n"
puts [join [lrange $report 0 [expr {[lsearch -exact $report "part  pair_uv  later_uv code untrimmed trimmed drift"] - 1}]] \n]
exit [expr {[llength $failures] ? 1 : 0}]
