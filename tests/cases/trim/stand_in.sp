Stand-in circuit for the production trim search
* The supply current is top_ma - 0.25 code mA from a resistor, and the
* corner's .temp 85 and 1.08 V are what signoff would give at ss_hot. The
* search ceiling comes from the bench parameters in sizing.sp, which the
* test writes beside this deck.
.param trim_code=0
.param vdd=1.08
.param top_ma=7.65
.temp 85
.include sizing.sp
Vsupply vdd_board 0 {vdd}
Rload vdd_board 0 {1.2 / (1e-3 * (top_ma - 0.25 * trim_code))}
Btemper temper_sense 0 V=temper
Rtemper temper_sense 0 1meg
.include trim_search.sp
.end
