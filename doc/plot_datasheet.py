#!/usr/bin/env python3
"""Datasheet plots of the stage, drawn from the transfer, step and loop benches at tt."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MultipleLocator
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/docara.toml"
OUT = ROOT / "build" / "plots"
DOC = ROOT / "doc"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")

# data file, its column names and its row count for each bench
DATA = {
    "transfer": {"transfer_levels.dat": (("vin", "vout"), 16)},
    "step": {"step_settle.dat": (("time", "vdiff", "error_pct"), 1501)},
    "loop": {
        "loop_dm.dat": (("frequency", "loop_mag", "loop_phase"), 141),
        "loop_cm.dat": (("frequency", "loop_mag", "loop_phase"), 141),
    },
}
FIGURES = {
    "transfer": ("gain_err_pct", "linearity_mv"),
    "step": ("t_clk", "settle_err_pct"),
    "loop": ("f_cross_dm", "phase_cross_dm", "pm_dm_deg", "f_cross_cm", "phase_cross_cm", "pm_cm_deg"),
}
PNGS = {bench: DOC / f"datasheet_{bench}.png" for bench in DATA}
FIGURE = re.compile(r"^([a-z_0-9]+)\s*=\s*(\S+)")


class PlotError(Exception):
    pass


def run_folder(bench):
    return OUT / bench / "spec" / bench / "tt"


def run_benches():
    OUT.mkdir(parents=True, exist_ok=True)
    runs = {}
    for bench in DATA:
        # A stale folder would let an old data file stand in for a run that wrote none.
        shutil.rmtree(OUT / bench, ignore_errors=True)
        log = open(OUT / f"{bench}.log", "w")
        command = [SIGNOFF, "sim", CONFIG, bench, "--corner", "tt", "--samples", "0",
                   "--out", str((OUT / bench).relative_to(ROOT))]
        print("running", " ".join(command), flush=True)
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            log.close()
            raise PlotError(f"cannot start {SIGNOFF}: {error}") from error
        runs[bench] = (process, log)

    failed = []
    for bench, (process, log) in runs.items():
        status = process.wait()
        log.close()
        if status != 0:
            failed.append(f"{bench} exited with status {status}, see {OUT / f'{bench}.log'}")
    if failed:
        raise PlotError("\n".join(failed))


def load_table(bench, name):
    names, rows = DATA[bench][name]
    path = run_folder(bench) / name
    if not path.is_file():
        raise PlotError(f"{bench} wrote no {path}")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != names:
        raise PlotError(f"{path}: header is not {' '.join(names)}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from error
    if table.shape != (rows, len(names)) or not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: expected {rows} finite rows of {len(names)} columns")
    return {column: table[:, index] for index, column in enumerate(names)}


def load_figures(bench):
    names = FIGURES[bench]
    path = run_folder(bench) / "run.log"
    if not path.is_file():
        raise PlotError(f"{bench} left no {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return figures


def load_runs():
    runs = {}
    for bench, files in DATA.items():
        runs[bench] = {name: load_table(bench, name) for name in files}
        runs[bench]["figures"] = load_figures(bench)
    return runs


def commit_label():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode != 0:
        return "commit unknown"
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                            cwd=ROOT, capture_output=True, text=True).stdout.splitlines()
    outputs = {str(png.relative_to(ROOT)) for png in PNGS.values()}
    changed = [line for line in status if line[3:] not in outputs]
    return f"commit {head.stdout.strip()}" + (" with local changes" if changed else "")


def finish(figure, path, label):
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print("wrote", path.relative_to(ROOT), f"({path.stat().st_size // 1024} kB)")


def plot_transfer(run, label):
    levels = run["transfer_levels.dat"]
    figures = run["figures"]
    vin, vout = levels["vin"], levels["vout"]

    # residual against the least-squares line, as the bench computes it
    dx = vin - vin.mean()
    gain = np.mean(dx * (vout - vout.mean())) / np.mean(dx * dx)
    fit_mv = 1000 * (vout - vout.mean() - gain * dx)
    ideal_mv = 1000 * (vout - 4 * vin)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0),
                                         gridspec_kw={"height_ratios": [3, 2]})
    line = np.array([-0.13, 0.13])
    top.plot(1000 * line, 4 * line, "--", color="0.6", label="ideal gain of 4")
    top.plot(1000 * vin, vout, "o", markersize=4, label="output, read at the falling clk edge")
    top.set_ylabel("output (V)")
    top.legend(loc="upper left", fontsize=8)
    top.text(0.98, 0.05, f"gain error {figures['gain_err_pct']:.4f} %\n"
             f"linearity {1000 * figures['linearity_mv']:.1f} µV",
             transform=top.transAxes, ha="right", va="bottom", fontsize=8)

    bottom.axhline(0, color="0.6", linewidth=0.8)
    bottom.plot(1000 * vin, ideal_mv, "o-", markersize=3, label="against 4 × input")
    bottom.plot(1000 * vin, fit_mv, "s-", markersize=3, label="against the fitted line")
    bottom.set_xlabel("differential input (mV)")
    bottom.set_ylabel("residual (mV)")
    bottom.legend(loc="upper right", fontsize=7)

    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.suptitle("Transfer over the 16-level staircase (extracted core, tt)", fontsize=11)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, PNGS["transfer"], label)


def plot_step(run, label):
    settle = run["step_settle.dat"]
    figures = run["figures"]
    since_clk = 1e9 * (settle["time"] - figures["t_clk"])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0))
    top.plot(since_clk, settle["vdiff"])
    top.set_ylabel("vdiff (V)")

    # An exact crossing of the final value has zero error, which a log axis cannot show.
    bottom.semilogy(since_clk, np.maximum(settle["error_pct"], 1e-5))
    bottom.axhline(0.1, color="tab:red", linestyle="--", linewidth=1)
    bottom.text(since_clk[0] + 2, 0.13, "0.1 %", color="tab:red", fontsize=8)
    bottom.plot([40], [figures["settle_err_pct"]], "o", color="tab:red", markersize=5)
    bottom.annotate(f"{figures['settle_err_pct']:.4f} % at 40 ns",
                    (40, figures["settle_err_pct"]), xytext=(-8, -6),
                    textcoords="offset points", ha="right", va="top", fontsize=8)
    bottom.set_ylim(1e-4, 300)
    bottom.set_xlabel("time after the rising clk edge (ns)")
    bottom.set_ylabel("error (% of step)")

    for axis in (top, bottom):
        axis.axvline(0, color="0.5", linestyle=":", linewidth=1)
        axis.axvline(40, color="tab:red", linestyle=":", linewidth=1)
        axis.grid(True, alpha=0.3)
    figure.suptitle("Settling of a 1 Vpp output step (extracted core, tt)", fontsize=11)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, PNGS["step"], label)


def plot_loop(run, label):
    figures = run["figures"]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0))
    for loop, title in (("dm", "differential"), ("cm", "CMFB")):
        data = run[f"loop_{loop}.dat"]
        crossing = figures[f"f_cross_{loop}"]
        text = (f"{title}: {crossing / 1e6:.1f} MHz, "
                f"PM {figures[f'pm_{loop}_deg']:.1f}°")
        drawn = top.semilogx(data["frequency"], 20 * np.log10(data["loop_mag"]), label=text)
        color = drawn[0].get_color()
        bottom.semilogx(data["frequency"], data["loop_phase"], color=color)
        top.plot([crossing], [0], "o", color=color, markersize=5)
        bottom.plot([crossing], [figures[f"phase_cross_{loop}"]], "o", color=color, markersize=5)
        for axis in (top, bottom):
            axis.axvline(crossing, color=color, linestyle=":", linewidth=1)

    top.axhline(0, color="0.5", linewidth=0.8)
    top.set_ylabel("magnitude (dB)")
    top.legend(loc="lower left", fontsize=8)
    bottom.axhline(-180, color="0.5", linewidth=0.8)
    bottom.set_ylabel("phase (deg)")
    bottom.yaxis.set_major_locator(MultipleLocator(90))
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    figure.suptitle("Loop gains in evaluation (extracted core, tt)", fontsize=11)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, PNGS["loop"], label)


def main():
    try:
        run_benches()
        runs = load_runs()
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    label = commit_label()
    plot_transfer(runs["transfer"], label)
    plot_step(runs["step"], label)
    plot_loop(runs["loop"], label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
