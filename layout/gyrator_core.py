#!/usr/bin/env python3
import math
import pathlib
import sys

import gdstk

# DEVICE SIZES
# Every island of a device has the same fingers, each of width W / (islands * fingers).
# A rest of seven is drawn as seven islands of its unit's size.
MOS = {  # name: type, drain, gate, source, W, L, islands, fingers per island
    "Xnb": ("n", "ibias", "ibias", "snb", 20, 4, 1, 2),
    "Xt1": ("n", "s1", "ibias", "st1", 60, 4, 2, 2),
    "Xt2": ("n", "s2", "ibias", "st2", 60, 4, 2, 2),
    "Xbp": ("n", "vbpc", "ibias", "sbp", 20, 4, 1, 2),
    "Xm1": ("nlvt", "a", "inp", "s1", 14.1, 2.5, 2, 1),
    "Xm2": ("nlvt", "b", "inn", "s2", 14.1, 2.5, 2, 1),
    "Xm4": ("plvt", "q4", "m", "e4", 54, 1, 2, 4),
    "Xm5": ("plvt", "q5", "m", "e5", 54, 1, 2, 4),
    "Xc4": ("plvt", "a", "vbpc", "q4", 24, 1, 2, 3),
    "Xc5": ("plvt", "b", "vbpc", "q5", 24, 1, 2, 3),
    "Xinv1p": ("p", "rb", "range", "vdd", 0.84, 0.5, 1, 1),
    "Xinv1n": ("n", "rb", "range", "vss", 0.42, 0.5, 1, 1),
    "Xinv2p": ("p", "rr", "rb", "vdd", 0.84, 0.5, 1, 1),
    "Xinv2n": ("n", "rr", "rb", "vss", 0.42, 0.5, 1, 1),
    "Xsan": ("nlvt", "xa", "rb", "ga", 4, 0.15, 1, 1),
    "Xsap": ("plvt", "xa", "rr", "ga", 4, 0.35, 1, 1),
    "Xstan": ("nlvt", "a", "rr", "ga", 4, 0.15, 1, 1),
    "Xstap": ("plvt", "a", "rb", "ga", 4, 0.35, 1, 1),
    "Xsra": ("nlvt", "xa", "rb", "ra", 8, 0.15, 1, 2),
    "Xsrap": ("plvt", "xa", "rr", "ra", 8, 0.35, 1, 2),
    "Xoffa": ("p", "ra", "rb", "vdd", 0.84, 0.5, 1, 1),
    "Xsbn": ("nlvt", "xb", "rb", "gb", 4, 0.15, 1, 1),
    "Xsbp": ("plvt", "xb", "rr", "gb", 4, 0.35, 1, 1),
    "Xstbn": ("nlvt", "b", "rr", "gb", 4, 0.15, 1, 1),
    "Xstbp": ("plvt", "b", "rb", "gb", 4, 0.35, 1, 1),
    "Xsrb": ("nlvt", "xb", "rb", "rb_gate", 8, 0.15, 1, 2),
    "Xsrbp": ("plvt", "xb", "rr", "rb_gate", 8, 0.35, 1, 2),
    "Xoffb": ("p", "rb_gate", "rb", "vdd", 0.84, 0.5, 1, 1),
    "Xs7n": ("n", "d7", "rb", "r7", 8, 0.5, 1, 2),
    "Xs7p": ("plvt", "d7", "rr", "r7", 4, 0.35, 1, 1),
    "Xoff7": ("n", "r7", "rr", "vss", 0.42, 0.5, 1, 1),
    "Xs9n": ("n", "d9", "rb", "r9", 8, 0.5, 1, 2),
    "Xs9p": ("plvt", "d9", "rr", "r9", 4, 0.35, 1, 1),
    "Xoff9": ("n", "r9", "rr", "vss", 0.42, 0.5, 1, 1),
    "Xm6": ("plvt", "pu6", "ga", "eu6", 2.53, 1, 1, 1),
    "Xm6r": ("plvt", "p6", "ra", "e6", 7 * 2.53, 1, 7, 1),
    "Xc6": ("plvt", "outp", "vbpc", "pu6", 2.53, 1, 1, 1),
    "Xc6r": ("plvt", "outp", "vbpc", "p6", 7 * 2.53, 1, 7, 1),
    "Xm8": ("plvt", "pu8", "gb", "eu8", 2.53, 1, 1, 1),
    "Xm8r": ("plvt", "p8", "rb_gate", "e8", 7 * 2.53, 1, 7, 1),
    "Xc8": ("plvt", "outn", "vbpc", "pu8", 2.53, 1, 1, 1),
    "Xc8r": ("plvt", "outn", "vbpc", "p8", 7 * 2.53, 1, 7, 1),
    "Xm7": ("plvt", "pu7", "ga", "eu7", 2.53, 1, 1, 1),
    "Xm7r": ("plvt", "p7", "ra", "e7", 7 * 2.53, 1, 7, 1),
    "Xc7": ("plvt", "d7", "vbpc", "pu7", 2.53, 1, 1, 1),
    "Xc7r": ("plvt", "d7", "vbpc", "p7", 7 * 2.53, 1, 7, 1),
    "Xk7": ("n", "d7", "vbnc", "nu7", 0.75, 0.5, 1, 1),
    "Xk7r": ("n", "d7", "vbnc", "n7", 7 * 0.75, 0.5, 7, 1),
    "Xd7": ("n", "nu7", "d7", "su7", 1.125, 4, 1, 1),
    "Xd7r": ("n", "n7", "r7", "sd7", 7 * 1.125, 4, 7, 1),
    "Xkn": ("n", "outn", "vbnc", "xn", 0.75, 0.5, 1, 1),
    "Xknr": ("n", "outn", "vbnc", "xnr", 7 * 0.75, 0.5, 7, 1),
    "Xsn": ("n", "xn", "d7", "ssn", 1.05, 4, 1, 1),
    "Xsnr": ("n", "xnr", "r7", "ssnr", 7 * 1.05, 4, 7, 1),
    "Xcn": ("n", "xnr", "cmc", "scn", 2.39, 8.5, 1, 1),
    "Xm9": ("plvt", "pu9", "gb", "eu9", 2.53, 1, 1, 1),
    "Xm9r": ("plvt", "p9", "rb_gate", "e9", 7 * 2.53, 1, 7, 1),
    "Xc9": ("plvt", "d9", "vbpc", "pu9", 2.53, 1, 1, 1),
    "Xc9r": ("plvt", "d9", "vbpc", "p9", 7 * 2.53, 1, 7, 1),
    "Xk9": ("n", "d9", "vbnc", "nu9", 0.75, 0.5, 1, 1),
    "Xk9r": ("n", "d9", "vbnc", "n9", 7 * 0.75, 0.5, 7, 1),
    "Xd9": ("n", "nu9", "d9", "su9", 1.125, 4, 1, 1),
    "Xd9r": ("n", "n9", "r9", "sd9", 7 * 1.125, 4, 7, 1),
    "Xkp": ("n", "outp", "vbnc", "xp", 0.75, 0.5, 1, 1),
    "Xkpr": ("n", "outp", "vbnc", "xpr", 7 * 0.75, 0.5, 7, 1),
    "Xsp": ("n", "xp", "d9", "ssp", 1.05, 4, 1, 1),
    "Xspr": ("n", "xpr", "r9", "sspr", 7 * 1.05, 4, 7, 1),
    "Xcp": ("n", "xpr", "cmc", "scp", 2.39, 8.5, 1, 1),
    "Xbn": ("plvt", "vbnc", "m", "ebn", 18, 1, 1, 3),
    "Xbnt": ("n", "vbnc", "vbnc", "z", 7 * 0.75, 0.5, 7, 1),
    "Xbpd": ("plvt", "vbpc", "vbpc", "ebp", 5, 4, 1, 1),
}

