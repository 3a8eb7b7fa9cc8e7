#!/usr/bin/env python3
import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# cut above each metal: cut layer, size, space, enclosure by the metal below, by the metal above
METALS = [LI, MET1, MET2, MET3, MET4]
CUTS = {
    LI: (MCON, 0.17, 0.19, 0.0, 0.06),
    MET1: (VIA1, 0.15, 0.17, 0.085, 0.085),
    MET2: (VIA2, 0.2, 0.2, 0.085, 0.065),
    MET3: (VIA3, 0.2, 0.2, 0.09, 0.065),
}
WIDTH = {LI: 0.17, MET1: 0.14, MET2: 0.14, MET3: 0.3, MET4: 0.3}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def cuts(self, layer, side, space, x0, y0, x1, y1):
        """An array of square cuts centred in a box, as many as fit."""
        pitch = side + space
        columns = max(1, int((x1 - x0 - side) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - side) / pitch + 1e-6) + 1)
        left = snap((x0 + x1) / 2 - ((columns - 1) * pitch + side) / 2)
        bottom = snap((y0 + y1) / 2 - ((rows - 1) * pitch + side) / 2)
        for i in range(columns):
            for j in range(rows):
                x = left + i * pitch
                y = bottom + j * pitch
                self.rect(layer, x, y, x + side, y + side)
        return columns * rows

    # WIRES AND VIAS

    def wire(self, layer, points, width=None):
        """A Manhattan path of rectangles, squared off at each point."""
        half = (width or WIDTH[layer]) / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"diagonal wire on {layer}: {xa},{ya} to {xb},{yb}")
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def via(self, lower, upper, x, y, columns=1, rows=1):
        """Cuts from metal lower up to metal upper at (x, y), with their landing pads.

        A pad under the minimum area is stretched along the layer's usual direction: upright on
        met1 and met3, sideways on li, met2 and met4.
        """
        start, stop = METALS.index(lower), METALS.index(upper)
        for index in range(start, stop):
            below, above = METALS[index], METALS[index + 1]
            cut, side, space, enclose_below, enclose_above = CUTS[below]
            span_x = columns * side + (columns - 1) * space
            span_y = rows * side + (rows - 1) * space
            x0, y0 = x - span_x / 2, y - span_y / 2
            for i in range(columns):
                for j in range(rows):
                    cx = x0 + i * (side + space)
                    cy = y0 + j * (side + space)
                    self.rect(cut, cx, cy, cx + side, cy + side)
            self.pad(below, x, y, span_x, span_y, enclose_below)
            self.pad(above, x, y, span_x, span_y, enclose_above)

    def pad(self, layer, x, y, span_x, span_y, enclose):
        width = max(span_x + 2 * enclose, WIDTH[layer])
        height = max(span_y + 2 * enclose, WIDTH[layer])
        if layer is LI:
            height = max(height, span_y + 0.16)
        area = {LI: 0.0561, MET1: 0.083, MET2: 0.0676, MET3: 0.24, MET4: 0.24}[layer]
        if width * height < area:
            if layer in (MET1, MET3):
                height = area / width + 0.01
            else:
                width = area / height + 0.01
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# DEVICES

OUTER = 0.31          # outer source or drain, gate edge to diffusion edge
INNER = 0.33          # shared source or drain between two gates
STRIP = 0.26          # met1 over each source and drain
BAR_GAP = 0.35        # diffusion edge to the gate bar
BAR = 0.33            # gate bar height
BUS = 0.32            # met2 bus over a row
BUS_PITCH = 0.62


class Row:
    """One diffusion island: regions alternate with gates, left to right."""

    def __init__(self, kind, w, l, regions, gates, lvt=False, top=None, bottom=None, buses=()):
        if len(regions) != len(gates) + 1:
            raise ValueError("a row needs one more region than gates")
        self.kind, self.w, self.l = kind, w, l
        self.regions, self.gates = list(regions), list(gates)
        self.lvt, self.top, self.bottom = lvt, top, bottom
        self.buses = list(buses)
        self.width = 2 * OUTER + len(gates) * l + (len(gates) - 1) * INNER

    def dummy(self, index):
        return self.gates[index] == self.regions[index] == self.regions[index + 1]

    def draw(self, d, x0, yb):
        w, l = self.w, self.l
        yt = yb + w
        x1 = x0 + self.width
        self.x0, self.x1, self.yb, self.yt = x0, x1, yb, yt
        d.rect(DIFF, x0, yb, x1, yt)
        d.rect(NSDM if self.kind == "n" else PSDM, x0 - 0.125, yb - 0.125, x1 + 0.125, yt + 0.125)
        if self.lvt:
            d.rect(LVTN, x0 - 0.18, yb - 0.18, x1 + 0.18, yt + 0.18)

        self.gate_x = [x0 + OUTER + i * (l + INNER) for i in range(len(self.gates))]
        self.strip_x = [x - 0.165 for x in self.gate_x] + [self.gate_x[-1] + l + 0.165]
        # gates and their bars
        self.bar = {}
        for side, net in (("top", self.top), ("bottom", self.bottom)):
            members = [i for i, gate in enumerate(self.gates) if gate == net and not self.dummy(i)]
            if net is None or not members:
                continue
            left = self.gate_x[members[0]]
            right = self.gate_x[members[-1]] + l
            if right - left < 0.33:
                middle = (left + right) / 2
                left, right = middle - 0.165, middle + 0.165
            y0 = yt + BAR_GAP if side == "top" else yb - BAR_GAP - BAR
            self.bar[side] = self.gate_bar(d, left, right, y0, net)
        for i, gate in enumerate(self.gates):
            gx = self.gate_x[i]
            low, high = yb - 0.13, yt + 0.13
            if self.dummy(i):
                low, high = self.dummy_pad(d, i)
            elif gate == self.top:
                high = yt + BAR_GAP + BAR
            elif gate == self.bottom:
                low = yb - BAR_GAP - BAR
            else:
                raise ValueError(f"gate {gate} of a row has no bar")
            d.rect(POLY, gx, low, gx + l, high)

        # sources and drains: li, met1 strip and a via onto each bus of the strip's net
        for xc in self.strip_x:
            contacts = int((w - 0.2 - 0.17) / 0.34 + 1e-6) + 1
            span = (contacts - 1) * 0.34 + 0.17
            d.cuts(LICON, 0.17, 0.17, xc - 0.085, (yb + yt - span) / 2, xc + 0.085, (yb + yt + span) / 2)
            d.rect(LI, xc - 0.085, yb, xc + 0.085, yt)
            mcons = int((w - 0.12 - 0.17) / 0.36 + 1e-6) + 1
            span = (mcons - 1) * 0.36 + 0.17
            d.cuts(MCON, 0.17, 0.19, xc - 0.085, (yb + yt - span) / 2, xc + 0.085, (yb + yt + span) / 2)
            d.rect(MET1, xc - STRIP / 2, yb, xc + STRIP / 2, yt)
        self.bus = {}
        for k, net in enumerate(self.buses):
            if net is None:
                continue
            y = self.bus_y(k)
            xs = [x for x, region in zip(self.strip_x, self.regions) if region == net]
            for x in xs:
                d.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            self.bus[net] = (min(xs) - 0.16, max(xs) + 0.16, y)
            d.rect(MET2, min(xs) - 0.16, y - BUS / 2, max(xs) + 0.16, y + BUS / 2)
        return self

    def bus_y(self, k):
        return self.yb + 0.4 + k * BUS_PITCH

    def gate_bar(self, d, left, right, y0, net):
        d.rect(POLY, left, y0, right, y0 + BAR)
        count = max(1, int((right - left - 0.16 - 0.17) / 0.34 + 1e-6) + 1)
        span = (count - 1) * 0.34 + 0.17
        middle = (left + right) / 2
        d.cuts(LICON, 0.17, 0.17, middle - span / 2, y0 + 0.08, middle + span / 2, y0 + 0.25)
        d.rect(NPC, middle - span / 2 - 0.1, y0 - 0.02, middle + span / 2 + 0.1, y0 + BAR + 0.02)
        d.rect(LI, left, y0 + 0.08, right, y0 + 0.25)
        mcons = max(1, int((right - left - 0.12 - 0.17) / 0.36 + 1e-6) + 1)
        span = (mcons - 1) * 0.36 + 0.17
        d.cuts(MCON, 0.17, 0.19, middle - span / 2, y0 + 0.08, middle + span / 2, y0 + 0.25)
        m_left, m_right = left, right
        if right - left < 0.4:
            m_left, m_right = middle - 0.2, middle + 0.2
        d.rect(MET1, m_left, y0, m_right, y0 + BAR)
        return (m_left, m_right, y0, y0 + BAR)

    def dummy_pad(self, d, i):
        """Ties a dummy gate to the region on each side, through li under the row."""
        l, yb, yt = self.l, self.yb, self.yt
        gx = self.gate_x[i]
        middle = gx + l / 2
        half = max(l, 0.33) / 2
        neighbour = self.gates[i + 1] if i == 0 else self.gates[i - 1]
        below = neighbour != self.bottom
        if below:
            y0 = yb - BAR_GAP - BAR
            low, high = y0, yt + 0.13
        else:
            y0 = yt + BAR_GAP
            low, high = yb - 0.13, y0 + BAR
        d.rect(POLY, middle - half, y0, middle + half, y0 + BAR)
        d.rect(LICON, middle - 0.085, y0 + 0.08, middle + 0.085, y0 + 0.25)
        d.rect(NPC, middle - 0.185, y0 - 0.02, middle + 0.185, y0 + BAR + 0.02)
        xl, xr = self.strip_x[i], self.strip_x[i + 1]
        d.rect(LI, xl - 0.085, y0 + 0.08, xr + 0.085, y0 + 0.25)
        if below:
            d.rect(LI, xl - 0.085, y0 + 0.08, xl + 0.085, yb)
            d.rect(LI, xr - 0.085, y0 + 0.08, xr + 0.085, yb)
        else:
            d.rect(LI, xl - 0.085, yt, xl + 0.085, y0 + 0.25)
            d.rect(LI, xr - 0.085, yt, xr + 0.085, y0 + 0.25)
        return low, high


