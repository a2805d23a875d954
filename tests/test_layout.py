import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LVS = os.path.join(ROOT, "layout", "lvs.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import extract  # noqa: E402

SCHEMATIC = """\
.subckt pair a b g vdd vss
xn1 a g vss vss sg13_lv_nmos w=2u l=1u ng=2
xp1 b g vdd vdd sg13_lv_pmos w=1u l=1u
xiso a vdd vss isolbox l=10u w=6u
.ends pair
"""

# Fingers as Magic writes them, one turned, with wiring capacitors
EXTRACTED = """\
.subckt pair a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=1u
X1 vss g a vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=1u
X2 b g vdd vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u
C0 a vss 1.5f
C1 a g 0.2f
xiso_drawn0 a vdd vss isolbox l=10.000u w=6.000u
.ends pair
"""


def run_lvs(tmp_path, extracted, schematic=SCHEMATIC):
    (tmp_path / "layout.spice").write_text(extracted)
    (tmp_path / "schematic.spice").write_text(schematic)
    return subprocess.run([sys.executable, LVS, str(tmp_path / "layout.spice"), str(tmp_path / "schematic.spice"),
                           "pair"], capture_output=True, text=True, timeout=120)


# OWN MATCH

def test_matching_netlists_give_no_error(tmp_path):
    result = run_lvs(tmp_path, EXTRACTED)
    assert result.returncode == 0
    assert result.stdout == "lvs_errors = 0\n"


@pytest.mark.parametrize("change", [
    ("xiso_drawn0 a vdd vss", "xiso_drawn0 b vdd vss"),      # isolated well on the wrong net
    ("X2 b g vdd vdd", "X2 b g vdd b"),                      # bulk moved
    ("w=1u l=1u\nC0", "w=1u l=2u\nC0"),                      # a size
])
def test_a_difference_is_an_error(tmp_path, change):
    result = run_lvs(tmp_path, EXTRACTED.replace(*change))
    assert result.returncode == 0
    assert result.stdout == "lvs_errors = 1\n"


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, LVS, str(tmp_path / "none.spice"), str(tmp_path / "none.spice"), "pair"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""


# FINGERS TO DEVICES

def test_fingers_are_joined_and_named(tmp_path):
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    body = [line for line in EXTRACTED.splitlines()[1:-1]]
    joined, named = extract.join_fingers(body, extract.schematic_devices(str(tmp_path / "schematic.spice"), "pair"))
    assert named == 2
    nmos = [line for line in joined if line.startswith("xn1 ")]
    assert nmos == ["xn1 a g vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.4p as=0.2p pd=4u ps=2u"]
    assert [line for line in joined if line.startswith(("C", "xiso"))] == body[3:]


def test_a_device_with_two_matches_keeps_a_new_name(tmp_path):
    schematic = SCHEMATIC.replace("xp1 b g vdd vdd sg13_lv_pmos w=1u l=1u",
                                  "xp1 b g vdd vdd sg13_lv_pmos w=1u l=1u\nxp2 b g vdd vdd sg13_lv_pmos w=1u l=1u")
    (tmp_path / "schematic.spice").write_text(schematic)
    body = EXTRACTED.splitlines()[1:-1]
    joined, named = extract.join_fingers(body, extract.schematic_devices(str(tmp_path / "schematic.spice"), "pair"))
    assert named == 1
    assert any(line.startswith("xj") and " sg13_lv_pmos " in line for line in joined)
