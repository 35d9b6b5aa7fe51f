#!/usr/bin/env tclsh
# usage: tclsh benches/logic.tcl ?OSDI?   (default build/model/intrim_va.osdi)

namespace eval ::intrim::logic {
    # codes loaded through d_cosim, in order; -0 is the sign bit alone
    variable codes {+5 -7 +31 -31 -0 +16 -1 +21 -10 +0}
    variable first_ns 12000
    variable window_ns 20000
    variable lead_ns 10000
    variable vdd 3.3
    # settled offset against the model's own operating point at that code
    variable tolerance_uv 2.0
}

# parsing

# The one line 'RESULT name N name N ...' of a testbench, as a dict. Every
# name asked for must be there as a whole number, and 'checks' above 0.
proc ::intrim::logic::read_result {text names} {
    set lines [regexp -all -inline -line {^RESULT .*$} $text]
    if {[llength $lines] != 1} {
        error "expected one RESULT line, found [llength $lines]"
    }
    set words [lrange [lindex $lines 0] 1 end]
    if {[llength $words] % 2} {
        error "RESULT line not understood: [lindex $lines 0]"
    }
    set result {}
    foreach {name value} $words {
        if {![string is digit -strict $value]} {
            error "RESULT $name is '$value', not a count"
        }
        dict set result $name [scan $value %d]
    }
    foreach name [concat $names checks] {
        if {![dict exists $result $name]} {
            error "RESULT line has no $name"
        }
    }
    if {[dict get $result checks] == 0} {
        error "the testbench checked nothing"
    }
    return $result
}

# a code as sign bit and magnitude; '-0' keeps its sign bit
proc ::intrim::logic::field {code} {
    if {![regexp {^([+-]?)(\d+)$} $code -> sign digits]} {
        error "code '$code' is not a signed whole number"
    }
    set magnitude [scan $digits %d]
    if {$magnitude > 31} {
        error "code $code lies outside -31..+31"
    }
    return [list [expr {$sign eq "-"}] $magnitude]
}

# pin levels ts, tm4 .. tm0 of a code, 1 or 0
proc ::intrim::logic::bits {code} {
    lassign [field $code] negative magnitude
    set levels [list $negative]
    for {set place 4} {$place >= 0} {incr place -1} {
        lappend levels [expr {($magnitude >> $place) & 1}]
    }
    return $levels
}

# the code that the amplifier sees, -0 as 0
proc ::intrim::logic::value {code} {
    lassign [field $code] negative magnitude
    return [expr {$negative ? -$magnitude : $magnitude}]
}

# every code packed into the host's CODES parameter, code k at bits 6k+5..6k
proc ::intrim::logic::packed {codes} {
    if {[llength $codes] < 1 || [llength $codes] > 16} {
        error "the host takes 1 to 16 codes, not [llength $codes]"
    }
    set text ""
    foreach code $codes {
        set text [join [bits $code] ""]$text
    }
    return "96'b[string repeat 0 [expr {96 - [string length $text]}]]$text"
}

# Named numbers of a log: lines 'KEY INDEX name=value ...'. Returns a dict
# INDEX -> {name value ...}. A value that is not a number is an error, and
# so is an index given twice.
proc ::intrim::logic::read_points {text key} {
    set points {}
    foreach line [split $text \n] {
        if {[lindex [split [string trim $line]] 0] ne $key} {
            continue
        }
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        set index [lindex $words 1]
        if {![string is integer -strict $index]} {
            error "$key line without an index: $line"
        }
        if {[dict exists $points $index]} {
            error "$key $index given twice"
        }
        set values {}
        foreach word [lrange $words 2 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> name number] || ![string is double -strict $number]
                    || [string match -nocase *nan* $number] || [string match -nocase *inf* $number]} {
                error "$key $index: '$word' is not name=number"
            }
            dict set values $name $number
        }
        dict set points $index $values
    }
    return $points
}

# judging the model run

