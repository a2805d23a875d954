#!/usr/bin/env python3
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
USAGE = """usage: mismatch_groups.py DEST GROUP [PATTERN]

Copies the project to DEST with mismatch left on in one group of MOS devices only. GROUP is
ota1, cccii1, ota2, cccii2, bank, follower, none or all, and PATTERN, a regular expression on
the instance name, narrows it. The cores become two cells (ccccta_1, ccccta_2), so that each
keeps its mismatch alone, and every device outside the group gets mm_ok=0."""
MOS_MODEL = re.compile(r"^sg13_lv_(n|p)mos$")
OTA_DEVICES = re.compile(r"^x(ma|mb|pa|pb|nt|nop|non|swpa|swpb|swnop|swnon)")
GROUPS = {                      # group: (cell, test on the instance name)
    "ota1": ("ccccta_1", OTA_DEVICES.match),
    "cccii1": ("ccccta_1", lambda name: not OTA_DEVICES.match(name)),
    "ota2": ("ccccta_2", OTA_DEVICES.match),
    "cccii2": ("ccccta_2", lambda name: not OTA_DEVICES.match(name)),
    "bank": ("biasbank", lambda name: True),
    "follower": ("infol", lambda name: True),
    "none": (None, None),
    "all": ("*", lambda name: True),
}


def mark(text, keep):
    """Add mm_ok=0 to every MOS instance that keep() refuses, ahead of any ; comment."""
    lines = []
    for line in text.splitlines():
        body, bar, comment = line.partition(";")
        fields = body.split()
        if (len(fields) > 5 and fields[0].lower().startswith("x") and MOS_MODEL.match(fields[5])
                and not keep(fields[0])):
            body = body.rstrip() + " mm_ok=0"
            line = body + ("  " + bar + comment if bar else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (3, 4) or argv[2] not in GROUPS:
        print(USAGE, file=sys.stderr)
        return 2
    dest = Path(argv[1])
    cell, test = GROUPS[argv[2]]
    narrow = re.compile(argv[3]) if len(argv) == 4 else None
    if dest.exists():
        shutil.rmtree(dest)
    shutil.copytree(ROOT, dest, ignore=shutil.ignore_patterns(".git", "build"))

    def keeper(name_of_cell):
        if cell not in ("*", name_of_cell):
            return lambda name: False
        return lambda name: bool(test(name)) and (narrow is None or bool(narrow.search(name)))

    # CORES AS TWO CELLS
    core = (ROOT / "spice/ccccta.spice").read_text()
    for index in (1, 2):
        name = f"ccccta_{index}"
        text = core.replace(".subckt ccccta ", f".subckt {name} ").replace(".ends ccccta", f".ends {name}")
        (dest / f"spice/{name}.spice").write_text(mark(text, keeper(name)))
    (dest / "spice/ccccta.spice").unlink()
    top = (ROOT / "spice/hakea_band.spice").read_text()
    top, count = re.subn(r"^(xcc([12]) .*) ccccta$", r"\1 ccccta_\2", top, flags=re.M)
    if count != 2:
        raise SystemExit("mismatch_groups.py: expected two core instances in hakea_band.spice")
    (dest / "spice/hakea_band.spice").write_text(top)
    config = (ROOT / "signoff/hakea_band.toml").read_text()
    old = 'cells = ["ccccta", "infol", "biasbank"]'
    if old not in config:
        raise SystemExit("mismatch_groups.py: cell list not found in signoff/hakea_band.toml")
    (dest / "signoff/hakea_band.toml").write_text(
        config.replace(old, 'cells = ["ccccta_1", "ccccta_2", "infol", "biasbank"]'))

    # OTHER CELLS
    for name in ("biasbank", "infol"):
        text = (ROOT / f"spice/{name}.spice").read_text()
        (dest / f"spice/{name}.spice").write_text(mark(text, keeper(name)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
