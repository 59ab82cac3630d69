import math
import os
import sys
import tempfile

import pya

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sizing_reader  # noqa: E402
from sizing_reader import SizingError, number  # noqa: E402

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
}
LABEL_PURPOSE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# Cuts from each metal to the next one up, as layer, size, least space and margin to both metals.
# Via spaces are those of arrays of more than three rows (V1.b1), so that any array is legal.
CUTS = {
    "Metal1": ("Via1", 190, 290, 50),
    "Metal2": ("Via2", 190, 290, 50),
    "Metal3": ("Via3", 190, 290, 50),
    "Metal4": ("Via4", 190, 290, 50),
    "Metal5": ("TopVia1", 420, 420, 420),
}
CONTACT, CONTACT_SPACE = 160, 200
# least metal pad around one cut
PAD = {"Metal1": 300, "Metal2": 400, "Metal3": 400, "Metal4": 400, "Metal5": 700, "TopMetal1": 1700}

GRID = 5
PCELL_LIBRARY = "SG13_dev"


class LayoutError(Exception):
    pass


class ColumnError(LayoutError):
    pass


def nm(microns):
    return int(round(microns * 1000))


def snap(value):
    return int(round(value / GRID)) * GRID


def up(value, step=GRID):
    return int(math.ceil(value / step)) * step


# DRAWING

