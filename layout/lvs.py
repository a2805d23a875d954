#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile

SETUP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "netgen",
                     "ihp-sg13g2_setup.tcl")

# netgen knows no isolbox, so both sides get the same empty one and it is matched by its nets
ISOLBOX = ".subckt isolbox isosub nwell bn\n.ends\n"


def main(argv):
    if len(argv) != 4:
        print("usage: lvs.py EXTRACTED SCHEMATIC CELL", file=sys.stderr)
        return 2
    extracted, schematic, cell = argv[1:]
    for path in (extracted, schematic):
        if not os.path.isfile(path):
            print(f"lvs.py: {path}: no such file", file=sys.stderr)
            return 1
    with tempfile.TemporaryDirectory() as work:
        layout_side = os.path.join(work, "layout.spice")
        schematic_side = os.path.join(work, "schematic.spice")
        with open(layout_side, "w") as stream:
            # Wiring capacitors are left out of the match
            stream.write(ISOLBOX + "".join(line for line in open(extracted) if not line[:1] in "Cc"))
        with open(schematic_side, "w") as stream:
            stream.write(ISOLBOX + open(schematic).read())
        report = os.path.join(work, "lvs.out")
        result = subprocess.run(["netgen", "-batch", "lvs", f"{layout_side} {cell}", f"{schematic_side} {cell}",
                                 SETUP, report], capture_output=True, text=True)
        if result.returncode or not os.path.exists(report):
            print(result.stdout[-2000:] + result.stderr[-2000:], file=sys.stderr)
            print("lvs.py: netgen failed", file=sys.stderr)
            return 1
        text = open(report).read()
    matched = "Circuits match uniquely." in result.stdout and "Property errors" not in text
    if not matched:
        print(text[-4000:], file=sys.stderr)
    print(f"lvs_errors = {0 if matched else 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
