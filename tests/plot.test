package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root tools plot_datasheet.tcl]
source $script
source [file join $cases plot_run.tcl]

set temporary [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary intrim-plot-[pid]]
file delete -force $scratch

proc case {name} {
    return [file join $::cases $name]
}

proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# A fresh synthetic run under the scratch folder.
proc run_folder {name args} {
    set run [file join $::scratch $name]
    file delete -force $run
    plot_run::write $run {*}$args
    return $run
}

# Replaces the first line of a file that matches a pattern.
proc edit {path pattern replacement} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} {
        error "$path: no line matches $pattern"
    }
    set lines [lreplace $lines $index $index {*}$replacement]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc rounded {values {digits 3}} {
    lmap value $values {format %.${digits}f $value}
}

proc plot_script {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc comment_of {png} {
    exec magick identify -format %c $png
}

# drawing package

test plot-px-integer-range {an axis of whole numbers maps its middle to the middle} -body {
    set panel [intrim::plot::panel 70 36 490 200 {-32 32} {-4 4}]
    list [intrim::plot::px $panel -32] [intrim::plot::px $panel 0] [intrim::plot::px $panel 16] \
        [intrim::plot::py $panel 4] [intrim::plot::py $panel -2]
} -result {70.0 315.0 437.5 36.0 186.0}

test plot-px-log {a logarithmic axis puts each decade an equal width apart} -body {
    set panel [intrim::plot::panel 0 0 400 100 {1 1e4} {1 100} log log]
    list [intrim::plot::px $panel 10] [intrim::plot::px $panel 1e3] [intrim::plot::py $panel 10]
} -result {100.0 300.0 50.0}

test plot-log-bad-range {a logarithmic axis from zero is rejected} -body {
    intrim::plot::panel 0 0 400 100 {0 1e4} {1 100} log
} -returnCodes error -result {axis range 0 to 1e4 does not suit a log scale}

test plot-decades {decades cover the range} -body {
    list [intrim::plot::decades 0.1 1e8] [intrim::plot::decade_range {7.3 220}]
} -result {{0.1 1.0 10.0 100.0 1000.0 10000.0 100000.0 1000000.0 10000000.0 100000000.0} {1.0 1000.0}}

test plot-engineering {frequency labels} -body {
    lmap value {0.1 1.0 100.0 1000.0 100000.0 1e6 1e8} {intrim::plot::engineering $value}
} -result {0.1 1 100 1k 100k 1M 100M}

test plot-number {numbers, and what is not one} -body {
    set answers [list [intrim::plot::number -2.5e3 here]]
    foreach text {nan -Inf 1.2.3 {} 0x} {
        lappend answers [catch {intrim::plot::number $text here} message] $message
    }
    set answers
} -result {-2500.0 1 {here: not a number: nan} 1 {here: not a number: -Inf} 1 {here: not a number: 1.2.3} 1 {here: not a number: } 1 {here: not a number: 0x}}

# figures and production log

test plot-figures-known {the figures of a trim bench log} -body {
    datasheet::figures [case plot_command.log] {offset_untrimmed_uv offset_trimmed_uv}
} -result {offset_untrimmed_uv -134.497 offset_trimmed_uv -26.8496}

test plot-figures-twice {a figure printed twice is rejected} -body {
    datasheet::figures [case plot_command_twice.log] {offset_untrimmed_uv offset_trimmed_uv}
} -returnCodes error -match glob -result {*plot_command_twice.log:3: offset_trimmed_uv is printed twice}

test plot-figures-garbled {a garbled value is rejected with its line} -body {
    datasheet::figures [case plot_command_garbled.log] {offset_untrimmed_uv offset_trimmed_uv}
} -returnCodes error -match glob -result {*plot_command_garbled.log:1: offset_untrimmed_uv: not a number: -134.4.97}

test plot-figures-nan {nan is rejected with its line} -body {
    datasheet::figures [case plot_command_nan.log] {offset_untrimmed_uv offset_trimmed_uv}
} -returnCodes error -match glob -result {*plot_command_nan.log:2: offset_trimmed_uv: not a number: nan}

test plot-figures-failed {the log of a failed bench has no figure} -body {
    datasheet::figures [case plot_command_failed.log] {offset_untrimmed_uv offset_trimmed_uv}
} -returnCodes error -match glob -result {*plot_command_failed.log: no offset_untrimmed_uv}

test plot-figures-missing-file {a missing log is rejected} -body {
    datasheet::figures [case no_such_command.log] {offset_untrimmed_uv}
} -returnCodes error -match glob -result {*no_such_command.log: no such file}

test plot-part-pass {the one part line of a passed trim} -body {
    datasheet::part [case plot_trim_pass.log]
} -result {part typ-sample1 status pass reason within-limit code -1 residual_uv -26.85 temp 26.998 limit_uv 100.0}

test plot-part-failed {a part logged as failed is rejected with its reason} -body {
    datasheet::part [case plot_trim_failed.log]
} -returnCodes error -match glob -result {*plot_trim_failed.log: typ-sample1 failed its trim (simulation-failed)}

test plot-part-two {a production log of two lines is rejected} -body {
    datasheet::part [case plot_trim_two_parts.log]
} -returnCodes error -match glob -result {*plot_trim_two_parts.log: 2 part lines where one was expected}

test plot-part-garbled {a part line without its residual is rejected} -body {
    datasheet::part [case plot_trim_garbled.log]
} -returnCodes error -match glob -result {*plot_trim_garbled.log:1: garbled part line: part=typ-sample1 status=pass * residual_uv= temp=27 *}

test plot-part-old {a part line without status, reason and limit is rejected} -body {
    datasheet::part [case plot_trim_old.log]
} -returnCodes error -match glob -result {*plot_trim_old.log:1: garbled part line: part=typ-sample1 code=-1 residual_uv=-26.850 temp=27}

test plot-part-missing {a missing production log is rejected} -body {
    datasheet::part [case no_such_trim.log]
} -returnCodes error -match glob -result {*no_such_trim.log: no such log}

# trimmed samples

test plot-samples-known {offset before and after trim, code and drift of each sample} -body {
    set run [run_folder known]
    set result {}
    foreach index {1 8 11} {
        set sample [datasheet::sample [file join $run spec trim typ_sample_$index] typ-sample$index]
        lappend result [dict get $sample code] \
            {*}[rounded [list [dict get $sample untrimmed_uv] [dict get $sample trimmed_uv] [dict get $sample drift_uv_per_c]]]
    }
    set result
} -result {-4 -412.500 47.500 0.100 3 287.500 -57.500 0.800 5 587.500 12.500 1.100}

test plot-samples-curves {each load's offset against temperature, in rising temperature} -body {
    set run [run_folder curves]
    set sample [datasheet::sample [file join $run spec trim typ_sample_2] typ-sample2]
    set mid [dict get $sample curves mid]
    set vss [dict get $sample curves vss]
    list [llength $mid] [lrange $mid 0 1] [lrange $mid end-1 end] [rounded [lrange $vss 1 1]] [rounded [lrange $vss end end]]
} -result {34 {-40 12.6} {85 37.6} 39.200 26.700}

test plot-samples-order {sample folders come in numeric order} -body {
    set run [run_folder order]
    lmap folder [datasheet::sample_folders [file join $run spec trim] typ] {file tail $folder}
} -result {typ_sample_1 typ_sample_2 typ_sample_3 typ_sample_4 typ_sample_5 typ_sample_6 typ_sample_7 typ_sample_8 typ_sample_9 typ_sample_10 typ_sample_11}

test plot-samples-gap {a missing sample folder is caught} -body {
    set run [run_folder gap]
    file delete -force [file join $run spec trim typ_sample_5]
    datasheet::sample_folders [file join $run spec trim] typ
} -returnCodes error -match glob -result {*/spec/trim: typ_sample_5 is missing, though typ_sample_6 is there}

test plot-samples-wrong-part {a production log of another part is caught} -body {
    set run [run_folder wrong_part]
    set folder [file join $run spec trim typ_sample_2]
    edit [file join $folder trim.log] {^part=} {"part=typ-sample3 status=pass reason=within-limit code=-3 residual_uv=+32.500 temp=27.002 limit_uv=100"}
    datasheet::sample $folder typ-sample2
} -returnCodes error -match glob -result {*typ_sample_2/trim.log: logs part typ-sample3 where typ-sample2 was expected}

test plot-samples-failed {a sample logged as failed is not plotted} -body {
    set run [run_folder failed]
    set folder [file join $run spec trim typ_sample_2]
    edit [file join $folder trim.log] {^part=} {"part=typ-sample2 status=fail reason=over-limit code=-3 residual_uv=+132.500 temp=27.002 limit_uv=100"}
    datasheet::sample $folder typ-sample2
} -returnCodes error -match glob -result {*typ_sample_2/trim.log: typ-sample2 failed its trim (over-limit)}

test plot-samples-temperature {a trim far from 27 C is caught, and one near it is read as logged} -body {
    set result {}
    foreach temp {27.04 -26.998 54.004 none} {
        set run [run_folder temperature]
        set folder [file join $run spec trim typ_sample_2]
        edit [file join $folder trim.log] {^part=} [list "part=typ-sample2 status=pass reason=within-limit code=-3 residual_uv=+32.500 temp=$temp limit_uv=100"]
        catch {datasheet::sample $folder typ-sample2} message
        lappend result [regsub -all {\S*/typ_sample_2/} $message {}]
    }
    set result
} -result {{verify.log: the residual was read at 27.002 C, where trim.log logs 27.04 C} {trim.log: typ-sample2 was trimmed at -26.998 C, not 27 C} {trim.log: typ-sample2 was trimmed at 54.004 C, not 27 C} {trim.log: typ-sample2 passed with no temperature}}

test plot-samples-limit {a pass against another limit, or beyond its own, is caught} -body {
    set result {}
    foreach {residual limit} {+32.500 200 +132.500 100 -132.500 100} {
        set run [run_folder limit]
        set folder [file join $run spec trim typ_sample_2]
        edit [file join $folder trim.log] {^part=} [list "part=typ-sample2 status=pass reason=within-limit code=-3 residual_uv=$residual temp=27.002 limit_uv=$limit"]
        catch {datasheet::sample $folder typ-sample2} message
        lappend result [regsub -all {\S*/typ_sample_2/} $message {}]
    }
    set result
} -result {{trim.log: typ-sample2 was judged against 200 uV, where the plots draw the limit at 100 uV} {trim.log: typ-sample2 passed with a residual of 132.500 uV, beyond its limit of 100 uV} {trim.log: typ-sample2 passed with a residual of -132.500 uV, beyond its limit of 100 uV}}

test plot-samples-residual {a residual that disagrees with the figures is caught} -body {
    set run [run_folder residual]
    set folder [file join $run spec trim typ_sample_2]
    edit [file join $folder command.log] {^offset_trimmed_uv} {"offset_trimmed_uv = -32.5"}
    datasheet::sample $folder typ-sample2
} -returnCodes error -match glob -result {*typ_sample_2/trim.log: residual 32.500 uV, where *command.log prints offset_trimmed_uv = -32.500}

test plot-samples-verify {a verify run of another residual is caught} -body {
    set run [run_folder verify]
    set folder [file join $run spec trim typ_sample_2]
    edit [file join $folder verify.log] {temp=27\.002 load=vss} {"point code=-3 temp=27.002 load=vss vos_uv=40.5"}
    datasheet::sample $folder typ-sample2
} -returnCodes error -match glob -result {*typ_sample_2/verify.log: residual 40.500 uV at 27 C, where *trim.log logs 32.500}

test plot-samples-cold {a verify run that stops short of -40 C is caught} -body {
    set run [run_folder cold]
    set folder [file join $run spec trim typ_sample_2]
    edit [file join $folder verify.log] {temp=-39\.998 load=mid} {}
    datasheet::sample $folder typ-sample2
} -returnCodes error -match glob -result {*typ_sample_2/verify.log: no point at code -3, -40 C, load mid}

test plot-samples-sentinel {a failed point of the verify run is caught} -body {
    set run [run_folder sentinel]
    set folder [file join $run spec trim typ_sample_2]
    edit [file join $folder verify.log] {temp=56\.002 load=vss} {"point code=-3 temp=56.002 load=vss vos_uv=-9.99e9"}
    datasheet::sample $folder typ-sample2
} -returnCodes error -match glob -result {*typ_sample_2/verify.log:* still holds the sentinel*}

test plot-samples-worst-reading {of two readings at one temperature the worse is drawn, in either order} -body {
    set result {}
    foreach pair {{10.0 -30.0} {-30.0 10.0}} {
        set run [run_folder twice]
        set folder [file join $run spec trim typ_sample_2]
        set path [file join $folder verify.log]
        edit $path {temp=25\.002 load=mid} [list "point code=-3 temp=25.002 load=mid vos_uv=[lindex $pair 0]" \
            "point code=-3 temp=25.002 load=mid vos_uv=[lindex $pair 1]"]
        set curve [dict get [datasheet::sample $folder typ-sample2] curves mid]
        lappend result [dict get $curve 25]
    }
    set result
} -result {-30.0 -30.0}

test plot-extent-order {the range of unequal values, in either order} -body {
    list [datasheet::extent {47.5 -57.5 12.5}] [datasheet::extent {12.5 -57.5 47.5}]
} -result {{-57.5 47.5} {-57.5 47.5}}

# trim transfer and model

test plot-table-known {the nominal table, its span and its largest step} -body {
    set run [run_folder table]
    set table [datasheet::trim_table [file join $run spec trim typ command.log]]
    list [dict size $table] [dict get $table -31] [dict get $table 0] [dict get $table 31] \
        [rounded [intrim::trim::span_mv $table]] [rounded [intrim::trim::step_max_uv $table]]
} -result {63 3625.0 60.0 -3508.0 3.565 118.000}

test plot-table-missing-code {a table without one code is rejected} -body {
    set run [run_folder table_short]
    set path [file join $run spec trim typ command.log]
    edit $path {^code  \+7 } {}
    datasheet::trim_table $path
} -returnCodes error -match glob -result {*typ/command.log: no offset at code 7}

test plot-table-twice {a code listed twice is rejected} -body {
    set run [run_folder table_twice]
    set path [file join $run spec trim typ command.log]
    edit $path {^code  \+7 } {"code  +6 offset   -750.000 uV"}
    datasheet::trim_table $path
} -returnCodes error -match glob -result {*typ/command.log:39: code 6 is listed twice}

test plot-table-garbled {a table line without its unit is rejected} -body {
    datasheet::trim_table [case plot_table_garbled.log]
} -returnCodes error -match glob -result {*plot_table_garbled.log:2: garbled table line: code -30 offset  +3511.990}

test plot-model-known {the model's transfer against the transistors} -body {
    set run [run_folder model]
    set transfer [datasheet::model_transfer [file join $run spec model typ transfer.txt]]
    list [dict size $transfer] [dict get $transfer 7] [dict get $transfer -7]
} -result {63 {-765.0 -745.0} {870.0 865.0}}

test plot-model-fields {a model line of two fields is rejected} -body {
    datasheet::model_transfer [case plot_transfer_fields.txt]
} -returnCodes error -match glob -result {*plot_transfer_fields.txt:2: not CODE MODEL_UV TRANSISTOR_UV: 0 64.927}

test plot-model-nan {a model value of nan is rejected} -body {
    datasheet::model_transfer [case plot_transfer_nan.txt]
} -returnCodes error -match glob -result {*plot_transfer_nan.txt:2: model: not a number: nan}

# loop and noise curves

test plot-open-loop-known {each setting's own curve, in order} -body {
    set run [run_folder loop]
    set curves [datasheet::open_loop [file join $run spec loop typ]]
    set result {}
    foreach setting {1 2 3 4} {
        set gain [dict get $curves $setting gain]
        lappend result [format %.2f [lindex $gain 1]]
    }
    set phase [dict get $curves 1 phase]
    lappend result [llength $gain] [format %.1f [lindex $phase 81]] [format %g [lindex $phase 80]]
} -result {101.00 102.00 103.00 104.00 362 -45.0 10}

test plot-open-loop-missing {a missing setting is rejected} -body {
    set run [run_folder loop_missing]
    file delete [file join $run spec loop typ open_loop_3.txt]
    datasheet::open_loop [file join $run spec loop typ]
} -returnCodes error -match glob -result {*loop/typ/open_loop_3.txt: no such file}

test plot-open-loop-nan {nan in a curve is rejected with its line} -body {
    datasheet::columns [case plot_open_loop_nan.txt] 4
} -returnCodes error -match glob -result {*plot_open_loop_nan.txt:2: not a number: nan}

test plot-open-loop-columns {a short row is rejected} -body {
    datasheet::columns [case plot_open_loop_columns.txt] 4
} -returnCodes error -match glob -result {*plot_open_loop_columns.txt:2: 3 columns where 4 were expected}

test plot-open-loop-frequency {frequency columns that disagree are rejected} -body {
    set folder [file join $scratch loop_frequency]
    file mkdir $folder
    foreach setting {1 2 3 4} {
        file copy -force [case plot_open_loop_frequency.txt] [file join $folder open_loop_$setting.txt]
    }
    datasheet::open_loop $folder
} -returnCodes error -match glob -result {*open_loop_1.txt: the frequency columns disagree, 0.11220184543 and 0.12589254118 Hz}

test plot-noise-known {the density in nV/rtHz, and its value at 1 kHz} -body {
    set run [run_folder noise]
    set points [datasheet::noise [file join $run spec noise typ noise_density.txt]]
    list [expr {[llength $points] / 2}] [format %.4f [lindex $points 1]] \
        [format %.4f [datasheet::at_frequency $points 1e3]]
} -result {61 50.2494 5.2440}

test plot-noise-flat {a frequency that does not rise is rejected} -body {
    datasheet::noise [case plot_noise_flat.txt]
} -returnCodes error -match glob -result {*plot_noise_flat.txt: the frequency 1.2589254118 Hz does not rise from 1.2589254118 Hz}

test plot-noise-negative {a negative density is rejected} -body {
    datasheet::noise [case plot_noise_negative.txt]
} -returnCodes error -match glob -result {*plot_noise_negative.txt: the density -1.9365846267e-7 at 1.2589254118 Hz is not positive}

test plot-noise-no-1k {a curve that misses 1 kHz is rejected} -body {
    datasheet::at_frequency {10.0 5.0 100.0 4.0} 1e3
} -returnCodes error -result {no point at 1e3 Hz}

# core of each bench

test plot-core-kinds {extracted and schematic cores are told apart} -body {
    set extracted [run_folder core_extracted 1]
    set schematic [run_folder core_schematic 1 1 schematic]
    list [datasheet::core [file join $extracted spec loop typ]] [datasheet::core [file join $schematic spec loop typ]]
} -result {{extracted core} {schematic core}}

test plot-core-mixed {samples of two kinds of core are rejected} -body {
    set run [run_folder core_mixed 3]
    plot_run::cells [file join $run spec trim typ_sample_2] schematic
    datasheet::same_core [datasheet::sample_folders [file join $run spec trim] typ]
} -returnCodes error -match glob -result {*typ_sample_2: schematic core, where *typ_sample_1 has the extracted core}

test plot-core-missing {a folder without its cells is rejected} -body {
    set run [run_folder core_missing 1]
    file delete [file join $run spec noise typ cells.spice]
    datasheet::core [file join $run spec noise typ]
} -returnCodes error -match glob -result {*noise/typ/cells.spice: no such file}

# where the plots put their points

proc drawing_of {name run} {
    lindex [datasheet::draw_$name [datasheet::read_run $run]] 0
}

test plot-draw-offset-trim {sample 1 is drawn at its offset before trim across and after trim up} -body {
    set draw [drawing_of offset_trim [run_folder draw_trim]]
    list [llength [lsearch -all -glob $draw "circle *"]] [expr {[lsearch -glob $draw "circle 103.8,148.9 *"] >= 0}]
} -result {12 1}

test plot-draw-open-loop {each setting's gain starts at its own height in its own colour} -body {
    set draw [drawing_of open_loop [run_folder draw_loop]]
    set result {}
    foreach colour {#1f4e9c #8e44ad #117a8b} {
        set index [lsearch -exact $draw "stroke $colour"]
        lappend result [lindex [split [lindex [lindex $draw [expr {$index + 2}]] 1] ,] 1]
    }
    set result
} -result {64.1 60.7 58.5}

test plot-draw-noise {the density starts at 50 nV/rtHz, 1 Hz on a log-log panel} -body {
    set draw [drawing_of noise [run_folder draw_noise]]
    lindex [lsearch -inline -glob $draw "polyline *"] 1
} -result {70.0,97.9}

# the whole script

test plot-script-draws {every plot is drawn and names its script} -body {
    set run [run_folder script]
    set out [file join $scratch script_out]
    lassign [plot_script $run $out] status output
    set result [list $status]
    foreach name {offset_trim offset_temperature trim_transfer open_loop noise} {
        set png [file join $out ${name}_typ.png]
        lappend result [expr {[file size $png] > 2000 && [file size $png] < 60000}] \
            [expr {[comment_of $png] eq "generated by tools/plot_datasheet.tcl $name"}]
    }
    lappend result [lsort [glob -tails -directory $out *]]
} -result {0 1 1 1 1 1 1 1 1 1 1 {noise_typ.png offset_temperature_typ.png offset_trim_typ.png open_loop_typ.png trim_transfer_typ.png}}

test plot-script-without-model {the transfer is drawn alone without the model's table} -body {
    set run [run_folder script_no_model 11 0]
    set out [file join $scratch script_no_model_out]
    lassign [plot_script $run $out] status output
    list $status [file exists [file join $out trim_transfer_typ.png]]
} -result {0 1}

test plot-script-missing-file {a missing file stops the script and no plot is written} -body {
    set run [run_folder script_missing]
    file delete [file join $run spec noise typ noise_density.txt]
    set out [file join $scratch script_missing_out]
    lassign [plot_script $run $out] status output
    list $status $output [file exists $out]
} -match glob -result {1 {plot_datasheet: */spec/noise/typ/noise_density.txt: no such file} 0}

test plot-script-failed-part {a failed part stops the script and no plot is written} -body {
    set run [run_folder script_failed]
    edit [file join $run spec trim typ_sample_3 trim.log] {^part=} {"part=typ-sample3 status=fail reason=beyond-span code=-31 residual_uv=-212.500 temp=27.002 limit_uv=100"}
    set out [file join $scratch script_failed_out]
    lassign [plot_script $run $out] status output
    list $status $output [file exists $out]
} -match glob -result {1 {plot_datasheet: */typ_sample_3/trim.log: typ-sample3 failed its trim (beyond-span)} 0}

test plot-script-garbled-part {a garbled part line stops the script and no plot is written} -body {
    set run [run_folder script_garbled]
    edit [file join $run spec trim typ_sample_5 trim.log] {^part=} {"part=typ-sample5 status=pass reason=within-limit code=-1 residual_uv=+12.500 temp=27.002"}
    set out [file join $scratch script_garbled_out]
    lassign [plot_script $run $out] status output
    list $status $output [file exists $out]
} -match glob -result {1 {plot_datasheet: */typ_sample_5/trim.log:1: garbled part line: part=typ-sample5 * temp=27.002} 0}

test plot-script-keeps-old {a garbled file leaves the plots of an earlier run in place} -body {
    set out [file join $scratch script_keeps_out]
    set run [run_folder script_keeps]
    lassign [plot_script $run $out] status output
    set before [file mtime [file join $out noise_typ.png]]
    edit [file join $run spec loop typ open_loop_2.txt] {^ 1\.0000000000e\+00 } {" 1.0000000000e+00 101.9 1.0000000000e+00 -5.7x"}
    after 1100
    lassign [plot_script $run $out] status output
    list $status $output [expr {[file mtime [file join $out noise_typ.png]] == $before}] \
        [glob -nocomplain -directory $out *.new *.mvg]
} -match glob -result {1 {plot_datasheet: */open_loop_2.txt:21: not a number: -5.7x} 1 {}}

test plot-script-no-run {a run folder that is not there is named} -body {
    plot_script [file join $scratch no_such_run] [file join $scratch no_such_out]
} -match glob -result {1 {plot_datasheet: */no_such_run: no such run folder}}

file delete -force $scratch
cleanupTests
