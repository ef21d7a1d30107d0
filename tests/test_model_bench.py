"""Tests of the model bench's measurement code: parsing, fits, the comparison and the FFT."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from model import BenchError  # noqa: E402


# known OTA: input = v/A0 + K2 v^2 + K3 v^3 - V_OS
A0, K2, K3, V_OS = 2.0e4, 3.0e-6, 8.0e-6, 1.5e-4


def ota_figures(**changes):
    figures = {}
    for name in model.OTA_LEVELS:
        level = (-1 if name[0] == "m" else 1) * int(name[1:]) / 100
        slope = 1 / A0 + 2 * K2 * level + 3 * K3 * level ** 2
        figures[f"gain_{name}"] = 1 / slope
        figures[f"output_{name}"] = level
        figures[f"input_{name}"] = level / A0 + K2 * level ** 2 + K3 * level ** 3 - V_OS
    figures.update(slew_rise_v_per_ns=0.3, slew_fall_v_per_ns=0.2, out_high_p=1.7, out_high_n=1.6,
                   out_low_p=0.1, out_low_n=0.2, gbw_hz=3e8, p2_hz=2e8, cin_f=3e-13)
    figures.update(changes)
    return figures


# parsing
def test_figures_parse_and_garbled_values_fail():
    text = "stage00             =  -4.999792e-01\nnoise line\nunit_f = 2.5E-13\nname = word\n"
    assert model.parse_figures(text) == {"stage00": -0.4999792, "unit_f": 2.5e-13}
    with pytest.raises(BenchError):
        model.parse_figures("gain_p000 = nan\n")


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="gbw_hz"):
        model.require({"p2_hz": 1.0}, ["gbw_hz", "p2_hz"], "ota")


# OTA fit
def test_ota_fit_recovers_known_transfer():
    fitted = model.fit_ota(ota_figures())
    assert fitted["A0"] == pytest.approx(A0, rel=1e-6)
    assert fitted["K2"] == pytest.approx(K2, rel=1e-6)
    assert fitted["K3"] == pytest.approx(K3, rel=1e-6)
    assert fitted["V_OS"] == pytest.approx(V_OS, rel=1e-9)


def test_ota_fit_takes_slower_slew_and_narrower_swing_in_either_order():
    for rise, fall in ((0.3, 0.2), (0.2, 0.3)):
        assert model.fit_ota(ota_figures(slew_rise_v_per_ns=rise, slew_fall_v_per_ns=fall))[
            "SLEW_V_PER_NS"] == 0.2
    for high_p, high_n in ((1.7, 1.6), (1.6, 1.7)):
        assert model.fit_ota(ota_figures(out_high_p=high_p, out_high_n=high_n))["OUT_HIGH"] == 1.6
    for low_p, low_n in ((0.1, 0.2), (0.2, 0.1)):
        assert model.fit_ota(ota_figures(out_low_p=low_p, out_low_n=low_n))["OUT_LOW"] == 0.2


def test_ota_fit_fails_on_missing_or_wrong_input():
    figures = ota_figures()
    del figures["gain_p050"]
    with pytest.raises(BenchError):
        model.fit_ota(figures)
    with pytest.raises(BenchError):
        model.fit_ota(ota_figures(gain_m025=-100.0))
    figures = ota_figures()
    del figures["input_p000"]
    with pytest.raises(BenchError):
        model.fit_ota(figures)


# network fit
def test_network_fit_uses_drawn_unit_counts():
    figures = {"unit_f": 2.5e-13, "node_a_p_f": 1.30e-12, "node_a_n_f": 1.35e-12,
               "plate_p_f": 1.06e-12, "plate_n_f": 1.08e-12,
               "sample_ns": 0.3, "eval_ns": 2.8, "hold_ns": 0.35, "track_ns": 2.9}
    network = model.fit_network(figures, {"cin": 3e-13})
    assert network["C11"] == pytest.approx(1.0e-12)
    assert network["C21"] == pytest.approx(2.5e-13)
    assert network["C32"] == pytest.approx(1.0e-12)
    assert network["CP1"] == pytest.approx(1.30e-12 - 1.25e-12 + 3e-13)
    assert network["CP2"] == pytest.approx(1.35e-12 - 1.25e-12 + 3e-13)
    assert network["CB1"] == pytest.approx(0.06e-12)
    assert network["CB2"] == pytest.approx(0.08e-12)
    del figures["eval_ns"]
    with pytest.raises(BenchError):
        model.fit_network(figures, {"cin": 3e-13})


# comparison
def test_largest_difference_in_either_order():
    model_reads = [0.100, -0.200, 0.300]
    stage_reads = [0.1005, -0.2020, 0.3001]
    assert model.largest_difference(model_reads, stage_reads) == pytest.approx(0.002)
    assert model.largest_difference(stage_reads, model_reads) == pytest.approx(0.002)
    assert model.largest_difference(model_reads[::-1], stage_reads[::-1]) == pytest.approx(0.002)
    with pytest.raises(BenchError):
        model.largest_difference([0.1], [0.1, 0.2])
    with pytest.raises(BenchError):
        model.largest_difference([], [])


def test_reads_picked_at_their_edges():
    rows = [(100.0, 1.0, 0.9), (200.0, 0.9, 1.0), (300.0, 1.2, 0.6)]
    assert model.differential_at(rows, [300.0, 100.0]) == pytest.approx([0.6, 0.1])
    with pytest.raises(BenchError):
        model.differential_at(rows, [400.0])


def test_sample_file_garbled_or_short_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("100.0 9.5e-01 8.5e-01\n200.0 9.6e-01 8.4e-01\n")
    assert model.read_samples(good, 2)[1] == (200.0, 0.96, 0.84)
    with pytest.raises(BenchError):
        model.read_samples(good, 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("100.0 9.5e-01 8.5e-01\n200.0 x 8.4e-01\n")
    with pytest.raises(BenchError):
        model.read_samples(garbled, 2)
    nan = tmp_path / "nan.txt"
    nan.write_text("100.0 nan 8.5e-01\n")
    with pytest.raises(BenchError):
        model.read_samples(nan, 1)


# SFDR
def coherent(harmonics, samples=1024, cycles=103):
    n = np.arange(samples)
    signal = 0.5 * np.sin(2 * np.pi * cycles * n / samples)
    for order, level_db in harmonics:
        signal += 0.5 * 10 ** (-level_db / 20) * np.sin(2 * np.pi * order * cycles * n / samples + 0.3)
    return signal


def test_sfdr_of_known_spurs_in_either_order():
    assert model.sfdr_db(coherent([(3, 70.0)]), 103) == pytest.approx(70.0, abs=0.01)
    assert model.sfdr_db(coherent([(2, 80.0), (3, 60.0)]), 103) == pytest.approx(60.0, abs=0.01)
    assert model.sfdr_db(coherent([(2, 60.0), (3, 80.0)]), 103) == pytest.approx(60.0, abs=0.01)


def test_sfdr_ignores_offset_and_fails_on_wrong_bin_or_short_record():
    assert model.sfdr_db(coherent([(3, 70.0)]) + 0.2, 103) == pytest.approx(70.0, abs=0.01)
    with pytest.raises(BenchError):
        model.sfdr_db(coherent([(3, 70.0)]), 101)
    with pytest.raises(BenchError):
        model.sfdr_db(coherent([]) [:8], 1)


# stimulus
def test_ramp_level_in_force_at_each_sampling_edge():
    points = model.ramp_breakpoints()
    times = [t for t, _ in points]
    values = [v for _, v in points]
    for index, read in enumerate(model.RAMP_READS_NS):
        # the rising clk edge 50 ns before the read ends the sampling phase
        assert np.interp(read - 50.0, times, values) == pytest.approx(model.LEVELS[index])
    assert model.LEVELS[0] == pytest.approx(-0.125)
    assert model.LEVELS[-1] == pytest.approx(0.125)


def test_pwl_sources_put_plus_on_p_side():
    text = model.pwl_sources([(0.0, 0.1), (10.0, -0.1)])
    p_line, n_line = text.splitlines()
    assert p_line.startswith("vsrcp srcp 0 pwl(0n 0.950000000 10n 0.850000000")
    assert n_line.startswith("vsrcn srcn 0 pwl(0n 0.850000000 10n 0.950000000")


# deck building and ngspice runs
def test_expand_leaves_out_supplied_cells(tmp_path):
    (tmp_path / "core.spice").write_text(".subckt docara_core a b\n.ends\n")
    (tmp_path / "other.spice").write_text(".subckt docara_network a b\nr1 a b 1k\n.ends\n")
    (tmp_path / "deck.sp").write_text("title\n.include core.spice\n.include other.spice\n.end\n")
    text = model.expand(tmp_path / "deck.sp", {"docara_core"}, root=tmp_path)
    assert ".subckt docara_core" not in text
    assert "r1 a b 1k" in text


def test_ngspice_figures_and_failures(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed"
    good = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet out = v(b)\necho \"out_v = $&out\"\n.endc\n.end\n"
    assert model.run_ngspice("good", good, tmp_path)["out_v"] == pytest.approx(0.75)
    bad = ("divider\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\n"
           "meas tran never when v(a)=2\n.endc\n.end\n")
    with pytest.raises(BenchError):
        model.run_ngspice("bad", bad, tmp_path)


# the model on the ramp, with an ideal OTA, gives four times each level
def test_model_on_ramp_gives_gain_of_four(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    parameters = {"A0": 1e9, "K2": 0.0, "K3": 0.0, "V_OS": 0.0, "CP1": 0.0, "CP2": 0.0, "STEP_NS": 0.25}
    model.compile_model(parameters, tmp_path)
    (tmp_path / "ramp.txt").write_text(model.ramp_table(model.ramp_breakpoints()))
    rows = model.run_model(tmp_path, "ramp", 19, ["+stimulus=ramp.txt"])
    reads = model.differential_at(rows, model.RAMP_READS_NS)
    assert reads == pytest.approx([4 * level for level in model.LEVELS], abs=2e-6)
    assert math.isclose(rows[-1][1] + rows[-1][2], 1.8, abs_tol=1e-9)
