# lna_core layout

We draw the LNA core with a KLayout script, `layout/lna_core.py`. It reads every size from the sizing file, places the kit's PCells from SG13_dev (nmos, pmos, cmim, rppd) and wires them with our own shapes. Substrate and well ties are drawn by the script, not taken from ptap1 or ntap1. `make layout` runs it and writes `build/gds/lna_core.gds` with the top cell `lna_core`.

## Floorplan

The block has two rows. The upper row carries the signal path from left to right: CIN, the g1 via stack with CX above it and XRFEED below it, M1 inside its substrate ring, and COUT. The lower row holds the decap, the bias rows and CFILTER. Every block is placed from the boxes of the blocks before it, so the floorplan follows the sizes.

- M1 is split into instances of at most 16 fingers, side by side. Drain strips rise on Metal2 and Metal3 to a drain bus of Metal2 to Metal5 above the fingers. Source strips fall on Metal3, across the gate bar, to a source bus of Metal3 to Metal5 below them.
- On fingers of 2 um or more, drain strips use Metal2 and Metal3 only in the upper half of the finger and source strips only in the lower half. This keeps drain-source wiring capacitance low.
- The gate bar (poly, Metal1 and Metal2) runs under the fingers, on the source side, and leaves on Metal2 to the g1 stack. The drain side carries no gate metal.
- The g1 stack runs from Metal2 to TopMetal1. The top plates of CIN and CX join it on TopMetal1, and XRFEED's g1 end joins it on Metal2.
- The drain bus joins the bottom plates of CX and COUT on Metal5.
- A substrate ring tied to vss surrounds M1. The source bus touches no tie, so src stays off the substrate.

The bias rows hold, from the top, a substrate tie, XRFILTER, the nmos devices, a second substrate tie, and the pmos devices in an n-well with its own tie to vdd. The pmos row is mirrored so that its gates face the nmos row. Between the rows run channels of Metal2 tracks, one for each net in each channel, and every vertical wire is Metal3 with a place of its own. Wires therefore cross only on different layers. When a vertical wire finds no place, the script spreads the devices further apart and wires the rows again.

## Bias wiring

We lay the bias wiring out for DC accuracy, so that the extracted reference and mirror run at the schematic's currents.

- Each mirror takes its gates from its diode by a Kelvin tap. The gate pad of XMN1, XMP2 and XM2 joins the drain comb in Metal1 at the comb's far end, past the last strip, where no drain current flows. The channels route this pad as a net of its own (nb_sense, pb_sense, nbias_sense) to the mirror gates: XMN2 and XMS3 on nb, XMP1 and XMP3 on pb, the trim segments and XRFILTER on nbias. The drain current reaches the comb on a separate track.
- XRREF lies in the nmos row beside XMN2. XMN2's source comb runs on Metal1 and Metal2 in parallel straight into XRREF's pad, so nr never enters a channel.
- The source combs on a supply, XRREF's vss pad, the upper substrate tie and the well tie rise on cut arrays to two rails of Metal4 and Metal5. The vss rail spans the block from the nmos row to the upper tie, and the vdd rail spans the pmos row and the well tie. The substrate tie under the nmos row reaches vss through the channels.
- The drain nets nb, pb and nbias use 0.6 um tracks and 0.8 um columns with two cuts at each end. The sense nets and the other bias nets use 0.3 um tracks and columns with single cuts.

The vss rail runs on Metal5 into the decap's bottom plate. The vdd rail runs on Metal5 to a TopVia1 array in the gap beside the decap, and on TopMetal1 into the top plate. nfilter leaves the bias rows on Metal2 at both sides and vss at the right side. Metal3 risers in the side gaps take nfilter to CFILTER and XRFEED, and vss to CFILTER and M1's substrate ring. These wires carry no DC current.

## Ports

| port | layer | place |
| --- | --- | --- |
| rf_in | Metal5 | left edge of CIN's bottom plate |
| rf_out | TopMetal1 | centre of COUT's top plate |
| ld | Metal5 | centre of M1's drain bus |
| src | Metal5 | centre of M1's source bus |
| vdd | TopMetal1 | wire from the vdd rail to the decap's top plate |
| vss | Metal5 | wire from the vss rail to the decap's bottom plate |
| trim[0], trim[1], trim[2] | Metal2 | left end of each switch gate's track |

