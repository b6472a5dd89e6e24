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


def test_missing_report_figure_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"figures": {}}')
    with pytest.raises(area.NetlistError, match="area_um2"):
        area.main(["--report", str(report), "--logic-um2", "100"])
