sparam bench of lna_core in the board model
.include board.sp

* PORTS
Vport_in port_in 0 dc 0 ac 1 portnum 1 z0 50
Vport_out rf_out 0 dc 0 ac 0 portnum 2 z0 50

.include trim_search.sp

* S-PARAMETERS
* 5 MHz steps put 81 points on 1.8 to 2.2 GHz, both edges included.
.control
sp lin 1981 0.1g 10g
set wr_singlescale
set wr_vecnames
wrdata sparam.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
