Design review
=============

The first review of the plan of ``lna_core`` came before any design work. This table
keeps each finding, what the design does about it and what shows the fix. A
test or run marked *later* does not exist yet and stands as a row in
signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The recipe ignores M1's own Cgd, so its Lg of 12 to 15 nH leaves S11 near
       -2 dB where about 6 nH was needed.
     - high
     - Ls is taken from one bondwire (1.025 nH), and Lg is set from the real
       Zin of the schematic and the extracted core in the board model. The
       recipe's values are not used. In the extracted run of ``.ci/run`` on
       commit 4b89792 Zin at 1.99 GHz reads 40.5 + j5.6 ohm at tt, against
       54.3 - j8.6 ohm on the schematic (C3).
     - sparam bench at three corners (now). The size step's Blackman test
       against the nodal solution and ``make check-zin``, its Zin against a
       schematic run (now). The three Zin predictions come with the predict
       step (later).
   * - R2
     - A match centred at 2.1 GHz with Q = 1.7 reads S11 = -6.7 dB at 1.8 GHz.
     - high
     - The match is centred at 1.99 GHz. The input Q is lowered by a wide M1
       (480 um) and a 6.3 pF input DC block. Lg, Ls, Ld, Cout and Cx were
       chosen for the largest least margin of S11 and S21 over the three
       corners on the schematic and the extracted core together. The
       extracted run of ``.ci/run`` on commit 4b89792 gives S11 of -11.21 dB
       at ff_cold and S21 of 11.15 dB at ss_hot as the worst, and the
       schematic -11.21 dB and 12.69 dB, both at ss_hot. The size step
       rejects a sizing whose predicted S11 on the schematic view is above
       -12 dB at any point of the band in 50 MHz steps, with each corner's
       operating point and cap_cmim at plus and minus 10%. Its own
       cut, centred at 50 ohm on the schematic, reads -8.20 dB after
       extraction, so the hand cut stays built (README, "The size step").
       The hand cut's -11.21 dB meets the specification but not the band
       check's -12 dB.
     - sparam bench at three corners (now). The size step's band check with
       cases just inside and past -12 dB at both edges and at an interior
       point (now).
   * - R3
     - A decap returned to M1's source closes a loop through l_supply and Ls and
       made S11 positive near 2 GHz.
     - high
     - src carries M1's source alone. Decap, bias, substrate ties and switches
       return to vss, which has its own bondwire l_ground in the board model.
       The sparam bench sweeps 0.1 to 10 GHz and prints mu_min.
     - mu_min goal over all eight codes at three corners and the mu test
       against a hand calculation (now). The goal is met since the cascode
       (R9).
   * - R4
     - A 10 pF output DC block gives 15 to 16 dB of supply rejection at 50 MHz.
     - high
     - The netlist writer refuses a Cout above 4.1 pF nominal.
     - netlist writer test (now). The supply bench and its one-pole check
       (later).
   * - R5
     - The supply bench cannot resolve the register's few microvolts, and a code
       loaded mid-transient reads as rejection that the part does not have.
     - high
     - The benches of this step drive trim[2:0] with static levels at the
       searched code. The register and the supply bench are not built yet.
     - supply bench control run, twotone im3_slope goal (later).
   * - R6
     - signoff's .temp returns at every ngspice reset, so a trim search meant
       for 27 C and 1.2 V ran at the corner's values.
     - medium
     - The search sets the supply with alterparam, gives ``option temp = 27``
       after every reset, reads the temperature and the supply back from the
       circuit and prints them for each step. Every bench's post step fails a
       search whose steps did not all run at 27 C and 1.2 V.
     - trim check tests, including a log without the temperature reset (now).
   * - R7
     - A resistor-set bias moves M1's current by about 19% at the extreme
       corners.
     - medium
     - A constant-gm reference with start-up feeds the mirror, and the search
       trims the current at 27 C. Its resistor mixes rppd and rsil, which
       trades part of the constant gm for a flatter current (C2).
     - op and sparam benches at three corners, with trim code and M1's current
       printed (now).
   * - R8
     - A half-width fault rebuilt by ``make layout`` alone fails LVS, which is no
       catch, and an M2 derived from W1 would halve with it.
     - medium
     - The fault's build is ``make netlist layout``. M2 and the trim segments
       have sizes of their own.
     - the half_width fault against spec:s11 (now). The half-width device stays
       under the NF limit, so its NF entry will be a listed miss (later).

Findings of the second review
-----------------------------

