namespace eval ::artery::measure {
    namespace import ::artery::number
    namespace import ::artery::complex::*
    namespace export main worst_in_band mu zin interpolate read_sparam sparam read_trim trim named_figure

    # BAND AND SWEEP
    variable band_low_hz 1.8e9
    variable band_high_hz 2.2e9
    variable edge_tolerance_hz 1e3
    variable band_points_least 81
    variable sweep_low_hz 0.1e9
    variable sweep_high_hz 10e9
    variable reference_ohm 50.0
    variable zin_points {zin_1g99 1.99e9 zin_2g1 2.1e9}
    variable sparam_columns {S_1_1 S_2_1 S_1_2 S_2_2}

    # TRIM SEARCH
    variable trim_codes {0 1 2 3 4 5 6 7}
    variable nominal_temp_c 27.0
    variable temp_tolerance_c 0.01
    variable nominal_vdd_v 1.2
    variable vdd_tolerance_v 1e-6
}

proc ::artery::measure::fail {message} {
    return -code error -errorcode {ARTERY MEASURE} $message
}

proc ::artery::measure::complex {value what} {
    if {[llength $value] != 2} {
        fail "$what: '$value' is not a complex number {re im}"
    }
    lassign $value re im
    return [z [number $re "$what, real part"] [number $im "$what, imaginary part"]]
}

proc ::artery::measure::plain {value} {
    return [format %.10g $value]
}

proc ::artery::measure::gigahertz {frequency} {
    return "[plain [expr {$frequency / 1e9}]] GHz"
}

proc ::artery::measure::figure {name value {format %.6f}} {
    if {$value != $value || abs($value) > 1.7976931348623157e308} {
        fail "$name came out as $value"
    }
    return [list $name [format $format $value]]
}

proc ::artery::measure::decibel {a what} {
    set size [magnitude $a]
    if {$size == 0.0} {
        fail "$what is zero, its level in dB is unbounded"
    }
    return [expr {20.0 * log10($size)}]
}

# FIGURES FROM PLAIN LISTS
proc ::artery::measure::in_band {frequency low high} {
    variable edge_tolerance_hz
    return [expr {$frequency >= $low - $edge_tolerance_hz && $frequency <= $high + $edge_tolerance_hz}]
}

proc ::artery::measure::worst_in_band {points low high pick} {
    if {$pick ni {max min}} {
        fail "pick must be max or min, not '$pick'"
    }
    set low [number $low "band low edge"]
    set high [number $high "band high edge"]
    set worst {}
    foreach point $points {
        if {[llength $point] != 2} {
            fail "point '$point' is not a pair {frequency value}"
        }
        set frequency [number [lindex $point 0] "frequency of point '$point'"]
        set value [number [lindex $point 1] "value at [gigahertz $frequency]"]
        if {![in_band $frequency $low $high]} {
            continue
        }
        if {$worst eq ""
            || ($pick eq "max" && $value > [lindex $worst 0])
            || ($pick eq "min" && $value < [lindex $worst 0])} {
            set worst [list $value $frequency]
        }
    }
    if {$worst eq ""} {
        fail "no points between [plain [expr {$low / 1e9}]] and [gigahertz $high]"
    }
    return $worst
}

# Points are {frequency {re im}} in increasing frequency.
proc ::artery::measure::interpolate {points frequency} {
    set frequency [number $frequency "interpolation frequency"]
    if {[llength $points] == 0} {
        fail "no points to interpolate"
    }
    set first [number [lindex $points 0 0] "first frequency"]
    set last [number [lindex $points end 0] "last frequency"]
    if {$frequency < $first || $frequency > $last} {
        fail "[gigahertz $frequency] is outside the sweep from [plain [expr {$first / 1e9}]] to [gigahertz $last]"
    }
    set below {}
    foreach point $points {
        lassign $point point_frequency value
        set point_frequency [number $point_frequency "frequency of point '$point'"]
        set value [complex $value "value at [gigahertz $point_frequency]"]
        if {$point_frequency == $frequency} {
            return $value
        }
        if {$point_frequency > $frequency} {
            lassign $below below_frequency below_value
            if {$point_frequency <= $below_frequency} {
                fail "frequencies do not increase at [gigahertz $point_frequency]"
            }
            set fraction [expr {($frequency - $below_frequency) / ($point_frequency - $below_frequency)}]
            set step [sub $value $below_value]
            return [add $below_value [mul $step [z $fraction]]]
        }
        set below [list $point_frequency $value]
    }
    fail "[gigahertz $frequency] is not bracketed by the sweep"
}

