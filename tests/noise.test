package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require intrim::noise

set cases [file join [file dirname [file normalize [info script]]] cases]

proc shares_of {name} {
    set shares [intrim::noise::shares [file join $::cases $name]]
    set rounded {}
    dict for {group value} $shares {
        if {$value != 0} {
            lappend rounded $group [format %.4f $value]
        }
    }
    return $rounded
}

# known answer: gain of 2, two pair devices, one mirror PMOS, one mirror resistor

test shares-known {groups add in power and are referred to the input} -body {
    shares_of noise_known.txt
} -result {pair 1.4142 mirror 1.0000 mirror_degeneration 1.0000 total 2.0000}

test shares-extracted {devices of the extracted core form one group, and empty groups are left out} -body {
    set shares [intrim::noise::shares [file join $::cases noise_extracted.txt]]
    list [dict keys $shares] [format %.4f [dict get $shares extracted_core]]
} -result {{extracted_core mirror mirror_degeneration bench total} 1.4142}

test shares-missing-device {a device left out of the sum is caught} -body {
    shares_of noise_missing_device.txt
} -returnCodes error -match glob -result {*noise_missing_device.txt: the devices sum to *}

test shares-garbled {a cut number is rejected with its line} -body {
    shares_of noise_garbled.txt
} -returnCodes error -match glob -result {*noise_garbled.txt:9: not a noise value*}

test shares-nan {nan is rejected with its line} -body {
    shares_of noise_nan.txt
} -returnCodes error -match glob -result {*noise_nan.txt:11: not a noise value*}

test shares-no-group {a device of no known block is rejected} -body {
    shares_of noise_no_group.txt
} -returnCodes error -match glob -result {*xspare.xr3.nr1 belongs to no group}

test shares-no-input {a file without the input noise is rejected} -body {
    shares_of noise_no_input.txt
} -returnCodes error -match glob -result {*noise_no_input.txt: no inoise_spectrum}

test shares-missing-file {a missing file is rejected} -body {
    shares_of no_such_noise.txt
} -returnCodes error -match glob -result {*no_such_noise.txt: no such file}

cleanupTests
