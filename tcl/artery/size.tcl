namespace eval ::artery::size {
    namespace import ::artery::number ::artery::text
    namespace import ::artery::complex::*
    namespace export main design recipe band_check band_worst fmin solve check

    # BAND CHECK OF R2
    # The schematic view is held to R2's -12 dB. The layout view is held to
    # the specification's S11 row, with -12 dB its aim (review P1), and
    # band_limits adds it from the specification.
    variable band_check_db {schematic -12.0}
    variable band_aim_db -12.0
    variable cap_tolerance 0.10

    # NOISE PARAMETERS
    # The defaults are those of the LNA Design Project Report, Appendix A,
    # Figure 7.
    variable default_delta 4.0
    variable default_c 0.0

    # BOARD AND OP BENCH
    # The board model gives Lg and Ld a series R of 2 pi 2.1 GHz L / q_lg,
    # and the op bench reads the operating point at 1.2 V.
    variable inductor_q_hz 2.1e9
    variable op_bench_vdd_v 1.2

    # ROUNDING
    # Board inductors to 0.01 nH, capacitor sides to the 5 nm grid
    variable inductor_step_nh 0.01
    variable side_step_um 0.005

    # SOLVERS
    variable bisection_steps 60
    variable operating_point_steps 40
    variable operating_point_tolerance_v 1e-5

    # DESIGN INPUTS
    # Each key is "name kind". The wiring, the extracted devices' ratios
    # and the operating points come from the parasitics file.
    variable input_keys {
        band_low_ghz positive band_high_ghz positive source_ohm positive
        bondwire_nh_per_mm positive ls_bondwire_mm positive_list ls_bondwires count_list
        cmim_area_ff_per_um2 positive cmim_perimeter_ff_per_um positive cmim_side_least_um positive
        finger_fringe_ff positive shared_junction_ratio positive
        rppd_sheet_ohm positive rppd_sheet_wcs_ohm positive rppd_sheet_bcs_ohm positive rppd_end_ohm_um positive
        load_ohm positive_list s21_least_db positive s21_model_error_db signed
    }
    variable views {schematic layout}

    # Signal nets whose wiring resistance the layout view puts in series,
    # between the pin side and the devices, as the parasitics step reads them
    variable series_nets $::artery::parasitics::signal_nets

    # An op bench VSB this close below zero is read at the table's VSB of 0
    variable vsb_floor_v 0.005

    # BAND AND STABILITY GRIDS
    # The band in 50 MHz steps. mu is read from 0.1 to 10 GHz in 50 MHz
    # steps, then in 5 MHz steps 50 MHz either side of the least, as the
    # sparam bench's 5 MHz grid would cost ten times the solves.
    variable band_step_hz 50e6
    variable mu_low_hz 0.1e9
    variable mu_high_hz 10e9
    variable mu_coarse_hz 50e6
    variable mu_fine_hz 5e6

    # Sizing keys that the step chooses. Every other key of the sizing,
    # M1, M3, the board's DC block, the bias and the search ceiling, is an
    # input, so that each value is stated once.
    variable chosen_keys {lg_nh ls_nh ld_nh cx_width_um cx_length_um cout_width_um cout_length_um}

    # SEARCH
    # Lg and Ld move on the 0.01 nH step and the capacitor sides on the
    # 5 nm grid, each by these multiples of its step, largest first. The
    # moves at each multiple are limited by count, and so is the number of
    # bondwire and load choices refined after the screen.
    variable coarse_multiples {64 32 16 8}
    variable fine_multiples {4 2 1}
    variable search_moves 12
    variable refined_choices 3

    # Net pairs of the layout's wiring capacitance, each a key wire_A_B_ff
    # of the parasitics file
    variable wiring_pairs $::artery::parasitics::wiring_pairs

    # Files for the checks
    variable points_header "corner,m1_vds_v,m1_vgs_v,m1_vsb_v,m3_vds_v,m3_vgs_v,m3_vsb_v"
    variable predictions_header "view,corner,frequency_hz,re_ohm,im_ohm,s21_db"
    variable prediction_frequencies {1.8e9 1.99e9 2.1e9 2.2e9}

    # Board parameters that the model reads from each corner
    variable board_keys {q_lg r_bond_per_nh l_supply r_supply l_ground}
}

proc ::artery::size::fail {message} {
    return -code error -errorcode {ARTERY SIZE} $message
}

# BOARD DC BLOCK
# 10 pF with 0.1 ohm in series at 1.99 GHz is 0.1 - j7.998 ohm.
proc ::artery::size::dc_block_impedance {omega parts} {
    return [add [capacitor $omega [dict get $parts dc_block]] [z [dict get $parts dc_block_ohm]]]
}

# Impedance of a capacitor and of an inductor with series resistance
proc ::artery::size::capacitor {omega farad} {
    return [z 0.0 [expr {-1.0 / ($omega * $farad)}]]
}

proc ::artery::size::inductor {omega henry {ohm 0.0}} {
    return [z $ohm [expr {$omega * $henry}]]
}

# INPUT FILE
# The file is read line by line, as the sizing is, and never evaluated. A
# list key takes 'set NAME {NUMBER ...}', which is read here, and every
# other line goes to the sizing's reader with its line number kept.
proc ::artery::size::read_inputs {path corners {spec ""} {parasitics ""}} {
    variable input_keys
    variable chosen_keys
    variable views
    set keys {}
    set lists [dict create]
    foreach {key kind} $input_keys {
        if {[string match *_list $kind]} {
            dict set lists $key [string range $kind 0 end-5]
        } else {
            lappend keys $key $kind
        }
    }
    foreach {key kind} $::artery::sizing::keys {
        if {$key ni $chosen_keys} {
            lappend keys $key $kind
        }
    }
    set text [::artery::read_text $path "design inputs" {ARTERY SIZE}]
    set kept {}
    set found [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set body [string trim [regsub {;?\s*#.*$} $line {}]]
        if {![regexp {^set\s+([a-z][a-z0-9_]*)\s} $body -> name] || ![dict exists $lists $name]} {
            lappend kept $line
            continue
        }
        if {![regexp {^set\s+[a-z][a-z0-9_]*\s+\{([^\{\}]*)\}$} $body -> items]} {
            fail "$path: line $line_number: garbled line '[string trim $line]', expected 'set $name {NUMBER ...}'"
        }
        lappend kept ""
        if {[dict exists $found $name]} {
            fail "$path: line $line_number: key $name is set twice"
        }
        set values {}
        foreach item [regexp -all -inline {\S+} $items] {
            set value [number $item "$path: line $line_number, $name"]
            if {[dict get $lists $name] eq "count" && (![string is integer -strict $item] || $value < 1)} {
                fail "$path: line $line_number, $name: $item is not a whole number of at least 1"
            }
            if {$value <= 0} {
                fail "$path: line $line_number, $name: $item is not positive"
            }
            if {$value in $values} {
                fail "$path: line $line_number, $name: $item is given twice"
            }
            lappend values $value
        }
        if {[llength $values] == 0} {
            fail "$path: line $line_number, $name: the list is empty"
        }
        dict set found $name $values
    }
    foreach name [dict keys $lists] {
        if {![dict exists $found $name]} {
            fail "$path: missing key $name, a list 'set $name {NUMBER ...}'"
        }
    }
    set inputs [::artery::sizing::parse_text $path [join $kept \n] $keys]
    if {[dict get $inputs s21_model_error_db] < 0} {
        fail "$path: s21_model_error_db = [text [dict get $inputs s21_model_error_db]] is negative; the goal adds the model's error"
    }
    set inputs [::artery::sizing::held $path $inputs]
    dict for {name values} $found {
        set whole [expr {[dict get $lists $name] eq "count"}]
        dict set inputs $name [lmap value $values {expr {$whole ? int($value) : double($value)}}]
    }

    # PARASITICS AND OPERATING POINTS
    if {$parasitics ne ""} {
        set read [::artery::parasitics::read $parasitics]
        dict for {key value} $read {
            dict set inputs $key $value
        }
        foreach key [::artery::parasitics::keys] {
            lappend keys $key positive
        }
    }

    # Every value but a count becomes a double here, because expr divides
    # whole numbers as integers: a load_ohm of 217 over a source_ohm of 50
    # read 4, not 4.34.
    foreach {key kind} $keys {
        if {$kind ni {count fingers}} {
            dict set inputs $key [expr {double([dict get $inputs $key])}]
        }
    }
    if {[dict get $inputs band_low_ghz] >= [dict get $inputs band_high_ghz]} {
        fail "$path: band_low_ghz [text [dict get $inputs band_low_ghz]] is not below band_high_ghz [text [dict get $inputs band_high_ghz]]"
    }

    # AGAINST THE SPECIFICATION
    if {$spec ne ""} {
        set supply_ma [::artery::spec_limit $spec supply_current max]
        if {[dict get $inputs search_ceiling_ma] > $supply_ma} {
            fail "$path: search_ceiling_ma [text [dict get $inputs search_ceiling_ma]] is above the supply_current limit of [text $supply_ma] mA in $spec"
        }
        set supplies [::artery::gmid::read_corners $spec]
        foreach corner $corners {
            dict set inputs ${corner}_res [dict get $supplies $corner res]
            dict set inputs ${corner}_cap [dict get $supplies $corner cap]
            if {$parasitics eq ""} {
                continue
            }
            if {![dict exists $supplies $corner vdd]} {
                fail "$spec: corner $corner has no vdd"
            }
            set vdd [dict get $supplies $corner vdd]
            set temp [dict get $supplies $corner temp]
            foreach view $views {
                set prefix ${view}_$corner
                if {abs([dict get $inputs ${prefix}_vdd_v] - $vdd) > 1e-3 || abs([dict get $inputs ${prefix}_temp_c] - $temp) > 0.01} {
                    fail "$parasitics: the $view operating point at $corner was read at [text [dict get $inputs ${prefix}_vdd_v]] V and [text [dict get $inputs ${prefix}_temp_c]] C, not at the corner's [text $vdd] V and [text $temp] C of $spec"
                }
                if {[dict get $inputs ${prefix}_vb3_v] >= $vdd} {
                    fail "$parasitics: ${prefix}_vb3_v [text [dict get $inputs ${prefix}_vb3_v]] is not below the corner's supply of [text $vdd] V in $spec"
                }
            }
        }
    }
    return $inputs
}

# BOARD PARAMETERS
# The params table of each [[corner]] of the specification
proc ::artery::size::board_parameters {spec corners} {
    variable board_keys
    set text [::artery::read_text $spec "specification file" {ARTERY SIZE}]
    set board [dict create]
    set corner ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set corner ""
            continue
        }
        if {[regexp {^name\s*=\s*"([^"]*)"} $line -> name]} {
            set corner $name
            continue
        }
        if {$corner eq "" || ![regexp {^params\s*=\s*\{(.*)\}\s*$} $line -> body]} {
            continue
        }
        foreach pair [split $body ,] {
            if {![regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $pair -> key value]} {
                fail "$spec line $line_number: garbled parameter '[string trim $pair]'"
            }
            dict set board $corner $key [number $value "$spec line $line_number, $key"]
        }
    }
    foreach corner $corners {
        foreach key $board_keys {
            if {![dict exists $board $corner $key]} {
                fail "$spec: corner $corner has no board parameter $key"
            }
        }
    }
    return $board
}

# CAPACITORS AND RESISTORS
proc ::artery::size::cmim_farad {inputs width length} {
    set area [dict get $inputs cmim_area_ff_per_um2]
    set perimeter [dict get $inputs cmim_perimeter_ff_per_um]
    return [expr {($area * $width * $length + $perimeter * 2.0 * ($width + $length)) * 1e-15}]
}

# Side of a square cap_cmim of this capacitance, on the grid
proc ::artery::size::cmim_side {inputs farad what} {
    variable side_step_um
    set area [dict get $inputs cmim_area_ff_per_um2]
    set perimeter [dict get $inputs cmim_perimeter_ff_per_um]
    set femto [expr {$farad * 1e15}]
    set side [expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter ** 2 + 4.0 * $area * $femto)) / (2.0 * $area)}]
    set least [dict get $inputs cmim_side_least_um]
    if {$side < $least - 1e-9} {
        fail "$what of [format %.1f $femto] fF needs a cap_cmim side of [format %.3f $side] um, below the least of [text $least] um"
    }
    set side [expr {max(round($side / $side_step_um) * $side_step_um, $least)}]
    return [format %.3f $side]
}

