import pya

from drawing import CONTACT, CONTACT_SPACE, DRAWN, Drawing, LayoutError, micron_text, pcell, region_of

WIDE_COMB, WIDE_COMB_LENGTH = 800, 1700  # two rows of three cuts at least
SUPPLIES = ("vss", "vdd")


# DEVICE BLOCKS
# A block is a cell with its pins. Each pin is a net, a Metal1 box and the
# channels that may wire it, "up", "down" or both. A block's rails are Metal1
# boxes of a supply that a stack of cuts joins to the rail above the row. A
# block's straps are Metal1 boxes that a Metal1 strap joins straight across the
# channel to the box of the same net in the next row.

class Block:
    def __init__(self, name, cell, pins, rails=(), top_comb=None, straps=()):
        self.name, self.cell, self.pins = name, cell, pins
        self.rails, self.top_comb, self.straps = list(rails), top_comb, list(straps)

    @property
    def box(self):
        return self.cell.bbox()


def mos_block(layout, name, kind, finger_width, length, fingers, top_net, bottom_net, gate_net, top="pin", kelvin=True):
    """A transistor whose even strips join a comb above it and odd ones a comb below; its gate pad lies low on the left.

    The top comb is a pin of the channels ("pin"), a supply comb that a stack ties
    to a rail ("rail"), or a wire that the caller joins itself ("local"). A diode
    without kelvin has no sense pin, for a gate that no mirror shares."""
    device = pcell(layout, kind, {"w": micron_text(finger_width * fingers), "l": micron_text(length), "ng": str(fingers)})
    DRAWN.add(name)
    drawing = Drawing(layout, f"{name}_wired")
    drawing.place(device, pya.Trans())
    active = region_of(device, layout, "Activ").bbox()
    strips = sorted((shape.bbox() for shape in region_of(device, layout, "Metal1").merged().each()), key=lambda box: box.left)
    poly = sorted((shape.bbox() for shape in region_of(device, layout, "GatPoly").merged().each()), key=lambda box: box.left)
    if len(strips) != fingers + 1 or len(poly) != fingers:
        raise LayoutError(f"{name}: the {kind} PCell drew {len(strips)} strips and {len(poly)} gates for {fingers} fingers")

    # COMBS
    # A comb that carries a supply or nr is twice the height, for two rows of cuts.
    top_strips, bottom_strips = strips[0::2], strips[1::2]
    top_height = 400 if top == "pin" else WIDE_COMB
    top_length = 1200 if top == "pin" else WIDE_COMB_LENGTH
    top_comb = pya.Box(top_strips[0].left, active.top + 300, max(top_strips[-1].right, top_strips[0].left + top_length), active.top + 300 + top_height)
    bottom_comb = pya.Box(bottom_strips[0].left, active.bottom - 850, max(bottom_strips[-1].right, bottom_strips[0].left + 1200), active.bottom - 450)
    for strip in top_strips:
        drawing.box("Metal1", strip.left, strip.top - 10, strip.right, top_comb.top)
    for strip in bottom_strips:
        drawing.box("Metal1", strip.left, bottom_comb.bottom, strip.right, strip.bottom + 10)
    drawing.box("Metal1", top_comb.left, top_comb.bottom, top_comb.right, top_comb.top)
    drawing.box("Metal1", bottom_comb.left, bottom_comb.bottom, bottom_comb.right, bottom_comb.top)

    # GATE
    poly_bottom = min(box.bottom for box in poly)
    contact = pya.Box(active.left - 460, poly_bottom - 240, active.left - 300, poly_bottom - 80)
    drawing.box("GatPoly", contact.left - 70, poly_bottom - 320, poly[-1].right, poly_bottom)
    drawing.box("Cont", contact.left, contact.bottom, contact.right, contact.top)
    gate_pad = pya.Box(contact.left - 670, contact.top + 50 - 400, contact.right + 70, contact.top + 50)
    drawing.box("Metal1", gate_pad.left, gate_pad.bottom, gate_pad.right, gate_pad.top)

    pins = [(top_net, top_comb, ("up",))] if top == "pin" else []
    rails = [(top_net, top_comb)] if top == "rail" else []
    pins.append((bottom_net, bottom_comb, ("down",)))
    if gate_net == bottom_net:
        # A diode: the gate pad joins the end of the bottom comb in Metal1, past
        # the last strip, where no drain current flows. The gate pad is a pin of
        # its own net, so the mirror gates take the diode's own gate voltage.
        drawing.box("Metal1", gate_pad.left, bottom_comb.bottom, bottom_comb.left + 10, bottom_comb.top)
        if kelvin:
            pins.append((sense(bottom_net), gate_pad, ("down",)))
    else:
        pins.append((gate_net, gate_pad, ("down",)))
    return Block(name, drawing.cell, pins, rails, top_comb)


