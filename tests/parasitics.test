source [file join [file dirname [file normalize [info script]]] support.tcl]

# The op bench logs under tests/fixtures/parasitics are verbatim run.log
# files of `signoff sim signoff/lna.toml op --corner C --at vdd=V
# --samples 0 -j 1 --out FOLDER`, with and without --schematic, in a
# clean clone of e8b765a. They are named .txt, because the work tree
# ignores *.log.
set rc [file join $::cases parasitics rc.spice]
set fixtures [file join $::root tests fixtures parasitics]
set spec [file join $::root signoff lna.limits.toml]
set quiet [list apply {{line} {}}]

# A scratch folder of the six logs under the names that --logs reads
proc logs {} {
    set folder [scratch]
    foreach view {schematic layout} {
        foreach corner {tt ss_hot ff_cold} {
            file copy [file join $::fixtures op_${view}_$corner.txt] [file join $folder op_${view}_$corner.log]
        }
    }
    return $folder
}

# A copy of the fixture netlist with each pair of texts, old and new,
# replaced
proc netlist_with {name args} {
    set text [slurp $::rc]
    set changed [string map $args $text]
    if {$changed eq $text} {
        return -code error "the pairs $args change nothing in rc.spice"
    }
    return [spill [file join [scratch] $name.spice] $changed]
}

# Wiring capacitance and resistance, in the order of a run
proc wiring {path} {
    set netlist [::artery::parasitics::read_netlist $path]
    set capacitance [::artery::parasitics::wiring_capacitance $netlist]
    set m1 [::artery::parasitics::fingers $netlist M1 $::artery::parasitics::m1_nets]
    set m3 [::artery::parasitics::fingers $netlist M3 $::artery::parasitics::m3_nets]
    return [dict merge $capacitance [::artery::parasitics::wiring_resistance $netlist $m1 $m3]]
}

# Nine digits, to hide the last bit of a sum
proc rounded {values} {
    dict map {key value} $values {format %.9g $value}
}

# Options of an in-process run on the fixtures, quiet and in scratch
# folders, with any key of ARGS replaced
proc run_options {args} {
    return [dict merge [dict create netlist $::rc logs [logs] spec $::spec out [file join [scratch] parasitics.tcl] \
        work [file join [scratch] work] commit e8b765a kit ihp-sg13g2 progress $::quiet] $args]
}

# WIRING CAPACITANCE
# Sums of the Cw of rc.spice in fF, whichever node comes first. Cw12 and
# Cw15 lie inside rf_in and Cw13 between vdd and vss, and C1 is no wiring,
# so none of them counts. No Cw joins ld and vss, and both nets exist.
test parasitics-capacitance-pairs {each pair's Cw add up, and a pair without one is 0} -body {
    rounded [::artery::parasitics::wiring_capacitance [::artery::parasitics::read_netlist $rc]]
} -result {wire_rf_in_vss_ff 20 wire_rf_in_src_ff 1 wire_rf_in_d1_ff 2 wire_d1_src_ff 4 wire_d1_ld_ff 6 wire_d1_vb3_ff 7 wire_d1_vss_ff 8 wire_src_vss_ff 9 wire_ld_vss_ff 0 wire_ld_vb3_ff 1.5 wire_rf_out_vss_ff 3.5 wire_ld_rf_out_ff 4.5}

# WIRING RESISTANCE
# Each end's current splits evenly over its terminals. rf_in is 0.5 ohm from
# the pin and then two 2 ohm in parallel to the gates, so 1.5 ohm, and its
# 7 ohm branch to Cx carries nothing. src is 1 ohm and then 2 ohm to each of
# the two sources, each carrying half the current, so 1 + 2 / 4 + 2 / 4 = 2
# ohm. ld is 4 ohm to each of the two drains, so 4 / 4 + 4 / 4 = 2 ohm.
test parasitics-resistance-nets {each signal net's resistance with its current spread over its terminals} -body {
    set values [wiring $rc]
    rounded [dict filter $values key wire_*_ohm]
} -result {wire_rf_in_ohm 1.5 wire_src_ohm 2 wire_d1_ohm 1.48214 wire_ld_ohm 2}

