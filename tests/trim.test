source [file join [file dirname [file normalize [info script]]] support.tcl]

set trim_cases [file join $::cases trim]

# The case logs come from a deck whose ceiling is 7.0 mA.
proc check {log {ceiling 7.0}} {
    ::artery::measure::trim [file join $::trim_cases $log] $ceiling
}

# Writes the good log with some text replaced, and returns its path.
proc variant {name map} {
    set text [slurp [file join $::trim_cases good.txt]]
    set changed [string map $map $text]
    if {$changed eq $text} {
        return -code error "variant $name changes nothing"
    }
    return [spill [file join [scratch] $name.txt] $changed]
}

# GOOD SEARCH
test trim-good {a good search passes} {
    check good.txt
} {trim_steps 8 trim_search_ok 1}

test trim-good-main {a good search prints two figures and exits 0} {
    set result [artery measure trim [file join $trim_cases good.txt] --ceiling 7.0]
    list [dict get $result status] [dict get $result stdout] [dict get $result stderr]
} [list 0 "trim_steps = 8\ntrim_search_ok = 1\n" {}]

test trim-ceiling-spellings {the ceiling matches as a number, not as text} {
    list [check good.txt 7] [check good.txt 7.000] [check good.txt 7e0]
} {{trim_steps 8 trim_search_ok 1} {trim_steps 8 trim_search_ok 1} {trim_steps 8 trim_search_ok 1}}

test trim-other-lines {lines that do not begin with "search step:" are not steps} {
    set path [variant other_lines {"trim_code = 3" "trim_code = 3\nnote: search step: code 9 temp 85 vdd 0 idd_ma 1\n search step: code 3 temp 85 vdd 1.2 idd_ma 1\nsearch_ceiling is not a result line\ntrim_codes = 9"}]
    ::artery::measure::trim $path 7.0
} {trim_steps 8 trim_search_ok 1}

# R6 AND THE NOMINAL POINT
test trim-hot {steps at 85 C fail, naming code, temp and vdd} -body {
    check hot_85c.txt
} -returnCodes error -result "[file join $trim_cases hot_85c.txt]: 8 of 8 search steps did not run at 27 C and 1.2 V, the first is code 0 at 85 C and 1.2 V (line 10)"

test trim-hot-main {steps at 85 C give an error line and exit 1} {
    set result [artery measure trim [file join $trim_cases hot_85c.txt] --ceiling 7.0]
    list [dict get $result status] [string match "error: *code 0 at 85 C and 1.2 V*\n" [dict get $result stdout]]
} {1 1}

test trim-vdd {steps at 1.08 V fail, naming code, temp and vdd} -body {
    check vdd_1v08.txt
} -returnCodes error -result "[file join $trim_cases vdd_1v08.txt]: 8 of 8 search steps did not run at 27 C and 1.2 V, the first is code 0 at 27 C and 1.08 V (line 10)"

test trim-temp-edge {a step 0.02 C away from 27 C fails} -body {
    ::artery::measure::trim [variant temp_edge {"code 6 temp 27 " "code 6 temp 27.02 "}] 7.0
} -returnCodes error -match glob -result {*: 1 of 8 search steps did not run at 27 C and 1.2 V, the first is code 6 at 27.02 C and 1.2 V (line 16)}

test trim-vdd-edge {a step 2 uV away from 1.2 V fails} -body {
    ::artery::measure::trim [variant vdd_edge {"code 6 temp 27 vdd 1.2 " "code 6 temp 27 vdd 1.200002 "}] 7.0
} -returnCodes error -match glob -result {*: 1 of 8 search steps did not run at 27 C and 1.2 V, the first is code 6 at 27 C and 1.200002 V (line 16)}

# TARGET AND CHOICE
test trim-above-ceiling {no code under the ceiling says the target cannot be met} -body {
    check above_ceiling.txt
} -returnCodes error -result "[file join $trim_cases above_ceiling.txt]: no trim code meets the 7.0 mA target at 27 C and 1.2 V: the least current, 7.43 mA, is at code 7"

