source [file join [file dirname [file normalize [info script]]] support.tcl]

set ringdown_cases [file join $::cases ringdown]

proc decay {name} {
    set result [::artery::measure::decay [file join $::ringdown_cases $name]]
    return [format %.4f [dict get $result decay_db]]
}

# Writes a case file with some text replaced, and returns its path.
proc variant {case name map} {
    set text [slurp [file join $::ringdown_cases $case]]
    set changed [string map $map $text]
    if {$changed eq $text} {
        return -code error "variant $name changes nothing"
    }
    return [spill [file join [scratch] $name.txt] $changed]
}

# Least value of a row of signoff/lna.toml.
proc row_min {name} {
    set text [slurp [file join $::root signoff lna.toml]]
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        if {[regexp -line {^name = "([^"]+)"$} $block -> row] && $row eq $name
            && [regexp -line {^min = (\S+)$} $block -> least]} {
            return $least
        }
    }
    return -code error "signoff/lna.toml has no row $name with a min"
}

# SYNTHETIC WAVEFORMS
# Each generated file rings at 1 GHz with an envelope that falls by its
# decay over the 29 ns between the windows, so the figure is that decay.
test ringdown-above {a ring that decays 60.5 dB reads 60.5 dB} {
    decay above.txt
} 60.5000

test ringdown-below {a ring that decays 59.5 dB reads 59.5 dB} {
    decay below.txt
} 59.5000

test ringdown-growing {a growing ring reads a negative figure} {
    decay growing.txt
} -20.0000

test ringdown-rows {the two synthetic rings lie either side of both rows} {
    lmap row {ringdown_ld ringdown_vss} {
        list [expr {[decay above.txt] >= [row_min $row]}] [expr {[decay below.txt] < [row_min $row]}]
    }
} {{1 1} {1 1}}

test ringdown-kick {the kick is found at its half-height crossing} {
    set result [::artery::measure::decay [file join $ringdown_cases above.txt]]
    list [format %.4f [dict get $result kick_ma]] [format %.4f [dict get $result kick_ns]]
} {5.0000 1.0125}

# BAD INPUTS
test ringdown-missing {a missing file is an error naming it} -body {
    ::artery::measure::decay [file join $ringdown_cases nosuch.txt]
} -returnCodes error -result "[file join $ringdown_cases nosuch.txt]: no such waveform file"

test ringdown-garbled {a garbled number is an error naming file and line} -body {
    ::artery::measure::decay [file join $ringdown_cases garbled.txt]
} -returnCodes error -result "[file join $ringdown_cases garbled.txt]: line 102, kicked: '1.181642976585e+0O' is not a number"

test ringdown-short {data that ends inside the late window is an error} -body {
    ::artery::measure::decay [file join $ringdown_cases short.txt]
} -returnCodes error -result "[file join $ringdown_cases short.txt]: the data ends at 33 ns, before the late window closes at 36.0125 ns"

test ringdown-no-kick {a kick current of zero is an error} -body {
    ::artery::measure::decay [variant above.txt no_kick {5.000000e-03 0.000000e+00}]
} -returnCodes error -match glob -result {*no_kick.txt: the kick current is zero throughout, nothing was kicked}

test ringdown-second-kick {a second kick is an error} -body {
    set text [slurp [file join $ringdown_cases above.txt]]
    regsub {(\n 2\.000000000000e-08\s+\S+\s+)0\.000000e\+00} $text {\15.000000e-03} text
    ::artery::measure::decay [spill [file join [scratch] second_kick.txt] $text]
} -returnCodes error -match glob -result {*second_kick.txt: a second kick at 20 ns}

test ringdown-starts-in-kick {data that starts inside the kick is an error} -body {
    set lines [split [slurp [file join $ringdown_cases above.txt]] \n]
    set path [spill [file join [scratch] late_start.txt] [join [concat [lrange $lines 0 1] [lrange $lines 43 end]] \n]]
    ::artery::measure::decay $path
} -returnCodes error -match glob -result {*late_start.txt: the data starts inside the kick}