The second review read the plan and the specification. We ran the shortest
simulation for each case on the schematic in the board model.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Every bench starts from a solved operating point, so a reference that
       never leaves its zero-current state at power-up passes every row.
     - high
     - A start-up bench ramps the board supply from 0 V in 10 ns and in 20 us
       with every node discharged, and releases the reference from its
       zero-current state at the corner's supply. With the start-up device
       deleted from the first cut, the ramps still started but the release stayed at a ratio of
       2e-5 on the schematic (``signoff sim signoff/lna.toml startup --corner
       tt --schematic``) and 1.4e-5 on the extracted tt netlist of the last
       ``signoff run``, so the release is the case that tells.
     - own rows startup_fast, startup_slow and startup_zero at three corners
       (now). With the start-up device deleted from a copy of commit 5dce6a5,
       whose start-up deck steps at most 2 ns, the release still read 5.9e-6
       at tt and 2.5e-5 at ss_hot (``signoff sim signoff/lna.toml startup
       --corner C --schematic``). On the first cut, ss at -40 C and 1.08 V
       started in one schematic run with
       ``--corner ss_hot --at temp=-40 --at vdd=1.08``.
   * - S2
     - The supply current rises about 16% from 27 C to 85 C at a fixed code, so
       a part trimmed just under 7.0 mA can read above 8 mA hot.
     - medium
     - The search ceiling is 5.6 mA, stated once in the sizing. In the
       extracted run of ``.ci/run`` on main at 5dce6a5, code 1 at ss_hot draws
       5.21 mA in the search at 27 C and 5.63 mA at 85 C, a ratio of 1.08 with
       the rsil reference (C2), so 7.2 mA would allow up to 6.7 mA. The
       ceiling stays lower because code 0 of the ss process draws only
       5.86 mA at 27 C in that run, and the search must keep a code above
       the ceiling there. The extracted run of ``.ci/run`` on commit 4b89792
       reads 5.63 mA at ss_hot and at most 6.06 mA over 30 mismatch samples
       there.
     - supply_current at ss_hot and the own row supply_current_hot_mismatch,
       with goals at 7.2 mA (now).

Findings of the cascode review
------------------------------

The review of the cascode change read the changed plan and rebuilt the
plan's cut in the board model. We ran the shortest simulation for each case
on our own core first, as ngspice decks of the board model and the generated
cell driven from a scratch folder outside the repository, and then the
benches. Those first runs cannot be repeated from the repository alone; the
benches and ``signoff sim`` can.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - With vb3 fed from vdd, M1's drain follows vdd. On our core at ss,
       85 C and code 1 the supply current rose 12.4% from 1.08 V to 1.2 V
       and d1 rose 98 mV. The plan's replica (rppd 13 um) left the replica
       pmos MP4 with 0.16 V at 1.08 V, so d1 still rose 31 mV and the current
       8.1%.
     - high
     - vb3 comes from the replica with an 10 um rppd, which leaves MP4 0.20 V
       at 1.08 V. The current then rises 7.2% from 1.08 V to 1.2 V and d1
       21 mV. Most of the rest comes through the reference, whose mirror gate
       rises about 3 mV. Every hot current row is read at 1.2 V.
     - op bench idd_supply_ratio at three corners, the own row
       supply_current_hot_mismatch at ss_hot and 1.2 V (now).
   * - T2
     - mu falls as M1's current rises. With the cascode gate cap at 40 um
       square, M2 at 13 fingers put code 0 at 6.05 mA at ff_cold and mu
       fell to 0.987 at 6.9 GHz, and 12 fingers gave 0.970. The searched code
       stayed above 1.
     - high
     - The cascode gate cap is 25 um square, which held mu above 1.035 above
       1 GHz at code 0 with M2 at 12 to 14 fingers on the schematic. The
       sparam bench loops all eight codes in one run and mu_min is the least
       over codes. The ring-down bench kicks ld and vss at the highest-current
       code.
     - stability goal over all codes and the ring-down rows at three corners
       (now); tests of the least over codes in both orders (now).
   * - T3
     - The tables were to be read near vdd, but M1 now sits at 0.23 to
       0.30 V.
     - medium
     - The op bench prints VGS, VDS and VSB of M1 and M3 from the labelled
       nets at every corner. The gm/ID tables step VDS by 25 mV from 0.225
       to 0.7 V and have a VSB axis to 0.6 V. M3's VSB reads 0.27 to
       0.32 V on the schematic. The size step reads M1 at the drain voltage
       vb3 - VGS3 and M3 at its own VSB, found together as a fixed point.
     - ``make check-tables`` at M1's point at each corner, and ``make
       check-size``, the size step's VDS, VGS and VSB within 50 mV of the op
       bench at each corner (now).
   * - T4
     - Device probes of M1 fail on the extracted netlist, whose devices are
       renumbered.
     - medium
     - m1_ma comes from the current in Ls and VDS from the labelled nets d1,
       src and ld. signoff refuses a command bench that does not read its own
       netlist, so the saturation bench finds M1 and M3 in that netlist by
       the nets at their channel ends, one device per finger after extraction,
       and reports the least margin.
     - op bench on the extracted netlist and the saturation goals at three
       corners (now).
   * - T5
     - A flat extraction keeps one device per finger, and transients on it
       are slow.
     - medium
     - .ci/run prints each stage's time. The bench times on the extracted
       netlist at tt are in the table below, and the start-up and ring-down
       decks were made coarser where their figures allow it.
     - CI stage times (now).

