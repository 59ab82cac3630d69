package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# READER AGREEMENT
# The layout's Python reader and the Tcl reader must give the same values,
# or the same message, on every variant of the sizing file.
test readers-agree {Tcl and Python sizing readers agree on 61 variants} -body {
    set output [exec python3 [file join $root layout compare_readers.py] 2>@1]
    set last [lindex [split [string trim $output] \n] end]
    regexp {^(\d+) passed, (\d+) failed$} $last -> passed failed
    list $passed $failed
} -result {61 0}

cleanupTests
