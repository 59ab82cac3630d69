package require cmdline
package require math::complexnumbers

namespace eval ::artery {
    namespace export number positive options text write_files
}

proc ::artery::read_text {path what errorcode} {
    if {[file isdirectory $path]} {
        return -code error -errorcode $errorcode "$path: a folder, not a $what"
    }
    if {![file isfile $path]} {
        return -code error -errorcode $errorcode "$path: no such $what"
    }
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
    } message]} {
        return -code error -errorcode $errorcode "$path: cannot read: $message"
    }
    check_end $path $text $errorcode
    return $text
}

# Every file that the project reads ends with a newline. Text without one
# may have been cut inside its last number, which then reads short.
proc ::artery::check_end {path text errorcode} {
    if {$text ne "" && [string index $text end] ne "\n"} {
        set lines [split $text \n]
        return -code error -errorcode $errorcode \
            "$path: line [llength $lines] has no newline at its end, so the file may be cut there: '[string range [lindex $lines end] 0 60]'"
    }
}

proc ::artery::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# OUTPUTS
# Pairs of path and text. Every text goes to a temporary beside its path
# first, and the temporaries are renamed only when all are written, so a
# failed run leaves the earlier outputs as they were. Two outputs on one
# path, or an output on an input, are refused before anything is written.
proc ::artery::write_files {outputs {inputs {}} {errorcode {ARTERY OUTPUT}}} {
    distinct_paths [lmap {option path text} $outputs {list $option $path}] $inputs $errorcode
    set written {}
    try {
        foreach {option path text} $outputs {
            file mkdir [file dirname $path]
            set temporary [file join [file dirname $path] .[file tail $path].tmp[pid]]
            lappend written $temporary $path
            write_text $temporary $text
        }
        foreach {temporary path} $written {
            file rename -force $temporary $path
        }
    } on error {message} {
        foreach {temporary path} $written {
            file delete -force $temporary
        }
        return -code error -errorcode $errorcode "cannot write [join [lmap {option path text} $outputs {set path}] {, }]: $message"
    }
}

# Pairs of option and path, outputs and inputs
proc ::artery::distinct_paths {outputs {inputs {}} {errorcode {ARTERY OUTPUT}}} {
    set seen [dict create]
    foreach {option path} $inputs {
        dict set seen [file normalize $path] [list input $option]
    }
    foreach {option path} [concat {*}$outputs] {
        set key [file normalize $path]
        if {[dict exists $seen $key]} {
            lassign [dict get $seen $key] role other
            return -code error -errorcode $errorcode \
                "$option and $other name the same file $path; give each [expr {$role eq "input" ? "output a path of its own, apart from the inputs" : "output a path of its own"}]"
        }
        if {[file isdirectory $path]} {
            return -code error -errorcode $errorcode "$option $path is a folder, not a file"
        }
        dict set seen $key [list output $option]
    }
}

# SPECIFICATION ROWS
# The bound (min or max) of the [[spec]] row of this name, as a number
proc ::artery::spec_limit {spec name bound} {
    set text [read_text $spec "specification file" {ARTERY SPEC}]
    set inside 0
    set found ""
    set value ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim [lindex [split $line #] 0]]
        if {[string match {\[*} $line]} {
            if {$found ne "" && $value ne ""} {
                break
            }
            set inside [expr {$line eq {[[spec]]}}]
            set found ""
            set value ""
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^name\s*=\s*"([^"]*)"$} $line -> row] && $row eq $name} {
            set found $line_number
        } elseif {[regexp "^$bound\\s*=\\s*(\\S+)\$" $line -> text_value]} {
            set value [list $line_number $text_value]
        }
    }
    if {$found eq "" || $value eq ""} {
        return -code error -errorcode {ARTERY SPEC} "$spec: no \[\[spec\]\] row $name with a $bound"
    }
    lassign $value line_number text_value
    return [number $text_value "$spec line $line_number, $name $bound"]
}

# NUMBERS
# Tcl's own number check takes nan, inf, hex and octal, so the text is
# held to plain decimal notation and converted with scan.
proc ::artery::positive {text what} {
    set value [number $text $what]
    if {$value <= 0} {
        return -code error -errorcode {ARTERY NUMBER} "$what: $text must be positive"
    }
    return $value
}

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
    set valued {}
    set lines [list "usage: $usage"]
    foreach definition $definitions {
        lassign $definition name default about
        if {[string match *.arg $name]} {
            set name [string map {.arg ""} $name]
            lappend valued $name
        }
        lappend names $name
        lappend lines [format "  --%-12s %s%s" $name $about [expr {$default eq "" ? "" : " (default $default)"}]]
    }
    if {"--help" in $arguments} {
        return -code error -errorcode {ARTERY HELP} [join $lines \n]
    }
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        if {$argument eq "--"} {
            break
        }
        if {[string match {-[a-zA-Z]*} $argument]} {
            return -code error -errorcode {ARTERY OPTIONS} "unknown option $argument; options take two dashes\n[join $lines \n]"
        }
        if {![string match --?* $argument]} {
            continue
        }
        set name [string range $argument 2 end]
        if {$name ni $names} {
            return -code error -errorcode {ARTERY OPTIONS} "unknown option $argument\n[join $lines \n]"
        }
        if {$name in $valued} {
            if {$index + 1 >= [llength $arguments]} {
                return -code error -errorcode {ARTERY OPTIONS} "option $argument needs a value\n[join $lines \n]"
            }
            incr index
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
