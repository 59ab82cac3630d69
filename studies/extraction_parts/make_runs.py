import argparse
import os
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
SPICEINIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

SIGNAL_NETS = {"rf_in", "g1", "src", "d1", "ld"}
MODEL_PAIRS = {
    frozenset(pair)
    for pair in [
        ("g1", "vss"), ("rf_in", "vss"), ("g1", "src"), ("g1", "d1"),
        ("d1", "src"), ("d1", "ld"), ("d1", "vb3"), ("d1", "vss"),
        ("src", "vss"), ("ld", "vss"),
    ]
}
SHORT_OHM = "1e-3"
BYPASS_FARAD = "100e-9"

BIAS_BLOCK = """.control
op
let chosen_ma = -1000 * i(vsupply)
let m1_ma = 1000 * i(ls)
echo "idd_ma_chosen = $&chosen_ma"
echo "m1_ma = $&m1_ma"
.endc
"""


# NETLIST EDITS

def net_of(node):
    return node.split("__")[0]


def wire_resistor_net(fields):
    first, second = net_of(fields[1]), net_of(fields[2])
    if first != second:
        sys.exit(f"{fields[0]} joins {first} and {second}")
    return first


def edit_cells(lines, short_nets, short_all, drop_pairs, drop_all, bypass_nets=frozenset()):
    edited = []
    counts = {"shorted": 0, "dropped": 0, "bypassed": 0}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("Rw"):
            if short_all or wire_resistor_net(fields) in short_nets:
                fields[3] = SHORT_OHM
                line = " ".join(fields) + "\n"
                counts["shorted"] += 1

            # AC short, DC kept
            # 100 nF is below 1 mOhm across 1.8 to 2.2 GHz and leaves the
            # operating point and the trim search as in the deck.
            if wire_resistor_net(fields) in bypass_nets:
                edited.append(line)
                line = f"Cbypass{fields[0][2:]} {fields[1]} {fields[2]} {BYPASS_FARAD}\n"
                counts["bypassed"] += 1
        elif fields and fields[0].startswith("Cw"):
            pair = frozenset((net_of(fields[1]), net_of(fields[2])))
            if drop_all or (len(pair) == 2 and pair in drop_pairs):
                counts["dropped"] += 1
                continue
        edited.append(line)
    return edited, counts


VARIANTS = {
    "A": dict(short_nets=set(), short_all=False, drop_pairs=set(), drop_all=False),
    "B": dict(short_nets=SIGNAL_NETS, short_all=False, drop_pairs=set(), drop_all=False),
    "C": dict(short_nets=set(), short_all=True, drop_pairs=set(), drop_all=False),
    "D": dict(short_nets=set(), short_all=False, drop_pairs=MODEL_PAIRS, drop_all=False),
    "E": dict(short_nets=set(), short_all=False, drop_pairs=set(), drop_all=True),
    "F": dict(short_nets=SIGNAL_NETS, short_all=False, drop_pairs=MODEL_PAIRS, drop_all=False),
    "G": dict(short_nets=set(), short_all=False, drop_pairs=set(), drop_all=False, bypass_nets=SIGNAL_NETS),
}


# DECK EDITS

def edit_deck(text):
    lines = text.splitlines(keepends=True)

    # one thread
    first_control = lines.index(".control\n")
    lines.insert(first_control + 1, "set num_threads=1\n")

    # trim loop out, bias report in
    # The loop after sparam.txt only feeds the stability check, so we swap it
    # for one op at the searched code that prints the supply and M1 currents.
    written = next(i for i, line in enumerate(lines) if line.startswith("wrdata sparam.txt"))
    loop_start = lines.index(".control\n", written)
    loop_end = lines.index(".endc\n", loop_start)
    loop = "".join(lines[loop_start:loop_end])
    if "sparam_code" not in loop:
        sys.exit("trim loop not found after sparam.txt")
    lines[loop_start:loop_end + 1] = [BIAS_BLOCK]
    return "".join(lines)


# BUILD

def build(signoff, out, corner, names):
    source = signoff / corner
    deck = edit_deck((source / "run.sp").read_text())
    cells = (source / "cells.spice").read_text().splitlines(keepends=True)
    for name in names:
        options = VARIANTS[name]
        folder = out / corner / name
        folder.mkdir(parents=True, exist_ok=True)
        edited, counts = edit_cells(cells, **options)
        (folder / "cells.spice").write_text("".join(edited))
        (folder / "run.sp").write_text(deck)
        shutil.copy(SPICEINIT, folder / ".spiceinit")
        print(f"{corner} {name} shorted {counts['shorted']} dropped {counts['dropped']}"
              f" bypassed {counts['bypassed']}")


parser = argparse.ArgumentParser()
parser.add_argument("corners", nargs="*", default=["tt"])
parser.add_argument("--runs", default="".join(VARIANTS))
parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff" / "lna" / "spec" / "sparam"),
                    help="sparam run folders of a signoff run")
parser.add_argument("--out", default=str(ROOT / "build" / "study" / "extraction_parts"))
arguments = parser.parse_args()
for corner in arguments.corners:
    build(pathlib.Path(arguments.signoff), pathlib.Path(arguments.out), corner, list(arguments.runs))