test trim-above-ceiling-main {no code under the ceiling gives an error line and exit 1} {
    set result [artery measure trim [file join $trim_cases above_ceiling.txt] --ceiling 7.0]
    list [dict get $result status] [dict get $result stdout]
} [list 1 "error: [file join $trim_cases above_ceiling.txt]: no trim code meets the 7.0 mA target at 27 C and 1.2 V: the least current, 7.43 mA, is at code 7\n"]

test trim-wrong-code {a trim_code that is not the largest current under the ceiling fails} -body {
    check wrong_code.txt
} -returnCodes error -result "[file join $trim_cases wrong_code.txt]: trim_code is 4 at 6.69 mA, but code 3 at 6.912 mA is the largest current at or under the 7.0 mA ceiling"

test trim-code-over-ceiling {a trim_code above the ceiling fails} -body {
    ::artery::measure::trim [variant over_ceiling {"trim_code = 3" "trim_code = 2"}] 7.0
} -returnCodes error -match glob -result {*: trim_code is 2 at 7.145 mA, but code 3 at 6.912 mA is the largest current at or under the 7.0 mA ceiling}

test trim-ceiling-mismatch {a ceiling other than the deck's fails} -body {
    check good.txt 6.5
} -returnCodes error -result "[file join $trim_cases good.txt]: the deck searched against a 7 mA ceiling, the check expects 6.5 mA"

test trim-ceiling-garbled {a garbled --ceiling fails} -body {
    check good.txt 7mA
} -returnCodes error -result {--ceiling: '7mA' is not a number}

test trim-ceiling-negative {a negative --ceiling fails} -body {
    check good.txt -7
} -returnCodes error -result {--ceiling -7 is not a positive current}

test trim-unknown-option {an unknown option gives a usage error and exit 1} {
    set result [artery measure trim [file join $trim_cases good.txt] --limit 7]
    list [dict get $result status] [string match "error: usage: *\n" [dict get $result stdout]]
} {1 1}

# STEP LINES
test trim-duplicate-code {a code searched twice fails} -body {
    check duplicate_code.txt
} -returnCodes error -result "[file join $trim_cases duplicate_code.txt]: code 3 is searched twice, on lines 13 and 18"

test trim-missing-code {a code not searched fails} -body {
    check missing_code.txt
} -returnCodes error -result "[file join $trim_cases missing_code.txt]: no search step for code 5, each of codes 0 to 7 must be searched once"

test trim-garbled-step {a garbled step line fails} -body {
    check garbled_step.txt
} -returnCodes error -result "[file join $trim_cases garbled_step.txt]: line 14: garbled search step 'search step: code 4 temp 27 vdd idd_ma 6.690', expected 'search step: code N temp T vdd V idd_ma I'"

test trim-nan-current {a NaN current fails} -body {
    check nan_current.txt
} -returnCodes error -result "[file join $trim_cases nan_current.txt]: line 12, idd_ma: 'nan' is not a number"

test trim-negative-current {a negative current fails} -body {
    check negative_current.txt
} -returnCodes error -result "[file join $trim_cases negative_current.txt]: code 0 draws -7.65 mA, a supply current must be positive"

test trim-code-out-of-range {code 8 is not a trim code} -body {
    ::artery::measure::trim [variant code_8 {"code 7 temp" "code 8 temp"}] 7.0
} -returnCodes error -match glob -result {*: line 17: code 8 is not a trim code 0 to 7}

test trim-code-not-whole {code 2.5 is not a trim code} -body {
    ::artery::measure::trim [variant code_half {"code 2.000000e+00 temp" "code 2.5 temp"}] 7.0
} -returnCodes error -match glob -result {*: line 12: code 2.5 is not a trim code 0 to 7}

test trim-no-steps {a log without steps fails} -body {
    check no_steps.txt
} -returnCodes error -result "[file join $trim_cases no_steps.txt]: no 'search step:' lines, the trim search did not run"

# RESULT LINES
test trim-missing-trim-code {a log without trim_code fails} -body {
    check missing_trim_code.txt
} -returnCodes error -result "[file join $trim_cases missing_trim_code.txt]: no 'trim_code = NUMBER' line after the search"

test trim-garbled-trim-code {a garbled trim_code fails} -body {
    check garbled_trim_code.txt
} -returnCodes error -result "[file join $trim_cases garbled_trim_code.txt]: line 19, trim_code: 'three' is not a number"

