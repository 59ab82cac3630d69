# lna_core layout

We draw the cascode LNA core with a KLayout script, `layout/lna_core.py`. It reads every size from the sizing file, places the kit's PCells from SG13_dev (nmos, pmos, cmim, rppd) and wires them with our own shapes. Substrate and well ties are drawn by the script, not taken from ptap1 or ntap1. `make layout` runs it and writes `build/gds/lna_core.gds` with the top cell `lna_core`.

The script is split by part of the block.

| file | draws |
| --- | --- |
| `lna_core.py` | floorplan of the two rows, the wires between them, the ports, the checks of sizing and netlist, and the GDS |
| `drawing.py` | layers, cut arrays, via towers and stacks, and the temporary GDS that is renamed when complete |
| `blocks.py` | a transistor with its combs and gate pad, a straight rppd, a transistor with its source resistor, tie strips |
| `rf.py` | M1 and M3 with their buses and substrate ring |
| `bias.py` | the devices of the bias rows |
| `channels.py` | the rows, channels, tracks, columns and rails of the bias block |
| `capacitors.py` | the capacitors, with the wiring beside the ring and the damped decap |

## Floorplan

The block is 214.9 x 148.5 um on the committed sizing and has two rows. The upper row carries the signal path from left to right: CIN, the g1 via stack with CX above it and XRFEED below it, M3 standing on M1 inside one substrate ring, and a column of COUT, the snubber and CCASCODE with XRCASCODE beside it. The lower row holds the damped decap, the bias rows and CFILTER. Every block is placed from the boxes of the blocks before it, so the floorplan follows the sizes.

- M1 and M3 are each split into instances of at most 16 fingers, side by side, and M3 is centred on M1. Drain strips rise on Metal2 and Metal3 to a bus above the fingers, and source strips fall on Metal3, across the gate bar, to a bus below them.
- M1's drain bus is M3's source bus. This bus is d1, 3 um of Metal2 to Metal5 across the width of M1, so d1 never leaves the ring. M1's source bus is src (Metal3 to Metal5) and M3's drain bus is ld (Metal2 to Metal5).
- On fingers of 2 um or more, drain strips use Metal2 and Metal3 only in the upper half of the finger and source strips only in the lower half. This keeps drain-source wiring capacitance low.
- Each gate bar (poly, Metal1 and Metal2) runs under its fingers, on the source side. M1's gate leaves on Metal2 to the left, to the g1 stack. M3's gate leaves on Metal2 to the right, into a tower to TopMetal1 in the lane between the ring and the capacitor column, and the TopMetal1 runs down into CCASCODE's top plate.
- The g1 stack runs from Metal2 to TopMetal1. The top plates of CIN and CX join it on TopMetal1, and XRFEED's g1 end joins it on Metal2. CX's bottom plate joins d1 on Metal5.
- ld runs on Metal5 from M3's drain bus into COUT's bottom plate. XRSNUBBER stands under the plate, right of CSNUBBER, with its ld pad raised to Metal5 and its other pad raised to CSNUBBER's top plate on TopMetal1.
- CCASCODE lies under CSNUBBER, and their bottom plates join in Metal5 on vss. XRCASCODE stands right of CCASCODE, its vb3 pad on the top plate and its replica pad on Metal4 from the bias rows.
- The substrate ring is tied to vss. The source bus touches no tie, so src stays off the substrate.

The bias rows hold, from the top, a substrate tie, XRFILTER, the nmos devices, a second substrate tie, and the pmos devices in an n-well with its own tie to vdd. The pmos row holds XMP1 to XMP3, XMS2 and the replica's XMP4, and is mirrored so that its gates face the nmos row. The nmos row ends with XM3R and XRREPLICA. Between the rows run channels of Metal2 tracks, one for each net in each channel, and every vertical wire is Metal3 with a place of its own. Wires therefore cross only on different layers. When a vertical wire finds no place, the script spreads the devices further apart and wires the rows again.

## Bias wiring

We lay the bias wiring out for DC accuracy, so that the extracted reference, mirror and replica run at the schematic's currents.

