# artery-match

artery-match is a Tcl sizing tool for SG13G2 1.2 V CMOS. It drives ngspice, sizes circuits from closed-form relations and checks its predictions against simulation. We prove it on one block, `lna_core`, an inductively degenerated common-source LNA for 1.8 to 2.2 GHz, which is laid out, extracted and signed off at three corners. The plan is in the project's architecture notes, and doc/design_review.rst keeps the findings of the plan's review.

## The design

`lna_core` is a cascode common-source stage with inductive degeneration. The input device M1 has its source on its own pad `src`, bonded to board ground through the degeneration bondwire Ls. Its drain d1 feeds the source of the cascode M3, whose drain is the pad `ld`, loaded by the off-chip Ld to the package supply, and feeds `rf_out` through the DC block Cout. The gate-drain capacitor Cx goes from M1's gate to d1.

- M1's gate is the pad rf_in. The input DC block is on the board, 10 pF with 0.1 ohm in series, between the port and Lg, and the gate takes its bias from the mirror's filtered gate line through the rppd XRFEED.
- No pad or ESD capacitance is modelled yet, so the benches, the layout view and the size step see rf_in without them. This is an open hazard. Both will load the match, and the core has no ESD protection of its own at M1's gate.
- M3's gate vb3 is held to vss by its own cap_cmim and fed through an rppd from a replica stack (a pmos on the reference's gate line, a diode nmos and an rppd), so that M1's VDS follows the bias and not the supply.
- An RC snubber from ld to vss and an rppd in series with the supply decap damp the package loops.
- A constant-gm reference with a start-up device feeds a diode-connected mirror M2, whose three binary-weighted segments are switched by `trim[2:0]`. Its resistor is an rppd in series with a silicided poly rsil, whose larger temperature coefficient makes the current at the searched code rise 8% from the 27 C search to 85 C at ss_hot in the extracted run of `.ci/run` on commit 5dce6a5. With rppd alone the rise was 29 to 30% in our scratch runs and in the plan's replica study.
- The benches set the trim code as production test would, by searching the eight codes at 27 C and 1.2 V for the largest current under the ceiling of 5.6 mA.

| port | direction | description |
| --- | --- | --- |
| rf_in | input | RF input pad and the gate of M1, DC-blocked on the board |
| rf_out | output | RF output pad, from the drain of M3 through Cout |
| ld | inout | drain pad of M3, for the load inductor Ld to the supply |
| src | inout | source of M1 alone, bonded to board ground through Ls |
| vdd | supply | 1.2 V for the bias reference, mirror, cascode gate and trim switches |
| vss | ground | quiet ground for bias, decaps, snubber and substrate ties |
| trim[2:0] | input | bias trim code, CMOS levels, static during RF measurement |

Every size, every off-chip value and the search ceiling are in designs/lna/sizing.tcl. The size step writes it from designs/lna/inputs.tcl, so the built block is the tool's own cut. `make netlist` types out cells/lna_core.spice and benches/sizing.sp from the sizing, and layout/lna_core.py reads the same file, so schematic, layout and benches cannot disagree. Edit the inputs, never the generated files. The hand cut that was built before is kept in tests/cases/lna/hand_cut_sizing.tcl for the comparison under "The size step".

The plan names rppd as the only resistor of the core. We added the rsil because the replica study of the plan left the trim without range at tt and ss_hot, and the plan itself proposes a resistor with another temperature coefficient as the remedy. doc/design_review.rst (C2) gives the runs.

## Set-up and use