test ringdown-time-back {time that does not increase is an error} -body {
    ::artery::measure::decay [variant above.txt time_back {" 2.500000000000e-09 " " 2.400000000000e-09 "}]
} -returnCodes error -match glob -result {*time_back.txt: line 103: time 2.4e-09 s does not follow 2.475e-09 s}

test ringdown-sparse {a window of fewer than 100 samples is an error, kick kept whole} -body {
    set lines [split [string trim [slurp [file join $ringdown_cases above.txt]]] \n]
    set kept [lrange $lines 0 1]
    foreach line [lrange $lines 2 end] {
        if {[incr count] % 4 == 1 || [scan $line %g] < 2e-9} {
            lappend kept $line
        }
    }
    ::artery::measure::decay [spill [file join [scratch] sparse.txt] [join $kept \n]\n]
} -returnCodes error -match glob -result {*sparse.txt: 50 samples from 2.0125 to 7.0125 ns, at least 100 are needed}

test ringdown-missing-column {a file without the kick column is an error} -body {
    ::artery::measure::decay [variant above.txt no_column {" kick " " kick2 "}]
} -returnCodes error -match glob -result {*no_column.txt: the header has kick in 0 columns, expected 1}

# COMMAND
test ringdown-main {the command reads both kicks of a run folder} -setup {
    set folder [scratch]
    file copy [file join $ringdown_cases above.txt] [file join $folder ringdown_ld.txt]
    file copy [file join $ringdown_cases growing.txt] [file join $folder ringdown_vss.txt]
} -body {
    set result [artery measure ringdown $folder]
    set figures [figures [dict get $result stdout]]
    list [dict get $result status] [dict get $figures ld_decay_db] [dict get $figures vss_decay_db] \
        [dict get $figures ld_kick_ma] [dict get $result stderr]
} -result {0 60.500 -20.000 5.0000 {}}

test ringdown-main-missing {a folder without the vss kick gives an error line and exit 1} -setup {
    set folder [scratch]
    file copy [file join $ringdown_cases above.txt] [file join $folder ringdown_ld.txt]
} -body {
    set result [artery measure ringdown $folder]
    set expected "error: [file join $folder ringdown_vss.txt]: no such waveform file\n"
    list [dict get $result status] [expr {[dict get $result stdout] eq $expected ? "named" : [dict get $result stdout]}]
} -result {1 named}

# SECOND SIMULATION
# rlc.sp kicks two parallel tanks of 1 nH and 5 pF as the bench kicks ld and
# vss. The envelope falls at w0 / (2 Q) = 1 / (2 R C), so over 29 ns
# 20 log10(e) * 29e-9 / (2 * 630 * 5e-12) = 39.983 dB, and the tank with
# -630 ohm grows by as much.
test ringdown-rlc {the decay of an RLC of known Q matches the hand value within 10%} -setup {
    set folder [scratch]
    file copy [file join $ringdown_cases rlc.sp] $folder
    set here [pwd]
    cd $folder
} -body {
    set ngspice [run ngspice -b rlc.sp]
    set result [artery measure ringdown $folder]
    set figures [figures [dict get $result stdout]]
    set hand [expr {20.0 * log10(exp(1.0)) * 29e-9 / (2.0 * 630.0 * 5e-12)}]
    list [dict get $ngspice status] [dict get $result status] \
        [expr {abs([dict get $figures ld_decay_db] - $hand) <= 0.1 * $hand}] \
        [expr {abs([dict get $figures vss_decay_db] + $hand) <= 0.1 * $hand}]
} -cleanup {
    cd $here
} -result {0 0 1 1}

# The tanks must see the bench's own kick and tolerances.
test ringdown-rlc-same-kick {rlc.sp has the kicks and tolerances of benches/ringdown.sp} {
    set bench [slurp [file join $::root benches ringdown.sp]]
    set tanks [slurp [file join $ringdown_cases rlc.sp]]
    set lines {}
    foreach text [list [string map {{{kick_ld}} 5m {{kick_vss}} 5m} $bench] $tanks] {
        lappend lines [lsort [regexp -all -inline -line {^(?:Ikick|\.option).*$} $text]]
    }
    expr {[lindex $lines 0] eq [lindex $lines 1] && [llength [lindex $lines 0]] == 3}
} 1

finish
