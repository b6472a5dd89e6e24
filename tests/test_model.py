"""The model bench's measurements, on signals with known answers and on ngspice output from tests/cases/model."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import extract  # noqa: E402
import generate  # noqa: E402

F = np.logspace(-3, 6, 181)
S = 2j*math.pi*F


def band(low, high, gain=250.0):
    """A first-order high pass at low and low pass at high."""
    return gain*(S/(2*math.pi*low))/(1 + S/(2*math.pi*low))/(1 + S/(2*math.pi*high))


# ngspice output

def test_a_table_reads_complex_and_real_vectors():
    f, vectors = extract.read_table(CASES / "band.txt")
    assert len(f) == 81 and f[0] == pytest.approx(0.01) and f[-1] == pytest.approx(1e6)
    assert np.iscomplexobj(vectors["v(out)"]) and vectors["v(out)"][0] == pytest.approx(1.11143210e-05 + 3.33329629e-03j)
    f, vectors = extract.read_table(CASES / "spectrum.txt")
    assert not np.iscomplexobj(vectors["inoise_spectrum"]) and len(f) == 41


@pytest.mark.parametrize("name", ["garbled.txt", "nan.txt", "absent.txt"])
def test_a_garbled_or_missing_table_fails(name):
    with pytest.raises(extract.MeasurementError):
        extract.read_table(CASES / name)


def test_figures_of_a_log():
    text = (CASES / "model_pixel.log").read_text()
    gains = bench.gains(text)
    assert len(gains) == 16 and gains[0] == pytest.approx(17.726110916) and gains[15] == pytest.approx(16*gains[0], rel=1e-3)
    assert extract.read_figures(text, ["noise_total"])["noise_total"] == pytest.approx(4.48819e-05, rel=1e-5)


def test_a_missing_twice_printed_or_garbled_figure_fails():
    text = (CASES / "model_pixel.log").read_text()
    with pytest.raises(extract.MeasurementError):
        bench.gains(text.replace("gain_code_7 =", "gain_kode_7 ="))
    with pytest.raises(extract.MeasurementError):
        extract.read_figures(text + "\nnoise_total = 1e-6\n", ["noise_total"])
    with pytest.raises(extract.MeasurementError):
        extract.read_figures("noise_total = nan\n", ["noise_total"])


def test_a_failed_ngspice_run_is_seen():
    assert bench.FAILURE.search((CASES / "failed.log").read_text())
    assert not bench.FAILURE.search((CASES / "model_pixel.log").read_text())
    assert not bench.FAILURE.search("Warning: sky130_fd_pr__model__parasitic__diode_ps2nw: IKR too small - model effect disabled!\n")


# band edges and gain

@pytest.mark.parametrize("low, high", [(3.0, 10e3), (6.0, 10e3), (3.0, 20e3)])
def test_band_edges_of_a_known_response(low, high):
    assert extract.lower_edge(F, band(low, high)) == pytest.approx(low, rel=0.01)
    assert extract.upper_edge(F, band(low, high)) == pytest.approx(high, rel=0.01)


def test_band_edges_of_an_ngspice_sweep():
    f, vectors = extract.read_table(CASES / "band.txt")
    assert extract.lower_edge(f, vectors["v(out)"]) == pytest.approx(3.0, rel=0.01)
    assert extract.upper_edge(f, vectors["v(out)"]) == pytest.approx(10e3, rel=0.01)


def test_the_lower_edge_is_the_first_rise_through_a_peak():
    s = S/(2*math.pi*4.0)
    peaking = 250*s*s/(s*s + 0.7*s + 1)
    edge = extract.lower_edge(F, peaking)
    assert 2.0 < edge < 4.0 and abs(peaking[np.searchsorted(F, edge)]) > 250/math.sqrt(2)


def test_a_response_without_a_lower_edge_fails():
    with pytest.raises(extract.MeasurementError):
        extract.lower_edge(F, 250/(1 + S/(2*math.pi*10e3)))
    with pytest.raises(extract.MeasurementError):
        extract.interpolate(F, band(3, 10e3), 1e7)


def test_the_worst_gain_error_in_both_orders():
    assert extract.worst_ratio_error([100, 110, 99], [100, 100, 100]) == pytest.approx((10.0, 1))
    assert extract.worst_ratio_error([110, 100, 99], [100, 100, 100]) == pytest.approx((10.0, 0))
    assert extract.worst_ratio_error([50, 100], [100, 100]) == pytest.approx((50.0, 0))
    with pytest.raises(extract.MeasurementError):
        extract.worst_ratio_error([100] * 15, [100] * 16)


def test_op_amp_gain_and_bandwidth():
    a0, gbw = 1e6, 5e5
    gain = a0/(1 + S*a0/(2*math.pi*gbw))
    assert extract.opamp(F, gain) == pytest.approx((a0, gbw), rel=0.01)


# the string's feedback

def test_ladder_admittance_of_known_networks():
    r, cw = 1e12, 4e-15
    assert extract.ladder_admittance(S[:1]*0 + 1e-30j, r, cw, 10)[0] == pytest.approx(1/r)
    assert np.allclose(extract.ladder_admittance(S, r, cw, 1), 1/r)
    assert np.allclose(extract.ladder_admittance(S, r, cw, 2), 1/(r*(1 + S*r*cw/4)))


@pytest.mark.parametrize("r, g", [(1.3e12, 1e-13), (2.6e12, 0.0)])
def test_feedback_fit_recovers_a_known_stage(r, g):
    c1, c2, cw, cin, count = 7e-12, 35e-15, 4.5e-15, 0.5e-12, 10
    # the op-amp input moves a little, more at high frequency; the output follows from its node's currents
    inner = 1e-4*(1 + S/(2*math.pi*1e3))
    current = S*c1*(1 - inner)
    feedback = S*c2 + extract.ladder_admittance(S, r, cw, count) + g
    output = inner - (current - S*cin*inner)/feedback
    found = extract.fit_feedback(F, current, inner - output, inner, count, (0.01, 1e3))
    assert found["r"] == pytest.approx(r, rel=0.01)
    assert found["cw"] == pytest.approx(cw, rel=0.02)
    assert found["c2"] == pytest.approx(c2, rel=0.001)
    assert found["cin"] == pytest.approx(cin, rel=0.02)
    assert found["g"] == pytest.approx(g, abs=2e-15)
    assert found["misfit"] < 1e-4


def stage(input_current, inner_gain, c2, r, cw, g, cin, count):
    """Op-amp input and output of a stage whose input capacitors carry input_current(inner) into
    the op-amp input, and whose op-amp puts inner_gain*out on that input."""
    feedback = S*c2 + extract.ladder_admittance(S, r, cw, count) + g
    # input_current(inner) = a + b inner; KCL: a + b inner = feedback (inner - out) + s cin inner, inner = k out
    a, b = input_current
    out = a/(feedback*(inner_gain - 1) + S*cin*inner_gain - b*inner_gain)
    return inner_gain*out, out


def test_stage_parameters_of_known_blocks():
    a0, gbw, eps = 1e6, 5e5, 1.2e-4
    opamp = a0/(1 + S*a0/(2*math.pi*gbw))
    # LNA from a pad held at 0.12 V; the op-amp input sits at eps*out - out/A
    c1, pad = 7e-12, 0.12
    inn, lna = stage((S*c1*pad, -S*c1), eps - 1/opamp, 35e-15, 1.3e12, 4.5e-15, 1e-13, 0.5e-12, extract.pairs("lna"))
    # VGA at 1111 from 1 V on 480 fF, at 0000 on 30 fF, and the follower at 0.96
    vinn, vga = stage((S*480e-15, -S*480e-15), -1/(opamp*2), 40e-15, 1.8e12, 4e-15, 2e-14, 0.1e-12, extract.pairs("vga"))
    blocks = {"v(pad)": pad + 0*S, "i(vpad)": S*c1*(pad - inn) + S*extract.CPAD*pad, "v(xl.xst.inn)": inn,
              "v(xl.xst.inp)": eps*lna, "v(lna)": lna, "v(vin)": 1 + 0*S, "v(xv.xst.inn)": vinn, "v(vref_vga)": 0*S,
              "v(vga)": vga, "v(col_out)": 0.96*vga}
    at100 = extract.interpolate(F, vga, 100.0)/16
    code0 = (np.array([100.0]), {"v(vin)": np.array([1 + 0j]), "v(xv.xst.inn)": np.array([0j]), "v(vga)": np.array([at100])})
    figures = {"lna_offset": 0.08, "vga_offset": 0.2, "vga_dc": 0.65, "col_dc": 1.0}
    found, misfits = extract.stage_parameters((F, blocks), code0, figures)
    assert found["c1"] == pytest.approx(c1, rel=1e-3) and found["c2l"] == pytest.approx(35e-15, rel=1e-3)
    assert found["rl"] == pytest.approx(1.3e12, rel=0.01) and found["cwl"] == pytest.approx(4.5e-15, rel=0.02)
    assert found["goffl"] == pytest.approx(1e-13, rel=0.02) and found["cinl"] == pytest.approx(0.5e-12, rel=0.02)
    assert found["epsl"] == pytest.approx(eps, rel=0.01)
    assert found["a0l"] == pytest.approx(a0, rel=0.01) and found["gbwl"] == pytest.approx(gbw, rel=0.01)
    assert found["gbwv"] == pytest.approx(2*gbw, rel=0.01)
    assert found["c0"] == pytest.approx(30e-15, rel=1e-3) and found["cu"] == pytest.approx(30e-15, rel=1e-3)
    assert found["rv"] == pytest.approx(1.8e12, rel=0.01) and found["cwv"] == pytest.approx(4e-15, rel=0.02)
    assert found["gf"] == pytest.approx(0.96) and found["vfol"] == pytest.approx(1.0 - 0.96*0.65)
    assert found["offl"] == 0.08 and found["offv"] == 0.2 and max(misfits.values()) < 1e-4
    del blocks["v(xl.xst.inp)"]
    with pytest.raises(extract.MeasurementError):
        extract.stage_parameters((F, blocks), code0, figures)


def test_feedback_fit_needs_points():
    with pytest.raises(extract.MeasurementError):
        extract.fit_feedback(F, S, S, S, 10, (1e7, 1e8))


# noise

def test_noise_fit_recovers_known_weights_and_keeps_them_positive():
    f = np.logspace(0, 3.7, 75)
    white, flicker, current = np.ones_like(f), 1/f, 1/f**2
    weights, misfit = extract.noise_fit(2e-15*white + 5e-13*flicker + 3e-12*current, [white, flicker, current])
    assert weights == pytest.approx([2e-15, 5e-13, 3e-12], rel=1e-6) and misfit < 1e-9
    # unconstrained, the 1/f weight would be negative
    weights, _ = extract.noise_fit(1e-15*(2 - flicker), [white, flicker])
    assert weights[1] == 0 and weights[0] > 0
    with pytest.raises(extract.MeasurementError):
        extract.noise_fit(-white, [white])


# the model itself

def test_the_model_has_the_strings_of_the_cells():
    for stage in generate.STAGES:
        assert extract.pairs(stage) == generate.pairs(stage)


def test_the_instance_carries_every_parameter():
    text = extract.instance({"c1": 8e-12, "offl": -0.01}, "tt")
    assert re.search(r"(?m)^\+ c1=8e-12 offl=-0\.01$", text) and ".subckt aeg_pixel pad col vref g0 g1 g2 g3 " in text


def test_the_compiled_model_scales_its_gain_with_the_code(tmp_path):
    subprocess.run(["openvaf", "--target_cpu", "generic", str(ROOT / "model" / "aegnode.va"), "-o", str(tmp_path / "aegnode.osdi")],
                   check=True, capture_output=True)
    (tmp_path / "aegnode_pixel.spice").write_text(extract.instance({"offl": 0.05, "offv": 0.1, "gf": 0.95, "vfol": 0.4}, "test"))
    deck = """* model at codes 0000 and 1111, and its output level