proc ::artery::measure::zin {s11 {reference {}}} {
    variable reference_ohm
    if {$reference eq ""} {
        set reference $reference_ohm
    }
    set s11 [complex $s11 "S11"]
    if {[lindex $s11 0] == 1.0 && [lindex $s11 1] == 0.0} {
        fail "S11 is exactly 1, Zin is unbounded"
    }
    set ratio [div [add [z 1.0] $s11] [sub [z 1.0] $s11]]
    return [mul [z $reference] $ratio]
}

# Edwards-Sinsky factor, port 1 is the input.
proc ::artery::measure::mu {s11 s21 s12 s22} {
    set s11 [complex $s11 S11]
    set s21 [complex $s21 S21]
    set s12 [complex $s12 S12]
    set s22 [complex $s22 S22]
    set delta [sub [mul $s11 $s22] [mul $s12 $s21]]
    set numerator [expr {1.0 - [magnitude $s11] ** 2}]
    set denominator [expr {[magnitude [sub $s22 [mul $delta [conjugate $s11]]]] + [magnitude [mul $s12 $s21]]}]
    if {$denominator == 0.0} {
        fail "mu is unbounded, its denominator is zero"
    }
    return [expr {$numerator / $denominator}]
}

# S-PARAMETER FILE
# Leading lines that begin with # are skipped. ngspice writes none, and the
# generated test inputs use one to say where they come from.
proc ::artery::measure::read_sparam {path} {
    variable sparam_columns
    set text [::artery::read_text $path "S-parameter file" {ARTERY MEASURE}]

    # HEADER
    set lines [split $text \n]
    set line_number 0
    set header {}
    foreach line $lines {
        incr line_number
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        set header $line
        break
    }
    if {$header eq ""} {
        fail "$path: empty file, no header line"
    }
    set names [regexp -all -inline {\S+} $header]
    foreach name $names {
        if {![regexp {^[A-Za-z][A-Za-z0-9_().#]*$} $name]} {
            fail "$path: line $line_number: '[string trim $header]' is not a header of vector names"
        }
    }
    set frequency_columns [lsearch -all -exact $names frequency]
    if {[llength $frequency_columns] != 1} {
        fail "$path: the header has [llength $frequency_columns] frequency columns, expected 1"
    }
    set columns [dict create frequency [lindex $frequency_columns 0]]
    foreach name $sparam_columns {
        set found [lsearch -all -exact $names $name]
        if {[llength $found] == 0} {
            fail "$path: the header has no $name column"
        }
        if {[llength $found] != 2 || [lindex $found 1] != [lindex $found 0] + 1} {
            fail "$path: the header has $name in columns [join [lmap column $found {expr {$column + 1}}] {, }], expected two neighbouring columns (real and imaginary)"
        }
        dict set columns $name [lindex $found 0]
    }

    # ROWS
    set table [dict create frequency {}]
    foreach name $sparam_columns {
        dict set table $name {}
    }
    foreach line [lrange $lines $line_number end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            fail "$path: line $line_number has [llength $fields] fields, expected [llength $names] as in the header"
        }
        set column [dict get $columns frequency]
        dict lappend table frequency [number [lindex $fields $column] "$path: line $line_number, frequency"]
        foreach name $sparam_columns {
            set column [dict get $columns $name]
            set re [number [lindex $fields $column] "$path: line $line_number, $name real part"]
            set im [number [lindex $fields $column+1] "$path: line $line_number, $name imaginary part"]
            dict lappend table $name [list $re $im]
        }
    }
    if {[llength [dict get $table frequency]] == 0} {
        fail "$path: no data rows below the header"
    }
    return $table
}

proc ::artery::measure::check_sweep {frequencies} {
    variable sweep_low_hz
    variable sweep_high_hz
    variable edge_tolerance_hz
    set previous {}
    foreach frequency $frequencies {
        if {$previous ne "" && $frequency <= $previous} {
            fail "frequencies do not increase strictly, [gigahertz $frequency] follows [gigahertz $previous]"
        }
        set previous $frequency
    }
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$first > $sweep_low_hz + $edge_tolerance_hz || $last < $sweep_high_hz - $edge_tolerance_hz} {
        fail "the sweep runs from [plain [expr {$first / 1e9}]] to [gigahertz $last], it must cover [plain [expr {$sweep_low_hz / 1e9}]] to [gigahertz $sweep_high_hz]"
    }
}

proc ::artery::measure::sparam {path} {
    variable band_low_hz
    variable band_high_hz
    variable band_points_least
    variable zin_points
    set table [read_sparam $path]
    try {
        set frequencies [dict get $table frequency]
        check_sweep $frequencies

        # BAND COUNT
        set band_points 0
        foreach frequency $frequencies {
            incr band_points [in_band $frequency $band_low_hz $band_high_hz]
        }
        if {$band_points < $band_points_least} {
            fail "only $band_points points fall between [plain [expr {$band_low_hz / 1e9}]] and [gigahertz $band_high_hz], at least $band_points_least are needed"
        }

        # WORST S11 AND S21
        set s11_db {}
        set s21_db {}
        foreach frequency $frequencies s11 [dict get $table S_1_1] s21 [dict get $table S_2_1] {
            lappend s11_db [list $frequency [decibel $s11 "S11 at [gigahertz $frequency]"]]
            lappend s21_db [list $frequency [decibel $s21 "S21 at [gigahertz $frequency]"]]
        }
        lassign [worst_in_band $s11_db $band_low_hz $band_high_hz max] s11_max s11_max_frequency
        lassign [worst_in_band $s21_db $band_low_hz $band_high_hz min] s21_min s21_min_frequency

        # INPUT IMPEDANCE
        set s11_points [lmap frequency $frequencies s11 [dict get $table S_1_1] {list $frequency $s11}]
        set impedances {}
        foreach {name frequency} $zin_points {
            lappend impedances $name [zin [interpolate $s11_points $frequency]]
        }

        # STABILITY AT THE SEARCHED CODE
        # mu_min is the least over all eight codes, from measure stability.
        set mu_min {}
        foreach frequency $frequencies s11 [dict get $table S_1_1] s21 [dict get $table S_2_1] s12 [dict get $table S_1_2] s22 [dict get $table S_2_2] {
            set value [mu $s11 $s21 $s12 $s22]
            if {$mu_min eq "" || $value < $mu_min} {
                set mu_min $value
                set mu_min_frequency $frequency
            }
        }

        # FIGURES
        set figures {}
        lappend figures {*}[figure s11_max_db $s11_max]
        lappend figures {*}[figure s11_max_freq_ghz [expr {$s11_max_frequency / 1e9}]]
        lappend figures {*}[figure s21_min_db $s21_min]
        lappend figures {*}[figure s21_min_freq_ghz [expr {$s21_min_frequency / 1e9}]]
        foreach {name impedance} $impedances {
            lappend figures {*}[figure ${name}_re_ohm [lindex $impedance 0]]
            lappend figures {*}[figure ${name}_im_ohm [lindex $impedance 1]]
        }
        lappend figures {*}[figure mu_searched_min $mu_min]
        lappend figures {*}[figure mu_searched_min_freq_ghz [expr {$mu_min_frequency / 1e9}]]
        lappend figures {*}[figure band_points $band_points %d]
    } on error {message} {
        fail "$path: $message"
    }
    return $figures
}

# TRIM SEARCH LOG
proc ::artery::measure::read_trim {path} {
    set text [::artery::read_text $path log {ARTERY MEASURE}]
    set log [dict create steps {}]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set where "$path: line $line_number"
        if {[string match "search step:*" $line]} {
            if {![regexp {^search step:\s+code\s+(\S+)\s+temp\s+(\S+)\s+vdd\s+(\S+)\s+idd_ma\s+(\S+)\s*$} $line -> code temp vdd idd]} {
                fail "$where: garbled search step '[string trim $line]', expected 'search step: code N temp T vdd V idd_ma I'"
            }
            set code [number $code "$where, code"]
            if {$code != round($code) || $code < 0 || $code > 7} {
                fail "$where: code [plain $code] is not a trim code 0 to 7"
            }
            set step [list line $line_number code [expr {int(round($code))}] \
                temp [number $temp "$where, temp"] vdd [number $vdd "$where, vdd"] idd [number $idd "$where, idd_ma"]]
            dict lappend log steps $step
            continue
        }
        set log [named_figure $line $where {trim_code search_ceiling_ma} $log]
    }
    return $log
}

