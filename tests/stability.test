source [file join [file dirname [file normalize [info script]]] support.tcl]

set stability_cases [file join $::cases stability]

# Files of one case folder, with code 3 replaced when a stand-in is given.
proc case_files {name {code3 {}}} {
    set files {}
    foreach code {0 1 2 3 4 5 6 7} {
        set path [file join $::stability_cases $name sparam_code$code.txt]
        if {$code == 3 && $code3 ne ""} {
            set path [file join $::stability_cases $code3]
        }
        lappend files $path
    }
    return $files
}

# Figures as a dict, mu to six places.
proc least {arguments} {
    return [dict create {*}[::artery::measure::stability $arguments]]
}

# LEAST OVER CODES
# mu = 1 / |S22| in the generated two-ports, so each code's least is the
# value that the generator gave it: 0.999 at code 0 and 1 GHz in
# worst_first, 0.999 at code 7 and 8 GHz in worst_last.
test stability-worst-first {the least code comes first} {
    set figures [least [list [file join $stability_cases worst_first]]]
    list [dict get $figures mu_min] [dict get $figures mu_min_code] [dict get $figures mu_min_freq_ghz] \
        [dict get $figures mu_min_at_code1] [dict get $figures mu_min_at_code7] [dict get $figures stability_codes]
} {0.999000 0 1.000000 1.001000 1.060000 8}

test stability-worst-last {the least code comes last} {
    set figures [least [list [file join $stability_cases worst_last]]]
    list [dict get $figures mu_min] [dict get $figures mu_min_code] [dict get $figures mu_min_freq_ghz] \
        [dict get $figures mu_min_at_code0] [dict get $figures mu_min_at_code6] [dict get $figures stability_codes]
} {0.999000 7 8.000000 1.060000 1.001000 8}

test stability-file-list {files given one by one, in any order, read as the folder does} {
    set folder [least [list [file join $stability_cases worst_last]]]
    set listed [least [lreverse [case_files worst_last]]]
    expr {$folder eq $listed}
} 1

test stability-main {the command prints the figures and exits 0} {
    set result [artery measure stability [file join $stability_cases worst_first]]
    set figures [figures [dict get $result stdout]]
    list [dict get $result status] [dict get $figures mu_min] [dict get $figures mu_min_code] \
        [dict get $figures mu_min_freq_ghz] [dict get $result stderr]
} {0 0.999000 0 1.000000 {}}

# BAD INPUTS
test stability-missing-code {a folder without code 5 is an error naming the file} -setup {
    set folder [scratch]
    foreach path [case_files worst_first] {
        file copy $path $folder
    }
    file delete [file join $folder sparam_code5.txt]
} -body {
    set message [failure {least [list $folder]}]
    expr {$message eq "[file join $folder sparam_code5.txt]: no such S-parameter file, the sweep of trim code 5 is missing" ? "named" : $message}
} -result named

test stability-missing-code-main {a missing code gives an error line and exit 1} -setup {
    set folder [scratch]
    foreach path [lrange [case_files worst_first] 0 6] {
        file copy $path $folder
    }
} -body {
    set result [artery measure stability $folder]
    set expected "error: [file join $folder sparam_code7.txt]: no such S-parameter file, the sweep of trim code 7 is missing\n"
    list [dict get $result status] [expr {[dict get $result stdout] eq $expected ? "named" : [dict get $result stdout]}]
} -result {1 named}

test stability-garbled {a garbled number is an error naming file and line} -body {
    least [case_files worst_first garbled_code3.txt]
} -returnCodes error -result "[file join $stability_cases garbled_code3.txt]: line 22, S_1_1 real part: '1.00000000e-0l' is not a number"

test stability-garbled-main {a garbled file gives an error line and exit 1} {
    set result [artery measure stability {*}[case_files worst_first garbled_code3.txt]]
    list [dict get $result status] [string match "error: *garbled_code3.txt: line 22, *\n" [dict get $result stdout]]
} {1 1}

test stability-short {a sweep that stops at 4.8 GHz is an error naming the file} -body {
    least [case_files worst_first short_code3.txt]
} -returnCodes error -result "[file join $stability_cases short_code3.txt]: the sweep runs from 0.1 to 4.8 GHz, it must cover 0.1 to 10 GHz"

test stability-mismatched {a code swept at other frequencies is an error naming the file} -body {
    least [case_files worst_first mismatched_code3.txt]
} -returnCodes error -result "[file join $stability_cases mismatched_code3.txt]: a point at 6.05 GHz where [file join $stability_cases worst_first sparam_code0.txt] has 6 GHz, every code must be swept alike"

test stability-fewer {a code swept at fewer points is an error naming the file} -body {
    least [case_files worst_first fewer_code3.txt]
} -returnCodes error -result "[file join $stability_cases fewer_code3.txt]: 50 points, but 51 in [file join $stability_cases worst_first sparam_code0.txt], every code must be swept alike"

test stability-no-code-in-name {a file whose name carries no code is an error} -body {
    least [list [file join $::cases sparam good.txt]]
} -returnCodes error -match glob -result {*good.txt: the file name carries no trim code*}

test stability-code-twice {the same code twice is an error} -body {
    least [list [file join $stability_cases worst_first sparam_code3.txt] [file join $stability_cases garbled_code3.txt]]
} -returnCodes error -match glob -result {*garbled_code3.txt: code 3 is given twice, also as *sparam_code3.txt}

test stability-usage {no file gives an error line and exit 1} {
    set result [artery measure stability]
    list [dict get $result status] [string match "error: artery-match measure stability takes 1 or more operands, not 0 usage: *\n" [dict get $result stdout]]
} {1 1}

# BENCH DECK
# Each reset brings back signoff's .temp, so the loop gives the corner's
# temperature again, and every code is swept as the searched one is.
test stability-deck-loop {benches/sparam.sp sweeps eight codes as it sweeps the searched one} {
    set lines [lmap line [split [slurp [file join $::root benches sparam.sp]] \n] {string trim $line}]
    set sweeps [lsearch -all -inline -glob $lines {sp lin *}]
    set start [lsearch -exact $lines {foreach code 0 1 2 3 4 5 6 7}]
    set body [lrange $lines $start+1 [lsearch -start $start -exact $lines end]-1]
    set steps [lsearch -all -inline -regexp $body {^(alterparam|reset|option|op|sp|wrdata)\M}]
    list [llength $sweeps] [llength [lsort -unique $sweeps]] $steps
} [list 2 1 [list {alterparam trim_code = $code} reset {option temp = $corner_temp} op {sp lin 1981 0.1g 10g} \
    {wrdata sparam_code{$code}.txt S_1_1 S_2_1 S_1_2 S_2_2}]]

finish
