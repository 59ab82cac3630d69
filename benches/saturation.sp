* SATURATION BENCH
* benches/saturation.tcl includes this after signoff's header and netlist,
* and adds the device probes, which need the op below, at the end.
.include board.sp

* PORTS
Rport_in port_in 0 50
Rport_out rf_out 0 50

.include trim_search.sp

.control
op
let idd_ma = -1000 * i(vsupply)
let op_temp = v(temper_sense)
let op_vdd = v(vdd_board)
let vds_m1_v = v(xcore.d1) - v(src)
let vds_m3_v = v(ld) - v(xcore.d1)
echo "idd_ma = $&idd_ma"
echo "op_temp = $&op_temp"
echo "op_vdd = $&op_vdd"
echo "vds_m1_v = $&vds_m1_v"
echo "vds_m3_v = $&vds_m3_v"
.endc
