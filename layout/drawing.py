import math
import os
import tempfile

import pya

from sizing_reader import number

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


# Instances of the schematic that the script has drawn, held against the netlist at the end.
DRAWN = set()


class LayoutError(Exception):
    pass


class ColumnError(LayoutError):
    pass


class CoordinateError(LayoutError):
    pass


# KLayout keeps coordinates in 32 bits and wraps a larger integer without
# a message, so every snapped coordinate is held to them.
COORDINATE_GREATEST = 2**31 - 1


def coordinate(value):
    if abs(value) > COORDINATE_GREATEST:
        raise CoordinateError(f"coordinate {value} nm is beyond the 32 bits of KLayout's database")
    return value


def nm(microns):
    return int(round(microns * 1000))


def snap(value):
    return coordinate(int(round(value / GRID)) * GRID)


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


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    if pya.Library.library_by_name(PCELL_LIBRARY) is None:
        raise LayoutError(f"the kit's PCell library {PCELL_LIBRARY} is not loaded; run with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    return layout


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



def l_strap(drawing, metal, point, plate, half):
    """A wire of width 2 half from point, first along y until it lies inside plate, then along x into it."""
    y = min(max(point.y, plate.bottom + half), plate.top - half)
    drawing.box(metal, point.x - half, min(point.y, y) - half, point.x + half, max(point.y, y) + half)
    if point.x < plate.left:
        drawing.box(metal, point.x - half, y - half, plate.left + 500, y + half)
    else:
        drawing.box(metal, plate.right - 500, y - half, point.x + half, y + half)


# OUTPUT
# Each problem of the output names its path. KLayout's own message on a
# failed write names the temporary file, so it follows the output path.

def output_folder(output):
    """The folder of output, or LayoutError when output is a folder or the folder is missing."""
    folder, shown = os.path.dirname(os.path.abspath(output)), os.path.dirname(output) or "."
    if os.path.isdir(output):
        raise LayoutError(f"{output}: the output is a folder, not a GDS file")
    if os.path.exists(folder) and not os.path.isdir(folder):
        raise LayoutError(f"{output}: {shown} is no folder")
    if not os.path.isdir(folder):
        raise LayoutError(f"{output}: no such output folder {shown}")
    return folder


def temporary_beside(output):
    """A new empty file in the folder of output, or LayoutError when the folder takes none."""
    folder = output_folder(output)
    try:
        handle, temporary = tempfile.mkstemp(prefix=".lna_core.", suffix=".gds", dir=folder)
    except OSError as error:
        raise LayoutError(f"{output}: cannot write into the output folder {os.path.dirname(output) or '.'}: {error.strerror}") from None
    os.close(handle)
    return temporary


def remove(path):
    try:
        os.unlink(path)
    except OSError:
        pass


def check_output(output):
    """The GDS can be written at output, tried with an empty file that is removed at once."""
    remove(temporary_beside(output))


def write(layout, output):
    """The GDS to a temporary file beside the target, renamed when complete, so a failed write leaves an earlier GDS as it was."""
    temporary = temporary_beside(output)
    try:
        layout.write(temporary)
        os.replace(temporary, output)
    except (OSError, RuntimeError) as error:
        remove(temporary)
        reason = error.strerror if isinstance(error, OSError) and error.strerror else str(error)
        raise LayoutError(f"{output}: cannot write the GDS: {reason}") from None
    except BaseException:
        remove(temporary)
        raise
