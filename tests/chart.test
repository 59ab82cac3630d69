source [file join [file dirname [file normalize [info script]]] support.tcl]

set gmid_cases [file join $::cases gmid]
set chart_names {gmid_idw gmid_ft gmid_gain}

proc png {path} {
    set channel [open $path rb]
    set magic [read $channel 8]
    close $channel
    return [expr {$magic eq "\x89PNG\r\n\x1a\n"}]
}

# Points per block of a chart data file, blocks apart by two blank lines
proc block_points {path} {
    set counts {}
    foreach block [split [string map [list \n\n\n \x01] [string trim [slurp $path]]] \x01] {
        set points [lsearch -all -inline -not -glob [split [string trim $block] \n] "#*"]
        lappend counts [llength $points]
    }
    return $counts
}

proc branch_points {device vds vsb} {
    set table [::artery::table::load [file join $::gmid_cases ${device}_tt.csv]]
    set counts {}
    foreach l [dict get $table l] {
        lassign [::artery::table::branch [dict get $table curves [list $l $vsb $vds]]] first last
        lappend counts [expr {$last - $first + 1}]
    }
    return $counts
}

# A folder holding only a symlink to tclsh, so no gnuplot is found
proc bare_path {} {
    set folder [scratch]
    file link -symbolic [file join $folder tclsh] [info nameofexecutable]
    return $folder
}

proc artery_with_path {path args} {
    return [run env PATH=$path [info nameofexecutable] [file join $::root bin artery-match] {*}$args]
}

# CHARTS FROM THE FIXTURE
test chart-fixture {each device gets three PNG charts and one progress line per chart} -setup {
    set out [scratch]
} -body {
    set result [artery gmid chart --tables $gmid_cases --out $out]
    set pictures {}
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        foreach name $chart_names {
            set path [file join $out ${device}_tt_$name.png]
            lappend pictures [expr {[file isfile $path] && [png $path]}]
        }
    }
    set progress [regexp -all -line {^gmid chart: wrote .*\.png, } [dict get $result stdout]]
    set leftovers [glob -nocomplain -directory $out *.tmp*]
    list [dict get $result status] $pictures $progress $leftovers [dict get $result stderr]
} -result {0 {1 1 1 1 1 1} 6 {} {}}

test chart-data-nmos {the data file holds one block per L with the branch's points} -setup {
    set out [scratch]
} -body {
    set result [artery gmid chart --tables $gmid_cases --device sg13_lv_nmos --out $out]
    set counts [block_points [file join $out sg13_lv_nmos_tt_chart.dat]]
    list [dict get $result status] [llength $counts] [expr {$counts eq [branch_points sg13_lv_nmos 0.3 0.0]}]
} -result {0 2 1}

test chart-data-pmos {VDS and VSB pick the curves, and the script names the table} -setup {
    set out [scratch]
} -body {
    set result [artery gmid chart --tables $gmid_cases --device sg13_lv_pmos --vds 0.6 --vsb 0.3 --out $out]
    set counts [block_points [file join $out sg13_lv_pmos_tt_chart.dat]]
    set script [slurp [file join $out sg13_lv_pmos_tt_chart.gp]]
    list [dict get $result status] [expr {$counts eq [branch_points sg13_lv_pmos 0.6 0.3]}] \
        [expr {[string first "artery-match gmid chart from [file join $gmid_cases sg13_lv_pmos_tt.csv]" $script] >= 0}] \
        [expr {[string first "sg13_lv_pmos  tt  VDS = 0.6 V  VSB = 0.3 V" $script] >= 0}]
} -result {0 1 1 1}

test chart-data-columns {the data file holds ID/W in uA/um and fT in GHz of the table's rows} -setup {
    set out [scratch]
} -body {
    artery gmid chart --tables $gmid_cases --device sg13_lv_nmos --out $out
    set table [::artery::table::load [file join $gmid_cases sg13_lv_nmos_tt.csv]]
    set rows [dict get $table curves {0.13 0.0 0.3}]
    set row [lindex $rows [lindex [::artery::table::branch $rows] 0]]
    set line [lindex [lsearch -all -inline -not -glob [split [slurp [file join $out sg13_lv_nmos_tt_chart.dat]] \n] "#*"] 0]
    lassign $line vgs id_w gm_id ft_cgs ft_cgg gm_gds
    list [near $vgs [lindex $row 3] 1e-9] [near $id_w [expr {[lindex $row 4] * 1e6}] 1e-6] \
        [near $gm_id [lindex $row 5] 1e-4] [near $ft_cgs [expr {[lindex $row 14] / 1e9}] 1e-5] \
        [near $ft_cgg [expr {[lindex $row 15] / 1e9}] 1e-5] [near $gm_gds [lindex $row 16] 1e-4]
} -result {1 1 1 1 1 1}

# BAD REQUESTS
test chart-vds-off-grid {a VDS off the grid is an error naming the grid} {
    set result [artery gmid chart --tables $gmid_cases --device sg13_lv_nmos --vds 0.31 --out [scratch]]
    set expected "error: VDS 0.31 V is not on the grid of [file join $gmid_cases sg13_lv_nmos_tt.csv], which has VDS = 0.05, 0.3, 0.6 V; charts are drawn on grid curves only\n"
    list [dict get $result status] [expr {[dict get $result stderr] eq $expected ? "named" : [dict get $result stderr]}]
} {1 named}

