"""rebuild_edge's measurement lines on a made-up stage whose band edge follows the voltage across its string."""

import math

import pytest

from harness import errors, run

CYCLE = 2e-6
REQUEST = 10e-3
LNA_RELEASE = REQUEST + 512 * CYCLE
VGA_RELEASE = LNA_RELEASE + 2 ** 16 * CYCLE
END = REQUEST + 0.5
REST = 0.075
STRING = 1e12


def stage(f_rest=3.0, f_empty=5.5, rebuild=0.05, column=True):
    """An LNA output that stands REST above its input less the rebuild current times STRING, that falls to
    its input during the request and regains REST with the time constant rebuild after it, and a
    high-pass whose corner runs linearly from f_empty with nothing across the string to f_rest at REST."""
    params = f"t_request={REQUEST!r} t_lna_release={LNA_RELEASE!r} t_vga_release={VGA_RELEASE!r} t_end={END!r}"
    held = (f"(time < {REQUEST!r} ? 1 : (time < {LNA_RELEASE!r} ? 0 : "
            f"1 - exp(-(time - {LNA_RELEASE!r})/{rebuild})))")
    across = "(v(xpix.lna) - v(xpix.xl.xst.inn))"
    corner = f"({f_empty} + ({f_rest} - {f_empty})*{across}/{REST})"
    output = "EOUT col_out 0 x 0 250\n" if column else ""
    return f""".param {params}
.csparam {params}
VREF vref 0 0.45
VINN xpix.xl.xst.inn 0 0.45
BDRIVE drive 0 v = 0.45 + {REST}*{held} + 20*v(x)
RSTRING drive xpix.lna {STRING}
IREBUILD xpix.lna xpix.xl.xst.inn dc 0
VS src 0 dc 0 ac 1
CH src x 1u
BG x 0 i = 2*pi*1u*{corner}*v(x)
{output}"""


def corner_at(volts, f_rest=3.0, f_empty=5.5):
    return f_empty + (f_rest - f_empty) * volts / REST


def measured(corner):
    """The -3 dB point against the gain at 100 Hz, as the bench reads a first-order corner."""
    return corner * math.sqrt(5000 / (5000 + corner ** 2))


def limit_voltage(f_rest=3.0, f_empty=5.5, limit=5.0):
    corner = limit * math.sqrt(5000 / (5000 - limit ** 2))
    return REST * (f_empty - corner) / (f_empty - f_rest)


def test_band_edge_against_the_voltage():
    figures, log = run("rebuild_edge.sp", stage())
    assert not errors(log), log
    assert figures["rest_mv"] == pytest.approx(75, abs=0.01)
    assert figures["rest_f_low_hz"] == pytest.approx(measured(3.0), rel=2e-3)
    for target in (0, 25, 50, 80, 130):
        assert figures[f"f_low_hz_at_mv_{target}"] == pytest.approx(measured(corner_at(target / 1000)), rel=2e-3)
        assert figures[f"lna_f_low_hz_at_mv_{target}"] == pytest.approx(measured(corner_at(target / 1000)), rel=2e-3)
        assert figures[f"lna_offset_mv_at_mv_{target}"] == pytest.approx(target, abs=0.1)
        assert figures[f"rebuild_current_fa_at_mv_{target}"] == pytest.approx((75 - target) * 1e-3 / STRING * 1e15, abs=0.01)
    assert figures["f_low_max_hz"] == pytest.approx(measured(5.5), rel=2e-3)
    assert figures["f_low_empty_hz"] == figures["f_low_max_hz"]
    assert figures["edge_offset_mv"] == pytest.approx(1000 * limit_voltage(), abs=0.1)


def test_rebuild_in_time_and_the_edge_at_release():
    figures, log = run("rebuild_edge.sp", stage())
    assert figures["before_request_mv"] == pytest.approx(75, abs=0.01), log
    for percent in (25, 50, 75, 90):
        expected = LNA_RELEASE - REQUEST - 0.05 * math.log(1 - percent / 100)
        assert figures[f"rebuild_s_at_percent_{percent}"] == pytest.approx(expected, rel=0.01)
    at_release = REST * (1 - math.exp(-(VGA_RELEASE - LNA_RELEASE) / 0.05))
    assert figures["at_vga_release_mv"] == pytest.approx(1000 * at_release, rel=0.01)
    assert figures["f_low_at_vga_release_hz"] == pytest.approx(measured(corner_at(at_release)), rel=5e-3)
    edge_back = LNA_RELEASE - REQUEST - 0.05 * math.log(1 - limit_voltage() / REST)
    assert figures["edge_back_s"] == pytest.approx(edge_back, rel=0.02)
    assert figures["edge_margin_s"] == pytest.approx(VGA_RELEASE - REQUEST - edge_back, rel=0.01)


def test_a_slower_rebuild_brings_the_edge_back_later():
    fast, _ = run("rebuild_edge.sp", stage(rebuild=0.05))
    slow, _ = run("rebuild_edge.sp", stage(rebuild=0.1))
    fast_after = fast["edge_back_s"] - (LNA_RELEASE - REQUEST)
    slow_after = slow["edge_back_s"] - (LNA_RELEASE - REQUEST)
    assert slow_after == pytest.approx(2 * fast_after, rel=0.03)


def test_an_edge_that_never_exceeds_the_limit():
    figures, log = run("rebuild_edge.sp", stage(f_rest=3.0, f_empty=4.5))
    assert not errors(log), log
    assert "stays under the limit" in log
    assert "edge_offset_mv" not in figures and "edge_back_s" not in figures
    assert figures["f_low_max_hz"] == pytest.approx(measured(4.5), rel=2e-3)


def test_an_edge_that_rises_with_the_voltage_is_not_taken_for_a_return():
    figures, log = run("rebuild_edge.sp", stage(f_rest=6.0, f_empty=4.0))
    assert errors(log)
    assert "edge_back_s" not in figures
    assert figures["f_low_empty_hz"] == pytest.approx(measured(4.0), rel=2e-3)
    assert figures["f_low_max_hz"] == pytest.approx(measured(corner_at(0.075, 6.0, 4.0)), rel=2e-3)
    assert figures["f_low_at_vga_release_hz"] > 5


def test_a_rebuild_that_never_arrives_fails():
    _, log = run("rebuild_edge.sp", stage(rebuild=10.0))
    assert errors(log)


def test_without_the_column_fails():
    _, log = run("rebuild_edge.sp", stage(column=False))
    assert errors(log)
