namespace eval ::artery::parasitics {
    namespace import ::artery::number ::artery::text
    namespace export main run read keys

    # NET PAIRS OF THE WIRING CAPACITANCE
    # The last three are small. With a fourth across the on-chip Cin of the
    # time, they took 0.1 dB of S21 in the model and 0.15 dB in a run of the
    # extracted bench without them.
    variable wiring_pairs {rf_in vss rf_in src rf_in d1 d1 src d1 ld d1 vb3 d1 vss src vss ld vss
        ld vb3 rf_out vss ld rf_out}

    # SIGNAL NETS OF THE WIRING RESISTANCE
    variable signal_nets {rf_in src d1 ld}

    # DEVICES
    # M1 and M3 are the nmos fingers with their gates on these nets, with
    # their channel ends on the nets given drain first.
    variable nmos sg13_lv_nmos
    variable m1_nets {gate rf_in drain d1 source src}
    variable m3_nets {gate vb3 drain ld source d1}

    # TABLE FINGER
    # The gm/ID tables hold one finger of 5 um with ng=1, and the ratios are
    # taken at tt and at M1's bias in the layout's op bench at tt.
    variable table_finger_um 5.0
    variable table_length_um 0.13
    variable library cornerMOSlv.lib
    variable ratio_corner tt
    variable ratio_view layout

    # OP BENCH
    variable views {schematic layout}
    variable corners {tt ss_hot ff_cold}
    variable op_names {m1_ma vgs_m1_v vds_m1_v vsb_m1_v vgs_m3_v vds_m3_v vsb_m3_v op_vdd op_temp}
    variable vdd_tolerance_v 0.001
    variable temp_tolerance_c 0.01

    # KEYS OF THE OPERATING POINTS
    # VSB and the temperature may take either sign.
    variable point_keys {
        m1_ma positive vgs_m1_v positive vds_m1_v positive vsb_m1_v signed
        vgs_m3_v positive vds_m3_v positive vsb_m3_v signed vb3_v positive
        vdd_v positive temp_c signed
    }

    # Where the tool lies, for the resistance script
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc ::artery::parasitics::fail {message} {
    return -code error -errorcode {ARTERY PARASITICS} $message
}

# KEYS
# "name kind" pairs. A wiring capacitance is read as signed, because a
# pair of nets without a Cw between them has 0 fF, and is then held to
# zero or more by read.
proc ::artery::parasitics::kinds {} {
    variable wiring_pairs
    variable signal_nets
    variable views
    variable corners
    variable point_keys
    set kinds {}
    foreach {a b} $wiring_pairs {
        lappend kinds wire_${a}_${b}_ff signed
    }
    foreach net $signal_nets {
        lappend kinds wire_${net}_ohm positive
    }
    foreach name {cgs cgd cdd} {
        lappend kinds layout_${name}_ratio positive
    }
    foreach view $views {
        foreach corner $corners {
            foreach {name kind} $point_keys {
                lappend kinds ${view}_${corner}_$name $kind
            }
        }
    }
    return $kinds
}

proc ::artery::parasitics::keys {} {
    return [dict keys [kinds]]
}

# READING THE FILE BACK
proc ::artery::parasitics::read {path} {
    return [held $path [::artery::sizing::parse $path [kinds] "parasitics file (write it with artery-match parasitics)"]]
}

proc ::artery::parasitics::held {path values} {
    foreach key [keys] {
        set value [expr {double([dict get $values $key])}]
        if {[string match wire_*_ff $key] && $value < 0} {
            fail "$path: $key = [dict get $values $key] is negative"
        }
        dict set values $key $value
    }
    return $values
}

# SPICE VALUES
# A plain decimal with an optional scale, as the extraction writes 0.95p
proc ::artery::parasitics::spice_value {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> digits scale]} {
        fail "$what: '$text' is not a number"
    }
    if {[catch {number $digits $what} value]} {
        fail $value
    }
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

# NETLIST
# The net of a node is the part of its name before "__".
proc ::artery::parasitics::net_of {node} {
    set end [string first __ $node]
    return [expr {$end < 0 ? $node : [string range $node 0 [expr {$end - 1}]]}]
}

# Lines with continuations joined, as pairs of line number and text
proc ::artery::parasitics::spice_lines {path} {
    set text [::artery::read_text $path "extracted netlist" {ARTERY PARASITICS}]
    set lines {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$path: line $line_number: a continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $line_number $line]
    }
    return $lines
}

