"""Pixel layout (aeg_channel) for sky130A, written with gdstk: the drawn blocks and the pixel's register."""

import argparse
import math
import os
from pathlib import Path

import gdstk

from lna_core import LABEL, M1, M2, M3, M4, MCON, box, cut_square, label, snap, stack

M5, VIA4 = (72, 20), (71, 44)
LABEL[M5] = (72, 5)
LAYERS = {M1: "m1", M2: "m2", M3: "m3", M4: "m4", M5: "m5"}
BY_NUMBER = {layer[0]: layer for layer in LAYERS}
ORDER = [M1, M2, M3, M4, M5]

# metal5 wires and their landing pads
WIRE5 = 1.6
SPACE5 = 1.6
PAD4 = 1.18

SPACING = {M1: 0.14, M2: 0.14, M3: 0.3, M4: 0.3, M5: SPACE5}
WIDTH = {M1: 0.32, M2: 0.3, M3: 0.4, M4: 0.3, M5: WIRE5}
PAD = {M1: 0.32, M2: 0.37, M3: 0.5, M4: 0.5, M5: WIRE5}

KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_GDS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
REGISTER_GDS = "build/flow/pixel_register/results/sky130hd/pixel_register/base/6_final.gds"
BLOCK_GDS = "build/gds/{}.gds"

# Places in the first LNA core's free space: the register and the settle drive in the pocket under the
# op-amp's right half, and a metal5 line a net across the core's free metal4 band, from the bottom
REGISTER_AT = (36.0, -88.9)
DRIVE_AT = (92.5, -80.0)
LINES = {"lna": -67.4, "vss": -64.2, "vdd": -61.0, "vbp": -57.8, "vcasn": -54.6, "vref": -51.4}
GAP = 1.5

# kit inv_1: A and Y on local interconnect, from the cell's origin
INV_A, INV_Y, INV_WIDTH = (0.485, 1.195), 0.885, 1.38


class LayoutError(Exception):
    pass


class Block:
    """A block's GDS read into the pixel's library, turned by rotation and placed by put()."""

    def __init__(self, library, path, name, rotation=0.0):
        source = gdstk.read_gds(path)
        names = {cell.name for cell in library.cells}
        for cell in source.cells:
            if cell.name in names:
                if not cell.name.startswith(KIT_PREFIX) and cell.name != name:
                    raise LayoutError(f"{path}: cell {cell.name} is already in the pixel")
                continue
            library.add(cell)
            names.add(cell.name)
        self.cell = next(cell for cell in library.cells if cell.name == name)
        self.name, self.rotation = name, rotation
        self.put(0.0, 0.0)

    def put(self, x, y):
        self.x, self.y = snap(x), snap(y)
        self.reference = gdstk.Reference(self.cell, (self.x, self.y), rotation=self.rotation)
        return self

    def at(self, point):
        px, py = point
        for _ in range(round(self.rotation / (math.pi / 2)) % 4):
            px, py = -py, px
        return snap(self.x + px), snap(self.y + py)

    def ports(self, name):
        return [(self.at(item.origin), BY_NUMBER.get(item.layer)) for item in self.cell.labels if item.text == name]

    def port(self, name):
        """The one labelled point of a port, and the metal it is labelled on."""
        found = self.ports(name)
        if len(found) != 1 or found[0][1] is None:
            raise LayoutError(f"{self.name}: port {name} labelled {len(found)} times or off metal")
        return found[0]

    def box(self):
        (x0, y0), (x1, y1) = self.reference.bounding_box()
        return x0, y0, x1, y1


