"""VGA core layout (aeg_vga_core) for sky130A, written with gdstk."""

import argparse
import os
from pathlib import Path

import gdstk

from lna_core import (BUS, CAPM, DIFF, DNWELL, LI, LICON, M1, M2, M3, M4, MCON, NPC, NSDM, NWELL, PITCH, POLY, PSDM,
                      TAP, VIA1, VIA2, VIA3, WELL_PITCH, Row, box, cut_square, label, row_contacts, stack, string,
                      via_on_bus)

KIT_GDS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

# C1' bank and C2' from one 2.1 um unit in a ring of dummies
UNIT = 2.1
CAP_PITCH = 3.6        # capm.2b: 1.2 um between bottom plates
COLUMNS, ROWS = 10, 10


def unit_roles():
    """Net of each unit's bottom plate, (column, row) from the lower left; the ring and spares are vref."""
    roles = {}
    for i in range(COLUMNS):
        for j in range(ROWS):
            roles[i, j] = "vref"
    for j in range(1, 9):
        for i in (1, 2, 3):
            roles[i, j] = "bot3"
        roles[4, j] = "bot2"
    for j in range(5, 9):
        roles[5, j] = "bot2"
    for j in range(1, 5):
        roles[5, j] = "bot1"
    roles[6, 4] = roles[7, 4] = "bot1"
    for j in range(1, 4):
        roles[6, j] = "bot0"
        roles[7, j] = "in"
    # C2' leaves through the two ring units above it, whose plates are both on out
    for i in (6, 7):
        for j in (7, 8, 9):
            roles[i, j] = "out"
    return roles


def in_ring(key):
    return key[0] in (0, COLUMNS - 1) or key[1] in (0, ROWS - 1)


def dummy_tie(cell, x, y, roles, key):
    """Both plates of a dummy on its net: a metal4 patch from a via3 in the capm to one beside it.

    Magic keeps a capm 1.34 um from metal3 of another net, so the outer via3 faces a unit on the same
    net, or else the array's edge.
    """
    net = roles[key]
    sides = (((-1, 0), (0.24, 0.24), (-0.48, 0)), ((1, 0), (UNIT - 0.24, 0.24), (0.48, 0)),
             ((0, -1), (0.24, 0.24), (0, -0.48)), ((0, 1), (0.24, UNIT - 0.24), (0, 0.48)))
    neighbours = [roles.get((key[0] + di, key[1] + dj)) for (di, dj), _, _ in sides]
    _, corner, outside = sides[neighbours.index(net) if net in neighbours else neighbours.index(None)]
    cx, cy = x + corner[0], y + corner[1]
    ox, oy = cx + outside[0], cy + outside[1]
    cut_square(cell, VIA3, cx, cy)
    cut_square(cell, VIA3, ox, oy)
    box(cell, M3, min(cx, ox) - 0.19, min(cy, oy) - 0.19, max(cx, ox) + 0.19, max(cy, oy) + 0.19)
    box(cell, M4, min(cx, ox) - 0.165, min(cy, oy) - 0.165, max(cx, ox) + 0.165, max(cy, oy) + 0.165)


