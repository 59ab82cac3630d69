# lna_core layout

We draw the cascode LNA core with a KLayout script, `layout/lna_core.py`. It reads every size from the sizing file, places the kit's PCells from SG13_dev (nmos, pmos, cmim, rppd, rsil) and wires them with our own shapes. Substrate and well ties are drawn by the script, not taken from ptap1 or ntap1. `make layout` runs it and writes `build/gds/lna_core.gds` with the top cell `lna_core`.

The script is split by part of the block.

| file | draws |
| --- | --- |
| `lna_core.py` | floorplan of the two rows, the wires between them, the ports, the checks of sizing and netlist, and the GDS |
| `drawing.py` | layers, cut arrays, via towers and stacks, and the temporary GDS that is renamed when complete |
| `blocks.py` | a transistor with its combs and gate pad, a straight rppd or rsil, a transistor with its source resistor, tie strips |
| `rf.py` | M1 and M3 with their buses and substrate ring |
| `bias.py` | the devices of the bias rows |
| `channels.py` | the rows, channels, tracks, columns, straps and rails of the bias block |
| `capacitors.py` | the capacitors, with the wiring beside the ring and the damped decap |
| `net_resistance.py` | not a part of the drawing: the DC resistance between nodes of one net of the extracted netlist |

## Floorplan

The block is 214.9 x 124.3 um on the committed sizing and has two rows. The upper row carries the signal path from left to right: the rf_in via stack with CX above it and XRFEED below it, M3 standing on M1 inside one substrate ring, and a column of COUT, the snubber and CCASCODE with XRCASCODE beside it. The lower row holds the damped decap, the bias rows and CFILTER. Every block is placed from the boxes of the blocks before it, so the floorplan follows the sizes.

- The upper row stands as far left as the ring allows. The ring's left side keeps right of the decap's top plate, so that the TopMetal1 columns from the ring down to the vss rail pass beside that plate. The lower row sets the block's width.

- M1 and M3 are each split into instances of at most 16 fingers, side by side, and M3 is centred on M1. Drain strips rise on Metal2 and Metal3 to a bus above the fingers, and source strips fall on Metal3, across the gate bar, to a bus below them.
- M1's drain bus is M3's source bus. This bus is d1, 3 um of Metal2 to Metal5 across the width of M1, so d1 never leaves the ring. M1's source bus is src (Metal3 to Metal5) and M3's drain bus is ld (Metal2 to Metal5).
- On fingers of 2 um or more, drain strips use Metal2 and Metal3 only in the upper half of the finger and source strips only in the lower half. This keeps drain-source wiring capacitance low.
- Each gate bar (poly, Metal1 and Metal2) runs under its fingers, on the source side, and ends in a gate stack of Metal1 to TopMetal1 inside the ring, 4 um wide with full cut arrays. M1's stack stands left of M1, under d1. M3's stands right of M3, between d1 and ld. Both gates leave the ring on TopMetal1, so neither takes a narrow wire or a single cut.
- M1's gate bar is rf_in and as narrow as the kit allows, with one row of contacts and one of Via1 cuts (below). Its joint to the gate stack lies outside the fingers and keeps 0.9 um of Metal1 and Metal2. M3's bar is vb3, which CCASCODE holds at AC ground, and keeps two rows of each.
- M1's gate stack joins the rf_in stack outside the ring on TopMetal1. The rf_in stack runs from Metal2 to TopMetal1 and carries the rf_in port, where the pad's wire arrives on TopMetal1 from the left. CX's top plate joins it on TopMetal1, and XRFEED's rf_in end joins it on Metal2. CX's bottom plate joins d1 on Metal5.
- Under a side of 2.5 um the kit's cmim draws its TopMetal1 1.26 um square, below TM1.a's 1.64 um, and any wire merged with it then fails TM1.a. Every capacitor that small gets a patch of TopMetal1 1.7 um square over its top plate, and CX's strap is at least 1.7 um wide. The committed CX is 2.21 um. A probe of the committed sizing with CSNUBBER at 2.0 um passed DRC and LVS with the patch and failed TM1.a without it, in `signoff run signoff/lna.toml --only drc,lvs` on a copy of the tree.
- From M3's gate stack, TopMetal1 crosses the ring's right side, runs down the lane between the ring and the capacitor column, and enters CCASCODE's top plate at its upper left corner. The lane is 5.5 um, so that this strap keeps 1.7 um of TopMetal1 space from the ring's vss TopMetal1 on one side and from the plates of COUT, CSNUBBER and CCASCODE on the other.
- ld runs on Metal5 from M3's drain bus into COUT's bottom plate. XRSNUBBER stands under the plate, right of CSNUBBER, with its ld pad raised to Metal5 and its other pad raised to CSNUBBER's top plate on TopMetal1.
- CCASCODE lies under CSNUBBER, and their bottom plates join in Metal5 on vss. XRCASCODE stands right of CCASCODE, its vb3 pad on the top plate and its replica pad on Metal4 from the bias rows.
- The substrate ring is tied to vss. Its tie is 1.6 um of Activ with four rows of contacts, under a band of Metal1 to Metal5 that is 2.5 um wide. Where d1 and ld leave the ring on Metal5, the band's side leaves Metal5 out and keeps the other metals with their cuts. The source bus touches no tie, so src stays off the substrate.

