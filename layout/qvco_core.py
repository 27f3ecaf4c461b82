#!/usr/bin/env python3
# =============================================================================
# qvco_core.py  Layout of the core pair from the kit's PCells
# =============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# -----------------------------------------------------------------------------
# Device sizes of the colpitts_core and qvco_core schematics
# -----------------------------------------------------------------------------
#              PCell     w (um)   l (um)  fingers
MOS = {
    "mp":     ("pmos",   140.0,   0.13,   14),
    "mc":     ("nmos",    70.0,   0.13,    7),
    "mn":     ("nmos",    70.0,   0.13,    7),
    "hold_n": ("nmos",     2.0,   0.13,    1),
    "hold_p": ("pmos",     2.0,   0.13,    1),
}
#              side of the square cap_cmim (um)
CAP = {
    "ca":      32.7,
    "cb":      23.1,
    "cp":      25.8,
    "cc":      14.0,
    "cs":      25.8,
    "cm":      14.0,
    "s1":       6.0,
    "s2":       5.0,
}
#              PCell     w (um)   l (um)
RES = {
    "rp":     ("rhigh",    0.5,   12.0),
    "rn":     ("rhigh",    0.5,   15.0),
    "rs":     ("rhigh",    0.5,   30.0),
    "rb":     ("rhigh",    0.5,   15.0),
    "r1":     ("rppd",     1.0,    4.0),
    "r2":     ("rppd",     1.0,    4.0),
}
# CA and CB are drawn as equal units
CA_UNITS = 4
CB_UNITS = 2

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
GRID = 0.005