# LADDER
# d1 runs from M1's drains a and b to M3's sources a' and b':
#   a - 1 - x - 2 - a'    b - 2 - y - 1 - b'    x - 1 - y    a - 10 - b
# Half an ampere enters at a and at b and leaves at a' and at b', a' at 0 V.
# The node voltages are a 43/28, b 53/28, x 1, y 27/28 and b' 13/28 V:
#   a: (a - x) / 1 + (a - b) / 10 = 15/28 - 1/28 = 1/2
#   b: (b - y) / 2 + (b - a) / 10 = 13/28 + 1/28 = 1/2
#   x: (a - x) + (y - x) - x / 2 = 15/28 - 1/28 - 14/28 = 0
#   y: (b - y) / 2 + (x - y) - (y - b') = 13/28 + 1/28 - 14/28 = 0
# The power is (43 + 53 - 13) / 28 / 2 = 83/56 W at 1 A, so d1 reads
# 83/56 = 1.4821 ohm, printed to six digits. Shorting each end gives 1.4
# ohm instead. The 3 ohm branch to Cx carries nothing.
test parasitics-ladder {the ladder of d1 against the hand calculation} -body {
    near [dict get [wiring $rc] wire_d1_ohm] [expr {83.0 / 56.0}] 1e-5
} -result 1

test parasitics-ladder-rung {without its rung the ladder is two rails of 3 ohm in parallel} -body {
    near [dict get [wiring [netlist_with no_rung {Rw12 d1__x d1__y 1} {}]] wire_d1_ohm] 1.5 1e-6
} -result 1

test parasitics-resistance-script {the script's joined ends, from the shell} -body {
    set result [run python3 [file join $::root layout net_resistance.py] $rc --from d1__m1a d1__m1b --to d1__m3a d1__m3b]
    list [dict get $result status] [string trim [dict get $result stdout]]
} -result {0 {from 2 nodes to 2 nodes 1.4 ohm}}

test parasitics-resistance-shared-end {ends that share a node fail} -body {
    set result [run python3 [file join $::root layout net_resistance.py] $rc --from d1__m1a --to d1__m1a d1__m3b]
    list [dict get $result status] [string trim [dict get $result stderr]]
} -result {1 {error: the ends share d1__m1a}}

# DEVICES
test parasitics-fingers-turned {a finger written source first is turned, so both of M1's share one geometry} -body {
    set netlist [::artery::parasitics::read_netlist $rc]
    ::artery::parasitics::groups [::artery::parasitics::fingers $netlist M1 $::artery::parasitics::m1_nets]
} -result {{ad 0.95p as 1.7p l 0.13u pd 5.38u pre_layout 0 ps 10.68u w 5u} 2}

test parasitics-finger-wrong-nets {an M1 finger between other nets fails naming it and its line} -body {
    wiring [netlist_with wrong_nets {X2 src__m1b rf_in__g d1__m1b} {X2 src__m1b rf_in__g ld__m1b}]
} -returnCodes error -match glob -result {*wrong_nets.spice: line 6: X2, a finger of M1 with its gate on rf_in, joins src and ld, not d1 and src}

# A netlist of the earlier core, with M1's gate on g1 behind Cin, has no M1.
test parasitics-no-m1 {a netlist without an nmos on rf_in fails naming M1} -body {
    wiring [netlist_with no_m1 {X1 d1__m1a rf_in__g} {X1 d1__m1a g1} {X2 src__m1b rf_in__g} {X2 src__m1b g1}]
} -returnCodes error -match glob -result {*no_m1.spice: no sg13_lv_nmos with its gate on rf_in, so M1 is not in the netlist}

# NETLISTS THAT FAIL
test parasitics-missing-net {a net that the netlist lacks fails naming the file and the net} -body {
    wiring [netlist_with no_vb3 vb3 vbx]
} -returnCodes error -match glob -result {*no_vb3.spice: no net vb3, which wire_d1_vb3_ff needs*}

test parasitics-missing-node {a pin that its net lacks fails naming the file and the node} -body {
    wiring [netlist_with no_pin {Rw1 rf_in rf_in__pad} {Rw1 rf_in__x rf_in__pad}]
} -returnCodes error -match glob -result {*no_pin.spice: the wiring resistance failed: net rf_in has no node rf_in}

test parasitics-garbled-line {an element line without its value fails naming the line} -body {
    wiring [netlist_with garbled {Cw5 rf_in__cx d1__cx 2e-15} {Cw5 rf_in__cx d1__cx}]
} -returnCodes error -match glob -result {*garbled.spice: line 55: garbled element line 'Cw5 rf_in__cx d1__cx', expected 'NAME NODE NODE VALUE'}

