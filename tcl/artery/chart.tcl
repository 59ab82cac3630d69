namespace eval ::artery::gmid {}

proc ::artery::gmid::chart_main {arguments} {
    fail "gmid chart is not written yet"
}
