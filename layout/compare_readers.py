import os
import subprocess
import sys
import tempfile

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import sizing_reader  # noqa: E402

TCL = """
lappend auto_path [file join [lindex $argv 0] tcl]
package require artery
foreach path [lrange $argv 1 end] {
    if {[catch {::artery::sizing::read $path} sizing]} {
        puts "ERROR $sizing"
    } else {
        set fields {}
        dict for {name value} $sizing { lappend fields "$name=[expr {double($value)}]" }
        puts "OK [join $fields { }]"
    }
}
"""


class BaseError(Exception):
    pass


def line_of(lines, key):
    """Index of the line that sets key in the base sizing."""
    for index, line in enumerate(lines):
        if line.startswith(f"set {key} "):
            return index
    raise BaseError(f"no line 'set {key} ...', which the variants change")


def variants(base):
    """(name, text) pairs: the base file with one line or one value changed."""
    lines = base.split("\n")
    first = line_of(lines, "m1_fingers")
    length = line_of(lines, "cx_width_um")

    def replaced(index, text):
        return "\n".join(lines[:index] + [text] + lines[index + 1:])

    yield "base", base
    yield "crlf", base.replace("\n", "\r\n")
    yield "carriage returns", base.replace("\n", "\r")
    yield "no final newline", base.rstrip("\n")
    yield "tabs", base.replace("set ", "set\t")
    yield "indented", "\n".join("   " + line for line in lines)
    yield "blank with spaces", base.replace("\n\n", "\n   \t\n")
    yield "unknown key", base + "\nset m1_extra 1\n"
    yield "twice", base + "\nset m1_fingers 64\n"
    yield "missing", replaced(first, "")
    for text in ["set m1_fingers 64 # note", "set m1_fingers 64;# note", "set m1_fingers 64 ; # note",
                 "set m1_fingers 64 ;; # note", "set m1_fingers 64#note", "set m1_fingers 64 extra",
                 "set m1_fingers", "Set m1_fingers 64", "set M1_fingers 64", "set m1-fingers 64", "setm1_fingers 64",
                 "set m1_fingers [expr 64]", "set m1_fingers $x", "  set   m1_fingers   64  ", "set m1_fingers 64;",
                 "set m1_fingers\u00a064", "\u00a0set m1_fingers 64\u00a0", "# set m1_fingers 64",
                 "set m1_fingers 064", "set m1_fingers +64", "set m1_fingers 6.4e1", "set m1_fingers 64.",
                 "set m1_fingers 0", "set m1_fingers -4", "set m1_fingers 00", "set m1_fingers 0x40",
                 "set m1_fingers 4294967295", "set m1_fingers 4294967296", "set m1_fingers 1_000", "set m1_fingers 64abc"]:
        yield text, replaced(first, text)
    for value in ["30", "030", "30.0", "030.5", ".5", "5.", "1e1", "1E+1", "3e-1", "0", "0.0", "-1", "+2", "1e", "e1", "1.2.3"]:
        yield f"cx_width_um {value}", replaced(length, f"set cx_width_um {value}")
    finger = line_of(lines, "m1_finger_width_um")
    for value in ["5", "5.0", "5.000001", "4.99", "05", "5.005", "6"]:
        yield f"m1_finger_width_um {value}", replaced(finger, f"set m1_finger_width_um {value}")

    # CUT AND OVERFLOW
    yield "cut inside the last number", base[:-2]
    yield "cut after the last number", base[:-1]
    yield "cut inside the first line", lines[0][:5]
    for value in ["1e400", "-1e400", "1e-400", "1.8e308", "1.7976931348623157e308", "1e308"]:
        yield f"cx_width_um {value}", replaced(length, f"set cx_width_um {value}")
    for value in ["1e400", "18446744073709551615", "18446744073709551616", "-18446744073709551615", "9223372036854775808"]:
        yield f"m1_fingers {value}", replaced(first, f"set m1_fingers {value}")
    for value in ["-18446744073709551606", "18446744073709551626", "99999999999999999999"]:
        yield f"cx_width_um {value}", replaced(length, f"set cx_width_um {value}")

    # KIT LIMITS
    # Each bound of each kind, just inside and just past
    for key, values in [("m1_length_um", ["0.13", "0.125", "10", "10.005", "0.130", "1.3e-1", "010"]),
                        ("m3_finger_width_um", ["0.15", "0.145", "10", "10.005", "10.0"]),
                        ("m1_fingers", ["1", "0", "100", "101", "0100", "0101"]),
                        ("rsnubber_length_um", ["0.5", "0.495", "1000", "1000.005", "1e3"]),
                        ("ref_rsil_width_um", ["0.5", "0.495"]),
                        ("cx_width_um", ["1.14", "1.135", "1000", "1000.005", "1000.0"]),
                        ("trim_unit_fingers", ["25", "26", "0", "101", "4294967295"]),
                        ("m3_fingers", ["4294967295", "4294967296"])]:
        index = line_of(lines, key)
        for value in values:
            yield f"{key} {value}", replaced(index, f"set {key} {value}")

    # GRID
    for key, value in [("m1_length_um", "0.1301"), ("m1_length_um", "0.1325"), ("m1_length_um", "0.13000001"),
                       ("m1_length_um", "0.135"), ("cout_width_um", "24.1001"), ("cout_width_um", "24.1025"),
                       ("rfeed_length_um", "20.0000001"), ("ref_r_length_um", "2.6049"), ("lg_nh", "7.2001"),
                       ("dc_block_pf", "10.0001"), ("dc_block_ohm", "0.1234")]:
        index = line_of(lines, key)
        yield f"{key} {value}", replaced(index, f"set {key} {value}")

    # OFF-CHIP VALUES
    # A capacitance and a resistance are positive and have no kit limits.
    for key, values in [("dc_block_pf", ["10", "1e3", "0", "-10", "0.0", "1e400"]),
                        ("dc_block_ohm", ["0.1", "1e-3", "0", "-0.1", "+0.1"])]:
        index = line_of(lines, key)
        for value in values:
            yield f"{key} {value}", replaced(index, f"set {key} {value}")

    # TCL TEXT
    # Spaces that Tcl and Python class differently, and bytes that are no
    # UTF-8, written as such through surrogateescape
    yield "byte order mark", "\ufeff" + base
    yield "zero width space", replaced(first, "set\u200bm1_fingers 64")
    yield "word joiner at the end", replaced(first, "set m1_fingers 64\u2060")
    yield "file separator at the end", replaced(first, "set m1_fingers 64\x1c")
    yield "NUL at the end", replaced(first, "set m1_fingers 64\x00")
    yield "Latin-1 byte", replaced(first, "set m1_fingers 64\udce9")
    yield "Latin-1 byte in a comment", replaced(first, "set m1_fingers 64 # \udce9")
    yield "C0 80 at the end", replaced(first, "set m1_fingers 64\udcc0\udc80")