# -----------------------------------------------------------------------------
# Layers and cuts
# -----------------------------------------------------------------------------
LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
LABEL = {"metal3": (30, 25), "metal4": (50, 25)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
CUTS = ["via1", "via2", "via3", "via4"]
CUT = 0.19
PAD = 0.40

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Lanes are the vertical Metal4 trunks of the I half, counted from the centre
# line; the Q half is its mirror image. The vss lanes after the first are
# shields, so that every tank and S node lane has the same neighbours.
LANES = ["vss", "ip", "vss", "in", "vss", "qp", "vss", "qn", "vss",
         "isp", "vss", "isn", "vss", "qsp", "vss", "qsn", "vss",
         "vdd", "cms", "vbc", "vbn", "vbp", "hold", "holdb", "itp", "itn",
         "gpp", "gpn", "gnp", "gnn", "gip", "gin", "aip", "ain", "mip", "min"]
SHIELDS = [index for index, net in enumerate(LANES) if net == "vss"][1:]
LANE0 = 1.5
LANE_PITCH = 1.6
LANE_W = 0.6
EXIT_W = 0.3
TRACK_W = 0.4
TRACK_PITCH = 1.4
MIRROR = {"ip": "qp", "in": "qn", "qp": "in", "qn": "ip", "isp": "qsp", "isn": "qsn",
          "qsp": "isp", "qsn": "isn", "itp": "qtp", "itn": "qtn", "gip": "gqp", "gin": "gqn"}
INNER = -(LANE0 + len(LANES) * LANE_PITCH) - 0.5
COLUMN = 33.0

# CA and CB units of both cores, bottom row first: A to D are CA of ip, in,
# qp, qn and a to d the CB of isp, isn, qsp, qsn. Every device has its centroid
# at the centre. The right half is the left half mirrored with the tank nets
# renamed as in the Q half, so both tanks see the same array; the S nodes
# follow a half turn of that renaming and see nearly the same.
PATTERN = ["A C a c B C",
           "B D b d A D",
           "D B d b D A",
           "C A c a C B"]
UNIT_NETS = {"A": ("ip", "isp"), "B": ("in", "isn"), "C": ("qp", "qsp"), "D": ("qn", "qsn"),
             "a": ("isp", "vss"), "b": ("isn", "vss"), "c": ("qsp", "vss"), "d": ("qsn", "vss"),
             "x": ("vss", "vss")}
# tracks of the left half, each between two shields; the right half has
# their mirror names
ARRAY_TRACKS = ["vss", "ip", "vss", "in", "vss", "qp", "vss", "qn", "vss",
                "isp", "vss", "isn", "vss", "qsp", "vss", "qsn", "vss"]

# other caps of the I half, from the centre outwards, with their tracks
CAP_ROWS = [
    ([("cp", "ip", "gpn"), ("cp", "in", "gpp"), ("s1", "mip", "vss"), ("s1", "min", "vss")],
     ["vss", "ip", "gpn", "vss", "in", "gpp", "vss", "mip", "vss", "min"]),
    ([("cc", "ip", "gnn"), ("cc", "in", "gnp"), ("cs", "itp", "itn"), ("s2", "gip", "vss"), ("s2", "gin", "vss")],
     ["vss", "ip", "gnn", "vss", "in", "gnp", "vss", "itp", "itn", "vss", "gip", "vss", "gin"]),
    ([("cm", "qp", "aip"), ("cm", "qn", "ain")],
     ["vss", "qp", "aip", "vss", "qn", "ain"]),
]
LINKS = ["vss", "ip", "vss", "in", "vss", "qp", "vss", "qn", "vss", "isp", "vss", "isn", "vss", "qsp", "vss", "qsn",
         "vss", "vdd", "cms", "vbc", "vbn", "vbp", "hold", "holdb"]

# Wires of one group are drawn to a common length and lanes to a common
# height, so that both sides of a core and both cores see the same load.
GROUPS = [("ip", "in", "qp", "qn"), ("isp", "isn", "qsp", "qsn"), ("gpp", "gpn"), ("gnp", "gnn"),
          ("gip", "gin"), ("aip", "ain"), ("mip", "min"), ("itp", "itn")]


def matched(spans):
    """Give every [net, low, high, ...] of a group the group's common span."""
    for group in GROUPS:
        members = [one for one in spans if one[0] in group]
        if members:
            low, high = min(one[1] for one in members), max(one[2] for one in members)
            for one in members:
                one[1], one[2] = low, high
    return spans


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def lane_x(net):
    """x of the I half's lane of net."""
    return -(LANE0 + LANES.index(net) * LANE_PITCH)


def mirrored(net):
    """The I-half name whose mirrored lane carries the Q-side net."""
    inverse = {value: key for key, value in MIRROR.items()}
    return inverse.get(net, net)


# -----------------------------------------------------------------------------
# PCells, one KLayout run each
# -----------------------------------------------------------------------------
LIBRARY = gdstk.Library("qvco_core", unit=1e-6, precision=1e-9)
MADE = {}


def pcell(kind, **values):
    text = " ".join(f"{key}={value}" for key, value in values.items())
    name = kind + "_" + "_".join(f"{key}{value}" for key, value in values.items()).replace(".", "p")
    if name in MADE:
        return MADE[name]
    path = BUILD / "pcells" / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-rd", f"cell={kind}", "-rd", f"params={text}", "-rd", f"name={name}",
                    "-rd", f"out={path}", "-r", str(ROOT / "layout" / "pcell.py")], check=True, env=environment)
    cell = next(one for one in gdstk.read_gds(str(path)).cells if one.name == name)
    LIBRARY.add(cell)
    MADE[name] = cell
    return cell


