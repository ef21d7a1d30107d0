#!/usr/bin/env python3
"""Docara model bench: block benches, parameter fits, model against the extracted stage."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small"
                     r"|measure.*failed|operating point off", re.IGNORECASE)

# unit counts as drawn: C1 four units, C2 one, C3 four
C1_UNITS = 4
C2_UNITS = 1
C3_UNITS = 4

# ramp: 16 levels across the 0.25 Vpp input, a new one every cycle
LEVELS = [-0.125 + index * 0.25 / 15 for index in range(16)]
RAMP_FIRST_NS = 361.0
RAMP_READS_NS = [400.0 + 100.0 * index for index in range(16)]
INPUT_COMMON = 0.9
PERIOD_NS = 100.0

# coherent record for the SFDR: 103 periods of the sine in 1024 samples
SINE_SAMPLES = 1024
SINE_CYCLES = 103
SINE_WARMUP = 8


class BenchError(Exception):
    pass


# figures printed as "name = value"
def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            continue
        if not math.isfinite(number):
            raise BenchError(f"figure {name} is {value}")
        figures[name] = number
    return figures


def require(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{bench}: no {', '.join(missing)} in its output")
    return [figures[name] for name in names]


# deck building
def subckt_names(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def expand(path, supplied, root=ROOT):
    """A deck with its includes typed in, leaving out any file that defines a cell
    the netlist already supplies (the drawn core comes extracted)."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and (root / match.group(1)).is_file():
            target = root / match.group(1)
            if subckt_names(target.read_text()) & supplied:
                lines.append(f"* {match.group(1)} left out: the netlist supplies it")
                continue
            lines.append(f"* from {match.group(1)}")
            lines.extend(expand(target, supplied, root).splitlines())
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(template, header, netlist, supplied):
    body = expand(template, supplied).splitlines()
    title, rest = body[0], body[1:]
    return "\n".join([title, f".include {header}", f".include {netlist}"] + rest) + "\n"


def run_ngspice(name, text, workdir):
    path = Path(workdir) / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{name}: {line.strip()}")
    return parse_figures(log)


# stimulus
def ramp_breakpoints():
    points = [(0.0, LEVELS[0])]
    for index in range(1, len(LEVELS)):
        edge = RAMP_FIRST_NS + (index - 1) * PERIOD_NS
        points.append((edge - 1.0, LEVELS[index - 1]))
        points.append((edge, LEVELS[index]))
    return points


def ramp_table(points):
    """The model's stimulus file: time in ns, inp and inn."""
    return "".join(f"{t:g} {INPUT_COMMON + v / 2:.9f} {INPUT_COMMON - v / 2:.9f}\n" for t, v in points)


def pwl_sources(points):
    lines = []
    for source, node, sign in (("vsrcp", "srcp", 1), ("vsrcn", "srcn", -1)):
        pairs = " ".join(f"{t:g}n {INPUT_COMMON + sign * v / 2:.9f}" for t, v in points)
        lines.append(f"{source} {node} 0 pwl({pairs})")
    return "\n".join(lines) + "\n"


# OTA fits
OTA_LEVELS = ["m100", "m075", "m050", "m025", "p000", "p025", "p050", "p075", "p100"]


def fit_ota(figures):
    """Input needed for an output v as v/A0 + K2 v^2 + K3 v^3 - V_OS, from the
    incremental gain at each level and the input at mid scale."""
    outputs = np.array(require(figures, [f"output_{name}" for name in OTA_LEVELS], "ota"))
    gains = np.array(require(figures, [f"gain_{name}" for name in OTA_LEVELS], "ota"))
    if np.any(gains <= 0):
        raise BenchError("ota: a gain at some level is not positive")
    slopes = 1.0 / gains
    basis = np.column_stack([np.ones_like(outputs), 2 * outputs, 3 * outputs ** 2])
    (inverse_gain, k2, k3), *_ = np.linalg.lstsq(basis, slopes, rcond=None)
    if inverse_gain <= 0:
        raise BenchError("ota: the fitted mid-scale gain is not positive")
    (mid_input,) = require(figures, ["input_p000"], "ota")
    rise, fall = require(figures, ["slew_rise_v_per_ns", "slew_fall_v_per_ns"], "ota")
    highs = require(figures, ["out_high_p", "out_high_n"], "ota")
    lows = require(figures, ["out_low_p", "out_low_n"], "ota")
    gbw, p2, cin = require(figures, ["gbw_hz", "p2_hz", "cin_f"], "ota")
    return {
        "A0": 1.0 / inverse_gain, "K2": k2, "K3": k3, "V_OS": -mid_input,
        "GBW_HZ": gbw, "P2_HZ": p2, "SLEW_V_PER_NS": min(rise, fall),
        "OUT_HIGH": min(highs), "OUT_LOW": max(lows), "cin": cin,
    }


