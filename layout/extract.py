#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech")
MAGICRC = os.path.join(TECH, "magic", "ihp-sg13g2.magicrc")
KIT_LVS = os.path.join(TECH, "klayout", "tech", "lvs", "run_lvs.py")

# Capacitors under 10 aF are left out: Magic writes some at exactly zero, and with them in the
# channel ngspice found no operating point at tt in the upper range, 1 kHz.
MAGIC_SCRIPT = """\
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
extract path {work}
extract all
ext2spice cthresh 0.01
ext2spice subcircuit top on
ext2spice -p {work} -o {work}/magic.spice
quit -noprompt
"""


class ExtractError(Exception):
    pass


def run(command, log, **options):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if result.returncode:
        raise ExtractError(f"{command[0]} exited with {result.returncode}, see {log}")


def schematic_ports(path, cell):
    for line in open(path):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise ExtractError(f"{path}: no subckt {cell}")


# MAGIC: DEVICES AND CAPACITANCE

def magic_netlist(gds, cell, work):
    script = os.path.join(work, "extract.tcl")
    with open(script, "w") as stream:
        stream.write(MAGIC_SCRIPT.format(gds=gds, cell=cell, work=work))
    run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script], os.path.join(work, "magic.log"),
        cwd=work)
    path = os.path.join(work, "magic.spice")
    if not os.path.exists(path):
        raise ExtractError("Magic wrote no netlist")
    body, ports = [], None
    for line in open(path):
        words = line.split()
        if words[:1] == [".subckt"]:
            if words[1] != f"{cell}_flat":
                raise ExtractError(f"unexpected subckt {words[1]} in the flat netlist")
            ports = words[2:]
        elif words[:1] == [".ends"] or not words or line.startswith("*"):
            continue
        elif line.startswith("+"):
            body[-1] += " " + line[1:].strip()
        elif ports is not None:
            body.append(line.split("**")[0].strip())
    if ports is None:
        raise ExtractError("no subckt in Magic's netlist")
    return ports, [line for line in body if not shorted(line)]


def shorted(line):
    # Dummies with every terminal on one net are dropped
    words = line.split()
    return words[0][0] in "xX" and words[5].startswith("sg13_") and len(set(words[1:5])) == 1


# KIT DECK: ISOLATED WELLS
# Magic has no isolbox device. The kit's KLayout deck extracts one for each isolated p-well,
# with the well's net and the substrate's. It leaves nBuLay on a net of its own, so the
# buried layer is given the net of the ring, which is vdd in this cell.

def isolboxes(gds, cell, work):
    run_dir = os.path.join(work, "kit_lvs")
    run([sys.executable, KIT_LVS, f"--layout={gds}", f"--run_dir={run_dir}", f"--topcell={cell}",
         "--run_mode=deep", "--net_only"], os.path.join(work, "kit_lvs.log"))
    path = os.path.join(run_dir, f"{cell}_extracted.cir")
    if not os.path.exists(path):
        raise ExtractError("the kit's deck wrote no netlist")
    found = []
    for line in open(path):
        words = line.split()
        if len(words) >= 7 and words[4].lower() == "isolbox":
            params = dict(word.split("=") for word in words[5:])
            area = float(params["a"].rstrip("p"))
            half = float(params["p"].rstrip("u")) / 2
            root = math.sqrt(half * half / 4 - area)
            found.append((words[1], words[3], half / 2 + root, half / 2 - root))
    return found


def main(argv):
    if len(argv) != 5:
        print("usage: extract.py GDS CELL SCHEMATIC OUT", file=sys.stderr)
        return 2
    gds, cell, schematic, out = (os.path.abspath(argv[1]), argv[2], argv[3], argv[4])
    try:
        ports = schematic_ports(schematic, cell)
        with tempfile.TemporaryDirectory() as work:
            magic_ports, body = magic_netlist(gds, cell, work)
            wells = isolboxes(gds, cell, work)
        if set(magic_ports) != set(ports):
            raise ExtractError(f"ports differ: layout {sorted(magic_ports)}, schematic {sorted(ports)}")
        if not wells:
            raise ExtractError("no isolbox found")
    except ExtractError as error:
        print(f"extract.py: {error}", file=sys.stderr)
        return 1

    lines = [f"* {cell} extracted by layout/extract.py from {os.path.relpath(gds, ROOT)}",
             f".subckt {cell} {' '.join(ports)}"]
    lines += body
    for index, (well, substrate, length, width) in enumerate(wells):
        lines.append(f"xiso_drawn{index} {well} vdd {substrate} isolbox l={length:.3f}u w={width:.3f}u")
    lines.append(f".ends {cell}")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    devices = sum(1 for line in body if re.match(r"[xXmM]", line))
    print(f"{cell}: {devices} devices, {len(wells)} isolated wells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
