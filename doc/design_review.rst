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
     - Ls is taken from one short bondwire (0.8 nH), and Lg is set from the
       real Zin of the extracted core in the board model. The recipe's values
       are not used. In the extracted run of ``signoff run signoff/lna.toml``
       Zin at 1.99 GHz reads 39.0 + j1.0 ohm at tt.
     - sparam bench at three corners (now). The three Zin predictions against
       simulation and the Blackman test come with the sizing tool (later).
   * - R2
     - A match centred at 2.1 GHz with Q = 1.7 reads S11 = -6.7 dB at 1.8 GHz.
     - high
     - The match is centred at 1.99 GHz. The input Q is lowered by a wider M1
       (480 um) and a 6.3 pF input DC block. Lg, Ld and Ls were chosen on the
       extracted core for the largest worst margin of S11 and S21 over the
       three corners. The extracted run gives S11 of -11.8 dB at ff_cold and
       S21 of 10.4 dB at ss_hot as the worst.
     - sparam bench at three corners (now). The size step's band check with
       cases just inside and past -12 dB comes with the sizing tool (later).
   * - R3
     - A decap returned to M1's source closes a loop through l_supply and Ls and
       made S11 positive near 2 GHz.
     - high
     - src carries M1's source alone. Decap, bias, substrate ties and switches
       return to vss, which has its own bondwire l_ground in the board model.
       The sparam bench sweeps 0.1 to 10 GHz and prints mu_min.
     - mu_min goal at three corners and the mu test against a hand
       calculation (now). The goal is not met, see R9.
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
       trims the current at 27 C.
     - op and sparam benches at three corners, with trim code and M1's current
       printed (now).
   * - R8
     - A half-width fault rebuilt by ``make layout`` alone fails LVS, which is no
       catch, and an M2 derived from W1 would halve with it.
     - medium
     - The fault's build is ``make netlist layout``. M2 and the trim segments
       have sizes of their own.
     - the half_width fault against spec:s11 (now). The NF entry comes with
       the noise bench (later).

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
       deleted, the ramps still started but the release stayed at a ratio of
       2e-5 on the schematic (``signoff sim signoff/lna.toml startup --corner
       tt --schematic``) and 1.4e-5 on the extracted tt netlist of the last
       ``signoff run``, so the release is the case that tells.
     - own rows startup_fast, startup_slow and startup_zero at three corners
       (now). ss at -40 C and 1.08 V started in one schematic run with
       ``--corner ss_hot --at temp=-40 --at vdd=1.08``.
   * - S2
     - The supply current rises about 16% from 27 C to 85 C at a fixed code, so
       a part trimmed just under 7.0 mA can read above 8 mA hot.
     - medium
     - The search ceiling is 6.75 mA, which is 8 mA divided by the 85 C to
       27 C ratio at a fixed code at ss, less 2.5%. The ratio was 1.16 in the
       schematic op runs at ss_hot and 7.38 / 6.37 = 1.16 in the extracted
       run of ``signoff run signoff/lna.toml``, where ss_hot reads 7.38 mA.
     - supply_current at ss_hot (now).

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
       Ld = 8 nH, a slightly negative one above 0.8 GHz at 2 nH and a positive
       one at 0.3 nH. Schematic sparam runs with Ld of 1.5 to 2 nH left S21
       far below 10 dB. In the extracted run of ``signoff run signoff/lna.toml``
       |S11| exceeds 1 from 0.1 to 0.7 GHz at tt, mu stays below 1 over most
       of the sweep, and mu_min reads -0.97 to -0.96 at the three corners.
     - high
     - None yet. The first cut keeps S11 and S21 and lists the stability goal
       as open. A cascode or a lossy drain network are the candidates, and
       the plan rules out the first.
     - stability goal (now, failing, listed in signoff/pending).
