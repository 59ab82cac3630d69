import os
import subprocess
import sys
import tempfile
import traceback

import pya

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sizing_reader  # noqa: E402
from bias import bias_block  # noqa: E402
from blocks import resistor_block  # noqa: E402
from capacitors import DECAP_GAP, damped_decap, input_side, output_side, put, size_of  # noqa: E402
from drawing import DRAWN, CoordinateError, Drawing, LayoutError, check_output, new_layout, write  # noqa: E402
from rf import cascode_pair  # noqa: E402
from sizing_reader import SizingError, number  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RISER = 600
COLUMN, COLUMN_GAP = 25000, 2000
RIGHT_GAP = 7500  # three risers, nfilter, vss and replica, before CFILTER


# SIGNAL ROW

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
# From the left, the damped decap, the bias rows and CFILTER.

def supply_row(layout, values):
    v = values
    row = Drawing(layout, "supply")
    bias, ends, bias_width, bias_bottom = bias_block(layout, v)
    resistor = resistor_block(layout, "XRDECAP", v["rdecap_width_um"], v["rdecap_length_um"], "decap", "vdd", extension=2000)
    bias_left = size_of(layout, v, "cdecap")[0] + 2 * DECAP_GAP + resistor.box.width()
    bias_move = pya.Trans(bias_left, -bias_bottom)
    row.place(bias, bias_move)
    places = {"cell": row.cell, "ends": {}, "widths": {}}
    for key, value in ends.items():
        if isinstance(value, tuple):
            places["ends"][key], places["widths"][key] = bias_move * pya.Point(value[0], value[1]), value[2]
        else:
            places["ends"][key] = bias_move * value

    # DECAP
    # XRDECAP lies in the gap under the vss wire and the nfilter exit. The vss rail
    # runs on Metal5 into the decap's bottom plate, the vdd rail on Metal5 into
    # XRDECAP's vdd pad.
    vss_rail, vdd_rail = places["ends"]["vss", "rail"], places["ends"]["vdd", "rail"]
    top = min(vss_rail.bottom, places["ends"]["nfilter", "left"].y - 1000) - 1500
    plate, pad = damped_decap(layout, row, v, resistor, top)
    row.box("Metal5", plate.right - 500, vss_rail.bottom, vss_rail.left + 10, vss_rail.top)
    row.box("Metal5", pad.left, min(pad.bottom, vdd_rail.bottom), pad.right, max(pad.top, vdd_rail.top))
    row.box("Metal5", pad.right - 10, vdd_rail.bottom, vdd_rail.left + 10, vdd_rail.top)
    places["vss"] = pya.Point(plate.right + 1000, vss_rail.center().y)
    places["vss_wire"] = plate.right + 1100  # TM1.b from the decap's top plate
    places["vdd"] = pya.Point((pad.right + vdd_rail.left) // 2, vdd_rail.center().y)

    cfilter = put(row, layout, v, "XCFILTER", "cfilter", bias_left + bias_width + RIGHT_GAP, 0)
    places.update(right_side(row, places, cfilter))
    return places


def right_side(row, places, cfilter):
    """nfilter and vss from the bias rows' right side to CFILTER, and replica out to its riser."""
    ends, widths = places["ends"], places["widths"]
    mim = cfilter["mim"]
    targets = {"vss": mim.bottom + mim.height() // 3, "nfilter": mim.bottom + 2 * mim.height() // 3}
    for net, offset, top_metal in (("nfilter", 1500, "TopMetal1"), ("vss", 3500, "Metal5")):
        point, width = ends[net, "right"], widths[net, "right"]
        x, target = point.x + offset, targets[net]
        row.box("Metal2", point.x - 10, point.y - width // 2, x + 300, point.y + width // 2)
        row.tower(x, point.y, "Metal2", "Metal3")
        row.box("Metal3", x - RISER // 2, min(point.y, target) - 300, x + RISER // 2, max(point.y, target) + 300)
        row.tower(x, target, "Metal3", top_metal)
        half = 850 if top_metal == "TopMetal1" else 1000
        plate = cfilter["top"] if top_metal == "TopMetal1" else cfilter["bottom"]
        row.box(top_metal, x - half, target - half, plate.left + 500, target + half)

    point, width = ends["replica", "right"], widths["replica", "right"]
    x = point.x + 5500
    row.box("Metal2", point.x - 10, point.y - width // 2, x + 300, point.y + width // 2)
    row.tower(x, point.y, "Metal2", "Metal3")
    return {"replica": pya.Point(x, point.y)}


# FLOORPLAN
# The supply row lies at the bottom, and the signal row stands above it across a
# gap that holds the wires between them. The ring stands right of the decap's
# top plate, so that the TopMetal1 columns from the ring down to the vss rail
# pass beside that plate.

def build(values, sizing, netlist, output):
    """The layout drawn, held against the netlist's instances and written to output."""
    layout = new_layout()
    try:
        box = draw(layout, values)
    except (CoordinateError, OverflowError, RuntimeError) as error:
        raise LayoutError(f"{output} not written, as KLayout cannot take a value drawn from {sizing}: {error} "
                          f"({raised_at(error)})") from None
    check_devices(netlist)
    write(layout, output)
    return box


def draw(layout, values):
    top = Drawing(layout, "lna_core")
    supply = supply_row(layout, values)
    signal = signal_row(layout, values)
    top.place(supply["cell"], pya.Trans())
    gap_low = supply["cell"].bbox().top + 2000
    gap_mid, gap_high = gap_low + 1500, gap_low + 3000
    signal_box = signal["cell"].bbox()
    left = max(-signal_box.left, supply["vss_wire"] - signal["ring"].left)
    shift = pya.Trans(left, gap_high + 2500 - signal_box.bottom)
    top.place(signal["cell"], shift)
    wire_rows(top, supply, signal, shift, (gap_low, gap_mid))
    vss_plane(top, supply, signal, shift)

    # PORTS
    # rf_in is M1's gate pad, reached on TopMetal1 from the left of its stack.
    pad, cout = signal["rf_in"], signal["cout"]
    top.label("TopMetal1", "rf_in", *point_of(shift, pad.left + 300, pad.center().y))
    top.label("TopMetal1", "rf_out", *point_of(shift, cout["top"].center().x, cout["top"].center().y))
    for net, key in (("ld", "ld"), ("src", "source"), ("d1", "d1")):
        top.label("Metal5", net, *point_of(shift, signal[key].center().x, signal[key].center().y))
    top.label("Metal5", "vss", supply["vss"].x, supply["vss"].y)
    top.label("Metal5", "vdd", supply["vdd"].x, supply["vdd"].y)
    for bit in range(3):
        point = supply["ends"][f"trim[{bit}]", "track"]
        top.label("Metal2", f"trim[{bit}]", point.x + 150, point.y)
    return top.cell.dbbox()


def point_of(transformation, x, y):
    point = transformation * pya.Point(x, y)
    return point.x, point.y


def wire_rows(top, supply, signal, shift, levels):
    """nfilter to XRFEED and replica to XRCASCODE, across the gap between the rows."""
    gap_low, gap_mid = levels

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


def vss_plane(top, supply, signal, shift):
    """TopMetal1 from M1's ring and CCASCODE's plate down to the vss rail, and along the rail to the port."""
    rail = supply["ends"]["vss", "rail"]
    ring, ring_bottom = shift * signal["ring"], shift * signal["ring_bottom"]
    lane, tab = shift * signal["vss_lane"], shift * signal["cascode_tab"]
    # The rail's TopMetal1 keeps TM1.b from XRDECAP's strap, 1.5 um under the rail.
    bottom = rail.bottom + 300
    top.stack(ring_bottom, "Metal5", "TopMetal1")
    along = pya.Box(supply["vss_wire"], bottom, min(ring.right, rail.right), rail.top)
    top.stack(along, "Metal5", "TopMetal1")

    # Columns of TopMetal1 under the ring, each narrower than the 30 um that
    # needs a slit (Slt.c.TM1).
    count = -(-ring.width() // (COLUMN + COLUMN_GAP))
    width = (ring.width() - (count - 1) * COLUMN_GAP) // count
    pieces = []
    for index in range(count):
        left = ring.left + index * (width + COLUMN_GAP)
        pieces.append(top.box("TopMetal1", left, bottom, left + width, ring_bottom.top))
    if lane.top - bottom >= 2000:
        pieces.append(top.box("TopMetal1", lane.left, bottom, lane.right, lane.top))
    for piece in pieces:
        joint = piece & tab
        if not joint.empty() and joint.width() >= 2000 and joint.height() >= 2000:
            top.stack(joint, "Metal5", "TopMetal1")


# CHECKS
FINGER_KEYS = ("m1_finger_width_um", "ref_n_finger_width_um", "ref_p_finger_width_um", "start_inject_width_um",
               "start_pullup_width_um", "start_sense_width_um", "m2_finger_width_um", "switch_width_um",
               "m3_finger_width_um", "replica_p_finger_width_um", "replica_n_finger_width_um")


def check_drawable(path, values):
    """A finger under 0.3 um a multiple of 10 nm, as the kit's PCells draw no contacts otherwise.
    The reader has held every size to the kit's limits and 5 nm grid."""
    for name in FINGER_KEYS:
        value = values[name]
        if value < 0.3 and abs(value * 100 - round(value * 100)) > 1e-6:
            raise LayoutError(f"{path}: {name} = {number(value)} is a finger under 0.3 um that is no multiple of 10 nm")


def subcircuit_lines(path):
    """[(instance, line)] of the element lines of the subcircuit lna_core in the netlist at path, continuations joined."""
    try:
        with open(path, "r", encoding="utf-8", errors="replace") as channel:
            text = channel.read()
    except OSError:
        raise LayoutError(f"{path}: no such netlist; make netlist writes it") from None
    try:
        sizing_reader.check_end(path, text)
    except SizingError as error:
        raise LayoutError(str(error)) from None
    lines = text.split("\n")
    elements, inside = [], False
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", "lna_core"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif not inside or not words or words[0].startswith("*"):
            continue
        elif words[0].startswith("+") and elements:
            elements[-1] = (elements[-1][0], elements[-1][1] + " " + line.strip()[1:])
        elif not words[0].startswith("."):
            elements.append((line.split()[0], line.strip()))
    return elements


def instances_of(path):
    """Instance names of the subcircuit lna_core in the netlist at path."""
    names = {name for name, _ in subcircuit_lines(path) if name.lower().startswith("x")}
    if not names:
        raise LayoutError(f"{path}: no instances in a subcircuit lna_core")
    return names


def check_devices(path):
    """The layout draws each instance of the netlist, and no other. SPICE names take any case."""
    wanted = {name.upper() for name in instances_of(path)}
    missing, extra = sorted(wanted - DRAWN), sorted(DRAWN - wanted)
    if missing or extra:
        parts = [f"{path} has {', '.join(missing)}, which the layout does not draw"] if missing else []
        parts += [f"the layout draws {', '.join(extra)}, which {path} lacks"] if extra else []
        raise LayoutError("; ".join(parts) + "; a device added or removed needs code in layout/")


# SIZES OF THE NETLIST
# The Tcl netlist writer is the one source of the netlist's sizes, so the
# layout runs it on the sizing and holds the given netlist to its lines.
# It runs from the repository root, where its default inputs lie.

def written_netlist(sizing, folder):
    """The path of the core netlist that bin/artery-match netlist writes from sizing into folder."""
    cell, bench = os.path.join(folder, "lna_core.spice"), os.path.join(folder, "sizing.sp")
    command = [os.environ.get("TCLSH", "tclsh"), os.path.join("bin", "artery-match"), "netlist",
               "--sizing", os.path.abspath(sizing), "--cell", cell, "--bench", bench]
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, errors="replace")
    except OSError as error:
        raise LayoutError(f"{sizing}: cannot run {command[0]} for the netlist of this sizing: {error.strerror}") from None
    if run.returncode != 0:
        raise LayoutError(f"{sizing}: bin/artery-match netlist failed on this sizing: {' '.join(run.stderr.split())}")
    return cell


def normal(line):
    """An element line without differences of case and spacing."""
    return " ".join(line.lower().replace("=", " = ").split())


def check_sizes(netlist, sizing):
    """Each instance of the netlist that the sizing's own netlist holds as well has the same line there."""
    given = subcircuit_lines(netlist)
    try:
        with tempfile.TemporaryDirectory(prefix="lna_core.") as folder:
            fresh = {name.lower(): line for name, line in subcircuit_lines(written_netlist(sizing, folder))}
    except OSError as error:
        raise LayoutError(f"{sizing}: no temporary folder for the netlist of this sizing: {error.strerror or error}") from None
    for name, line in given:
        if name.lower() in fresh and normal(line) != normal(fresh[name.lower()]):
            raise LayoutError(f"{netlist}: {name} reads '{line}' where the sizing {sizing} gives '{fresh[name.lower()]}', "
                              f"so {netlist} was not written from this sizing; make netlist writes it")


# MAIN

def raised_at(error):
    """file:line where error was raised, the file relative to the repository root"""
    frames = traceback.extract_tb(error.__traceback__)
    if not frames:
        return "an unknown place"
    path = frames[-1].filename
    if os.path.isabs(path) and os.path.commonpath([path, ROOT]) == ROOT:
        path = os.path.relpath(path, ROOT)
    return f"{path}:{frames[-1].lineno}"


def one_line(text):
    return " ".join(str(text).split())


def main():
    arguments = globals()
    missing = [name for name in ("sizing", "netlist", "output") if not isinstance(arguments.get(name), str) or not arguments.get(name)]
    if missing:
        raise LayoutError(f"give {' and '.join(missing)} with -rd, as in klayout -zz -rd sizing=FILE -rd netlist=FILE.spice "
                          "-rd output=FILE.gds -r layout/lna_core.py")
    sizing, netlist, output = arguments["sizing"], arguments["netlist"], arguments["output"]
    values = sizing_reader.read(sizing)
    check_drawable(sizing, values)
    check_output(output)
    check_sizes(netlist, sizing)
    box = build(values, sizing, netlist, output)
    print(f"wrote {output} from {sizing}: {box.width():.1f} x {box.height():.1f} um")


# KLayout prints a traceback for any exception that leaves the script, so
# every one ends here in a single line.
try:
    main()
except (SizingError, LayoutError) as error:
    print(f"error: {one_line(error)}", file=sys.stderr)
    raise SystemExit(1)
except Exception as error:
    print(f"error: unexpected {type(error).__name__}: {one_line(error)} at {raised_at(error)}", file=sys.stderr)
    raise SystemExit(1)
