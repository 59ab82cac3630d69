source [file join [file dirname [file normalize [info script]]] support.tcl]

set sizing_path [file join $::root designs lna sizing.tcl]

proc sizing_appended {name line} {
    return [spill [file join [scratch] $name.tcl] "[slurp $::sizing_path]\n$line\n"]
}

proc line_of {path pattern} {
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[regexp $pattern $line]} {
            return $number
        }
    }
    return -code error "no line matches $pattern in $path"
}

# REAL SIZING
test sizing-read-real {the design's sizing reads with every key} {
    set sizing [::artery::sizing::read $sizing_path]
    list [lsort [dict keys $sizing]] [string is integer -strict [dict get $sizing m1_fingers]]
} [list [lsort [::artery::sizing::keys]] 1]

test sizing-read-comment {a comment after a value is allowed} {
    set path [sizing_variant comment ld_nh "set ld_nh 8.0 ;# load inductor"]
    dict get [::artery::sizing::read $path] ld_nh
} 8.0

# FAILURES
test sizing-missing-file {a missing file fails, naming it} -body {
    ::artery::sizing::read [file join $::cases nosuch.tcl]
} -returnCodes error -result "[file join $::cases nosuch.tcl]: no such sizing file"

test sizing-garbled-line {a garbled line fails, naming file and line} -body {
    set path [sizing_variant garbled ld_nh "set ld_nh = 8.0"]
    ::artery::sizing::read $path
} -returnCodes error -match glob -result "*garbled.tcl: line *: garbled line 'set ld_nh = 8.0', expected 'set NAME NUMBER'"

test sizing-garbled-line-number {the garbled line's number is the right one} {
    set path [sizing_variant garbled_number ld_nh "set ld_nh 8.0 nH"]
    set line [line_of $path {^set ld_nh }]
    string match "*: line $line: garbled line*" [failure {::artery::sizing::read $path}]
} 1

test sizing-missing-key {a missing key fails, naming file and key} -body {
    ::artery::sizing::read [sizing_variant missing ld_nh ""]
} -returnCodes error -match glob -result "*missing.tcl: missing key ld_nh"

test sizing-unknown-key {an unknown key fails, naming file and key} -body {
    ::artery::sizing::read [sizing_appended unknown "set m4_fingers 4"]
} -returnCodes error -match glob -result "*unknown.tcl: line *: unknown key m4_fingers"

test sizing-duplicate-key {a key set twice fails, naming file and key} -body {
    ::artery::sizing::read [sizing_appended duplicate "set m1_fingers 32"]
} -returnCodes error -match glob -result "*duplicate.tcl: line *: key m1_fingers is set twice"

test sizing-fractional-fingers {a finger count that is not whole fails, naming the key} -body {
    ::artery::sizing::read [sizing_variant fractional m1_fingers "set m1_fingers 64.5"]
} -returnCodes error -match glob -result "*fractional.tcl: m1_fingers = 64.5 is not a whole number of at least 1"

test sizing-zero-fingers {a finger count of zero fails} -body {
    ::artery::sizing::read [sizing_variant zero m2_fingers "set m2_fingers 0"]
} -returnCodes error -match glob -result "*zero.tcl: m2_fingers = 0 is not a whole number of at least 1"

test sizing-negative-length {a negative length fails} -body {
    ::artery::sizing::read [sizing_variant negative m1_length_um "set m1_length_um -0.13"]
} -returnCodes error -match glob -result "*negative.tcl: m1_length_um = -0.13 is not positive"

test sizing-zero-capacitance {a DC block of 0 pF fails} -body {
    ::artery::sizing::read [sizing_variant zero_block dc_block_pf "set dc_block_pf 0"]
} -returnCodes error -match glob -result "*zero_block.tcl: dc_block_pf = 0 is not positive"

test sizing-negative-resistance {a negative series resistance of the DC block fails} -body {
    ::artery::sizing::read [sizing_variant negative_block dc_block_ohm "set dc_block_ohm -0.1"]
} -returnCodes error -match glob -result "*negative_block.tcl: dc_block_ohm = -0.1 is not positive"

# The kit's 5 nm grid holds sizes in um only.
test sizing-off-chip-values {off-chip values read off the grid} {
    set path [sizing_with off_chip {dc_block_pf 10.0001 dc_block_ohm 0.1234 lg_nh 7.2001}]
    lmap key {dc_block_pf dc_block_ohm lg_nh} {dict get [::artery::sizing::read $path] $key}
} {10.0001 0.1234 7.2001}

test sizing-wide-finger {an M1 finger above 5 um fails} -body {
    ::artery::sizing::read [sizing_variant wide m1_finger_width_um "set m1_finger_width_um 5.5"]
} -returnCodes error -match glob -result "*wide.tcl: m1_finger_width_um = 5.5 is above the 5 um finger limit"

test sizing-evaluated {a Tcl command is not evaluated} -body {
    ::artery::sizing::read [sizing_variant evaluated ld_nh {set ld_nh [expr 8.0]}]
} -returnCodes error -match glob -result "*evaluated.tcl: line *: garbled line*"

# Tcl's expr reads 064 as octal 52, while the netlist prints ng=064, which
# ngspice reads as 64. A leading zero must read as decimal or be refused.
test sizing-leading-zero {a count with a leading zero reads as decimal or fails} {
    set path [sizing_variant leading_zero m1_fingers "set m1_fingers 064"]
    if {[catch {::artery::sizing::read $path} sizing]} {
        set outcome refused
    } elseif {[dict get $sizing m1_fingers] == 64} {
        set outcome decimal
    } else {
        set outcome "read as [expr {[dict get $sizing m1_fingers] + 0}]"
    }
    expr {$outcome in {refused decimal} ? "ok" : $outcome}
} ok

# SIZING ABOUT TO BE WRITTEN
test sizing-text-held {a text about to be written is held to the kit limits and named by its label} -body {
    set text [slurp [sizing_variant written cx_width_um "set cx_width_um 1.135"]]
    ::artery::sizing::check_text "build/out.tcl (as the step would write it)" $text
} -returnCodes error -result {build/out.tcl (as the step would write it): cx_width_um = 1.135 is below the kit's least of 1.14}

test sizing-text-good {the committed sizing as text passes} {
    dict get [::artery::sizing::check_text label [slurp [file join $::root designs lna sizing.tcl]]] m1_fingers
} 96

finish
