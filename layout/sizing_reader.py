import codecs
import errno
import math
import os
import re

# TCL READER
# The keys with their kinds, the kit limits, the grid and the trim weight
# are taken from tcl/artery/sizing.tcl, so that each stands in one place only.
TCL_READER = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tcl", "artery", "sizing.tcl")

WORD = re.compile(r"[a-z][a-z0-9_]*")
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
INTEGER = re.compile(r"[-+]?[0-9]+")


def source_of(path):
    with open(path, "r", encoding="utf-8") as channel:
        return channel.read()


def words_of(path, name):
    """Words of the 'variable NAME {...}' block of the Tcl reader, comments left out."""
    match = re.search(r"^\s*variable " + name + r" \{([^}]*)\}", source_of(path), re.MULTILINE)
    return [word for line in (match[1] if match else "").split("\n") for word in line.split("#")[0].split()]


def scalar_of(path, name):
    """The number of the 'variable NAME NUMBER' line of the Tcl reader, as written."""
    match = re.search(r"^\s*variable " + name + r" (" + NUMBER + r")\s*$", source_of(path), re.MULTILINE)
    if not match:
        raise RuntimeError(f"{path}: no readable 'variable {name}' number")
    return match[1]


def keys_of(path):
    """[(name, kind)] from the 'variable keys {...}' block of the Tcl reader."""
    words = words_of(path, "keys")
    if not words or len(words) % 2 or not all(WORD.fullmatch(word) for word in words):
        raise RuntimeError(f"{path}: no readable 'variable keys' list")
    return list(zip(words[0::2], words[1::2]))


def limits_of(path):
    """{kind: (least, greatest)} from the 'variable limits {...}' block, each number as written."""
    words = words_of(path, "limits")
    kinds, leasts, greatests = words[0::3], words[1::3], words[2::3]
    if (not words or len(words) % 3 or not all(WORD.fullmatch(kind) for kind in kinds)
            or not all(re.fullmatch(NUMBER, text) for text in leasts + greatests)):
        raise RuntimeError(f"{path}: no readable 'variable limits' list")
    return {kind: (least, greatest) for kind, least, greatest in zip(kinds, leasts, greatests)}


KEYS = keys_of(TCL_READER)
LIMITS = limits_of(TCL_READER)
GRID_UM = scalar_of(TCL_READER, "grid_um")
TRIM_WEIGHT_GREATEST = scalar_of(TCL_READER, "trim_weight_greatest")

# Kinds that the Tcl reader holds to whole numbers
WHOLE_KINDS = ("count", "fingers")

M1_FINGER_LIMIT_UM = 5.0

# TCL TEXT
# Tcl's \s and the default set of string trim differ from Python's. They
# take U+180E, U+200B, U+2060 and U+FEFF (a byte order mark) and leave out
# U+001C to U+001F, and string trim takes NUL as well.
TCL_SPACE = ("\t\n\x0b\x0c\r \x85\xa0\u1680\u180e\u2000\u2001\u2002\u2003\u2004\u2005\u2006\u2007\u2008"
             "\u2009\u200a\u200b\u2028\u2029\u202f\u205f\u2060\u3000\ufeff")
TCL_TRIM = TCL_SPACE + "\0"
SPACE = "[" + re.escape(TCL_SPACE) + "]"
LINE = re.compile(r"set" + SPACE + r"+([a-z][a-z0-9_]*)" + SPACE + r"+(" + NUMBER + r")")
COMMENT = re.compile(r";?" + SPACE + r"*#.*", re.DOTALL)


def tcl_bytes(error):
    """Tcl 8.6 reads a byte that is no UTF-8 as the Latin-1 character, C0 80 as NUL and an encoded surrogate as itself."""
    data, start = error.object, error.start
    if data[start:start + 2] == b"\xc0\x80":
        return "\0", start + 2
    if data[start] == 0xED and start + 2 < len(data) and 0xA0 <= data[start + 1] <= 0xBF and 0x80 <= data[start + 2] <= 0xBF:
        return chr(0xD000 | (data[start + 1] & 0x3F) << 6 | data[start + 2] & 0x3F), start + 3
    return chr(data[start]), start + 1


codecs.register_error("artery_tcl", tcl_bytes)


def tcl_number(text):
    return int(text, 10) if INTEGER.fullmatch(text) else float(text)


def tcl_is_integer(value):
    """string is integer -strict of Tcl 8.6, which takes magnitudes up to 32 bits."""
    return isinstance(value, int) and abs(value) <= 0xFFFFFFFF


def tcl_round(value):
    """Tcl's round(), half away from zero"""
    fraction, whole = math.modf(value)
    whole = int(whole)
    if fraction >= 0.5:
        return whole + 1
    if fraction <= -0.5:
        return whole - 1
    return whole


