package ifneeded lipole 0.1 [list source [file join $dir lipole.tcl]]
