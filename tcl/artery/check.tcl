namespace eval ::artery::gmid {
    # CHECK LIMITS
    # Percent of the simulated value. Between grid points gds changes
    # fastest in VDS, near the saturation edge, so it gets more room than
    # ID and gm.
    variable check_limits {
        ID 2
        gm 2
        gds 5
        gmb 5
        fT 10
        Cgs 5
        Cgd 5
        Cgb 5
        Cdd 5
        Cgg 5
        gamma 10
    }

    # CHECK SETTINGS
    variable check_step 0.001
    variable check_capacitance_frequency 1e8
    variable check_noise_decade 10
    variable check_gain_decade 10
    variable check_gain_sweep {20 1e6 1e13}
    variable check_bias_inductance 1e9
}

# COMPARISON RULE
proc ::artery::gmid::compare_values {table simulation limit} {
    if {$simulation == 0} {
        fail "a simulated value of 0 cannot be compared"
    }
    set error [expr {100.0 * ($table - $simulation) / abs($simulation)}]
    return [list $error [expr {abs($error) <= $limit ? "pass" : "miss"}]]
}

# UNITY CROSSING
# First fall through 1, log-log interpolated
proc ::artery::gmid::unity_crossing {rows where} {
    set first [lindex $rows 0 1]
    if {$first < 1} {
        fail "$where: the gain is already [text $first] at [text [lindex $rows 0 0]] Hz, below 1 at the start of the sweep"
    }
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        lassign $lower f0 g0
        lassign $upper f1 g1
        if {$g0 >= 1 && $g1 < 1} {
            set fraction [expr {log($g0) / (log($g0) - log($g1))}]
            return [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
        }
    }
    fail "$where: the gain never falls through 1 between [text [lindex $rows 0 0]] and [text [lindex $rows end 0]] Hz"
}

# DECKS
# Shared bias and finger
proc ::artery::gmid::check_deck {point purpose replaced lines control} {
    dict with point {}
    set sources [dict create \
        Vgate "Vgate gate 0 dc [text [expr {$sign * $vgs}]]" \
        Vdrain "Vdrain drain 0 dc [text [expr {$sign * $vds}]]" \
        Vsource "Vsource source 0 dc 0" \
        Vbulk "Vbulk bulk 0 dc [text [expr {-$sign * $vsb + 0.0}]]"]
    set deck [list "* $purpose" ".lib $library mos_$process" ".temp [text $temp]"]
    dict for {name line} $sources {
        if {[dict exists $replaced $name]} {
            set line [dict get $replaced $name]
        }
        lappend deck $line
    }
    lappend deck {*}$lines
    lappend deck "Xdevice drain gate source bulk $device w=[text $width]u l=[text $l]u ng=1"
    lappend deck ".control" "set num_threads=1" "set numdgt=12" {*}$control ".endc" ".end"
    return [join $deck \n]\n
}

# ID, gm and gds
proc ::artery::gmid::check_deck_op {point} {
    variable check_step
    dict with point {}
    set control {}
    set runs [list \
        $vgs $vds $vsb \
        [expr {$vgs + $check_step}] $vds $vsb \
        [expr {$vgs - $check_step}] $vds $vsb \
        $vgs [expr {$vds + $check_step}] $vsb \
        $vgs [expr {$vds - $check_step}] $vsb \
        $vgs $vds [expr {$vsb - $check_step}] \
        $vgs $vds [expr {$vsb + $check_step}]]
    foreach {gate drain bulk} $runs {
        lappend control "alter vgate dc = [text [expr {$sign * $gate}]]"
        lappend control "alter vdrain dc = [text [expr {$sign * $drain}]]"
        lappend control "alter vbulk dc = [text [expr {-$sign * $bulk + 0.0}]]"
        lappend control "op"
    }
    set current "[expr {-$sign}] * op%d.i(vdrain)"
    lappend control "let id = [format $current 1]"
    lappend control "let gm = ([format $current 2] - [format $current 3]) / [text [expr {2 * $check_step}]]"
    lappend control "let gds = ([format $current 4] - [format $current 5]) / [text [expr {2 * $check_step}]]"
    lappend control "let gmb = ([format $current 6] - [format $current 7]) / [text [expr {2 * $check_step}]]"
    lappend control "print id gm gds gmb > op.txt"
    return [check_deck $point "drain current and its central differences, +-[text [expr {1000 * $check_step}]] mV in VGS, VDS and then VSB" {} {} $control]
}