# A line 'name = number' for one of the names goes into the dict of
# figures, each name once.
proc ::artery::measure::named_figure {line where names figures} {
    foreach name $names {
        if {![regexp "^$name\\M" $line]} {
            continue
        }
        if {![regexp "^$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            fail "$where: garbled line '[string trim $line]', expected '$name = NUMBER'"
        }
        if {[dict exists $figures $name]} {
            fail "$where: $name is printed a second time"
        }
        dict set figures $name [number $value "$where, $name"]
    }
    return $figures
}

# 'name = number' lines of an op bench log, each printed once, for the
# size check and the parasitics step
proc ::artery::measure::read_op_log {path names {what "op bench log"}} {
    set text [::artery::read_text $path $what {ARTERY MEASURE}]
    set values [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set values [named_figure $line "$path: line $line_number" $names $values]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$path: no '$name = NUMBER' line, the op bench did not print it"
        }
    }
    return $values
}

# The ceiling is read from the sizing, where it is stated once, and the
# log's own search_ceiling_ma must agree with it.
proc ::artery::measure::trim {path sizing_path} {
    variable trim_codes
    variable nominal_temp_c
    variable temp_tolerance_c
    variable nominal_vdd_v
    variable vdd_tolerance_v
    set sizing [::artery::sizing::read $sizing_path]
    set ceiling [dict get $sizing search_ceiling_ma]
    set log [read_trim $path]

    # ONE STEP PER CODE
    set steps [dict get $log steps]
    if {[llength $steps] == 0} {
        fail "$path: no 'search step:' lines, the trim search did not run"
    }
    set by_code [dict create]
    foreach step $steps {
        set code [dict get $step code]
        if {[dict exists $by_code $code]} {
            fail "$path: code $code is searched twice, on lines [dict get $by_code $code line] and [dict get $step line]"
        }
        dict set by_code $code $step
    }
    set missing {}
    foreach code $trim_codes {
        if {![dict exists $by_code $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        fail "$path: no search step for code [join $missing {, }], each of codes 0 to 7 must be searched once"
    }

    # NOMINAL TEMPERATURE AND SUPPLY
    # R6: signoff's .temp came back after each ngspice reset and the search
    # ran at 85 C. Every step must read 27 C and 1.2 V back from the circuit.
    set off {}
    foreach code $trim_codes {
        set step [dict get $by_code $code]
        if {abs([dict get $step temp] - $nominal_temp_c) > $temp_tolerance_c
            || abs([dict get $step vdd] - $nominal_vdd_v) > $vdd_tolerance_v} {
            lappend off $step
        }
    }
    if {[llength $off] > 0} {
        set first [lindex $off 0]
        fail "$path: [llength $off] of [llength $trim_codes] search steps did not run at [plain $nominal_temp_c] C and [plain $nominal_vdd_v] V, the first is code [dict get $first code] at [plain [dict get $first temp]] C and [plain [dict get $first vdd]] V (line [dict get $first line])"
    }

    # CURRENTS
    foreach code $trim_codes {
        set idd [dict get $by_code $code idd]
        if {$idd <= 0} {
            fail "$path: code $code draws [plain $idd] mA, a supply current must be positive"
        }
    }

    # RESULT LINES
    foreach name {search_ceiling_ma trim_code} {
        if {![dict exists $log $name]} {
            fail "$path: no '$name = NUMBER' line after the search"
        }
    }
    set deck_ceiling [dict get $log search_ceiling_ma]
    if {abs($deck_ceiling - $ceiling) > 1e-9 * max(1.0, abs($ceiling))} {
        fail "$path: the deck searched against a [plain $deck_ceiling] mA ceiling, but $sizing_path gives [plain $ceiling] mA"
    }
    set trim_code [dict get $log trim_code]
    if {$trim_code != round($trim_code) || $trim_code < 0 || $trim_code > 7} {
        fail "$path: trim_code [plain $trim_code] is not a trim code 0 to 7"
    }
    set trim_code [expr {int(round($trim_code))}]

    # BEST CODE
    set best {}
    set least {}
    foreach code $trim_codes {
        set idd [dict get $by_code $code idd]
        if {$least eq "" || $idd < [dict get $by_code $least idd]} {
            set least $code
        }
        if {$idd <= $ceiling && ($best eq "" || $idd > [dict get $by_code $best idd])} {
            set best $code
        }
    }
    if {$best eq ""} {
        fail "$path: no trim code meets the [plain $ceiling] mA target at [plain $nominal_temp_c] C and [plain $nominal_vdd_v] V: the least current, [plain [dict get $by_code $least idd]] mA, is at code $least"
    }
    set best_idd [dict get $by_code $best idd]
    set chosen_idd [dict get $by_code $trim_code idd]
    if {$chosen_idd > $ceiling || $chosen_idd != $best_idd} {
        fail "$path: trim_code is $trim_code at [plain $chosen_idd] mA, but code $best at [plain $best_idd] mA is the largest current at or under the [plain $ceiling] mA ceiling"
    }
    return [list trim_steps [llength $steps] trim_search_ok 1]
}

# COMMAND
proc ::artery::measure::run {arguments} {
    set usage "usage: artery-match measure sparam FILE | artery-match measure stability FOLDER|FILE... | artery-match measure ringdown FOLDER | artery-match measure trim LOG --sizing FILE"
    set arguments [lassign $arguments kind]
    switch -- $kind {
        sparam {
            set paths [operands $arguments {} "artery-match measure sparam FILE" 1 1]
            return [sparam [lindex $paths 0]]
        }
        stability {
            set paths [operands $arguments {} "artery-match measure stability FOLDER | FILE..." 1 -1]
            return [stability $paths]
        }
        ringdown {
            set paths [operands $arguments {} "artery-match measure ringdown FOLDER" 1 1]
            return [ringdown [lindex $paths 0]]
        }
        trim {
            set definitions {{sizing.arg "" "sizing that states the search ceiling"}}
            set paths [operands $arguments $definitions "artery-match measure trim LOG --sizing FILE" 1 1 options]
            if {[dict get $options sizing] eq ""} {
                fail "measure trim: --sizing is required\nusage: artery-match measure trim LOG --sizing FILE"
            }
            return [trim [lindex $paths 0] [dict get $options sizing]]
        }
        "" {
            fail "name what to measure\n$usage"
        }
        default {
            fail "unknown measurement '$kind'\n$usage"
        }
    }
}

# Options anywhere among the operands, each operand a file or folder.
# An operand that looks like an option is refused, never read as a path.
proc ::artery::measure::operands {arguments definitions usage least greatest {options_name ""}} {
    set options [dict create]
    set paths {}
    set pending {}
    foreach argument $arguments {
        if {[string match -* $argument] && $argument ne "-"} {
            lappend pending $argument
            continue
        }
        if {[llength $pending] > 0 && [lsearch -glob $definitions "[string range [lindex $pending end] 2 end].arg *"] >= 0} {
            lappend pending $argument
            continue
        }
        lappend paths $argument
    }
    lassign [::artery::options $pending $definitions $usage] options rest
    if {[llength $rest] > 0} {
        fail "unexpected argument [lindex $rest 0]\nusage: $usage"
    }
    set count [llength $paths]
    if {$count < $least || ($greatest >= 0 && $count > $greatest)} {
        set wanted [expr {$greatest < 0 ? "$least or more" : ($least == $greatest ? $least : "$least to $greatest")}]
        fail "[lindex $usage 0] [lindex $usage 1] [lindex $usage 2] takes $wanted [expr {$wanted eq "1" ? "operand" : "operands"}], not $count\nusage: $usage"
    }
    if {$options_name ne ""} {
        upvar 1 $options_name result
        set result $options
    }
    return $paths
}

# Signoff reads the post's stdout, so an error is printed there too
# before it goes up to bin/artery-match, which prints it on stderr and exits 1.
proc ::artery::measure::main {arguments} {
    try {
        set figures [run $arguments]
    } on error {message options} {
        puts stdout "error: [string map {\n { }} $message]"
        flush stdout
        return -options $options $message
    }
    foreach {name value} $figures {
        puts stdout "$name = $value"
    }
    flush stdout
}
