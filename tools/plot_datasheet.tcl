# usage: tclsh tools/plot_datasheet.tcl [RUN [FOLDER]]
# Draws the datasheet's plots at typ from the sign-off run folder RUN (default
# build/signoff/intrim) into FOLDER (default doc/plots), through ImageMagick.
# Every input is read before the first plot is drawn, and the plots replace
# the old ones only once all are drawn, so a missing or garbled file stops
# the script with no plot written.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require intrim::plot
package require intrim::trim

namespace eval ::datasheet {
    variable corner typ
    variable loads {mid vss}
    variable temperatures {27 -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 56 85}
    variable settings {
        1 "code 0, load to vdd/2"
        2 "code 0, load to vss"
        3 "code +31, load to vdd/2"
        4 "code +31, load to vss"
        5 "code -31, load to vdd/2"
        6 "code -31, load to vss"
    }
    variable plots {offset_trim offset_temperature trim_transfer open_loop noise}

    # limits of the specification
    variable offset_limit_uv 100.0
    variable trim_temperature 27.0
    variable trim_temperature_margin 0.05
    variable drift_limit_uv_per_c 3.0
    variable span_limit_mv 3.5
    variable step_limit_uv 120.0
    variable model_limit_uv 30.0
    variable gain_limit_db 80.0
    variable margin_limit_deg 55.0
    variable noise_limit_nv 10.0
    variable noise_frequency 1e3

    variable image_width 760
    variable left 70
    variable panel_width 490
}

# reading

proc ::datasheet::lines {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: the file is empty"
    }
    return [split $text \n]
}

