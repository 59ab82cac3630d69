import pya

from blocks import upright
from drawing import DRAWN, PAD, LayoutError, l_strap, micron_text, pcell, region_of
from rf import RING_BAND

STACK = 3000
LANE = 5500  # between the ring and the capacitor column, for vb3 on TopMetal1
VB3_STRAP = 2500
TM1_SPACE = 1700  # TM1.b is 1.64 um
CAP_GAP = 2000
DECAP_GAP = 1500


# CAPACITORS

def capacitor(layout, width, length):
    cell = pcell(layout, "cmim", {"w": micron_text(width), "l": micron_text(length)})
    mim = region_of(cell, layout, "MIM").bbox()
    plate = region_of(cell, layout, "Metal5").bbox()
    top = region_of(cell, layout, "TopMetal1").bbox()
    return {"cell": cell, "mim": mim, "bottom": plate, "top": top}


def placed(cap, x, y):
    """The capacitor's boxes with its Metal5 plate's lower left corner at (x, y)."""
    move = pya.Trans(x - cap["bottom"].left, y - cap["bottom"].bottom)
    return dict(cap, move=move, mim=move * cap["mim"], bottom=move * cap["bottom"], top=move * cap["top"])


def put(drawing, layout, values, name, key, x, y):
    """Capacitor NAME of the sizing keys KEY_width_um and KEY_length_um, with its plate's lower left corner at (x, y)."""
    cap = placed(capacitor(layout, values[f"{key}_width_um"], values[f"{key}_length_um"]), x, y)
    drawing.place(cap["cell"], cap["move"])
    # Under a side of 2.5 um the kit's cmim draws its TopMetal1 1.26 um square,
    # below TM1.a's 1.64 um, so any wire on it fails. A patch of PAD covers it.
    top = cap["top"]
    if min(top.width(), top.height()) < PAD["TopMetal1"]:
        half, centre = PAD["TopMetal1"] // 2, top.center()
        cap["top"] = pya.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half)
        drawing.box("TopMetal1", cap["top"].left, cap["top"].bottom, cap["top"].right, cap["top"].top)
    DRAWN.add(name)
    return cap


def size_of(layout, values, key):
    """Width and height of the Metal5 plate of a capacitor of the sizing key."""
    plate = capacitor(layout, values[f"{key}_width_um"], values[f"{key}_length_um"])["bottom"]
    return plate.width(), plate.height()


# SIGNAL PATH
# Left of the ring, the rf_in stack with CX above it and XRFEED below it. Right
# of the ring, a column of COUT, the snubber and CCASCODE with XRCASCODE beside it.

def input_side(layout, row, pair, values):
    """CX, the rf_in stack and XRFEED left of the ring. Returns XRFEED's nfilter pad and the rf_in stack."""
    v, ring, gate_bar = values, pair["ring"], pair["gate_bar"]
    stack_box = pya.Box(ring.left - 1500 - STACK, gate_bar.top - STACK, ring.left - 1500, gate_bar.top)
    # CX's top plate keeps TM1.b's 1.64 um from a pad's wire that reaches the stack from the left below its top.
    width, height = size_of(layout, v, "cx")
    cx = put(row, layout, v, "XCX", "cx", stack_box.right - width, stack_box.top + 1800)
    # XRFEED hangs under the rf_in stack, so that rf_in takes no wire to the bias rows.
    feed, move, feed_top, feed_bottom = upright(layout, "XRFEED", v["rfeed_width_um"], v["rfeed_length_um"], "rf_in", "nfilter",
                                                stack_box.center().x, stack_box.bottom - 1200)
    row.place(feed.cell, move)

    # RF_IN
    row.stack(stack_box, "Metal2", "TopMetal1")
    row.box("TopMetal1", stack_box.right - 500, stack_box.bottom, pair["m1_gate"].right, stack_box.top)
    right = min(stack_box.right, cx["top"].right)
    left = min(max(min(stack_box.left, right - PAD["TopMetal1"]), cx["top"].left), right - PAD["TopMetal1"])
    row.box("TopMetal1", left, stack_box.top - 500, right, cx["top"].bottom + 500)
    stack_x, centre = stack_box.center().x, feed_top.center()
    row.box("Via1", centre.x - 95, centre.y - 95, centre.x + 95, centre.y + 95)
    row.box("Metal2", stack_x - 300, centre.y - 250, stack_x + 300, stack_box.bottom + 500)

    # D1
    plate, d1 = cx["bottom"], pair["d1"]
    low = min(max(d1.bottom, plate.bottom), plate.top - 2000)
    row.box("Metal5", plate.right - 2000, min(low, d1.bottom), plate.right, max(low + 2000, d1.top))
    row.box("Metal5", plate.right - 500, d1.bottom, d1.left + 500, d1.top)

    # nfilter pad down to Metal4, where the riser from the bias rows ends
    centre = feed_bottom.center()
    row.tower(centre.x, centre.y, "Metal1", "Metal4")
    return {"nfilter": centre, "rf_in": stack_box}