# rppd at the resistor corner of the kit's cornerRES.lib, typ, wcs or bcs,
# whose sheet resistance alone moves
proc ::artery::size::rppd_ohm {inputs width length {res typ}} {
    switch -- $res {
        typ { set sheet [dict get $inputs rppd_sheet_ohm] }
        wcs { set sheet [dict get $inputs rppd_sheet_wcs_ohm] }
        bcs { set sheet [dict get $inputs rppd_sheet_bcs_ohm] }
        default { fail "unknown resistor corner '$res', expected typ, wcs or bcs" }
    }
    return [expr {$sheet * $length / $width + 2.0 * [dict get $inputs rppd_end_ohm_um] / $width}]
}

# TABLE POINTS
# VGS at which one finger carries this current density, by bisection on
# the table's VGS axis
proc ::artery::size::vgs_at_density {folder device corner l vds vsb density} {
    variable bisection_steps
    set table [::artery::table::load [::artery::table::path $folder $device $corner]]
    set low 0.0
    set high [lindex [dict get $table vgs] end]
    set top [::artery::table::lookup $folder $device $corner id_w $l $vds $vsb vgs $high]
    if {$density > $top} {
        fail "$device at $corner carries at most [format %.3g $top] A/um at L [text $l] um, VDS [format %.3f $vds] V, VSB [format %.3f $vsb] V, below the [format %.3g $density] A/um asked for"
    }
    for {set step 0} {$step < $bisection_steps} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[::artery::table::lookup $folder $device $corner id_w $l $vds $vsb vgs $middle] < $density} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc ::artery::size::point {folder device corner l vds vsb density} {
    set vgs [vgs_at_density $folder $device $corner $l $vds $vsb $density]
    set values [dict create vgs $vgs vds $vds vsb $vsb]
    foreach column {id_w gm_id gm_w gds_w gmb_w cgs_w cgd_w cgb_w cdd_w ft_cgs gamma vdsat vth} {
        dict set values $column [::artery::table::lookup $folder $device $corner $column $l $vds $vsb vgs $vgs]
    }
    return $values
}

# One instance of N fingers from the finger's values per um. On the
# schematic the kit carries one finger's outer fringe per instance, so
# (N - 1) fringes come off Cgs and Cgd, and neighbouring fingers share
# their diffusions, which shrinks the junction part of Cdd. The extraction
# writes N devices of one finger with pre_layout=0, whose capacitances per
# um are the layout ratios of the inputs (README, "Tables and many fingers").
proc ::artery::size::instance {inputs values fingers finger_width view} {
    set width [expr {$fingers * $finger_width}]
    set device [dict create width_um $width fingers $fingers]
    foreach {name column} {gm gm_w gds gds_w gmb gmb_w cgb cgb_w} {
        dict set device $name [expr {[dict get $values $column] * $width}]
    }
    if {$view eq "schematic"} {
        set fringe [expr {($fingers - 1) * [dict get $inputs finger_fringe_ff] * 1e-15}]
        set junction [dict get $inputs shared_junction_ratio]
        dict set device cgs [expr {[dict get $values cgs_w] * $width - $fringe}]
        dict set device cgd [expr {[dict get $values cgd_w] * $width - $fringe}]
        dict set device cdb [expr {([dict get $values cdd_w] - [dict get $values cgd_w]) * $width * $junction}]
    } else {
        set cgd [expr {[dict get $values cgd_w] * $width * [dict get $inputs layout_cgd_ratio]}]
        dict set device cgs [expr {[dict get $values cgs_w] * $width * [dict get $inputs layout_cgs_ratio]}]
        dict set device cgd $cgd
        dict set device cdb [expr {[dict get $values cdd_w] * $width * [dict get $inputs layout_cdd_ratio] - $cgd}]
    }
    dict set device id [expr {[dict get $values id_w] * $width}]
    foreach key {vgs vds vsb gm_id gamma vdsat vth ft_cgs} {
        dict set device $key [dict get $values $key]
    }
    return $device
}

# OPERATING POINT
# M1 and M3 at the current, VDS and VSB that the op bench printed on this
# view at the corner's own supply and temperature. The table gives VGS and
# the small-signal values at that current density.
proc ::artery::size::operating_point {folder inputs corner view} {
    variable vsb_floor_v
    set prefix ${view}_$corner
    set current [expr {[dict get $inputs ${prefix}_m1_ma] * 1e-3}]
    set l1 [dict get $inputs m1_length_um]
    set l3 [dict get $inputs m3_length_um]
    set density1 [expr {$current / ([dict get $inputs m1_fingers] * [dict get $inputs m1_finger_width_um])}]
    set density3 [expr {$current / ([dict get $inputs m3_fingers] * [dict get $inputs m3_finger_width_um])}]
    set bias {}
    foreach key {vds_m1_v vsb_m1_v vds_m3_v vsb_m3_v} {
        set value [dict get $inputs ${prefix}_$key]
        if {[string match vsb* $key] && $value < 0} {
            if {$value < -$vsb_floor_v} {
                fail "${prefix}_$key [text $value] V is below the tables' VSB of 0"
            }
            set value 0.0
        }
        lappend bias $value
    }
    lassign $bias vds1 vsb1 vds3 vsb3
    set m1 [point $folder sg13_lv_nmos $corner $l1 $vds1 $vsb1 $density1]
    set m3 [point $folder sg13_lv_nmos $corner $l3 $vds3 $vsb3 $density3]
    return [dict create corner $corner current $current vb3 [dict get $inputs ${prefix}_vb3_v] \
        supply [dict get $inputs ${prefix}_vdd_v] \
        m1 [instance $inputs $m1 [dict get $inputs m1_fingers] [dict get $inputs m1_finger_width_um] $view] \
        m3 [instance $inputs $m3 [dict get $inputs m3_fingers] [dict get $inputs m3_finger_width_um] $view]]
}

# Both views at every corner, as ops CORNER VIEW
proc ::artery::size::operating_points {folder inputs corners} {
    variable views
    set ops [dict create]
    foreach corner $corners {
        foreach view $views {
            dict set ops $corner $view [operating_point $folder $inputs $corner $view]
        }
    }
    return $ops
}

# RECIPE
# The LNA Design Project Report, Appendix A, Figures 1 and 7, at M1's point
proc ::artery::size::fmin {omega ft gamma delta c} {
    set wt [expr {2.0 * acos(-1) * $ft}]
    return [expr {10.0 * log10(1.0 + 2.0 / sqrt(5.0) * $omega / $wt * sqrt($gamma * $delta * (1.0 - $c * $c)))}]
}

proc ::artery::size::recipe {m1 omega source delta c} {
    set gm [dict get $m1 gm]
    set ft [dict get $m1 ft_cgs]
    set cgs [expr {$gm / (2.0 * acos(-1) * $ft)}]
    set ls [expr {$source / (2.0 * acos(-1) * $ft)}]
    set lg [expr {1.0 / ($omega ** 2 * $cgs) - $ls}]
    set q [expr {1.0 / ($omega * $cgs * 2.0 * $source)}]
    return [dict create cgs $cgs ls $ls lg $lg q $q ft $ft gamma [dict get $m1 gamma] \
        fmin_db [fmin $omega $ft [dict get $m1 gamma] $delta $c]]
}

# Every element of the model at one corner, in SI units. Each cap_cmim is
# scaled by factor, the wiring is not.
proc ::artery::size::parts {inputs board corner op chosen view {factor 1.0}} {
    variable wiring_pairs
    variable inductor_q_hz
    variable series_nets
    set res [expr {[dict exists $inputs ${corner}_res] ? [dict get $inputs ${corner}_res] : "typ"}]
    set q [dict get $board $corner q_lg]
    set omega_q [expr {2.0 * acos(-1) * $inductor_q_hz / $q}]
    set ls [dict get $chosen ls]
    set parts [dict create omega_q $omega_q source [dict get $inputs source_ohm] \
        m1 [dict get $op $view m1] m3 [dict get $op $view m3] wiring {} \
        ls $ls ls_ohm [expr {[dict get $board $corner r_bond_per_nh] * $ls * 1e9}] \
        lg [dict get $chosen lg] lg_ohm [expr {$omega_q * [dict get $chosen lg]}] \
        ld [dict get $chosen ld] ld_ohm [expr {$omega_q * [dict get $chosen ld]}] \
        dc_block [expr {[dict get $inputs dc_block_pf] * 1e-12}] dc_block_ohm [dict get $inputs dc_block_ohm] \
        l_supply [dict get $board $corner l_supply] r_supply [dict get $board $corner r_supply] \
        l_ground [dict get $board $corner l_ground] \
        l_ground_ohm [expr {[dict get $board $corner r_bond_per_nh] * [dict get $board $corner l_ground] * 1e9}] \
        cx_least [cmim_farad $inputs [dict get $inputs cmim_side_least_um] [dict get $inputs cmim_side_least_um]] \
        rcascode [rppd_ohm $inputs [dict get $inputs rcascode_width_um] [dict get $inputs rcascode_length_um] $res] \
        rfeed [rppd_ohm $inputs [dict get $inputs rfeed_width_um] [dict get $inputs rfeed_length_um] $res] \
        rdecap [rppd_ohm $inputs [dict get $inputs rdecap_width_um] [dict get $inputs rdecap_length_um] $res] \
        rsnubber [rppd_ohm $inputs [dict get $inputs rsnubber_width_um] [dict get $inputs rsnubber_length_um] $res]]
    foreach {name farad} [list cdecap [cmim_farad $inputs [dict get $inputs cdecap_width_um] [dict get $inputs cdecap_length_um]] \
        csnubber [cmim_farad $inputs [dict get $inputs csnubber_width_um] [dict get $inputs csnubber_length_um]] \
        ccascode [cmim_farad $inputs [dict get $inputs ccascode_width_um] [dict get $inputs ccascode_length_um]] \
        cx [dict get $chosen cx] cout [dict get $chosen cout]] {
        dict set parts $name [expr {$farad * $factor}]
    }
    dict set parts series {}
    if {$view eq "layout"} {
        foreach {a b} $wiring_pairs {
            dict lappend parts wiring $a $b [expr {[dict get $inputs wire_${a}_${b}_ff] * 1e-15}]
        }
        foreach net $series_nets {
            dict set parts series $net [dict get $inputs wire_${net}_ohm]
        }
    }
    return $parts
}

