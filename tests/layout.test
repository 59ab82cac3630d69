source [file join [file dirname [file normalize [info script]]] support.tcl]

set sizing_path [file join $::root designs lna sizing.tcl]
set klayout_path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]

# Runs the layout generator on SIZING into a scratch folder, and returns
# the exit status, whether a GDS or temporary was left, and stdout with stderr.
proc draw {sizing} {
    set folder [scratch]
    set output [file join $folder lna_core.gds]
    set ::env(KLAYOUT_PATH) $::klayout_path
    set result [run klayout -zz -rd sizing=$sizing -rd output=$output -r [file join $::root layout lna_core.py]]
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

# GOOD SIZING
test layout-good {the committed sizing gives a GDS and nothing else} -body {
    lassign [draw $sizing_path] status left text
    list $status $left
} -result {0 1}

finish
