source [file join [file dirname [file normalize [info script]]] support.tcl]

set fixture [file join $::cases gmid]
set spec [file join $::root signoff lna.limits.toml]

# The check at one point of a tables folder, in a work folder of its own.
proc check {tables device arguments} {
    artery gmid check --device $device --corner tt {*}$arguments \
        --tables $tables --work [scratch] --spec $::spec
}

# Rows of the printed table as quantity {table simulation error limit result}.
proc check_rows {text} {
    set rows [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(ID|gm|gds|gmb|fT|Cgs|Cgd|Cgb|Cdd|Cgg|gamma)\s+(?:[A-Za-z]+\s+)?(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(pass|miss)$} \
                $line -> quantity table simulation error limit result]} {
            dict set rows $quantity [list $table $simulation $error $limit $result]
        }
    }
    return $rows
}

proc verdicts {rows} {
    return [lmap {quantity row} $rows {list $quantity [lindex $row 4]}]
}

# A scratch copy of the nmos fixture with its columns changed by a script
# that gets the column names and one row's values.
proc fixture_variant {script} {
    set folder [scratch]
    set lines {}
    set columns {}
    foreach line [split [string trimright [slurp [file join $::fixture sg13_lv_nmos_tt.csv]] \n] \n] {
        if {[string match "#*" $line]} {
            lappend lines $line
        } elseif {$columns eq ""} {
            set columns [split $line ,]
            lappend lines $line
        } else {
            set values [split $line ,]
            lappend lines [join [apply [list {columns values} $script] $columns $values] ,]
        }
    }
    spill [file join $folder sg13_lv_nmos_tt.csv] [join $lines \n]\n
    return $folder
}

set all_pass {{ID pass} {gm pass} {gds pass} {gmb pass} {fT pass} {Cgs pass} {Cgd pass} {Cgb pass} {Cdd pass} {Cgg pass} {gamma pass}}

# COMPARISON RULE
test check-compare-limits {each limit passes just inside and misses just past, in both directions and signs} {
    set verdicts {}
    foreach {quantity limit} $::artery::gmid::check_limits {
        foreach sign {1 -1} {
            foreach direction {1 -1} {
                foreach margin {0.999 1.001} {
                    set table [expr {$sign * (1 + $direction * $margin * $limit / 100.0)}]
                    lappend verdicts [lindex [::artery::gmid::compare_values $table $sign $limit] 1]
                }
            }
        }
    }
    lsort -unique [lmap {inside past} $verdicts {list $inside $past}]
} {{pass miss}}

test check-compare-error {the error is in percent of the simulated value, with the table's sign of difference} {
    lmap pair {{1.03 1} {0.97 1} {-1.03 -1} {-0.97 -1}} {
        format %.3f [lindex [::artery::gmid::compare_values {*}$pair 10] 0]
    }
} {3.000 -3.000 -3.000 3.000}

test check-compare-zero {a simulated 0 is an error} -body {
    ::artery::gmid::compare_values 1e-15 0 5
} -returnCodes error -result {a simulated value of 0 cannot be compared}

# UNITY CROSSING
test check-crossing {a gain of 1e9 / f crosses 1 at 1 GHz, read between decades} {
    format %.6g [::artery::gmid::unity_crossing {{1e7 100} {1e8 10} {1e10 0.1} {1e11 0.01}} here]
} 1e+09

test check-crossing-never {a gain that stays above 1 is an error naming the place} -body {
    ::artery::gmid::unity_crossing {{1e6 100} {1e7 10} {1e8 2}} "the gain run in FOLDER"
} -returnCodes error -result {the gain run in FOLDER: the gain never falls through 1 between 1e+06 and 1e+08 Hz}

test check-crossing-below {a gain below 1 at the start is an error naming the place} -body {
    ::artery::gmid::unity_crossing {{1e6 0.5} {1e7 0.05}} "the gain run in FOLDER"
} -returnCodes error -result {the gain run in FOLDER: the gain is already 0.5 at 1e+06 Hz, below 1 at the start of the sweep}

