namespace eval ::artery::sizing {
    namespace export read keys parse

    # KEYS OF THE LNA SIZING
    # Each key is "name kind", kind being length (um, positive), count
    # (whole, at least 1), inductance (nH, positive) or current (mA, positive).
    variable keys {
        m1_length_um length m1_finger_width_um length m1_fingers count
        m3_length_um length m3_finger_width_um length m3_fingers count
        lg_nh inductance ls_nh inductance ld_nh inductance
        cin_width_um length cin_length_um length
        cx_width_um length cx_length_um length
        cout_width_um length cout_length_um length
        cdecap_width_um length cdecap_length_um length
        rdecap_width_um length rdecap_length_um length
        rsnubber_width_um length rsnubber_length_um length
        csnubber_width_um length csnubber_length_um length
        rcascode_width_um length rcascode_length_um length
        ccascode_width_um length ccascode_length_um length
        replica_p_length_um length replica_p_finger_width_um length replica_p_fingers count
        replica_n_length_um length replica_n_finger_width_um length replica_n_fingers count
        replica_r_width_um length replica_r_length_um length
        ref_n_length_um length ref_n_finger_width_um length
        ref_n1_fingers count ref_n2_fingers count
        ref_p_length_um length ref_p_finger_width_um length
        ref_p_fingers count ref_out_fingers count
        ref_r_width_um length ref_r_length_um length
        ref_rsil_width_um length ref_rsil_length_um length
        start_inject_width_um length start_inject_length_um length
        start_pullup_width_um length start_pullup_length_um length
        start_sense_width_um length start_sense_length_um length
        m2_length_um length m2_finger_width_um length m2_fingers count
        trim_unit_fingers count
        switch_width_um length switch_length_um length
        rfilter_width_um length rfilter_length_um length
        cfilter_width_um length cfilter_length_um length
        rfeed_width_um length rfeed_length_um length
        search_ceiling_ma current
    }
}

proc ::artery::sizing::fail {path message} {
    return -code error -errorcode {ARTERY SIZING} "$path: $message"
}

proc ::artery::sizing::keys {} {
    variable keys
    return [dict keys $keys]
}

# The file is read line by line, never evaluated, so that the layout's
# Python reader and this one accept exactly the same text.
proc ::artery::sizing::read {path} {
    variable keys
    set sizing [parse $path $keys "sizing file"]
    if {[dict get $sizing m1_finger_width_um] > 5.0} {
        fail $path "m1_finger_width_um = [dict get $sizing m1_finger_width_um] is above the 5 um finger limit"
    }
    return $sizing
}

# Lines of 'set NAME NUMBER' with the given "name kind" keys, each once.
# A count is a whole number of at least 1, any other kind is positive.
proc ::artery::sizing::parse {path keys what} {
    set text [::artery::read_text $path $what {ARTERY SIZING}]

    # PARSE
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set values [dict create]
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
        # expr reads a whole number with a leading zero as octal
        if {[regexp {^[-+]?[0-9]+$} $value]} {
            scan $value %d value
        }
        dict set values $name $value
    }

    # CHECK
    foreach {name kind} $keys {
        if {![dict exists $values $name]} {
            fail $path "missing key $name"
        }
        set value [dict get $values $name]
        switch -- $kind {
            count {
                if {![string is integer -strict $value] || $value < 1} {
                    fail $path "$name = $value is not a whole number of at least 1"
                }
            }
            default {
                if {$value <= 0} {
                    fail $path "$name = $value is not positive"
                }
            }
        }
    }
    return $values
}