# Tcl's messages for the errors of open where they differ from strerror's
TCL_ERRORS = {errno.EIO: "I/O error", errno.EISDIR: "illegal operation on a directory", errno.ENFILE: "file table overflow"}


# SIZING FILE

class SizingError(Exception):
    pass


def read_text(path, what):
    """The text of the file as Tcl reads it, or SizingError as ::artery::read_text gives it."""
    if not os.path.isfile(path):
        raise SizingError(f"{path}: no such {what}")
    try:
        with open(path, "rb") as channel:
            data = channel.read()
    except OSError as error:
        reason = TCL_ERRORS.get(error.errno, os.strerror(error.errno).lower() if error.errno else str(error))
        raise SizingError(f"{path}: cannot read: couldn't open \"{path}\": {reason}") from None
    text = data.decode("utf-8", errors="artery_tcl").replace("\r\n", "\n").replace("\r", "\n")
    check_end(path, text)
    return text


def check_end(path, text):
    """The file ends with a newline, as ::artery::check_end holds it."""
    if text and not text.endswith("\n"):
        lines = text.split("\n")
        raise SizingError(f"{path}: line {len(lines)} has no newline at its end, so the file may be cut there: '{lines[-1][:61]}'")


def read(path):
    """The sizing as {name: number}, read as tcl/artery/sizing.tcl reads it, or SizingError naming the file."""
    sizing, printed = parse(path, KEYS, "sizing file")
    if sizing["m1_finger_width_um"] > M1_FINGER_LIMIT_UM:
        raise SizingError(f"{path}: m1_finger_width_um = {printed['m1_finger_width_um']} is above the 5 um finger limit")
    greatest = LIMITS["fingers"][1]
    unit = sizing["trim_unit_fingers"]
    segment = unit * tcl_number(TRIM_WEIGHT_GREATEST)
    if segment > tcl_number(greatest):
        raise SizingError(f"{path}: trim_unit_fingers = {unit} makes a segment of {segment} fingers, "
                          f"above the kit's greatest of {greatest}")
    return sizing


def parse(path, keys, what):
    """Lines of 'set NAME NUMBER' with the given (name, kind) keys, each once, as ::artery::sizing::parse reads them.
    Gives {name: number} and {name: the value as Tcl prints it}. Tcl scans a whole number and keeps any other as written."""
    text = read_text(path, what)

    # PARSE
    kinds = dict(keys)
    values, texts, printed = {}, {}, {}
    for line_number, line in enumerate(text.split("\n"), 1):
        body = COMMENT.sub("", line, count=1).strip(TCL_TRIM)
        if not body:
            continue
        match = LINE.fullmatch(body)
        if not match:
            raise SizingError(f"{path}: line {line_number}: garbled line '{line.strip(TCL_TRIM)}', expected 'set NAME NUMBER'")
        name, value = match.groups()
        if name not in kinds:
            raise SizingError(f"{path}: line {line_number}: unknown key {name}")
        if name in values:
            raise SizingError(f"{path}: line {line_number}: key {name} is set twice")
        texts[name] = printed[name] = value
        if INTEGER.fullmatch(value):
            values[name] = int(value, 10)
            if abs(values[name]) > (1 << 63) - 1:
                raise SizingError(f"{path}: line {line_number}, {name}: {value} is out of range")
            printed[name] = str(values[name])
            continue
        values[name] = float(value)
        if abs(values[name]) > 1.7976931348623157e308:
            raise SizingError(f"{path}: line {line_number}, {name}: {value} is out of range")

    # CHECK
    grid = tcl_number(GRID_UM)
    for name, kind in keys:
        if name not in values:
            raise SizingError(f"{path}: missing key {name}")
        value = values[name]
        if kind in WHOLE_KINDS:
            if not tcl_is_integer(value) or value < 1:
                raise SizingError(f"{path}: {name} = {printed[name]} is not a whole number of at least 1")
        elif value <= 0:
            raise SizingError(f"{path}: {name} = {printed[name]} is not positive")
        if kind not in LIMITS:
            continue
        least, greatest = LIMITS[kind]
        shown = texts[name]
        if value < tcl_number(least):
            raise SizingError(f"{path}: {name} = {shown} is below the kit's least of {least}")
        if value > tcl_number(greatest):
            raise SizingError(f"{path}: {name} = {shown} is above the kit's greatest of {greatest}")
        if kind != "fingers" and abs(value / grid - tcl_round(value / grid)) > 1e-6:
            raise SizingError(f"{path}: {name} = {shown} is off the kit's {grid * 1e3:.0f} nm grid")
    return values, printed


def number(value):
    """A size as the netlist writer prints it (Tcl's %.6g)."""
    text = f"{value:.6g}"
    if "e" in text:
        raise SizingError(f"value {value} does not print as a plain number")
    return text