.include aegnode_pixel.spice
VDD vdd 0 1.8
VR vref 0 0.45
VS src vref dc 0 ac 1
CE src pad 1p
RE src pad 10T
VG g 0 1.8
VSEL sel 0 1.8
VL low 0 0
XPIX pad col vref g g g g low low sel vdd 0 aeg_pixel
CCOL col 0 2p
.control
pre_osdi aegnode.osdi
op
let col_dc = v(col)
print col_dc
ac lin 1 100 100
let gain_1111 = vm(col)
print gain_1111
alter vg dc = 0
ac lin 1 100 100
let gain_0000 = vm(col)
print gain_0000
alter vl dc = 1.8
op
let settled_dc = v(col)
print settled_dc
ac lin 1 100 100
let gain_settled = vm(col)
print gain_settled
.endc
.end
"""
    (tmp_path / "test.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "test.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    figures = extract.read_figures(done.stdout, ["col_dc", "gain_1111", "gain_0000", "settled_dc", "gain_settled"])
    # the electrode's 1 pF against C1's 8 pF, C1/C2 = 200, the VGA at 12 and 0.75, the follower 0.95
    assert figures["gain_1111"] == pytest.approx(200/9 * 12 * 0.95, rel=0.02)
    assert figures["gain_1111"]/figures["gain_0000"] == pytest.approx(16, rel=1e-3)
    assert figures["col_dc"] == pytest.approx(0.4 + 0.95*(0.45 + 0.1), abs=1e-3)
    # closed settle switches short both strings: the offsets go and the gain with them
    assert figures["settled_dc"] == pytest.approx(0.4 + 0.95*0.45, abs=1e-3)
    assert figures["gain_settled"] < 1e-3*figures["gain_0000"]
