#!/usr/bin/env python3
"""Estimate the whole channel's area from its schematics, scaled by the drawn LNA core."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Footprint of one device with its share of spacing, in um. These are rough drawn sizes of the
# kit's rules (contacted diffusion beside a gate, MIM spacing, poly resistor heads, well spacing).
GATE_EXTENSION = 1.0
FINGER_SPACING = 0.6
MIM_SPACING = 1.2
RESISTOR_HEADS = 4.0
RESISTOR_SPACING = 1.4
WELL_SPACING = 1.3
DEEP_WELL_SPACING = 4.5
STANDARD_CELLS = {"sky130_fd_sc_hd__inv_1": 1.38 * 2.72}

PARAMETER = re.compile(r"(\w+)\s*=\s*([-+0-9.eE]+)")


class NetlistError(ValueError):
    pass


def read_subcircuits(text):
    """Map each subcircuit's name to its instance lines (continuations joined, comments dropped)."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            subcircuits[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "xd":
            subcircuits[current].append(line)
    return subcircuits


def parameters(line):
    return {name.lower(): float(value) for name, value in PARAMETER.findall(line)}


def device_area(line):
    """Footprint of one kit device, or None if the line calls a subcircuit."""
    words = line.split()
    values = parameters(line)
    model = next((word for word in words[1:] if word.startswith("sky130_")), None)
    if model is None:
        return None
    # the kit's MIM lines carry the count twice, as mult and m
    count = values.get("m", values.get("mult", 1))
    try:
        if "fet" in model:
            fingers = values.get("nf", 1)
            area = fingers * (values["l"] + GATE_EXTENSION) * (values["w"] / fingers + FINGER_SPACING)
        elif "cap_mim" in model:
            area = (values["w"] + MIM_SPACING) * (values["l"] + MIM_SPACING)
        elif "res_" in model:
            area = (values["w"] + RESISTOR_SPACING) * (values["l"] + RESISTOR_HEADS)
        elif "diode_ps2dn" in model:
            area = (math.sqrt(values["area"]) + DEEP_WELL_SPACING) ** 2
        elif "diode_pw2dn" in model:
            area = 0.0
        elif "diode_ps2nw" in model:
            area = (math.sqrt(values["area"]) + WELL_SPACING) ** 2
        elif model in STANDARD_CELLS:
            area = STANDARD_CELLS[model]
        else:
            raise NetlistError(f"no footprint for {model}: {line}")
    except KeyError as missing:
        raise NetlistError(f"{model} without {missing}: {line}") from None
    return count * area


def footprint(name, subcircuits, skip=()):
    """Summed device footprints of a subcircuit and everything it places, in um2."""
    if name not in subcircuits:
        raise NetlistError(f"subcircuit {name} is not defined")
    total = 0.0
    for line in subcircuits[name]:
        area = device_area(line)
        if area is not None:
            total += area
            continue
        child = [word for word in line.split() if "=" not in word][-1]
        if child not in skip:
            total += footprint(child, subcircuits, skip)
    return total


def estimate(cells, drawn_core_um2, logic_um2, core="aeg_lna_core", top="aeg_pixel"):
    """Area of each part of the channel: the drawn core as drawn, the rest scaled like the core."""
    subcircuits = {}
    for path in sorted(Path(cells).glob("*.spice")):
        subcircuits.update(read_subcircuits(path.read_text()))
    if drawn_core_um2 <= 0 or logic_um2 < 0:
        raise NetlistError("the drawn core's and the logic's areas must be positive")

    # the core's wells are drawn in it, though the schematic keeps them in aeg_lna_wells
    core_devices = footprint(core, subcircuits) + 2 * footprint("aeg_lna_wells", subcircuits)
    density = drawn_core_um2 / core_devices
    rest = footprint(top, subcircuits, skip=(core, "aeg_lna_wells"))
    parts = {
        "drawn LNA core": drawn_core_um2,
        "other analog blocks, estimated": rest * density,
        "pixel_config, placed by the flow": logic_um2,
    }
    parts["channel"] = sum(parts.values())
    return {"density": density, "core_devices_um2": core_devices, "rest_devices_um2": rest, "parts": parts}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--report", required=True, help="report.json of signoff/lna_core.toml")
    parser.add_argument("--flow-report", required=True, help="6_report.json of pixel_config's flow")
    args = parser.parse_args(argv)
    figures = json.loads(Path(args.report).read_text()).get("figures", {})
    if "aeg_lna_core.area_um2" not in figures:
        raise NetlistError(f"{args.report} has no aeg_lna_core.area_um2")
    metrics = json.loads(Path(args.flow_report).read_text())
    if "finish__design__core__area" not in metrics:
        raise NetlistError(f"{args.flow_report} has no finish__design__core__area")
    result = estimate(args.cells, figures["aeg_lna_core.area_um2"], metrics["finish__design__core__area"])
    print(f"device footprint of the drawn core = {result['core_devices_um2']:.0f} um2, drawn at {result['density']:.2f} times that")
    print(f"device footprint of the other blocks = {result['rest_devices_um2']:.0f} um2")
    for part, area in result["parts"].items():
        print(f"{part} = {area:.0f} um2")
    side = math.sqrt(result["parts"]["channel"])
    print(f"square side = {side:.1f} um, against the original site's 126 um ({side * side / 126**2:.2f} times its area)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