- Each mirror takes its gates from its diode by a Kelvin tap. The gate pad of XMN1, XMP2 and XM2 joins the drain comb in Metal1 at the comb's far end, past the last strip, where no drain current flows. The channels route this pad as a net of its own (nb_sense, pb_sense, nbias_sense) to the mirror gates: XMN2 and XMS3 on nb, XMP1, XMP3 and XMP4 on pb, the trim segments and XRFILTER on nbias. The drain current reaches the comb on a separate track.
- XRREF lies in the nmos row beside XMN2, and XRREPLICA beside XM3R. The source comb runs on Metal1 and Metal2 in parallel straight into the resistor's pad, so nr and nreplica never enter a channel. XM3R is a diode whose gate no other device shares, so it has no sense net.
- The source combs on a supply, the vss pads of XRREF and XRREPLICA, the upper substrate tie and the well tie rise on cut arrays to two rails of Metal4 and Metal5. The vss rail spans the block from the nmos row to the upper tie, and the vdd rail spans the pmos row and the well tie. The substrate tie under the nmos row reaches vss through the channels.
- The drain nets nb, pb, nbias and replica use 0.6 um tracks and 0.8 um columns with two cuts at each end. The sense nets and the other bias nets use 0.3 um tracks and columns with single cuts.

The vss rail runs on Metal5 into the decap's bottom plate. XRDECAP lies in the gap between the decap and the bias rows, below the vss wire. Its vdd pad rises to Metal5 and meets the vdd rail, and its other pad rises to TopMetal1 and meets the decap's top plate.

Three nets leave the bias rows. nfilter leaves on Metal2 at both sides, replica and vss at the right side. Metal3 risers in the side gaps take nfilter to CFILTER and XRFEED, replica to XRCASCODE, and vss to CFILTER, M1's substrate ring and CCASCODE's bottom plate. These wires carry no DC current.

## Ports

Every port is a label on metal in the top cell. d1 is labelled as well, so that probes of `v(xcore.d1)` work on the extracted netlist, also under a layout fault.

| net | layer | place |
| --- | --- | --- |
| rf_in | Metal5 | left edge of CIN's bottom plate |
| rf_out | TopMetal1 | centre of COUT's top plate |
| ld | Metal5 | centre of M3's drain bus |
| src | Metal5 | centre of M1's source bus |
| vdd | Metal5 | wire from the vdd rail to XRDECAP |
| vss | Metal5 | wire from the vss rail to the decap's bottom plate |
| trim[0], trim[1], trim[2] | Metal2 | left end of each switch gate's track |
| d1 (not a port) | Metal5 | centre of the d1 bus |

## Running

`make layout` runs the script as

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd sizing=designs/lna/sizing.tcl -rd netlist=cells/lna_core.spice -rd output=build/gds/lna_core.gds -r layout/lna_core.py

It takes about 3 s. The rule depends on the netlist too, so `make layout` after a change of sizing writes the netlist first.

The sizing file is read line by line by `layout/sizing_reader.py`, which follows the grammar and the key list of `tcl/artery/sizing.tcl`. A missing file, a garbled line, an unknown, repeated or missing key, or a size the PCells cannot draw stops the script with one message that names the file and the line or key. The script then holds the instances it has drawn against those of `lna_core` in the netlist, and stops with a message naming each instance that one has and the other lacks. In either case KLayout exits with code 1. The GDS is written to a temporary file in the output folder and renamed only when complete, so a failed run leaves no partial GDS.

`python3 layout/compare_readers.py` runs both readers on variants of the sizing file and reports any text that they read differently. It ends with a line of the form `N passed, N failed`.

We check the layout with signoff:

    signoff run signoff/lna.toml --only drc,lvs,pex
    signoff extract signoff/lna.toml lna_core

On the committed sizing, DRC, LVS (33 devices and 9 ports) and extraction pass, and the extraction holds 574.8 fF and 4580 resistors of wiring. In two runs signoff took 6 to 10 s for DRC, 2 to 3 s for LVS and 7 to 10 s for extraction.

