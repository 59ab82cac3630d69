source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::artery::measure::worst_in_band ::artery::measure::mu ::artery::measure::zin \
    ::artery::measure::interpolate ::artery::measure::read_sparam

set sparam_cases [file join $::cases sparam]

proc worst {points pick} {
    lassign [worst_in_band $points 1.8e9 2.2e9 $pick] value frequency
    return [list [format %g $value] [format %.9g $frequency]]
}

# WORST IN BAND
test worst-max-first {the greatest value comes first} {
    worst {{1.85e9 -11} {1.9e9 -14} {2.0e9 -18} {2.1e9 -16}} max
} {-11 1.85e+09}

test worst-max-last {the greatest value comes last} {
    worst {{1.85e9 -18} {1.9e9 -16} {2.0e9 -14} {2.1e9 -11}} max
} {-11 2.1e+09}

test worst-min-first {the least value comes first} {
    worst {{1.85e9 9} {1.9e9 12} {2.0e9 14} {2.1e9 13}} min
} {9 1.85e+09}

test worst-min-last {the least value comes last} {
    worst {{1.85e9 14} {1.9e9 13} {2.0e9 12} {2.1e9 9}} min
} {9 2.1e+09}

test worst-max-low-edge {a worst point exactly at 1.8 GHz counts} {
    worst {{1.79e9 -30} {1.8e9 -9} {2.0e9 -15} {2.2e9 -12}} max
} {-9 1.8e+09}

test worst-max-high-edge {a worst point exactly at 2.2 GHz counts} {
    worst {{1.8e9 -12} {2.0e9 -15} {2.2e9 -9} {2.21e9 -30}} max
} {-9 2.2e+09}

test worst-min-low-edge {a worst point exactly at 1.8 GHz counts} {
    worst {{1.8e9 8} {2.0e9 12} {2.2e9 10}} min
} {8 1.8e+09}

test worst-min-high-edge {a worst point exactly at 2.2 GHz counts} {
    worst {{1.8e9 10} {2.0e9 12} {2.2e9 8}} min
} {8 2.2e+09}

test worst-max-outside {worse points at 1.795 GHz, 2.205 GHz and 1.8 GHz less 2 kHz do not count} {
    worst {{1.795e9 -1} {1.799998e9 -2} {1.8e9 -12} {2.0e9 -10} {2.2e9 -14} {2.205e9 -3}} max
} {-10 2e+09}

test worst-min-outside {worse points at 1.795 GHz, 2.205 GHz and 1.8 GHz less 2 kHz do not count} {
    worst {{1.795e9 1} {1.799998e9 2} {1.8e9 12} {2.0e9 10} {2.2e9 14} {2.205e9 3}} min
} {10 2e+09}

test worst-edge-tolerance {points within 1 kHz outside the edges count} {
    list [worst {{1.799999999999e9 -5} {2.0e9 -10}} max] [worst {{2.0e9 10} {2.2000009e9 5}} min]
} {{-5 1.8e+09} {5 2.2000009e+09}}

test worst-empty-band {no point in the band is an error} -body {
    worst {{1.7e9 -10} {1.795e9 -11} {2.205e9 -12}} max
} -returnCodes error -result {no points between 1.8 and 2.2 GHz}

test worst-no-points {an empty list is an error} -body {
    worst {} min
} -returnCodes error -result {no points between 1.8 and 2.2 GHz}

test worst-garbled-value {a garbled value is an error} -body {
    worst {{1.9e9 -10} {2.0e9 -1O.5}} max
} -returnCodes error -match glob -result {*'-1O.5' is not a number}

test worst-nan-value {a NaN is an error, not a value} -body {
    worst {{1.9e9 -10} {2.0e9 NaN}} max
} -returnCodes error -match glob -result {*'NaN' is not a number}

test worst-garbled-point {a point that is not a pair is an error} -body {
    worst {{1.9e9 -10} {2.0e9}} max
} -returnCodes error -match glob -result {*not a pair*}

test worst-bad-pick {pick is max or min} -body {
    worst {{1.9e9 -10}} worst
} -returnCodes error -result {pick must be max or min, not 'worst'}

