package require tcltest 2.5
namespace import ::tcltest::*

# PROJECT
set ::root [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::root tests cases]
lappend ::auto_path [file join $::root tcl]
package require artery

# SCRATCH FOLDERS
# Every test file works under a folder of its own in the system temporary
# folder, never in the work tree, and removes it when it finishes.
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set ::scratch_base $::env(TMPDIR)
} else {
    set ::scratch_base /tmp
}
set ::scratch_base [file join $::scratch_base artery-tests-[pid]-[clock clicks]]
file mkdir $::scratch_base
configure -tmpdir $::scratch_base
set ::scratch_count 0

proc scratch {} {
    set folder [file join $::scratch_base [incr ::scratch_count]]
    file mkdir $folder
    return $folder
}

proc finish {} {
    file delete -force $::scratch_base
    cleanupTests
}

# FILES
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# COMMANDS
# Runs a command with stdout and stderr in files, and returns the exit
# status with both texts.
proc run {args} {
    set folder [scratch]
    set out [file join $folder stdout]
    set err [file join $folder stderr]
    set status 0
    if {[catch {exec -ignorestderr -- {*}$args > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "cannot run $args: $message"
        }
        set status [lindex $code 2]
    }
    return [dict create status $status stdout [slurp $out] stderr [slurp $err]]
}

# STAND-INS
# A folder holding one shell script named NAME, to go in front of PATH
# in place of the real command
proc stand_in {name body} {
    set folder [scratch]
    set path [spill [file join $folder $name] "#!/bin/sh\n$body\n"]
    file attributes $path -permissions 0755
    return $folder
}

# NARROWED PATH
# A folder of links to the commands of the FRONT folders and then to every
# command on PATH, the first of each name, with the PATH commands named in
# HIDDEN left out, for tests of what a machine without a tool does.
proc narrowed_path {hidden {front {}}} {
    set folder [scratch]
    foreach directory [concat $front [split $::env(PATH) :]] {
        set from_path [expr {$directory ni $front}]
        foreach path [glob -nocomplain -directory $directory *] {
            set name [file tail $path]
            set link [file join $folder $name]
            if {($from_path && $name in $hidden) || ![catch {file lstat $link stat}]} {
                continue
            }
            if {[file isfile $path] && [file executable $path]} {
                file link -symbolic $link $path
            }
        }
    }
    return $folder
}

proc artery {args} {
    return [run [info nameofexecutable] [file join $::root bin artery-match] {*}$args]
}

# Figures printed as "name = number", as a dict.
proc figures {text} {
    set figures [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            return -code error "not a figure line: '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Message of an error, or a note that none came.
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# SIZING VARIANTS
# A copy of the committed sizing in a scratch folder with one key's line
# replaced (or removed, for an empty line).
proc sizing_variant {name key line} {
    set text [slurp [file join $::root designs lna sizing.tcl]]
    if {![regsub -line "^set $key \[^\n\]*\$" $text $line text]} {
        return -code error "the sizing has no line for $key"
    }
    return [spill [file join [scratch] $name.tcl] $text]
}

# A copy of the committed sizing with each key of CHANGES set to its value.
proc sizing_with {name changes} {
    set text [slurp [file join $::root designs lna sizing.tcl]]
    foreach {key value} $changes {
        if {![regsub -line "^set $key \[^\n\]*\$" $text "set $key $value" text]} {
            return -code error "the sizing has no line for $key"
        }
    }
    return [spill [file join [scratch] $name.tcl] $text]
}