The bias rows hold, from the top, a substrate tie, XRSIL, the nmos devices, a second substrate tie, and the pmos devices in an n-well with its own tie to vdd. The nmos row begins with XRREF and XMN2 and ends with XM3R, XRREPLICA and XRFILTER. The pmos row holds XMP1 to XMP3, XMS2 and the replica's XMP4, and is mirrored so that its gates face the nmos row. Between the rows run channels of Metal2 tracks, one for each net in each channel, and every vertical wire is Metal3 with a place of its own. Wires therefore cross only on different layers. When a vertical wire finds no place, the script spreads the devices further apart and wires the rows again.

### M1's gate bar

M1's gate bar is as narrow as one row of cuts allows. The poly encloses the contacts by Cnt.d's 0.07 um, Metal1 the Via1 cuts by V1.c's 0.01 um, and Metal2 the same cuts by 0.01 um, over M2.c's 0.005 um, since both metals share one box. A single row takes the least spaces, 0.18 um between contacts (Cnt.b) and 0.22 um between Via1 cuts (V1.b). The poly still meets the fingers' ends 0.18 um below Activ, and M1's source bus follows the bar up by 0.7 um.

| | before | after |
| --- | --- | --- |
| poly height | 1.00 um | 0.30 um |
| Metal1 height | 0.90 um | 0.21 um |
| Metal2 height | 0.86 um | 0.21 um |
| rows of contacts and of Via1 cuts | 2 and 2 | 1 and 1 |
| contacts and Via1 cuts along the 54.1 um bar | 300 and 226 | 159 and 132 |
| wiring capacitance, rf_in to vss | 31.26 fF | 27.59 fF |
| wiring capacitance, rf_in to src | 16.91 fF | 14.32 fF |
| wiring resistance, rf_in pin to M1's gates | 0.84 ohm | 1.86 ohm |

Both columns are the present floorplan without CIN on the hand cut's sizing with the DC block on the board, a working file of the change that built the step's cut, extracted by `signoff run signoff/lna.toml --only drc,lvs,pex` and read by the wiring part of `artery-match parasitics`.

- The kit's extraction charges poly 87.4 aF/um2 of area and 44.5 aF/um of edge to the substrate. The bar keeps its edges, so it sheds only its area and 3.7 fF to vss. The source strips of Metal3 cross less of the bar, which sheds 2.6 fF to src.
- The narrow metal adds 1.0 ohm in series with M1's gates. With the joint to the gate stack as narrow as the bar it was 1.4 ohm, so the joint keeps 0.9 um.
- M3's bar would gain nothing. Its capacitance lands on vb3, which CCASCODE holds, and on d1, beside M3's own Cgs.

## Bias wiring

We lay the bias wiring out for DC accuracy, so that the extracted reference, mirror and replica run at the schematic's currents.

