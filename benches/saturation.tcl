namespace eval ::saturation {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # DEVICES
    # M1 and M3 are found by the nets on their two channel ends, in either
    # order, because extraction renumbers devices and splits them by finger.
    variable groups {m1 {d1 src} m3 {ld d1}}
    variable model sg13_lv_nmos
    variable cell lna_core
    variable instance xcore

    # Figures that the deck prints, passed on as they are.
    variable deck_figures {trim_code idd_ma op_temp op_vdd vds_m1_v vds_m3_v}

    # Lines of an ngspice log that void the run.
    variable error_pattern {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|no such command|Unable to open input file|Could not find include file|^\s*Undefined parameter|Too (few|many) parameters for subcircuit|could not find a valid modelname|is not a valid .* line}
}

lappend auto_path [file join $::saturation::root tcl]
package require artery

proc ::saturation::fail {message} {
    return -code error -errorcode {ARTERY SATURATION} $message
}

# NETLIST
proc ::saturation::net {node} {
    return [regsub {__.*$} [string tolower $node] {}]
}

# Returns a dict from group to the instance names of its devices.
proc ::saturation::devices {path} {
    variable groups
    variable model
    variable cell
    set text [::artery::read_text $path netlist {ARTERY SATURATION}]

    # JOIN CONTINUATION LINES
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # INSTANCES INSIDE THE CELL
    set found [dict create]
    dict for {group ends} $groups {
        dict set found $group {}
    }
    set inside 0
    set seen_cell 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} {
            continue
        }
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr seen_cell $inside
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* [lindex $words 0]]} {
            continue
        }
        set positional [lsearch -all -inline -not $words *=*]
        if {[lindex $positional end] ne $model} {
            continue
        }
        set nodes [lrange $positional 1 end-1]
        if {[llength $nodes] != 4} {
            fail "$path: $model instance [lindex $words 0] has [llength $nodes] nodes, expected 4 (d g s b)"
        }
        set ends [lsort [list [net [lindex $nodes 0]] [net [lindex $nodes 2]]]]
        dict for {group group_ends} $groups {
            if {$ends eq [lsort $group_ends]} {
                dict lappend found $group [lindex $words 0]
            }
        }
    }
    if {$seen_cell != 1} {
        fail "$path: [expr {$seen_cell ? "$cell is defined $seen_cell times" : "no .subckt $cell"}]"
    }
    dict for {group instances} $found {
        if {[llength $instances] == 0} {
            fail "$path: no $model between nets [join [dict get $groups $group] { and }], so $group is missing"
        }
    }
    return $found
}

# DECK
proc ::saturation::probe {name} {
    variable instance
    variable model
    return "n.$instance.$name.n$model"
}

