#!/usr/bin/env python3
import os
import re
import sys

KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KLAYOUT_TECH)
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python"))
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "spice", "ccccta.spice")

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# GRID (um)
VIA = 0.19
PAD = 0.29            # metal around a via, 0.05 on every side
TRACK_PITCH = 0.5
RISER_PITCH = 0.7
UNIT_GAP = 1.2        # active to active inside a group
GROUP_GAP = 4.0       # wells of different nets need their ties and 0.62 um between them
GATE_PIN = -0.75      # gate pin column, left of the unit's active
TIE_PIN = -1.6
TIE_LEFT = -1.9
ISO_MARGIN = 0.6      # content to the isolated well's edge
ISO_RING = 1.05       # isolbox well width
CHANNEL_MARGIN = 0.5

# COMMON-CENTROID SPLITS
# Halves of M1, M3, M2 and M4, and the doublet in fingers of 1u, all merged back by LVS
SPLITS = {
    "xm1": [("a", 1.5, 1), ("b", 1.5, 1)],
    "xm3": [("a", 1.5, 1), ("b", 1.5, 1)],
    "xm2": [("a", 6.0, 1), ("b", 6.0, 1)],
    "xm4": [("a", 6.0, 1), ("b", 6.0, 1)],
    "xma1": [(str(index), 1.0, 1) for index in range(22)],
    "xma2": [(str(index), 1.0, 1) for index in range(6)],
    "xmb1": [(str(index), 1.0, 1) for index in range(6)],
    "xmb2": [(str(index), 1.0, 1) for index in range(22)],
}


def doublet_rows():
    # Row two is row one turned by 180 degrees, so every device has its centroid in the middle
    pairs = []
    for index in range(11):
        pairs.append(("xma1", "xmb2"))
        if index in (1, 5, 9):
            pairs.append(("xma2", "xmb1"))
    count = {}
    first = []
    for pair in pairs:
        for device in pair:
            number = count.get(device, 0)
            count[device] = number + 1
            first.append(f"{device}.{number}")
    second = []
    for pair in reversed(pairs):
        for device in reversed(pair):
            number = count[device]
            count[device] = number + 1
            second.append(f"{device}.{number}")
    dummy = "dummy:n:1:2:vss"
    return [("sub", "vss", [dummy] + first + [dummy])], [("sub", "vss", [dummy] + second + [dummy])]


DOUBLET_FIRST, DOUBLET_SECOND = doublet_rows()

