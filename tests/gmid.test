source [file join [file dirname [file normalize [info script]]] support.tcl]

set spec [file join $::root signoff lna.limits.toml]
set fixture [file join $::cases gmid]

# A tiny grid of two lengths, two VDS, one VSB and 0.1 V steps
proc tiny {tables args} {
    set options [dict create device sg13_lv_nmos corner tt l 0.13,1 vds 0.3,0.6 vsb 0 vgs_step 0.1 \
        workers 1 tables $tables work [file join $tables work] spec $::spec kit ihp-sg13g2 \
        command_line {tiny grid} progress {apply {{line} {lappend ::progress $line}}}]
    return [dict merge $options [dict create {*}$args]]
}

# A stand-in for ngspice on PATH, so that the pool meets a run that fails
# the way a real one can. SCRIPT is the body of a shell script run in the
# worker's folder.
proc with_simulator {script body} {
    set folder [stand_in ngspice $script]
    set saved $::env(PATH)
    set ::env(PATH) $folder:$saved
    unset -nocomplain ::auto_execs
    set code [catch {uplevel 1 $body} result]
    set ::env(PATH) $saved
    unset -nocomplain ::auto_execs
    return -code $code $result
}

# CORNERS
test gmid-corners {the corners come from the specification with their process and temperature} {
    set corners [::artery::gmid::read_corners $spec]
    lmap name {tt ss_hot ff_cold} {
        list $name [dict get $corners $name process] [dict get $corners $name temp]
    }
} {{tt tt 27.0} {ss_hot ss 85.0} {ff_cold ff -40.0}}

test gmid-corner-without-temp {a corner without a temperature fails with its line} {
    set path [spill [file join [scratch] spec.toml] "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\n"]
    string match "*spec.toml line 1: the corner has no temp" [failure {::artery::gmid::read_corners $path}]
} 1

test gmid-corner-unknown {a corner that the specification lacks fails and lists the corners} {
    string match "corner ss is not in *; it has tt, ss_hot, ff_cold" \
        [failure {::artery::gmid::build [tiny [scratch] corner ss]}]
} 1

test gmid-spec-missing {a missing specification fails} {
    string match "*no such specification file" [failure {::artery::gmid::build [tiny [scratch] spec [file join [scratch] none.toml]]}]
} 1

# KIT, SIMULATOR AND DEVICE
test gmid-nokit {a kit that is not on this machine fails} {
    string match "kit nokit is not under PDK_ROOT*" [failure {::artery::gmid::build [tiny [scratch] kit nokit]}]
} 1

test gmid-no-ngspice {a missing ngspice fails before any run} {
    set saved $::env(PATH)
    set ::env(PATH) [scratch]
    unset -nocomplain ::auto_execs
    set message [failure {::artery::gmid::build [tiny [scratch]]}]
    set ::env(PATH) $saved
    unset -nocomplain ::auto_execs
    set message
} {ngspice is not on PATH, so no table can be built}

test gmid-unknown-device {an unknown device fails and lists the devices} {
    failure {::artery::gmid::build [tiny [scratch] device sg13_hv_nmos]}
} {device sg13_hv_nmos is not known; use one of sg13_lv_nmos, sg13_lv_pmos}

# GRID OPTIONS
foreach {name key value expected} {
    vds-falling vds 0.6,0.3 {--vds: values must rise, and 0.3 follows 0.6}
    vds-high vds 0.3,1.21 {--vds: 1.21 is outside 0.01 to 1.2}
    vds-word vds 0.3,x {--vds: 'x' is not a number}
    l-short l 0.12 {--l: 0.12 is outside 0.13 to 100}
    vsb-negative vsb -0.1 {--vsb: -0.1 is outside 0 to 1.2}
    step-coarse vgs_step 0.2 {--vgs-step: 0.2 V is outside 0 to 0.1 V}
    step-uneven vgs_step 0.007 {--vgs-step: 0.007 V does not divide 1.2 V}
    workers-none workers 0 {--workers: 0 is not a whole number of 1 or more}
} {
    test gmid-option-$name "a bad grid option fails: $expected" {
        failure {::artery::gmid::build [tiny [scratch] $key $value]}
    } $expected
}