# NODAL SOLVER
# A network is a list of elements between named nodes. Node 0 is ground.
# Elements are {admittance A B Y}, {transconductance FROM TO G P N},
# a current G * (v(P) - v(N)) that leaves node FROM and enters node TO,
# and {current NODE I}, a current I into NODE. Each list of currents in
# extra is one more right side, and then the solutions of all come back.
proc ::artery::size::solve {elements {extra {}}} {
    # NODES
    set nodes {}
    foreach element $elements {
        switch -- [lindex $element 0] {
            admittance { set names [lrange $element 1 2] }
            transconductance { set names [lrange $element 1 2] ; lappend names {*}[lrange $element 4 5] }
            current { set names [list [lindex $element 1]] }
            default { fail "unknown element kind '[lindex $element 0]'" }
        }
        foreach name $names {
            if {$name ne "0" && $name ni $nodes} {
                lappend nodes $name
            }
        }
    }
    set size [llength $nodes]
    set index [dict create]
    foreach name $nodes {
        dict set index $name [dict size $index]
    }

    # STAMPS
    # The matrix is held as real and imaginary doubles in flat lists and
    # eliminated with plain expr, because the complex procs cost ten times
    # as much in the search's thousands of solves.
    set count [expr {$size * $size}]
    set matrix_re [lrepeat $count 0.0]
    set matrix_im [lrepeat $count 0.0]
    set at {apply {{index name} {expr {$name eq "0" ? -1 : [dict get $index $name]}}}}
    foreach element $elements {
        switch -- [lindex $element 0] {
            admittance {
                lassign $element kind a b y
                lassign $y re im
                set i [{*}$at $index $a]
                set j [{*}$at $index $b]
                foreach {row column sign} [list $i $i 1.0 $j $j 1.0 $i $j -1.0 $j $i -1.0] {
                    if {$row >= 0 && $column >= 0} {
                        set k [expr {$row * $size + $column}]
                        lset matrix_re $k [expr {[lindex $matrix_re $k] + $sign * $re}]
                        lset matrix_im $k [expr {[lindex $matrix_im $k] + $sign * $im}]
                    }
                }
            }
            transconductance {
                lassign $element kind from to g p n
                lassign $g re im
                foreach {row sign} [list [{*}$at $index $from] 1.0 [{*}$at $index $to] -1.0] {
                    if {$row < 0} {
                        continue
                    }
                    foreach {column polarity} [list [{*}$at $index $p] 1.0 [{*}$at $index $n] -1.0] {
                        if {$column >= 0} {
                            set k [expr {$row * $size + $column}]
                            lset matrix_re $k [expr {[lindex $matrix_re $k] + $sign * $polarity * $re}]
                            lset matrix_im $k [expr {[lindex $matrix_im $k] + $sign * $polarity * $im}]
                        }
                    }
                }
            }
        }
    }

    # RIGHT SIDES
    set sides [list [lmap element $elements {
        if {[lindex $element 0] ne "current"} continue
        set element
    }]]
    foreach sources $extra {
        foreach element $sources {
            lassign $element kind node value
            if {$kind ne "current" || ![dict exists $index $node]} {
                fail "an extra source must be a current into a node of the network, not '$element'"
            }
        }
        lappend sides $sources
    }
    set rights_re {}
    set rights_im {}
    foreach sources $sides {
        set right_re [lrepeat $size 0.0]
        set right_im [lrepeat $size 0.0]
        foreach element $sources {
            lassign $element kind node value
            set i [{*}$at $index $node]
            if {$i >= 0} {
                lassign $value re im
                lset right_re $i [expr {[lindex $right_re $i] + $re}]
                lset right_im $i [expr {[lindex $right_im $i] + $im}]
            }
        }
        lappend rights_re $right_re
        lappend rights_im $right_im
    }
    set sides_count [llength $sides]

    # ELIMINATION
    # Gaussian elimination with partial pivoting on the magnitude
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set k [expr {$column * $size + $column}]
        set best [expr {hypot([lindex $matrix_re $k], [lindex $matrix_im $k])}]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set k [expr {$row * $size + $column}]
            set value [expr {hypot([lindex $matrix_re $k], [lindex $matrix_im $k])}]
            if {$value > $best} {
                set best $value
                set pivot $row
            }
        }
        if {$best == 0.0} {
            fail "the network is singular at node [lindex $nodes $column]"
        }
        if {$pivot != $column} {
            for {set c 0} {$c < $size} {incr c} {
                set one [expr {$pivot * $size + $c}]
                set two [expr {$column * $size + $c}]
                foreach name {matrix_re matrix_im} {
                    set swap [lindex [set $name] $one]
                    lset $name $one [lindex [set $name] $two]
                    lset $name $two $swap
                }
            }
            for {set r 0} {$r < $sides_count} {incr r} {
                foreach name {rights_re rights_im} {
                    set swap [lindex [set $name] $r $pivot]
                    lset $name $r $pivot [lindex [set $name] $r $column]
                    lset $name $r $column $swap
                }
            }
        }
        set k [expr {$column * $size + $column}]
        set head_re [lindex $matrix_re $k]
        set head_im [lindex $matrix_im $k]
        set head_norm [expr {$head_re * $head_re + $head_im * $head_im}]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set k [expr {$row * $size + $column}]
            set a_re [lindex $matrix_re $k]
            set a_im [lindex $matrix_im $k]
            if {$a_re == 0.0 && $a_im == 0.0} {
                continue
            }
            set factor_re [expr {($a_re * $head_re + $a_im * $head_im) / $head_norm}]
            set factor_im [expr {($a_im * $head_re - $a_re * $head_im) / $head_norm}]
            for {set c $column} {$c < $size} {incr c} {
                set target [expr {$row * $size + $c}]
                set source [expr {$column * $size + $c}]
                set b_re [lindex $matrix_re $source]
                set b_im [lindex $matrix_im $source]
                lset matrix_re $target [expr {[lindex $matrix_re $target] - ($factor_re * $b_re - $factor_im * $b_im)}]
                lset matrix_im $target [expr {[lindex $matrix_im $target] - ($factor_re * $b_im + $factor_im * $b_re)}]
            }
            for {set r 0} {$r < $sides_count} {incr r} {
                set b_re [lindex $rights_re $r $column]
                set b_im [lindex $rights_im $r $column]
                lset rights_re $r $row [expr {[lindex $rights_re $r $row] - ($factor_re * $b_re - $factor_im * $b_im)}]
                lset rights_im $r $row [expr {[lindex $rights_im $r $row] - ($factor_re * $b_im + $factor_im * $b_re)}]
            }
        }
    }

    # BACK SUBSTITUTION
    set solutions {}
    for {set r 0} {$r < $sides_count} {incr r} {
        set values_re [lrepeat $size 0.0]
        set values_im [lrepeat $size 0.0]
        for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
            set sum_re [lindex $rights_re $r $row]
            set sum_im [lindex $rights_im $r $row]
            for {set c [expr {$row + 1}]} {$c < $size} {incr c} {
                set k [expr {$row * $size + $c}]
                set m_re [lindex $matrix_re $k]
                set m_im [lindex $matrix_im $k]
                set v_re [lindex $values_re $c]
                set v_im [lindex $values_im $c]
                set sum_re [expr {$sum_re - ($m_re * $v_re - $m_im * $v_im)}]
                set sum_im [expr {$sum_im - ($m_re * $v_im + $m_im * $v_re)}]
            }
            set k [expr {$row * $size + $row}]
            set d_re [lindex $matrix_re $k]
            set d_im [lindex $matrix_im $k]
            set norm [expr {$d_re * $d_re + $d_im * $d_im}]
            lset values_re $row [expr {($sum_re * $d_re + $sum_im * $d_im) / $norm}]
            lset values_im $row [expr {($sum_im * $d_re - $sum_re * $d_im) / $norm}]
        }
        set voltages [dict create 0 [list 0.0 0.0]]
        foreach name $nodes re $values_re im $values_im {
            dict set voltages $name [list $re $im]
        }
        lappend solutions $voltages
    }
    if {[llength $extra] == 0} {
        return [lindex $solutions 0]
    }
    return $solutions
}

# SMALL-SIGNAL CIRCUIT
# Branch admittances
proc ::artery::size::y_capacitor {omega farad} {
    return [z 0.0 [expr {$omega * $farad}]]
}

proc ::artery::size::y_series {args} {
    return [inverse [add {*}$args]]
}

# One transistor. Its source junction is taken equal to its drain's,
# which the tables do not give apart. gm can be left out for Blackman's
# return ratio.
proc ::artery::size::transistor {omega d g s b device {with_gm 1}} {
    set elements {}
    if {$with_gm} {
        lappend elements [list transconductance $d $s [z [dict get $device gm]] $g $s]
    }
    lappend elements [list transconductance $d $s [z [dict get $device gmb]] $b $s]
    lappend elements [list admittance $d $s [z [dict get $device gds]]]
    foreach {a c name} [list $g $s cgs $g $d cgd $g $b cgb $d $b cdb $s $b cdb] {
        lappend elements [list admittance $a $c [y_capacitor $omega [dict get $device $name]]]
    }
    return $elements
}

# The core in the board model at one frequency. port says what is at
# port_in: the 50 ohm source of 1 V, a test current of 1 A, the source
# resistance alone, nothing, or a short. m1_gm is closed, off, or test (1 A from d1 to src in its place).
proc ::artery::size::circuit {omega parts port m1_gm} {
    set source [dict get $parts source]
    set elements {}

    # PORTS
    switch -- $port {
        source {
            lappend elements [list current port_in [z [expr {1.0 / $source}]]]
            lappend elements [list admittance port_in 0 [z [expr {1.0 / $source}]]]
        }
        drive {
            lappend elements [list current port_in [z 1.0]]
        }
        terminated {
            lappend elements [list admittance port_in 0 [z [expr {1.0 / $source}]]]
        }
        open {}
        short {
            lappend elements [list admittance port_in 0 [z 1e9]]
        }
        default {
            fail "unknown port condition '$port'"
        }
    }
    lappend elements [list admittance rf_out 0 [z [expr {1.0 / $source}]]]

    # WIRING RESISTANCE
    # On the layout view each signal net's wiring resistance stands between
    # its pin side, where the board, the capacitors and the wiring
    # capacitance meet, and the devices.
    foreach net {rf_in src d1 ld} {
        set $net [device_node $parts $net]
        if {[set $net] ne $net} {
            lappend elements [list admittance $net [set $net] [z [expr {1.0 / [dict get $parts series $net]}]]]
        }
    }

    # BOARD
    # The DC block and Lg in series from port_in to the gate pad rf_in
    lappend elements [list admittance port_in dc_block [inverse [dc_block_impedance $omega $parts]]]
    lappend elements [list admittance dc_block rf_in [y_series [inductor $omega [dict get $parts lg] [dict get $parts lg_ohm]]]]
    lappend elements [list admittance src 0 [y_series [inductor $omega [dict get $parts ls] [dict get $parts ls_ohm]]]]
    lappend elements [list admittance vdd_pkg ld [y_series [inductor $omega [dict get $parts ld] [dict get $parts ld_ohm]]]]
    lappend elements [list admittance vdd_pkg 0 [y_series [inductor $omega [dict get $parts l_supply] [dict get $parts r_supply]]]]
    lappend elements [list admittance vss 0 [y_series [inductor $omega [dict get $parts l_ground] [dict get $parts l_ground_ohm]]]]

    # SIGNAL PATH
    switch -- $m1_gm {
        closed { set with_gm 1 }
        off { set with_gm 0 }
        test {
            set with_gm 0
            lappend elements [list current d1 [z -1.0]] [list current $src [z 1.0]]
        }
        default { fail "unknown M1 gm condition '$m1_gm'" }
    }
    lappend elements {*}[transistor $omega d1 $rf_in $src vss [dict get $parts m1] $with_gm]
    lappend elements {*}[transistor $omega $ld vb3 $d1 vss [dict get $parts m3]]
    lappend elements [list admittance rf_in d1 [y_capacitor $omega [dict get $parts cx]]]
    lappend elements [list admittance ld rf_out [y_capacitor $omega [dict get $parts cout]]]

    # DAMPING AND BIAS
    # The bias feed and the cascode gate resistor end on low impedances,
    # taken as vss.
    lappend elements [list admittance ld snubber [z [expr {1.0 / [dict get $parts rsnubber]}]]]
    lappend elements [list admittance snubber vss [y_capacitor $omega [dict get $parts csnubber]]]
    lappend elements [list admittance vdd_pkg decap [z [expr {1.0 / [dict get $parts rdecap]}]]]
    lappend elements [list admittance decap vss [y_capacitor $omega [dict get $parts cdecap]]]
    lappend elements [list admittance vb3 vss [y_capacitor $omega [dict get $parts ccascode]]]
    lappend elements [list admittance vb3 vss [z [expr {1.0 / [dict get $parts rcascode]}]]]
    lappend elements [list admittance rf_in vss [z [expr {1.0 / [dict get $parts rfeed]}]]]

    # WIRING
    foreach {a b farad} [dict get $parts wiring] {
        lappend elements [list admittance $a $b [y_capacitor $omega $farad]]
    }
    return $elements
}

# The node where the devices meet a signal net: the net itself, or its
# device side when the view puts wiring resistance in series. M1's drain
# stays on d1 and M3's source takes d1's device side.
proc ::artery::size::device_node {parts net} {
    if {[dict exists $parts series $net] && [dict get $parts series $net] > 0} {
        return ${net}_device
    }
    return $net
}

# Input impedance, S11 and S21 from the nodal solution
proc ::artery::size::response {frequency parts} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set voltages [solve [circuit $omega $parts source closed]]
    set port [dict get $voltages port_in]
    set s11 [sub [mul [z 2.0] $port] [z 1.0]]
    set s21 [mul [z 2.0] [dict get $voltages rf_out]]
    set source [dict get $parts source]
    set zin [div [mul [z $source] $port] [sub [z 1.0] $port]]
    return [dict create zin $zin s11 $s11 s21 $s21]
}

