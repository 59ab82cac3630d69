# artery-match

artery-match is a Tcl sizing tool for SG13G2 1.2 V CMOS. It drives ngspice, sizes circuits from closed-form relations and checks its predictions against simulation. We prove it on one block, `lna_core`, an inductively degenerated common-source LNA for 1.8 to 2.2 GHz, which is laid out, extracted and signed off at three corners. The plan is in the project's architecture notes, and doc/design_review.rst keeps the findings of the plan's review.

## The design

`lna_core` is a cascode common-source stage with inductive degeneration. The input device M1 has its source on its own pad `src`, bonded to board ground through the degeneration bondwire Ls. Its drain d1 feeds the source of the cascode M3, whose drain is the pad `ld`, loaded by the off-chip Ld to the package supply, and feeds `rf_out` through the DC block Cout. The gate-drain capacitor Cx goes from M1's gate to d1.

- M3's gate vb3 is held to vss by its own cap_cmim and fed through an rppd from a replica stack (a pmos on the reference's gate line, a diode nmos and an rppd), so that M1's VDS follows the bias and not the supply.
- An RC snubber from ld to vss and an rppd in series with the supply decap damp the package loops.
- A constant-gm reference with a start-up device feeds a diode-connected mirror M2, whose three binary-weighted segments are switched by `trim[2:0]`. Its resistor is an rppd in series with a silicided poly rsil, whose larger temperature coefficient makes the current at the searched code rise 8% from the 27 C search to 85 C at ss_hot in the extracted run of `.ci/run` on commit 5dce6a5. With rppd alone the rise was 29 to 30% in our scratch runs and in the plan's replica study.
- The benches set the trim code as production test would, by searching the eight codes at 27 C and 1.2 V for the largest current under the ceiling of 5.6 mA.

| port | direction | description |
| --- | --- | --- |
| rf_in | input | RF input pad, to the gate of M1 through the input DC block |
| rf_out | output | RF output pad, from the drain of M3 through Cout |
| ld | inout | drain pad of M3, for the load inductor Ld to the supply |
| src | inout | source of M1 alone, bonded to board ground through Ls |
| vdd | supply | 1.2 V for the bias reference, mirror, cascode gate and trim switches |
| vss | ground | quiet ground for bias, decaps, snubber and substrate ties |
| trim[2:0] | input | bias trim code, CMOS levels, static during RF measurement |

Every size, every off-chip value and the search ceiling are in designs/lna/sizing.tcl. `make netlist` types out cells/lna_core.spice and benches/sizing.sp from it, and layout/lna_core.py reads the same file, so schematic, layout and benches cannot disagree. Edit the sizing, never the generated files.

The plan names rppd as the only resistor of the core. We added the rsil because the replica study of the plan left the trim without range at tt and ss_hot, and the plan itself proposes a resistor with another temperature coefficient as the remedy. doc/design_review.rst (C2) gives the runs.

## Set-up and use

On a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT`, two commands do all the set-up and all the work:

    make          # netlist and layout from source, then signoff run signoff/lna.toml
    make test     # the Tcl tests, closing on "N passed, N failed"

`make netlist` and `make layout` build the two views alone. `.ci/run` took 931 s on a clean clone of commit 4b89792 pinned by taskset to 2 cores of this machine, and 404 s on 8 cores. The layout goes to build/gds/lna_core.gds and is never committed. `.ci/run` installs what CI needs, runs both commands and prints signoff/pending.

## Tools it needs

- tclsh 8.6 with tcllib and tcltest
- ngspice 45 with the kit's OSDI models
- KLayout with the kit's PCells, Magic and Netgen
- python3 with numpy, for layout/net_resistance.py
- `signoff`, the sign-off command of this machine. It judges the layout, the extracted netlist and every row of signoff/lna.limits.toml, the locked specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Benches

All benches instantiate the core in one board and package model, benches/board.sp.

| bench | what it runs | figures |
| --- | --- | --- |
| op | trim search, then .op at the corner, then the searched code at 1.08 V and 1.2 V | idd_ma, trim_code, m1_ma, vds_m1_v, vds_m3_v, idd_supply_ratio |
| sparam | trim search, .sp from 0.1 to 10 GHz in 5 MHz steps at the searched code, then at each of the eight codes | s11_max_db, s21_min_db, zin at 1.99 and 2.1 GHz, mu_min over all codes |
| ringdown | a 5 mA, 50 ps kick into ld and into vss at the highest-current code | ld_decay_db, vss_decay_db |
| startup | trim search, two power-up ramps from 0 V and a release from the zero-current state | startup_fast_ratio, startup_slow_ratio, startup_zero_ratio |
| saturation | trim search, then VDS - VDSsat of M1 and M3 from device probes, least over their devices | m1_margin_v, m3_margin_v |

`signoff sim signoff/lna.toml sparam --corner tt --schematic` runs one bench on the schematic while designing. The post steps are `bin/artery-match measure sparam`, `measure stability`, `measure ringdown` and `measure trim`, and benches/saturation.tcl runs the saturation bench. doc/ringdown.md describes the ring-down figure and its numerical floor.

## Results

These are the worst figures over tt, ss_hot and ff_cold. The extracted column comes from the `signoff run signoff/lna.toml` inside `.ci/run` on a clean clone of commit 4b89792, on the core with RC parasitics, as written to build/signoff/lna/spec/table.md. The schematic column comes from `signoff sim signoff/lna.toml op sparam ringdown startup saturation --corner C --schematic --samples 0` on the same commit, and from `--samples 30` for the two mismatch rows. The layout is in doc/lna_core.png. signoff/pending lists what is still open.

| row | limit | extracted | where | schematic | where |
| --- | --- | --- | --- | --- | --- |
| s11 | at most -10 dB | -11.21 dB | ff_cold | -11.21 dB | ss_hot |
| s21 | at least 10 dB | 11.15 dB | ss_hot | 12.69 dB | ss_hot |
| supply_current | at most 8 mA | 5.63 mA | ss_hot at 1.2 V | 5.73 mA | ss_hot at 1.2 V |
| supply_current_mismatch | at most 8 mA | 5.59 mA | tt, 30 samples | 5.60 mA | tt, 30 samples |
| supply_current_hot_mismatch (own) | at most 8 mA, goal 7.2 mA | 6.06 mA | ss_hot, 30 samples | 6.01 mA | ss_hot, 30 samples |
| stability (goal) | mu at least 1 over all eight codes | 1.00011 | ff_cold | 1.00009 | ff_cold |
| ringdown_ld, ringdown_vss (own) | at least 60 dB | 102.6 dB | ss_hot, vss | 123.1 dB | ff_cold, ld |
| startup_fast, startup_slow, startup_zero (own) | 0.98 to 1.02 | 0.9997 | ss_hot | 0.9998 | ss_hot |
| saturation_m1, saturation_m3 (goals) | at least 0.05 V | 0.078 V | ss_hot, M1 | 0.078 V | ss_hot, M1 |

The searched codes are 3, 1 and 5 at tt, ss_hot and ff_cold after extraction (3, 1 and 6 on the schematic), so the trim keeps a code above and below at every corner. M1 sits at a VDS of 0.27 to 0.31 V at 1.2 V, and the supply current at the searched code rises 6.7 to 7.2% from 1.08 V to 1.2 V. The noise, twotone and supply benches are not written yet, so nf, iip3 and supply_rejection are open.
