# Writes a synthetic sign-off run folder for tests/plot.test, with the files
# that tools/plot_datasheet.tcl reads and known answers:
#   sample i of count: offset before trim 100 i - 512.5 uV, code the nearest
#   to that over 115 uV, residual r at 27 C on load vss and 0.8 r on load mid,
#   drift 0.1 i uV/C on load mid and 0.05 i uV/C (falling) on load vss,
#   logged as a pass against 100 uV
#   every temperature is printed 0.002 C high, as a circuit may report it
#   nominal table: 60 - 115 c uV, 3 uV lower above code +10
#   model: the table plus 5 uV, except 20 uV below it at code +7
#   open loop, setting s: 100 + s dB, poles at 10 Hz and 1 MHz
#   noise: 5 nV/rtHz times the root of 1 + 100 Hz/f

namespace eval ::plot_run {
    variable reported_error 0.002
}

proc ::plot_run::put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::plot_run::cells {folder core} {
    set text "* The cells of bench [file tail [file dirname $folder]]\n"
    if {$core eq "extracted"} {
        append text "* input_stage, extracted by the project\n"
    } else {
        append text "* input_stage\n"
    }
    append text ".subckt input_stage vdd vss inp inn\n.ends\n"
    put [file join $folder cells.spice] $text
}

proc ::plot_run::untrimmed {index} {
    expr {100.0 * $index - 512.5}
}

proc ::plot_run::code {index} {
    expr {int(round([untrimmed $index] / 115.0))}
}

proc ::plot_run::residual {index} {
    expr {[untrimmed $index] - 115.0 * [code $index]}
}

# offset of a sample at a temperature and load
proc ::plot_run::offset {index temp load} {
    set residual [residual $index]
    if {$load eq "mid"} {
        return [expr {0.8 * $residual + 0.1 * $index * ($temp - 27)}]
    }
    return [expr {$residual - 0.05 * $index * ($temp - 27)}]
}

# temperature as the bench prints it
proc ::plot_run::reported {temp} {
    variable reported_error
    format %g [expr {$temp + $reported_error}]
}

proc ::plot_run::table_offset {code} {
    expr {60.0 - 115.0 * $code - ($code > 10 ? 3.0 : 0.0)}
}

proc ::plot_run::sample {folder index core} {
    set code [code $index]
    set residual [residual $index]
    put [file join $folder command.log] [format "first_step_plus_uv = -115\nfirst_step_minus_uv = 115\noffset_untrimmed_uv = %.6g\noffset_trimmed_uv = %.6g\ndrift_uv_per_c = %.6g\nbest_code = %d\ncodes_measured = 4\n" \
        [untrimmed $index] $residual [expr {0.1 * $index}] $code]
    put [file join $folder trim.log] [format "part=typ-sample%d status=pass reason=within-limit code=%+d residual_uv=%+.3f temp=%s limit_uv=100\n" \
        $index $code $residual [reported 27]]

    set text "\nCircuit: * intrim offset in unity gain\n\n"
    foreach load {mid vss} {
        set temps {27 56 85}
        for {set temp 25} {$temp >= -40} {incr temp -5} {
            lappend temps $temp
        }
        append text "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        foreach temp $temps {
            append text [format "point code=%d temp=%s load=%s vos_uv=%.6g\n" $code [reported $temp] $load [offset $index $temp $load]]
        }
    }
    put [file join $folder verify.log] $text
    cells $folder $core
}

# The run folder: count samples at typ, the nominal table, the model's
# transfer when model is set, and the loop and noise curves.
proc ::plot_run::write {run {count 11} {model 1} {core extracted}} {
    set spec [file join $run spec]
    for {set index 1} {$index <= $count} {incr index} {
        sample [file join $spec trim typ_sample_$index] $index $core
    }

    set nominal [file join $spec trim typ]
    set text ""
    for {set code -31} {$code <= 31} {incr code} {
        append text [format "code %+3d offset %+10.3f uV\n" $code [table_offset $code]]
    }
    append text "span_mv = 3.565\nstep_max_uv = 118\nbest_code = 1\n"
    put [file join $nominal command.log] $text
    cells $nominal $core

    if {$model} {
        set text ""
        for {set code -31} {$code <= 31} {incr code} {
            set transistor [table_offset $code]
            set error [expr {$code == 7 ? -20.0 : 5.0}]
            append text [format "%+d %.3f %.3f\n" $code [expr {$transistor + $error}] $transistor]
        }
        put [file join $spec model typ transfer.txt] $text
    }

    set loop [file join $spec loop typ]
    for {set setting 1} {$setting <= 6} {incr setting} {
        set text ""
        for {set step 0} {$step <= 180} {incr step} {
            set frequency [expr {0.1 * 10.0 ** ($step / 20.0)}]
            set gain [expr {100.0 + $setting - 10.0 * log10(1.0 + ($frequency / 10.0) ** 2) - 10.0 * log10(1.0 + ($frequency / 1e6) ** 2)}]
            set phase [expr {-(atan($frequency / 10.0) + atan($frequency / 1e6)) * 180.0 / acos(-1)}]
            append text [format " %.10e %.10e %.10e %.10e \n" $frequency $gain $frequency $phase]
        }
        put [file join $loop open_loop_$setting.txt] $text
    }
    cells $loop $core

    set noise [file join $spec noise typ]
    set text ""
    for {set step 0} {$step <= 60} {incr step} {
        set frequency [expr {10.0 ** ($step / 10.0)}]
        append text [format " %.10e %.10e \n" $frequency [expr {5e-9 * sqrt(1.0 + 100.0 / $frequency)}]]
    }
    put [file join $noise noise_density.txt] $text
    cells $noise $core
}
