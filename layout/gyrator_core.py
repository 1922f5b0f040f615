#!/usr/bin/env python3
import math
import pathlib
import sys

import gdstk

# DEVICE SIZES
# Every island of a device has the same fingers, each of width W / (islands * fingers).
MOS = {  # name: type, drain, gate, source, W, L, islands, fingers per island
    "Xnb": ("n", "ibias", "ibias", "snb", 20, 4, 1, 2),
    "Xt1": ("n", "s1", "ibias", "st1", 60, 4, 2, 2),
    "Xt2": ("n", "s2", "ibias", "st2", 60, 4, 2, 2),
    "Xbp": ("n", "vbpc", "ibias", "sbp", 20, 4, 1, 2),
    "Xm1": ("nlvt", "a", "inp", "s1", 14.1, 2.5, 2, 1),
    "Xm2": ("nlvt", "b", "inn", "s2", 14.1, 2.5, 2, 1),
    "Xm4": ("plvt", "q4", "m", "e4", 54, 1, 2, 4),
    "Xm5": ("plvt", "q5", "m", "e5", 54, 1, 2, 4),
    "Xc4": ("plvt", "a", "vbpc", "q4", 34, 1, 2, 2),
    "Xc5": ("plvt", "b", "vbpc", "q5", 34, 1, 2, 2),
    "Xinv1p": ("p", "rb", "range", "vdd", 0.84, 0.5, 1, 1),
    "Xinv1n": ("n", "rb", "range", "vss", 0.42, 0.5, 1, 1),
    "Xinv2p": ("p", "rr", "rb", "vdd", 0.84, 0.5, 1, 1),
    "Xinv2n": ("n", "rr", "rb", "vss", 0.42, 0.5, 1, 1),
    "Xsan": ("nlvt", "a", "rb", "ga", 4, 0.15, 1, 1),
    "Xsap": ("plvt", "a", "rr", "ga", 4, 0.35, 1, 1),
    "Xstan": ("nlvt", "ta", "rr", "ga", 4, 0.15, 1, 1),
    "Xstap": ("plvt", "ta", "rb", "ga", 4, 0.35, 1, 1),
    "Xsbn": ("nlvt", "b", "rb", "gb", 4, 0.15, 1, 1),
    "Xsbp": ("plvt", "b", "rr", "gb", 4, 0.35, 1, 1),
    "Xstbn": ("nlvt", "tb", "rr", "gb", 4, 0.15, 1, 1),
    "Xstbp": ("plvt", "tb", "rb", "gb", 4, 0.35, 1, 1),
    "Xm6": ("plvt", "p6", "ga", "e6", 20.25, 1, 1, 3),
    "Xc6": ("plvt", "outp", "vbpc", "p6", 20.25, 1, 1, 3),
    "Xm8": ("plvt", "p8", "gb", "e8", 20.25, 1, 1, 3),
    "Xc8": ("plvt", "outn", "vbpc", "p8", 20.25, 1, 1, 3),
    "Xm7": ("plvt", "p7", "ga", "e7", 20.25, 1, 1, 3),
    "Xc7": ("plvt", "d7", "vbpc", "p7", 20.25, 1, 1, 3),
    "Xk7": ("n", "d7", "vbnc", "n7", 6, 0.5, 2, 1),
    "Xd7": ("n", "n7", "d7", "sd7", 9, 4, 2, 1),
    "Xkn": ("n", "outn", "vbnc", "xn", 6, 0.5, 2, 1),
    "Xsn": ("n", "xn", "d7", "ssn", 8.4, 4, 2, 1),
    "Xcn": ("n", "xn", "cmc", "scn", 2.39, 8.5, 1, 1),
    "Xm9": ("plvt", "p9", "gb", "e9", 20.25, 1, 1, 3),
    "Xc9": ("plvt", "d9", "vbpc", "p9", 20.25, 1, 1, 3),
    "Xk9": ("n", "d9", "vbnc", "n9", 6, 0.5, 2, 1),
    "Xd9": ("n", "n9", "d9", "sd9", 9, 4, 2, 1),
    "Xkp": ("n", "outp", "vbnc", "xp", 6, 0.5, 2, 1),
    "Xsp": ("n", "xp", "d9", "ssp", 8.4, 4, 2, 1),
    "Xcp": ("n", "xp", "cmc", "scp", 2.39, 8.5, 1, 1),
    "Xbn": ("plvt", "vbnc", "m", "ebn", 18, 1, 1, 3),
    "Xbnt": ("n", "vbnc", "vbnc", "z", 5.4, 0.5, 2, 1),
    "Xbpd": ("plvt", "vbpc", "vbpc", "ebp", 5, 4, 1, 1),
}

