"""The real-number model's testbenches under Icarus Verilog."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "docara.sv"


def run_bench(bench, tmp_path, model=MODEL):
    """Compiles one bench against a model file in tmp_path and runs it."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = tmp_path / f"{bench}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / f"{bench}.sv"), str(model)],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                          cwd=tmp_path)


def patched_model(tmp_path, edits):
    """Writes a copy of the model with each (old, new) text replaced, every old present."""
    text = MODEL.read_text()
    for old, new in edits:
        assert old in text, f"model no longer contains {old!r}"
        text = text.replace(old, new)
    path = tmp_path / "docara_patched.sv"
    path.write_text(text)
    return path


# benches as committed

def test_model_bench(tmp_path):
    result = run_bench("docara_tb", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "SUMMARY: PASS" in result.stdout
    lines = result.stdout.splitlines()
    assert not [line for line in lines if line.startswith("FAIL")]
    assert sum(line.startswith("PASS") for line in lines) >= 20


def test_reset_bench(tmp_path):
    result = run_bench("docara_reset_tb", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS reset" in result.stdout


# the reset bench must see unknown outputs

UNKNOWN_OUTPUTS = {
    "ready_x": [("ready = 1'b0;", "ready = 1'bx;"),
                ("if (cycles >= STARTUP_CYCLES) ready = 1'b1;", "")],
    "ready_z_after_startup": [("if (cycles >= STARTUP_CYCLES) ready = 1'b1;",
                               "if (cycles >= STARTUP_CYCLES) ready = 1'bz;")],
    "outp_nan": [("outp = V_OCM + v_od / 2.0;", "outp = 0.0 / 0.0;")],
    "outn_infinite": [("outn = V_OCM - v_od / 2.0;", "outn = 1.0 / 0.0;")],
}


@pytest.mark.parametrize("fault", sorted(UNKNOWN_OUTPUTS))
def test_reset_bench_catches_unknown_output(tmp_path, fault):
    model = patched_model(tmp_path, UNKNOWN_OUTPUTS[fault])
    result = run_bench("docara_reset_tb", tmp_path, model)
    assert result.returncode != 0
    assert "FAIL" in result.stdout + result.stderr
    assert "PASS reset" not in result.stdout


# The model bench must see a sign swap, a factor of two and swapped clk edges. With swapped
# edges a held level still reads 4 vid, because the sampling output equals the evaluated
# one in steady state, so only the edge checks can catch it.

WRONG_MODELS = {
    "output_sign": ([("outp = V_OCM + v_od / 2.0;", "outp = V_OCM - v_od / 2.0;"),
                     ("outn = V_OCM - v_od / 2.0;", "outn = V_OCM + v_od / 2.0;")],
                    "ideal_positive"),
    "half_output": ([("outp = V_OCM + v_od / 2.0;", "outp = V_OCM + v_od / 4.0;"),
                     ("outn = V_OCM - v_od / 2.0;", "outn = V_OCM - v_od / 4.0;")],
                    "ideal_positive"),
    "swapped_edges": ([("if (clk === 1'b1 && clk_seen_low && phase == SAMPLING)",
                        "if (clk === 1'b0 && clk_seen_low && phase == SAMPLING)"),
                       ("end else if (clk === 1'b0) begin", "end else if (clk === 1'b1) begin")],
                      "edge_high_change_first_fall"),
    "half_open_loop_gain": ([("ota_input = v / A0 +", "ota_input = v / (2.0 * A0) +")],
                            "finite_first_sample"),
    "double_slew": ([("limit = SLEW_V_PER_NS * STEP_NS;", "limit = 2.0 * SLEW_V_PER_NS * STEP_NS;")],
                    "slew_slow_rate"),
}


@pytest.mark.parametrize("fault", sorted(WRONG_MODELS))
def test_model_bench_catches_wrong_model(tmp_path, fault):
    edits, check = WRONG_MODELS[fault]
    result = run_bench("docara_tb", tmp_path, patched_model(tmp_path, edits))
    assert result.returncode != 0
    assert re.search(rf"^FAIL {check}:", result.stdout, re.MULTILINE), result.stdout
    assert "SUMMARY: FAIL" in result.stdout + result.stderr
