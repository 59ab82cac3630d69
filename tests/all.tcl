package require Tcl 8.6

namespace eval ::harness {
    variable results {}
    variable problems {}
}

# TEST FOLDER
# The harness tests run this script on folders of their own, each with its
# own misses.txt, so a folder may be given in place of this one.
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh tests/all.tcl ?FOLDER?"
    exit 2
}
if {[llength $argv] == 1} {
    set folder [file normalize [lindex $argv 0]]
} else {
    set folder [file dirname [file normalize [info script]]]
}
if {![file isdirectory $folder]} {
    puts stderr "error: no such test folder $folder"
    exit 2
}

# LISTED MISSES
proc ::harness::read_misses {path} {
    variable problems
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} [string trim $line] -> name reason]} {
            lappend problems "[file tail $path] line $line_number: '$line' has no reason after the test name"
            continue
        }
        if {[dict exists $misses $name]} {
            lappend problems "[file tail $path] line $line_number: $name is listed twice"
            continue
        }
        dict set misses $name $reason
    }
    return $misses
}

# RESULTS
proc ::harness::record {file name outcome} {
    variable results
    lappend results [list $file $name $outcome]
}

# Each file runs in an interpreter of its own. The test command is wrapped
# so that every test reports its name and outcome from tcltest's own tally.
proc ::harness::run_file {path} {
    set file [file tail $path]
    set child [interp create]
    interp alias $child ::harness_record {} ::harness::record $file
    $child eval [list set ::argv {}]
    $child eval [list set ::argc 0]
    $child eval {
        package require tcltest 2.5
        proc ::tcltest::ReportToParent {args} {}
        rename ::tcltest::test ::tcltest::original_test
        proc ::tcltest::test {name args} {
            variable numTests
            set failed $numTests(Failed)
            set skipped $numTests(Skipped)
            set code [catch {uplevel 1 [list ::tcltest::original_test $name {*}$args]} result options]
            if {$numTests(Failed) != $failed || $code == 1} {
                ::harness_record $name failed
            } elseif {$numTests(Skipped) != $skipped} {
                ::harness_record $name skipped
            } else {
                ::harness_record $name passed
            }
            return -options $options $result
        }
        rename ::exit ::harness_exit
        proc ::exit {args} {
            return -code error "a test called exit"
        }
    }
    set code [catch {$child eval [list source $path]} message]
    interp delete $child
    if {$code == 1} {
        puts "$file: error while loading: $message"
        record $file "$file (loading)" failed
    }
}

# RUN
set misses [::harness::read_misses [file join $folder misses.txt]]
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $files] == 0} {
    lappend ::harness::problems "no test files in $folder"
}
set started [clock milliseconds]
foreach path $files {
    set before [llength $::harness::results]
    set file_started [clock milliseconds]
    ::harness::run_file $path
    set counts [dict create passed 0 failed 0 skipped 0 listed 0]
    foreach result [lrange $::harness::results $before end] {
        lassign $result file name outcome
        dict incr counts $outcome
        if {$outcome ne "passed" && [dict exists $misses $name]} {
            dict incr counts listed
        }
    }
    set seconds [format %.1f [expr {([clock milliseconds] - $file_started) / 1000.0}]]
    set line "[file tail $path]: [dict get $counts passed] passed, [dict get $counts failed] failed"
    if {[dict get $counts skipped] > 0} {
        append line ", [dict get $counts skipped] skipped"
    }
    if {[dict get $counts listed] > 0} {
        append line ", [dict get $counts listed] listed"
    }
    puts "$line ($seconds s)"
    flush stdout
}

# VERDICT
# A skipped test did not run, and counts as failed.
set passed 0
set failed 0
set unlisted {}
set listed {}
set seen [dict create]
foreach result $::harness::results {
    lassign $result file name outcome
    if {[dict exists $seen $name]} {
        lappend ::harness::problems "test name $name is used twice, in [dict get $seen $name] and $file"
    }
    dict set seen $name $file
    if {$outcome eq "passed"} {
        incr passed
        if {[dict exists $misses $name]} {
            lappend ::harness::problems "$name now passes, drop it from tests/misses.txt"
        }
        continue
    }
    incr failed
    if {[dict exists $misses $name]} {
        lappend listed "$name ($file): [dict get $misses $name]"
    } else {
        lappend unlisted "$name ($file) $outcome"
    }
}
dict for {name reason} $misses {
    if {![dict exists $seen $name]} {
        lappend ::harness::problems "$name is listed in tests/misses.txt, but no such test ran"
    }
}

puts ""
foreach line $listed {
    puts "listed miss: $line"
}
foreach line $unlisted {
    puts "FAILED: $line"
}
foreach line $::harness::problems {
    puts "PROBLEM: $line"
}
set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
puts "[llength $files] files in $seconds s, [llength $listed] listed misses"
puts "tests: $passed passed, $failed failed"
flush stdout
exit [expr {[llength $unlisted] > 0 || [llength $::harness::problems] > 0}]