test parasitics-not-a-number {a value that is not a plain number fails naming the line} -body {
    wiring [netlist_with nan {Cw5 rf_in__cx d1__cx 2e-15} {Cw5 rf_in__cx d1__cx nan}]
} -returnCodes error -match glob -result {*nan.spice: line 55, Cw5: 'nan' is not a number}

test parasitics-out-of-range {a value beyond a double fails naming the line} -body {
    wiring [netlist_with overflow {Rw9 d1__x d1__m3a 2} {Rw9 d1__x d1__m3a 1e400}]
} -returnCodes error -match glob -result {*overflow.spice: line 30, Rw9: 1e400 is out of range}

test parasitics-unparsed-element {an element that the extraction does not write fails naming the line} -body {
    wiring [netlist_with inductor {C1 rf_in__g vss 1e-12} {L1 rf_in__g vss 1n}]
} -returnCodes error -match glob -result {*inductor.spice: line 68: unparsed element line 'L1 rf_in__g vss 1n'; the netlist holds only R, C and X elements}

test parasitics-missing-netlist {a missing netlist fails naming it} -body {
    wiring /nonexistent/lna_core.spice
} -returnCodes error -result {/nonexistent/lna_core.spice: no such extracted netlist}

test parasitics-cut-netlist {a netlist without its final newline fails naming the line} -body {
    wiring [spill [file join [scratch] cut.spice] [string range [slurp $rc] 0 end-1]]
} -returnCodes error -match glob -result {*cut.spice: line 71 has no newline at its end, so the file may be cut there: '.end'}

# OPERATING POINTS
# At ss_hot the op bench runs at 1.08 V and 85 C. Its later supply step
# lines print other supplies and do not count.
test parasitics-bias-own-supply {a log at its corner's own supply and temperature is read} -body {
    set supplies [::artery::gmid::read_corners $spec]
    set values [::artery::parasitics::operating_point [file join $fixtures op_layout_ss_hot.txt] layout ss_hot $supplies $spec]
    rounded $values
} -result {layout_ss_hot_m1_ma 4.9637 layout_ss_hot_vgs_m1_v 0.568622 layout_ss_hot_vds_m1_v 0.253653 layout_ss_hot_vsb_m1_v 0.000960736 layout_ss_hot_vgs_m3_v 0.621952 layout_ss_hot_vds_m3_v 0.808384 layout_ss_hot_vsb_m3_v 0.254614 layout_ss_hot_vb3_v 0.876566 layout_ss_hot_vdd_v 1.08 layout_ss_hot_temp_c 85}

test parasitics-bias-other-supply {a log at another supply fails naming both supplies, the corner and the log} -body {
    set supplies [::artery::gmid::read_corners $spec]
    ::artery::parasitics::operating_point [file join $fixtures op_layout_tt.txt] layout ss_hot $supplies $spec
} -returnCodes error -match glob -result {*op_layout_tt.txt: op_vdd is 1.2 V, not the 1.08 V of corner ss_hot in *lna.limits.toml; run the op bench with --corner ss_hot --at vdd=1.08}

test parasitics-bias-other-temperature {a log at another temperature fails naming both temperatures, the corner and the log} -body {
    set supplies [::artery::gmid::read_corners $spec]
    set text [string map {{op_temp = 85} {op_temp = 27}} [slurp [file join $fixtures op_layout_ss_hot.txt]]]
    set path [spill [file join [scratch] op_27c.txt] $text]
    ::artery::parasitics::operating_point $path layout ss_hot $supplies $spec
} -returnCodes error -match glob -result {*op_27c.txt: op_temp is 27 C, not the 85 C of corner ss_hot in *lna.limits.toml}

test parasitics-bias-garbled {a garbled figure line fails naming the log and the line} -body {
    set text [string map {{m1_ma = 4.9637} {m1_ma = 4.96.37}} [slurp [file join $fixtures op_layout_ss_hot.txt]]]
    ::artery::measure::read_op_log [spill [file join [scratch] garbled.txt] $text] $::artery::parasitics::op_names
} -returnCodes error -match glob -result {*garbled.txt: line *, m1_ma: '4.96.37' is not a number}

