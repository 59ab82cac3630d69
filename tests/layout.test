source [file join [file dirname [file normalize [info script]]] support.tcl]

set sizing_path [file join $::root designs lna sizing.tcl]
set netlist_path [file join $::root cells lna_core.spice]
set klayout_path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]

# Runs the layout generator on SIZING and NETLIST into a scratch folder, and
# returns the exit status, the number of files left there, and stdout with stderr.
proc draw {sizing {netlist ""}} {
    if {$netlist eq ""} {
        set netlist $::netlist_path
    }
    set folder [scratch]
    set output [file join $folder lna_core.gds]
    set ::env(KLAYOUT_PATH) $::klayout_path
    set result [run klayout -zz -rd sizing=$sizing -rd netlist=$netlist -rd output=$output -r [file join $::root layout lna_core.py]]
    set left [glob -nocomplain -directory $folder *]
    list [dict get $result status] [llength $left] "[dict get $result stdout][dict get $result stderr]"
}

proc bad_sizing {name pattern replacement} {
    set text [slurp $::sizing_path]
    if {![regsub -line $pattern $text $replacement text]} {
        return -code error "the sizing has no line matching $pattern"
    }
    return [spill [file join [scratch] $name.tcl] $text]
}

proc changed_netlist {name pattern replacement} {
    set text [slurp $::netlist_path]
    if {![regsub -line $pattern $text $replacement text]} {
        return -code error "the netlist has no line matching $pattern"
    }
    return [spill [file join [scratch] $name.spice] $text]
}

# BAD SIZING
test layout-missing-file {a missing sizing file stops the layout and names the file} -body {
    lassign [draw /nonexistent/sizing.tcl] status left text
    list [expr {$status != 0}] $left [string match *nonexistent/sizing.tcl* $text]
} -result {1 0 1}

test layout-garbled-line {a garbled line stops the layout and names the line} -body {
    set sizing [bad_sizing garbled {^set cx_width_um .*$} {set cx_width_um = 4}]
    lassign [draw $sizing] status left text
    list [expr {$status != 0}] $left [string match "*line *" $text]
} -result {1 0 1}

test layout-missing-key {a missing key stops the layout and names the key} -body {
    set sizing [bad_sizing missing {^set cout_width_um .*$} {}]
    lassign [draw $sizing] status left text
    list [expr {$status != 0}] $left [string match *cout_width_um* $text]
} -result {1 0 1}

test layout-narrow-cout {a COUT too narrow for the snubber beside it stops the layout and names COUT} -body {
    set sizing [bad_sizing narrow {^set cout_width_um .*$} {set cout_width_um 8}]
    lassign [draw $sizing] status left text
    list [expr {$status != 0}] $left [string match *XCOUT* $text]
} -result {1 0 1}

# NETLIST
test layout-missing-netlist {a missing netlist stops the layout and names the file} -body {
    lassign [draw $sizing_path /nonexistent/lna_core.spice] status left text
    list [expr {$status != 0}] $left [string match *nonexistent/lna_core.spice* $text]
} -result {1 0 1}

test layout-device-added {a device in the netlist that the layout does not draw stops it, naming the device} -body {
    set netlist [changed_netlist added {^XMS3 .*$} "&\nXMS4 su nb vss vss sg13_lv_nmos w=1u l=0.5u ng=1"]
    lassign [draw $sizing_path $netlist] status left text
    list [expr {$status != 0}] $left [string match "*has XMS4, which the layout does not draw*" $text]
} -result {1 0 1}

test layout-device-removed {a drawn device that the netlist lacks stops the layout, naming the device} -body {
    set netlist [changed_netlist removed {^XRSNUBBER .*$} {}]
    lassign [draw $sizing_path $netlist] status left text
    list [expr {$status != 0}] $left [string match "*draws XRSNUBBER, which*" $text]
} -result {1 0 1}

# GOOD SIZING
test layout-good {the committed sizing gives a GDS and nothing else} -body {
    lassign [draw $sizing_path] status left text
    list $status $left
} -result {0 1}

test layout-variant {M3 at 64 fingers with M2 at 10 fingers gives a GDS} -body {
    lassign [draw [sizing_with variant {m3_fingers 64 m2_fingers 10}]] status left
    list $status $left
} -result {0 1}

test layout-reference-short {XRSIL at 60 um with XRREF at 1.5 um gives a GDS} -body {
    lassign [draw [sizing_with short {ref_rsil_length_um 60.0 ref_r_length_um 1.5}]] status left
    list $status $left
} -result {0 1}

test layout-reference-long {XRSIL at 140 um, longer than the pmos row, with XRREF at 5 um gives a GDS} -body {
    lassign [draw [sizing_with long {ref_rsil_length_um 140.0 ref_r_length_um 5.0}]] status left
    list $status $left
} -result {0 1}

finish
