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
.endc
.end