class Drawing:
    """A cell and the shapes drawn into it, in nm."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, LABEL_PURPOSE if purpose == "label" else datatype)

    def box(self, name, left, bottom, right, top):
        if right - left <= 0 or top - bottom <= 0:
            raise LayoutError(f"empty {name} box in {self.cell.name}: {left} {bottom} {right} {top}")
        shape = pya.Box(snap(left), snap(bottom), snap(right), snap(top))
        self.cell.shapes(self.layer(name)).insert(shape)
        return shape

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layer(metal, "label")).insert(pya.Text(text, pya.Trans(snap(x), snap(y))))

    def cuts(self, name, box, size, space, margin_x, margin_y=None):
        """A centred array of square cuts inside box, kept margin from its sides."""
        margin_y = margin_x if margin_y is None else margin_y
        pitch = size + space
        columns = (box.width() - 2 * margin_x + space) // pitch
        rows = (box.height() - 2 * margin_y + space) // pitch
        if columns < 1 or rows < 1:
            raise LayoutError(f"no room for a {name} cut in {box} of {self.cell.name}")
        left = snap(box.left + (box.width() - (columns * pitch - space)) / 2)
        bottom = snap(box.bottom + (box.height() - (rows * pitch - space)) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.cell.shapes(self.layer(name)).insert(pya.Box(x, y, x + size, y + size))

    def stack(self, box, bottom, top):
        """Metal box on every layer from bottom to top, with cut arrays between them."""
        low, high = METALS.index(bottom), METALS.index(top)
        for index in range(low, high + 1):
            self.box(METALS[index], box.left, box.bottom, box.right, box.top)
        for index in range(low, high):
            cut, size, space, margin = CUTS[METALS[index]]
            self.cuts(cut, box, size, space, margin)

    def tower(self, x, y, bottom, top):
        """A single cut on each layer from bottom to top, each metal no larger than its pad."""
        low, high = METALS.index(bottom), METALS.index(top)
        for index in range(low, high + 1):
            half = PAD[METALS[index]] // 2
            if METALS[index] in ("Metal2", "Metal3", "Metal4") and index in (low, high):
                half_x, half_y = 150, 250  # ends of a tower on a 0.3 um wire, 0.15 um2 for M2.d
            else:
                half_x = half_y = half
            self.box(METALS[index], x - half_x, y - half_y, x + half_x, y + half_y)
        for index in range(low, high):
            cut, size, _, _ = CUTS[METALS[index]]
            self.box(cut, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)

    def place(self, child, transformation):
        self.cell.insert(pya.CellInstArray(child.cell_index(), transformation))


def region_of(cell, layout, name):
    number, datatype = LAYERS[name]
    return pya.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))


def pcell(layout, name, parameters):
    cell = layout.create_cell(name, PCELL_LIBRARY, parameters)
    if cell is None:
        raise LayoutError(f"the kit's library {PCELL_LIBRARY} has no PCell {name}; is KLAYOUT_PATH set to the kit's klayout folder?")
    return cell


def micron_text(value):
    return number(value) + "u"


# DEVICE BLOCKS
# A block is a cell with its pins. Each pin is a net, a Metal1 box and the
# channels that may wire it, "up", "down" or both. A block's rails are Metal1
# boxes of a supply that a stack of cuts joins to the rail above the row.

class Block:
    def __init__(self, name, cell, pins, rails=(), top_comb=None):
        self.name, self.cell, self.pins = name, cell, pins
        self.rails, self.top_comb = list(rails), top_comb

    @property
    def box(self):
        return self.cell.bbox()


def mos_block(layout, name, kind, finger_width, length, fingers, top_net, bottom_net, gate_net, top="pin", kelvin=True):
    """A transistor whose even strips join a comb above it and odd ones a comb below; its gate pad lies low on the left.

    The top comb is a pin of the channels ("pin"), a supply comb that a stack ties
    to a rail ("rail"), or a wire that the caller joins itself ("local"). A diode
    without kelvin has no sense pin, for a gate that no mirror shares."""
    device = pcell(layout, kind, {"w": micron_text(finger_width * fingers), "l": micron_text(length), "ng": str(fingers)})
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


def resistor_block(layout, name, width, length, left_net, right_net, extension=400):
    """A straight rppd laid along x, its end pads lengthened outwards in Metal1."""
    device = pcell(layout, "rppd", {"w": micron_text(width), "l": micron_text(length), "b": "0"})
    drawing = Drawing(layout, f"{name}_wired")
    drawing.place(device, pya.Trans(pya.Trans.R90, 0, 0))
    pads = sorted((shape.bbox() for shape in region_of(drawing.cell, layout, "Metal1").merged().each()), key=lambda box: box.left)
    if len(pads) != 2:
        raise LayoutError(f"{name}: the rppd PCell drew {len(pads)} Metal1 pads, not 2")
    left = drawing.box("Metal1", pads[0].left - extension, pads[0].bottom, pads[0].right, pads[0].top)
    right = drawing.box("Metal1", pads[1].left, pads[1].bottom, pads[1].right + extension, pads[1].top)
    return Block(name, drawing.cell, [(left_net, left, ("up", "down")), (right_net, right, ("up", "down"))])


def degenerated_block(layout, mirror, resistor):
    """A transistor with its source resistor beside its source comb, so that the
    source net stays a short wide wire inside the block (XMN2 with XRREF, XM3R with XRREPLICA)."""
    name = f"{mirror.name}_{resistor.name}"
    drawing = Drawing(layout, name)
    drawing.place(mirror.cell, pya.Trans())
    comb = mirror.top_comb
    (_, near_pad, _), (far_net, far_pad, _) = resistor.pins

    # The resistor's implant keeps 1 um from the transistor's Activ.
    implant = region_of(resistor.cell, layout, "pSD").bbox()
    active = region_of(mirror.cell, layout, "Activ").bbox()
    move = pya.Trans(active.right + 1000 - implant.left, comb.center().y - near_pad.center().y)
    drawing.place(resistor.cell, move)
    near, far = move * near_pad, move * far_pad

    # SOURCE
    # Metal1 and Metal2 in parallel from the comb to the pad, with their own cut arrays.
    for metal in ("Metal1", "Metal2"):
        drawing.box(metal, comb.left, comb.bottom, near.left + 10, comb.top)
    drawing.cuts("Via1", pya.Box(comb.left, comb.bottom, near.left - 100, comb.top), 190, 290, 50)
    drawing.stack(near, "Metal1", "Metal2")
    return Block(name, drawing.cell, mirror.pins, [(far_net, far)], comb)


def tap_strip(drawing, left, bottom, right, substrate):
    """A row of contacts on Activ, on pSD for a substrate tie. Returns its Metal1 box."""
    active = drawing.box("Activ", left, bottom, right, bottom + 400)
    if substrate:
        drawing.box("pSD", left - 30, bottom - 30, right + 30, bottom + 430)
    drawing.cuts("Cont", active, CONTACT, CONTACT_SPACE, 120)
    return drawing.box("Metal1", left, bottom, right, bottom + 400)


# BIAS BLOCK
# Rows of devices with channels between them. Channel wires run along x on
# Metal2, one track for each net. Every vertical wire is Metal3 and has a place
# of its own, so that wires cross only on different layers.

TRACK_WIDTH, TRACK_SPACE = 300, 300
COLUMN_WIDTH, COLUMN_PITCH = 300, 600
SUPPLIES = ("vss", "vdd")
# Drain nets of the reference and the mirror, which carry its branch currents.
CURRENT_NETS = ("nb", "pb", "nbias", "replica")
WIDE_TRACK = 600
WIDE_COLUMN = 800  # two cuts side by side
WIDE_COMB, WIDE_COMB_LENGTH = 800, 1700  # two rows of three cuts at least
RAIL_MARGIN = 200
CHANNEL_MARGIN = 600
ITEM_GAPS = (1200, 2000, 3200, 4800)


class Channel:
    def __init__(self):
        self.nets, self.tracks = [], {}


def bias_devices(layout, values):
    """The constant-gm reference, start-up, mirror with trim, and the bias resistors."""
    v = values
    nmos, pmos = [], []

    def block(kind, name, width, length, fingers, top, bottom, gate, kelvin=True):
        role = "rail" if top in SUPPLIES else "local" if top in ("nr", "nreplica") else "pin"
        return mos_block(layout, name, kind, width, length, fingers, top, bottom, gate, role, kelvin)

    def n(*arguments):
        nmos.append(block("nmos", *arguments))

    def p(*arguments):
        pmos.append(block("pmos", *arguments))

    # DEVICES
    # The top comb faces away from the channel that the nmos and pmos rows share,
    # so it takes the source where that is a supply. Each mirror gate is on the
    # sense net of its diode, XMN1, XMP2 or XM2.
    n("XMN1", v["ref_n_finger_width_um"], v["ref_n_length_um"], v["ref_n1_fingers"], "vss", "nb", "nb")
    mirror = block("nmos", "XMN2", v["ref_n_finger_width_um"], v["ref_n_length_um"], v["ref_n2_fingers"], "nr", "pb", sense("nb"))
    resistor = resistor_block(layout, "XRREF", v["ref_r_width_um"], v["ref_r_length_um"], "nr", "vss", extension=1000)
    nmos.append(degenerated_block(layout, mirror, resistor))
    n("XMS1", v["start_inject_width_um"], v["start_inject_length_um"], 1, "nb", "pb", "su")
    n("XMS3", v["start_sense_width_um"], v["start_sense_length_um"], 1, "vss", "su", sense("nb"))
    n("XM2", v["m2_finger_width_um"], v["m2_length_um"], v["m2_fingers"], "vss", "nbias", "nbias")
    for bit in range(3):
        weight = 1 << bit
        n(f"XMT{bit}", v["m2_finger_width_um"], v["m2_length_um"], weight * v["trim_unit_fingers"], "vss", f"seg{bit}", sense("nbias"))
        n(f"XSW{bit}", v["switch_width_um"], v["switch_length_um"], weight, "nbias", f"seg{bit}", f"trim[{bit}]")
    replica = block("nmos", "XM3R", v["replica_n_finger_width_um"], v["replica_n_length_um"], v["replica_n_fingers"],
                    "nreplica", "replica", "replica", kelvin=False)
    resistor = resistor_block(layout, "XRREPLICA", v["replica_r_width_um"], v["replica_r_length_um"], "nreplica", "vss", extension=1000)
    nmos.append(degenerated_block(layout, replica, resistor))
    p("XMP1", v["ref_p_finger_width_um"], v["ref_p_length_um"], v["ref_p_fingers"], "vdd", "nb", sense("pb"))
    p("XMP2", v["ref_p_finger_width_um"], v["ref_p_length_um"], v["ref_p_fingers"], "vdd", "pb", "pb")
    p("XMP3", v["ref_p_finger_width_um"], v["ref_p_length_um"], v["ref_out_fingers"], "vdd", "nbias", sense("pb"))
    p("XMS2", v["start_pullup_width_um"], v["start_pullup_length_um"], 1, "vdd", "su", "vss")
    p("XMP4", v["replica_p_finger_width_um"], v["replica_p_length_um"], v["replica_p_fingers"], "vdd", "replica", sense("pb"))
    resistors = [resistor_block(layout, "XRFILTER", v["rfilter_width_um"], v["rfilter_length_um"], "nfilter", sense("nbias"))]
    return nmos, pmos, resistors


def bias_block(layout, values):
    """The bias rows, wired with the narrowest spacing of devices that leaves every wire a place."""
    devices = bias_devices(layout, values)
    for gap in ITEM_GAPS:
        drawing = Drawing(layout, "bias")
        try:
            return bias_wiring(drawing, *devices, gap)
        except ColumnError as error:
            layout.delete_cell(drawing.cell.cell_index())
            failure = error
    raise failure


def bias_wiring(drawing, nmos, pmos, resistors, gap):
    # ROWS
    # Each row holds its blocks with their placements. The pmos row is mirrored
    # so that its gates face the nmos row.
    def lay(blocks, mirrored):
        x, placed = 0, []
        for block in blocks:
            turn = pya.Trans(pya.Trans.M0, 0, 0) if mirrored else pya.Trans()
            box = turn * block.box
            move = pya.Trans(x - box.left, 0) * turn
            placed.append((block, move))
            x += box.width() + gap
        return placed

    rows = [None, lay(resistors, False), lay(nmos, False), lay(pmos, True), None]
    width = max(max((move * block.box).right for block, move in row) for row in rows if row) + 2 * CHANNEL_MARGIN

    # PINS
    # Channel k runs between rows k and k + 1.
    facing = {"up": -1, "down": 0}
    placed_pins = []  # [net, box, row, choices]
    rails = []  # [net, box, row], each box raised by a stack to its net's rail
    for index, row in enumerate(rows):
        for block, move in row or []:
            for net, box, faces in block.pins:
                turned = [{"up": "down", "down": "up"}[face] if move.is_mirror() else face for face in faces]
                placed_pins.append([net, move * box, index, sorted({index + facing[face] for face in turned})])
            for net, box in block.rails:
                rails.append([net, move * box, index])
    if not placed_pins:
        raise LayoutError("the bias block has no pins")

    channels = [Channel() for _ in range(4)]
    fixed = {}
    for net, box, row, choices in placed_pins:
        if len(choices) == 1:
            fixed.setdefault(net, set()).add(choices[0])
    for pin in placed_pins:
        net, choices = pin[0], pin[3]
        known = [choice for choice in choices if choice in fixed.get(net, ())]
        pin[3] = (known or choices[-1:])[0]
        fixed.setdefault(net, set()).add(pin[3])

    # Substrate ties lie above channel 0 and under the nmos row, so that every
    # N+ area stays near one (LU.b). The well tie lies below channel 3 and reaches
    # the vdd rail through a stack, like the supply combs.
    fixed.setdefault("vss", set()).update((0, 2))
    exits = {"vss": (0, ("right",)), "nfilter": (min(fixed["nfilter"]), ("left", "right")), "replica": (min(fixed["replica"]), ("right",))}

    # TRACKS
    order = ["vss", "nfilter", "nbias", sense("nbias"), "nb", sense("nb"), "pb", sense("pb"), "su", "replica"]
    for net in sorted(fixed, key=lambda name: (order.index(name) if name in order else len(order), name)):
        for index in sorted(fixed[net]):
            channels[index].nets.append(net)

    def track_width(net):
        return WIDE_TRACK if net in SUPPLIES + CURRENT_NETS else TRACK_WIDTH

    def column_width(net):
        return WIDE_COLUMN if net in CURRENT_NETS else COLUMN_WIDTH

    def channel_height(channel):
        return 2 * CHANNEL_MARGIN + sum(track_width(net) for net in channel.nets) + TRACK_SPACE * max(len(channel.nets) - 1, 0)

    # Y PLACES
    row_boxes = []
    for row in rows:
        row_boxes.append(sum((move * block.box for block, move in row), pya.Box()) if row else None)
    y = 0
    offsets = [0] * 5
    tap_boxes = {}
    # substrate tie above channel 0
    y -= 400
    tap_boxes["vss"] = (y, y + 400)
    for index in range(4):
        if index == 2:
            y -= CHANNEL_MARGIN
            tap_boxes["vss", 2] = (y - 400, y)
            y -= 400
        top_of_channel = y
        y -= channel_height(channels[index])
        cursor = top_of_channel - CHANNEL_MARGIN
        for net in channels[index].nets:
            channels[index].tracks[net] = (cursor - track_width(net), cursor)
            cursor -= track_width(net) + TRACK_SPACE
        row = index + 1
        if row < 4:
            box = row_boxes[row]
            offsets[row] = y - box.top
            y -= box.height()
    tap_boxes["vdd"] = (y - 400, y)
    bottom = y - 400

    # rows into place
    for row_index in (1, 2, 3):
        shift = pya.Trans(CHANNEL_MARGIN, offsets[row_index])
        rows[row_index] = [(block, shift * move) for block, move in rows[row_index]]
    for item in placed_pins + rails:
        item[1] = pya.Trans(CHANNEL_MARGIN, offsets[item[2]]) * item[1]

    # DRAW ROWS AND TAPS
    for row in rows[1:4]:
        for block, move in row:
            drawing.place(block.cell, move)
    vss_tap = tap_strip(drawing, 0, tap_boxes["vss"][0], width, True)
    well = sum((move * block.box for block, move in rows[3]), pya.Box())
    vdd_tap = tap_strip(drawing, well.left - 400, tap_boxes["vdd"][0], well.right + 400, False)
    drawing.box("NWell", well.left - 1000, bottom - 600, well.right + 1000, well.top + 600)
    placed_pins.append(["vss", vss_tap, 0, 0])
    placed_pins.append(["vss", tap_strip(drawing, 0, tap_boxes["vss", 2][0], width, True), 2, 2])
    rails.append(["vdd", vdd_tap, 4])

    # COLUMNS
    # Every Metal3 wire is a segment (x, low, high, half width, net). The stacks of
    # the rails are segments too, so that no column crosses them. Two wires of one
    # net and width may overlap on the same x, where their cuts coincide.
    segments = [(box.center().x, box.bottom, box.top, box.width() // 2, net) for net, box, _ in rails]

    def free(x, low, high, half, net):
        for other_x, other_low, other_high, other_half, other_net in segments:
            if abs(other_x - x) < half + other_half + TRACK_SPACE and low < other_high + TRACK_SPACE and other_low < high + TRACK_SPACE:
                if (net, x, half) == (other_net, other_x, other_half) and low < other_high and other_low < high:
                    continue
                return False
        return True

    def column(net, low, high, left, right, prefer):
        half = column_width(net) // 2
        start = up(left)
        candidates = sorted({*range(start, right + 1, 50), min(max(snap(prefer), start), right)}, key=lambda x: (abs(x - prefer), x))
        for x in candidates:
            if x >= start and free(x, low, high, half, net):
                segments.append((x, low, high, half, net))
                return x
        blocking = [segment for segment in segments if abs(segment[0] - prefer) < COLUMN_PITCH + right - left]
        raise ColumnError(f"bias block: no place for a Metal3 wire of {net} between x {left} and {right} nm, y {low} to {high}; near it {blocking[:4]}")

    track_users = {}  # (channel, net): [x]
    vertical = []  # (x, low, high, net, [via y], pin)
    placed_pins.sort(key=lambda pin: (pin[1].width(), pin[1].left))
    for net, box, row, channel_index in placed_pins:
        low_track, high_track = channels[channel_index].tracks[net]
        track_y = (low_track + high_track) // 2
        centre_y = box.center().y
        low, high = min(centre_y - 250, track_y - 150), max(centre_y + 250, track_y + 150)
        half = column_width(net) // 2
        x = column(net, low, high, box.left + half, box.right - half, box.center().x)
        track_users.setdefault((channel_index, net), []).append(x)
        vertical.append((x, min(centre_y, track_y) - 150, max(centre_y, track_y) + 150, net, [track_y], box))

    for net in fixed:
        indices = sorted(fixed[net])
        xs = [x for (index, name), found in track_users.items() if name == net for x in found]
        half = column_width(net) // 2
        for upper, lower in zip(indices, indices[1:]):
            top_y = sum(channels[upper].tracks[net]) // 2
            bottom_y = sum(channels[lower].tracks[net]) // 2
            prefer = sum(xs) // len(xs)
            x = column(net, bottom_y - 150, top_y + 150, CHANNEL_MARGIN // 2 + half, width - CHANNEL_MARGIN // 2 - half, prefer)
            track_users.setdefault((upper, net), []).append(x)
            track_users.setdefault((lower, net), []).append(x)
            vertical.append((x, bottom_y - 150, top_y + 150, net, [top_y, bottom_y], None))

    # DRAW WIRES
    # A wide column takes two cuts side by side at each end. A column on the upper
    # tie takes none there, since the tie's stack to the rail gives it Metal3.
    for x, low, high, net, vias, box in vertical:
        half = column_width(net) // 2
        drawing.box("Metal3", x - half, low, x + half, high)
        for via_y in vias:
            drawing.cuts("Via2", pya.Box(x - half, via_y - 150, x + half, via_y + 150), 190, 290, 50)
        if box is not None and box != vss_tap:
            centre_y = box.center().y
            pad = drawing.box("Metal2", x - half, centre_y - 250, x + half, centre_y + 250)
            drawing.cuts("Via1", pya.Box(pad.left, max(pad.bottom, box.bottom), pad.right, min(pad.top, box.top)), 190, 290, 50)
            drawing.cuts("Via2", pad, 190, 290, 50)
    ends = {}
    for (index, net), xs in track_users.items():
        low_track, high_track = channels[index].tracks[net]
        half = column_width(net) // 2
        left, right = min(xs) - half, max(xs) + half
        if right - left < 600:
            left, right = (left + right) // 2 - 300, (left + right) // 2 + 300
        exit_channel, sides = exits.get(net, (None, ()))
        if exit_channel == index:
            if "left" in sides:
                left = 0
                ends[net, "left"] = (0, (low_track + high_track) // 2, high_track - low_track)
            if "right" in sides:
                right = width
                ends[net, "right"] = (width, (low_track + high_track) // 2, high_track - low_track)
        drawing.box("Metal2", left, low_track, right, high_track)
        ends.setdefault((net, "track"), (left, (low_track + high_track) // 2, high_track - low_track))
    missing = [f"{net} on the {side}" for net, (index, sides) in exits.items() for side in sides if (net, side) not in ends]
    if missing:
        raise LayoutError(f"bias block: no track reaches {', '.join(missing)}")

    # RAILS
    # Each supply comb, XRREF's vss pad, the upper substrate tie and the well tie
    # rise on cut arrays to a rail of Metal4 and Metal5 that spans the block over
    # all of them. The rails, not
    # the Metal2 tracks, carry the bias currents to the decap. The upper substrate
    # tie is a pin of channel 0 too, so it joins the rails only after the columns.
    rails.append(["vss", vss_tap, 0])
    for net in SUPPLIES:
        boxes = [box for name, box, _ in rails if name == net]
        for box in boxes:
            drawing.stack(box, "Metal1", "Metal4")
        band = pya.Box(0, min(box.bottom for box in boxes) - RAIL_MARGIN, width, max(box.top for box in boxes) + RAIL_MARGIN)
        drawing.stack(band, "Metal4", "Metal5")
        ends[net, "rail"] = band
    return drawing.cell, ends, width, bottom


# RF DEVICES
# M1 and M3 in instances of up to 16 fingers side by side. Drains rise on Metal2
# and Metal3 to a bus above, sources fall on Metal3 across the gate bar to a bus
# below, and the gate bar (poly, Metal1 and Metal2) runs under the fingers. M3
# stands on M1, so that M1's drain bus is M3's source bus, d1.

RF_FINGERS_PER_INSTANCE = 16
RF_INSTANCE_GAP = 800
RF_BUS = 3000
RING_WIDTH = 400
RING_CLEARANCE = 1000


def rf_row(layout, name, fingers, finger_width, length):
    """The instances, strips and gate bar of one RF device, with its buses left to the caller."""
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
    gate_top, gate_bottom = -260, -1160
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
    poly_bar = pya.Box(min(box.left for box in poly), gate_bottom - 20, max(box.right for box in poly), -180)
    drawing.box("GatPoly", poly_bar.left, poly_bar.bottom, poly_bar.right, poly_bar.top)
    drawing.cuts("Cont", pya.Box(poly_bar.left + 70, gate_bottom + 50, poly_bar.right - 70, gate_top - 50), CONTACT, CONTACT_SPACE, 0)
    drawing.box("Metal1", poly_bar.left, gate_bottom, poly_bar.right, gate_top)
    gate_metal2 = drawing.box("Metal2", poly_bar.left, gate_bottom, poly_bar.right, -300)
    drawing.cuts("Via1", gate_metal2, 190, 290, 50)
    return {
        "cell": drawing.cell, "left": left, "right": right, "gate_bar": gate_metal2,
        "drain": pya.Box(left, drain_bottom, right, drain_top), "source": pya.Box(left, source_bottom, right, source_top),
    }


def cascode_pair(layout, values):
    """M1 with M3 centred on it, the buses src, d1 and ld, and a substrate ring round both."""
    v = values
    m1 = rf_row(layout, "m1", v["m1_fingers"], v["m1_finger_width_um"], v["m1_length_um"])
    m3 = rf_row(layout, "m3", v["m3_fingers"], v["m3_finger_width_um"], v["m3_length_um"])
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

    # SUBSTRATE RING
    inner = drawing.cell.bbox().enlarged(RING_CLEARANCE, RING_CLEARANCE)
    ring = [pya.Box(inner.left - RING_WIDTH, inner.bottom - RING_WIDTH, inner.right + RING_WIDTH, inner.bottom),
            pya.Box(inner.left - RING_WIDTH, inner.top, inner.right + RING_WIDTH, inner.top + RING_WIDTH),
            pya.Box(inner.left - RING_WIDTH, inner.bottom, inner.left, inner.top),
            pya.Box(inner.right, inner.bottom, inner.right + RING_WIDTH, inner.top)]
    for side in ring:
        drawing.box("Activ", side.left, side.bottom, side.right, side.top)
        drawing.box("pSD", side.left - 30, side.bottom - 30, side.right + 30, side.top + 30)
        drawing.box("Metal1", side.left, side.bottom, side.right, side.top)
    for side in ring[:2]:
        drawing.cuts("Cont", side.enlarged(-120, 0), CONTACT, CONTACT_SPACE, 0, 120)
    for side in ring[2:]:
        drawing.cuts("Cont", side.enlarged(0, -300), CONTACT, CONTACT_SPACE, 120, 0)
    return {
        "cell": drawing.cell, "d1": d1, "ld": m3_drain, "source": m1["source"], "ring": inner.enlarged(RING_WIDTH, RING_WIDTH),
        "ring_bottom": ring[0], "gate_bar": m1["gate_bar"], "cascode_gate_bar": lift * m3["gate_bar"], "inner": inner,
    }


# CAPACITORS

def capacitor(layout, name, width, length):
    cell = pcell(layout, "cmim", {"w": micron_text(width), "l": micron_text(length)})
    mim = region_of(cell, layout, "MIM").bbox()
    plate = region_of(cell, layout, "Metal5").bbox()
    top = region_of(cell, layout, "TopMetal1").bbox()
    return {"name": name, "cell": cell, "mim": mim, "bottom": plate, "top": top}


def placed(cap, x, y):
    """The capacitor's boxes with its Metal5 plate's lower left corner at (x, y)."""
    move = pya.Trans(x - cap["bottom"].left, y - cap["bottom"].bottom)
    return dict(cap, move=move, mim=move * cap["mim"], bottom=move * cap["bottom"], top=move * cap["top"])


def put(drawing, layout, values, name, key, x, y):
    """XC<name> from the sizing keys <key>_width_um and <key>_length_um, drawn with its plate's lower left corner at (x, y)."""
    cap = placed(capacitor(layout, name, values[f"{key}_width_um"], values[f"{key}_length_um"]), x, y)
    drawing.place(cap["cell"], cap["move"])
    return cap


