"""Overload bench against the ideal stand-in stage of tests/cases/stub_stage.inc."""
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