# Each bar is one section of the schematic.
RES = {  # name: width class, end a, end b, bar length, bars in series
    "Xrnb": ("1p41", "snb", "vss", 34.4, 1),
    "Xrt1": ("1p41", "st1", "vss", 11.5, 1),
    "Xrt2": ("1p41", "st2", "vss", 11.5, 1),
    "Xrdeg": ("1p41", "s1", "s2", 31.4, 2),
    "Xr4": ("1p41", "vdd", "e4", 33.3, 1),
    "Xr5": ("1p41", "vdd", "e5", 33.3, 1),
    "Xrbn": ("1p41", "vdd", "ebn", 32.53, 3),
    "Xrsbp": ("1p41", "sbp", "vss", 34.4, 1),
    "Xrbp": ("1p41", "vdd", "ebp", 22, 3),
    "Xbnb": ("0p35", "z", "vss", 31.2, 3),
    "Xrcn": ("0p35", "scn", "vss", 32.45, 12),
    "Xrcp": ("0p35", "scp", "vss", 32.45, 12),
}

# Rf in eight sections a side, with the unit gates' tap in the middle
for side, tap in (("1", "a"), ("2", "b")):
    nodes = [tap, f"f{tap}1", f"f{tap}2", f"f{tap}3", f"x{tap}", f"f{tap}5", f"f{tap}6", f"f{tap}7", "m"]
    for k, letter in enumerate("abcdefgh"):
        RES[f"Xrf{side}{letter}"] = ("1p41", nodes[k], nodes[k + 1], 14.95, 1)

