source [file join [file dirname [file normalize [info script]]] support.tcl]

set sizing_path [file join $::root designs lna sizing.tcl]
set netlist_path [file join $::root cells lna_core.spice]
set klayout_path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
set layout_script [file join $::root layout lna_core.py]

# Runs the layout generator on SIZING and NETLIST into a scratch folder, and
# returns the exit status, the number of files left there, and stdout with stderr.
proc draw {sizing {netlist ""}} {
    if {$netlist eq ""} {
        set netlist $::netlist_path
    }
    set folder [scratch]
    set output [file join $folder lna_core.gds]
    set ::env(KLAYOUT_PATH) $::klayout_path
    set result [run klayout -zz -rd sizing=$sizing -rd netlist=$netlist -rd output=$output -r $::layout_script]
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

# The core netlist that bin/artery-match netlist writes from SIZING, run
# from the root as make runs it
proc netlist_of {sizing} {
    set folder [scratch]
    set here [pwd]
    cd $::root
    try {
        set result [artery netlist --sizing $sizing --cell [file join $folder lna_core.spice] --bench [file join $folder sizing.sp]]
    } finally {
        cd $here
    }
    if {[dict get $result status] != 0} {
        return -code error "no netlist of $sizing: [dict get $result stderr]"
    }
    return [file join $folder lna_core.spice]
}

proc line_of {path instance} {
    lsearch -inline -regexp [split [slurp $path] \n] "^$instance "
}

# EARLIER OUTPUT
# A GDS of an earlier run in a scratch folder, which a failed run must leave
# as it was
proc earlier_output {} {
    spill [file join [scratch] lna_core.gds] "earlier GDS\n"
}

proc kept {output} {
    expr {[file isfile $output] && [slurp $output] eq "earlier GDS\n"}
}

# Runs the layout generator into OUTPUT, after the words of PREFIX, and
# returns its exit status, stdout, stderr and the seconds it took.
proc attempt {sizing netlist output {prefix {}}} {
    set ::env(KLAYOUT_PATH) $::klayout_path
    set started [clock milliseconds]
    set result [run {*}$prefix klayout -zz -rd sizing=$sizing -rd netlist=$netlist -rd output=$output -r $::layout_script]
    dict set result seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return $result
}

# The exit status, the number of lines on stderr, whether they begin with
# "error: " and name each of NAMES, and whether a traceback came.
proc refusal {result names} {
    set stderr [string trim [dict get $result stderr]]
    set named 1
    foreach name $names {
        if {[string first $name $stderr] < 0} {
            set named 0
        }
    }
    list [dict get $result status] [llength [split $stderr \n]] [string match "error: *" $stderr] $named \
        [string match *Traceback* "[dict get $result stdout][dict get $result stderr]"]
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
    lassign [draw $sizing [netlist_of $sizing]] status left text
    list [expr {$status != 0}] $left [string match *XCOUT* $text]
} -result {1 0 1}

test layout-cut-sizing {a sizing cut inside its last number stops the layout, naming the file and the line} -body {
    set text [slurp $sizing_path]
    set sizing [spill [file join [scratch] cut.tcl] [string range $text 0 end-2]]
    set line "line [llength [split [string range $text 0 end-2] \n]]"
    set output [earlier_output]
    set result [attempt $sizing $netlist_path $output]
    list {*}[refusal $result [list $sizing $line "has no newline at its end"]] [kept $output]
} -result {1 1 1 1 0 1}

test layout-overflow {1e400 in the sizing stops the layout, naming the file, the line and the key} -body {
    set sizing [bad_sizing overflow {^set cx_width_um .*$} {set cx_width_um 1e400}]
    set line "line [expr {[lsearch -regexp [split [slurp $sizing] \n] {^set cx_width_um }] + 1}]"
    set output [earlier_output]
    set result [attempt $sizing $netlist_path $output]
    list {*}[refusal $result [list $sizing "$line, cx_width_um: 1e400 is out of range"]] [kept $output]
} -result {1 1 1 1 0 1}

test layout-below-least {an M1 length 5 nm under the kit's least stops the layout and names the key} -body {
    set sizing [bad_sizing short {^set m1_length_um .*$} {set m1_length_um 0.125}]
    set output [earlier_output]
    set result [attempt $sizing $netlist_path $output]
    list {*}[refusal $result [list $sizing "m1_length_um = 0.125 is below the kit's least of 0.13"]] [kept $output]
} -result {1 1 1 1 0 1}

test layout-above-greatest {a cmim side 5 nm over the kit's greatest stops the layout and names the key} -body {
    set sizing [bad_sizing wide {^set cx_width_um .*$} {set cx_width_um 1000.005}]
    set output [earlier_output]
    set result [attempt $sizing $netlist_path $output]
    list {*}[refusal $result [list $sizing "cx_width_um = 1000.005 is above the kit's greatest of 1000"]] [kept $output]
} -result {1 1 1 1 0 1}

test layout-off-grid {an M1 length off the 5 nm grid stops the layout and names the key} -body {
    set sizing [bad_sizing grid {^set m1_length_um .*$} {set m1_length_um 0.1301}]
    set output [earlier_output]
    set result [attempt $sizing $netlist_path $output]
    list {*}[refusal $result [list $sizing "m1_length_um = 0.1301 is off the kit's 5 nm grid"]] [kept $output]
} -result {1 1 1 1 0 1}

test layout-trim-segment {a trim unit whose largest segment passes the kit's fingers stops the layout} -body {
    set sizing [bad_sizing trim {^set trim_unit_fingers .*$} {set trim_unit_fingers 26}]
    set output [earlier_output]
    set result [attempt $sizing $netlist_path $output]
    list {*}[refusal $result [list $sizing "trim_unit_fingers = 26 makes a segment of 104 fingers"]] [kept $output]
} -result {1 1 1 1 0 1}

test layout-huge-fingers {4294967295 fingers of M1 are refused within seconds, before anything is drawn} -body {
    set sizing [bad_sizing huge {^set m1_fingers .*$} {set m1_fingers 4294967295}]
    set output [earlier_output]
    set result [attempt $sizing $netlist_path $output]
    list {*}[refusal $result [list $sizing "m1_fingers = 4294967295 is above the kit's greatest of 100"]] [kept $output] \
        [expr {[dict get $result seconds] < 20}]
} -result {1 1 1 1 0 1 1}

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

test layout-other-sizing {a netlist written from another sizing stops the layout, naming the netlist and both lines} -body {
    set netlist [netlist_of [sizing_with half {m1_fingers 48}]]
    set output [earlier_output]
    set result [attempt $sizing_path $netlist $output]
    set names [list $netlist [line_of $netlist XM1] [line_of $netlist_path XM1] "was not written from this sizing" "make netlist"]
    list {*}[refusal $result $names] [kept $output]
} -result {1 1 1 1 0 1}

test layout-cut-netlist {a netlist cut inside its last line stops the layout, naming the netlist and the line} -body {
    set netlist [spill [file join [scratch] cut.spice] [string range [slurp $netlist_path] 0 end-2]]
    set output [earlier_output]
    set result [attempt $sizing_path $netlist $output]
    list {*}[refusal $result [list $netlist "has no newline at its end"]] [kept $output]
} -result {1 1 1 1 0 1}

test layout-netlist-writer-fails {a sizing that the netlist writer refuses stops the layout with the writer's message} -body {
    set sizing [sizing_with large_cout {cout_width_um 53 cout_length_um 53}]
    set output [earlier_output]
    set result [attempt $sizing $netlist_path $output]
    list {*}[refusal $result [list $sizing "bound of R4"]] [kept $output]
} -result {1 1 1 1 0 1}

# OUTPUT
test layout-read-only-folder {a read-only output folder stops the layout, naming the output, and leaves the earlier GDS} -body {
    set output [earlier_output]
    set folder [file dirname $output]
    file attributes $folder -permissions 0555
    # Root writes into any folder, so as root the run drops to nobody.
    set prefix {}
    if {[exec id -u] == 0} {
        set home [scratch]
        file attributes $home -permissions 0777
        set prefix [list setpriv --reuid=65534 --regid=65534 --clear-groups env HOME=$home]
    }
    set result [attempt $sizing_path $netlist_path $output $prefix]
    list {*}[refusal $result [list $output "cannot write into the output folder"]] [kept $output]
} -cleanup {
    file attributes $folder -permissions 0755
} -result {1 1 1 1 0 1}

test layout-output-folder {an output path that is a folder stops the layout, naming it, and leaves the folder as it was} -body {
    set output [file join [scratch] lna_core.gds]
    file mkdir $output
    spill [file join $output kept.txt] "kept\n"
    set result [attempt $sizing_path $netlist_path $output]
    list {*}[refusal $result [list $output "is a folder"]] [glob -nocomplain -tails -directory $output *]
} -result {1 1 1 1 0 kept.txt}

test layout-missing-output-folder {a missing output folder stops the layout, naming the output, and is not made} -body {
    set output [file join [scratch] missing lna_core.gds]
    set result [attempt $sizing_path $netlist_path $output]
    list {*}[refusal $result [list $output "no such output folder"]] [file exists [file dirname $output]]
} -result {1 1 1 1 0 0}

# GOOD SIZING
test layout-good {the committed sizing gives a GDS and nothing else} -body {
    lassign [draw $sizing_path] status left text
    list $status $left
} -result {0 1}

test layout-variant {M3 at 64 fingers with M2 at 10 fingers gives a GDS} -body {
    set sizing [sizing_with variant {m3_fingers 64 m2_fingers 10}]
    lassign [draw $sizing [netlist_of $sizing]] status left
    list $status $left
} -result {0 1}

test layout-reference-short {XRSIL at 60 um with XRREF at 1.5 um gives a GDS} -body {
    set sizing [sizing_with short {ref_rsil_length_um 60.0 ref_r_length_um 1.5}]
    lassign [draw $sizing [netlist_of $sizing]] status left
    list $status $left
} -result {0 1}

test layout-reference-long {XRSIL at 140 um, longer than the pmos row, with XRREF at 5 um gives a GDS} -body {
    set sizing [sizing_with long {ref_rsil_length_um 140.0 ref_r_length_um 5.0}]
    lassign [draw $sizing [netlist_of $sizing]] status left
    list $status $left
} -result {0 1}

# Each kind at its least: mos_length, mos_width, fingers, resistor_side and cmim_side
test layout-inside-least {sizes at the kit's least give a GDS} -body {
    set sizing [sizing_with least {start_sense_length_um 0.13 start_pullup_width_um 0.15 ref_n1_fingers 1
        rsnubber_width_um 0.5 rsnubber_length_um 0.5 cx_width_um 1.14 cx_length_um 1.14}]
    lassign [draw $sizing [netlist_of $sizing]] status left
    list $status $left
} -result {0 1}

# Each kind at its greatest, with a trim segment of 100 fingers
test layout-inside-greatest {sizes at the kit's greatest give a GDS} -body {
    set sizing [sizing_with greatest {start_pullup_length_um 10 m3_finger_width_um 10 m1_fingers 100 trim_unit_fingers 25
        ref_rsil_length_um 1000 cfilter_width_um 5 cfilter_length_um 1000}]
    lassign [draw $sizing [netlist_of $sizing]] status left
    list $status $left
} -result {0 1}

test layout-netlist-spacing {a netlist that differs from the written one in case, spacing, comments and continuations gives a GDS} -body {
    set text [slurp $netlist_path]
    regsub -line {^XM1 d1 rf_in src vss sg13_lv_nmos w=} $text "xm1  D1 RF_IN\tsrc vss SG13_LV_NMOS w = " text
    regsub -line {^XCX rf_in d1 } $text "* the gate-drain cap\nXCX rf_in d1\n+ " text
    lassign [draw $sizing_path [spill [file join [scratch] spaced.spice] $text]] status left text
    list $status $left
} -result {0 1}

finish
