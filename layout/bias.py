"""Bias block layout (aeg_bias) for sky130A, written with gdstk."""

import argparse
from collections import defaultdict
from pathlib import Path

import gdstk

from lna_core import (BUS, DIFF, LI, LICON, LVTN, M1, M2, NPC, NSDM, NWELL, PITCH, POLY, PSDM, SD, STRAP, TAP,
                      Row, box, contact_column, gate_contact, label, row_contacts, stack, via_on_bus)

RPM, POLYRES = (86, 20), (66, 13)

# res_high_po: ten snakes of 14 bodies, each snake one 250 um resistor of the schematic, heads on top
RES_W, RES_SPACE = 0.35, 0.21
RES_PITCH = RES_W + RES_SPACE
SNAKES, BODIES = 10, 14
HEAD = 2.08          # head poly beyond the body, over its 0.19 x 2.0 licon
# Magic measures a snake along its centre line, so each bend adds RES_PITCH to the bodies. The inner
# bodies reach up beside the heads, so they are longer than the two that end in heads.
SHORTER = HEAD - RES_W
BODY = round((250 - (BODIES - 1) * RES_PITCH + 2 * SHORTER) / BODIES / 0.005) * 0.005


class Tracks:
    """Metal2 tracks, each drawn from the first to the last point that reaches it."""

    def __init__(self):
        self.ends = defaultdict(list)

    def reach(self, net, y, x):
        self.ends[net, round(y, 3)].append(x)

    def draw(self, cell):
        for (net, y), xs in self.ends.items():
            box(cell, M2, min(xs) - BUS / 2, y - BUS / 2, max(xs) + BUS / 2, y + BUS / 2)


def draw_row(cell, row, ox, oy, columns, gates, tracks, shared_tap=False, flip=False):
    """Draw a Row's devices at (ox, oy), the lower left corner of its first tap; flip turns its gates down.

    Unlike Row.draw, a column's strap may run past the gates as well as away from them, to any of the
    tracks that columns[net] lists, so that a diode or a net of the next row needs no bus of its own.
    shared_tap leaves the first tap to the row on the left.
    """
    local = gdstk.Cell(row.name)
    p = row.kind.startswith("p")
    implant, tap_implant = (PSDM, NSDM) if p else (NSDM, PSDM)

    def own(y):
        return (oy - y) if flip else (y - oy)

    for group in row.groups:
        x, w, l = group["x"], group["w"], group["l"]
        box(local, DIFF, x, 0, x + group["width"], w)
        box(local, implant, x - 0.135, -0.135, x + group["width"] + 0.135, w + 0.135)
        for index in range(len(group["gates"])):
            gx = x + SD + index * (l + SD)
            box(local, POLY, gx, -0.13, gx + l, w + 0.55)
        box(local, NPC, x, w + 0.2, x + group["width"], w + 0.57)
        if row.kind == "plvt":
            box(local, LVTN, x - 0.18, -0.18, x + group["width"] + 0.18, w + 0.18)

    for cx, net, w in row.columns:
        ys = [own(y) for y in columns[net]]
        contact_column(local, cx, 0, w, min(min(ys) - BUS / 2, w))
        if max(ys) > w:
            box(local, M1, cx - STRAP / 2, w / 2, cx + STRAP / 2, max(ys) + BUS / 2)
        for y in ys:
            via_on_bus(local, cx, y)
        for y in columns[net]:
            tracks.reach(net, y, ox + cx)
    for gx, net, w, l in row.gates:
        gate_contact(local, gx, w + 0.3, own(gates[net]) + BUS / 2)
        via_on_bus(local, gx, own(gates[net]))
        tracks.reach(net, gates[net], ox + gx)

    box(local, TAP, 0, row.strip, row.width, row.strip + 0.41)
    box(local, tap_implant, -0.135, row.strip - 0.135, row.width + 0.135, -0.135)
    row_contacts(local, 0.41, row.width - 0.41, row.strip, row.strip + 0.41, metal=False)
    (tap_y,) = columns[row.tap]
    for tx in row.taps[shared_tap:]:
        box(local, TAP, tx, row.strip, tx + 0.41, row.height)
        box(local, tap_implant, tx - 0.135, -0.135, tx + 0.545, row.height + 0.135)
        contact_column(local, tx + 0.205, 0, row.height, own(tap_y) - BUS / 2, pad=0.12)
        via_on_bus(local, tx + 0.205, own(tap_y))
        tracks.reach(row.tap, tap_y, ox + tx + 0.205)
    cell.add(*gdstk.Reference(local, (ox, oy), x_reflection=flip).get_polygons())


def rows():
    # Both matched pairs are common-centroid (ABBA) on shared diffusion. They have no dummies: at l = 16 and 8 a
    # dummy costs as much as a finger, and the edge fingers' length error is a small part of l.
    mirror = Row("mirror", "plvt", [dict(w=4, l=16, cols=["pgate", "vdd", "ngate", "vdd", "pgate"], gates=["pgate"] * 4)], tap="vdd")
    unit = Row("unit", "p", [dict(w=2, l=4, cols=["vbp", "vdd"], gates=["vbp"]),
                             dict(w=1, l=4, cols=["vdd", "vcasn"], gates=["vbp"])], tap="vdd")
    lower = Row("lower", "n", [dict(w=4, l=8, cols=["nbase", "vss", "vbp", "vss", "nbase"], gates=["nbase"] * 4),
                               dict(w=2, l=4, cols=["nbase", "ngate"], gates=["ngate"]),
                               dict(w=4, l=4, cols=["nsource", "pgate", "nsource", "pgate", "nsource"], gates=["ngate"] * 4),
                               dict(w=0.42, l=1, cols=["vdd", "ngate"], gates=["vbp"]),
                               dict(w=0.5, l=8, cols=["vcasn", "vss"], gates=["vcasn"])], tap="vss")
    return mirror, unit, lower


