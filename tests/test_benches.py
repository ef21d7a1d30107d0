"""Bench measurements against an ideal stand-in stage with known answers.

Each deck under benches/ is run by ngspice with benches/stage.inc replaced by
tests/cases/stub_stage.inc, whose gain, offset, settling and clock edges are set
by parameters. No PDK is loaded.
"""
import cmath
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "stub_stage.inc"
# the stand-ins take their setting from the gain pins, so the decks' logic netlist stays out
CONTROL = (".include spice/docara_ctrl_tie.spice", ".include spice/docara_ctrl.spice")
# ngspice's KLU stops at the stand-in's operating point ("doAnalyses: out of memory"; the
# element behind it was not traced), so the stand-in runs on the default sparse solver
SOLVER = (".option klu",)
FIGURE = re.compile(r"^([a-z_0-9]+)\s+=\s+(\S+)")


def run_bench(bench, tmp_path, params=(), edit=None, fixture="benches/stage.inc", stub=STUB,
              dropped=()):
    """Runs one bench on a stand-in and returns the figures it printed as numbers."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    deck = [lines[0], ".param vdd=1.8"]
    for line in lines[1:]:
        if line.strip() == f".include {fixture}":
            deck.append(f".include {stub}")
            deck.extend(params)
        elif line.strip().startswith(".include benches/"):
            # a shared part of the deck goes in through the same filter
            deck.extend(part for part in (ROOT / line.split()[1]).read_text().splitlines()
                        if part.strip() not in SOLVER)
        elif line.strip() not in dropped and line.strip() not in CONTROL + SOLVER:
            deck.append(line)
    text = "\n".join(deck) + "\n"
    if edit:
        text = edit(text)
    path = tmp_path / f"{bench}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


# transfer

def test_transfer_gain_and_power(tmp_path):
    figures = run_bench("transfer", tmp_path)
    assert figures["gain_err_pct"] == pytest.approx(0.5, abs=0.005)
    assert figures["linearity_mv"] < 0.01
    # 1.8 V across 1.8 kOhm plus the 20 uA bias current
    assert figures["power_mw"] == pytest.approx(1.8 * (1e-3 + 20e-6) * 1e3, rel=1e-3)


def with_gain(gain):
    def edit(text):
        assert ".param gain=4\n" in text
        return text.replace(".param gain=4\n", f".param gain={gain}\n")
    return edit


@pytest.mark.parametrize("gain", [2, 8])
def test_transfer_follows_gain(tmp_path, gain):
    # the stand-in takes its gain from the pins, and the staircase shrinks with it
    figures = run_bench("transfer", tmp_path, edit=with_gain(gain))
    assert figures["gain_err_pct"] == pytest.approx(0.5, abs=0.005)


def test_transfer_gain_sign(tmp_path):
    figures = run_bench("transfer", tmp_path, [".param gain_error=-0.01"])
    assert figures["gain_err_pct"] == pytest.approx(-1.0, abs=0.005)


# accuracy

def test_accuracy_known_stage(tmp_path):
    figures = run_bench("accuracy", tmp_path)
    assert figures["offset_mv"] == pytest.approx(1.005, abs=0.002)
    assert figures["gain_err_pct"] == pytest.approx(0.5, abs=0.005)
    assert figures["cmrr_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["out_cm_err_mv"] == pytest.approx(0.0, abs=0.01)
    # phase 2 rises 2.6 ns after the clk crossing and the sample is read at the clk edge
    jump = 4.02 * 0.25
    eval_time = 100e-9 - 50.1e-9 - 2.6e-9
    expected = -100 * jump * math.exp(-eval_time / 8e-9)
    assert figures["first_sample_err_pct"] == pytest.approx(expected, rel=0.02)


def test_accuracy_signs_and_cm(tmp_path):
    figures = run_bench("accuracy", tmp_path,
                        [".param offset_in=-2m cm_gain=-0.04 gain_error=-0.004"])
    assert figures["offset_mv"] == pytest.approx(-2.0 * 3.984 / 4, abs=0.002)
    assert figures["gain_err_pct"] == pytest.approx(-0.4, abs=0.005)
    assert figures["cmrr_db"] == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("gain", [2, 8])
def test_accuracy_follows_gain(tmp_path, gain):
    figures = run_bench("accuracy", tmp_path, edit=with_gain(gain))
    # the offset is referred to the input at the selected gain, and cmrr against it
    assert figures["offset_mv"] == pytest.approx(1.005, abs=0.002)
    assert figures["gain_err_pct"] == pytest.approx(0.5, abs=0.005)
    assert figures["cmrr_db"] == pytest.approx(20 * math.log10(gain / 0.004), abs=0.05)


def test_accuracy_common_mode_error(tmp_path):
    figures = run_bench("accuracy", tmp_path, [".param cm_offset=-12m"])
    assert figures["out_cm_err_mv"] == pytest.approx(-12.0, abs=0.01)


# step

# the stretched clk edge crosses half supply at 650.1 ns, and the error is read 40 ns later
STEP = 4.02 * 0.25
LINEAR_SLEW_NS = 0.5 + 8 * math.log(1 / 0.9)


def test_step_settling(tmp_path):
    figures = run_bench("step", tmp_path)
    assert figures["lag_ns"] == pytest.approx(2.6, abs=0.01)
    assert figures["settle_err_pct"] == pytest.approx(100 * math.exp(-37.4 / 8), rel=0.01)
    # a linear step reads the search offset plus tau ln(1/0.9)
    assert figures["slew_ns"] == pytest.approx(LINEAR_SLEW_NS, abs=0.1)
    assert figures["nodea_p"] == pytest.approx(0.50125, abs=1e-4)
    assert figures["nodea_n"] == pytest.approx(0.49875, abs=1e-4)
    # the output holds the last minus-full-scale result through sampling
    assert figures["outp_max"] == pytest.approx(0.9 + 4.02 * (-0.125 + 1e-3) / 2, abs=1e-4)


def test_step_faster_pole(tmp_path):
    figures = run_bench("step", tmp_path, [".param tau=4n"])
    assert figures["settle_err_pct"] == pytest.approx(100 * math.exp(-37.4 / 4), rel=0.02)
    assert figures["slew_ns"] == pytest.approx(0.5 + 4 * math.log(1 / 0.9), abs=0.1)


def test_step_longer_phase_delay(tmp_path):
    figures = run_bench("step", tmp_path, [".param phase_delay=5.2n"])
    assert figures["lag_ns"] == pytest.approx(5.2, abs=0.01)
    assert figures["settle_err_pct"] == pytest.approx(100 * math.exp(-34.8 / 8), rel=0.01)


def slewed_error_pct(step, slew_rate, tau, settle_time):
    """Error left by a step that slews until its error is slew_rate*tau, then settles on tau."""
    slewing = (step - slew_rate * tau) / slew_rate
    return 100 * slew_rate * tau * math.exp(-(settle_time - slewing) / tau) / step, slewing


def test_step_slewing(tmp_path):
    figures = run_bench("step", tmp_path, [".param slew_rate=5e7"])
    error, slewing = slewed_error_pct(STEP, 5e7, 8e-9, 37.4e-9)
    # 12.1 ns of slewing, then the slope falls to 90% of the slew rate in tau ln(1/0.9)
    assert figures["slew_ns"] == pytest.approx(1e9 * slewing + 8 * math.log(1 / 0.9), abs=0.1)
    assert figures["settle_err_pct"] == pytest.approx(error, rel=0.02)


def test_step_falling_output(tmp_path):
    # a gain of minus four turns the step over; the figures keep their values
    figures = run_bench("step", tmp_path, [".param slew_rate=5e7 gain_error=-2"])
    error, slewing = slewed_error_pct(4 * 0.25, 5e7, 8e-9, 37.4e-9)
    assert figures["slew_ns"] == pytest.approx(1e9 * slewing + 8 * math.log(1 / 0.9), abs=0.1)
    assert figures["settle_err_pct"] == pytest.approx(error, rel=0.02)


def test_step_fails_without_clock(tmp_path):
    def stop_clock(text):
        text = re.sub(r"^vclk clksrc 0 pwl\(.*?\)\n(?=\n)", "vclk clksrc 0 0\n", text,
                      flags=re.S | re.M)
        assert "vclk clksrc 0 0\n" in text
        return text
    figures = run_bench("step", tmp_path, edit=stop_clock)
    for name in ("settle_err_pct", "lag_ns", "slew_ns"):
        assert name not in figures


def test_step_fails_without_stretched_edge(tmp_path):
    def drop_edge(text):
        assert " 650n 0 650.2n {vdd})" in text
        return text.replace(" 650n 0 650.2n {vdd})", ")")
    figures = run_bench("step", tmp_path, edit=drop_edge)
    for name in ("settle_err_pct", "lag_ns", "slew_ns"):
        assert name not in figures


# clocks

def test_clocks_known_gap(tmp_path):
    figures = run_bench("clocks", tmp_path)
    assert figures["gap_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["early_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["lag_ns"] == pytest.approx(2.6, abs=0.01)


def test_clocks_lag_follows_phase_delay(tmp_path):
    figures = run_bench("clocks", tmp_path, [".param phase_delay=5.2n"])
    assert figures["lag_ns"] == pytest.approx(5.2, abs=0.01)
    assert figures["gap_ns"] == pytest.approx(4.6, abs=0.01)


def test_clocks_worst_at_rise(tmp_path):
    figures = run_bench("clocks", tmp_path, [".param skew_rise=0.3n"])
    assert figures["gap_ns"] == pytest.approx(1.7, abs=0.01)
    assert figures["gap_fall_ns"] == pytest.approx(2.0, abs=0.01)


def test_clocks_worst_at_fall(tmp_path):
    figures = run_bench("clocks", tmp_path, [".param skew_fall=0.4n"])
    assert figures["gap_ns"] == pytest.approx(1.6, abs=0.01)
    assert figures["gap_rise_ns"] == pytest.approx(2.0, abs=0.01)


def test_clocks_fail_without_clock(tmp_path):
    figures = run_bench("clocks", tmp_path,
                        edit=lambda text: text.replace("vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)",
                                                       "vclk clksrc 0 0"))
    assert "gap_ns" not in figures
    assert "lag_ns" not in figures


# startup

@pytest.mark.parametrize("bench", ["startup", "startup_standin"])
def test_startup_follows_supply(tmp_path, bench):
    # the stand-in's common mode is vdd/2, within 10 mV once the 1 us ramp ends
    figures = run_bench(bench, tmp_path)
    assert figures["start_us"] == pytest.approx(1.0, abs=1e-6)


def test_startup_takes_last_excursion(tmp_path):
    figures = run_bench("startup", tmp_path, [".param glitch=1"])
    assert figures["start_us"] == pytest.approx(3.1, abs=1e-6)


def test_startup_silent_when_still_moving(tmp_path):
    figures = run_bench("startup", tmp_path, [".param glitch=1 glitch_at=7.15u"])
    assert "start_us" not in figures


def test_missing_stage_fails(tmp_path):
    figures = run_bench("transfer", tmp_path,
                        edit=lambda text: text.replace(f".include {STUB}", ""))
    assert "gain_err_pct" not in figures
    assert "power_mw" not in figures


# generated netlist

def test_caps_netlist_is_current():
    import importlib.util
    spec = importlib.util.spec_from_file_location("gen_caps", ROOT / "spice" / "gen_caps.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    committed = (ROOT / "spice" / "docara_caps.spice").read_text()
    assert module.netlist() == committed
    assert committed.count("sky130_fd_pr__cap_mim_m3_1") == 26
    units = [line.split()[1:3] for line in committed.splitlines() if line.startswith("xc")]
    for side in "pn":
        c1 = [top for top, bottom in units if bottom == f"c1{side}"]
        assert (c1.count(f"a{side}"), c1.count(f"a4{side}"), c1.count(f"a8{side}")) == (2, 2, 4)
        assert units.count([f"a{side}", f"c2{side}"]) == 1
        assert units.count([f"c3{side}", f"out{side}"]) == 4


# loop

LOOP_STUB = ROOT / "tests" / "cases" / "stub_held_loop.inc"


def phase_margin(a0, f1, f2, feedback):
    """Phase margin and crossover of a0*feedback/((1 + jf/f1)(1 + jf/f2)), by bisection."""
    def loop(f):
        return a0 * feedback / ((1 + 1j * f / f1) * (1 + 1j * f / f2))
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low))), low


def run_loop(tmp_path, params=()):
    return run_bench("loop", tmp_path, params, fixture="benches/held.inc", stub=LOOP_STUB)


def test_loop_known_margins(tmp_path):
    figures = run_loop(tmp_path)
    pole1 = 1 / (2 * math.pi * 1e6 * 1.59155e-12)
    pole2 = 1 / (2 * math.pi * 1e3 * 7.95775e-12)
    # half of the return voltage reaches the probe through zo = zi
    margin, crossover = phase_margin(1000, pole1, pole2, 0.2 * 0.5)
    assert figures["pm_dm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["ugf_dm_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    margin, crossover = phase_margin(1000, pole1, pole2, 0.5 * 0.5)
    assert figures["pm_sampling_deg"] == pytest.approx(margin, abs=0.3)
    pole1 = 1 / (2 * math.pi * 1e5 * 7.95775e-12)
    pole2 = 1 / (2 * math.pi * 1e3 * 10.61033e-12)
    margin, crossover = phase_margin(50, pole1, pole2, 20 / 25)
    assert figures["pm_cm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["ugf_cm_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    pole1 = 1 / (2 * math.pi * 1e5 * 3.97887e-12)
    pole2 = 1 / (2 * math.pi * 1e3 * 5.30516e-12)
    margin, crossover = phase_margin(20, pole1, pole2, 2 * 0.5)
    assert figures["pm_first_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["ugf_first_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)


def test_loop_margin_order(tmp_path):
    # a slower second pole lowers the margin, the sampling phase keeps its own
    figures = run_loop(tmp_path, [".param c2=15.9155p"])
    pole1 = 1 / (2 * math.pi * 1e6 * 1.59155e-12)
    pole2 = 1 / (2 * math.pi * 1e3 * 15.9155e-12)
    margin, _ = phase_margin(1000, pole1, pole2, 0.1)
    assert figures["pm_dm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["pm_dm_deg"] < 60


def test_loop_silent_when_node_a_is_off(tmp_path):
    figures = run_loop(tmp_path, [".param nodea_offset=30m"])
    for name in ("pm_dm_deg", "pm_cm_deg", "pm_first_deg", "pm_sampling_deg"):
        assert name not in figures


def test_loop_silent_without_crossing(tmp_path):
    figures = run_loop(tmp_path, [".param gm1=1u"])
    assert "pm_dm_deg" not in figures
    assert "pm_sampling_deg" not in figures
    assert "pm_cm_deg" in figures
    assert "pm_first_deg" in figures


# OTA block bench

OTA_STUB = ROOT / "tests" / "cases" / "stub_ota.inc"


def run_ota(tmp_path, params=()):
    return run_bench("ota", tmp_path, params, fixture="spice/docara_bias.spice", stub=OTA_STUB,
                     dropped=(".include spice/docara_ota.spice",))


def test_ota_gain_at_both_ends(tmp_path):
    figures = run_ota(tmp_path)
    assert figures["gain_mid_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["gain_pos_db"] == pytest.approx(60 + 10 * math.log10(1 + 4 * 0.2 * 0.75), abs=0.01)
    assert figures["gain_neg_db"] == pytest.approx(60 + 10 * math.log10(1 - 4 * 0.2 * 0.75), abs=0.01)
    # gain of 1000 with one pole at 1/(2 pi 250 kOhm 2.4 pF)
    assert figures["ugf_mhz"] == pytest.approx(1000 / (2 * math.pi * 250e3 * 2.4e-12) / 1e6, rel=0.01)
    assert figures["vsd_tail_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["iota_ua"] == pytest.approx(1.8 / 1.2e3 * 1e6, rel=1e-3)


def test_ota_gain_ends_swap(tmp_path):
    figures = run_ota(tmp_path, [".param curvature=-0.2"])
    assert figures["gain_pos_db"] < figures["gain_mid_db"] < figures["gain_neg_db"]


def test_ota_offset_shift_sign(tmp_path):
    # the servo cancels cm_shift*(common mode - 0.5 V), so it moves by -cm_shift*100 mV
    assert run_ota(tmp_path)["dvos_cm_uv"] == pytest.approx(-100.0, rel=1e-3)
    assert run_ota(tmp_path, [".param cm_shift=-3m"])["dvos_cm_uv"] == pytest.approx(300.0, rel=1e-3)


def test_ota_silent_when_swing_unreached(tmp_path):
    # with no gain the servo cannot reach its targets, so the operating-point check fails
    figures = run_ota(tmp_path, [".param gain=0"])
    assert "gain_pos_db" not in figures


# lvt input device bench

SQUARE_LAW = """
* square-law stand-in for the kit device: Id = k (vsg - 0.4)^2 with k = 10 mA/V^2
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
bdrain s d i = 10m*max(v(s) - v(g) - 0.4, 0)^2
.ends
"""


def test_pmos_square_law(tmp_path):
    figures = run_bench("pmos_lvt", tmp_path, fixture="",
                        edit=lambda text: text.replace("vgate gate", SQUARE_LAW + "vgate gate", 1))
    # 300 uA at vsg = 0.4 + sqrt(0.03); gm = 2 sqrt(k Id), so 2 Id/gm = sqrt(Id/k)
    assert figures["vsg_v"] == pytest.approx(0.4 + math.sqrt(0.03), abs=1e-3)
    assert figures["vdsat_v"] == pytest.approx(math.sqrt(0.03), rel=0.01)
    assert figures["gm_400_ms"] == pytest.approx(2e3 * math.sqrt(10e-3 * 400e-6), rel=0.01)


# noise

NOISE_STUB = ROOT / "tests" / "cases" / "stub_held_noise.inc"
BOLTZMANN = 1.380649e-23


def run_noise(tmp_path, params=(), edit=None):
    return run_bench("noise", tmp_path, params, fixture="benches/held.inc", stub=NOISE_STUB, edit=edit)


def kt_over_c(capacitance):
    return math.sqrt(BOLTZMANN * 300.15 / capacitance)


def test_noise_known_parts(tmp_path):
    figures = run_noise(tmp_path, [".temp 27"])
    # both plates and both outputs carry kT/C on 1 pF; the output is referred by the gain of four
    plates = math.sqrt(2) * kt_over_c(1e-12) * 1e6
    outputs = math.sqrt(2) * kt_over_c(1e-12) * 1e6 / 4
    assert figures["noise_island_uv"] == pytest.approx(plates, rel=0.03)
    assert figures["noise_eval_uv"] == pytest.approx(outputs, rel=0.03)
    assert figures["noise_uv"] == pytest.approx(math.hypot(plates, outputs), rel=0.03)


def test_noise_keeps_node_a_correlated(tmp_path):
    # node A copying the p plate cancels part of it instead of adding to it
    figures = run_noise(tmp_path, [".temp 27", ".param plate_share=0.5"])
    ratio = (1e-12 + 0.25e-12 + 0.26e-12) / 1e-12
    expected = math.hypot(1 - 0.5 * ratio, 1) * kt_over_c(1e-12) * 1e6
    assert figures["noise_island_uv"] == pytest.approx(expected, rel=0.03)


def test_noise_reads_each_group_at_gain_eight(tmp_path):
    # the a8 group is half of C1 at gain eight, so its plates' kT/C counts at half weight,
    # and the output is referred by eight
    def edit(text):
        assert ".param gain=4\n" in text
        return text.replace(".param gain=4\n", ".param gain=8\n")
    figures = run_noise(tmp_path, [".temp 27", ".param group_noise=1 cgroup=0.5p"], edit=edit)
    plates = math.sqrt(2) * kt_over_c(1e-12)
    groups = math.sqrt(2) * 0.5 * kt_over_c(0.5e-12)
    assert figures["noise_island_uv"] == pytest.approx(math.hypot(plates, groups) * 1e6, rel=0.03)
    assert figures["noise_eval_uv"] == pytest.approx(math.sqrt(2) * kt_over_c(1e-12) * 1e6 / 8, rel=0.03)


def test_noise_fails_without_the_circuit(tmp_path):
    figures = run_noise(tmp_path, [".temp 27"],
                        edit=lambda text: text.replace(f".include {NOISE_STUB}", ""))
    assert "noise_uv" not in figures
    assert "noise_island_uv" not in figures


# reference loop

VREF_STUB = ROOT / "tests" / "cases" / "stub_vref_loop.inc"


def run_vref_loop(tmp_path, params=()):
    return run_bench("vref_loop", tmp_path, params, fixture="spice/docara_vref.spice",
                     stub=VREF_STUB)


def vref_stub_margin(gm=10e-6, ro=1e6, c1=100e-12, k=20, r2=10e3, c2=10e-12, rgate=1e6):
    # the amplifier drives ro, c1 and the core's gate load rgate in parallel
    load = ro * rgate / (ro + rgate)
    return phase_margin(gm * load * k, 1 / (2 * math.pi * load * c1),
                        1 / (2 * math.pi * r2 * c2), 1)


def test_vref_loop_known_margin(tmp_path):
    figures = run_vref_loop(tmp_path)
    margin, crossover = vref_stub_margin()
    assert figures["vref_pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["vref_ugf_khz"] == pytest.approx(crossover / 1e3, rel=0.01)
    assert figures["vref_loop_db"] == pytest.approx(20 * math.log10(100), abs=0.05)


def test_vref_loop_slower_pole(tmp_path):
    figures = run_vref_loop(tmp_path, [".param c2=100p"])
    margin, _ = vref_stub_margin(c2=100e-12)
    assert figures["vref_pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["vref_pm_deg"] < 60


def test_vref_loop_silent_when_vcm_is_off(tmp_path):
    figures = run_vref_loop(tmp_path, [".param vcm_offset=25m"])
    assert "vref_pm_deg" not in figures


def test_vref_loop_silent_without_crossing(tmp_path):
    figures = run_vref_loop(tmp_path, [".param gm=0.1u"])
    assert "vref_pm_deg" not in figures


# supply rejection

def test_psrr_known_supply_gain(tmp_path):
    # the stand-in puts supply_gain times the supply ripple on the differential output
    figures = run_bench("psrr", tmp_path, [".param supply_gain=0.004"])
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(4 / 0.004), abs=0.1)
    assert figures["supply_ripple_mv"] == pytest.approx(20.0, rel=0.01)


def test_psrr_larger_supply_gain(tmp_path):
    figures = run_bench("psrr", tmp_path, [".param supply_gain=-0.008"])
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(4 / 0.008), abs=0.1)


def test_psrr_silent_without_ripple(tmp_path):
    figures = run_bench("psrr", tmp_path, [".param supply_gain=0.004"],
                        edit=lambda text: text.replace(".param ripple=20m", ".param ripple=0"))
    assert "psrr_db" not in figures


def test_psrr_silent_without_stage(tmp_path):
    figures = run_bench("psrr", tmp_path,
                        edit=lambda text: text.replace(f".include {STUB}", ""))
    assert "psrr_db" not in figures


# sine record and its SFDR

SFDR = ROOT / "benches" / "sfdr.py"


def write_record(path, values, header=True):
    rows = ["time vdiff"] if header else []
    rows += [f"{9e-7 + 1e-7 * index:.6e} {value:.12e}" for index, value in enumerate(values)]
    path.write_text("\n".join(rows) + "\n")


def tone(cycles, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(64) / 64 + phase)


def run_sfdr(path):
    result = subprocess.run([sys.executable, str(SFDR), str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


def test_sfdr_known_spur(tmp_path):
    record = tmp_path / "sine_samples.dat"
    write_record(record, 0.1 + tone(7, 0.5, 0.3) + tone(21, 0.5e-4))
    code, figures = run_sfdr(record)
    assert code == 0
    assert figures["sfdr_db"] == pytest.approx(80.0, abs=0.01)
    assert figures["fundamental_v"] == pytest.approx(0.5, rel=1e-4)
    assert figures["spur_bin"] == 21


@pytest.mark.parametrize("second, third, worst, spur", [(1e-3, 1e-4, 53.98, 14), (1e-4, 1e-3, 53.98, 21)])
def test_sfdr_takes_largest_spur(tmp_path, second, third, worst, spur):
    record = tmp_path / "sine_samples.dat"
    write_record(record, tone(7, 0.5) + tone(14, second) + tone(21, third))
    code, figures = run_sfdr(record)
    assert code == 0
    assert figures["sfdr_db"] == pytest.approx(worst, abs=0.01)
    assert figures["spur_bin"] == spur


def test_sfdr_fails_on_missing_short_or_garbled_record(tmp_path):
    assert run_sfdr(tmp_path / "absent.dat") == (1, {})
    short = tmp_path / "short.dat"
    write_record(short, tone(7, 0.5)[:63])
    assert run_sfdr(short) == (1, {})
    garbled = tmp_path / "garbled.dat"
    write_record(garbled, tone(7, 0.5))
    garbled.write_text(garbled.read_text().replace("e-01", "e-0x", 1))
    assert run_sfdr(garbled) == (1, {})


def test_sfdr_fails_when_the_input_is_not_the_largest_tone(tmp_path):
    record = tmp_path / "sine_samples.dat"
    write_record(record, tone(7, 0.01) + tone(21, 0.5))
    assert run_sfdr(record) == (1, {})


@pytest.mark.parametrize("gain", [2, 8])
def test_sine_bench_on_stand_in(tmp_path, gain):
    # The linear stand-in gives full scale at every gain and no spur. Its ideal switches
    # need a finer time step than the transistors to keep the solver's error that low.
    def edit(text):
        assert "tran 100n 7201n 0 0.5n" in text
        return with_gain(gain)(text.replace("tran 100n 7201n 0 0.5n", "tran 100n 7201n 0 0.05n"))
    run_bench("sine", tmp_path, edit=edit)
    code, figures = run_sfdr(tmp_path / "sine_samples.dat")
    assert code == 0
    assert figures["fundamental_v"] == pytest.approx(0.5 * 1.005, rel=2e-3)
    assert figures["sfdr_db"] > 120