def microns(value):
    return f"{value:g}u"


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
class Canvas:
    def __init__(self, cell):
        self.cell = cell
        self.lanes = {}
        self.exits = []

    def rect(self, layer, x0, y0, x1, y1):
        (x0, x1), (y0, y1) = sorted((x0, x1)), sorted((y0, y1))
        number, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=kind))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, low, high):
        """Vias from metal low to metal high, with pads on the metals between."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            self.square(CUTS[level], x, y, CUT)
            if level > first:
                self.square(METALS[level], x, y, PAD)

    def place(self, cell, x, y, rotation=0.0):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))

    def lane(self, x, y, key):
        self.square("via3", x, y, CUT)
        self.lanes.setdefault(key, []).append(y)

    def exit(self, net, x, y):
        """Metal3 from x to the lane of net, at height y, drawn by flush."""
        self.exits.append([net, x, lane_x(net) + 0.3, y])

    def flush(self):
        for net, low, high, y in matched(self.exits):
            self.rect("metal3", low, y - EXIT_W / 2, high, y + EXIT_W / 2)
            self.lane(lane_x(net), y, net)
        self.exits = []


def tap(canvas, y, net):
    """Substrate or well tie strip ending at the column's inner edge."""
    x0, x1 = INNER - COLUMN, INNER - 0.6
    canvas.rect("activ", x0, y, x1, y + 0.8)
    if net == "vss":
        canvas.rect("psd", x0 - 0.1, y - 0.1, x1 + 0.1, y + 0.9)
    count = int((x1 - x0 - 0.5) / 0.5)
    for index in range(count + 1):
        canvas.square("cont", x0 + 0.2 + index * 0.5 + 0.08, y + 0.4, 0.16)
    canvas.rect("metal1", x0 + 0.05, y + 0.15, x1 - 0.05, y + 0.65)
    canvas.stack(x1 - 0.3, y + 0.4, "metal1", "metal3")
    canvas.exit(net, x1 - 0.5, y + 0.4)
    canvas.flush()
    return y + 0.8


def mos_row(canvas, y, key, devices, bars):
    """A pair as alternating finger groups in one row.

    devices maps A and B to (drain, gate, source, gate side); bars maps each
    drain and source net to the height of its Metal2 bar over the channel."""
    kind, width, length, fingers = MOS[key]
    finger = width / fingers
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise SystemExit(f"{key}: a {finger:g} um finger would lose its contacts")
    if len(devices) == 1:
        order = "A" * fingers
    else:
        order = ("ABBA" * fingers)[:2 * fingers]
    groups = []
    for letter in order:
        if groups and groups[-1][0] == letter:
            groups[-1][1] += 1
        else:
            groups.append([letter, 1])

    gap = 0.5
    widths = [0.3 + 0.51 * count for _, count in groups]
    x_end = INNER - 0.6
    x = x_end - 1.0 - sum(widths) - gap * (len(groups) - 1)
    top = y + finger
    starts, gates = {}, {"top": {}, "bottom": {}}
    for (letter, count), span in zip(groups, widths):
        drain, gate, source, side = devices[letter]
        canvas.place(pcell(kind, w=microns(round(finger * count, 3)), l=microns(length), ng=count), x, y)
        for strip in range(count + 1):
            net = source if strip % 2 == 0 else drain
            sx, sy = x + 0.15 + 0.51 * strip, y + bars[net]
            canvas.rect("metal1", sx - 0.105, sy - 0.145, sx + 0.105, sy + 0.145)
            canvas.square("via1", sx, sy, CUT)
            starts[net] = min(starts.get(net, sx), sx)

        # gate strap, contact and via over the group's middle
        left, right = x + 0.34, x + 0.47 + 0.51 * (count - 1)
        middle = (left + right) / 2
        left, right = min(left, middle - 0.15), max(right, middle + 0.15)
        sign, edge = (1, top) if side == "top" else (-1, y)
        canvas.rect("gatpoly", left, edge + sign * 0.12, right, edge + sign * 0.48)
        canvas.square("cont", middle, edge + sign * 0.33, 0.16)
        canvas.rect("metal1", middle - 0.145, edge + sign * 0.20, middle + 0.145, edge + sign * 0.52)
        canvas.square("via1", middle, edge + sign * 0.36, CUT)
        gates[side][gate] = min(gates[side].get(gate, middle), middle)
        x += span + gap

    heights = {net: y + offset for net, offset in bars.items()}
    for side, edge in (("top", top + 0.36), ("bottom", y - 0.36)):
        for gate, middle in gates[side].items():
            heights[gate] = edge
            starts[gate] = middle
    for net, height in heights.items():
        canvas.rect("metal2", starts[net] - 0.2, height - 0.15, x_end, height + 0.15)
        canvas.square("via2", x_end - 0.2, height, CUT)
        canvas.exit(net, x_end - 0.4, height)
    if kind == "pmos":
        canvas.rect("psd", INNER - COLUMN, y - 0.3, x_end - 0.5, top + 0.3)
    canvas.flush()
    return top + 0.52