proc ::saturation::deck {header netlist devices} {
    variable root
    set lines [list "saturation bench of lna_core"]
    lappend lines ".include \"$header\"" ".include \"$netlist\""
    lappend lines ".include \"[file join $root benches saturation.sp]\""
    lappend lines "" "* DEVICE PROBES" ".control"
    dict for {group names} $devices {
        foreach name $names {
            set probe [probe $name]
            lappend lines "let probe_vds = @$probe\[vds\]"
            lappend lines "let probe_vdss = @$probe\[vdss\]"
            lappend lines "echo \"probe: $group $name vds \$&probe_vds vdss \$&probe_vdss\""
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# FIGURES
# Reads the log of the deck, and returns the figures as a list of name and
# value. For each group the device with the least margin gives the figures.
proc ::saturation::figures {text devices} {
    variable deck_figures
    variable error_pattern

    # ERRORS
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[regexp $error_pattern $line]} {
            fail "line $line_number: ngspice reported '[string trim $line]'"
        }
    }

    # DECK FIGURES AND PROBES
    set values [dict create]
    set probes [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string match probe:* $line]} {
            if {![regexp {^probe:\s+(\S+)\s+(\S+)\s+vds\s+(\S*)\s+vdss\s+(\S*)\s*$} $line -> group name vds vdss]} {
                fail "line $line_number: garbled probe '[string trim $line]', expected 'probe: GROUP DEVICE vds V vdss V'"
            }
            if {[dict exists $probes $group $name]} {
                fail "line $line_number: $group device $name is probed twice"
            }
            dict set probes $group $name [list \
                [::artery::measure::number $vds "line $line_number, vds of $name"] \
                [::artery::measure::number $vdss "line $line_number, vdss of $name"]]
            continue
        }
        foreach name $deck_figures {
            if {[regexp "^$name\\s*=" $line]} {
                if {![regexp "^$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
                    fail "line $line_number: garbled line '[string trim $line]', expected '$name = NUMBER'"
                }
                if {[dict exists $values $name]} {
                    fail "line $line_number: $name is printed a second time"
                }
                dict set values $name [::artery::measure::number $value "line $line_number, $name"]
            }
        }
    }
    set figures {}
    foreach name $deck_figures {
        if {![dict exists $values $name]} {
            fail "no '$name = NUMBER' line in the log"
        }
        lappend figures $name [format %.6g [dict get $values $name]]
    }

    # LEAST MARGIN OF EACH GROUP
    dict for {group names} $devices {
        set least {}
        foreach name $names {
            if {![dict exists $probes $group $name]} {
                fail "no probe line for $group device $name"
            }
            lassign [dict get $probes $group $name] vds vdss
            set margin [expr {$vds - $vdss}]
            if {$least eq "" || $margin < [lindex $least 0]} {
                set least [list $margin $vds $vdss]
            }
        }
        foreach name [dict keys [dict get $probes $group]] {
            if {$name ni $names} {
                fail "probe line for $name, which is not a $group device of the netlist"
            }
        }
        lassign $least margin vds vdss
        lappend figures ${group}_device_vds_v [format %.6g $vds]
        lappend figures ${group}_vdsat_v [format %.6g $vdss]
        lappend figures ${group}_margin_v [format %.6g $margin]
        lappend figures ${group}_devices [llength $names]
    }
    foreach group [dict keys $probes] {
        if {![dict exists $devices $group]} {
            fail "probe lines for an unknown group $group"
        }
    }
    return $figures
}

# RUN
proc ::saturation::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set, this script runs as a signoff command"
    }
    return $::env($name)
}

# ngspice gets the kit's start-up file beside the deck, with one thread.
proc ::saturation::start_up_file {folder} {
    set kit_file [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit]
    set text [::artery::read_text $kit_file "kit start-up file" {ARTERY SATURATION}]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts -nonewline $channel $text
    close $channel
}

proc ::saturation::run {} {
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set devices [devices $netlist]

    # DECK AND START-UP FILE
    set deck_path [file join $folder saturation.sp]
    set channel [open $deck_path w]
    puts -nonewline $channel [deck $header $netlist $devices]
    close $channel
    start_up_file $folder

    # NGSPICE
    set log_path [file join $folder ngspice.log]
    set ::env(PDK) ihp-sg13g2
    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec -ignorestderr ngspice -b $deck_path >& $log_path} message options]
    } finally {
        cd $here
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "ngspice exited with status [lindex $code 2], see $log_path"
        }
        fail "cannot run ngspice: $message"
    }

    # FIGURES
    # signoff runs no post after a command, so the trim check runs here.
    set text [::artery::read_text $log_path "ngspice log" {ARTERY SATURATION}]
    try {
        set figures [figures $text $devices]
    } on error {message} {
        fail "$log_path: $message"
    }
    variable root
    lappend figures {*}[::artery::measure::trim $log_path [file join $root designs lna sizing.tcl]]
    return $figures
}

proc ::saturation::main {} {
    try {
        set figures [run]
    } on error {message} {
        puts stderr "error: $message"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::saturation::main
}