# Figures printed as "name = value", each exactly once.
proc ::datasheet::figures {path names} {
    set found [dict create]
    set number 0
    foreach line [lines $path] {
        incr number
        foreach name $names {
            if {[regexp "^\\s*$name\\s*=(.*)\$" $line -> text]} {
                if {[dict exists $found $name]} {
                    error "$path:$number: $name is printed twice"
                }
                dict set found $name [intrim::plot::number [string trim $text] "$path:$number: $name"]
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path: no $name"
        }
    }
    return $found
}

# The one part line of a production log, which must be a pass.
proc ::datasheet::part {path} {
    variable offset_limit_uv
    variable trim_temperature
    variable trim_temperature_margin
    set parts [intrim::trim::read_log $path]
    if {[llength $parts] != 1} {
        error "$path: [llength $parts] part lines where one was expected"
    }
    set part [lindex $parts 0]
    set name [dict get $part part]
    if {[dict get $part status] ne "pass"} {
        error "$path: $name failed its trim ([dict get $part reason])"
    }
    foreach {key what} {code code residual_uv residual temp temperature} {
        if {[dict get $part $key] eq ""} {
            error "$path: $name passed with no $what"
        }
    }
    set limit [dict get $part limit_uv]
    if {$limit != $offset_limit_uv} {
        error [format "%s: %s was judged against %g uV, where the plots draw the limit at %g uV" \
            $path $name $limit $offset_limit_uv]
    }
    if {abs([dict get $part residual_uv]) > $limit} {
        error [format "%s: %s passed with a residual of %.3f uV, beyond its limit of %g uV" \
            $path $name [dict get $part residual_uv] $limit]
    }

    # The temperature is the one the circuit printed, so it is held to 27 C
    # within a margin instead of being compared exactly.
    if {abs([dict get $part temp] - $trim_temperature) > $trim_temperature_margin} {
        error [format "%s: %s was trimmed at %g C, not %g C" $path $name [dict get $part temp] $trim_temperature]
    }
    return $part
}

# The kind of input stage that a bench folder simulated, from the cells that
# signoff wrote there.
proc ::datasheet::core {folder} {
    set path [file join $folder cells.spice]
    set kind ""
    foreach line [lines $path] {
        if {[regexp {^\*\s*input_stage, extracted\M} $line]} {
            return "extracted core"
        }
        if {[regexp -nocase {^\.subckt\s+input_stage\s} $line]} {
            set kind "schematic core"
        }
    }
    if {$kind eq ""} {
        error "$path: no input_stage"
    }
    return $kind
}

# The one kind of core of several folders.
proc ::datasheet::same_core {folders} {
    set first [core [lindex $folders 0]]
    foreach folder $folders {
        if {[core $folder] ne $first} {
            error "$folder: [core $folder], where [lindex $folders 0] has the $first"
        }
    }
    return $first
}

# The sample folders of a corner in order, numbered 1 to N without a gap.
proc ::datasheet::sample_folders {trim corner} {
    if {![file isdirectory $trim]} {
        error "$trim: no such folder"
    }
    set indices {}
    foreach folder [glob -nocomplain -directory $trim -type d ${corner}_sample_*] {
        if {[regexp "^${corner}_sample_(\[0-9\]+)\$" [file tail $folder] -> index]} {
            lappend indices [scan $index %d]
        }
    }
    if {![llength $indices]} {
        error "$trim: no ${corner}_sample_N folder"
    }
    set folders {}
    set expected 1
    foreach index [lsort -integer $indices] {
        if {$index != $expected} {
            error "$trim: ${corner}_sample_$expected is missing, though ${corner}_sample_$index is there"
        }
        lappend folders [file join $trim ${corner}_sample_$index]
        incr expected
    }
    return $folders
}

# One trimmed part: offset before and after trim, its code, its box drift
# and its offset against temperature for each load, the worst reading where
# a temperature is read twice. The production log, the figures and the
# verify run must agree on the residual, and the log and the verify run on
# the temperature of the trim.
proc ::datasheet::sample {folder part_name} {
    variable temperatures
    variable loads
    set command [file join $folder command.log]
    set figures [figures $command {offset_untrimmed_uv offset_trimmed_uv}]
    set log [file join $folder trim.log]
    set part [part $log]
    if {[dict get $part part] ne $part_name} {
        error "$log: logs part [dict get $part part] where $part_name was expected"
    }
    set residual [dict get $part residual_uv]
    if {abs($residual - [dict get $figures offset_trimmed_uv]) > 0.01} {
        error [format "%s: residual %.3f uV, where %s prints offset_trimmed_uv = %.3f" \
            $log $residual $command [dict get $figures offset_trimmed_uv]]
    }

    set verify [file join $folder verify.log]
    set points [intrim::trim::read_points $verify]
    set code [dict get $part code]
    intrim::trim::require $verify $points $code $temperatures $loads
    set trimmed [intrim::trim::residual_point $verify $points $code]
    set again [dict get $trimmed vos_uv]
    if {abs($again - $residual) > 0.01} {
        error [format "%s: residual %.3f uV at 27 C, where %s logs %.3f" $verify $again $log $residual]
    }
    if {abs([dict get $trimmed temp] - [dict get $part temp]) > 0.001} {
        error [format "%s: the residual was read at %g C, where %s logs %g C" \
            $verify [dict get $trimmed temp] $log [dict get $part temp]]
    }
    set curves [dict create]
    foreach load $loads {
        set curve {}
        foreach temp [lsort -real -unique $temperatures] {
            lappend curve $temp [intrim::trim::worst [intrim::trim::select $points $code $temp $load]]
        }
        dict set curves $load $curve
    }
    return [dict create untrimmed_uv [dict get $figures offset_untrimmed_uv] trimmed_uv $residual \
        code $code drift_uv_per_c [intrim::trim::drift_uv_per_c $verify $points $code] curves $curves]
}

# The nominal part's table of offset against code, every code exactly once.
proc ::datasheet::trim_table {path} {
    set table [dict create]
    set number 0
    foreach line [lines $path] {
        incr number
        if {![regexp {^\s*code\M} $line]} continue
        if {![regexp {^\s*code\s+([-+]?[0-9]+)\s+offset\s+(\S+)\s+uV\s*$} $line -> code value]} {
            error "$path:$number: garbled table line: [string trim $line]"
        }
        set code [scan $code %d]
        if {$code < -31 || $code > 31} {
            error "$path:$number: code $code lies outside -31 to 31"
        }
        if {[dict exists $table $code]} {
            error "$path:$number: code $code is listed twice"
        }
        dict set table $code [intrim::plot::number $value "$path:$number: offset"]
    }
    for {set code -31} {$code <= 31} {incr code} {
        if {![dict exists $table $code]} {
            error "$path: no offset at code $code"
        }
    }
    return $table
}

# The model's transfer: a dict from code to model and transistor offsets in
# uV. Lines are CODE MODEL_UV TRANSISTOR_UV, and # starts a comment line.
proc ::datasheet::model_transfer {path} {
    set transfer [dict create]
    set number 0
    foreach line [lines $path] {
        incr number
        if {[string trim $line] eq "" || [string match {#*} [string trim $line]]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || ![regexp {^[-+]?[0-9]+$} [lindex $fields 0]]} {
            error "$path:$number: not CODE MODEL_UV TRANSISTOR_UV: [string trim $line]"
        }
        lassign $fields code model transistor
        set code [scan $code %d]
        if {$code < -31 || $code > 31} {
            error "$path:$number: code $code lies outside -31 to 31"
        }
        if {[dict exists $transfer $code]} {
            error "$path:$number: code $code is listed twice"
        }
        dict set transfer $code [list [intrim::plot::number $model "$path:$number: model"] \
            [intrim::plot::number $transistor "$path:$number: transistor"]]
    }
    if {[dict size $transfer] < 2} {
        error "$path: fewer than two codes"
    }
    return $transfer
}

# Rows of numbers from wrdata, count columns each.
proc ::datasheet::columns {path count} {
    set rows {}
    set number 0
    foreach line [lines $path] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path:$number: [llength $fields] columns where $count were expected"
        }
        set row {}
        foreach field $fields {
            lappend row [intrim::plot::number $field "$path:$number"]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows"
    }
    return $rows
}

proc ::datasheet::check_frequencies {path frequencies} {
    set previous 0.0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "$path: the frequency $frequency Hz does not rise from $previous Hz"
        }
        set previous $frequency
    }
}

