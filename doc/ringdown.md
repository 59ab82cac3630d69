# Ring-down bench

The ring-down bench looks for a mode of the core in the board model that 50 ohm S-parameters cannot show, as review T2 asks. We kick the core at its highest-current trim code and read how far the kicked node has died away 30 to 35 ns later.

## Bench

benches/ringdown.sp runs the core in the board model with 50 ohm on both ports, as the op bench does.

- It runs an operating point at each of the eight codes, at the corner's own supply and temperature, and prints the code that draws most as ringdown_code, with its current as ringdown_idd_ma.
- At that code it runs two transients from the operating point. The first puts a 5 mA pulse, 50 ps wide at half height with 10 ps edges, into ld at 1 ns. The second puts the same pulse into the core's vss pin (vss_pkg).
- Each run writes the kicked node and the kick current, and `artery-match measure ringdown` reads both files.

| window | from the kick's half-height crossing |
| --- | --- |
| early | 1 to 6 ns |
| late | 30 to 35 ns |

The figure is 20 log10 of the peak-to-peak of the kicked node in the early window over the same in the late window. A mode with envelope time constant tau reads 8.69 x 29 ns / tau dB. A growing mode reads below 0 dB, and a circuit that oscillates on its own reads near 0 dB. The rows ringdown_ld and ringdown_vss hold each figure at 60 dB or more, which fails any mode with tau above 4.2 ns (Q above 26 at 2 GHz, above 79 at 6 GHz).

## Results

Schematic runs of the sizing at commit 9f22a42 (`signoff sim signoff/lna.toml ringdown --corner C --schematic --samples 0`), three corners at once on a loaded 8-core machine. Code 0 drew most at every corner.

| corner | code | current | ld decay | vss decay | run time |
| --- | --- | --- | --- | --- | --- |
| tt | 0 | 5.87 mA | 125.8 dB | 133.0 dB | 7.9 s |
| ss_hot | 0 | 5.89 mA | 128.7 dB | 128.0 dB | 6.4 s |
| ff_cold | 0 | 5.46 mA | 124.3 dB | 135.4 dB | 7.6 s |

The kick moves ld by 9.6 to 15.5 mV peak-to-peak in the early window and vss_pkg by only 0.07 to 0.11 mV, because most of the charge on vss goes into the decap and the other capacitors to vss. In the late window ld moves by 3.5 to 9.5 nV and vss_pkg by about 20 pV. What is left there is a slow drift, not a ring.

## Numerical floor

The late window lies 124 dB or more under the early one, so the bench runs with reltol 1e-5 and vntol 1e-9, far below the defaults. An abstol of 1e-15 stopped the run at the kick with a time step too small, so abstol stays at 1e-12.

We ran the same decks with reltol tightened tenfold to 1e-6.

| corner | ld, 1e-5 | ld, 1e-6 | vss, 1e-5 | vss, 1e-6 |
| --- | --- | --- | --- | --- |
| tt | 125.78 dB | 125.78 dB | 132.98 dB | 133.09 dB |
| ss_hot | 128.72 dB | 128.72 dB | 128.04 dB | 128.40 dB |
| ff_cold | 124.26 dB | 124.36 dB | 135.37 dB | 135.74 dB |

No figure moved by more than 0.4 dB. The vss figure does depend on the step limit, though. At tt it read 133.0, 131.9 and 130.8 dB with a limit of 5, 2.5 and 1.25 ps, while ld stayed within 0.2 dB. The figures above were taken with a 5 ps step limit. The bench now uses 10 ps, which took the extracted tt run from 350 s to 204 s (`signoff sim signoff/lna.toml ringdown --corner tt --samples 0 -j 1`, while other runs shared the machine). In the extracted run of `.ci/run` on commit 4b89792 the ld figure read 122.7 to 125.6 dB and the vss figure 102.6 to 114.1 dB over the three corners, far above the 60 dB rows. With the default tolerances (reltol 1e-3, vntol 1e-6) ld read 142.5 dB, so the default floor is above the late window.

## Limits

- The figure compares everything in the early window with what is left late. A high-Q mode that the kick hardly excites can pass under a large, fast response.
- A stability factor under 1 need not ring here, because the board has 50 ohm on both ports. We changed the schematic twice at ff_cold. With M2 at 10 um, mu fell to 0.943 at code 0 (8.04 mA) and 7.1 GHz, while the searched code 6 stayed above 1.07. With M3's gate on vdd through 1 ohm and no capacitor, mu fell to 0.414. The ld figure still read 121.8 and 131.6 dB. The stability row over all eight codes is the check for those cases.
- Run time on the extracted netlist is not yet measured, because the layout has not caught up with the cascode netlist.