# L is the sum of the bars, each of which the schematic writes as its own section.
RES = {  # name: width class, end a, end b, L, straight bars in series
    "Xrnb": ("1p41", "snb", "vss", 34.4, 1),
    "Xrt1": ("1p41", "st1", "vss", 11.5, 1),
    "Xrt2": ("1p41", "st2", "vss", 11.5, 1),
    "Xrdeg": ("1p41", "s1", "s2", 62.8, 2),
    "Xrf1a": ("1p41", "a", "fa1", 14.95, 1),
    "Xrf1b": ("1p41", "fa1", "fa2", 14.95, 1),
    "Xrf1c": ("1p41", "fa2", "ta", 14.95, 1),
    "Xrf1d": ("1p41", "ta", "m", 14.95, 1),
    "Xrf2a": ("1p41", "b", "fb1", 14.95, 1),
    "Xrf2b": ("1p41", "fb1", "fb2", 14.95, 1),
    "Xrf2c": ("1p41", "fb2", "tb", 14.95, 1),
    "Xrf2d": ("1p41", "tb", "m", 14.95, 1),
    "Xr4": ("1p41", "vdd", "e4", 33.3, 1),
    "Xr5": ("1p41", "vdd", "e5", 33.3, 1),
    "Xr6": ("1p41", "vdd", "e6", 86.28, 3),
    "Xr8": ("1p41", "vdd", "e8", 86.28, 3),
    "Xr7": ("1p41", "vdd", "e7", 86.28, 3),
    "Xr9": ("1p41", "vdd", "e9", 86.28, 3),
    "Xrd7": ("1p41", "sd7", "vss", 109.2, 4),
    "Xrd9": ("1p41", "sd9", "vss", 109.2, 4),
    "Xrsn": ("1p41", "ssn", "vss", 117.2, 4),
    "Xrsp": ("1p41", "ssp", "vss", 117.2, 4),
    "Xrcn": ("0p35", "scn", "vss", 389.4, 12),
    "Xrcp": ("0p35", "scp", "vss", 389.4, 12),
    "Xrbn": ("1p41", "vdd", "ebn", 97.59, 3),
    "Xrbp": ("1p41", "vdd", "ebp", 66, 3),
    "Xbnb": ("0p35", "z", "vss", 85.08, 3),
    "Xrsbp": ("1p41", "sbp", "vss", 34.4, 1),
}

MIM = ("Xcdeg", "s1", "s2", 22, 22)  # top plate, bottom plate, W, L

# Port columns from the axis inwards; the quiet ones sit between the signal ones.
PORTS = ["inp", "vss", "inn", "range", "outp", "vdd", "outn", "cmc", "ibias"]

# PLACEMENT
# Rows from the top. A device name stands for one of its islands (a resistor for all its
# bars), "~name" for a shorted dummy of its size, "|" for the gap between threshold types
# and "||" for the start of a group in its own tap ring. The NMOS cascodes share the row of
# the mirrors they stack on, which evens out the row lengths.
ROWS = [
    ("res", ["Xr6", "Xr7", "Xr4", "Xrbn", "Xr5", "Xr9", "Xr8", "Xrd7", "Xrsn", "Xrsp", "Xrd9", "Xrbp"]),
    ("p", ["~Xm6", "Xm6", "Xm7", "Xm4", "Xm5", "Xbn", "Xm5", "Xm4", "Xm9", "Xm8", "~Xm8"]),
    ("p", ["~Xc6", "Xc6", "Xc7", "Xc4", "Xc5", "Xc5", "Xc4", "Xc9", "Xc8", "~Xc8", "||",
           "Xsap", "Xstap", "Xsbp", "Xstbp", "Xbpd", "|", "Xinv1p", "Xinv2p"]),
    ("res", ["Xrf1a", "Xrf2a", "Xrf2b", "Xrf1b", "Xrf1c", "Xrf2c", "Xrf2d", "Xrf1d",
             "Xrdeg", "Xrt1", "Xrt2", "Xrnb", "Xrsbp", "Xbnb", "Xrcn", "Xrcp"]),
    ("n", ["~Xm1", "Xm1", "Xm2", "Xm2", "Xm1", "~Xm1", "||",
           "Xsan", "Xstan", "Xsbn", "Xstbn", "|", "Xinv1n", "Xinv2n", "||", "~Xcn", "Xcn", "Xcp", "~Xcn"]),
    ("n", ["~Xt1", "Xnb", "Xt1", "Xt2", "Xt2", "Xt1", "Xbp", "~Xt1"]),
    ("n", ["~Xd7", "Xd7", "Xsn", "Xsn", "Xd7", "~Xd7", "||",
           "~Xk7", "Xk7", "Xkn", "Xk9", "Xkp", "Xbnt", "Xbnt", "Xkp", "Xk9", "Xkn", "Xk7", "~Xk7", "||",
           "~Xd9", "Xd9", "Xsp", "Xsp", "Xd9", "~Xd9"]),
]
MIM_ROW = 0  # the capacitor sits over the bars of this row, at its left end

