op bench of lna_core in the board model
.include board.sp

* PORTS
Rport_in port_in 0 50
Rport_out rf_out 0 50

.include trim_search.sp

.control
op
let idd_ma = -1000 * i(vsupply)
let m1_ma = 1000 * i(ls)
let op_temp = v(temper_sense)
let op_vdd = v(vdd_board)
echo "idd_ma = $&idd_ma"
echo "m1_ma = $&m1_ma"
echo "op_temp = $&op_temp"
echo "op_vdd = $&op_vdd"

* DRAIN-SOURCE VOLTAGES
* From labelled nets only, because devices are renumbered after extraction
* (review T4). d1 is labelled in the top cell of the layout.
let vds_m1_v = v(xcore.d1) - v(src)
let vds_m3_v = v(ld) - v(xcore.d1)
echo "vds_m1_v = $&vds_m1_v"
echo "vds_m3_v = $&vds_m3_v"

* GATE AND BULK VOLTAGES
* For reading M1 and M3 in the gm/ID tables. M1's gate is the pin rf_in,
* vb3 keeps its name after extraction, and both bulks are vss.
let vgs_m1_v = v(rf_in) - v(src)
let vsb_m1_v = v(src) - v(vss_pkg)
let vgs_m3_v = v(xcore.vb3) - v(xcore.d1)
let vsb_m3_v = v(xcore.d1) - v(vss_pkg)
echo "vgs_m1_v = $&vgs_m1_v"
echo "vsb_m1_v = $&vsb_m1_v"
echo "vgs_m3_v = $&vgs_m3_v"
echo "vsb_m3_v = $&vsb_m3_v"

* SUPPLY CURRENT AGAINST VDD
* At the searched code, which stays set through these resets, and at the
* corner's temperature (review T1). Each reset brings signoff's .temp back,
* so the temperature is given again after it, as in the trim search.
alterparam vdd = 1.08
reset
option temp = $corner_temp
op
let value = -1000 * i(vsupply)
set idd_low_ma = "$&value"
let supply_temp = v(temper_sense)
let supply_vdd = v(vdd_board)
echo "supply step: temp $&supply_temp vdd $&supply_vdd idd_ma $idd_low_ma"

alterparam vdd = 1.2
reset
option temp = $corner_temp
op
let idd_high_ma = -1000 * i(vsupply)
let supply_temp = v(temper_sense)
let supply_vdd = v(vdd_board)
echo "supply step: temp $&supply_temp vdd $&supply_vdd idd_ma $&idd_high_ma"

let idd_supply_ratio = idd_high_ma / $idd_low_ma
echo "idd_1v08_ma = $idd_low_ma"
echo "idd_1v2_ma = $&idd_high_ma"
echo "idd_supply_ratio = $&idd_supply_ratio"
.endc
.end
