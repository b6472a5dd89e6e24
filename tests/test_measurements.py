"""The benches' measurement lines, run on made-up circuits whose answers are known."""

import math

import pytest

from harness import errors, run

SUPPLY = "VDD vdd 0 1.8\n"


# chain_thd

def thd_circuit(second=0.0, third=0.0, drift=0.0, fundamental=0.25, buffer="BBUF xpix.buf 0 v = 1.2 + 0.25*sin(2*pi*100*time)"):
    wave = f"0.9 + {fundamental}*sin(2*pi*100*time) + {second}*sin(4*pi*100*time) + {third}*sin(6*pi*100*time) + {drift}*time"
    return f"{SUPPLY}BOUT col_out 0 v = {wave}\n{buffer}\n"


def test_thd_of_a_known_second_harmonic():
    figures, log = run("chain_thd.sp", thd_circuit(second=2.5e-3))
    assert figures["thd_pct"] == pytest.approx(1.0, rel=0.02), log
    assert figures["output_mv"] == pytest.approx(250, rel=0.01)


def test_thd_counts_the_third_harmonic_and_ignores_drift():
    figures, _ = run("chain_thd.sp", thd_circuit(third=1.25e-3, drift=1.0))
    assert figures["thd_pct"] == pytest.approx(0.5, rel=0.03)


def test_thd_of_a_clean_tone_is_small():
    figures, _ = run("chain_thd.sp", thd_circuit())
    assert figures["thd_pct"] < 0.01


def test_source_headroom_is_the_least_value():
    figures, _ = run("chain_thd.sp", thd_circuit(buffer="BBUF xpix.buf 0 v = 1.2 + 0.25*sin(2*pi*100*time)"))
    assert figures["source_vsd_min_v"] == pytest.approx(1.8 - 1.45, abs=2e-3)
    figures, _ = run("chain_thd.sp", thd_circuit(buffer="BBUF xpix.buf 0 v = 1.2 - 0.1*sin(2*pi*100*time)"))
    assert figures["source_vsd_min_v"] == pytest.approx(1.8 - 1.3, abs=2e-3)


def test_thd_without_a_tone_misses_the_limit():
    figures, log = run("chain_thd.sp", thd_circuit(fundamental=0.0))
    assert not math.isfinite(figures.get("thd_pct", math.nan)) or figures["thd_pct"] > 100 or errors(log)


def test_thd_without_the_follower_node_fails():
    figures, log = run("chain_thd.sp", f"{SUPPLY}BOUT col_out 0 v = 0.9 + 0.25*sin(2*pi*100*time)\n")
    assert errors(log)
    assert "source_vsd_min_v" not in figures or not math.isfinite(figures["source_vsd_min_v"])


# chain_ac

def ac_circuit(low=3.0, high=10e3, gain=250, lna=0.46, vga=0.40):
    return f"""VS src 0 dc 0 ac 1
CH src n1 1u
RH n1 0 {1 / (2 * math.pi * low * 1e-6)}
E1 n2 0 n1 0 1
RL n2 n3 1k
CL n3 0 {1 / (2 * math.pi * high * 1e3)}
E2 col_out 0 n3 0 {gain}
VREF vref 0 0.45
VLNA xpix.lna 0 {lna}
VVGA xpix.vga 0 {vga}
"""


def test_ac_band_edges_and_gain():
    figures, log = run("chain_ac.sp", ac_circuit())
    assert figures["gain_vv"] == pytest.approx(250, rel=0.005), log
    assert figures["f_low_hz"] == pytest.approx(3.0, rel=0.02)
    assert figures["f_high_hz"] == pytest.approx(10e3, rel=0.02)


def test_ac_edges_follow_the_circuit():
    figures, _ = run("chain_ac.sp", ac_circuit(low=0.5, high=40e3, gain=125))
    assert figures["gain_vv"] == pytest.approx(125, rel=0.005)
    assert figures["f_low_hz"] == pytest.approx(0.5, rel=0.02)
    assert figures["f_high_hz"] == pytest.approx(40e3, rel=0.02)


def test_ac_offsets_keep_their_sign():
    figures, _ = run("chain_ac.sp", ac_circuit(lna=0.46, vga=0.40))
    assert figures["lna_offset_mv"] == pytest.approx(10, abs=1e-6)
    assert figures["vga_offset_mv"] == pytest.approx(-50, abs=1e-6)


def test_ac_without_the_column_fails():
    _, log = run("chain_ac.sp", ac_circuit().replace("E2 col_out", "E2 col_far"))
    assert errors(log)


# chain_psrr

