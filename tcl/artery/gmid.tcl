namespace eval ::artery::gmid {
    namespace import ::artery::number ::artery::options ::artery::text
    # DEVICES
    # The PSP instance inside each kit subcircuit, whose operating-point
    # values the sweep saves.
    variable devices {
        sg13_lv_nmos {instance nsg13_lv_nmos polarity 1 library cornerMOSlv.lib}
        sg13_lv_pmos {instance nsg13_lv_pmos polarity -1 library cornerMOSlv.lib}
    }

    # GRID
    # VDS is dense from 0.225 to 0.7 V, where M1 and M3 sit under the
    # cascode, and VSB reaches 0.6 V for M3's source (review T3).
    variable finger_width_um 5
    variable default_l {0.13 0.18 0.26 0.36 0.5 0.72 1 2}
    variable default_vds {0.05 0.1 0.15 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45
        0.475 0.5 0.525 0.55 0.575 0.6 0.625 0.65 0.675 0.7 0.8 0.9 1.0 1.1 1.2}
    variable default_vsb {0 0.15 0.3 0.45 0.6}
    variable default_vgs_step 0.01
    variable vgs_step_max 0.1
    variable vgs_max 1.2
    variable voltage_max 1.2

    # TABLE COLUMNS
    # The sweep writes every column after l_um. Extensive quantities are per
    # um of drawn width, and capacitances include overlap and, for Cdd, the
    # drain junction.
    variable columns {l_um vsb_v vds_v vgs_v id_w gm_id gm_w gds_w gmb_w cgs_w cgd_w cgb_w cdd_w cgg_w
        ft_cgs ft_cgg gm_gds vdsat vth gamma}
    variable boltzmann 1.380649e-23
}

proc ::artery::gmid::fail {message} {
    return -code error -errorcode {ARTERY GMID} $message
}