- Each mirror takes its gates from its diode by a Kelvin tap. The gate pad of XMN1, XMP2 and XM2 joins the drain comb in Metal1 at the comb's far end, past the last strip, where no drain current flows. The channels route this pad as a net of its own (nb_sense, pb_sense, nbias_sense) to the mirror gates: XMN2 and XMS3 on nb, XMP1, XMP3 and XMP4 on pb, the trim segments and XRFILTER on nbias. The drain current reaches the comb on a separate track.
- XRREF lies in the nmos row left of XMN2, and XRREPLICA right of XM3R. The source comb runs on Metal1 and Metal2 in parallel straight into the resistor's pad, so nr and nreplica never enter a channel. XM3R is a diode whose gate no other device shares, so it has no sense net.
- The source combs on a supply, the vss pads of XRSIL and XRREPLICA, the upper substrate tie and the well tie rise on cut arrays to two rails of Metal4 and Metal5. The vss rail spans the block from the nmos row to the upper tie, and the vdd rail spans the pmos row and the well tie. The substrate tie under the nmos row reaches vss through the channels.
- The drain nets nb, pb, nbias and replica use 0.6 um tracks and 0.8 um columns with two cuts at each end. The sense nets and the other bias nets use 0.3 um tracks and columns with single cuts.

### Reference resistor

The reference resistor is XRREF (rppd) in series with XRSIL (rsil), joined by nrsil. The reference current flows through both and returns to vss, so we keep nrsil and XRSIL's return short and wide.

- XRSIL is one straight rsil along the row above the nmos row, which holds nothing else. Its nrsil pad lies at the left end of the row, straight above XRREF's nrsil pad at the left end of the nmos row.
- A strap of Metal1 joins the two pads straight across the channel between the rows. The channels use no Metal1, so the strap crosses every track. The router stops with a message if the two pads overlap by less than 0.8 um along the row.
- XRSIL's vss pad is 2.3 x 1.5 um of Metal1 and rises on arrays of 15 cuts to the vss rail.
- XRFILTER faces only the channel above the nmos row. nfilter then leaves the block in that channel, above XRDECAP, as it did when XRFILTER lay in the upper row.

XRSIL with its pads is 4.7 um longer than its l. Up to an l of about 117 um it is shorter than the pmos row and the block keeps its size. A longer XRSIL widens the bias rows and the lower row with them, and at 140 um the block is 237.6 um wide.

### Supply wiring

The vss rail runs on Metal5 into the decap's bottom plate. XRDECAP lies in the gap between the decap and the bias rows, below the vss wire. Its vdd pad rises to Metal5 and meets the vdd rail, and its other pad rises to TopMetal1 and meets the decap's top plate.

Three nets leave the bias rows. nfilter leaves on Metal2 at both sides, replica and vss at the right side. Metal3 risers in the side gaps take nfilter to CFILTER and XRFEED, replica to XRCASCODE, and vss to CFILTER. These wires carry no DC current. The ring and CCASCODE take vss from the TopMetal1 columns instead.

## Returns to vss

The cascode gate cap, the snubber, the ring and the port share one return of TopMetal1.

- Columns of TopMetal1 run from the ring's bottom side down across the gap between the rows to the bias block's vss rail. Each column is at most 25 um wide, since TopMetal1 wider than 30 um needs slits (Slt.c.TM1). TopVia1 arrays join them to the ring's band and to the rail.
- CCASCODE's bottom plate reaches left in Metal5 under the lane into the ring's band. A TopMetal1 column in the lane, below the vb3 strap, joins this Metal5 as well.
- TopMetal1 covers the vss rail from the columns to the vss wire and the port, with TopVia1 arrays all along. The decap's bottom plate takes the same wire.

## Ports

Every port is a label on metal in the top cell. d1 is labelled as well, so that probes of `v(xcore.d1)` work on the extracted netlist, also under a layout fault.

| net | layer | place |
| --- | --- | --- |
| rf_in | TopMetal1 | left edge of the rf_in stack, left of the ring |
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

The sizing file is read line by line by `layout/sizing_reader.py`, which follows the grammar, the key list and the kit limits of `tcl/artery/sizing.tcl`. A missing file, a file without a final newline, a garbled line, an unknown, repeated or missing key, a number out of range, or a size outside the kit's limits or off its 5 nm grid stops the script with one message that names the file and the line or key. The limits are in the main README under "Reliability".

The script then holds the netlist to the sizing. It names each instance that the layout draws and the netlist lacks, or the other way round. It also runs `bin/artery-match netlist` on the sizing into a temporary folder and compares the element lines of `lna_core` with those of the netlist it was given, so a netlist written from another sizing stops the script with the instance and both lines.