# STABILITY
# S-parameters of both ports, each driven by a 1 V source behind its 50 ohm
# with the other port terminated, and mu as the measure step computes it
proc ::artery::size::two_port {frequency parts} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set source [dict get $parts source]
    # The same network with each port's source alone, as two right sides
    set elements [circuit $omega $parts terminated closed]
    set drives [list [list [list current port_in [z [expr {1.0 / $source}]]]] [list [list current rf_out [z [expr {1.0 / $source}]]]]]
    lassign [lrange [solve $elements $drives] 1 2] forward reverse
    set s [dict create]
    foreach {name voltages node} [list s11 $forward port_in s21 $forward rf_out s12 $reverse port_in s22 $reverse rf_out] {
        set value [mul [z 2.0] [dict get $voltages $node]]
        if {$name in {s11 s22}} {
            set value [sub $value [z 1.0]]
        }
        dict set s $name [list [real $value] [imag $value]]
    }
    return $s
}

proc ::artery::size::mu_at {frequency parts} {
    set s [two_port $frequency $parts]
    return [::artery::measure::mu [dict get $s s11] [dict get $s s21] [dict get $s s12] [dict get $s s22]]
}

# Least mu over the stability grid, as {mu frequency}
proc ::artery::size::least_mu {parts} {
    variable mu_low_hz
    variable mu_high_hz
    variable mu_coarse_hz
    variable mu_fine_hz
    set least {}
    set count [expr {int(round(($mu_high_hz - $mu_low_hz) / $mu_coarse_hz))}]
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {$mu_low_hz + $index * $mu_coarse_hz}]
        set mu [mu_at $frequency $parts]
        if {$least eq "" || $mu < [lindex $least 0]} {
            set least [list $mu $frequency]
        }
    }
    set centre [lindex $least 1]
    set steps [expr {int(round($mu_coarse_hz / $mu_fine_hz))}]
    for {set index -$steps} {$index <= $steps} {incr index} {
        set frequency [expr {$centre + $index * $mu_fine_hz}]
        if {$index == 0 || $frequency < $mu_low_hz || $frequency > $mu_high_hz} {
            continue
        }
        set mu [mu_at $frequency $parts]
        if {$mu < [lindex $least 0]} {
            set least [list $mu $frequency]
        }
    }
    return $least
}

# Blackman's formula at port_in for M1's gm:
# Zin = Zin_open * (1 + T_short) / (1 + T_open), each return ratio being
# -gm times the vgs that a test current of 1 A in gm's place returns.
proc ::artery::size::blackman_port {frequency parts} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set gm [dict get $parts m1 gm]
    set open [dict get [solve [circuit $omega $parts drive off]] port_in]
    set ratio {}
    foreach port {short open} {
        set voltages [solve [circuit $omega $parts $port test]]
        set vgs [sub [dict get $voltages [device_node $parts rf_in]] [dict get $voltages [device_node $parts src]]]
        lappend ratio [mul [z [expr {-$gm}]] $vgs]
    }
    lassign $ratio short_loop open_loop

    # The impedance that gm drives, from d1 to src with the input open.
    # The test current leaves d1, so the voltage comes out negative.
    set drain [sub [dict get $voltages [device_node $parts src]] [dict get $voltages d1]]
    set zin [div [mul $open [add [z 1.0] $short_loop]] [add [z 1.0] $open_loop]]
    return [dict create zin $zin zin_open $open loop_short $short_loop loop_open $open_loop z_drain $drain]
}

# DESIGN
# Output match: Cout turns the 50 ohm load into load_ohm at ld, and Ld
# with the supply network tunes ld out at the centre.
proc ::artery::size::output_match {load parts omega} {
    variable bisection_steps
    set source [dict get $parts source]
    if {$load <= $source} {
        fail "load_ohm [text $load] must be above the [text $source] ohm load that Cout transforms"
    }
    set cout [expr {1.0 / ($omega * $source * sqrt($load / $source - 1.0))}]
    dict set parts cout $cout
    set low 0.1e-9
    set high 50e-9
    set susceptance {apply {{parts omega ld} {
        dict set parts ld $ld
        dict set parts ld_ohm [expr {[dict get $parts ld] * [dict get $parts omega_q]}]
        return [::artery::size::imag [::artery::size::ld_admittance $omega $parts]]
    }}}
    if {[{*}$susceptance $parts $omega $low] > 0 || [{*}$susceptance $parts $omega $high] < 0} {
        fail "no Ld from [text [expr {$low * 1e9}]] to [text [expr {$high * 1e9}]] nH tunes ld out at [format %.3f [expr {$omega / 2 / acos(-1) / 1e9}]] GHz"
    }
    for {set step 0} {$step < $bisection_steps} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$susceptance $parts $omega $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list [expr {0.5 * ($low + $high)}] $cout]
}

# Lg that cancels the input's reactance at the centre
# Admittance of the whole network at ld, from a test current of 1 A
# into ld with the input terminated in the source resistance
proc ::artery::size::ld_admittance {omega parts} {
    set elements [circuit $omega $parts terminated closed]
    lappend elements [list current ld [z 1.0]]
    return [inverse [dict get [solve $elements] ld]]
}

# Lg is in series at the port, so its own impedance comes off exactly.
proc ::artery::size::gate_inductor {parts omega} {
    set zin [dict get [response [expr {$omega / 2.0 / acos(-1)}] $parts] zin]
    set zin [sub $zin [inductor $omega [dict get $parts lg] [dict get $parts lg_ohm]]]
    set lg [expr {-[imag $zin] / $omega}]
    if {$lg <= 0} {
        fail "the input is inductive at the centre without Lg ([format %.1f [imag $zin]] ohm), no gate inductor can tune it"
    }
    return $lg
}

# Input match: Cx from g1 to d1 sets Re(Zin) to the source resistance at
# the centre, with Lg tuning out the reactance each time.
proc ::artery::size::input_match {parts omega {least_when_low 0}} {
    variable bisection_steps
    set source [dict get $parts source]
    set resistance {apply {{parts omega cx} {
        dict set parts cx $cx
        set lg [::artery::size::gate_inductor $parts $omega]
        dict set parts lg $lg
        dict set parts lg_ohm [expr {$lg * [dict get $parts omega_q]}]
        set zin [dict get [::artery::size::response [expr {$omega / 2.0 / acos(-1)}] $parts] zin]
        return [list [::artery::size::real $zin] $lg]
    }}}
    set low [dict get $parts cx_least]
    set high 2e-12
    lassign [{*}$resistance $parts $omega $low] top
    if {$top < $source && $least_when_low} {
        return $low
    }
    if {$top < $source} {
        fail "Re(Zin) is [format %.1f $top] ohm with the least Cx, below [text $source] ohm, so Cx cannot match; lengthen the bondwire or narrow M1"
    }
    lassign [{*}$resistance $parts $omega $high] bottom
    if {$bottom > $source} {
        fail "Re(Zin) is still [format %.1f $bottom] ohm with Cx of 2 pF, so a gate-source cap_cmim would be needed, which the netlist and the layout do not draw yet"
    }
    for {set step 0} {$step < $bisection_steps} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[lindex [{*}$resistance $parts $omega $middle] 0] > $source} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# BAND CHECK OF R2
# S11 and S21 across the band in 50 MHz steps at every corner, with every
# cap_cmim scaled together by 1 - tolerance, 1 and 1 + tolerance. Cases
# are {frequency_hz corner factor s11_db s21_db view}.
proc ::artery::size::band_frequencies {inputs} {
    variable band_step_hz
    set low [expr {[dict get $inputs band_low_ghz] * 1e9}]
    set high [expr {[dict get $inputs band_high_ghz] * 1e9}]
    set count [expr {int(round(($high - $low) / $band_step_hz))}]
    set frequencies {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend frequencies [expr {min($low + $index * $band_step_hz, $high)}]
    }
    if {[lindex $frequencies end] < $high} {
        lappend frequencies $high
    }
    return $frequencies
}

proc ::artery::size::band_cases {inputs board corners ops chosen view} {
    variable cap_tolerance
    set cases {}
    foreach edge [band_frequencies $inputs] {
        foreach corner $corners {
            foreach factor [list [expr {1.0 - $cap_tolerance}] 1.0 [expr {1.0 + $cap_tolerance}]] {
                lappend cases [case_at $inputs $board $ops $chosen [list $edge $corner $factor $view]]
            }
        }
    }
    return $cases
}

# The worst case of a list of band cases: greatest S11 and least S21,
# each as {value frequency corner factor view}
proc ::artery::size::worst_case {cases} {
    set s11 {}
    set s21 {}
    foreach case $cases {
        lassign $case frequency corner factor s11_db s21_db view
        if {$s11 eq "" || $s11_db > [lindex $s11 0]} {
            set s11 [list $s11_db $frequency $corner $factor $view]
        }
        if {$s21 eq "" || $s21_db < [lindex $s21 0]} {
            set s21 [list $s21_db $frequency $corner $factor $view]
        }
    }
    return [list $s11 $s21]
}

# Worst case at each band frequency: greatest S11, and least S21 beside it
proc ::artery::size::band_worst {cases} {
    set groups [dict create]
    foreach case $cases {
        dict lappend groups [lindex $case 0] $case
    }
    set worst [dict create]
    dict for {edge group} $groups {
        lassign [worst_case $group] s11 s21
        dict set worst $edge s11 [list [lindex $s11 0] {*}[lrange $s11 2 3]]
        dict set worst $edge s21 [list [lindex $s21 0] {*}[lrange $s21 2 3]]
    }
    return $worst
}

# Each view's S11 limit, the layout view's from the specification
proc ::artery::size::band_limits {spec} {
    variable band_check_db
    return [dict merge $band_check_db [list layout [::artery::spec_limit $spec s11 max]]]
}

proc ::artery::size::band_check {cases {view schematic} {limits ""}} {
    variable band_check_db
    if {$limits eq ""} {
        set limits $band_check_db
    }
    if {![dict exists $limits $view]} {
        fail "no band check for the view '$view'"
    }
    set limit [dict get $limits $view]
    foreach {edge entry} [band_worst $cases] {
        lassign [dict get $entry s11] s11 corner factor
        if {$s11 > $limit} {
            fail "rejected by the band check of R2: predicted S11 is [format %.2f $s11] dB at [format %.3f [expr {$edge / 1e9}]] GHz at $corner with cap_cmim at [format %+.0f [expr {($factor - 1.0) * 100}]]% on the $view view, above [text $limit] dB"
        }
    }
}

# Rounding of a chosen value to its step
proc ::artery::size::snap {value step} {
    return [expr {round($value / $step) * $step}]
}

# Input Q from the slope of the reactance at port_in, against the source
# and the input in series: Q = w0 / (2 * 2 Rs) * dX/dw
proc ::artery::size::input_q {parts omega} {
    set step [expr {$omega * 1e-4}]
    set above [dict get [response [expr {($omega + $step) / 2.0 / acos(-1)}] $parts] zin]
    set below [dict get [response [expr {($omega - $step) / 2.0 / acos(-1)}] $parts] zin]
    set slope [expr {([imag $above] - [imag $below]) / (2.0 * $step)}]
    return [expr {$omega / (4.0 * [dict get $parts source]) * $slope}]
}

# CHOICES
# Each bondwire choice as {wires mm henry}, one wire before two at each
# length, as the inputs list them
proc ::artery::size::bondwire_choices {inputs} {
    set choices {}
    set seen {}
    foreach mm [dict get $inputs ls_bondwire_mm] {
        foreach wires [dict get $inputs ls_bondwires] {
            set henry [expr {[dict get $inputs bondwire_nh_per_mm] * $mm / $wires * 1e-9}]
            # Two wires of 2 mm are one of 1 mm to the model, so the first stays.
            set key [format %.6g $henry]
            if {$key in $seen} {
                continue
            }
            lappend seen $key
            lappend choices [list $wires $mm $henry]
        }
    }
    return $choices
}