# Output group source bars: the unit's seven in series, the rest's two chains of two
for group in "6789":
    RES[f"Xu{group}"] = ("0p35", "vdd", f"eu{group}", 22.81, 7)
    RES[f"Xr{group}a"] = RES[f"Xr{group}c"] = ("0p35", "vdd", f"e{group}", 22.81, 2)
for unit, rest, unit_end, rest_end, length in (("Xv7", "Xrd7", "su7", "sd7", 29.12), ("Xv9", "Xrd9", "su9", "sd9", 29.12),
                                               ("Xwn", "Xrsn", "ssn", "ssnr", 31.30), ("Xwp", "Xrsp", "ssp", "sspr", 31.30)):
    RES[unit] = ("0p35", unit_end, "vss", length, 7)
    RES[f"{rest}a"] = RES[f"{rest}c"] = ("0p35", rest_end, "vss", length, 2)

MIM = ("Xcdeg", "s1", "s2", 36.5, 24)  # top plate, bottom plate, W, L

# Port columns from the axis inwards; the quiet ones sit between the signal ones.
PORTS = ["inp", "vss", "inn", "range", "outp", "vdd", "outn", "cmc", "ibias"]


def spread(unit, mirrored=False):
    """The seven fingers of a rest with its unit fourth from one end."""
    fingers = [unit + "r"] * 3 + [unit] + [unit + "r"] * 4
    return fingers[::-1] if mirrored else fingers


# PLACEMENT
# Rows from the top. A device name stands for one of its islands (a resistor for all its
# bars), "~name" for a shorted dummy of its size, "|" for the gap between threshold types
# and "||" for the start of a group in its own tap ring.
ROWS = [
    ("res", ["Xr6a", "Xu6", "Xr6c", "Xrf1h", "Xrf2h", "Xrf2g", "Xrf1g", "Xrf1f", "Xrf2f", "Xrf2e", "Xrf1e",
             "Xrf1d", "Xrf2d", "Xrf2c", "Xrf1c", "Xrf1b", "Xrf2b", "Xrf2a", "Xrf1a",
             "Xr7a", "Xu7", "Xr7c", "Xr9a", "Xu9", "Xr9c", "Xrt1", "Xrt2", "Xrbp", "Xr8a", "Xu8", "Xr8c"]),
    ("p", ["~Xm6", *spread("Xm6"), *spread("Xm7", True), "~Xm7", "||", "~Xm9", *spread("Xm9"), *spread("Xm8", True), "~Xm8",
           "||", "Xinv1p", "Xinv2p", "Xoffa", "Xoffb"]),
    ("p", ["~Xc6", *spread("Xc6"), *spread("Xc7", True), "~Xc7", "||", "~Xc9", *spread("Xc9"), *spread("Xc8", True), "~Xc8"]),
    ("p", ["~Xm4", "Xm4", "Xm5", "Xbn", "Xm5", "Xm4", "~Xm4", "||", "~Xc4", "Xc4", "Xc5", "Xc5", "Xc4", "~Xc4",
           "||", "Xsap", "Xstap", "Xsrap", "Xsbp", "Xstbp", "Xsrbp", "Xs7p", "Xs9p", "Xbpd"]),
    ("n", ["~Xm1", "Xm1", "Xm2", "Xm2", "Xm1", "~Xm1", "||", "~Xcn", "Xcn", "Xcp", "~Xcn", "||",
           "Xsan", "Xstan", "Xsra", "Xsbn", "Xstbn", "Xsrb", "|", "Xs7n", "Xs9n", "Xinv1n", "Xinv2n", "Xoff7", "Xoff9"]),
    ("n", ["~Xt1", "Xnb", "Xt1", "Xt2", "Xt2", "Xt1", "Xbp", "~Xt1"]),
    ("n", ["~Xk7", *spread("Xk7"), *spread("Xkn", True), *["Xbnt"] * 7, *spread("Xkp"), *spread("Xk9", True), "~Xk9"]),
    ("n", ["~Xd7", *spread("Xd7"), *spread("Xsn", True), "~Xsn"]),
    ("n", ["~Xsp", *spread("Xsp"), *spread("Xd9", True), "~Xd9"]),
    ("res", ["Xrspa", "Xwp", "Xrspc", "Xr4", "Xrbn", "Xr5", "Xrnb", "Xrcn", "Xrcp", "Xrd7a", "Xv7", "Xrd7c",
             "Xrdeg", "Xbnb", "Xrsna", "Xwn", "Xrsnc", "Xrd9a", "Xv9", "Xrd9c", "Xrsbp"]),
]
MIM_ROW = 0  # the capacitor sits over the bars of this row, at its right end
FIRST_MOS_ROW = 1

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
ISLAND_GAP = 0.3
VT_GAP = 1.6
GROUP_GAP = 2.0
BAR_GAP = 0.6
HEAD = 2.08          # resistor head beyond the body
TRACK_PITCH = 0.46
CHANNEL_GAP = 0.45    # from a row's ring to its first track
COLUMN_PITCH = 0.8
SPINE_PITCH = 0.8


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


