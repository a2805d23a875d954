#!/usr/bin/env python3
import math
import sys

import klayout.db as db

# LAYERS (GDS layer, datatype), from the kit's layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
DIGISUB = (60, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# Wide-metal spacing: rule, layer, space, width a line must exceed, parallel run it must exceed (um)
WIDE_SPACING_RULES = [
    ("M1.e", METAL1, 0.22, 0.3, 1.0),
    ("M1.f", METAL1, 0.6, 10.0, 10.0),
    ("M2.e", METAL2, 0.24, 0.39, 1.0),
    ("M2.f", METAL2, 0.6, 10.0, 10.0),
    ("M3.e", METAL3, 0.24, 0.39, 1.0),
    ("M3.f", METAL3, 0.6, 10.0, 10.0),
    ("M4.e", METAL4, 0.24, 0.39, 1.0),
    ("M4.f", METAL4, 0.6, 10.0, 10.0),
    ("M5.e", METAL5, 0.24, 0.39, 1.0),
    ("M5.f", METAL5, 0.6, 10.0, 10.0),
    ("TM2.bR", TOPMETAL2, 5.0, 5.0, 50.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"
CIRCLE_POINTS = 256


class CheckError(Exception):
    pass


# INPUT

def read_cell(path, name):
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror}")
    if header != GDS_HEADER:
        raise CheckError(f"{path}: not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: {error}")

    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path}: no cell named {name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


# LU.B: N+ IN PWELL TO THE NEAREST SUBSTRATE TIE
#
# The derivations follow the kit's DRC deck (common derivations and table 7.2):
# PWell is the cell's extent less NWell, PWell:block and the DigiSub boundary,
# N+ is Activ not under pSD or nSD:block, and a tie is Activ under pSD, both in PWell.
#
# An isolated p-well (isolbox, nBuLay under a PWell ringed by NWell) is not a well
# here and stays PWell, because the kit's PWell for LU.b subtracts NWell only and
# never looks at nBuLay. N+ in an isolbox must therefore reach a tie, and a pSD tap
# inside the isolbox counts as one. As in the kit, a tie is not traced to its well,
# so a tap on the far side of an NWell ring counts too.
#
# The kit grows the ties by 40 octagonal steps of 0.5 um and flags only N+ shapes
# that touch none of it. Here the distance is Euclidean and taken from every point
# of N+ ("any portion of N+Activ", SG13G2 Layout Rules, section 7.2.2), which is
# stricter.

def disk(radius, points):
    # Vertices on the circle, so a covering radius comes out high by a factor of 1/cos(pi/points) at most
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / points)),
                                round(radius * math.sin(2 * math.pi * step / points)))
                       for step in range(points)])


def uncovered(nplus, ties, radius, points):
    near = ties.interacting(db.Region(nplus.bbox().enlarged(radius + 1, radius + 1)))
    return nplus - near.minkowski_sum(disk(radius, points))


def covering_radius(nplus, ties, low, high, points):
    """Bisect between an uncovered and a covered radius in database units."""
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(nplus, ties, middle, points)
        if left.is_empty():
            high = middle
        else:
            # Only what is left can hold the farthest point
            low, nplus = middle, left
    return high


