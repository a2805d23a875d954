#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys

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


# FINGERS TO DEVICES
# Magic writes a device for each finger. Parallel fingers are joined into one device with
# their widths, junction areas and perimeters summed, and a device that matches exactly one
# of the schematic's takes its name, so benches can probe and alter it as in the schematic.

def number(text):
    scale = {"u": 1e-6, "p": 1e-12, "f": 1e-15, "n": 1e-9, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([upfnm]?)", text)
    if match is None:
        raise ExtractError(f"unreadable value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def mos(words):
    params = {key.lower(): number(value) for key, value in (word.split("=") for word in words[6:])}
    return dict(name=words[0], d=words[1], g=words[2], s=words[3], b=words[4], model=words[5],
                w=params["w"], l=params["l"], ng=int(params.get("ng", 1)), area_d=params.get("ad", 0.0),
                area_s=params.get("as", 0.0), perimeter_d=params.get("pd", 0.0), perimeter_s=params.get("ps", 0.0))


def key(device):
    return (device["model"], device["g"], device["b"], round(device["l"] * 1e9), frozenset((device["d"], device["s"])))


def schematic_devices(path, cell):
    devices, inside = [], False
    for line in open(path):
        words = line.split(";")[0].split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and len(words) > 5 and words[5].startswith("sg13_"):
            devices.append(mos(words))
    return devices


def join_fingers(body, reference):
    groups, others = {}, []
    for line in body:
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 5 and words[5].startswith("sg13_"):
            device = mos(words)
            groups.setdefault(key(device), []).append(device)
        else:
            others.append(line)

    by_key = {}
    for device in reference:
        by_key.setdefault(key(device), []).append(device)

    joined = []
    for index, (group_key, fingers) in enumerate(sorted(groups.items(), key=lambda item: item[1][0]["name"])):
        width = sum(finger["w"] for finger in fingers)
        matches = [device for device in by_key.get(group_key, []) if abs(device["w"] - width) < 0.01 * width]
        first = matches[0] if len(matches) == 1 else fingers[0]
        name = first["name"] if len(matches) == 1 else f"xj{index}"
        drain, source = first["d"], first["s"]
        sums = dict(area_d=0.0, area_s=0.0, perimeter_d=0.0, perimeter_s=0.0)
        for finger in fingers:
            turned = finger["d"] != drain
            sums["area_d"] += finger["area_s"] if turned else finger["area_d"]
            sums["area_s"] += finger["area_d"] if turned else finger["area_s"]
            sums["perimeter_d"] += finger["perimeter_s"] if turned else finger["perimeter_d"]
            sums["perimeter_s"] += finger["perimeter_d"] if turned else finger["perimeter_s"]
        joined.append(f"{name} {drain} {first['g']} {source} {first['b']} {first['model']} "
                      f"w={width * 1e6:.4g}u l={first['l'] * 1e6:.4g}u ng={len(fingers)} "
                      f"ad={sums['area_d'] * 1e12:.5g}p as={sums['area_s'] * 1e12:.5g}p "
                      f"pd={sums['perimeter_d'] * 1e6:.5g}u ps={sums['perimeter_s'] * 1e6:.5g}u")
    named = sum(1 for line in joined if not line.startswith("xj"))
    return joined + others, named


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
        # Logs stay beside the netlist
        work = os.path.abspath(os.path.join(os.path.dirname(out), f"{cell}.work"))
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        magic_ports, body = magic_netlist(gds, cell, work)
        body, named = join_fingers(body, schematic_devices(schematic, cell))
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
    devices = sum(1 for line in body if " sg13_" in line)
    print(f"{cell}: {devices} devices, {named} named as in the schematic, {len(wells)} isolated wells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
