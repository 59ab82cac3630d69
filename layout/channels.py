import pya

from blocks import SUPPLIES, sense, tap_strip
from drawing import ColumnError, LayoutError, snap, up

# BIAS ROWS
# Rows of devices with channels between them. Channel wires run along x on
# Metal2, one track for each net. Every vertical wire is Metal3 and has a place
# of its own, so that wires cross only on different layers.

TRACK_WIDTH, TRACK_SPACE = 300, 300
COLUMN_WIDTH, COLUMN_PITCH = 300, 600
# Drain nets of the reference, the mirror and the replica, which carry branch currents.
CURRENT_NETS = ("nb", "pb", "nbias", "replica")
WIDE_TRACK = 600
WIDE_COLUMN = 800  # two cuts side by side
RAIL_MARGIN = 200
STRAP_WIDTH = 800
CHANNEL_MARGIN = 600
TRACK_ORDER = ["vss", "nfilter", "nbias", sense("nbias"), "nb", sense("nb"), "pb", sense("pb"), "su", "replica"]
FACING = {"up": -1, "down": 0}


def track_width(net):
    return WIDE_TRACK if net in SUPPLIES + CURRENT_NETS else TRACK_WIDTH


def column_width(net):
    return WIDE_COLUMN if net in CURRENT_NETS else COLUMN_WIDTH


class Channel:
    def __init__(self):
        self.nets, self.tracks = [], {}

    def height(self):
        return 2 * CHANNEL_MARGIN + sum(track_width(net) for net in self.nets) + TRACK_SPACE * max(len(self.nets) - 1, 0)


def lay(blocks, mirrored, gap):
    """Blocks side by side from x = 0, with their placements. A mirrored row faces down."""
    x, placed = 0, []
    for block in blocks:
        turn = pya.Trans(pya.Trans.M0, 0, 0) if mirrored else pya.Trans()
        box = turn * block.box
        move = pya.Trans(x - box.left, 0) * turn
        placed.append((block, move))
        x += box.width() + gap
    return placed