# CENTRED CUT
# The start of each search: the output and the input matched at the centre
# at the nominal corner on the schematic view, in two passes, each match
# made with the other's values of the pass before. Returns the cut on the
# search's grid, {lg ld cx cout} in steps.
proc ::artery::size::centred {inputs board nominal ops ls load omega} {
    variable inductor_step_nh
    variable side_step_um
    set chosen [dict create ls $ls lg 5e-9 ld 5e-9 cx 0.0 cout 1e-12]
    foreach pass {1 2} {
        set parts [parts $inputs $board $nominal [dict get $ops $nominal] $chosen schematic]

        # OUTPUT MATCH
        lassign [output_match $load $parts $omega] ld cout
        if {$cout * 1e15 > $::artery::netlist::cout_limit_ff} {
            fail "Cout of [format %.0f [expr {$cout * 1e15}]] fF is above the [format %.0f $::artery::netlist::cout_limit_ff] fF bound of R4; raise load_ohm"
        }
        set cout_side [cmim_side $inputs $cout Cout]
        dict set chosen cout [cmim_farad $inputs $cout_side $cout_side]
        dict set chosen ld [expr {[snap [expr {$ld * 1e9}] $inductor_step_nh] * 1e-9}]
        set parts [parts $inputs $board $nominal [dict get $ops $nominal] $chosen schematic]

        # INPUT MATCH
        # Where Re(Zin) stays below the source resistance, the search starts
        # from the least Cx.
        set cx [input_match $parts $omega 1]
        set cx_side [cmim_side $inputs $cx Cx]
        dict set chosen cx [cmim_farad $inputs $cx_side $cx_side]
        set parts [parts $inputs $board $nominal [dict get $ops $nominal] $chosen schematic]
        set lg [gate_inductor $parts $omega]
        dict set chosen lg [expr {[snap [expr {$lg * 1e9}] $inductor_step_nh] * 1e-9}]
    }
    return [dict create \
        lg [expr {int(round([dict get $chosen lg] * 1e9 / $inductor_step_nh))}] \
        ld [expr {int(round([dict get $chosen ld] * 1e9 / $inductor_step_nh))}] \
        cx [expr {int(round($cx_side / $side_step_um))}] \
        cout [expr {int(round($cout_side / $side_step_um))}]]
}

# The cut of a grid point, in SI units, and the capacitor sides in um
proc ::artery::size::cut_of {inputs ls grid} {
    variable inductor_step_nh
    variable side_step_um
    set cx_side [expr {[dict get $grid cx] * $side_step_um}]
    set cout_side [expr {[dict get $grid cout] * $side_step_um}]
    return [dict create ls $ls \
        lg [expr {[dict get $grid lg] * $inductor_step_nh * 1e-9}] \
        ld [expr {[dict get $grid ld] * $inductor_step_nh * 1e-9}] \
        cx [cmim_farad $inputs $cx_side $cx_side] cout [cmim_farad $inputs $cout_side $cout_side] \
        cx_side [format %.3f $cx_side] cout_side [format %.3f $cout_side]]
}

# A grid point that the netlist can draw: positive inductors, capacitor
# sides from the kit's least up to 1000 um, and Cout within R4's bound
proc ::artery::size::drawable {inputs grid} {
    variable side_step_um
    if {[dict get $grid lg] < 1 || [dict get $grid ld] < 1} {
        return 0
    }
    set least [dict get $inputs cmim_side_least_um]
    foreach name {cx cout} {
        set side [expr {[dict get $grid $name] * $side_step_um}]
        if {$side < $least - 1e-9 || $side > 1000.0} {
            return 0
        }
    }
    set cout_side [expr {[dict get $grid cout] * $side_step_um}]
    return [expr {[cmim_farad $inputs $cout_side $cout_side] * 1e15 <= $::artery::netlist::cout_limit_ff}]
}

# FIGURES OF A CUT
# Band cases on both views, the worst S11 and least S21 over them, and the
# cut's standing against the S21 goal
proc ::artery::size::figures {inputs board corners ops chosen goal} {
    variable views
    set cases {}
    foreach view $views {
        lappend cases {*}[band_cases $inputs $board $corners $ops $chosen $view]
    }
    lassign [worst_case $cases] s11 s21
    return [dict create cases $cases s11 $s11 s21 $s21 standing [standing [lindex $s11 0] [lindex $s21 0] $goal]]
}

# MINIMAX
# A cut stands first by how far its least S21 falls short of the goal, then
# by its worst S11. better is true only when one is strictly ahead, so a
# tie keeps the cut found first.
proc ::artery::size::standing {s11_db s21_db goal} {
    return [list [expr {max(0.0, $goal - $s21_db)}] $s11_db]
}

proc ::artery::size::better {one other} {
    lassign $one one_short one_s11
    lassign $other other_short other_s11
    if {abs($one_short - $other_short) > 1e-9} {
        return [expr {$one_short < $other_short}]
    }
    return [expr {$one_s11 < $other_s11 - 1e-9}]
}

# The best of a list of candidates, each a dict with its standing
proc ::artery::size::pick {candidates} {
    return [lindex [rank $candidates] 0]
}

# The reasons that a cut is refused: least S21 below the goal, or least mu
# on either view not above 1. An empty list keeps it.
proc ::artery::size::refusals {s21_db goal stability} {
    set reasons {}
    if {$s21_db < $goal} {
        lappend reasons "predicted S21 is [format %.2f $s21_db] dB, below the goal of [format %.2f $goal] dB"
    }
    dict for {view entry} $stability {
        lassign $entry mu frequency corner
        if {$mu <= 1.0} {
            lappend reasons "predicted mu is [format %.4f $mu] at [format %.3f [expr {$frequency / 1e9}]] GHz at $corner on the $view view, not above 1"
        }
    }
    return $reasons
}

proc ::artery::size::least_of {stability} {
    set least {}
    dict for {view entry} $stability {
        if {$least eq "" || [lindex $entry 0] < [lindex $least 0]} {
            set least [list {*}$entry $view]
        }
    }
    return $least
}

# One band case of a cut: {frequency corner factor s11_db s21_db view}
proc ::artery::size::case_at {inputs board ops chosen key} {
    lassign $key frequency corner factor view
    set response [response $frequency [parts $inputs $board $corner [dict get $ops $corner] $chosen $view $factor]]
    set where "at [format %.3f [expr {$frequency / 1e9}]] GHz, $corner"
    return [list $frequency $corner $factor [::artery::measure::decibel [dict get $response s11] "S11 $where"] \
        [::artery::measure::decibel [dict get $response s21] "S21 $where"] $view]
}

# The cases that decided a cut's standing, as keys {frequency corner factor view}:
# the greatest S11 and the least S21 first
proc ::artery::size::hints {cases count} {
    set keys {}
    foreach index {3 4} order {-decreasing -increasing} {
        foreach case [lrange [lsort -real -index $index $order $cases] 0 [expr {$count - 1}]] {
            set key [list {*}[lrange $case 0 2] [lindex $case 5]]
            if {$key ni $keys} {
                lappend keys $key
            }
        }
    }
    return $keys
}

# REFINEMENT
# A pattern search on the grid from the centred cut. Each multiple of the
# steps polls Lg, Cx, Ld and Cout up and down, on the fine multiples in
# pairs as well, and moves to the first point that stands better, at most
# search_moves times, before the next smaller multiple. A trial is first
# solved at the cases that decided the standing so far. Its full standing
# can only be worse than that, so a trial that does not stand better there
# is dropped without the other cases.
proc ::artery::size::directions {{pairs 1}} {
    set keys {lg cx ld cout}
    set directions {}
    foreach key $keys {
        foreach sign {1 -1} {
            lappend directions [list $key $sign]
        }
    }
    if {!$pairs} {
        return $directions
    }
    foreach one $keys {
        foreach other [lrange $keys [expr {[lsearch $keys $one] + 1}] end] {
            foreach signs {{1 1} {1 -1} {-1 1} {-1 -1}} {
                lassign $signs first second
                lappend directions [list $one $first $other $second]
            }
        }
    }
    return $directions
}

proc ::artery::size::refine {inputs board corners ops ls grid goal multiples fine {start ""}} {
    variable search_moves
    set chosen [cut_of $inputs $ls $grid]
    if {$start eq ""} {
        set best [figures $inputs $board $corners $ops $chosen $goal]
        set polls 1
    } else {
        set best [dict remove $start grid chosen stability polls]
        set polls [dict get $start polls]
    }
    set stability {}
    if {$fine} {
        set stability [stability $inputs $board $corners $ops $chosen]
    }
    set hints [hints [dict get $best cases] 4]
    set directions [directions $fine]
    foreach multiple $multiples {
        set stable [list $grid $chosen $best $stability]
        for {set move 0} {$move < $search_moves} {incr move} {
            set moved 0
            foreach direction $directions {
                set trial $grid
                foreach {key sign} $direction {
                    dict set trial $key [expr {[dict get $trial $key] + $sign * $multiple}]
                }
                if {![drawable $inputs $trial]} {
                    continue
                }
                incr polls
                set trial_chosen [cut_of $inputs $ls $trial]
                set quick [lmap key $hints {case_at $inputs $board $ops $trial_chosen $key}]
                lassign [worst_case $quick] s11 s21
                if {![better [standing [lindex $s11 0] [lindex $s21 0] $goal] [dict get $best standing]]} {
                    continue
                }
                set found [figures $inputs $board $corners $ops $trial_chosen $goal]
                if {![better [dict get $found standing] [dict get $best standing]]} {
                    set hints [hints [concat $quick [dict get $found cases]] 4]
                    continue
                }
                lassign [list $trial $trial_chosen $found 1] grid chosen best moved
                set hints [hints [dict get $best cases] 4]
                break
            }
            if {!$moved} {
                break
            }
        }

        # STABILITY
        # mu costs a thousand solves, so it is read once at the end of each
        # fine multiple, and not on the coarse ones. An unstable end goes
        # back to the last stable point.
        if {$fine && $grid ne [lindex $stable 0]} {
            set stability [stability $inputs $board $corners $ops $chosen]
            if {[lindex [least_of $stability] 0] <= 1.0} {
                lassign $stable grid chosen best stability
                set hints [hints [dict get $best cases] 4]
            }
        }
    }
    return [dict merge $best [dict create grid $grid chosen $chosen stability $stability polls $polls]]
}

# One line on stderr for each choice, as the search takes minutes
proc ::artery::size::progress {message} {
    puts stderr "size: $message"
    flush stderr
}

# Rows with a standing, best first. A tie keeps the earlier row, and a row
# with a reason has no standing and is left out.
proc ::artery::size::rank {rows} {
    set ranked {}
    foreach row $rows {
        if {[dict exists $row reason]} {
            continue
        }
        set place 0
        foreach other $ranked {
            if {[better [dict get $row standing] [dict get $other standing]]} {
                break
            }
            incr place
        }
        set ranked [linsert $ranked $place $row]
    }
    return $ranked
}

# SEARCH
# Every bondwire and load choice is centred and then refined, and the
# best refined_choices of them are refined further. The result is the best
# of those that no constraint refuses.
proc ::artery::size::search {inputs board corners nominal ops omega goal} {
    variable refined_choices
    variable coarse_multiples
    variable fine_multiples
    set screen {}
    foreach bondwire [bondwire_choices $inputs] {
        lassign $bondwire wires mm ls
        foreach load [dict get $inputs load_ohm] {
            set row [dict create wires $wires mm $mm ls $ls load $load]
            if {[catch {centred $inputs $board $nominal $ops $ls $load $omega} grid]} {
                lappend screen [dict merge $row [dict create reason $grid]]
                continue
            }
            set found [figures $inputs $board $corners $ops [cut_of $inputs $ls $grid] $goal]
            lappend screen [dict merge $row $found [dict create grid $grid]]
        }
    }

    set ranked [rank $screen]
    if {[llength $ranked] == 0} {
        fail "no bondwire and load choice could be matched at the centre: [join [lmap row $screen {dict get $row reason}] {; }]"
    }

    # REFINE
    # Every choice is refined on the coarse multiples, and the best
    # refined_choices of them go on to the fine ones.
    set coarse {}
    set count 0
    foreach row $ranked {
        progress "coarse [incr count] of [llength $ranked]: [wire_text $row], [text [dict get $row load]] ohm"
        set cut [refine $inputs $board $corners $ops [dict get $row ls] [dict get $row grid] $goal $coarse_multiples 0]
        lappend coarse [dict merge [dict remove $row cases] $cut]
    }
    set refined {}
    set count 0
    foreach row [lrange [rank $coarse] 0 [expr {$refined_choices - 1}]] {
        progress "fine [incr count] of [expr {min($refined_choices, [llength $coarse])}]: [wire_text $row], [text [dict get $row load]] ohm"
        set cut [refine $inputs $board $corners $ops [dict get $row ls] [dict get $row grid] $goal $fine_multiples 1 $row]
        set cut [dict merge $row $cut]
        dict set cut refusals [refusals [lindex [dict get $cut s21] 0] $goal [dict get $cut stability]]
        lappend refined $cut
    }
    set kept {}
    foreach cut $refined {
        if {[llength [dict get $cut refusals]] == 0} {
            lappend kept $cut
        }
    }
    return [dict create screen $screen refined $refined best [pick $kept]]
}