# The open-loop curves of the loop bench: for each setting, gain in dB and
# phase in degrees against frequency.
proc ::datasheet::open_loop {folder} {
    variable settings
    set curves [dict create]
    foreach setting [dict keys $settings] {
        set path [file join $folder open_loop_$setting.txt]
        set gain {}
        set phase {}
        set frequencies {}
        foreach row [columns $path 4] {
            lassign $row frequency gain_db other phase_deg
            if {abs($other - $frequency) > 1e-9 * abs($frequency)} {
                error "$path: the frequency columns disagree, $frequency and $other Hz"
            }
            lappend frequencies $frequency
            lappend gain $frequency $gain_db
            lappend phase $frequency $phase_deg
        }
        check_frequencies $path $frequencies
        dict set curves $setting [dict create gain $gain phase $phase]
    }
    return $curves
}

# The input noise density in nV/rtHz against frequency.
proc ::datasheet::noise {path} {
    set points {}
    set frequencies {}
    foreach row [columns $path 2] {
        lassign $row frequency density
        if {$density <= 0} {
            error "$path: the density $density at $frequency Hz is not positive"
        }
        lappend frequencies $frequency
        lappend points $frequency [expr {$density * 1e9}]
    }
    check_frequencies $path $frequencies
    return $points
}

# The value at the point within 1 % of a frequency.
proc ::datasheet::at_frequency {points frequency} {
    foreach {x y} $points {
        if {abs($x - $frequency) <= 0.01 * $frequency} {
            return $y
        }
    }
    error "no point at $frequency Hz"
}