def psrr_circuit(from_vdd=2.5, from_vss=0.025):
    return f"""VS src bath dc 0 ac 1
VBATH bath 0 0.45
VDD vdd 0 dc 1.8 ac 0
VSS vss 0 dc 0 ac 0
BOUT col_out 0 v = 250*v(src,bath) + {from_vdd}*v(vdd) + {from_vss}*v(vss)
"""


def test_psrr_of_each_rail():
    figures, log = run("chain_psrr.sp", psrr_circuit())
    assert figures["psrr_vdd_db"] == pytest.approx(40, abs=0.01), log
    assert figures["psrr_vss_db"] == pytest.approx(80, abs=0.01)


def test_psrr_rails_are_not_swapped():
    figures, _ = run("chain_psrr.sp", psrr_circuit(from_vdd=0.025, from_vss=2.5))
    assert figures["psrr_vdd_db"] == pytest.approx(80, abs=0.01)
    assert figures["psrr_vss_db"] == pytest.approx(40, abs=0.01)


def test_psrr_of_a_rail_that_does_not_couple_is_no_number():
    figures, log = run("chain_psrr.sp", psrr_circuit(from_vss=0))
    assert not math.isfinite(figures.get("psrr_vss_db", math.nan)) or errors(log)


# power

def test_power_is_taken_after_the_start():
    circuit = f"""{SUPPLY}ILOAD vdd 0 5u
IPEAK vdd 0 pulse(0 1m 100u 1u 1u 100u 10)
"""
    figures, log = run("power.sp", circuit)
    assert figures["power_uw"] == pytest.approx(9.0, rel=1e-3), log


def test_power_without_a_supply_fails():
    _, log = run("power.sp", "ILOAD other 0 5u\nRLOAD other 0 1k\n")
    assert errors(log)


# settle

# The bench reads every level against vss, which it holds at -vref; the switches open at the ends of the holds.
# The tone's source and its breakpoints are the deck's, silent until the bench alters them.
SETTLE_TIMES = """.param t_reset=0.1m t_request=1 t_write=2 settle_end=3
.param t_power_vga=0.3m t_request_vga=1.02 t_back_end=2.005 edge=100n
.csparam t_reset={t_reset} t_request={t_request} t_write={t_write} settle_end={settle_end}
.csparam t_power_lna=0.2m t_power_vga={t_power_vga} t_request_vga={t_request_vga} t_back_end={t_back_end}
.csparam edge={edge} tone=100 tone_amplitude=1m tone_periods=4 longest_step=0.1m
VSS vss 0 -0.45
VREF vref 0 0
VS src 0 sin(0 0 100 3)
VTICK tick vss pulse(0 0 3 10u 10u 40u 100u)
BLNA xpix.lna 0 v = 0
"""

# Middle wells that charge from 0.3 V below vref at their own rates
SETTLE_WELLS = """BWL xpix.xl.xst.n5 0 v = min(-0.3 + 1000*time, 0)
BWR xpix.xl.xst.r5 0 v = min(-0.3 + 500*time, 0)
BWV xpix.xv.xst.n7 0 v = min(-0.3 + 300*time, 0)
"""


def settle_fixture(vga="0"):
    """The bench's times, sources and wells, with this VGA output against vref."""
    return f"{SETTLE_TIMES}{SETTLE_WELLS}BVGA xpix.vga 0 v = {vga}\n"


POWER_HOLD = 0.3e-3 + 100e-9 - 0.1e-3
REQUEST_HOLD = 0.02 + 100e-9
WRITE_HOLD = 0.005 + 100e-9


def settle_column(windows):
    """A column that steps at each event and decays to its own level: (level, step, time constant) per window."""
    starts = ["t_reset", "t_request", "t_write"]
    ends = ["t_request", "t_write", "settle_end + 1"]
    terms = [f"(time >= {start} && time < {end} ? {level} + {step}*exp(-(time - {start})/{tau}) : 0)"
             for (level, step, tau), start, end in zip(windows, starts, ends)]
    return (settle_fixture() +
            "BCOL col_out vss v = 250*v(src) + 0.9*(time < t_reset) + " + " + ".join(terms) + "\n")


def test_settle_times_and_excursions_of_known_decays():
    windows = [(0.80, 0.20, 0.10), (0.85, -0.30, 0.05), (0.75, 0.10, 0.15)]
    figures, log = run("settle.sp", settle_column(windows))
    assert figures["power_final_v"] == pytest.approx(0.80, abs=1e-3), log
    assert figures["request_final_v"] == pytest.approx(0.85, abs=1e-3)
    assert figures["write_final_v"] == pytest.approx(0.75, abs=1e-3)
    for name, (_, step, tau) in zip(["power", "request", "write"], windows):
        assert figures[f"{name}_record_s"] == pytest.approx(tau*math.log(abs(step)/0.05), rel=0.01), name
        assert figures[f"{name}_excursion_v"] == pytest.approx(abs(step), rel=0.01), name


