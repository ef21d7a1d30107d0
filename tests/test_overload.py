"""Overload and alternating full-scale benches against the ideal stand-in stage of
tests/cases/stub_stage.inc."""
import math

import pytest

from test_benches import run_bench

# the stand-in settles with one pole from phi2, 2.6 ns after the clk crossing, until the falling edge
TAU = 16e-9
EVAL_TIME = 100e-9 - 50.1e-9 - 2.6e-9
GAIN = 4 * 1.005
SLOW = [".param tau=16n"]


def second_sample_pct(old_input, new_input):
    """Error of the second sample after a jump, in percent of 1 V: the first sample's residue
    decays once more while the target stays put."""
    return 100 * GAIN * (old_input - new_input) * math.exp(-2 * EVAL_TIME / TAU)


def test_overload_known_stage(tmp_path):
    figures = run_bench("overload", tmp_path, SLOW)
    high = second_sample_pct(1.8 - 0.93125, 0.86875 - 0.93125)
    low = second_sample_pct(0.0 - 0.86875, 0.93125 - 0.86875)
    assert figures["overload_high_err_pct"] == pytest.approx(high, rel=0.05)
    assert figures["overload_low_err_pct"] == pytest.approx(low, rel=0.05)
    assert figures["overload_cm_mv"] == pytest.approx(0.0, abs=0.01)


def test_overload_common_mode(tmp_path):
    figures = run_bench("overload", tmp_path, SLOW + [".param cm_offset=-7m"])
    assert figures["overload_cm_mv"] == pytest.approx(-7.0, abs=0.01)


def test_overload_picks_larger_low_case(tmp_path):
    # release the low case to plus full scale, so its jump is the larger one
    edit = lambda text: text.replace("2061n 0.93125)", "2061n 0.99375)")
    figures = run_bench("overload", tmp_path, SLOW, edit=edit)
    low = second_sample_pct(0.0 - 0.86875, 0.99375 - 0.86875)
    assert low < 0
    assert figures["overload_err_pct"] == pytest.approx(low, rel=0.05)


def test_overload_picks_larger_high_case(tmp_path):
    # release the high case to minus full scale instead
    edit = lambda text: text.replace("761n 0.86875\n+ 1560n 0.86875", "761n 0.80625\n+ 1560n 0.80625")
    figures = run_bench("overload", tmp_path, SLOW, edit=edit)
    high = second_sample_pct(1.8 - 0.93125, 0.80625 - 0.93125)
    assert high > 0
    assert figures["overload_err_pct"] == pytest.approx(high, rel=0.05)


def test_overload_silent_when_run_is_short(tmp_path):
    # a run that ends before the second case prints no worst figure
    edit = lambda text: text.replace("tran 0.2n 2801n", "tran 0.2n 2000n")
    figures = run_bench("overload", tmp_path, SLOW, edit=edit)
    assert "overload_err_pct" not in figures
    assert "overload_cm_mv" not in figures


# alternating full scale

FAST = [".param tau=2n"]


def test_alternate_known_stage(tmp_path):
    # settled pairs give the stand-in's own gain error, and the reset never rises
    figures = run_bench("alternate", tmp_path, FAST)
    for pair in (1, 2, 3):
        assert figures[f"pair{pair}_err_pct"] == pytest.approx(0.5, abs=0.005)
    assert figures["gain_err_pct"] == pytest.approx(0.5, abs=0.005)
    assert figures["reset_high_ns"] == pytest.approx(0.0, abs=1e-6)
    assert figures["reset_peak_mv"] == pytest.approx(0.0, abs=0.01)


def test_alternate_gain_sign(tmp_path):
    figures = run_bench("alternate", tmp_path, FAST + [".param gain_error=-0.007"])
    assert figures["gain_err_pct"] == pytest.approx(-0.7, abs=0.005)


# One plus level moved on inp alone: 1 mV more input moves that pair by 4.02 mV.
FIRST_PLUS = "561n {high} 660n {high} 661n {low}"
LAST_PLUS = "961n {high})\nvsrcn"


def test_alternate_picks_worst_first_pair(tmp_path):
    edit = lambda text: text.replace(FIRST_PLUS, "561n {high+1m} 660n {high+1m} 661n {low}")
    figures = run_bench("alternate", tmp_path, FAST, edit=edit)
    assert figures["pair1_err_pct"] == pytest.approx(0.5 + 0.402, abs=0.005)
    assert figures["pair3_err_pct"] == pytest.approx(0.5, abs=0.005)
    assert figures["gain_err_pct"] == pytest.approx(0.902, abs=0.005)


def test_alternate_picks_worst_last_pair(tmp_path):
    # the last pair is worse and of the other sign, while the first is raised a little
    def edit(text):
        text = text.replace(FIRST_PLUS, "561n {high+1m} 660n {high+1m} 661n {low}")
        return text.replace(LAST_PLUS, "961n {high-4m})\nvsrcn")
    figures = run_bench("alternate", tmp_path, FAST, edit=edit)
    assert figures["pair1_err_pct"] == pytest.approx(0.902, abs=0.005)
    assert figures["pair3_err_pct"] == pytest.approx(0.5 - 1.608, abs=0.005)
    assert figures["gain_err_pct"] == pytest.approx(-1.108, abs=0.005)


def test_alternate_reset_time_above_half_supply(tmp_path):
    # 5 ns flat at 1.8 V with 0.1 ns edges is above 0.9 V for 5.1 ns
    figures = run_bench("alternate", tmp_path, FAST + [".param reset_level=1.8 reset_width=5n"])
    assert figures["reset_high_ns"] == pytest.approx(5.1, abs=0.05)
    assert figures["reset_peak_mv"] == pytest.approx(1800, abs=1)


def test_alternate_reset_below_half_supply(tmp_path):
    figures = run_bench("alternate", tmp_path, FAST + [".param reset_level=0.8 reset_width=20n"])
    assert figures["reset_high_ns"] == pytest.approx(0.0, abs=1e-6)
    assert figures["reset_peak_mv"] == pytest.approx(800, abs=1)


def test_alternate_reset_before_first_refresh_is_left_out(tmp_path):
    figures = run_bench("alternate", tmp_path,
                        FAST + [".param reset_level=1.8 reset_at=20n reset_width=30n"])
    assert figures["reset_high_ns"] == pytest.approx(0.0, abs=1e-6)


def test_alternate_silent_without_reset_node(tmp_path):
    edit = lambda text: text.replace("xdut.xnetwork.reset", "xdut.xnetwork.nothere")
    figures = run_bench("alternate", tmp_path, FAST, edit=edit)
    assert "reset_high_ns" not in figures
    assert "reset_peak_mv" not in figures


def test_alternate_silent_when_run_is_short(tmp_path):
    # a run that ends before the last pair prints no worst figure
    edit = lambda text: text.replace("tran 0.2n 1101n", "tran 0.2n 1050n")
    figures = run_bench("alternate", tmp_path, FAST, edit=edit)
    assert "pair3_err_pct" not in figures
    assert "gain_err_pct" not in figures