proc ::datasheet::extent {values} {
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# Everything that the plots need, read from the run folder.
proc ::datasheet::read_run {run} {
    variable corner
    variable noise_frequency
    if {![file isdirectory $run]} {
        error "$run: no such run folder"
    }
    set spec [file join $run spec]

    set folders [sample_folders [file join $spec trim] $corner]
    set samples {}
    set index 0
    foreach folder $folders {
        incr index
        lappend samples [sample $folder $corner-sample$index]
    }

    set nominal [file join $spec trim $corner]
    set table [trim_table [file join $nominal command.log]]
    set transfer_path [file join $spec model $corner transfer.txt]
    set model {}
    if {[file exists $transfer_path]} {
        set model [model_transfer $transfer_path]
    }

    set loop [file join $spec loop $corner]
    set noise [file join $spec noise $corner]
    set density_path [file join $noise noise_density.txt]
    set density [noise $density_path]
    if {[catch {at_frequency $density $noise_frequency} message]} {
        error "$density_path: $message"
    }
    return [dict create \
        samples $samples samples_core [same_core $folders] \
        table $table table_core [core $nominal] model $model \
        open_loop [open_loop $loop] open_loop_core [core $loop] \
        noise $density noise_core [core $noise]]
}

# drawing

# Each draw_NAME returns the drawing and the height of its image.

# Panels stacked on one x axis, each height pixels high, and the height of
# the image that holds them.
proc ::datasheet::stack {count height xrange yranges {xscale linear} {yscales {}}} {
    variable left
    variable panel_width
    set panels {}
    set top 48
    for {set index 0} {$index < $count} {incr index} {
        set yscale [expr {[llength $yscales] ? [lindex $yscales $index] : "linear"}]
        lappend panels [intrim::plot::panel $left $top $panel_width $height $xrange \
            [lindex $yranges $index] $xscale $yscale]
        incr top [expr {$height + 34}]
    }
    return [list $panels [expr {$top - 34 + 50}]]
}

proc ::datasheet::begin {height title} {
    variable image_width
    set draw [intrim::plot::canvas $image_width $height]
    lappend draw {*}[intrim::plot::title [expr {$image_width / 2}] 16 $title]
    return $draw
}

# 1 kHz
proc ::datasheet::hertz {value} {
    set text [intrim::plot::engineering $value]
    if {[string is alpha [string index $text end]]} {
        return "[string range $text 0 end-1] [string index $text end]Hz"
    }
    return "$text Hz"
}

proc ::datasheet::colour {index} {
    lindex $intrim::plot::colours $index
}

proc ::datasheet::draw_offset_trim {data} {
    variable corner
    variable offset_limit_uv
    set samples [dict get $data samples]
    set points {}
    set before {}
    set after {}
    foreach sample $samples {
        lappend points [dict get $sample untrimmed_uv] [dict get $sample trimmed_uv]
        lappend before [dict get $sample untrimmed_uv]
        lappend after [dict get $sample trimmed_uv]
    }
    set xrange [intrim::plot::padded $before 0.08]
    set yrange [intrim::plot::padded [concat $after [expr {-$offset_limit_uv}] $offset_limit_uv] 0.1]
    lassign [stack 1 334 $xrange [list $yrange]] panels height
    set panel [lindex $panels 0]

    set draw [begin $height "Offset before and after trim at $corner, [llength $samples] mismatch samples, [dict get $data samples_core]"]
    lappend draw {*}[intrim::plot::grid $panel]
    lappend draw {*}[intrim::plot::labels $panel "offset before trim, code 0 (uV)" "offset after trim, worst load (uV)"]
    lappend draw {*}[intrim::plot::limit $panel y $offset_limit_uv] {*}[intrim::plot::limit $panel y -$offset_limit_uv]
    lappend draw {*}[intrim::plot::markers $panel $points [colour 0]]
    lappend draw {*}[intrim::plot::legend $panel 0 [colour 0] "mismatch sample" circle]
    lappend draw {*}[intrim::plot::legend $panel 1 {} [format "limit, \u00b1%g uV" $offset_limit_uv] limit]
    lassign [extent $before] low high
    lappend draw {*}[intrim::plot::aside $panel 3 "before trim"]
    lappend draw {*}[intrim::plot::aside $panel 4 [format "  %.0f to %.0f uV" $low $high]]
    lassign [extent $after] low high
    lappend draw {*}[intrim::plot::aside $panel 5 "after trim"]
    lappend draw {*}[intrim::plot::aside $panel 6 [format "  %.1f to %.1f uV" $low $high]]
    return [list $draw $height]
}

proc ::datasheet::draw_offset_temperature {data} {
    variable corner
    variable offset_limit_uv
    variable drift_limit_uv_per_c
    set samples [dict get $data samples]
    set values [list -$offset_limit_uv $offset_limit_uv]
    set drifts {}
    foreach sample $samples {
        foreach {load curve} [dict get $sample curves] {
            foreach {temp value} $curve {
                lappend values $value
            }
        }
        lappend drifts [dict get $sample drift_uv_per_c]
    }
    lassign [stack 1 334 {-40 85} [list [intrim::plot::padded $values 0.08]]] panels height
    set panel [dict replace [lindex $panels 0] xticks {-40 -20 0 20 40 60 80}]

    set draw [begin $height "Offset after trim against temperature at $corner, [llength $samples] mismatch samples, [dict get $data samples_core]"]
    lappend draw {*}[intrim::plot::grid $panel]
    lappend draw {*}[intrim::plot::labels $panel "temperature (C)" "offset after trim (uV)"]
    foreach sample $samples {
        lappend draw {*}[intrim::plot::trace $panel [dict get $sample curves mid] [colour 0] 1]
        lappend draw {*}[intrim::plot::trace $panel [dict get $sample curves vss] [colour 1] 1]
    }
    foreach sign {1 -1} {
        lappend draw {*}[intrim::plot::limit $panel y [expr {$sign * $offset_limit_uv}] 12 42]
    }
    lappend draw {*}[intrim::plot::legend $panel 0 [colour 0] "load to vdd/2"]
    lappend draw {*}[intrim::plot::legend $panel 1 [colour 1] "load to vss"]
    lappend draw {*}[intrim::plot::legend $panel 2 {} [format "limit at 27 C, \u00b1%g uV" $offset_limit_uv] limit]
    lassign [extent $drifts] low high
    lappend draw {*}[intrim::plot::aside $panel 4 "drift, box method"]
    lappend draw {*}[intrim::plot::aside $panel 5 [format "  %.3f to %.3f uV/C" $low $high]]
    lappend draw {*}[intrim::plot::aside $panel 6 [format "  limit %g uV/C" $drift_limit_uv_per_c]]
    return [list $draw $height]
}

proc ::datasheet::draw_trim_transfer {data} {
    variable corner
    variable span_limit_mv
    variable step_limit_uv
    variable model_limit_uv
    set table [dict get $data table]
    set model [dict get $data model]

    set transistors {}
    set values {}
    foreach code [lsort -integer [dict keys $table]] {
        lappend transistors $code [expr {[dict get $table $code] / 1000.0}]
        lappend values [expr {[dict get $table $code] / 1000.0}]
    }
    set zero [expr {[dict get $table 0] / 1000.0}]
    lappend values [expr {$zero + $span_limit_mv}] [expr {$zero - $span_limit_mv}]
    set steps {}
    set step_values {}
    for {set code -31} {$code < 31} {incr code} {
        set step [expr {abs([dict get $table [expr {$code + 1}]] - [dict get $table $code])}]
        lappend steps [expr {$code + 0.5}] $step
        lappend step_values $step
    }
    set modelled {}
    set errors {}
    set error_values {}
    foreach code [lsort -integer [dict keys $model]] {
        lassign [dict get $model $code] model_uv transistor_uv
        lappend modelled $code [expr {$model_uv / 1000.0}]
        lappend values [expr {$model_uv / 1000.0}]
        lappend errors $code [expr {$model_uv - $transistor_uv}]
        lappend error_values [expr {$model_uv - $transistor_uv}]
    }

    set yranges [list [intrim::plot::padded $values 0.05] \
        [list 0.0 [expr {1.15 * max($step_limit_uv, [tcl::mathfunc::max {*}$step_values])}]]]
    if {[llength $modelled]} {
        lappend yranges [intrim::plot::padded [concat $error_values -$model_limit_uv $model_limit_uv] 0.1]
        set title "Trim transfer at $corner, nominal part, [dict get $data table_core]: transistors and model"
    } else {
        set title "Trim transfer at $corner, nominal part, [dict get $data table_core]: transistors alone, no model table"
    }
    lassign [stack [llength $yranges] 200 {-32 32} $yranges] panels height
    set draw [begin $height $title]

    set panel [lindex $panels 0]
    lappend draw {*}[intrim::plot::grid $panel]
    lappend draw {*}[intrim::plot::labels $panel "" "offset (mV)"]
    foreach sign {1 -1} {
        lappend draw {*}[intrim::plot::limit $panel y [expr {$zero + $sign * $span_limit_mv}]]
    }
    lappend draw {*}[intrim::plot::trace $panel $transistors [colour 0]]
    lappend draw {*}[intrim::plot::markers $panel $transistors [colour 0] square]
    lappend draw {*}[intrim::plot::legend $panel 0 [colour 0] "transistors" square]
    set row 1
    if {[llength $modelled]} {
        lappend draw {*}[intrim::plot::trace $panel $modelled [colour 1] 1.5 {5 3}]
        lappend draw {*}[intrim::plot::legend $panel 1 [colour 1] "model" dashed]
        incr row
    }
    lappend draw {*}[intrim::plot::legend $panel $row {} [format "span limit, %g mV" $span_limit_mv] limit]
    lappend draw {*}[intrim::plot::aside $panel [incr row 2] [format "span %.3f mV," [intrim::trim::span_mv $table]]]
    lappend draw {*}[intrim::plot::aside $panel [incr row] "  smaller side"]

    set panel [lindex $panels 1]
    set last [expr {[llength $modelled] == 0}]
    lappend draw {*}[intrim::plot::grid $panel]
    lappend draw {*}[intrim::plot::labels $panel [expr {$last ? "trim code" : ""}] "step to the next code (uV)"]
    lappend draw {*}[intrim::plot::limit $panel y $step_limit_uv]
    lappend draw {*}[intrim::plot::markers $panel $steps [colour 0] square]
    lappend draw {*}[intrim::plot::legend $panel 0 [colour 0] "transistors" square]
    lappend draw {*}[intrim::plot::legend $panel 1 {} [format "limit, %g uV" $step_limit_uv] limit]
    lappend draw {*}[intrim::plot::aside $panel 3 [format "largest %.1f uV" [intrim::trim::step_max_uv $table]]]

    if {[llength $modelled]} {
        set panel [lindex $panels 2]
        lappend draw {*}[intrim::plot::grid $panel]
        lappend draw {*}[intrim::plot::labels $panel "trim code" "model less transistors (uV)"]
        foreach sign {1 -1} {
            lappend draw {*}[intrim::plot::limit $panel y [expr {$sign * $model_limit_uv}]]
        }
        lappend draw {*}[intrim::plot::trace $panel $errors [colour 1]]
        lappend draw {*}[intrim::plot::markers $panel $errors [colour 1] square]
        lappend draw {*}[intrim::plot::legend $panel 0 [colour 1] "model error" square]
        lappend draw {*}[intrim::plot::legend $panel 1 {} [format "limit, \u00b1%g uV" $model_limit_uv] limit]
        set largest [tcl::mathfunc::max {*}[lmap value $error_values {expr {abs($value)}}]]
        lappend draw {*}[intrim::plot::aside $panel 3 [format "largest %.1f uV" $largest]]
    }
    return [list $draw $height]
}

proc ::datasheet::draw_open_loop {data} {
    variable corner
    variable settings
    variable gain_limit_db
    variable margin_limit_deg
    set curves [dict get $data open_loop]
    set frequencies {}
    set gains [list $gain_limit_db]
    set phases [list [expr {$margin_limit_deg - 180}]]
    dict for {setting curve} $curves {
        foreach {frequency value} [dict get $curve gain] {
            lappend frequencies $frequency
            lappend gains $value
        }
        foreach {frequency value} [dict get $curve phase] {
            lappend phases $value
        }
    }
    set xrange [extent $frequencies]
    set yranges [list [intrim::plot::padded $gains 0.05] [intrim::plot::padded $phases 0.05]]
    lassign [stack 2 230 $xrange $yranges log] panels height
    lassign $panels gain_panel phase_panel

    set draw [begin $height "Open-loop gain and phase at $corner, [dict get $data open_loop_core], 10 kOhm and 10 pF"]
    lappend draw {*}[intrim::plot::grid $gain_panel]
    lappend draw {*}[intrim::plot::labels $gain_panel "" "gain (dB)" intrim::plot::engineering]
    lappend draw {*}[intrim::plot::limit $gain_panel y $gain_limit_db]
    lappend draw {*}[intrim::plot::grid $phase_panel]
    lappend draw {*}[intrim::plot::labels $phase_panel "frequency (Hz)" "phase (deg)" intrim::plot::engineering]
    lappend draw {*}[intrim::plot::limit $phase_panel y [expr {$margin_limit_deg - 180}]]
    set index 0
    dict for {setting label} $settings {
        lappend draw {*}[intrim::plot::trace $gain_panel [dict get $curves $setting gain] [colour $index]]
        lappend draw {*}[intrim::plot::trace $phase_panel [dict get $curves $setting phase] [colour $index]]
        lappend draw {*}[intrim::plot::legend $gain_panel $index [colour $index] $label]
        lappend draw {*}[intrim::plot::legend $phase_panel $index [colour $index] $label]
        incr index
    }
    lappend draw {*}[intrim::plot::legend $gain_panel $index {} [format "limit, DC gain %g dB" $gain_limit_db] limit]
    lappend draw {*}[intrim::plot::legend $phase_panel $index {} [format "%g deg, %g deg margin" [expr {$margin_limit_deg - 180}] $margin_limit_deg] limit]
    lappend draw {*}[intrim::plot::aside $phase_panel [incr index] "  at the unity-gain frequency"]
    return [list $draw $height]
}

proc ::datasheet::draw_noise {data} {
    variable corner
    variable noise_limit_nv
    variable noise_frequency
    set points [dict get $data noise]
    set frequencies {}
    set values [list $noise_limit_nv]
    foreach {frequency value} $points {
        lappend frequencies $frequency
        lappend values $value
    }
    set xrange [extent $frequencies]
    lassign [stack 1 334 $xrange [list [intrim::plot::decade_range $values]] log log] panels height
    set panel [lindex $panels 0]
    set at_limit [at_frequency $points $noise_frequency]

    set draw [begin $height "Input noise density at $corner, [dict get $data noise_core], follower with 50 Ohm sources"]
    lappend draw {*}[intrim::plot::grid $panel]
    lappend draw {*}[intrim::plot::labels $panel "frequency (Hz)" "input noise (nV/rtHz)" intrim::plot::engineering intrim::plot::engineering]
    lappend draw {*}[intrim::plot::limit $panel y $noise_limit_nv]
    lappend draw {*}[intrim::plot::limit $panel x $noise_frequency]
    lappend draw {*}[intrim::plot::trace $panel $points [colour 0]]
    lappend draw {*}[intrim::plot::markers $panel [list $noise_frequency $at_limit] [colour 0] square]
    lappend draw {*}[intrim::plot::legend $panel 0 [colour 0] "input-referred"]
    lappend draw {*}[intrim::plot::legend $panel 1 {} [format "limit %g nV/rtHz" $noise_limit_nv] limit]
    lappend draw {*}[intrim::plot::aside $panel 2 "  at [hertz $noise_frequency]"]
    lappend draw {*}[intrim::plot::legend $panel 4 [colour 0] [format "%.2f nV/rtHz at %s" $at_limit [hertz $noise_frequency]] square]
    return [list $draw $height]
}

# Reads the run, draws every plot beside the old ones, then puts them in place.
proc ::datasheet::main {arguments} {
    variable plots
    variable corner
    variable image_width
    if {[llength $arguments] > 2} {
        error "usage: tclsh tools/plot_datasheet.tcl \[RUN \[FOLDER\]\]"
    }
    set run [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : "build/signoff/intrim"}]
    set folder [expr {[llength $arguments] > 1 ? [lindex $arguments 1] : "doc/plots"}]
    set data [read_run $run]

    file mkdir $folder
    set drawn {}
    foreach name $plots {
        lappend drawn [file join $folder ${name}_$corner.png]
    }
    if {[catch {
        foreach name $plots png $drawn {
            lassign [draw_$name $data] draw height
            intrim::plot::write $draw $image_width $height $png.new "generated by tools/plot_datasheet.tcl $name"
        }
    } message]} {
        foreach png $drawn {
            file delete $png.new [file rootname $png].mvg
        }
        error $message
    }
    foreach png $drawn {
        file rename -force $png.new $png
        puts "wrote $png ([file size $png] bytes)"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "plot_datasheet: $message"
        exit 1
    }
}
