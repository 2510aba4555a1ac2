package ifneeded mice 0.1 [list source [file join $dir mice.tcl]]
