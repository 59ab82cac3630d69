Stand-in circuit for the production trim search
* The supply current is 7.65 - 0.25 code mA from a resistor, and the
* corner's .temp 85 and 1.08 V are what signoff would give at ss_hot.
.param trim_code=0
.param vdd=1.08
.temp 85
Vsupply vdd_board 0 {vdd}
Rload vdd_board 0 {1.2 / (7.65e-3 - 0.25e-3 * trim_code)}
Btemper temper_sense 0 V=temper
Rtemper temper_sense 0 1meg
.include trim_search.sp
.end
