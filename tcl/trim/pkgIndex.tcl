package ifneeded intrim::trim 1.0 [list apply {{dir} {
    source [file join $dir trim.tcl]
    source [file join $dir run.tcl]
}} $dir]
