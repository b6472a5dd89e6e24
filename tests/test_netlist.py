"""flow/netlist.py on a small CDL with bus bits, escaped names and continuation lines."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow" / "block.cdl"


def run(tmp_path, text, top="block"):
    source = tmp_path / "block.cdl"
    source.write_text(text)
    out = tmp_path / "block.spice"
    result = subprocess.run([sys.executable, "-B", str(ROOT / "flow" / "netlist.py"), str(source), top, "--out", str(out)],
                            capture_output=True, text=True, timeout=60)
    return result, out


def test_known_netlist(tmp_path):
    result, out = run(tmp_path, CASE.read_text())
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()[1:]
    assert lines == [
        ".subckt block clk data0 data1 gain0 VSS VDD",
        "X1 data1 VSS VSS VDD VDD _07_ sky130_fd_sc_hd__inv_1",
        "X2 clk _07_ data0 VSS VSS VDD VDD gain0 sky130_fd_sc_hd__dfstp_1",
        "X3 VDD VSS sky130_fd_sc_hd__tapvpwrvgnd_1",
        ".ends block",
    ]


def test_wrong_top(tmp_path):
    result, out = run(tmp_path, CASE.read_text(), top="pixel")
    assert result.returncode != 0 and not out.exists()
    assert "expected pixel" in result.stderr


def test_garbled_instance(tmp_path):
    result, out = run(tmp_path, CASE.read_text().replace("sky130_fd_sc_hd__inv_1", "inv_1"))
    assert result.returncode != 0 and not out.exists()
    assert "unparsed instance" in result.stderr


def test_unknown_line(tmp_path):
    result, out = run(tmp_path, CASE.read_text().replace("X_23_", "M_23_"))
    assert result.returncode != 0 and "unparsed line" in result.stderr


def test_unfinished_subcircuit(tmp_path):
    result, out = run(tmp_path, CASE.read_text().replace(".ENDS block", ""))
    assert result.returncode != 0 and "no complete subcircuit" in result.stderr


def test_missing_file(tmp_path):
    out = tmp_path / "block.spice"
    result = subprocess.run([sys.executable, "-B", str(ROOT / "flow" / "netlist.py"), str(tmp_path / "none.cdl"), "block",
                             "--out", str(out)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and not out.exists()
