"""LNA core layout (aeg_lna_core) for sky130A, written with gdstk."""

import argparse
from pathlib import Path

import gdstk

NWELL, DNWELL = (64, 20), (64, 18)
DIFF, TAP, POLY, LICON, NPC = (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, LVTN, HVI = (89, 44), (93, 44), (94, 20), (125, 44), (75, 20)
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
METALS = [LI, M1, M2, M3, M4]
CUTS = {(LI, M1): MCON, (M1, M2): VIA1, (M2, M3): VIA2, (M3, M4): VIA3}

# cut size, lower and upper metal pad around one cut
CUT_SIZE = {MCON: 0.17, VIA1: 0.15, VIA2: 0.2, VIA3: 0.2}
PAD = {(MCON, LI): 0.33, (MCON, M1): 0.29, (VIA1, M1): 0.32, (VIA1, M2): 0.32,
       (VIA2, M2): 0.37, (VIA2, M3): 0.5, (VIA3, M3): 0.5, (VIA3, M4): 0.5}

SD = 0.29            # source/drain strip between gates
STRAP = 0.32         # metal1 strap over a contact column
BUS = 0.4            # metal2 bus and metal3 trunk width
PITCH = 0.8          # bus and trunk pitch


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def cut_square(cell, cut, x, y):
    half = CUT_SIZE[cut] / 2
    box(cell, cut, x - half, y - half, x + half, y + half)


def stack(cell, x, y, low, high):
    """Contacts from metal low up to metal high, centred on (x, y)."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut = CUTS[(lower, upper)]
        cut_square(cell, cut, x, y)
        for metal in (lower, upper):
            half = PAD[(cut, metal)] / 2
            box(cell, metal, x - half, y - half, x + half, y + half)


def contact_column(cell, x, y0, y1, bottom, pad=0.06):
    """Licons on a diffusion or tap strip from y0 to y1, with local interconnect and metal1 over them."""
    span = y1 - y0 - 2 * pad
    count = max(1, int((span - 0.17) / 0.34 + 1e-9) + 1)
    start = y0 + (y1 - y0 - (0.17 + (count - 1) * 0.34)) / 2
    for index in range(count):
        box(cell, LICON, x - 0.085, start + index * 0.34, x + 0.085, start + index * 0.34 + 0.17)
    li_bottom, li_top = start - 0.08, start + (count - 1) * 0.34 + 0.25
    box(cell, LI, x - 0.085, li_bottom, x + 0.085, li_top)
    mcount = max(1, int((li_top - li_bottom - 0.17) / 0.36 + 1e-9) + 1)
    mstart = (li_bottom + li_top) / 2 - (0.17 + (mcount - 1) * 0.36) / 2
    for index in range(mcount):
        box(cell, MCON, x - 0.085, mstart + index * 0.36, x + 0.085, mstart + index * 0.36 + 0.17)
    top = mstart + (mcount - 1) * 0.36 + 0.17 + 0.06
    box(cell, M1, x - STRAP / 2, min(bottom, mstart - 0.06), x + STRAP / 2, top)


def gate_contact(cell, x, y, up_to):
    """Poly licon at (x, y) (its lower edge) with local interconnect, mcon and a metal1 strap up to up_to."""
    box(cell, LICON, x - 0.085, y, x + 0.085, y + 0.17)
    box(cell, LI, x - 0.095, y - 0.08, x + 0.095, y + 0.25)
    box(cell, MCON, x - 0.085, y, x + 0.085, y + 0.17)
    box(cell, M1, x - STRAP / 2, y - 0.06, x + STRAP / 2, up_to)


class Row:
    """One row of transistors: groups of fingers on shared diffusion, with taps.

    Source/drain straps go down to metal2 buses below the row, gate straps up to buses above it.
    A tap column stands at each end and between groups, joined by a tap strip under the row.
    """

    def __init__(self, name, kind, groups, tap, gate_order=None):
        self.name, self.kind, self.groups, self.tap = name, kind, groups, tap
        self.columns, self.gates, self.taps = [], [], []
        x = 0.0
        for group in groups:
            self.taps.append(x)
            x += 0.41 + 0.27
            w, l = group["w"], group["l"]
            group["x"] = x
            for index, net in enumerate(group["cols"]):
                self.columns.append((x + SD / 2 + index * (l + SD), net, w))
                if index < len(group["gates"]):
                    self.gates.append((x + SD + index * (l + SD) + l / 2, group["gates"][index], w, l))
            group["width"] = len(group["gates"]) * l + len(group["cols"]) * SD
            x += group["width"] + 0.27
        self.taps.append(x)
        self.width = x + 0.41
        self.height = max(group["w"] for group in groups)
        self.strip = -0.27 - 0.41
        self.gate_nets = gate_order or list(dict.fromkeys(net for _, net, _, _ in self.gates))
        self.sd_nets = list(dict.fromkeys([net for _, net, _ in self.columns] + [tap]))
        self.gate_y = {net: self.height + 0.95 + index * PITCH for index, net in enumerate(self.gate_nets)}
        self.sd_y = {net: self.strip - 0.75 - index * PITCH for index, net in enumerate(self.sd_nets)}
        self.top = self.height + 0.95 + (len(self.gate_nets) - 1) * PITCH + BUS / 2
        self.bottom = self.strip - 0.75 - (len(self.sd_nets) - 1) * PITCH - BUS / 2

    def draw(self, cell, ox, oy):
        """Draw at (ox, oy), the lower left corner of the row's first tap; returns {net: [bus y]}."""
        p = self.kind.startswith("p")
        implant, tap_implant = (PSDM, NSDM) if p else (NSDM, PSDM)
        for group in self.groups:
            x, w, l = ox + group["x"], group["w"], group["l"]
            box(cell, DIFF, x, oy, x + group["width"], oy + w)
            box(cell, implant, x - 0.135, oy - 0.135, x + group["width"] + 0.135, oy + w + 0.135)
            for index in range(len(group["gates"])):
                gx = x + SD + index * (l + SD)
                box(cell, POLY, gx, oy - 0.13, gx + l, oy + w + 0.55)
            box(cell, NPC, x, oy + w + 0.2, x + group["width"], oy + w + 0.57)
            if self.kind == "plvt":
                box(cell, LVTN, x - 0.18, oy - 0.18, x + group["width"] + 0.18, oy + w + 0.18)
        for cx, net, w in self.columns:
            contact_column(cell, ox + cx, oy, oy + w, oy + self.sd_y[net] - BUS / 2)
            via_on_bus(cell, ox + cx, oy + self.sd_y[net])
        for gx, net, w, l in self.gates:
            gate_contact(cell, ox + gx, oy + w + 0.3, oy + self.gate_y[net] + BUS / 2)
            via_on_bus(cell, ox + gx, oy + self.gate_y[net])
        box(cell, TAP, ox, oy + self.strip, ox + self.width, oy + self.strip + 0.41)
        box(cell, tap_implant, ox - 0.135, oy + self.strip - 0.135, ox + self.width + 0.135, oy - 0.135)
        row_contacts(cell, ox + 0.41, ox + self.width - 0.41, oy + self.strip, oy + self.strip + 0.41, metal=False)
        for tx in self.taps:
            box(cell, TAP, ox + tx, oy + self.strip, ox + tx + 0.41, oy + self.height)
            box(cell, tap_implant, ox + tx - 0.135, oy - 0.135, ox + tx + 0.545, oy + self.height + 0.135)
            contact_column(cell, ox + tx + 0.205, oy, oy + self.height, oy + self.sd_y[self.tap] - BUS / 2, pad=0.12)
            via_on_bus(cell, ox + tx + 0.205, oy + self.sd_y[self.tap])
        buses = {}
        for net, y in list(self.sd_y.items()) + list(self.gate_y.items()):
            buses.setdefault(net, []).append(oy + y)
        return buses

    def well(self, ox, oy, margin=0.35):
        return (ox - margin, oy + self.strip - margin, ox + self.width + margin, oy + self.height + margin)


def via_on_bus(cell, x, y):
    cut_square(cell, VIA1, x, y)
    box(cell, M1, x - STRAP / 2, y - 0.16, x + STRAP / 2, y + 0.16)


def ota_rows():
    """The op-amp's rows from top to bottom: (row, well net or None)."""
    unit = [net for pair in zip(["vdd"] * 5, ["tail"] * 4 + ["amp"]) for net in pair] + ["vdd"]
    tail = Row("tail", "p", [dict(w=2, l=4, cols=unit, gates=["vbp"] * 10)], tap="vdd")
    cascode = Row("cascode", "p", [dict(w=5, l=0.5, cols=["tail", "cs"] * 8 + ["tail"], gates=["vbp"] * 16)], tap="vdd")

    def pair_row(first, second):
        cols, gates = ["cs"], ["cs"]
        drains = {"inp": "dp", "inn": "dn"}
        cols.append("cs")
        for _ in range(10):
            for gate in (first, first, second, second):
                gates.append(gate)
                cols.append(drains[gate] if cols[-1] == "cs" else "cs")
        gates.append("cs")
        cols.append("cs")
        return dict(w=7.5, l=0.5, cols=cols, gates=gates)

    # inn's gate bus lies between the cs and inp buses in both rows, so it sees neither vdd nor open field
    pair_top = Row("pair_top", "p", [pair_row("inp", "inn")], tap="cs", gate_order=["cs", "inn", "inp"])
    pair_bottom = Row("pair_bottom", "p", [pair_row("inn", "inp")], tap="cs")
    lvt_p = dict(w=15, l=6, cols=["first", "dp", "first"], gates=["vref", "vref"])
    lvt_n = dict(w=15, l=6, cols=["mirror", "dn", "mirror"], gates=["vref", "vref"])
    folded = Row("folded", "plvt", [dict(lvt_p), dict(lvt_n), dict(lvt_n), dict(lvt_p)], tap="cs")
    nc_p = dict(w=15, l=1, cols=["first", "sp", "first"], gates=["vcasn", "vcasn"])
    nc_n = dict(w=15, l=1, cols=["mirror", "sn", "mirror"], gates=["vcasn", "vcasn"])
    second = dict(w=5, l=1, cols=["amp", "vss"], gates=["first"])
    ncascode = Row("ncascode", "n", [dict(nc_p), dict(nc_n), dict(nc_n), dict(nc_p), second], tap="vss")
    p_first = ["sp", "sp1", "vss", "sn1", "sn"]
    n_first = ["sn", "sn1", "vss", "sp1", "sp"]
    mirrors = [Row(f"mirror{index}", "n", [dict(w=7.5, l=20, cols=cols, gates=["mirror"] * 4)], tap="vss")
               for index, cols in enumerate([p_first, n_first, n_first, p_first])]
    return [(tail, "vdd"), (cascode, "vdd"), (pair_top, "cs"), (pair_bottom, "cs"), (folded, "cs"), (ncascode, None)] + \
        [(row, None) for row in mirrors]


def row_contacts(cell, x0, x1, y0, y1, metal=True):
    """Licons along a horizontal tap strip, with local interconnect and metal1 over them."""
    count = max(1, int((x1 - x0 - 0.24 - 0.17) / 0.34 + 1e-9) + 1)
    start = (x0 + x1) / 2 - (0.17 + (count - 1) * 0.34) / 2
    yc = (y0 + y1) / 2
    for index in range(count):
        box(cell, LICON, start + index * 0.34, yc - 0.085, start + index * 0.34 + 0.17, yc + 0.085)
    box(cell, LI, start - 0.08, yc - 0.085, start + (count - 1) * 0.34 + 0.25, yc + 0.085)
    if not metal:
        return
    mcount = max(1, int((count - 1) * 0.34 / 0.36 + 1e-9) + 1)
    mstart = (x0 + x1) / 2 - (0.17 + (mcount - 1) * 0.36) / 2
    for index in range(mcount):
        box(cell, MCON, mstart + index * 0.36, yc - 0.085, mstart + index * 0.36 + 0.17, yc + 0.085)
    box(cell, M1, mstart - 0.06, yc - 0.145, mstart + (mcount - 1) * 0.36 + 0.23, yc + 0.145)


# MIM unit array: C1 units on the pad, C2 at the top edge inside its own ring of dummies, all on vref
UNIT = 4.3
GAP = 1.9
CAP_PITCH = UNIT + GAP
INNER_COLS, INNER_ROWS = 11, 19
EXIT_ROW = 16          # the op-amp input leaves the ring above this row
C2_AT = (6, INNER_ROWS)
C2_DUMMIES = [(-2, 0), (-1, 0), (1, 0), (2, 0), (-1, -1), (0, -1), (1, -1), (0, -2)]


def unit_roles():
    cols, rows = INNER_COLS + 2, INNER_ROWS + 2
    roles = {}
    for i in range(cols):
        for j in range(rows):
            if i in (0, cols - 1) or j in (0, rows - 1) or (i - C2_AT[0], j - C2_AT[1]) in C2_DUMMIES:
                roles[i, j] = "dummy"
            elif (i, j) == C2_AT:
                roles[i, j] = "c2"
            else:
                roles[i, j] = "c1"
    return roles


def via3_grid(cell, x, y, size, pitch):
    count = int((size - 0.8 - 0.2) / pitch + 1e-9) + 1
    start = (size - (0.2 + (count - 1) * pitch)) / 2
    for a in range(count):
        for b in range(count):
            cut_square(cell, VIA3, x + start + a * pitch + 0.1, y + start + b * pitch + 0.1)


def cap_array(cell, ax, ay):
    """Units from (ax, ay), the lower left capm corner. Returns the exit and the pad and out drops."""
    roles = unit_roles()
    cols, rows = INNER_COLS + 2, INNER_ROWS + 2
    at = {key: (ax + key[0] * CAP_PITCH, ay + key[1] * CAP_PITCH) for key in roles}

    # The bottom plates join down the columns and across two rows. The top plates are a metal4 mesh:
    # one line a row and one in every column gap. Magic sends a wire's fringe to the substrate unless
    # metal of the same level lies beside it, so every input line has a neighbour, and the dummy ring's
    # metal4 is closed around the mesh.
    pad_rows = (2, rows - 3)
    for key, role in roles.items():
        x, y = at[key]
        box(cell, CAPM, x, y, x + UNIT, y + UNIT)
        box(cell, M3, x - 0.14, y - 0.14, x + UNIT + 0.14, y + UNIT + 0.14)
        right, above = roles.get((key[0] + 1, key[1])), roles.get((key[0], key[1] + 1))
        if role == "c1":
            if above == "c1":
                box(cell, M3, x - 0.14, y + UNIT, x + UNIT + 0.14, y + CAP_PITCH)
            if right == "c1" and key[1] in pad_rows:
                box(cell, M3, x + UNIT, y - 0.14, x + CAP_PITCH, y + UNIT + 0.14)
        if role in ("c1", "c2"):
            # Magic counts metal4 over the bottom plate as wiring capacitance on top of the MIM's own,
            # so the top plates are reached by narrow lines rather than a plane.
            cx, cy = x + UNIT / 2, y + UNIT / 2
            for dx in (-0.3, 0.3):
                cut_square(cell, VIA3, cx + dx, cy)
            reach = x + UNIT + GAP / 2 + 0.17 if role == "c1" else cx + 0.55
            box(cell, M4, x - GAP / 2 - 0.17, cy - 0.17, reach, cy + 0.17)
        if role == "c2":
            box(cell, M3, x + UNIT, y + UNIT - 1.1, x + UNIT + 0.44, y + UNIT - 0.5)
            cut_square(cell, VIA2, x + UNIT + 0.25, y + UNIT - 0.8)
            box(cell, M2, x + UNIT + 0.065, y + UNIT - 0.8 - 0.185, x + UNIT + 0.435, y + UNIT - 0.8 + 0.185)
            out_drop = (x + UNIT + 0.25, y + UNIT - 0.8)
        if role == "dummy":
            # both plates on vref, through a strip above the capm down to the shield
            box(cell, M3, x + 0.5, y + UNIT, x + UNIT - 0.5, y + UNIT + 0.45)
            box(cell, M4, x, y, x + UNIT, y + UNIT + 0.41)
            via3_grid(cell, x, y, UNIT, 0.85)
            cut_square(cell, VIA3, x + 1.0, y + UNIT + 0.24)
            cut_square(cell, VIA2, x + UNIT - 1.0, y + UNIT + 0.24)
            stack(cell, x + UNIT - 1.0, y + UNIT + 0.24, LI, M2)
            box(cell, M2, x + UNIT - 1.185, y + UNIT + 0.055, x + UNIT - 0.815, y + UNIT + 0.425)
            ring_column = key[0] in (0, cols - 1)
            if ring_column and key[1] < rows - 1 and not (key[0] == cols - 1 and key[1] == EXIT_ROW):
                box(cell, M4, x, y + UNIT + 0.41, x + UNIT, y + CAP_PITCH)
            if key[1] in (0, rows - 1) and key[0] < cols - 1:
                box(cell, M4, x + UNIT, y, x + CAP_PITCH, y + UNIT + 0.41)

    # input lines in the column gaps; the one right of C2 stops short of out's drop
    bottom = at[(1, 1)][1] + UNIT / 2 - 0.17
    for column in range(cols - 1):
        gx = at[(column, 0)][0] + UNIT + GAP / 2
        last = C2_AT[1] - 2 if column == C2_AT[0] else rows - 2
        box(cell, M4, gx - 0.17, bottom, gx + 0.17, at[(1, last)][1] + UNIT / 2 + 0.17)

    # the input leaves through the ring from the last gap line
    sx, sy = at[(cols - 2, EXIT_ROW)]
    exit_x, exit_y = sx + UNIT + GAP / 2, sy + UNIT + (0.41 + GAP) / 2
    box(cell, M4, exit_x - 0.17, exit_y - 0.2, exit_x + 0.17, exit_y + 0.2)

    # pad drop from a bridge between two C1 units near the bottom
    px, py = at[(3, 1)]
    pad_drop = (px + UNIT / 2, py + UNIT + GAP / 2)
    cut_square(cell, VIA2, *pad_drop)
    box(cell, M2, pad_drop[0] - 0.185, pad_drop[1] - 0.185, pad_drop[0] + 0.185, pad_drop[1] + 0.185)
    return dict(exit=(exit_x, exit_y), pad=pad_drop, out=out_drop, right=ax + (cols - 1) * CAP_PITCH + UNIT)


def compensation(cell, cx, cy, size=56.0):
    """Cc from (cx, cy), its top plate reached by metal4 lines: returns the x of its via strip."""
    box(cell, CAPM, cx, cy, cx + size, cy + size)
    box(cell, M3, cx - 0.14, cy - 0.14, cx + size + 0.14, cy + size + 0.14)
    box(cell, M3, cx - 0.74, cy - 0.14, cx - 0.14, cy + size + 0.14)
    via3_grid(cell, cx, cy, size, 2.0)
    for row in range(28):
        y = cy + 1.0 + row * 2.0
        box(cell, M4, cx + 0.83, y - 0.17, cx + size - 0.83, y + 0.17)
    box(cell, M4, cx + 0.83, cy + 0.83, cx + 1.17, cy + size - 0.83)
    return cx - 0.44


# replica array: XCR's units on one vref plate with an inp plane over them
REPLICA_PITCH = 5.5


def replica_array(cell, units):
    """Units at the given lower left corners: the vref plate and the inp plane are their cells joined."""
    margin = (REPLICA_PITCH - UNIT) / 2
    for x, y in units:
        box(cell, CAPM, x, y, x + UNIT, y + UNIT)
        # the plate reaches 1 um past the plane, for the plane's edge fringe
        box(cell, M3, x - margin - 1.0, y - margin - 1.0, x + UNIT + margin + 1.0, y + UNIT + margin + 1.0)
        box(cell, M4, x - margin, y - margin, x + UNIT + margin, y + UNIT + margin)
        via3_grid(cell, x, y, UNIT, 0.85)


# diode string: one floating n-well a node, in a row
WELL_PITCH = 2.2
REPLICA_STEP = 4.4
REPLICA_ROUTE = 11.15
REPLICA_X, REPLICA_Y = 52.0, -45.0


def string(cell, x0, y0, nodes=11):
    """Node k's well at x0 - k WELL_PITCH, so the op-amp input (node 0) is on the right. Returns label points."""

    def b(layer, a, c, d, e):
        box(cell, layer, x0 - a, y0 + c, x0 - d, y0 + e)

    def diode(c, bottom):
        y = 0.0 if bottom else 1.68
        b(DIFF, c, y, c + 0.42, y + 0.73)
        b(PSDM, c - 0.135, y - 0.135, c + 0.555, y + 0.865)
        gy = y + 0.29
        if bottom:
            b(POLY, c - 0.485, gy, c + 0.55, gy + 0.15)
            b(POLY, c - 0.485, gy - 0.06, c - 0.155, gy + 0.21)
            head = (c - 0.405, c - 0.235)
            b(NPC, c - 0.505, gy - 0.11, c - 0.135, gy + 0.26)
            b(LI, c - 0.485, gy - 0.01, c + 0.295, gy + 0.16)
        else:
            b(POLY, c - 0.13, gy, c + 0.905, gy + 0.15)
            b(POLY, c + 0.575, gy - 0.06, c + 0.905, gy + 0.21)
            head = (c + 0.655, c + 0.825)
            b(NPC, c + 0.555, gy - 0.11, c + 0.925, gy + 0.26)
            b(LI, c + 0.125, gy - 0.01, c + 0.905, gy + 0.16)
        b(LICON, head[0], gy - 0.01, head[1], gy + 0.16)
        b(MCON, head[0], gy - 0.01, head[1], gy + 0.16)
        b(M1, head[0] - 0.06, gy - 0.04, head[1] + 0.06, gy + 0.19)
        for sy in (y + 0.06, y + 0.50):
            b(LICON, c + 0.125, sy, c + 0.295, sy + 0.17)
        b(LI, c + 0.125, y - 0.02, c + 0.295, y + 0.75)

    points = {}
    for k in range(nodes):
        c = k * WELL_PITCH
        bottom_y = -0.18 if k > 0 else 0.82
        top_y = 2.59 if k < nodes - 1 else 1.59
        b(NWELL, c - 0.21, bottom_y, c + 0.63, top_y)
        if k > 0:
            diode(c, True)
        if k < nodes - 1:
            diode(c, False)
        b(TAP, c, 1.0, c + 0.42, 1.41)
        b(NSDM, c - 0.135, 0.865, c + 0.555, 1.545)
        b(LICON, c + 0.125, 1.12, c + 0.295, 1.29)
        b(LI, c + 0.125, 1.04, c + 0.295, 1.37)
        b(MCON, c + 0.125, 1.12, c + 0.295, 1.29)
        # node k: top diode of well k-1, tap k and bottom diode of well k+1
        low = 0.25 if k < nodes - 1 else 1.09
        high = 2.16 if k > 0 else 1.32
        b(M1, c + 0.065, low, c + 0.355, high)
        if k < nodes - 1:
            b(M1, c + 0.065, 0.25, c + WELL_PITCH - 0.175, 0.48)
        if k > 0:
            b(M1, c - WELL_PITCH + 0.595, 1.93, c + 0.355, 2.16)
        points[k] = (x0 - c - 0.21, y0 + 1.2)

    # vref between the wells: local interconnect under the jumpers, tied to the vref lines above and
    # below the string, and a metal1 stub between the jumpers
    for k in range(nodes - 1):
        c = k * WELL_PITCH
        b(LI, c + 1.075, -0.45, c + 1.545, 2.86)
        b(M1, c + 0.91, 0.62, c + 1.71, 1.79)
        for y in (-0.385, 1.12, 2.625):
            b(MCON, c + 1.225, y, c + 1.395, y + 0.17)
    return points


# settle switch: thick-oxide nfet in a p-well over deep n-well
def switch(cell, sx, sy):
    """Deep n-well from (sx, sy). Returns the terminals' points and the deep n-well and p-well boxes."""
    dw, dh = 6.7, 5.3
    box(cell, DNWELL, sx, sy, sx + dw, sy + dh)
    ring = gdstk.boolean(gdstk.rectangle((sx - 0.5, sy - 0.5), (sx + dw + 0.5, sy + dh + 0.5)),
                         gdstk.rectangle((sx + 1.1, sy + 1.1), (sx + dw - 1.1, sy + dh - 1.1)), "not")
    for polygon in ring:
        cell.add(gdstk.Polygon(polygon.points, layer=NWELL[0], datatype=NWELL[1]))
    # the ring's tap is on top, so the shield can pass under the ring's lower side
    box(cell, TAP, sx + 0.5, sy + dh - 0.31, sx + dw - 0.5, sy + dh + 0.1)
    box(cell, NSDM, sx + 0.365, sy + dh - 0.445, sx + dw - 0.365, sy + dh + 0.235)
    row_contacts(cell, sx + 0.5, sx + dw - 0.5, sy + dh - 0.31, sy + dh + 0.1)
    ix, iy = sx + 1.85, sy + 1.85
    box(cell, HVI, ix, iy, ix + 3.0, iy + 1.6)
    dx, dy = ix + 0.3, iy + 0.3
    box(cell, DIFF, dx, dy, dx + 1.58, dy + 0.42)
    box(cell, NSDM, dx - 0.135, dy - 0.135, dx + 1.58 + 0.135, dy + 0.42 + 0.135)
    box(cell, POLY, dx + 0.29, dy - 0.2, dx + 1.29, dy + 0.42 + 0.55)
    box(cell, NPC, dx + 0.29, dy + 0.42 + 0.2, dx + 1.29, dy + 0.42 + 0.57)
    gate_x = dx + 0.79
    gate_contact(cell, gate_x, dy + 0.42 + 0.3, dy + 0.42 + 0.6)
    contact_column(cell, dx + 0.145, dy, dy + 0.42, dy)
    contact_column(cell, dx + 1.435, dy, dy + 0.42, dy)
    tx = dx + 1.58 + 0.4
    box(cell, TAP, tx, dy, tx + 0.41, dy + 0.42)
    box(cell, PSDM, tx - 0.135, dy - 0.135, tx + 0.41 + 0.135, dy + 0.42 + 0.135)
    contact_column(cell, tx + 0.205, dy, dy + 0.42, dy, pad=0.12)
    opening = (dw - 2.2, dh - 2.2)
    return dict(source=(dx + 0.145, dy + 0.21), drain=(dx + 1.435, dy + 0.21), gate=(gate_x, dy + 0.42 + 0.45),
                body=(tx + 0.205, dy + 0.21), ring=(sx + dw / 2, sy + dh - 0.105), ring_right=sx + dw - 0.5,
                dnwell=(dw, dh), pwell=opening)


TRUNKS = ["inn", "vref", "inp", "cs", "dp", "dn", "vbp", "tail", "vdd", "first", "mirror", "vcasn", "sp", "sn", "sp1", "sn1", "amp", "vss"]
PORT_TRUNKS = ["inn", "vref", "inp", "vbp", "vdd", "vcasn", "amp", "vss"]


def trunk_x(net):
    return 0.6 + TRUNKS.index(net) * PITCH


def build():
    library = gdstk.Library("aeg_lna_core", unit=1e-6, precision=5e-9)
    top = library.new_cell("aeg_lna_core")
    reach = {net: [] for net in TRUNKS}

    # op-amp rows right of the trunk channel, from the top down
    rows_x = trunk_x(TRUNKS[-1]) + 1.4
    rows = ota_rows()
    placed, cursor = [], 0.0
    for row, well in rows:
        oy = cursor - row.top
        placed.append((row, well, oy))
        cursor = oy + row.bottom - 0.8
    # Cc lies over the load mirror, its bottom plate dropping onto the mirror rows' sp buses
    mirror_bottom = min(oy + row.bottom for row, _, oy in placed)
    cc_x, cc_y = rows_x + 2.0, mirror_bottom + 0.5
    wells = {}
    for row, well, oy in placed:
        buses = row.draw(top, rows_x, oy)
        if row.name == "pair_top":
            inp_bus = (rows_x + row.width + 0.2, buses["inp"][0])
        if row.name == "tail":
            vdd_bus = (rows_x + row.width + 0.2, buses["vdd"][0])
        for net, levels in buses.items():
            for y in levels:
                right = rows_x + row.width + 0.2
                if row.name.startswith("mirror") and net == "sp":
                    cut_square(top, VIA2, cc_x - 0.44, y)
                box(top, M2, trunk_x(net) - 0.3, y - BUS / 2, right, y + BUS / 2)
                cut_square(top, VIA2, trunk_x(net), y)
                reach[net].append(y)
        if well:
            x0, y0, x1, y1 = row.well(rows_x, oy)
            if row.name == "pair_top":
                # the pair's well reaches past the gate buses, under the input's gate contacts and bus
                y1 = oy + row.top + 1.0
            old = wells.get(well, (x0, y0, x1, y1))
            wells[well] = (min(x0, old[0]), min(y0, old[1]), max(x1, old[2]), max(y1, old[3]))
    for x0, y0, x1, y1 in wells.values():
        box(top, NWELL, x0, y0, x1, y1)

    # vref line between the upper pair's inp bus and the cascode row's vdd bus
    pair_top_y = next(oy + row.top for row, _, oy in placed if row.name == "pair_top")
    guard_y = pair_top_y + 0.4
    box(top, M2, trunk_x("vref") - 0.2, guard_y - 0.15, inp_bus[0], guard_y + 0.15)
    cut_square(top, VIA2, trunk_x("vref"), guard_y)

    # compensation capacitor, its top plate to the op-amp output
    amp_y = cc_y + 1.0
    compensation(top, cc_x, cc_y)
    box(top, M4, trunk_x("amp") - 0.25, amp_y - 0.2, cc_x + 1.0, amp_y + 0.2)
    cut_square(top, VIA3, trunk_x("amp"), amp_y)
    reach["amp"].append(amp_y)

    # C1 and C2 array left of the channel, over the vref shield
    array_right = -2.5
    ax = array_right - (INNER_COLS + 1) * CAP_PITCH - UNIT
    ay = -((INNER_ROWS + 1) * CAP_PITCH + UNIT)
    caps = cap_array(top, ax, ay)
    exit_x, exit_y = caps["exit"]
    box(top, M4, exit_x - 0.17, exit_y - 0.2, trunk_x("inn") + 0.25, exit_y + 0.2)
    cut_square(top, VIA3, trunk_x("inn"), exit_y)
    reach["inn"].append(exit_y)

    # vref lines beside the input's exit and trunk, tied to the ring's metal4
    guards = (trunk_x("inn") - PITCH, trunk_x("vref"))
    for y in (exit_y - 0.8, exit_y + 0.8):
        box(top, M4, caps["right"] - 0.5, y - 0.2, guards[1] + 0.4, y + 0.2)
        for x in guards:
            stack(top, x, y, M3, M4)

    # vref shield on local interconnect, under the array and the input's route to the op-amp
    box(top, LI, ax - 1.0, ay - 3.6, array_right + 1.0, 1.0)
    box(top, LI, array_right, exit_y - 1.0, trunk_x("inn") + 0.6, exit_y + 1.0)
    box(top, LI, -6.5, 0.0, 0.3, 6.3)
    box(top, LI, array_right + 1.0, 0.0, 5.5, 4.2)

    # pad terminal below the ring
    px, py = caps["pad"]
    box(top, M2, px - 0.185, ay - 2.2, px + 0.185, py + 0.185)
    cut_square(top, VIA2, px, ay - 1.95)
    box(top, M3, px - 1.0, ay - 2.5, px + 1.0, ay - 1.45)
    label(top, M3, "pad", px, ay - 1.95)

    # diode string above the array, the op-amp input end on the right, the switch beside it
    string_x, string_y = -7.0, 3.6
    nodes = string(top, string_x, string_y)
    for k in range(1, 10):
        label(top, M1, f"n{k}", *nodes[k])
    sw = switch(top, -1.5, string_y - 1.16)
    label(top, M1, "on", *sw["gate"])

    # inn: the string's first node and the switch source, on metal1 into the trunk
    sx, sy = sw["source"]
    box(top, M1, string_x - 0.355, sy - 0.115, sx, sy + 0.115)
    via_on_bus(top, sx, sy)
    box(top, M2, trunk_x("inn") - 0.2, sy - 0.2, sx + 0.16, sy + 0.2)
    cut_square(top, VIA2, trunk_x("inn"), sy)
    reach["inn"].append(sy)
    for y in (sy - 1.0, sy + 1.0):
        box(top, M1, string_x + 0.3, y - 0.15, -0.3, y + 0.15)
        for x in (string_x + 0.6, -3.5, -0.6):
            stack(top, x, y, LI, M1)

    # out: C2's bottom plate, the string's last node and the switch drain, along the array's top
    ox, oy = caps["out"]
    out_y = 1.7
    end = string_x - 10 * WELL_PITCH
    box(top, M1, end - 1.06, string_y + 1.09, end - 0.065, string_y + 1.32)
    via_on_bus(top, end - 0.9, string_y + 1.2)
    box(top, M2, end - 1.1, out_y - 0.2, end - 0.7, string_y + 1.4)
    box(top, M2, ox - 0.185, oy, ox + 0.185, out_y + 0.2)
    dx, dy = sw["drain"]
    via_on_bus(top, dx, dy)
    box(top, M2, dx - 0.2, out_y - 0.2, dx + 0.2, dy + 0.2)
    box(top, M2, ox - 0.185, out_y - 0.2, dx + 0.2, out_y + 0.2)
    label(top, M2, "out", ox, out_y)

    # vdd to the deep n-well's ring, vref from the p-well tap down to the shield
    ring_y = sw["ring"][1]
    box(top, M1, sw["ring"][0], ring_y - 0.145, trunk_x("vdd") + 0.25, ring_y + 0.145)
    stack(top, trunk_x("vdd"), ring_y, M1, M3)
    reach["vdd"].append(ring_y)
    bx, by = sw["body"]
    stack(top, bx, by, M1, M3)
    box(top, M3, bx - 0.2, 0.8, bx + 0.2, REPLICA_ROUTE - 0.8)
    stack(top, bx, 0.8, LI, M3)
    label(top, M3, "vref", bx, 2.0)

    # replica string above the main one
    replica_y = string_y + REPLICA_STEP
    replica_nodes = string(top, string_x, replica_y)
    label(top, M1, "replica", *replica_nodes[0])
    for k in range(1, 10):
        label(top, M1, f"r{k}", *replica_nodes[k])
    box(top, M1, end - 1.3, replica_y + 1.09, end - 0.065, replica_y + 1.32)

    # vref lines below, between and above the strings, joined at the out end
    for y0, y1 in ((string_y - 0.45, string_y - 0.15), (string_y + 2.56, replica_y - 0.15), (replica_y + 2.56, replica_y + 2.86)):
        box(top, M1, end - 1.6, y0, string_x - 0.2, y1)
    box(top, M1, end - 1.6, string_y - 0.45, end - 1.3, replica_y + 2.86)
    box(top, M1, string_x - 0.2, string_y - 0.45, -5.8, string_y - 0.15)
    stack(top, -6.0, string_y - 0.3, LI, M1)

    # XCX beside the replica's end, its bottom plate on the replica node
    xcx_x, xcx_y = -5.8, REPLICA_ROUTE - UNIT / 2
    box(top, CAPM, xcx_x, xcx_y, xcx_x + UNIT, xcx_y + UNIT)
    box(top, M3, xcx_x - 0.8, replica_y + 0.86, xcx_x + UNIT + 0.14, xcx_y + UNIT + 0.14)
    for dx in (-0.3, 0.3):
        cut_square(top, VIA3, xcx_x + UNIT / 2 + dx, REPLICA_ROUTE)
    box(top, M1, string_x - 0.355, replica_y + 1.085, -6.14, replica_y + 1.315)
    stack(top, -6.3, replica_y + 1.2, M1, M3)

    # XCR array right of the op-amp's upper rows, with the second switch among its units
    units = [(REPLICA_X + i * REPLICA_PITCH, REPLICA_Y + j * REPLICA_PITCH) for j in range(5) for i in range(8)]
    units += [(REPLICA_X + i * REPLICA_PITCH, REPLICA_Y + 5 * REPLICA_PITCH) for i in range(2, 8)]
    units += [(REPLICA_X + i * REPLICA_PITCH, REPLICA_Y + j * REPLICA_PITCH) for j in (6, 7) for i in range(4, 8)]
    units += [(REPLICA_X + i * REPLICA_PITCH, REPLICA_Y + 8 * REPLICA_PITCH) for i in range(2, 6)]
    replica_array(top, units)
    plate_top = REPLICA_Y + 8 * REPLICA_PITCH + UNIT + 0.6
    riser = REPLICA_X + 2 * REPLICA_PITCH

    # inp from the XCX top plate along the top, down into the array's plane, over a vref plate
    # the plate keeps 1.34 um from XCX's capm (capm.11)
    box(top, M3, 0.0, REPLICA_ROUTE - 1.15, riser + 1.4, REPLICA_ROUTE + 1.15)
    box(top, M3, riser - 1.0, plate_top - 0.6, riser + 1.4, REPLICA_ROUTE)
    box(top, M4, xcx_x + UNIT / 2 - 0.55, REPLICA_ROUTE - 0.2, riser + 0.4, REPLICA_ROUTE + 0.2)
    box(top, M4, riser, plate_top - 0.4, riser + 0.4, REPLICA_ROUTE + 0.2)
    box(top, M4, -0.6, REPLICA_ROUTE - 1.0, riser - 0.4, REPLICA_ROUTE - 0.6)
    box(top, M4, -0.6, REPLICA_ROUTE + 0.6, riser + 1.2, REPLICA_ROUTE + 1.0)
    box(top, M4, riser - 0.8, plate_top + 0.4, riser - 0.4, REPLICA_ROUTE - 0.6)
    box(top, M4, riser + 0.8, plate_top + 0.4, riser + 1.2, REPLICA_ROUTE + 1.0)
    for x in range(1, int(riser), 8):
        for y in (REPLICA_ROUTE - 0.8, REPLICA_ROUTE + 0.8):
            cut_square(top, VIA3, x, y)
    for y in (plate_top + 1.0, REPLICA_ROUTE - 2.0):
        for x in (riser - 0.6, riser + 1.0):
            cut_square(top, VIA3, x, y)

    # inp from the array's plane to the upper pair's inp bus
    px, py = inp_bus
    stack(top, px - 2.0, py, M2, M4)
    box(top, M4, px - 2.25, py - 0.2, REPLICA_X - 0.2, py + 0.2)
    box(top, M4, px + 0.2, REPLICA_Y + 4 * REPLICA_PITCH + UNIT, REPLICA_X - 0.2, py + 0.2)

    # second switch: inp to vref, ring to the tail row's vdd bus, gate to on
    swr = switch(top, REPLICA_X + 14.0, REPLICA_Y + 37.0)
    rx, ry = swr["source"]
    stack(top, rx, ry, M1, M4)
    box(top, M4, rx - 0.25, ry - 0.2, REPLICA_X + 4 * REPLICA_PITCH - 0.3, ry + 0.2)
    (dx, dy), (bx, by) = swr["drain"], swr["body"]
    box(top, M1, dx, dy - 0.115, bx, dy + 0.115)
    stack(top, bx, by, M1, M3)
    box(top, M3, bx - 0.2, by - 0.6, REPLICA_X + 4 * REPLICA_PITCH - 0.3, by + 0.6)
    ring_x, ring_y = REPLICA_X + 14.8, swr["ring"][1]
    via_on_bus(top, ring_x, ring_y)
    vx, vy = vdd_bus
    box(top, M2, vx - 0.4, vy - 0.2, vx + 0.85, vy + 0.2)
    box(top, M2, vx + 0.45, vy - 0.2, vx + 0.85, ring_y + 0.2)
    box(top, M2, vx + 0.45, ring_y - 0.2, ring_x + 0.2, ring_y + 0.2)
    gx, gy = sw["gate"]
    hx, hy = swr["gate"]
    on_y = REPLICA_ROUTE - 1.65
    via_on_bus(top, gx, gy)
    via_on_bus(top, hx, hy)
    box(top, M2, gx - 0.2, gy - 0.2, gx + 0.2, on_y + 0.2)
    box(top, M2, gx - 0.2, on_y - 0.2, hx + 0.2, on_y + 0.2)
    box(top, M2, hx - 0.2, hy - 0.2, hx + 0.2, on_y + 0.2)

    # trunks, with the shield under the op-amp input's part of the channel
    for net, levels in reach.items():
        if net and levels:
            x = trunk_x(net)
            box(top, M3, x - BUS / 2, min(levels) - 0.3, x + BUS / 2, max(levels) + 0.3)
            if net in PORT_TRUNKS:
                label(top, M3, net, x, (min(levels) + max(levels)) / 2)
    box(top, LI, array_right + 1.0, min(reach["inn"]) - 1.0, rows_x - 0.5, 1.3)
    for x in guards:
        box(top, M3, x - BUS / 2, min(reach["inn"]) - 1.0, x + BUS / 2, max(reach["inn"]) + 0.5)
    box(top, M3, guards[1] - BUS / 2, min(reach["vref"]) - 0.3, guards[1] + BUS / 2, min(reach["inn"]) - 1.0)
    return library, top, sw


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/aeg_lna_core.gds")
    args = parser.parse_args()
    library, top, sw = build()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"aeg_lna_core: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