# FLOORPLAN
# Rows from the bottom up: O+ sinks, OTA tails, doublet, translinear loop, X mirrors, loop
# bias, O- sinks, PMOS mirrors and loads, and the pole-splitting capacitor on top.
FLOORPLAN = [
    [("sub", "vss", ["xnopl"])],
    [("sub", "vss", ["xnopf1l"])],
    [("sub", "vss", ["xnopf2l"])],
    [("sub", "vss", ["xnopf3l"])],
    [("sub", "vss", ["xnopf4l"])],
    [("sub", "vss", ["xnopf5l"])],
    [("sub", "vss", ["xnopu", "xnopf1u"])],
    [("sub", "vss", ["xnopf2u", "xnopf3u"])],
    [("sub", "vss", ["xnopf4u", "xnopf5u", "xswnopa", "xswnopb", "xswnopc", "xswnopd"])],
    [("sub", "vss", ["xntl"])],
    [("sub", "vss", ["xntu", "xntau", "xntbu"])],
    [("sub", "vss", ["xntal", "xntbl"])],
    DOUBLET_FIRST,
    DOUBLET_SECOND,
    [("iso", "y", ["xm1.a"]), ("iso", "x", ["xm3.a", "xm3.b"]), ("iso", "y", ["xm1.b"]),
     ("sub", "vss", ["xfa", "xfb", "xn4ac", "xbx4", "xbx5"])],
    [("well", "y", ["dummy:p:6:2:y", "xm2.a"]), ("well", "x", ["xm4.a", "xm4.b"]),
     ("well", "y", ["xm2.b", "dummy:p:6:2:y"]), ("well", "ta", ["xaa", "xab"])],
    [("sub", "vss", ["xn3u", "xn3au", "xn4u", "xn4au", "xn5u", "xn4bu", "xn4f1u", "xn4f2u", "xn4f3u",
                     "xn4f4u", "xn4f5u", "xswn4a", "xswn4b", "xswn4c", "xswn4d"])],
    [("sub", "vss", ["xn3l", "xn3al", "xn4l", "xn4al"])],
    [("sub", "vss", ["xn5l", "xn4bl", "xn4f1l", "xn4f2l"])],
    [("sub", "vss", ["xn4f3l", "xn4f4l", "xn4f5l"])],
    [("sub", "vss", ["xbxu", "xbx1u", "xbx2u", "xbx3u"])],
    [("sub", "vss", ["xbxl", "xbx1l"])],
    [("sub", "vss", ["xbx2l", "xbx3l"])],
    [("sub", "vss", ["xalu", "xall"])],
    [("sub", "vss", ["xal1u", "xal1l"])],
    [("sub", "vss", ["xnonl"])],
    [("sub", "vss", ["xnonf1l"])],
    [("sub", "vss", ["xnonf2l"])],
    [("sub", "vss", ["xnonf3l"])],
    [("sub", "vss", ["xnonf4l"])],
    [("sub", "vss", ["xnonf5l"])],
    [("sub", "vss", ["xnonu", "xnonf1u"])],
    [("sub", "vss", ["xnonf2u", "xnonf3u"])],
    [("sub", "vss", ["xnonf4u", "xnonf5u", "xswnona", "xswnonb", "xswnonc", "xswnond"])],
    [("well", "vdd", ["xpx", "xpx1", "xpx2", "xpr", "xp3", "xp3a", "xp3b", "xp3c"])],
    [("well", "vdd", ["xp4", "xp4a", "xp4d", "xpa1", "xpb1", "xswp3a", "xswp3b", "xswpaa", "xswpab",
                      "xswpba", "xswpbb"])],
    [("well", "vdd", ["xpa", "xpa2"])],
    [("well", "vdd", ["xpb", "xpb2"])],
    [("cap", None, ["xcc"])],
]

PORTS = ["y", "x", "zp", "zn", "ip", "in", "op", "on", "ix", "it", "upper", "lower", "d1", "sense",
         "vdd", "vss"]


def um(value):
    return int(round(value * 1000))