# Current gain
proc ::artery::gmid::check_deck_gain {point} {
    variable check_gain_sweep
    variable check_bias_inductance
    dict with point {}
    lassign $check_gain_sweep points start stop
    set replaced [dict create Vgate "Vgate bias 0 dc [text [expr {$sign * $vgs}]]"]
    set lines [list "Lbias bias gate [text $check_bias_inductance]" "Igate 0 gate dc 0 ac 1"]
    set control [list "ac dec $points [text $start] [text $stop]" \
        "let gain_real = real(i(vdrain))" "let gain_imag = imag(i(vdrain))" \
        "set wr_singlescale" "wrdata gain.txt gain_real gain_imag"]
    return [check_deck $point "current gain h21 from AC current into the gate to the AC-shorted drain" $replaced $lines $control]
}

# Capacitances
# The current of a held terminal x's source is +j w Cxy for a drive of
# 1 V on terminal y, with Cxy = -dQx/dVy the model's row of x.
proc ::artery::gmid::check_deck_capacitance {point name driven purpose read} {
    variable check_capacitance_frequency
    dict with point {}
    set frequency [text $check_capacitance_frequency]
    set line [dict get [dict create \
        Vgate "Vgate gate 0 dc [text [expr {$sign * $vgs}]] ac 1" \
        Vdrain "Vdrain drain 0 dc [text [expr {$sign * $vds}]] ac 1" \
        Vsource "Vsource source 0 dc 0 ac 1" \
        Vbulk "Vbulk bulk 0 dc [text [expr {-$sign * $vsb + 0.0}]] ac 1"] $driven]
    set control [list "ac lin 1 $frequency $frequency"]
    set printed {}
    foreach {quantity source factor} $read {
        lappend control "let $quantity = $factor * imag(i($source)) / (2 * pi * $frequency)"
        lappend printed $quantity
    }
    lappend control "print [join $printed] > $name.txt"
    return [check_deck $point $purpose [dict create $driven $line] {} $control]
}

# Drain current noise
proc ::artery::gmid::check_deck_noise {point frequency} {
    dict with point {}
    set frequency [text $frequency]
    set replaced [dict create Vgate "Vgate gate 0 dc [text [expr {$sign * $vgs}]] ac 1"]
    set lines [list "Hsense sense 0 Vdrain 1"]
    set control [list \
        "op" \
        "let fknee = @n.xdevice.$instance\[fknee\]" \
        "noise v(sense) vgate lin 1 $frequency $frequency 1" \
        "setplot noise1" \
        "let sid = onoise_spectrum^2" \
        "let sid_gate_resistance = onoise_n.xdevice.${instance}_rgate^2" \
        "let flicker_corner = op1.fknee" \
        "print sid sid_gate_resistance flicker_corner > noise.txt"]
    return [check_deck $point "drain current noise density at $frequency Hz, read through a 1 ohm CCVS" $replaced $lines $control]
}

# RUNS
# Old output is removed first, so a run that writes nothing can never
# pass on the values of an earlier one.
proc ::artery::gmid::check_run {folder simulator name deck} {
    file delete -force [file join $folder $name.txt] [file join $folder $name.log]
    ::artery::write_text [file join $folder $name.sp] $deck
    set script {cd "$1" && exec "$2" -b -o "$3.log" "$3.sp"}
    if {[catch {exec sh -c $script sh $folder $simulator $name 2>@1} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exit status [lindex $code 2]" : [join $code]}]
        set output [lsearch -all -inline -not -exact [split [string trim $message] \n] "child process exited abnormally"]
        if {[llength $output] > 0} {
            append status ", '[lindex $output end]'"
        }
        fail "the $name run failed in $folder: ngspice $status (see $name.log there)"
    }
    set path [file join $folder $name.txt]
    if {![file isfile $path]} {
        fail "the $name run in $folder wrote no $name.txt (see $name.log there)"
    }
    return [::artery::read_text $path "output of the $name run" {ARTERY GMID}]
}

# Printed values
proc ::artery::gmid::check_values {text names folder name} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set values $key $value
        }
    }
    set result [dict create]
    foreach key $names {
        if {![dict exists $values $key]} {
            fail "the $name run in $folder gave no value for $key (see $name.log there)"
        }
        dict set result $key [number [dict get $values $key] "the $name run in $folder: $key"]
    }
    return $result
}