The output folder must exist and be writable, and the output path must not be a folder. The GDS is written to a temporary file in the output folder and renamed only when complete, so a failed run leaves no partial GDS and an earlier GDS whole. Every error is one line `error: ...` with KLayout's exit code 1, without a Python traceback.

`python3 layout/compare_readers.py` runs both readers on variants of the sizing file and reports any text that they read differently. It ends with a line of the form `N passed, N failed`. It takes designs/lna/sizing.tcl unless given another sizing, and stops with an error when that sizing lacks a line that the variants change.

We check the layout with signoff:

    signoff run signoff/lna.toml --only drc,lvs,pex
    signoff extract signoff/lna.toml lna_core

On the committed sizing, DRC, LVS (33 devices and 9 ports) and extraction pass, and the extraction holds 554.1 fF in 381 capacitors and 4487 resistors of wiring, in the `signoff run signoff/lna.toml` of the `.ci/run` of commit c61bfb2. In our runs signoff took 7 to 8 s for DRC, 2 s for LVS and 9 to 11 s for extraction. LVS compares XRSIL as an rsil of its w and l. A layout drawn with an l of 90 um against the netlist's 100 um fails LVS and names XRSIL with both sizes.

`python3 layout/dc_check.py` then simulates the operating point of `cells/lna_core.spice` and of `build/extracted/lna_core.spice` at tt and 1.2 V, and prints both side by side. The deck drives vdd with an ideal 1.2 V, holds vss and the trim pins at 0 V, loads rf_out with 50 ohm, feeds ld from vdd through 1 ohm and grounds src through 0.24 ohm. rf_in is M1's gate and gets no DC path, since its DC block is on the board. `--extracted` takes the netlist of a signoff run instead. Node voltages are those of the piece of each net that the extracted netlist names.

`make picture` draws `doc/lna_core.png` from the GDS with `layout/picture.py`, on a white background with every layer and the port labels.

doc/lna_core.png is drawn by layout/picture.py from build/gds/lna_core.gds

## DC accuracy

We ran `python3 layout/dc_check.py --extracted build/signoff/lna/netlists/lna_core.spice` on the hand cut's sizing with the DC block on the board, a working file of that change (m1_fingers 96, m3_fingers 48, m2_fingers 12, all trim bits low). The bias current is the supply current less M1's.

| quantity | schematic | extracted | change |
| --- | --- | --- | --- |
| supply current | 7.191 mA | 7.009 mA | -2.52% |
| M1 current | 6.846 mA | 6.668 mA | -2.60% |
| bias current | 0.345 mA | 0.341 mA | -1.02% |
| v(nb) | 590.3 mV | 589.1 mV | -1.2 mV |
| v(pb) | 689.8 mV | 690.6 mV | +0.8 mV |
| v(nbias) | 568.9 mV | 568.3 mV | -0.6 mV |
| v(nr) | 159.9 mV | 159.6 mV | -0.3 mV |
| v(rf_in) | 568.9 mV | 568.4 mV | -0.4 mV |
| v(replica) | 888.7 mV | 887.8 mV | -0.8 mV |
| v(vb3) | 888.7 mV | 887.3 mV | -1.4 mV |
| v(d1) | 265.4 mV | 265.1 mV | -0.3 mV |

M1's current has two parts of error. With the 523 resistors of src set to 1 mOhm in the extracted netlist, M1's current is 0.76% low, so M1's own source wiring takes about 1.8%. The 0.76% that remains follows the reference current, which is 1.1% low and lowers rf_in by 0.4 mV. In a run on an earlier layout without XRSIL, with src set to 1 mOhm in the same way, M1's current came within 0.02% of the schematic.

The reference path holds more resistance in the extraction than in the schematic. In the table, XRREF and XRSIL are found by their sizes.

| path | resistance |
| --- | --- |
| nrsil, XRREF's plus pin to XRSIL's plus pin | 20.50 ohm |
| vss, XRSIL's minus pin to the port | 17.31 ohm |

