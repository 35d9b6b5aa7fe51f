package require Tcl 8.6
package provide intrim::trim 1.0

namespace eval ::intrim::trim {
    variable sentinel -9.99e9
    variable codes {}
    for {set code -31} {$code <= 31} {incr code} {
        lappend codes $code
    }
    variable temperatures {27 -40 -15 55 85}
    variable loads {mid vss}
    variable drift_span_c 125.0
}

# log reading

# The lines of an ngspice log, which must exist and hold something.
proc ::intrim::trim::log_lines {path} {
    if {![file exists $path]} {
        error "$path: no such log"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "$path: the log is empty"
    }
    return [split $text \n]
}

# Stops on a transient fallback or an ngspice error in a log line, and
# returns 1 for a line that warns of a failed analysis, 0 otherwise.
proc ::intrim::trim::screen {path lineno line} {
    if {[regexp -nocase {transient op (started|finished)} $line]} {
        error "$path:$lineno: an operating point converged only by the transient fallback"
    }
    if {![regexp -nocase {^\s*(error\M|fatal\M)|simulation\(s\) aborted|timestep too small|iteration limit reached|no convergence|singular matrix|gmin stepping failed|source stepping failed} $line]} {
        return 0
    }
    if {[regexp -nocase {^\s*(error|fatal)} $line]} {
        error "$path:$lineno: ngspice error: [string trim $line]"
    }
    return 1
}

# Returns the points of an ngspice log as a list of dicts with keys
# code, temp, load, vos_uv and line. Any sign that a value is not the circuit's
# own is an error that names the file and the line.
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
        if {![regexp "^\\s*point code=(-?\[0-9\]+) temp=($number) load=(mid|vss) vos_uv=(\\S+)\\s*\$" \
                $line -> code temp load value]} {
            error "$path:$lineno: garbled point line: [string trim $line]"
        }
        if {![regexp "^$number\$" $value] || ![string is double -strict $value]} {
            error "$path:$lineno: the offset at code $code, $temp C is not a number: $value"
        }
        if {abs($value - $sentinel) < 1.0} {
            error "$path:$lineno: the offset at code $code, $temp C still holds the sentinel, so its operating point failed"
        }
        if {$previous ne "" && $warning_since > [dict get $previous line]
                && $value == [dict get $previous vos_uv]} {
            error "$path:$lineno: the offset at code $code, $temp C repeats the point before it after a convergence failure (line $warning_since), so it is stale"
        }
        set point [dict create code $code temp [expr {double($temp)}] load $load vos_uv [expr {double($value)}] line $lineno]
        lappend points $point
        set previous $point
    }
    if {![llength $points]} {
        error "$path: the log holds no point line"
    }
    return $points
}

# Checks that every wanted code, temperature and load stands in the points
# at least once. The path is only for the message.
proc ::intrim::trim::require {path points codes temperatures loads} {
    foreach load $loads {
        foreach temp $temperatures {
            foreach code $codes {
                if {![llength [select $points $code $temp $load]]} {
                    error "$path: no point at code $code, $temp C, load $load"
                }
            }
        }
    }
}

proc ::intrim::trim::select {points code temp load} {
    set found {}
    foreach point $points {
        if {[dict get $point code] == $code && abs([dict get $point temp] - $temp) < 0.01
                && [dict get $point load] eq $load} {
            lappend found [dict get $point vos_uv]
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
        error [format "%s: the first step has the wrong sign (code +1: %+.3f uV, code -1: %+.3f uV), so the sign bit or the sides are reversed" \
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
    variable loads
    require $path $points $code 27 $loads
    set values {}
    foreach load $loads {
        lappend values {*}[select $points $code 27 $load]
    }
    return [worst $values]
}

# production log

# One line a part: part, code, residual and temperature.
proc ::intrim::trim::log_part {path part code residual temp} {
    set handle [open $path a]
    puts $handle [format "part=%s code=%+d residual_uv=%+.3f temp=%g" $part $code $residual $temp]
    close $handle
}
