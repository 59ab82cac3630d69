source [file join [file dirname [file normalize [info script]]] support.tcl]

# READER AGREEMENT
# The layout's Python reader and the Tcl reader must give the same values,
# or the same message, on every variant of the sizing file.
test readers-agree {Tcl and Python sizing readers agree on 147 variants} -body {
    set result [run python3 [file join $::root layout compare_readers.py]]
    set last [lindex [split [string trim [dict get $result stdout]] \n] end]
    list [dict get $result status] $last
} -result {0 {147 passed, 0 failed}}

finish
