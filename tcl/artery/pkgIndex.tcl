package ifneeded artery 0.1 [list apply {{dir} {
    foreach file {files.tcl sizing.tcl netlist.tcl measure.tcl stability.tcl ringdown.tcl gmid.tcl table.tcl check.tcl chart.tcl parasitics.tcl size.tcl} {
        source [file join $dir $file]
    }
    package provide artery 0.1
}} $dir]
