import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import rules  # noqa: E402

NBULAY = (32, 0)


def write_gds(path, shapes, children=(), name="TOP"):
    """shapes and each child's shapes: (layer, DBox or DPolygon) in um; children: (shapes, dx, dy)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, shape in shapes:
        top.shapes(layout.layer(*layer)).insert(shape)
    for number, (child_shapes, dx, dy) in enumerate(children):
        child = layout.create_cell(f"CHILD{number}")
        for layer, shape in child_shapes:
            child.shapes(layout.layer(*layer)).insert(shape)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(dx, dy)))
    layout.write(str(path))
    return str(path)


def figures(path, capsys, cell="TOP"):
    assert rules.main(["rules.py", path, cell]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["lub_distance_um", "wide_spacing_violations"]
    return float(lines[0].split(" = ")[1]), int(lines[1].split(" = ")[1])


def nplus(left, bottom, right, top):
    return [(rules.ACTIV, db.DBox(left, bottom, right, top))]


def tie(left, bottom, right, top):
    box = db.DBox(left, bottom, right, top)
    return [(rules.ACTIV, box), (rules.PSD, box.enlarged(0.1, 0.1))]


# LU.B

@pytest.mark.parametrize("gap", [19.0, 21.0])
def test_lub_figure_is_the_farthest_point(tmp_path, capsys, gap):
    # tie in a placed child cell, so the cell is read flattened
    path = write_gds(tmp_path / "lub.gds", nplus(0, 0, 1, 1), [(tie(0, -5, 1, 6), gap, 0)])
    distance, _ = figures(path, capsys)
    assert distance == pytest.approx(gap, abs=0.005)


@pytest.mark.parametrize("mirror", [1, -1])
def test_lub_worst_point_between_two_ties(tmp_path, capsys, mirror):
    # Strip from 0 to 30 um, ties 1 um before it and 3 um after it: worst at x = 16
    def span(left, right, bottom, top):
        left, right = sorted((mirror * left, mirror * right))
        return left, bottom, right, top

    shapes = nplus(*span(0, 30, 0, 1)) + tie(*span(-2, -1, -5, 6)) + tie(*span(33, 34, -5, 6))
    distance, _ = figures(write_gds(tmp_path / "strip.gds", shapes), capsys)
    assert distance == pytest.approx(17.0, abs=0.005)


@pytest.mark.parametrize("order", [(5.0, 12.0), (12.0, 5.0)])
def test_lub_takes_the_worst_of_two_areas(tmp_path, capsys, order):
    shapes = []
    for number, gap in enumerate(order):
        y = 100 * number
        shapes += nplus(0, y, 1, y + 1) + tie(1 + gap, y - 5, 2 + gap, y + 6)
    distance, _ = figures(write_gds(tmp_path / "two.gds", shapes), capsys)
    assert distance == pytest.approx(13.0, abs=0.005)


def test_lub_distance_is_euclidean(tmp_path, capsys):
    path = write_gds(tmp_path / "diagonal.gds", tie(0, 0, 1, 1) + nplus(13, 13, 14, 14))
    distance, _ = figures(path, capsys)
    assert distance == pytest.approx(13 * math.sqrt(2), abs=0.005)


def test_lub_guard_ring_with_worst_point_inside(tmp_path, capsys):
    ring = db.DPolygon(db.DBox(-10, -10, 10, 10))
    ring.insert_hole(db.DBox(-9, -9, 9, 9))
    shapes = [(rules.ACTIV, ring), (rules.PSD, ring)] + nplus(-1, -1, 1, 1)
    distance, _ = figures(write_gds(tmp_path / "ring.gds", shapes), capsys)
    assert distance == pytest.approx(9.0, abs=0.005)


def test_lub_skips_nplus_in_nwell_under_pwell_block_and_nsd_block(tmp_path, capsys):
    shapes = nplus(0, 0, 1, 1) + tie(5, 0, 6, 1)
    shapes += nplus(100, 0, 101, 1) + [(rules.NWELL, db.DBox(99, -1, 102, 2))]
    shapes += nplus(200, 0, 201, 1) + [(rules.PWELL_BLOCK, db.DBox(199, -1, 202, 2))]
    shapes += nplus(300, 0, 301, 1) + [(rules.NSD_BLOCK, db.DBox(299, -1, 302, 2))]
    distance, _ = figures(write_gds(tmp_path / "wells.gds", shapes), capsys)
    assert distance == pytest.approx(5.0, abs=0.005)


def test_lub_nplus_in_isolated_pwell_is_measured(tmp_path, capsys):
    # isolbox: nBuLay under a PWell ringed by NWell, N+ 40 um from the nearest tie
    ring = db.DPolygon(db.DBox(30, -10, 60, 20))
    ring.insert_hole(db.DBox(32, -8, 58, 18))
    shapes = tie(0, 0, 1, 1) + [(NBULAY, db.DBox(30, -10, 60, 20)), (rules.NWELL, ring)] + nplus(40, 0, 41, 1)
    distance, _ = figures(write_gds(tmp_path / "isolbox.gds", shapes), capsys)
    assert distance == pytest.approx(40.0, abs=0.005)


def test_lub_without_nplus_is_zero_and_says_so(tmp_path, capsys):
    path = write_gds(tmp_path / "ties.gds", tie(0, 0, 1, 1) + [(rules.METAL1, db.DBox(0, 0, 5, 5))])
    assert rules.main(["rules.py", path, "TOP"]) == 0
    output = capsys.readouterr()
    assert output.out.splitlines()[0] == "lub_distance_um = 0.000"
    assert "no N+ area" in output.err


def test_lub_nplus_without_tie_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "untied.gds", nplus(0, 0, 1, 1))
    assert rules.main(["rules.py", path, "TOP"]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "no substrate tie" in output.err


# WIDE-METAL SPACING

# layer, wide width, narrow width, space under and over the limit, run over and under the limit
SPACING_CASES = {
    "M1.e": (rules.METAL1, 0.31, 0.2, 0.21, 0.23, 1.1, 0.9),
    "M2.e": (rules.METAL2, 0.40, 0.2, 0.23, 0.25, 1.1, 0.9),
    "M3.e": (rules.METAL3, 0.40, 0.2, 0.23, 0.25, 1.1, 0.9),
    "M4.e": (rules.METAL4, 0.40, 0.2, 0.23, 0.25, 1.1, 0.9),
    "M5.e": (rules.METAL5, 0.40, 0.2, 0.23, 0.25, 1.1, 0.9),
    "M1.f": (rules.METAL1, 10.1, 0.2, 0.59, 0.61, 10.5, 9.9),
    "M2.f": (rules.METAL2, 10.1, 0.2, 0.59, 0.61, 10.5, 9.9),
    "M5.f": (rules.METAL5, 10.1, 0.2, 0.59, 0.61, 10.5, 9.9),
    "TM2.bR": (rules.TOPMETAL2, 5.1, 2.0, 4.9, 5.1, 51.0, 49.0),
}


def pair_gds(path, layer, left_width, right_width, space, run):
    shapes = [(layer, db.DBox(0, 0, left_width, run)),
              (layer, db.DBox(left_width + space, 0, left_width + space + right_width, run))]
    return write_gds(path, shapes)


def violations(path, capsys):
    return figures(path, capsys)[1]


@pytest.mark.parametrize("rule", SPACING_CASES)
@pytest.mark.parametrize("wide_side", ["left", "right", "both"])
def test_spacing_just_under_the_limit_counts_once(tmp_path, capsys, rule, wide_side):
    layer, wide, narrow, under, _, run, _ = SPACING_CASES[rule]
    left = wide if wide_side in ("left", "both") else narrow
    right = wide if wide_side in ("right", "both") else narrow
    assert violations(pair_gds(tmp_path / "pair.gds", layer, left, right, under, run), capsys) == 1


@pytest.mark.parametrize("rule", SPACING_CASES)
@pytest.mark.parametrize("wide_side", ["left", "right"])
def test_spacing_just_over_the_limit_passes(tmp_path, capsys, rule, wide_side):
    layer, wide, narrow, _, over, run, _ = SPACING_CASES[rule]
    left, right = (wide, narrow) if wide_side == "left" else (narrow, wide)
    assert violations(pair_gds(tmp_path / "pair.gds", layer, left, right, over, run), capsys) == 0


@pytest.mark.parametrize("rule", SPACING_CASES)
@pytest.mark.parametrize("wide_side", ["left", "right"])
def test_short_run_does_not_count(tmp_path, capsys, rule, wide_side):
    layer, wide, narrow, under, _, _, short = SPACING_CASES[rule]
    left, right = (wide, narrow) if wide_side == "left" else (narrow, wide)
    assert violations(pair_gds(tmp_path / "pair.gds", layer, left, right, under, short), capsys) == 0


@pytest.mark.parametrize("rule, narrow", [("M1.e", 0.29), ("M2.e", 0.38), ("M1.f", 9.9), ("TM2.bR", 4.9)])
def test_narrow_pair_does_not_count(tmp_path, capsys, rule, narrow):
    layer, _, _, under, _, run, _ = SPACING_CASES[rule]
    assert violations(pair_gds(tmp_path / "pair.gds", layer, narrow, narrow, under, run), capsys) == 0


def test_offset_lines_count_by_their_overlap(tmp_path, capsys):
    for overlap, expected in ((0.9, 0), (1.1, 1)):
        shapes = [(rules.METAL1, db.DBox(0, 0, 0.31, 5)),
                  (rules.METAL1, db.DBox(0.52, 5 - overlap, 0.72, 10 - overlap))]
        assert violations(write_gds(tmp_path / "offset.gds", shapes), capsys) == expected


def test_wide_line_between_two_narrow_lines_gives_two_pairs(tmp_path, capsys):
    shapes = [(rules.METAL2, db.DBox(0, 0, 0.2, 2)), (rules.METAL2, db.DBox(0.43, 0, 0.83, 2)),
              (rules.METAL2, db.DBox(1.06, 0, 1.26, 2))]
    assert violations(write_gds(tmp_path / "three.gds", shapes), capsys) == 2


def test_pair_breaking_both_metal1_rules_counts_for_each(tmp_path, capsys):
    assert violations(pair_gds(tmp_path / "pair.gds", rules.METAL1, 10.1, 10.1, 0.21, 10.5), capsys) == 2


def test_topmetal2_under_ind_is_not_wide(tmp_path, capsys):
    shapes = [(rules.TOPMETAL2, db.DBox(0, 0, 5.1, 51)), (rules.TOPMETAL2, db.DBox(10, 0, 12, 51)),
              (rules.IND, db.DBox(-1, -1, 6, 52))]
    assert violations(write_gds(tmp_path / "inductor.gds", shapes), capsys) == 0


# INPUTS THAT MUST FAIL

def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, timeout=120)


def test_good_file_runs_from_the_command_line(tmp_path):
    path = write_gds(tmp_path / "good.gds", nplus(0, 0, 1, 1) + tie(3, 0, 4, 1))
    result = run_script(path, "TOP")
    assert result.returncode == 0
    assert result.stdout == "lub_distance_um = 3.000\nwide_spacing_violations = 0\n"


def test_missing_file_fails(tmp_path):
    result = run_script(str(tmp_path / "none.gds"), "TOP")
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr


@pytest.mark.parametrize("garble", ["text", "truncated"])
def test_garbled_file_fails(tmp_path, garble):
    path = write_gds(tmp_path / "good.gds", nplus(0, 0, 1, 1) + tie(3, 0, 4, 1))
    data = open(path, "rb").read()
    data = b"not a layout\n" * 20 if garble == "text" else data[:len(data) // 2]
    (tmp_path / "bad.gds").write_bytes(data)
    result = run_script(str(tmp_path / "bad.gds"), "TOP")
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "good.gds", nplus(0, 0, 1, 1) + tie(3, 0, 4, 1))
    result = run_script(path, "CHANNEL")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "CHANNEL" in result.stderr


# PORT LABELS AGAINST A NETLIST

def labelled_gds(path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, shape in nplus(0, 0, 1, 1) + tie(3, 0, 4, 1):
        top.shapes(layout.layer(*layer)).insert(shape)
    for number, label in enumerate(labels):
        top.shapes(layout.layer(30, 0)).insert(db.DBox(number, 5, number + 0.5, 5.5))
        top.shapes(layout.layer(30, 2)).insert(db.DText(label, db.DTrans(number + 0.25, 5.25)))
    # an inner net's name on the text layer is no port
    top.shapes(layout.layer(30, 25)).insert(db.DText("inner", db.DTrans(0.25, 5.25)))
    layout.write(str(path))
    return str(path)


def netlist(path, ports):
    path.write_text(f"* cell\n.subckt TOP {' '.join(ports)}\nr1 a b 1k\n.ends TOP\n")
    return str(path)


def test_ports_that_match_the_netlist_pass(tmp_path):
    gds = labelled_gds(tmp_path / "ports.gds", ["a", "b"])
    result = run_script(gds, "TOP", netlist(tmp_path / "top.spice", ["b", "a"]))
    assert result.returncode == 0
    assert result.stdout == "lub_distance_um = 3.000\nwide_spacing_violations = 0\n"


@pytest.mark.parametrize("ports", [["a"], ["a", "b", "c"]])
def test_ports_that_differ_from_the_netlist_fail(tmp_path, ports):
    gds = labelled_gds(tmp_path / "ports.gds", ["a", "b"])
    result = run_script(gds, "TOP", netlist(tmp_path / "top.spice", ports))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "port labels" in result.stderr


def test_netlist_without_the_cell_fails(tmp_path):
    gds = labelled_gds(tmp_path / "ports.gds", ["a", "b"])
    path = tmp_path / "other.spice"
    path.write_text(".subckt OTHER a b\nr1 a b 1k\n.ends OTHER\n")
    result = run_script(gds, "TOP", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