Bench times on the extracted tt netlist, one ngspice thread each, from
``signoff sim signoff/lna.toml BENCH --corner tt --samples 0 -j 1``:

.. list-table::
   :header-rows: 1

   * - bench
     - time
     - runs in one signoff run
   * - op
     - 18 s
     - 3 corners and 60 mismatch samples
   * - sparam
     - 169 s
     - 3 corners, and 3 more in the fault
   * - ringdown
     - 140 s
     - 3 corners
   * - startup
     - 78 s
     - 3 corners
   * - saturation
     - 17 s
     - 3 corners

These were timed on commit 4b89792, each bench pinned to a core of its own
while a CI run used two others. The same commit's ``.ci/run`` took 931 s on a
clean clone pinned to 2 cores, of which signoff took 892 s. Its sparam bench
swept the eight codes in 10 MHz steps (100 s); commit 771b32d went back to
5 MHz, and the 169 s above is that deck, timed alone on one core.

Findings of our own runs
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R9
     - Without a cascode the stage has a negative input conductance of about
       w^2 gm (Cgd Ld - Cgs Ls) below the output resonance. The deck
       studies/gate_admittance.sp, a 320 um M1 with an ideal bias and
       Ls = 1 nH, reads a negative gate conductance from 0.2 to 2 GHz at
       Ld = 8 nH. In the extracted first cut |S11| exceeded 1 from 0.1 to
       0.7 GHz at tt and mu_min read -0.97 to -0.96 at the three corners.
     - high
     - The cascode core above. In the extracted run of ``.ci/run`` on commit
       4b89792 mu_min over all eight codes reads 1.00011 to 1.00016 at the
       three corners, at 0.1 GHz, and the ring-down rows read 102.6 dB or
       more.
     - stability goal over all eight codes at three corners after extraction
       (now).
   * - C1
     - The first cascode layout had 31.8 ohm between M3's gates and the
       cascode gate cap and 18.8 ohm from that cap's bottom plate to the vss
       port. The extracted core read mu 0.853 at 1.3 GHz at tt, code 0. With
       the resistors of either net set to 1 milliohm mu stayed above 1, and on
       the schematic 60 ohm in series with the cap made mu 0.995 at 0.9 GHz.
     - high
     - The layout joins M3's gates to the cap by a via stack and a TopMetal1
       strap (1.3 ohm) and the cap's bottom plate, the snubber and the
       substrate ring to vss on TopMetal1 (0.4 ohm). layout/net_resistance.py
       measures these paths on the extracted netlist.
     - stability goal after extraction (now); tests of the resistance script
       against hand values (now).
   * - C2
     - In our scratch runs the constant-gm current rose 29 to 30% from 27 C
       to 85 C at a fixed code with an rppd reference, as in the plan's
       replica study. The ceiling had to stay under
       7.2 mA / 1.29 = 5.5 mA, and at 27 C code 0 of the ss process gave only
       5.2 mA, so the search had no code above it at ss (the plan's replica
       study saw the same at tt and ss_hot).
     - high
     - The reference resistor is an rppd of 2.6 um in series with an rsil of
       100 um. In the extracted run of ``.ci/run`` on main at 5dce6a5 the
       searched code draws 8% more at ss_hot and 85 C than in the search at
       27 C (5.63 against 5.21 mA), and 9% less at ff_cold and -40 C
       (5.00 against 5.48 mA). M2 went to 12 fingers and the ceiling to
       5.6 mA, so the search picks codes 3, 1 and 5 at tt, ss_hot and ff_cold
       in that run, with a code above and below at each. The gm of M1 now
       falls with temperature instead of holding, which the S21 at ss_hot
       pays for. The plan lists rppd as the only resistor, so this is a
       change of the plan.
     - supply_current and supply_current_hot_mismatch with their 7.2 mA
       goals, the trim check of every bench (now).
   * - C3
     - The kit's model of one device of 96 fingers and the extracted core of
       96 one-finger devices differ. At tt and 2 GHz the schematic read
       Zin = 47 - j2 ohm and the extracted core, with the layout resistances
       of C1 removed, 37 + j11 ohm.
     - medium
     - Lg, Ls, Ld, Cout and Cx are tuned on the schematic and the extracted
       core together, for the largest least margin over both and the three
       corners. Writing the schematic finger by finger with the kit's
       one-finger diffusion areas moved it further from the extracted core
       (39 + j23 ohm), so the schematic keeps one device.
     - s11 and s21 on the schematic and after extraction at three corners
       (now).

