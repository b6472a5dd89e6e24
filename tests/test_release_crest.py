"""release_crest's measurement lines on a made-up column whose stored offset is known."""

import math

import pytest

from harness import errors, run

CYCLE = 2e-6
PERIOD = 4096 * CYCLE
HALF = PERIOD / 2
WRITE_TIME = 512 * CYCLE
LNA_TIME = 512 * CYCLE
VGA_HOLD = 2 ** 16 * CYCLE
BAND = 0.05


def event_times(power_window=0.6, window=0.4):
    """The deck's event times, from its own parameter lines."""
    mean_release = HALF * math.ceil(power_window / HALF)
    crest_release = PERIOD * (math.ceil((mean_release + window) / PERIOD) + 0.75)
    request_lna = HALF * math.ceil((crest_release + window) / HALF)
    request = request_lna - LNA_TIME
    request_release = request_lna + VGA_HOLD
    return dict(period=PERIOD, window=window, t_mean_write=mean_release - WRITE_TIME, t_mean_release=mean_release,
                t_crest_write=crest_release - WRITE_TIME, t_crest_release=crest_release, t_request=request,
                t_request_release=request_release, t_end=request_release + window)


def column(stored=0.25, decay=0.05, own=-0.1, own_decay=0.03, baseline=1.0, tone=0.25, window=0.4, lna=True):
    """A column that carries a tone, loses its own offset after every release and keeps a stored one after the crest's."""
    times = event_times(window=window)
    params = " ".join(f"{name}={value!r}" for name, value in times.items())
    mean, crest, request = times["t_mean_release"], times["t_crest_release"], times["t_request_release"]
    wave = (f"{baseline} + {tone}*sin(2*pi*time/{PERIOD!r})"
            + "".join(f" + {own}*u(time-{at!r})*exp(-(time-{at!r})/{own_decay})" for at in (mean, crest, request))
            + f" + {stored}*u(time-{crest!r})*exp(-(time-{crest!r})/{decay})")
    lna_line = f"BLNA xpix.lna 0 v = 0.52 - 0.0245*sin(2*pi*time/{PERIOD!r})\n" if lna else ""
    return f".param {params}\n.csparam {params}\nBCOL col_out 0 v = {wave}\n{lna_line}"


def first_period(stored, decay):
    return stored * decay / PERIOD * (1 - math.exp(-PERIOD / decay))


def test_stored_offset_and_its_drain():
    figures, log = run("release_crest.sp", column())
    assert not errors(log), log
    assert figures["baseline_v"] == pytest.approx(1.0, abs=1e-3)
    assert figures["tone_v"] == pytest.approx(0.25, rel=0.01)
    assert figures["stored_offset_v"] == pytest.approx(first_period(0.25, 0.05), rel=0.03)
    assert figures["stored_drain_s"] == pytest.approx(0.05 * math.log(0.25 / BAND), rel=0.03)
    assert figures["stored_drain_estimate_s"] == pytest.approx(0.05 * math.log(0.25 / BAND), rel=0.03)
    assert figures["decay_s"] == pytest.approx(0.05, rel=0.03)
    assert figures["lna_crest_release_mv"] == pytest.approx(24.5, rel=0.01)
    assert figures["lna_mean_release_mv"] == pytest.approx(0, abs=0.3)


def test_own_offset_cancels_and_the_request_reads_both_ways():
    figures, _ = run("release_crest.sp", column())
    first_own = first_period(-0.1, 0.03)
    assert figures["mean_shift_v"] == pytest.approx(first_own, rel=0.05)
    assert figures["crest_shift_v"] == pytest.approx(first_own + first_period(0.25, 0.05), rel=0.05)
    assert figures["request_residual_v"] == pytest.approx(first_own, rel=0.05)
    assert figures["request_against_mean_v"] == pytest.approx(0, abs=2e-3)
    assert figures["request_final_residual_v"] == pytest.approx(0, abs=2e-3)
    assert figures["stored_left_v"] == pytest.approx(0, abs=2e-3)


def test_a_slower_drain_takes_longer():
    fast, _ = run("release_crest.sp", column(decay=0.05))
    slow, _ = run("release_crest.sp", column(decay=0.1))
    assert slow["stored_drain_s"] == pytest.approx(2 * fast["stored_drain_s"], rel=0.05)


def test_the_other_crest_keeps_its_sign():
    figures, log = run("release_crest.sp", column(stored=-0.25))
    assert figures["stored_offset_v"] == pytest.approx(-first_period(0.25, 0.05), rel=0.03), log
    assert figures["stored_fraction"] < 0
    assert figures["stored_drain_s"] == pytest.approx(0.05 * math.log(0.25 / BAND), rel=0.03)


def test_a_window_too_short_to_drain_gives_only_the_estimate():
    figures, log = run("release_crest.sp", column(decay=1.0, window=0.4))
    assert "stored_drain_s" not in figures
    assert "still above the band" in log
    assert figures["stored_drain_estimate_s"] == pytest.approx(1.0 * math.log(0.25 / BAND), rel=0.05)


def test_no_stored_offset_drains_at_once():
    figures, log = run("release_crest.sp", column(stored=0.0))
    assert figures["stored_offset_v"] == pytest.approx(0, abs=2e-3), log
    assert figures["stored_drain_s"] == 0
    assert "no decay of the stored offset" in log


def test_without_the_lna_output_fails():
    _, log = run("release_crest.sp", column(lna=False))
    assert errors(log)


def test_without_the_column_fails():
    _, log = run("release_crest.sp", column().replace("BCOL col_out", "BCOL col_far"))
    assert errors(log)
