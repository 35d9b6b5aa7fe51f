package require Tcl 8.6
package require intrim::trim
package provide intrim::model 1.0

namespace eval ::intrim::model {
    variable tref 300.15
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable taps 31
    variable rload 10e3
    variable sweep_temperatures {-40 -23.25 -6.5 10.25 27 41.5 56 70.5 85}
}

proc ::intrim::model::vt0 {} {
    variable tref
    variable boltzmann
    variable charge
    return [expr {$boltzmann * $tref / $charge}]
}

# log reading

# Returns the record lines of an ngspice log as dicts with keys kind, values
# (a dict of name to number) and line. Every value of a deck is cleared to
# the sentinel on a fresh plot before its analysis, so a value that still
# holds it belongs to an analysis that failed.
proc ::intrim::model::read_records {path} {
    set sentinel $::intrim::trim::sentinel

    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set records {}
    set warning_since 0
    set previous {}
    set lineno 0
    foreach line [intrim::trim::log_lines $path] {
        incr lineno
        if {[intrim::trim::screen $path $lineno $line]} {
            set warning_since $lineno
        }
        if {![regexp {^\s*record\M} $line]} {
            continue
        }
        if {![regexp {^\s*record\s+([a-z][a-z0-9_]*)((?:\s+[a-z][a-z0-9_]*=\S+)+)\s*$} $line -> kind pairs]} {
            error "$path:$lineno: garbled record line: [string trim $line]"
        }
        set values [dict create]
        foreach pair $pairs {
            regexp {^([a-z][a-z0-9_]*)=(.*)$} $pair -> name value
            if {![regexp "^$number\$" $value] || ![string is double -strict $value]} {
                error "$path:$lineno: $kind $name is not a number: $value"
            }
            if {abs($value - $sentinel) < 1.0} {
                error "$path:$lineno: $kind $name still holds the sentinel, so its analysis failed"
            }
            if {[dict exists $values $name]} {
                error "$path:$lineno: $kind $name is given twice"
            }
            dict set values $name [expr {double($value)}]
        }
        if {$previous ne "" && $warning_since > [dict get $previous line]
                && [dict get $previous kind] eq $kind && [dict get $previous values] eq $values} {
            error "$path:$lineno: the $kind record repeats the one before it after a convergence failure (line $warning_since), so it is stale"
        }
        set record [dict create kind $kind values $values line $lineno]
        lappend records $record
        set previous $record
    }
    if {![llength $records]} {
        error "$path: the log holds no record line"
    }
    return $records
}

# The values of the one record of a kind whose values match every key of
# match (numbers compared within 0.01). Missing or repeated records are errors.
proc ::intrim::model::record {path records kind {match {}}} {
    set found {}
    foreach record $records {
        if {[dict get $record kind] ne $kind} {
            continue
        }
        set values [dict get $record values]
        set same 1
        dict for {name wanted} $match {
            if {![dict exists $values $name] || abs([dict get $values $name] - $wanted) > 0.01} {
                set same 0
                break
            }
        }
        if {$same} {
            lappend found $values
        }
    }
    set where [string trim "$kind [join [lmap {name wanted} $match {string cat $name=$wanted}]]"]
    if {![llength $found]} {
        error "$path: no $where record"
    }
    if {[llength $found] > 1} {
        error "$path: the $where record is given [llength $found] times"
    }
    return [lindex $found 0]
}

proc ::intrim::model::value {path values name} {
    if {![dict exists $values $name]} {
        error "$path: the record lacks $name"
    }
    return [dict get $values $name]
}

# A sweep: for each wanted temperature, the named value of the one record of
# the kind at that temperature, as a list of {temp value} pairs.
proc ::intrim::model::sweep {path records kind name temperatures} {
    set points {}
    foreach temp $temperatures {
        set values [record $path $records $kind [list temp $temp]]
        lappend points [list $temp [value $path $values $name]]
    }
    return $points
}

# The input-stage block's figures from its records: the pair's offset at
# codes 0, +31 and -31 (uV, with the servo's small residual taken out), the
# first-stage gain at code 0, the tap logs of each side, the bias current at
# tref and its temperature points (nA), and the sense level's temperature
# points (V).
proc ::intrim::model::input_values {path records} {
    variable taps
    variable sweep_temperatures
    set result [dict create]
    foreach code [list 0 $taps -$taps] key {offset_zero offset_plus offset_minus} {
        set values [record $path $records input [list code $code]]
        set gain [value $path [record $path $records gain1 [list code $code]] g1]
        if {$gain <= 0.0} {
            error "$path: the first-stage gain at code $code is $gain, not positive"
        }
        dict set result $key [expr {[value $path $values difference_uv]
            - [value $path $values sense_uv] / $gain}]
        if {$code == 0} {
            dict set result gain1 $gain
            dict set result bias_na [expr {([value $path $values ib_p_na]
                + [value $path $values ib_n_na]) / 2.0}]
        }
    }
    foreach side {n p} code [list $taps -$taps] {
        dict set result logs_$side [tap_logs $path $records $code]
    }
    dict set result bias_points [sweep $path $records bias ib_na $sweep_temperatures]
    dict set result sense_points [sweep $path $records bias sense_v $sweep_temperatures]
    return $result
}

