#!/usr/bin/env python3
"""Synthetic ten-second action-potential train at the electrode's source, for make replay."""

import argparse
import sys
from pathlib import Path

import numpy as np

SEED = 20261222
DURATION = 10.0
STEP = 25e-6
SPLIT = 5.0
WANDER_HZ = (0.13, 0.37, 0.71)


def cardiac(time, amplitude):
    """Cardiomyocyte-like: sub-millisecond upstroke, plateau, repolarisation near 200 ms."""
    upstroke = 1 - np.exp(-time / 0.4e-3)
    plateau = 1 / (1 + np.exp((time - 0.18) / 0.025))
    return np.where(time >= 0, amplitude * upstroke * plateau * (1 - 0.25 * time / 0.2), 0.0)


def neuron(time, amplitude):
    """Neuron-like: 1 ms spike and a slower after-hyperpolarisation."""
    spike = np.exp(-((time - 0.4e-3) / 0.25e-3) ** 2)
    after = 0.25 * np.exp(-((time - 2.0e-3) / 1.2e-3) ** 2)
    return amplitude * (spike - after)


def train(seed=SEED, duration=DURATION, step=STEP, split=SPLIT):
    random = np.random.default_rng(seed)
    time = np.arange(0.0, duration + step / 2, step)
    signal = np.zeros_like(time)

    # cardiac beats about once a second
    beat = 0.3
    while beat < split - 0.3:
        window = (time >= beat) & (time < beat + 0.4)
        signal[window] += cardiac(time[window] - beat, random.uniform(0.8e-3, 1.1e-3))
        beat += random.uniform(0.8, 1.1)

    # neuron spikes, Poisson at about 8 per second with a 3 ms refractory time
    spike = split + random.exponential(1 / 8)
    while spike < duration - 0.01:
        window = (time >= spike) & (time < spike + 8e-3)
        signal[window] += neuron(time[window] - spike, random.uniform(0.7e-3, 1.2e-3))
        spike += 3e-3 + random.exponential(1 / 8)

    return time, signal + wander(time, random)


def wander(time, random):
    """Baseline wander below 1 Hz."""
    return sum(0.08e-3 * np.sin(2 * np.pi * frequency * time + random.uniform(0, 2 * np.pi))
               for frequency in WANDER_HZ)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="two-column text file for ngspice's filesource")
    args = parser.parse_args(argv)
    time, signal = train()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(out, np.column_stack([time, signal]), fmt="%.6e")
    return 0


if __name__ == "__main__":
    sys.exit(main())
