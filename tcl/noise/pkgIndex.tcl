package ifneeded intrim::noise 1.0 [list source [file join $dir shares.tcl]]