def sense(net):
    """The net of the mirror gates that a diode on net feeds."""
    return f"{net}_sense"


def resistor_block(layout, name, width, length, left_net, right_net, extension=400, kind="rppd", pad_height=0, faces=("up", "down")):
    """A straight rppd or rsil laid along x, its end pads lengthened outwards in Metal1, and to pad_height if that is taller."""
    parameters = {"w": micron_text(width), "l": micron_text(length)}
    if kind == "rppd":
        parameters["b"] = "0"
    device = pcell(layout, kind, parameters)
    DRAWN.add(name)
    drawing = Drawing(layout, f"{name}_wired")
    drawing.place(device, pya.Trans(pya.Trans.R90, 0, 0))
    pads = sorted((shape.bbox() for shape in region_of(drawing.cell, layout, "Metal1").merged().each()), key=lambda box: box.left)
    if len(pads) != 2:
        raise LayoutError(f"{name}: the {kind} PCell drew {len(pads)} Metal1 pads, not 2")
    boxes = []
    for pad, left, right in ((pads[0], pads[0].left - extension, pads[0].right), (pads[1], pads[1].left, pads[1].right + extension)):
        middle, half = pad.center().y, max(pad.height(), pad_height) // 2
        boxes.append(drawing.box("Metal1", left, middle - half, right, middle + half))
    return Block(name, drawing.cell, [(left_net, boxes[0], faces), (right_net, boxes[1], faces)])


def degenerated_block(layout, mirror, resistor, side="right"):
    """A transistor with its source resistor beside its source comb, so that the
    source net stays a short wide wire inside the block (XMN2 with XRREF, XM3R with XRREPLICA).

    The resistor lies on the given side of the transistor, and its pad on that
    side is the pad away from the comb. That pad is a rail on a supply and a strap otherwise."""
    name = f"{mirror.name}_{resistor.name}"
    drawing = Drawing(layout, name)
    drawing.place(mirror.cell, pya.Trans())
    comb = mirror.top_comb
    (left_net, left_pad, _), (right_net, right_pad, _) = resistor.pins
    if side == "right":
        near_pad, far_net, far_pad = left_pad, right_net, right_pad
    else:
        near_pad, far_net, far_pad = right_pad, left_net, left_pad

    # The resistor's implant keeps 1 um from the transistor's Activ.
    implant = region_of(resistor.cell, layout, "pSD").bbox()
    active = region_of(mirror.cell, layout, "Activ").bbox()
    x = active.right + 1000 - implant.left if side == "right" else active.left - 1000 - implant.right
    move = pya.Trans(x, comb.center().y - near_pad.center().y)
    drawing.place(resistor.cell, move)
    near, far = move * near_pad, move * far_pad

    # SOURCE
    # Metal1 and Metal2 in parallel from the comb to the pad, with their own cut arrays.
    if side == "right":
        wire, cuts = pya.Box(comb.left, comb.bottom, near.left + 10, comb.top), pya.Box(comb.left, comb.bottom, near.left - 100, comb.top)
    else:
        wire, cuts = pya.Box(near.right - 10, comb.bottom, comb.right, comb.top), pya.Box(near.right + 100, comb.bottom, comb.right, comb.top)
    for metal in ("Metal1", "Metal2"):
        drawing.box(metal, wire.left, wire.bottom, wire.right, wire.top)
    drawing.cuts("Via1", cuts, 190, 290, 50)
    drawing.stack(near, "Metal1", "Metal2")
    if far_net in SUPPLIES:
        return Block(name, drawing.cell, mirror.pins, [(far_net, far)], comb)
    return Block(name, drawing.cell, mirror.pins, [], comb, [(far_net, far)])


def tap_strip(drawing, left, bottom, right, substrate):
    """A row of contacts on Activ, on pSD for a substrate tie. Returns its Metal1 box."""
    active = drawing.box("Activ", left, bottom, right, bottom + 400)
    if substrate:
        drawing.box("pSD", left - 30, bottom - 30, right + 30, bottom + 430)
    drawing.cuts("Cont", active, CONTACT, CONTACT_SPACE, 120)
    return drawing.box("Metal1", left, bottom, right, bottom + 400)


def upright(layout, name, width, length, top_net, bottom_net, x, top):
    """An rppd along y, its pad centres at x, its upper pad's top at top. Returns the block, its move and both pads."""
    block = resistor_block(layout, name, width, length, top_net, bottom_net)
    turn = pya.Trans(pya.Trans.R270, 0, 0)
    upper, lower = (turn * box for _, box, _ in block.pins)
    move = pya.Trans(x - upper.center().x, top - upper.top) * turn
    upper, lower = (move * box for _, box, _ in block.pins)
    return block, move, upper, lower
