package ifneeded thrsize 0.1 [list source [file join $dir thrsize.tcl]]
