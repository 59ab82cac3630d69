startup bench of lna_core in the board model
.include board.sp

* PORTS
Rport_in port_in 0 50
Rport_out rf_out 0 50

.include trim_search.sp

* ZERO-CURRENT STATE
* With zero_state = 1 the operating point before the transient holds the
* reference in its second stable state, mirror gate high and nmos gate low.
* With zero_state = 0 these are the discharged values that uic gives anyway.
.param zero_state=0
.ic v(xcore.pb)={zero_state * vdd} v(xcore.nb)=0

* POWER-UP FROM 0 V
* Both ramps start with every node and inductor discharged (uic), so the
* reference has to leave its zero-current state on its own.
.control
op
let value = -1000 * i(vsupply)
set wanted_ma = "$&value"
echo "startup_wanted_ma = $wanted_ma"

alterparam supply_ramp = 10n
reset
tran 2n 2u uic
meas tran fast_supply_current avg i(vsupply) from=1.9u to=2u
let ratio = -1000 * fast_supply_current / $wanted_ma
echo "startup_fast_ratio = $&ratio"

alterparam supply_ramp = 20u
reset
tran 50n 40u uic
meas tran slow_supply_current avg i(vsupply) from=39u to=40u
let ratio = -1000 * slow_supply_current / $wanted_ma
echo "startup_slow_ratio = $&ratio"

alterparam supply_ramp = 0
alterparam zero_state = 1
reset
tran 2n 2u
meas tran zero_supply_current avg i(vsupply) from=1.9u to=2u
let ratio = -1000 * zero_supply_current / $wanted_ma
echo "startup_zero_ratio = $&ratio"
.endc
.end