# The natural logs of the tap ratios of the string loaded at a code, as a
# dict from tap to ln ratio.
proc ::intrim::model::tap_logs {path records code} {
    variable taps
    set values [record $path $records taps [list code $code]]
    set logs [dict create]
    for {set tap 1} {$tap <= $taps} {incr tap} {
        dict set logs $tap [expr {[value $path $values log$tap] * 1e-6}]
    }
    return $logs
}

# The later stages' figures from their records: own offset at the sense
# nodes at tref and its temperature points (uV), gain into the load (dB),
# pole (Hz) and the real output admittance at 0.01 Hz and 100 kHz (S).
proc ::intrim::model::later_values {path records} {
    variable sweep_temperatures
    set gain [record $path $records gain]
    set output [record $path $records output]
    return [dict create \
        later_uv [value $path [record $path $records later] later_uv] \
        later_points [sweep $path $records later_temp later_uv $sweep_temperatures] \
        gain23_db [value $path $gain gain23_db] pole_hz [value $path $gain pole_hz] \
        y_low [value $path $output y_low] y_high [value $path $output y_high]]
}

# fits

# The ratio d of a string whose tap k loads its side by (1 + d)^k, from the
# natural logs of the measured tap ratios (a dict from tap to ln ratio), by
# least squares through the origin.
proc ::intrim::model::string_ratio {logs} {
    set moment 0.0
    set weight 0.0
    dict for {tap log} $logs {
        if {$tap < 1} {
            error "tap $tap has no ratio to fit"
        }
        set moment [expr {$moment + $tap * $log}]
        set weight [expr {$weight + $tap * $tap}]
    }
    if {$weight == 0.0} {
        error "no tap ratio to fit"
    }
    set step [expr {$moment / $weight}]
    if {$step <= 0.0} {
        error [format "the string falls by %.3g a tap, so its taps are reversed" $step]
    }
    return [expr {exp($step) - 1.0}]
}

# The largest departure of the tap logs from the law k ln(1 + d).
proc ::intrim::model::law_departure {logs ratio} {
    set step [expr {log(1.0 + $ratio)}]
    set largest 0.0
    dict for {tap log} $logs {
        set largest [expr {max($largest, abs($log - $tap * $step))}]
    }
    return $largest
}

# Least-squares line through {x y} points: returns slope and value at x0.
proc ::intrim::model::line_fit {points {x0 0.0}} {
    set count [llength $points]
    if {$count < 2} {
        error "a line needs two points, got $count"
    }
    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0.0} {
        error "a line needs two distinct x values"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my + $slope * ($x0 - $mx)}]]
}

# Input bias current against temperature: Ib = ib exp(x (1 - tref / T)),
# fitted as a line of ln Ib against 1 - tref / T. Points are {temp_c ib}.
proc ::intrim::model::bias_fit {points} {
    variable tref
    set logs {}
    foreach point $points {
        lassign $point temp current
        if {$current <= 0.0} {
            error "the bias current at $temp C is $current, not positive"
        }
        lappend logs [list [expr {1.0 - $tref / ($temp + 273.15)}] [expr {log($current)}]]
    }
    lassign [line_fit $logs] exponent log_ib
    return [list [expr {exp($log_ib)}] $exponent]
}

# model parameters

# The parameters of intrim_va from the two block simulations. input holds the
# pair's offsets (uV) at codes 0, +31 and -31, the first-stage gain, the tap
# logs of each side, the bias current at tref (nA) and its temperature
# points; later holds the later stages' sense difference at tref (uV) with
# its temperature points, their gain into the load (dB), the pole and the
# output admittances.
proc ::intrim::model::parameters {input later} {
    variable tref
    variable taps
    variable rload
    set vt [vt0]
    dict with input {}
    dict with later {}

    set ratio_n [string_ratio $logs_n]
    set ratio_p [string_ratio $logs_p]
    set swing_n [expr {($offset_zero - $offset_plus) * 1e-6}]
    set swing_p [expr {($offset_minus - $offset_zero) * 1e-6}]
    if {$swing_n <= 0.0 || $swing_p <= 0.0} {
        error [format "code +%d moves the pair by %+.1f uV and code -%d by %+.1f uV, so the sign bit or the sides are reversed" \
            $taps [expr {-$swing_n * 1e6}] $taps [expr {$swing_p * 1e6}]]
    }
    set slope_n [expr {$swing_n / ($vt * $taps * log(1.0 + $ratio_n))}]
    set slope_p [expr {$swing_p / ($vt * $taps * log(1.0 + $ratio_p))}]
    lassign [bias_fit $bias_points] - ib_exp
    lassign [line_fit $later_points] later_tc

    if {$y_low <= 1.0 / $rload} {
        error "the output admittance at low frequency ($y_low S) is no more than the load's"
    }
    set rout [expr {1.0 / ($y_low - 1.0 / $rload)}]
    set y_device [expr {$y_high - 1.0 / $rload - 1.0 / $rout}]
    if {$y_device <= 0.0} {
        error "the output admittance above the pole ($y_high S) is no more than the load's"
    }
    return [dict create \
        tref $tref \
        vos_pair [expr {$offset_zero * 1e-6}] \
        ratio_n $ratio_n ratio_p $ratio_p slope_n $slope_n slope_p $slope_p \
        gain1 $gain1 ib [expr {$bias_na * 1e-9}] ib_exp $ib_exp \
        vos_later [expr {$later_uv * 1e-6}] vos_later_tc [expr {$later_tc * 1e-6}] \
        gain [expr {$gain1 * 10.0 ** ($gain23_db / 20.0)}] pole $pole_hz rload $rload \
        rout $rout rout_hf [expr {1.0 / $y_device}]]
}

