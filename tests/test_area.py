"""Channel area estimate: footprints of a netlist worked by hand, and broken netlists."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import area  # noqa: E402

CASE = (ROOT / "tests/cases/area/cells.spice").read_text()


def test_leaf_counts_mim_units_once():
    circuits = area.read_subcircuits(CASE)
    assert area.footprint("leaf", circuits) == pytest.approx(5.2 + 30.72)


def test_top_sums_children_and_continued_lines():
    circuits = area.read_subcircuits(CASE)
    assert area.footprint("top", circuits) == pytest.approx(2 * (5.2 + 30.72) + 24.5)


def test_skipped_child_is_left_out():
    circuits = area.read_subcircuits(CASE)
    assert area.footprint("top", circuits, skip=("leaf",)) == pytest.approx(24.5)


def test_missing_width_fails():
    broken = CASE.replace("w=2 l=1 nf=1", "l=1 nf=1")
    with pytest.raises(area.NetlistError, match="without 'w'"):
        area.footprint("top", area.read_subcircuits(broken))


def test_unknown_subcircuit_fails():
    broken = CASE.replace("XL2 b a vss leaf", "XL2 b a vss leaf2")
    with pytest.raises(area.NetlistError, match="leaf2"):
        area.footprint("top", area.read_subcircuits(broken))


def test_unknown_kit_device_fails():
    broken = CASE.replace("sky130_fd_pr__res_high_po", "sky130_fd_pr__ind_05_125")
    with pytest.raises(area.NetlistError, match="no footprint"):
        area.footprint("top", area.read_subcircuits(broken))


@pytest.mark.parametrize("figures, metrics, missing", [
    ('{"figures": {}}', '{"finish__design__core__area": 100}', "area_um2"),
    ('{"figures": {"aeg_lna_core.area_um2": 1000}}', '{"finish__design__die__area": 100}', "core__area"),
])
def test_missing_report_figure_fails(tmp_path, figures, metrics, missing):
    report, flow = tmp_path / "report.json", tmp_path / "6_report.json"
    report.write_text(figures)
    flow.write_text(metrics)
    with pytest.raises(area.NetlistError, match=missing):
        area.main(["--report", str(report), "--flow-report", str(flow)])


def test_channel_adds_the_drawn_core_the_scaled_rest_and_the_logic(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "case.spice").write_text(CASE + """
.subckt core a b vss
XL1 a b vss leaf
.ends core
.subckt aeg_lna_wells a vss
.ends aeg_lna_wells
.subckt pixel a b vss
XC a b vss core
XT a b vss top
.ends pixel
""")
    result = area.estimate(cells, drawn_core_um2=2 * 35.92, logic_um2=50, core="core", top="pixel")
    assert result["density"] == pytest.approx(2.0)
    assert result["parts"]["other analog blocks, estimated"] == pytest.approx(2 * (2 * 35.92 + 24.5))
    assert result["parts"]["channel"] == pytest.approx(2 * 35.92 + 2 * (2 * 35.92 + 24.5) + 50)