class Obstacles:
    """Every placed block's metal, flattened, to keep new metal clear of it."""

    def __init__(self, blocks):
        self.shapes = {layer: [] for layer in LAYERS}
        for block in blocks:
            for polygon in block.reference.get_polygons():
                layer = (polygon.layer, polygon.datatype)
                if layer in self.shapes:
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    self.shapes[layer].append((x0, y0, x1, y1))

    def under(self, layer, x, y):
        """The largest of the blocks' shapes on layer that hold (x, y)."""
        found = [shape for shape in self.shapes[layer] if shape[0] <= x <= shape[2] and shape[1] <= y <= shape[3]]
        if not found:
            raise LayoutError(f"no {LAYERS[layer]} of a block at ({x:.3f}, {y:.3f})")
        return max(found, key=lambda shape: (shape[2] - shape[0]) * (shape[3] - shape[1]))

    def check(self, layer, x0, y0, x1, y1, what, allow=()):
        """New metal must keep its spacing to the blocks' metal, except to allow (the net's own shapes)."""
        space = SPACING[layer]
        for shape in self.shapes[layer]:
            sx0, sy0, sx1, sy1 = shape
            if sx0 < x1 + space and sx1 > x0 - space and sy0 < y1 + space and sy1 > y0 - space:
                if any(sx0 < ax1 and sx1 > ax0 and sy0 < ay1 and sy1 > ay0 for ax0, ay0, ax1, ay1 in allow):
                    continue
                raise LayoutError(f"{what}: {LAYERS[layer]} at ({x0:.2f}, {y0:.2f}, {x1:.2f}, {y1:.2f}) comes within "
                                  f"{space} um of a block's {LAYERS[layer]} at ({sx0:.2f}, {sy0:.2f}, {sx1:.2f}, {sy1:.2f})")