# Wiring and other resistors and capacitors, instances with their nodes,
# model and parameters, and every net that a node names
proc ::artery::parasitics::read_netlist {path} {
    set netlist [dict create path $path resistors {} capacitors {} instances {} nets {}]
    set subcircuits 0
    foreach entry [spice_lines $path] {
        lassign $entry line_number line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set where "$path: line $line_number"
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        set nodes {}
        switch -glob -- $head {
            .subckt {
                if {[incr subcircuits] > 1} {
                    fail "$where: a second subcircuit, where the extraction writes one flat cell"
                }
                set nodes [lrange $words 2 end]
            }
            .ends - .end {
            }
            r* - c* {
                if {[llength $words] < 4 || [string match *=* [lindex $words 3]]} {
                    fail "$where: garbled element line '$line', expected 'NAME NODE NODE VALUE'"
                }
                lassign $words name first second value
                set value [spice_value $value "$where, $name"]
                if {$value < 0} {
                    fail "$where: $name has a negative value [lindex $words 3]"
                }
                set nodes [list $first $second]
                set element [list name $name nodes $nodes value $value line $line_number]
                dict lappend netlist [expr {[string match r* $head] ? "resistors" : "capacitors"}] $element
            }
            x* {
                set parameters [dict create]
                set positional {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                        dict set parameters [string tolower $key] $value
                    } elseif {[dict size $parameters] > 0} {
                        fail "$where: garbled instance line, node '$word' after its parameters"
                    } else {
                        lappend positional $word
                    }
                }
                if {[llength $positional] < 2} {
                    fail "$where: garbled instance line '$line', expected nodes and a model"
                }
                set nodes [lrange $positional 0 end-1]
                dict lappend netlist instances [list name [lindex $words 0] nodes $nodes \
                    model [string tolower [lindex $positional end]] parameters $parameters line $line_number]
            }
            default {
                fail "$where: unparsed element line '$line'; the netlist holds only R, C and X elements"
            }
        }
        foreach node $nodes {
            dict set netlist nets [net_of $node] 1
        }
    }
    return $netlist
}

proc ::artery::parasitics::has_net {netlist net need} {
    if {![dict exists $netlist nets $net]} {
        fail "[dict get $netlist path]: no net $net, which $need needs; no node is named $net or ${net}__..."
    }
}

# WIRING CAPACITANCE
# fF between each pair of nets, summed over every Cw that joins them
proc ::artery::parasitics::wiring_capacitance {netlist} {
    variable wiring_pairs
    set sums [dict create]
    foreach element [dict get $netlist capacitors] {
        if {![string match -nocase cw* [dict get $element name]]} {
            continue
        }
        set pair [lsort [lmap node [dict get $element nodes] {net_of $node}]]
        dict set sums $pair [expr {[expr {[dict exists $sums $pair] ? [dict get $sums $pair] : 0.0}] + [dict get $element value]}]
    }
    set values [dict create]
    foreach {a b} $wiring_pairs {
        set key wire_${a}_${b}_ff
        has_net $netlist $a $key
        has_net $netlist $b $key
        set pair [lsort [list $a $b]]
        dict set values $key [expr {[dict exists $sums $pair] ? [dict get $sums $pair] * 1e15 : 0.0}]
    }
    return $values
}

# DEVICES
# Fingers of an nmos whose gate is on the given net, each with the node of
# its drain and of its source. The extraction writes a finger with either
# channel end first, so each is turned to have its drain on the drain net,
# with the junction parameters swapped to match.
proc ::artery::parasitics::fingers {netlist label nets} {
    variable nmos
    set path [dict get $netlist path]
    dict with nets {}
    set found {}
    foreach instance [dict get $netlist instances] {
        set nodes [dict get $instance nodes]
        if {[dict get $instance model] ne $nmos || [llength $nodes] != 4 || [net_of [lindex $nodes 1]] ne $gate} {
            continue
        }
        set where "$path: line [dict get $instance line]"
        set parameters [dict get $instance parameters]
        lassign $nodes first gate_node second
        set ends [list [net_of $first] [net_of $second]]
        if {$ends eq [list $drain $source]} {
            set drain_node $first
            set source_node $second
        } elseif {$ends eq [list $source $drain]} {
            set drain_node $second
            set source_node $first
            foreach {one other} {ad as pd ps} {
                set swapped [dict create]
                foreach {key value} $parameters {
                    dict set swapped [expr {$key eq $one ? $other : $key eq $other ? $one : $key}] $value
                }
                set parameters $swapped
            }
        } else {
            fail "$where: [dict get $instance name], a finger of $label with its gate on $gate, joins [join $ends { and }], not $drain and $source"
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                fail "$where: [dict get $instance name] of $label has no $key"
            }
        }
        dict for {key value} $parameters {
            spice_value $value "$where, [dict get $instance name] $key"
        }
        lappend found [dict create name [dict get $instance name] line [dict get $instance line] \
            drain $drain_node gate $gate_node source $source_node parameters $parameters]
    }
    if {[llength $found] == 0} {
        fail "$path: no $nmos with its gate on $gate, so $label is not in the netlist"
    }
    return $found
}

