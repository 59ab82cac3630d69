package ifneeded artery 0.1 [list apply {{dir} {
    foreach file {sizing.tcl netlist.tcl measure.tcl} {
        if {[file exists [file join $dir $file]]} {
            source [file join $dir $file]
        }
    }
    package provide artery 0.1
}} $dir]