# LISTS
# A list option is given as "0.13,0.18" or as a Tcl list. Each value must
# lie in the range and the list must rise strictly.
proc ::artery::gmid::number_list {text what low high} {
    set values {}
    foreach item [split [string map {, " "} $text]] {
        if {$item eq ""} {
            continue
        }
        set value [number $item $what]
        if {$value < $low || $value > $high} {
            fail "$what: $item is outside $low to $high"
        }
        if {[llength $values] > 0 && $value <= [lindex $values end]} {
            fail "$what: values must rise, and $item follows [lindex $values end]"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        fail "$what: no values given"
    }
    return $values
}

# CORNERS
# The corners come from the specification, so the tables use the same
# process and temperature as the benches.
proc ::artery::gmid::read_corners {spec} {
    set text [::artery::read_text $spec "specification file" {ARTERY GMID}]
    set entries {}
    set inside 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
            if {$inside} {
                lappend entries [dict create line $line_number]
            }
            continue
        }
        if {!$inside || ![regexp {^(name|process|temp|vdd|res|cap)\s*=\s*(.+)$} $line -> key value]} {
            continue
        }
        set value [string trim [string trim [lindex [split $value #] 0]] \"]
        lset entries end [dict replace [lindex $entries end] $key $value]
    }
    set corners [dict create]
    foreach entry $entries {
        set where "$spec line [dict get $entry line]"
        foreach key {name process temp} {
            if {![dict exists $entry $key]} {
                fail "$where: the corner has no $key"
            }
        }
        set temp [number [dict get $entry temp] "$where, temp"]
        dict set corners [dict get $entry name] [dict create process [dict get $entry process] temp $temp]
        if {[dict exists $entry vdd]} {
            dict set corners [dict get $entry name] vdd [number [dict get $entry vdd] "$where, vdd"]
        }
        foreach key {res cap} {
            dict set corners [dict get $entry name] $key [expr {[dict exists $entry $key] ? [dict get $entry $key] : "typ"}]
        }
    }
    if {[dict size $corners] == 0} {
        fail "$spec: no \[\[corner\]\] tables"
    }
    return $corners
}

# KIT AND SIMULATOR
proc ::artery::gmid::kit_folder {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so the kit $kit cannot be found"
    }
    set folder [file join $::env(PDK_ROOT) $kit libs.tech ngspice]
    if {![file isdirectory [file join $::env(PDK_ROOT) $kit]]} {
        fail "kit $kit is not under PDK_ROOT ($::env(PDK_ROOT))"
    }
    foreach file {.spiceinit models/cornerMOSlv.lib} {
        if {![file isfile [file join $folder $file]]} {
            fail "kit $kit has no [file join libs.tech ngspice $file]"
        }
    }
    return $folder
}

proc ::artery::gmid::simulator {{consequence "no table can be built"}} {
    set path [auto_execok ngspice]
    if {$path eq ""} {
        fail "ngspice is not on PATH, so $consequence"
    }
    return [lindex $path 0]
}

proc ::artery::gmid::device_entry {device} {
    variable devices
    if {![dict exists $devices $device]} {
        fail "device $device is not known; use one of [join [dict keys $devices] {, }]"
    }
    return [dict get $devices $device]
}

# A device option: one name, a comma list or all
proc ::artery::gmid::device_names {option} {
    variable devices
    set names [expr {$option eq "all" ? [dict keys $devices] : [split $option ,]}]
    foreach name $names {
        device_entry $name
    }
    return $names
}

# DECK
proc ::artery::gmid::deck {job} {
    variable finger_width_um
    variable boltzmann
    variable vgs_max
    dict with job {}
    set entry [device_entry $device]
    set probe "@n.xdevice.[dict get $entry instance]"
    set sign [dict get $entry polarity]
    set kelvin [expr {$temp + 273.15}]

    set lines {}
    lappend lines "* generated by artery-match gmid: $device at $corner, L $l um"
    lappend lines ".lib [dict get $entry library] mos_$process"
    lappend lines ".temp [text $temp]"
    lappend lines "Vgate gate 0 0" "Vdrain drain 0 0" "Vsource source 0 0" "Vbulk bulk 0 0"
    lappend lines "Xdevice drain gate source bulk $device w=${finger_width_um}u l=[text $l]u ng=1"
    lappend lines ".control" "set num_threads=1" "set wr_singlescale"
    set saved {}
    foreach name {ids gm gds gmb cgs cgsol cgd cgdol cgb cgg cdd cjd vdss vth sid} {
        lappend saved "$probe\[$name\]"
    }
    lappend lines "save gate [join $saved]"
    lappend lines "foreach vsb [join [lmap v $vsb_list {text $v}]]"
    lappend lines "foreach vds [join [lmap v $vds_list {text $v}]]"
    lappend lines "alter vbulk dc = [expr {$sign > 0 ? "-" : ""}]\$vsb"
    lappend lines "alter vdrain dc = [expr {$sign > 0 ? "" : "-"}]\$vds"
    lappend lines "dc vgate 0 [text [expr {$sign * $vgs_max}]] [text [expr {$sign * $vgs_step}]]"

    # Columns after l_um, in the table's order
    lappend lines "let vsb_v = 0 * v(gate) + \$vsb"
    lappend lines "let vds_v = 0 * v(gate) + \$vds"
    lappend lines "let vgs_v = abs(v(gate))"
    lappend lines "let ids = $probe\[ids\]"
    lappend lines "let gm = $probe\[gm\]"
    lappend lines "let cgs_total = $probe\[cgs\] + $probe\[cgsol\]"
    lappend lines "let cgd_total = $probe\[cgd\] + $probe\[cgdol\]"
    lappend lines "let cgg_total = $probe\[cgg\] + $probe\[cgsol\] + $probe\[cgdol\]"
    lappend lines "let id_w = ids / $finger_width_um"
    lappend lines "let gm_id = gm / ids"
    lappend lines "let gm_w = gm / $finger_width_um"
    lappend lines "let gds_w = $probe\[gds\] / $finger_width_um"
    lappend lines "let gmb_w = $probe\[gmb\] / $finger_width_um"
    lappend lines "let cgs_w = cgs_total / $finger_width_um"
    lappend lines "let cgd_w = cgd_total / $finger_width_um"
    lappend lines "let cgb_w = $probe\[cgb\] / $finger_width_um"
    lappend lines "let cdd_w = ($probe\[cdd\] + $probe\[cgdol\] + $probe\[cjd\]) / $finger_width_um"
    lappend lines "let cgg_w = cgg_total / $finger_width_um"
    lappend lines "let ft_cgs = gm / (2 * pi * cgs_total)"
    lappend lines "let ft_cgg = gm / (2 * pi * cgg_total)"
    lappend lines "let gm_gds = gm / $probe\[gds\]"
    lappend lines "let vdsat = abs($probe\[vdss\])"
    lappend lines "let vth = abs($probe\[vth\])"
    lappend lines "let gamma = $probe\[sid\] / (4 * $boltzmann * [text $kelvin] * gm)"
    lappend lines "wrdata data.txt vsb_v vds_v vgs_v id_w gm_id gm_w gds_w gmb_w cgs_w cgd_w cgb_w cdd_w cgg_w ft_cgs ft_cgg gm_gds vdsat vth gamma"
    lappend lines "set appendwrite" "destroy all" "end" "end" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# RUN OUTPUT
# wrdata puts the sweep's scale first, then the columns. The worker's awk
# puts L in place of the scale and commas between, because the same work
# in this process took longer than the run and held up the pool. Each
# line must hold only plain numbers, and the count must match the grid,
# so a run that stopped early or gave nan is an error that names its
# folder.
proc ::artery::gmid::read_run {job folder} {
    variable columns
    dict with job {}
    set name "run $device $corner L [text $l] um in $folder"
    if {![file isfile [file join $folder data.txt]]} {
        fail "$name wrote no data.txt (see ngspice.log there)"
    }
    ::artery::read_text [file join $folder data.txt] "data.txt of the $name" {ARTERY GMID}
    set channel [open [file join $folder rows.csv] r]
    set text [string trim [read $channel]]
    close $channel

    # Plain numbers only, as many as the columns
    set lines [split $text \n]
    set width [llength $columns]
    set garbled [expr {$text eq "" || [regexp {[^-+0-9.e,\n]} $text]}]
    set number {[-+]?[0-9]\.[0-9]+e[-+][0-9]+}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {$garbled ? ![regexp "^[text $l](,$number){[expr {$width - 1}]}\$" $line] : [llength [split $line ,]] != $width} {
            set channel [open [file join $folder data.txt] r]
            set raw [split [read $channel] \n]
            close $channel
            set shown [string range [string trim [lindex $raw $line_number-1]] 0 80]
            fail "$name: data.txt line $line_number is not $width plain numbers: '$shown'"
        }
    }
    if {$garbled} {
        fail "$name: data.txt holds something other than plain numbers"
    }
    set expected [expr {[llength $vsb_list] * [llength $vds_list] * [vgs_count $vgs_step]}]
    if {[llength $lines] != $expected} {
        fail "$name: data.txt has [llength $lines] points, the grid has $expected"
    }
    return [list [llength $lines] $text]
}

proc ::artery::gmid::vgs_count {step} {
    variable vgs_max
    return [expr {int(round($vgs_max / $step)) + 1}]
}

# POOL
# Each worker has its own folder and runs one ngspice at a time there.
# The pool stops at the first failure and ends the runs still going.
proc ::artery::gmid::run_pool {jobs workers work_folder kit_folder kit progress} {
    variable pool
    set simulator [simulator]
    array unset pool
    set pool(queue) $jobs
    set pool(total) [llength $jobs]
    set pool(finished) 0
    set pool(running) 0
    set pool(failure) ""
    set pool(results) [dict create]
    set pool(progress) $progress
    set pool(started) [clock milliseconds]
    set pool(kit) $kit

    for {set worker 1} {$worker <= $workers} {incr worker} {
        set folder [file join $work_folder worker-$worker]
        file delete -force $folder
        file mkdir $folder
        file copy -force [file join $kit_folder .spiceinit] [file join $folder .spiceinit]
        set pool(folder,$worker) $folder
        start_next $worker $simulator
    }
    while {$pool(running) > 0} {
        vwait ::artery::gmid::pool(running)
    }
    if {$pool(failure) ne ""} {
        fail $pool(failure)
    }
    return $pool(results)
}

proc ::artery::gmid::start_next {worker simulator} {
    variable pool
    if {$pool(failure) ne "" || [llength $pool(queue)] == 0} {
        return
    }
    set job [lindex $pool(queue) 0]
    set pool(queue) [lrange $pool(queue) 1 end]
    set folder $pool(folder,$worker)
    file delete -force [file join $folder data.txt] [file join $folder rows.csv] [file join $folder ngspice.log]
    ::artery::write_text [file join $folder deck.sp] [deck $job]
    set script {cd "$1" && export PDK="$3" && "$2" -b -o ngspice.log deck.sp || exit $?
        [ -f data.txt ] || exit 0
        exec awk -v OFS=, -v length_um="$4" '{ $1 = length_um; print }' data.txt > rows.csv}
    set channel [open |[list sh -c $script sh $folder $simulator $pool(kit) [text [dict get $job l]] 2>@1] r]
    fconfigure $channel -blocking 0
    set pool(channel,$worker) $channel
    set pool(job,$worker) $job
    set pool(start,$worker) [clock milliseconds]
    incr pool(running)
    fileevent $channel readable [list ::artery::gmid::collect $worker $simulator]
}

proc ::artery::gmid::collect {worker simulator} {
    variable pool
    set channel $pool(channel,$worker)
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set job $pool(job,$worker)
    set folder $pool(folder,$worker)
    dict with job {}
    set name "$device $corner L [text $l] um"
    if {$pool(failure) eq ""} {
        if {$status} {
            set pool(failure) "run $name failed in $folder: ngspice: [lindex [split $message \n] end] (see ngspice.log there)"
        } elseif {[catch {read_run $job $folder} rows]} {
            set pool(failure) $rows
        } else {
            lassign $rows count text
            dict set pool(results) [list $device $corner $l] $text
            incr pool(finished)
            set seconds [expr {([clock milliseconds] - $pool(start,$worker)) / 1000.0}]
            {*}$pool(progress) [format "gmid: %d/%d %s, %d points, %.1f s, worker %d" \
                $pool(finished) $pool(total) $name $count $seconds $worker]
        }
    }
    if {$pool(failure) ne ""} {
        stop_all
    }
    incr pool(running) -1
    start_next $worker $simulator
}

proc ::artery::gmid::stop_all {} {
    variable pool
    foreach key [array names pool channel,*] {
        set channel $pool($key)
        if {[catch {pid $channel} pids]} {
            continue
        }
        foreach process $pids {
            catch {exec kill $process}
        }
    }
}

# TABLE FILE
# The table goes to a temporary file beside its place and is renamed, so a
# failed build never leaves a partial table.
proc ::artery::gmid::table_text {header rows_by_l} {
    variable columns
    set lines [lmap line $header {string cat "# " $line}]
    lappend lines [join $columns ,] {*}$rows_by_l
    return [join $lines \n]\n
}

proc ::artery::gmid::table_path {folder device corner} {
    return [file join $folder ${device}_$corner.csv]
}

# BUILD
proc ::artery::gmid::build {options} {
    variable vgs_max
    variable vgs_step_max
    variable voltage_max
    variable finger_width_um
    dict with options {}
    set corners [read_corners $spec]
    set kit_folder [kit_folder $kit]
    set device_names [device_names $device]
    set corner_names [expr {$corner eq "all" ? [dict keys $corners] : [split $corner ,]}]
    foreach name $corner_names {
        if {![dict exists $corners $name]} {
            fail "corner $name is not in $spec; it has [join [dict keys $corners] {, }]"
        }
    }
    set l_list [number_list $l "--l" 0.13 100]
    set vds_list [number_list $vds "--vds" 0.01 $voltage_max]
    set vsb_list [number_list $vsb "--vsb" 0 $voltage_max]
    set vgs_step [number $vgs_step "--vgs-step"]
    if {$vgs_step <= 0 || $vgs_step > $vgs_step_max + 1e-12} {
        fail "--vgs-step: $vgs_step V is outside 0 to $vgs_step_max V"
    }
    if {abs($vgs_max / $vgs_step - round($vgs_max / $vgs_step)) > 1e-6} {
        fail "--vgs-step: $vgs_step V does not divide $vgs_max V"
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        fail "--workers: $workers is not a whole number of 1 or more"
    }

    # One run per device, corner and L
    set jobs {}
    foreach name $device_names {
        foreach corner_name $corner_names {
            set entry [dict get $corners $corner_name]
            foreach length $l_list {
                lappend jobs [dict create device $name corner $corner_name process [dict get $entry process] \
                    temp [dict get $entry temp] l $length vds_list $vds_list vsb_list $vsb_list vgs_step $vgs_step]
            }
        }
    }
    set workers [expr {min(int($workers), [llength $jobs])}]
    file mkdir $tables $work
    {*}$progress "gmid: [llength $jobs] runs of [expr {[llength $vsb_list] * [llength $vds_list] * [vgs_count $vgs_step]}] points on $workers workers, run folders in $work"
    set started [clock milliseconds]
    set results [run_pool $jobs $workers $work $kit_folder $kit $progress]

    # One table per device and corner
    set written {}
    set outputs {}
    foreach name $device_names {
        foreach corner_name $corner_names {
            set entry [dict get $corners $corner_name]
            set rows_by_l [lmap length $l_list {dict get $results [list $name $corner_name $length]}]
            set header [list \
                "generated by artery-match gmid [join $command_line]" \
                "device: $name" \
                "corner: $corner_name" \
                "kit: $kit" \
                "library: mos_[dict get $entry process]" \
                "temperature_c: [text [dict get $entry temp]]" \
                "finger_width_um: $finger_width_um" \
                "per width: id_w A/um, gm_w gds_w gmb_w S/um, capacitances F/um" \
                "gamma: Sid / (4 k T gm), Sid the model's white drain-current noise"]
            set path [table_path $tables $name $corner_name]
            lappend outputs "--tables, $name at $corner_name," $path [table_text $header $rows_by_l]
            lappend written $path
        }
    }
    ::artery::write_files $outputs {} {ARTERY GMID}
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set points [expr {[llength $jobs] * [llength $vsb_list] * [llength $vds_list] * [vgs_count $vgs_step]}]
    {*}$progress [format "gmid: wrote %s, %d points in %.1f s on %d workers" [join $written {, }] $points $seconds $workers]
    return [dict create tables $written points $points seconds $seconds workers $workers]
}

# COMMAND
proc ::artery::gmid::main {arguments} {
    variable default_l
    variable default_vds
    variable default_vsb
    variable default_vgs_step
    set command_line $arguments
    switch -- [lindex $arguments 0] {
        check {
            return [check_main [lrange $arguments 1 end]]
        }
        chart {
            return [chart_main [lrange $arguments 1 end]]
        }
    }
    set workers [exec nproc]
    set definitions [list \
        {device.arg "" "sg13_lv_nmos, sg13_lv_pmos, a comma list or all"} \
        {corner.arg "" "a corner of the specification, a comma list or all"} \
        [list l.arg [join $default_l ,] "channel lengths in um"] \
        [list vds.arg [join $default_vds ,] "drain-source voltages in V"] \
        [list vsb.arg [join $default_vsb ,] "source-bulk voltages in V"] \
        [list vgs-step.arg $default_vgs_step "gate-source step in V"] \
        [list workers.arg $workers "ngspice runs at once"] \
        {tables.arg tables "folder of the tables"} \
        {work.arg build/gmid "folder of the workers' run folders"} \
        {spec.arg signoff/lna.limits.toml "specification with the corners"} \
        {kit.arg ihp-sg13g2 "kit under PDK_ROOT"}]
    set usage "artery-match gmid --device NAME --corner NAME \[options\]"
    lassign [options $arguments $definitions $usage] options arguments
    if {[llength $arguments] > 0} {
        fail "unexpected arguments: $arguments"
    }
    foreach key {device corner} {
        if {[dict get $options $key] eq ""} {
            fail "--$key is required; see artery-match gmid --help"
        }
    }
    dict set options vgs_step [dict get $options vgs-step]
    dict set options command_line $command_line
    dict set options progress {apply {{line} {puts $line; flush stdout}}}
    build $options
}