test trim-missing-ceiling {a log without search_ceiling_ma fails} -body {
    check missing_ceiling.txt
} -returnCodes error -result "[file join $trim_cases missing_ceiling.txt]: no 'search_ceiling_ma = NUMBER' line after the search"

test trim-trim-code-twice {trim_code printed twice fails} -body {
    ::artery::measure::trim [variant twice {"trim_code = 3" "trim_code = 3\ntrim_code = 4"}] 7.0
} -returnCodes error -match glob -result {*: line 20: trim_code is printed a second time}

test trim-trim-code-no-equals {a trim_code line without '=' fails} -body {
    ::artery::measure::trim [variant no_equals {"trim_code = 3" "trim_code 3"}] 7.0
} -returnCodes error -match glob -result {*: line 19: garbled line 'trim_code 3', expected 'trim_code = NUMBER'}

# PRODUCTION SEARCH DECK
# ngspice runs benches/trim_search.sp on a stand-in circuit at the ss_hot
# corner, 85 C and 1.08 V, and the checker reads the log as signoff would.
proc run_search {search} {
    set folder [scratch]
    file copy [file join $::cases trim stand_in.sp] $folder
    spill [file join $folder trim_search.sp] $search
    set here [pwd]
    cd $folder
    try {
        set result [run ngspice -b stand_in.sp]
    } finally {
        cd $here
    }
    if {[dict get $result status] != 0} {
        return -code error "ngspice failed: [dict get $result stderr]"
    }
    return [spill [file join $folder run.txt] [dict get $result stdout]]
}

proc deck_ceiling {search} {
    if {![regexp -line {^set search_ceiling_ma = (\S+)$} $search -> ceiling]} {
        return -code error "benches/trim_search.sp sets no search_ceiling_ma"
    }
    return $ceiling
}

set search [slurp [file join $::root benches trim_search.sp]]

# Options of the trim check in the op bench's post in signoff/lna.toml.
proc signoff_trim_options {} {
    set text [slurp [file join $::root signoff lna.toml]]
    foreach block [lrange [split [string map {[[bench]] \x01} $text] \x01] 1 end] {
        if {[regexp -line {^name = "op"$} $block] && [regexp -line {^post = "(.*)"$} $block -> post]} {
            if {![regexp {measure trim \S+((?: --\S+ [^ &;|]+)*)} $post -> options]} {
                return -code error "the op post '$post' runs no trim check"
            }
            return [string trim $options]
        }
    }
    return -code error "signoff/lna.toml has no op bench with a post"
}

test trim-deck-signoff {the search deck passes the trim check of the op bench in signoff/lna.toml} {
    set result [artery measure trim [run_search $search] {*}[signoff_trim_options]]
    list [dict get $result status] [dict get $result stdout]
} [list 0 "trim_steps = 8\ntrim_search_ok = 1\n"]

test trim-deck-own-ceiling {the search deck passes the check against its own ceiling} {
    ::artery::measure::trim [run_search $search] [deck_ceiling $search]
} {trim_steps 8 trim_search_ok 1}

# R6 again, with ngspice: without the temperature after each reset, the
# steps run at the corner's 85 C.
test trim-deck-reset-hot {the search deck without option temp = 27 fails at 85 C} -body {
    set hot [regsub -all -line {^\s*option temp = 27\s*$} $search {}]
    if {$hot eq $search} {
        error "benches/trim_search.sp has no 'option temp = 27' line"
    }
    ::artery::measure::trim [run_search $hot] [deck_ceiling $search]
} -returnCodes error -match glob -result {*run.txt: 8 of 8 search steps did not run at 27 C and 1.2 V, the first is code 0 at 85 C and 1.2 V (line *)}

test trim-no-ceiling {the check needs the ceiling} {
    set result [artery measure trim [file join $trim_cases good.txt]]
    list [dict get $result status] [string match "error: usage:*--ceiling MA*" [dict get $result stdout]]
} {1 1}

# LOG FILE
test trim-missing-log {a missing log fails, naming it} {
    set path [file join $trim_cases nosuch.txt]
    set result [artery measure trim $path --ceiling 7.0]
    list [dict get $result status] [dict get $result stdout]
} [list 1 "error: [file join $trim_cases nosuch.txt]: no such log\n"]

finish
