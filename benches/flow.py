#!/usr/bin/env python3
"""Flow bench: the select logic through the stock OpenROAD flow, routed DRC and derated slack."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "docara_ctrl.sh"
CORNERS = ("slow", "fast")

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


def parse_violations(text):
    """Returns the violation count that detailed routing reports last."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise BenchError("the routing log has no violation count")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise BenchError(f"violation count is not a number: {counts[-1]}")
    return int(counts[-1])


def parse_slack(text):
    """Returns the worst setup and hold slack in ns from one OpenSTA report."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise BenchError(f"two worst {kind} slack lines")
        try:
            found[kind] = float(value)
        except ValueError:
            raise BenchError(f"worst {kind} slack is not a number: {value}") from None
    for kind in ("max", "min"):
        if kind not in found:
            raise BenchError(f"no worst {kind} slack line")
    return found["max"], found["min"]


def figures(work):
    """Reads the flow's reports from its work folder, as printed figures."""
    lines = [f"drc_violations = {parse_violations((work / 'route.log').read_text())}"]
    for corner in CORNERS:
        setup, hold = parse_slack((work / f"slack_{corner}.rpt").read_text())
        lines.append(f"setup_slack_{corner}_ns = {setup:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {hold:.4f}")
    return lines


def main():
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"
    environment = dict(os.environ, FLOW_WORK=str(work))
    run = subprocess.run(["bash", str(SCRIPT)], env=environment, capture_output=True, text=True)
    if run.returncode != 0:
        print(run.stdout + run.stderr, file=sys.stderr)
        print(f"flow bench: the flow script exited with {run.returncode}", file=sys.stderr)
        return 1
    try:
        lines = figures(work)
    except (BenchError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
