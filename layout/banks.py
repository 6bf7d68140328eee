"""DCO capacitor banks"""

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kitdev import kit_device  # noqa: E402

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
}

# cut, size, spacing, inset that meets both metals' enclosures
CUT = {
    "licon": ("licon", 0.17, 0.17, 0.12),
    "mcon": ("mcon", 0.17, 0.19, 0.06),
    "via1": ("via1", 0.15, 0.17, 0.085),
    "via2": ("via2", 0.2, 0.2, 0.085),
    "via3": ("via3", 0.2, 0.2, 0.09),
}
BELOW_ABOVE = {"licon": None, "mcon": ("li", "met1"), "via1": ("met1", "met2"),
               "via2": ("met2", "met3"), "via3": ("met3", "met4")}

RAIL = (36.0, 44.0)  # met4 tank rails, 8 um for the tank's 27 mA peak
RING = 46.0          # vss ring just outside the blocks' 46 um half width
LVT = "sky130_fd_pr__nfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


class Side:
    """Draws in the left half's coordinates; sx = -1 mirrors onto the right half"""

    def __init__(self, cell, sx=1):
        self.cell, self.sx = cell, sx

    def rect(self, layer, x0, y0, x1, y1):
        xa, xb = sorted((self.sx * x0, self.sx * x1))
        self.cell.add(gdstk.rectangle((xa, y0), (xb, y1), *LAYER[layer]))

    def cuts(self, kind, x0, y0, x1, y1, metals=True):
        name, size, space, inset = CUT[kind]
        if metals and BELOW_ABOVE[kind]:
            for layer in BELOW_ABOVE[kind]:
                self.rect(layer, x0, y0, x1, y1)
        pitch = size + space
        nx = max(1, int((x1 - x0 - 2 * inset + space) / pitch + 1e-9))
        ny = max(1, int((y1 - y0 - 2 * inset + space) / pitch + 1e-9))
        sx0 = _snap((x0 + x1) / 2 - (nx * pitch - space) / 2)
        sy0 = _snap((y0 + y1) / 2 - (ny * pitch - space) / 2)
        for i in range(nx):
            for j in range(ny):
                a, b = _snap(sx0 + i * pitch), _snap(sy0 + j * pitch)
                self.rect(name, a, b, _snap(a + size), _snap(b + size))

    def place(self, device, x, y, rotation=0.0):
        if self.sx > 0:
            ref = gdstk.Reference(device, (x, y), rotation=rotation)
        else:
            ref = gdstk.Reference(device, (-x, y), rotation=math.pi - rotation, x_reflection=True)
        self.cell.add(ref)
        return _Placed(ref, self.sx)


class _Placed:
    """Shapes of a placed device, read back in the left half's coordinates"""

    def __init__(self, ref, sx):
        self.ref, self.sx = ref, sx

    def boxes(self, layer):
        out = []
        for polygon in self.ref.get_polygons(layer=LAYER[layer][0], datatype=LAYER[layer][1]):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            x0, x1 = sorted((self.sx * x0, self.sx * x1))
            out.append(tuple(round(v, 3) for v in (x0, y0, x1, y1)))
        return sorted(out)


def _snap(v):
    return round(round(v / 0.005) * 0.005, 3)


