namespace eval ::artery {}

proc ::artery::read_text {path what errorcode} {
    if {![file isfile $path]} {
        return -code error -errorcode $errorcode "$path: no such $what"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        return -code error -errorcode $errorcode "$path: cannot read: $message"
    }
    return $text
}