# DECK
test gmid-deck-nmos {the nmos deck sweeps VGS up, holds the drain up and the bulk below the source} {
    set deck [::artery::gmid::deck [dict create device sg13_lv_nmos corner tt process tt temp 27.0 l 0.13 \
        vds_list {0.3 0.6} vsb_list {0 0.3} vgs_step 0.01]]
    list [regexp -line {^dc vgate 0 1.2 0.01$} $deck] [regexp -line {^alter vdrain dc = \$vds$} $deck] \
        [regexp -line {^alter vbulk dc = -\$vsb$} $deck] [regexp -line {^\.lib cornerMOSlv.lib mos_tt$} $deck] \
        [regexp -line {^\.temp 27$} $deck] [regexp -line {^set num_threads=1$} $deck] \
        [regexp -line {w=5u l=0.13u ng=1$} $deck]
} {1 1 1 1 1 1 1}

test gmid-deck-pmos {the pmos deck sweeps VGS down, holds the drain down and the bulk above the source} {
    set deck [::artery::gmid::deck [dict create device sg13_lv_pmos corner ss_hot process ss temp 85.0 l 1 \
        vds_list {0.3} vsb_list {0} vgs_step 0.01]]
    list [regexp -line {^dc vgate 0 -1.2 -0.01$} $deck] [regexp -line {^alter vdrain dc = -\$vds$} $deck] \
        [regexp -line {^alter vbulk dc = \$vsb$} $deck] [regexp -line {^\.lib cornerMOSlv.lib mos_ss$} $deck] \
        [regexp -line {^\.temp 85$} $deck] [regexp {4 \* 1.380649e-23 \* 358.15 \* gm} $deck]
} {1 1 1 1 1 1}