# Geometry groups of M1's fingers as "parameters count" pairs
proc ::artery::parasitics::groups {m1} {
    set counts [dict create]
    foreach finger $m1 {
        set parameters [dict get $finger parameters]
        set copies 1
        if {[dict exists $parameters m]} {
            set copies [spice_value [dict get $parameters m] "M1's multiplier"]
            dict unset parameters m
        }
        set key [lsort -stride 2 $parameters]
        dict set counts $key [expr {[expr {[dict exists $counts $key] ? [dict get $counts $key] : 0}] + $copies}]
    }
    return $counts
}

# WIRING RESISTANCE
# Ohm through each signal net between two node sets, by the layout's
# resistance script in one call
proc ::artery::parasitics::wiring_resistance {netlist m1 m3} {
    variable root
    set path [dict get $netlist path]
    foreach net {rf_in src ld} {
        has_net $netlist $net wire_${net}_ohm
    }
    set ends [dict create \
        rf_in [list rf_in [lmap finger $m1 {dict get $finger gate}]] \
        src [list src [lmap finger $m1 {dict get $finger source}]] \
        d1 [list [lmap finger $m1 {dict get $finger drain}] [lmap finger $m3 {dict get $finger source}]] \
        ld [list [lmap finger $m3 {dict get $finger drain}] ld]]
    if {[auto_execok python3] eq ""} {
        fail "python3 is not on PATH, so the wiring resistance cannot be solved"
    }
    # Each device end carries its current spread over its fingers, so the
    # ends are not shorted (layout/net_resistance.py, "SPREAD ENDS").
    set command [list python3 [file join $root layout net_resistance.py] $path --spread]
    dict for {net pair} $ends {
        lassign $pair first second
        lappend command --from {*}[lsort -unique $first] --to {*}[lsort -unique $second]
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        set message [string trim [regsub {child process exited abnormally} $output {}]]
        fail "$path: the wiring resistance failed: [regsub {^error: } $message {}]"
    }
    set lines [split [string trim $output] \n]
    if {[llength $lines] != [dict size $ends]} {
        fail "$path: net_resistance.py printed [llength $lines] lines for [dict size $ends] nets: '[string trim $output]'"
    }
    set values [dict create]
    foreach net [dict keys $ends] line $lines {
        if {![regexp {^from .* (\S+) ohm$} $line -> ohms]} {
            fail "$path: net_resistance.py printed '$line' for $net, not a resistance"
        }
        dict set values wire_${net}_ohm [number $ohms "$path: wiring resistance of $net"]
    }
    return $values
}

# A log of another supply or temperature than its corner's is refused.
proc ::artery::parasitics::operating_point {path view corner supplies spec} {
    variable op_names
    variable vdd_tolerance_v
    variable temp_tolerance_c
    set log [::artery::measure::read_op_log $path $op_names "op bench log (make parasitics runs the bench)"]
    set vdd [dict get $supplies $corner vdd]
    set temp [dict get $supplies $corner temp]
    if {abs([dict get $log op_vdd] - $vdd) > $vdd_tolerance_v} {
        fail "$path: op_vdd is [text [dict get $log op_vdd]] V, not the [text $vdd] V of corner $corner in $spec; run the op bench with --corner $corner --at vdd=[text $vdd]"
    }
    if {abs([dict get $log op_temp] - $temp) > $temp_tolerance_c} {
        fail "$path: op_temp is [text [dict get $log op_temp]] C, not the [text $temp] C of corner $corner in $spec"
    }
    set values [dict create]
    foreach name {m1_ma vgs_m1_v vds_m1_v vsb_m1_v vgs_m3_v vds_m3_v vsb_m3_v} {
        dict set values ${view}_${corner}_$name [dict get $log $name]
    }
    dict set values ${view}_${corner}_vb3_v [expr {[dict get $log vgs_m3_v] + [dict get $log vsb_m3_v]}]
    dict set values ${view}_${corner}_vdd_v [dict get $log op_vdd]
    dict set values ${view}_${corner}_temp_c [dict get $log op_temp]
    return $values
}