# The offset of the model at a code and tref, in uV, from the parameters
# alone, for the step figures.
proc ::intrim::model::offset_uv {parameters code} {
    set vt [vt0]
    dict with parameters {}
    set code_n [expr {$code > 0 ? $code : 0}]
    set code_p [expr {$code < 0 ? -$code : 0}]
    set step_n [expr {log(1.0 + $ratio_n)}]
    set step_p [expr {log(1.0 + $ratio_p)}]
    set rho [expr {exp($code_n * $step_n + $code_p * $step_p)}]
    set g1 [expr {$gain1 * 2.0 * $rho / (1.0 + $rho)}]
    set pair [expr {$vos_pair - $vt * ($slope_n * $code_n * $step_n - $slope_p * $code_p * $step_p)}]
    return [expr {($pair + $vos_later / $g1) * 1e6}]
}

# Figures of the model at tref: the pair's own offset at code 0 and the
# later stages' share (uV), the step each way (uV), the largest departure of
# either string from its law (uV), the first-stage gain, the bias current
# (nA) and the output resistance (kOhm).
proc ::intrim::model::figures {parameters input} {
    set vt [vt0]
    set departure 0.0
    foreach side {n p} {
        set ratio [dict get $parameters ratio_$side]
        set slope [dict get $parameters slope_$side]
        dict set result step_${side}_uv [expr {$slope * $vt * log(1.0 + $ratio) * 1e6}]
        set departure [expr {max($departure,
            $slope * $vt * [law_departure [dict get $input logs_$side] $ratio] * 1e6)}]
    }
    dict with parameters {}
    return [dict merge [dict create \
        pair_offset_uv [expr {$vos_pair * 1e6}] \
        later_offset_uv [expr {$vos_later / $gain1 * 1e6}]] $result [dict create \
        law_departure_uv $departure gain1 $gain1 ib_na [expr {$ib * 1e9}] \
        rout_kohm [expr {$rout / 1e3}]]]
}

# The .model card of the parameters, in a fixed order.
proc ::intrim::model::card {name parameters} {
    set words [list .model $name intrim_va]
    foreach key {tref vos_pair ratio_n ratio_p slope_n slope_p gain1 ib ib_exp
                 vos_later vos_later_tc gain pole rload rout rout_hf} {
        if {![dict exists $parameters $key]} {
            error "the model parameters lack $key"
        }
        lappend words [format %s=%.10g $key [dict get $parameters $key]]
    }
    return "[join $words { }]\n"
}

# Reads a parameter file written by write_parameters.
proc ::intrim::model::read_parameters {path} {
    if {![file exists $path]} {
        error "$path: no such parameter file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set parameters [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s+(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "$path:$lineno: garbled parameter line: [string trim $line]"
        }
        dict set parameters $name [expr {double($value)}]
    }
    card intrim_model $parameters
    return $parameters
}

proc ::intrim::model::write_parameters {path parameters} {
    set handle [open $path w]
    dict for {name value} $parameters {
        puts $handle [format "%s %.10g" $name $value]
    }
    close $handle
}

# comparison

# The largest difference between two tables (dicts from code to uV) over
# every code of either, as {magnitude code}. A code missing from one is an error.
proc ::intrim::model::largest_difference {model amplifier} {
    set codes [lsort -integer -unique [concat [dict keys $model] [dict keys $amplifier]]]
    if {![llength $codes]} {
        error "no code to compare"
    }
    set largest -1.0
    set where {}
    foreach code $codes {
        foreach {name table} [list model $model amplifier $amplifier] {
            if {![dict exists $table $code]} {
                error "the $name table has no code $code"
            }
        }
        set difference [expr {abs([dict get $model $code] - [dict get $amplifier $code])}]
        if {$difference > $largest} {
            set largest $difference
            set where $code
        }
    }
    return [list $largest $where]
}
