source [file join [file dirname [file normalize [info script]]] support.tcl]

set trim_cases [file join $::cases trim]
set sizing_path [file join $::root designs lna sizing.tcl]

# SIZING WITH A GIVEN CEILING
# The design's sizing with its ceiling line replaced, so that the other keys
# follow the design. An empty line drops the key.
proc sizing_line {name line} {
    set text [slurp $::sizing_path]
    if {![regsub -line {^set search_ceiling_ma [^\n]*$} $text $line text]} {
        return -code error "the sizing has no line for search_ceiling_ma"
    }
    return [spill [file join [scratch] $name.tcl] $text]
}

proc sizing_with {ceiling} {
    return [sizing_line ceiling_$ceiling "set search_ceiling_ma $ceiling"]
}

# The case logs come from a deck whose ceiling is 7 mA.
set sizing_7 [sizing_with 7.0]

proc check {log {sizing {}}} {
    if {$sizing eq ""} {
        set sizing $::sizing_7
    }
    ::artery::measure::trim [file join $::trim_cases $log] $sizing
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
    set result [artery measure trim [file join $trim_cases good.txt] --sizing $sizing_7]
    list [dict get $result status] [dict get $result stdout] [dict get $result stderr]
} [list 0 "trim_steps = 8\ntrim_search_ok = 1\n" {}]

test trim-ceiling-spellings {the ceiling matches as a number, not as text} {
    list [check good.txt [sizing_with 7]] [check good.txt [sizing_with 7.000]] [check good.txt [sizing_with 7e0]]
} {{trim_steps 8 trim_search_ok 1} {trim_steps 8 trim_search_ok 1} {trim_steps 8 trim_search_ok 1}}

test trim-other-lines {lines that do not begin with "search step:" are not steps} {
    set path [variant other_lines {"trim_code = 3" "trim_code = 3\nnote: search step: code 9 temp 85 vdd 0 idd_ma 1\n search step: code 3 temp 85 vdd 1.2 idd_ma 1\nsearch_ceiling is not a result line\ntrim_codes = 9"}]
    ::artery::measure::trim $path $sizing_7
} {trim_steps 8 trim_search_ok 1}

# R6 AND THE NOMINAL POINT
test trim-hot {steps at 85 C fail, naming code, temp and vdd} -body {
    check hot_85c.txt
} -returnCodes error -result "[file join $trim_cases hot_85c.txt]: 8 of 8 search steps did not run at 27 C and 1.2 V, the first is code 0 at 85 C and 1.2 V (line 10)"

test trim-hot-main {steps at 85 C give an error line and exit 1} {
    set result [artery measure trim [file join $trim_cases hot_85c.txt] --sizing $sizing_7]
    list [dict get $result status] [string match "error: *code 0 at 85 C and 1.2 V*\n" [dict get $result stdout]]
} {1 1}

test trim-vdd {steps at 1.08 V fail, naming code, temp and vdd} -body {
    check vdd_1v08.txt
} -returnCodes error -result "[file join $trim_cases vdd_1v08.txt]: 8 of 8 search steps did not run at 27 C and 1.2 V, the first is code 0 at 27 C and 1.08 V (line 10)"

test trim-temp-edge {a step 0.02 C away from 27 C fails} -body {
    ::artery::measure::trim [variant temp_edge {"code 6 temp 27 " "code 6 temp 27.02 "}] $sizing_7
} -returnCodes error -match glob -result {*: 1 of 8 search steps did not run at 27 C and 1.2 V, the first is code 6 at 27.02 C and 1.2 V (line 16)}

test trim-vdd-edge {a step 2 uV away from 1.2 V fails} -body {
    ::artery::measure::trim [variant vdd_edge {"code 6 temp 27 vdd 1.2 " "code 6 temp 27 vdd 1.200002 "}] $sizing_7
} -returnCodes error -match glob -result {*: 1 of 8 search steps did not run at 27 C and 1.2 V, the first is code 6 at 27 C and 1.200002 V (line 16)}

# TARGET AND CHOICE
test trim-above-ceiling {no code under the ceiling says the target cannot be met} -body {
    check above_ceiling.txt
} -returnCodes error -result "[file join $trim_cases above_ceiling.txt]: no trim code meets the 7 mA target at 27 C and 1.2 V: the least current, 7.43 mA, is at code 7"

test trim-above-ceiling-main {no code under the ceiling gives an error line and exit 1} {
    set result [artery measure trim [file join $trim_cases above_ceiling.txt] --sizing $sizing_7]
    list [dict get $result status] [dict get $result stdout]
} [list 1 "error: [file join $trim_cases above_ceiling.txt]: no trim code meets the 7 mA target at 27 C and 1.2 V: the least current, 7.43 mA, is at code 7\n"]

