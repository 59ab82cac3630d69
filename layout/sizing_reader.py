import os
import re

# KEYS OF THE LNA SIZING
# The names, kinds and order are taken from the keys variable of
# tcl/artery/sizing.tcl, so that the list stands in one place only.
TCL_READER = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tcl", "artery", "sizing.tcl")


def keys_of(path):
    """[(name, kind)] from the 'variable keys {...}' block of the Tcl reader."""
    with open(path, "r", encoding="utf-8") as channel:
        match = re.search(r"variable keys \{([^}]*)\}", channel.read())
    words = [word for line in (match[1] if match else "").split("\n") for word in line.split("#")[0].split()]
    if not words or len(words) % 2 or any(kind not in ("length", "count", "inductance", "current") for kind in words[1::2]):
        raise RuntimeError(f"{path}: no readable 'variable keys' list")
    return list(zip(words[0::2], words[1::2]))


KEYS = keys_of(TCL_READER)

M1_FINGER_LIMIT_UM = 5.0

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
LINE = re.compile(r"set\s+([a-z][a-z0-9_]*)\s+(" + NUMBER + r")")
COMMENT = re.compile(r";?\s*#.*")
INTEGER = re.compile(r"[-+]?[0-9]+")


class SizingError(Exception):
    pass


def value_of(text):
    """The number in text. A whole number reads as decimal, leading zeros too, as the Tcl reader scans it."""
    if INTEGER.fullmatch(text):
        return int(text, 10)
    return float(text)


def read(path):
    """The sizing as {name: number}, read as tcl/artery/sizing.tcl reads it, or SizingError naming the file."""
    try:
        with open(path, "r", encoding="utf-8", errors="replace") as channel:
            text = channel.read()
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file") from None
    except IsADirectoryError:
        raise SizingError(f"{path}: no such sizing file") from None
    except OSError as error:
        raise SizingError(f"{path}: cannot read: {error.strerror}") from None

    # PARSE
    kinds = dict(KEYS)
    found = {}
    for number, line in enumerate(text.split("\n"), 1):
        body = COMMENT.sub("", line, count=1).strip()
        if not body:
            continue
        match = LINE.fullmatch(body)
        if not match:
            raise SizingError(f"{path}: line {number}: garbled line '{line.strip()}', expected 'set NAME NUMBER'")
        name, value = match.groups()
        if name not in kinds:
            raise SizingError(f"{path}: line {number}: unknown key {name}")
        if name in found:
            raise SizingError(f"{path}: line {number}: key {name} is set twice")
        found[name] = value

    # CHECK
    sizing = {}
    for name, kind in KEYS:
        if name not in found:
            raise SizingError(f"{path}: missing key {name}")
        text = found[name]
        if kind == "count":
            value = value_of(text) if INTEGER.fullmatch(text) else None
            # Tcl's 'string is integer' takes magnitudes up to 32 bits only.
            if value is None or abs(value) > 0xFFFFFFFF or value < 1:
                shown = text if value is None else value
                raise SizingError(f"{path}: {name} = {shown} is not a whole number of at least 1")
        else:
            value = value_of(text)
            if value <= 0:
                shown = value if isinstance(value, int) else text
                raise SizingError(f"{path}: {name} = {shown} is not positive")
        sizing[name] = value
    if sizing["m1_finger_width_um"] > M1_FINGER_LIMIT_UM:
        raise SizingError(f"{path}: m1_finger_width_um = {found['m1_finger_width_um']} is above the 5 um finger limit")
    return sizing


def number(value):
    """A size as the netlist writer prints it (Tcl's %.6g)."""
    text = f"{value:.6g}"
    if "e" in text:
        raise SizingError(f"value {value} does not print as a plain number")
    return text
