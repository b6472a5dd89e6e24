"""Bit order and sense of benches/logic.spice, through ngspice, d_cosim and Icarus."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ("column_sequencer.sv", "pixel_register.sv", "pixel_config.sv")
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
VDD = 1.8
PERIOD_US = 2.0
RELEASE_US = 10.0

# Writes as (rising clock edge in us, addr[1:0], data[4:0]), and what the kit inverters must show afterwards.
# The holds are 2^4, 2^6 and 2^3 cycles, unequal, so a swapped address or data bit moves a fall.
WRITES = [(20.5, "01", "00100"), (30.5, "10", "00110"), (40.5, "11", "00011"),
          (50.5, "00", "00001"), (60.5, "00", "00010"), (70.5, "00", "00100"), (80.5, "00", "01000"),
          (100.5, "00", "10110"), (300.5, "00", "01001")]
SAMPLES = {
    "waiting": (15, dict(settle_lna=1, settle_vga=1)),
    "after_0001": (54, dict(g0=1, g1=0, g2=0, g3=0, settle_lna=1, settle_vga=1)),
    "after_0010": (64, dict(g0=0, g1=1, g2=0, g3=0)),
    "after_0100": (74, dict(g0=0, g1=0, g2=1, g3=0)),
    "after_1000": (84, dict(g0=0, g1=0, g2=0, g3=1, settle_lna=1, settle_vga=1)),
    "lna_hold": (130, dict(g0=0, g1=1, g2=1, g3=0, settle_lna=1, settle_vga=1)),
    "rebuild_hold": (136, dict(settle_lna=0, settle_vga=1)),
    "rebuild_end": (258, dict(settle_lna=0, settle_vga=1)),
    "idle": (263, dict(settle_lna=0, settle_vga=0)),
    "write_hold": (314, dict(g0=1, g1=0, g2=0, g3=1, settle_lna=0, settle_vga=1)),
    "after_write": (319, dict(settle_lna=0, settle_vga=0)),
}

def pwl(edges):
    """A PWL source that is high over each (start, end) window in us, with 10 ns edges."""
    points = ["0 0"]
    for start, end in edges:
        points += [f"{start}u 0", f"{start + 0.01}u {VDD}", f"{end}u {VDD}", f"{end + 0.01}u 0"]
    return "pwl(" + " ".join(points) + ")"


def deck(include):
    windows = [(edge - 0.9, edge + 0.9) for edge, _, _ in WRITES]
    lines = [
        "pixel_logic bit order",
        f".lib {PDK}/libs.tech/combined/sky130.lib.spice tt",
        f".include {PDK}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".include {include}",
        ".option gmin=1e-20",
        f".param vdd={VDD}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"vrst rst_n 0 pwl(0 0 {RELEASE_US}u 0 {RELEASE_US + 0.01}u {{vdd}})",
        f"vclk clk 0 pulse(0 {{vdd}} 0.5u 10n 10n {PERIOD_US / 2 - 0.01}u {PERIOD_US}u)",
        f"vwr wr 0 {pwl(windows)}",
    ]
    for bit in range(2):
        high = [window for window, (_, addr, _) in zip(windows, WRITES) if addr[1 - bit] == "1"]
        lines.append(f"va{bit} a{bit} 0 {pwl(high) if high else '0'}")
    for bit in range(5):
        high = [window for window, (_, _, data) in zip(windows, WRITES) if data[4 - bit] == "1"]
        lines.append(f"vd{bit} d{bit} 0 {pwl(high) if high else '0'}")
    lines.append("xlogic clk rst_n wr a0 a1 d0 d1 d2 d3 d4 g0 g1 g2 g3 settle_lna settle_vga vdd vss pixel_logic")
    lines += [".control", "set num_threads=1", "save g0 g1 g2 g3 settle_lna settle_vga", "tran 1u 330u"]
    for name, (time, expected) in SAMPLES.items():
        for node in expected:
            lines.append(f"meas tran {name}__{node} find v({node}) at={time}u")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def levels(log):
    found = {}
    for name, value in re.findall(r"^(\w+__\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        found[name] = float(value)
    return found


def judge(found):
    """Names of the samples whose level is missing, mid-rail or of the wrong sense."""
    wrong = []
    for name, (_, expected) in SAMPLES.items():
        for node, bit in expected.items():
            value = found.get(f"{name}__{node}")
            if value is None or not (value > 0.9 * VDD if bit else value < 0.1 * VDD):
                wrong.append(f"{name}__{node}")
    return wrong


@pytest.fixture(scope="module")
def cosim_log(tmp_path_factory):
    # ngspice lowers the case of sim_args, so we run in the scratch folder and give a relative path
    folder = tmp_path_factory.mktemp("logic")
    vvp = folder / "build" / "rtl" / "pixel_config.vvp"
    vvp.parent.mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-s", "pixel_config_cosim", "-o", str(vvp),
                    *(str(ROOT / "rtl" / name) for name in RTL), str(ROOT / "tb/pixel_config_cosim.sv")], check=True)
    include = (ROOT / "benches/logic.spice").read_text()
    assert "$ROOT/build/rtl/pixel_config.vvp" in include
    include = include.replace("$ROOT/build/rtl/pixel_config.vvp", "./build/rtl/pixel_config.vvp")
    (folder / "logic.spice").write_text(include)
    (folder / "bitorder.sp").write_text(deck("logic.spice"))
    run = subprocess.run(["ngspice", "-b", "bitorder.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def test_each_bit_reaches_its_own_output(cosim_log):
    assert judge(levels(cosim_log)) == []


def test_judge_catches_swapped_bits():
    found = {f"{name}__{node}": VDD * bit for name, (_, expected) in SAMPLES.items() for node, bit in expected.items()}
    assert judge(found) == []
    found["after_0001__g0"], found["after_0001__g3"] = found["after_0001__g3"], found["after_0001__g0"]
    assert judge(found) == ["after_0001__g0", "after_0001__g3"]


def test_judge_catches_swapped_holds():
    found = {f"{name}__{node}": VDD * bit for name, (_, expected) in SAMPLES.items() for node, bit in expected.items()}
    found["rebuild_hold__settle_lna"] = VDD
    found["idle__settle_vga"] = VDD
    assert judge(found) == ["rebuild_hold__settle_lna", "idle__settle_vga"]


def test_judge_catches_inverted_and_missing_levels():
    found = {f"{name}__{node}": VDD * (1 - bit) for name, (_, expected) in SAMPLES.items() for node, bit in expected.items()}
    assert len(judge(found)) == sum(len(expected) for _, expected in SAMPLES.values())
    assert len(judge({})) == len(judge(found))
    assert "after_0001__g0" in judge(levels("after_0001__g0 = 0.9\n"))