# Gain sweep
proc ::artery::gmid::check_gain_rows {text folder} {
    variable check_gain_sweep
    lassign $check_gain_sweep points start stop
    set expected [expr {int(round($points * log10($stop / $start))) + 1}]
    set rows {}
    set line_number 0
    foreach line [split [string trim $text] \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            fail "the gain run in $folder: gain.txt line $line_number is not three numbers: '[string range $line 0 80]'"
        }
        lappend rows [lmap field $fields {number $field "the gain run in $folder: gain.txt line $line_number"}]
    }
    if {[llength $rows] != $expected} {
        fail "the gain run in $folder: gain.txt has [llength $rows] points, the sweep has $expected"
    }
    return $rows
}

# CHECK
proc ::artery::gmid::check {options} {
    variable check_limits
    variable check_gain_decade
    variable check_noise_decade
    variable boltzmann
    dict with options {}
    set numbers {}
    lappend numbers [::artery::positive [dict get $options l] "--l"]
    foreach key {vds vsb vgs} {
        lappend numbers [number [dict get $options $key] "--$key"]
    }
    lassign $numbers l vds vsb vgs

    # Table values at the point
    set entry [device_entry $device]
    set corners [read_corners $spec]
    if {![dict exists $corners $corner]} {
        fail "corner $corner is not in $spec; it has [join [dict keys $corners] {, }]"
    }
    set process [dict get $corners $corner process]
    set temp [dict get $corners $corner temp]
    set path [::artery::table::path $tables $device $corner]
    set loaded [::artery::table::load $path]
    ::artery::table::labelled $loaded [list device $device corner $corner kit $kit library mos_$process temperature_c [text $temp]]
    set header [dict get $loaded header]
    set width [number [dict get $header finger_width_um] "$path, finger_width_um"]
    set table [dict create]
    foreach column {id_w gm_id gm_w gds_w gmb_w ft_cgs ft_cgg cgs_w cgd_w cgb_w cdd_w cgg_w gamma} {
        dict set table $column [::artery::table::lookup $tables $device $corner $column $l $vds $vsb vgs $vgs]
    }

    # Runs
    set kit_folder [kit_folder $kit]
    set simulator [simulator "the check cannot simulate"]
    set ::env(PDK) $kit
    file mkdir $work
    set work [file normalize $work]
    file copy -force [file join $kit_folder .spiceinit] [file join $work .spiceinit]
    set point [dict create device $device instance [dict get $entry instance] library [dict get $entry library] \
        sign [dict get $entry polarity] process $process temp $temp width $width l $l vds $vds vsb $vsb vgs $vgs]

    # Operating point
    set op [check_values [check_run $work $simulator op [check_deck_op $point]] {id gm gds gmb} $work op]

    # fT is |h21| extrapolated at -20 dB per decade from where it reads 10,
    # as fT is measured. The drain feed-through -Cdg/Cgg is a real part of
    # h21 that does not fall with frequency, so the direct |h21| = 1
    # crossing reads high, by 13 % at L 0.13 um and VGS 0.6 V, and is
    # printed for information only.
    set gain [check_gain_rows [check_run $work $simulator gain [check_deck_gain $point]] $work]
    set where "the gain run in $work"
    set magnitude [lmap row $gain {list [lindex $row 0] [expr {hypot([lindex $row 1], [lindex $row 2])}]}]
    set ft [expr {$check_gain_decade * [unity_crossing \
        [lmap row $magnitude {list [lindex $row 0] [expr {[lindex $row 1] / $check_gain_decade}]}] "$where, |h21| = $check_gain_decade"]}]
    set ft_magnitude [unity_crossing $magnitude "$where, |h21|"]

    # Capacitance runs
    # Self-capacitances carry a minus sign, as the driven terminal's own
    # source delivers the current.
    set source_driven [check_values [check_run $work $simulator source \
        [check_deck_capacitance $point source Vsource "gate-row Cgs: source driven by AC 1 V, gate current read" {cgs vgate 1}]] \
        cgs $work source]
    set drain_driven [check_values [check_run $work $simulator drain \
        [check_deck_capacitance $point drain Vdrain "gate-row Cgd and Cdd: drain driven by AC 1 V, gate and drain currents read" \
            {cgd vgate 1 cdd vdrain -1}]] \
        {cgd cdd} $work drain]
    set bulk_driven [check_values [check_run $work $simulator bulk \
        [check_deck_capacitance $point bulk Vbulk "gate-row Cgb: bulk driven by AC 1 V, gate current read" {cgb vgate 1}]] \
        cgb $work bulk]
    set gate_driven [check_values [check_run $work $simulator gate \
        [check_deck_capacitance $point gate Vgate "Cgg, and Csg and Cdg for information: gate driven by AC 1 V, gate, source and drain currents read" \
            {cgg vgate -1 csg vsource 1 cdg vdrain 1}]] \
        {cgg csg cdg} $work gate]

    # The noise is read a decade below fT. Far above fT the induced gate
    # noise that PSP feeds back into the channel lifts the drain noise, to
    # 2.5 times Sid at L 2 um and 10 GHz, and near fknee flicker noise adds
    # fknee / f of Sid. The .noise total also holds the gate resistance
    # noise, near 4 k T rg gm^2 with rg about 20 ohm, and the junction and
    # gate leakage shot noise. At nmos L 0.13 um, VDS 0.3 V and VGS 0.6 V,
    # read at 2.1 GHz, the gate resistance gives 2.7 % of the total,
    # flicker 0.7 % and the shot noise under 1e-7.
    set noise_frequency [expr {$ft / $check_noise_decade}]
    set noise [check_values [check_run $work $simulator noise [check_deck_noise $point $noise_frequency]] \
        {sid sid_gate_resistance flicker_corner} $work noise]

    # Gamma
    set kelvin [expr {$temp + 273.15}]
    set gamma [expr {[dict get $noise sid] / (4 * $boltzmann * $kelvin * [dict get $op gm])}]

    # Rows
    set rows {}
    foreach {quantity unit table_value simulation} [list \
        ID A [expr {[dict get $table id_w] * $width}] [dict get $op id] \
        gm S [expr {[dict get $table gm_w] * $width}] [dict get $op gm] \
        gds S [expr {[dict get $table gds_w] * $width}] [dict get $op gds] \
        gmb S [expr {[dict get $table gmb_w] * $width}] [dict get $op gmb] \
        fT Hz [dict get $table ft_cgg] $ft \
        Cgs F [expr {[dict get $table cgs_w] * $width}] [dict get $source_driven cgs] \
        Cgd F [expr {[dict get $table cgd_w] * $width}] [dict get $drain_driven cgd] \
        Cgb F [expr {[dict get $table cgb_w] * $width}] [dict get $bulk_driven cgb] \
        Cdd F [expr {[dict get $table cdd_w] * $width}] [dict get $drain_driven cdd] \
        Cgg F [expr {[dict get $table cgg_w] * $width}] [dict get $gate_driven cgg] \
        gamma "" [dict get $table gamma] $gamma] {
        set limit [dict get $check_limits $quantity]
        lassign [compare_values $table_value $simulation $limit] error verdict
        lappend rows [dict create quantity $quantity unit $unit table $table_value simulation $simulation \
            error $error limit $limit verdict $verdict]
    }
    set information [dict create \
        id_w [dict get $table id_w] gm_id [dict get $table gm_id] ft_cgs [dict get $table ft_cgs] ft_cgg [dict get $table ft_cgg] \
        csg [dict get $gate_driven csg] cdg [dict get $gate_driven cdg] ft_magnitude $ft_magnitude \
        gamma_table [dict get $table gamma] gamma_simulation $gamma \
        gate_resistance_share [expr {[dict get $noise sid_gate_resistance] / [dict get $noise sid]}] \
        noise_frequency $noise_frequency flicker_share [expr {[dict get $noise flicker_corner] / $noise_frequency}]]
    return [dict create rows $rows information $information width $width process $process temp $temp work $work]
}