test trim-wrong-code {a trim_code that is not the largest current under the ceiling fails} -body {
    check wrong_code.txt
} -returnCodes error -result "[file join $trim_cases wrong_code.txt]: trim_code is 4 at 6.69 mA, but code 3 at 6.912 mA is the largest current at or under the 7 mA ceiling"

test trim-code-over-ceiling {a trim_code above the ceiling fails} -body {
    ::artery::measure::trim [variant over_ceiling {"trim_code = 3" "trim_code = 2"}] $sizing_7
} -returnCodes error -match glob -result {*: trim_code is 2 at 7.145 mA, but code 3 at 6.912 mA is the largest current at or under the 7 mA ceiling}

# CEILING FROM THE SIZING
test trim-ceiling-mismatch {a sizing ceiling other than the deck's fails} -body {
    check good.txt [sizing_with 6.5]
} -returnCodes error -match glob -result "[file join $trim_cases good.txt]: the deck searched against a 7 mA ceiling, but *ceiling_6.5.tcl gives 6.5 mA"

test trim-ceiling-just-above {a sizing ceiling 10 nA above the deck's fails} -body {
    check good.txt [sizing_with 7.00001]
} -returnCodes error -match glob -result "*: the deck searched against a 7 mA ceiling, but *ceiling_7.00001.tcl gives 7.00001 mA"

test trim-ceiling-just-below {a sizing ceiling 10 nA below the deck's fails} -body {
    check good.txt [sizing_with 6.99999]
} -returnCodes error -match glob -result "*: the deck searched against a 7 mA ceiling, but *ceiling_6.99999.tcl gives 6.99999 mA"

test trim-ceiling-mismatch-main {a sizing ceiling other than the deck's gives an error line and exit 1} {
    set result [artery measure trim [file join $trim_cases good.txt] --sizing [sizing_with 6.5]]
    list [dict get $result status] [string match "error: *the deck searched against a 7 mA ceiling, but *ceiling_6.5.tcl gives 6.5 mA\n" [dict get $result stdout]]
} {1 1}

test trim-sizing-garbled {a garbled ceiling in the sizing fails} -body {
    check good.txt [sizing_line garbled "set search_ceiling_ma 7mA"]
} -returnCodes error -match glob -result "*garbled.tcl: line *: garbled line 'set search_ceiling_ma 7mA', expected 'set NAME NUMBER'"

test trim-sizing-negative {a negative ceiling in the sizing fails} -body {
    check good.txt [sizing_line negative "set search_ceiling_ma -7"]
} -returnCodes error -match glob -result "*negative.tcl: search_ceiling_ma = -7 is not positive"

test trim-sizing-no-ceiling {a sizing without the ceiling fails} -body {
    check good.txt [sizing_line no_ceiling ""]
} -returnCodes error -match glob -result "*no_ceiling.tcl: missing key search_ceiling_ma"

test trim-sizing-missing {a missing sizing file fails, naming it} {
    set path [file join $trim_cases nosuch.tcl]
    set result [artery measure trim [file join $trim_cases good.txt] --sizing $path]
    list [dict get $result status] [dict get $result stdout]
} [list 1 "error: [file join $trim_cases nosuch.tcl]: no such sizing file\n"]

test trim-old-ceiling-option {the old --ceiling option gives a usage error and exit 1} {
    set result [artery measure trim [file join $trim_cases good.txt] --ceiling 7]
    list [dict get $result status] [string match "error: unknown option --ceiling usage: *--sizing FILE*\n" [dict get $result stdout]]
} {1 1}

test trim-unknown-option {an unknown option gives a usage error and exit 1} {
    set result [artery measure trim [file join $trim_cases good.txt] --limit 7]
    list [dict get $result status] [string match "error: unknown option --limit usage: *\n" [dict get $result stdout]]
} {1 1}

test trim-extra-argument {an argument after the sizing gives a usage error and exit 1} {
    set result [artery measure trim [file join $trim_cases good.txt] --sizing $sizing_7 7]
    list [dict get $result status] [string match "error: artery-match measure trim takes 1 operand, not 2 usage: *\n" [dict get $result stdout]]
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
    ::artery::measure::trim [variant code_8 {"code 7 temp" "code 8 temp"}] $sizing_7
} -returnCodes error -match glob -result {*: line 17: code 8 is not a trim code 0 to 7}

test trim-code-not-whole {code 2.5 is not a trim code} -body {
    ::artery::measure::trim [variant code_half {"code 2.000000e+00 temp" "code 2.5 temp"}] $sizing_7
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
    ::artery::measure::trim [variant twice {"trim_code = 3" "trim_code = 3\ntrim_code = 4"}] $sizing_7
} -returnCodes error -match glob -result {*: line 20: trim_code is printed a second time}

test trim-trim-code-no-equals {a trim_code line without '=' fails} -body {
    ::artery::measure::trim [variant no_equals {"trim_code = 3" "trim_code 3"}] $sizing_7
} -returnCodes error -match glob -result {*: line 19: garbled line 'trim_code 3', expected 'trim_code = NUMBER'}

