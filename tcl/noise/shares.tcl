package provide intrim::noise 1.0

namespace eval ::intrim::noise {
    # device groups, first match wins
    variable groups {
        pair                {^xamp\.xcore\.xq[np][0-9]+$}
        bootstrap_diodes    {^xamp\.xcore\.xqrep[0-9]+$}
        collector_loads     {^xamp\.xcore\.xrtop_[np]$}
        trim_strings        {^xamp\.xcore\.xrseg_[np][0-9]+$}
        cascodes            {^xamp\.xcore\.xmc[np]$}
        bleeds              {^xamp\.xcore\.xmb[np]$}
        extracted_core      {^xamp\.xcore\.x[0-9]+$}
        tail_and_bootstrap  {^xamp\.xcore\.}
        trim_switches       {^xamp\.xswitches\.}
        second_pair         {^xamp\.xsecond\.xm[12]$}
        second_degeneration {^xamp\.xsecond\.xr[12]$}
        mirror              {^xamp\.xsecond\.xm[34]$}
        mirror_degeneration {^xamp\.xsecond\.xr[34]$}
        second_tail         {^xamp\.xsecond\.}
        output_stage        {^xamp\.xoutput\.}
        reference           {^xamp\.xreference\.}
        sources             {^rsource_[pn]$}
        bench               {^[^.]+$}
    }
    # names of the whole-device entries; the others are parts of one device
    variable devices {nsg13_hv_nmos nsg13_hv_pmos qnpn13g2 nr1 r1 rsub rt}
}

# Reads "name = value" lines that ngspice's "print all" wrote in the noise
# plot. Returns a dict of name to value.
proc ::intrim::noise::read_vectors {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set vectors {}
    set lineno 0
    foreach line $lines {
        incr lineno
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S.*?)\s+=\s+(\S+)$} $line -> name value]
                || ![string is double -strict $value]
                || [string match -nocase *nan* $value]} {
            error "$path:$lineno: not a noise value: $line"
        }
        dict set vectors $name $value
    }
    foreach needed {inoise_spectrum onoise_spectrum} {
        if {![dict exists $vectors $needed]} {
            error "$path: no $needed"
        }
    }
    return $vectors
}

# The instance path of a whole-device entry, or "" for a part of a device
# or a total.
proc ::intrim::noise::device_path {name} {
    variable devices
    if {![regexp {^onoise_(.+)$} $name -> rest] || $rest eq "spectrum"} {
        return ""
    }
    if {[string first . $rest] < 0} {
        # bench resistors at the top level, with their parts as suffixes
        if {[regexp {_(thermal|1overf)$} $rest]} {
            return ""
        }
        return $rest
    }
    set parts [split $rest .]
    if {[lindex $parts end] ni $devices} {
        return ""
    }
    # drop the kind prefix (n, q, r) and the element inside the kit's
    # subcircuit, which leaves the project's instance path
    return [join [lrange $parts 1 end-1] .]
}

# Input-referred noise of each group in nV/rtHz, as a dict in the order of
# the groups, with "total". A group with no device is left out, because the
# extracted core numbers its devices and holds none of the schematic's names.
# The groups' sum of squares must give the total output noise within 1 %, so
# that no device is left out.
proc ::intrim::noise::shares {path} {
    variable groups
    set vectors [read_vectors $path]
    set gain [expr {[dict get $vectors onoise_spectrum] / [dict get $vectors inoise_spectrum]}]
    set power {}
    foreach {group pattern} $groups {
        dict set power $group 0.0
    }
    set summed 0.0
    set members {}
    dict for {name value} $vectors {
        set device [device_path $name]
        if {$device eq ""} {
            continue
        }
        set found ""
        foreach {group pattern} $groups {
            if {[regexp $pattern $device]} {
                set found $group
                break
            }
        }
        if {$found eq ""} {
            error "$path: $name belongs to no group"
        }
        dict set power $found [expr {[dict get $power $found] + $value * $value}]
        dict set members $found 1
        set summed [expr {$summed + $value * $value}]
    }
    set output [dict get $vectors onoise_spectrum]
    if {abs(sqrt($summed) - $output) > 0.01 * $output} {
        error [format "%s: the devices sum to %.4g V/rtHz where the output noise is %.4g" \
            $path [expr {sqrt($summed)}] $output]
    }
    set result {}
    dict for {group value} $power {
        if {[dict exists $members $group]} {
            dict set result $group [expr {sqrt($value) / $gain * 1e9}]
        }
    }
    dict set result total [expr {[dict get $vectors inoise_spectrum] * 1e9}]
    return $result
}
