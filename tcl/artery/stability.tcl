namespace eval ::artery::measure {
    namespace export stability stability_files

    # The sparam bench writes one sweep per trim code under these names.
    variable stability_pattern {sparam_code%d.txt}
    variable stability_grid_tolerance 1e-9
}

# Files of a run folder, or files given one by one. A file's code is the
# number after "code" in its name, so a list may come in any order.
proc ::artery::measure::stability_files {arguments} {
    variable trim_codes
    variable stability_pattern
    if {[llength $arguments] == 1 && [file isdirectory [lindex $arguments 0]]} {
        set folder [lindex $arguments 0]
        set files [dict create]
        foreach code $trim_codes {
            set path [file join $folder [format $stability_pattern $code]]
            if {![file isfile $path]} {
                fail "$path: no such S-parameter file, the sweep of trim code $code is missing"
            }
            dict set files $code $path
        }
        return $files
    }
    set files [dict create]
    foreach path $arguments {
        if {![regexp {code([0-9]+)[^/]*$} [file tail $path] -> code]} {
            fail "$path: the file name carries no trim code, expected a name such as [format $stability_pattern 0]"
        }
        set code [scan $code %d]
        if {$code ni $trim_codes} {
            fail "$path: code $code is not a trim code 0 to 7"
        }
        if {[dict exists $files $code]} {
            fail "$path: code $code is given twice, also as [dict get $files $code]"
        }
        dict set files $code $path
    }
    return $files
}

proc ::artery::measure::stability {arguments} {
    variable stability_grid_tolerance
    if {[llength $arguments] == 0} {
        fail "no S-parameter files given"
    }
    set files [stability_files $arguments]

    # SWEEPS
    # Every code must be swept on the same grid, or the least over codes
    # would compare points that were never simulated at the other codes.
    set tables [dict create]
    set reference {}
    foreach code [lsort -integer [dict keys $files]] {
        set path [dict get $files $code]
        set table [read_sparam $path]
        set frequencies [dict get $table frequency]
        try {
            check_sweep $frequencies
        } on error {message} {
            fail "$path: $message"
        }
        if {$reference eq ""} {
            set reference [list $path $frequencies]
        } else {
            lassign $reference reference_path reference_frequencies
            if {[llength $frequencies] != [llength $reference_frequencies]} {
                fail "$path: [llength $frequencies] points, but [llength $reference_frequencies] in $reference_path, every code must be swept alike"
            }
            foreach frequency $frequencies expected $reference_frequencies {
                if {abs($frequency - $expected) > $stability_grid_tolerance * $expected} {
                    fail "$path: a point at [gigahertz $frequency] where $reference_path has [gigahertz $expected], every code must be swept alike"
                }
            }
        }
        dict set tables $code $table
    }

    # LEAST OVER CODES AND FREQUENCY
    set least {}
    set code_figures {}
    dict for {code table} $tables {
        set code_least {}
        foreach frequency [dict get $table frequency] s11 [dict get $table S_1_1] s21 [dict get $table S_2_1] \
            s12 [dict get $table S_1_2] s22 [dict get $table S_2_2] {
            try {
                set value [mu $s11 $s21 $s12 $s22]
            } on error {message} {
                fail "[dict get $files $code]: at [gigahertz $frequency], $message"
            }
            if {$code_least eq "" || $value < $code_least} {
                set code_least $value
            }
            if {$least eq "" || $value < [lindex $least 0]} {
                set least [list $value $code $frequency]
            }
        }
        lappend code_figures {*}[figure mu_min_at_code$code $code_least]
    }
    lassign $least mu_min mu_min_code mu_min_frequency

    # FIGURES
    set figures {}
    lappend figures {*}[figure mu_min $mu_min]
    lappend figures {*}[figure mu_min_code $mu_min_code %d]
    lappend figures {*}[figure mu_min_freq_ghz [expr {$mu_min_frequency / 1e9}]]
    lappend figures {*}$code_figures
    lappend figures {*}[figure stability_codes [dict size $tables] %d]
    return $figures
}
