namespace eval ::artery::table {
    namespace import ::artery::text
    # Loaded tables by path: header, grid and one list of rows per curve,
    # a curve being the VGS sweep at one L, VSB and VDS.
    variable loaded
    array set loaded {}
    variable grid_tolerance 1e-9
}

proc ::artery::table::fail {message} {
    return -code error -errorcode {ARTERY TABLE} $message
}

proc ::artery::table::path {folder device corner} {
    return [file join $folder ${device}_$corner.csv]
}

# LOADING
# The whole table is checked when it is loaded: the column line, plain
# numbers on every line, the sort order and one VGS grid for every curve.
proc ::artery::table::load {path} {
    variable loaded
    if {[info exists loaded($path)]} {
        return $loaded($path)
    }
    set text [::artery::read_text $path "gm/ID table (build it with artery-match gmid)" {ARTERY TABLE}]
    set columns $::artery::gmid::columns
    set width [llength $columns]
    set lines [split [string trimright $text \n] \n]

    # Header
    set header [dict create]
    set index 0
    while {$index < [llength $lines] && [string match "#*" [lindex $lines $index]]} {
        if {[regexp {^#\s*([a-z_]+):\s*(.*)$} [lindex $lines $index] -> key value]} {
            dict set header $key [string trim $value]
        }
        incr index
    }
    if {[lindex $lines $index] ne [join $columns ,]} {
        fail "$path line [expr {$index + 1}]: expected the column line '[join $columns ,]'"
    }
    foreach key {device corner finger_width_um} {
        if {![dict exists $header $key]} {
            fail "$path: the header has no '$key:' line"
        }
    }
    incr index
    if {$index >= [llength $lines]} {
        fail "$path: the table has no rows"
    }

    # Rows
    set format [join [lrange [split [string repeat %g, $width] ,] 0 end-1] ,]%s
    set curves [dict create]
    set previous {}
    set line_number $index
    foreach line [lrange $lines $index end] {
        incr line_number
        # scan stops at the first bad field and gives empty values for
        # the rest, so an empty value marks a garbled or short line.
        set values [scan $line $format]
        if {[llength $values] != $width + 1 || [lindex $values end] ne "" || "" in [lrange $values 0 end-1]
                || [regexp -nocase {nan|inf} $line]} {
            fail "$path line $line_number: not $width plain numbers: '[string range $line 0 80]'"
        }
        set values [lrange $values 0 end-1]
        foreach value $values column $columns {
            if {abs($value) > 1.7976931348623157e308} {
                fail "$path line $line_number: $column overflows: '[string range $line 0 80]'"
            }
        }
        set key [lrange $values 0 2]
        if {$previous ne "" && [compare_keys [lrange $previous 0 3] [lrange $values 0 3]] >= 0} {
            fail "$path line $line_number: rows must rise in L, VSB, VDS and VGS"
        }
        set previous $values
        dict lappend curves $key $values
    }

    # Grid
    set l_list {}
    set vsb_list {}
    set vds_list {}
    dict for {key rows} $curves {
        lassign $key l vsb vds
        foreach {name value} [list l_list $l vsb_list $vsb vds_list $vds] {
            if {$value ni [set $name]} {
                lappend $name $value
            }
        }
    }
    set l_list [lsort -real $l_list]
    set vsb_list [lsort -real $vsb_list]
    set vds_list [lsort -real $vds_list]
    set vgs_list {}
    dict for {key rows} $curves {
        set sweep [lmap row $rows {lindex $row 3}]
        if {$vgs_list eq ""} {
            set vgs_list $sweep
        } elseif {$sweep ne $vgs_list} {
            fail "$path: the curve at L [text [lindex $key 0]] um, VSB [text [lindex $key 1]] V, VDS [text [lindex $key 2]] V has another VGS grid"
        }
    }
    if {[dict size $curves] != [llength $l_list] * [llength $vsb_list] * [llength $vds_list]} {
        fail "$path: [dict size $curves] curves do not fill the grid of [llength $l_list] L, [llength $vsb_list] VSB and [llength $vds_list] VDS"
    }
    if {[llength $vgs_list] < 2} {
        fail "$path: each curve needs two VGS points or more"
    }
    set table [dict create path $path header $header curves $curves \
        l $l_list vsb $vsb_list vds $vds_list vgs $vgs_list]
    set loaded($path) $table
    return $table
}

# A table copied or renamed holds another device, corner or kit than its
# name says, and its header tells which. labels are header key and value
# pairs.
proc ::artery::table::labelled {table labels} {
    set header [dict get $table header]
    dict for {key expected} $labels {
        if {![dict exists $header $key]} {
            fail "[dict get $table path]: the header has no '$key:' line"
        }
        if {[dict get $header $key] ne $expected} {
            fail "[dict get $table path]: the header says $key [dict get $header $key], not $expected"
        }
    }
}

proc ::artery::table::compare_keys {first second} {
    foreach a $first b $second {
        if {$a < $b} {
            return -1
        }
        if {$a > $b} {
            return 1
        }
    }
    return 0
}

proc ::artery::table::forget {} {
    variable loaded
    array unset loaded
}

# GRID POSITION
# The two grid values around a request and the weight of the upper one.
# A request outside the grid is an error that names the grid's range.
proc ::artery::table::bracket {grid value what unit table} {
    variable grid_tolerance
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$value < $low - $grid_tolerance || $value > $high + $grid_tolerance} {
        fail "$what [text $value] $unit is outside the range [text $low] to [text $high] $unit of [dict get $table path]"
    }
    for {set index 0} {$index < [llength $grid] - 1} {incr index} {
        set upper [lindex $grid $index+1]
        if {$value <= $upper + $grid_tolerance} {
            break
        }
    }
    set lower [lindex $grid $index]
    set upper [lindex $grid [expr {min($index + 1, [llength $grid] - 1)}]]
    if {abs($value - $lower) <= $grid_tolerance || $upper == $lower} {
        return [list $lower $lower 0.0]
    }
    if {abs($value - $upper) <= $grid_tolerance} {
        return [list $upper $upper 0.0]
    }
    return [list $lower $upper [expr {($value - $lower) / ($upper - $lower)}]]
}

# The grid's own value for a request on the grid, or nothing, since the
# curves are keyed by the grid values as read.
proc ::artery::table::grid_match {table key request} {
    variable grid_tolerance
    foreach value [dict get $table $key] {
        if {abs($value - $request) <= $grid_tolerance} {
            return $value
        }
    }
    return ""
}

proc ::artery::table::exact_length {table l} {
    set value [grid_match $table l $l]
    if {$value ne ""} {
        return $value
    }
    fail "L [text $l] um is not in [dict get $table path], which has L = [join [lmap v [dict get $table l] {text $v}] {, }] um; lengths are not interpolated"
}

proc ::artery::table::column_index {column} {
    set index [lsearch -exact $::artery::gmid::columns $column]
    if {$index < 0} {
        fail "no column $column; the columns are [join $::artery::gmid::columns {, }]"
    }
    return $index
}

# ON ONE CURVE
# Against gm/ID the curve is read from its greatest gm/ID towards higher
# VGS, as long as gm/ID falls, which is where it is single-valued.
proc ::artery::table::branch {rows} {
    set index_gm_id [column_index gm_id]
    set peak 0
    set greatest [lindex $rows 0 $index_gm_id]
    for {set index 1} {$index < [llength $rows]} {incr index} {
        set value [lindex $rows $index $index_gm_id]
        if {$value > $greatest} {
            set greatest $value
            set peak $index
        }
    }
    set last $peak
    while {$last + 1 < [llength $rows] && [lindex $rows $last+1 $index_gm_id] < [lindex $rows $last $index_gm_id]} {
        incr last
    }
    return [list $peak $last]
}

proc ::artery::table::curve_range {rows} {
    lassign [branch $rows] peak last
    set index_gm_id [column_index gm_id]
    return [list [lindex $rows $last $index_gm_id] [lindex $rows $peak $index_gm_id]]
}

proc ::artery::table::on_curve {rows column against value where} {
    set target [column_index $column]
    if {$against eq "vgs"} {
        set index_x [column_index vgs_v]
        set first 0
        set last [expr {[llength $rows] - 1}]
    } else {
        set index_x [column_index gm_id]
        lassign [branch $rows] first last
    }
    set low [lindex $rows $first $index_x]
    set high [lindex $rows $last $index_x]
    if {$low > $high} {
        lassign [list $high $low] low high
    }
    if {$value < $low || $value > $high} {
        set name [expr {$against eq "vgs" ? "VGS [text $value] V" : "gm/ID [text $value] /V"}]
        set unit [expr {$against eq "vgs" ? "V" : "/V"}]
        fail "$name is outside the range [text $low] to [text $high] $unit $where"
    }
    if {$first == $last} {
        return [lindex $rows $first $target]
    }
    for {set index $first} {$index < $last} {incr index} {
        set x0 [lindex $rows $index $index_x]
        set x1 [lindex $rows $index+1 $index_x]
        if {($value - $x0) * ($value - $x1) <= 0} {
            break
        }
    }
    set y0 [lindex $rows $index $target]
    set y1 [lindex $rows $index+1 $target]
    if {$x1 == $x0} {
        return $y0
    }
    return [expr {$y0 + ($value - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
}

# LOOKUP
# Any column against VGS or gm/ID, at one of the table's L and at any VSB
# and VDS inside its grid, read on the up to four curves around the
# request and weighted linearly in VSB and VDS.
proc ::artery::table::lookup {folder device corner column l vds vsb against value} {
    if {$against ni {vgs gm_id}} {
        fail "lookups are against vgs or gm_id, not $against"
    }
    set table [load [path $folder $device $corner]]
    labelled $table [list device $device corner $corner]
    column_index $column
    set l [exact_length $table $l]
    lassign [bracket [dict get $table vsb] $vsb VSB V $table] vsb0 vsb1 wsb
    lassign [bracket [dict get $table vds] $vds VDS V $table] vds0 vds1 wds
    set curves [dict get $table curves]
    set result 0.0
    foreach {vsb_grid weight_sb} [list $vsb0 [expr {1 - $wsb}] $vsb1 $wsb] {
        foreach {vds_grid weight_ds} [list $vds0 [expr {1 - $wds}] $vds1 $wds] {
            set weight [expr {$weight_sb * $weight_ds}]
            if {$weight == 0} {
                continue
            }
            set where "of [dict get $table path] at L [text $l] um, VSB [text $vsb_grid] V, VDS [text $vds_grid] V"
            set rows [dict get $curves [list $l $vsb_grid $vds_grid]]
            set result [expr {$result + $weight * [on_curve $rows $column $against $value $where]}]
        }
    }
    return $result
}

# The gm/ID that a lookup at this L, VDS and VSB accepts: the least of the
# surrounding curves' greatest values down to the greatest of their least.
proc ::artery::table::gm_id_range {folder device corner l vds vsb} {
    set table [load [path $folder $device $corner]]
    set l [exact_length $table $l]
    lassign [bracket [dict get $table vsb] $vsb VSB V $table] vsb0 vsb1 wsb
    lassign [bracket [dict get $table vds] $vds VDS V $table] vds0 vds1 wds
    set low -Inf
    set high Inf
    foreach vsb_grid [lsort -unique -real [list $vsb0 $vsb1]] {
        foreach vds_grid [lsort -unique -real [list $vds0 $vds1]] {
            lassign [curve_range [dict get $table curves [list $l $vsb_grid $vds_grid]]] curve_low curve_high
            set low [expr {max($low, $curve_low)}]
            set high [expr {min($high, $curve_high)}]
        }
    }
    if {$low > $high} {
        fail "the curves around VDS [text $vds] V and VSB [text $vsb] V share no gm/ID range"
    }
    return [list $low $high]
}

# COMMAND
proc ::artery::table::main {arguments} {
    set definitions {
        {tables.arg tables "folder of the tables"}
        {device.arg "" "device"}
        {corner.arg "" "corner"}
        {l.arg "" "channel length in um, one of the table's"}
        {vds.arg "" "drain-source voltage in V"}
        {vsb.arg 0 "source-bulk voltage in V"}
        {gm-id.arg "" "gm/ID in 1/V"}
        {vgs.arg "" "gate-source voltage in V"}
    }
    set usage "artery-match lookup --device NAME --corner NAME --l UM --vds V \[--vsb V\] --gm-id X|--vgs V COLUMN..."
    lassign [::artery::options $arguments $definitions $usage] options arguments
    foreach key {device corner l vds} {
        if {[dict get $options $key] eq ""} {
            fail "--$key is required\n$usage"
        }
    }
    set by_gm_id [expr {[dict get $options gm-id] ne ""}]
    set by_vgs [expr {[dict get $options vgs] ne ""}]
    if {$by_gm_id == $by_vgs} {
        fail "give one of --gm-id and --vgs\n$usage"
    }
    if {[llength $arguments] == 0} {
        fail "name one column or more: [join $::artery::gmid::columns {, }]"
    }
    set against [expr {$by_gm_id ? "gm_id" : "vgs"}]
    set x [::artery::number [dict get $options [expr {$by_gm_id ? "gm-id" : "vgs"}]] "--$against"]
    set numbers {}
    lappend numbers [::artery::positive [dict get $options l] "--l"]
    foreach key {vds vsb} {
        lappend numbers [::artery::number [dict get $options $key] "--$key"]
    }
    lassign $numbers l vds vsb
    foreach column $arguments {
        set value [lookup [dict get $options tables] [dict get $options device] [dict get $options corner] \
            $column $l $vds $vsb $against $x]
        puts "$column [format %.6g $value]"
    }
}
