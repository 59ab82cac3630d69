sparam bench of lna_core in the board model
.include board.sp

* PORTS
Vport_in port_in 0 dc 0 ac 1 portnum 1 z0 50
Vport_out rf_out 0 dc 0 ac 0 portnum 2 z0 50

.include trim_search.sp

* S-PARAMETERS AT THE SEARCHED CODE
* 5 MHz steps put 81 points on 1.8 to 2.2 GHz, both edges included.
.control
sp lin 1981 0.1g 10g
set wr_singlescale
set wr_vecnames
wrdata sparam.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

* EVERY TRIM CODE
* The register can power up at any code (review T2), so the stability
* factor is taken over all eight. Each reset brings back signoff's .temp,
* so the corner's temperature from the search is given again after it.
.control
foreach code 0 1 2 3 4 5 6 7
  alterparam trim_code = $code
  reset
  option temp = $corner_temp
  op
  let code_ma = -1000 * i(vsupply)
  let code_temp = v(temper_sense)
  let code_vdd = v(vdd_board)
  echo "code step: code $code temp $&code_temp vdd $&code_vdd"
  echo "idd_ma_code$code = $&code_ma"
  sp lin 1981 0.1g 10g
  wrdata sparam_code{$code}.txt S_1_1 S_2_1 S_1_2 S_2_2
end
.endc
.end
