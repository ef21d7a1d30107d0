"""Flow bench: the routing log and OpenSTA reports it reads, and its failures."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def test_violations_last_count():
    assert flow.parse_violations((CASES / "flow_route.log").read_text()) == 3


def test_violations_clean():
    text = "[INFO DRT-0199]   Number of violations = 16.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.parse_violations(text) == 0


def test_violations_missing():
    with pytest.raises(flow.BenchError):
        flow.parse_violations("[INFO GRT-0012] Found 0 antenna violations.\n")


def test_violations_garbled():
    with pytest.raises(flow.BenchError):
        flow.parse_violations("[INFO DRT-0199]   Number of violations = many.\n")


def test_slack_both_orders():
    assert flow.parse_slack((CASES / "flow_slack_slow.rpt").read_text()) == (76.7608, 1.0576)
    assert flow.parse_slack((CASES / "flow_slack_fast.rpt").read_text()) == (78.627, -0.1671)


def test_slack_missing_line():
    with pytest.raises(flow.BenchError):
        flow.parse_slack("worst slack max 76.7608\n")
    with pytest.raises(flow.BenchError):
        flow.parse_slack("worst slack min 1.0\n")


def test_slack_garbled():
    with pytest.raises(flow.BenchError):
        flow.parse_slack("worst slack max INF\nworst slack min abc\n")
    with pytest.raises(flow.BenchError):
        flow.parse_slack("worst slack max 1\nworst slack max 2\nworst slack min 1\n")


def work_folder(tmp_path):
    shutil.copy(CASES / "flow_route.log", tmp_path / "route.log")
    shutil.copy(CASES / "flow_slack_slow.rpt", tmp_path / "slack_slow.rpt")
    shutil.copy(CASES / "flow_slack_fast.rpt", tmp_path / "slack_fast.rpt")
    return tmp_path


def test_figures_per_corner(tmp_path):
    lines = flow.figures(work_folder(tmp_path))
    assert lines == [
        "drc_violations = 3",
        "setup_slack_slow_ns = 76.7608",
        "hold_slack_slow_ns = 1.0576",
        "setup_slack_fast_ns = 78.6270",
        "hold_slack_fast_ns = -0.1671",
    ]


def test_figures_missing_report(tmp_path):
    (work_folder(tmp_path) / "slack_fast.rpt").unlink()
    with pytest.raises(OSError):
        flow.figures(tmp_path)


def test_flow_failure_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "slack" not in result.stdout
