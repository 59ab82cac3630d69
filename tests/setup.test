source [file join [file dirname [file normalize [info script]]] support.tcl]

set setup [file join $::root bin setup]
set in_place "setup: 11 Debian packages, 5 machine tools and the IHP SG13G2 kit are in place\n"

proc setup_with {path args} {
    return [run env PATH=$path {*}$args $::setup]
}

# The machine as it is, after .ci/run and make have run the step
test setup-in-place {a machine with everything prints one line and exits 0} {
    set result [run $setup]
    list [dict get $result status] [expr {[dict get $result stdout] eq $in_place}] [dict get $result stderr]
} {0 1 {}}

# MISSING DEBIAN PACKAGES
# Each case hides apt-get or stands in for it and for id, so no case
# installs anything on the machine that runs the tests.
test setup-no-apt {without apt-get a missing package fails with the Debian command} {
    set result [setup_with [narrowed_path {gnuplot apt-get}]]
    list [dict get $result status] [dict get $result stdout] [dict get $result stderr]
} {1 {} {setup: error: this machine has no apt-get, so the Debian packages gnuplot-nox cannot be installed here; on Debian run: sudo apt-get install -y gnuplot-nox
}}

test setup-not-root {a user other than root is given the one command to run} -setup {
    set log [file join [scratch] apt.log]
    set path [narrowed_path {gnuplot} [list [stand_in id "echo 1000"] [stand_in apt-get "echo \"\$*\" >> $log"]]]
} -body {
    set result [setup_with $path]
    list [dict get $result status] [dict get $result stdout] [dict get $result stderr] [file exists $log]
} -result {1 {} {setup: error: the Debian packages gnuplot-nox are missing and only root can install them; run: sudo apt-get install -y gnuplot-nox
} 0}

test setup-installs {as root the missing packages go to apt-get, and are probed again} -setup {
    set log [file join [scratch] apt.log]
    set path [narrowed_path {gnuplot} [list [stand_in id "echo 0"] [stand_in apt-get "echo \"\$*\" >> $log"]]]
} -body {
    set result [setup_with $path]
    list [dict get $result status] [dict get $result stdout] [dict get $result stderr] [slurp $log]
} -result {1 {setup: installing gnuplot-nox
} {setup: error: after apt-get, the probes of gnuplot-nox still fail; is the python3 or tclsh on PATH another build than Debian's?
} {update -q
install -y -q gnuplot-nox
}}

test setup-apt-fails {an apt-get that fails is an error} -setup {
    set path [narrowed_path {gnuplot} [list [stand_in id "echo 0"] [stand_in apt-get "exit 100"]]]
} -body {
    set result [setup_with $path]
    list [dict get $result status] [dict get $result stderr]
} -result {1 {setup: error: apt-get could not install gnuplot-nox (its output is above)
}}

test setup-gnuplot-without-png {a gnuplot without the pngcairo terminal counts as missing} -setup {
    set path [narrowed_path {gnuplot apt-get} [list [stand_in gnuplot {echo "unknown or ambiguous terminal type" >&2; exit 1}]]]
} -body {
    set result [setup_with $path]
    list [dict get $result status] [string match "*Debian packages gnuplot-nox cannot*" [dict get $result stderr]]
} -result {1 1}

test setup-two-packages {every missing package is named, in the list's order} {
    set result [setup_with [narrowed_path {rsync gnuplot apt-get}]]
    list [dict get $result status] [string match "*on Debian run: sudo apt-get install -y rsync gnuplot-nox\n" [dict get $result stderr]]
} {1 1}

# MACHINE TOOLS AND KIT
test setup-no-netgen {a missing machine tool is named and not installed} {
    set result [setup_with [narrowed_path {netgen}]]
    list [dict get $result status] [dict get $result stdout] [dict get $result stderr]
} {1 {} {setup: error: netgen is not on PATH, and signoff runs LVS with it
}}

test setup-ngspice-version {an ngspice other than 45 is an error} -setup {
    set path [narrowed_path {ngspice} [list [stand_in ngspice {echo "** ngspice-44 : Circuit level simulation program"}]]]
} -body {
    set result [setup_with $path]
    list [dict get $result status] [dict get $result stderr]
} -result {1 {setup: error: ngspice 45 is not on PATH, and the kit's OSDI models are compiled for it
}}

test setup-no-kit {a PDK_ROOT without the kit names each missing file} -setup {
    set root [scratch]
} -body {
    set result [setup_with $::env(PATH) PDK_ROOT=$root]
    set lines [split [string trim [dict get $result stderr]] \n]
    list [dict get $result status] [llength $lines] \
        [expr {[lindex $lines 0] eq "setup: error: the IHP SG13G2 kit has no libs.tech/ngspice/.spiceinit under $root/ihp-sg13g2"}]
} -result {1 5 1}

test setup-no-pdk-root {PDK_ROOT unset is an error} {
    set result [run env -u PDK_ROOT $setup]
    list [dict get $result status] [dict get $result stderr]
} {1 {setup: error: PDK_ROOT is not set, so the IHP SG13G2 kit cannot be found
}}

test setup-all-problems {a missing tool and a missing package are both reported} {
    set result [setup_with [narrowed_path {magic gnuplot apt-get}]]
    set lines [split [string trim [dict get $result stderr]] \n]
    list [dict get $result status] [llength $lines] [string match "*magic is not on PATH*" [lindex $lines 0]] \
        [string match "*packages gnuplot-nox cannot*" [lindex $lines 1]]
} {1 2 1 1}

finish