class Router:
    """New metal in the top cell, each shape checked against the blocks' metal on its layer."""

    def __init__(self, cell, obstacles):
        self.cell, self.obstacles = cell, obstacles

    def rect(self, layer, x0, y0, x1, y1, what, allow=()):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.obstacles.check(layer, x0, y0, x1, y1, what, allow)
        box(self.cell, layer, x0, y0, x1, y1)

    def wire(self, layer, points, what, allow=(), width=None):
        half = (width or WIDTH[layer]) / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise LayoutError(f"{what}: {LAYERS[layer]} leg from ({x0}, {y0}) to ({x1}, {y1}) is not straight")
            self.rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half, what, allow)

    def via(self, x, y, low, high, what, allow=()):
        """Cuts and pads from metal low up to metal high at (x, y)."""
        for layer in ORDER[ORDER.index(low):ORDER.index(high) + 1]:
            half = (PAD4 if layer == M4 and high == M5 else PAD[layer]) / 2
            self.obstacles.check(layer, x - half, y - half, x + half, y + half, what, allow)
        if low != M4:
            stack(self.cell, x, y, low, high if high != M5 else M4)
        if high == M5:
            box(self.cell, M4, x - PAD4 / 2, y - PAD4 / 2, x + PAD4 / 2, y + PAD4 / 2)
            box(self.cell, VIA4, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
            box(self.cell, M5, x - WIRE5 / 2, y - WIRE5 / 2, x + WIRE5 / 2, y + WIRE5 / 2)


def lna_access(router, lna, lines):
    """Reach the first LNA core, whose ports are metal3 trunks inside it. Returns {net: (x, y, metal)}.

    Each supply and bias trunk runs on along its own x into the core's free metal4 band and rises there
    to its metal5 line. The feedback node (out, above C1) and the op-amp output (amp) are one net in the
    pixel, joined on metal5 over the trunk channel."""
    points = {}
    trunks = {"vref": "vref", "vbp": "vbp", "vdd": "vdd", "vcasn": "vcasn", "lna": "amp", "vss": "vss"}
    for net, port in trunks.items():
        # vref is labelled twice, once on the switch's p-well tap; the trunk is the longer shape
        shapes = [router.obstacles.under(M3, *point) for point, layer in lna.ports(port) if layer == M3]
        trunk = max(shapes, key=lambda shape: shape[3] - shape[1])
        x, y = snap((trunk[0] + trunk[2]) / 2), lines[net]
        if y < trunk[1] + 0.25:
            router.rect(M3, trunk[0], y - 0.25, trunk[2], trunk[1] + 0.1, f"lna {net} trunk", [trunk])
        elif y > trunk[3] - 0.25:
            router.rect(M3, trunk[0], trunk[3] - 0.1, trunk[2], y + 0.25, f"lna {net} trunk", [trunk])
        router.via(x, y, M3, M5, f"lna {net} rise", [trunk])
        points[net] = (x, y, M5)

    # out to amp, rising from out's line 30 um along it, where the line has cleared C1's metal4 ring
    (ox, oy), _ = lna.port("out")
    out = router.obstacles.under(M2, ox, oy)
    amp = router.obstacles.under(M3, *lna.port("amp")[0])
    join_x, amp_x, amp_y = snap(out[0] + 30.0), snap((amp[0] + amp[2]) / 2), snap(amp[3] - 0.2)
    router.via(join_x, oy, M2, M5, "lna out rise", [out])
    router.via(amp_x, amp_y, M3, M5, "lna amp rise", [amp])
    router.wire(M5, [(join_x, oy), (amp_x, oy), (amp_x, amp_y)], "lna out to amp")

    # on is reached where its metal2 line turns down beside the replica array, 1.3 um under the line
    # and clear of the inp route above it, so the drive's metal4 stays 4.3 um above inp's plane
    on_x, on_y = 68.94, 8.4
    router.via(on_x, on_y, M2, M4, "lna on drop", [router.obstacles.under(M2, on_x, on_y)])
    points["on"] = (on_x, on_y, M4)

    (px, py), _ = lna.port("pad")
    points["pad"] = (px, py, M3)
    return points


def place(library, lna_path):
    """The LNA core at the origin, the register in its pocket, and a column right of the core.

    From the top the column holds the bias, the buffer and the VGA, each turned so that its long side
    runs down the column; the select sits left of the buffer, its input level with the buffer's output."""
    lna = Block(library, lna_path, "aeg_lna_core").put(0.0, 0.0)
    _, _, core_right, core_top = lna.box()
    register = Block(library, REGISTER_GDS, "pixel_register").put(*REGISTER_AT)
    column = snap(core_right + GAP)

    vga = Block(library, BLOCK_GDS.format("aeg_vga_core"), "aeg_vga_core", -math.pi / 2)
    right = snap(column + vga.box()[2] - vga.box()[0])
    bias = Block(library, BLOCK_GDS.format("aeg_bias"), "aeg_bias", -math.pi / 2)
    _, _, x1, y1 = bias.box()
    bias.put(right - x1, core_top - y1)
    buffer = Block(library, BLOCK_GDS.format("aeg_buffer"), "aeg_buffer")
    _, _, x1, y1 = buffer.box()
    buffer.put(right - x1, bias.box()[1] - GAP - y1)

    # The VGA's top-edge vias keep 1.34 um from its MIM units (capm.11), so the channel above it is 1.9 um.
    _, _, _, y1 = vga.box()
    vga.put(column, buffer.box()[1] - 1.9 - y1)
    select = Block(library, BLOCK_GDS.format("aeg_select"), "aeg_select")
    (_, in_y), _ = select.port("in")
    _, _, x1, _ = select.box()
    (_, out_y), _ = buffer.port("out")
    select.put(buffer.box()[0] - 1.4 - x1, out_y - in_y)
    return dict(lna=lna, register=register, bias=bias, buffer=buffer, vga=vga, select=select)


def build(lna_path):
    library = gdstk.Library("aeg_channel", unit=1e-6, precision=5e-9)
    top = library.new_cell("aeg_channel")
    blocks = place(library, lna_path)
    for block in blocks.values():
        top.add(block.reference)
    lna, register, bias, buffer, vga, select = (blocks[name] for name in ("lna", "register", "bias", "buffer", "vga", "select"))
    obstacles = Obstacles(blocks.values())
    router = Router(top, obstacles)
    under = obstacles.under
    core_right = lna.box()[2]
    column, vga_top, right = vga.box()[0], vga.box()[3], vga.box()[2]
    register_right = register.box()[2]

    points = lna_access(router, lna, LINES)
    ends = {}

    def rise(net, x):
        """Metal3 at x up to the net's metal5 line."""
        router.via(x, LINES[net], M3, M5, f"{net} at {x:.2f}")
        ends[net] = max(ends.get(net, x), x)

    def up(x, y0, y1, what):
        router.wire(M3, [(x, y0), (x, y1)], what)

    # register supplies: its metal4 straps rise to the vdd and vss lines
    rx0, ry0, rx1, ry1 = register.box()
    straps = sorted((shape for shape in obstacles.shapes[M4] if shape[3] - shape[1] > 5
                     and rx0 <= shape[0] and shape[2] <= rx1 and ry0 <= shape[1] and shape[3] <= ry1), key=lambda shape: shape[0])
    (vss_x, _), _ = register.port("VSS")
    first_vss = next(index for index, shape in enumerate(straps) if shape[0] <= vss_x <= shape[2])
    for index, strap in enumerate(straps):
        net = "vss" if (index - first_vss) % 2 == 0 else "vdd"
        x = snap((strap[0] + strap[2]) / 2)
        router.rect(M4, x - PAD4 / 2, strap[3] - 0.5, x + PAD4 / 2, LINES[net] + PAD4 / 2, f"register {net} strap", [strap])
        router.via(x, LINES[net], M4, M5, f"register {net} strap")
        ends[net] = max(ends.get(net, x), x)

    # bias: its metal2 buses run the block's length and cross the lines
    for net in ("vss", "vdd", "vbp", "vcasn"):
        bus = under(M2, *bias.port(net)[0])
        x = snap((bus[0] + bus[2]) / 2)
        reach = min(x, snap(right - PAD4 / 2 - 0.31))
        router.via(x, LINES[net], M2, M3, f"bias {net}", [bus])
        if reach != x:
            router.wire(M3, [(x, LINES[net]), (reach, LINES[net])], f"bias {net}", [bus])
        rise(net, reach)

    # VGA's top edge: a stub out of the block, then metal3 up over the buffer
    channel = snap(vga_top + 1.25)
    tops = {}
    for name in ("vss", "in", "vref", "vdd", "vbp", "out"):
        (x, y), layer = vga.port(name)
        pin = under(layer, x, y)
        router.rect(layer, x - WIDTH[layer] / 2, vga_top - 0.3, x + WIDTH[layer] / 2, channel + 0.3, f"vga {name} stub", [pin])
        router.via(x, channel, layer, M3, f"vga {name} stub", [pin])
        tops[name] = x
    buses = {name: under(M2, *buffer.port(name)[0]) for name in ("in", "vss", "vbp", "vdd", "out")}
    level = {name: buffer.port(name)[0][1] for name in buses}

    for name, net in (("vss", "vss"), ("in", "lna"), ("vref", "vref"), ("vdd", "vdd")):
        up(tops[name], channel, LINES[net], f"vga {name}")
        rise(net, tops[name])
    router.via(tops["vdd"], level["vdd"], M2, M3, "buffer vdd", [buses["vdd"]])

    bias_vbp = under(M2, *bias.port("vbp")[0])
    bias_x, bias_y = snap((bias_vbp[0] + bias_vbp[2]) / 2), snap(bias.box()[1] + 0.6)
    router.wire(M3, [(tops["vbp"], channel), (tops["vbp"], bias_y), (bias_x, bias_y)], "vga vbp")
    router.via(bias_x, bias_y, M2, M3, "vga vbp to bias", [bias_vbp])

    up(tops["out"], channel, level["in"], "vga out")
    router.via(tops["out"], level["in"], M2, M3, "vga out to buffer", [buses["in"]])

    # buffer's own taps
    x = snap(tops["vss"] + 2.7)
    router.via(x, level["vbp"], M2, M3, "buffer vbp", [buses["vbp"]])
    up(x, level["vbp"], LINES["vbp"], "buffer vbp")
    rise("vbp", x)
    x = snap(buses["vss"][0] + 0.5)
    router.via(x, level["vss"], M2, M3, "buffer vss", [buses["vss"]])
    up(x, level["vss"], LINES["vss"], "buffer vss")
    rise("vss", x)

    # Three metal4 lines run down the gap between the core and the VGA: the settle drive up to the
    # LNA's on, vcasn down to the VGA's far end, and the VGA's amp up to the channel, where it meets out.
    gap_on, gap_vcasn, gap_vga = snap(core_right - 1.1), snap(column - 1.2), snap(column - 0.5)
    amp = under(M2, *vga.port("amp")[0])
    x, y = snap((amp[0] + amp[2]) / 2), snap(amp[1] + 6.0)
    router.via(x, y, M2, M3, "vga amp", [amp])
    router.wire(M3, [(x, y), (gap_vga, y)], "vga amp", [amp])
    router.via(gap_vga, y, M3, M4, "vga amp")
    router.wire(M4, [(gap_vga, y), (gap_vga, channel), (tops["out"], channel)], "vga amp to out")
    router.via(tops["out"], channel, M3, M4, "vga amp to out")

    strip = under(M2, *vga.port("vcasn")[0])
    x, y, low = snap((strip[0] + strip[2]) / 2), snap(strip[1] + 1.0), snap(vga.box()[1] - 1.5)
    router.via(x, y, M2, M3, "vga vcasn", [strip])
    router.wire(M3, [(x, y), (x, low), (gap_vcasn, low)], "vga vcasn", [strip])
    router.via(gap_vcasn, low, M3, M4, "vga vcasn")
    router.wire(M4, [(gap_vcasn, low), (gap_vcasn, LINES["vcasn"])], "vga vcasn")
    router.via(gap_vcasn, LINES["vcasn"], M4, M5, "vga vcasn")

    # Gain code and settle_vga from the register's right edge to the VGA's left edge: metal3 across,
    # metal4 down, each net on its own column. Their vias stay 1.34 um from the VGA's MIM units.
    columns = {"gain[0]": "g0", "gain[3]": "g3", "settle_vga": "settle", "gain[2]": "g2", "gain[1]": "g1"}
    enter = snap(column - 0.5)
    for index, (pin, port) in enumerate(columns.items()):
        (rx, ry), _ = register.port(pin)
        (vx, vy), _ = vga.port(port)
        stub = under(M2, vx, vy)
        x = snap(register_right + 0.55 + 0.8 * index)
        router.wire(M3, [(rx - 0.1, ry), (x, ry)], f"register {pin}", [under(M3, rx - 0.1, ry)], width=0.3)
        router.via(x, ry, M3, M4, f"register {pin}")
        router.wire(M4, [(x, ry), (x, vy)], f"register {pin}")
        router.via(x, vy, M3, M4, f"register {pin}")
        router.wire(M3, [(x, vy), (enter, vy)], f"register {pin}")
        router.rect(M2, enter - 0.185, stub[1], stub[2] - 0.1, stub[3], f"vga {port} stub", [stub])
        router.via(enter, vy, M2, M3, f"vga {port}", [stub])

    # settle drive: two kit inverters and a tap right of the gain columns, under the select
    kit = kit_cells(library)
    row_x, row_y = DRIVE_AT
    for index, name in enumerate(["inv_1", "inv_1", "tapvpwrvgnd_1"]):
        top.add(gdstk.Reference(kit[name], (row_x + INV_WIDTH * index, row_y)))
    (rx, ry), _ = register.port("settle_lna")
    a1 = (snap(row_x + INV_A[0]), snap(row_y + INV_A[1]))
    y1 = (snap(row_x + INV_Y), snap(row_y + 1.9))
    a2 = (snap(row_x + INV_WIDTH + INV_A[0]), snap(row_y + INV_A[1]))
    y2 = (snap(row_x + INV_WIDTH + INV_Y), snap(row_y + 0.6))
    router.wire(M3, [(rx - 0.1, ry), (a1[0], ry), a1], "settle_lna", [under(M3, rx - 0.1, ry)], width=0.3)
    for point in (a1, y1, a2, y2):
        cut_square(top, MCON, *point)
    stack(top, *a1, M1, M3)
    box(top, M1, y1[0] - 0.16, y1[1] - 0.16, a2[0] + 0.16, y1[1] + 0.16)
    box(top, M1, a2[0] - 0.16, a2[1] - 0.16, a2[0] + 0.16, y1[1] + 0.16)
    stack(top, *y2, M1, M2)
    router.wire(M2, [y2, (gap_on, y2[1])], "lna_on")
    router.via(gap_on, y2[1], M2, M4, "lna_on")
    on_x, on_y, _ = points["on"]
    # up the gap beside the bias rather than beside the replica array, whose metal4 plane is the op-amp's + input
    turn_y, clear_x = snap(LINES["vcasn"] + 1.6), snap((core_right + bias.box()[0]) / 2)
    router.wire(M4, [(gap_on, y2[1]), (gap_on, turn_y), (clear_x, turn_y), (clear_x, on_y), (on_x, on_y)], "lna_on")

    # inverter and select supplies, on metal3 up past the select to the lines
    (_, select_vss_y), _ = select.port("vss")
    select_vss = under(M2, *select.port("vss")[0])
    (_, select_vdd_y), _ = select.port("vdd")
    select_vdd = under(M2, *select.port("vdd")[0])
    ground_x, power_x = snap(row_x + 2.1), snap(row_x + 2.99)
    stack(top, ground_x, row_y, M1, M3)
    up(ground_x, row_y, LINES["vss"], "inverter vss")
    router.via(ground_x, select_vss_y, M2, M3, "select vss", [select_vss])
    rise("vss", ground_x)
    stack(top, power_x, row_y + 2.72, M1, M3)
    up(power_x, row_y + 2.72, LINES["vdd"], "inverter vdd")
    router.rect(M2, select_vdd[2] - 0.1, select_vdd[1], power_x + 0.25, select_vdd[3], "select vdd", [select_vdd])
    router.via(power_x, select_vdd_y, M2, M3, "select vdd", [select_vdd])
    rise("vdd", power_x)

    # buffer output to the select's input, level with it
    select_in = under(M2, *select.port("in")[0])
    router.rect(M2, select_in[2] - 0.1, select_in[1], buses["out"][0] + 0.1, select_in[3], "buf", [select_in, buses["out"]])

    # metal5 lines, from each trunk to the furthest drop or to the pixel's right edge
    for net, y in LINES.items():
        x1 = right if net in ("vdd", "vss", "vref") else ends[net] + WIRE5 / 2
        router.rect(M5, points[net][0] - WIRE5 / 2, y - WIRE5 / 2, x1, y + WIRE5 / 2, f"{net} line")

    # ports: supplies and vref at the right edge, the rest over the pins that the level above reaches
    for net in ("vdd", "vss", "vref"):
        label(top, M5, net, right - 1.0, LINES[net])
    px, py, _ = points["pad"]
    box(top, M3, *under(M3, px, py))
    label(top, M3, "pad", px, py)
    for name in ("col", "sel"):
        pin = under(M2, *select.port(name)[0])
        box(top, M2, *pin)
        label(top, M2, name, (pin[0] + pin[2]) / 2, (pin[1] + pin[3]) / 2)
    inputs = {name: name for name in ("clk", "rst_n", "load", "lna_done", "vga_done")}
    inputs.update({f"data{index}": f"data[{index}]" for index in range(5)})
    for name, pin in inputs.items():
        (x, y), _ = register.port(pin)
        box(top, M3, x + 0.06, y - 0.15, x + 0.56, y + 0.15)
        label(top, M3, name, x + 0.31, y)
    return library


def kit_cells(library):
    """The kit's inv_1 and tap cell, as the blocks brought them in or else from the kit's own GDS."""
    found = {cell.name: cell for cell in library.cells}
    wanted = {name: KIT_PREFIX + name for name in ("inv_1", "tapvpwrvgnd_1")}
    if any(full not in found for full in wanted.values()):
        for cell in gdstk.read_gds(os.path.expandvars(KIT_GDS)).cells:
            if cell.name in wanted.values() and cell.name not in found:
                library.add(cell)
                found[cell.name] = cell
    return {name: found[full] for name, full in wanted.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/aeg_channel.gds")
    parser.add_argument("--lna", default="build/gds/aeg_lna_core.gds", help="the LNA core's GDS")
    args = parser.parse_args()
    library = build(args.lna)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    top = next(cell for cell in library.cells if cell.name == "aeg_channel")
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"aeg_channel: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