def cap_array(cell, ax, ay):
    """Units from (ax, ay), the lower left capm corner. Returns the unit corners and the roles."""
    roles = unit_roles()
    at = {key: (ax + key[0] * CAP_PITCH, ay + key[1] * CAP_PITCH) for key in roles}
    for key, net in roles.items():
        x, y = at[key]
        box(cell, CAPM, x, y, x + UNIT, y + UNIT)
        box(cell, M3, x - 0.14, y - 0.14, x + UNIT + 0.14, y + UNIT + 0.14)

        # bottom plates: a strap to each neighbour on the same net, off the rows' metal4 lines
        if roles.get((key[0], key[1] + 1)) == net:
            box(cell, M3, x - 0.14, y + UNIT, x + UNIT + 0.14, y + CAP_PITCH)
        if roles.get((key[0] + 1, key[1])) == net:
            box(cell, M3, x + UNIT, y - 0.14, x + CAP_PITCH, y + 0.6)

        if net == "vref" or in_ring(key):
            dummy_tie(cell, x, y, roles, key)
        else:
            for dx in (-0.3, 0.3):
                cut_square(cell, VIA3, x + UNIT / 2 + dx, y + UNIT / 2)

    # top plates: a metal4 line through every unit of a row, and a spine in the gap between columns 3 and 4
    # Magic counts metal4 over a bottom plate as wiring capacitance, so every unit carries the same line.
    for j in range(1, 9):
        active = [i for i in range(1, 9) if roles[i, j] != "vref"]
        left, right = at[min(active), j][0] - 0.14, at[max(active), j][0] + UNIT + 0.14
        cy = at[1, j][1] + UNIT / 2
        box(cell, M4, left, cy - 0.17, right, cy + 0.17)
    spine = at[3, 1][0] + UNIT + (CAP_PITCH - UNIT) / 2
    box(cell, M4, spine - 0.17, at[1, 1][1] + UNIT / 2 - 0.17, spine + 0.17, at[1, 8][1] + UNIT / 2 + 0.17)
    return at, roles


# op-amp rows, as ota_rows() in lna_core.py with the VGA's sizes
def pair_group():
    """The input pair's fingers (w=5), units of two in the order ABBAABBA, a dummy at each end."""
    cols, gates = ["cs", "cs"], ["cs"]
    for unit in "ABBAABBA":
        gate, drain = ("vref", "dp") if unit == "A" else ("inn", "dn")
        gates += [gate, gate]
        cols += [drain, "cs"]
    return dict(w=5, l=0.5, cols=cols + ["cs"], gates=gates + ["cs"])


def ota_rows():
    tail = Row("tail", "p", [dict(w=2, l=4, cols=["vdd", "tail", "vdd", "amp", "vdd"], gates=["vbp"] * 4),
                             dict(w=2, l=0.5, cols=["tail", "cs"] * 5 + ["tail"], gates=["vbp"] * 10)], tap="vdd")
    folded = Row("folded", "plvt", [dict(w=7.5, l=6, cols=["first", "dp", "first"], gates=["vref"] * 2),
                                    dict(w=7.5, l=6, cols=["mirror", "dn", "mirror"], gates=["vref"] * 2)], tap="cs")
    pair = Row("pair", "p", [pair_group()], tap="cs", gate_order=["cs", "vref", "inn"])
    # the second stage's group before the mirror's, so that vss is the lowest bus
    ncascode = Row("ncascode", "n", [dict(w=5, l=1, cols=["first", "sp", "first", "sp"], gates=["vcasn"] * 3),
                                     dict(w=5, l=1, cols=["mirror", "sn", "mirror", "sn"], gates=["vcasn"] * 3),
                                     dict(w=5, l=1, cols=["amp", "vss"], gates=["first"]),
                                     dict(w=5, l=4, cols=["sp", "vss", "sn"], gates=["mirror"] * 2)], tap="vss")
    return tail, folded, pair, ncascode


