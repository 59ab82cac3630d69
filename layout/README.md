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

The bias rows hold, from the top, a substrate tie, XRREF and XRFILTER, the nmos devices, a second substrate tie, and the pmos devices in an n-well with its own tie to vdd. The pmos row is mirrored so that its gates face the nmos row. Between the rows run channels of Metal2 tracks, one for each net in each channel, and every vertical wire is Metal3 with a place of its own. Wires therefore cross only on different layers. When a vertical wire finds no place, the script spreads the devices further apart and wires the rows again.

Nets that leave the bias rows (vdd, vss, nfilter) exit on Metal2 at the sides. Metal3 risers in the side gaps take them to the decap, to CFILTER, to XRFEED and, for vss, to M1's substrate ring.

## Ports

| port | layer | place |
| --- | --- | --- |
| rf_in | Metal5 | left edge of CIN's bottom plate |
| rf_out | TopMetal1 | centre of COUT's top plate |
| ld | Metal5 | centre of M1's drain bus |
| src | Metal5 | centre of M1's source bus |
| vdd | TopMetal1 | wire to the decap's top plate |
| vss | Metal5 | wire to the decap's bottom plate |
| trim[0], trim[1], trim[2] | Metal2 | left end of each switch gate's track |

## Running

`make layout` runs the script as

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd sizing=designs/lna/sizing.tcl -rd output=build/gds/lna_core.gds -r layout/lna_core.py

The sizing file is read line by line by `layout/sizing_reader.py`, which follows the grammar and the key list of `tcl/artery/sizing.tcl`. A missing file, a garbled line, an unknown, repeated or missing key, or a size the PCells cannot draw stops the script with one message that names the file and the line or key. KLayout then exits with code 1. The GDS is written to a temporary file in the output folder and renamed only when complete, so a failed run leaves no partial GDS.

`python3 layout/compare_readers.py` runs both readers on variants of the sizing file and reports any text that they read differently. It ends with a line of the form `N passed, N failed`.

We check the layout with signoff:

    signoff run signoff/lna.toml --only drc,lvs,pex
    signoff extract signoff/lna.toml lna_core

## Limits

- The circuit's topology is fixed in the script. A new device or net needs code, while any change of size needs none.
- Each capacitor must stay within 5625 um2 of MIM (MIM.g), for example 75 x 75 um, since we draw each one as a single cmim.
- Every length must lie on the 5 nm grid, and a finger under 0.3 um must be a multiple of 10 nm. The script refuses other sizes.
- The gate of M1 is contacted on one side of the fingers only.
- The block has no pads. Its ports are labels on metal.
- The bias wiring uses 0.3 um tracks, and 0.6 um for vdd and vss, which suits the bias currents only.
- The two rows leave empty space beside the smaller blocks, since the large capacitors set the row heights.