# BUILD
test gmid-build-tiny {a tiny build writes one table with a header, the columns and every point} {
    set ::progress {}
    set tables [scratch]
    set report [::artery::gmid::build [tiny $tables]]
    set lines [split [string trim [slurp [file join $tables sg13_lv_nmos_tt.csv]]] \n]
    list [dict get $report points] [llength $lines] [lindex $lines 0] [lindex $lines 9] [llength $::progress] \
        [regexp {^gmid: 2/2 sg13_lv_nmos tt L (0.13|1) um, 26 points, [0-9.]+ s, worker 1$} [lindex $::progress 2]]
} [list 52 62 {# generated by artery-match gmid tiny grid} [join $::artery::gmid::columns ,] 4 1]

test gmid-build-workers {one worker and three workers write the same table} {
    set ::progress {}
    set one [scratch]
    set three [scratch]
    ::artery::gmid::build [tiny $one l 0.13,0.5,1 workers 1]
    ::artery::gmid::build [tiny $three l 0.13,0.5,1 workers 3]
    expr {[slurp [file join $one sg13_lv_nmos_tt.csv]] eq [slurp [file join $three sg13_lv_nmos_tt.csv]]}
} 1

test gmid-build-values {the tiny table's nmos at L 0.13 um conducts more at VGS 0.6 V than at 0.3 V} {
    set ::progress {}
    set tables [scratch]
    ::artery::gmid::build [tiny $tables]
    ::artery::table::forget
    set high [::artery::table::lookup $tables sg13_lv_nmos tt id_w 0.13 0.3 0 vgs 0.6]
    set low [::artery::table::lookup $tables sg13_lv_nmos tt id_w 0.13 0.3 0 vgs 0.3]
    expr {$high > 100 * $low && $high > 1e-6 && $high < 1e-3}
} 1

test gmid-fixture-remade {the fixture's own first line remakes it exactly} {
    set tables [scratch]
    set first [lindex [split [slurp [file join $fixture sg13_lv_nmos_tt.csv]] \n] 0]
    regexp {^# generated by artery-match gmid (.*)$} $first -> arguments
    set arguments [string map [list "--tables tests/cases/gmid" "--tables $tables" \
        "--work build/gmid-fixture" "--work [file join $tables work]"] $arguments]
    set result [artery gmid {*}$arguments --spec $spec]
    set same {}
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        set old [lrange [split [slurp [file join $fixture ${device}_tt.csv]] \n] 1 end]
        set new [lrange [split [slurp [file join $tables ${device}_tt.csv]] \n] 1 end]
        lappend same [expr {$old eq $new}]
    }
    list [dict get $result status] {*}$same
} {0 1 1}

# FAILED RUNS
# Each failure names the run folder and leaves the table that was there.
proc keeps_old_table {tables} {
    return [expr {[slurp [file join $tables sg13_lv_nmos_tt.csv]] eq "old table\n"}]
}

test gmid-run-exits {an ngspice that exits 1 fails the build and names the run folder} {
    set ::progress {}
    set tables [scratch]
    spill [file join $tables sg13_lv_nmos_tt.csv] "old table\n"
    set message [with_simulator {echo "simulated failure"; exit 1} {
        failure {::artery::gmid::build [tiny $tables]}
    }]
    list [string match "run sg13_lv_nmos tt L * um failed in */work/worker-1: ngspice: *see ngspice.log there*" $message] \
        [keeps_old_table $tables] [glob -nocomplain -directory $tables *.tmp*]
} {1 1 {}}

test gmid-run-no-data {a run that writes nothing fails} {
    set ::progress {}
    set tables [scratch]
    spill [file join $tables sg13_lv_nmos_tt.csv] "old table\n"
    set message [with_simulator {exit 0} {failure {::artery::gmid::build [tiny $tables]}}]
    list [string match "run sg13_lv_nmos tt L * um in */work/worker-1 wrote no data.txt*" $message] [keeps_old_table $tables]
} {1 1}

test gmid-run-nan {a run that gives nan fails and names the line} {
    set ::progress {}
    set tables [scratch]
    spill [file join $tables sg13_lv_nmos_tt.csv] "old table\n"
    set row " 0.00000000e+00[string repeat { 1.00000000e+00} 18] nan"
    set message [with_simulator "echo '$row' > data.txt" {failure {::artery::gmid::build [tiny $tables]}}]
    list [string match "*worker-1: data.txt line 1 is not 20 plain numbers*" $message] [keeps_old_table $tables]
} {1 1}

test gmid-run-short {a run with too few points fails} {
    set ::progress {}
    set tables [scratch]
    spill [file join $tables sg13_lv_nmos_tt.csv] "old table\n"
    set row " 0.00000000e+00[string repeat { 1.00000000e+00} 19]"
    set message [with_simulator "echo '$row' > data.txt" {failure {::artery::gmid::build [tiny $tables]}}]
    list [string match "*worker-1: data.txt has 1 points, the grid has 26" $message] [keeps_old_table $tables]
} {1 1}

test gmid-run-later-fails {when one run of several fails, no table of that device and corner is written} {
    set ::progress {}
    set tables [scratch]
    # The stand-in passes the real ngspice through unless the deck is for L 1 um
    set real [lindex [auto_execok ngspice] 0]
    set message [with_simulator "grep -q 'l=1u' deck.sp && exit 3\nexec $real \"\$@\"" {
        failure {::artery::gmid::build [tiny $tables workers 2]}
    }]
    list [string match "run sg13_lv_nmos tt L 1 um failed in */work/worker-*" $message] \
        [glob -nocomplain -directory $tables *.csv*]
} {1 {}}

# COMMAND
test gmid-command-required {the command wants a device and a corner} {
    set result [artery gmid --device sg13_lv_nmos]
    list [dict get $result status] [string match "*--corner is required*" [dict get $result stderr]]
} {1 1}

test gmid-command-unknown-option {an unknown option fails} {
    set result [artery gmid --device sg13_lv_nmos --corner tt --width 5]
    list [dict get $result status] [string match "*width*" [dict get $result stderr]]
} {1 1}

finish
