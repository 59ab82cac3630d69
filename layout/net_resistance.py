import argparse
import math
import re
import sys

import numpy

# Pin names of the devices in the kit, in the netlist's order. A pin may also be
# given by its number, from 1.
PINS = {
    "cap_cmim": ("top", "bottom"),
    "cap_rfcmim": ("top", "bottom"),
    "sg13_lv_nmos": ("drain", "gate", "source", "bulk"),
    "sg13_lv_pmos": ("drain", "gate", "source", "bulk"),
    "sg13_hv_nmos": ("drain", "gate", "source", "bulk"),
    "sg13_hv_pmos": ("drain", "gate", "source", "bulk"),
    "rppd": ("plus", "minus", "bulk"),
    "rsil": ("plus", "minus", "bulk"),
    "rhigh": ("plus", "minus", "bulk"),
}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?:ohms?)?$", re.IGNORECASE)


class ResistanceError(Exception):
    pass


def value_of(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    value = float(match.group(1)) * scale
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def net_of(node):
    """The net that an extracted node belongs to: vss__label4xt224 is a piece of vss."""
    return node.split("__", 1)[0]


# NETLIST

def lines_of(path):
    """Lines of a SPICE file with continuations joined, as (line number, text)."""
    try:
        with open(path, "r", encoding="utf-8") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise ResistanceError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ResistanceError(f"{path}: cannot read it as text: {error}") from None
    if text and not text.endswith("\n"):
        lines = text.split("\n")
        raise ResistanceError(f"{path}: line {len(lines)} has no newline at its end, so the file may be cut there: '{lines[-1][:61]}'")
    joined = []
    for number, line in enumerate(text.split("\n"), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined:
                raise ResistanceError(f"{path} line {number}: a continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    return joined


def read(path):
    """Wiring resistors as (node, node, ohms) and instances as {name: (model, [nodes])}."""
    resistors, instances = [], {}
    for number, line in lines_of(path):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head.startswith("rw"):
            if len(words) < 4:
                raise ResistanceError(f"{path} line {number}: a wiring resistor needs two nodes and a value: '{line}'")
            try:
                ohms = value_of(words[3])
            except ValueError:
                raise ResistanceError(f"{path} line {number}: '{words[3]}' is no resistance") from None
            if ohms < 0:
                raise ResistanceError(f"{path} line {number}: negative resistance {words[3]}")
            resistors.append((words[1], words[2], ohms))
        elif head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise ResistanceError(f"{path} line {number}: an instance needs nodes and a model: '{line}'")
            instances[words[0]] = (nodes[-1], nodes[:-1])
    if not resistors:
        raise ResistanceError(f"{path}: no wiring resistors (Rw); is it an RC extraction?")
    return resistors, instances


def node_of(term, instances):
    """A node name, or INSTANCE:PIN with PIN a number from 1 or a pin name."""
    if ":" not in term:
        return term
    name, pin = term.rsplit(":", 1)
    found = {key.lower(): key for key in instances}
    if name.lower() not in found:
        raise ResistanceError(f"no instance {name} in the netlist")
    model, nodes = instances[found[name.lower()]]
    names = PINS.get(model.lower(), ())
    if pin.isdigit() and 1 <= int(pin) <= len(nodes):
        return nodes[int(pin) - 1]
    if pin.lower() in names and names.index(pin.lower()) < len(nodes):
        return nodes[names.index(pin.lower())]
    known = ", ".join(names) if names else "none"
    raise ResistanceError(f"{name} ({model}) has no pin {pin}; give 1 to {len(nodes)}, or a name ({known})")


# RESISTANCE

def network(resistors, groups):
    """The wiring of the net of groups: root, the grounded node and (index, inverse) of its conductance matrix.
    The nodes of each group are shorted together."""
    every = [node for group in groups for node in group]
    nets = {net_of(node) for node in every}
    if len(nets) != 1:
        raise ResistanceError(f"the nodes lie on several nets ({', '.join(sorted(nets))}); give nodes of one net")
    net = nets.pop()
    own = [(a, b, ohms) for a, b, ohms in resistors if net_of(a) == net and net_of(b) == net]
    if not own:
        raise ResistanceError(f"net {net} has no wiring resistors")

    # A resistor of zero ohms joins its nodes into one.
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, ohms in own:
        root(a), root(b)
        if ohms == 0:
            parent[root(a)] = root(b)
    for node in every:
        if node not in parent:
            raise ResistanceError(f"net {net} has no node {node}")

    # The nodes of a group are joined as a resistor of zero ohms would join them.
    for group in groups:
        for node in group[1:]:
            parent[root(node)] = root(group[0])

    # Connected pieces, by the resistors of the net only.
    links = {}
    for a, b, ohms in own:
        if ohms > 0 and root(a) != root(b):
            links.setdefault(root(a), set()).add(root(b))
            links.setdefault(root(b), set()).add(root(a))
    start = root(groups[0][0])
    piece, todo = {start}, [start]
    while todo:
        for other in links.get(todo.pop(), ()):
            if other not in piece:
                piece.add(other)
                todo.append(other)
    apart = [node for node in every if root(node) not in piece]
    if apart:
        raise ResistanceError(f"{', '.join(apart)} not connected to {groups[0][0]} through the wiring of net {net}")

    # Conductance matrix of the piece, grounded at the first node.
    index = {node: position for position, node in enumerate(sorted(piece - {start}))}
    conductance = numpy.zeros((len(index), len(index)))
    for a, b, ohms in own:
        a, b = root(a), root(b)
        if ohms == 0 or a == b or a not in piece:
            continue
        for one, other in ((a, b), (b, a)):
            if one in index:
                conductance[index[one], index[one]] += 1 / ohms
                if other in index:
                    conductance[index[one], index[other]] -= 1 / ohms
    inverse = numpy.linalg.inv(conductance) if index else numpy.zeros((0, 0))
    return root, start, index, inverse


def resistances(resistors, nodes):
    """Resistance between every pair of nodes through the wiring resistors of their net, as (first, second, ohms) by position.

    A node may also be a list of nodes, which are then shorted together and count as one.
    """
    groups = [[node] if isinstance(node, str) else list(node) for node in nodes]
    root, start, index, inverse = network(resistors, groups)

    def entry(a, b):
        if a == start or b == start:
            return 0.0
        return inverse[index[a], index[b]]

    result = []
    for first, group in enumerate(groups):
        for second in range(first + 1, len(groups)):
            one, other = root(group[0]), root(groups[second][0])
            result.append((first, second, entry(one, one) + entry(other, other) - 2 * entry(one, other)))
    return result


# SPREAD ENDS
# The current of a device end splits evenly over its terminals, as over
# the fingers of M1, and the resistance is the one that dissipates the same
# power, i Z i over the current squared. Shorting the terminals instead
# gives the least path only and reads low.
def spread(resistors, first, second):
    """Resistance from the nodes of first to those of second, each end's current split evenly over its nodes."""
    root, start, index, inverse = network(resistors, [[node] for node in first + second])
    currents = {}
    for nodes, sign in ((first, 1.0), (second, -1.0)):
        for node in nodes:
            key = root(node)
            currents[key] = currents.get(key, 0.0) + sign / len(nodes)
    vector = numpy.zeros(len(index))
    for node, value in currents.items():
        if node != start:
            vector[index[node]] += value
    return float(vector @ inverse @ vector)


def count(nodes):
    return "1 node" if len(nodes) == 1 else f"{len(nodes)} nodes"


def main(arguments):
    parser = argparse.ArgumentParser(prog="net_resistance.py", description="DC resistance between nodes of one net of an extracted netlist, through its wiring resistors (Rw) only.")
    parser.add_argument("netlist")
    parser.add_argument("node", nargs="*", help="a node name, or INSTANCE:PIN, such as X154:top")
    parser.add_argument("--from", dest="first", nargs="+", action="append", metavar="NODE", help="nodes shorted together at one end, with --to; give both again for each further path")
    parser.add_argument("--to", dest="second", nargs="+", action="append", metavar="NODE", help="nodes shorted together at the other end")
    parser.add_argument("--spread", action="store_true", help="with --from and --to, split each end's current evenly over its nodes instead of shorting them")
    options = parser.parse_args(arguments)
    joined = options.first is not None or options.second is not None
    if joined and (options.first is None or options.second is None or len(options.first) != len(options.second) or options.node):
        parser.error("give each --from with its --to, and no other nodes")
    if options.spread and not joined:
        parser.error("--spread needs --from and --to")
    if not joined and len(options.node) < 2:
        parser.error("give at least two nodes")
    try:
        resistors, instances = read(options.netlist)
        if joined:
            paths = []
            for first, second in zip(options.first, options.second):
                first = [node_of(term, instances) for term in first]
                second = [node_of(term, instances) for term in second]
                shared = sorted(set(first) & set(second))
                if shared:
                    raise ResistanceError(f"the ends share {', '.join(shared)}")
                ohms = spread(resistors, first, second) if options.spread else resistances(resistors, [first, second])[0][2]
                paths.append((first, second, ohms))
        else:
            nodes = [node_of(term, instances) for term in options.node]
            found = resistances(resistors, nodes)
    except ResistanceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Joined ends print six significant digits, as the wiring of a pin can be
    # a few milliohm.
    if joined:
        for first, second, ohms in paths:
            print(f"from {count(first)} to {count(second)} {ohms:.6g} ohm")
        return 0
    for first, second, ohms in found:
        print(f"{options.node[first]} {options.node[second]} {ohms:.4f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