# REPORT
proc ::artery::gmid::check_report {options result} {
    variable check_noise_decade
    dict with options {}
    set lines {}
    lappend lines [format "gmid check: %s at %s (mos_%s, %s C), W %s um, L %s um, VDS %s V, VSB %s V, VGS %s V" \
        $device $corner [dict get $result process] [text [dict get $result temp]] [text [dict get $result width]] $l $vds $vsb $vgs]
    lappend lines "runs in [dict get $result work]" ""
    lappend lines [format "%-9s %-4s %12s %12s %8s %8s  %s" quantity unit table simulation "error %" "limit %" result]
    foreach row [dict get $result rows] {
        lappend lines [format "%-9s %-4s %12.4e %12.4e %8.2f %8.0f  %s" [dict get $row quantity] [dict get $row unit] \
            [dict get $row table] [dict get $row simulation] [dict get $row error] [dict get $row limit] [dict get $row verdict]]
    }
    set information [dict get $result information]
    lappend lines "" "for information, not checked:"
    lappend lines [format "  table at the point: ID/W %.4e A/um, gm/ID %.4f /V, fT from Cgs %.4e Hz, fT from Cgg %.4e Hz" \
        [dict get $information id_w] [dict get $information gm_id] [dict get $information ft_cgs] [dict get $information ft_cgg]]
    lappend lines [format "  Csg %.4e F and Cdg %.4e F, gate driven" [dict get $information csg] [dict get $information cdg]]
    lappend lines "  Csg and Cdg are source and drain rows, which a charge-based model does not make equal to the gate row in saturation."
    lappend lines [format "  |h21| = 1 at %.4e Hz. The row fT is |h21| extrapolated from 10 at -20 dB per decade, as the flat feed-through Cdg/Cgg in h21 lifts the direct crossing." \
        [dict get $information ft_magnitude]]
    lappend lines [format "  gamma / (2/3): table %.3f, simulation %.3f" \
        [expr {[dict get $information gamma_table] * 1.5}] [expr {[dict get $information gamma_simulation] * 1.5}]]
    lappend lines [format "  noise read at %.4e Hz (fT / %g), gate resistance noise %.1f %% of the total, flicker noise %.1f %% of the white noise" \
        [dict get $information noise_frequency] $check_noise_decade \
        [expr {100 * [dict get $information gate_resistance_share]}] [expr {100 * [dict get $information flicker_share]}]]
    return [join $lines \n]
}

