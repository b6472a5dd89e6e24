"""Column driver layout (aeg_buffer) for sky130A, written with gdstk."""

import argparse
from pathlib import Path

import gdstk

from lna_core import BUS, M2, NWELL, PSDM, TAP, Row, box, contact_column, label, via_on_bus

WELL_SPACING = 1.27


def rows():
    # six bias units on one diffusion, sharing their vdd and out columns
    bias = Row("bias", "p", [dict(w=2, l=4, cols=["vdd", "out"] * 3 + ["vdd"], gates=["vbp"] * 6)], tap="vdd")
    # the follower as ten fingers of 2 um, the row's height, in a well on its source
    follower = Row("follower", "plvt", [dict(w=2, l=0.5, cols=["vss", "out"] * 5 + ["vss"], gates=["in"] * 10)],
                   tap="out")
    return bias, follower


def build():
    library = gdstk.Library("aeg_buffer", unit=1e-6, precision=5e-9)
    top = library.new_cell("aeg_buffer")
    bias, follower = rows()

    # the substrate tap stands in the gap between the two wells
    bias_x = 0.0
    tap_x = bias_x + bias.width + 0.35 + 0.43
    follower_x = bias_x + bias.width + 2 * 0.35 + WELL_SPACING
    bias_buses = bias.draw(top, bias_x, 0.0)
    follower_buses = follower.draw(top, follower_x, 0.0)
    wells = [bias.well(bias_x, 0.0), follower.well(follower_x, 0.0)]
    for x0, y0, x1, y1 in wells:
        box(top, NWELL, x0, y0, x1, y1)

    vss_y = follower_buses["vss"][0]
    box(top, TAP, tap_x, follower.strip, tap_x + 0.41, follower.height)
    box(top, PSDM, tap_x - 0.135, follower.strip - 0.135, tap_x + 0.545, follower.height + 0.135)
    contact_column(top, tap_x + 0.205, follower.strip, follower.height, vss_y - BUS / 2, pad=0.12)
    via_on_bus(top, tap_x + 0.205, vss_y)

    # metal2 buses out to the block's edges
    left, right = wells[0][0], wells[1][2]
    bias_end = bias_x + bias.width + 0.2
    follower_start = follower_x - 0.2
    half = BUS / 2
    spans = {
        "vbp": (left, bias_end, bias_buses["vbp"][0], left),
        "vdd": (left, bias_end, bias_buses["vdd"][0], left),
        "in": (follower_start, right, follower_buses["in"][0], right),
        "vss": (tap_x, right, vss_y, right),
        "out": (left, right, follower_buses["out"][0], right),
    }
    for net, (x0, x1, y, edge) in spans.items():
        box(top, M2, x0, y - half, x1, y + half)
        label(top, M2, net, edge + (0.2 if edge == left else -0.2), y)
    return library, top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/aeg_buffer.gds")
    args = parser.parse_args()
    library, top = build()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"aeg_buffer: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
