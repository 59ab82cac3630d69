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


def variants(base):
    """(name, text) pairs: the base file with one line or one value changed."""
    lines = base.split("\n")
    first = next(index for index, line in enumerate(lines) if line.startswith("set m1_fingers "))
    length = next(index for index, line in enumerate(lines) if line.startswith("set cin_width_um "))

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
        yield f"cin_width_um {value}", replaced(length, f"set cin_width_um {value}")
    finger = next(index for index, line in enumerate(lines) if line.startswith("set m1_finger_width_um "))
    for value in ["5", "5.0", "5.000001", "4.99", "05"]:
        yield f"m1_finger_width_um {value}", replaced(finger, f"set m1_finger_width_um {value}")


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
    base = open(os.path.join(ROOT, "designs", "lna", "sizing.tcl"), encoding="utf-8").read()
    with tempfile.TemporaryDirectory() as folder:
        cases = []
        for number, (name, text) in enumerate(variants(base)):
            path = os.path.join(folder, f"case{number}.tcl")
            with open(path, "w", encoding="utf-8", newline="") as channel:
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
    sys.exit(main())