# Failures of the d_cosim run. Window 0 holds the reset code, window k the
# k-th code loaded. In each, every pin stays inside its logic level from
# 1 us after the window opens to its end, and the offset at the end equals
# the model's operating point at that code within tolerance_uv.
proc ::intrim::logic::judge {codes windows statics vdd tolerance_uv} {
    set failures 0
    set messages {}
    set pins {ts tm4 tm3 tm2 tm1 tm0}
    set loaded [concat +0 $codes]
    for {set index 0} {$index < [llength $loaded]} {incr index} {
        set code [lindex $loaded $index]
        if {![dict exists $windows $index]} {
            error "the run has no window $index"
        }
        set window [dict get $windows $index]
        foreach pin $pins level [bits $code] {
            foreach name [list ${pin}_min ${pin}_max] {
                if {![dict exists $window $name]} {
                    error "window $index has no $name"
                }
            }
            set low [dict get $window ${pin}_min]
            set high [dict get $window ${pin}_max]
            if {$level ? $low < 0.9 * $vdd : $high > 0.1 * $vdd} {
                incr failures
                lappend messages "window $index, code $code: pin $pin between $low and $high V, expected [expr {$level ? "high" : "low"}]"
            }
        }
        set static_index [value $code]
        if {![dict exists $statics $static_index]} {
            error "no operating point at code $static_index"
        }
        if {![dict exists $window vos_uv] || ![dict exists $statics $static_index vos_uv]} {
            error "window $index or code $static_index has no vos_uv"
        }
        set settled [dict get $window vos_uv]
        set expected [dict get $statics $static_index vos_uv]
        if {abs($settled - $expected) > $tolerance_uv} {
            incr failures
            lappend messages "window $index, code $code: offset $settled uV, model at that code $expected uV"
        }
    }
    return [list $failures $messages]
}

# decks

proc ::intrim::logic::follower {vdd} {
    return [list \
        ".param vdd=$vdd" \
        "vsupply vdd 0 {vdd}" \
        "vmid mid 0 {vdd/2}" \
        "rsource_p mid inp 1k" \
        "rsource_n out inn 1k" \
        "namp vdd 0 inp inn out ts tm4 tm3 tm2 tm1 tm0 amplifier" \
        ".model amplifier intrim_va" \
        "rload out mid 10k" \
        "cload out mid 10p"]
}