# STABILITY FACTOR
# S11 = 0.5, S21 = 2, S12 = 0.1, S22 = 0.3, all real
# D = 0.5 * 0.3 - 0.1 * 2 = -0.05
# |S22 - D conj(S11)| = |0.3 + 0.025| = 0.325, |S12 S21| = 0.2
# mu = (1 - 0.25) / (0.325 + 0.2) = 0.75 / 0.525 = 1.428571
test mu-real {mu of a real two-port against the hand value} {
    format %.6f [mu {0.5 0} {2 0} {0.1 0} {0.3 0}]
} 1.428571

# Same two-port seen from port 2: S11 = 0.3, S21 = 0.1, S12 = 2, S22 = 0.5
# |S22 - D conj(S11)| = |0.5 + 0.015| = 0.515
# mu = (1 - 0.09) / (0.515 + 0.2) = 0.91 / 0.715 = 1.272727
test mu-ports-swapped {mu is not symmetric in the ports} {
    format %.6f [mu {0.3 0} {0.1 0} {2 0} {0.5 0}]
} 1.272727

# S11 = 0.3 + j0.4, S21 = j2, S12 = 0.1, S22 = 0.2 - j0.1
# S11 S22 = 0.06 + 0.04 + j(0.08 - 0.03) = 0.10 + j0.05, S12 S21 = j0.2
# D = 0.10 - j0.15, conj(S11) = 0.3 - j0.4
# D conj(S11) = 0.03 - 0.06 - j(0.04 + 0.045) = -0.03 - j0.085
# S22 - D conj(S11) = 0.23 - j0.015, magnitude sqrt(0.053125) = 0.230489
# mu = (1 - 0.25) / (0.230489 + 0.2) = 1.742206
test mu-complex {mu of a complex two-port against the hand value} {
    format %.6f [mu {0.3 0.4} {0 2} {0.1 0} {0.2 -0.1}]
} 1.742206

test mu-unbounded {a zero denominator is an error} -body {
    mu {0 0} {0 0} {0 0} {0 0}
} -returnCodes error -result {mu is unbounded, its denominator is zero}

test mu-garbled {a garbled S-parameter is an error} -body {
    mu {0.5 0} {2} {0.1 0} {0.3 0}
} -returnCodes error -match glob -result {S21: *not a complex number*}

# INPUT IMPEDANCE
proc impedance {s11} {
    lmap part [zin $s11] {format %.6f $part}
}

test zin-matched {S11 = 0 gives 50 ohm} {
    impedance {0 0}
} {50.000000 0.000000}

# 50 (1 + 0.2) / (1 - 0.2) = 75
test zin-real {S11 = 0.2 gives 75 ohm} {
    impedance {0.2 0}
} {75.000000 0.000000}

# 50 (1 + j0.5) / (1 - j0.5) = 50 (1 + j0.5)^2 / 1.25 = 50 (0.75 + j) / 1.25 = 30 + j40
test zin-complex {S11 = j0.5 gives 30 + j40 ohm} {
    impedance {0 0.5}
} {30.000000 40.000000}

test zin-short {S11 = -1 gives 0 ohm} {
    impedance {-1 0}
} {0.000000 0.000000}

test zin-open {S11 = 1 is an error} -body {
    zin {1 0}
} -returnCodes error -result {S11 is exactly 1, Zin is unbounded}

# INTERPOLATION
set line {{1e9 {0.0 0.0}} {2e9 {1.0 -2.0}} {3e9 {0.5 0.5}}}

test interpolate-between {halfway values lie on the line between the points} {
    list [interpolate $line 1.25e9] [interpolate $line 2.5e9]
} {{0.25 -0.5} {0.75 -0.75}}

test interpolate-grid {a grid point gives its own value exactly} {
    list [interpolate {{1e9 {0.1 0.7}} {1.1e9 {0.3 0.9}} {1.2e9 {0.2 0.8}}} 1.1e9] [interpolate $line 3e9] [interpolate $line 1e9]
} {{0.3 0.9} {0.5 0.5} {0.0 0.0}}

test interpolate-below {a frequency below the sweep is an error} -body {
    interpolate $line 0.9e9
} -returnCodes error -result {0.9 GHz is outside the sweep from 1 to 3 GHz}

test interpolate-above {a frequency above the sweep is an error} -body {
    interpolate $line 3.1e9
} -returnCodes error -result {3.1 GHz is outside the sweep from 1 to 3 GHz}

test interpolate-empty {no points is an error} -body {
    interpolate {} 1e9
} -returnCodes error -result {no points to interpolate}

