"""The action-potential train and the replay's handling of missing inputs."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT / "model"))
import ap_train  # noqa: E402
import extract  # noqa: E402
import replay  # noqa: E402


def test_train_is_ten_seconds_of_millivolt_spikes():
    time, signal = ap_train.train()
    assert time[0] == 0 and time[-1] == pytest.approx(10.0)
    assert np.diff(time) == pytest.approx(ap_train.STEP)
    assert 0.8e-3 < signal.max() < 1.4e-3
    assert -0.5e-3 < signal.min() < 0


def test_train_repeats_with_its_seed_and_not_with_another():
    _, first = ap_train.train()
    _, again = ap_train.train()
    _, other = ap_train.train(seed=ap_train.SEED + 1)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_cardiac_beats_come_first_and_neuron_spikes_after():
    time, signal = ap_train.train()
    # a cardiac plateau holds above half a millivolt for over 100 ms; a neuron spike for well under 1 ms
    high = signal > 0.5e-3
    edges = np.flatnonzero(np.diff(high.astype(int)))
    widths = (time[edges[1::2]] - time[edges[0::2]])
    starts = time[edges[0::2]]
    assert np.all(widths[starts < ap_train.SPLIT] > 0.1)
    assert np.all(widths[starts > ap_train.SPLIT] < 1e-3)
    assert (starts < ap_train.SPLIT).sum() >= 4 and (starts > ap_train.SPLIT).sum() >= 20


def test_wander_lies_below_one_hertz():
    time = np.arange(0.0, 100.0, 1e-2)
    wander = ap_train.wander(time, np.random.default_rng(1))
    spectrum = np.abs(np.fft.rfft(wander))
    frequency = np.fft.rfftfreq(len(time), 1e-2)
    assert spectrum[frequency >= 1].max() < 1e-3 * spectrum.max()
    assert 0.1e-3 < np.abs(wander).max() < 0.3e-3


def test_replay_without_the_model_bench_fails(tmp_path):
    train = tmp_path / "ap_train.txt"
    train.write_text("0 0\n1 0\n")
    with pytest.raises(extract.MeasurementError, match="corner.spice is missing"):
        replay.replay(tmp_path / "no_such_corner", train, tmp_path / "out")


def test_replay_command_exits_non_zero_on_a_missing_corner(tmp_path):
    train = tmp_path / "ap_train.txt"
    train.write_text("0 0\n1 0\n")
    done = subprocess.run([sys.executable, str(ROOT / "model" / "replay.py"), str(tmp_path / "missing"), "--train",
                           str(train), "--out", str(tmp_path / "out")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "replay failed" in done.stderr
