namespace eval ::artery::measure {
    namespace export read_ringdown decay ringdown

    # KICKS AND FILES
    variable ringdown_kicks {ld vss}
    variable ringdown_pattern {ringdown_%s.txt}
    variable ringdown_columns {time kicked kick}

    # WINDOWS AFTER THE KICK
    # Both windows are 5 ns long and 29 ns apart. The early one opens 1 ns
    # after the kick, so that the kick's own drop across the node is left out.
    variable early_start_s 1e-9
    variable late_end_s 35e-9
    variable window_s 5e-9
    variable window_points_least 100
    variable time_tolerance_s 1e-13
}

# WAVEFORM FILE
# Leading lines that begin with # are skipped, as in the S-parameter files.
proc ::artery::measure::read_ringdown {path} {
    variable ringdown_columns
    set text [::artery::read_text $path "waveform file" {ARTERY MEASURE}]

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
    set columns [dict create]
    foreach name $ringdown_columns {
        set found [lsearch -all -exact $names $name]
        if {[llength $found] != 1} {
            fail "$path: the header has $name in [llength $found] columns, expected 1"
        }
        dict set columns $name [lindex $found 0]
    }

    # ROWS
    set table [dict create]
    foreach name $ringdown_columns {
        dict set table $name {}
    }
    set previous {}
    foreach line [lrange $lines $line_number end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            fail "$path: line $line_number has [llength $fields] fields, expected [llength $names] as in the header"
        }
        foreach name $ringdown_columns {
            dict lappend table $name [number [lindex $fields [dict get $columns $name]] "$path: line $line_number, $name"]
        }
        set time [lindex [dict get $table time] end]
        if {$previous ne "" && $time <= $previous} {
            fail "$path: line $line_number: time [plain $time] s does not follow [plain $previous] s"
        }
        set previous $time
    }
    if {[llength [dict get $table time]] == 0} {
        fail "$path: no data rows below the header"
    }
    return $table
}

# Peak-to-peak of the samples from start to end, both included.
proc ::artery::measure::peak_to_peak {times values start end} {
    variable window_points_least
    variable time_tolerance_s
    set low {}
    set high {}
    set count 0
    foreach time $times value $values {
        if {$time < $start - $time_tolerance_s || $time > $end + $time_tolerance_s} {
            continue
        }
        if {$low eq "" || $value < $low} {
            set low $value
        }
        if {$high eq "" || $value > $high} {
            set high $value
        }
        incr count
    }
    if {$count < $window_points_least} {
        fail "$count samples from [plain [expr {$start * 1e9}]] to [plain [expr {$end * 1e9}]] ns, at least $window_points_least are needed"
    }
    return [expr {$high - $low}]
}

# Decay in dB of the kicked node from the early window to the late one.
proc ::artery::measure::decay {path} {
    variable early_start_s
    variable late_end_s
    variable window_s
    variable time_tolerance_s
    set table [read_ringdown $path]
    set times [dict get $table time]
    set kicked [dict get $table kicked]
    set kick [dict get $table kick]

    # KICK
    # The kick starts where its current first reaches half of its peak,
    # between samples by linear interpolation, and it must come only once.
    set peak 0.0
    foreach current $kick {
        set peak [expr {max($peak, abs($current))}]
    }
    if {$peak == 0.0} {
        fail "$path: the kick current is zero throughout, nothing was kicked"
    }
    set half [expr {$peak / 2.0}]
    set start {}
    set end {}
    set index 0
    foreach time $times current $kick {
        set above [expr {abs($current) >= $half}]
        if {$above && $start eq ""} {
            if {$index == 0} {
                fail "$path: the data starts inside the kick"
            }
            set previous_time [lindex $times $index-1]
            set previous_current [expr {abs([lindex $kick $index-1])}]
            set fraction [expr {($half - $previous_current) / (abs($current) - $previous_current)}]
            set start [expr {$previous_time + $fraction * ($time - $previous_time)}]
        } elseif {$above && $end ne ""} {
            fail "$path: a second kick at [plain [expr {$time * 1e9}]] ns"
        } elseif {!$above && $start ne "" && $end eq ""} {
            set end $time
        }
        incr index
    }
    if {$end eq ""} {
        fail "$path: the kick does not end within the data"
    }
    if {$end > $start + $early_start_s} {
        fail "$path: the kick lasts [plain [expr {($end - $start) * 1e9}]] ns, past the opening of the early window"
    }

    # WINDOWS
    set early_end [expr {$start + $early_start_s + $window_s}]
    set late_start [expr {$start + $late_end_s - $window_s}]
    set late_end [expr {$start + $late_end_s}]
    if {[lindex $times end] < $late_end - $time_tolerance_s} {
        fail "$path: the data ends at [plain [expr {[lindex $times end] * 1e9}]] ns, before the late window closes at [plain [expr {$late_end * 1e9}]] ns"
    }
    try {
        set early [peak_to_peak $times $kicked [expr {$start + $early_start_s}] $early_end]
        set late [peak_to_peak $times $kicked $late_start $late_end]
    } on error {message} {
        fail "$path: $message"
    }
    if {$early == 0.0} {
        fail "$path: the kicked node does not move in the early window"
    }
    if {$late == 0.0} {
        fail "$path: the kicked node does not move at all in the late window, the decay is unbounded"
    }
    return [dict create kick_ma [expr {$peak * 1e3}] kick_ns [expr {$start * 1e9}] \
        early_mv [expr {$early * 1e3}] late_uv [expr {$late * 1e6}] decay_db [expr {20.0 * log10($early / $late)}]]
}

proc ::artery::measure::ringdown {folder} {
    variable ringdown_kicks
    variable ringdown_pattern
    set figures {}
    foreach name $ringdown_kicks {
        set result [decay [file join $folder [format $ringdown_pattern $name]]]
        lappend figures {*}[figure ${name}_decay_db [dict get $result decay_db] %.3f]
        lappend figures {*}[figure ${name}_kick_ma [dict get $result kick_ma] %.4f]
        lappend figures {*}[figure ${name}_early_mv [dict get $result early_mv] %.6g]
        lappend figures {*}[figure ${name}_late_uv [dict get $result late_uv] %.6g]
    }
    return $figures
}