def test_settle_of_a_column_that_stays_in_the_band_records_at_the_end_of_each_hold():
    figures, _ = run("settle.sp", settle_column([(0.80, 0.04, 0.1), (0.80, -0.04, 0.1), (0.80, 0.0, 0.1)]))
    assert figures["power_record_s"] == pytest.approx(POWER_HOLD, abs=1.1e-4)
    assert figures["request_record_s"] == pytest.approx(REQUEST_HOLD, abs=1.1e-4)
    assert figures["write_record_s"] == pytest.approx(WRITE_HOLD, abs=1.1e-4)
    assert figures["power_excursion_v"] == pytest.approx(0.04, rel=0.01)


def settle_bumps(first, second):
    """A level column with a bump 50 ms and another 300 ms after the request, each 10 ms wide."""
    return (settle_fixture() +
            f"BCOL col_out vss v = 250*v(src) + 0.8 + {first}*exp(-((time - 1.05)/10m)^2)"
            f" + {second}*exp(-((time - 1.3)/10m)^2)\n")


@pytest.mark.parametrize("first, second", [(0.3, -0.2), (-0.2, 0.3)])
def test_settle_picks_the_larger_excursion_and_the_later_exit_either_way(first, second):
    figures, log = run("settle.sp", settle_bumps(first, second))
    assert figures["request_excursion_v"] == pytest.approx(0.3, rel=0.01), log
    exit_after = 0.3 + 0.01*math.sqrt(math.log(abs(second)/0.05))
    assert figures["request_record_s"] == pytest.approx(exit_after, abs=2e-4)
    assert figures["power_record_s"] == pytest.approx(POWER_HOLD, abs=1.1e-4)
    assert figures["write_record_s"] == pytest.approx(WRITE_HOLD, abs=1.1e-4)


def test_settle_reads_each_well_at_its_own_release():
    figures, log = run("settle.sp", settle_column([(0.80, 0.04, 0.1)] * 3))
    # the LNA's wells at 0.2 ms, the VGA's at 0.3 ms
    assert figures["lna_well_mv"] == pytest.approx(-100, abs=0.1), log
    assert figures["replica_well_mv"] == pytest.approx(-200, abs=0.1)
    assert figures["vga_well_mv"] == pytest.approx(-210, abs=0.1)


def test_settle_without_the_replica_well_fails():
    _, log = run("settle.sp", settle_column([(0.80, 0.04, 0.1)] * 3).replace("BWR xpix.xl.xst.r5", "BWR xpix.xl.xst.r6"))
    assert errors(log)


def test_settle_without_the_column_fails():
    _, log = run("settle.sp", settle_fixture() + "BCOL col_far vss v = 0.8\n")
    assert errors(log)


def settle_tone(vga, gain=250.0, second=0.0, third=0.0, drift=0.0):
    """A column that follows the source with this gain, and harmonics that grow with the VGA's distance from vref.

    second and third are the harmonics' share of the fundamental per volt of that distance.
    """
    tone = f"{gain}*v(src)"
    return (settle_fixture(vga) +
            f"BCOL col_out vss v = 0.8 + {drift}*time + {tone}"
            f" - 2*{second}*abs(v(xpix.vga))*{tone}*{tone}/{gain * 1e-3}"
            f" - 4*{third}*abs(v(xpix.vga))*{tone}*{tone}*{tone}/{(gain * 1e-3) ** 2}\n")


def bump(height, at, width=0.1):
    """A flat-topped bump of the VGA output, level within 0.2 % over the tone's 40 ms at its top."""
    return f"{height}*exp(-((time - {at})/{width})^8)"


def bump_start(height, at, width=0.1):
    """Where the bench starts the tone on such a bump: within 1 mV of its top, then the next whole period."""
    near = at - width * (-math.log(1 - 1e-3 / abs(height))) ** 0.125
    return math.ceil(near * 100) / 100 - 1e-4


def test_tone_at_the_vga_peak_reads_its_gain_and_distortion():
    figures, log = run("settle.sp", settle_tone(bump(0.5, 0.623), second=0.02))
    assert not errors(log), log
    assert figures["vga_excursion_v"] == pytest.approx(0.5, rel=1e-3)
    assert figures["tone_start_s"] == pytest.approx(bump_start(0.5, 0.623), abs=1e-6)
    assert figures["tone_gain_vv"] == pytest.approx(250, rel=0.01)
    assert figures["tone_thd_pct"] == pytest.approx(1.0, rel=0.03)