# The search, then the recipe, Blackman's formula and the predictions for
# the chosen cut
proc ::artery::size::design {folder inputs board corners nominal delta c} {
    variable prediction_frequencies
    variable views
    set omega [expr {2.0 * acos(-1) * sqrt([dict get $inputs band_low_ghz] * [dict get $inputs band_high_ghz]) * 1e9}]
    set goal [expr {[dict get $inputs s21_least_db] + [dict get $inputs s21_model_error_db]}]
    set ops [operating_points $folder $inputs $corners]
    set found [search $inputs $board $corners $nominal $ops $omega $goal]
    set result [dict create omega $omega nominal $nominal ops $ops goal $goal \
        screen [dict get $found screen] refined [dict get $found refined]]
    set best [dict get $found best]
    if {$best eq ""} {
        return $result
    }
    set chosen [dict get $best chosen]
    set parts [parts $inputs $board $nominal [dict get $ops $nominal] $chosen schematic]

    # PREDICTIONS
    set predictions [dict create]
    foreach corner $corners {
        foreach view $views {
            set corner_parts [parts $inputs $board $corner [dict get $ops $corner] $chosen $view]
            foreach frequency $prediction_frequencies {
                dict set predictions $view $corner $frequency [response $frequency $corner_parts]
            }
        }
    }
    set m1 [dict get $ops $nominal schematic m1]
    set design_ft [expr {[dict get $m1 gm] / (2.0 * acos(-1) * [dict get $parts m1 cgs])}]
    set cases [dict create]
    foreach case [dict get $best cases] {
        dict lappend cases [lindex $case 5] $case
    }
    return [dict merge $result [dict create best $best chosen $chosen \
        cx_side [dict get $chosen cx_side] cout_side [dict get $chosen cout_side] \
        recipe [recipe $m1 $omega [dict get $inputs source_ohm] $delta $c] \
        blackman [blackman_port [expr {$omega / 2.0 / acos(-1)}] $parts] \
        q [input_q $parts $omega] ft $design_ft \
        fmin_db [fmin $omega $design_ft [dict get $m1 gamma] $delta $c] \
        predictions $predictions cases $cases stability [dict get $best stability]]]
}

# Least mu on each view over the corners, as VIEW {mu frequency corner}
proc ::artery::size::stability {inputs board corners ops chosen} {
    variable views
    set result [dict create]
    foreach view $views {
        foreach corner $corners {
            lassign [least_mu [parts $inputs $board $corner [dict get $ops $corner] $chosen $view]] mu frequency
            if {![dict exists $result $view] || $mu < [lindex [dict get $result $view] 0]} {
                dict set result $view [list $mu $frequency $corner]
            }
        }
    }
    return $result
}

# SIZING FILE
# Sections of the written sizing, each with the keys under it
proc ::artery::size::sections {} {
    return {
        "INPUT DEVICE M1" {m1_length_um m1_finger_width_um m1_fingers}
        "CASCODE M3" {m3_length_um m3_finger_width_um m3_fingers}
        "OFF-CHIP INDUCTORS AND DC BLOCK" {lg_nh ls_nh ld_nh dc_block_pf dc_block_ohm}
        "SIGNAL CAPACITORS" {cx_width_um cx_length_um cout_width_um cout_length_um}
        "DAMPED SUPPLY DECAP" {cdecap_width_um cdecap_length_um rdecap_width_um rdecap_length_um}
        "OUTPUT SNUBBER" {rsnubber_width_um rsnubber_length_um csnubber_width_um csnubber_length_um}
        "CASCODE GATE" {rcascode_width_um rcascode_length_um ccascode_width_um ccascode_length_um}
        "CASCODE GATE REPLICA" {replica_p_length_um replica_p_finger_width_um replica_p_fingers
            replica_n_length_um replica_n_finger_width_um replica_n_fingers replica_r_width_um replica_r_length_um}
        "CONSTANT-GM REFERENCE" {ref_n_length_um ref_n_finger_width_um ref_n1_fingers ref_n2_fingers
            ref_p_length_um ref_p_finger_width_um ref_p_fingers ref_out_fingers ref_r_width_um ref_r_length_um
            ref_rsil_width_um ref_rsil_length_um}
        "START-UP" {start_inject_width_um start_inject_length_um start_pullup_width_um start_pullup_length_um
            start_sense_width_um start_sense_length_um}
        "MIRROR M2 AND TRIM SEGMENTS" {m2_length_um m2_finger_width_um m2_fingers trim_unit_fingers
            switch_width_um switch_length_um}
        "BIAS FILTER AND FEED" {rfilter_width_um rfilter_length_um cfilter_width_um cfilter_length_um
            rfeed_width_um rfeed_length_um}
        "PRODUCTION TRIM SEARCH" {search_ceiling_ma}
    }
}

proc ::artery::size::sizing_text {inputs result command} {
    set chosen [dict get $result chosen]
    set values $inputs
    dict set values lg_nh [format %.2f [expr {[dict get $chosen lg] * 1e9}]]
    dict set values ls_nh [format %.4g [expr {[dict get $chosen ls] * 1e9}]]
    dict set values ld_nh [format %.2f [expr {[dict get $chosen ld] * 1e9}]]
    foreach name {cx cout} {
        dict set values ${name}_width_um [dict get $result ${name}_side]
        dict set values ${name}_length_um [dict get $result ${name}_side]
    }
    set lines [list "# Generated by $command; edit designs/lna/inputs.tcl, not this file."]
    set written {}
    foreach {title keys} [sections] {
        lappend lines "" "# $title"
        foreach key $keys {
            set value [dict get $values $key]
            if {[string is double -strict $value] && ![string is integer -strict $value]} {
                set value [format %.10g $value]
            }
            lappend lines "set $key $value"
            lappend written $key
        }
    }
    foreach key [::artery::sizing::keys] {
        if {$key ni $written} {
            fail "sizing key $key has no place in the written file"
        }
    }
    return [join $lines \n]\n
}

# Operating point of each corner for the check against the op bench
proc ::artery::size::points_text {result corners} {
    variable points_header
    set lines [list $points_header]
    foreach corner $corners {
        set m1 [dict get $result ops $corner schematic m1]
        set m3 [dict get $result ops $corner schematic m3]
        lappend lines [join [list $corner {*}[lmap value [list [dict get $m1 vds] [dict get $m1 vgs] [dict get $m1 vsb] \
            [dict get $m3 vds] [dict get $m3 vgs] [dict get $m3 vsb]] {format %.4f $value}]] ,]
    }
    return [join $lines \n]\n
}

# Predicted Zin at port_in and S21, for the comparison with a simulation
proc ::artery::size::predictions_text {result corners} {
    variable predictions_header
    variable prediction_frequencies
    set lines [list $predictions_header]
    foreach view {schematic layout} {
        foreach corner $corners {
            foreach frequency $prediction_frequencies {
                set response [dict get $result predictions $view $corner $frequency]
                set zin [dict get $response zin]
                lappend lines [join [list $view $corner $frequency [format %.4f [real $zin]] [format %.4f [imag $zin]] \
                    [format %.4f [::artery::measure::decibel [dict get $response s21] "S21 at $frequency Hz, $corner"]]] ,]
            }
        }
    }
    return [join $lines \n]\n
}

# REPORT
proc ::artery::size::row {widths values} {
    set cells {}
    foreach width $widths value $values {
        lappend cells [format "%-${width}s" $value]
    }
    return [string trimright [join $cells "  "]]
}

proc ::artery::size::ohms {value} {
    set re [real $value]
    set im [imag $value]
    return [format "%.1f %s j%.1f" $re [expr {$im < 0 ? "-" : "+"}] [expr {abs($im)}]]
}

proc ::artery::size::percent {factor} {
    return [format %+.0f%% [expr {($factor - 1.0) * 100}]]
}

proc ::artery::size::wire_text {row} {
    return "[dict get $row wires] x [text [dict get $row mm]] mm"
}

proc ::artery::size::point_text {entry} {
    lassign $entry value frequency corner factor view
    return "[format %.2f [expr {$frequency / 1e9}]] GHz, $corner, cmim [percent $factor], $view"
}