proc ::artery::parasitics::log_path {folder view corner} {
    return [file join $folder op_${view}_$corner.log]
}

# EXTRACTED DEVICE RATIOS
proc ::artery::parasitics::ratio_deck {groups process temp bias} {
    variable nmos
    variable library
    variable table_finger_um
    variable table_length_um
    dict with bias {}
    set lines [list "* M1's fingers as extracted against one table finger, written by artery-match parasitics"]
    lappend lines ".lib $library mos_$process" ".temp [text $temp]"
    lappend lines "Vgate gate 0 dc [format %.6g $vgs]" "Vdrain drain 0 dc [format %.6g $vds]" "Vbulk bulk 0 dc [format %.6g [expr {-$vsb}]]"
    lappend lines "Xtable drain gate 0 bulk $nmos w=[text $table_finger_um]u l=[text $table_length_um]u ng=1"
    set names {table}
    set index 0
    dict for {parameters count} $groups {
        incr index
        lappend names group$index
        set words [lmap {key value} $parameters {string cat $key = $value}]
        lappend lines "Xgroup$index drain gate 0 bulk $nmos [join $words] m=[text $count]"
    }
    lappend lines ".control" "set num_threads=1" "set numdgt=12" "op"
    set printed {}
    foreach name $names {
        set instance [string tolower x$name]
        set p [dict create]
        foreach quantity {cgs cgsol cgd cgdol cdd cjd} {
            dict set p $quantity "@n.$instance.n$nmos\[$quantity\]"
        }
        dict with p {
            lappend lines "let cgs_$name = $cgs + $cgsol"
            lappend lines "let cgd_$name = $cgd + $cgdol"
            lappend lines "let cdd_$name = $cdd + $cgdol + $cjd"
        }
        lappend printed cgs_$name cgd_$name cdd_$name
    }
    lappend lines "print [join $printed] > ratios.txt" ".endc" ".end"
    return [list [join $lines \n]\n $names]
}

proc ::artery::parasitics::device_ratios {groups work kit process temp bias} {
    variable table_finger_um
    set kit_folder [::artery::gmid::kit_folder $kit]
    set simulator [::artery::gmid::simulator "the extracted device ratios cannot be simulated"]
    lassign [ratio_deck $groups $process $temp $bias] deck names

    # RUN
    file copy -force [file join $kit_folder .spiceinit] [file join $work .spiceinit]
    set ::env(PDK) $kit
    set text [::artery::gmid::check_run $work $simulator ratios $deck]
    set path [file join $work ratios.txt]
    set printed [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set printed $key [number $value "$path, $key"]
        }
    }

    # PER UM OVER THE TABLE FINGER
    set width 0.0
    foreach {parameters count} $groups {
        set width [expr {$width + $count * [spice_value [dict get $parameters w] "M1's w"] * 1e6}]
    }
    set ratios [dict create]
    foreach quantity {cgs cgd cdd} {
        set total 0.0
        foreach name $names {
            if {![dict exists $printed ${quantity}_$name]} {
                fail "the ratios run in $work printed no ${quantity}_$name (see ratios.log there)"
            }
        }
        foreach name [lrange $names 1 end] {
            set total [expr {$total + [dict get $printed ${quantity}_$name]}]
        }
        set table [dict get $printed ${quantity}_table]
        if {$table <= 0} {
            fail "the ratios run in $work gave the table finger a $quantity of [text $table] F"
        }
        dict set ratios layout_${quantity}_ratio [expr {($total / $width) / ($table / $table_finger_um)}]
    }
    return $ratios
}

