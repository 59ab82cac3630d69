namespace eval ::artery::sizing {
    namespace export read keys parse

    # KEYS OF THE LNA SIZING
    # Each key is "name kind". A kind with kit limits is held to them, a
    # count is whole and at least 1, and an inductance (nH), a capacitance
    # (pF), a resistance (ohm) or a current (mA) is positive.
    variable keys {
        m1_length_um mos_length m1_finger_width_um mos_width m1_fingers fingers
        m3_length_um mos_length m3_finger_width_um mos_width m3_fingers fingers
        lg_nh inductance ls_nh inductance ld_nh inductance
        dc_block_pf capacitance dc_block_ohm resistance
        cx_width_um cmim_side cx_length_um cmim_side
        cout_width_um cmim_side cout_length_um cmim_side
        cdecap_width_um cmim_side cdecap_length_um cmim_side
        rdecap_width_um resistor_side rdecap_length_um resistor_side
        rsnubber_width_um resistor_side rsnubber_length_um resistor_side
        csnubber_width_um cmim_side csnubber_length_um cmim_side
        rcascode_width_um resistor_side rcascode_length_um resistor_side
        ccascode_width_um cmim_side ccascode_length_um cmim_side
        replica_p_length_um mos_length replica_p_finger_width_um mos_width replica_p_fingers fingers
        replica_n_length_um mos_length replica_n_finger_width_um mos_width replica_n_fingers fingers
        replica_r_width_um resistor_side replica_r_length_um resistor_side
        ref_n_length_um mos_length ref_n_finger_width_um mos_width
        ref_n1_fingers fingers ref_n2_fingers fingers
        ref_p_length_um mos_length ref_p_finger_width_um mos_width
        ref_p_fingers fingers ref_out_fingers fingers
        ref_r_width_um resistor_side ref_r_length_um resistor_side
        ref_rsil_width_um resistor_side ref_rsil_length_um resistor_side
        start_inject_width_um mos_width start_inject_length_um mos_length
        start_pullup_width_um mos_width start_pullup_length_um mos_length
        start_sense_width_um mos_width start_sense_length_um mos_length
        m2_length_um mos_length m2_finger_width_um mos_width m2_fingers fingers
        trim_unit_fingers fingers
        switch_width_um mos_width switch_length_um mos_length
        rfilter_width_um resistor_side rfilter_length_um resistor_side
        cfilter_width_um cmim_side cfilter_length_um cmim_side
        rfeed_width_um resistor_side rfeed_length_um resistor_side
        search_ceiling_ma current
    }

    # KIT LIMITS
    # "kind least greatest" in um or fingers, from the kit's
    # sg13g2_tech.json: nmos and pmos minL, maxL, minW, maxW (one finger)
    # and maxNG, rppd and rsil minW, minL, maxW and maxL, cmim minLW and
    # maxLW. Every kind in um is also held to the kit's 5 nm grid.
    variable limits {
        mos_length 0.13 10
        mos_width 0.15 10
        fingers 1 100
        resistor_side 0.5 1000
        cmim_side 1.14 1000
    }
    variable grid_um 0.005

    # The largest trim segment has four units, and it is one instance.
    variable trim_weight_greatest 4
}

proc ::artery::sizing::fail {path message} {
    return -code error -errorcode {ARTERY SIZING} "$path: $message"
}

# Least and greatest of a kind, or nothing for a kind without kit limits
proc ::artery::sizing::limit {kind} {
    variable limits
    foreach {name least greatest} $limits {
        if {$name eq $kind} {
            return [list $least $greatest]
        }
    }
    return {}
}

proc ::artery::sizing::keys {} {
    variable keys
    return [dict keys $keys]
}

# The file is read line by line, never evaluated, so that the layout's
# Python reader and this one accept exactly the same text.
proc ::artery::sizing::read {path} {
    variable keys
    return [held $path [parse $path $keys "sizing file"]]
}

# A sizing about to be written, held to the rules of one that is read
proc ::artery::sizing::check_text {label text} {
    variable keys
    return [held $label [parse_text $label $text $keys]]
}

proc ::artery::sizing::held {path sizing} {
    variable trim_weight_greatest
    if {[dict get $sizing m1_finger_width_um] > 5.0} {
        fail $path "m1_finger_width_um = [dict get $sizing m1_finger_width_um] is above the 5 um finger limit"
    }
    set greatest [lindex [limit fingers] 1]
    set unit [dict get $sizing trim_unit_fingers]
    if {$unit * $trim_weight_greatest > $greatest} {
        fail $path "trim_unit_fingers = $unit makes a segment of [expr {$unit * $trim_weight_greatest}] fingers, above the kit's greatest of $greatest"
    }
    return $sizing
}

# Lines of 'set NAME NUMBER' with the given "name kind" keys, each once.
# A count is a whole number of at least 1, a kind of the kit limits is
# held to them and to the grid, a signed value may take either sign, and
# any other kind is positive.
proc ::artery::sizing::parse {path keys what} {
    return [parse_text $path [::artery::read_text $path $what {ARTERY SIZING}] $keys]
}

proc ::artery::sizing::parse_text {path text keys} {
    variable grid_um

    # PARSE
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set values [dict create]
    set texts [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set body [string trim [regsub {;?\s*#.*$} $line {}]]
        if {$body eq ""} {
            continue
        }
        if {![regexp "^set\\s+(\[a-z\]\[a-z0-9_\]*)\\s+($number)\$" $body -> name value]} {
            fail $path "line $line_number: garbled line '[string trim $line]', expected 'set NAME NUMBER'"
        }
        if {![dict exists $keys $name]} {
            fail $path "line $line_number: unknown key $name"
        }
        if {[dict exists $values $name]} {
            fail $path "line $line_number: key $name is set twice"
        }
        dict set texts $name $value

        # expr reads a whole number with a leading zero as octal, and scan
        # wraps one past 64 bits, so the digits are held to 64 bits first.
        if {[regexp {^[-+]?0*([0-9]*)$} $value -> digits]} {
            if {[string length $digits] > 19 || ([string length $digits] == 19 && [string compare $digits 9223372036854775807] > 0)} {
                fail $path "line $line_number, $name: $value is out of range"
            }
            scan $value %d value
        } elseif {[catch {::artery::number $value "line $line_number, $name"} message]} {
            fail $path $message
        }
        dict set values $name $value
    }

    # CHECK
    foreach {name kind} $keys {
        if {![dict exists $values $name]} {
            fail $path "missing key $name"
        }
        set value [dict get $values $name]
        if {$kind in {count fingers}} {
            if {![string is integer -strict $value] || $value < 1} {
                fail $path "$name = $value is not a whole number of at least 1"
            }
        } elseif {$kind ne "signed" && $value <= 0} {
            fail $path "$name = $value is not positive"
        }
        if {[limit $kind] eq ""} {
            continue
        }
        lassign [limit $kind] least greatest
        set shown [dict get $texts $name]
        if {$value < $least} {
            fail $path "$name = $shown is below the kit's least of $least"
        }
        if {$value > $greatest} {
            fail $path "$name = $shown is above the kit's greatest of $greatest"
        }
        if {$kind ne "fingers" && abs($value / $grid_um - round($value / $grid_um)) > 1e-6} {
            fail $path "$name = $shown is off the kit's [format %.0f [expr {$grid_um * 1e3}]] nm grid"
        }
    }
    return $values
}
