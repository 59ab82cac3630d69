import math

import pya

from drawing import CONTACT, CONTACT_SPACE, CUTS, DRAWN, METALS, Drawing, LayoutError, micron_text, nm, pcell, region_of, snap


# RF DEVICES
# M1 and M3 in instances of up to 16 fingers side by side. Drains rise on Metal2
# and Metal3 to a bus above, sources fall on Metal3 across the gate bar to a bus
# below, and the gate bar (poly, Metal1 and Metal2) runs under the fingers. M3
# stands on M1, so that M1's drain bus is M3's source bus, d1.

RF_FINGERS_PER_INSTANCE = 16
RF_INSTANCE_GAP = 800
RF_BUS = 3000
RING_WIDTH = 1600  # four rows of contacts
RING_BAND = 2500  # metal of the ring, from the tie's inner edge outwards
RING_CLEARANCE = 1000
GATE_STACK = 4000
# Wires that cross the ring's sides, as metal and half the space kept round them.
CROSSING_SPACE = 500

# GATE BARS
# In nm from Activ's lower edge, where the fingers' poly ends 180 nm down: the
# poly, the Metal1 and Metal2 over it and the row of contacts, each as bottom
# and top, then the space of the contacts and of the Via1 cuts and the Via1
# margin across the bar. The wide bar holds two rows of cuts. The narrow bar
# holds one row at the kit's least enclosures (Cnt.d, V1.c, M2.c) and spaces
# (Cnt.b, V1.b), so its poly is 0.30 um and its metal 0.21 um high.
GATE_BARS = {
    "wide": {"poly": (-1180, -180), "Metal1": (-1160, -260), "Metal2": (-1160, -300), "contacts": (-1110, -310),
             "contact_space": CONTACT_SPACE, "via_space": 290, "via_margin": 50},
    "narrow": {"poly": (-480, -180), "Metal1": (-460, -250), "Metal2": (-460, -250), "contacts": (-410, -250),
               "contact_space": 180, "via_space": 220, "via_margin": 10},
}


