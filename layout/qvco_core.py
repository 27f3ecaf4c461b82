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
    "cm":      28.0,
    "s1":       6.0,
    "s2":       5.0,
}
#              PCell     w (um)   l (um)
RES = {
    "rp":     ("rhigh",    0.5,    6.0),
    "rn":     ("rhigh",    0.5,   15.0),
    "rs":     ("rhigh",    0.5,   30.0),
    "rb":     ("rhigh",    0.5,    7.5),
    "r1":     ("rppd",     1.0,    4.0),
    "r2":     ("rppd",     1.0,    8.0),
}
# CA and CB are drawn as equal units, CS as four units of half its side
CA_UNITS = 4
CB_UNITS = 2
CS_UNITS = 4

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
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
LABEL = {"metal3": (30, 25), "metal4": (50, 25), "topmetal2": (134, 25)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]
#              size   space  lower and upper enclosure (um)
CUT_RULE = {
    "via1":    (0.19,  0.22,  0.05, 0.05),
    "via2":    (0.19,  0.22,  0.05, 0.05),
    "via3":    (0.19,  0.22,  0.05, 0.05),
    "via4":    (0.19,  0.22,  0.05, 0.05),
    "topvia1": (0.42,  0.42,  0.10, 0.42),
    "topvia2": (0.90,  1.06,  0.50, 0.50),
}
CUT = 0.19
PAD = 0.40

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Each half holds one core. Its tank and S nodes run on TopMetal2 lanes of a
# spine, from the CA/CB array below the MOS rows to the tank-side caps above
# them. Every other net reaches a bay of thin Metal4 lanes next to the centre
# line; the Q half is the mirror image of the I half with the nets renamed.
SPINE = ["ip", "isp", "isn", "in"]
SPINE_W = 4.8
SPINE_GAP = 2.5
SPINE_EDGE = 1.2
SPINE_HALF = (len(SPINE) * SPINE_W + (len(SPINE) - 1) * SPINE_GAP) / 2 + SPINE_EDGE

# CA and CB units of one core, bottom row first, in the columns left (0) and
# right (1) of the spine: A and B are CA of ip and in, a and b the CB of isp
# and isn, x a dummy. Every device has its centroid at the array centre, and a
# ring of dummies surrounds both columns.
PATTERN = ["AB", "AB", "ab", "ba", "BA", "BA"]
UNIT_NETS = {"A": ("ip", "isp"), "B": ("in", "isn"), "a": ("isp", "vss"), "b": ("isn", "vss"),
             "x": ("vss", "vss")}
# Tabs leave a unit towards the spine in one of four bands. Where the tabs of
# both columns cross the spine they take separate bands, mirrored between rows
# of the same kind, so that both sides of a core see the same tabs.
#              (top plate, bottom plate) band of column 0, then of column 1
BANDS = [((1, 2), (1, 2)),
         ((2, 1), (2, 1)),
         ((1, None), (1, None)),
         ((1, None), (2, None)),
         ((0, 1), (3, 2)),
         ((3, 2), (0, 1))]
BAND_W = 2.6
BAND_GAP = 1.64
UNIT_GAP = 2.06

# MOS rows on the spine, bottom up: bars as (low, high) over the channel
ROW_BARS = {
    "mn": {"isp": (7.9, 9.7), "itp": (5.4, 7.2), "itn": (2.8, 4.6), "isn": (0.3, 2.1)},
    "mc": {"ip": (7.9, 9.7), "isp": (5.4, 7.2), "isn": (2.8, 4.6), "in": (0.3, 2.1)},
    "mp": {"ip": (7.7, 9.7), "vdd": (4.25, 5.75), "in": (0.3, 2.3)},
}
ROW_DEVICES = {
    "mn": {"A": ("isp", "gnp", "itp", "top"), "B": ("isn", "gnn", "itn", "bottom")},
    "mc": {"A": ("ip", "gip", "isp", "top"), "B": ("in", "gin", "isn", "bottom")},
    "mp": {"A": ("ip", "gpp", "vdd", "top"), "B": ("in", "gpn", "vdd", "bottom")},
}
# height of a farm's Metal5 and TopMetal1 pads
FARM_H = 3.9

