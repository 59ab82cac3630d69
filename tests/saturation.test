source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::root benches saturation.tcl]

set saturation_cases [file join $::cases saturation]
set schematic [file join $::root cells lna_core.spice]
set good_devices {m1 x0 m3 x2}

proc good_log {} {
    return [slurp [file join $::saturation_cases good_log.txt]]
}

# Figures of the good log with some text replaced.
proc log_figures {map {devices {}}} {
    if {$devices eq ""} {
        set devices {m1 {x0 x1} m3 x2}
    }
    set text [good_log]
    set changed [string map $map $text]
    if {$map ne "" && $changed eq $text} {
        return -code error "the map $map changes nothing"
    }
    return [::saturation::figures $changed $devices]
}

proc netlist {name text} {
    return [spill [file join [scratch] $name.spice] $text]
}

# DEVICES IN THE NETLIST
test saturation-schematic-devices {the schematic gives M1 and M3 by their nets} {
    ::saturation::devices $schematic
} {m1 xm1 m3 xm3}

test saturation-extracted-devices {fingers on net pieces count in either orientation, other devices do not} {
    ::saturation::devices [file join $saturation_cases extracted.spice]
} {m1 {x0 x1} m3 {x2 x3}}

test saturation-missing-netlist {a missing netlist fails, naming it} -body {
    ::saturation::devices [file join $saturation_cases nosuch.spice]
} -returnCodes error -result "[file join $saturation_cases nosuch.spice]: no such netlist"

test saturation-no-cell {a netlist without lna_core fails} -body {
    ::saturation::devices [netlist no_cell ".subckt other d1 src ld\nX0 d1 g src vss sg13_lv_nmos w=5u l=0.13u\n.ends other\n"]
} -returnCodes error -match glob -result {*no_cell.spice: no .subckt lna_core}

test saturation-no-m1 {a netlist without a device between d1 and src fails} -body {
    ::saturation::devices [netlist no_m1 ".subckt lna_core d1 src ld\nX0 d1 g src2 vss sg13_lv_nmos w=5u l=0.13u\nX1 ld g d1 vss sg13_lv_nmos w=5u l=0.13u\n.ends lna_core\n"]
} -returnCodes error -match glob -result {*no_m1.spice: no sg13_lv_nmos between nets d1 and src, so m1 is missing}

test saturation-no-m3 {a netlist without a device between ld and d1 fails} -body {
    ::saturation::devices [netlist no_m3 ".subckt lna_core d1 src ld\nX0 d1 g src vss sg13_lv_nmos w=5u l=0.13u\n.ends lna_core\n"]
} -returnCodes error -match glob -result {*no_m3.spice: no sg13_lv_nmos between nets ld and d1, so m3 is missing}

test saturation-garbled-instance {an instance of the device with three nodes fails} -body {
    ::saturation::devices [netlist garbled ".subckt lna_core d1 src ld\nX0 d1 g src sg13_lv_nmos w=5u l=0.13u\n.ends lna_core\n"]
} -returnCodes error -match glob -result {*garbled.spice: sg13_lv_nmos instance x0 has 3 nodes, expected 4 (d g s b)}