def python_result(path):
    try:
        sizing = sizing_reader.read(path)
    except sizing_reader.SizingError as error:
        return f"ERROR {error}"
    return "OK " + " ".join(f"{name}={float(value)!r}" for name, value in sizing.items())


def same(tcl, python):
    if tcl.startswith("ERROR") or python.startswith("ERROR"):
        return tcl == python
    first, second = (dict(field.split("=") for field in text[3:].split()) for text in (tcl, python))
    return first.keys() == second.keys() and all(float(first[name]) == float(second[name]) for name in first)


def main():
    base_path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "designs", "lna", "sizing.tcl")
    if not os.path.isfile(base_path):
        raise BaseError(f"{base_path}: no such sizing file")
    base = open(base_path, encoding="utf-8").read()
    with tempfile.TemporaryDirectory() as folder:
        cases = []
        try:
            texts = list(variants(base))
        except BaseError as error:
            raise BaseError(f"{base_path}: {error}") from None
        for number, (name, text) in enumerate(texts):
            path = os.path.join(folder, f"case{number}.tcl")
            with open(path, "w", encoding="utf-8", errors="surrogateescape", newline="") as channel:
                channel.write(text)
            cases.append((name, path))
        script = os.path.join(folder, "read.tcl")
        with open(script, "w") as channel:
            channel.write(TCL)
        run = subprocess.run(["tclsh", script, ROOT, *(path for _, path in cases)], capture_output=True, text=True, check=True)
        tcl = run.stdout.rstrip("\n").split("\n")
        passed = failed = 0
        for (name, path), tcl_result in zip(cases, tcl):
            python = python_result(path)
            if same(tcl_result, python):
                passed += 1
            else:
                failed += 1
                print(f"differ: {name!r}\n  tcl:    {tcl_result[:160]}\n  python: {python[:160]}")
        if len(tcl) != len(cases):
            failed += 1
            print(f"tclsh gave {len(tcl)} results for {len(cases)} files")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BaseError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
