"""flow/slack.py on report excerpts with known slack and violation counts."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
FILES = ["6_corner_slack.rpt", "6_finish.rpt", "5_route_drc.rpt", "5_2_route.log"]


def run(*folders):
    # -B keeps bytecode out of flow/, which the flow target depends on
    pairs = [str(path) for folder in folders for path in (folder, folder)]
    result = subprocess.run([sys.executable, "-B", str(ROOT / "flow" / "slack.py"), *pairs],
                            capture_output=True, text=True, timeout=60)
    return result


def figures(*folders):
    result = run(*folders)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3, result.stdout
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        found[name] = float(value)
    assert list(found) == ["setup_slack_ns", "hold_slack_ns", "route_violations"]
    return found


def copy(case, tmp_path):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    return folder


def fails(folder, says, *others):
    result = run(folder, *others)
    assert result.returncode != 0
    assert result.stdout == ""
    assert says in result.stderr, result.stderr


# Known answers

@pytest.mark.parametrize("case", ["met", "fast_first"])
def test_worst_of_both_corners(case):
    # Setup is worst at slow and hold at fast, and fast_first lists the corners the other way round
    found = figures(CASES / case)
    assert found["setup_slack_ns"] == pytest.approx(4.1593, abs=1e-4)
    assert found["hold_slack_ns"] == pytest.approx(0.1869, abs=1e-4)
    assert found["route_violations"] == 0


def test_negative_slack():
    found = figures(CASES / "negative")
    assert found["setup_slack_ns"] == pytest.approx(-0.2310, abs=1e-4)
    assert found["hold_slack_ns"] == pytest.approx(-0.0420, abs=1e-4)


def test_violations_counted():
    found = figures(CASES / "violations")
    assert found["route_violations"] == 3


# Two blocks, the worse one first and last

@pytest.mark.parametrize("order", [("met", "negative"), ("negative", "met")])
def test_worst_of_two_blocks(order):
    found = figures(*(CASES / case for case in order))
    assert found["setup_slack_ns"] == pytest.approx(-0.2310, abs=1e-4)
    assert found["hold_slack_ns"] == pytest.approx(-0.0420, abs=1e-4)


@pytest.mark.parametrize("order", [("met", "violations"), ("violations", "met")])
def test_violations_of_two_blocks_add(order):
    assert figures(*(CASES / case for case in order))["route_violations"] == 3


def test_second_block_missing_a_file(tmp_path):
    folder = copy("met", tmp_path)
    (folder / "6_finish.rpt").unlink()
    fails(CASES / "met", "6_finish.rpt: missing", folder)


def test_unpaired_folders():
    result = subprocess.run([sys.executable, "-B", str(ROOT / "flow" / "slack.py"), str(CASES / "met")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "pairs" in result.stderr


# Missing and garbled input

@pytest.mark.parametrize("name", FILES)
def test_missing_file(tmp_path, name):
    folder = copy("met", tmp_path)
    (folder / name).unlink()
    fails(folder, f"{name}: missing")


def test_garbled_corner_line():
    fails(CASES / "garbled", "unparsed line: 'slow hold 0.59q3'")


@pytest.mark.parametrize("name, old, new, says", [
    ("6_corner_slack.rpt", "fast hold 0.1869\n", "", "no hold slack at fast"),
    ("6_corner_slack.rpt", "slow setup 4.1593", "slow setup 1.0e+30", "unparsed line"),
    ("6_corner_slack.rpt", "slow setup 4.1593", "slow setup 1000000000000.0000", "no constrained setup path at slow"),
    ("6_corner_slack.rpt", "fast hold 0.1869", "typical hold 0.1869", "unparsed line"),
    ("6_corner_slack.rpt", "fast hold 0.1869", "fast hold 0.1869\nfast hold 0.2000", "given twice"),
    ("6_finish.rpt", "worst slack max 4.16", "worst slack max 4.1.6", "unparsed line"),
    ("6_finish.rpt", "worst slack max 4.16", "worst slack max 2.08", "disagrees"),
    ("6_finish.rpt", "0.19   slack (MET)", "0.37   slack (MET)", "disagrees"),
    ("6_finish.rpt", "0.19   slack (MET)", "0.19   slack (VIOLATED)", "disagree"),
    ("5_route_drc.rpt", "", "violation type: Short\n\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer met1\n",
     "lists 1 violations"),
    ("5_route_drc.rpt", "", "violation Short at met1\n", "unparsed line"),
    ("5_2_route.log", "Number of violations = 0.", "Number of violations = 2.", "ends with 2"),
    ("5_2_route.log", "Number of violations = ", "Violations: ", "no 'Number of violations' line"),
])
def test_bad_report(tmp_path, name, old, new, says):
    folder = copy("met", tmp_path)
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new) if old else new)
    fails(folder, says)