# COMMIT OF THE LAYOUT
# A change under designs, layout or cells makes the layout another than
# the commit's. The file that this run writes is left out, so that a
# second run on the same checkout does not call its own output a change.
proc ::artery::parasitics::layout_commit {out} {
    if {[catch {exec git rev-parse --short HEAD 2>@1} commit] || ![regexp {^[0-9a-f]+$} $commit]} {
        fail "cannot read the commit of the layout with git here ([string trim $commit]); give --commit"
    }
    if {[catch {exec git rev-parse --show-toplevel 2>@1} top] || [catch {exec git status --porcelain -- designs layout cells 2>@1} changes]} {
        fail "cannot read git status here; give --commit"
    }
    set own [file normalize $out]
    foreach line [split $changes \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[file normalize [file join $top [string range $line 3 end]]] ne $own} {
            return $commit-dirty
        }
    }
    return $commit
}

# WRITTEN FILE
proc ::artery::parasitics::sections {} {
    variable wiring_pairs
    variable signal_nets
    variable views
    variable corners
    variable point_keys
    set sections [list \
        "WIRING CAPACITANCE" "fF between each pair of nets, summed over the extraction's Cw" \
            [lmap {a b} $wiring_pairs {string cat wire_ $a _ $b _ff}] \
        "WIRING RESISTANCE" "Ohm through each signal net's Rw, each end's current split evenly over its terminals" \
            [lmap net $signal_nets {string cat wire_ $net _ohm}] \
        "EXTRACTED M1" "Cgs, Cgd and Cdd per um of M1's fingers as extracted, over one table finger, at tt" \
            {layout_cgs_ratio layout_cgd_ratio layout_cdd_ratio}]
    foreach view $views {
        foreach corner $corners {
            lappend sections "OPERATING POINT, [string toupper $view] AT [string toupper $corner]" "" \
                [lmap {name kind} $point_keys {string cat ${view}_${corner}_ $name}]
        }
    }
    return $sections
}

proc ::artery::parasitics::file_text {values commit netlist logs} {
    set lines [list "# Generated by artery-match parasitics from the layout of commit $commit; make parasitics writes it, do not edit."]
    lappend lines "# Netlist $netlist, op bench logs [log_path $logs VIEW CORNER]"
    set written {}
    foreach {title about keys} [sections] {
        lappend lines "" "# $title"
        if {$about ne ""} {
            lappend lines "# $about"
        }
        foreach key $keys {
            lappend lines "set $key [dict get $values $key]"
            lappend written $key
        }
    }
    if {[lsort $written] ne [lsort [keys]]} {
        fail "the written file's keys are not those of ::artery::parasitics::keys"
    }
    return [join $lines \n]\n
}