def res_row(entries, downward):
    """A row of bars; with downward set, chains of an even number of bars start at the bottom."""
    shapes, x = Shapes(), 0.0
    for name in entries:
        kind, first, last, length, bars = RES[name]
        w = 1.41 if kind == "1p41" else 0.35
        nodes = [first] + [f"{name}_{k}" for k in range(1, bars)] + [last]
        flip = downward and bars % 2 == 0
        for k in range(bars):
            x += w / 2
            ends = (nodes[k], nodes[k + 1]) if (k % 2 == 0) != flip else (nodes[k + 1], nodes[k])
            bar(shapes, snap(x), length, kind, ends)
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
    for index, (kind, entries) in enumerate(ROWS):
        row, right = Shapes(), 0.0
        groups = " ".join(entries).split(" || ")
        for group in groups:
            entries = group.split()
            shapes, supply, inner = res_row(entries, index < FIRST_MOS_ROW) if kind == "res" else mos_row(entries)
            outer = ring(shapes, inner, supply)
            shapes = shapes.moved(right - outer[0] + (GROUP_GAP if row.rects else 0), -outer[3])
            row.rects += shapes.rects
            row.pins += shapes.pins
            right = row.bbox([TAP])[2]
        rows.append(row)
    edge = max(row.bbox([TAP])[2] for row in rows)
    rows = [row.moved(edge - row.bbox([TAP])[2], 0) for row in rows]
    rows = [(row, row.bbox([TAP])) for row in rows]

    # MIM over the last bars of its row
    # Its plate leads stay inside the row, so met3 columns are kept out only where they cross it.
    shapes, outer = rows[MIM_ROW]
    bars = shapes.bbox([POLY])
    capacitor = Shapes()
    blocked = mim(capacitor, bars[2] - 1.0 - MIM[3], bars[3] - MIM[4] - 0.4, MIM[3], MIM[4], MIM[1:3])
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
    taken.append(((blocked[0] + blocked[1]) / 2, mim_level - 1, mim_level - 1, (blocked[1] - blocked[0]) / 2))
    taken += [(x, mim_level, mim_level) for net, x, *rest in capacitor.pins]
    for net in sorted(spans, key=lambda n: -(max(spans[n]) - min(spans[n]))):
        if net in columns or len(set(spans[net])) < 2:
            continue
        ends = sorted(end(nets[net]) for nets in channels.values() if net in nets for end in (min, max))
        low, high = min(spans[net]), max(spans[net])
        want = round(ends[len(ends) // 2] / COLUMN_PITCH) * COLUMN_PITCH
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
        y -= CHANNEL_GAP + above * TRACK_PITCH
        dy = y - outer[3]
        placed.append(shapes.moved(0, dy))
        for net in channels.get((index, "top"), {}):
            track_y[(index, "top"), net] = snap(y + CHANNEL_GAP + tracks[(index, "top"), net][0] * TRACK_PITCH)
        bottom = outer[1] + dy
        for net in channels.get((index, "bottom"), {}):
            track_y[(index, "bottom"), net] = snap(bottom - CHANNEL_GAP - tracks[(index, "bottom"), net][0] * TRACK_PITCH)
        y = bottom - CHANNEL_GAP - below * TRACK_PITCH
    height = -y + CHANNEL_GAP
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