# FILE READER
test read-good {the good file reads into 180 rows} {
    set table [read_sparam [file join $sparam_cases good.txt]]
    list [llength [dict get $table frequency]] [lindex [dict get $table frequency] 0] \
        [lindex [dict get $table S_1_1] 0] [lindex [dict get $table S_2_2] end]
} {180 100000000.0 {0.235 -0.02} {0.45 0.0}}

test read-reordered {columns are found by name, not by position} {
    expr {[read_sparam [file join $sparam_cases good.txt]] eq [read_sparam [file join $sparam_cases reordered.txt]]}
} 1

test read-missing-file {a missing file is an error naming it} -body {
    read_sparam [file join $sparam_cases nosuch.txt]
} -returnCodes error -result "[file join $sparam_cases nosuch.txt]: no such S-parameter file"

test read-garbled-row {a garbled number is an error naming file, line and column} -body {
    read_sparam [file join $sparam_cases garbled_row.txt]
} -returnCodes error -result "[file join $sparam_cases garbled_row.txt]: line 42, S_2_2 real part: '3.55000000e-0l' is not a number"

test read-nan-row {a NaN is an error} -body {
    read_sparam [file join $sparam_cases nan_row.txt]
} -returnCodes error -result "[file join $sparam_cases nan_row.txt]: line 42, S_2_1 real part: 'nan' is not a number"

test read-short-row {a row of 8 numbers is an error} -body {
    read_sparam [file join $sparam_cases short_row.txt]
} -returnCodes error -result "[file join $sparam_cases short_row.txt]: line 42 has 8 fields, expected 9 as in the header"

test read-missing-column {a header without S_1_2 is an error} -body {
    read_sparam [file join $sparam_cases missing_column.txt]
} -returnCodes error -result "[file join $sparam_cases missing_column.txt]: the header has no S_1_2 column"

test read-header-only {a header without rows is an error} -body {
    read_sparam [file join $sparam_cases header_only.txt]
} -returnCodes error -result "[file join $sparam_cases header_only.txt]: no data rows below the header"

test read-single-column {a complex vector with one column is an error} -body {
    set path [spill [file join [scratch] single.txt] " frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_2_2 S_2_2\n 1e8 0 0 0 0 0 0 0\n"]
    read_sparam $path
} -returnCodes error -match glob -result {*: the header has S_1_2 in columns 6, expected two neighbouring columns (real and imaginary)}

test read-no-header {rows without a header are an error} -body {
    set path [spill [file join [scratch] bare.txt] " 1.0e8 0.1 0 2 0 0 0 0.3 0\n"]
    read_sparam $path
} -returnCodes error -match glob -result {*: line 1: '1.0e8 0.1 0 2 0 0 0 0.3 0' is not a header of vector names}

test read-empty {an empty file is an error} -body {
    read_sparam [spill [file join [scratch] empty.txt] ""]
} -returnCodes error -match glob -result {*empty.txt: empty file, no header line}

# MEASURE SPARAM COMMAND
# Expected figures of tests/cases/sparam/good.txt, from the model in its generator
#   S11 at 2.2 GHz = 0.075 - j0.02, 20 log10(0.077621) = -22.200429 dB
#   S21 at 1.8 GHz = 4 / 1.0625 = 3.764706, 20 log10 = 11.514621 dB
#   S11 at 1.99 GHz = 0.054 - j0.02, Zin = 50 (0.996684 - j0.04) / 0.895316
#   S11 at 2.1 GHz = 0.065 - j0.02, Zin = 50 (0.995375 - j0.04) / 0.874625
#   S12 = 0 gives mu = 1 / |S22|, least at 10 GHz where S22 = 0.45
set good_figures {
    s11_max_db -22.200429 s11_max_freq_ghz 2.2 s21_min_db 11.514621 s21_min_freq_ghz 1.8
    zin_1g99_re_ohm 55.661018 zin_1g99_im_ohm -2.233848 zin_2g1_re_ohm 56.902958 zin_2g1_im_ohm -2.286694
    mu_searched_min 2.222222 mu_searched_min_freq_ghz 10.0 band_points 81
}

