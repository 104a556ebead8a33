package ifneeded phasetrim 1.0 [list source [file join $dir phasetrim.tcl]]