## Running

`make layout` runs the script as

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd sizing=designs/lna/sizing.tcl -rd output=build/gds/lna_core.gds -r layout/lna_core.py

The sizing file is read line by line by `layout/sizing_reader.py`, which follows the grammar and the key list of `tcl/artery/sizing.tcl`. A missing file, a garbled line, an unknown, repeated or missing key, or a size the PCells cannot draw stops the script with one message that names the file and the line or key. KLayout then exits with code 1. The GDS is written to a temporary file in the output folder and renamed only when complete, so a failed run leaves no partial GDS.

`python3 layout/compare_readers.py` runs both readers on variants of the sizing file and reports any text that they read differently. It ends with a line of the form `N passed, N failed`.

We check the layout with signoff:

    signoff run signoff/lna.toml --only drc,lvs,pex
    signoff extract signoff/lna.toml lna_core

`python3 layout/dc_check.py` then simulates the operating point of `cells/lna_core.spice` and of `build/extracted/lna_core.spice` at tt and 1.2 V, and prints both side by side. The deck drives vdd with an ideal 1.2 V, holds vss and the trim pins at 0 V, loads rf_in and rf_out with 50 ohm, feeds ld from vdd through 1 ohm and grounds src through 0.24 ohm. Node voltages are those of the labelled piece of each net in the extracted netlist.

`make picture` draws `doc/lna_core.png` from the GDS with `layout/picture.py`, on a white background with every layer and the port labels.

doc/lna_core.png is drawn by layout/picture.py from build/gds/lna_core.gds

## DC accuracy

We ran `layout/dc_check.py` on the sizing of commit 80494fa (m1_fingers 96, m2_fingers 20), before and after the bias wiring above. The bias current is the supply current less M1's.

| quantity | schematic | extracted before | extracted after |
| --- | --- | --- | --- |
| supply current | 7.090 mA | 8.476 mA (+19.6%) | 6.956 mA (-1.9%) |
| M1 current | 6.829 mA | 8.222 mA (+20.4%) | 6.696 mA (-1.9%) |
| bias current | 0.261 mA | 0.254 mA (-2.6%) | 0.260 mA (-0.5%) |
| v(nb) | 562.4 mV | 576.8 mV | 562.2 mV |
| v(pb) | 402.3 mV | 395.2 mV | 402.7 mV |
| v(nbias) | 518.9 mV | 533.8 mV | 518.8 mV |
| v(nr) | 138.5 mV | 149.4 mV | 138.1 mV |
| v(g1) | 518.9 mV | 537.3 mV | 518.9 mV |

Before, the vss ends of XMN1, XRREF and XM2 sat 15 to 16 mV above the vss port, since the bias currents reached the decap through single cuts and 0.6 um Metal2. M1's gate-source voltage then exceeded M2's by 16 mV. After, vss at these ends stays within 0.7 mV and vdd at the pmos sources within 0.4 mV of the ports, and each mirror gate reads its diode's own gate.

The remaining 1.9% in M1 comes from M1's own source wiring. In a run of the same deck with only the resistors of src set to 1 mOhm, the supply current came within 0.1% of the schematic. Of the 6 ohm between XMN2's source and XRREF, 5.1 ohm are the contacts in the kit's rppd pad, which the extraction lists as wiring.

On the sizing of tests/faults/half_width.patch the supply current lies 1.4% under the schematic, against 19.6% over it before. On the later sizing with m2_fingers 15, the same check gave 8.515 mA extracted against 8.702 mA in the schematic (-2.1%), all trim bits low.

## Limits

- The circuit's topology is fixed in the script. A new device or net needs code, while any change of size needs none.
- Each capacitor must stay within 5625 um2 of MIM (MIM.g), for example 75 x 75 um, since we draw each one as a single cmim.
- Every length must lie on the 5 nm grid, and a finger under 0.3 um must be a multiple of 10 nm. The script refuses other sizes.
- The gate of M1 is contacted on one side of the fingers only.
- The block has no pads. Its ports are labels on metal.
- The channel tracks and columns are sized for the bias currents only. A larger current needs wider drain tracks or more cuts.
- XRREF beside XMN2 lengthens the nmos row by XRREF's length. On the half-width sizing the lower row then sets the block's width.
- The two rows leave empty space beside the smaller blocks, since the large capacitors set the row heights.