# RUN
# Every input is read and checked before the simulation, and the file is
# written only when every value is known.
proc ::artery::parasitics::run {options} {
    variable signal_nets
    variable views
    variable corners
    variable ratio_view
    variable ratio_corner
    variable m1_nets
    variable m3_nets
    dict with options {}
    set say [list apply {{line} {puts $line; flush stdout}}]
    if {[dict exists $options progress]} {
        set say $progress
    }

    # OPTIONS
    if {$commit eq ""} {
        set commit [layout_commit $out]
    } elseif {![regexp {^[0-9a-f]{4,40}(-dirty)?$} $commit]} {
        fail "--commit '$commit' is not a short commit, such as e8b765a or e8b765a-dirty"
    }
    set inputs [list --netlist $netlist --spec $spec]
    foreach view $views {
        foreach corner $corners {
            lappend inputs "--logs, $view at $corner," [log_path $logs $view $corner]
        }
    }
    ::artery::distinct_paths [list --out $out] $inputs {ARTERY PARASITICS}
    foreach {option folder} [list --out [file dirname $out] --work $work] {
        if {[file exists $folder] && ![file isdirectory $folder]} {
            fail "$option: $folder is a file, not a folder"
        }
    }

    # CORNERS
    set supplies [::artery::gmid::read_corners $spec]
    foreach corner $corners {
        if {![dict exists $supplies $corner vdd]} {
            fail "$spec: no corner $corner with a vdd, where the op bench runs each of [join $corners {, }]"
        }
    }

    # OPERATING POINTS
    set values [dict create]
    foreach view $views {
        foreach corner $corners {
            set path [log_path $logs $view $corner]
            set values [dict merge $values [operating_point $path $view $corner $supplies $spec]]
            {*}$say "op bench $view at $corner: M1 [format %.4f [dict get $values ${view}_${corner}_m1_ma]] mA, vb3 [format %.4f [dict get $values ${view}_${corner}_vb3_v]] V, from $path"
        }
    }

    # WIRING
    set parsed [read_netlist $netlist]
    {*}$say "netlist $netlist: [llength [dict get $parsed resistors]] resistors, [llength [dict get $parsed capacitors]] capacitors, [llength [dict get $parsed instances]] instances"
    set values [dict merge $values [wiring_capacitance $parsed]]
    set m1 [fingers $parsed M1 $m1_nets]
    set m3 [fingers $parsed M3 $m3_nets]
    {*}$say "M1 has [llength $m1] fingers and M3 [llength $m3]"
    set values [dict merge $values [wiring_resistance $parsed $m1 $m3]]
    {*}$say "wiring resistance: [join [lmap net $signal_nets {format "%s %.4g ohm" $net [dict get $values wire_${net}_ohm]}] {, }]"

    # DEVICE RATIOS
    set groups [groups $m1]
    set bias [dict create]
    foreach name {vgs vds vsb} {
        dict set bias $name [dict get $values ${ratio_view}_${ratio_corner}_${name}_m1_v]
    }
    if {[catch {file mkdir $work} message]} {
        fail "--work: cannot make the run folder $work: $message"
    }
    set work [file normalize $work]
    set corner_entry [dict get $supplies $ratio_corner]
    set values [dict merge $values [device_ratios $groups $work $kit \
        [dict get $corner_entry process] [dict get $corner_entry temp] $bias]]
    {*}$say "M1 as extracted, [dict size $groups] geometries, over the table finger: Cgs [format %.4f [dict get $values layout_cgs_ratio]],\
        Cgd [format %.4f [dict get $values layout_cgd_ratio]], Cdd [format %.4f [dict get $values layout_cdd_ratio]]"

    # WRITE
    # Values are rounded to the digits written, so that the file reads back
    # to the very values returned here.
    dict for {key value} $values {
        dict set values $key [expr {double([format %.6g $value])}]
    }
    set text [file_text [dict map {key value} $values {format %.6g $value}] $commit $netlist $logs]
    held "$out (as written)" [::artery::sizing::parse_text "$out (as written)" $text [kinds]]
    ::artery::write_files [list --out $out $text] $inputs {ARTERY PARASITICS}
    {*}$say "wrote $out for the layout of commit $commit"
    return $values
}

# SUPPLY OF EACH CORNER
# For the Makefile, which runs the op bench at each corner's own supply
proc ::artery::parasitics::supplies {spec} {
    variable corners
    set supplies [::artery::gmid::read_corners $spec]
    set lines {}
    foreach corner $corners {
        if {![dict exists $supplies $corner vdd]} {
            fail "$spec: no corner $corner with a vdd"
        }
        lappend lines "$corner [text [dict get $supplies $corner vdd]]"
    }
    return [join $lines \n]
}

proc ::artery::parasitics::main {arguments} {
    if {[lindex $arguments 0] eq "supplies"} {
        lassign [::artery::options [lrange $arguments 1 end] {{spec.arg signoff/lna.limits.toml "specification with the corners"}} \
            "artery-match parasitics supplies \[--spec FILE\]"] options rest
        if {[llength $rest] > 0} {
            fail "unexpected arguments: $rest"
        }
        puts [supplies [dict get $options spec]]
        return
    }
    set definitions {
        {netlist.arg build/signoff/lna/netlists/lna_core.spice "extracted netlist of the last signoff run"}
        {logs.arg build/parasitics "folder of the op bench logs, op_VIEW_CORNER.log for VIEW schematic and layout and CORNER tt, ss_hot and ff_cold"}
        {spec.arg signoff/lna.limits.toml "specification with the corners"}
        {out.arg designs/lna/parasitics.tcl "file to write"}
        {work.arg build/parasitics "run folder of the ratio simulation"}
        {commit.arg "" "commit of the layout (default git rev-parse --short HEAD here, with -dirty for changes under designs, layout or cells)"}
        {kit.arg ihp-sg13g2 "kit under PDK_ROOT"}
    }
    lassign [::artery::options $arguments $definitions "artery-match parasitics \[options\]"] options rest
    if {[llength $rest] > 0} {
        fail "unexpected arguments: $rest"
    }
    run $options
}