def fit_network(figures, ota):
    unit, node_p, node_n, plate_p, plate_n = require(
        figures, ["unit_f", "node_a_p_f", "node_a_n_f", "plate_p_f", "plate_n_f"], "network")
    sample, evaluate, hold, track = require(
        figures, ["sample_ns", "eval_ns", "hold_ns", "track_ns"], "network")
    drawn = (C1_UNITS + C2_UNITS) * unit
    return {
        "C11": C1_UNITS * unit, "C12": C1_UNITS * unit,
        "C21": C2_UNITS * unit, "C22": C2_UNITS * unit,
        "C31": C3_UNITS * unit, "C32": C3_UNITS * unit,
        "CP1": node_p - drawn + ota["cin"], "CP2": node_n - drawn + ota["cin"],
        "CB1": plate_p - C1_UNITS * unit, "CB2": plate_n - C1_UNITS * unit,
        "T_SAMPLE_NS": sample, "T_EVAL_NS": evaluate,
        "T_HOLD_NS": hold, "T_TRACK_NS": track,
    }


def model_parameters(ota, network):
    parameters = {name: value for name, value in ota.items() if name != "cin"}
    parameters.update(network)
    return parameters


# model runs (Icarus)
def compile_model(parameters, workdir):
    lines = [f"    .{name}({value:.9e})" for name, value in parameters.items()]
    (Path(workdir) / "model_params.svh").write_text(",\n".join(lines) + "\n")
    sources = [str(ROOT / "model/docara.sv"), str(ROOT / "model/docara_drive.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-I", str(workdir), "-o", "drive.vvp"] + sources,
                            cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog: {result.stderr.strip()}")


def run_model(workdir, name, reads, arguments):
    out = Path(workdir) / f"{name}.txt"
    result = subprocess.run(["vvp", "-n", "drive.vvp", f"+out={out.name}", f"+reads={reads}"] + arguments,
                            cwd=workdir, capture_output=True, text=True)
    (Path(workdir) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        raise BenchError(f"model run {name} failed: {result.stdout.strip()[-200:]}")
    return read_samples(out, reads)


def read_samples(path, reads):
    """Rows of (time in ns, outp, outn) at the falling clk edges."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        try:
            row = tuple(float(field) for field in fields)
        except ValueError:
            raise BenchError(f"{path}: garbled line {number}")
        if len(row) != 3 or not all(map(math.isfinite, row)):
            raise BenchError(f"{path}: garbled line {number}")
        rows.append(row)
    if len(rows) != reads:
        raise BenchError(f"{path}: {len(rows)} reads, {reads} expected")
    return rows


def differential_at(rows, times_ns):
    table = {round(t, 3): p - n for t, p, n in rows}
    missing = [t for t in times_ns if round(t, 3) not in table]
    if missing:
        raise BenchError(f"model: no read at {missing[0]} ns")
    return [table[round(t, 3)] for t in times_ns]


# figures
def largest_difference(model, stage):
    if len(model) != len(stage) or not model:
        raise BenchError("model and stage reads differ in number")
    return max(abs(m - s) for m, s in zip(model, stage))


def sfdr_db(samples, signal_bin):
    """SFDR of a coherent record: the signal bin against the largest other bin, DC left out."""
    record = np.asarray(samples, dtype=float)
    if record.size < 16 or not 0 < signal_bin < record.size // 2:
        raise BenchError("sfdr: record too short for its signal bin")
    spectrum = np.abs(np.fft.rfft(record - record.mean()))
    signal = spectrum[signal_bin]
    spurs = np.delete(spectrum[1:], signal_bin - 1)
    if signal <= spurs.max():
        raise BenchError("sfdr: the signal bin is not the largest")
    return 20 * math.log10(signal / spurs.max())


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    supplied = subckt_names(Path(netlist).read_text())

    # block benches at this corner
    ota = fit_ota(run_ngspice("ota", deck(ROOT / "benches/model_ota.sp", header, netlist, supplied), workdir))
    network = fit_network(
        run_ngspice("network", deck(ROOT / "benches/model_network.sp", header, netlist, supplied), workdir), ota)
    parameters = model_parameters(ota, network)
    for name, value in parameters.items():
        print(f"# {name} {value:.6g}")

    # the same ramp on the model and on the stage
    points = ramp_breakpoints()
    (workdir / "model_ramp.inc").write_text(pwl_sources(points))
    (workdir / "ramp.txt").write_text(ramp_table(points))
    compile_model(parameters, workdir)
    model = differential_at(run_model(workdir, "model_ramp", int(RAMP_READS_NS[-1] / PERIOD_NS),
                                      ["+stimulus=ramp.txt"]), RAMP_READS_NS)
    stage_figures = run_ngspice("stage", deck(ROOT / "benches/model_ramp.sp", header, netlist, supplied), workdir)
    stage = require(stage_figures, [f"stage{index:02d}" for index in range(16)], "stage")
    for level, (m, s) in enumerate(zip(model, stage)):
        print(f"# level {level:2d} model {m:+.6f} stage {s:+.6f} difference {1e3 * (m - s):+.4f} mV")
    print(f"model_err_mv = {1e3 * largest_difference(model, stage):.5f}")

    # a full-scale sine near 1 MHz on the model alone
    reads = SINE_WARMUP + SINE_SAMPLES
    frequency = SINE_CYCLES / SINE_SAMPLES * 1e9 / PERIOD_NS
    rows = run_model(workdir, "model_sine", reads,
                     [f"+sine_hz={frequency:.9e}", "+sine_amplitude=0.125", f"+input_cm={INPUT_COMMON}"])
    record = [p - n for _, p, n in rows[SINE_WARMUP:]]
    print(f"sfdr_db = {sfdr_db(record, SINE_CYCLES):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
