lappend auto_path [file join [pwd] tcl]
package require artery

set spec signoff/lna.limits.toml
set corners [dict keys [::artery::gmid::read_corners $spec]]
set inputs [::artery::size::read_inputs designs/lna/inputs.tcl designs/lna/sizing.tcl $corners $spec designs/lna/parasitics.tcl]
set board [::artery::size::board_parameters $spec $corners]
set ops [::artery::size::operating_points tables $inputs $corners]
set chosen [::artery::size::chosen_of $inputs [::artery::sizing::read designs/lna/sizing.tcl]]

proc s21_db {parts frequency} {
    return [::artery::measure::decibel [dict get [::artery::size::response $frequency $parts] s21] "S21"]
}

# PARTS TAKEN OUT
# The same parts as the bench runs of make_runs.py: the five series
# resistances, the wiring of the ten main pairs, and all wiring.
set main_pairs {g1 vss rf_in vss g1 src g1 d1 d1 src d1 ld d1 vb3 d1 vss src vss ld vss}
puts "corner  GHz   S21 dB   no R    no main pairs   no wiring"
foreach corner $corners {
    set parts [::artery::size::parts $inputs $board $corner [dict get $ops $corner] $chosen layout \
        [::artery::size::cap_factor $inputs $corner]]
    set main {}
    set others {}
    foreach {a b farad} [dict get $parts wiring] {
        set kept 0
        foreach {c d} $main_pairs {
            if {$a eq $c && $b eq $d} {
                set kept 1
            }
        }
        if {!$kept} {
            lappend others $a $b $farad
        }
    }
    foreach frequency {1.8e9 2.0e9 2.2e9} {
        set full [s21_db $parts $frequency]
        set without_r $parts
        dict set without_r series {}
        set without_main $parts
        dict set without_main wiring $others
        set without_wiring $parts
        dict set without_wiring wiring {}
        puts [format "%-7s %.2f  %7.3f  %+6.3f  %+6.3f          %+6.3f" $corner [expr {$frequency / 1e9}] $full \
            [expr {[s21_db $without_r $frequency] - $full}] [expr {[s21_db $without_main $frequency] - $full}] \
            [expr {[s21_db $without_wiring $frequency] - $full}]]
    }
}