# FIXTURE POINTS
test check-nmos {the nmos fixture agrees with simulation at L 0.13 um, VDS 0.3 V, VSB 0, VGS 0.6 V} {
    set result [check $fixture sg13_lv_nmos {--l 0.13 --vds 0.3 --vsb 0 --vgs 0.6}]
    list [dict get $result status] [verdicts [check_rows [dict get $result stdout]]] [dict get $result stderr]
} [list 0 $all_pass {}]

test check-pmos {the pmos fixture agrees with simulation at L 0.13 um, VDS 0.3 V, VSB 0.3 V, VGS 0.9 V} {
    set result [check $fixture sg13_lv_pmos {--l 0.13 --vds 0.3 --vsb 0.3 --vgs 0.9}]
    list [dict get $result status] [verdicts [check_rows [dict get $result stdout]]] [dict get $result stderr]
} [list 0 $all_pass {}]

# Long-channel theory gives 2/3 in strong inversion and saturation.
# Velocity saturation and mobility reduction raise it, so 0.5 to 1.0 is
# the band we accept at L 2 um.
test check-gamma-long {gamma at L 2 um in strong inversion and saturation is printed and lies in 0.5 to 1.0} {
    set where {0.6 0 vgs 0.8}
    set vth [::artery::table::lookup $fixture sg13_lv_nmos tt vth 2 {*}$where]
    set vdsat [::artery::table::lookup $fixture sg13_lv_nmos tt vdsat 2 {*}$where]
    set result [check $fixture sg13_lv_nmos {--l 2 --vds 0.6 --vsb 0 --vgs 0.8}]
    lassign [dict get [check_rows [dict get $result stdout]] gamma] table simulation
    list [dict get $result status] [expr {0.8 - $vth > 0.2}] [expr {0.6 > $vdsat}] \
        [expr {$table >= 0.5 && $table <= 1.0}] [expr {$simulation >= 0.5 && $simulation <= 1.0}] \
        [regexp -line {^  gamma / \(2/3\): table [0-9.]+, simulation [0-9.]+$} [dict get $result stdout]]
} {0 1 1 1 1 1}

# PLANTED FACTORS
test check-gm-doubled {a table with gm_w doubled fails naming gm, and prints every row} {
    set tables [fixture_variant {
        set index [lsearch -exact $columns gm_w]
        lset values $index [expr {2 * [lindex $values $index]}]
        return $values
    }]
    set result [check $tables sg13_lv_nmos {--l 0.13 --vds 0.3 --vsb 0 --vgs 0.6}]
    set rows [check_rows [dict get $result stdout]]
    list [dict get $result status] [verdicts $rows] [format %.0f [lindex [dict get $rows gm] 2]] \
        [string match "error: gmid check: gm misses its limit, runs in *" [dict get $result stderr]]
} {1 {{ID pass} {gm miss} {gds pass} {gmb pass} {fT pass} {Cgs pass} {Cgd pass} {Cgb pass} {Cdd pass} {Cgg pass} {gamma pass}} 100 1}

test check-capacitances-swapped {a table with cgs_w and cgd_w swapped fails naming Cgs and Cgd} {
    set tables [fixture_variant {
        set gate_source [lsearch -exact $columns cgs_w]
        set gate_drain [lsearch -exact $columns cgd_w]
        set swapped $values
        lset swapped $gate_source [lindex $values $gate_drain]
        lset swapped $gate_drain [lindex $values $gate_source]
        return $swapped
    }]
    set result [check $tables sg13_lv_nmos {--l 0.13 --vds 0.3 --vsb 0 --vgs 0.6}]
    list [dict get $result status] [verdicts [check_rows [dict get $result stdout]]] \
        [string match "error: gmid check: Cgs, Cgd miss their limits, runs in *" [dict get $result stderr]]
} {1 {{ID pass} {gm pass} {gds pass} {gmb pass} {fT pass} {Cgs miss} {Cgd miss} {Cgb pass} {Cdd pass} {Cgg pass} {gamma pass}} 1}