class Router:
    """The resistor, nmos and pmos rows of the bias block, with channel k between rows k and k + 1.

    exits maps a net to the channel sides, "left" or "right", where its track
    runs on to the block's edge. wire() returns the cell, the ends of tracks
    and rails, the width and the bottom."""

    def __init__(self, drawing, resistors, nmos, pmos, gap, exits):
        self.drawing, self.exits = drawing, exits
        self.rows = [None, lay(resistors, False, gap), lay(nmos, False, gap), lay(pmos, True, gap), None]
        self.width = max(max((move * block.box).right for block, move in row) for row in self.rows if row) + 2 * CHANNEL_MARGIN
        self.channels = [Channel() for _ in range(4)]
        self.pins = []  # [net, box, row, channel]
        self.rails = []  # [net, box, row], each box raised by a stack to its net's rail
        self.straps = []  # [net, box, row], each joined in Metal1 to its net's box in the next row
        self.segments = []  # Metal3 wires and rail stacks, as (x, low, high, half width, net)
        self.users = {}  # (channel, net): [x of each column on its track]
        self.ends = {}

    def wire(self):
        self.collect_pins()
        self.choose_channels()
        self.place_rows()
        self.draw_rows()
        self.draw_straps()
        vertical = self.pin_columns() + self.channel_columns()
        self.draw_columns(vertical)
        self.draw_tracks()
        self.draw_rails()
        return self.drawing.cell, self.ends, self.width, self.bottom

    # PINS

    def collect_pins(self):
        for index, row in enumerate(self.rows):
            for block, move in row or []:
                for net, box, faces in block.pins:
                    turned = [{"up": "down", "down": "up"}[face] if move.is_mirror() else face for face in faces]
                    self.pins.append([net, move * box, index, sorted({index + FACING[face] for face in turned})])
                for net, box in block.rails:
                    self.rails.append([net, move * box, index])
                for net, box in block.straps:
                    self.straps.append([net, move * box, index])
        if not self.pins:
            raise LayoutError("the bias block has no pins")

    def choose_channels(self):
        """One channel for each pin, the one that its net uses already where it may."""
        fixed = {}
        for net, box, row, choices in self.pins:
            if len(choices) == 1:
                fixed.setdefault(net, set()).add(choices[0])
        for pin in self.pins:
            net, choices = pin[0], pin[3]
            known = [choice for choice in choices if choice in fixed.get(net, ())]
            pin[3] = (known or choices[-1:])[0]
            fixed.setdefault(net, set()).add(pin[3])

        # Substrate ties lie above channel 0 and under the nmos row, so that every
        # N+ area stays near one (LU.b). The well tie lies below channel 3 and reaches
        # the vdd rail through a stack, like the supply combs.
        fixed.setdefault("vss", set()).update((0, 2))
        for net in sorted(fixed, key=lambda name: (TRACK_ORDER.index(name) if name in TRACK_ORDER else len(TRACK_ORDER), name)):
            for index in sorted(fixed[net]):
                self.channels[index].nets.append(net)
        self.fixed = fixed
        self.exit_channels = {net: (min(fixed[net]), sides) for net, sides in self.exits.items()}

    # ROWS

    def place_rows(self):
        """y of every channel's tracks, row, tie and rail, from the upper substrate tie down."""
        row_boxes = [sum((move * block.box for block, move in row), pya.Box()) if row else None for row in self.rows]
        offsets = [0] * 5
        y = -400
        self.tie_places = {"upper": y}
        for index in range(4):
            if index == 2:
                y -= CHANNEL_MARGIN
                self.tie_places["lower"] = y - 400
                y -= 400
            top_of_channel = y
            y -= self.channels[index].height()
            cursor = top_of_channel - CHANNEL_MARGIN
            for net in self.channels[index].nets:
                self.channels[index].tracks[net] = (cursor - track_width(net), cursor)
                cursor -= track_width(net) + TRACK_SPACE
            if index + 1 < 4:
                offsets[index + 1] = y - row_boxes[index + 1].top
                y -= row_boxes[index + 1].height()
        self.tie_places["well"] = y - 400
        self.bottom = y - 400

        for index in (1, 2, 3):
            shift = pya.Trans(CHANNEL_MARGIN, offsets[index])
            self.rows[index] = [(block, shift * move) for block, move in self.rows[index]]
        for item in self.pins + self.rails + self.straps:
            item[1] = pya.Trans(CHANNEL_MARGIN, offsets[item[2]]) * item[1]

    def draw_rows(self):
        drawing = self.drawing
        for row in self.rows[1:4]:
            for block, move in row:
                drawing.place(block.cell, move)
        self.upper_tie = tap_strip(drawing, 0, self.tie_places["upper"], self.width, True)
        well = sum((move * block.box for block, move in self.rows[3]), pya.Box())
        well_tie = tap_strip(drawing, well.left - 400, self.tie_places["well"], well.right + 400, False)
        drawing.box("NWell", well.left - 1000, self.bottom - 600, well.right + 1000, well.top + 600)
        self.pins.append(["vss", self.upper_tie, 0, 0])
        self.pins.append(["vss", tap_strip(drawing, 0, self.tie_places["lower"], self.width, True), 2, 2])
        self.rails.append(["vdd", well_tie, 4])
        self.segments = [(box.center().x, box.bottom, box.top, box.width() // 2, net) for net, box, _ in self.rails]

    # STRAPS
    # A strap is Metal1 straight across a channel, where the two boxes of its net
    # lie one above the other. It keeps a current-carrying net out of the tracks
    # and their cuts. No channel wire uses Metal1, so the strap crosses them all.

    def draw_straps(self):
        nets = {}
        for net, box, row in self.straps:
            nets.setdefault(net, []).append((row, box))
        for net, ends in sorted(nets.items()):
            rows = sorted(row for row, _ in ends)
            if len(ends) != 2 or rows[1] != rows[0] + 1:
                raise LayoutError(f"bias block: the strap {net} needs one box in each of two neighbouring rows, not rows {rows}")
            (_, upper), (_, lower) = sorted(ends, key=lambda end: end[0])
            left, right = max(upper.left, lower.left), min(upper.right, lower.right)
            if right - left < STRAP_WIDTH:
                raise LayoutError(f"bias block: the boxes of the strap {net} overlap by {max(right - left, 0)} nm along x, less than {STRAP_WIDTH} nm")
            self.drawing.box("Metal1", left, lower.bottom, right, upper.top)

    # COLUMNS
    # Every Metal3 wire is a segment. The stacks of the rails are segments too, so
    # that no column crosses them. Two wires of one net and width may overlap on
    # the same x, where their cuts coincide.

    def free(self, x, low, high, half, net):
        for other_x, other_low, other_high, other_half, other_net in self.segments:
            if abs(other_x - x) < half + other_half + TRACK_SPACE and low < other_high + TRACK_SPACE and other_low < high + TRACK_SPACE:
                if (net, x, half) == (other_net, other_x, other_half) and low < other_high and other_low < high:
                    continue
                return False
        return True

    def column(self, net, low, high, left, right, prefer):
        half = column_width(net) // 2
        start = up(left)
        candidates = sorted({*range(start, right + 1, 50), min(max(snap(prefer), start), right)}, key=lambda x: (abs(x - prefer), x))
        for x in candidates:
            if x >= start and self.free(x, low, high, half, net):
                self.segments.append((x, low, high, half, net))
                return x
        blocking = [segment for segment in self.segments if abs(segment[0] - prefer) < COLUMN_PITCH + right - left]
        raise ColumnError(f"bias block: no place for a Metal3 wire of {net} between x {left} and {right} nm, y {low} to {high}; near it {blocking[:4]}")

    def pin_columns(self):
        """A column from each pin to its track. Returns them as (x, low, high, net, [via y], pin box)."""
        vertical = []
        self.pins.sort(key=lambda pin: (pin[1].width(), pin[1].left))
        for net, box, row, index in self.pins:
            low_track, high_track = self.channels[index].tracks[net]
            track_y = (low_track + high_track) // 2
            centre_y = box.center().y
            low, high = min(centre_y - 250, track_y - 150), max(centre_y + 250, track_y + 150)
            half = column_width(net) // 2
            x = self.column(net, low, high, box.left + half, box.right - half, box.center().x)
            self.users.setdefault((index, net), []).append(x)
            vertical.append((x, min(centre_y, track_y) - 150, max(centre_y, track_y) + 150, net, [track_y], box))
        return vertical

    def channel_columns(self):
        """A column between each pair of tracks of one net in neighbouring channels."""
        vertical = []
        for net in self.fixed:
            indices = sorted(self.fixed[net])
            xs = [x for (index, name), found in self.users.items() if name == net for x in found]
            half = column_width(net) // 2
            for upper, lower in zip(indices, indices[1:]):
                top_y = sum(self.channels[upper].tracks[net]) // 2
                bottom_y = sum(self.channels[lower].tracks[net]) // 2
                prefer = sum(xs) // len(xs)
                x = self.column(net, bottom_y - 150, top_y + 150, CHANNEL_MARGIN // 2 + half, self.width - CHANNEL_MARGIN // 2 - half, prefer)
                self.users.setdefault((upper, net), []).append(x)
                self.users.setdefault((lower, net), []).append(x)
                vertical.append((x, bottom_y - 150, top_y + 150, net, [top_y, bottom_y], None))
        return vertical

    # WIRES
    # A wide column takes two cuts side by side at each end. A column on the upper
    # tie takes none there, since the tie's stack to the rail gives it Metal3.

    def draw_columns(self, vertical):
        drawing = self.drawing
        for x, low, high, net, vias, box in vertical:
            half = column_width(net) // 2
            drawing.box("Metal3", x - half, low, x + half, high)
            for via_y in vias:
                drawing.cuts("Via2", pya.Box(x - half, via_y - 150, x + half, via_y + 150), 190, 290, 50)
            if box is not None and box != self.upper_tie:
                centre_y = box.center().y
                pad = drawing.box("Metal2", x - half, centre_y - 250, x + half, centre_y + 250)
                drawing.cuts("Via1", pya.Box(pad.left, max(pad.bottom, box.bottom), pad.right, min(pad.top, box.top)), 190, 290, 50)
                drawing.cuts("Via2", pad, 190, 290, 50)

    def draw_tracks(self):
        """Each track from its first to its last column, or on to the block's edge at an exit."""
        for (index, net), xs in self.users.items():
            low_track, high_track = self.channels[index].tracks[net]
            middle, width = (low_track + high_track) // 2, high_track - low_track
            half = column_width(net) // 2
            left, right = min(xs) - half, max(xs) + half
            if right - left < 600:
                left, right = (left + right) // 2 - 300, (left + right) // 2 + 300
            exit_channel, sides = self.exit_channels.get(net, (None, ()))
            if exit_channel == index:
                if "left" in sides:
                    left = 0
                    self.ends[net, "left"] = (0, middle, width)
                if "right" in sides:
                    right = self.width
                    self.ends[net, "right"] = (self.width, middle, width)
            self.drawing.box("Metal2", left, low_track, right, high_track)
            self.ends.setdefault((net, "track"), (left, middle, width))
        missing = [f"{net} on the {side}" for net, sides in self.exits.items() for side in sides if (net, side) not in self.ends]
        if missing:
            raise LayoutError(f"bias block: no track reaches {', '.join(missing)}")

    # RAILS
    # Each supply comb, the source resistors' vss pads, the upper substrate tie and
    # the well tie rise on cut arrays to a rail of Metal4 and Metal5 that spans the
    # block over all of them. The rails, not the Metal2 tracks, carry the bias
    # currents to the decap. The upper substrate tie is a pin of channel 0 too, so
    # it joins the rails only after the columns.

    def draw_rails(self):
        self.rails.append(["vss", self.upper_tie, 0])
        for net in SUPPLIES:
            boxes = [box for name, box, _ in self.rails if name == net]
            for box in boxes:
                self.drawing.stack(box, "Metal1", "Metal4")
            band = pya.Box(0, min(box.bottom for box in boxes) - RAIL_MARGIN, self.width, max(box.top for box in boxes) + RAIL_MARGIN)
            self.drawing.stack(band, "Metal4", "Metal5")
            self.ends[net, "rail"] = band
