import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import mismatch_groups  # noqa: E402

CELL = """.subckt demo a b vdd vss
xma1 a b s vss sg13_lv_nmos w=22u l=2u ng=11
xbx1u g2 ix bx1m vss sg13_lv_nmos w=2.4u l=30u          ; I_x sink under M2
xcc g1 d1 cap_cmim w=5u l=5u
.ends demo
"""


def test_mark_puts_the_switch_ahead_of_a_comment():
    lines = mismatch_groups.mark(CELL, lambda name: name == "xma1").splitlines()
    assert lines[1] == "xma1 a b s vss sg13_lv_nmos w=22u l=2u ng=11"
    assert lines[2].startswith("xbx1u g2 ix bx1m vss sg13_lv_nmos w=2.4u l=30u mm_ok=0  ;")
    assert lines[3] == "xcc g1 d1 cap_cmim w=5u l=5u"


def test_copy_keeps_mismatch_in_one_group_only(tmp_path):
    dest = tmp_path / "copy"
    subprocess.run([sys.executable, os.path.join(ROOT, "benches", "mismatch_groups.py"), str(dest), "ota1"], check=True)
    core1 = (dest / "spice" / "ccccta_1.spice").read_text()
    core2 = (dest / "spice" / "ccccta_2.spice").read_text()
    bank = (dest / "spice" / "biasbank.spice").read_text()
    mos = [line for line in core2.splitlines() if " sg13_lv_" in line and line.startswith("x")]
    assert mos and all("mm_ok=0" in line.split(";")[0] for line in mos)
    assert "mm_ok=0" not in " ".join(line for line in core1.splitlines() if line.startswith(("xma", "xpa", "xnt")))
    assert "mm_ok=0" in next(line for line in core1.splitlines() if line.startswith("xm1 "))
    assert all("mm_ok=0" in line.split(";")[0] for line in bank.splitlines() if " sg13_lv_" in line and line.startswith("x"))
    assert not (dest / "spice" / "ccccta.spice").exists()
    assert "ccccta_1" in (dest / "spice" / "hakea_band.spice").read_text()


def test_unknown_group_is_refused(tmp_path):
    assert mismatch_groups.main(["mismatch_groups.py", str(tmp_path / "copy"), "nogroup"]) == 2