def tap(d, kind, x0, x1, yc):
    """A substrate (kind p) or n-well (kind n) tap strip with li and met1 along it, 0.41 um high."""
    y0, y1 = yc - 0.205, yc + 0.205
    d.rect(TAP, x0, y0, x1, y1)
    d.rect(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    d.cuts(LICON, 0.17, 0.17, x0 + 0.12, yc - 0.085, x1 - 0.12, yc + 0.085)
    d.rect(LI, x0, yc - 0.085, x1, yc + 0.085)
    d.cuts(MCON, 0.17, 0.19, x0 + 0.12, yc - 0.085, x1 - 0.12, yc + 0.085)
    d.rect(MET1, x0, y0, x1, y1)


RES_HEAD = 2.16       # poly contact head of a res_high_po at each end
RES_SPACE = 0.48      # between resistor stripes


def resistor(d, xc, yb, w, l):
    """One res_high_po stripe, centred on xc, from its lower head at yb; returns the two met1 head boxes.

    Magic extracts l as the body plus 0.08 um into each head, which is the length of the poly
    resistor marker drawn here.
    """
    body = l - 0.16
    top = yb + 2 * RES_HEAD + body
    x0, x1 = xc - w / 2, xc + w / 2
    d.rect(POLY, x0, yb, x1, top)
    d.rect(POLYRES, x0, yb + RES_HEAD - 0.08, x1, top - RES_HEAD + 0.08)
    slots = max(1, round(w / 0.71))
    heads = []
    for low in (yb, top - RES_HEAD):
        for k in range(slots):
            sx = xc + (k - (slots - 1) / 2) * 0.71
            d.rect(LICON, sx - 0.095, low + 0.08, sx + 0.095, low + 2.08)
        d.rect(LI, x0, low, x1, low + RES_HEAD)
        columns = max(1, int((w - 0.1 - 0.17) / 0.36 + 1e-6) + 1)
        span = (columns - 1) * 0.36 + 0.17
        d.cuts(MCON, 0.17, 0.19, xc - span / 2, low + 0.095, xc + span / 2, low + RES_HEAD - 0.095)
        box = (x0 + 0.05, low + 0.03, x1 - 0.05, low + RES_HEAD - 0.03)
        d.rect(MET1, *box)
        heads.append(box)
    return heads


def resistor_implants(d, x0, y0, x1, y1):
    """rpm, psdm and npc over a group of stripes whose poly spans the box."""
    d.rect(RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    d.rect(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    d.rect(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


def mim(d, x0, y0, side):
    """A square cap_mim_m3_1 of side um, capm corner at (x0, y0): met3 bottom plate, met4 top plate.

    Returns the plate boxes; the bottom plate reaches 0.2 um past capm, the top plate stays
    0.2 um inside it.
    """
    d.rect(CAPM, x0, y0, x0 + side, y0 + side)
    bottom = (x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2)
    d.rect(MET3, *bottom)
    top = (x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2)
    d.rect(MET4, *top)
    d.cuts(VIA3, 0.2, 0.2, top[0] + 0.065, top[1] + 0.065, top[2] - 0.065, top[3] - 0.065)
    return bottom, top


# ROUTING HELPERS

RISER = 0.4           # met3 upright
TRACK = 0.32          # met2 and met4 runs


def hline(d, layer, x0, x1, y, width=TRACK):
    d.wire(layer, [(x0, y), (x1, y)], width)


def vline(d, layer, x, y0, y1, width=None):
    d.wire(layer, [(x, y0), (x, y1)], width or (RISER if layer in (MET3, MET4) else 0.26))


def head_centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


# ATTENUATOR ARRAY
# Every attenuator resistor of both arms and the bias reference, 0.35 um stripes at one pitch.
# The vref arm is ten times the pad arm, so its three resistors are split into units, each
# resistor in two halves on either side of the pad arm. Units of one resistor are equal, and
# the three resistors' units are within 16 % of each other in length, so the added heads
# scale the three alike and the divider ratio holds to 0.4 %.

ARRAY = [
    ("dummy", 21.175),
    *[("dn", 21.175)] * 7, *[("up", 20.5)] * 3, *[("ser", 18.35)] * 2,
    ("r1", 6.47), ("r3", 28.78), ("r2", 11.43),
    *[("ser", 18.35)] * 2, *[("up", 20.5)] * 3, *[("dn", 21.175)] * 7,
    ("dummy", 21.175), ("ref", 20.0), ("dummy", 20.0),
]
# series order of each split resistor, as column indices
CHAINS = {
    "dn": list(range(21, 28)) + list(range(1, 8)),
    "up": [8, 9, 10, 18, 19, 20],
    "ser": [11, 12, 16, 17],
}
PITCH_035 = 0.35 + RES_SPACE


def attenuator_array(d, x0, y0):
    """Draws the array with its bottom heads at y0; returns the terminal head boxes by net."""
    heads = []
    top = 0
    for index, (name, length) in enumerate(ARRAY):
        xc = x0 + 0.175 + index * PITCH_035
        heads.append(resistor(d, xc, y0, 0.35, length))
        top = max(top, y0 + 2 * RES_HEAD + length - 0.16)
    resistor_implants(d, x0, y0, x0 + len(ARRAY) * PITCH_035 - RES_SPACE, top)

    def link(a, b, end):
        box_a, box_b = heads[a][end], heads[b][end]
        y = (max(box_a[1], box_b[1]) + min(box_a[3], box_b[3])) / 2
        if abs(a - b) == 1:
            d.rect(MET1, min(box_a[0], box_b[0]), y - 0.4, max(box_a[2], box_b[2]), y + 0.4)
        else:
            xa, xb = head_centre(box_a)[0], head_centre(box_b)[0]
            d.via(MET1, MET2, xa, y)
            d.via(MET1, MET2, xb, y)
            hline(d, MET2, xa, xb, y)

    terminals = {}
    for name, chain in CHAINS.items():
        end = 0
        for a, b in zip(chain, chain[1:]):
            end = 1 - end
            link(a, b, end)
        terminals[name] = (heads[chain[0]][0], heads[chain[-1]][1 - end])
    # pad arm: each stripe has gatep at its lower head
    link(13, 14, 0)
    link(14, 15, 0)
    for index, (name, _) in enumerate(ARRAY):
        if name == "dummy":
            low, high = heads[index]
            d.rect(MET1, low[0], low[1], low[2], high[3])
    return heads, terminals


def stub(d, box, y, layer=MET2):
    """met1 from a resistor head down (or up) to y, with a via onto a run there."""
    xc = (box[0] + box[2]) / 2
    d.rect(MET1, xc - 0.13, min(y, box[1]), xc + 0.13, max(y, box[3]))
    d.via(MET1, layer, xc, y)
    return xc


# FLOORPLAN
# Device rows sit on a common base above a channel of met2 runs that carries the gate, bias and
# supply nets along the cell; the MIM caps sit in a band above the rows.

RAIL = (0.4, 1.6)     # vss rail along the bottom, met1 and met2
CHANNEL = {"gaten": 5.3, "gatep": 4.7, "vrefbuf": 4.1, "bias": 3.5, "vdd": 2.7}
ARRAY_X, ARRAY_Y = 1.0, 6.0
ROW_BASE = 7.3        # bottom of the diffusion of every section's first row
ROW_STEP = 2.4        # from one row's diffusion top to the next row's diffusion bottom


def row_tap(d, row, kind="p", extend=(0.0, 0.0)):
    """The tap strip under a row, and the row's supply strips down onto it."""
    yc = row.yb - 1.1
    tap(d, kind, row.x0 - extend[0], row.x1 + extend[1], yc)
    return yc


def strips_down(d, row, net, y):
    for x, region in zip(row.strip_x, row.regions):
        if region == net:
            d.rect(MET1, x - STRIP / 2, y, x + STRIP / 2, row.yb)


def strips_up(d, row, net, y):
    for x, region in zip(row.strip_x, row.regions):
        if region == net:
            d.rect(MET1, x - STRIP / 2, row.yt, x + STRIP / 2, y)


def left_section(d, nets):
    heads, ends = attenuator_array(d, ARRAY_X, ARRAY_Y)
    right = ARRAY_X + len(ARRAY) * PITCH_035 - RES_SPACE

    # lower terminals into the channel
    gaten = [stub(d, box, CHANNEL["gaten"]) for box in (ends["ser"][1], ends["up"][1], ends["dn"][0])]
    nets["gaten"] += gaten
    nets["gatep"].append(stub(d, heads[14][0], CHANNEL["gatep"]))
    nets["vrefbuf"].append(stub(d, ends["ser"][0], CHANNEL["vrefbuf"]))
    nets["bias"].append(stub(d, heads[29][0], CHANNEL["bias"]))
    nets["vdd"].append(stub(d, ends["up"][0], CHANNEL["vdd"]))
    for box in (heads[0][0], heads[28][0], heads[30][0], ends["dn"][1]):
        stub(d, box, sum(RAIL) / 2)

    # upper terminals: in to the left edge, the supplies to risers on the right edge
    y_in = head_centre(heads[13][1])[1]
    d.via(MET1, MET2, head_centre(heads[13][1])[0], y_in)
    hline(d, MET2, 0.4, head_centre(heads[13][1])[0], y_in)
    nets["in"] = (0.4, y_in)
    vdd_x, vss_x = right + 0.6, right + 1.4
    nets["array_vss_x"], nets["array_vss_y"] = head_centre(heads[14][1])
    for index, x_riser in ((15, vdd_x), (29, vdd_x), (14, vss_x)):
        xc, yc = head_centre(heads[index][1])
        d.via(MET1, MET2, xc, yc)
        hline(d, MET2, xc, x_riser, yc)
        d.via(MET2, MET3, x_riser, yc)
    top = max(box[3] for pair in heads for box in pair)
    vline(d, MET3, vss_x, sum(RAIL) / 2, head_centre(heads[14][1])[1] + 0.4)
    d.via(MET2, MET3, vss_x, sum(RAIL) / 2)
    vline(d, MET3, vdd_x, CHANNEL["vdd"], top)
    d.via(MET2, MET3, vdd_x, CHANNEL["vdd"])
    nets["vdd"].append(vdd_x)
    return right, vss_x, vdd_x, top


def vref_stack(d, x0, nets):
    # BIAS ROW: reference diode and follower tail
    bias_row = Row("n", 4, 0.5, ["vss", "vss", "bias", "vss", "buftail", "vss", "vss"],
                   ["vss", "bias", "bias", "bias", "bias", "vss"], top="bias",
                   buses=[None, "bias", "buftail"]).draw(d, x0, ROW_BASE)
    yc = row_tap(d, bias_row, extend=(1.0, 0.0))
    strips_down(d, bias_row, "vss", yc)
    strips_up(d, bias_row, "bias", bias_row.bar["top"][2])

    # FOLLOWER PAIR: vref on the outer gates, vrefbuf on the inner ones
    pair = Row("n", 4, 1.0, ["bufmirror", "bufmirror", "buftail", "vrefbuf", "buftail", "bufmirror", "bufmirror"],
               ["bufmirror", "vref", "vrefbuf", "vrefbuf", "vref", "bufmirror"], lvt=True, top="vref",
               bottom="vrefbuf", buses=["bufmirror", "buftail", "vrefbuf"])
    pair.draw(d, x0, bias_row.yt + ROW_STEP)
    yc = row_tap(d, pair, extend=(1.0, 0.0))
    strips_down(d, pair, "vrefbuf", pair.bar["bottom"][3])

    # FOLLOWER LOADS: bufmirror is the diode side
    loads = Row("p", 5, 0.5, ["vdd", "vdd", "bufmirror", "vdd", "vrefbuf", "vdd", "vrefbuf", "vdd", "bufmirror",
                              "vdd", "vdd"], ["vdd"] + ["bufmirror"] * 8 + ["vdd"], lvt=True, top="bufmirror",
                buses=[None, "vrefbuf", "bufmirror"])
    loads.draw(d, x0, pair.yt + ROW_STEP + 0.6)
    yc = row_tap(d, loads, kind="n")
    strips_down(d, loads, "vdd", yc)
    strips_up(d, loads, "bufmirror", loads.bar["top"][2])
    d.rect(NWELL, loads.x0 - 0.4, yc - 0.205 - 0.2, loads.x1 + 0.4, loads.yt + 0.4)

    # rows joined: buftail, vrefbuf (down to the channel) and bufmirror
    x = bias_row.bus["buftail"][0] + 0.16
    riser(d, x, bias_row.bus["buftail"][2], pair.bus["buftail"][2])
    x = pair.bus["vrefbuf"][1]
    riser(d, x, CHANNEL["vrefbuf"], loads.bus["vrefbuf"][2])
    d.via(MET2, MET3, x, pair.bus["vrefbuf"][2])
    nets["vrefbuf"].append(x)
    x = loads.bus["bufmirror"][1] - 0.2
    riser(d, x, pair.bus["bufmirror"][2], loads.bus["bufmirror"][2])
    return bias_row, pair, loads



def bar_centre(row, side):
    box = row.bar[side]
    return (box[0] + box[1]) / 2, (box[2] + box[3]) / 2


def lvt_group(d, islands):
    d.rect(LVTN, islands[0].x0 - 0.18, islands[0].yb - 0.18, islands[-1].x1 + 0.18, islands[0].yt + 0.18)


def riser(d, x, y0, y1, ends=(MET2, MET2)):
    """met3 upright from y0 to y1, dropping to the given metal at each end (None for none)."""
    vline(d, MET3, x, y0, y1)
    for y, layer in zip((y0, y1), ends):
        if layer is not None:
            d.via(layer, MET3, x, y)


# CTLE
# Input pair as A B A islands (common centroid) over tails interleaved A B B A A B B A. The Rs
# shorts and Cs switches share one row above the pair, with the Rs stripes over the shorts.

def ctle_section(d, x0, nets):
    n = {}

    # TAILS
    drains = ["sourcep", "sourcen", "sourcen", "sourcep", "sourcep", "sourcen", "sourcen", "sourcep"]
    regions = ["vss", "vss"]
    for drain in drains:
        regions += [drain, "vss"]
    regions.append("vss")
    tails = Row("n", 6, 0.5, regions, ["vss"] + ["bias"] * 16 + ["vss"], top="bias",
                buses=["sourcep", "sourcen"]).draw(d, x0, ROW_BASE)
    n["tap0"] = row_tap(d, tails, extend=(1.2, 0.0))
    strips_down(d, tails, "vss", n["tap0"])
    n["tails"] = tails

    # INPUT PAIR
    side = ["sourcep", "sourcep", "midn", "sourcep", "sourcep"]
    a_gates = ["sourcep", "gatep", "gatep", "sourcep"]
    y_pair = tails.yt + ROW_STEP
    first = Row("n", 5, 0.15, side, a_gates, top="gatep", buses=["sourcep", "midn"]).draw(d, x0 + 3.0, y_pair)
    middle = Row("n", 5, 0.15, ["sourcen", "sourcen", "midp", "sourcen", "midp", "sourcen", "sourcen"],
                 ["sourcen", "gaten", "gaten", "gaten", "gaten", "sourcen"], bottom="gaten",
                 buses=["sourcen", None, "midp"]).draw(d, first.x1 + 0.8, y_pair)
    last = Row("n", 5, 0.15, side, a_gates, top="gatep", buses=["sourcep", "midn"]).draw(d, middle.x1 + 0.8, y_pair)
    lvt_group(d, [first, middle, last])
    n["tap1"] = row_tap(d, first, extend=(4.2, last.x1 - first.x1))
    n["pair"] = (first, middle, last)

    # RS SHORTS AND CS SWITCHES
    y_bank = y_pair + 5 + ROW_STEP
    shorts = []
    x = x0 + 3.0
    for index, (a, b) in enumerate((("sourcep", "rs1"), ("rs1", "rs2"), ("rs2", "sourcen"))):
        slots = {0: [a, b], 1: [None, a, b], 2: [b, None, a]}[index]
        row = Row("n", 6, 0.15, [a, b, a, b, a], [f"b{index}b"] * 4, top=f"b{index}b", buses=slots).draw(d, x, y_bank)
        shorts.append(row)
        x = row.x1 + 0.8
    switches = {}
    x += 0.3
    for name, w, regions, gate, slots in (
            ("cs0", 2, ["cs0", "sourcen"], "b0b", ["sourcen", "cs0"]),
            ("cs1", 4, ["cs1", "sourcen"], "b1b", ["sourcen", "cs1"]),
            ("cs2", 8, ["cs2", "sourcen", "cs2"], "b2b", ["sourcen", "cs2"]),
            ("cslow2", 6, ["cslowmid", "sourcen"] * 4 + ["cslowmid"], "b2b", ["sourcen", None, "cslowmid"]),
            ("cslow1", 6, ["cslowmid", "cslow"] * 4 + ["cslowmid"], "b1b", [None, "cslow", "cslowmid"])):
        row = Row("n", w, 0.15, regions, [gate] * (len(regions) - 1), top=gate, buses=slots).draw(d, x, y_bank)
        switches[name] = row
        x = row.x1 + 0.8
    n["tap2"] = row_tap(d, shorts[0], extend=(4.2, switches["cslow1"].x1 - shorts[0].x1))
    n["shorts"], n["switches"] = shorts, switches

    # RS STRIPES over the shorts: rs1 joins the upper heads of R0 and R1, rs2 the lower ones of R1 and R2
    y_res = y_bank + 6 + 3.2
    x = x0 + 0.7
    stripes = []
    for width, length in ((5.73, 2.25), (2.85, 2.25), (1.41, 2.27)):
        stripes.append(resistor(d, x + width / 2, y_res, width, length))
        x += width + RES_SPACE
    resistor_implants(d, x0 + 0.7, y_res, x - RES_SPACE, y_res + 2 * RES_HEAD + 2.27 - 0.16)
    for a, b, end in ((0, 1, 1), (1, 2, 0)):
        box_a, box_b = stripes[a][end], stripes[b][end]
        y = head_centre(box_b)[1] if end == 0 else head_centre(box_a)[1]
        d.rect(MET1, box_a[2] - 0.3, y - 0.4, box_b[0] + 0.3, y + 0.4)
    n["stripes"] = stripes

    # SOURCEP: a spine through A1, the R0 head and up to the caps; A2 from the tails' bus
    x_sp = first.strip_x[1] - 0.24
    n["x_sp"] = x_sp
    riser(d, x_sp, tails.bus["sourcep"][2], first.bus["sourcep"][2])
    riser(d, x_sp, first.bus["sourcep"][2], shorts[0].bus["sourcep"][2], ends=(None, MET2))
    vline(d, MET3, x_sp, shorts[0].bus["sourcep"][2], head_centre(stripes[0][0])[1])
    d.via(MET1, MET3, x_sp, head_centre(stripes[0][0])[1])
    riser(d, last.strip_x[3] + 0.24, tails.bus["sourcep"][2], last.bus["sourcep"][2])

    # SOURCEN: a spine through B and S2, joined to every switch source by one run
    x_sn = middle.strip_x[-1] - 0.075
    n["x_sn"] = x_sn
    riser(d, x_sn, tails.bus["sourcen"][2], middle.bus["sourcen"][2])
    riser(d, x_sn, middle.bus["sourcen"][2], shorts[2].bus["sourcen"][2], ends=(None, MET2))
    hline(d, MET2, x_sn - 0.2, switches["cslow2"].bus["sourcen"][1], shorts[2].bus["sourcen"][2])
    y_r2 = stripes[2][1][1] + 0.5
    d.via(MET1, MET2, head_centre(stripes[2][1])[0], y_r2)
    hline(d, MET2, x_sn, head_centre(stripes[2][1])[0], y_r2)
    vline(d, MET3, x_sn, shorts[2].bus["sourcen"][2], y_r2)
    d.via(MET2, MET3, x_sn, y_r2)
    n["y_r2"], n["y_sp"] = y_r2, head_centre(stripes[0][0])[1]

    # RS1 AND RS2
    hline(d, MET2, shorts[0].bus["rs1"][0], shorts[1].bus["rs1"][1], shorts[0].bus["rs1"][2])
    hline(d, MET2, shorts[1].bus["rs2"][0], shorts[2].bus["rs2"][1], shorts[1].bus["rs2"][2])
    x_rs1 = shorts[0].x1 + 0.25
    riser(d, x_rs1, shorts[0].bus["rs1"][2], head_centre(stripes[0][1])[1], ends=(MET2, MET1))
    x_rs2 = x_sn - 0.8
    riser(d, x_rs2, shorts[1].bus["rs2"][2], head_centre(stripes[1][0])[1], ends=(MET2, MET1))

    # CSLOWMID
    hline(d, MET2, switches["cslow2"].bus["cslowmid"][0], switches["cslow1"].bus["cslowmid"][1],
          switches["cslow1"].bus["cslowmid"][2])

    # GATES FROM THE CHANNEL
    x_bias = tails.bar["top"][0] + 0.4
    riser(d, x_bias, CHANNEL["bias"], bar_centre(tails, "top")[1], ends=(MET2, MET1))
    nets["bias"].append(x_bias)
    x_gatep = first.x0 - 0.55
    y_gatep = bar_centre(first, "top")[1]
    riser(d, x_gatep, CHANNEL["gatep"], y_gatep)
    nets["gatep"].append(x_gatep)
    for row in (first, last):
        d.via(MET1, MET2, bar_centre(row, "top")[0], y_gatep)
    hline(d, MET2, x_gatep, bar_centre(last, "top")[0], y_gatep)
    x_gaten = middle.bar["bottom"][0] + 0.2
    riser(d, x_gaten, CHANNEL["gaten"], bar_centre(middle, "bottom")[1], ends=(MET2, MET1))
    nets["gaten"].append(x_gaten)

    # MIDP AND MIDN leave to the right over the loads
    n["y_midn"] = first.bus["midn"][2]
    n["y_midp"] = middle.bus["midp"][2]
    n["x_mid"] = first.bus["midn"][0]
    hline(d, MET2, middle.bus["midp"][0], middle.bus["midp"][1], n["y_midp"])
    n["middle_midp"] = middle.bus["midp"][0] + 0.2

    # LOADS beside the tails: vdd on the lower heads
    x = tails.x1 + 1.0
    loads = []
    for net in ("midp", "midn"):
        loads.append(resistor(d, x + 0.705, ROW_BASE + 0.7, 1.41, 3.14))
        x += 1.41 + RES_SPACE
    resistor_implants(d, tails.x1 + 1.0, ROW_BASE + 0.7, x - RES_SPACE, ROW_BASE + 0.7 + 2 * RES_HEAD + 2.98)
    low_a, low_b = loads[0][0], loads[1][0]
    y_vdd = head_centre(low_a)[1]
    d.rect(MET1, low_a[2] - 0.3, y_vdd - 0.4, low_b[0] + 0.3, y_vdd + 0.4)
    x_vdd = (low_a[2] + low_b[0]) / 2
    riser(d, x_vdd, CHANNEL["vdd"], y_vdd, ends=(MET2, MET1))
    nets["vdd"].append(x_vdd)
    n["load_x"] = [head_centre(load[1])[0] for load in loads]
    for load, y in zip(loads, (n["y_midp"], n["y_midn"])):
        stub(d, load[1], y)

    # BOOST CODE INVERTERS beside the loads, on the tails' tap; their outputs rise to one run each
    # over the shorts and switches
    x_inv = x + 2.3
    lanes = {"b0b": 30.4, "b1b": 31.0, "b2b": 31.615}
    ntap_y = ROW_BASE + 0.5 + 1.03 + 1.0 + 1.1
    inputs, outputs = [], []
    for bit in range(3):
        xi = x_inv + bit * 2.4
        nfet = Row("n", 0.5, 0.15, ["vss", f"b{bit}b"], [f"b{bit}"], top=f"b{bit}").draw(d, xi, ROW_BASE)
        pfet = Row("p", 1.0, 0.15, ["vdd", f"b{bit}b"], [f"b{bit}"], bottom=f"b{bit}").draw(d, xi, nfet.yt + 1.03)
        strips_down(d, nfet, "vss", n["tap0"])
        strips_up(d, pfet, "vdd", ntap_y)
        y_bar = bar_centre(nfet, "top")[1]
        d.rect(MET1, xi - 1.0, y_bar - BAR / 2, bar_centre(nfet, "top")[0], y_bar + BAR / 2)
        x_in = xi - 0.75
        riser(d, x_in, 0.0, y_bar, ends=(None, MET1))
        inputs.append(x_in)
        x_out = nfet.strip_x[1]
        d.via(MET1, MET2, x_out, nfet.yb + 0.25)
        d.via(MET1, MET2, x_out, pfet.yb + 0.5)
        vline(d, MET2, x_out, nfet.yb + 0.25, pfet.yb + 0.5, 0.32)
        riser(d, x_out, pfet.yb + 0.5, lanes[f"b{bit}b"])
        outputs.append(x_out)
    tap(d, "n", x_inv - 2.2, x_inv + 4.8 + 0.77, ntap_y)
    d.rect(NWELL, x_inv - 2.6, nfet.yt + 1.03 - 0.4, x_inv + 4.8 + 0.77 + 0.4, ntap_y + 0.205 + 0.3)
    x_vdd_inv = x_inv - 1.8
    riser(d, x_vdd_inv, CHANNEL["vdd"], ntap_y, ends=(MET2, MET1))
    nets["vdd"].append(x_vdd_inv)
    tap(d, "p", tails.x1, x_inv + 4.8 + 0.77, n["tap0"])
    n["inputs"] = inputs

    # gate runs of the shorts and switches
    members = {"b0b": [shorts[0], switches["cs0"]],
               "b1b": [shorts[1], switches["cs1"], switches["cslow1"]],
               "b2b": [shorts[2], switches["cs2"], switches["cslow2"]]}
    for bit, (name, rows) in enumerate(members.items()):
        y = lanes[name]
        xs = [outputs[bit]]
        for row in rows:
            xb, yb = bar_centre(row, "top")
            if abs(yb - y) > 0.01:
                d.rect(MET1, xb - 0.13, yb, xb + 0.13, y)
            d.via(MET1, MET2, xb, y)
            xs.append(xb)
        hline(d, MET2, min(xs) - 0.16, max(xs) + 0.16, y)
    n["right"] = max(x_inv + 4.8 + 0.77, switches["cslow1"].x1)
    return n



# AFEQ AND NCAP
# The outputs run right at the height of the main pair's outp and outn buses, through the Rf and
# load stripes and the ncap cross pair, to the cell's edge.

def afeq_section(d, x0, nets, ctle):
    n = {}

    # TAILS
    regions = ["vss", "vss"] + ["tail", "vss"] * 7 + ["vss"]
    tail = Row("n", 8, 0.5, regions, ["vss"] + ["bias"] * 14 + ["vss"], top="bias",
               buses=[None, "tail"]).draw(d, x0, ROW_BASE)
    fbtail = Row("n", 5, 0.5, ["vss", "vss", "fbtail", "vss", "fbtail", "fbtail"],
                 ["vss", "bias", "bias", "bias", "fbtail"], top="bias", buses=[None, "fbtail"])
    fbtail.draw(d, tail.x1 + 0.8, ROW_BASE)
    n["tap0"] = row_tap(d, tail, extend=(1.2, fbtail.x1 - tail.x1))
    strips_down(d, tail, "vss", n["tap0"])
    strips_down(d, fbtail, "vss", n["tap0"])
    for row in (tail, fbtail):
        x_bias = row.bar["top"][0] + 0.4
        riser(d, x_bias, CHANNEL["bias"], bar_centre(row, "top")[1], ends=(MET2, MET1))
        nets["bias"].append(x_bias)

    # MAIN PAIR: outp side on the outer gates, outn side inside
    regions = ["tail", "tail", "outp", "tail", "outn", "tail", "outn", "tail", "outp", "tail", "tail"]
    gates = ["tail", "midn", "midn", "midp", "midp", "midp", "midp", "midn", "midn", "tail"]
    pair = Row("n", 6, 0.15, regions, gates, top="midn", bottom="midp", buses=["outp", "tail", "outn"])
    pair.draw(d, x0 + 1.2, tail.yt + ROW_STEP)
    n["tap1"] = row_tap(d, pair, extend=(2.4, 0.0))
    x_tail = pair.strip_x[5]
    riser(d, x_tail, tail.bus["tail"][2], pair.bus["tail"][2])

    # FEEDBACK PAIR over the feedback tail
    feedback = Row("n", 3, 0.5, ["midp", "midp", "fbtail", "midn", "midn"], ["midp", "filtp", "filtn", "midn"],
                   lvt=True, top="filtp", bottom="filtn", buses=["midp", "fbtail", "midn"])
    feedback.draw(d, fbtail.x0, pair.yt + ROW_STEP)
    n["tap2"] = row_tap(d, feedback, extend=(feedback.x0 - pair.x0 + 2.4, 0.0))
    d.rect(LVTN, feedback.x0 - 0.18, feedback.yb - 0.18, feedback.x1 + 0.18, feedback.yt + 0.18)
    x_fb = fbtail.strip_x[4]
    hline(d, MET2, feedback.bus["fbtail"][0], x_fb + 0.2, feedback.bus["fbtail"][2])
    riser(d, x_fb, fbtail.bus["fbtail"][2], feedback.bus["fbtail"][2])

    # MIDP AND MIDN from the ctle
    y_midp, y_midn = ctle["y_midp"], ctle["y_midn"]
    x_midp = feedback.strip_x[0] + 0.1
    hline(d, MET2, ctle["x_mid"], x_midp, y_midp)
    d.via(MET1, MET2, *bar_centre(pair, "bottom"))
    riser(d, x_midp, y_midp, feedback.bus["midp"][2])
    x_midn = feedback.strip_x[3]
    hline(d, MET2, ctle["x_mid"], x_midn, y_midn)
    riser(d, x_midn, y_midn, feedback.bus["midn"][2])
    x_top = pair.bar["top"][1] - 0.3
    riser(d, x_top, y_midn, bar_centre(pair, "top")[1], ends=(MET2, MET1))
    n.update(tail=tail, fbtail=fbtail, pair=pair, feedback=feedback)

    # RF, LOAD STRIPES AND BYPASS
    y_out = {"outp": pair.bus["outp"][2], "outn": pair.bus["outn"][2]}
    x_r = fbtail.x1 + 1.2
    y_r = y_out["outp"] - 0.6
    columns = [("dummy", 0.35, 19.6), ("outp", 0.35, 3.73), ("a", 0.35, 19.6), ("b", 0.35, 19.6),
               ("b", 0.35, 19.6), ("a", 0.35, 19.6), ("outn", 0.35, 3.73), ("dummy", 0.35, 19.6),
               ("upp", 1.41, 2.37), ("upn", 1.41, 2.37)]
    heads = []
    x = x_r
    for name, width, length in columns:
        heads.append(resistor(d, x + width / 2, y_r, width, length))
        x += width + RES_SPACE
    resistor_implants(d, x_r, y_r, x - RES_SPACE, y_r + 2 * RES_HEAD + 19.6 - 0.16)
    for index in (0, 7):
        d.rect(MET1, heads[index][0][0], heads[index][0][1], heads[index][0][2], heads[index][1][3])
    # Rf halves: outp-filtp through columns 2 and 5, outn-filtn through 3 and 4, joined above
    xa, ya = head_centre(heads[2][1])
    xb = head_centre(heads[5][1])[0]
    d.via(MET1, MET2, xa, ya)
    d.via(MET1, MET2, xb, ya)
    hline(d, MET2, xa, xb, ya)
    d.rect(MET1, heads[3][1][0], ya - 0.4, heads[4][1][2], ya + 0.4)
    d.rect(MET1, heads[1][0][0], y_out["outp"] - 0.3, heads[2][0][2], y_out["outp"] + 0.3)
    for index, net in ((1, "outp"), (8, "outp"), (3, "outn"), (6, "outn"), (9, "outn")):
        d.via(MET1, MET2, head_centre(heads[index][0])[0], y_out[net])
    n["heads"] = heads
    y_filter = (y_out["outp"] + y_out["outn"]) / 2
    n["x_filtp"], n["x_filtn"] = head_centre(heads[5][0])[0], head_centre(heads[4][0])[0]
    d.via(MET1, MET3, n["x_filtp"], y_filter)
    d.via(MET1, MET3, n["x_filtn"], y_filter)
    n["y_filter"] = y_filter

    # feedback gates from the filter nodes
    y_fp, y_fn = bar_centre(feedback, "top")[1], bar_centre(feedback, "bottom")[1]
    vline(d, MET3, n["x_filtp"], y_filter, y_fp)
    d.via(MET2, MET3, n["x_filtp"], y_fp)
    d.via(MET1, MET2, bar_centre(feedback, "top")[0], y_fp)
    hline(d, MET2, bar_centre(feedback, "top")[0], n["x_filtp"], y_fp)
    vline(d, MET3, n["x_filtn"], y_filter, y_fn)
    d.via(MET2, MET3, n["x_filtn"], y_fn)
    d.via(MET1, MET2, bar_centre(feedback, "bottom")[0], y_fn)
    hline(d, MET2, bar_centre(feedback, "bottom")[0], n["x_filtn"], y_fn)

    # LFEQ BYPASS under the stripes, in its own well
    y_bypass = ROW_BASE + 0.9
    bypass_n = Row("p", 8, 0.15, ["filtn", "outn", "filtn"], ["lfeq_en"] * 2, top="lfeq_en",
                   buses=["outn", None, "filtn"]).draw(d, x_r + 1.3, y_bypass)
    bypass_p = Row("p", 8, 0.15, ["filtp", "outp", "filtp"], ["lfeq_en"] * 2, top="lfeq_en",
                   buses=["outp", "filtp"]).draw(d, x_r + 5.0, y_bypass)
    y_ntap = row_tap(d, bypass_n, kind="n", extend=(0.0, bypass_p.x1 - bypass_n.x1 + 1.0))
    d.rect(NWELL, bypass_n.x0 - 0.4, y_ntap - 0.205 - 0.2, bypass_p.x1 + 1.4, bypass_n.yt + 0.4)
    x_ntap = bypass_p.x1 + 0.7
    y_up = head_centre(heads[8][1])[1]
    riser(d, x_ntap, CHANNEL["vdd"], y_up, ends=(MET2, MET1))
    tap_to_riser(d, x_ntap, y_ntap)
    d.rect(MET1, x_ntap - 0.2, y_up - 0.4, head_centre(heads[9][1])[0], y_up + 0.4)
    nets["vdd"].append(x_ntap)
    hline(d, MET2, bypass_n.bus["filtn"][0], n["x_filtn"] + 0.16, bypass_n.bus["filtn"][2])
    hline(d, MET2, n["x_filtp"] - 0.16, bypass_p.bus["filtp"][1], bypass_p.bus["filtp"][2])
    riser(d, n["x_filtn"], bypass_n.bus["filtn"][2], y_filter, ends=(MET2, None))
    riser(d, n["x_filtp"], bypass_p.bus["filtp"][2], y_filter, ends=(MET2, None))
    riser(d, bypass_n.strip_x[1], bypass_n.bus["outn"][2], y_out["outn"])
    riser(d, bypass_p.strip_x[1], bypass_p.bus["outp"][2], y_out["outp"])
    y_enable = bar_centre(bypass_n, "top")[1]
    for row in (bypass_n, bypass_p):
        d.via(MET1, MET2, bar_centre(row, "top")[0], y_enable)
    hline(d, MET2, bar_centre(bypass_n, "top")[0], bar_centre(bypass_p, "top")[0], y_enable)
    n["x_enable"] = bypass_n.x1 + 0.2
    riser(d, n["x_enable"], 0.0, y_enable, ends=(None, MET2))

    # upper heads: vss on the lower arms, vdd on the upper ones
    n["vss_y"] = head_centre(heads[1][1])[1]
    n["y_fp"], n["y_fn"] = y_fp, y_fn
    n["vdd_heads"] = [head_centre(heads[8][1]), head_centre(heads[9][1])]
    n["right"] = x - RES_SPACE
    n["y_out"] = y_out
    n["x_r"] = x_r
    return n



def ncap_section(d, x0, nets, afeq):
    n = {}
    tails = Row("n", 4, 0.5, ["vss", "vss", "nsourcep", "vss", "nsourcen", "vss", "vss"],
                ["vss", "bias", "bias", "bias", "bias", "vss"], top="bias",
                buses=[None, "nsourcep", "nsourcen"]).draw(d, x0, ROW_BASE)
    n["tap0"] = row_tap(d, tails, extend=(1.2, 1.2))
    strips_down(d, tails, "vss", n["tap0"])
    x_bias = tails.bar["top"][0] + 0.4
    riser(d, x_bias, CHANNEL["bias"], bar_centre(tails, "top")[1], ends=(MET2, MET1))
    nets["bias"].append(x_bias)

    # CROSS PAIR: outp and outn pass over both islands at the height of their own buses
    y_pair = afeq["pair"].yb
    first = Row("n", 5, 0.15, ["nsourcep", "nsourcep", "outp", "outp"], ["nsourcep", "outn", "outp"], top="outn",
                buses=["outp", "nsourcep"]).draw(d, x0, y_pair)
    second = Row("n", 5, 0.15, ["outn", "outn", "nsourcen", "nsourcen"], ["outn", "outp", "nsourcen"], top="outp",
                 buses=[None, "nsourcen", "outn"]).draw(d, first.x1 + 0.9, y_pair)
    lvt_group(d, [first, second])
    n["tap1"] = row_tap(d, first, extend=(1.2, second.x1 - first.x1 + 1.2))
    x_nsp, x_nsn = first.x0 - 0.7, second.x1 + 0.7
    for row, net, x in ((tails, "nsourcep", x_nsp), (first, "nsourcep", x_nsp), (tails, "nsourcen", x_nsn),
                        (second, "nsourcen", x_nsn)):
        x_from, x_to, y = row.bus[net]
        hline(d, MET2, min(x_from, x - 0.2), max(x_to, x + 0.2), y)
    riser(d, x_nsp, tails.bus["nsourcep"][2], first.bus["nsourcep"][2])
    riser(d, x_nsn, tails.bus["nsourcen"][2], second.bus["nsourcen"][2])

    # SOURCE CAP over the pair: nsourcen's riser runs up into its lower plate
    side = 3.8
    corner = (x_nsn - 0.2 - side, first.yt + 3.0)
    bottom, top = mim(d, corner[0], corner[1], side)
    vline(d, MET3, x_nsn, second.bus["nsourcen"][2], corner[1] + 1.0)
    y_top = corner[1] + side / 2
    vline(d, MET3, x_nsp, first.bus["nsourcep"][2], y_top)
    d.via(MET3, MET4, x_nsp, y_top)
    hline(d, MET4, x_nsp, top[0] + 0.5, y_top, 0.6)
    y_bar = bar_centre(first, "top")[1]
    riser(d, bar_centre(first, "top")[0], afeq["y_out"]["outn"], y_bar, ends=(MET2, MET1))
    riser(d, bar_centre(second, "top")[0], afeq["y_out"]["outp"], y_bar, ends=(MET2, MET1))
    n.update(tails=tails, first=first, second=second)
    n["right"] = max(tails.x1, x_nsn + 0.2)
    n["x_nsp"] = x_nsp
    return n


def build():
    d = Drawing("eq")
    nets = {name: [] for name in CHANNEL}
    right, vss_x, vdd_x, array_top = left_section(d, nets)
    bias_row, pair, loads = vref_stack(d, right + 2.2, nets)
    ctle = ctle_section(d, loads.x1 + 3.0, nets)
    afeq = afeq_section(d, ctle["right"] + 2.4, nets, ctle)
    ncap = ncap_section(d, afeq["right"] + 2.0, nets, afeq)
    width = ncap["right"] + 3.0
    for net, y in afeq["y_out"].items():
        hline(d, MET2, afeq["pair"].bus[net][1] - 0.2, width, y)
    supplies(d, nets, vss_x, vdd_x, (bias_row, pair, loads), ctle, afeq, ncap, width)
    capacitors(d, nets, vss_x, (bias_row, pair, loads), ctle, afeq, ncap)

    # CHANNEL RUNS AND RAIL
    for name in CHANNEL:
        xs = nets[name]
        if len(xs) > 1:
            hline(d, MET2, min(xs) - 0.16, max(xs) + 0.16, CHANNEL[name], 0.8 if name == "vdd" else TRACK)
    d.rect(MET1, 0, RAIL[0], width, RAIL[1])
    d.rect(MET2, 0, RAIL[0], width, RAIL[1])
    ports(d, nets, (bias_row, pair, loads), ctle, afeq, width)
    return d


def tap_to_riser(d, x, y):
    d.via(MET1, MET3, x, y)


def supplies(d, nets, vss_x, vdd_x, stack, ctle, afeq, ncap, width):
    bias_row, pair, loads = stack
    y_rail = sum(RAIL) / 2

    # VSS: one riser per section from the rail through every tap strip
    for row in (bias_row, pair):
        tap_to_riser(d, vss_x, row.yb - 1.1)
    x = ctle["tails"].x0 - 0.8
    riser(d, x, y_rail, ctle["tap2"], ends=(MET2, MET1))
    for y in (ctle["tap0"], ctle["tap1"]):
        tap_to_riser(d, x, y)
    x = afeq["x_r"] - 0.6
    for y in (afeq["tap0"], afeq["tap1"], afeq["tap2"]):
        d.rect(MET1, x - 0.6, y - 0.205, x + 0.3, y + 0.205)
    riser(d, x, y_rail, afeq["tap2"], ends=(MET2, MET1))
    for y in (afeq["tap0"], afeq["tap1"]):
        tap_to_riser(d, x, y)
    # the lower arms and the dummy stripes of the Rf group on one run
    heads = afeq["heads"]
    y_vss = afeq["vss_y"]
    for index in (0, 1, 6, 7):
        d.via(MET1, MET2, head_centre(heads[index][0])[0], y_vss)
    hline(d, MET2, x, head_centre(heads[7][0])[0], y_vss)
    d.via(MET2, MET3, x, y_vss)
    vline(d, MET3, x, afeq["tap2"], y_vss)
    x = ncap["tails"].x1 + 0.9
    for y in (ncap["tap0"], ncap["tap1"]):
        d.rect(MET1, x - 1.2, y - 0.205, x + 0.3, y + 0.205)
    riser(d, x, y_rail, ncap["tap1"], ends=(MET2, MET1))
    tap_to_riser(d, x, ncap["tap0"])

    # VDD: the follower loads' well tap onto the array's riser
    y = loads.yb - 1.1
    d.via(MET1, MET2, loads.x0 + 0.2, y)
    hline(d, MET2, vdd_x, loads.x0 + 0.2, y)
    d.via(MET2, MET3, vdd_x, y)


# MIM CAPS
# Those of the vref follower and the bias sit over the attenuator array, whose wiring stays on
# met1 and met2; the rest sit in a band above the rows. Every lower plate is met3, so a riser
# that ends under a plate other than its own stops at least 1.5 um under the band.

BAND = 44.0


def capacitors(d, nets, vss_x, stack, ctle, afeq, ncap):
    bias_row, pair, loads = stack
    y_rail = sum(RAIL) / 2

    # OVER THE ARRAY
    # Lower plates reach vss through via2 in a widened margin, never through met3 tabs, which
    # would run beside another cap inside capm.11's 1.34 um.
    se_bottom, se_top = mim(d, 9.4, 1.9, 5.4)            # attcserp: in over gatep
    dn_bottom, dn_top = mim(d, 17.2, 1.9, 3.15)          # attcdnp: gatep over vss
    bc_bottom, bc_top = mim(d, 2.6, 9.2, 22.0)           # bufcomp: vrefbuf over vss
    rd_bottom, rd_top = mim(d, 2.6, 32.9, 10.0)          # refdecap: bias over vss
    d.rect(MET3, dn_bottom[0], RAIL[0] + 0.2, dn_bottom[2], dn_bottom[1])
    for x in (dn_bottom[0] + 0.6, dn_bottom[2] - 0.6):
        d.via(MET2, MET3, x, y_rail)
    d.rect(MET3, bc_bottom[2], bc_bottom[1], bc_bottom[2] + 0.8, bc_bottom[3])
    for y in (15.0, 25.0):
        d.via(MET2, MET3, bc_bottom[2] + 0.45, y)
        hline(d, MET2, bc_bottom[2] + 0.45, vss_x, y)
        d.via(MET2, MET3, vss_x, y)
    d.rect(MET3, rd_bottom[0] - 1.0, rd_bottom[1], rd_bottom[0], rd_bottom[3])
    y = nets["array_vss_y"]
    d.via(MET2, MET3, rd_bottom[0] - 0.5, y)
    hline(d, MET2, rd_bottom[0] - 0.5, nets["array_vss_x"], y)
    # gatep: attcserp's lower plate over the channel, attcdnp's upper plate through a via stack
    d.rect(MET3, se_bottom[2], se_bottom[1], se_bottom[2] + 0.6, se_bottom[3])
    x = se_bottom[2] + 0.35
    d.via(MET2, MET3, x, CHANNEL["gatep"])
    nets["gatep"].append(x)
    x = dn_bottom[2] + 1.6
    hline(d, MET4, dn_top[2] - 0.5, x, CHANNEL["gatep"], 0.6)
    d.via(MET2, MET4, x, CHANNEL["gatep"])
    nets["gatep"].append(x)
    # in: attcserp's upper plate to the left edge and up to the pad arm's run
    y = (se_top[1] + se_top[3]) / 2
    hline(d, MET4, 0.6, se_top[0] + 0.5, y, 0.6)
    d.via(MET3, MET4, 0.6, y)
    riser(d, 0.6, y, nets["in"][1], ends=(None, MET2))
    # vrefbuf and bias leave to the right on met4
    y = loads.bus["vrefbuf"][2]
    x = loads.bus["vrefbuf"][1] - 0.3
    hline(d, MET4, bc_top[2] - 0.5, x, y, 0.6)
    d.via(MET2, MET4, x, y)
    x_bias = bias_row.bus["bias"][0] + 0.16
    y = rd_top[1] + 1.5
    hline(d, MET4, rd_top[2] - 0.5, x_bias, y, 0.6)
    riser(d, x_bias, CHANNEL["bias"], y, ends=(MET2, None))
    d.via(MET2, MET3, x_bias, bias_row.bus["bias"][2])
    d.via(MET3, MET4, x_bias, y)
    nets["bias"].append(x_bias)

    # BAND: lower plates from risers below, upper plates from one sourcep run under the band
    sides = {"attcdnn": 15.6, "csbase": 16.2, "cs0": 4.4, "cs1": 7.63, "cs2": 13.9, "cslow": 24.1}
    corners = {"attcdnn": 13.8, "csbase": 33.1, "cs0": 50.9, "cs1": 56.9, "cs2": 66.13, "cslow": 81.63}
    plates = {name: mim(d, corners[name], BAND, side) for name, side in sides.items()}
    vline(d, MET3, vss_x, 30.0, BAND + 1.0)
    vline(d, MET3, ctle["x_sn"], ctle["y_r2"], BAND + 1.0)
    switches = ctle["switches"]
    for name, y_jog, x_rise in (("cs0", None, None), ("cs1", 40.4, 58.0), ("cs2", 41.0, 67.0),
                                ("cslow", 39.8, 84.0)):
        start, stop, y_bus = switches["cslow1" if name == "cslow" else name].bus[name]
        x_bus = (start + stop) / 2 if name != "cslow" else start + 0.945
        d.via(MET2, MET3, x_bus, y_bus)
        if y_jog is None:
            vline(d, MET3, x_bus, y_bus, BAND + 1.0)
            continue
        vline(d, MET3, x_bus, y_bus, y_jog)
        d.via(MET2, MET3, x_bus, y_jog)
        hline(d, MET2, x_bus, x_rise, y_jog)
        d.via(MET2, MET3, x_rise, y_jog)
        vline(d, MET3, x_rise, y_jog, BAND + 1.0)
    y_sp = BAND - 2.0
    vline(d, MET3, ctle["x_sp"], ctle["y_sp"], y_sp)
    d.via(MET3, MET4, ctle["x_sp"], y_sp)
    tops = [plates[name][1] for name in ("csbase", "cs0", "cs1", "cs2", "cslow")]
    centres = [(top[0] + top[2]) / 2 for top in tops]
    hline(d, MET4, min(centres + [ctle["x_sp"]]) - 0.3, max(centres) + 0.3, y_sp, 0.6)
    for top in tops:
        vline(d, MET4, (top[0] + top[2]) / 2, y_sp, top[1] + 0.5, 0.6)
    # gaten from the channel onto attcdnn's upper plate
    x = ctle["tails"].x0 - 2.0
    riser(d, x, CHANNEL["gaten"], y_sp, ends=(MET2, None))
    d.via(MET3, MET4, x, y_sp)
    nets["gaten"].append(x)
    top = plates["attcdnn"][1]
    hline(d, MET4, top[2] - 1.0, x, y_sp, 0.6)
    vline(d, MET4, top[2] - 1.0, y_sp, top[1] + 0.5, 0.6)

    # FILTER CAP over the Rf stripes: filtn's riser runs up into the lower plate, filtp reaches the
    # upper one on met4
    side = 6.97
    x0, y0 = afeq["x_r"] + 0.2, afeq["y_fp"] + 1.9
    bottom, top = mim(d, x0, y0, side)
    vline(d, MET3, afeq["x_filtn"], afeq["y_fn"], y0 + 1.0)
    d.via(MET3, MET4, afeq["x_filtp"], afeq["y_fp"])
    vline(d, MET4, afeq["x_filtp"], afeq["y_fp"], top[1] + 0.5, 0.6)
    return plates


def ports(d, nets, stack, ctle, afeq, width):
    bias_row, pair, loads = stack
    d.label(MET2, "in", 0.6, nets["in"][1])
    x, y = bar_centre(pair, "top")
    d.via(MET1, MET2, x, y)
    hline(d, MET2, 0.4, x, y)
    d.label(MET2, "vref", 0.6, y)
    for bit, x in enumerate(ctle["inputs"]):
        d.label(MET3, f"b{bit}", x, 0.3)
    d.label(MET3, "lfeq_en", afeq["x_enable"], 0.3)
    for net, y in afeq["y_out"].items():
        d.label(MET2, net, width - 0.3, y)
    d.label(MET2, "vdd", min(nets["vdd"]) + 0.2, CHANNEL["vdd"])
    d.label(MET2, "vss", 0.6, sum(RAIL) / 2)

    # inner nets that benches probe, named as in the flattened schematic
    x = ctle["x_mid"] + 0.2
    d.label(MET2, "midp", ctle["middle_midp"], ctle["y_midp"])
    d.label(MET2, "midn", x, ctle["y_midn"])
    for name in ("bias", "gatep", "gaten"):
        d.label(MET2, name if name == "bias" else f"xctle_{name}", min(nets[name]) + 0.2, CHANNEL[name])
    tails = ctle["tails"]
    for net in ("sourcep", "sourcen"):
        d.label(MET2, f"xctle_{net}", tails.bus[net][0] + 0.2, tails.bus[net][2])


# PLOT

SHOWN = [(NWELL, "#f2e6a0"), (DIFF, "#3a9a3a"), (POLY, "#c83c3c"), (MET1, "#3c64c8"), (MET2, "#c850a0"),
         (MET3, "#40b0b0"), (CAPM, "#e09020"), (MET4, "#808000")]


def plot(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(8, 8 * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)
    for layer, colour in SHOWN:
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"eq, {x1 - x0:.1f} x {y1 - y0:.1f} um = {(x1 - x0) * (y1 - y0):.0f} um2 (layout/eq.py)",
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="Draws the equaliser cell eq")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "eq.gds"))
    parser.add_argument("--plot", help="also write a PNG of the layout here")
    args = parser.parse_args()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    cell = build().cell
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(args.out)
    if args.plot:
        plot(cell, args.plot)


if __name__ == "__main__":
    main()
