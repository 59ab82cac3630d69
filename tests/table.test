source [file join [file dirname [file normalize [info script]]] support.tcl]

set fixture [file join $::cases gmid]

# SYNTHETIC TABLES
# Every column but gm/ID is a plane in VGS, VDS and VSB, so that linear
# interpolation is exact and the expected value is known. CURVES maps
# {vsb vds} to the gm/ID values along the VGS grid.
proc plane {column vgs vds vsb} {
    set index [lsearch -exact $::artery::gmid::columns $column]
    return [expr {$index * 1.0 + 2.0 * $vgs + 3.0 * $vds + 5.0 * $vsb}]
}

proc synthetic_table {folder curves {vgs_grid {0 0.1 0.2 0.3 0.4 0.5}} {l 0.13}} {
    set lines [list "# device: synthetic" "# corner: tt" "# finger_width_um: 5" [join $::artery::gmid::columns ,]]
    foreach key [lsort -dictionary [dict keys $curves]] {
        lassign $key vsb vds
        foreach vgs $vgs_grid gm_id [dict get $curves $key] {
            set row [list $l $vsb $vds $vgs]
            foreach column [lrange $::artery::gmid::columns 4 end] {
                if {$column eq "gm_id"} {
                    lappend row $gm_id
                } else {
                    lappend row [plane $column $vgs $vds $vsb]
                }
            }
            lappend lines [join $row ,]
        }
    }
    file mkdir $folder
    spill [file join $folder synthetic_tt.csv] [join $lines \n]\n
    ::artery::table::forget
    return $folder
}

proc lookup {folder column l vds vsb against value} {
    return [::artery::table::lookup $folder synthetic tt $column $l $vds $vsb $against $value]
}

# Four curves at VSB 0 and 0.2 and VDS 0.3 and 0.5, all falling in gm/ID
# from 30 to 5 after a peak at the second point.
set falling {20 30 25 15 8 5}
set square [synthetic_table [file join [scratch] square] [dict create \
    {0 0.3} $falling {0 0.5} $falling {0.2 0.3} $falling {0.2 0.5} $falling]]

# AGAINST VGS
test table-vgs-grid {a grid point gives the row's value} {
    format %.9g [lookup $square id_w 0.13 0.3 0 vgs 0.2]
} [format %.9g [plane id_w 0.2 0.3 0]]

test table-vgs-between {between grid points in VGS, VDS and VSB the planes come back exactly} {
    near [lookup $square cgs_w 0.13 0.41 0.07 vgs 0.37] [plane cgs_w 0.37 0.41 0.07] 1e-9
} 1

test table-vgs-fixture {a row of the real fixture comes back at its own VGS} {
    set rows [split [slurp [file join $fixture sg13_lv_nmos_tt.csv]] \n]
    set row [split [lindex [lsearch -all -inline -glob $rows {0.13,0.00000000e+00,3.00000000e-01,6.00000000e-01,*}] 0] ,]
    set value [::artery::table::lookup $fixture sg13_lv_nmos tt gm_w 0.13 0.3 0 vgs 0.6]
    expr {abs($value / [lindex $row 6] - 1) < 1e-9}
} 1

# AGAINST GM/ID
test table-gm-id-between {gm/ID between two points reads VGS linearly on the falling branch} {
    format %.6f [lookup $square vgs_v 0.13 0.3 0 gm_id 20]
} 0.250000

test table-gm-id-peak {the peak itself is in range and gives its VGS} {
    format %.6f [lookup $square vgs_v 0.13 0.5 0.2 gm_id 30]
} 0.100000

test table-gm-id-fixture {gm/ID of a fixture row gives back its VGS} {
    set gm_id [::artery::table::lookup $fixture sg13_lv_nmos tt gm_id 0.13 0.3 0 vgs 0.6]
    format %.6f [::artery::table::lookup $fixture sg13_lv_nmos tt vgs_v 0.13 0.3 0 gm_id $gm_id]
} 0.600000