def resistor(canvas, y, key, near, far):
    """A straight poly resistor along x, its far head jogged up over the body."""
    kind, width, length = RES[key]
    tx, ty = INNER - 0.6 - 0.6 - length, y + width + 0.2
    canvas.place(pcell(kind, w=microns(width), l=microns(length)), tx, ty, rotation=-math.pi / 2)
    head = tx + length + 0.28
    canvas.stack(head, ty - width / 2, "metal1", "metal3")
    canvas.exit(near, head - 0.2, ty - width / 2)
    head = tx - 0.28
    canvas.rect("metal1", head - 0.15, ty - width + 0.02, head + 0.15, ty + 0.8)
    canvas.stack(head, ty + 0.6, "metal1", "metal3")
    canvas.exit(far, head - 0.2, ty + 0.6)
    return ty + 0.8


def cap(canvas, mx, my, side, top_net, bottom_net, tracks, inward):
    """One cap_cmim with both plates brought down to the tracks below it."""
    canvas.place(pcell("cmim", w=microns(side), l=microns(side)), mx, my)
    near, far = mx + side / 4, mx + 3 * side / 4
    xt, xb = (far, near) if inward < 0 else (near, far)

    # top plate: TopMetal1 down past the bottom plate, TopVia1 to a Metal5 landing
    canvas.rect("topmetal1", xt - 0.82, my - 2.15, xt + 0.82, my + 1.0)
    canvas.square("topvia1", xt, my - 1.5, 0.42)
    canvas.rect("metal5", xt - 0.5, my - 2.0, xt + 0.5, my - 1.0)
    ty = tracks[top_net]
    canvas.rect("metal5", xt - 0.5, ty - 0.2, xt + 0.5, my - 1.0)
    canvas.stack(xt, ty, "metal3", "metal5")

    ty = tracks[bottom_net]
    canvas.rect("metal5", xb - 0.5, ty - 0.2, xb + 0.5, my)
    canvas.stack(xb, ty, "metal3", "metal5")
    return xt, xb


def channel(y_row, nets):
    """Tracks of the channel under a row of caps, as (net, height); a net's first track takes its plates."""
    return [(net, y_row - 2.5 - index * TRACK_PITCH) for index, net in enumerate(nets)]


def first(tracks):
    heights = {}
    for net, y in tracks:
        heights.setdefault(net, y)
    return heights


def row_base(below, count):
    """MIM bottom of a cap row whose channel holds count tracks over metal reaching below."""
    return below + max(3.0 + (count - 1) * TRACK_PITCH, 4.5)


# -----------------------------------------------------------------------------
# CA and CB array of both cores, with a ring of dummies
# -----------------------------------------------------------------------------
def unit_side():
    target = CAP["cb"] ** 2 / CB_UNITS
    sides = [math.floor(math.sqrt(target) * 100) / 100, math.ceil(math.sqrt(target) * 100) / 100]

    def error(side):
        return max(abs(CB_UNITS * side ** 2 / CAP["cb"] ** 2 - 1), abs(CA_UNITS * side ** 2 / CAP["ca"] ** 2 - 1))

    side = min(sides, key=error)
    if error(side) > 0.005:
        raise SystemExit(f"CA and CB are not {CA_UNITS} and {CB_UNITS} equal units within 0.5%")
    return side


