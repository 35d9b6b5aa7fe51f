package require Tcl 8.6
package provide intrim::trim 1.0

namespace eval ::intrim::trim {
    variable sentinel -9.99e9
    variable codes {}
    for {set code -31} {$code <= 31} {incr code} {
        lappend codes $code
    }
    variable temperatures {27 -40 -15 56 85}
    variable loads {mid vss}
    variable drift_span_c 125.0
}

# Raises an error whose code names the reason that the production log gives
# for a failed part: simulation-failed, log-unreadable, sign-reversed,
# unrepeatable or search-disagrees.
proc ::intrim::trim::stop {reason message} {
    throw [list INTRIM TRIM $reason] $message
}

# log reading

# The lines of an ngspice log, which must exist and hold something.
proc ::intrim::trim::log_lines {path} {
    if {![file isfile $path]} {
        stop log-unreadable "$path: no such log"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        stop log-unreadable "$path: the log is empty"
    }
    return [split $text \n]
}

# Stops on a transient fallback or an ngspice error in a log line, and
# returns 1 for a line that warns of a failed analysis, 0 otherwise.
proc ::intrim::trim::screen {path lineno line} {
    if {[regexp -nocase {transient op (started|finished)} $line]} {
        stop simulation-failed "$path:$lineno: an operating point converged only by the transient fallback"
    }
    if {![regexp -nocase {^\s*(error\M|fatal\M)|simulation\(s\) aborted|timestep too small|iteration limit reached|no convergence|singular matrix|gmin stepping failed|source stepping failed} $line]} {
        return 0
    }
    if {[regexp -nocase {^\s*(error|fatal)} $line]} {
        stop simulation-failed "$path:$lineno: ngspice error: [string trim $line]"
    }
    return 1
}

# Returns the points of an ngspice log as a list of dicts with keys code,
# temp, load, vos_uv and line, and input_uv where the point gives it. Any sign
# that a value is not the circuit's own is an error that names the file and
# the line.
proc ::intrim::trim::read_points {path} {
    variable sentinel

    set points {}
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set warning_since 0
    set previous {}
    set lineno 0
    foreach line [log_lines $path] {
        incr lineno
        if {[screen $path $lineno $line]} {
            set warning_since $lineno
        }
        if {![regexp {^\s*point\M} $line]} {
            continue
        }
        set input ""
        if {![regexp "^\\s*point code=(-?\[0-9\]+) temp=($number) load=(mid|vss) vos_uv=(\\S+)(?: input_uv=(\\S+))?\\s*\$" \
                $line -> code temp load value input]} {
            stop log-unreadable "$path:$lineno: garbled point line: [string trim $line]"
        }
        if {abs($temp - $sentinel) < 1.0} {
            stop simulation-failed "$path:$lineno: the temperature at code $code still holds the sentinel, so its analysis failed"
        }
        set point [dict create code $code temp [expr {double($temp)}] load $load]
        foreach {key text} [list vos_uv $value input_uv $input] {
            if {$key eq "input_uv" && $text eq ""} {
                continue
            }
            if {![regexp "^$number\$" $text] || ![string is double -strict $text]} {
                stop log-unreadable "$path:$lineno: the [name_of $key] at code $code, $temp C is not a number: $text"
            }
            if {abs($text - $sentinel) < 1.0} {
                stop simulation-failed "$path:$lineno: the [name_of $key] at code $code, $temp C still holds the sentinel, so its operating point failed"
            }
            dict set point $key [expr {double($text)}]
        }
        dict set point line $lineno
        if {$previous ne "" && $warning_since > [dict get $previous line]
                && $value == [dict get $previous vos_uv]} {
            stop simulation-failed "$path:$lineno: the offset at code $code, $temp C repeats the point before it after a convergence failure (line $warning_since), so it is stale"
        }
        lappend points $point
        set previous $point
    }
    if {![llength $points]} {
        stop log-unreadable "$path: the log holds no point line"
    }
    return $points
}

proc ::intrim::trim::name_of {key} {
    return [dict get {vos_uv offset input_uv {input offset}} $key]
}

# Checks that every wanted code, temperature and load stands in the points
# at least once. The path is only for the message.
proc ::intrim::trim::require {path points codes temperatures loads} {
    foreach load $loads {
        foreach temp $temperatures {
            foreach code $codes {
                if {![llength [select $points $code $temp $load]]} {
                    stop log-unreadable "$path: no point at code $code, $temp C, load $load"
                }
            }
        }
    }
}

proc ::intrim::trim::select {points code temp load} {
    return [lmap point [select_points $points $code $temp $load] {dict get $point vos_uv}]
}

proc ::intrim::trim::select_points {points code temp load} {
    set found {}
    foreach point $points {
        if {[dict get $point code] == $code && abs([dict get $point temp] - $temp) < 0.01
                && [dict get $point load] eq $load} {
            lappend found $point
        }
    }
    return $found
}