# RANGE EDGES
# Each request just outside an edge fails and names the range.
foreach {name vds vsb against value expected} {
    vgs-low 0.3 0 vgs -0.001 {VGS -0.001 V is outside the range 0 to 0.5 V}
    vgs-high 0.3 0 vgs 0.501 {VGS 0.501 V is outside the range 0 to 0.5 V}
    vds-low 0.299 0 vgs 0.2 {VDS 0.299 V is outside the range 0.3 to 0.5 V}
    vds-high 0.501 0 vgs 0.2 {VDS 0.501 V is outside the range 0.3 to 0.5 V}
    vsb-low 0.3 -0.001 vgs 0.2 {VSB -0.001 V is outside the range 0 to 0.2 V}
    vsb-high 0.3 0.201 vgs 0.2 {VSB 0.201 V is outside the range 0 to 0.2 V}
    gm-id-high 0.3 0 gm_id 30.001 {gm/ID 30.001 /V is outside the range 5 to 30 /V}
    gm-id-low 0.3 0 gm_id 4.999 {gm/ID 4.999 /V is outside the range 5 to 30 /V}
} {
    test table-edge-$name "just past an edge: $expected" {
        set message [failure {lookup $square id_w 0.13 $vds $vsb $against $value}]
        string match "*$expected*" $message
    } 1
}

test table-edge-inside {just inside every edge the lookup answers} {
    list [expr {[lookup $square id_w 0.13 0.5 0.2 vgs 0.5] > 0}] \
        [expr {[lookup $square id_w 0.13 0.3 0 vgs 0] > 0}] \
        [format %.5f [lookup $square vgs_v 0.13 0.3 0 gm_id 5.001]]
} {1 1 0.49997}

test table-length-not-on-grid {an L that the table lacks fails and lists the table's L} {
    set message [failure {lookup $square id_w 0.14 0.3 0 vgs 0.2}]
    string match "*L 0.14 um is not in*which has L = 0.13 um*" $message
} 1

test table-unknown-column {an unknown column fails and lists the columns} {
    string match "no column ft; the columns are l_um, *" [failure {lookup $square ft 0.13 0.3 0 vgs 0.2}]
} 1

# GREATEST AND LEAST
# The branch starts at the greatest gm/ID, wherever it lies, and ends
# where gm/ID stops falling.
test table-branch-peak-early {a peak at the first point} {
    ::artery::table::branch [lmap value {30 20 10 5} {list 0.13 0 0.3 0 0 $value}]
} {0 3}

test table-branch-peak-late {a peak at the third point} {
    ::artery::table::branch [lmap value {5 10 30 20} {list 0.13 0 0.3 0 0 $value}]
} {2 3}

test table-branch-rises-again {the branch ends where gm/ID rises again} {
    ::artery::table::branch [lmap value {10 30 20 12 13 6} {list 0.13 0 0.3 0 0 $value}]
} {1 3}

# Neighbour curves with unequal ranges, in both orders: the range is the
# least of the greatest values and the greatest of the least.
set narrow {20 25 20 15 8 7}
set wide {20 30 25 15 8 5}
set narrow_low [synthetic_table [file join [scratch] narrow_low] [dict create \
    {0 0.3} $narrow {0 0.5} $wide {0.2 0.3} $wide {0.2 0.5} $wide]]
set narrow_high [synthetic_table [file join [scratch] narrow_high] [dict create \
    {0 0.3} $wide {0 0.5} $wide {0.2 0.3} $wide {0.2 0.5} $narrow]]

test table-range-narrow-first {the narrow curve below the request} {
    ::artery::table::forget
    ::artery::table::gm_id_range $narrow_low synthetic tt 0.13 0.4 0.1
} {7.0 25.0}

test table-range-narrow-last {the narrow curve above the request} {
    ::artery::table::forget
    ::artery::table::gm_id_range $narrow_high synthetic tt 0.13 0.4 0.1
} {7.0 25.0}