def array(top):
    side = unit_side()
    pitch_x = side + 1.2 + 2.0
    pitch_y = side + 0.6 + max(3.0 + (len(ARRAY_TRACKS) - 1) * TRACK_PITCH, 4.5)
    rows = [["x"] * 8] + [["x", *line.split(), "x"] for line in PATTERN] + [["x"] * 8]
    inner = INNER - 0.6 - side
    for row, letters in enumerate(rows):
        my = pitch_y - side - 0.6 + row * pitch_y
        tracks = {"I": channel(my, ARRAY_TRACKS), "Q": channel(my, [MIRROR.get(net, net) for net in ARRAY_TRACKS])}
        stubs = {}
        for column, letter in enumerate(letters):
            mx = inner - (3 - column) * pitch_x if column < 4 else -(inner - (column - 4) * pitch_x) - side
            top_net, bottom_net = UNIT_NETS[letter]
            half = "I" if column < 4 else "Q"
            xt, xb = cap(top, mx, my, side, top_net, bottom_net, first(tracks[half]), -1 if column < 4 else 1)
            stubs.setdefault((half, top_net), []).append(xt)
            stubs.setdefault((half, bottom_net), []).append(xb)

        # each half's plates go to that half's lanes; vss tracks span both halves
        outer = inner - 3 * pitch_x
        for half in ("I", "Q"):
            for net, y in tracks[half]:
                if net == "vss":
                    if half == "Q":
                        continue
                    places = [outer, -outer]
                    ends = [lane_x(net), -lane_x(net)]
                    for index in SHIELDS:
                        for x in (-(LANE0 + index * LANE_PITCH), LANE0 + index * LANE_PITCH):
                            top.lane(x, y, ("I" if x < 0 else "Q", f"shield{index}"))
                else:
                    places = stubs.get((half, net), [])
                    ends = [lane_x(net) if half == "I" else -lane_x(mirrored(net))]
                if not places:
                    continue
                for x in ends:
                    top.lane(x, y, ("I" if x < 0 else "Q", net))
                top.rect("metal3", min(places + ends) - 0.3, y - TRACK_W / 2, max(places + ends) + 0.3, y + TRACK_W / 2)
    return my + side + 0.6


# -----------------------------------------------------------------------------
# I half: cap rows and device column
# -----------------------------------------------------------------------------
def cap_rows(half, base):
    """The other caps of the I half in rows above the array; returns the last row's MIM bottom and top."""
    below, rows = base, []
    for caps, nets in CAP_ROWS:
        my = row_base(below, len(nets))
        tracks = channel(my, nets)
        heights = first(tracks)
        stubs = {net: [] for net in nets}
        edge, tallest = INNER, 0.0
        for key, top_net, bottom_net in caps:
            side = CAP[key]
            mx = edge - 0.6 - side
            xt, xb = cap(half, mx, my, side, top_net, bottom_net, heights, -1)
            stubs[top_net].append(xt)
            stubs[bottom_net].append(xb)
            edge = mx - 0.6 - 1.0
            tallest = max(tallest, side)
        wires = []
        for net, y in tracks:
            plates = y == heights[net] and stubs[net]
            places = stubs[net] if plates else [edge + 1.0]
            wires.append([net if plates else "shield", min(places) - 0.3, lane_x(net) + 0.3, y])
            half.lane(lane_x(net), y, net)
        for net, low, high, y in matched(wires):
            half.rect("metal3", low, y - TRACK_W / 2, high, y + TRACK_W / 2)
        below = my + tallest + 0.6
        rows.append((my, my + tallest))
    return rows[-1]


def column(half, y):
    """MOS rows, taps, hold switches and resistors of the I half, bottom up."""
    y = tap(half, y, "vss") + 1.2
    y = mos_row(half, y + 0.6, "mn", {"A": ("isp", "gnp", "itp", "top"), "B": ("isn", "gnn", "itn", "bottom")},
                {"isp": 8.5, "isn": 6.5, "itp": 3.5, "itn": 1.5}) + 1.0
    y = tap(half, y, "vss") + 1.2
    y = mos_row(half, y + 0.6, "mc", {"A": ("ip", "gip", "isp", "top"), "B": ("in", "gin", "isn", "bottom")},
                {"ip": 8.5, "in": 6.5, "isp": 3.5, "isn": 1.5}) + 1.0
    y = tap(half, y, "vss") + 1.0
    y = mos_row(half, y + 0.6, "hold_n", {"A": ("gpp", "hold", "vbp", "top"), "B": ("gpn", "hold", "vbp", "top")},
                {"vbp": 0.45, "gpp": 1.0, "gpn": 1.55}) + 1.0
    y = tap(half, y, "vss") + 2.0

    well = y
    y = tap(half, y + 0.6, "vdd") + 1.2
    y = mos_row(half, y + 0.6, "mp", {"A": ("ip", "gpp", "vdd", "top"), "B": ("in", "gpn", "vdd", "bottom")},
                {"ip": 8.5, "in": 6.5, "vdd": 2.5}) + 1.0
    y = tap(half, y, "vdd") + 1.0
    for gates in (("gpp", "gpn", "vbp"), ("gnp", "gnn", "vbn"), ("gip", "gin", "vbc")):
        first, second, source = gates
        y = mos_row(half, y + 0.6, "hold_p", {"A": (first, "holdb", source, "top"), "B": (second, "holdb", source, "top")},
                    {source: 0.45, first: 1.0, second: 1.55}) + 1.0
    y = tap(half, y, "vdd") + 0.6
    half.rect("nwell", INNER - COLUMN - 0.6, well, INNER - 0.2, y)
    y += 2.0

    for index, (key, near, far) in enumerate((
            ("rp", "gpp", "vbp"), ("rp", "gpn", "vbp"), ("rn", "gnp", "vbn"), ("rn", "gnn", "vbn"),
            ("rs", "ip", "cms"), ("rs", "in", "cms"), ("rb", "gip", "vbc"), ("rb", "gin", "vbc"),
            ("r1", "mip", "aip"), ("r1", "min", "ain"), ("r2", "gip", "mip"), ("r2", "gin", "min"))):
        y = resistor(half, y, key, near, far) + 0.8
        if index % 2:
            half.flush()
    return y


# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------
def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    top = Canvas(LIBRARY.new_cell("qvco_core"))
    half = Canvas(LIBRARY.new_cell("qvco_half"))

    array_top = array(top)
    link_bottom, link_top = cap_rows(half, array_top)
    column(half, max(link_top + 2.0, link_bottom - 1.5 + len(LINKS) * TRACK_PITCH + 1.0))

    # shared nets and the cross-coupled tanks join the two halves here
    labels, wires = [], []
    for index, net in enumerate(LINKS):
        y = link_bottom - 1.5 + index * TRACK_PITCH
        left, right = lane_x(net), -lane_x(mirrored(net))
        wires.append([net, left - 0.3, right + 0.3, y])
        top.lane(left, y, ("I", net))
        top.lane(right, y, ("Q", net))
        if net not in [label[0] for label in labels]:
            labels.append((net, "metal3", 0.0, y))
    matched(wires)
    low, high = min(one[1] for one in wires), max(one[2] for one in wires)
    for net, left, right, y in wires:
        if net == "vss":
            left, right = low, high
        top.rect("metal3", left, y - TRACK_W / 2, right, y + TRACK_W / 2)

    # lanes reach every connection of either half
    reach = {net: list(ys) for net, ys in half.lanes.items()}
    for (side, net), ys in top.lanes.items():
        key = net if side == "I" else mirrored(net)
        reach.setdefault(key, []).extend(ys)
    for group in GROUPS:
        ys = [y for net in group for y in reach.get(net, [])]
        for net in group:
            if net in reach:
                reach[net] = ys
    for net, ys in reach.items():
        if net.startswith("shield"):
            continue
        x = lane_x(net)
        half.rect("metal4", x - LANE_W / 2, min(ys) - 0.4, x + LANE_W / 2, max(ys) + 0.4)
    shielded = reach["ip"] + reach["isp"]
    for index in SHIELDS:
        x = -(LANE0 + index * LANE_PITCH)
        ys = shielded + reach.get(f"shield{index}", [])
        half.rect("metal4", x - LANE_W / 2, min(ys) - 0.4, x + LANE_W / 2, max(ys) + 0.4)
    for net in ("itp", "itn"):
        y = sum(reach[net]) / len(reach[net])
        labels.append((net, "metal4", lane_x(net), y))
        labels.append((MIRROR[net], "metal4", -lane_x(net), y))

    top.cell.add(gdstk.Reference(half.cell))
    top.cell.add(gdstk.Reference(half.cell, rotation=math.pi, x_reflection=True))
    for text, layer, x, y in labels:
        number, kind = LABEL[layer]
        top.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    path = BUILD / "qvco_core.gds"
    LIBRARY.write_gds(str(path))
    (xmin, ymin), (xmax, ymax) = top.cell.bounding_box()
    print(f"wrote {path.relative_to(ROOT)}: {xmax - xmin:.2f} x {ymax - ymin:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
