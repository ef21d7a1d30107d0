"""Logic bench: count parsing, Icarus runs with known answers, and the planted gain swap."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


# parsing

def test_count_read():
    assert logic.parse_count("checks = 1619\nfailures = 3\n", "failures") == 3
    assert logic.parse_count("unknowns = 0\nfailures = 12\n", "unknowns") == 0


def test_count_missing():
    with pytest.raises(logic.BenchError):
        logic.parse_count("checks = 1619\n", "failures")


def test_count_garbled():
    for text in ("failures = x\n", "failures = -1\n", "failures = 2.5\n", "failures =\n"):
        with pytest.raises(logic.BenchError):
            logic.parse_count(text, "failures")


def test_count_twice():
    with pytest.raises(logic.BenchError):
        logic.parse_count("failures = 0\nfailures = 4\n", "failures")


# Icarus runs

def require_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")


def test_run_known_count(tmp_path):
    require_icarus()
    count = logic.run_testbench(CASES / "logic_count_tb.sv", "failures", tmp_path,
                                design=CASES / "logic_empty.sv")
    assert count == 2


def test_run_compile_error(tmp_path):
    require_icarus()
    with pytest.raises(logic.BenchError):
        logic.run_testbench(CASES / "logic_broken_tb.sv", "failures", tmp_path,
                            design=CASES / "logic_empty.sv")


def test_run_wrong_count_name(tmp_path):
    require_icarus()
    with pytest.raises(logic.BenchError):
        logic.run_testbench(CASES / "logic_count_tb.sv", "unknowns", tmp_path,
                            design=CASES / "logic_empty.sv")


def test_missing_tool_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


# the bench on the design, clean and with the planted swap

def test_bench_clean(tmp_path):
    require_icarus()
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "failures = 0" in result.stdout.splitlines()
    assert "unknowns = 0" in result.stdout.splitlines()


def test_bench_catches_gain_swap(tmp_path):
    require_icarus()
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    (copy / "benches").mkdir()
    for name in ("docara_ctrl.sv", "docara_ctrl_tb.sv", "docara_ctrl_reset_tb.sv"):
        shutil.copy(ROOT / "rtl" / name, copy / "rtl" / name)
    shutil.copy(ROOT / "benches" / "logic.py", copy / "benches" / "logic.py")
    patch = ROOT / "tests" / "faults" / "ctrl_gain_swap.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True)

    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(copy / "benches" / "logic.py")],
                            capture_output=True, text=True, env=environment, cwd=copy)
    assert result.returncode == 0, result.stderr
    failures = logic.parse_count(result.stdout, "failures")
    assert failures > 0