test table-range-on-grid {on a grid point only that curve counts} {
    ::artery::table::forget
    ::artery::table::gm_id_range $narrow_high synthetic tt 0.13 0.3 0
} {5.0 30.0}

test table-gm-id-outside-neighbour {a gm/ID inside one curve but outside its neighbour fails} {
    ::artery::table::forget
    string match "*gm/ID 27 /V is outside the range 7 to 25 /V*VSB 0 V, VDS 0.3 V*" \
        [failure {lookup $narrow_low vgs_v 0.13 0.4 0.1 gm_id 27}]
} 1

# GARBLED AND MISSING TABLES
proc garbled {name edit} {
    set folder [file join [scratch] $name]
    file mkdir $folder
    set lines [split [string trimright [slurp [file join $::square synthetic_tt.csv]] \n] \n]
    set lines [apply [list lines $edit] $lines]
    spill [file join $folder synthetic_tt.csv] [join $lines \n]\n
    ::artery::table::forget
    return [failure {lookup $folder id_w 0.13 0.3 0 vgs 0.2}]
}

test table-missing {a missing table fails and says how to build one} {
    ::artery::table::forget
    string match "*no such gm/ID table (build it with artery-match gmid)" \
        [failure {::artery::table::lookup [scratch] sg13_lv_nmos tt id_w 0.13 0.3 0 vgs 0.5}]
} 1

test table-garbled-word {a word in a number's place fails with its line} {
    string match "*line 6: not 20 plain numbers*" [garbled word {lset lines 5 [string map {0.13, 0.13,x} [lindex $lines 5]]; set lines}]
} 1

test table-garbled-nan {nan fails} {
    string match "*line 7: not 20 plain numbers*" [garbled nan {lset lines 6 [regsub {,[^,]+$} [lindex $lines 6] ,nan]; set lines}]
} 1

test table-garbled-short {a short row fails} {
    string match "*line 5: not 20 plain numbers*" [garbled short {lset lines 4 [regsub {,[^,]+$} [lindex $lines 4] {}]; set lines}]
} 1

test table-garbled-columns {a changed column line fails} {
    string match "*line 4: expected the column line*" [garbled columns {lset lines 3 [string map {gamma noise} [lindex $lines 3]]; set lines}]
} 1

test table-garbled-order {rows out of order fail} {
    string match "*line 6: rows must rise*" [garbled order {
        set swapped [lreplace $lines 4 5 [lindex $lines 5] [lindex $lines 4]]
        set swapped
    }]
} 1

test table-garbled-hole {a missing row leaves a curve with another VGS grid} {
    string match "*has another VGS grid*" [garbled hole {lreplace $lines 6 6}]
} 1

test table-garbled-header {a header without the device fails} {
    string match "*the header has no 'device:' line*" [garbled header {lreplace $lines 0 0}]
} 1

test table-garbled-empty {a table with no rows fails} {
    string match "*the table has no rows*" [garbled empty {lrange $lines 0 3}]
} 1

# COMMAND
test table-command {the lookup command prints each column} {
    set result [artery lookup --tables $fixture --device sg13_lv_nmos --corner tt --l 0.13 --vds 0.3 --vsb 0 --vgs 0.6 vgs_v gm_id]
    list [dict get $result status] [lindex [split [dict get $result stdout] \n] 0]
} {0 {vgs_v 0.6}}

test table-command-both {the command wants one of --gm-id and --vgs} {
    set result [artery lookup --tables $fixture --device sg13_lv_nmos --corner tt --l 0.13 --vds 0.3 --vgs 0.6 --gm-id 10 id_w]
    list [dict get $result status] [string match "*give one of --gm-id and --vgs*" [dict get $result stderr]]
} {1 1}

test table-command-outside {the command fails outside the table and names the range} {
    set result [artery lookup --tables $fixture --device sg13_lv_nmos --corner tt --l 0.13 --vds 0.7 --vgs 0.6 id_w]
    list [dict get $result status] [string match "*VDS 0.7 V is outside the range 0.05 to 0.6 V*" [dict get $result stderr]]
} {1 1}

finish