proc ::artery::size::report {inputs result corners delta c} {
    set nominal [dict get $result nominal]
    set lines {}
    lappend lines "size: minimax over both views, S21 goal [format %.2f [dict get $result goal]] dB ([text [dict get $inputs s21_least_db]] dB and the model's [text [dict get $inputs s21_model_error_db]] dB)"

    # OPERATING POINT
    lappend lines "" "operating point, schematic view (M1 and M3 read at these VDS and VSB)"
    set widths {8 8 9 9 8 9 9 9 9}
    lappend lines [row $widths {corner "ID mA" "VGS1 V" "VDS1 V" gm/ID1 "fT1 GHz" "VGS3 V" "VDS3 V" "VSB3 V"}]
    foreach corner $corners {
        set d1 [dict get $result ops $corner schematic m1]
        set d3 [dict get $result ops $corner schematic m3]
        lappend lines [row $widths [list $corner [format %.3f [expr {[dict get $d1 id] * 1e3}]] \
            [format %.4f [dict get $d1 vgs]] [format %.4f [dict get $d1 vds]] [format %.2f [dict get $d1 gm_id]] \
            [format %.1f [expr {[dict get $d1 ft_cgs] / 1e9}]] [format %.4f [dict get $d3 vgs]] \
            [format %.4f [dict get $d3 vds]] [format %.4f [dict get $d3 vsb]]]]
    }

    # SCREEN
    lappend lines "" "screen: each choice centred at $nominal on the schematic view, worst over both views"
    set widths {12 8 10 9 34 9}
    lappend lines [row $widths {bondwire "Ls nH" "load ohm" "S11 dB" "at" "S21 dB"}]
    foreach row [dict get $result screen] {
        set cells [list [wire_text $row] [format %.3f [expr {[dict get $row ls] * 1e9}]] [text [dict get $row load]]]
        if {[dict exists $row reason]} {
            lappend cells "no match: [dict get $row reason]"
        } else {
            lappend cells [format %.2f [lindex [dict get $row s11] 0]] [point_text [dict get $row s11]] \
                [format %.2f [lindex [dict get $row s21] 0]]
        }
        lappend lines [row $widths $cells]
    }

    # REFINED
    lappend lines "" "refined: pattern search on Lg, Cx, Ld and Cout"
    set widths {12 9 8 8 9 10 9 9 8 7}
    lappend lines [row $widths {bondwire "load ohm" "Lg nH" "Ld nH" "Cx um" "Cout um" "S11 dB" "S21 dB" "mu" polls}]
    foreach cut [dict get $result refined] {
        set chosen [dict get $cut chosen]
        lappend lines [row $widths [list [wire_text $cut] [text [dict get $cut load]] \
            [format %.2f [expr {[dict get $chosen lg] * 1e9}]] [format %.2f [expr {[dict get $chosen ld] * 1e9}]] \
            [dict get $chosen cx_side] [dict get $chosen cout_side] [format %.2f [lindex [dict get $cut s11] 0]] \
            [format %.2f [lindex [dict get $cut s21] 0]] [format %.4f [lindex [least_of [dict get $cut stability]] 0]] \
            [dict get $cut polls]]]
        foreach reason [dict get $cut refusals] {
            lappend lines "  refused: $reason"
        }
    }
    if {![dict exists $result best]} {
        return [join $lines \n]
    }

    # CHOSEN VALUES
    set best [dict get $result best]
    set chosen [dict get $result chosen]
    set recipe [dict get $result recipe]
    set m1 [dict get $result ops $nominal schematic m1]
    lappend lines "" "values (recipe: LNA Design Project Report, Appendix A, Figures 1 and 7, at $nominal)"
    set widths {10 14 10 50}
    lappend lines [row $widths {value chosen recipe from}]
    lappend lines [row $widths [list Ls [format "%.3f nH" [expr {[dict get $chosen ls] * 1e9}]] \
        [format "%.3f nH" [expr {[dict get $recipe ls] * 1e9}]] "bondwire [wire_text $best] at [text [dict get $inputs bondwire_nh_per_mm]] nH/mm"]]
    lappend lines [row $widths [list Lg [format "%.2f nH" [expr {[dict get $chosen lg] * 1e9}]] \
        [format "%.2f nH" [expr {[dict get $recipe lg] * 1e9}]] "minimax"]]
    lappend lines [row $widths [list Cgs [format "%.1f fF" [expr {[dict get $m1 cgs] * 1e15}]] \
        [format "%.1f fF" [expr {[dict get $recipe cgs] * 1e15}]] "M1, [dict get $m1 fingers] x [text [dict get $inputs m1_finger_width_um]] um at VDS [format %.3f [dict get $m1 vds]] V"]]
    lappend lines [row $widths [list Cx [format "%.1f fF" [expr {[dict get $chosen cx] * 1e15}]] - \
        "minimax, [dict get $result cx_side] um square"]]
    lappend lines [row $widths [list Cgd [format "%.1f fF" [expr {[dict get $m1 cgd] * 1e15}]] - "M1's own"]]
    lappend lines [row $widths [list Cout [format "%.1f fF" [expr {[dict get $chosen cout] * 1e15}]] - \
        "minimax from [text [dict get $best load]] ohm at ld, [dict get $result cout_side] um square"]]
    lappend lines [row $widths [list Ld [format "%.2f nH" [expr {[dict get $chosen ld] * 1e9}]] - "minimax"]]
    lappend lines [row $widths [list fT [format "%.1f GHz" [expr {[dict get $result ft] / 1e9}]] \
        [format "%.1f GHz" [expr {[dict get $recipe ft] / 1e9}]] "gm / (2 pi Cgs), recipe from the table's finger"]]
    lappend lines [row $widths [list Q [format %.2f [dict get $result q]] [format %.2f [dict get $recipe q]] \
        "design from the slope of X(w) at port_in"]]
    lappend lines [row $widths [list Fmin [format "%.2f dB" [dict get $result fmin_db]] [format "%.2f dB" [dict get $recipe fmin_db]] \
        "gamma [format %.3f [dict get $recipe gamma]], delta [text $delta], c [text $c]"]]

    # BLACKMAN
    set blackman [dict get $result blackman]
    lappend lines "" "Blackman at the centre, $nominal, schematic view: Zin = Zin_open (1 + T_short) / (1 + T_open)"
    lappend lines "  Cgd + Cx [format %.1f [expr {([dict get $m1 cgd] + [dict get $chosen cx]) * 1e15}]] fF, impedance at d1 that gm drives [ohms [dict get $blackman z_drain]] ohm"
    lappend lines "  Zin_open [ohms [dict get $blackman zin_open]] ohm, T_open [format "%.3f %+.3fj" [real [dict get $blackman loop_open]] [imag [dict get $blackman loop_open]]], T_short [format "%.3f %+.3fj" [real [dict get $blackman loop_short]] [imag [dict get $blackman loop_short]]], Zin [ohms [dict get $blackman zin]] ohm"

    # INPUT IMPEDANCE
    lappend lines "" "predicted Zin at port_in (ohm)"
    set widths {8 18 18 18 18}
    lappend lines [row $widths {corner "schematic 1.99 GHz" "schematic 2.1 GHz" "layout 1.99 GHz" "layout 2.1 GHz"}]
    foreach corner $corners {
        set cells [list $corner]
        foreach each {schematic layout} {
            foreach frequency {1.99e9 2.1e9} {
                lappend cells [ohms [dict get $result predictions $each $corner $frequency zin]]
            }
        }
        lappend lines [row $widths $cells]
    }

    # BAND CHECK
    foreach each {schematic layout} {
        set title "band check of R2 ($each view, at most [text [dict get $result limits $each]] dB, binding)"
        lappend lines "" $title
        set widths {9 10 18 10 18}
        lappend lines [row $widths {frequency "S11 dB" "at" "S21 dB" "at"}]
        foreach {edge entry} [band_worst [dict get $result cases $each]] {
            lassign [dict get $entry s11] s11 s11_corner s11_factor
            lassign [dict get $entry s21] s21 s21_corner s21_factor
            lappend lines [row $widths [list "[format %.2f [expr {$edge / 1e9}]] GHz" [format %.2f $s11] \
                "$s11_corner, cmim [percent $s11_factor]" [format %.2f $s21] "$s21_corner, cmim [percent $s21_factor]"]]
        }
    }
    lappend lines "" "worst S11 [format %.2f [lindex [dict get $best s11] 0]] dB at [point_text [dict get $best s11]]"
    lappend lines "least S21 [format %.2f [lindex [dict get $best s21] 0]] dB at [point_text [dict get $best s21]]"

    # STABILITY
    lappend lines "" "least mu from [text [expr {$::artery::size::mu_low_hz / 1e9}]] to [text [expr {$::artery::size::mu_high_hz / 1e9}]] GHz at the searched code (binding on both views)"
    dict for {each entry} [dict get $result stability] {
        lassign $entry mu frequency corner
        lappend lines [format "  %-10s mu %.4f at %.3f GHz, %s" $each $mu [expr {$frequency / 1e9}] $corner]
    }
    return [join $lines \n]
}

# Worst S11 of the layout view against its aim, printed
proc ::artery::size::aim_text {cases aim} {
    lassign [worst_case $cases] s11
    set verdict [expr {[lindex $s11 0] <= $aim ? "meets" : "misses"}]
    return "layout view: worst S11 [format %.2f [lindex $s11 0]] dB at [point_text $s11], $verdict the aim of [text $aim] dB"
}

# COMMAND
proc ::artery::size::run {options} {
    variable band_aim_db
    dict with options {}
    set kit_folder [::artery::gmid::kit_folder $kit]
    set delta [number $delta "--delta"]
    set c [number $c "--c"]
    if {$delta <= 0} {
        fail "--delta [text $delta] must be positive"
    }
    if {abs($c) > 1} {
        fail "--c [text $c] is a correlation and must lie from -1 to 1"
    }
    ::artery::distinct_paths [list --out $out --points $points --predictions $predictions] \
        [list --inputs $inputs_path --spec $spec --parasitics $parasitics] {ARTERY SIZE}
    set corners [dict keys [::artery::gmid::read_corners $spec]]
    if {$nominal ni $corners} {
        fail "--nominal $nominal is not a corner of $spec ([join $corners {, }])"
    }
    foreach corner $corners {
        set table [::artery::table::load [::artery::table::path $tables sg13_lv_nmos $corner]]
        ::artery::table::labelled $table [list device sg13_lv_nmos corner $corner kit $kit]
    }
    set inputs [read_inputs $inputs_path $corners $spec $parasitics]
    set board [board_parameters $spec $corners]
    set result [design $tables $inputs $board $corners $nominal $delta $c]
    set limits [band_limits $spec]
    dict set result limits $limits
    puts [report $inputs $result $corners $delta $c]
    puts ""
    flush stdout
    if {![dict exists $result best]} {
        fail "no refined cut met the S21 goal and the stability constraint; nothing is written"
    }

    # GATES
    # R2 binds on the schematic view and the specification's S11 row on the
    # layout view, whose aim of -12 dB is printed (review P1).
    band_check [dict get $result cases schematic] schematic $limits
    band_check [dict get $result cases layout] layout $limits
    puts [aim_text [dict get $result cases layout] $band_aim_db]
    set best [dict get $result best]
    set reasons [refusals [lindex [dict get $best s21] 0] [dict get $result goal] [dict get $best stability]]
    if {[llength $reasons] > 0} {
        fail "rejected: [join $reasons {; }]"
    }
    set command "bin/artery-match size --inputs $inputs_path --parasitics $parasitics --tables $tables"
    set sizing [sizing_text $inputs $result $command]
    ::artery::sizing::check_text "$out (as the step would write it)" $sizing
    ::artery::write_files [list --out $out $sizing \
        --points $points [points_text $result $corners] --predictions $predictions [predictions_text $result $corners]] \
        [list --inputs $inputs_path --spec $spec --parasitics $parasitics] {ARTERY SIZE}
    return "wrote $out, $points and $predictions"
}

proc ::artery::size::main {arguments} {
    variable default_delta
    variable default_c
    if {[lindex $arguments 0] eq "check"} {
        return [check_main [lrange $arguments 1 end]]
    }
    if {[lindex $arguments 0] eq "compare"} {
        return [compare_main [lrange $arguments 1 end]]
    }
    if {[lindex $arguments 0] eq "evaluate"} {
        return [evaluate_main [lrange $arguments 1 end]]
    }
    set definitions [list \
        {inputs.arg designs/lna/inputs.tcl "design inputs"} \
        {parasitics.arg designs/lna/parasitics.tcl "wiring and operating points that artery-match parasitics wrote"} \
        {tables.arg tables "folder of the gm/ID tables"} \
        {spec.arg signoff/lna.limits.toml "specification with the corners"} \
        {kit.arg ihp-sg13g2 "kit under PDK_ROOT"} \
        {nominal.arg tt "corner at which each choice is centred"} \
        [list delta.arg $default_delta "gate noise factor delta of Fmin"] \
        [list c.arg $default_c "correlation c of gate and drain noise"] \
        {out.arg designs/lna/sizing.tcl "sizing to write"} \
        {points.arg build/size/operating_point.csv "operating points to write"} \
        {predictions.arg build/size/predictions.csv "predicted Zin and S21 to write"}]
    lassign [::artery::options $arguments $definitions "artery-match size \[options\]"] options rest
    if {[llength $rest] > 0} {
        fail "unexpected arguments: $rest"
    }
    dict set options inputs_path [dict get $options inputs]
    puts [run $options]
}

# CHECK AGAINST THE OP BENCH
# T3: the size step's VDS, VGS and VSB of M1 and M3 must lie within the
# tolerance of what the op bench prints for the built sizing.
namespace eval ::artery::size {
    variable check_tolerance_v 0.05
    variable check_columns {m1_vds_v vds_m1_v m1_vgs_v vgs_m1_v m3_vds_v vds_m3_v m3_vgs_v vgs_m3_v m3_vsb_v vsb_m3_v}
}

# Rows of a CSV file that the size step wrote, each a dict by the header's
# names, with the leading text columns kept and the rest held to numbers
proc ::artery::size::read_rows {path what header texts} {
    set text [::artery::read_text $path "$what (write it with artery-match size)" {ARTERY SIZE}]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne $header} {
        fail "$path: line 1: '[lindex $lines 0]' is not the header $header"
    }
    set names [split $header ,]
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split $line ,]
        if {[llength $fields] != [llength $names]} {
            fail "$path: line $line_number has [llength $fields] fields, expected [llength $names]"
        }
        set row [dict create]
        foreach name $names value $fields {
            if {$name ni $texts} {
                set value [number $value "$path: line $line_number, $name"]
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        fail "$path: no rows below the header"
    }
    return $rows
}

proc ::artery::size::read_points {path} {
    variable points_header
    set points [dict create]
    foreach row [read_rows $path "operating-point file" $points_header corner] {
        dict set points [dict get $row corner] [dict remove $row corner]
    }
    return $points
}

# Pairs are {corner log}. Returns the report and the count of misses.
proc ::artery::size::check {points_path pairs tolerance} {
    variable check_columns
    set points [read_points $points_path]
    set logs [dict create]
    foreach {corner log} $pairs {
        if {![dict exists $points $corner]} {
            fail "$points_path has no corner $corner"
        }
        dict set logs $corner $log
    }
    set lines [list [format "%-8s %-9s %9s %9s %9s" corner value "size V" "op V" "error mV"]]
    set misses 0
    foreach corner [dict keys $points] {
        if {![dict exists $logs $corner]} {
            fail "no op bench log for corner $corner of $points_path"
        }
        set op [::artery::measure::read_op_log [dict get $logs $corner] [dict values $check_columns]]
        foreach {ours theirs} $check_columns {
            if {![dict exists $points $corner $ours]} {
                fail "$points_path has no column $ours"
            }
            set size [dict get $points $corner $ours]
            set bench [dict get $op $theirs]
            set error [expr {$size - $bench}]
            set mark ""
            if {abs($error) > $tolerance} {
                incr misses
                set mark "  beyond [format %.0f [expr {$tolerance * 1e3}]] mV"
            }
            lappend lines [format "%-8s %-9s %9.4f %9.4f %9.1f%s" $corner $theirs $size $bench [expr {$error * 1e3}] $mark]
        }
    }
    return [list [join $lines \n] $misses]
}