test parasitics-bias-missing-figure {a log without a figure fails naming it} -body {
    set text [string map {{vsb_m3_v = } {vsb_m3 = }} [slurp [file join $fixtures op_layout_ss_hot.txt]]]
    ::artery::measure::read_op_log [spill [file join [scratch] short.txt] $text] $::artery::parasitics::op_names
} -returnCodes error -match glob -result {*short.txt: no 'vsb_m3_v = NUMBER' line, the op bench did not print it}

test parasitics-missing-log {a missing log fails naming it} -body {
    set folder [logs]
    file delete [file join $folder op_schematic_ff_cold.log]
    ::artery::parasitics::run [run_options logs $folder]
} -returnCodes error -match glob -result {*op_schematic_ff_cold.log: no such op bench log (make parasitics runs the bench)}

# THE VIEW OF A LOG
# The log does not say whether the bench ran on the schematic or on the
# extracted netlist, so logs swapped between the views are read as given.
test parasitics-views-swapped {logs of the two views swapped are refused} -body {
    set folder [logs]
    foreach corner {tt ss_hot ff_cold} {
        file rename [file join $folder op_layout_$corner.log] [file join $folder swap.log]
        file rename [file join $folder op_schematic_$corner.log] [file join $folder op_layout_$corner.log]
        file rename [file join $folder swap.log] [file join $folder op_schematic_$corner.log]
    }
    ::artery::parasitics::run [run_options logs $folder]
} -returnCodes error -match glob -result {*schematic*layout*}

# WRITTEN FILE
# ngspice runs the ratio deck on the fixture's two fingers.
test parasitics-reads-back {the written file reads back to the values computed} -body {
    set options [run_options]
    set values [::artery::parasitics::run $options]
    set back [::artery::parasitics::read [dict get $options out]]
    set differ {}
    foreach key [::artery::parasitics::keys] {
        if {[dict get $back $key] != [dict get $values $key]} {
            lappend differ $key
        }
    }
    list [lsort [dict keys $back]] [lsort [dict keys $values]] $differ [dict size $back]
} -result [list [lsort [::artery::parasitics::keys]] [lsort [::artery::parasitics::keys]] {} 79]