# BAD INPUTS
test check-missing-table {a folder without the table fails naming the table} {
    set tables [scratch]
    set result [check $tables sg13_lv_nmos {--l 0.13 --vds 0.3 --vsb 0 --vgs 0.6}]
    set expected "error: [file join $tables sg13_lv_nmos_tt.csv]: no such gm/ID table (build it with artery-match gmid)\n"
    list [dict get $result status] [dict get $result stdout] [expr {[dict get $result stderr] eq $expected ? "named" : [dict get $result stderr]}]
} {1 {} named}

test check-off-table {a VDS beyond the table fails naming the range and the table} {
    set result [check $fixture sg13_lv_nmos {--l 0.13 --vds 0.9 --vsb 0 --vgs 0.6}]
    list [dict get $result status] [dict get $result stdout] [dict get $result stderr]
} [list 1 {} "error: VDS 0.9 V is outside the range 0.05 to 0.6 V of [file join $fixture sg13_lv_nmos_tt.csv]\n"]

test check-off-length {an L that the table lacks fails naming its lengths} {
    set result [check $fixture sg13_lv_nmos {--l 0.5 --vds 0.3 --vsb 0 --vgs 0.6}]
    list [dict get $result status] [string match "error: L 0.5 um is not in *sg13_lv_nmos_tt.csv, which has L = 0.13, 2 um; *" \
        [dict get $result stderr]]
} {1 1}

test check-missing-ngspice {without ngspice on PATH the check fails saying so} {
    set result [run env PATH=[scratch] [info nameofexecutable] [file join $::root bin artery-match] gmid check \
        --device sg13_lv_nmos --corner tt --l 0.13 --vds 0.3 --vsb 0 --vgs 0.6 \
        --tables $fixture --work [scratch] --spec $spec]
    list [dict get $result status] [dict get $result stdout] [dict get $result stderr]
} {1 {} {error: ngspice is not on PATH, so the check cannot simulate
}}

test check-ngspice-fails {an ngspice that exits with an error fails naming the run folder} {
    set simulator [stand_in ngspice {echo "stand-in failure" >&2; exit 1}]
    set work [scratch]
    set result [run env PATH=$simulator:$::env(PATH) [info nameofexecutable] [file join $::root bin artery-match] gmid check \
        --device sg13_lv_nmos --corner tt --l 0.13 --vds 0.3 --vsb 0 --vgs 0.6 \
        --tables $fixture --work $work --spec $spec]
    set expected "error: the op run failed in $work: ngspice exit status 1, 'stand-in failure' (see op.log there)\n"
    list [dict get $result status] [expr {[dict get $result stderr] eq $expected ? "named" : [dict get $result stderr]}]
} {1 named}

test check-ngspice-nan {a nan in the output fails naming the value and the run folder} {
    set simulator [stand_in ngspice {printf 'id = nan\ngm = 1e-3\ngds = 1e-4\n' > op.txt}]
    set work [scratch]
    set result [run env PATH=$simulator:$::env(PATH) [info nameofexecutable] [file join $::root bin artery-match] gmid check \
        --device sg13_lv_nmos --corner tt --l 0.13 --vds 0.3 --vsb 0 --vgs 0.6 \
        --tables $fixture --work $work --spec $spec]
    set expected "error: the op run in $work: id: 'nan' is not a number\n"
    list [dict get $result status] [expr {[dict get $result stderr] eq $expected ? "named" : [dict get $result stderr]}]
} {1 named}

test check-ngspice-silent {an ngspice that writes nothing fails naming the run folder} {
    set simulator [stand_in ngspice {exit 0}]
    set work [scratch]
    set result [run env PATH=$simulator:$::env(PATH) [info nameofexecutable] [file join $::root bin artery-match] gmid check \
        --device sg13_lv_nmos --corner tt --l 0.13 --vds 0.3 --vsb 0 --vgs 0.6 \
        --tables $fixture --work $work --spec $spec]
    set expected "error: the op run in $work wrote no op.txt (see op.log there)\n"
    list [dict get $result status] [expr {[dict get $result stderr] eq $expected ? "named" : [dict get $result stderr]}]
} {1 named}

finish
