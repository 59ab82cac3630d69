ringdown bench of lna_core in the board model
.include board.sp

* PORTS
Rport_in port_in 0 50
Rport_out rf_out 0 50

* KICKS
* A 5 mA pulse, 50 ps wide at half height, into ld or into the core's vss
* pin. Each kick passes a 0 V source so that it is written beside the node.
.param kick_ld=0
.param kick_vss=0
Ikick_ld 0 kick_ld_in pulse(0 {kick_ld} 1n 10p 10p 40p 1)
Vkick_ld kick_ld_in ld 0
Ikick_vss 0 kick_vss_in pulse(0 {kick_vss} 1n 10p 10p 40p 1)
Vkick_vss kick_vss_in vss_pkg 0

* TOLERANCES
* The late window sits some 125 dB under the early one, a few nV on ld, so
* reltol and vntol are far below their defaults. Tightening reltol to 1e-6
* moved no figure by more than 0.4 dB. An abstol of 1e-15 stopped the run
* at the kick with a time step too small.
.option reltol=1e-5 abstol=1e-12 vntol=1e-9

* HIGHEST-CURRENT CODE
* Every step runs at the corner's own supply and temperature, which the
* reset gives back from signoff's .temp and .param vdd.
.control
set ringdown_code = -1
set ringdown_ma = -1
foreach code 0 1 2 3 4 5 6 7
  alterparam trim_code = $code
  reset
  op
  let step_ma = -1000 * i(vsupply)
  let step_temp = v(temper_sense)
  let step_vdd = v(vdd_board)
  echo "ringdown step: code $code temp $&step_temp vdd $&step_vdd idd_ma $&step_ma"
  if step_ma > $ringdown_ma
    set ringdown_code = $code
    set ringdown_ma = "$&step_ma"
  end
end
echo "ringdown_code = $ringdown_code"
echo "ringdown_idd_ma = $ringdown_ma"

* KICK INTO LD
* Each transient starts from the operating point at that code. The pulse
* corners are breakpoints, so the 10 ps step limit only bounds the ring.
alterparam trim_code = $ringdown_code
alterparam kick_ld = 5m
reset
tran 10p 37n 0 10p
let kicked = v(ld)
let kick = i(vkick_ld)
set wr_singlescale
set wr_vecnames
wrdata ringdown_ld.txt kicked kick

* KICK INTO VSS
alterparam kick_ld = 0
alterparam kick_vss = 5m
reset
tran 10p 37n 0 10p
let kicked = v(vss_pkg)
let kick = i(vkick_vss)
wrdata ringdown_vss.txt kicked kick
.endc
.end