# Input pair gate straps per instance, in island order from the left of the pair's row
GATE_STRAPS = {
    "gm1": ["inp", "inn", "inn", "inp"],
    "gm2": ["inp", "inn", "inn", "inp"],
}
STRAPPED = ("Xm1", "Xm2")

# Top-level nets on each port of Gm1 and Gm2
INSTANCES = {
    "gm1": {"inp": "n1", "inn": "n2", "outp": "cp", "outn": "cn", "cmc": "cmc", "ibias": "ib1"},
    "gm2": {"inp": "cp", "inn": "cn", "outp": "n2", "outn": "n1", "cmc": "cmr", "ibias": "ib2"},
}

# LAYERS
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC, LVTN, RPM, POLYRES = (93, 44), (94, 20), (95, 20), (125, 44), (86, 20), (66, 13)
MET4_LABEL = (71, 5)

GRID = 0.005
SD = 0.29            # source or drain strip between gates
ISLAND_GAP = 0.6
VT_GAP = 1.6
GROUP_GAP = 2.0
BAR_GAP = 0.6
HEAD = 2.08          # resistor head beyond the body
TRACK_PITCH = 0.5
COLUMN_PITCH = 0.8
SPINE_PITCH = 1.2


def snap(value):
    return round(value / GRID) * GRID