# small contacts of the switches
def diff_contact(cell, x, y, metal=True):
    """Licon on diffusion centred at (x, y), with local interconnect, and an mcon and metal1 pad if asked."""
    box(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    if metal:
        box(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box(cell, M1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def poly_contact(cell, x, y):
    """Poly pad, licon, local interconnect, mcon and a metal1 pad for a via1, centred at (x, y)."""
    box(cell, POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    box(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    box(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, M1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via1_pad(cell, x, y):
    cut_square(cell, VIA1, x, y)
    box(cell, M1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, M2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


# transmission gates of one bit above its two inverters
GATE_Y = 3.51          # poly contacts, just above the vdd rail
P_DIFF = (3.83, 4.67)  # pfets, w=0.84, in the inverters' n-well
N_DIFF = (5.19, 5.61)  # nfets, w=0.42
WELL_TOP = 4.85
LINES = {"in": 5.95, "settle_on": 6.5, "vref": 7.05}


def tgate_pair(cell, xs, drop_y):
    """XTI and XTR of one bit from xs, the left edge of its first inverter; polys over the inverters' outputs.

    Poly 1 (g_b) and poly 2 (g_on) cross both rows: the pfets run in, bot, vref and the nfets vref, bot,
    in, so each poly is the right gate of both. Returns the polys' contact points.
    """
    p1, p2 = xs + 0.885, xs + 2.265
    for x in (p1, p2):
        box(cell, POLY, x - 0.075, GATE_Y + 0.1, x + 0.075, N_DIFF[1] + 0.13)
        poly_contact(cell, x, GATE_Y)
    box(cell, DIFF, xs + 0.055, P_DIFF[0], xs + 3.09, P_DIFF[1])
    box(cell, PSDM, xs - 0.07, P_DIFF[0] - 0.125, xs + CAP_PITCH - 0.07, P_DIFF[1] + 0.125)
    box(cell, DIFF, xs + 0.515, N_DIFF[0], xs + 2.635, N_DIFF[1])
    box(cell, NSDM, xs + 0.39, N_DIFF[0] - 0.125, xs + 2.76, N_DIFF[1] + 0.125)
    pc, nc = sum(P_DIFF) / 2, sum(N_DIFF) / 2

    # pfets: in | g_b | bot | g_on | vref; nfets: vref | g_b | bot | g_on | in
    for x, net in ((xs + 0.2, "in"), (xs + 2.945, "vref")):
        diff_contact(cell, x, pc)
        box(cell, M1, x - 0.115, pc, x + 0.115, LINES[net] + 0.16)
        via1_pad(cell, x, LINES[net])
    for x, net in ((xs + 0.66, "vref"), (xs + 2.49, "in")):
        diff_contact(cell, x, nc)
        box(cell, M1, x - 0.115, nc, x + 0.115, LINES[net] + 0.16)
        via1_pad(cell, x, LINES[net])
    bot = xs + 1.575
    diff_contact(cell, bot, pc, metal=False)
    diff_contact(cell, bot, nc)
    box(cell, LI, bot - 0.085, pc, bot + 0.085, nc)
    box(cell, M1, bot - 0.115, nc, bot + 0.115, drop_y + 0.16)
    via1_pad(cell, bot, drop_y)
    return (p1, GATE_Y), (p2, GATE_Y)


def inverter_pair(cell, inverter, x, y, port):
    """Two kit inverters from x, the first driving the second, and the first's input from the bottom edge."""
    for offset in (0.0, 1.38):
        cell.add(gdstk.Reference(inverter, (x + offset, y)))
    box(cell, LI, x + 0.9, y + 1.075, x + 1.88, y + 1.315)
    input_x = x + 0.485
    cut_square(cell, MCON, input_x, y + 1.195)
    box(cell, M1, input_x - 0.115, 0.64, input_x + 0.115, y + 1.34)
    via1_pad(cell, input_x, 0.8)
    box(cell, M2, input_x - 0.16, 0.0, input_x + 0.16, 0.8)
    label(cell, M2, port, input_x, 0.15)


def output_up(cell, x, y, to_y):
    """An inverter's output at x, from its row at y over the vdd rail on metal2, to a metal1 pad at to_y."""
    cut_square(cell, MCON, x, y + 1.96)
    via1_pad(cell, x, y + 1.96)
    box(cell, M2, x - 0.16, y + 1.96, x + 0.16, to_y + 0.16)
    via1_pad(cell, x, to_y)


# settle switch: a thin-oxide nfet in its own p-well (2.6 x 2.0 um) over deep n-well
SWITCH_WELL = (4.66, 4.06)


def settle_switch(cell, sx, sy):
    """Deep n-well from (sx, sy), its n-well ring 0.4 um outside and 1.03 um inside. Returns the terminals."""
    dw, dh = SWITCH_WELL
    box(cell, DNWELL, sx, sy, sx + dw, sy + dh)
    ring = gdstk.boolean(gdstk.rectangle((sx - 0.4, sy - 0.4), (sx + dw + 0.4, sy + dh + 0.4)),
                         gdstk.rectangle((sx + 1.03, sy + 1.03), (sx + dw - 1.03, sy + dh - 1.03)), "not")
    for polygon in ring:
        cell.add(gdstk.Polygon(polygon.points, layer=NWELL[0], datatype=NWELL[1]))
    ring_y = sy + dh - 0.4
    box(cell, TAP, sx + 0.5, ring_y - 0.205, sx + dw - 0.5, ring_y + 0.205)
    box(cell, NSDM, sx + 0.375, ring_y - 0.33, sx + dw - 0.375, ring_y + 0.33)
    row_contacts(cell, sx + 0.5, sx + dw - 0.5, ring_y - 0.205, ring_y + 0.205)

    # nfet w=0.42 l=0.15 with its gate contact below, and the p-well's tap
    hx, hy = sx + 1.03, sy + 1.03
    dy = hy + 1.11
    box(cell, DIFF, hx + 0.4, dy - 0.21, hx + 1.13, dy + 0.21)
    box(cell, NSDM, hx + 0.275, dy - 0.335, hx + 1.255, dy + 0.335)
    gate_x, gate_y = hx + 0.765, hy + 0.6
    box(cell, POLY, gate_x - 0.075, gate_y, gate_x + 0.075, dy + 0.34)
    poly_contact(cell, gate_x, gate_y)
    diff_contact(cell, hx + 0.545, dy)
    diff_contact(cell, hx + 0.985, dy)
    box(cell, TAP, hx + 1.6, dy - 0.21, hx + 2.01, dy + 0.21)
    box(cell, PSDM, hx + 1.475, dy - 0.335, hx + 2.135, dy + 0.335)
    diff_contact(cell, hx + 1.805, dy)
    return dict(source=(hx + 0.545, dy), drain=(hx + 0.985, dy), gate=(gate_x, gate_y), body=(hx + 1.805, dy),
                ring=(sx + dw / 2, ring_y), ring_left=sx + 0.5, hole=(hx, hy))


# compensation capacitor, 20 x 20 um
def compensation(cell, cx, cy, size=20.0):
    """Cc from (cx, cy): its bottom plate is sp, its top plate reached by metal4 lines. Returns the lines' y."""
    box(cell, CAPM, cx, cy, cx + size, cy + size)
    box(cell, M3, cx - 0.14, cy - 0.14, cx + size + 0.14, cy + size + 0.14)
    lines = [cy + 1.0 + row * 2.0 for row in range(int(size / 2.0))]
    for y in lines:
        box(cell, M4, cx + 0.6, y - 0.17, cx + size - 0.6, y + 0.17)
        for k in range(int((size - 1.6) / 2.0) + 1):
            cut_square(cell, VIA3, cx + 1.0 + k * 2.0, y)
    box(cell, M4, cx + 0.6, lines[0] - 0.17, cx + 0.94, lines[-1] + 0.17)
    return lines


# trunks between the two columns of rows, on metal1 under the capacitors' metal3
TRUNKS = ["first", "mirror", "dp", "dn", "cs", "amp", "vref", "vdd", "settle_on"]


def trunk_x(net):
    return 29.2 + TRUNKS.index(net) * PITCH


def build():
    # The kit's cells are copied byte for byte, so the library takes the kit file's database unit.
    unit, precision = gdstk.gds_units(os.path.expandvars(KIT_GDS))
    library = gdstk.Library("aeg_vga_core", unit=unit, precision=precision)
    top = library.new_cell("aeg_vga_core")
    kit = gdstk.read_rawcells(os.path.expandvars(KIT_GDS))
    inverter, tap_cell = kit["sky130_fd_sc_hd__inv_1"], kit["sky130_fd_sc_hd__tapvpwrvgnd_1"]
    library.add(inverter, tap_cell)
    reach = {net: [] for net in TRUNKS}

    # C1' bank and C2' over the left column, Cc over the right one
    ax, ay = 0.4, 1.15
    at, roles = cap_array(top, ax, ay)
    cc_x, cc_y = 38.1, 15.65
    cc_lines = compensation(top, cc_x, cc_y)
    land_x = 36.49

    # inverters and transmission gates along the bottom, each bit under its bank's drop
    row_y = 0.24
    drop_y = ay + CAP_PITCH + UNIT + (CAP_PITCH - UNIT) / 2
    starts = {}
    for bit in range(4):
        xs = ax + CAP_PITCH * (6 - bit) - 0.525
        starts[bit] = xs
        inverter_pair(top, inverter, xs, row_y, f"g{bit}")
        for gx, gy in tgate_pair(top, xs, drop_y):
            output_up(top, gx, row_y, gy)
    settle_x = ax + CAP_PITCH * 7 - 0.525
    inverter_pair(top, inverter, settle_x, row_y, "settle")
    row_left, row_right = starts[3] - 0.46, settle_x + 2.76
    top.add(gdstk.Reference(tap_cell, (row_left, row_y)))
    top.add(gdstk.Reference(tap_cell, (row_right, row_y)))
    box(top, NWELL, row_left - 0.19, row_y + 1.305, row_right + 0.65, WELL_TOP)

    # settle_on from the second settle inverter up to its line
    on_x = settle_x + 1.38 + 0.885
    output_up(top, on_x, row_y, GATE_Y)
    box(top, M1, on_x - 0.16, GATE_Y, on_x + 0.16, LINES["settle_on"])
    via1_pad(top, on_x, LINES["settle_on"])

    # rails: vss to the n row's lowest bus, vdd up the left edge
    box(top, M1, 0.0, row_y - 0.24, trunk_x("first") + 0.4, row_y + 0.24)
    box(top, M1, 0.0, row_y + 2.72 - 0.24, row_right + 0.46, row_y + 2.72 + 0.24)
    label(top, M1, "vss", 0.15, row_y)

    # lines of the transmission gates, and the bank's drops onto them
    box(top, M2, 0.0, LINES["in"] - 0.15, ax + CAP_PITCH * 7 + UNIT / 2 + 0.16, LINES["in"] + 0.15)
    box(top, M2, 0.0, LINES["vref"] - 0.15, trunk_x("vref") + 0.2, LINES["vref"] + 0.15)
    box(top, M2, on_x - 0.16, LINES["settle_on"] - 0.15, trunk_x("settle_on") + 0.2, LINES["settle_on"] + 0.15)
    label(top, M2, "in", 0.15, LINES["in"])
    label(top, M2, "vref", 0.15, LINES["vref"])
    for net in ("vref", "settle_on"):
        via_on_bus(top, trunk_x(net), LINES[net])
        reach[net].append(LINES[net])
    for column in range(3, 8):
        x = ax + CAP_PITCH * column + UNIT / 2
        cut_square(top, VIA2, x, drop_y)
        box(top, M2, x - 0.185, drop_y - 0.185, x + 0.185, drop_y + 0.185)
    c0_x = ax + CAP_PITCH * 7 + UNIT / 2
    via1_pad(top, c0_x, drop_y)
    box(top, M1, c0_x - 0.16, LINES["in"], c0_x + 0.16, drop_y)
    via1_pad(top, c0_x, LINES["in"])

    # op-amp: the folded cascode and the tail rows on the left, the pair and the nfet row on the right
    tail, folded, pair, ncascode = ota_rows()
    rows_x = 0.8
    folded_y = 7.95 - folded.bottom
    tail_y = folded_y + folded.top + 0.8 - tail.bottom
    pair_x, pair_y = 40.0, 21.0
    n_x, n_y = 37.2, 0.24 - ncascode.sd_y["vss"]
    for row, ox, oy in ((folded, rows_x, folded_y), (tail, rows_x, tail_y), (pair, pair_x, pair_y), (ncascode, n_x, n_y)):
        buses = row.draw(top, ox, oy)
        for net, levels in buses.items():
            for y in levels:
                left, right = ox, ox + row.width
                if net in TRUNKS:
                    left, right = min(left, trunk_x(net) - 0.2), max(right, trunk_x(net) + 0.2)
                    via_on_bus(top, trunk_x(net), y)
                    reach[net].append(y)
                box(top, M2, left, y - BUS / 2, right, y + BUS / 2)
        if row.name != "ncascode":
            box(top, NWELL, *row.well(ox, oy))

    # ports and ties of the rows' own buses
    vbp_y = tail_y + tail.gate_y["vbp"]
    box(top, M2, 0.0, vbp_y - BUS / 2, rows_x, vbp_y + BUS / 2)
    label(top, M2, "vbp", 0.15, vbp_y)
    vdd_y = tail_y + tail.sd_y["vdd"]
    box(top, M2, 0.0, vdd_y - BUS / 2, rows_x, vdd_y + BUS / 2)
    box(top, M1, 0.0, row_y + 2.48, 0.3, vdd_y + 0.16)
    cut_square(top, VIA1, 0.15, vdd_y)
    label(top, M1, "vdd", 0.15, 10.0)
    right_edge = n_x + ncascode.width + 0.2
    for net in ("amp", "vcasn"):
        y = n_y + (ncascode.sd_y.get(net) if net in ncascode.sd_y else ncascode.gate_y[net])
        box(top, M2, n_x, y - BUS / 2, right_edge, y + BUS / 2)
        label(top, M2, net, right_edge - 0.15, y)
    vss_y = n_y + ncascode.sd_y["vss"]
    box(top, M2, trunk_x("first") - 0.45, vss_y - BUS / 2, n_x, vss_y + BUS / 2)
    for x in (trunk_x("first") - 0.1, trunk_x("first") + 0.25):
        cut_square(top, VIA1, x, vss_y)

    # inn: the bank's top plates leave along row 8 to a stack between the bank and Cc
    exit_y = at[1, 8][1] + UNIT / 2
    box(top, M4, at[7, 8][0] + UNIT, exit_y - 0.17, land_x + 0.25, exit_y + 0.17)
    stack(top, land_x, exit_y, M1, M4)
    inn_bus = pair_y + pair.gate_y["inn"]
    box(top, M2, land_x - 0.16, inn_bus - BUS / 2, pair_x, inn_bus + BUS / 2)
    via_on_bus(top, land_x, inn_bus)

    # diode string above the tail row, the op-amp input at its right end
    string_x, string_y = 32.4, 30.1
    nodes = string(top, string_x, string_y, nodes=15)
    for k in range(1, 14):
        label(top, M1, f"n{k}", *nodes[k])
    via1_pad(top, string_x - 0.21, exit_y)
    box(top, M2, string_x - 0.37, exit_y - 0.16, land_x, exit_y + 0.16)

    # settle switch under Cc's upper edge
    sw = settle_switch(top, 37.4, 30.9)
    sx, sy = sw["source"]
    box(top, M1, land_x - 0.15, inn_bus, land_x + 0.15, sy + 0.115)
    box(top, M1, land_x - 0.15, sy - 0.115, sx, sy + 0.115)
    label(top, M1, "inn", land_x, inn_bus + 1.0)
    gx, gy = sw["gate"]
    via1_pad(top, gx, gy)
    box(top, M2, trunk_x("settle_on") - 0.2, gy - 0.15, gx, gy + 0.15)
    via_on_bus(top, trunk_x("settle_on"), gy)
    reach["settle_on"].append(gy)
    bx, by = sw["body"]
    body_y = sw["hole"][1] + 0.1
    box(top, M1, bx - 0.115, body_y, bx + 0.115, by)
    via1_pad(top, bx, body_y)
    box(top, M2, trunk_x("vref") - 0.2, body_y - 0.15, bx, body_y + 0.15)
    via_on_bus(top, trunk_x("vref"), body_y)
    reach["vref"].append(body_y)
    ring_x, ring_y = sw["ring_left"] + 0.2, sw["ring"][1]
    via1_pad(top, ring_x, ring_y)
    box(top, M2, trunk_x("vdd") - 0.2, ring_y - 0.15, ring_x, ring_y + 0.15)
    via_on_bus(top, trunk_x("vdd"), ring_y)
    reach["vdd"].append(ring_y)

    # out: C2' leaves through the ring's two units above it, to the string's far end and the switch drain
    out_y = at[6, 9][1] + 0.23
    out_x = at[6, 9][0] + UNIT + (CAP_PITCH - UNIT) / 2
    cut_square(top, VIA2, out_x, out_y)
    dx, dy = sw["drain"]
    box(top, M2, 0.0, out_y - 0.185, dx + 0.16, out_y + 0.185)
    via1_pad(top, dx, dy)
    box(top, M2, dx - 0.16, dy, dx + 0.16, out_y)
    end = string_x - 14 * WELL_PITCH
    box(top, M1, end - 1.06, string_y + 1.09, end - 0.065, string_y + 1.32)
    via1_pad(top, end - 0.9, string_y + 1.2)
    box(top, M2, end - 1.06, string_y + 1.2, end - 0.74, out_y)
    label(top, M2, "out", 0.15, out_y)

    # vref lines below and above the string, to the vref trunk
    for y0, y1 in ((string_y - 0.45, string_y - 0.15), (string_y + 2.56, string_y + 2.86)):
        box(top, M1, end - 1.6, y0, trunk_x("vref") + 0.2, y1)
        reach["vref"].append((y0 + y1) / 2)
    box(top, M1, end - 1.6, string_y - 0.45, end - 1.3, string_y + 2.86)

    # the bank's vref plates onto the vref trunk, through a strap of the ring's right column
    tie_y = at[9, 2][1] + UNIT + (CAP_PITCH - UNIT) / 2
    cut_square(top, VIA2, trunk_x("vref"), tie_y)
    box(top, M2, trunk_x("vref") - 0.185, tie_y - 0.185, trunk_x("vref") + 0.185, tie_y + 0.185)
    via_on_bus(top, trunk_x("vref"), tie_y)
    reach["vref"].append(tie_y)

    # Cc: its top plate to a stack between the bank and Cc and on to the amp trunk, its bottom plate to sp
    amp_y = cc_lines[0]
    box(top, M4, land_x - 0.25, amp_y - 0.2, cc_x + 0.94, amp_y + 0.2)
    stack(top, land_x, amp_y, M2, M4)
    box(top, M2, trunk_x("amp") - 0.2, amp_y - 0.2, land_x, amp_y + 0.2)
    via_on_bus(top, trunk_x("amp"), amp_y)
    reach["amp"].append(amp_y)
    sp_y = cc_y - 0.3
    box(top, M3, land_x - 0.25, sp_y - 0.25, cc_x + 0.5, cc_y)
    cut_square(top, VIA2, land_x, sp_y)
    via1_pad(top, land_x, sp_y)
    box(top, M2, land_x - 0.185, sp_y - 0.185, land_x + 0.185, sp_y + 0.185)
    sp_bus = n_y + ncascode.sd_y["sp"]
    box(top, M1, land_x - 0.15, sp_bus, land_x + 0.15, sp_y)
    box(top, M2, land_x - 0.16, sp_bus - BUS / 2, n_x, sp_bus + BUS / 2)
    via_on_bus(top, land_x, sp_bus)

    # trunks
    for net, levels in reach.items():
        if levels:
            x = trunk_x(net)
            box(top, M1, x - 0.2, min(levels) - 0.2, x + 0.2, max(levels) + 0.2)
    return library, top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/aeg_vga_core.gds")
    args = parser.parse_args()
    library, top = build()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"aeg_vga_core: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