# tank-side caps beside the spine, bottom up: (key, top plate, bottom plate)
STACKS = {
    "left": [("cp", "ip", "gpn"), ("cc", "ip", "gnn"), ("cm", "ip", "xqn")],
    "right": [("cp", "in", "gpp"), ("cc", "in", "gnp"), ("cm", "in", "xqp")],
}
STACK_GAP = 2.5
# Drops from a stack cap's bottom plate to its gate bar, as (x from the spine
# centre, width): CP's beside the MP row, CC's through the gap between the
# stacks and between the spine lanes to the MN row.
DROPS = {"gpn": (-16.0, 3.0), "gpp": (16.0, 3.0), "gnn": (-7.3, 1.0), "gnp": (7.3, 1.0)}

# Lanes of the bay, counted from the centre line; the nets of the p side of
# the core come first, so that no pair of opposite nets lies side by side.
LANES = ["vss", "vdd", "hold", "holdb", "vbn", "vbc", "vbp", "cms",
         "itp", "gpp", "gnp", "gip", "mip", "aip", "xqn",
         "itn", "gpn", "gnn", "gin", "min", "ain", "xqp"]
LANE0 = 1.5
LANE_PITCH = 1.6
LANE_W = 0.6
EXIT_W = 0.3
INNER = -(LANE0 + len(LANES) * LANE_PITCH) - 0.5
COLUMN = 32.0
# spine centre, so that the widest stack cap clears the column
XS = INNER - COLUMN - 2.0 - (SPINE_HALF - SPINE_EDGE - SPINE_W) - max(CAP[key] for key in ("cc", "cp", "cm")) - 0.6

# Wires of one group are drawn to a common length and lanes to a common
# height, so that both sides of a core and both cores see the same load.
GROUPS = [("gpp", "gpn"), ("gnp", "gnn"), ("gip", "gin"), ("aip", "ain"), ("mip", "min"), ("itp", "itn"),
          ("xqn", "xqp")]

# nets shared by both halves, and the renaming of the Q half
SHARED = ["vss", "vdd", "hold", "holdb", "vbn", "vbc"]
PORTS = {"ip": ("ip", "qp"), "in": ("in", "qn"), "itp": ("itp", "qtp"), "itn": ("itn", "qtn"),
         "vbp": ("vbpi", "vbpq"), "cms": ("cmsi", "cmsq")}
# The renaming is a quarter turn, so each half's MC coupling caps feed the
# other half's first MC resistors: (lane in the half at x < 0, lane in the half
# at x > 0) for every link across the centre line.
CROSS = [("xqn", "ain"), ("xqp", "aip"), ("aip", "xqn"), ("ain", "xqp")]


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
    """x of the I half's bay lane of net."""
    return -(LANE0 + LANES.index(net) * LANE_PITCH)


def spine_x(net):
    """Left and right edge of the spine lane of net."""
    left = XS - SPINE_HALF + SPINE_EDGE + SPINE.index(net) * (SPINE_W + SPINE_GAP)
    return left, left + SPINE_W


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