def test_tone_gain_and_third_harmonic_follow_the_column():
    figures, log = run("settle.sp", settle_tone(bump(-0.25, 0.623), gain=125, third=0.02, drift=0.5))
    assert figures["vga_excursion_v"] == pytest.approx(0.25, rel=1e-3), log
    # a third harmonic of x^3 also takes three times its size from the fundamental
    assert figures["tone_gain_vv"] == pytest.approx(125 * (1 - 3 * 0.005), rel=0.01)
    assert figures["tone_thd_pct"] == pytest.approx(100 * 0.005 / (1 - 3 * 0.005), rel=0.03)


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3)])
def test_tone_picks_the_larger_vga_excursion_either_way(first, second):
    figures, log = run("settle.sp", settle_tone(f"{bump(first, 0.3)} + {bump(second, 0.7)}", second=0.02))
    larger, at = (first, 0.3) if abs(first) > abs(second) else (second, 0.7)
    assert figures["vga_excursion_v"] == pytest.approx(0.5, rel=1e-3), log
    assert figures["tone_start_s"] == pytest.approx(bump_start(larger, at), abs=1e-6)
    assert figures["tone_thd_pct"] == pytest.approx(1.0, rel=0.03)


def test_tone_starts_at_the_release_when_the_vga_is_furthest_there():
    figures, log = run("settle.sp", settle_tone("0.4*exp(-time/20)", second=0.02))
    assert figures["vga_excursion_v"] == pytest.approx(0.4, rel=1e-3), log
    assert figures["tone_start_s"] == pytest.approx(0.01 - 1e-4, abs=1e-6)
    assert figures["tone_thd_pct"] == pytest.approx(0.8, rel=0.03)


def test_tone_without_the_vga_output_fails():
    figures, log = run("settle.sp", settle_tone("0").replace("BVGA xpix.vga", "BVGA xpix.buf"))
    assert errors(log)
    assert "tone_thd_pct" not in figures


def test_tone_without_a_tone_at_the_column_misses_the_limit():
    figures, log = run("settle.sp", settle_tone(bump(0.5, 0.623), gain=0.0).replace("/0.0", "/1"))
    thd = figures.get("tone_thd_pct", math.nan)
    assert errors(log) or not math.isfinite(thd) or thd > 100
    assert figures.get("tone_gain_vv", 0) < 1


# function

def function_circuit(amplitude=0.25, drift=2.0):
    return f"""BOUT col_out 0 v = 0.9 + (time > 3m ? {amplitude}*sin(2*pi*1k*(time - 3m)) : 0) + {drift}*time
VSV settle_vga 0 0
VG3 g3 0 1.8
"""


@pytest.mark.parametrize("amplitude", [0.25, 0.125])
def test_function_gain_from_the_tone(amplitude):
    figures, log = run("function.sp", function_circuit(amplitude))
    assert figures["gain_vv"] == pytest.approx(amplitude / 1e-3, rel=0.005), log


def test_function_without_a_tone_reads_zero_gain():
    figures, _ = run("function.sp", function_circuit(0.0))
    assert figures["gain_vv"] < 1


# pair

def test_pair_of_a_resistor():
    figures, log = run("pair.sp", ".param vref=0.45\nVA a 0 {vref}\nVB b 0 dc {vref} ac 1\nRP a b 2T\n")
    assert figures["pair_r_tohm"] == pytest.approx(2.0, rel=1e-3), log
    assert figures["pair_asymmetry"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_pair_asymmetry_of_a_rectifier_either_way(sign):
    circuit = f".param vref=0.45\nVA a 0 {{vref}}\nVB b 0 dc {{vref}} ac 1\nBD b a i = 1e-15*(exp({sign}*v(b,a)/0.03) - 1)\n"
    figures, log = run("pair.sp", circuit)
    forward, backward = math.exp(0.1 / 0.03) - 1, 1 - math.exp(-0.1 / 0.03)
    expected = forward / backward if sign > 0 else backward / forward
    assert figures["pair_asymmetry"] == pytest.approx(expected, rel=1e-3), log


def test_pair_without_its_source_fails():
    _, log = run("pair.sp", ".param vref=0.45\nVA a 0 {vref}\nRP a 0 1T\n")
    assert errors(log)


# lna_loop and vga_loop

def loop_circuit(bench, second_pole):
    out, settle = ("lna", "vsl") if bench == "lna_loop.sp" else ("vga", "vsv")
    return f"""{settle.upper()} settle 0 1.8
RSETTLE settle 0 1k
G1 x 0 {out} 0 1m
R1 x 0 1meg
C1 x 0 {1 / (2 * math.pi * 100 * 1e6)}
E2 y 0 x 0 1
R2 y z 1k
C2 z 0 {1 / (2 * math.pi * second_pole * 1e3)}
E3 drive 0 z 0 1
RO drive amp 100
RL {out} 0 10k
VPROBE {out} amp dc 0 ac 0
IPROBE 0 amp dc 0 ac 0
"""


def two_pole_margin(second_pole, gain=1000 * 10e3 / 10.1e3, first_pole=100.0):
    def magnitude(f):
        return gain / math.hypot(1, f / first_pole) / math.hypot(1, f / second_pole)

    low, high = 1.0, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first_pole) + math.atan(low / second_pole)), low