def tap_strip(side, x0, y0, x1, y1, well=False, metal=True):
    """Substrate (or nwell) tie: diffusion, implant, li and met1 with their contacts"""
    side.rect("tap", x0, y0, x1, y1)
    side.rect("nsdm" if well else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    side.rect("li", x0, y0, x1, y1)
    side.cuts("licon", x0, y0, x1, y1, metals=False)
    if metal:
        side.cuts("mcon", x0, y0, x1, y1)


def pin(pins, net, layer, x0, y0, x1, y1):
    pins.setdefault(net, []).append((*LAYER[layer], x0, y0, x1, y1))


def sd_strips(placed, tall):
    """Source and drain met1 strips of a placed MOS, told from gate pads by their extent"""
    out = []
    for box in placed.boxes("met1"):
        extent = (box[3] - box[1]) if tall else (box[2] - box[0])
        if extent > 0.3:
            out.append(box)
    return out


def gate_pads(placed, tall):
    strips = set(sd_strips(placed, tall))
    return [box for box in placed.boxes("met1") if box not in strips]


# ---------------------------------------------------------------- fine bank

FINE_PITCH = 2.1   # row pitch: a device, its gate bars and one shared tie 0.235 um clear of the poly contacts
FINE_START = -35.6  # devices start next to the rail, so the tank straps stay short
TRACK = 0.8        # line tracks on met2 near the axis; met3 stays free for the coarse lines


def fine_bank():
    cell = gdstk.Cell("fine_bank")
    pins = {}
    # rows, bottom up: name, tank units a side, padding units a side; a dummy row at each edge
    rows = [("dummy", 16, 0)]
    rows += [(f"fine{k}", 2 ** k, pad) for k, pad in zip(range(4), (15, 14, 12, 8))]
    rows += [(f"fcell{k}", 16, 0) for k in range(15)]
    rows += [("dummy", 16, 0)]
    top = 0.5 + FINE_PITCH * len(rows)

    # ties between rows and the ring
    middle = Side(cell)
    for j in range(len(rows) + 1):
        y = 0.5 + FINE_PITCH * j
        # li only between rows: met1 there added about 6 fF to every line
        tap_strip(middle, -RING - 0.41, y - 0.205, RING + 0.41, y + 0.205, metal=j in (0, len(rows)))
    for sx in (1, -1):
        ring = Side(cell, sx)
        ring.rect("tap", -RING - 0.41, 0.295, -RING, top + 0.205)
        ring.rect("psdm", -RING - 0.535, 0.17, -RING + 0.125, top + 0.33)
        ring.rect("li", -RING - 0.41, 0.295, -RING, top + 0.205)
        ring.rect("met1", -RING - 0.41, 0.295, -RING, top + 0.205)
        for j in range(len(rows)):
            y = 0.5 + FINE_PITCH * j
            ring.cuts("licon", -RING - 0.41, y + 0.3, -RING, y + FINE_PITCH - 0.3, metals=False)
            ring.cuts("mcon", -RING - 0.41, y + 0.3, -RING, y + FINE_PITCH - 0.3, metals=False)
    pin(pins, "vss", "met1", -RING - 0.41, 0.295, -RING, top + 0.205)

    for sx, tank in ((1, "tankp"), (-1, "tankn")):
        side = Side(cell, sx)
        side.rect("met4", -RAIL[1], 0, -RAIL[0], top + 0.705)
        xa, xb = sorted((sx * -RAIL[1], sx * -RAIL[0]))
        pin(pins, tank, "met4", xa, 0, xb, top + 0.705)
        for i, (name, units, pad) in enumerate(rows):
            _fine_row(side, 0.5 + FINE_PITCH * (i + 0.5), name, units, pad, i - 1, i == len(rows) - 1)

    # line tracks to the bottom edge
    for i, (name, _, _) in enumerate(rows):
        if name == "dummy":
            continue
        x = TRACK * (i - 1 - 9)
        y = 0.5 + FINE_PITCH * (i + 0.5)
        middle.rect("met2", x - 0.16, 0, x + 0.16, y + 0.645)
        middle.cuts("via1", x - 0.16, y + 0.325, x + 0.16, y + 0.645, metals=False)
        pin(pins, name, "met2", x - 0.16, 0, x + 0.16, 0.3)

    # no device of the bank uses vdd: the port is a stub that the level above may tie
    middle.rect("met2", 8.0, 0, 8.3, 0.3)
    pin(pins, "vdd", "met2", 8.0, 0, 8.3, 0.3)
    return cell, pins


def _fine_row(side, y, name, units, pad, track, last):
    dummy = name == "dummy"
    devices = [units] + ([pad] if pad else [])
    x = FINE_START
    placed = []
    for nf in devices:
        device = kit_device(LVT, w=0.42, l=0.15, nf=nf, guard=0)
        (bx0, _), (bx1, _) = device.bounding_box()
        placed.append(side.place(device, x - bx0, y))
        x += bx1 - bx0 + 0.6

    # source and drain, widened for via1 and joined on met2
    # 0.32 um met2 meets via1's end enclosure; a row carries under 0.1 mA
    ends = []
    for p in placed:
        strips = sd_strips(p, tall=True)
        for s in strips:
            cx = (s[0] + s[2]) / 2
            side.rect("met1", cx - 0.145, s[1], cx + 0.145, s[3])
            side.cuts("via1", cx - 0.145, y - 0.16, cx + 0.145, y + 0.16, metals=False)
        ends.append(((strips[0][0] + strips[0][2]) / 2, (strips[-1][0] + strips[-1][2]) / 2))

    tank_end = ends[0][1] + 0.15
    if dummy:
        side.rect("met2", ends[0][0] - 0.15, y - 0.16, tank_end, y + 0.16)
    else:
        side.rect("met2", -RAIL[0] - 1.8, y - 0.16, tank_end, y + 0.16)
        side.cuts("via2", -RAIL[0] - 1.8, y - 0.16, -RAIL[0] - 0.2, y + 0.16)
        # met3 only where the strap climbs to the rail: a full met3 rail added 25 fF to vss
        side.cuts("via3", -RAIL[0] - 1.8, y - 0.3, -RAIL[0], y + 0.3)
    # padding and dummies: source and drain to the tie above
    for k, (a, b) in enumerate(ends):
        if k == 0 and not dummy:
            continue
        side.rect("met2", a - 0.16, y - 0.16, b + 0.16, y + 0.16)
        mid = _snap((a + b) / 2)
        tie = y + FINE_PITCH / 2
        side.rect("met2", mid - 0.16, y - 0.16, mid + 0.16, tie + 0.205)
        side.cuts("via1", mid - 0.16, tie - 0.205, mid + 0.16, tie + 0.205, metals=False)
        if not last:
            side.cuts("mcon", mid - 0.3, tie - 0.205, mid + 0.3, tie + 0.205)

    # gate bars above and below, joined past the last device
    pads = [pad for p in placed for pad in gate_pads(p, tall=True)]
    tops = [p for p in pads if p[1] > y]
    bottoms = [p for p in pads if p[1] < y]
    joint = ends[-1][1] + 0.145 + 0.14
    side.rect("met1", min(p[0] for p in tops), tops[0][1], joint + 0.3, tops[0][3])
    side.rect("met1", min(p[0] for p in bottoms), bottoms[0][1], joint + 0.3, bottoms[0][3])
    if dummy:
        side.rect("met1", joint, bottoms[0][1], joint + 0.3, y + FINE_PITCH / 2)
        if not last:
            side.cuts("mcon", joint - 0.15, y + FINE_PITCH / 2 - 0.205, joint + 0.45, y + FINE_PITCH / 2 + 0.205)
        return
    side.rect("met1", joint, bottoms[0][1], joint + 0.3, tops[0][3])
    # line wire on the axis side, across to the mirror
    side.rect("met1", joint, tops[0][1], 0, tops[0][3])
    x = TRACK * (track - 9)
    if side.sx * x <= 0:
        side.rect("met1", x * side.sx - 0.2, y + 0.325, x * side.sx + 0.2, y + 0.645)


# ---------------------------------------------------------------- coarse bank

MIM = "sky130_fd_pr__cap_mim_m3_1"
RES = "sky130_fd_pr__res_xhigh_po_0p35"
COLUMN_PITCH = 5.96  # the generator's own array pitch: 1.34 um from a MIM to another bit's plate (capm.11)
ROW_PITCH = 4.5      # the same rule across rows
# outer dummy column under the rail, then four unit columns whose plates stay clear of the rail
COLUMNS = tuple(round(-39.5 + COLUMN_PITCH * c, 3) for c in range(5))
ROW0 = 10.3
# Bits: rows of the array, unit columns, switch fingers and finger width. One bit a row, with the
# units at the axis end of the row and dummies filling it, and a dummy row, column or bottom-plate
# exit around every unit, so every unit sees the same neighbours. Odd finger counts put an a and a b
# diffusion at the two ends, so both switch nodes carry the same junction. Widths are within 0.05%.
BITS = {
    0: dict(rows=(1,), columns=(4,), nf=1, w=6.4),
    1: dict(rows=(2,), columns=(3, 4), nf=3, w=4.265),
    2: dict(rows=(3,), columns=(1, 2, 3, 4), nf=5, w=5.12),
    3: dict(rows=(4, 5), columns=(1, 2, 3, 4), nf=7, w=7.315),
    4: dict(rows=(6, 7, 8, 9), columns=(1, 2, 3, 4), nf=15, w=6.825),
}
LINE_X = {4: -3.6, 3: -1.8, 2: 0.0, 1: 1.8, 0: 3.6}  # met3 in the channel that the fine bank keeps free
JOINER = (-7.0, -6.0)  # met3 that gathers a switch's a straps, clear of the line channel
Y_N, Y_P, Y_NTAP = 1.6, 3.6, 4.6  # bias inverters: nfet row, pfet row, nwell tie
TRACK_Y = 5.6                      # bias tracks across the axis, one a bit


def row_y(r):
    return ROW0 + ROW_PITCH * r


def coarse_bank():
    cell = gdstk.Cell("coarse_bank")
    pins = {}
    middle = Side(cell)
    top = row_y(10) + 1.65 + 0.7

    # ring at vss
    for y0 in (0.3, top):
        tap_strip(middle, -RING - 0.41, y0, RING + 0.41, y0 + 0.41)
    for sx in (1, -1):
        ring = Side(cell, sx)
        ring.rect("tap", -RING - 0.41, 0.3, -RING, top + 0.41)
        ring.rect("psdm", -RING - 0.535, 0.175, -RING + 0.125, top + 0.535)
        ring.rect("li", -RING - 0.41, 0.3, -RING, top + 0.41)
        ring.rect("met1", -RING - 0.41, 0.3, -RING, top + 0.41)
        ring.cuts("licon", -RING - 0.41, 1.01, -RING, top - 0.3, metals=False)
        ring.cuts("mcon", -RING - 0.41, 1.01, -RING, top - 0.3, metals=False)
    pin(pins, "vss", "met1", -RING - 0.41, 0.3, RING + 0.41, 0.71)

    for sx, tank in ((1, "tankp"), (-1, "tankn")):
        side = Side(cell, sx)
        side.rect("met4", -RAIL[1], 0, -RAIL[0], top + 0.71)
        xa, xb = sorted((sx * -RAIL[1], sx * -RAIL[0]))
        pin(pins, tank, "met4", xa, 0, xb, top + 0.71)
        _mim_array(side)
        for bit in BITS:
            _bias_resistor(side, bit)

    # substrate ties beside the switches, within 15 um of every diffusion (LU.2)
    for sx in (1, -1):
        tie = Side(cell, sx)
        tap_strip(tie, -5.41, row_y(1) - 1.5, -5.0, top - 0.3)
        for layer in ("tap", "li", "met1"):
            tie.rect(layer, -5.41, top - 0.5, -5.0, top + 0.41)
        tie.rect("psdm", -5.535, top - 0.5, -4.875, top + 0.535)
    for bit in BITS:
        _switch(middle, bit)
        _inverter(middle, bit)
        x = LINE_X[bit]
        pin(pins, f"coarse{bit}", "met3", x - 0.2, 0, x + 0.2, 0.4)

    # nwell tie of the inverters' pfets
    xs = [LINE_X[bit] + 0.9 for bit in BITS]
    middle.rect("nwell", min(xs) - 1.2, Y_P - 0.7, max(xs) + 1.2, Y_NTAP + 0.6)
    tap_strip(middle, min(xs) - 0.9, Y_NTAP - 0.205, max(xs) + 0.9, Y_NTAP + 0.205, well=True)
    pin(pins, "vdd", "met1", min(xs) - 0.9, Y_NTAP - 0.205, max(xs) + 0.9, Y_NTAP + 0.205)
    # vdd also reaches the bottom edge on met2, beside the last drain strap
    x = max(xs) + 0.6
    middle.rect("met2", x, 0, x + 0.32, Y_NTAP + 0.205)
    middle.cuts("via1", x, Y_NTAP - 0.205, x + 0.32, Y_NTAP + 0.205, metals=False)
    pin(pins, "vdd", "met2", x, 0, x + 0.32, 0.4)
    return cell, pins


def _mim_array(side):
    mim = kit_device(MIM, w=2.9, l=2.9)
    active = {(r, c): bit for bit, b in BITS.items() for r in b["rows"] for c in b["columns"]}
    for r in range(11):
        y = row_y(r)
        for c, x in enumerate(COLUMNS):
            side.place(mim, x, y)
            if (r, c) in active:
                # bottom plates of one bit joined along the row
                if (r, c + 1) in active:
                    side.rect("met3", x + 2.38, y - 1.65, COLUMNS[c + 1] - 2.38, y + 1.65)
            elif r not in (0, 10) and c > 0:
                # dummy: bottom plate shorted to the top plate, so it sits on the tank
                side.rect("met4", x - 1.985, y - 1.255, x + 2.36, y + 1.255)
    # top plates: one met4 column each, joined by the dummy rows to the rail
    for x in COLUMNS[1:]:
        side.rect("met4", x - 1.985, row_y(0) - 1.255, x + 0.525, row_y(10) + 1.255)
    for r in (0, 10):
        side.rect("met4", -RAIL[1], row_y(r) - 1.59, COLUMNS[-1] + 2.36, row_y(r) + 1.59)
    # each bit's plates leave at the axis side
    for bit, b in BITS.items():
        y0, y1 = row_y(b["rows"][0]), row_y(b["rows"][-1])
        edge = COLUMNS[-1] + 2.38
        side.rect("met3", edge, y0 - 1.65, edge + 1.0, y1 + 1.65)
        side.rect("met3", edge, y0 - 0.5, JOINER[1], y0 + 0.5)


def _bias_resistor(side, bit):
    """Bias resistor under the bit's first row, where its 24.6 um fit: switch node at the axis end,
    bias at the outer end, dropping to a track under the array"""
    y = row_y(BITS[bit]["rows"][0])
    res = kit_device(RES, l=20, guard=0)
    placed = side.place(res, -21.0, y, rotation=math.pi / 2)
    heads = placed.boxes("met1")
    outer, inner = heads[0], heads[-1]
    # switch node: up to the exit strip on met3
    x = inner[0] + 0.5
    side.cuts("via1", x - 0.2, y - 0.16, x + 0.2, y + 0.16)
    side.cuts("via2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    # bias: down to its track on met2
    xb = -31.2 - 0.6 * bit
    side.rect("met1", min(xb - 0.16, outer[0]), y - 0.125, max(xb + 0.16, outer[0] + 0.3), y + 0.125)
    side.cuts("via1", xb - 0.16, y - 0.16, xb + 0.16, y + 0.16)
    yt = TRACK_Y + 0.6 * bit
    side.rect("met2", xb - 0.16, yt - 0.16, xb + 0.16, y + 0.16)
    side.cuts("via1", xb - 0.16, yt - 0.16, xb + 0.16, yt + 0.16)
    side.rect("met1", xb - 0.16, yt - 0.16, 0, yt + 0.16)


def _switch(middle, bit):
    b = BITS[bit]
    rows = b["rows"]
    yc = (row_y(rows[0]) + row_y(rows[-1])) / 2
    device = kit_device(NFET, w=b["w"], l=0.15, nf=b["nf"], guard=0)
    placed = middle.place(device, 0, yc, rotation=math.pi / 2)
    strips = sd_strips(placed, tall=False)
    pads = gate_pads(placed, tall=False)
    y_lo = strips[0][1] - 0.03
    y_hi = strips[-1][3] + 0.03
    for i, s in enumerate(strips):
        cy = (s[1] + s[3]) / 2
        # a single finger's two diffusions lie 0.44 apart: move their met2 apart
        shift = 0.02 * (1 if cy > yc else -1) if b["nf"] == 1 else 0
        middle.rect("met1", s[0], min(cy - 0.145, cy + shift - 0.16), s[2], max(cy + 0.145, cy + shift + 0.16))
        cy += shift
        # a on the even diffusions, out to the left; b to the right. Each strap covers only its own
        # half of the finger, which keeps the a-b coupling to the strap ends.
        if i % 2 == 0:
            middle.cuts("via1", s[0] + 0.1, cy - 0.16, -0.2, cy + 0.16, metals=False)
            middle.rect("met2", JOINER[0], cy - 0.16, -0.1, cy + 0.16)
            middle.cuts("via2", JOINER[0], cy - 0.16, JOINER[1], cy + 0.16, metals=False)
        else:
            middle.cuts("via1", 0.2, cy - 0.16, s[2] - 0.1, cy + 0.16, metals=False)
            middle.rect("met2", 0.1, cy - 0.16, -JOINER[0], cy + 0.16)
            middle.cuts("via2", -JOINER[1], cy - 0.16, -JOINER[0], cy + 0.16, metals=False)
    y0 = row_y(rows[0])
    for sx in (1, -1):
        Side(middle.cell, sx).rect("met3", JOINER[0], min(y_lo - 0.2, y0 - 0.5), JOINER[1], max(y_hi + 0.2, y0 + 0.5))
    # gate: bars over the end pads, joined below the device, then up to the line
    join = (y_lo - 0.145 - 0.2 - 0.32, y_lo - 0.145 - 0.2)
    for end in (min, max):
        group = [p for p in pads if (p[0] < 0) == (end is min)]
        middle.rect("met1", min(p[0] for p in group), join[0], max(p[2] for p in group), max(p[3] for p in group))
    left = min(p[0] for p in pads)
    right = max(p[2] for p in pads)
    middle.rect("met1", left, join[0], right, join[1])
    x = LINE_X[bit]
    middle.cuts("via1", x - 0.185, join[0], x + 0.185, join[1])
    middle.cuts("via2", x - 0.185, join[0], x + 0.185, join[1], metals=False)
    middle.rect("met3", x - 0.2, 0, x + 0.2, join[1] + 0.1)


def _inverter(middle, bit):
    """Minimum inverter under its own line: bias is a DC node, so the five sit off the axis in a row"""
    xi = LINE_X[bit] + 0.9
    n = middle.place(kit_device(NFET, w=0.42, l=0.15, nf=1, guard=0, botc=0), xi, Y_N)
    p = middle.place(kit_device(PFET, w=0.42, l=0.15, nf=1, guard=0, topc=0), xi, Y_P)
    ns, nd = sd_strips(n, tall=True)
    ps, pd = sd_strips(p, tall=True)
    ng, = gate_pads(n, tall=True)
    pg, = gate_pads(p, tall=True)
    # sources to the ring and to the nwell tie
    middle.rect("met1", ns[0], 0.5, ns[2], ns[3])
    middle.rect("met1", ps[0], ps[1], ps[2], Y_NTAP)
    # gate from the line
    middle.rect("met1", ng[0], ng[1], ng[2], pg[3])
    yg = (ng[3] + pg[1]) / 2
    x = LINE_X[bit]
    middle.rect("met1", x - 0.185, yg - 0.16, ng[2], yg + 0.16)
    middle.cuts("via1", x - 0.185, yg - 0.16, x + 0.185, yg + 0.16)
    middle.cuts("via2", x - 0.185, yg - 0.16, x + 0.185, yg + 0.16, metals=False)
    # drains to the bias track
    xd = (nd[0] + nd[2]) / 2
    yt = TRACK_Y + 0.6 * bit
    for d in (nd, pd):
        middle.rect("met1", xd - 0.145, d[1], xd + 0.145, d[3])
        middle.cuts("via1", xd - 0.145, d[1], xd + 0.145, d[3], metals=False)
    middle.rect("met2", xd - 0.16, nd[1], xd + 0.16, yt + 0.16)
    middle.cuts("via1", xd - 0.16, yt - 0.16, xd + 0.16, yt + 0.16, metals=False)


def write(cell, pins, path):
    """Write a bank alone, with its ports labelled on metal for LVS"""
    top = cell.copy(cell.name)
    for net, boxes in pins.items():
        for layer, _, x0, y0, x1, y1 in boxes:
            top.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=5))
    library = gdstk.Library()
    library.add(top, *cell.dependencies(True))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout")
    for build in (coarse_bank, fine_bank):
        cell, pins = build()
        write(cell, pins, os.path.join(folder, f"{cell.name}.gds"))
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"wrote {cell.name}: {x1 - x0:.3f} x {y1 - y0:.3f} um")
