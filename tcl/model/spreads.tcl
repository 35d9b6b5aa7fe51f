# sign-off samples for the yield record

proc ::intrim::model::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The one printed value of a figure in a bench's command log.
proc ::intrim::model::printed {path name} {
    set found {}
    set lineno 0
    foreach line [split [read_text $path] \n] {
        incr lineno
        if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $line -> text]} {
            if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]} {
                error "$path:$lineno: $name is not a number: $text"
            }
            lappend found $text
        }
    }
    if {[llength $found] != 1} {
        error "$path: $name is printed [llength $found] times, not once"
    }
    return [expr {double([lindex $found 0])}]
}

# The seed of a sample, from the header that signoff wrote for it.
proc ::intrim::model::sample_seed {path} {
    if {![regexp -line {^\.option\s+(?:\S+\s+)*seed=([0-9]+)(?:\s|$)} [read_text $path] -> seed]} {
        error "$path: no seed"
    }
    return [scan $seed %d]
}

# The trim bench's samples at typ in a sign-off run, numbered 1 to count
# without a gap or an extra one: for each, its folder, the offset before
# trim, its seed, and the header and cells that signoff simulated it with.
proc ::intrim::model::trim_samples {run count} {
    set trim [file join $run spec trim]
    if {![file isdirectory $trim]} {
        error "$trim: no such folder, so the run holds no trim bench"
    }
    set found [glob -nocomplain -directory $trim -type d typ_sample_*]
    if {[llength $found] != $count} {
        error "$trim: [llength $found] samples at typ where $count were expected"
    }
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        set folder [file join $trim typ_sample_$index]
        if {![file isdirectory $folder]} {
            error "$folder: no such folder"
        }
        if {![file isfile [file join $folder cells.spice]]} {
            error "$folder: no cells.spice"
        }
        lappend result [dict create folder $folder \
            offset_uv [printed [file join $folder command.log] offset_untrimmed_uv] \
            seed [sample_seed [file join $folder header.spice]] \
            header [file join $folder header.spice] netlist [file join $folder cells.spice]]
    }
    return $result
}
