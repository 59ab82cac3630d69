namespace eval ::artery::gmid {
    # CHARTS
    # Name suffix, title and the columns of the data file that each chart
    # plots. The data file holds, per L, the curve's gm/ID branch as
    # vgs_v id_w_ua gm_id ft_cgs_ghz ft_cgg_ghz gm_gds.
    variable charts {
        idw {title "gm/ID against ID/W"}
        ft {title "fT against gm/ID"}
        gain {title "gm/gds against gm/ID"}
    }
    variable chart_columns {vgs_v id_w_ua gm_id ft_cgs_ghz ft_cgg_ghz gm_gds}

    # One colour per L, enough for the default grid of eight lengths
    variable chart_colours {#1f4e9c #d9480f #2b8a3e #ae3ec9 #c92a2a #0c8599 #5c940d #495057
        #e67700 #862e9c}
}

# GRID VALUE
# Charts show table curves only, so VDS and VSB must be grid values. The
# grid's own value is returned because the curves are keyed by it.
proc ::artery::gmid::grid_value {table name value unit} {
    set grid_value [::artery::table::grid_match $table [string tolower $name] $value]
    if {$grid_value eq ""} {
        set grid [join [lmap v [dict get $table [string tolower $name]] {text $v}] {, }]
        fail "$name [text $value] $unit is not on the grid of [dict get $table path], which has $name = $grid $unit; charts are drawn on grid curves only"
    }
    return $grid_value
}

# DATA FILE
# One block per L, blocks apart by two blank lines so that gnuplot reads
# each as an index.
proc ::artery::gmid::chart_data {table vds vsb} {
    variable chart_columns
    set indices [lmap column {vgs_v id_w gm_id ft_cgs ft_cgg gm_gds} {::artery::table::column_index $column}]
    set lines [list "# [join $chart_columns { }]"]
    set blocks {}
    foreach l [dict get $table l] {
        set rows [dict get $table curves [list $l $vsb $vds]]
        lassign [::artery::table::branch $rows] first last
        set block [list "# L [text $l] um, gm/ID branch from VGS [text [lindex $rows $first 3]] to [text [lindex $rows $last 3]] V"]
        foreach row [lrange $rows $first $last] {
            lassign [lmap index $indices {lindex $row $index}] vgs id_w gm_id ft_cgs ft_cgg gm_gds
            lappend block [format "%.6g %.6g %.6g %.6g %.6g %.6g" \
                $vgs [expr {$id_w * 1e6}] $gm_id [expr {$ft_cgs / 1e9}] [expr {$ft_cgg / 1e9}] $gm_gds]
        }
        lappend blocks [join $block \n]
    }
    return [join $lines \n]\n[join $blocks \n\n\n]\n
}

# GNUPLOT SCRIPT
proc ::artery::gmid::chart_script {table device corner vds vsb data temporaries} {
    variable charts
    variable chart_colours
    set lengths [dict get $table l]
    set last_index [expr {[llength $lengths] - 1}]
    set heading "$device  $corner  VDS = [text $vds] V  VSB = [text $vsb] V"
    set note "artery-match gmid chart from [dict get $table path]"

    set lines {}
    lappend lines "set terminal pngcairo size 1000,700 enhanced font 'Sans,11' linewidth 1.5"
    lappend lines "set encoding utf8"
    lappend lines "data = '$data'"
    lappend lines "lengths = '[join [lmap l $lengths {text $l}]]'"
    set index 0
    foreach l $lengths {
        set colour [lindex $chart_colours [expr {$index % [llength $chart_colours]}]]
        lappend lines "set linetype [incr index] linecolor rgb '$colour' linewidth 1.5 dashtype solid"
    }
    lappend lines "set grid xtics ytics mxtics mytics linetype -1 linewidth 0.5 linecolor rgb '#c8c8c8', linetype -1 linewidth 0.5 linecolor rgb '#ebebeb'"
    lappend lines "set key outside right top vertical Left reverse box linecolor rgb '#909090' spacing 1.2"
    lappend lines "set label 1 \"$note\" at screen 0.01,0.015 left noenhanced font 'Sans,9' textcolor rgb '#606060'"
    lappend lines "set bmargin 5"
    lappend lines "set mxtics"
    lappend lines "set mytics"

    # gm/ID against ID/W
    lappend lines "" "set output '[dict get $temporaries idw]'"
    lappend lines "set title \"$heading\\n[dict get $charts idw title]\" noenhanced"
    lappend lines "set logscale x" "unset logscale y" "set format x '10^{%L}'"
    lappend lines "set xlabel 'I_D / W  (µA/µm)'" "set ylabel 'g_m / I_D  (1/V)'"
    lappend lines "set yrange \[0:*\]"
    lappend lines "plot for \[i=0:$last_index\] data index i using 2:3 with lines linetype i+1 title sprintf('L = %s µm', word(lengths, i+1))"

    # fT against gm/ID
    # ft_cgg is the same colour dashed, with a single key entry for the set.
    lappend lines "" "set output '[dict get $temporaries ft]'"
    lappend lines "set title \"$heading\\n[dict get $charts ft title]\" noenhanced"
    lappend lines "unset logscale x" "set logscale y" "set format x '%g'" "set format y '10^{%L}'"
    lappend lines "set xlabel 'g_m / I_D  (1/V)'" "set ylabel 'f_T  (GHz)'"
    lappend lines "set xrange \[0:*\]" "set yrange \[*:*\]"
    lappend lines "plot for \[i=0:$last_index\] data index i using 3:4 with lines linetype i+1 title sprintf('L = %s µm', word(lengths, i+1)), \\"
    lappend lines "    for \[i=0:$last_index\] data index i using 3:5 with lines linetype i+1 dashtype (6,4) notitle, \\"
    lappend lines "    NaN with lines linecolor rgb '#000000' dashtype solid title 'f_T from C_{gs}', \\"
    lappend lines "    NaN with lines linecolor rgb '#000000' dashtype (6,4) title 'f_T from C_{gg}'"

    # gm/gds against gm/ID
    lappend lines "" "set output '[dict get $temporaries gain]'"
    lappend lines "set title \"$heading\\n[dict get $charts gain title]\" noenhanced"
    lappend lines "set logscale y" "set format y '%g'"
    lappend lines "set xlabel 'g_m / I_D  (1/V)'" "set ylabel 'g_m / g_{ds}  (V/V)'"
    lappend lines "set xrange \[0:*\]" "set yrange \[*:*\]"
    lappend lines "plot for \[i=0:$last_index\] data index i using 3:6 with lines linetype i+1 title sprintf('L = %s µm', word(lengths, i+1))"
    lappend lines "unset output"
    return [join $lines \n]\n
}

# DRAWING
# gnuplot runs in the out folder and writes every chart to a temporary
# name, and each is renamed only when it is there, so a failed run never
# leaves a chart that looks finished.
proc ::artery::gmid::draw_charts {gnuplot table device corner vds vsb out} {
    variable charts
    set stem ${device}_$corner
    set data ${stem}_chart.dat
    set script ${stem}_chart.gp
    set log ${stem}_chart.log
    set temporaries [dict create]
    set finals [dict create]
    dict for {name entry} $charts {
        dict set finals $name ${stem}_gmid_$name.png
        dict set temporaries $name ${stem}_gmid_$name.tmp[pid].png
    }

    ::artery::write_text [file join $out $data] [chart_data $table $vds $vsb]
    ::artery::write_text [file join $out $script] [chart_script $table $device $corner $vds $vsb $data $temporaries]
    dict for {name temporary} $temporaries {
        file delete [file join $out $temporary]
    }

    set command {cd "$1" && exec "$2" "$3" > "$4" 2>&1}
    set status [catch {exec sh -c $command sh $out $gnuplot $script $log} message options]
    if {$status} {
        foreach temporary [dict values $temporaries] {
            file delete [file join $out $temporary]
        }
        set code [dict get $options -errorcode]
        set reason [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exit status [lindex $code 2]" : $message}]
        fail "gnuplot failed on [file join $out $script] with $reason: [last_line [file join $out $log]]"
    }

    set pairs {}
    dict for {name temporary} $temporaries {
        set path [file join $out $temporary]
        if {![file isfile $path] || [file size $path] == 0} {
            fail "gnuplot left no chart [file join $out $temporary] from [file join $out $script] (see [file join $out $log])"
        }
        lappend pairs $path [file join $out [dict get $finals $name]] [dict get $charts $name title]
    }
    return $pairs
}

proc ::artery::gmid::last_line {path} {
    if {[catch {set text [::artery::read_text $path "gnuplot log" {ARTERY GMID}]}]} {
        return "no log"
    }
    set lines [lsearch -all -inline -not -exact [split $text \n] ""]
    if {[llength $lines] == 0} {
        return "no message"
    }
    return [string trim [lindex $lines end]]
}

# COMMAND
proc ::artery::gmid::chart_main {arguments} {
    set definitions {
        {tables.arg tables "folder of the tables"}
        {corner.arg tt "corner, or a comma list"}
        {device.arg all "sg13_lv_nmos, sg13_lv_pmos, a comma list or all"}
        {vds.arg 0.3 "drain-source voltage in V, a grid value of the table"}
        {vsb.arg 0 "source-bulk voltage in V, a grid value of the table"}
        {out.arg "" "folder of the charts (default TABLES/charts)"}
    }
    set usage "artery-match gmid chart \[options\]"
    lassign [options $arguments $definitions $usage] options arguments
    if {[llength $arguments] > 0} {
        fail "unexpected arguments: $arguments"
    }
    dict with options {}
    set vds [number $vds "--vds"]
    set vsb [number $vsb "--vsb"]
    if {$out eq ""} {
        set out [file join $tables charts]
    }
    set device_names [device_names $device]

    # Tables and grid values
    # Every table is loaded and checked before the first chart is drawn.
    set jobs {}
    foreach name $device_names {
        foreach corner_name [split $corner ,] {
            set table [::artery::table::load [::artery::table::path $tables $name $corner_name]]
            ::artery::table::labelled $table [list device $name corner $corner_name]
            set vds_grid [grid_value $table VDS $vds V]
            set vsb_grid [grid_value $table VSB $vsb V]
            lappend jobs [list $table $name $corner_name $vds_grid $vsb_grid]
        }
    }

    # gnuplot on PATH
    # Looked for only after the inputs, so that a bad input gets its own
    # error on a machine without gnuplot.
    set gnuplot [auto_execok gnuplot]
    if {$gnuplot eq ""} {
        fail "gnuplot is not on PATH, so no chart can be drawn (bin/setup installs it, Debian package gnuplot-nox)"
    }
    set gnuplot [lindex $gnuplot 0]

    # Charts
    # Every chart is drawn to a temporary, and all are renamed only when
    # the last is drawn, so a failed run leaves the earlier charts whole.
    file mkdir $out
    set pairs {}
    try {
        foreach job $jobs {
            lappend pairs {*}[draw_charts $gnuplot {*}$job $out]
        }
    } on error {message options} {
        foreach {temporary path title} $pairs {
            file delete $temporary
        }
        return -options $options $message
    }
    set written {}
    foreach {temporary path title} $pairs {
        file rename -force $temporary $path
        lappend written $path
        puts "gmid chart: wrote $path, $title"
        flush stdout
    }
    return $written
}