# DECK
test saturation-deck-probes {the deck probes each device inside the kit's subcircuit} {
    set deck [::saturation::deck /h.spice /n.spice {m1 {x0 x1} m3 x2}]
    list [llength [regexp -all -inline -line {^echo "probe: } $deck]] \
        [regexp -line {^let probe_vdss = @n\.xcore\.x1\.nsg13_lv_nmos\[vdss\]$} $deck] \
        [regexp -line {^\.include "/n\.spice"$} $deck]
} {3 1 1}

# FIGURES FROM THE LOG
test saturation-figures {the good log gives the least margin of each group} {
    set figures [log_figures {}]
    list [dict get $figures m1_margin_v] [dict get $figures m1_vdsat_v] [dict get $figures m1_device_vds_v] \
        [dict get $figures m1_devices] [dict get $figures m3_margin_v] [dict get $figures vds_m1_v] [dict get $figures trim_code]
} {0.1 0.19 0.29 2 0.5 0.337926 1}

test saturation-least-other-order {the least margin is found with the devices in the other order} {
    set figures [log_figures {"x0 vds 0.300000 vdss 0.180000" "x0 vds 0.290000 vdss 0.210000"}]
    list [dict get $figures m1_margin_v] [dict get $figures m1_vdsat_v]
} {0.08 0.21}

test saturation-negative-margin {a device out of saturation gives a negative margin} {
    dict get [log_figures {"x2 vds 0.700000 vdss 0.200000" "x2 vds 0.150000 vdss 0.200000"}] m3_margin_v
} -0.05

test saturation-missing-probe {a device without a probe line fails} -body {
    log_figures {"probe: m1 x1 vds 0.290000 vdss 0.190000\n" ""}
} -returnCodes error -result {no probe line for m1 device x1}

test saturation-garbled-probe {a garbled probe line fails} -body {
    log_figures {"x2 vds 0.700000 vdss" "x2 vds 0.700000 vdsat"}
} -returnCodes error -match glob -result {line *: garbled probe 'probe: m3 x2 vds 0.700000 vdsat 0.200000', expected *}

test saturation-nan-probe {a nan from a probe fails} -body {
    log_figures {"vdss 0.190000" "vdss nan"}
} -returnCodes error -match glob -result {line *, vdss of x1: 'nan' is not a number}

test saturation-empty-probe {an empty value from an unknown vector fails} -body {
    log_figures {"x2 vds 0.700000" "x2 vds "}
} -returnCodes error -match glob -result {line *, vds of x2: '' is not a number}

test saturation-probe-twice {a device probed twice fails} -body {
    log_figures {"probe: m3 x2" "probe: m3 x2 vds 0.7 vdss 0.2\nprobe: m3 x2"}
} -returnCodes error -match glob -result {line *: m3 device x2 is probed twice}

test saturation-probe-stranger {a probe of a device that the netlist lacks fails} -body {
    log_figures {} {m1 x0 m3 x2}
} -returnCodes error -result {probe line for x1, which is not a m1 device of the netlist}

test saturation-missing-figure {a log without vds_m3_v fails} -body {
    log_figures {"vds_m3_v = 0.845879\n" ""}
} -returnCodes error -result {no 'vds_m3_v = NUMBER' line in the log}

test saturation-error-line {an ngspice error fails the log} -body {
    log_figures {"Note: Simulation" "Error: no such vector @n.xcore.x1.nsg13_lv_nmos\[vdss\]\nNote: Simulation"}
} -returnCodes error -match glob -result {line *: ngspice reported 'Error: no such vector*'}

# WHOLE BENCH ON THE SCHEMATIC
# The header is what signoff writes for tt, from the kit under PDK_ROOT.
proc header {folder {extra {}}} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines {}
    foreach {file section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".option seed=1" ".temp 27" ".param vdd=1.2" ".param q_lg=30" ".param r_bond_per_nh=0.2" \
        ".param l_supply=2e-09" ".param r_supply=0.4" ".param l_ground=1e-09" {*}$extra
    return [spill [file join $folder header.spice] "* tt\n[join $lines \n]\n"]
}

# Runs a script with some variables of the environment set, or unset for
# an empty value, and puts the environment back as it was.
proc with_environment {settings script} {
    set saved [array get ::env]
    try {
        dict for {name value} $settings {
            if {$value eq ""} {
                unset -nocomplain ::env($name)
            } else {
                set ::env($name) $value
            }
        }
        return [uplevel 1 $script]
    } finally {
        foreach name [array names ::env] {
            if {![dict exists $saved $name]} {
                unset ::env($name)
            }
        }
        array set ::env $saved
    }
}

proc bench {header netlist} {
    with_environment [list SIGNOFF_DIR [file dirname $header] SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist] {
        run [info nameofexecutable] [file join $::root benches saturation.tcl]
    }
}

test saturation-bench-schematic {the bench runs on the schematic at tt, its margins add up and its VDS agrees with the nets} {
    set result [bench [header [scratch]] $schematic]
    set figures [figures [dict get $result stdout]]
    set checks [list [dict get $result status] [dict get $figures trim_search_ok] [dict get $figures m1_devices]]
    foreach group {m1 m3} {
        set vds [dict get $figures ${group}_device_vds_v]
        lappend checks [near [expr {$vds - [dict get $figures ${group}_vdsat_v]}] [dict get $figures ${group}_margin_v] 1e-5]
        lappend checks [near $vds [dict get $figures vds_${group}_v] 1e-3]
        lappend checks [expr {[dict get $figures ${group}_margin_v] > 0}]
    }
    set checks
} {0 1 1 1 1 1 1 1 1}

test saturation-bench-ngspice-fails {the bench exits 1 when ngspice cannot read the header} {
    set folder [scratch]
    set result [bench [header $folder {".include nosuch_models.lib"}] $schematic]
    list [dict get $result status] [dict get $result stdout] [string match "error: *" [dict get $result stderr]]
} {1 {} 1}

test saturation-bench-no-environment {the bench exits 1 outside signoff} {
    set result [with_environment {SIGNOFF_DIR {} SIGNOFF_HEADER {} SIGNOFF_NETLIST {}} {
        run [info nameofexecutable] [file join $::root benches saturation.tcl]
    }]
    list [dict get $result status] [dict get $result stderr]
} {1 {error: SIGNOFF_DIR is not set, this script runs as a signoff command
}}

# VDSSAT AGAINST A HAND ESTIMATE AND A DC SWEEP
# One finger of the kit device at the bias of M1 (no body bias) and of M3
# (about 0.34 V of body bias). VDSsat from the probe is held to 2 ID / gm,
# the square-law estimate, and to the VDS below which gds in a DC sweep
# exceeds twice its value 0.3 V above VDSsat. Both hold it to a factor far
# inside 2 at these biases, where the probe read within 2% and 20% of them.
proc vdsat_check {vgs vsb} {
    set folder [scratch]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    spill [file join $folder .spiceinit] "set num_threads=1\n[slurp [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]"
    spill [file join $folder knee.sp] [join [list \
        "vdsat check" \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".temp 27" \
        "Vd d 0 0.6" \
        "Vg g 0 $vgs" \
        "Vb b 0 [expr {-$vsb}]" \
        "XM d g 0 b sg13_lv_nmos w=5u l=0.13u ng=1" \
        ".control" \
        "op" \
        "let vdss = @n.xm.nsg13_lv_nmos\[vdss\]" \
        "let hand = 2 * @n.xm.nsg13_lv_nmos\[ids\] / @n.xm.nsg13_lv_nmos\[gm\]" \
        "echo \"vdss = \$&vdss\"" \
        "echo \"hand = \$&hand\"" \
        "dc vd 0.005 1.2 0.005" \
        "let id = -i(vd)" \
        "wrdata sweep.txt id" \
        ".endc" ".end"] \n]\n
    set here [pwd]
    cd $folder
    try {
        set result [with_environment [list PDK ihp-sg13g2 SPICE_USERINIT_DIR $folder] {
            run ngspice -b knee.sp
        }]
    } finally {
        cd $here
    }
    if {![regexp -line {^vdss = (\S+)$} [dict get $result stdout] -> vdss] || ![regexp -line {^hand = (\S+)$} [dict get $result stdout] -> hand]} {
        return -code error "ngspice printed no vdss: [dict get $result stdout]"
    }

    # GDS FROM THE SWEEP
    set points {}
    foreach line [split [string trim [slurp [file join $folder sweep.txt]]] \n] {
        lappend points [regexp -all -inline {\S+} $line]
    }
    set slopes {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a va ia
        lassign $b vb ib
        lappend slopes [list [expr {($va + $vb) / 2}] [expr {($ib - $ia) / ($vb - $va)}]]
    }
    set reference {}
    foreach slope $slopes {
        if {$reference eq "" || abs([lindex $slope 0] - $vdss - 0.3) < abs([lindex $reference 0] - $vdss - 0.3)} {
            set reference $slope
        }
    }
    set knee {}
    foreach slope [lreverse $slopes] {
        if {[lindex $slope 1] >= 2 * [lindex $reference 1]} {
            set knee [lindex $slope 0]
            break
        }
    }
    return [list [expr {$vdss / $hand}] [expr {$vdss / $knee}]]
}

test saturation-vdsat-m1-bias {VDSsat at M1's bias agrees with 2 ID / gm within 20% and with the gds knee within 35%} {
    lassign [vdsat_check 0.54 0] to_hand to_knee
    list [expr {$to_hand > 0.8 && $to_hand < 1.2}] [expr {$to_knee > 0.65 && $to_knee < 1.35}]
} {1 1}

test saturation-vdsat-m3-bias {VDSsat at M3's bias agrees with 2 ID / gm within 20% and with the gds knee within 35%} {
    lassign [vdsat_check 0.60 0.34] to_hand to_knee
    list [expr {$to_hand > 0.8 && $to_hand < 1.2}] [expr {$to_knee > 0.65 && $to_knee < 1.35}]
} {1 1}

finish
