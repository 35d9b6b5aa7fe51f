package ifneeded intrim::model 1.0 [list apply {{dir} {
    source [file join $dir model.tcl]
    source [file join $dir decks.tcl]
    source [file join $dir spreads.tcl]
}} $dir]