class Shapes:
    def __init__(self):
        self.rects = []
        self.pins = []   # net, x, y, side ("top" or "bottom"), layer of the stub, strap index

    def add(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def bbox(self, layers):
        found = [r for r in self.rects if r[0] in layers]
        return (min(r[1] for r in found), min(r[2] for r in found),
                max(r[3] for r in found), max(r[4] for r in found))

    def moved(self, dx, dy):
        other = Shapes()
        other.rects = [(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for layer, x0, y0, x1, y1 in self.rects]
        other.pins = [(net, x + dx, y + dy, *rest) for net, x, y, *rest in self.pins]
        return other


def array(start, stop, size, pitch, margin):
    """Centres of cuts of one size at one pitch, centred between start and stop."""
    count = max(1, math.floor((stop - start - 2 * margin - size) / pitch + 1e-6) + 1)
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
    return [first + k * pitch for k in range(count)]


def cut(shapes, layer, x, y, size):
    shapes.add(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# DEVICES

def mos(shapes, x0, w, l, fingers, nets, strap=None):
    """One diffusion island with its diffusion top at y = 0 and the gate strap above it."""
    drain, gate, source = nets
    width = fingers * l + (fingers + 1) * SD
    shapes.add(DIFF, x0, -w, x0 + width, 0)
    centres = [x0 + SD + k * (l + SD) + l / 2 for k in range(fingers)]
    for x in centres:
        shapes.add(POLY, x - l / 2, -w - 0.13, x + l / 2, 0.53)
        cut(shapes, LICON, x, 0.365, 0.17)
    shapes.add(POLY, min(centres[0] - l / 2, centres[0] - 0.135), 0.2, max(centres[-1] + l / 2, centres[-1] + 0.135), 0.53)
    shapes.add(NPC, centres[0] - 0.185, 0.18, centres[-1] + 0.185, 0.55)
    shapes.add(LI, centres[0] - 0.135, 0.2, centres[-1] + 0.135, 0.53)
    middle = centres[len(centres) // 2]
    cut(shapes, MCON, middle, 0.365, 0.17)
    shapes.pins.append((gate, middle, 0.22, "top", MET1, strap))

    licons = array(-w, 0, 0.17, 0.34, 0.065)
    for k in range(fingers + 1):
        x = x0 + SD / 2 + k * (l + SD)
        for y in licons:
            cut(shapes, LICON, x, y, 0.17)
        bottom, top = licons[0] - 0.165, licons[-1] + 0.165
        shapes.add(LI, x - 0.085, bottom, x + 0.085, top)
        mcons = array(bottom, top, 0.17, 0.36, 0.03)
        for y in mcons:
            cut(shapes, MCON, x, y, 0.17)
        shapes.pins.append((source if k % 2 == 0 else drain, x, mcons[-1] + 0.145, "bottom", MET1, None))
    return width


def bar(shapes, x, length, kind, nets):
    """One straight res_high_po bar with its poly top at y = 0."""
    w = 1.41 if kind == "1p41" else 0.35
    top_body, bottom_body = -HEAD, -HEAD - length
    shapes.add(POLY, x - w / 2, bottom_body - HEAD, x + w / 2, 0)
    shapes.add(POLYRES, x - w / 2, bottom_body, x + w / 2, top_body)
    slots = [-0.355, 0.355] if kind == "1p41" else [0.0]
    columns = [-0.54, -0.18, 0.18, 0.54] if kind == "1p41" else [0.0]
    metal = 0.655 if kind == "1p41" else 0.125
    for edge, sign in ((top_body, 1), (bottom_body, -1)):
        for slot in slots:
            shapes.add(LICON, x + slot - 0.095, edge, x + slot + 0.095, edge + sign * 2.0)
        shapes.add(LI, x - w / 2, edge - sign * 0.08, x + w / 2, edge + sign * HEAD)
        for row in range(6):
            for column in columns:
                y = edge + sign * (0.095 + row * 0.36)
                cut(shapes, MCON, x + column, y, 0.17)
        shapes.add(MET1, x - metal, edge - sign * 0.055, x + metal, edge + sign * 2.05)
    shapes.pins.append((nets[0], x, top_body + 1.0, "top", MET1, None))
    shapes.pins.append((nets[1], x, bottom_body - 1.0, "bottom", MET1, None))


def split(length, bars):
    """Bar lengths on the grid that add up to the resistor's length."""
    units = round(length / GRID)
    return [(units // bars + (k < units % bars)) * GRID for k in range(bars)]


def mim(shapes, x0, y0, w, l, nets):
    """A MIM capacitor with its capm at (x0, y0); both plates leave it downwards on met3."""
    top, bottom = nets
    shapes.add(CAPM, x0, y0, x0 + w, y0 + l)
    shapes.add(MET3, x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    shapes.add(MET4, x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    for x in array(x0, x0 + w, 0.2, 0.4, 0.3):
        for y in array(y0, y0 + l, 0.2, 0.4, 0.3):
            cut(shapes, VIA3, x, y, 0.2)

    # Top plate leaves on met4 and drops to met3 well clear of the bottom plate (capm.2b_a).
    xt = x0 + w - 2.0
    shapes.add(MET4, xt - 0.6, y0 - 2.6, xt + 0.6, y0 + 1.0)
    shapes.add(MET3, xt - 0.4, y0 - 2.6, xt + 0.4, y0 - 1.8)
    cut(shapes, VIA3, xt - 0.2, y0 - 2.2, 0.2)
    cut(shapes, VIA3, xt + 0.2, y0 - 2.2, 0.2)
    shapes.pins.append((top, xt, y0 - 2.3, "bottom", MET3, None))
    xb = x0 + 2.0
    shapes.add(MET3, xb - 0.4, y0 - 1.0, xb + 0.4, y0)
    shapes.pins.append((bottom, xb, y0 - 0.5, "bottom", MET3, None))
    return (x0 - 1.8, x0 + w + 1.8)


# ROWS

def island_size(name):
    kind, drain, gate, source, w, l, islands, fingers = MOS[name.lstrip("~")]
    return kind, w / (islands * fingers), l, fingers


def mos_row(entries):
    shapes, x, runs = Shapes(), 0.0, []
    supply = None
    for entry in entries:
        if entry == "|":
            x += VT_GAP - ISLAND_GAP
            continue
        kind, w, l, fingers = island_size(entry)
        supply = "vdd" if kind[0] == "p" else "vss"
        nets = (supply,) * 3 if entry[0] == "~" else (MOS[entry][1], MOS[entry][2], MOS[entry][3])
        strap = None
        if entry in STRAPPED:
            strap = len([p for p in shapes.pins if p[5] is not None])
        width = mos(shapes, snap(x), snap(w), l, fingers, nets, strap)
        runs.append((kind.endswith("lvt"), x, x + width, w))
        x += width + ISLAND_GAP
    for lvt, group in _runs(runs):
        if lvt:
            shapes.add(LVTN, group[0] - 0.18, -group[2] - 0.18, group[1] + 0.18, 0.18)
    x0, y0, x1, y1 = shapes.bbox([DIFF])
    shapes.add(NSDM if supply == "vss" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, 0.125)
    return shapes, supply, (x0 - 0.7, y0 - 0.7, x1 + 0.7, 0.95)


def _runs(islands):
    """Touching islands of one threshold type, as (lvt, (left, right, deepest))."""
    groups = []
    for lvt, left, right, w in islands:
        if groups and groups[-1][0] == lvt and left - groups[-1][1][1] < VT_GAP - 0.01:
            old = groups[-1][1]
            groups[-1] = (lvt, (old[0], right, max(old[2], w)))
        else:
            groups.append((lvt, (left, right, w)))
    return groups


def res_row(entries):
    shapes, x = Shapes(), 0.0
    for name in entries:
        kind, first, last, length, bars = RES[name]
        w = 1.41 if kind == "1p41" else 0.35
        pieces = split(length, bars)
        nodes = [first] + [f"{name}_{k}" for k in range(1, bars)] + [last]
        for k, piece in enumerate(pieces):
            x += w / 2
            ends = (nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k])
            bar(shapes, snap(x), piece, kind, ends)
            x += w / 2 + BAR_GAP
    x0, y0, x1, y1 = shapes.bbox([POLY])
    shapes.add(RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    shapes.add(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    shapes.add(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    return shapes, "vss", (x0 - 1.0, y0 - 1.0, x1 + 1.0, y1 + 1.0)


def ring(shapes, inner, net):
    """A tap ring around a row, tied to its supply through met1 on both sides."""
    x0, y0, x1, y1 = inner
    well = net == "vdd"
    sides = [(x0 - 0.17, y1, x1 + 0.17, y1 + 0.17), (x0 - 0.17, y0 - 0.17, x1 + 0.17, y0),
             (x0 - 0.17, y0 - 0.17, x0, y1 + 0.17), (x1, y0 - 0.17, x1 + 0.17, y1 + 0.17)]
    for k, (a, b, c, d) in enumerate(sides):
        shapes.add(TAP, a, b, c, d)
        shapes.add(LI, a, b, c, d)
        shapes.add(NSDM if well else PSDM, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        if k < 2:
            for x in array(a + 0.17, c - 0.17, 0.17, 0.34, 0.2):
                cut(shapes, LICON, x, (b + d) / 2, 0.17)
        else:
            for y in array(b + 0.17, d - 0.17, 0.17, 0.34, 0.2):
                cut(shapes, LICON, (a + c) / 2, y, 0.17)
            for y in array(b + 0.17, d - 0.17, 0.17, 0.36, 0.1):
                cut(shapes, MCON, (a + c) / 2, y, 0.17)
            shapes.add(MET1, (a + c) / 2 - 0.13, b, (a + c) / 2 + 0.13, d)
            shapes.pins.append((net, (a + c) / 2, b + 0.3, "bottom", MET1, None))
    if well:
        shapes.add(NWELL, x0 - 0.35, y0 - 0.35, x1 + 0.35, y1 + 0.35)
    return (x0 - 0.17, y0 - 0.17, x1 + 0.17, y1 + 0.17)


# WIRING
# Each row has a channel of met2 tracks above it for the pins on its top side and one
# below it for those on its bottom side, so that stubs from two rows never meet. A net
# that uses more than one channel has one met3 column through all its tracks; the ports
# have theirs in a spine at the right edge, reaching down or up to the met4 straps
# that join Gm1 to Gm2 across the axis.

def transconductor(lib):
    rows = []
    for kind, entries in ROWS:
        row, right = Shapes(), 0.0
        groups = " ".join(entries).split(" || ")
        for group in groups:
            entries = group.split()
            shapes, supply, inner = res_row(entries) if kind == "res" else mos_row(entries)
            outer = ring(shapes, inner, supply)
            shapes = shapes.moved(right - outer[0] + (GROUP_GAP if row.rects else 0), -outer[3])
            row.rects += shapes.rects
            row.pins += shapes.pins
            right = row.bbox([TAP])[2]
        rows.append(row)
    edge = max(row.bbox([TAP])[2] for row in rows)
    rows = [row.moved(edge - row.bbox([TAP])[2], 0) for row in rows]
    rows = [(row, row.bbox([TAP])) for row in rows]

    # MIM over the first bars of its row
    shapes, outer = rows[MIM_ROW]
    bars = shapes.bbox([POLY])
    capacitor = Shapes()
    blocked = mim(capacitor, bars[0] + 1.0, bars[3] - MIM[4] - 1.5, MIM[3], MIM[4], MIM[1:3])
    shapes.rects += capacitor.rects
    shapes.pins += capacitor.pins

    # Channels and columns
    channels = {}  # (row, side): {net: [x, ...]}
    for index, (shapes, outer) in enumerate(rows):
        for net, x, y, side, layer, strap in shapes.pins:
            channels.setdefault((index, side), {}).setdefault(net, []).append(x)
            if strap is not None:
                for other in set(GATE_STRAPS["gm1"]):
                    channels[(index, side)].setdefault(other, []).append(x)
    order = sorted(channels, key=lambda key: 2 * key[0] + (key[1] == "bottom"))
    level = {key: n for n, key in enumerate(order)}
    spans = {}
    for key, nets in channels.items():
        for net in nets:
            spans.setdefault(net, []).append(level[key])
    right = max([outer[2] for shapes, outer in rows] + [blocked[1]]) + 1.0
    columns = {net: right + 0.4 + (len(PORTS) - 1 - k) * SPINE_PITCH for k, net in enumerate(PORTS)}
    taken = [(columns[net], 0, len(order)) for net in PORTS]
    mim_level = level[(MIM_ROW, "bottom")]
    taken.append(((blocked[0] + blocked[1]) / 2, mim_level - 1, mim_level, (blocked[1] - blocked[0]) / 2))
    for net in sorted(spans, key=lambda n: -(max(spans[n]) - min(spans[n]))):
        if net in columns or len(set(spans[net])) < 2:
            continue
        xs = sorted(x for key, nets in channels.items() for x in nets.get(net, []))
        low, high = min(spans[net]), max(spans[net])
        want = round(xs[len(xs) // 2] / COLUMN_PITCH) * COLUMN_PITCH
        for step in range(400):
            x = want + (step + 1) // 2 * COLUMN_PITCH * (1 if step % 2 else -1)
            if x > right - 1.0 or x < 0:
                continue
            if all(abs(x - item[0]) >= COLUMN_PITCH - 0.01 + (item[3] if len(item) > 3 else 0)
                   or item[2] < low or item[1] > high for item in taken):
                break
        else:
            raise SystemExit(f"no room for the met3 column of {net}")
        columns[net] = snap(x)
        taken.append((columns[net], low, high))

    # Tracks, packed from the row outwards
    tracks = {}
    for key, nets in channels.items():
        intervals = []
        for net, xs in nets.items():
            points = xs + ([columns[net]] if net in columns else [])
            intervals.append((min(points) - 0.3, max(points) + 0.3, net))
        ends = []
        for start, stop, net in sorted(intervals):
            slot = next((k for k, end in enumerate(ends) if end + 0.3 < start), len(ends))
            ends[slot:slot + 1] = [stop]
            tracks[key, net] = (slot, start, stop)
        tracks[key] = len(ends)

    # Rows placed from the top
    cell = lib.new_cell("transconductor")
    y, placed, track_y = 0.0, [], {}
    for index, (shapes, outer) in enumerate(rows):
        above = tracks.get((index, "top"), 0)
        below = tracks.get((index, "bottom"), 0)
        y -= 0.6 + above * TRACK_PITCH
        dy = y - outer[3]
        placed.append(shapes.moved(0, dy))
        for net in channels.get((index, "top"), {}):
            track_y[(index, "top"), net] = snap(y + 0.6 + tracks[(index, "top"), net][0] * TRACK_PITCH)
        bottom = outer[1] + dy
        for net in channels.get((index, "bottom"), {}):
            track_y[(index, "bottom"), net] = snap(bottom - 0.6 - tracks[(index, "bottom"), net][0] * TRACK_PITCH)
        y = bottom - 0.6 - below * TRACK_PITCH
    height = -y + 0.6
    strap_y, nets = {}, top_nets()
    for k, net in enumerate(nets):
        strap_y[net] = [snap(-height / 2 + (len(nets) / 2 - k) * 1.0 + repeat)
                        for repeat in ([-height * 0.2, 0, height * 0.2] if net in ("vdd", "vss") else [0])]

    out = Shapes()
    strap_points = []
    for index, shapes in enumerate(placed):
        out.rects += shapes.rects
        for net, x, y0, side, layer, strap in shapes.pins:
            key = (index, side)
            if strap is not None:
                ys = [track_y[key, other] for other in set(GATE_STRAPS["gm1"])]
                reach = max(ys) + 0.16 if side == "top" else min(ys) - 0.16
                out.add(MET1, x - 0.13, y0, x + 0.13, reach)
                strap_points.append((x, {other: track_y[key, other] for other in set(GATE_STRAPS["gm1"])}))
                continue
            ty = track_y[key, net]
            if layer == MET1:
                out.add(MET1, x - 0.13, y0, x + 0.13, ty + (0.16 if side == "top" else -0.16))
                cut(out, VIA1, x, ty, 0.15)
            else:
                out.add(MET3, x - 0.2, y0, x + 0.2, ty - 0.2)
                cut(out, VIA2, x, ty, 0.2)
    for key, nets in channels.items():
        for net in nets:
            slot, start, stop = tracks[key, net]
            ty = track_y[key, net]
            out.add(MET2, start, ty - 0.15, stop, ty + 0.15)
            if net in columns:
                cut(out, VIA2, columns[net], ty, 0.2)
    for net, x in columns.items():
        ys = [track_y[key, n] for key, n in track_y if n == net]
        if net in PORTS:
            ys += [y for top, ends in top_nets().items() for name, port in ends if port == net for y in strap_y[top]]
        out.add(MET3, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)

    for layer, x0, y0, x1, y1 in out.rects:
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))
    width = max(columns[net] for net in PORTS) + 0.6
    return cell, width, {net: columns[net] for net in PORTS}, strap_points, strap_y


def top_nets():
    """Each net of the core with the instance ports on it."""
    nets = {}
    for name, ports in INSTANCES.items():
        for port in PORTS:
            nets.setdefault(ports.get(port, port), []).append((name, port))
    return nets


# CORE

def core(lib, straps=GATE_STRAPS):
    cell, width, spine, strap_points, strap_y = transconductor(lib)
    top = lib.new_cell("gyrator_core")
    gap = 1.0
    placements = {"gm1": (-gap / 2 - width, False), "gm2": (gap / 2 + width, True)}

    def place(name, x, y):
        origin, mirrored = placements[name]
        return (origin - x if mirrored else origin + x, y)

    for name, (origin, mirrored) in placements.items():
        top.add(gdstk.Reference(cell, (origin, 0), rotation=math.pi if mirrored else 0, x_reflection=mirrored))
        for (x, ys), net in zip(strap_points, straps[name]):
            px, py = place(name, x, ys[net])
            top.add(gdstk.rectangle((snap(px - 0.075), snap(py - 0.075)), (snap(px + 0.075), snap(py + 0.075)),
                                    layer=VIA1[0], datatype=VIA1[1]))

    # Port straps on met4 across the axis
    for net, ends in top_nets().items():
        for ty in strap_y[net]:
            xs = [place(name, spine[port], 0)[0] for name, port in ends]
            x0, x1 = min(xs + [0.0]) - 0.2, max(xs + [0.0]) + 0.2
            top.add(gdstk.rectangle((snap(x0), ty - 0.2), (snap(x1), ty + 0.2), layer=MET4[0], datatype=MET4[1]))
            for x in xs:
                top.add(gdstk.rectangle((snap(x - 0.1), ty - 0.1), (snap(x + 0.1), ty + 0.1),
                                        layer=VIA3[0], datatype=VIA3[1]))
            label_x = 0.0 if len(xs) == 2 else (xs[0] + (0.3 if xs[0] < 0 else -0.3))
            top.add(gdstk.Label(net, (snap(label_x), ty), layer=MET4_LABEL[0], texttype=MET4_LABEL[1]))
    return top


def main(path):
    lib = gdstk.Library("gyrator_core", unit=1e-6, precision=1e-9)
    core(lib)
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gyrator_core.gds")