def resistor(cell, x0, top):
    """The snakes from x0, their heads' tops at top. Returns each snake's two head centres and the outline."""
    y_top = top - RES_W
    y_bottom = y_top - BODY
    x1 = x0 + (SNAKES * BODIES - 1) * RES_PITCH + RES_W
    heads = []
    for snake in range(SNAKES):
        ends = []
        for j in range(BODIES):
            x = x0 + (snake * BODIES + j) * RES_PITCH
            head = j in (0, BODIES - 1)
            body_top = top - HEAD if head else y_top
            box(cell, POLY, x, y_bottom, x + RES_W, body_top)
            box(cell, POLYRES, x, y_bottom, x + RES_W, body_top)
            if j < BODIES - 1:
                y = y_bottom - RES_W if j % 2 == 0 else y_top
                box(cell, POLY, x, y, x + RES_PITCH + RES_W, y + RES_W)
                box(cell, POLYRES, x, y, x + RES_PITCH + RES_W, y + RES_W)
            if head:
                box(cell, POLY, x, body_top, x + RES_W, top)
                box(cell, LICON, x + 0.08, body_top, x + 0.27, body_top + 2.0)
                box(cell, LI, x, body_top - 0.08, x + RES_W, top)
                ends.append(x + RES_W / 2)
        heads.append(ends)

    # marker layers over the whole array
    bottom = y_bottom - RES_W
    box(cell, NPC, x0 - 0.095, bottom - 0.095, x1 + 0.095, top + 0.095)
    box(cell, PSDM, x0 - 0.11, bottom - 0.11, x1 + 0.11, top + 0.11)
    box(cell, RPM, x0 - 0.2, bottom - 0.2, x1 + 0.2, top + 0.2)

    # series joints between neighbouring snakes, on local interconnect
    for left, right in zip(heads, heads[1:]):
        box(cell, LI, left[1] - RES_W / 2, top - 1.5, right[0] + RES_W / 2, top - 0.5)
    return heads, (x0 - 0.2, bottom - 0.2, x1 + 0.2)


def build():
    library = gdstk.Library("aeg_bias", unit=1e-6, precision=5e-9)
    top = library.new_cell("aeg_bias")
    tracks = Tracks()
    mirror, unit, lower = rows()

    # The upper row faces down, so that its gates and the lower row's share the tracks between them,
    # and its vdd track lies over its own tap strip.
    vdd_y = -mirror.strip - 0.205
    pgate_y = -mirror.height - 0.95
    vbp_y, ngate_y, nbase_y = pgate_y - PITCH, pgate_y - 2 * PITCH, pgate_y - 3 * PITCH
    lower_y = nbase_y - 0.95 - lower.height
    vss_y, nsource_y = lower_y - 1.43, lower_y - 1.43 - PITCH

    # upper row: the lvt mirror, then the vbp unit and the vcasn feed, sharing a tap and the n-well
    unit_x = mirror.taps[-1]
    draw_row(top, mirror, 0, 0, {"pgate": [pgate_y], "vdd": [vdd_y], "ngate": [ngate_y]},
             {"pgate": pgate_y}, tracks, flip=True)
    draw_row(top, unit, unit_x, 0, {"vbp": [vbp_y], "vdd": [vdd_y], "vcasn": [nbase_y]},
             {"vbp": vbp_y}, tracks, shared_tap=True, flip=True)
    well_right = unit_x + unit.width + 0.35
    box(top, NWELL, -0.35, -mirror.height - 0.35, well_right, -mirror.strip + 0.35)

    # lower row: base and copy, the stack beside the wide device, the injector and the cascode diode.
    # The injector's drain reaches vdd over the mirror's last gate.
    draw_row(top, lower, 0, lower_y,
             {"ngate": [ngate_y], "nbase": [nbase_y], "vss": [vss_y], "vbp": [vbp_y], "nsource": [nsource_y],
              "pgate": [pgate_y], "vdd": [vdd_y], "vcasn": [nbase_y]},
             {"ngate": ngate_y, "nbase": nbase_y, "vbp": vbp_y, "vcasn": nbase_y}, tracks)

    # resistor under the lower row's buses; its heads keep 0.48 um from the tap strip and its
    # p implant 0.38 um from the strip's
    head_top = lower_y + lower.strip - 0.67
    heads, (*_, right) = resistor(top, -0.15, head_top)
    for x, y, net in ((heads[0][0], nsource_y, "nsource"), (heads[-1][1], vss_y, "vss")):
        stack(top, x, y, LI, M2)
        tracks.reach(net, y, x)

    # ports on metal2 at the right edge
    edge = max(right, well_right)
    for net, y in (("vdd", vdd_y), ("vss", vss_y), ("vbp", vbp_y), ("vcasn", nbase_y)):
        tracks.reach(net, y, edge - BUS / 2)
        label(top, M2, net, edge - BUS / 2, y)
    tracks.draw(top)
    return library, top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/aeg_bias.gds")
    args = parser.parse_args()
    library, top = build()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"aeg_bias: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
