#!/usr/bin/env tclsh
# Writes the node guesses for the closed-loop operating point. From a cold
# start, source stepping fails at -40 C and in some mismatch samples, while a
# guess next to the answer converges at once. Each corner's operating point is
# reached at 27 C, where source stepping works, and carried to the corner's
# temperature by a sweep. The three corners differ in supply, so each net's
# guess is the parabola in vdd through its three corner values.

package require Tcl 8.6
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require intrim::trim

set usage "usage: tclsh tools/gen_nodeset.tcl OUTFILE"
if {[llength $argv] != 1} {
    puts stderr $usage
    exit 2
}
set outfile [lindex $argv 0]
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    puts stderr "gen_nodeset: PDK_ROOT is not set"
    exit 2
}
set folder [file join $root build gen_nodeset]
file delete -force $folder
file mkdir $folder

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set cells {}
foreach cell {ptat_ref input_stage trim_switches second_stage output_stage} {
    lappend cells ".include [file join $root spice $cell.sp]"
}
spill [file join $folder cells.spice] [join $cells \n]\n
spill [file join $folder .spiceinit] \
    "[slurp [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]\nset num_threads=1\n"

# A corner's model lines with the temperature set to 27 C, its own
# temperature and its supply.
proc corner_info {corner} {
    global root
    set models {}
    set temperature ""
    set vdd ""
    foreach line [lrange [split [string trim [slurp [file join $root benches corners $corner.spice]]] \n] 1 end] {
        if {[regexp {^\.temp\s+(\S+)$} $line -> temperature]} {
            set line ".temp 27"
        }
        regexp {^\.param\s+vdd=(\S+)$} $line -> vdd
        lappend models $line
    }
    if {$temperature eq "" || $vdd eq ""} {
        error "benches/corners/$corner.spice has no .temp or vdd"
    }
    return [list $models $temperature $vdd]
}

# Runs the trim procedure's follower at code 0 or +31 with a corner's models
# at 27 C and the given control lines, and returns the log.
proc simulate {corner code name control} {
    global root folder env
    lassign [corner_info $corner] models temperature vdd
    set header [file join $folder $name.header.spice]
    spill $header [join $models \n]\n
    set netlist [file join $folder cells.spice]
    set lines [intrim::trim::fixture $header $netlist [file join $root spice intrim.sp] $vdd $code]
    lappend lines {*}$control ".endc" ".end"
    spill [file join $folder $name.sp] [join $lines \n]\n

    set previous [pwd]
    cd $folder
    set env(PDK) ihp-sg13g2
    set env(SPICE_USERINIT_DIR) $folder
    set failed [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $previous
    if {$failed} {
        error "ngspice failed at $corner, see [file join $folder $name.log]"
    }
    return [slurp [file join $folder $name.log]]
}

# the amplifier's own nets, not device internals or bench nets
proc wanted {name} {
    if {$name in {inp inn out}} {
        return 1
    }
    return [expr {[regexp {^xamp\.[^.#]+$} $name] || [regexp {^xamp\.x[a-z]+\.[^.#]+$} $name]}]
}

# net names from the typical operating point
simulate typ 0 nets {op "print all > nets.txt"}
set nets {}
foreach line [split [slurp [file join $folder nets.txt]] \n] {
    if {[regexp {^(\S+) = \S+$} $line -> name] && [wanted $name]} {
        lappend nets $name
    }
}
if {[llength $nets] < 100} {
    puts stderr "gen_nodeset: only [llength $nets] nets found"
    exit 1
}

# Each net's value at a corner: the operating point at 27 C, carried to the
# corner's temperature by a sweep, read at the sweep's last point.
proc corner_nets {corner code nets} {
    lassign [corner_info $corner] models temperature vdd
    # a sweep of one point gives scalars, so typ comes down from 28 C
    set start [expr {$temperature == 27 ? 28 : 27}]
    set control [list "dc temp $start $temperature [expr {$temperature < $start ? -1 : 1}]" \
        "let last = length(v(out)) - 1"]
    foreach net $nets {
        lappend control [format {let value = v(%s)[last]} $net] [format {echo "net %s $&value"} $net]
    }
    set log [simulate $corner $code ${corner}_$code $control]
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^net (\S+) (\S+)$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "$corner: $name reads $value"
            }
            dict set values $name $value
        }
    }
    foreach net $nets {
        if {![dict exists $values $net]} {
            error "$corner: no value for $net"
        }
    }
    return [list $vdd $values]
}

# Each net's guess is the parabola in vdd through its three corner values.
# The loop bench also runs at code +31, where the decoder's nets and the taps
# move, so a net that moves by more than 50 mV takes its guess from the
# parameter trimcode, which the benches set to the code that they apply.
set values {}
foreach code {0 31} {
    foreach corner {slow_cold typ fast_hot} {
        if {[catch {corner_nets $corner $code $nets} result]} {
            puts stderr "gen_nodeset: $result"
            exit 1
        }
        dict set values $code $corner $result
    }
}
set vdd_low [lindex [dict get $values 0 slow_cold] 0]
set vdd_mid [lindex [dict get $values 0 typ] 0]
set vdd_high [lindex [dict get $values 0 fast_hot] 0]
if {abs(($vdd_high - $vdd_mid) - ($vdd_mid - $vdd_low)) > 1e-9} {
    puts stderr "gen_nodeset: the corners' supplies are not evenly spaced"
    exit 1
}
set spacing [expr {$vdd_mid - $vdd_low}]

proc parabola {values code name} {
    global vdd_mid spacing
    set low [dict get [lindex [dict get $values $code slow_cold] 1] $name]
    set mid [dict get [lindex [dict get $values $code typ] 1] $name]
    set high [dict get [lindex [dict get $values $code fast_hot] 1] $name]
    set slope [expr {($high - $low) / (2 * $spacing)}]
    set bend [expr {($high + $low - 2 * $mid) / (2 * $spacing * $spacing)}]
    return [format "%.4f%+.4f*(vdd-%s)%+.4f*(vdd-%s)*(vdd-%s)" \
        $mid $slope $vdd_mid $bend $vdd_mid $vdd_mid]
}

set guesses {}
foreach name $nets {
    set moved 0.0
    foreach corner {slow_cold typ fast_hot} {
        set shift [expr {abs([dict get [lindex [dict get $values 31 $corner] 1] $name]
            - [dict get [lindex [dict get $values 0 $corner] 1] $name])}]
        set moved [expr {max($moved, $shift)}]
    }
    if {$moved > 0.05} {
        lappend guesses "+ v($name)={trimcode == 31 ? [parabola $values 31 $name] : [parabola $values 0 $name]}"
    } else {
        lappend guesses "+ v($name)={[parabola $values 0 $name]}"
    }
}

spill $outfile [join [list \
    "* generated by tools/gen_nodeset.tcl from the follower at codes 0 and +31 at the three corners; do not edit by hand" \
    ".param trimcode=0" ".nodeset" {*}[lsort -dictionary $guesses]] \n]\n