def value(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.]+)([unm]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


# NETLIST

def read_devices(path):
    devices = {}
    for line in open(path):
        line = line.split(";")[0].strip()
        if not line.startswith("x"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source, bulk = nodes
            devices[words[0]] = dict(kind=model[-4], w=value(params["w"]), l=value(params["l"]),
                                     ng=int(params.get("ng", 1)), d=drain, g=gate, s=source, b=bulk)
        elif model == "cap_cmim":
            devices[words[0]] = dict(kind="cap", w=value(params["w"]), l=value(params["l"]),
                                     top=nodes[0], bottom=nodes[1])
    return devices


def unit_of(name, devices):
    if name.startswith("dummy:"):
        _, kind, width, length, net = name.split(":")
        return dict(kind=kind, w=float(width), l=float(length), ng=1, d=net, g=net, s=net, b=net)
    if "." in name:
        base, part = name.split(".")
        for suffix, width, fingers in SPLITS[base]:
            if suffix == part:
                return dict(devices[base], w=width, ng=fingers)
        raise KeyError(name)
    return dict(devices[name])


# DRAWING

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ccccta")
        self.pins = []          # (x, y, net, channel, faces down)
        self.isolboxes = []
        self.wells = []
        self.axis = None        # a row above its channel is drawn mirrored about this line
        self.channel = 0

    def flip(self, y):
        return y if self.axis is None else 2 * self.axis - y

    def box(self, layer, left, bottom, right, top):
        bottom, top = sorted((self.flip(bottom), self.flip(top)))
        self.top.shapes(self.layout.layer(*layer)).insert(db.Box(um(left), um(bottom), um(right), um(top)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, x, y, net):
        self.pins.append((x, self.flip(y), net, self.channel, self.axis is not None))

    def pcell(self, name, x, y, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} not found")
        if self.axis is None:
            trans = db.Trans(um(x), um(y))
        else:
            trans = db.Trans(db.Trans.M0, um(x), um(self.flip(y)))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell

    def via_stack(self, x, y, low, high):
        # Metal levels 1 to 5; a pad on every level between
        metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
        vias = [VIA1, VIA2, VIA3, VIA4]
        for level in range(low, high):
            self.square(vias[level - 1], x, y, VIA)
        for level in range(low, high + 1):
            self.square(metals[level - 1], x, y, 0.4)   # 0.4 um square meets the 0.144 um2 minimum area

    def tie_strip(self, left, right, y_bottom, p_type):
        # Taps 0.4 um high with contacts every micron
        self.box(ACTIV, left, y_bottom, right, y_bottom + 0.4)
        if p_type:
            self.box(PSD, left - 0.1, y_bottom - 0.1, right + 0.1, y_bottom + 0.5)
        self.box(METAL1, left, y_bottom + 0.04, right, y_bottom + 0.36)
        x = left + 0.12
        while x + 0.28 <= right:
            self.box(CONT, x, y_bottom + 0.12, x + 0.16, y_bottom + 0.28)
            x += 1.0

    def mos(self, unit, x0, y0):
        finger = unit["w"] / unit["ng"]
        length = unit["l"]
        name = "nmos" if unit["kind"] == "n" else "pmos"
        self.pcell(name, x0, y0, {"w": f"{unit['w']:g}u", "l": f"{length:g}u",
                                  "ng": unit["ng"]})
        pitch = length + 0.38

        # Source and drain strips, alternating from the left
        for strip in range(unit["ng"] + 1):
            x = x0 + 0.15 + strip * pitch
            net = unit["s"] if strip % 2 == 0 else unit["d"]
            y = y0 + finger + 0.10
            self.square(METAL1, x, y, PAD)
            self.square(VIA1, x, y, VIA)
            self.pin(x, y, net)

        # Gates joined below the active by a Metal1 bar
        y_contact = y0 - 0.44
        last = x0
        for gate in range(unit["ng"]):
            left = x0 + 0.34 + gate * pitch
            self.box(GATPOLY, left, y0 - 0.62, left + length, y0)
            centre = left + length / 2
            self.square(CONT, centre, y_contact, 0.16)
            last = centre
        self.box(METAL1, x0 + GATE_PIN - 0.15, y0 - 0.57, last + 0.13, y0 - 0.31)
        self.square(METAL1, x0 + GATE_PIN, y_contact, PAD)
        self.square(VIA1, x0 + GATE_PIN, y_contact, VIA)
        self.pin(x0 + GATE_PIN, y_contact, unit["g"])
        return x0 + unit["ng"] * pitch + 0.30, finger

    def cap(self, unit, x0, y0):
        # cap_cmim: bottom plate on Metal5, top plate on TopMetal1, each taken down to Metal2
        width, length = unit["w"], unit["l"]
        self.pcell("cmim", x0, y0, {"w": f"{width:g}u", "l": f"{length:g}u"})
        self.box(METAL5, x0 + 1.0, y0 - 1.6, x0 + 1.6, y0 - 0.6)
        self.via_stack(x0 + 1.3, y0 - 1.25, 2, 5)
        self.pin(x0 + 1.3, y0 - 1.25, unit["bottom"])
        right = x0 + length
        self.box(TOPMETAL1, right - 1.0, y0 + 1.7, right + 2.6, y0 + 3.34)
        self.box(METAL5, right + 1.4, y0 + 0.9, right + 2.4, y0 + 3.02)
        self.square(TOPVIA1, right + 1.9, y0 + 2.52, 0.42)
        self.via_stack(right + 1.9, y0 + 1.25, 2, 5)
        self.pin(right + 1.9, y0 + 1.25, unit["top"])
        return right + 2.6, width + 0.6


# PLACEMENT

def group_units(group, devices):
    return [unit_of(name, devices) for name in group[2]]


def group_extent(kind, units):
    """Heights below and above the row's base line."""
    top = max(unit["w"] / unit.get("ng", 1) for unit in units) + 0.25
    if kind == "cap":
        return 1.9, units[0]["w"] + 0.7
    below = 1.6
    if kind == "iso":
        return below + ISO_MARGIN + ISO_RING, top + ISO_MARGIN + ISO_RING
    if kind == "well":
        return 1.75, top + 0.1
    return below, top


def draw_group(drawing, kind, net, units, x, y0):
    start = x
    if kind == "iso":
        x += -TIE_LEFT + ISO_MARGIN + ISO_RING
    elif kind != "cap":
        x += -TIE_LEFT + 0.25
    first = x
    heights = []
    for index, unit in enumerate(units):
        if index:
            x += UNIT_GAP
        if kind == "cap":
            x, height = drawing.cap(unit, x, y0)
        else:
            x, height = drawing.mos(unit, x, y0)
        heights.append(height)
    last = x
    if kind == "cap":
        return last

    # Tap strip under the group, on the bulk net
    tie_bottom = y0 - 1.45
    drawing.tie_strip(first + TIE_LEFT, last + 0.3, tie_bottom, p_type=(kind != "well"))
    drawing.square(VIA1, first + TIE_PIN, tie_bottom + 0.2, VIA)
    drawing.square(METAL1, first + TIE_PIN, tie_bottom + 0.2, PAD)
    drawing.pin(first + TIE_PIN, tie_bottom + 0.2, net)
    top = y0 + max(heights)

    if kind == "well":
        drawing.box(NWELL, first + TIE_LEFT - 0.3, tie_bottom - 0.3, last + 0.6, top + 0.31)
        drawing.wells.append((net, last + 0.9 - first - TIE_LEFT, top + 0.61 - tie_bottom))
        return last + 0.6
    if kind == "iso":
        hole_left = first + TIE_LEFT - ISO_MARGIN
        hole_bottom = y0 - 1.55 - ISO_MARGIN
        hole_right = last + 0.3 + ISO_MARGIN
        hole_top = top + 0.25 + ISO_MARGIN
        size_x = round(hole_right - hole_left + 2 * ISO_RING, 2)
        size_y = round(hole_top - hole_bottom + 2 * ISO_RING, 2)
        drawing.pcell("isolbox", hole_left, hole_bottom,
                      {"l": f"{size_x:g}u", "w": f"{size_y:g}u", "cont_ring": "O"})
        drawing.isolboxes.append((net, size_x, size_y))
        ring_x = hole_left - 0.54
        ring_y = hole_bottom + size_y - 2 * ISO_RING + 0.54
        drawing.square(METAL1, ring_x, ring_y, PAD)
        drawing.square(VIA1, ring_x, ring_y, VIA)
        drawing.pin(ring_x, ring_y, "vdd")
        return hole_left + size_x - ISO_RING
    return last + 0.3


def place(plan=None):
    devices = read_devices(NETLIST)
    drawing = Drawing()
    placed = set()
    channels = []           # (bottom y, nets in track order)
    y = 0.0
    right_edge = 0.0

    # Rows in pairs about a shared channel; the upper row of a pair is mirrored
    for first in range(0, len(FLOORPLAN), 2):
        pair = FLOORPLAN[first:first + 2]
        drawing.channel = len(channels)
        for position, groups in enumerate(pair):
            prepared = [(kind, net, group_units((kind, net, names), devices)) for kind, net, names in groups]
            below = max(group_extent(kind, units)[0] for kind, net, units in prepared)
            above = max(group_extent(kind, units)[1] for kind, net, units in prepared)
            if position == 0:
                y0 = y + below
                drawing.axis = None
                channel_bottom = y0 + above + CHANNEL_MARGIN
            else:
                y0 = channel_top + CHANNEL_MARGIN + above
                drawing.axis = y0
            x = 0.0
            for index, (kind, net, units) in enumerate(prepared):
                if index:
                    x += GROUP_GAP
                x = draw_group(drawing, kind, net, units, x, y0)
            for kind, net, names in groups:
                placed.update(name.split(".")[0] for name in names if not name.startswith("dummy:"))
            right_edge = max(right_edge, x)

            if position == 0:
                nets = []
                for pin_x, pin_y, net, channel, down in sorted(drawing.pins, key=lambda pin: pin[0]):
                    if channel == drawing.channel and net not in nets:
                        nets.append(net)
                if len(pair) == 2:
                    for groups_above in pair[1:]:
                        for kind, net, names in groups_above:
                            for name in names:
                                unit = unit_of(name, devices)
                                for terminal in ("d", "g", "s", "top", "bottom"):
                                    if unit.get(terminal) and unit[terminal] not in nets:
                                        nets.append(unit[terminal])
                            for extra in (net, "vdd"):
                                if extra and extra not in nets:
                                    nets.append(extra)
                count = len(nets) if plan is None else plan["counts"][len(channels)]
                channel_top = channel_bottom + count * TRACK_PITCH
                channels.append((channel_bottom, nets))
                y = channel_top + CHANNEL_MARGIN
            else:
                y = y0 + below + 1.0      # wells of two pairs stay 0.62 um apart
        drawing.axis = None

    missing = set(devices) - placed
    if missing:
        raise RuntimeError(f"devices not placed: {sorted(missing)}")

    return drawing, channels, right_edge


def build():
    # Pin columns do not depend on the channel heights, so a first placement plans the tracks
    drawing, channels, right_edge = place()
    plan = plan_tracks(drawing, channels, right_edge)
    drawing, channels, right_edge = place(plan)
    route(drawing, channels, plan)
    return drawing


# ROUTING
# Every pin reaches its net's Metal3 track in the channel of its row pair, on Metal2 from the
# lower row and on Metal4 from the mirrored upper row. A net in more than one channel is joined
# by a Metal4 riser right of the rows. Risers share a column, and nets share a track, wherever
# their spans do not meet.

QUIET = ("in",)              # nets kept one empty track away from every other


def plan_tracks(drawing, channels, right_edge):
    spans = {}              # (channel, net) -> [left, right]
    for pin_x, pin_y, net, channel, down in drawing.pins:
        span = spans.setdefault((channel, net), [pin_x, pin_x])
        span[0], span[1] = min(span[0], pin_x), max(span[1], pin_x)

    # Riser columns by the channels that a net spans
    reach = {}
    for channel, net in spans:
        low, high = reach.get(net, (channel, channel))
        reach[net] = (min(low, channel), max(high, channel))
    columns = []
    risers = {}
    for net in sorted(reach, key=lambda name: (reach[name][0], -reach[name][1], name)):
        low, high = reach[net]
        if low == high:
            continue
        for index, taken in enumerate(columns):
            if all(high < start or low > end for start, end in taken):
                taken.append((low, high))
                break
        else:
            index = len(columns)
            columns.append([(low, high)])
        risers[net] = right_edge + 1.5 + index * RISER_PITCH

    # Tracks by the left edge
    assignment, counts = {}, []
    for channel in range(len(channels)):
        segments = []
        for (span_channel, net), (left, right) in spans.items():
            if span_channel == channel:
                segments.append((left - PAD / 2, max(risers.get(net, right), right) + PAD / 2, net))
        ends = []
        for left, right, net in sorted(segments):
            for index, end in enumerate(ends):
                if left > end + 0.5:
                    break
            else:
                index = len(ends)
                ends.append(None)
            ends[index] = max(right, left + 0.6)
            assignment[(channel, net)] = index
        count = len(ends)
        for net in QUIET:
            # vref takes a track of its own on the far side of an empty one, because 27 fF from
            # the OTA's other input onto this high-impedance node raised Q at code 0 from 4.8 to 5.8
            if (channel, net) in assignment:
                assignment[(channel, net)] = count + 1
                count += 2
        counts.append(count)
    return dict(risers=risers, assignment=assignment, counts=counts)


def route(drawing, channels, plan):
    tracks = {}             # net -> list of [y, left, right]
    for row, (bottom, nets) in enumerate(channels):
        for net in nets:
            if (row, net) not in plan["assignment"]:
                continue
            y_track = bottom + TRACK_PITCH / 2 + plan["assignment"][(row, net)] * TRACK_PITCH
            xs = []
            for pin_x, pin_y, pin_net, channel, down in drawing.pins:
                if channel != row or pin_net != net:
                    continue
                if down:
                    # Down to the channel on Metal4, clear of the lower row's Metal2
                    for layer in (METAL2, METAL3):
                        drawing.square(layer, pin_x, pin_y, 0.4)
                    drawing.square(VIA2, pin_x, pin_y, VIA)
                    drawing.square(VIA3, pin_x, pin_y, VIA)
                    drawing.box(METAL4, pin_x - PAD / 2, y_track - PAD / 2, pin_x + PAD / 2, pin_y + PAD / 2)
                    drawing.square(VIA3, pin_x, y_track, VIA)
                else:
                    drawing.box(METAL2, pin_x - PAD / 2, pin_y - PAD / 2, pin_x + PAD / 2, y_track + PAD / 2)
                    drawing.square(VIA2, pin_x, y_track, VIA)
                xs.append(pin_x)
            tracks.setdefault(net, []).append([y_track, min(xs) - PAD / 2, max(xs) + PAD / 2])

    for net, net_tracks in tracks.items():
        if net in plan["risers"]:
            x_riser = plan["risers"][net]
            for track in net_tracks:
                track[2] = x_riser + PAD / 2
                drawing.square(VIA3, x_riser, track[0], VIA)
                drawing.square(METAL4, x_riser, track[0], PAD)
            ys = [track[0] for track in net_tracks]
            drawing.box(METAL4, x_riser - PAD / 2, min(ys) - PAD / 2, x_riser + PAD / 2, max(ys) + PAD / 2)
        for y_track, left, right in net_tracks:
            drawing.box(METAL3, left, y_track - PAD / 2, max(right, left + 0.6), y_track + PAD / 2)

    # Labels on the first track of every net, so the extraction keeps the schematic's names;
    # ports on the pin layer too
    missing = set(PORTS) - set(tracks)
    if missing:
        raise RuntimeError(f"ports without a track: {sorted(missing)}")
    for net, net_tracks in tracks.items():
        y_track, left, right = net_tracks[0]
        layers = [METAL3_TEXT]
        if net in PORTS:
            layers.append(METAL3_PIN)
            drawing.box(METAL3_PIN, left, y_track - PAD / 2, left + 0.6, y_track + PAD / 2)
        for layer in layers:
            drawing.top.shapes(drawing.layout.layer(*layer)).insert(
                db.Text(net, db.Trans(um(left + 0.3), um(y_track))))


def main(argv):
    if len(argv) != 2:
        print("usage: ccccta.py OUT.gds", file=sys.stderr)
        return 2
    drawing = build()
    os.makedirs(os.path.dirname(os.path.abspath(argv[1])), exist_ok=True)
    drawing.layout.write(argv[1])
    box = drawing.top.dbbox()
    print(f"ccccta: {box.width():.1f} x {box.height():.1f} um")
    for net, size_x, size_y in drawing.isolboxes:
        print(f"isolbox on {net}: l={size_x:g}u w={size_y:g}u")
    for net, size_x, size_y in drawing.wells:
        if net != "vdd":
            print(f"n-well on {net}: {size_x:.2f} x {size_y:.2f} um, area {size_x * size_y:.1f} um2, "
                  f"perimeter {2 * (size_x + size_y):.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
