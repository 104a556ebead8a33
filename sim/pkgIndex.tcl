package ifneeded phasesim 1.0 [list source [file join $dir phasesim.tcl]]