def plate(side):
    """The cap PCell of that side, and its TopMetal1 top plate as (x0, y0, x1, y1) from the MIM corner."""
    cell = pcell("cmim", w=microns(side), l=microns(side))
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYER["topmetal1"]]
    (x0, y0), (x1, y1) = boxes[0]
    return cell, (x0, y0, x1, y1)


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

    def cuts(self, cut, x0, y0, x1, y1, margin=None):
        """As many cuts as fit in the box, centred, inside the larger enclosure (or margin, if given, along x)."""
        size, space, lower, upper = CUT_RULE[cut]
        margins = [max(lower, upper)] * 2 if margin is None else [margin, max(lower, upper)]
        (x0, x1), (y0, y1) = sorted((x0, x1)), sorted((y0, y1))

        def fit(low, high, gap, edge):
            return int((high - low - 2 * edge - 0.01 + gap) // (size + gap))

        spaces = [space, space]
        counts = [fit(x0, x1, space, margins[0]), fit(y0, y1, space, margins[1])]
        # arrays of more than three by three need the wider space in one direction
        if cut.startswith("via") and min(counts) > 3:
            spaces[0] = 0.29
            counts[0] = fit(x0, x1, spaces[0], margins[0])
        if min(counts) < 1:
            raise SystemExit(f"no room for {cut} in {x0:.3f},{y0:.3f} {x1:.3f},{y1:.3f}")
        starts = [snap((low + high) / 2 - (count * (size + gap) - gap) / 2)
                  for (low, high), count, gap in zip(((x0, x1), (y0, y1)), counts, spaces)]
        for column in range(counts[0]):
            for row in range(counts[1]):
                x, y = starts[0] + column * (size + spaces[0]), starts[1] + row * (size + space)
                self.rect(cut, x, y, x + size, y + size)
        return counts[0] * counts[1]

    def block(self, x0, y0, x1, y1, low, high):
        """Metal on every level from low to high over the box, with full cut arrays between."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.rect(METALS[level], x0, y0, x1, y1)
        for level in range(first, last):
            self.cuts(CUTS[level], x0, y0, x1, y1)

    def stack(self, x, y, low, high):
        """Single vias from metal low to metal high, with pads on the metals between."""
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


def tap(canvas, y, net, x0=INNER - COLUMN, x1=INNER - 0.6):
    """Substrate or well tie strip, tied to its lane at the right end."""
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


def groups_of(fingers, pair):
    """Finger groups of one row, as [letter, count]: ABBA for a pair."""
    order = ("ABBA" * fingers)[:2 * fingers] if pair else "A" * fingers
    groups = []
    for letter in order:
        if groups and groups[-1][0] == letter:
            groups[-1][1] += 1
        else:
            groups.append([letter, 1])
    return groups


def fingers_of(canvas, key, x, y, groups, devices):
    """Place the finger groups from x; returns strip x by net, gate x by side and net, and the row end."""
    kind, width, length, fingers = MOS[key]
    finger = width / fingers
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise SystemExit(f"{key}: a {finger:g} um finger would lose its contacts")
    top = y + finger
    strips, gates = {}, {"top": {}, "bottom": {}}
    for letter, count in groups:
        drain, gate, source, side = devices[letter]
        canvas.place(pcell(kind, w=microns(round(finger * count, 3)), l=microns(length), ng=count), x, y)
        for strip in range(count + 1):
            strips.setdefault(source if strip % 2 == 0 else drain, []).append(x + 0.15 + 0.51 * strip)

        # gate strap with a contact for every 0.34 um of it, and vias to Metal2
        left, right = x + 0.34, x + 0.47 + 0.51 * (count - 1)
        middle = (left + right) / 2
        left, right = min(left, middle - 0.15), max(right, middle + 0.15)
        sign, edge = (1, top) if side == "top" else (-1, y)
        canvas.rect("gatpoly", left, edge + sign * 0.12, right, edge + sign * 0.48)
        contacts = max(1, int((right - left - 0.14 + 0.18 + 1e-6) // 0.34))
        first = middle - (contacts - 1) * 0.17
        for index in range(contacts):
            canvas.square("cont", first + index * 0.34, edge + sign * 0.33, 0.16)
        pad = (first - 0.145, first + (contacts - 1) * 0.34 + 0.145)
        canvas.rect("metal1", pad[0], edge + sign * 0.20, pad[1], edge + sign * 0.52)
        canvas.cuts("via1", pad[0], edge + sign * 0.20, pad[1], edge + sign * 0.52, margin=0.0)
        gates[side].setdefault(gate, []).append(middle)
        x += 0.3 + 0.51 * count + 0.5
    return strips, gates, x - 0.5


def small_row(canvas, y, key, devices, bars):
    """A hold pair in the column: single vias, bars to the bay.

    devices maps A and B to (drain, gate, source, gate side); bars maps each
    drain and source net to the height of its Metal2 bar over the channel."""
    kind, width, length, fingers = MOS[key]
    groups = groups_of(fingers, len(devices) > 1)
    x_end = INNER - 0.6
    x = x_end - 1.0 - sum(0.3 + 0.51 * count for _, count in groups) - 0.5 * (len(groups) - 1)
    strips, gates, _ = fingers_of(canvas, key, x, y, groups, devices)
    top = y + width / fingers
    starts = {}
    for net, xs in strips.items():
        for sx in xs:
            sy = y + bars[net]
            canvas.rect("metal1", sx - 0.105, sy - 0.145, sx + 0.105, sy + 0.145)
            canvas.square("via1", sx, sy, CUT)
        starts[net] = min(xs)

    heights = {net: y + offset for net, offset in bars.items()}
    for side, edge in (("top", top + 0.36), ("bottom", y - 0.36)):
        for gate, middles in gates[side].items():
            heights[gate] = edge
            starts[gate] = min(middles)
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


def column_cap(canvas, y, side, top_net, bottom_net):
    """A cap beside the bay, its top plate tied at the upper right and its bottom plate at the lower right."""
    mx, my = INNER - 0.6 - 4.0 - side, y + 0.6
    canvas.place(pcell("cmim", w=microns(side), l=microns(side)), mx, my)
    right = mx + side

    # top plate: TopMetal1 past the bottom plate, TopVia1 to a Metal5 landing
    ty = my + side - 1.1
    canvas.rect("topmetal1", right - 1.0, ty - 1.1, right + 3.6, ty + 1.1)
    canvas.rect("metal5", right + 1.3, ty - 0.5, right + 3.2, ty + 0.5)
    canvas.square("topvia1", right + 2.7, ty, 0.42)
    canvas.stack(right + 1.7, ty, "metal3", "metal5")
    canvas.exit(top_net, right + 1.5, ty)

    by = my + 0.6
    canvas.rect("metal5", right, by - 0.5, right + 1.8, by + 0.5)
    canvas.stack(right + 1.5, by, "metal3", "metal5")
    canvas.exit(bottom_net, right + 1.3, by)
    canvas.flush()
    return my + side + 0.6


# -----------------------------------------------------------------------------
# CA and CB array of one core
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


def array(half, spine):
    """Units with their tabs and the dummy ring; returns the top of the array."""
    side = unit_side()
    pitch = side + UNIT_GAP
    rows = len(PATTERN)
    # columns: outer dummy, 0, 1, centre-side dummy
    xs = {-1: XS - SPINE_HALF - 0.6 - side - pitch, 0: XS - SPINE_HALF - 0.6 - side,
          1: XS + SPINE_HALF + 0.6, 2: XS + SPINE_HALF + 0.6 + pitch}
    letters = {}
    for row in range(-1, rows + 1):
        for column in xs:
            inside = 0 <= row < rows and column in (0, 1)
            letters[row, column] = PATTERN[row][column] if inside else "x"

    def origin(row, column):
        return xs[column], 0.6 + (row + 1) * pitch

    for (row, column), letter in letters.items():
        mx, my = origin(row, column)
        half.place(pcell("cmim", w=microns(side), l=microns(side)), mx, my)

    # neighbours with vss bottom plates share Metal5, dummies share TopMetal1 too
    for (row, column), letter in letters.items():
        for other in ((row + 1, column), (row, column + 1)):
            if other not in letters or {column, other[1]} == {0, 1}:
                continue
            if UNIT_NETS[letter][1] != "vss" or UNIT_NETS[letters[other]][1] != "vss":
                continue
            mx, my = origin(row, column)
            ox, oy = origin(*other)
            if other[0] == row:
                half.rect("metal5", mx + side, my - 0.6, ox, my + side + 0.6)
            else:
                half.rect("metal5", mx - 0.6, my + side, mx + side + 0.6, oy)
            if letter == "x" and letters[other] == "x":
                if other[0] == row:
                    half.rect("topmetal1", mx + side, my - 0.02, ox, my + side + 0.02)
                    half.cuts("topvia1", mx + side, my + 1.0, ox, my + side - 1.0, margin=0.8)
                else:
                    half.rect("topmetal1", mx - 0.02, my + side, mx + side + 0.02, oy)
                    half.cuts("topvia1", mx + 1.0, my + side, mx + side - 1.0, oy, margin=0.8)

    # dummy rows bridge the spine on Metal5
    for row in (-1, rows):
        _, my = origin(row, 0)
        half.rect("metal5", XS - SPINE_HALF - 0.5, my + side / 2 - 2.0, XS + SPINE_HALF + 0.5, my + side / 2 + 2.0)

    # tabs into the spine
    for row in range(rows):
        for column in (0, 1):
            letter = letters[row, column]
            if letter == "x":
                continue
            mx, my = origin(row, column)
            edge = mx + side if column == 0 else mx
            outward = -1 if column == 0 else 1
            for plate, band in zip(("top", "bottom"), BANDS[row][column]):
                net = UNIT_NETS[letter][0 if plate == "top" else 1]
                if band is None or net == "vss":
                    continue
                y0 = my + (side - 4 * BAND_W - 3 * BAND_GAP) / 2 + band * (BAND_W + BAND_GAP)
                y1 = y0 + BAND_W
                left, right = spine_x(net)
                far = right if column == 0 else left
                if plate == "top":
                    half.rect("topmetal1", edge + outward * 0.5, y0, far, y1)
                else:
                    half.rect("metal5", edge + outward * 1.1, y0, far, y1)
                    half.rect("topmetal1", left, y0, right, y1)
                    half.cuts("topvia1", left, y0, right, y1)
                half.cuts("topvia2", left, y0, right, y1)
                spine.setdefault(net, []).extend([y0, y1])

    # the ring reaches the bay's vss lane at its top right corner
    mx, my = origin(rows, 2)
    y = my + side / 2
    half.rect("metal5", mx + side, y - 1.5, mx + side + 3.0, y + 1.5)
    half.block(mx + side + 1.0, y - 1.5, mx + side + 3.0, y + 1.5, "metal3", "metal5")
    half.rect("metal3", mx + side + 1.0, y - 1.0, lane_x("vss") + 0.3, y + 1.0)
    for offset in (-0.6, 0.0, 0.6):
        half.lane(lane_x("vss"), y + offset, "vss")
    return my + side + 0.6


# -----------------------------------------------------------------------------
# MOS rows on the spine
# -----------------------------------------------------------------------------
def farm(half, net, y0, y1, spine):
    """Stack from a Metal3 bar up to the spine lane of net."""
    left, right = spine_x(net)
    half.block(left, y0, right, y1, "metal3", "metal4")
    middle = (y0 + y1) / 2
    half.rect("metal5", left, middle - FARM_H / 2, right, middle + FARM_H / 2)
    half.cuts("via4", left, y0, right, y1)
    half.rect("topmetal1", left, middle - FARM_H / 2, right, middle + FARM_H / 2)
    half.cuts("topvia1", left, middle - FARM_H / 2, right, middle + FARM_H / 2)
    half.cuts("topvia2", left, middle - FARM_H / 2, right, middle + FARM_H / 2)
    spine.setdefault(net, []).extend([middle - FARM_H / 2, middle + FARM_H / 2])


def spine_row(half, y, key, spine):
    """One MOS pair centred on the spine: wide bars, farms to the spine, the rest to the bay."""
    kind, width, length, fingers = MOS[key]
    finger = width / fingers
    groups = groups_of(fingers, True)
    span = sum(0.3 + 0.51 * count for _, count in groups) + 0.5 * (len(groups) - 1)
    strips, gates, x_last = fingers_of(half, key, XS - span / 2, y, groups, ROW_DEVICES[key])
    top = y + finger
    x_first = XS - span / 2

    # drain and source bars
    for net, (low, high) in ROW_BARS[key].items():
        y0, y1 = y + low, y + high
        for sx in strips[net]:
            half.rect("metal1", sx - 0.105, y0, sx + 0.105, y1)
            half.cuts("via1", sx - 0.105, y0, sx + 0.105, y1, margin=0.0)
        left, right = min(strips[net]) - 0.3, max(strips[net]) + 0.3
        if net in SPINE:
            lane_left, lane_right = spine_x(net)
            left, right = min(left, lane_left), max(right, lane_right)
        else:
            right = lane_x(net) + 0.3
        half.rect("metal2", left, y0, right, y1)
        half.rect("metal3", left, y0, right, y1)
        half.cuts("via2", left, y0, min(right, x_last + 0.3), y1)
        if net in SPINE:
            farm(half, net, y0, y1, spine)
        else:
            for row in range(int((high - low - 0.4) // 0.6) + 1):
                half.lane(lane_x(net), y0 + 0.3 + row * 0.6, net)

    # gate bars on Metal2 and Metal3, to the bay on the right; a stack cap's
    # drop lands on a block beside the row
    x_turn = XS + SPINE_HALF + 0.6
    landings = {}
    for side, edge, sign in (("top", top, 1), ("bottom", y, -1)):
        near, far = edge + sign * 0.21, edge + sign * 0.81
        for gate, middles in gates[side].items():
            left, right = min(middles) - 0.4, x_turn
            device = (left, max(middles) + 0.4)
            blocked = (right, right)
            if gate in DROPS:
                x, width = XS + DROPS[gate][0], DROPS[gate][1]
                left, right = min(left, x - width / 2), max(right, x + width / 2)
                half.block(x - width / 2, near, x + width / 2, near + sign * 1.2, "metal2", "metal4")
                landings[gate] = near + sign * 0.6
                blocked = (x - width / 2 - 0.3, x + width / 2 + 0.3)

            # Metal3 only off the device, where it does not face the drain
            # bars, and its vias clear of the landing block
            half.rect("metal2", left, near, right, far)
            for low, high in ((left, device[0]), (device[1], right)):
                if high - low < 0.6:
                    continue
                half.rect("metal3", low, near, high, far)
                for start, end in ((low, min(high, blocked[0])), (max(low, blocked[1]), high)):
                    if end - start > 0.6:
                        half.cuts("via2", start, near, end, far)
            half.exit(gate, right - 0.2, (near + far) / 2)
    half.flush()
    if kind == "pmos":
        half.rect("psd", x_first - 0.18, y - 0.3, x_last + 0.18, top + 0.3)
    return {net: y + (low + high) / 2 for net, (low, high) in ROW_BARS[key].items()}, landings, top + 0.82


def spine_tap(half, y, net):
    return tap(half, y, net, XS - SPINE_HALF, XS + SPINE_HALF)


# -----------------------------------------------------------------------------
# Tank-side caps, sense resistors and drops above the MOS rows
# -----------------------------------------------------------------------------
def stacks(half, y, spine, gate_heights):
    """Caps under the ip and in lanes, their bottom plates dropped to the gates; returns the top caps' ties and the top."""
    tops = {}
    for name, caps in STACKS.items():
        my = y
        for key, top_net, bottom_net in caps:
            side = CAP[key]
            lane_left, lane_right = spine_x(top_net)
            mx = lane_right - side if name == "left" else lane_left
            cell, (px0, py0, px1, py1) = plate(side)
            half.place(cell, mx, my)
            half.cuts("topvia2", max(lane_left, mx + px0), my + py0, min(lane_right, mx + px1), my + py1)
            spine.setdefault(top_net, []).extend([my, my + side])

            # bottom plate: below the lowest cap, into the gap beside the
            # others, or above the top one
            if bottom_net in DROPS and key == "cp":
                x, width = XS + DROPS[bottom_net][0], DROPS[bottom_net][1]
                half.rect("metal5", x - width / 2, my - 2.2, x + width / 2, my)
                half.block(x - width / 2, my - 2.2, x + width / 2, my - 0.6, "metal4", "metal5")
                half.rect("metal4", x - width / 2, gate_heights[bottom_net], x + width / 2, my - 0.6)
            elif bottom_net in DROPS:
                x, width = XS + DROPS[bottom_net][0], DROPS[bottom_net][1]
                edge = mx + side if name == "left" else mx
                half.rect("metal5", min(edge, x - width / 2), my + 1.0, max(edge, x + width / 2), my + 3.0)
                half.block(x - width / 2, my + 1.0, x + width / 2, my + 3.0, "metal4", "metal5")
                half.rect("metal4", x - width / 2, gate_heights[bottom_net], x + width / 2, my + 3.0)
            else:
                x = mx + side / 2
                half.rect("metal5", x - 1.0, my + side, x + 1.0, my + side + 1.6)
                half.block(x - 1.0, my + side + 0.6, x + 1.0, my + side + 1.6, "metal3", "metal5")
                tops[bottom_net] = (x, my + side + 1.1)
            tops["stack"] = max(tops.get("stack", 0.0), my + side + 1.6)
            my += side + 0.6 + STACK_GAP + 0.6
    return tops


def sense(half, y, spine):
    """The two sense resistors between the stacks, fed from the tank lanes; returns the cms head."""
    kind, width, length = RES["rs"]
    heads = []
    for net, centre in (("ip", XS - 3.0), ("in", XS + 3.0)):
        lane_left, lane_right = spine_x(net)
        farm_y = y + 1.0
        half.rect("metal3", lane_left, farm_y - 0.5, lane_right, farm_y + 0.5)
        farm(half, net, farm_y - 0.5, farm_y + 0.5, spine)
        body = farm_y + 3.0
        half.place(pcell(kind, w=microns(width), l=microns(length)), centre - width / 2, body)
        half.stack(centre, body - 0.28, "metal1", "metal3")
        half.rect("metal3", min(centre, lane_left), farm_y - 0.2, max(centre, lane_right), farm_y + 0.2)
        half.rect("metal3", centre - 0.2, farm_y - 0.2, centre + 0.2, body - 0.03)
        half.stack(centre, body + length + 0.28, "metal1", "metal3")
        heads.append((centre, body + length + 0.28))
    (left, y_head), (right, _) = heads
    half.rect("metal3", left - 0.2, y_head - 0.2, right + 0.2, y_head + 0.2)
    half.square("via3", XS, y_head, CUT)
    return XS, y_head


# -----------------------------------------------------------------------------
# Column of the bias side: holds, resistors and small caps
# -----------------------------------------------------------------------------
def column(half, y):
    y = tap(half, y, "vss") + 1.0
    y = small_row(half, y + 0.6, "hold_n", {"A": ("gpp", "hold", "vbp", "top"), "B": ("gpn", "hold", "vbp", "top")},
                  {"gpp": 0.45, "vbp": 1.0, "gpn": 1.55}) + 1.0
    y = tap(half, y, "vss") + 2.0

    well = y
    y = tap(half, y + 0.6, "vdd") + 1.0
    for first, second, source in (("gpp", "gpn", "vbp"), ("gnp", "gnn", "vbn"), ("gip", "gin", "vbc")):
        y = small_row(half, y + 0.6, "hold_p", {"A": (first, "holdb", source, "top"), "B": (second, "holdb", source, "top")},
                      {first: 0.45, source: 1.0, second: 1.55}) + 1.0
    y = tap(half, y, "vdd") + 0.6
    half.rect("nwell", INNER - COLUMN - 0.6, well, INNER - 0.2, y)
    y += 2.0

    for index, (key, near, far) in enumerate((
            ("rp", "gpp", "vbp"), ("rp", "gpn", "vbp"), ("rn", "gnp", "vbn"), ("rn", "gnn", "vbn"),
            ("rb", "gip", "vbc"), ("rb", "gin", "vbc"),
            ("r1", "mip", "aip"), ("r1", "min", "ain"), ("r2", "gip", "mip"), ("r2", "gin", "min"))):
        y = resistor(half, y, key, near, far) + 0.8
        if index % 2:
            half.flush()
    y += 1.0
    for key, top_net, bottom_net in (("s1", "mip", "vss"), ("s1", "min", "vss"), ("s2", "gip", "vss"),
                                     ("s2", "gin", "vss")):
        y = column_cap(half, y, CAP[key], top_net, bottom_net) + 1.0
    return y


def tail_cap(half, top):
    """CS in units beside the array, below the MOS rows, ending under top."""
    side = CAP["cs"] / math.sqrt(CS_UNITS)
    y = top - CS_UNITS * (side + 2.2)
    for index in range(CS_UNITS):
        y = column_cap(half, y, side, "itp", "itn") + 1.0


# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------
def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    top = Canvas(LIBRARY.new_cell("qvco_core"))
    half = Canvas(LIBRARY.new_cell("qvco_half"))
    spine = {}

    # array, then the MOS rows on the spine, bottom up
    y = array(half, spine) + 1.0
    tail_cap(half, y - 12.0)
    heights, gate_heights = {}, {}
    y = spine_tap(half, y, "vss") + 1.2
    for key in ("mn", "mc"):
        bars, gates, y = spine_row(half, y + 0.6, key, spine)
        heights.update(bars)
        gate_heights.update(gates)
        y = spine_tap(half, y + 1.0, "vss") + 1.2
    well = y + 0.8
    y = spine_tap(half, y + 1.4, "vdd") + 1.2
    bars, gates, y = spine_row(half, y + 0.6, "mp", spine)
    gate_heights.update(gates)
    y = spine_tap(half, y + 1.0, "vdd") + 0.6
    half.rect("nwell", XS - SPINE_HALF - 0.6, well, XS + SPINE_HALF + 0.6, y)
    mos_top = y

    # sense resistors and tank-side caps above the rows, the column beside them
    cms_x, cms_y = sense(half, mos_top + 0.6, spine)
    tops = stacks(half, mos_top + 7.0, spine, gate_heights)
    column_top = column(half, mos_top + 1.0)

    # tracks over the top to the bay: stack bottom plates and the sense node
    track = max(tops["stack"], column_top, cms_y) + 1.0
    wires = []
    for index, net in enumerate(("xqn", "xqp", "cms")):
        ty = track + index * 1.4
        x, y = (cms_x, cms_y) if net == "cms" else tops[net]
        half.rect("metal4", x - 0.3, y - 0.3, x + 0.3, ty + 0.3)
        half.square("via3", x, ty, CUT)
        wires.append([net, x - 0.3, lane_x(net) + 0.3, ty])
        half.lane(lane_x(net), ty, net)
    for net, low, high, ty in matched(wires):
        half.rect("metal3", low, ty - 0.2, high, ty + 0.2)
    track += 3 * 1.4

    # spine lanes on TopMetal2
    for net, ys in spine.items():
        left, right = spine_x(net)
        half.rect("topmetal2", left, min(ys), right, max(ys))

    # shared nets and the MC coupling links cross the centre line here
    labels, wires = [], []
    for index, net in enumerate(SHARED):
        ty = track + index * 1.4
        wires.append([net, lane_x(net) - 0.3, -lane_x(net) + 0.3, ty])
        top.lane(lane_x(net), ty, ("I", net))
        top.lane(-lane_x(net), ty, ("Q", net))
        labels.append((net, "metal3", 0.0, ty))
    track += len(SHARED) * 1.4
    links = []
    for index, (left_net, right_net) in enumerate(CROSS):
        ty = track + index * 1.4
        links.append([left_net, lane_x(left_net) - 0.3, -lane_x(right_net) + 0.3, ty])
        top.lane(lane_x(left_net), ty, ("I", left_net))
        top.lane(-lane_x(right_net), ty, ("Q", right_net))
    low, high = min(one[1] for one in links), max(one[2] for one in links)
    for one in links:
        one[1], one[2] = low, high
    for net, left, right, ty in wires + links:
        top.rect("metal3", left, ty - 0.2, right, ty + 0.2)

    # bay lanes reach every connection of either half
    reach = {net: list(ys) for net, ys in half.lanes.items()}
    for (side, net), ys in top.lanes.items():
        reach.setdefault(net, []).extend(ys)
    for group in GROUPS:
        ys = [y for net in group for y in reach.get(net, [])]
        for net in group:
            if net in reach:
                reach[net] = ys
    for net, ys in reach.items():
        x = lane_x(net)
        half.rect("metal4", x - LANE_W / 2, min(ys) - 0.4, x + LANE_W / 2, max(ys) + 0.4)

    # ports of each half
    for net, (left_name, right_name) in PORTS.items():
        if net in SPINE:
            left, right = spine_x(net)
            x, y = (left + right) / 2, heights[net]
            labels.append((left_name, "topmetal2", x, y))
            labels.append((right_name, "topmetal2", -x, y))
        else:
            y = sum(reach[net]) / len(reach[net])
            labels.append((left_name, "metal4", lane_x(net), y))
            labels.append((right_name, "metal4", -lane_x(net), y))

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
