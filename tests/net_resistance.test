source [file join [file dirname [file normalize [info script]]] support.tcl]

set script [file join $::root layout net_resistance.py]
set network [file join $::cases net_resistance network.spice]

# Runs the script and returns its exit status with its lines, or its message.
proc resistance {netlist args} {
    set result [run python3 $::script $netlist {*}$args]
    if {[dict get $result status] != 0} {
        return [list [dict get $result status] [string trim [dict get $result stderr]]]
    }
    return [list 0 [split [string trim [dict get $result stdout]] \n]]
}

# Ohms between the first two nodes, from the first line.
proc ohms {netlist args} {
    lassign [resistance $netlist {*}$args] status lines
    if {$status != 0} {
        return -code error "net_resistance.py failed: $lines"
    }
    if {![regexp {^\S+ \S+ (\S+) ohm$} [lindex $lines 0] -> value]} {
        return -code error "not a resistance line: '[lindex $lines 0]'"
    }
    return $value
}

# KNOWN NETWORK
test net-resistance-series-parallel {10 ohm, two 20 ohm in parallel and 30 ohm in series make 50 ohm} -body {
    near [ohms $network a a__t3] 50 1e-4
} -result 1

test net-resistance-scaled-value {a resistor of 1k adds 1000 ohm} -body {
    near [ohms $network a a__t4] 1050 1e-4
} -result 1

test net-resistance-other-net {resistors to another net, and a net with the same prefix, are not counted} -body {
    list [near [ohms $network a a__t3] 50 1e-4] [near [ohms $network a2 a2__n1] 5 1e-4]
} -result {1 1}

test net-resistance-instance-pin {a cap_cmim's top plate and a transistor's first pin, by name and number} -body {
    list [near [ohms $network a X1:top] 50 1e-4] [near [ohms $network X2:drain a__n1] 1040 1e-4] [near [ohms $network a X1:1] 50 1e-4]
} -result {1 1 1}

test net-resistance-every-pair {three nodes give three pairs} -body {
    lassign [resistance $network a a__n1 a__t3] status lines
    list $status [llength $lines] [lindex $lines 2]
} -result {0 3 {a__n1 a__t3 40.0000 ohm}}

# NODES THAT FAIL
test net-resistance-not-connected {a node on an island of the net fails and names it} -body {
    lassign [resistance $network a a__n9] status text
    list [expr {$status != 0}] [string match "*a__n9 not connected to a*" $text]
} -result {1 1}

test net-resistance-unknown-node {a node that the net lacks fails and names it} -body {
    lassign [resistance $network a a__n77] status text
    list [expr {$status != 0}] [string match "*no node a__n77*" $text]
} -result {1 1}

test net-resistance-two-nets {nodes of two nets fail} -body {
    lassign [resistance $network a X1:bottom] status text
    list [expr {$status != 0}] [string match "*several nets (a, b)*" $text]
} -result {1 1}

test net-resistance-unknown-pin {a pin that the device lacks fails and names the pins it has} -body {
    lassign [resistance $network a X1:gate] status text
    list [expr {$status != 0}] [string match "*no pin gate*top, bottom*" $text]
} -result {1 1}

test net-resistance-unknown-instance {an instance that the netlist lacks fails} -body {
    lassign [resistance $network a X9:top] status text
    list [expr {$status != 0}] [string match "*no instance X9*" $text]
} -result {1 1}

# FILES THAT FAIL
test net-resistance-missing-file {a missing netlist fails and names the file} -body {
    lassign [resistance /nonexistent/lna_core.spice a a__n1] status text
    list [expr {$status != 0}] [string match "*/nonexistent/lna_core.spice: no such file*" $text]
} -result {1 1}

test net-resistance-garbled-value {a resistance that is no number fails and names the line} -body {
    lassign [resistance [file join $::cases net_resistance garbled_value.spice] a a__n1] status text
    list [expr {$status != 0}] [string match "*line 3: 'ten' is no resistance*" $text]
} -result {1 1}

test net-resistance-garbled-line {a resistor line without its value fails and names the line} -body {
    lassign [resistance [file join $::cases net_resistance garbled_line.spice] a a__n1] status text
    list [expr {$status != 0}] [string match "*line 3:*" $text]
} -result {1 1}

test net-resistance-capacitance-only {a netlist without wiring resistors fails} -body {
    lassign [resistance [file join $::cases net_resistance capacitance_only.spice] a b] status text
    list [expr {$status != 0}] [string match "*no wiring resistors*" $text]
} -result {1 1}

test net-resistance-binary-file {a file that is not text fails} -body {
    set path [file join [scratch] binary.spice]
    set channel [open $path wb]
    puts -nonewline $channel "\x00\xff\xfe\x80"
    close $channel
    lassign [resistance $path a b] status text
    list [expr {$status != 0}] [string match "*cannot read it as text*" $text]
} -result {1 1}

# SPREAD ENDS
# 10 ohm from a to the first finger and 20 ohm on to the second. Half the
# current runs through the 20 ohm, so the power is I^2 (10 + 20 / 4) and
# the resistance 15 ohm, where shorting the fingers gives 10 ohm.
set ladder {* two fingers on a line
.subckt ladder a
Rw0 a a__n1 10
Rw1 a__n1 a__n2 20
X1 a__n1 g s s sg13_lv_nmos w=1u l=0.13u
X2 a__n2 g s s sg13_lv_nmos w=1u l=0.13u
.ends ladder
}

test net-resistance-spread {a current split over two fingers sees 15 ohm, shorted ends 10 ohm} -body {
    set path [spill [file join [scratch] ladder.spice] $ladder]
    list [lindex [resistance $path --spread --from a --to a__n1 a__n2] 1] [lindex [resistance $path --from a --to a__n1 a__n2] 1]
} -result {{{from 1 node to 2 nodes 15 ohm}} {{from 1 node to 2 nodes 10 ohm}}}

test net-resistance-spread-alone {--spread without --from and --to fails} -body {
    set path [spill [file join [scratch] ladder.spice] $ladder]
    lassign [resistance $path a a__n1 --spread] status text
    list [expr {$status != 0}] [string match "*--spread needs --from and --to*" $text]
} -result {1 1}

test net-resistance-cut-file {a netlist cut inside its last line fails and names the line} -body {
    set text [slurp $network]
    set path [spill [file join [scratch] cut.spice] [string range $text 0 end-2]]
    lassign [resistance $path a a__t3] status text
    list [expr {$status != 0}] [string match "*cut.spice: line * has no newline at its end*" $text]
} -result {1 1}

test net-resistance-overflow {a resistance that overflows fails and names the line} -body {
    set text [slurp [file join $::cases net_resistance garbled_value.spice]]
    set path [spill [file join [scratch] overflow.spice] [string map {ten 1e400} $text]]
    lassign [resistance $path a a__n1] status text
    list [expr {$status != 0}] [string match "*line 3: '1e400' is no resistance*" $text]
} -result {1 1}

finish
