import argparse
import math
import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = ROOT / "build" / "study" / "extraction_parts"
SIGNOFF = ROOT / "build" / "signoff" / "lna" / "spec" / "sparam"
REPORT_GHZ = [round(1.80 + 0.05 * step, 2) for step in range(9)]
DIFF_GHZ = [1.80, 2.00, 2.20]
BAND_GHZ = (1.80, 2.20)
RUNS = ["A", "B", "C", "D", "E", "F", "G"]


# READERS

def read_sparam(path):
    lines = pathlib.Path(path).read_text().splitlines()
    names = lines[0].split()
    data = numpy.array([[float(value) for value in line.split()] for line in lines[1:]])
    frequency_ghz = data[:, 0] / 1e9
    columns = {}

    # each name appears twice, re then im
    for name in dict.fromkeys(names[1:]):
        first = names.index(name)
        columns[name] = data[:, first] + 1j * data[:, first + 1]
    return frequency_ghz, columns


def at_ghz(frequency_ghz, values, ghz):
    above = int(numpy.searchsorted(frequency_ghz, ghz - 1e-9))
    if abs(frequency_ghz[above] - ghz) < 1e-9:
        return values[above]
    below = above - 1
    weight = (ghz - frequency_ghz[below]) / (frequency_ghz[above] - frequency_ghz[below])
    return values[below] + weight * (values[above] - values[below])


def db(value):
    return 20 * math.log10(abs(value))


def read_log(path):
    text = pathlib.Path(path).read_text()
    found = {}
    for key in ["trim_code", "idd_ma_chosen", "m1_ma"]:
        match = re.search(rf"^{key} = (\S+)", text, re.M)
        found[key] = match.group(1) if match else "-"
    found["errors"] = len(re.findall(r"^(Error|error|Warning)", text, re.M))
    return found


# ONE RUN

def summarise(sparam_path):
    frequency_ghz, columns = read_sparam(sparam_path)
    s21 = columns["S_2_1"]
    s11 = columns["S_1_1"]
    band = (frequency_ghz > BAND_GHZ[0] - 1e-9) & (frequency_ghz < BAND_GHZ[1] + 1e-9)
    return {
        "s21_db": {ghz: db(at_ghz(frequency_ghz, s21, ghz)) for ghz in REPORT_GHZ},
        "s21_min_db": min(db(value) for value in s21[band]),
        "s11_max_db": max(db(value) for value in s11[band]),
        "band_points": int(band.sum()),
    }


# REPRODUCTION CHECK

def check_against_signoff(corner):
    _, ours = read_sparam(HERE / corner / "A" / "sparam.txt")
    _, theirs = read_sparam(SIGNOFF / corner / "sparam.txt")
    worst = max(float(numpy.max(numpy.abs(ours[name] - theirs[name]))) for name in ours)
    print(f"{corner} A against signoff sparam.txt, largest complex difference {worst:.3g}")


# TABLES

def main(corners):
    results = {}
    for corner in corners:
        for run in RUNS:
            folder = HERE / corner / run
            if not (folder / "sparam.txt").exists():
                continue
            summary = summarise(folder / "sparam.txt")
            summary.update(read_log(folder / "run.log"))
            summary["time"] = (folder / "run.time").read_text().strip() if (folder / "run.time").exists() else "-"
            results[corner, run] = summary
        if (corner, "A") in results:
            check_against_signoff(corner)

    print()
    header = "| Corner | Run | " + " | ".join(f"{ghz:.2f}" for ghz in REPORT_GHZ)
    print(header + " | S21 min | S11 max | Code | IDD mA | M1 mA |")
    print("|" + "---|" * (len(REPORT_GHZ) + 7))
    for (corner, run), summary in results.items():
        cells = " | ".join(f"{summary['s21_db'][ghz]:.3f}" for ghz in REPORT_GHZ)
        print(f"| {corner} | {run} | {cells} | {summary['s21_min_db']:.3f} | {summary['s11_max_db']:.3f}"
              f" | {summary['trim_code']} | {summary['idd_ma_chosen']} | {summary['m1_ma']} |")

    print()
    print("| Corner | GHz | " + " | ".join(f"A-{run}" for run in RUNS[1:]) + " |")
    print("|" + "---|" * (len(RUNS) + 1))
    for corner in corners:
        if (corner, "A") not in results:
            continue
        for ghz in DIFF_GHZ:
            base = results[corner, "A"]["s21_db"][ghz]
            cells = []
            for run in RUNS[1:]:
                other = results.get((corner, run))
                cells.append(f"{base - other['s21_db'][ghz]:+.3f}" if other else "-")
            print(f"| {corner} | {ghz:.2f} | " + " | ".join(cells) + " |")

    print()
    for (corner, run), summary in results.items():
        print(f"{corner} {run} band points {summary['band_points']}, log errors or warnings"
              f" {summary['errors']}, time {summary['time']}")


parser = argparse.ArgumentParser()
parser.add_argument("corners", nargs="*", default=["tt"])
parser.add_argument("--out", default=str(HERE), help="folder of the runs that make_runs.py wrote")
parser.add_argument("--signoff", default=str(SIGNOFF), help="sparam run folders of the signoff run")
arguments = parser.parse_args()
HERE, SIGNOFF = pathlib.Path(arguments.out), pathlib.Path(arguments.signoff)
main(arguments.corners)