# The worst reading of a list: the one of largest magnitude.
proc ::intrim::trim::worst {values} {
    if {![llength $values]} {
        error "no value to judge"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# offset-versus-code table

# A dict from code to the worst reading at that code, 27 C, load mid.
proc ::intrim::trim::table {path points} {
    variable codes
    require $path $points $codes 27 mid
    set result [dict create]
    foreach code $codes {
        dict set result $code [worst [select $points $code 27 mid]]
    }
    return $result
}

# The first step each way, in uV. A positive code loads side N and must lower
# the offset, so a step of the wrong sign means a reversed sign bit or
# swapped sides.
proc ::intrim::trim::first_steps {path table} {
    set zero [dict get $table 0]
    set plus [expr {[dict get $table 1] - $zero}]
    set minus [expr {[dict get $table -1] - $zero}]
    if {$plus >= 0 || $minus <= 0} {
        stop sign-reversed [format "%s: the first step has the wrong sign (code +1: %+.3f uV, code -1: %+.3f uV), so the sign bit or the sides are reversed" \
            $path $plus $minus]
    }
    return [list $plus $minus]
}

# The code of least residual. Equal residuals go to the smaller magnitude of
# code, then to the positive one, so the pick never depends on the order.
proc ::intrim::trim::pick {table} {
    set best {}
    foreach code [lsort -integer [dict keys $table]] {
        set residual [expr {abs([dict get $table $code])}]
        if {$best eq ""} {
            set best $code
            set least $residual
            continue
        }
        if {$residual < $least
                || ($residual == $least && (abs($code) < abs($best)
                    || (abs($code) == abs($best) && $code > $best)))} {
            set best $code
            set least $residual
        }
    }
    return $best
}

# Span each way in mV, the smaller of the two.
proc ::intrim::trim::span_mv {table} {
    set zero [dict get $table 0]
    set up [expr {$zero - [dict get $table 31]}]
    set down [expr {[dict get $table -31] - $zero}]
    return [expr {min($up, $down) / 1000.0}]
}

# Largest step between neighbouring codes, in uV.
proc ::intrim::trim::step_max_uv {table} {
    set largest 0.0
    for {set code -31} {$code < 31} {incr code} {
        set step [expr {abs([dict get $table [expr {$code + 1}]] - [dict get $table $code])}]
        set largest [expr {max($largest, $step)}]
    }
    return $largest
}

# Drift by the box method: the spread of the offset over the five
# temperatures divided by 125 C, for each load, and the worst load.
proc ::intrim::trim::drift_uv_per_c {path points code} {
    variable temperatures
    variable loads
    variable drift_span_c
    require $path $points $code $temperatures $loads
    set result 0.0
    foreach load $loads {
        set values {}
        foreach temp $temperatures {
            lappend values {*}[select $points $code $temp $load]
        }
        set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        set result [expr {max($result, $spread / $drift_span_c)}]
    }
    return $result
}

# The trimmed residual at 27 C: the worst load.
proc ::intrim::trim::residual_uv {path points code} {
    return [dict get [residual_point $path $points $code] vos_uv]
}

# The point of the worst load at 27 C, which carries the residual and the
# temperature that the run reported.
proc ::intrim::trim::residual_point {path points code} {
    variable loads
    require $path $points $code 27 $loads
    set result {}
    foreach load $loads {
        foreach point [select_points $points $code 27 $load] {
            if {$result eq "" || abs([dict get $point vos_uv]) > abs([dict get $result vos_uv])} {
                set result $point
            }
        }
    }
    return $result
}

# The tester's reading V(OUT) - V(MID) less the input offset V(INN) - V(INP)
# at 27 C, in magnitude, for the worst load. With equal source resistances
# this is the offset current times one of them.
proc ::intrim::trim::ios_drop_uv {path points code} {
    variable loads
    require $path $points $code 27 $loads
    set result 0.0
    foreach load $loads {
        foreach point [select_points $points $code 27 $load] {
            if {![dict exists $point input_uv]} {
                stop log-unreadable "$path:[dict get $point line]: the point at code $code, 27 C, load $load gives no input offset"
            }
            set result [expr {max($result, abs([dict get $point vos_uv] - [dict get $point input_uv]))}]
        }
    }
    return $result
}

# production log

# One line a part: part, pass or fail with its reason, code, residual, the
# temperature that the run reported and the limit. An unknown code, residual
# or temperature is logged as none.
proc ::intrim::trim::log_part {path part status reason code residual temp limit} {
    set fields [list part=$part status=$status reason=$reason]
    foreach name {code residual_uv temp} value [list $code $residual $temp] form {%+d %+.3f %g} {
        if {$value eq ""} {
            lappend fields $name=none
        } else {
            lappend fields $name=[format $form $value]
        }
    }
    lappend fields limit_uv=[format %g $limit]
    set handle [open $path a]
    puts $handle [join $fields]
    close $handle
}

# The part lines of a production log as dicts with keys part, status,
# reason, code, residual_uv, temp and limit_uv; none is kept as an empty
# string. A line that is not a part line is an error.
proc ::intrim::trim::read_log {path} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set parts {}
    set lineno 0
    foreach line [log_lines $path] {
        incr lineno
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^part=(\\S+) status=(pass|fail) reason=(\[a-z-\]+) code=(\[-+\]\[0-9\]+|none) residual_uv=($number|none) temp=($number|none) limit_uv=($number)\$" \
                $line -> part status reason code residual temp limit]} {
            stop log-unreadable "$path:$lineno: garbled part line: $line"
        }
        set fields [dict create part $part status $status reason $reason]
        foreach key {code residual_uv temp} text [list $code $residual $temp] {
            dict set fields $key [expr {$text eq "none" ? "" : $key eq "code" ? [scan $text %d] : double($text)}]
        }
        dict set fields limit_uv [expr {double($limit)}]
        lappend parts $fields
    }
    return $parts
}
