package ifneeded intrim::plot 1.0 [list source [file join $dir plot.tcl]]