Findings of the sizing review
-----------------------------

The review of step 5 of the plan read the size step's network model against
five built and extracted cuts. These rows are those that the parasitics step,
the corrected model, Cin on the board and the minimax on both views answer.
The step's own cut is the built sizing now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A -12 dB band check on both views writes no cut from the committed
       inputs, because the layout view loses real part at the input (40.0 ohm
       at the least Cx with a 1.2 mm bondwire), so the CI rule that the step
       writes the committed sizing would fail.
     - high
     - The schematic view keeps R2's -12 dB. The layout view is held to the
       specification's -10 dB at the same points, with -12 dB as its aim and
       its worst figure printed. Both bind now that the step designs on both
       views and its cut is the built one.
     - the size step's band check tests with a case just inside and past each
       view's limit at an interior band point (``size-band-layout-inside``,
       ``size-band-layout-past``, ``size-band-schematic-interior``); the
       size stage of ``.ci/run``, which writes the committed sizing; signoff's
       s11 row after extraction.
   * - P4
     - A cut searched without a stability constraint read mu 0.9988 and S21
       10.42 dB after extraction, near 0.8 GHz.
     - high
     - The model gives all four S-parameters and mu from 0.1 to 10 GHz at the
       searched code on both views. The search reads mu at the end of each
       fine step of its pattern search and goes back to the last stable cut,
       and a chosen cut whose predicted mu is not above 1 is refused. The
       model cannot screen code 0, so the sparam bench judges all eight
       codes.
     - the size step's tests with mu and S21 just inside and past their
       constraints (``size-refusals-*``, ``size-mu-*``); the stability goal
       after extraction at all eight codes.
   * - P5
     - The layout view read S21 0.36 to 0.75 dB high against extraction. It
       took M1's bias from the schematic at 1.2 V, rppd at typical and no
       wiring resistance.
     - high
     - Bias per corner and view from the op bench at the corner's own supply
       and temperature, rppd at the corner's resistor corner, and the series
       wiring resistance of rf_in, g1, src, d1 and ld from the parasitics
       step. The README gives the model against the sparam bench for the
       hand cut at three corners on both views, and what is left.
     - ``artery-match size evaluate`` against the sparam bench at three
       corners on both views, in the README; the parasitics step's tests and
       the size step's tests of rppd at each corner and of the bias per view
       (now).
   * - Q2
     - From the corrected model on, the size step needs extracted operating
       points, which a clean clone has only after ``signoff run``, so the CI
       size stage would fail.
     - high
     - ``artery-match parasitics`` writes the operating points of both views
       into the committed, generated designs/lna/parasitics.tcl with the
       wiring, and the size step reads committed files only. The comparison
       of a fresh extraction with the committed file after ``signoff run``
       comes with the size loop.
     - the size stage of ``.ci/run`` on a clean clone (now); the agreement
       check after ``signoff run`` (later, with the size loop).
   * - P6
     - With the layout as drawn, the best stable cut reached -11.62 dB over
       both views in the corrected model, so the -12 dB band check on the
       schematic view wrote nothing. A gate-source cap_cmim, a shunt cap_cmim
       at rf_in and M1 widths from 64 to 160 fingers each gained 0.07 dB or
       less.
     - high
     - Cin leaves the core (Q3) and M1's gate bar is trimmed, and the step
       searches a list of bondwires and load resistances by minimax over
       both views. The gate-source capacitor is not offered. The band check
       is unchanged.
     - the parasitics step's figures before and after, in the README; the
       minimax tests (``size-pick-*``, ``size-rank-order``,
       ``size-worst-view-cap``); signoff's s11 and s21 rows after
       extraction.
   * - Q3
     - Inside the core rf_in was only Cin's Metal5 plate, so its 37.9 fF could
       fall only with Cin's area, and a smaller Cin adds series reactance.
       With Cin as a search variable the best stable cut gained 0.04 dB, and
       halving M1's gate bar reached -11.85 dB, still short of -12 dB.
     - high
     - Cin moves to the board as a DC block of 10 pF with 0.1 ohm in series,
       in front of Lg, and rf_in is M1's gate pad. The netlist, the layout,
       benches/board.sp and the network model changed together with the cut
       that the step tuned for them, in one commit.
     - ``size-dc-block`` against the hand calculation; signoff's s11, s21 and
       stability rows after extraction; the band check's tests.