proc compare_figures {printed expected} {
    set figures [figures $printed]
    set problems {}
    if {[dict keys $figures] ne [dict keys $expected]} {
        lappend problems "names [dict keys $figures]"
    }
    dict for {name value} $expected {
        if {![dict exists $figures $name] || ![near [dict get $figures $name] $value 2e-6]} {
            lappend problems "$name = [expr {[dict exists $figures $name] ? [dict get $figures $name] : {missing}}], expected $value"
        }
    }
    return $problems
}

test main-good {the good file gives the hand figures and exit 0} {
    set result [artery measure sparam [file join $sparam_cases good.txt]]
    list [dict get $result status] [compare_figures [dict get $result stdout] $good_figures] [dict get $result stderr]
} {0 {} {}}

test main-reordered {reordered columns give the same figures} {
    set good [artery measure sparam [file join $sparam_cases good.txt]]
    set reordered [artery measure sparam [file join $sparam_cases reordered.txt]]
    list [dict get $reordered status] [expr {[dict get $good stdout] eq [dict get $reordered stdout]}]
} {0 1}

foreach {case message} {
    nosuch.txt {no such S-parameter file}
    garbled_row.txt {line 42, S_2_2 real part: '3.55000000e-0l' is not a number}
    nan_row.txt {line 42, S_2_1 real part: 'nan' is not a number}
    short_row.txt {line 42 has 8 fields, expected 9 as in the header}
    missing_column.txt {the header has no S_1_2 column}
    header_only.txt {no data rows below the header}
    not_increasing.txt {frequencies do not increase strictly, 1.9 GHz follows 1.905 GHz}
    stops_5g.txt {the sweep runs from 0.1 to 5 GHz, it must cover 0.1 to 10 GHz}
    starts_500m.txt {the sweep runs from 0.5 to 10 GHz, it must cover 0.1 to 10 GHz}
    band_80.txt {only 80 points fall between 1.8 and 2.2 GHz, at least 81 are needed}
} {
    set name [file rootname $case]
    test main-fails-$name "$case gives one error line on stdout and exit 1" {
        set path [file join $sparam_cases $case]
        set result [artery measure sparam $path]
        list [dict get $result status] [dict get $result stdout] [string match "error: *" [dict get $result stderr]]
    } [list 1 "error: [file join $sparam_cases $case]: $message\n" 1]
}

test main-usage {a missing file argument gives an error line and exit 1} {
    set result [artery measure sparam]
    list [dict get $result status] [string match "error: artery-match measure sparam takes 1 operand, not 0 usage: *\n" [dict get $result stdout]]
} {1 1}

test main-unknown-kind {an unknown measurement gives an error line and exit 1} {
    set result [artery measure nokind]
    list [dict get $result status] [string match "error: unknown measurement 'nokind' usage: *\n" [dict get $result stdout]]
} {1 1}

test main-in-process {main prints the error line on stdout and raises} -body {
    ::artery::measure::main [list sparam [file join $sparam_cases nosuch.txt]]
} -returnCodes error -match glob -output "error: [file join $sparam_cases nosuch.txt]: no such S-parameter file\n" -result {*no such S-parameter file}

# NGSPICE OUTPUT
# ngspice writes the file from a passive two-port, 20 ohm in series, 1 pF
# to ground, 30 ohm in series into port 2. Zin = 20 + 80 || 1/(jwC), which
# is 59.988678 - j39.999998 ohm at 1.99 GHz and 57.838676 - j39.941566 ohm
# at 2.1 GHz. A passive two-port has mu of at least 1.
test ngspice-passive {the reader takes a file written by ngspice itself} -setup {
    set folder [scratch]
    file copy [file join $sparam_cases passive.sp] $folder
    set here [pwd]
    cd $folder
} -body {
    set ngspice [run ngspice -b passive.sp]
    set result [artery measure sparam [file join $folder sparam.txt]]
    set figures [figures [dict get $result stdout]]
    list [dict get $ngspice status] [dict get $result status] \
        [near [dict get $figures zin_1g99_re_ohm] 59.988678 1e-4] [near [dict get $figures zin_1g99_im_ohm] -39.999998 1e-4] \
        [near [dict get $figures zin_2g1_re_ohm] 57.838676 1e-4] [near [dict get $figures zin_2g1_im_ohm] -39.941566 1e-4] \
        [expr {[dict get $figures mu_searched_min] >= 1.0}] [dict get $figures band_points]
} -cleanup {
    cd $here
} -result {0 0 1 1 1 1 1 81}

finish