def size_of(layout, values, key):
    """Width and height of the Metal5 plate of a capacitor of the sizing key."""
    plate = capacitor(layout, "size", values[f"{key}_width_um"], values[f"{key}_length_um"])["bottom"]
    return plate.width(), plate.height()


def upright(layout, name, width, length, top_net, bottom_net, x, top):
    """An rppd along y, its pad centres at x, its upper pad's top at top. Returns the block, its move and both pads."""
    block = resistor_block(layout, name, width, length, top_net, bottom_net)
    turn = pya.Trans(pya.Trans.R270, 0, 0)
    upper, lower = (turn * box for _, box, _ in block.pins)
    move = pya.Trans(x - upper.center().x, top - upper.top) * turn
    upper, lower = (move * box for _, box, _ in block.pins)
    return block, move, upper, lower


def l_strap(drawing, metal, point, plate, half):
    """A wire of width 2 half from point, first along y until it lies inside plate, then along x into it."""
    y = min(max(point.y, plate.bottom + half), plate.top - half)
    drawing.box(metal, point.x - half, min(point.y, y) - half, point.x + half, max(point.y, y) + half)
    if point.x < plate.left:
        drawing.box(metal, point.x - half, y - half, plate.left + 500, y + half)
    else:
        drawing.box(metal, plate.right - 500, y - half, point.x + half, y + half)


