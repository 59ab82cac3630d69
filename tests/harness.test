source [file join [file dirname [file normalize [info script]]] support.tcl]

# Builds a test folder from a dict of file name and text, runs the harness
# on it, and returns the exit status, the closing line and the whole output.
proc harness {files} {
    set folder [scratch]
    dict for {name text} $files {
        spill [file join $folder $name] $text
    }
    set result [run [info nameofexecutable] [file join $::root tests all.tcl] $folder]
    set lines [split [string trimright [dict get $result stdout] \n] \n]
    return [list [dict get $result status] [lindex $lines end] [dict get $result stdout]]
}

set header "package require tcltest 2.5\nnamespace import ::tcltest::*\n"
set passing "test one {passes} {expr {1 + 1}} 2\ntest two {passes} {string length abc} 3\n"
set failing "test three {fails} {expr {1 + 1}} 3\n"

# CLOSING LINE AND STATUS
test harness-all-pass {passing tests give status 0 and the count} {
    lrange [harness [list a.test "$header$passing\ncleanupTests\n"]] 0 1
} {0 {tests: 2 passed, 0 failed}}

test harness-unlisted-failure {an unlisted failure gives status 1} {
    lrange [harness [list a.test "$header$passing$failing\ncleanupTests\n"]] 0 1
} {1 {tests: 2 passed, 1 failed}}

test harness-closing-format {the closing line is N passed, N failed} {
    regexp {^(\w+: )?[0-9]+ passed, [0-9]+ failed$} [lindex [harness [list a.test "$header$passing"]] 1]
} 1

test harness-progress {every file gets a progress line} {
    set output [lindex [harness [list a.test "$header$passing" b.test "${header}test four {passes} {} {}\n"]] 2]
    list [regexp -line {^a\.test: 2 passed, 0 failed} $output] [regexp -line {^b\.test: 1 passed, 0 failed} $output]
} {1 1}

# LISTED MISSES
test harness-listed-miss {a listed failure is counted, printed and does not fail the run} {
    lassign [harness [list a.test "$header$passing$failing" misses.txt "three\tthe reason\n"]] status closing output
    list $status $closing [regexp -line {^listed miss: three \(a\.test\): the reason$} $output]
} {0 {tests: 2 passed, 1 failed} 1}

test harness-listed-passes {a listed test that passes fails the run} {
    lassign [harness [list a.test "$header$passing" misses.txt "two    it used to fail\n"]] status closing output
    list $status $closing [regexp -line {two now passes, drop it from tests/misses.txt} $output]
} {1 {tests: 2 passed, 0 failed} 1}

test harness-listed-unknown {a listed test that does not exist fails the run} {
    lassign [harness [list a.test "$header$passing" misses.txt "nosuch\tno such test\n"]] status closing output
    list $status [regexp -line {nosuch is listed in tests/misses.txt, but no such test ran} $output]
} {1 1}

test harness-listed-no-reason {a listed test without a reason fails the run} {
    lassign [harness [list a.test "$header$passing$failing" misses.txt "three\n"]] status closing output
    list $status [regexp -line {has no reason after the test name} $output]
} {1 1}

# FILES THAT GO WRONG
test harness-load-error {a file that errors while loading counts as a failure} {
    lassign [harness [list a.test "$header$passing" b.test "${header}test four {passes} {} {}\nerror {broken file}\n"]] status closing output
    list $status $closing [regexp -line {^b\.test: error while loading: broken file$} $output]
} {1 {tests: 3 passed, 1 failed} 1}

test harness-skip {a skipped test did not run, and counts as failed} {
    lrange [harness [list a.test "$header$passing\ntest five {skipped} -constraints nosuchconstraint -body {} -result {}\n"]] 0 1
} {1 {tests: 2 passed, 1 failed}}

test harness-exit {a test that calls exit fails without ending the run} {
    lrange [harness [list a.test "${header}test six {exits} {exit 0} {}\n" b.test "$header$passing"]] 0 1
} {1 {tests: 2 passed, 1 failed}}

test harness-duplicate-name {a test name used twice fails the run} {
    lassign [harness [list a.test "$header$passing" b.test "$header$passing"]] status closing output
    list $status [regexp -line {test name one is used twice, in a\.test and b\.test} $output]
} {1 1}

test harness-no-files {a folder without test files fails} {
    lindex [harness {}] 0
} 1

finish