# operating points at every code, each cleared to a sentinel first
proc ::intrim::logic::static_deck {vdd} {
    set lines [concat [list "* model follower at fixed codes"] [follower $vdd]]
    foreach pin {ts tm4 tm3 tm2 tm1 tm0} {
        lappend lines "v$pin ${pin}_drive 0 0" "r$pin ${pin}_drive $pin 1k"
    }
    lappend lines ".control" "set noaskquit"
    for {set code -31} {$code <= 31} {incr code} {
        lappend lines "destroy all" "let vos_uv = -1e9"
        foreach pin {ts tm4 tm3 tm2 tm1 tm0} level [bits $code] {
            lappend lines "alter v$pin dc=[expr {$level * $vdd}]"
        }
        lappend lines "op" "let vos_uv = (v(out) - v(mid))*1e6" "echo static $code vos_uv=\$&vos_uv"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# The register in Icarus loads each code through level shifters and 1 kOhm.
# The d_cosim delay is longer than the largest timestep, so every output of
# the register reaches ngspice directly. With a shorter one, d_cosim cuts the
# step back to the output's time, which Icarus cannot follow (time reversal).
proc ::intrim::logic::cosim_deck {vdd count first_ns window_ns} {
    set pins {ts tm4 tm3 tm2 tm1 tm0}
    set lines [concat [list "* trim_reg loads codes into the model follower"] [follower $vdd]]
    set bits [lmap pin $pins {set pin ${pin}_bit}]
    set drives [lmap pin $pins {set pin ${pin}_drive}]
    lappend lines \
        "ahost null \[$bits\] host" \
        ".model host d_cosim simulation=\"ivlng\" delay=30n sim_args=\[\"host.vvp\"\]" \
        "ashifter \[$bits\] \[$drives\] shifter" \
        ".model shifter dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100n t_fall=100n"
    foreach pin $pins {
        lappend lines "r$pin ${pin}_drive $pin 1k"
    }
    set end_ns [expr {$first_ns + $count * $window_ns}]
    lappend lines ".control" "set noaskquit" "tran 20n ${end_ns}n 0 20n" "let vos_uv = (v(out) - v(mid))*1e6"
    set edges [list 500]
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {$first_ns + $index * $window_ns}]
    }
    lappend edges $end_ns
    for {set index 0} {$index <= $count} {incr index} {
        set from [expr {[lindex $edges $index] + 1000}]
        set to [expr {[lindex $edges [expr {$index + 1}]] - 10}]
        lappend lines "meas tran w${index}_vos avg vos_uv from=[expr {$to - 1000}]n to=${to}n"
        set echo "echo window $index vos_uv=\$&w${index}_vos"
        foreach pin $pins {
            lappend lines "meas tran w${index}_${pin}_min min v($pin) from=${from}n to=${to}n" \
                "meas tran w${index}_${pin}_max max v($pin) from=${from}n to=${to}n"
            append echo " ${pin}_min=\$&w${index}_${pin}_min ${pin}_max=\$&w${index}_${pin}_max"
        }
        lappend lines $echo
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# running

proc ::intrim::logic::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc ::intrim::logic::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# a command whose output goes to a log; a failure names the log
proc ::intrim::logic::run {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        error "[lindex $args 0] failed ($message), see $log"
    }
    return [read_text $log]
}

proc ::intrim::logic::testbenches {root folder} {
    set failures 0
    set unknown 0
    set rtl [file join $root rtl trim_reg.sv]
    set model [file join $root tb trim_reg_model.sv]
    foreach amps {1 3} {
        set vvp [file join $folder bench_$amps.vvp]
        run [file join $folder compile_bench_$amps.log] iverilog -g2012 -Ptrim_reg_tb.AMPS=$amps -o $vvp \
            [file join $root tb trim_reg_tb.sv] $model $rtl
        set result [read_result [run [file join $folder bench_$amps.log] vvp -n $vvp] failures]
        puts "register bench, $amps amplifier(s): [dict get $result failures] failures in [dict get $result checks] checks"
        incr failures [dict get $result failures]

        set vvp [file join $folder reset_$amps.vvp]
        run [file join $folder compile_reset_$amps.log] iverilog -g2012 -Ptrim_reg_reset_tb.AMPS=$amps -o $vvp \
            [file join $root tb trim_reg_reset_tb.sv] $rtl
        set result [read_result [run [file join $folder reset_$amps.log] vvp -n $vvp] {unknown_outputs failures}]
        puts "reset test, $amps amplifier(s): [dict get $result unknown_outputs] unknown outputs, [dict get $result failures] failures in [dict get $result checks] checks"
        incr failures [dict get $result failures]
        incr unknown [dict get $result unknown_outputs]
    }
    return [list $failures $unknown]
}

proc ::intrim::logic::model_bench {root folder osdi} {
    variable codes
    variable first_ns
    variable window_ns
    variable lead_ns
    variable vdd
    variable tolerance_uv
    if {![file isfile $osdi]} {
        error "no compiled model $osdi (make model)"
    }

    # ngspice lower-cases the path in sim_args, so the host is named in lower case beside the deck
    run [file join $folder compile_host.log] iverilog -g2012 -Ptrim_host.COUNT=[llength $codes] \
        -Ptrim_host.CODES=[packed $codes] -Ptrim_host.FIRST_NS=$first_ns -Ptrim_host.WINDOW_NS=$window_ns \
        -Ptrim_host.LEAD_NS=$lead_ns -o [file join $folder host.vvp] \
        [file join $root tb trim_host.sv] [file join $root rtl trim_reg.sv]
    write_text [file join $folder .spiceinit] "set num_threads=1\nosdi '[file normalize $osdi]'\n"
    write_text [file join $folder static.sp] [static_deck $vdd]
    write_text [file join $folder cosim.sp] [cosim_deck $vdd [llength $codes] $first_ns $window_ns]

    set here [pwd]
    cd $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    set status [catch {
        set static_log [run static.log ngspice -b static.sp]
        set cosim_log [run cosim.log ngspice -b cosim.sp]
    } message]
    cd $here
    if {$status} {
        error $message
    }
    foreach log {static.log cosim.log} {
        if {[regexp -line {^.*(Error|error:|failed|Timestep too small).*$} [read_text [file join $folder $log]] line]} {
            error "ngspice: $line (see [file join $folder $log])"
        }
    }
    set statics [read_points $static_log static]
    if {[dict size $statics] != 63} {
        error "[dict size $statics] of 63 operating points in static.log"
    }
    dict for {code values} $statics {
        if {[dict get $values vos_uv] <= -1e8} {
            error "the operating point at code $code kept its sentinel"
        }
    }
    lassign [judge $codes [read_points $cosim_log window] $statics $vdd $tolerance_uv] failures messages
    foreach message $messages {
        puts "model bench: $message"
    }
    puts "model bench: [llength $codes] codes loaded through d_cosim, $failures failures"
    return $failures
}

proc ::intrim::logic::main {arguments} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh benches/logic.tcl ?OSDI?"
        exit 2
    }
    set osdi [expr {[llength $arguments] ? [file normalize [lindex $arguments 0]] : [file join $root build model intrim_va.osdi]}]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build logic bench]
        file delete -force $folder
    }
    file mkdir $folder

    if {[catch {
        lassign [testbenches $root $folder] failures unknown
        incr failures [model_bench $root $folder $osdi]
    } message]} {
        puts stderr "logic: $message"
        exit 1
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::intrim::logic::main $::argv
}