test parasitics-first-line {the first line says the file is generated and names the command and the commit} -body {
    set options [run_options commit 0123abc-dirty]
    ::artery::parasitics::run $options
    lindex [split [slurp [dict get $options out]] \n] 0
} -result {# Generated by artery-match parasitics from the layout of commit 0123abc-dirty; make parasitics writes it, do not edit.}

test parasitics-table-finger {fingers drawn as the table's own give ratios of 1} -body {
    set path [netlist_with table_fingers \
        {ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0} {w=5u l=0.13u ng=1} \
        "ad=1.7p pd=10.68u as=0.95p\n+ ps=5.38u w=5u l=0.13u pre_layout=0" {w=5u l=0.13u ng=1}]
    set values [::artery::parasitics::run [run_options netlist $path]]
    lmap key {layout_cgs_ratio layout_cgd_ratio layout_cdd_ratio} {near [dict get $values $key] 1.0 1e-5}
} -result {1 1 1}

test parasitics-extracted-ratios {the fixture's fingers, both with a source end, read below the table finger} -body {
    set values [::artery::parasitics::run [run_options]]
    lmap key {layout_cgs_ratio layout_cgd_ratio layout_cdd_ratio} {expr {[dict get $values $key] > 0.6 && [dict get $values $key] < 0.9}}
} -result {1 1 1}

test parasitics-read-negative {a negative wiring capacitance in the file fails on reading} -body {
    set options [run_options]
    ::artery::parasitics::run $options
    set text [regsub -line {^set wire_ld_vss_ff .*$} [slurp [dict get $options out]] {set wire_ld_vss_ff -1}]
    ::artery::parasitics::read [spill [file join [scratch] negative.tcl] $text]
} -returnCodes error -match glob -result {*negative.tcl: wire_ld_vss_ff = -1 is negative}

test parasitics-read-missing-key {a file without one of the keys fails naming it} -body {
    set options [run_options]
    ::artery::parasitics::run $options
    set text [regsub -line {^set layout_ff_cold_temp_c .*\n} [slurp [dict get $options out]] {}]
    ::artery::parasitics::read [spill [file join [scratch] short.tcl] $text]
} -returnCodes error -match glob -result {*short.tcl: missing key layout_ff_cold_temp_c}

# OUTPUT THAT CANNOT BE WRITTEN
# The tests run as root, which writes into a read-only folder, so a file
# stands where the folder should be.
test parasitics-work-blocked {a run folder that cannot be made leaves the earlier output as it was} -body {
    set folder [scratch]
    set out [spill [file join $folder parasitics.tcl] "earlier output\n"]
    set blocked [spill [file join $folder work] "a file\n"]
    set result [artery parasitics --netlist $rc --logs [logs] --spec $spec --out $out --work $blocked --commit e8b765a]
    list [dict get $result status] [expr {[string trim [dict get $result stderr]] eq "error: --work: $blocked is a file, not a folder"}] \
        [slurp $out] [lsort [glob -tails -directory $folder *]]
} -result [list 1 1 "earlier output\n" {parasitics.tcl work}]

test parasitics-out-blocked {an output folder that is a file fails before any work and writes nothing} -body {
    set folder [scratch]
    set blocked [spill [file join $folder designs] "a file\n"]
    set result [artery parasitics --netlist $rc --logs [logs] --spec $spec --out [file join $blocked parasitics.tcl] \
        --work [file join $folder work] --commit e8b765a]
    list [dict get $result status] [string match "error: --out: *designs is a file, not a folder" [string trim [dict get $result stderr]]] \
        [lsort [glob -tails -directory $folder *]]
} -result {1 1 designs}

test parasitics-ngspice-fails {an ngspice that fails names the run folder and leaves the earlier output as it was} -body {
    set folder [scratch]
    set out [spill [file join $folder parasitics.tcl] "earlier output\n"]
    set work [file join $folder work]
    set path $::env(PATH)
    set ::env(PATH) [stand_in ngspice {echo "stand-in failure" >&2; exit 1}]:$path
    try {
        set result [artery parasitics --netlist $rc --logs [logs] --spec $spec --out $out --work $work --commit e8b765a]
    } finally {
        set ::env(PATH) $path
    }
    set expected "error: the ratios run failed in [file normalize $work]: ngspice exit status 1, 'stand-in failure' (see ratios.log there)"
    list [dict get $result status] [expr {[string trim [dict get $result stderr]] eq $expected}] [slurp $out]
} -result [list 1 1 "earlier output\n"]

# OPTIONS
test parasitics-bad-commit {a commit that is not a short hash fails} -body {
    ::artery::parasitics::run [run_options commit "e8b765a\nset wire_rf_in_ohm 0"]
} -returnCodes error -match glob -result {--commit 'e8b765a*' is not a short commit, such as e8b765a or e8b765a-dirty}

test parasitics-supplies {the Makefile's list of corners and supplies} -body {
    set result [artery parasitics supplies --spec $spec]
    list [dict get $result status] [dict get $result stdout]
} -result [list 0 "tt 1.2\nss_hot 1.08\nff_cold 1.32\n"]

# COMMIT FROM GIT
# A change under designs, layout or cells marks the commit dirty, but not
# the file that the run writes.
test parasitics-commit-dirty {the commit comes from git here, with -dirty for a change of the layout's sources} -body {
    set folder [scratch]
    file mkdir [file join $folder designs] [file join $folder layout]
    spill [file join $folder designs sizing.tcl] "set m1_fingers 96\n"
    spill [file join $folder designs parasitics.tcl] "earlier output\n"
    set git [list git -C $folder -c user.name=tests -c user.email=tests@localhost]
    exec {*}$git init -q
    exec {*}$git add designs
    exec {*}$git commit -q -m fixture
    set short [exec {*}$git rev-parse --short HEAD]
    set here [pwd]
    cd $folder
    try {
        set clean [::artery::parasitics::layout_commit designs/parasitics.tcl]
        spill [file join $folder designs parasitics.tcl] "newer output\n"
        set own [::artery::parasitics::layout_commit designs/parasitics.tcl]
        spill [file join $folder layout drawing.py] "# new\n"
        set changed [::artery::parasitics::layout_commit designs/parasitics.tcl]
    } finally {
        cd $here
    }
    list [expr {$clean eq $short}] [expr {$own eq $short}] [expr {$changed eq "$short-dirty"}]
} -result {1 1 1}

finish