test chart-vsb-off-grid {a VSB off the grid is an error naming the grid} {
    set result [artery gmid chart --tables $gmid_cases --device sg13_lv_pmos --vsb 0.15 --out [scratch]]
    list [dict get $result status] [string match "error: VSB 0.15 V is not on the grid of *, which has VSB = 0, 0.3 V;*" [dict get $result stderr]]
} {1 1}

test chart-missing-table {a missing table is an error, and no chart is drawn} -setup {
    set out [scratch]
} -body {
    set tables [scratch]
    set result [artery gmid chart --tables $tables --device sg13_lv_nmos --out $out]
    set expected "error: [file join $tables sg13_lv_nmos_tt.csv]: no such gm/ID table (build it with artery-match gmid)\n"
    list [dict get $result status] [expr {[dict get $result stderr] eq $expected ? "named" : [dict get $result stderr]}] \
        [glob -nocomplain -directory $out *]
} -result {1 named {}}

test chart-unknown-device {an unknown device is an error naming the known ones} {
    set result [artery gmid chart --tables $gmid_cases --device sg13_hv_nmos --out [scratch]]
    list [dict get $result status] [dict get $result stderr]
} {1 {error: device sg13_hv_nmos is not known; use one of sg13_lv_nmos, sg13_lv_pmos
}}

test chart-garbled {a garbled table is an error naming file and line, and no chart is drawn} -setup {
    set tables [scratch]
    set out [scratch]
    set lines [split [slurp [file join $gmid_cases sg13_lv_nmos_tt.csv]] \n]
    set fields [split [lindex $lines 20] ,]
    lset fields 5 2.6o8e+01
    lset lines 20 [join $fields ,]
    spill [file join $tables sg13_lv_nmos_tt.csv] [join $lines \n]
} -body {
    set result [artery gmid chart --tables $tables --device sg13_lv_nmos --out $out]
    list [dict get $result status] \
        [string match "error: [file join $tables sg13_lv_nmos_tt.csv] line 21: not 20 plain numbers: *" [dict get $result stderr]] \
        [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test chart-short-row {a table row cut short is an error naming file and line} -setup {
    set tables [scratch]
    set lines [split [slurp [file join $gmid_cases sg13_lv_pmos_tt.csv]] \n]
    lset lines 30 [join [lrange [split [lindex $lines 30] ,] 0 11] ,]
    spill [file join $tables sg13_lv_pmos_tt.csv] [join $lines \n]
} -body {
    set result [artery gmid chart --tables $tables --device sg13_lv_pmos --out [scratch]]
    list [dict get $result status] \
        [string match "error: [file join $tables sg13_lv_pmos_tt.csv] line 31: not 20 plain numbers: *" [dict get $result stderr]]
} -result {1 1}

# BAD REQUESTS WITHOUT GNUPLOT
# The inputs are read before gnuplot is looked for, so each keeps its own
# error on a machine without gnuplot.
test chart-vds-off-grid-no-gnuplot {a VDS off the grid is the grid error when gnuplot is not on PATH} {
    set result [artery_with_path [bare_path] gmid chart --tables $gmid_cases --device sg13_lv_nmos --vds 0.31 --out [scratch]]
    set expected "error: VDS 0.31 V is not on the grid of [file join $gmid_cases sg13_lv_nmos_tt.csv], which has VDS = 0.05, 0.3, 0.6 V; charts are drawn on grid curves only\n"
    list [dict get $result status] [expr {[dict get $result stderr] eq $expected ? "named" : [dict get $result stderr]}]
} {1 named}

test chart-missing-table-no-gnuplot {a missing table is its own error when gnuplot is not on PATH} {
    set tables [scratch]
    set result [artery_with_path [bare_path] gmid chart --tables $tables --device sg13_lv_nmos --out [scratch]]
    list [dict get $result status] [string match "error: * no such gm/ID table *" [dict get $result stderr]]
} {1 1}

# GNUPLOT
test chart-no-gnuplot {gnuplot missing from PATH is an error} {
    set result [artery_with_path [bare_path] gmid chart --tables $gmid_cases --device sg13_lv_nmos --out [scratch]]
    list [dict get $result status] [string match "error: gnuplot is not on PATH, *" [dict get $result stderr]]
} {1 1}

test chart-gnuplot-fails {a gnuplot that exits non-zero is an error with its last line, and leaves no chart} -setup {
    set out [scratch]
    set folder [stand_in gnuplot {echo "line 12: unknown terminal" >&2; exit 3}]
} -body {
    set result [artery_with_path $folder:$::env(PATH) gmid chart --tables $gmid_cases --device sg13_lv_nmos --out $out]
    list [dict get $result status] \
        [string match "error: gnuplot failed on * with exit status 3: line 12: unknown terminal\n" [dict get $result stderr]] \
        [glob -nocomplain -directory $out *.png]
} -result {1 1 {}}

test chart-gnuplot-no-picture {a gnuplot that exits 0 without a PNG is an error} -setup {
    set out [scratch]
    set folder [stand_in gnuplot {exit 0}]
} -body {
    set result [artery_with_path $folder:$::env(PATH) gmid chart --tables $gmid_cases --device sg13_lv_nmos --out $out]
    list [dict get $result status] [string match "error: gnuplot left no chart *" [dict get $result stderr]] \
        [glob -nocomplain -directory $out *.png]
} -result {1 1 {}}

finish
