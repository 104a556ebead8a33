package ifneeded phasemodel 1.0 [list source [file join $dir phasemodel.tcl]]
