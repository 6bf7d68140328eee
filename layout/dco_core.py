"""DCO core layout"""

import argparse
import math
import os
import re
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kitdev import kit_device  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
IMPLANTS = {(93, 44): "nsdm", (94, 20): "psdm", (125, 44): "lvtn", (64, 20): "nwell"}
METALS = ["li", "met1", "met2", "met3", "met4"]
# cut: size, space, enclosure kept on every side
CUT = {"licon": (0.17, 0.17, 0.08), "mcon": (0.17, 0.19, 0.06), "via1": (0.15, 0.17, 0.085),
       "via2": (0.2, 0.2, 0.085), "via3": (0.2, 0.2, 0.09)}
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}

# tank rails of the floorplan, 8 um of met4 for about 27 mA peak
RAIL_IN, RAIL_OUT = 36.0, 44.0
EDGE = 46.0
# the well and its ring end at the rails' inner edge, so that no supply wire lies under a rail
WELL = RAIL_IN
RING = 0.6


def snap(value):
    return round(value / 0.005) * 0.005


class Pen:
    """Rectangles in one cell, drawn once or mirrored about the axis"""

    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1, mirror=False):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        if mirror:
            self.cell.add(gdstk.rectangle((-x1, y0), (-x0, y1), layer=number, datatype=datatype))

    def cuts(self, kind, x0, y0, x1, y1, mirror=False):
        size, space, margin = CUT[kind]
        pitch = size + space
        nx = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
        ny = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
        sx = snap((x0 + x1 - nx * pitch + space) / 2)
        sy = snap((y0 + y1 - ny * pitch + space) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(kind, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size, mirror)

    def stack(self, bottom, top, x0, y0, x1, y1, mirror=False):
        """Metal on every level from bottom to top, with full cut arrays between"""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for level in levels:
            self.rect(level, x0, y0, x1, y1, mirror)
        for level in levels[:-1]:
            self.cuts(CUT_ABOVE[level], x0, y0, x1, y1, mirror)

    def place(self, device, x, y, mirror=False):
        self.cell.add(gdstk.Reference(device, (snap(x), snap(y))))
        if mirror:
            self.cell.add(gdstk.Reference(device, (-snap(x), snap(y)), rotation=math.pi, x_reflection=True))

    def label(self, layer, text, x0, y0, x1, y1):
        number = LAYER[layer][0]
        self.rect(layer, x0, y0, x1, y1)
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=16))
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=5))

    def ring(self, kind, x0, y0, x1, y1, width=RING):
        """Substrate (p) or well (n) tap ring with li and met1 over it"""
        implant = "psdm" if kind == "p" else "nsdm"
        sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
        for index, (a, b, c, d) in enumerate(sides):
            for layer in ("tap", "li", "met1"):
                self.rect(layer, a, b, c, d)
            self.rect(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
            if index < 2:
                self.cuts("licon", a + 0.1, b, c - 0.1, d)
                self.cuts("mcon", a + 0.1, b, c - 0.1, d)
            else:
                self.cuts("licon", a, b + 0.2, c, d - 0.2)
                self.cuts("mcon", a, b + 0.2, c, d - 0.2)


class Mos:
    """A kit transistor from Magic's generator, with gate straps at both ends"""

    def __init__(self, pen, model, w, l, nf, x, y, mirror=False):
        self.device = kit_device(model, w=w, l=l, nf=nf, guard=0)
        self.x, self.y, self.mirror = snap(x), snap(y), mirror
        pen.place(self.device, self.x, self.y, mirror)
        shapes = {}
        for polygon in self.device.polygons:
            (a, b), (c, d) = polygon.bounding_box()
            shapes.setdefault((polygon.layer, polygon.datatype), []).append((a, b, c, d))
        diff = shapes[LAYER["diff"]][0]
        top = diff[3]
        self.bbox = self.device.bounding_box()
        self.diff = (diff[0] + x, diff[1] + y, diff[2] + x, diff[3] + y)
        self.stripes = sorted((s[0] + s[2]) / 2 + x for s in shapes[LAYER["met1"]] if s[3] - s[1] > w * 0.9)
        fingers = sorted(s for s in shapes[LAYER["poly"]] if s[3] - s[1] > w)
        npc = [s for s in shapes[LAYER["npc"]] if s[1] > 0]
        li_pad = [s for s in shapes[LAYER["li"]] if s[1] > top]
        met1_pad = [s for s in shapes[LAYER["met1"]] if s[1] > top]
        left = min([f[0] for f in fingers] + [s[0] for s in npc]) - 0.1
        right = max([f[2] for f in fingers] + [s[2] for s in npc]) + 0.1
        n0, n1 = npc[0][1], npc[0][3]
        a0, a1 = li_pad[0][1], li_pad[0][3]
        m0, m1 = met1_pad[0][1], met1_pad[0][3]
        self.bars = []
        for sign in (1, -1):
            old_licon = [s for s in shapes[LAYER["licon"]] if s[1] * sign > top]
            old_mcon = [s for s in shapes[LAYER["mcon"]] if s[1] * sign > top]

            def rect(layer, xa, ya, xb, yb):
                pen.rect(layer, x + xa, y + sign * ya, x + xb, y + sign * yb, mirror)

            rect("poly", left, n0 + 0.02, right, n1 - 0.02)
            rect("npc", left - 0.02, n0, right + 0.02, n1)
            rect("li", left, a0, right, a1)
            for finger in fingers:
                centre = (finger[0] + finger[2]) / 2
                if all(abs((s[0] + s[2]) / 2 - centre) > 0.34 for s in old_licon):
                    rect("licon", centre - 0.085, a0, centre + 0.085, a1)
            position = left + 0.1
            while position + 0.17 <= right - 0.1:
                if all(abs((s[0] + s[2]) / 2 - position - 0.085) > 0.36 for s in old_mcon):
                    rect("mcon", position, a0, position + 0.17, a1)
                position += 0.36
            rect("met1", left, m0, right, m1 + 0.42)
            ya, yb = sorted((y + sign * m0, y + sign * (m1 + 0.42)))
            self.bars.append((x + left, ya, x + right, yb))
        self.top_bar, self.bottom_bar = self.bars

    def tie_gate(self, pen, stripes):
        """Join the gate straps to the given stripes (dummies)"""
        for xc in stripes:
            for bar in self.bars:
                if bar[1] > self.y:
                    pen.rect("met1", xc - 0.115, self.diff[3] - 0.1, xc + 0.115, bar[3], self.mirror)
                else:
                    pen.rect("met1", xc - 0.115, bar[1], xc + 0.115, self.diff[1] + 0.1, self.mirror)


def stripe_via(pen, xc, y0, y1, mirror=False):
    """Via1 column from a source or drain stripe to a met2 track"""
    # widen the kit's 0.23 um stripe for via1's enclosure
    pen.rect("met1", xc - 0.13, y0, xc + 0.13, y1, mirror)
    pen.cuts("via1", xc - 0.13, y0, xc + 0.13, y1, mirror)


def bar_via(pen, bar, mirror=False):
    pen.rect("met2", *bar, mirror=mirror)
    pen.cuts("via1", *bar, mirror=mirror)


# schematic sizes
def read_sizes(path):
    """Parameters and the first four nodes of every instance in dco_core"""
    text = open(path).read().replace("\n+", " ")
    body = re.search(r"\.subckt dco_core\b(.*?)\.ends", text, re.S | re.I).group(1)
    sizes = {}
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(word.lower().split("=") for word in words if "=" in word)
        sizes[words[0].lower()] = {key: float(value) for key, value in params.items()
                                   if re.fullmatch(r"[0-9.e+-]+", value)}
        sizes[words[0].lower()]["nodes"] = [word.lower() for word in words[1:] if "=" not in word][:4]
    return sizes


def row(pen, model, w, l, pieces, y, gap=0.3, centre=0.0, mirror=False):
    """Transistors side by side, (key, nf) each, centred on x = centre; the gap of 0.3 um between
    the generators' cells keeps their diffusions 0.55 um apart"""
    widths = []
    for key, nf in pieces:
        (a, _), (c, _) = kit_device(model, w=w, l=l, nf=nf, guard=0).bounding_box()
        widths.append(c - a)
    x = centre - (sum(widths) + gap * (len(pieces) - 1)) / 2
    placed = []
    for (key, nf), width in zip(pieces, widths):
        placed.append((key, Mos(pen, model, w, l, nf, x + width / 2, y, mirror)))
        x += width + gap
    # implants and threshold layers as one box, so that no narrow gaps open between the devices
    first, last = placed[0][1], placed[-1][1]
    for key, name in IMPLANTS.items():
        left = [p.bounding_box() for p in first.device.polygons if (p.layer, p.datatype) == key]
        right = [p.bounding_box() for p in last.device.polygons if (p.layer, p.datatype) == key]
        if left and right:
            pen.rect(name, first.x + left[0][0][0], y + left[0][0][1], last.x + right[0][1][0], y + left[0][1][1], mirror)
    return placed


# cross-coupled pair
def draw_pair(pen, size, y0):
    """Pieces in the order A B B A B A A B, common-centroid and mirror-symmetric with the nets swapped;
    A (xpairp) has its drain on tankp, its gate on tankn"""
    w, l, m = size["w"], size["l"], int(size["m"])
    nf = m // 4
    assert nf * 4 == m, "pair m must be a multiple of 4"
    yc = y0 + RING + 8.2
    model = "sky130_fd_pr__nfet_01v8_lvt"
    pieces = [("dummy", 2)] + [(key, nf) for key in "ABBABAAB"] + [("dummy", 2)]
    placed = row(pen, model, w, l, pieces, yc)
    # met2 drain and source tracks over the diffusion
    track = {"A": (yc + 1.0, yc + 2.2), "vss": (yc - 0.6, yc + 0.6), "B": (yc - 2.2, yc - 1.0)}
    # met3 gate tracks, one near and one far on each side, so that both gates see the same wire;
    # 1.6 um between near and far lowers the tankp-tankn coupling, which counts twice
    gate = {("A", 1): (yc + 3.9, yc + 4.7), ("B", 1): (yc + 6.3, yc + 7.1),
            ("B", -1): (yc - 4.7, yc - 3.9), ("A", -1): (yc - 7.1, yc - 6.3)}
    extent = {"A": [], "B": []}
    for key, mos in placed:
        for index, xc in enumerate(mos.stripes):
            if key == "dummy" or index % 2 == 0:
                stripe_via(pen, xc, *track["vss"])
            else:
                stripe_via(pen, xc, *track[key])
        if key == "dummy":
            mos.tie_gate(pen, mos.stripes)
            continue
        centre = (mos.diff[0] + mos.diff[2]) / 2
        extent[key].append(centre)
        for sign, bar in ((1, mos.top_bar), (-1, mos.bottom_bar)):
            g0, g1 = gate[(key, sign)]
            pen.rect("met2", centre - 0.5, min(bar[1], g0), centre + 0.5, max(bar[3], g1))
            pen.cuts("via1", centre - 0.5, bar[1], centre + 0.5, bar[3])
            pen.cuts("via2", centre - 0.5, g0, centre + 0.5, g1)
    # drains and gates out to the rails; each net's wires are the mirror images of the other's
    right_a = max(mos.diff[2] for key, mos in placed if key == "A")
    pen.rect("met2", -RAIL_OUT + 0.5, track["A"][0], right_a, track["A"][1])
    pen.rect("met2", -right_a, track["B"][0], RAIL_OUT - 0.5, track["B"][1])
    pen.stack("met2", "met4", -RAIL_OUT + 0.5, track["A"][0], -RAIL_IN - 0.5, track["A"][1])
    pen.stack("met2", "met4", RAIL_IN + 0.5, track["B"][0], RAIL_OUT - 0.5, track["B"][1])
    reach = max(extent["B"]) + 0.5
    for sign in (1, -1):
        g0, g1 = gate[("B", sign)]
        pen.rect("met3", -RAIL_OUT + 0.5, g0, reach, g1)
        pen.stack("met3", "met4", -RAIL_OUT + 0.5, g0, -RAIL_IN - 0.5, g1)
        g0, g1 = gate[("A", sign)]
        pen.rect("met3", -reach, g0, RAIL_OUT - 0.5, g1)
        pen.stack("met3", "met4", RAIL_IN + 0.5, g0, RAIL_OUT - 0.5, g1)
    # sources to the guard ring
    s0, s1 = track["vss"]
    pen.rect("met2", -EDGE + 0.2, s0, EDGE - 0.2, s1)
    pen.cuts("via1", -EDGE + 0.2, s0, -EDGE + 0.2 + RING, s1, mirror=True)
    y1 = yc + 8.2 + RING
    pen.ring("p", -EDGE + 0.2, y0, EDGE - 0.2, y1)
    return y1


# fixed capacitor
def draw_fixed(pen, size, y0):
    """Gate on the tank, source, drain and body on vss. W = 4 um fingers with L = 0.25 um keep the channel
    resistance low; each finger is strapped at both ends so that the gate resistance stays low too"""
    w, l, m = size["w"], size["l"], int(size["m"])
    model = "sky130_fd_pr__nfet_01v8_lvt"
    (a, _), (c, _) = kit_device(model, w=w, l=l, nf=2, guard=0).bounding_box()
    (e, _), (f, _) = kit_device(model, w=w, l=l, nf=4, guard=0).bounding_box()
    pitch = (f - e - c + a) / 2
    # rows as long as the half allows, with a dummy at each end
    room = RAIL_OUT - 3.0 - 2 * (c - a + 0.3) - 0.6
    rows = math.ceil(m / int(room / pitch))
    counts = [m // rows + (1 if index < m % rows else 0) for index in range(rows)]
    height = w + 2 * 0.9 + 0.6
    y = y0 + RING + 0.8 + height / 2
    for count in counts:
        placed = row(pen, model, w, l, [("dummy", 2), ("fix", count), ("dummy", 2)], y,
                     centre=-(RAIL_OUT + 3.0) / 2, mirror=True)
        for key, mos in placed:
            for xc in mos.stripes:
                stripe_via(pen, xc, y - w / 2 + 0.4, y + w / 2 - 0.4, mirror=True)
            if key == "dummy":
                mos.tie_gate(pen, mos.stripes)
                continue
            for bar in mos.bars:
                pen.rect("met2", -RAIL_OUT + 0.5, bar[1], bar[2], bar[3], mirror=True)
                pen.cuts("via1", *bar, mirror=True)
                pen.stack("met2", "met4", -RAIL_OUT + 0.5, bar[1], -RAIL_IN - 0.5, bar[3], mirror=True)
        pen.rect("met2", -EDGE + 0.2, y - w / 2 + 0.4, EDGE - 0.2, y + w / 2 - 0.4)
        pen.cuts("via1", -EDGE + 0.2, y - w / 2 + 0.4, -EDGE + 0.2 + RING, y + w / 2 - 0.4, mirror=True)
        y += height
    y1 = y - height / 2 + 0.8 + RING
    pen.ring("p", -EDGE + 0.2, y0, EDGE - 0.2, y1)
    return y1


# tail, its gate filter and the filter resistor
def pmos_rows(pen, size, per_row, y, dummies, tracks):
    """Rows of a PMOS in the well; returns the met2 boxes of each net, for the straps"""
    drain, gate, source, _ = size["nodes"]
    w, l, m = size["w"], size["l"], int(size["m"])
    model = "sky130_fd_pr__pfet_01v8"
    rows = math.ceil(m / per_row)
    counts = [m // rows + (1 if index < m % rows else 0) for index in range(rows)]
    # rows 1.2 um apart for an n-tap strip between them, which keeps every p-diffusion near a tap (LU.3)
    height = w + 2 * 0.86 + 1.8
    boxes = {}
    split = drain != source
    for index, count in enumerate(counts):
        if index:
            pen.rect("tap", -WELL + 0.3, y - 0.2, WELL - 0.3, y + 0.2)
            pen.rect("li", -WELL + 0.3, y - 0.2, WELL - 0.3, y + 0.2)
            pen.rect("nsdm", -WELL + 0.175, y - 0.325, WELL - 0.175, y + 0.325)
            pen.cuts("licon", -WELL + 0.6, y - 0.2, WELL - 0.6, y + 0.2)
        yc = y + height / 2
        s0, s1 = (tracks["source"] if split else (-2.2, 2.2))
        d0, d1 = tracks["drain"]
        pieces = [("dummy", 2), ("main", count), ("dummy", 2)] if dummies else [("main", count)]
        for key, mos in row(pen, model, w, l, pieces, yc):
            for stripe, xc in enumerate(mos.stripes):
                if key == "dummy" or stripe % 2 == 0 or not split:
                    stripe_via(pen, xc, yc + s0, yc + s1)
                else:
                    stripe_via(pen, xc, yc + d0, yc + d1)
            if key == "dummy":
                mos.tie_gate(pen, mos.stripes)
                continue
            for bar in mos.bars:
                bar_via(pen, bar)
                boxes.setdefault(gate, []).append((bar[1], bar[3]))
            if split:
                pen.rect("met2", mos.stripes[1] - 0.2, yc + d0, mos.stripes[1::2][-1] + 0.2, yc + d1)
                boxes.setdefault(drain, []).append((yc + d0, yc + d1))
        pen.rect("met2", -WELL, yc + s0, WELL, yc + s1)
        pen.cuts("via1", -WELL, yc + s0, -WELL + RING, yc + s1, mirror=True)
        boxes.setdefault(source, []).append((yc + s0, yc + s1))
        y += height
    return y, boxes


def strap(pen, x0, x1, y0, y1, vias, mirror=True):
    """Vertical met3 strap with via2 onto the met2 boxes of its net"""
    pen.rect("met3", x0, y0, x1, y1, mirror)
    for (b0, b1) in vias:
        pen.cuts("via2", x0, b0, x1, b1, mirror)


def draw_tail(pen, sizes, y0):
    """Tail, filter capacitor and filter resistor, with vdd, vbp and ct at the top edge"""
    tail, cfilt, rfilt = sizes["xtail"], sizes["xcfilt"], sizes["xrfilt"]
    n0 = y0 + RING + 1.0
    y = n0 + RING + 0.8
    # filter capacitor next to the pair, tail above it; 13 filter fingers (69 um) and 40 tail fingers
    # with their dummies (59 um) are the longest rows that stay inside the well at |x| < 36 um
    tracks = {"source": (0.3, 2.2), "drain": (-2.2, -0.3)}
    y, caps = pmos_rows(pen, cfilt, 13, y, False, tracks)
    y, tails = pmos_rows(pen, tail, 40, y + 0.6, True, tracks)
    nets = {net: caps.get(net, []) + tails.get(net, []) for net in ("vbpf", "vdd", "ct")}
    low = min(b[0] for boxes in nets.values() for b in boxes)
    high = max(b[1] for b in nets["vbpf"])
    n1 = y + 0.8 + RING
    pen.ring("n", -WELL, n0, WELL, n1)
    pen.rect("nwell", -WELL - 0.4, n0 - 0.4, WELL + 0.4, n1 + 0.4)

    # filter resistor in segments of at most 50 um, which LVS merges; they lie within |x| < 26 um,
    # away from the rails, and are joined in series at alternate ends
    segments = max(1, math.ceil(rfilt["l"] / 50))
    resistor = kit_device("sky130_fd_pr__res_xhigh_po_0p35", l=round(rfilt["l"] / segments, 3), guard=0)
    pads = [p.bounding_box() for p in resistor.polygons if (p.layer, p.datatype) == LAYER["met1"]]
    reach = max(b[1][1] for b in pads)
    inner = min(b[0][1] for b in pads if b[0][1] > 0)
    half = resistor.bounding_box()[1][0]
    yr = [n1 + 0.4 + 2.0 + half + 3.0 * index for index in range(segments)]
    for yc in yr:
        pen.cell.add(gdstk.Reference(resistor, (0, snap(yc)), rotation=math.pi / 2))
        for side in (-1, 1):
            pen.rect("met1", side * inner, yc - 0.28, side * reach, yc + 0.28)
    for index in range(segments - 1):
        side = 1 if index % 2 == 0 else -1
        pen.rect("met1", side * inner, yr[index] - 0.28, side * reach, yr[index + 1] + 0.28)
    y1 = yr[-1] + half + 2.0 + RING
    top_side = -1 if segments % 2 == 0 else 1

    # vbp at the top edge, vbpf down to the gate straps
    pen.stack("met1", "met3", top_side * inner, yr[-1] - 0.28, top_side * reach, yr[-1] + 0.28)
    pen.rect("met3", top_side * inner, yr[-1] - 0.28, top_side * reach, y1)
    pen.label("met3", "vbp", top_side * inner, y1 - 1.0, top_side * reach, y1)
    pen.stack("met1", "met2", -reach, yr[0] - 0.28, -inner, yr[0] + 0.28)
    pen.rect("met2", min(-reach, -25.0), yr[0] - 0.28, -inner, yr[0] + 0.28)

    # vertical straps
    strap(pen, -25.0, -24.0, low, high, nets["vbpf"])
    strap(pen, -25.0, -24.0, high - 0.5, yr[0] + 0.28, [(yr[0] - 0.28, yr[0] + 0.28)], mirror=False)
    first_ct = min(b[0] for b in nets["ct"])
    strap(pen, -1.0, 1.0, first_ct, y1, nets["ct"], mirror=False)
    strap(pen, -13.0, -12.0, first_ct, y1, nets["ct"])
    strap(pen, -7.0, -6.0, low, y1, nets["vdd"])
    strap(pen, -19.0, -18.0, low, y1, nets["vdd"])
    pen.label("met3", "ct", -1.0, y1 - 1.0, 1.0, y1)
    pen.label("met3", "vdd", -19.0, y1 - 1.0, -18.0, y1)
    pen.ring("p", -EDGE + 0.2, y0, EDGE - 0.2, y1)
    return y1


# banks and the control lines
def free_column(cell, x0, x1, width, spans, keep):
    """Leftmost x in [x0, x1 - width] where the cell has nothing on the given layers in each span,
    apart from shapes that touch the box keep (the pin itself)"""
    shapes = []
    for polygon in cell.get_polygons():
        (a, b), (c, d) = polygon.bounding_box()
        touches = a <= keep[2] and c >= keep[0] and b <= keep[3] and d >= keep[1]
        if not (touches and (polygon.layer, polygon.datatype) in (LAYER["li"], LAYER["met1"])):
            shapes.append((a, b, c, d, (polygon.layer, polygon.datatype)))
    for step in range(int((x1 - x0 - width) / 0.05) + 1):
        x = x0 + step * 0.05
        if all(not (a < x + width + 0.4 and c > x - 0.4 and b < y1 + 0.4 and d > y0 - 0.4)
               for a, b, c, d, key in shapes for layers, y0, y1 in spans if key in layers):
            return x
    raise RuntimeError(f"no free column in {cell.name} between x = {x0} and {x1}")


def draw_banks(pen, strip):
    """Fine bank above a routing strip, coarse bank above it; returns the top and the coarse bank's vdd"""
    import banks
    fine, fine_pins = banks.fine_bank()
    coarse, coarse_pins = banks.coarse_bank()
    y_fine = strip
    y_coarse = y_fine + fine.bounding_box()[1][1] + 1.0
    pen.place(fine, 0, y_fine)
    pen.place(coarse, 0, y_coarse)
    lines = []
    for name, boxes in fine_pins.items():
        if name.startswith(("fine", "fcell")):
            _, _, x0, y0, x1, y1 = boxes[0]
            pen.rect("met2", x0, 0, x1, y_fine + y1)
            pen.label("met2", name, x0, 0, x1, 0.4)
            lines.append(x1)
    # coarse lines down the fine bank's met3 channel, then out past the fine lines on met3 and down on met2
    outside = max(lines) + 2.0
    order = sorted((name for name in coarse_pins if name.startswith("coarse")),
                   key=lambda name: coarse_pins[name][0][2])
    for index, name in enumerate(order):
        _, _, x0, y0, x1, y1 = coarse_pins[name][0]
        side = -1 if index < len(order) / 2 else 1
        rank = index if side < 0 else len(order) - 1 - index
        level = strip - 1.0 - 0.8 * rank - (0.8 if index == len(order) // 2 else 0)
        xe = side * (outside + 1.0 * rank + (1.0 if index == len(order) // 2 else 0))
        pen.rect("met3", x0, level - 0.2, x1, y_coarse + y1)
        pen.rect("met3", min(x0, xe - 0.2), level - 0.2, max(x1, xe + 0.2), level + 0.2)
        pen.stack("met2", "met3", xe - 0.2, level - 0.2, xe + 0.2, level + 0.2)
        pen.rect("met2", xe - 0.2, 0, xe + 0.2, level + 0.2)
        pen.label("met2", name, xe - 0.2, 0, xe + 0.2, 0.4)
    # vss pins of both banks to a spine outside the rings
    spine = []
    for pins, dy in ((fine_pins, y_fine), (coarse_pins, y_coarse)):
        for _, _, x0, y0, x1, y1 in pins["vss"]:
            if x0 < -EDGE:
                spine.append((y0 + dy, min(y1, y0 + 1.0) + dy))
    _, _, x0, y0, x1, y1 = coarse_pins["vdd"][0]
    return y_coarse + coarse.bounding_box()[1][1], spine, (coarse, y_coarse, x0, y0, x1, y1)


def build(schematic, out, with_banks=True):
    sizes = read_sizes(schematic)
    library = gdstk.Library("dco_core")
    top = gdstk.Cell("dco_core")
    pen = Pen(top)
    bottom, spine, vdd_pin = 0.0, [], None
    y = bottom
    if with_banks:
        y, spine, vdd_pin = draw_banks(pen, 4.4)
        bottom = 4.4
        y += 1.0
        print(f"banks: y = {bottom:.1f} to {y - 1.0:.1f} um")
    blocks = [y]
    # each block's guard ring shares its lower side with the ring of the block below
    for name, draw, size in (("fixed capacitor", draw_fixed, sizes["xfixp"]),
                             ("pair", draw_pair, sizes["xpairp"]), ("tail and filter", draw_tail, sizes)):
        y = draw(pen, size, blocks[-1])
        print(f"{name}: y = {blocks[-1]:.1f} to {y:.1f} um")
        blocks.append(y - RING)
    blocks.pop()
    # tank rails over the whole height
    pen.rect("met4", -RAIL_OUT, bottom, -RAIL_IN, y, mirror=True)
    pen.label("met4", "tankp", -RAIL_OUT, y - 2.0, -RAIL_IN, y)
    pen.label("met4", "tankn", RAIL_IN, y - 2.0, RAIL_OUT, y)
    pen.label("met1", "vss", -EDGE + 0.2, y - RING, -EDGE + 2.2, y)
    # vss spine on met2 outside the guard rings, tied to every ring
    spine += [(b + 0.1, b + 0.9) for b in blocks]
    x0, x1 = -EDGE - 1.7, -EDGE - 0.9
    pen.rect("met2", x0, min(s[0] for s in spine), x1, max(s[1] for s in spine))
    for s0, s1 in spine:
        pen.rect("met1", x0, s0, -EDGE + 0.2 + RING, s1)
        pen.cuts("via1", x0, s0, x1, s1)
    # vdd on met4 from the tail block down to the coarse bank's inverters
    if vdd_pin:
        coarse, dy, p0, q0, p1, q1 = vdd_pin
        top_of_bank = coarse.bounding_box()[1][1]
        lower = [LAYER[name] for name in ("li", "met1", "met2", "via1", "via2", "met3", "via3")]
        x = free_column(coarse, p1 - 1.0, p1 + 8.0, 0.6,
                        [(lower, q0, q1), ([LAYER["met4"]], q0, top_of_bank)], (p0, q0, p1, q1))
        pen.rect("met1", p1 - 0.5, q0 + dy, x + 0.6, q1 + dy)
        pen.stack("met1", "met4", x, q0 + dy, x + 0.6, q1 + dy)
        pen.rect("met4", x, q0 + dy, x + 0.6, blocks[-1] + 9.0)
        # onto the vdd strap at x = 6 to 7 um, which starts at the filter's first row
        pen.rect("met4", x, blocks[-1] + 8.0, 7.0, blocks[-1] + 9.0)
        pen.cuts("via3", 6.0, blocks[-1] + 8.0, 7.0, blocks[-1] + 9.0)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", default=os.path.join(ROOT, "circuits", "dco_core.sp"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gds", "dco_core.gds"))
    parser.add_argument("--no-banks", action="store_true", help="pair, tail, filter and fixed capacitor only")
    arguments = parser.parse_args()
    build(arguments.schematic, arguments.out, not arguments.no_banks)