def lub_regions(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    digisub = region(layout, cell, DIGISUB)
    digisub_boundary = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    pwell = (db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
             - digisub_boundary)
    nplus = (activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    return nplus, ties


def lub_distance(layout, cell):
    """Largest distance in um from a point of N+ in PWell to the nearest tie, None without N+."""
    nplus, ties = lub_regions(layout, cell)
    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise CheckError("N+ area in PWell but no substrate tie at all")
    ties.merge()

    # Coarse pass on a 16-gon
    # The radius doubles from 1 um, because disks far larger than the answer
    # overlap by the thousand and make the boolean operations crawl.
    coarse_points = 16
    shrink = math.cos(math.pi / coarse_points)
    extent = nplus.bbox() + ties.bbox()
    limit = 2 * math.hypot(extent.width(), extent.height()) / shrink
    low, high, remaining = 0, to_dbu(layout, 1.0), nplus
    while True:
        left = uncovered(remaining, ties, high, coarse_points)
        if left.is_empty():
            break
        if high > limit:
            raise CheckError("N+ area not covered at twice the layout's diagonal")
        low, high, remaining = high, 2 * high, left
    coarse = covering_radius(remaining, ties, low, high, coarse_points)

    # Fine pass on what lies beyond the coarse lower bound
    low = max(0, int(coarse * shrink) - 2)
    farthest = uncovered(nplus, ties, low, coarse_points)
    high = covering_radius(farthest, ties, low, coarse, CIRCLE_POINTS)
    return high * layout.dbu


# WIDE-METAL SPACING
#
# The kit checks every metal edge against the wide part of the same layer
# (the layer opened by half the width). Its check is shielded, and the wide
# part's own edges shield the metal edges beneath them, so a pair of two wide
# lines is never flagged. Here the narrow-to-wide pairs come from the same
# check and the wide-to-wide pairs from a space check of the wide part alone.
# A pair found by both counts once, and a pair breaking two rules counts for each.

def edge_key(edge):
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


def distinct_pairs(edge_pairs):
    return {tuple(sorted((edge_key(pair.first), edge_key(pair.second)))) for pair in edge_pairs.each()}


def wide_spacing(layout, cell):
    """Violating edge pairs of each wide-metal spacing rule."""
    counts = {}
    for rule, layer, space, width, run in WIDE_SPACING_RULES:
        metal = region(layout, cell, layer)
        source = metal
        if layer == TOPMETAL2:
            source = metal - region(layout, cell, IND)
        half = to_dbu(layout, width / 2)
        wide = source.sized(-half).sized(half)

        limit = to_dbu(layout, space)
        shortest = to_dbu(layout, run) + 1
        to_wide = metal.separation_check(wide, limit, False, db.Metrics.Euclidian, None, shortest, None)
        between_wide = wide.space_check(limit, False, db.Metrics.Euclidian, None, shortest, None)
        counts[rule] = len(distinct_pairs(to_wide) | distinct_pairs(between_wide))
    return counts


# PORT LABELS
#
# With a netlist given, the texts on the metal pin layers in the top cell must name exactly
# the ports of the cell's subcircuit there, so the figures belong to the circuit that was
# extracted. Texts on the metal text layers name inner nets and are not ports.

METAL_PINS = [(8, 2), (10, 2), (30, 2), (50, 2), (67, 2), (126, 2), (134, 2)]


def netlist_ports(path, name):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror}")
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return set(words[2:])
    raise CheckError(f"{path}: no subcircuit named {name}")


def port_labels(layout, cell):
    labels = set()
    for layer in METAL_PINS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text_string)
    return labels


def check_ports(layout, cell, netlist, name):
    ports = netlist_ports(netlist, name)
    labels = port_labels(layout, cell)
    if ports != labels:
        raise CheckError(f"port labels differ from the netlist: unlabelled {sorted(ports - labels)}, "
                         f"not ports {sorted(labels - ports)}")


# MAIN

def main(argv):
    if len(argv) not in (3, 4):
        print("usage: rules.py GDS CELL [NETLIST]", file=sys.stderr)
        return 2
    try:
        layout, cell = read_cell(argv[1], argv[2])
        if len(argv) == 4:
            check_ports(layout, cell, argv[3], argv[2])
        distance = lub_distance(layout, cell)
        counts = wide_spacing(layout, cell)
    except CheckError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    if distance is None:
        print("rules.py: no N+ area in PWell, LU.b has nothing to measure", file=sys.stderr)
        distance = 0.0
    for rule, count in counts.items():
        if count:
            print(f"rules.py: {rule} {count} pairs", file=sys.stderr)
    print(f"lub_distance_um = {distance:.3f}")
    print(f"wide_spacing_violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
