#!/usr/bin/env python3
"""Select logic bench: the self-checking testbench and the reset test under Icarus Verilog."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "docara_ctrl.sv"

# testbench, and the count that it must print
TESTBENCHES = [
    ("docara_ctrl_tb", "failures"),
    ("docara_ctrl_reset_tb", "unknowns"),
]


class BenchError(Exception):
    pass


def parse_count(text, name):
    """Returns the one count printed as 'name = N' at the end of a testbench run."""
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name}' is not a count: {values[0]}")
    return int(values[0])


def run_testbench(testbench, count, work, design=DESIGN):
    """Compiles and runs one testbench, and returns its count."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    name = testbench.stem
    image = work / f"{name}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(testbench), str(design)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{name} does not compile:\n{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (work / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{name} exited with {ran.returncode}:\n{ran.stderr}")
    return parse_count(ran.stdout, count)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        counts = [(count, run_testbench(ROOT / "rtl" / f"{name}.sv", count, work))
                  for name, count in TESTBENCHES]
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for count, value in counts:
        print(f"{count} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