# SIGNAL ROW
# From the left, CIN, the g1 stack with CX above it and XRFEED below it, M3 on M1
# in their substrate ring, and a column of COUT, the snubber and CCASCODE with
# XRCASCODE beside it.

SIDE_GAP = 8000
RISER = 600
STACK = 3000
LANE = 4000  # between the ring and the capacitor column, for the vb3 tower
CAP_GAP = 2000


def input_side(layout, row, pair, values):
    """CIN, CX, the g1 stack and XRFEED left of the ring. Returns XRFEED's nfilter pad and CIN."""
    v, ring, gate_bar = values, pair["ring"], pair["gate_bar"]
    stack_box = pya.Box(ring.left - 1500 - STACK, gate_bar.top - STACK, ring.left - 1500, gate_bar.top)
    # CX's top plate keeps TM1.b's 1.64 um from the strap to CIN, which ends level with the stack's top.
    width, height = size_of(layout, v, "cx")
    cx = put(row, layout, v, "XCX", "cx", stack_box.right - width, stack_box.top + 1800)
    width, height = size_of(layout, v, "cin")
    cin_left = min(stack_box.left, cx["bottom"].left) - 1500 - width
    cin = put(row, layout, v, "XCIN", "cin", cin_left, stack_box.center().y - height // 2)
    # XRFEED hangs under the g1 stack, so that g1 takes no wire to the bias rows.
    feed, move, feed_top, feed_bottom = upright(layout, "XRFEED", v["rfeed_width_um"], v["rfeed_length_um"], "g1", "nfilter",
                                                stack_box.center().x, stack_box.bottom - 1200)
    row.place(feed.cell, move)

    # G1
    row.stack(stack_box, "Metal2", "TopMetal1")
    row.box("Metal2", stack_box.right - 500, gate_bar.bottom, gate_bar.left + 500, gate_bar.top)
    right = min(stack_box.right, cx["top"].right)
    left = max(min(stack_box.left, right - PAD["TopMetal1"]), cx["top"].left)
    row.box("TopMetal1", left, stack_box.top - 500, right, cx["top"].bottom + 500)
    strap = (max(stack_box.bottom, cin["top"].bottom), min(stack_box.top, cin["top"].top))
    row.box("TopMetal1", cin["top"].right - 500, strap[0], stack_box.left + 500, strap[1])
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
    return {"nfilter": centre, "cin": cin}


def output_side(layout, row, pair, values):
    """COUT on ld, the snubber under it, CCASCODE with XRCASCODE, and vb3 from M3's gate. Returns the places that the floorplan wires."""
    v, ring, ld, gate = values, pair["ring"], pair["ld"], pair["cascode_gate_bar"]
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
        raise LayoutError(f"XCOUT's plate ({cout['bottom'].width()} nm) is too narrow to reach XRSNUBBER beside XCSNUBBER")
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
    lane_x = ring.right + 1250
    y = gate.center().y
    row.box("Metal2", gate.right - 500, gate.bottom, lane_x + 150, gate.top)
    row.tower(lane_x, y, "Metal2", "TopMetal1")
    l_strap(row, "TopMetal1", pya.Point(lane_x, y), cascode["top"], 850)
    block, move, upper, lower = upright(layout, "XRCASCODE", v["rcascode_width_um"], v["rcascode_length_um"], "vb3", "replica",
                                        cascode["bottom"].right + 2000, cascode["top"].top - 500)
    row.place(block.cell, move)
    centre = upper.center()
    row.tower(centre.x, centre.y, "Metal1", "TopMetal1")
    l_strap(row, "TopMetal1", centre, cascode["top"], 850)
    centre = lower.center()
    row.tower(centre.x, centre.y, "Metal1", "Metal4")
    return {"replica": centre, "cascode_plate": cascode["bottom"], "cout": cout}


def signal_row(layout, values):
    row = Drawing(layout, "signal")
    pair = cascode_pair(layout, values)
    row.place(pair["cell"], pya.Trans())
    places = input_side(layout, row, pair, values)
    places.update(output_side(layout, row, pair, values))
    places.update(pair)
    places["cell"] = row.cell
    return places


# SUPPLY ROW
# From the left, the decap with XRDECAP, the bias rows and CFILTER.

DECAP_GAP = 1500
RIGHT_GAP = 7500  # three risers, nfilter, vss and replica, before CFILTER


def supply_row(layout, values):
    v = values
    row = Drawing(layout, "supply")
    bias, ends, bias_width, bias_bottom = bias_block(layout, v)
    decap = put(row, layout, v, "XCDECAP", "cdecap", 0, 0)
    resistor = resistor_block(layout, "XRDECAP", v["rdecap_width_um"], v["rdecap_length_um"], "decap", "vdd", extension=2000)
    bias_left = decap["bottom"].right + 2 * DECAP_GAP + resistor.box.width()
    bias_move = pya.Trans(bias_left, -bias_bottom)
    row.place(bias, bias_move)
    bias_right = bias_left + bias_width
    cfilter = put(row, layout, v, "XCFILTER", "cfilter", bias_right + RIGHT_GAP, 0)
    places = {"cell": row.cell, "ends": {key: bias_move * (pya.Point(value[0], value[1]) if isinstance(value, tuple) else value)
                                         for key, value in ends.items()},
              "widths": {key: value[2] for key, value in ends.items() if isinstance(value, tuple)}}

    # VSS TO THE DECAP
    # The vss rail runs on Metal5 into the decap's bottom plate.
    plate, rail = decap["bottom"], places["ends"]["vss", "rail"]
    row.box("Metal5", plate.right - 500, rail.bottom, rail.left + 10, rail.top)
    places["vss"] = pya.Point(plate.right + 1000, rail.center().y)

    # VDD THROUGH XRDECAP
    # XRDECAP lies in the gap under the vss wire and the nfilter exit. Its vdd pad
    # rises to Metal5 and meets the vdd rail, its decap pad rises to TopMetal1 and
    # meets the decap's top plate.
    nfilter = places["ends"]["nfilter", "left"]
    top = min(rail.bottom, nfilter.y - 1000) - 1500
    (_, near, _), (_, far, _) = resistor.pins
    move = pya.Trans(plate.right + DECAP_GAP - resistor.box.left, top - resistor.box.top)
    row.place(resistor.cell, move)
    near, far = move * near, move * far
    upper = decap["top"]
    if min(near.top, upper.top) - max(near.bottom, upper.bottom) < 2000:
        raise LayoutError("XRDECAP's pad lies beside too little of XCDECAP's top plate; the bias rows are too low for it")
    row.stack(near, "Metal1", "TopMetal1")
    row.box("TopMetal1", upper.right - 500, max(near.bottom, upper.bottom), near.left + 10, min(near.top, upper.top))
    row.stack(far, "Metal1", "Metal5")
    rail = places["ends"]["vdd", "rail"]
    row.box("Metal5", far.left, min(far.bottom, rail.bottom), far.right, max(far.top, rail.top))
    row.box("Metal5", far.right - 10, rail.bottom, rail.left + 10, rail.top)
    places["vdd"] = pya.Point((far.right + rail.left) // 2, rail.center().y)

    # nfilter and vss to CFILTER
    mim = cfilter["mim"]
    targets = {"vss": mim.bottom + mim.height() // 3, "nfilter": mim.bottom + 2 * mim.height() // 3}
    for net, offset, top_metal in (("nfilter", 1500, "TopMetal1"), ("vss", 3500, "Metal5")):
        point, width = places["ends"][net, "right"], places["widths"][net, "right"]
        x, target = point.x + offset, targets[net]
        row.box("Metal2", point.x - 10, point.y - width // 2, x + 300, point.y + width // 2)
        row.tower(x, point.y, "Metal2", "Metal3")
        row.box("Metal3", x - RISER // 2, min(point.y, target) - 300, x + RISER // 2, max(point.y, target) + 300)
        row.tower(x, target, "Metal3", top_metal)
        half = 850 if top_metal == "TopMetal1" else 1000
        plate = cfilter["top"] if top_metal == "TopMetal1" else cfilter["bottom"]
        row.box(top_metal, x - half, target - half, plate.left + 500, target + half)
    places["vss_riser"] = pya.Point(places["ends"]["vss", "right"].x + 3500, max(places["ends"]["vss", "right"].y, targets["vss"]))

    # replica out to its riser
    point, width = places["ends"]["replica", "right"], places["widths"]["replica", "right"]
    x = point.x + 5500
    row.box("Metal2", point.x - 10, point.y - width // 2, x + 300, point.y + width // 2)
    row.tower(x, point.y, "Metal2", "Metal3")
    places["replica"] = pya.Point(x, point.y)
    return places


# FLOORPLAN

def build(values, output):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    if pya.Library.library_by_name(PCELL_LIBRARY) is None:
        raise LayoutError(f"the kit's PCell library {PCELL_LIBRARY} is not loaded; run with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    top = Drawing(layout, "lna_core")

    # ROWS
    # The supply row's cell box sets its top; the signal row stands above the gap.
    supply = supply_row(layout, values)
    signal = signal_row(layout, values)
    top.place(supply["cell"], pya.Trans())
    gap_low = supply["cell"].bbox().top + 2000
    gap_mid, gap_high = gap_low + 1500, gap_low + 3000
    signal_box = signal["cell"].bbox()
    shift = pya.Trans(-signal_box.left, gap_high + 2500 - signal_box.bottom)
    top.place(signal["cell"], shift)
    wire_rows(top, supply, signal, shift, (gap_low, gap_mid, gap_high))

    # PORTS
    cin, cout = signal["cin"], signal["cout"]
    top.label("Metal5", "rf_in", *point_of(shift, cin["bottom"].left + 300, cin["bottom"].center().y))
    top.label("TopMetal1", "rf_out", *point_of(shift, cout["top"].center().x, cout["top"].center().y))
    for net, key in (("ld", "ld"), ("src", "source"), ("d1", "d1")):
        top.label("Metal5", net, *point_of(shift, signal[key].center().x, signal[key].center().y))
    top.label("Metal5", "vss", supply["vss"].x, supply["vss"].y)
    top.label("Metal5", "vdd", supply["vdd"].x, supply["vdd"].y)
    for bit in range(3):
        point = supply["ends"][f"trim[{bit}]", "track"]
        top.label("Metal2", f"trim[{bit}]", point.x + 150, point.y)
    write(layout, output)
    return top.cell.dbbox()


def point_of(transformation, x, y):
    point = transformation * pya.Point(x, y)
    return point.x, point.y


def wire_rows(top, supply, signal, shift, levels):
    """nfilter to XRFEED, replica to XRCASCODE, and vss to M1's ring and CCASCODE, across the gap between the rows."""
    gap_low, gap_mid, gap_high = levels

    # nfilter up to XRFEED
    point, width = supply["ends"]["nfilter", "left"], supply["widths"]["nfilter", "left"]
    riser_x = point.x - 1500
    target = shift * signal["nfilter"]
    top.box("Metal2", riser_x - 300, point.y - width // 2, point.x + 10, point.y + width // 2)
    top.box("Metal3", riser_x - RISER // 2, point.y - 300, riser_x + RISER // 2, gap_low + 300)
    top.tower(riser_x, point.y, "Metal2", "Metal3")
    top.tower(riser_x, gap_low, "Metal3", "Metal4")
    top.box("Metal4", min(riser_x, target.x) - RISER // 2, gap_low - RISER // 2, max(riser_x, target.x) + RISER // 2, gap_low + RISER // 2)
    top.box("Metal4", target.x - RISER // 2, gap_low - RISER // 2, target.x + RISER // 2, target.y + 250)

    # replica up to XRCASCODE
    point, target = supply["replica"], shift * signal["replica"]
    top.box("Metal3", point.x - RISER // 2, point.y - 300, point.x + RISER // 2, gap_mid + 300)
    top.tower(point.x, gap_mid, "Metal3", "Metal4")
    top.box("Metal4", min(point.x, target.x) - RISER // 2, gap_mid - RISER // 2, max(point.x, target.x) + RISER // 2, gap_mid + RISER // 2)
    top.box("Metal4", target.x - RISER // 2, gap_mid - RISER // 2, target.x + RISER // 2, target.y + 250)

    # vss to M1's substrate ring and CCASCODE's plate
    point = supply["vss_riser"]
    ring_bottom, plate = shift * signal["ring_bottom"], shift * signal["cascode_plate"]
    ring_x, plate_x = ring_bottom.left + 3000, plate.center().x
    top.box("Metal3", point.x - RISER // 2, point.y - 300, point.x + RISER // 2, gap_high + 300)
    top.tower(point.x, gap_high, "Metal3", "Metal5")
    low, high = min(ring_x, point.x, plate_x), max(ring_x, point.x, plate_x)
    top.box("Metal5", low - 500, gap_high - 500, high + 500, gap_high + 500)
    top.tower(ring_x, gap_high, "Metal4", "Metal5")
    top.box("Metal4", ring_x - RISER // 2, gap_high - RISER // 2, ring_x + RISER // 2, ring_bottom.top)
    top.stack(pya.Box(ring_x - 1000, ring_bottom.bottom, ring_x + 1000, ring_bottom.top), "Metal1", "Metal4")
    top.box("Metal5", plate_x - 1000, gap_high - 500, plate_x + 1000, plate.bottom + 500)


def write(layout, output):
    """The GDS to a temporary file beside the target, renamed when complete."""
    folder = os.path.dirname(os.path.abspath(output))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=".lna_core.", suffix=".gds", dir=folder)
    os.close(handle)
    try:
        layout.write(temporary)
        os.replace(temporary, output)
    except BaseException:
        os.unlink(temporary)
        raise


FINGER_KEYS = ("m1_finger_width_um", "ref_n_finger_width_um", "ref_p_finger_width_um", "start_inject_width_um",
               "start_pullup_width_um", "start_sense_width_um", "m2_finger_width_um", "switch_width_um",
               "m3_finger_width_um", "replica_p_finger_width_um", "replica_n_finger_width_um")


def check_drawable(path, values):
    """Sizes that the kit's PCells can draw: every length on the 5 nm grid, and a
    finger under 0.3 um a multiple of 10 nm, as the PCells draw no contacts otherwise."""
    for name, kind in sizing_reader.KEYS:
        if kind != "length":
            continue
        value = values[name]
        if abs(value * 200 - round(value * 200)) > 1e-6:
            raise LayoutError(f"{path}: {name} = {number(value)} is off the kit's 5 nm grid")
        if name in FINGER_KEYS and value < 0.3 and abs(value * 100 - round(value * 100)) > 1e-6:
            raise LayoutError(f"{path}: {name} = {number(value)} is a finger under 0.3 um that is no multiple of 10 nm")


def main():
    arguments = globals()
    missing = [name for name in ("sizing", "output") if not isinstance(arguments.get(name), str) or not arguments.get(name)]
    if missing:
        raise LayoutError(f"give {' and '.join(missing)} with -rd, as in klayout -zz -rd sizing=FILE -rd output=FILE.gds -r layout/lna_core.py")
    values = sizing_reader.read(arguments["sizing"])
    check_drawable(arguments["sizing"], values)
    box = build(values, arguments["output"])
    print(f"wrote {arguments['output']} from {arguments['sizing']}: {box.width():.1f} x {box.height():.1f} um")


try:
    main()
except (SizingError, LayoutError) as error:
    print(f"error: {error}", file=sys.stderr)
    raise SystemExit(1)