# COMMAND
proc ::artery::gmid::check_main {arguments} {
    set definitions {
        {device.arg "" "sg13_lv_nmos or sg13_lv_pmos"}
        {corner.arg "" "a corner of the specification"}
        {l.arg "" "channel length in um, one of the table's"}
        {vds.arg "" "drain-source voltage in V"}
        {vsb.arg "" "source-bulk voltage in V"}
        {vgs.arg "" "gate-source voltage in V, a magnitude for pmos"}
        {tables.arg tables "folder of the tables"}
        {work.arg build/gmid-check "folder of the check's runs"}
        {spec.arg signoff/lna.limits.toml "specification with the corners"}
        {kit.arg ihp-sg13g2 "kit under PDK_ROOT"}
    }
    set usage "artery-match gmid check --device NAME --corner NAME --l UM --vds V --vsb V --vgs V \[options\]"
    lassign [options $arguments $definitions $usage] options arguments
    if {[llength $arguments] > 0} {
        fail "unexpected arguments: $arguments"
    }
    foreach key {device corner l vds vsb vgs} {
        if {[dict get $options $key] eq ""} {
            fail "--$key is required; see artery-match gmid check --help"
        }
    }
    set result [check $options]
    puts [check_report $options $result]
    flush stdout
    set missed [lmap row [dict get $result rows] {
        expr {[dict get $row verdict] eq "miss" ? [dict get $row quantity] : [continue]}
    }]
    if {[llength $missed] > 0} {
        fail "gmid check: [join $missed {, }] [expr {[llength $missed] == 1 ? "misses its limit" : "miss their limits"}], runs in [dict get $result work]"
    }
}
