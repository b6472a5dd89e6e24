"""Pixel select switch layout (aeg_select) for sky130A, written with gdstk."""

import argparse
import os
from pathlib import Path

import gdstk

from lna_core import (DIFF, LI, LICON, LVTN, M1, M2, MCON, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA1, box, cut_square,
                      label, row_contacts, stack)

KIT_GDS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
INVERTER = "sky130_fd_sc_hd__inv_1"

# both switch devices lie on their side, gate along x, so that the pfet's 4 um runs beside the inverter
NFET_W, NFET_L = 1.0, 0.15
PFET_W, PFET_L = 4.0, 0.35
STRIP = 0.29
DEVICE_X = 2.2


def kit_inverter():
    kit = gdstk.read_gds(os.path.expandvars(KIT_GDS))
    return next(cell for cell in kit.cells if cell.name == INVERTER)


def strap(cell, x0, x1, y):
    """Mcons and a metal1 strap along local interconnect centred on y, from x0 to x1."""
    count = max(1, int((x1 - x0 - 0.17) / 0.36 + 1e-9) + 1)
    for index in range(count):
        cut_square(cell, MCON, x0 + 0.085 + index * 0.36, y)
    box(cell, M1, x0 - 0.06, y - 0.145, x0 + 0.17 + (count - 1) * 0.36 + 0.06, y + 0.145)


def lateral_device(cell, x, y, w, l, kind, metal=(True, True)):
    """Diffusion from (x, y), w along x; lower strip, gate, upper strip. Returns the gate's centre y."""
    height = 2 * STRIP + l
    box(cell, DIFF, x, y, x + w, y + height)
    box(cell, PSDM if kind == "p" else NSDM, x - 0.125, y - 0.125, x + w + 0.125, y + height + 0.125)
    gate_y = y + STRIP + l / 2
    box(cell, POLY, x - 0.58, gate_y - l / 2, x + w + 0.13, gate_y + l / 2)
    for strip_y, strapped in zip((y, y + STRIP + l), metal):
        row_contacts(cell, x, x + w, strip_y, strip_y + STRIP, metal=strapped)

    # gate head left of the diffusion
    head = max(0.135, l / 2)
    box(cell, POLY, x - 0.58, gate_y - head, x - 0.25, gate_y + head)
    box(cell, LICON, x - 0.5, gate_y - 0.085, x - 0.33, gate_y + 0.085)
    box(cell, NPC, x - 0.6, gate_y - 0.185, x - 0.23, gate_y + 0.185)
    if kind == "n":
        # merged with the inverter's own NPC, which lies closer than npc.2 allows
        box(cell, NPC, 1.38, gate_y - 0.185, x - 0.23, 1.345)
    box(cell, LI, x - 0.58, gate_y - 0.085, x - 0.25, gate_y + 0.085)
    return gate_y


def build():
    library = gdstk.Library("aeg_select", unit=1e-6, precision=5e-9)
    top = library.new_cell("aeg_select")
    inverter = kit_inverter()
    library.add(inverter)
    top.add(gdstk.Reference(inverter, (0, 0)))

    # taps under the rails, the nfet above the substrate tap and the pfet below the well tap
    right = DEVICE_X + PFET_W
    ptap = (-0.205, 0.205)
    nfet_y = ptap[1] + 0.27
    nfet_top = nfet_y + 2 * STRIP + NFET_L
    well_bottom = nfet_top + 0.34
    pfet_y = well_bottom + 0.18
    pfet_top = pfet_y + 2 * STRIP + PFET_L
    ntap = (pfet_top + 0.27, pfet_top + 0.68)
    box(top, TAP, 1.7, ptap[0], right + 0.2, ptap[1])
    box(top, PSDM, 1.575, ptap[0] - 0.125, right + 0.325, nfet_y - 0.125)
    row_contacts(top, 1.7, right + 0.2, *ptap)
    box(top, TAP, 1.7, ntap[0], right + 0.2, ntap[1])
    box(top, NSDM, 1.575, pfet_top + 0.125, right + 0.325, ntap[1] + 0.125)
    row_contacts(top, 1.7, right + 0.2, *ntap)
    box(top, NWELL, 1.38, well_bottom, right + 0.38, ntap[1] + 0.18)
    box(top, NWELL, -0.19, 1.305, 1.57, ntap[1] + 0.18)

    sel_y = lateral_device(top, DEVICE_X, nfet_y, NFET_W, NFET_L, "n")
    sel_b_y = lateral_device(top, DEVICE_X, pfet_y, PFET_W, PFET_L, "p", metal=(False, True))
    box(top, LVTN, DEVICE_X - 0.18, nfet_y - 0.18, right + 0.18, pfet_top + 0.18)

    # rails: the inverter's metal1 carried across, under metal2 buses of the same nets
    vss_y, vdd_y = 0.0, (ntap[0] + ntap[1]) / 2
    box(top, M1, 0.0, vss_y - 0.24, right + 0.2, vss_y + 0.24)
    box(top, M1, 0.0, 2.48, 1.38, vdd_y + 0.24)
    box(top, M1, 0.0, vdd_y - 0.24, right + 0.2, vdd_y + 0.24)
    for net, y in (("vss", vss_y), ("vdd", vdd_y)):
        box(top, M2, -0.19, y - 0.2, right + 0.38, y + 0.2)
        for x in (0.5, 2.0, 3.5, 5.0):
            stack(top, x, y, M1, M2)
        label(top, M2, net, 0.0, y)

    # sel: the inverter's input and the nfet's gate
    cut_square(top, MCON, 0.445, 1.19)
    box(top, M1, 0.285, 1.045, DEVICE_X - 0.27, 1.335)
    box(top, M1, DEVICE_X - 0.57, sel_y - 0.145, DEVICE_X - 0.27, 1.34)
    stack(top, DEVICE_X - 0.415, sel_y, LI, M1)
    stack(top, 0.445, 1.19, M1, M2)
    box(top, M2, -0.19, 0.99, 0.7, 1.39)
    label(top, M2, "sel", 0.0, 1.2)

    # sel_b: the inverter's output straight to the pfet's gate on local interconnect
    box(top, LI, 0.8, sel_b_y - 0.085, DEVICE_X - 0.25, sel_b_y + 0.085)

    # in: the strips that face each other, joined on local interconnect and taken to metal2
    box(top, LI, DEVICE_X + 0.3, nfet_top - STRIP, DEVICE_X + 0.47, pfet_y + STRIP)
    in_y = pfet_y + STRIP / 2
    strap(top, DEVICE_X + 0.2, DEVICE_X + 2.5, in_y)
    cut_square(top, VIA1, DEVICE_X + 1.2, in_y)
    box(top, M2, -0.19, in_y - 0.2, DEVICE_X + 1.4, in_y + 0.2)
    label(top, M2, "in", 0.0, in_y)

    # col: the outer strips, joined by a metal1 riser at the right
    col_x = right - 0.35
    col_low, col_high = nfet_y + STRIP / 2, pfet_top - STRIP / 2
    box(top, M1, DEVICE_X, col_low - 0.145, col_x + 0.16, col_low + 0.145)
    box(top, M1, col_x - 0.16, col_low - 0.145, col_x + 0.16, col_high + 0.145)
    stack(top, col_x, 1.2, M1, M2)
    box(top, M2, col_x - 0.2, 1.0, right + 0.38, 1.4)
    label(top, M2, "col", right + 0.2, 1.2)
    return library, top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/aeg_select.gds")
    args = parser.parse_args()
    library, top = build()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"aeg_select: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