@pytest.mark.parametrize("bench", ["lna_loop.sp", "vga_loop.sp"])
@pytest.mark.parametrize("second_pole", [1e6, 150e3])
def test_loop_margin_of_a_two_pole_loop(bench, second_pole):
    margin, crossing = two_pole_margin(second_pole)
    figures, log = run(bench, loop_circuit(bench, second_pole))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5), log
    assert figures["pm_open_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_open_hz"] == pytest.approx(crossing, rel=0.02)


def test_loop_without_a_crossing_prints_no_margin():
    circuit = loop_circuit("lna_loop.sp", 1e6).replace("G1 x 0 lna 0 1m", "G1 x 0 lna 0 1e-10")
    figures, log = run("lna_loop.sp", circuit)
    assert "pm_deg" not in figures
    assert "never crosses" in log


def test_loop_without_its_probe_fails():
    _, log = run("lna_loop.sp", loop_circuit("lna_loop.sp", 1e6).replace("VPROBE lna amp dc 0 ac 0\n", "RPROBE lna amp 1\n"))
    assert errors(log)


# startup

def startup_circuit(level="250n"):
    return f""".param tramp=10u
.model fake_nmos nmos level=1
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b fake_nmos w=1u l=1u
.ends
.subckt fake_bias vdd
xminject vdd 0 0 0 sky130_fd_pr__nfet_01v8
.ends
.subckt fake_pixel vdd
xb vdd fake_bias
.ends
VDD vdd 0 pwl(0 0 {{tramp}} 1.8)
xpix vdd fake_pixel
BUNIT vdd unit i = {level}*min(max((time - tramp)/20u + 0.5, 0), 1)
vunit unit 0 0
RCAS xpix.vcasn 0 1k
"""


def test_startup_times_each_ramp():
    figures, log = run("startup.sp", startup_circuit())
    assert figures["bias_na"] == pytest.approx(250, rel=1e-3), log
    values = [float(value) for value in __import__("re").findall(r"(?m)^settle_us = (\S+)", log)]
    assert values[0] == pytest.approx(19.0, abs=0.3)
    assert values[1] == pytest.approx(9.0, abs=0.6)
    assert figures["slow_settle_from_start_us"] == pytest.approx(1009.0, abs=0.6)


def test_startup_that_never_starts_reads_a_million():
    figures, log = run("startup.sp", startup_circuit(level="10n"))
    assert figures["settle_us"] == 1e6, log


# psrr_split

def split_circuit(rest=2.5e-3, pad=25e-3):
    # CPADVSS stands for the cell's own pad-to-substrate load, which the bench's CPADSUB copies
    transimpedance = pad / (2 * math.pi * 100 * 1e-15)
    return f"""VS src bath dc 0 ac 1
VBATH bath 0 0.45
VSS vss 0 dc 0 ac 0
VPADSUB padsub 0 dc 0 ac 0
CPADSUB pad padsub 1f
CPADVSS pad vss 1f
VSENSE pad 0 0
HPAD padout 0 VSENSE {transimpedance}
BOUT col_out 0 v = 250*v(src,bath) + {rest}*v(vss) + v(padout)
"""


@pytest.mark.parametrize("rest, pad", [(2.5e-3, 25e-3), (25e-3, 2.5e-3)])
def test_split_of_the_vss_gain(rest, pad):
    figures, log = run("psrr_split.sp", split_circuit(rest, pad))
    assert figures["input_path_db"] == pytest.approx(20 * math.log10(250 / rest), abs=0.01), log
    assert figures["pad_path_db"] == pytest.approx(20 * math.log10(250 / pad), abs=0.01)
    assert figures["psrr_vss_db"] == pytest.approx(20 * math.log10(250 / math.hypot(rest, pad)), abs=0.01)