- Most of it is the single contact at each end of XRSIL. A 0.5 um rsil has one contact bar, which Magic extracts as one poly contact of 15 ohm (`contact pc 15000` in the kit's extract tech file). The kit's model gives the rsil an end resistance of rzspec/w, 9 ohm at 0.5 um, and drops it in the extracted netlist (postsim=1), where the extraction is to supply it.
- Our own wiring is the rest. The strap adds about 0.5 ohm to nrsil, and the cuts and the rail about 2.3 ohm to the return.
- In the schematic, 10 ohm in series with XRSIL lowered the bias current by 0.64% and M1's by 0.81%.

The gates of the mirrors take their diodes' gate voltage through the sense nets, so the drops along the drain tracks only change VSD of the pmos devices. Two extractions of the same GDS named different pieces of nbias, and v(nbias) read 556.1 mV in one and 561.5 mV in the other.

On the sizing of tests/faults/half_width.patch (m1_fingers 48), the supply current is 1.93% low, M1's current 2.03% and the bias current 1.01%.

## Wiring resistance

`layout/net_resistance.py` reads the extracted netlist and prints the DC resistance between nodes of one net, through that net's wiring resistors (Rw) only. A node is a name of the extracted netlist, such as `vb3` or `vss__label4xt224`, or an instance and pin, such as `X77:top`. A pin is a number from 1 or a name: top and bottom for cap_cmim, drain, gate, source and bulk for a transistor, plus, minus and bulk for a resistor. The script prints one line for each pair of nodes. With `--from NODE... --to NODE...` it shorts the nodes of each end together and prints the resistance between the two ends, once for each pair of options given. With `--spread` as well, each end's current splits evenly over its nodes instead, and the resistance is the one that dissipates the same power. `artery-match parasitics` uses that form for the series resistance of the signal nets, whose device ends are many fingers.

    python3 layout/net_resistance.py build/signoff/lna/netlists/lna_core.spice vb3 X32:top
    vb3 X32:top 1.2960 ohm

X32 is CCASCODE in our last extraction. It stops with exit code 1 and a message on a missing or unreadable file, a garbled resistor line, a netlist without Rw resistors, nodes of two nets, an unknown node, instance or pin, and a node that the net's wiring does not reach. Extraction renumbers the instances, so we look up each capacitor by its size first. In the table, the bulk of M1 and M3 is the 144 bulk nodes of their fingers. The row "joined" shorts those nodes together and gives the return of the ring as a whole, and the row "worst" gives the farthest single node. Both come from the script's functions on a netlist with the nodes merged. The column before gives the layout before the gate stacks and the TopMetal1 returns to vss. The column with CIN gives the layout of commit 1857967, with CIN on the chip, and the last column the present layout on the hand cut's sizing with the DC block on the board, a working file of that change, both from `signoff run signoff/lna.toml --only drc,lvs,pex`.

| path | before | with CIN | present |
| --- | --- | --- | --- |
| vb3, M3's gates to CCASCODE's top plate | 31.77 ohm | 1.30 ohm | 1.30 ohm |
| g1, M1's gates to CIN's top plate | 2.09 ohm | 0.87 ohm | |
| rf_in, the rf_in pin to M1's gates | | | 1.86 ohm |
| g1 or rf_in, M1's gates to CX's top plate | 2.07 ohm | 0.87 ohm | 1.89 ohm |
| src, the src label to M1's sources joined | 0.22 ohm | 0.22 ohm | 0.21 ohm |
| src, the src label to each source node of M1 | 6.04 to 6.30 ohm | 6.04 to 6.30 ohm | 5.79 to 6.05 ohm |
| vss, port to CCASCODE's bottom plate | 18.81 ohm | 0.36 ohm | 0.32 ohm |
| vss, port to CSNUBBER's bottom plate | 18.91 ohm | 0.40 ohm | 0.35 ohm |
| vss, CCASCODE's to CSNUBBER's bottom plate | 0.10 ohm | 0.09 ohm | 0.09 ohm |
| vss, port to CDECAP's bottom plate | 0.05 ohm | 0.05 ohm | 0.05 ohm |
| vss, CCASCODE's bottom plate to CDECAP's | 18.86 ohm | 0.42 ohm | 0.37 ohm |
| vss, port to the bulk of M1 and M3, joined | 0.54 ohm | 0.35 ohm | 0.32 ohm |
| vss, CCASCODE's bottom plate to the bulk, joined | 18.40 ohm | 0.16 ohm | 0.16 ohm |
| vss, port to the worst bulk node | 3.68 ohm | 2.83 ohm | 3.46 ohm |
| vss, CCASCODE's bottom plate to the worst bulk node | 21.55 ohm | 2.64 ohm | 3.30 ohm |

- rf_in reads 1.86 ohm from its pin to M1's gates, where g1 read 0.87 ohm from CIN's plate. With the wide gate bar rf_in read 0.84 ohm, so the narrow bar (above) makes the difference.
- Each source node of M1 is 6 ohm from the label through its own strip, cuts and contacts. The 54 strips in parallel give 0.21 ohm, so we left src as it was.
- Each bulk node is 1.8 to 3.5 ohm from the port, most of it through the substrate and the tie's contacts, while all 144 joined are 0.32 ohm from it. Widening the tie from 0.8 to 1.6 um brought the worst node from 3.4 to 2.8 ohm. Less would need ties inside the ring, between the instances of M1 and M3.
- Without CIN the upper row stands 8.8 um lower and 21.7 um further left, and the worst bulk node rose from 2.83 to 3.46 ohm. With the row raised 8.8 um it read 3.29 ohm, moved 19 um right 3.33 ohm, and back in its old place 2.74 ohm, on a block 8.8 um taller. The substrate paths to the ties of the bias rows carry part of the worst node's return, and we kept the smaller block.

We ran `signoff sim signoff/lna.toml sparam --samples 0` on the extracted netlist before and after, on the layout before XRSIL. The stability factor now reaches its floor of 1.0002 at 0.1 GHz at every trim code. S11 still misses -10 dB at 2.2 GHz, with Re(Zin) at 35 ohm. Part of the earlier real part was the 2 ohm of g1 wiring, so the match now needs a change of sizing rather than of layout.

| corner | layout | mu_min | mu_min_code | s11_max_db | s21_min_db |
| --- | --- | --- | --- | --- | --- |
| tt | before | 0.853 | 0 | -7.78 | 10.59 |
| tt | after | 1.0002 | 1 | -9.14 | 11.20 |
| ff_cold | after | 1.0002 | 1 | -8.03 | 10.49 |

## Variants

We built the layout and ran DRC, LVS and extraction on these variants of the committed sizing, and each passed.

- ref_rsil_length_um 60 and 140, each with ref_r_length_um 1.5 and 5
- m1_fingers 48, the sizing of tests/faults/half_width.patch
- ref_p_fingers 24 with ref_out_fingers 48 and ref_n2_fingers 12, and ref_p_fingers 2 with ref_out_fingers 4
- m2_fingers 10 and 20
- replica_p_fingers 16, replica_n_fingers 2 and rcascode_length_um 40
- cdecap 30 x 30 um with rdecap_width_um 10

These variants passed DRC and LVS on the layout before XRSIL, which had XRFILTER in the upper bias row and XRREF right of XMN2.

- m3_fingers 32, 64, and 96 with m1_fingers 48, so that M3 is wider than M1
- m1_fingers 160 with m3_fingers 80
- finger widths of 2 um for M1 and M3, and of 1 um with m1_fingers 200
- cout 16 x 16, 25 x 25 and 50 x 50 um
- m2_fingers 15
- ccascode 20 x 20 and 70 x 70 um, csnubber 20 x 20 um
- csnubber 4 x 4 um with ccascode 10 x 10 um, and csnubber 30 x 30 um with cout 40 x 40 um

## Limits

- The circuit's topology is fixed in the script. A new device or net needs code, while any change of size needs none. The check against the netlist names a device that the layout lacks before LVS runs.
- Each capacitor must stay within 5625 um2 of MIM (MIM.g), for example 75 x 75 um, since we draw each one as a single cmim.
- Every length must lie on the 5 nm grid, and a finger under 0.3 um must be a multiple of 10 nm. The script refuses other sizes.
- COUT's plate must reach 3.5 um past CSNUBBER's, where XRSNUBBER meets it, and XRDECAP's pad must lie beside at least 2 um of the decap's top plate. The script stops with a message otherwise.
- The gate of each RF device is contacted on one side of the fingers only, and leaves its bar at one end.
- The block has no pads. Its ports are labels on metal.
- The channel tracks and columns are sized for the bias currents only. A larger current needs wider drain tracks or more cuts.
- The pmos row, or XRSIL where it is longer, sets the width of the lower row, and the capacitors set the row heights, so the block has empty space between the rows and beside the ring.
- XRSIL is drawn straight, as the netlist gives it with b=0. A folded XRSIL would need two rsil instances in series in the netlist.
