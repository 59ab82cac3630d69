namespace eval ::artery::gmid {}

proc ::artery::gmid::check_main {arguments} {
    fail "gmid check is not written yet"
}
