import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

# rf_in is a pin of the core, and the other nodes lie inside it.
PROBES = {"nb": "v(xcore.nb)", "pb": "v(xcore.pb)", "nbias": "v(xcore.nbias)", "nr": "v(xcore.nr)", "rf_in": "v(rf_in)",
          "replica": "v(xcore.replica)", "vb3": "v(xcore.vb3)", "d1": "v(xcore.d1)"}
KIT = "ihp-sg13g2"

DECK = """* dc check of lna_core
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
Vdd vdd 0 1.2
Vss vss 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
* rf_in is M1's gate, biased through XRFEED, and gets no DC path here.
Rout rf_out 0 50
Rld vdd ld 1
Rsrc src 0 0.24
Xcore rf_in rf_out ld src vdd vss trim2 trim1 trim0 lna_core
.control
set num_threads=1
op
print -i(vdd) v(ld) {nodes} > {result}
.endc
.end
"""


class CheckError(Exception):
    pass


def operating_point(netlist, folder, name):
    """Node voltages and currents of netlist at tt, 1.2 V, with the trim pins at 0 V."""
    root = os.environ.get("PDK_ROOT", "")
    spiceinit = os.path.join(root, KIT, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(spiceinit):
        raise CheckError(f"no {spiceinit}; set PDK_ROOT to the folder that holds {KIT}")
    if not os.path.isfile(netlist):
        raise CheckError(f"no netlist at {netlist}")
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    result = os.path.join(folder, f"{name}.txt")
    deck = os.path.join(folder, f"{name}.cir")
    nodes = " ".join(PROBES.values())
    with open(deck, "w") as handle:
        handle.write(DECK.format(netlist=os.path.abspath(netlist), nodes=nodes, result=result))

    # One thread, as the project runs ngspice everywhere.
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    if run.returncode != 0 or not os.path.isfile(result):
        raise CheckError(f"ngspice failed on {netlist}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    values = {}
    with open(result) as handle:
        text = handle.read()
    if text and not text.endswith("\n"):
        raise CheckError(f"{result}: the last line has no newline at its end, so the file may be cut there")
    for number, line in enumerate(text.split("\n"), 1):
        found = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
        if found:
            try:
                value = float(found.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise CheckError(f"{result} line {number}: {found.group(1)} = {found.group(2)} is not a plain number")
            values[found.group(1).lower()] = value
    total = values["-i(vdd)"]
    device = (1.2 - values["v(ld)"]) / 1.0
    point = {"total_ma": total * 1e3, "m1_ma": device * 1e3, "bias_ma": (total - device) * 1e3}
    for node, key in PROBES.items():
        if key not in values:
            raise CheckError(f"ngspice gave no {key} for {netlist}")
        point[node] = values[key] * 1e3
    return point


def main():
    parser = argparse.ArgumentParser(description="Compare the DC operating point of the extracted core with the schematic.")
    parser.add_argument("--schematic", default="cells/lna_core.spice")
    parser.add_argument("--extracted", default="build/extracted/lna_core.spice")
    arguments = parser.parse_args()
    with tempfile.TemporaryDirectory(prefix="dc_check.") as folder:
        schematic = operating_point(arguments.schematic, folder, "schematic")
        extracted = operating_point(arguments.extracted, folder, "extracted")

    # TABLE
    print(f"{'quantity':<12}{'schematic':>12}{'extracted':>12}{'change':>12}")
    for key, unit in (("total_ma", "mA"), ("m1_ma", "mA"), ("bias_ma", "mA")):
        change = 100 * (extracted[key] / schematic[key] - 1)
        print(f"{key[:-3] + ' ' + unit:<12}{schematic[key]:>12.4f}{extracted[key]:>12.4f}{change:>11.2f}%")
    for node in PROBES:
        print(f"{'v(' + node + ') mV':<12}{schematic[node]:>12.2f}{extracted[node]:>12.2f}{extracted[node] - schematic[node]:>9.2f} mV")


try:
    main()
except CheckError as error:
    print(f"error: {error}", file=sys.stderr)
    raise SystemExit(1)
