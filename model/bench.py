#!/usr/bin/env python3
"""The model bench: the model's parameters from block runs, then the model against the transistor chain."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import extract

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
# ngspice prints these on a failed analysis; the kit's 'IKR too small' warnings are harmless
FAILURE = re.compile(r"(?im)^.*\b(error|aborted|singular matrix|timestep too small|no convergence)\b.*$")
CODES = range(16)


def ngspice(deck, folder, log):
    """Run one of the bench's decks in the run folder; a failed or incomplete run stops the bench."""
    done = subprocess.run(["ngspice", "-b", str(BENCHES / deck)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    failure = FAILURE.search(text)
    if done.returncode or failure:
        raise extract.MeasurementError(f"{deck}: {failure[0].strip() if failure else f'ngspice exited with {done.returncode}'}")
    return text


def gains(text):
    names = [f"gain_code_{code}" for code in CODES]
    figures = extract.read_figures(text, names)
    return np.array([figures[name] for name in names])


def band(path):
    """Lower and upper -3 dB frequencies and the gain at 10 Hz of a sweep from the electrode's source."""
    f, vectors = extract.read_table(path)
    gain = extract.column(vectors, "v(col_out)")
    return extract.lower_edge(f, gain), extract.upper_edge(f, gain), abs(extract.interpolate(f, gain, 10.0))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    start = time.process_time()
    (folder / "corner.spice").write_text(f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n")
    subprocess.run(["openvaf", "--target_cpu", "generic", str(ROOT / "model" / "aegnode.va"), "-o", str(folder / "aegnode.osdi")],
                   check=True, capture_output=True)

    # block runs, and the parameters they give
    text = ngspice("model_blocks.sp", folder, "blocks.log")
    figures = extract.read_figures(text, ["lna_offset", "vga_offset", "vga_dc", "col_dc"])
    parameters, misfits = extract.stage_parameters(extract.read_table(folder / "blocks_1111.txt"),
                                                   extract.read_table(folder / "blocks_0000.txt"), figures)
    (folder / "aegnode_pixel.spice").write_text(extract.instance(parameters, corner))

    # noise: the LNA block's, matched by the model's own sources, each run alone
    ngspice("model_noise.sp", folder, "model_noise.log")
    f, block = extract.read_table(folder / "noise_all.txt")
    target = extract.column(block, "inoise_spectrum")**2
    spectra = {}
    for label in ("fixture", "white", "flicker", "string", "junctions"):
        scale, vectors = extract.read_table(folder / f"model_noise_{label}.txt")
        if scale.shape != f.shape or not np.allclose(scale, f):
            raise extract.MeasurementError(f"the model's noise {label} has other frequencies than the block's")
        spectra[label] = extract.column(vectors, "inoise_spectrum")**2
    units = [spectra[label] - spectra["fixture"] for label in ("white", "flicker", "string", "junctions")]
    weights, noise_misfit = extract.noise_fit(target - spectra["fixture"], units)
    parameters.update(zip(("enl", "kfl", "kstrl", "injl"), weights))
    (folder / "aegnode_pixel.spice").write_text(extract.instance(parameters, corner))

    # the model and the transistors in the fixture
    model_text = ngspice("model_pixel.sp", folder, "model_pixel.log")
    chain_text = ngspice("model_chain.sp", folder, "model_chain.log")
    model_gains, chain_gains = gains(model_text), gains(chain_text)
    error, worst = extract.worst_ratio_error(model_gains, chain_gains)
    model_low, model_high, model_10 = band(folder / "model_ac.txt")
    chain_low, chain_high, chain_10 = band(folder / "chain_ac.txt")
    model = extract.read_figures(model_text, ["noise_total", "col_dc"])
    chain = extract.read_figures(chain_text, ["noise_total", "col_dc"])

    results = {
        "gain_error_pct": error,
        "gain_error_code": worst,
        "model_gain_vv": model_gains[15],
        "chain_gain_vv": chain_gains[15],
        "model_f_low_hz": model_low,
        "chain_f_low_hz": chain_low,
        "f_low_error_pct": abs(model_low/chain_low - 1)*100,
        "model_gain_10hz_vv": model_10,
        "chain_gain_10hz_vv": chain_10,
        "gain_10hz_error_db": abs(20*math.log10(model_10/chain_10)),
        "model_noise_uvrms": model["noise_total"]*1e6,
        "chain_noise_uvrms": chain["noise_total"]*1e6,
        "noise_error_pct": abs(model["noise_total"]/chain["noise_total"] - 1)*100,
        "model_f_high_hz": model_high,
        "chain_f_high_hz": chain_high,
        "model_col_dc_v": model["col_dc"],
        "chain_col_dc_v": chain["col_dc"],
        "lna_fit_misfit_pct": misfits["lna_misfit"]*100,
        "vga_fit_misfit_pct": misfits["vga_misfit"]*100,
        "noise_fit_misfit_pct": noise_misfit*100,
        "bench_cpu_s": time.process_time() + sum(os.times()[2:4]) - start,
    }
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (extract.MeasurementError, subprocess.CalledProcessError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
