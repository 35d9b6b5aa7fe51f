#!/usr/bin/env tclsh
# usage: tclsh benches/model.tcl [CORNER ...]
# The offset table of all 63 codes runs only at the corners named.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require intrim::model

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "model bench: $name is not set"
        exit 2
    }
    return $::env($name)
}

proc simulate {folder name text} {
    set log [intrim::trim::simulate $folder $name $text]
    return [list $log [intrim::model::read_records $log]]
}

proc bench {root folder corner header netlist vdd table_corners} {
    # input stage, then the later stages driven at its sense level
    lassign [simulate $folder input [intrim::model::input_deck $header $netlist $vdd]] log records
    set input [intrim::model::input_values $log $records]
    set deck [intrim::model::later_deck $header $netlist $vdd [dict get $input sense_points]]
    lassign [simulate $folder later $deck] log records
    set later [intrim::model::later_values $log $records]

    set parameters [intrim::model::parameters $input $later]
    intrim::model::write_parameters [file join $folder parameters.txt] $parameters
    set model [dict create header [file join $folder model_header.spice] \
        netlist [file join $folder model_card.spice] top [file join $folder model_top.spice] \
        vdd $vdd folder $folder]
    set files [dict create header "* the model needs no kit models\n" \
        netlist [intrim::model::card intrim_model $parameters] \
        top [intrim::model::wrapper intrim_model]]
    dict for {key text} $files {
        set handle [open [dict get $model $key] w]
        puts -nonewline $handle $text
        close $handle
    }
    set amplifier [dict create header $header netlist $netlist \
        top [file join $root spice intrim.sp] vdd $vdd folder $folder]

    # open loop, transistors against model
    set figures [dict create]
    set nodeset [list ".include \"[file join $root benches nodeset.spice]\""]
    foreach name {amplifier model} extra [list $nodeset {}] {
        set setup [set $name]
        set deck [intrim::model::loop_deck [dict get $setup header] [dict get $setup netlist] \
            [dict get $setup top] $vdd $extra]
        lassign [simulate $folder ${name}_loop $deck] log records
        set values [intrim::model::record $log $records loop]
        dict set figures ${name}_gain_db [intrim::model::value $log $values gain_db]
        dict set figures ${name}_pole_hz [intrim::model::value $log $values pole_hz]
    }
    set gains [list [dict get $figures model_gain_db] [dict get $figures amplifier_gain_db]]
    set poles [list [dict get $figures model_pole_hz] [dict get $figures amplifier_pole_hz]]
    dict set figures gain_error_db [expr {abs([lindex $gains 0] - [lindex $gains 1])}]
    dict set figures pole_error_pct [expr {abs([lindex $poles 0] / [lindex $poles 1] - 1.0) * 100.0}]

    set figures [dict merge $figures [intrim::model::figures $parameters $input]]

    # every code in the follower of the trim bench, transistors against model
    if {$corner in $table_corners} {
        set codes $intrim::trim::codes
        set tables [dict create]
        foreach name {amplifier model} {
            dict set tables $name [intrim::trim::measure_codes [set $name] ${name}_table $codes]
        }
        lassign [intrim::model::largest_difference [dict get $tables model] [dict get $tables amplifier]] error code
        dict set figures error_uv $error
        dict set figures error_code $code
        set handle [open [file join $folder transfer.txt] w]
        foreach code $codes {
            puts $handle [format "%+d %.3f %.3f" $code \
                [dict get $tables model $code] [dict get $tables amplifier $code]]
        }
        close $handle
    }
    return $figures
}

set folder [need SIGNOFF_DIR]
set corner [need SIGNOFF_CORNER]
if {[catch {bench $root $folder $corner [need SIGNOFF_HEADER] [need SIGNOFF_NETLIST] \
        [need SIGNOFF_VDD] $argv} figures]} {
    puts stderr "model bench: $figures"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
