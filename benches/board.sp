.include sizing.sp

* BOARD SUPPLY
* The only place where {vdd} enters. The trim search moves it with alterparam,
* and the start-up bench sets supply_ramp to power up from 0 V.
.param supply_ramp=0
Vsupply vdd_board 0 dc {vdd} pwl(0 {supply_ramp > 0 ? 0 : vdd} {max(supply_ramp, 1e-12)} {vdd})
Lsupply vdd_board supply_mid {l_supply}
Rsupply supply_mid vdd_pkg {r_supply}

* QUIET GROUND
Lground vss_pkg ground_mid {l_ground}
Rground ground_mid 0 {r_bond_per_nh * l_ground * 1e9}

* INPUT DC BLOCK AND GATE INDUCTOR
* rf_in is M1's gate, so the DC block sits on the board in front of Lg.
Cblock port_in block_mid {dc_block}
Rblock block_mid gate_in {dc_block_r}
Lg gate_in gate_mid {lg}
Rg gate_mid rf_in {2 * 3.14159265358979 * 2.1e9 * lg / q_lg}

* DEGENERATION BONDWIRES
Ls src source_mid {ls}
Rs source_mid 0 {r_bond_per_nh * ls * 1e9}

* LOAD INDUCTOR
Ld vdd_pkg load_mid {ld}
Rd load_mid ld {2 * 3.14159265358979 * 2.1e9 * ld / q_lg}

* TRIM LEVELS
* Static CMOS levels on the package supply, set by the parameter trim_code.
.param trim_code=0
Etrim2 trim2 vss_pkg vdd_pkg vss_pkg {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
Etrim1 trim1 vss_pkg vdd_pkg vss_pkg {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
Etrim0 trim0 vss_pkg vdd_pkg vss_pkg {trim_code - 2 * floor(trim_code / 2)}

* CORE
Xcore rf_in rf_out ld src vdd_pkg vss_pkg trim2 trim1 trim0 lna_core

* TEMPERATURE READBACK
* The trim search reads the circuit's own temperature here, so a step that
* ran at the wrong temperature shows in the log.
Btemper temper_sense 0 V=temper
Rtemper temper_sense 0 1meg