def rf_row(layout, name, fingers, finger_width, length, gate_bar="wide"):
    """The instances, strips and gate bar of one RF device, with its buses left to the caller."""
    bar = GATE_BARS[gate_bar]
    count = math.ceil(fingers / RF_FINGERS_PER_INSTANCE)
    shares = [fingers // count + (1 if index < fingers % count else 0) for index in range(count)]
    drawing = Drawing(layout, name)
    strips, poly = [], []
    x = 0
    for share in shares:
        device = pcell(layout, "nmos", {"w": micron_text(finger_width * share), "l": micron_text(length), "ng": str(share)})
        drawing.place(device, pya.Trans(x, 0))
        found = sorted((shape.bbox().moved(x, 0) for shape in region_of(device, layout, "Metal1").merged().each()), key=lambda box: box.left)
        gates = [shape.bbox().moved(x, 0) for shape in region_of(device, layout, "GatPoly").merged().each()]
        if len(found) != share + 1 or len(gates) != share:
            raise LayoutError(f"{name}: the nmos PCell drew {len(found)} strips and {len(gates)} gates for {share} fingers")
        strips += [(box, "source" if position % 2 == 0 else "drain") for position, box in enumerate(found)]
        poly += gates
        x = region_of(device, layout, "Activ").bbox().right + x + RF_INSTANCE_GAP
    active_top = nm(finger_width)
    stub_top = max(active_top, 600)  # a source stub of Metal2 keeps 0.144 um2 (M2.d) on short fingers

    # STRIPS
    drain_bottom = stub_top + 500
    drain_top = drain_bottom + RF_BUS
    gate_bottom = min(bar["Metal1"][0], bar["Metal2"][0])
    source_top = gate_bottom - 500
    source_bottom = source_top - RF_BUS
    # On fingers of 2 um or more the drain strips take Metal2 and Metal3 only above
    # the middle of the finger and the source strips only below it, which keeps
    # these layers from adding drain-source capacitance along the whole finger.
    split = active_top // 2 if active_top >= 2000 else None
    for box, net in strips:
        centre = box.center().x
        strip = pya.Box(centre - 125, 0, centre + 125, active_top)
        if net == "drain":
            low = split + 120 if split else 0
            zone = pya.Box(strip.left, low, strip.right, active_top)
            drawing.box("Metal2", strip.left, low, strip.right, drain_top)
            drawing.box("Metal3", strip.left, low, strip.right, drain_top)
        else:
            high = split - 120 if split else active_top
            zone = pya.Box(strip.left, 0, strip.right, high)
            drawing.box("Metal2", strip.left, 0, strip.right, high if split else stub_top)
            drawing.box("Metal3", strip.left, source_bottom, strip.right, high)
        # A strip on a finger under 0.36 um runs on above the fingers to keep 0.09 um2 (M1.d).
        drawing.box("Metal1", zone.left, zone.bottom, zone.right, max(zone.top, zone.bottom + 400))
        drawing.cuts("Via1", zone, 190, 290, 30, 50)
        drawing.cuts("Via2", zone, 190, 290, 30, 50)
    left, right = strips[0][0].center().x - 125, strips[-1][0].center().x + 125

    # GATE BAR
    poly_bar = pya.Box(min(box.left for box in poly), bar["poly"][0], max(box.right for box in poly), bar["poly"][1])
    drawing.box("GatPoly", poly_bar.left, poly_bar.bottom, poly_bar.right, poly_bar.top)
    contacts = pya.Box(poly_bar.left + 70, bar["contacts"][0], poly_bar.right - 70, bar["contacts"][1])
    drawing.cuts("Cont", contacts, CONTACT, bar["contact_space"], 0)
    drawing.box("Metal1", poly_bar.left, bar["Metal1"][0], poly_bar.right, bar["Metal1"][1])
    gate_metal2 = drawing.box("Metal2", poly_bar.left, bar["Metal2"][0], poly_bar.right, bar["Metal2"][1])
    drawing.cuts("Via1", gate_metal2, 190, bar["via_space"], 50, bar["via_margin"])
    return {
        "cell": drawing.cell, "left": left, "right": right, "gate_bar": gate_metal2,
        "drain": pya.Box(left, drain_bottom, right, drain_top), "source": pya.Box(left, source_bottom, right, source_top),
    }


def cascode_pair(layout, values):
    """M1 with M3 centred on it, the buses src, d1 and ld, M3's gate stack, and a substrate ring round all of them."""
    v = values
    # M1's gate bar is rf_in, whose capacitance to vss costs S11, so it is narrow.
    # M3's is vb3, which CCASCODE holds, and keeps the wide bar.
    m1 = rf_row(layout, "m1", v["m1_fingers"], v["m1_finger_width_um"], v["m1_length_um"], gate_bar="narrow")
    m3 = rf_row(layout, "m3", v["m3_fingers"], v["m3_finger_width_um"], v["m3_length_um"])
    DRAWN.update(("XM1", "XM3"))
    drawing = Drawing(layout, "cascode")
    drawing.place(m1["cell"], pya.Trans())
    lift = pya.Trans(snap((m1["left"] + m1["right"] - m3["left"] - m3["right"]) / 2), m1["drain"].bottom - m3["source"].bottom)
    drawing.place(m3["cell"], lift)

    # BUSES
    # d1 is one bus of Metal2 to Metal5 under both rows of strips, drawn once so
    # that the cut arrays of M1's drain and M3's source do not overlap.
    m3_source, m3_drain = lift * m3["source"], lift * m3["drain"]
    d1 = pya.Box(min(m1["left"], m3_source.left), m1["drain"].bottom, max(m1["right"], m3_source.right), m1["drain"].top)
    for box in (d1, m3_drain):
        drawing.stack(box, "Metal2", "Metal5")
    drawing.stack(m1["source"], "Metal3", "Metal5")

    # GATE STACKS
    # Each gate bar ends in a stack of full cut arrays to TopMetal1 inside the
    # ring, so that rf_in and vb3 leave it on TopMetal1. A single cut of Via2 to
    # Via4 is 9 ohm in the extraction. M1's stands left of M1 under d1, M3's
    # right of M3 between d1 and ld.
    gate = m1["gate_bar"]
    # The TopMetal1 under the ring's bottom side is vss, 1.8 um below rf_in's (TM1.b).
    m1_gate = pya.Box(m1["left"] - 600 - GATE_STACK, m1["source"].bottom + 800, m1["left"] - 600, d1.bottom - 600)
    drawing.stack(m1_gate, "Metal1", "TopMetal1")
    # The joint to the narrow bar lies outside the fingers and keeps the wide
    # bar's height, which took 0.38 ohm off rf_in in the extraction.
    wide = GATE_BARS["wide"]["Metal1"]
    for metal in ("Metal1", "Metal2"):
        drawing.box(metal, m1_gate.right - 500, gate.top - (wide[1] - wide[0]), gate.left + 500, gate.top)
    gate = lift * m3["gate_bar"]
    right = lift.disp.x + m3["right"]
    vb3 = pya.Box(right + 600, d1.top + 600, right + 600 + GATE_STACK, m3_drain.bottom - 600)
    drawing.stack(vb3, "Metal1", "TopMetal1")
    for metal in ("Metal1", "Metal2"):
        drawing.box(metal, gate.right - 500, gate.bottom, vb3.left + 500, gate.top)

    # RING
    crossings = {"left": {"Metal5": [(d1.bottom, d1.top)]}, "right": {"Metal5": [(m3_drain.bottom, m3_drain.top)]}}
    ring, ring_bottom = substrate_ring(drawing, crossings)
    return {
        "cell": drawing.cell, "d1": d1, "ld": m3_drain, "source": m1["source"], "ring": ring,
        "ring_bottom": ring_bottom, "gate_bar": m1["gate_bar"], "m1_gate": m1_gate, "vb3": vb3,
    }


def substrate_ring(drawing, crossings):
    """A substrate tie round everything drawn so far, under a band of Metal1 to Metal5.

    crossings maps the side "left" or "right" to the metals of wires that cross
    it, each with the y ranges where that metal is left out of the band. Returns
    the band's outer box and its bottom side."""
    inner = drawing.cell.bbox().enlarged(RING_CLEARANCE, RING_CLEARANCE)
    outer = inner.enlarged(RING_BAND, RING_BAND)

    # TIE
    sides = [pya.Box(inner.left - RING_WIDTH, inner.bottom - RING_WIDTH, inner.right + RING_WIDTH, inner.bottom),
             pya.Box(inner.left - RING_WIDTH, inner.top, inner.right + RING_WIDTH, inner.top + RING_WIDTH),
             pya.Box(inner.left - RING_WIDTH, inner.bottom, inner.left, inner.top),
             pya.Box(inner.right, inner.bottom, inner.right + RING_WIDTH, inner.top)]
    for side in sides:
        drawing.box("Activ", side.left, side.bottom, side.right, side.top)
        drawing.box("pSD", side.left - 30, side.bottom - 30, side.right + 30, side.top + 30)
    for side in sides[:2]:
        drawing.cuts("Cont", side.enlarged(-120, -120), CONTACT, CONTACT_SPACE, 0)
    for side in sides[2:]:
        drawing.cuts("Cont", side.enlarged(-120, -300), CONTACT, CONTACT_SPACE, 0)

    # BAND
    # The top and bottom take every metal. The left and right sides leave out a
    # metal where a wire of it crosses, and keep the others with their cuts.
    bottom = pya.Box(outer.left, outer.bottom, outer.right, inner.bottom)
    drawing.stack(bottom, "Metal1", "Metal5")
    drawing.stack(pya.Box(outer.left, inner.top, outer.right, outer.top), "Metal1", "Metal5")
    metals = METALS[:5]
    for name, side in (("left", pya.Box(outer.left, inner.bottom, inner.left, inner.top)),
                       ("right", pya.Box(inner.right, inner.bottom, outer.right, inner.top))):
        gaps = {metal: [(low - CROSSING_SPACE, high + CROSSING_SPACE) for low, high in ranges] for metal, ranges in crossings.get(name, {}).items()}
        for metal in metals:
            for piece in pieces(side, gaps.get(metal, [])):
                drawing.box(metal, piece.left, piece.bottom, piece.right, piece.top)
        for lower, upper in zip(metals, metals[1:]):
            cut, size, space, margin = CUTS[lower]
            for piece in pieces(side, gaps.get(lower, []) + gaps.get(upper, [])):
                drawing.cuts(cut, piece, size, space, margin)
    return outer, bottom


def pieces(side, gaps):
    """Parts of side outside the y ranges gaps, each at least 1 um high."""
    parts, low = [], side.bottom
    for gap_low, gap_high in sorted(gaps):
        if gap_low > low:
            parts.append(pya.Box(side.left, low, side.right, min(gap_low, side.top)))
        low = max(low, gap_high)
    if low < side.top:
        parts.append(pya.Box(side.left, low, side.right, side.top))
    return [part for part in parts if part.height() >= 1000]