`python3 layout/dc_check.py` then simulates the operating point of `cells/lna_core.spice` and of `build/extracted/lna_core.spice` at tt and 1.2 V, and prints both side by side. The deck drives vdd with an ideal 1.2 V, holds vss and the trim pins at 0 V, loads rf_in and rf_out with 50 ohm, feeds ld from vdd through 1 ohm and grounds src through 0.24 ohm. Node voltages are those of the piece of each net that the extracted netlist names.

`make picture` draws `doc/lna_core.png` from the GDS with `layout/picture.py`, on a white background with every layer and the port labels.

doc/lna_core.png is drawn by layout/picture.py from build/gds/lna_core.gds

## DC accuracy

We ran `layout/dc_check.py` on the committed sizing (m1_fingers 96, m3_fingers 48, m2_fingers 16, all trim bits low). The bias current is the supply current less M1's.

| quantity | schematic | extracted | change |
| --- | --- | --- | --- |
| supply current | 5.840 mA | 5.749 mA | -1.56% |
| M1 current | 5.501 mA | 5.411 mA | -1.64% |
| bias current | 0.339 mA | 0.338 mA | -0.38% |
| v(nb) | 587.5 mV | 589.8 mV | +2.3 mV |
| v(pb) | 691.4 mV | 691.5 mV | +0.1 mV |
| v(nbias) | 545.3 mV | 550.5 mV | +5.1 mV |
| v(nr) | 158.9 mV | 159.0 mV | +0.1 mV |
| v(g1) | 545.3 mV | 545.4 mV | +0.1 mV |
| v(replica) | 940.5 mV | 941.7 mV | +1.1 mV |
| v(vb3) | 940.5 mV | 941.1 mV | +0.6 mV |
| v(d1) | 331.4 mV | 332.1 mV | +0.7 mV |

The gates that set currents, g1, vb3 and nr, stay within 0.6 mV of the schematic. nb and nbias read higher because the extracted netlist names the piece of each net at the pmos drain. The wider reference pmos devices put XMP1 and XMP3 far along the row from XMN1 and XM2, and the branch currents drop a few mV along the tracks. The mirror gates take their diodes' own gate voltage through the sense nets, so this drop only lowers the VSD of the pmos devices. The remaining 1.6% in M1 comes from M1's own source wiring. In a run of the same deck with the 518 resistors of src set to 1 mOhm, M1's current came within 0.02% of the schematic.

## Variants

We built the layout and ran DRC and LVS on these variants of the committed sizing, and each passed.

- m3_fingers 32, 64, and 96 with m1_fingers 48, so that M3 is wider than M1
- m1_fingers 48, the sizing of tests/faults/half_width.patch, also with extraction
- cout 16 x 16, 25 x 25 and 50 x 50 um
- m2_fingers 10, 15 and 20
- ref_p_fingers 24 with ref_out_fingers 48 and ref_n2_fingers 12, and ref_p_fingers 2 with ref_out_fingers 4
- ccascode 20 x 20 and 70 x 70 um, csnubber 20 x 20 um, cdecap 30 x 30 um with rdecap_width_um 10
- replica_p_fingers 16, replica_n_fingers 2 and rcascode_length_um 40

## Limits

- The circuit's topology is fixed in the script. A new device or net needs code, while any change of size needs none. The check against the netlist names a device that the layout lacks before LVS runs.
- Each capacitor must stay within 5625 um2 of MIM (MIM.g), for example 75 x 75 um, since we draw each one as a single cmim.
- Every length must lie on the 5 nm grid, and a finger under 0.3 um must be a multiple of 10 nm. The script refuses other sizes.
- COUT's plate must reach 3.5 um past CSNUBBER's, where XRSNUBBER meets it, and XRDECAP's pad must lie beside at least 2 um of the decap's top plate. The script stops with a message otherwise.
- The gate of each RF device is contacted on one side of the fingers only.
- The block has no pads. Its ports are labels on metal.
- The channel tracks and columns are sized for the bias currents only. A larger current needs wider drain tracks or more cuts.
- The pmos row sets the width of the lower row, and the capacitors set the row heights, so the block has empty space between the rows and beside the ring.