def output_side(layout, row, pair, values):
    """COUT on ld, the snubber under it, CCASCODE with XRCASCODE, and vb3 from M3's gate. Returns the places that the floorplan wires."""
    v, ring, ld = values, pair["ring"], pair["ld"]
    x = ring.right + LANE
    cout = put(row, layout, v, "XCOUT", "cout", x, ld.bottom)
    width, height = size_of(layout, v, "csnubber")
    snubber = put(row, layout, v, "XCSNUBBER", "csnubber", x, cout["bottom"].bottom - CAP_GAP - height)
    width, height = size_of(layout, v, "ccascode")
    cascode = put(row, layout, v, "XCCASCODE", "ccascode", x, snubber["bottom"].bottom - CAP_GAP - height)

    # LD
    row.box("Metal5", ld.right - 500, ld.bottom, cout["bottom"].left + 500, ld.top)

    # SNUBBER
    # XRSNUBBER stands right of CSNUBBER, its ld pad under COUT's plate.
    resistor_x = snubber["bottom"].right + 2000
    if resistor_x + 1500 > cout["bottom"].right:
        need = (resistor_x + 1500 - x) / 1000
        raise LayoutError(f"XCOUT's plate is {cout['bottom'].width() / 1000:.1f} um wide, and XRSNUBBER beside XCSNUBBER "
                          f"needs {need:.1f} um of it; a COUT this small needs another place for the snubber")
    block, move, upper, lower = upright(layout, "XRSNUBBER", v["rsnubber_width_um"], v["rsnubber_length_um"], "ld", "snubber",
                                        resistor_x, cout["bottom"].bottom - 300)
    row.place(block.cell, move)
    centre = upper.center()
    row.tower(centre.x, centre.y, "Metal1", "Metal5")
    row.box("Metal5", centre.x - 350, centre.y, centre.x + 350, cout["bottom"].bottom + 500)
    centre = lower.center()
    row.tower(centre.x, centre.y, "Metal1", "TopMetal1")
    l_strap(row, "TopMetal1", centre, snubber["top"], 850)
    # The bottom plates of CSNUBBER and CCASCODE are both vss and join in Metal5.
    row.box("Metal5", x, cascode["bottom"].top - 10, x + snubber["bottom"].width(), snubber["bottom"].bottom + 10)

    # VB3
    # TopMetal1 from M3's gate stack over the ring's right side, down the lane
    # beside the snubber, and into CCASCODE's top plate.
    stack, top = pair["vb3"], cascode["top"]
    strap_right = min(top.left, snubber["top"].left, cout["top"].left) - TM1_SPACE
    strap_left = strap_right - VB3_STRAP
    if strap_left < ring.right + TM1_SPACE:
        raise LayoutError(f"the lane right of the ring is {(x - ring.right) / 1000:.1f} um, too narrow for vb3 beside the ring's TopMetal1")
    entry_top = min(top.top, stack.top)
    entry_bottom = max(top.bottom, entry_top - VB3_STRAP)
    row.box("TopMetal1", stack.left, stack.bottom, strap_right, stack.top)
    row.box("TopMetal1", strap_left, entry_bottom, strap_right, stack.top)
    row.box("TopMetal1", strap_left, entry_bottom, top.left + 500, entry_top)

    # VSS
    # CCASCODE's plate reaches the ring's Metal5 under the lane. The floorplan's
    # TopMetal1 covers the lane below the vb3 strap.
    plate = cascode["bottom"]
    tab = row.box("Metal5", ring.right - RING_BAND // 2, plate.bottom, plate.left + 500, plate.top)
    lane = pya.Box(ring.right - 500, plate.bottom, strap_right, min(pair["ring_bottom"].top, entry_bottom - TM1_SPACE))

    block, move, upper, lower = upright(layout, "XRCASCODE", v["rcascode_width_um"], v["rcascode_length_um"], "vb3", "replica",
                                        cascode["bottom"].right + 2000, cascode["top"].top - 500)
    row.place(block.cell, move)
    centre = upper.center()
    row.tower(centre.x, centre.y, "Metal1", "TopMetal1")
    l_strap(row, "TopMetal1", centre, cascode["top"], 850)
    centre = lower.center()
    row.tower(centre.x, centre.y, "Metal1", "Metal4")
    return {"replica": centre, "cascode_tab": tab, "vss_lane": lane, "cout": cout}


# DAMPED DECAP

def damped_decap(layout, row, values, resistor, top):
    """XCDECAP at the origin with XRDECAP, a resistor_block, right of it and its top at top.
    Returns the decap's bottom plate and XRDECAP's vdd pad, on Metal5."""
    decap = put(row, layout, values, "XCDECAP", "cdecap", 0, 0)
    (_, near, _), (_, far, _) = resistor.pins
    move = pya.Trans(decap["bottom"].right + DECAP_GAP - resistor.box.left, top - resistor.box.top)
    row.place(resistor.cell, move)
    near, far = move * near, move * far

    # The decap pad rises to TopMetal1 and meets the decap's top plate.
    upper = decap["top"]
    if min(near.top, upper.top) - max(near.bottom, upper.bottom) < 2000:
        raise LayoutError("XRDECAP's pad lies beside too little of XCDECAP's top plate; the bias rows are too low for it")
    row.stack(near, "Metal1", "TopMetal1")
    row.box("TopMetal1", upper.right - 500, max(near.bottom, upper.bottom), near.left + 10, min(near.top, upper.top))
    row.stack(far, "Metal1", "Metal5")
    return decap["bottom"], far
