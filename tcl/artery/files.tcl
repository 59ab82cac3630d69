package require cmdline
package require math::complexnumbers

namespace eval ::artery {
    namespace export number options text
}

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

proc ::artery::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# NUMBERS
# Tcl's own number check takes nan, inf, hex and octal, so the text is
# held to plain decimal notation and converted with scan.
proc ::artery::number {text what} {
    set decimal {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    if {![regexp $decimal $text]} {
        return -code error -errorcode {ARTERY NUMBER} "$what: '$text' is not a number"
    }
    scan $text %g value
    if {abs($value) > 1.7976931348623157e308} {
        return -code error -errorcode {ARTERY NUMBER} "$what: $text is out of range"
    }
    return $value
}

# Short form of a grid value or an option for messages and decks
proc ::artery::text {value} {
    return [format %.6g $value]
}

# OPTIONS
# cmdline parses the options. Its own message for an unknown option lists
# them with one dash, so unknown names are caught here first. --help is
# an error of its own code, which the command prints and leaves with 0.
proc ::artery::options {arguments definitions usage} {
    set names {}
    set lines [list "usage: $usage"]
    foreach definition $definitions {
        lassign $definition name default about
        set name [string map {.arg ""} $name]
        lappend names $name
        lappend lines [format "  --%-12s %s%s" $name $about [expr {$default eq "" ? "" : " (default $default)"}]]
    }
    if {"--help" in $arguments} {
        return -code error -errorcode {ARTERY HELP} [join $lines \n]
    }
    foreach argument $arguments {
        if {[string match --?* $argument] && [string range $argument 2 end] ni $names} {
            return -code error -errorcode {ARTERY OPTIONS} "unknown option $argument\n[join $lines \n]"
        }
    }
    if {[catch {::cmdline::getoptions arguments $definitions $usage} options]} {
        return -code error -errorcode {ARTERY OPTIONS} [join $lines \n]
    }
    return [list $options $arguments]
}

# COMPLEX NUMBERS
namespace eval ::artery::complex {
    namespace export z add sub mul div inverse real imag magnitude conjugate
}

# tcllib's division is integer division when both parts are whole numbers,
# so every complex number is made here from doubles.
proc ::artery::complex::z {re {im 0.0}} {
    return [::math::complexnumbers::complex [expr {double($re)}] [expr {double($im)}]]
}

proc ::artery::complex::add {args} {
    set sum [z 0.0]
    foreach value $args {
        set sum [::math::complexnumbers::+ $sum $value]
    }
    return $sum
}

proc ::artery::complex::sub {a b} {
    return [::math::complexnumbers::- $a $b]
}

proc ::artery::complex::mul {args} {
    set product [z 1.0]
    foreach value $args {
        set product [::math::complexnumbers::* $product $value]
    }
    return $product
}

proc ::artery::complex::div {a b} {
    if {[::math::complexnumbers::mod $b] == 0.0} {
        return -code error -errorcode {ARTERY COMPLEX} "division by zero"
    }
    return [::math::complexnumbers::/ $a $b]
}

proc ::artery::complex::inverse {a} {
    return [div [z 1.0] $a]
}

proc ::artery::complex::real {a} {
    return [::math::complexnumbers::real $a]
}

proc ::artery::complex::imag {a} {
    return [::math::complexnumbers::imag $a]
}

proc ::artery::complex::magnitude {a} {
    return [::math::complexnumbers::mod $a]
}

proc ::artery::complex::conjugate {a} {
    return [::math::complexnumbers::conj $a]
}