On a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT`, two commands do all the set-up and all the work:

    make          # set-up, gm/ID tables, size step, netlist and layout, then signoff run signoff/lna.toml
    make test     # set-up, then the Tcl tests, closing on "N passed, N failed"

Both start with the install step, `bin/setup` (`make setup` runs it alone). It holds the one list of what the project takes from Debian, each package with a probe of what we use from it, and installs with apt-get what the probes find missing. A probe decides, not dpkg, so a tool built on the machine counts as well. The step then checks the machine's own tools and the kit, which Debian does not provide. As a user other than root, or on a machine without apt-get, it prints the one command to run and fails.

We tried both commands on a clean clone of commit 16aabf5, after `apt-get remove gnuplot-nox` had left no gnuplot on PATH. `make test` installed gnuplot-nox and reported 405 passed, 0 failed. `make` then ran through to SIGNOFF OPEN with exit 0, in 350 s on 8 cores. That clone had no ../shared beside it, so signoff's lock check read N/A there.

`make netlist` and `make layout` build the two views alone, `make tables` builds the gm/ID tables and `make size` runs the size step (both below). `.ci/run` took 1885 s on a clean clone of commit c61bfb2 pinned by taskset to 2 cores of this machine, of which the size step took 356 s and `signoff run` 1212 s. The layout goes to build/gds/lna_core.gds and is never committed. `.ci/run` runs the same install step, the tests, each build target in turn and `signoff run`, and prints signoff/pending.

## Tools it needs

`bin/setup` installs the Debian packages and checks the rest.

| what | from | for |
| --- | --- | --- |
| tclsh 8.6 with tcltest, tcllib | Debian tcl, tcllib | the tool and its tests |
| make, git, awk, nproc | Debian make, git, mawk, coreutils | the Makefile, CI and the gm/ID build |
| patch, rsync | Debian | the planted faults in signoff's fault stage, and the copy of the lock |
| gnuplot with the pngcairo terminal | Debian gnuplot-nox | the gm/ID charts |
| python3 with numpy | Debian python3, python3-numpy | layout/net_resistance.py and its tests |
| ngspice 45 with the kit's OSDI models | the machine | every simulation |
| KLayout with the kit's PCells, Magic and Netgen | the machine | the layout, its extraction and LVS |
| `signoff` | the machine | sign-off |

`signoff` is the sign-off command of this machine. It judges the layout, the extracted netlist and every row of signoff/lna.limits.toml, the locked specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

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

These are the worst figures over tt, ss_hot and ff_cold of the built cut, the size step's own. The extracted column comes from the `signoff run signoff/lna.toml` inside `.ci/run` on a clean clone of commit 841e227, on the core with RC parasitics, as written to build/signoff/lna/spec/table.md. The schematic column comes from `signoff sim signoff/lna.toml op sparam ringdown startup saturation --corner C --schematic --samples 0` on the same tree, and from `op --samples 30` at tt and at ss_hot with `--at vdd=1.2` for the two mismatch rows. The layout is in doc/lna_core.png. signoff/pending lists what is still open.

| row | limit | extracted | where | schematic | where |
| --- | --- | --- | --- | --- | --- |
| s11 | at most -10 dB | -12.50 dB | ff_cold | -11.79 dB | ss_hot |
| s21 | at least 10 dB | 11.15 dB | ss_hot | 12.76 dB | ss_hot |
| supply_current | at most 8 mA | 5.63 mA | ss_hot at 1.2 V | 5.74 mA | ss_hot at 1.2 V |
| supply_current_mismatch | at most 8 mA | 5.59 mA | tt, 30 samples | 5.59 mA | tt, 30 samples |
| supply_current_hot_mismatch (own) | at most 8 mA, goal 7.2 mA | 6.05 mA | ss_hot, 30 samples | 6.04 mA | ss_hot, 30 samples |
| stability (goal) | mu at least 1 over all eight codes | 1.000084 | ff_cold | 0.99207 | ff_cold, code 0, 7.265 GHz |
| ringdown_ld, ringdown_vss (own) | at least 60 dB | 119.4 dB | ss_hot, vss | 127.9 dB | ff_cold, ld |
| startup_fast, startup_slow, startup_zero (own) | 0.98 to 1.02 | 0.9960 | ss_hot | 0.9966 | ss_hot |
| saturation_m1, saturation_m3 (goals) | at least 0.05 V | 0.077 V | ss_hot, M1 | 0.078 V | ss_hot, M1 |

The stability goal is judged after extraction, which is what is signed off. On the schematic the goal misses at code 0 at ff_cold (section "The step's cut"). The searched codes are 3, 1 and 5 at tt, ss_hot and ff_cold after extraction (3, 1 and 6 on the schematic), so the trim keeps a code above and below at every corner. The noise, twotone and supply benches are not written yet, so nf, iip3 and supply_rejection are open.

## The gm/ID tables

`artery-match gmid` sweeps the kit's sg13_lv_nmos and sg13_lv_pmos in ngspice and writes one table per device and corner, tables/DEVICE_CORNER.csv. The corners are those of the specification, with the process library and temperature of each (tt at 27 C, ss_hot at 85 C, ff_cold at -40 C). The later steps of the tool read the tables through a lookup package, so that every size comes from the same simulated device.

    make tables         # both devices at every corner of the specification
    make charts         # tables/charts/*.png at tt, VDS 0.3 V, VSB 0
    make check-tables   # the tables against a second simulation, below

The tables are build output and are never committed. .ci/run builds them from source before anything reads them. tests/cases/gmid holds a tiny pair of tables for the tests, and the first line of each names the command that made it.

### Grid and columns

| axis | values |
| --- | --- |
| L | 0.13, 0.18, 0.26, 0.36, 0.5, 0.72, 1 and 2 um |
| VDS | 0.05 to 0.2 V in 50 mV steps, 0.225 to 0.7 V in 25 mV steps, 0.8 to 1.2 V in 0.1 V steps |
| VSB | 0, 0.15, 0.3, 0.45 and 0.6 V |
| VGS | 0 to 1.2 V in 10 mV steps |

The VDS steps are dense where M1 and M3 sit under the cascode, and the VSB axis is there for M3, whose source is d1 (review T3). The op bench prints VGS, VDS and VSB of both devices for reading them in the tables.

| column | unit | what it is |
| --- | --- | --- |
| l_um, vsb_v, vds_v, vgs_v | um, V | the point, as magnitudes for the pmos |
| id_w | A/um | drain current per um of drawn width |
| gm_id | 1/V | gm / ID |
| gm_w, gds_w, gmb_w | S/um | small-signal conductances per um |
| cgs_w, cgd_w, cgb_w | F/um | gate-row capacitances with overlap, Cgs = -dQg/dVs and so on |
| cdd_w | F/um | drain self-capacitance with overlap and the drain junction |
| cgg_w | F/um | total gate capacitance with overlaps |
| ft_cgs, ft_cgg | Hz | gm / (2 pi Cgs) and gm / (2 pi Cgg) |
| gm_gds | | intrinsic gain |
| vdsat, vth | V | the model's VDSsat and threshold at the point |
| gamma | | Sid / (4 k T gm), with Sid the model's white drain-current noise at the point |

Each point is one finger of 5 um with ng=1. PSP reports the intrinsic and the overlap capacitances apart, and the table adds them. In a scratch .op of one finger at L = 0.13 um, VGS 0.6 V and VDS 0.4 V at tt, PSP gave 3.16 fF of overlap against 1.75 fF of intrinsic Cgs. gamma is referred to gm, not to gd0. In strong inversion and saturation theory then gives 2/3 times the slope factor, so the 0.84 that a long device reads below is what we expect.

### Building

Each run covers one device, corner and L, so a full build is 48 runs of 17,545 points. The runs go to a pool of as many workers as `nproc` gives, each with its own run folder build/gmid/worker-N and one ngspice thread. Every finished run prints a progress line. A run that fails, writes no data, stops short of the grid or gives a value that is not a plain number stops the build with an error that names the run and its folder. A table is written to a temporary file and renamed, so a failed build never leaves a partial table.

`make benchmark-tables` builds all six tables with one worker and then with all workers, back to back, and checks that both builds give the same tables. On this machine (8 cores) it printed, on commit 6373c83:

| workers | time | points per second per core |
| --- | --- | --- |
| 1 | 56.2 s | 14,985 |
| 8 | 10.1 s | 10,423 |

That is a speed-up of 5.6 for 842,160 points. The main process checks each run's rows while the pool goes on, and that part does not divide among the workers. Pinned by taskset to 2 cores, `make tables` took 24 s on commit b43ffb7, against the plan's budget of 5 minutes for the tables.

### Lookup

`::artery::table::lookup FOLDER DEVICE CORNER COLUMN L VDS VSB AGAINST VALUE` gives any column against `vgs` or `gm_id`, and `artery-match lookup` does the same from the shell:

    bin/artery-match lookup --device sg13_lv_nmos --corner tt --l 0.13 --vds 0.2945 --vsb 0 --gm-id 13 ft_cgs gamma

- L must be one of the table's lengths, as lengths are not interpolated.
- VDS and VSB are interpolated linearly between the grid values around them, and VGS or gm/ID linearly along each curve.
- Against gm/ID a curve is read from its greatest gm/ID towards higher VGS, as long as gm/ID falls, which is where it is single-valued. The range of gm/ID is the least of the surrounding curves' greatest values down to the greatest of their least.
- A request outside the table's range is an error that names the range. Nothing is extrapolated.

![fT against gm/ID of sg13_lv_nmos at tt](doc/sg13_lv_nmos_tt_gmid_ft.png)

The chart above is tables/charts/sg13_lv_nmos_tt_gmid_ft.png, made by `make readme-chart` and committed in ab8d6d6. `make charts` also draws gm/ID against ID/W and gm/gds against gm/ID, for both devices.

### Second simulation

`artery-match gmid check` reads the table at one point and simulates the same finger again at that bias. ID comes from the drain source's current, and gm, gds and gmb from central differences of it (1 mV in VGS, VDS and VSB). fT is |h21| from an AC run with a current into the gate and the drain shorted, extrapolated at -20 dB per decade from where it reads 10. The capacitances come from AC runs at 100 MHz that drive one terminal at a time and read the currents, Cgs, Cgd and Cgb from the gate current with the source, the drain or the bulk driven, and Cdd and Cgg from the driven terminal's own current. gamma comes from a .noise run of the drain current a decade below fT, where flicker noise is under 1.5% of the white noise.

- Driving the gate and reading the source and drain currents gives Csg and Cdg. In saturation a charge-based model does not make these equal to the gate row, so the check drives the source and the drain instead and prints Csg and Cdg for information.
- The drain feed-through -Cdg/Cgg is a real part of h21 that does not fall with frequency. It lifts the direct |h21| = 1 crossing above gm/(2 pi Cgg), to 15.18 against 13.47 GHz at M1's point at tt in the `make check-tables` run named below, so the check uses the extrapolated value, as fT is measured, and prints the crossing for information.
- The .noise total holds the gate resistance's noise as well, 1.7% of it at M1's point, so gamma from .noise reads 1.5 to 3% above the table's.
- The table's Cdd reads about 1% below the AC run at L = 0.13 um. We have not traced which part of the drain's charge the sum of PSP's values leaves out.

`make check-tables` checks M1's operating point at each corner, a long nmos and a pmos of the bias's length. The errors below are in percent of the simulated value, from `make check-tables` on commit 69ae0da, and every row passed.

| point | ID | gm | gds | gmb | fT | Cgs | Cgd | Cgb | Cdd | Cgg | gamma |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| limit | 2 | 2 | 5 | 5 | 10 | 5 | 5 | 5 | 5 | 5 | 10 |
| M1 at tt | 0.12 | 0.03 | 0.11 | 0.05 | -0.09 | -0.01 | 0.01 | 0.01 | -0.84 | 0.00 | -2.34 |
| M1 at ss_hot | 0.11 | 0.02 | 0.09 | 0.05 | -0.09 | -0.01 | 0.00 | 0.02 | -0.81 | 0.00 | -2.37 |
| M1 at ff_cold | 0.08 | 0.02 | 0.06 | 0.04 | -0.09 | 0.00 | 0.00 | 0.01 | -0.88 | 0.00 | -2.33 |
| nmos L 2 um, VGS 0.8 V, VDS 0.6 V, tt | 0.00 | 0.00 | 0.00 | 0.00 | -0.08 | 0.00 | 0.00 | 0.00 | -0.05 | 0.00 | -1.51 |
| pmos L 1 um, VGS 0.8 V, VDS 0.6 V, ss_hot | 0.00 | 0.00 | 0.00 | 0.00 | -0.02 | 0.00 | 0.00 | -0.59 | 0.00 | -0.05 | -2.78 |

Both sides come from the same model, so these small errors show that the sweep, the columns, the units and the interpolation carry the model's values over intact. M1's points lie between grid values, and there ID and gds carry about 0.1% of interpolation error. The tests plant a doubled gm and swapped Cgs and Cgd in copies of the fixture and see the check fail. VDSsat and Vth are the model's own definitions, and no second simulation measures them the same way, so the check leaves them out.

### M1 in the tables

M1's bias comes from the op bench on the schematic at 1.2 V (`signoff sim signoff/lna.toml op --corner C --schematic --samples 0` on commit cd64848). The table values are read at L = 0.13 um and that VGS, VDS and VSB, as `make check-tables` on commit 69ae0da prints them under "table at the point" and in its gamma rows.

| corner | VGS | VDS | ID of M1 | ID/W x 480 um | gm/ID | fT from Cgs | fT from Cgg | gamma |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.538 V | 0.295 V | 4.898 mA | 4.903 mA | 13.1 /V | 23.1 GHz | 13.5 GHz | 0.772 |
| ss_hot | 0.573 V | 0.274 V | 5.431 mA | 5.439 mA | 12.0 /V | 24.0 GHz | 14.0 GHz | 0.791 |
| ff_cold | 0.509 V | 0.317 V | 4.396 mA | 4.399 mA | 14.5 /V | 21.7 GHz | 12.8 GHz | 0.758 |

The table's current agrees with the op bench's within 0.15% at every corner. M3 sits at a VSB of 0.27 to 0.32 V in the same runs, not at the 0.5 V that review T3 expected.

### Tables and many fingers

A table is one finger of 5 um, and M1 is 96 of them. The deck studies/fingers.sp compares, per um of width and at M1's bias at tt, that finger with one instance of 2 to 96 fingers, with the finger taken 96 times, and with M1's 96 fingers as the extraction writes them. We ran it on commit b636561 in a scratch folder with the kit's .spiceinit, as `PDK=ihp-sg13g2 ngspice -b fingers.sp`. Each entry is the form's value per um over the single finger's.

| form | ID | gm | gds | Cgs | Cgd | Cdd | Cgg | intrinsic Cgg | gamma | rg (ohm) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ng=1 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 20.04 |
| ng=2 | 1.000 | 1.000 | 1.000 | 0.894 | 0.840 | 0.737 | 0.875 | 1.000 | 1.000 | 10.02 |
| ng=8 | 1.000 | 1.000 | 1.000 | 0.814 | 0.720 | 0.660 | 0.782 | 1.000 | 1.000 | 2.505 |
| ng=96, as the schematic's M1 | 1.000 | 1.000 | 1.000 | 0.790 | 0.683 | 0.637 | 0.753 | 1.000 | 1.000 | 0.209 |
| ng=1 taken 96 times | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 0.209 |
| 96 fingers as extracted | 1.000 | 1.000 | 1.000 | 0.745 | 0.792 | 0.716 | 0.761 | 0.652 | 1.000 | 0.209 |

- ID, gm, gds, the noise and the intrinsic capacitances scale exactly with the finger count, and the model's gate resistance of N fingers is one finger's divided by N.
- The kit divides the outer fringe capacitance by ng, so one instance carries the fringe of one finger whatever its ng. An instance of 96 fingers has about 94 fF less on each of Cgs and Cgd than 96 times the table.
- Fingers share their diffusions, so each has about half a drain junction, and Cdd per um falls with ng.
- The extraction writes one ng=1 device per finger with pre_layout=0, which keeps every fringe but shortens the overlap and the charge length. Its intrinsic Cgg is 0.652 of the table's, before the wiring capacitance is added.
- The model's rg covers only each finger's gate poly. The wiring of g1 from M1's gates to the top plate of Cin reads 0.87 ohm with layout/net_resistance.py on the extracted netlist, four times the model's 0.21 ohm.

To scale a table value to N fingers we multiply ID, gm, gds, the noise current and the intrinsic capacitances by N and divide the finger's rg by N. For one instance of ng=N we take about (N - 1) fF off each of Cgs and Cgd. Cdd, the gate wiring resistance and the wiring capacitance depend on the layout and come from the extracted netlist.

## The size step

`artery-match size` writes designs/lna/sizing.tcl, the built sizing, from the design inputs in designs/lna/inputs.tcl, the gm/ID tables and the parasitics in designs/lna/parasitics.tcl. Its first line names the command. It follows the LNA Design Project Report (the discussion and Appendix A, Figures 1, 4 and 7) for the recipe that it prints, and chooses its own values by a minimax over both views.

    make size          # designs/lna/sizing.tcl from the inputs, the parasitics and tables/
    make check-size    # its operating points against the op bench (review T3)
    make check-zin     # its predicted Zin and S21 against a schematic sparam run of the built cut

The inputs are hand-written and state every value that the step does not choose once.

| inputs | keys |
| --- | --- |
| band and source | `band_low_ghz`, `band_high_ghz`, `source_ohm` |
| choices of the search | `ls_bondwire_mm` and `ls_bondwires` for Ls, `load_ohm` for the resistance at ld |
| S21 goal | `s21_least_db` and `s21_model_error_db` |
| model factors | cap_cmim density, the finger factors of the schematic view, rppd at the kit's three resistor corners |
| board DC block | `dc_block_pf`, `dc_block_ohm` |
| the rest of the block | M1, M3, the decap, the snubber, the cascode gate and its replica, the reference, the start-up, the mirror and trim, the bias feed and the search ceiling |

The step chooses Ls, Lg, Ld, Cx and Cout, and copies everything else from the inputs into the sizing. Edit the inputs and run `make size`, never the sizing. A list key takes `set NAME {NUMBER ...}`. An empty or garbled list, a repeated choice, a wire count that is not whole and a negative model error are refused with the file and the line.

### Parasitics

    make signoff       # signoff run, whose extraction the step reads
    make parasitics    # the op bench on both views at each corner, then artery-match parasitics

`artery-match parasitics` reads the extracted netlist of the last `signoff run` and six op bench logs, and writes designs/lna/parasitics.tcl. `make parasitics` runs the op bench with `signoff sim` on the schematic and on the extracted netlist at each corner's own supply and temperature first. The file's first line names the commit of the layout, with -dirty when the design or layout sources differ from it. The size step reads committed files only, so it runs in CI before `signoff run` on a clean clone (review Q2).

| part | keys | read from |
| --- | --- | --- |
| wiring capacitance | `wire_A_B_ff` for twelve pairs of rf_in, src, d1, ld, vb3, rf_out and vss | the sum of the extraction's Cw between the two nets |
| wiring resistance | `wire_NET_ohm` for rf_in, src, d1 and ld | the net's Rw from its pin, or its driving devices, to the devices at the other end, each end's current split evenly over its terminals |
| extracted M1 | `layout_cgs_ratio`, `layout_cgd_ratio`, `layout_cdd_ratio` | one ngspice run of M1's fingers as extracted against one table finger, at tt and the layout's bias |
| operating points | `VIEW_CORNER_m1_ma`, VGS, VDS and VSB of M1 and M3, vb3, vdd and temp | the op bench logs |

The committed file was read from the extraction of the step's first cut on the new layout (a 200 ohm load, Lg 7.24 nH, Ld 7.63 nH, Cx 2.86 um, Cout 24.76 um), by `signoff run signoff/lna.toml` and `make parasitics` on the working tree of commit c61bfb2 before it was committed. The step's cut from that file is the built one. With Cin on the board, rf_in holds 27.5 fF to vss, where the hand cut's extraction read 40.1 fF on g1 and 37.9 fF on rf_in, and 14.3 fF to src, where g1 read 16.9 fF. The wiring resistances are 1.86 ohm on rf_in (from its pin to M1's gates), 0.21 on src, 0.31 on d1 and 0.27 on ld.

We then ran `signoff run signoff/lna.toml` and `make parasitics` on the built cut in the same working tree. That extraction moved no pair by more than 1.3 fF (ld to vss), no current by more than 0.01% and no voltage by more than 0.5 mV. `make size` on that second file picked the 200 ohm load again (Lg 7.24 nH, Ld 7.65 nH, Cx 2.885 um, Cout 24.81 um, -12.06 dB predicted), because the 300 ohm choice fell out of the three that the fine search refines. So the pair of sizing and parasitics is not yet a fixed point of the loop, which the size loop of the plan is to close.

### Operating point

Each view takes M1's current and the VDS and VSB of M1 and M3 from the op bench of its own view at the corner's own supply and temperature. The gm/ID table then gives VGS and the small-signal values at that current density. An earlier model took the schematic's bias at 1.2 V at every corner, which put 0.37 mA too much into M1 at ss_hot (review P5).

The currents below are those of designs/lna/parasitics.tcl.

| corner | supply | M1, schematic | M1, extracted |
| --- | --- | --- | --- |
| tt | 1.2 V | 4.899 mA | 4.789 mA |
| ss_hot | 1.08 V | 5.063 mA | 4.967 mA |
| ff_cold | 1.32 V | 4.670 mA | 4.888 mA |

`make check-size` runs the op bench on the schematic at each corner's own supply and compares. VDS and VSB are the bench's own, so the check holds the tables' VGS against the simulator.

### Network model

The step models the whole core in the board model as a small-signal network and solves it by nodal analysis, with the matrix held as real and imaginary doubles. It holds the board's DC block and Lg in series from the port to rf_in, M1 with Cx and the explicit capacitances, Ls, M3 with its gate capacitor and resistor, Ld, the supply line with the damped decap, the snubber, Cout with the 50 ohm load, the bias feed, and the quiet ground l_ground on which the bulks and the decaps return.

- Each transistor has gm, gmb, gds, Cgs, Cgd, Cgb and Cdb from the table. Its source junction is taken equal to its drain junction, as the table does not give it.
- On the schematic view one instance of N fingers carries (N - 1) fringes less on Cgs and Cgd, and its junctions shrink by the shared diffusions (section "Tables and many fingers").
- On the layout view the devices take the extracted form's ratios per um, the twelve wiring capacitances are added at the pin side of each net, and each signal net's wiring resistance stands in series between its pin side and the devices.
- The snubber, the decap and the bias resistors are rppd at the corner's resistor corner, typical at tt, wcs at ss_hot and bcs at ff_cold (rsh_rppd of the kit's cornerRES.lib). The rppd's temperature coefficient is left out.
- Leaving out l_ground made Re(Zin) read 14 ohm high at 2 GHz at tt in a scratch ngspice deck of the core alone, so the model keeps it.

Zin is found with Blackman's formula for M1's gm, Zin = Zin_open (1 + T_short) / (1 + T_open). The return ratios come from the same network with a test current in place of gm, so Cgd, Cx and the impedance at d1 are all inside T. A test holds the formula to the direct nodal solution.

The model also gives all four S-parameters, from the same network with a source at each port in turn, and mu from them with the measure step's own formula. It reads mu from 0.1 to 10 GHz in 50 MHz steps and then in 5 MHz steps 50 MHz either side of the least. The bias is that of the searched code, so the model screens that code alone. A study of the model found it pessimistic at the dip near 0.8 GHz, which is safe, and found that it cannot screen code 0, where it flagged the hand cut at 0.936 and the bench read 1.0001. The sparam bench stays the judge of all eight codes.

### Search

The rule is minimax. For each choice of bondwire and load resistance, the step looks for the Lg, Ld, Cx and Cout whose worst predicted S11 is lowest, over 1.8 to 2.2 GHz in 50 MHz steps, the three corners, every cap_cmim at -10%, 0 and +10% and both views, while the least predicted S21 over the same points stays at the goal and predicted mu stays above 1 at the searched code.

1. Choices. Each bondwire length is taken as one wire and as two in parallel, and a choice whose Ls repeats an earlier one is dropped. Each load resistance is crossed with each bondwire.
2. Start. Cout turns the 50 ohm load into the load resistance at ld, and Ld tunes ld out at 1.99 GHz. Cx sets Re(Zin) to 50 ohm at 1.99 GHz at tt on the schematic view, with Lg cancelling the reactance. Where Re(Zin) stays below 50 ohm even at the least Cx, the start takes the least Cx.
3. Coarse search. A pattern search on the grid (Lg and Ld in 0.01 nH, the capacitor sides in 5 nm) moves each of the four values up and down by 64, 32, 16 and 8 steps, at most twelve moves at each size. It moves to the first point that stands better. A cut stands first by how far its least S21 falls short of the goal, and then by its worst S11. A trial is first solved at the eight points that decided the standing so far, and only a trial that stands better there is solved at all 162 points.
4. Fine search. The three best choices go on with 4, 2 and 1 steps, each value alone and in pairs. mu is read at the end of each size, and an unstable end goes back to the last stable cut.
5. Gates. A predicted S11 above -12 dB on the schematic view (R2) or above the specification's -10 dB on the layout view is an error that names the point, and nothing is written. The layout view's aim of -12 dB is printed with its verdict. The chosen cut must meet the S21 goal and have mu above 1 on both views, or nothing is written.

The S21 goal is 11 dB plus the model's largest S21 error against the extracted sparam bench on the hand cut, 0.42 dB at ff_cold ("Model against simulation" below), so 11.42 dB. On the built cut the model reads 0.30 to 0.37 dB high, inside that margin. The search is limited by counts, so it gives the same cut on every machine with the same tables. `make size` prints one progress line for each choice and took 356 s in the `.ci/run` of c61bfb2. `size evaluate` prints the same worst figures for any sizing (below).

The study of step 5 found that a gate-source cap_cmim, a shunt cap_cmim at rf_in and M1 widths from 64 to 160 fingers each gained 0.07 dB or less, so the step does not offer them. M1's width is an input, because M1's current comes from the mirror ratio and the trim search.

### The step's cut

`make size` on the tree of commit c61bfb2, with the tables built there, printed this choice, and the size stage of its `.ci/run` wrote the same sizing in 356 s on 2 cores. The screen and the coarse search ran on all 36 choices (nine lengths of Ls from 0.4 to 2.0 nH and four loads), and the fine search on the three best.

| bondwire | load | Lg | Ld | Cx | Cout | worst S11 | least S21 | mu |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 x 1.0 mm | 300 ohm | 7.03 nH | 7.86 nH | 2.21 um (7.7 fF) | 21.99 um (729 fF) | -12.18 dB | 11.42 dB | 1.0001 |
| 1 x 1.0 mm | 200 ohm | 7.24 nH | 7.61 nH | 2.90 um | 24.845 um | -12.06 dB | 11.42 dB | 1.0001 |
| 1 x 1.0 mm | 250 ohm | 7.29 nH | 7.95 nH | 1.545 um | 23.395 um | -11.92 dB | 11.42 dB | 1.0001 |

The first row is the built cut. Its worst S11 is -12.18 dB on both views, at 1.8 GHz at ss_hot with cap_cmim +10% on the schematic view and at 2.2 GHz at ff_cold with cap_cmim -10% on the layout view, so the minimax has balanced the two. Its least S21 sits on the goal, 11.42 dB at 2.2 GHz at ss_hot on the layout view, so the goal binds. The recipe at tt gives Ls 0.345 nH, Lg 14.07 nH, Cgs 443.6 fF and Q 1.80. Its Ls is shorter than any bondwire and its Lg twice what the match needs, as review R1 found. The input's Q from the slope of X(w) is 0.68.

We built and signed off the cut. The extracted columns are `signoff run signoff/lna.toml` in the `.ci/run` of c61bfb2, whose figures here the `.ci/run` of 841e227 read again after the small-capacitor patch of the layout, and the schematic columns `signoff sim signoff/lna.toml op sparam --corner C --schematic --samples 0` on the same tree, with `op --samples 30` at tt for the mismatch row. The hand cut's columns are the `.ci/run` of 1857967 and the same `signoff sim` commands on a clean clone of 1857967. Each figure is the worst over tt, ss_hot and ff_cold, with the corner where it sits.

| locked row | limit | hand cut, schematic | hand cut, extracted | step's cut, schematic | step's cut, extracted |
| --- | --- | --- | --- | --- | --- |
| s11 | at most -10 dB | -11.21 dB (ss_hot) | -11.21 dB (ff_cold) | -11.79 dB (ss_hot) | -12.50 dB (ff_cold) |
| s21 | at least 10 dB | 12.69 dB (ss_hot) | 11.15 dB (ss_hot) | 12.76 dB (ss_hot) | 11.15 dB (ss_hot) |
| supply_current, and its stretch row | at most 8 mA, stretch 6 mA | 5.73 mA (ss_hot) | 5.63 mA (ss_hot) | 5.74 mA (ss_hot) | 5.63 mA (ss_hot) |
| supply_current_mismatch | at most 8 mA | 5.60 mA (tt) | 5.59 mA (tt) | 5.59 mA (tt) | 5.59 mA (tt) |
| nf, iip3, supply_rejection and their stretch rows, compression | | not measured | not measured | not measured | not measured |
| stability (own goal, all eight codes) | mu at least 1 | 1.000085 (ff_cold) | 1.000109 (ff_cold) | 0.99207 (ff_cold, code 0, 7.265 GHz) | 1.000084 (ff_cold) |

The step's cut meets every locked row that has a bench, after extraction and on the schematic, and meets the bars that we set the step's cut after extraction, S11 at most -11.5 dB and S21 at least 11 dB. The stability goal holds after extraction at all eight codes at every corner, with mu at least 1.000084. On the schematic, mu dips to 0.99207 at code 0 near 7.27 GHz at ff_cold, where the hand cut held 1.000085. The searched code there is 6, and codes 1 to 7 hold 1.000067. This is not a sign-off row, since the extracted netlist is what is signed off, but it is a miss of the schematic view and we list it here. The noise, twotone and supply benches are not written yet.

### Cin on the board and the gate bar

The first cut of the step could not pass R2's -12 dB on the schematic view with a stable cut, because the layout put about 80 fF on g1 and rf_in (review P6). In the study of step 5 (review P6 and Q3), Cin's Metal5 plate alone put 37.9 fF on rf_in and its top plate's fringe 8.9 fF on g1. Cin is now on the board as a DC block of 10 pF with 0.1 ohm in series, in front of Lg, and rf_in is M1's gate pad (review Q3). M1's gate bar was trimmed at the same time, to one row of contacts and Via1 cuts.

The table gives the parts of the input that the change moved, from the extraction of the hand cut (the `.ci/run` of 1857967) and of the built cut (in designs/lna/parasitics.tcl).

| part | hand cut, Cin on chip | built cut |
| --- | --- | --- |
| rf_in to vss | 37.9 fF (Cin's Metal5 plate) | 27.5 fF (the gate pad, M1's gate bar and the rf_in stack) |
| g1 to vss | 40.1 fF | none, g1 is rf_in |
| gate to src | 16.9 fF | 14.3 fF |
| gate to d1 | 9.1 fF | 9.1 fF |
| M1's gate bar | poly 1.0 um, two rows of contacts | poly 0.3 um, one row |
| series R to M1's gates | 0.87 ohm from Cin's plate | 1.86 ohm from the pin |

The trim took 3.7 fF to vss and 2.6 fF to src, less than the study's estimate of 0.1 dB of S11 for each quarter of the bar's 21.5 fF, because the extraction charges the bar mostly by its edges. It added 1.0 ohm in series with the gate (layout/README.md).

### Evaluate

    bin/artery-match size evaluate --sizing FILE [VIEW:CORNER:SPARAM_FILE...]

`size evaluate` prints, for any sizing, the worst predicted S11 and the least S21 over the band points, the three corners, cap_cmim at -10%, 0 and +10% and both views, with the point where each sits, and the least mu on each view. It writes nothing. The operating points and the wiring are those of the parasitics file, that is of the built sizing, so a cut with other Lg, Ld, Cx or Cout is read at the built cut's bias. Given sparam bench results, it also prints the model against each across the band, with cap_cmim at the corner's own capacitor corner (wcs at ss_hot, bcs at ff_cold), as the bench has it.

### Model against simulation

The goal for the model is S21 within 0.3 dB and S11 within 0.5 dB of the extracted sparam bench on the layout view, and within 0.2 dB and 0.5 dB of the schematic bench on the schematic view. We compare the worst S11 and the least S21 over the band at each corner, from `size evaluate --sizing designs/lna/sizing.tcl` with six sparam runs given. For the built cut, the extracted runs are those of `signoff run signoff/lna.toml` on the tree of c61bfb2, which its `.ci/run` repeated with the same S11 and S21, and the schematic runs are `signoff sim signoff/lna.toml op sparam --corner C --schematic --samples 0` on the same tree.

| view, corner | S11 model / sim | S11 error | S21 model / sim | S21 error |
| --- | --- | --- | --- | --- |
| layout, tt | -14.71 / -14.89 dB | +0.18 dB | 11.51 / 11.16 dB | +0.35 dB |
| layout, ss_hot | -17.53 / -16.99 dB | -0.54 dB | 11.45 / 11.15 dB | +0.30 dB |
| layout, ff_cold | -12.18 / -12.50 dB | +0.32 dB | 11.66 / 11.29 dB | +0.37 dB |
| schematic, tt | -15.06 / -14.48 dB | -0.58 dB | 13.03 / 12.88 dB | +0.15 dB |
| schematic, ss_hot | -12.18 / -11.79 dB | -0.39 dB | 12.89 / 12.76 dB | +0.13 dB |
| schematic, ff_cold | -15.07 / -15.49 dB | +0.42 dB | 13.05 / 12.88 dB | +0.17 dB |

The schematic view meets its S21 goal. The layout view reads S21 0.30 to 0.37 dB high, so it misses its goal by up to 0.07 dB, and stays inside the 0.42 dB that the S21 goal of the search adds. S11 misses its goal at tt on the schematic view (0.58 dB) and at ss_hot on the layout view (0.54 dB), both at points where the match is deep and a small shift moves the figure far. At the points that bind, 1.8 GHz at ss_hot on the schematic and 2.2 GHz at ff_cold on the layout view, the model reads 0.39 dB better and 0.32 dB worse than the benches. signoff/pending keeps these misses under artery:size.

#### The hand cut with Cin on chip

The same comparison on the hand cut, before Cin moved to the board, with the extracted runs of the `.ci/run` of e8b765a and the schematic runs of the same commands on that commit:

| view, corner | S11 model / sim | S11 error | S21 model / sim | S21 error |
| --- | --- | --- | --- | --- |
| layout, tt | -12.39 / -12.34 dB | -0.05 dB | 11.58 / 11.19 dB | +0.39 dB |
| layout, ss_hot | -13.53 / -13.34 dB | -0.19 dB | 11.50 / 11.15 dB | +0.35 dB |
| layout, ff_cold | -11.11 / -11.21 dB | +0.10 dB | 11.78 / 11.36 dB | +0.42 dB |
| schematic, tt | -13.13 / -12.72 dB | -0.41 dB | 12.98 / 12.83 dB | +0.15 dB |
| schematic, ss_hot | -11.55 / -11.21 dB | -0.34 dB | 12.83 / 12.69 dB | +0.14 dB |
| schematic, ff_cold | -15.35 / -14.81 dB | -0.54 dB | 13.05 / 12.86 dB | +0.19 dB |

The schematic view meets its S21 goal, and its S11 goal at tt and ss_hot. At ff_cold S11 is 0.04 dB past it, at a worst point of -14.8 dB where the match is deep and a small shift moves it far. The layout view meets its S11 goal and misses its S21 goal by 0.05 to 0.12 dB. The model reads 1.40 dB less S21 on the layout view than on the schematic at tt, where the benches read 1.64 dB less.

We traced what is left with runs of the extracted sparam deck of that `.ci/run`, copied with parts of the extraction taken out by studies/extraction_parts/make_runs.py (runs A to G at the three corners, run by its run_all.sh two at a time and read by its collect.py). The model's same parts were taken out by `tclsh studies/extraction_parts/model_parts.tcl`, run from the root of commit 121d855 with the tables of the `.ci/run` of e8b765a.

| part taken out, tt | bench at 1.8 / 2.2 GHz | model at 1.8 / 2.2 GHz |
| --- | --- | --- |
| the Rw of rf_in, g1, src, d1 and ld, bias held by bypassing them | +0.25 / +0.17 dB | +0.13 / +0.11 dB |
| the Cw of the ten main pairs | +0.14 / +0.55 dB | +0.16 / +0.54 dB |
| every Cw | +0.29 / +0.70 dB | +0.26 / +0.63 dB (fourteen pairs) |

- The wiring capacitance is in hand. The model's ten main pairs move S21 as the bench's do within 0.03 dB. We added the pairs ld-vb3, g1-rf_in, rf_out-vss and ld-rf_out (15 fF together), which took 0.08 dB off the layout view's error. The Cw outside the fourteen pairs are worth about 0.05 dB more.
- The wiring resistance is the larger part. The bench loses about twice what the model's five lumped values take. Moving all wiring capacitance of g1, src and ld to the device side of the resistances raises the model's loss to 0.42 to 0.65 dB, so the split of each net's capacitance along its own wiring decides it, which a lumped value per net cannot hold. We spread each device end's current evenly over its fingers when reading the resistances, which moved them by under 1%, since M1's gates meet on one node of the extraction.
- The schematic view's own 0.14 to 0.19 dB of S21 is in the device model and is not traced.

Shorting the Rw moves the bias. At tt M1's current rose 1.7% with the signal nets' Rw shorted and 4.6% with every Rw shorted, and at ff_cold the trim search then picked another code. Only the runs with the signal nets' Rw bypassed by capacitors hold the bias, so the table gives those.

### Limits

- The size step takes about 6 minutes here, single-threaded (356 s in the `.ci/run` of c61bfb2). It prints one line on stderr for each choice.
- Lg and Ld move on 0.01 nH and the capacitor sides on 5 nm. The pattern search can stop in a local minimum. The three choices that go on to the fine search are those with the best coarse results, so a choice whose coarse result is near the third can drop out when the parasitics move a little, as it did on the built cut's own extraction.
- The parasitics file comes from one extraction and one set of op bench runs, and `make parasitics` must run again when the layout or the bias changes. Nothing in CI compares it with a fresh extraction yet, and the committed pair is not a fixed point of the loop (above).
- The model reads the built cut's bias for any cut that `size evaluate` is given.
- No pad or ESD capacitance is modelled on rf_in (section "The design").

## Reliability

Every command of bin/artery-match and the layout generator refuses a bad input with one line `error: ...` that names the file and the line or key, or the option, and exits with 1. A refused run leaves the earlier outputs as they were.

- Every file that the tool reads must end with a newline. A file without one may have been cut inside its last number, which would then read short.
- Numbers are plain decimals. A value beyond the range of a double, or a whole number beyond 64 bits, is out of range. An option that is a tolerance, a limit, a length or a frequency must be positive.
- Each size of the sizing is held to the kit's limits below and every size in um to the kit's 5 nm grid. The netlist writer also holds each cap_cmim to the kit's 8 pF, and the search ceiling to the supply_current row of the specification. The size step holds the inputs' vb3 under each corner's supply, and checks the sizing it is about to write against the same rules as one it reads.
- Outputs go to temporary files beside their paths and are renamed only when all are written. This holds for the netlist writer's two files, the size step's three, the gm/ID tables of one build and the charts of one run. Two outputs on one path, an output on an input, or an output that is a folder are refused before any work.
- A gm/ID table must carry the device, corner and kit that its file name and the command ask for.
- The layout runs the netlist writer on its sizing and compares the element lines with the netlist it is given, so a netlist written from another sizing is refused.

| kind | keys | least | greatest | kit entry |
| --- | --- | --- | --- | --- |
| MOS length | `*_length_um` of transistors | 0.13 um | 10 um | nmos and pmos minL, maxL |
| MOS finger width | `*_finger_width_um`, start-up and switch widths | 0.15 um | 10 um | nmos and pmos minW, maxW |
| fingers | `*_fingers`, and 4 times `trim_unit_fingers` | 1 | 100 | nmos and pmos maxNG |
| rppd and rsil side | resistor widths and lengths | 0.5 um | 1000 um | rppd and rsil minW, minL, maxW, maxL |
| cap_cmim side | capacitor widths and lengths | 1.14 um | 1000 um | cmim minLW, maxLW |

The limits are in tcl/artery/sizing.tcl, which the layout's Python reader also reads. `python3 layout/compare_readers.py` holds the two readers to the same verdict and message on 147 variants of the sizing.

We keep the bad inputs of issue 14 as cases. tests/cases/bad_inputs/cases.txt lists the cases of the commands, which tests/bad_inputs.test runs as a user would. The layout's cases are in tests/layout.test. Where a refusal case has an earlier output, it checks that the output is unchanged, and the commands' cases also check that no temporary file is left. The inside cases sit on a bound and must pass. The tests run as root here, which writes into a read-only folder, so the commands' cases of outputs written together put a file where the output folder should be, and the layout's case runs as the user nobody. In `make test` on the tree of commit c61bfb2, on 8 cores, all 67 refusal and 12 inside cases of the commands and all 13 refusal and 2 inside cases of the layout passed. The whole suite took 220 s there.

| class | commands, refused | commands, inside | layout, refused | layout, inside |
| --- | --- | --- | --- | --- |
| file cut inside its last number | 14 | 0 | 2 | 0 |
| number out of range | 6 | 0 | 1 | 0 |
| size outside the kit | 15 | 11 | 5 | 2 |
| current or voltage against the specification | 6 | 1 | 0 | 0 |
| one path for two files | 5 | 0 | 1 | 0 |
| outputs written together | 2 | 0 | 2 | 0 |
| table of another kit, device or corner | 5 | 0 | 0 | 0 |
| netlist from another sizing | 0 | 0 | 2 | 0 |
| unclear messages | 14 | 0 | 0 | 0 |
| misses | 0 | 0 | 0 | 0 |