proc ::artery::size::check_main {arguments} {
    variable check_tolerance_v
    set definitions [list \
        {points.arg build/size/operating_point.csv "operating points that artery-match size wrote"} \
        [list tolerance.arg $check_tolerance_v "largest difference in V"]]
    lassign [::artery::options $arguments $definitions "artery-match size check \[options\] CORNER:LOG..."] options rest
    set tolerance [::artery::positive [dict get $options tolerance] "--tolerance"]
    if {[llength $rest] == 0} {
        fail "usage: artery-match size check \[options\] CORNER:LOG..., with the op bench's log of each corner"
    }
    set pairs {}
    foreach argument $rest {
        if {![regexp {^([^:]+):(.+)$} $argument -> corner log]} {
            fail "'$argument' is not CORNER:LOG"
        }
        lappend pairs $corner $log
    }
    lassign [check [dict get $options points] $pairs $tolerance] text misses
    puts $text
    if {$misses > 0} {
        fail "$misses of the size step's voltages are more than [format %.0f [expr {$tolerance * 1e3}]] mV from the op bench (T3)"
    }
    puts "size check: every VDS, VGS and VSB within [format %.0f [expr {$tolerance * 1e3}]] mV of the op bench"
}

# PREDICTED AGAINST SIMULATED ZIN AND S21
# One point, to show that the prediction has the right units and sense.
# The simulated Zin comes from the sparam bench's S11 the way the measure
# step takes it.
namespace eval ::artery::size {
    variable compare_limit_ohm 5.0
    variable compare_limit_db 1.0
}

proc ::artery::size::read_predictions {path} {
    variable predictions_header
    set predictions [dict create]
    foreach row [read_rows $path "prediction file" $predictions_header {view corner}] {
        dict with row {
            dict set predictions $view $corner [format %.6g $frequency_hz] [list [z $re_ohm $im_ohm] $s21_db]
        }
    }
    return $predictions
}

# {frequency value} points of one column of a sparam table, for interpolation
proc ::artery::size::sparam_points {table column} {
    return [lmap frequency [dict get $table frequency] value [dict get $table $column] {list $frequency $value}]
}

proc ::artery::size::compare {predictions_path view corner sparam_path frequency limit_ohm limit_db} {
    set predictions [read_predictions $predictions_path]
    set key [format %.6g $frequency]
    if {![dict exists $predictions $view $corner $key]} {
        fail "$predictions_path has no prediction for the $view view at $corner and [format %.3f [expr {$frequency / 1e9}]] GHz"
    }
    lassign [dict get $predictions $view $corner $key] predicted predicted_s21
    set table [::artery::measure::read_sparam $sparam_path]
    set s11 [sparam_points $table S_1_1]
    set s21 [sparam_points $table S_2_1]
    set simulated [::artery::measure::zin [::artery::measure::interpolate $s11 $frequency]]
    set simulated_s21 [::artery::measure::decibel [::artery::measure::interpolate $s21 $frequency] "simulated S21"]
    set error [sub $predicted $simulated]
    set size [magnitude $error]
    set gain_error [expr {$predicted_s21 - $simulated_s21}]
    set lines {}
    lappend lines [format "Zin at %.3f GHz, %s, %s view: predicted %s ohm, simulated %s ohm, error %s ohm (|error| %.2f ohm)" \
        [expr {$frequency / 1e9}] $corner $view [ohms $predicted] [ohms $simulated] [ohms $error] $size]
    lappend lines [format "S21 at %.3f GHz, %s, %s view: predicted %.2f dB, simulated %.2f dB, error %+.2f dB" \
        [expr {$frequency / 1e9}] $corner $view $predicted_s21 $simulated_s21 $gain_error]
    set misses {}
    if {$size > $limit_ohm} {
        lappend misses "Zin is [format %.2f $size] ohm from the simulated one, more than [text $limit_ohm] ohm"
    }
    if {abs($gain_error) > $limit_db} {
        lappend misses "S21 is [format %.2f [expr {abs($gain_error)}]] dB from the simulated one, more than [text $limit_db] dB"
    }
    return [list [join $lines \n] $misses]
}

proc ::artery::size::compare_main {arguments} {
    variable compare_limit_ohm
    variable compare_limit_db
    set definitions [list \
        {predictions.arg build/size/predictions.csv "predictions that artery-match size wrote"} \
        {view.arg schematic "view of the prediction"} \
        {corner.arg tt "corner of the simulation"} \
        {frequency.arg 1.99e9 "frequency in Hz"} \
        [list limit-ohm.arg $compare_limit_ohm "largest |error| of Zin in ohm"] \
        [list limit-db.arg $compare_limit_db "largest error of S21 in dB"]]
    lassign [::artery::options $arguments $definitions "artery-match size compare \[options\] SPARAM_FILE"] options rest
    if {[llength $rest] != 1} {
        fail "usage: artery-match size compare \[options\] SPARAM_FILE, the sparam bench's sparam.txt"
    }
    lassign [compare [dict get $options predictions] [dict get $options view] [dict get $options corner] [lindex $rest 0] \
        [::artery::positive [dict get $options frequency] --frequency] [::artery::positive [dict get $options limit-ohm] --limit-ohm] \
        [::artery::positive [dict get $options limit-db] --limit-db]] text misses
    puts $text
    if {[llength $misses] > 0} {
        fail "the prediction misses the simulation: [join $misses {, and }]"
    }
}

# EVALUATE
# Any sizing on the model's terms. The operating points and the wiring are
# those of the parasitics file, that is of the built sizing.
proc ::artery::size::chosen_of {inputs sizing} {
    set chosen [dict create]
    foreach {name key} {ls ls_nh lg lg_nh ld ld_nh} {
        dict set chosen $name [expr {[dict get $sizing $key] * 1e-9}]
    }
    foreach name {cx cout} {
        dict set chosen $name [cmim_farad $inputs [dict get $sizing ${name}_width_um] [dict get $sizing ${name}_length_um]]
    }
    return $chosen
}

proc ::artery::size::where {frequency corner {factor ""}} {
    set text "[format %.2f [expr {$frequency / 1e9}]] GHz, $corner"
    if {$factor ne ""} {
        append text ", cmim [percent $factor]"
    }
    return $text
}

# cap_cmim of the kit's cornerCAP.lib over typical, bcs and wcs being the
# band check's tolerance either side
proc ::artery::size::cap_factor {inputs corner} {
    variable cap_tolerance
    set cap [expr {[dict exists $inputs ${corner}_cap] ? [dict get $inputs ${corner}_cap] : "typ"}]
    switch -- $cap {
        typ { return 1.0 }
        wcs { return [expr {1.0 + $cap_tolerance}] }
        bcs { return [expr {1.0 - $cap_tolerance}] }
    }
    fail "unknown capacitor corner '$cap', expected typ, wcs or bcs"
}

# Model against one sparam run across the band, with cap_cmim at the
# corner's capacitor corner as the bench has it
proc ::artery::size::against {inputs board ops chosen view corner path} {
    set table [::artery::measure::read_sparam $path]
    set s11 [sparam_points $table S_1_1]
    set s21 [sparam_points $table S_2_1]
    set factor [cap_factor $inputs $corner]
    set parts [parts $inputs $board $corner [dict get $ops $corner] $chosen $view $factor]
    set errors [dict create s11 {0.0 0} s21 {0.0 0}]
    set model_cases {}
    set simulated_cases {}
    foreach frequency [band_frequencies $inputs] {
        set response [response $frequency $parts]
        set where "at [format %.3f [expr {$frequency / 1e9}]] GHz"
        set model [list [::artery::measure::decibel [dict get $response s11] "model S11 $where"] \
            [::artery::measure::decibel [dict get $response s21] "model S21 $where"]]
        set simulated [list [::artery::measure::decibel [::artery::measure::interpolate $s11 $frequency] "simulated S11 $where"] \
            [::artery::measure::decibel [::artery::measure::interpolate $s21 $frequency] "simulated S21 $where"]]
        lappend model_cases [list $frequency $corner $factor {*}$model]
        lappend simulated_cases [list $frequency $corner $factor {*}$simulated]
        foreach name {s11 s21} one $model other $simulated {
            set error [expr {$one - $other}]
            if {abs($error) > abs([lindex [dict get $errors $name] 0])} {
                dict set errors $name [list $error $frequency]
            }
        }
    }
    lassign [worst_case $model_cases] model_s11 model_s21
    lassign [worst_case $simulated_cases] simulated_s11 simulated_s21
    return [dict create errors $errors model_s11 $model_s11 model_s21 $model_s21 \
        simulated_s11 $simulated_s11 simulated_s21 $simulated_s21]
}

proc ::artery::size::evaluate {options runs} {
    variable views
    dict with options {}
    set corners [dict keys [::artery::gmid::read_corners $spec]]
    foreach corner $corners {
        set table [::artery::table::load [::artery::table::path $tables sg13_lv_nmos $corner]]
        ::artery::table::labelled $table [list device sg13_lv_nmos corner $corner kit $kit]
    }
    set checked {}
    foreach run $runs {
        if {![regexp {^(schematic|layout):([^:]+):(.+)$} $run -> run_view run_corner run_path]} {
            fail "'$run' is not VIEW:CORNER:SPARAM_FILE with VIEW schematic or layout"
        }
        if {$run_corner ni $corners} {
            fail "'$run': $run_corner is not a corner of $spec ([join $corners {, }])"
        }
        lappend checked $run_view $run_corner $run_path
    }
    set inputs [read_inputs $inputs_path $corners $spec $parasitics]
    set board [board_parameters $spec $corners]
    set ops [operating_points $tables $inputs $corners]
    set chosen [chosen_of $inputs [::artery::sizing::read $sizing]]

    # WORST FIGURES
    set lines [list "evaluate: $sizing with the operating points and wiring of $parasitics" ""]
    set widths {10 9 28 9 28 8 22}
    lappend lines [row $widths {view "S11 dB" "at" "S21 dB" "at" mu "at"}]
    set all {}
    set stability [stability $inputs $board $corners $ops $chosen]
    foreach view $views {
        set cases [band_cases $inputs $board $corners $ops $chosen $view]
        lappend all {*}$cases
        lassign [worst_case $cases] s11 s21
        lassign [dict get $stability $view] mu mu_frequency mu_corner
        lappend lines [row $widths [list $view [format %.2f [lindex $s11 0]] [where {*}[lrange $s11 1 3]] \
            [format %.2f [lindex $s21 0]] [where {*}[lrange $s21 1 3]] [format %.4f $mu] [where $mu_frequency $mu_corner]]]
    }
    lassign [worst_case $all] s11 s21
    lappend lines [row $widths [list both [format %.2f [lindex $s11 0]] [where {*}[lrange $s11 1 3]] \
        [format %.2f [lindex $s21 0]] [where {*}[lrange $s21 1 3]] "" ""]]

    # AGAINST SIMULATION
    if {[llength $checked] > 0} {
        lappend lines "" "model against simulation across the band, cap_cmim at the corner's cap corner (error = model - simulation)"
        set widths {10 8 13 13 16 13 13 16}
        lappend lines [row $widths {view corner "S11 model" "S11 sim" "largest error" "S21 model" "S21 sim" "largest error"}]
        foreach {run_view run_corner run_path} $checked {
            set found [against $inputs $board $ops $chosen $run_view $run_corner $run_path]
            set cells [list $run_view $run_corner]
            foreach name {s11 s21} {
                lappend cells [format "%.2f dB" [lindex [dict get $found model_$name] 0]] \
                    [format "%.2f dB" [lindex [dict get $found simulated_$name] 0]]
                lassign [dict get $found errors $name] error frequency
                lappend cells [format "%+.2f at %.2f" $error [expr {$frequency / 1e9}]]
            }
            lappend lines [row $widths $cells]
        }
    }
    return [join $lines \n]
}

proc ::artery::size::evaluate_main {arguments} {
    set definitions {
        {sizing.arg "" "sizing to evaluate"}
        {inputs.arg designs/lna/inputs.tcl "design inputs"}
        {parasitics.arg designs/lna/parasitics.tcl "wiring and operating points that artery-match parasitics wrote"}
        {tables.arg tables "folder of the gm/ID tables"}
        {spec.arg signoff/lna.limits.toml "specification with the corners"}
        {kit.arg ihp-sg13g2 "kit under PDK_ROOT"}
    }
    set usage "artery-match size evaluate --sizing FILE \[options\] \[VIEW:CORNER:SPARAM_FILE...\]"
    lassign [::artery::options $arguments $definitions $usage] options rest
    if {[dict get $options sizing] eq ""} {
        fail "--sizing is required\nusage: $usage"
    }
    dict set options inputs_path [dict get $options inputs]
    puts [evaluate $options $rest]
}