# PRODUCTION SEARCH DECK
# ngspice runs benches/trim_search.sp on a stand-in circuit at the ss_hot
# corner, 85 C and 1.08 V, and the checker reads the log as signoff would.
# The ceiling reaches the deck through bench parameters (sizing.sp) that
# the netlist writer made from a sizing. The stand-in's top current is
# 0.65 mA above the ceiling, so code 3 is the right choice.
proc run_search {search bench_parameters ceiling} {
    set folder [scratch]
    set stand_in [slurp [file join $::cases trim stand_in.sp]]
    set top [format %.6g [expr {$ceiling + 0.65}]]
    if {![regsub -line {^\.param top_ma=.*$} $stand_in ".param top_ma=$top" stand_in]} {
        return -code error "stand_in.sp has no top_ma"
    }
    spill [file join $folder stand_in.sp] $stand_in
    file copy $bench_parameters [file join $folder sizing.sp]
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

# Bench parameters written by the netlist writer from a sizing.
proc bench_parameters {sizing} {
    set folder [scratch]
    set result [artery netlist --sizing $sizing --cell [file join $folder lna_core.spice] --bench [file join $folder sizing.sp]]
    if {[dict get $result status] != 0} {
        return -code error "artery-match netlist failed: [dict get $result stderr]"
    }
    return [file join $folder sizing.sp]
}

set search [slurp [file join $::root benches trim_search.sp]]
set parameters_7 [bench_parameters $sizing_7]

# Options of the trim check in the op bench's post in signoff/lna.toml.
# Paths in them are relative to the project's root.
proc signoff_trim_options {} {
    set text [slurp [file join $::root signoff lna.toml]]
    foreach block [lrange [split [string map {[[bench]] \x01} $text] \x01] 1 end] {
        if {[regexp -line {^name = "op"$} $block] && [regexp -line {^post = "(.*)"$} $block -> post]} {
            if {![regexp {measure trim \S+ --sizing ([^ &;|]+)} $post -> sizing]} {
                return -code error "the op post '$post' runs no trim check with --sizing"
            }
            return [list --sizing [file join $::root $sizing]]
        }
    }
    return -code error "signoff/lna.toml has no op bench with a post"
}

# The committed bench parameters and the design's sizing, as signoff runs them.
test trim-deck-signoff {the search deck with the committed sizing.sp passes the trim check of the op bench in signoff/lna.toml} {
    set options [signoff_trim_options]
    set ceiling [dict get [::artery::sizing::read [lindex $options 1]] search_ceiling_ma]
    set log [run_search $search [file join $::root benches sizing.sp] $ceiling]
    set result [artery measure trim $log {*}$options]
    list [dict get $result status] [dict get $result stdout]
} [list 0 "trim_steps = 8\ntrim_search_ok = 1\n"]

test trim-deck-own-ceiling {the search deck picks code 3 against a 7 mA sizing} {
    set log [run_search $search $parameters_7 7.0]
    list [::artery::measure::trim $log $sizing_7] [regexp -line {^trim_code = 3$} [slurp $log]]
} {{trim_steps 8 trim_search_ok 1} 1}

test trim-deck-other-sizing {a log searched against 7 mA fails the check of a 6.5 mA sizing} -body {
    ::artery::measure::trim [run_search $search $parameters_7 7.0] [sizing_with 6.5]
} -returnCodes error -match glob -result {*run.txt: the deck searched against a 7 mA ceiling, but *ceiling_6.5.tcl gives 6.5 mA}

# R6 again, with ngspice: without the temperature after each reset, the
# steps run at the corner's 85 C.
test trim-deck-reset-hot {the search deck without option temp = 27 fails at 85 C} -body {
    set hot [regsub -all -line {^\s*option temp = 27\s*$} $search {}]
    if {$hot eq $search} {
        error "benches/trim_search.sp has no 'option temp = 27' line"
    }
    ::artery::measure::trim [run_search $hot $parameters_7 7.0] $sizing_7
} -returnCodes error -match glob -result {*run.txt: 8 of 8 search steps did not run at 27 C and 1.2 V, the first is code 0 at 85 C and 1.2 V (line *)}

test trim-no-sizing {the check needs the sizing} {
    set result [artery measure trim [file join $trim_cases good.txt]]
    list [dict get $result status] [string match "error: measure trim: --sizing is required usage:*--sizing FILE*" [dict get $result stdout]]
} {1 1}

# LOG FILE
test trim-missing-log {a missing log fails, naming it} {
    set path [file join $trim_cases nosuch.txt]
    set result [artery measure trim $path --sizing $sizing_7]
    list [dict get $result status] [dict get $result stdout]
} [list 1 "error: [file join $trim_cases nosuch.txt]: no such log\n"]

finish
