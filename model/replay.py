#!/usr/bin/env python3
"""Replay the action-potential train through the model of each corner that the model bench left."""

import argparse
import shutil
import sys
from pathlib import Path

import bench
import extract

FIGURES = ["source_peak_v", "column_peak_v", "column_trough_v", "column_mean_v"]


def replay(corner_folder, train, out):
    """Run benches/replay.sp on one corner's model; return its figures."""
    out.mkdir(parents=True, exist_ok=True)
    for name in ("corner.spice", "aegnode_pixel.spice", "aegnode.osdi"):
        source = corner_folder / name
        if not source.exists():
            raise extract.MeasurementError(f"{source} is missing: run the model bench at this corner first")
        shutil.copy(source, out / name)
    shutil.copy(train, out / "ap_train.txt")
    text = bench.ngspice("replay.sp", out, "replay.log")
    if not (out / "replay.txt").exists():
        raise extract.MeasurementError(f"{out / 'replay.txt'} was not written")
    return extract.read_figures(text, FIGURES)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+", help="run folders of the model bench, one for each corner")
    parser.add_argument("--train", required=True, help="the train from tests/cases/ap_train.py")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    for folder in map(Path, args.corners):
        figures = replay(folder, Path(args.train), Path(args.out) / folder.name)
        gain = (figures["column_peak_v"] - figures["column_mean_v"]) / figures["source_peak_v"]
        print(f"{folder.name}: " + ", ".join(f"{name} = {value:.4g}" for name, value in figures.items())
              + f", peak over the mean per source peak = {gain:.1f} V/V")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (extract.MeasurementError, OSError) as error:
        print(f"replay failed: {error}", file=sys.stderr)
        sys.exit(1)
