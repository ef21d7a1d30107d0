#!/usr/bin/env python3
"""Synthesises rtl/docara_ctrl.sv for sky130_fd_sc_hd and types out spice/docara_ctrl.spice."""

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "docara_ctrl.sv"
OUTPUT = ROOT / "spice" / "docara_ctrl.spice"
TOP = "docara_ctrl"
PORTS = ["vdd", "vss", "clk", "rst_n", "gain1", "gain0",
         "en4", "en4b", "en8", "en8b", "comp8", "comp8b", "ready"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PREFIX = "sky130_fd_sc_hd__"

# cells that a plain netlist must not use: power-gating, probes and the kit's fill
DONT_USE = ["*lpflow*", "*probe*", "*fill*", "*tap*", "*decap*", "*diode*", "*macro*"]


def kit_paths():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("PDK_ROOT is not set")
    kit = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    liberty = kit / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    spice = kit / "spice" / "sky130_fd_sc_hd.spice"
    for path in (liberty, spice):
        if not path.is_file():
            sys.exit(f"{path} is missing")
    return liberty, spice


def subckt_pins(spice):
    """Pin order of every cell's .subckt line in the kit's SPICE."""
    pins = {}
    lines = spice.read_text().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            words = line.split()
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                words += lines[index][1:].split()
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
        index += 1
    return pins


def synthesise(liberty, work):
    netlist = work / "docara_ctrl.json"
    dont_use = " ".join(f"-dont_use {name}" for name in DONT_USE)
    script = f"""
read_liberty -lib {liberty}
read_slang {DESIGN} --top {TOP}
synth -top {TOP} -flatten
dfflibmap {dont_use} -liberty {liberty}
abc {dont_use} -liberty {liberty}
opt_clean -purge
hilomap -singleton -hicell {PREFIX}conb_1 HI -locell {PREFIX}conb_1 LO
insbuf -buf {PREFIX}buf_2 A X o:*
splitnets -ports
opt_clean -purge
stat -liberty {liberty}
check -assert
write_json {netlist}
"""
    (work / "synth.ys").write_text(script)
    run = subprocess.run(["yosys", "-q", "-l", str(work / "synth.log"), "-s", str(work / "synth.ys")],
                         capture_output=True, text=True)
    if run.returncode != 0:
        sys.exit(f"yosys failed:\n{run.stdout}{run.stderr}")
    return json.loads(netlist.read_text())


def netlist_lines(design, pins):
    module = design["modules"][TOP]
    names = {}
    for port, info in module["ports"].items():
        if len(info["bits"]) != 1:
            sys.exit(f"port {port} is not one bit")
        names[info["bits"][0]] = port
    if sorted(module["ports"]) != sorted(PORTS[2:]):
        sys.exit(f"ports {sorted(module['ports'])} differ from the interface")

    # RTL names for inner nets where yosys kept one, n<bit> elsewhere
    for name, info in module["netnames"].items():
        if info.get("hide_name"):
            continue
        for position, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                base = re.sub(r"[^A-Za-z0-9_]", "_", name)
                names[bit] = f"{base}_{position}" if len(info["bits"]) > 1 else base

    def node(bit):
        return names.get(bit, f"n{bit}")

    lines = []
    counts = {}
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            sys.exit(f"cell {kind} is not in the kit's SPICE")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            # the tie cell's unused level
            if bits is None and kind == f"{PREFIX}conb_1" and pin in ("HI", "LO"):
                nodes.append(f"unused_{index}_{pin.lower()}")
                continue
            if bits is None:
                sys.exit(f"{instance} ({kind}) leaves pin {pin} open")
            if len(bits) != 1 or not isinstance(bits[0], int):
                sys.exit(f"{instance} ({kind}) has a constant on pin {pin}")
            nodes.append(node(bits[0]))
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
        counts[kind] = counts.get(kind, 0) + 1
    return lines, counts


def transistors(spice, counts):
    """Transistors of the used cells, counted in the kit's SPICE."""
    per_cell = {}
    current = None
    for line in spice.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            per_cell[current] = 0
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0].lower() in "mx" and "fet" in line:
            per_cell[current] += 1
    return sum(per_cell[kind] * count for kind, count in counts.items())


def main():
    if shutil.which("yosys") is None:
        sys.exit("yosys is not on PATH")
    liberty, spice = kit_paths()
    pins = subckt_pins(spice)
    with tempfile.TemporaryDirectory() as folder:
        design = synthesise(liberty, Path(folder))
    lines, counts = netlist_lines(design, pins)
    total = transistors(spice, counts)

    summary = ", ".join(f"{count} {kind[len(PREFIX):]}" for kind, count in sorted(counts.items()))
    text = [
        "* docara_ctrl: gate netlist of rtl/docara_ctrl.sv on sky130_fd_sc_hd",
        "* Generated by rtl/gen_spice.py (Yosys with the typical Liberty); do not edit.",
        f"* {sum(counts.values())} cells, {total} transistors: {summary}",
        "",
        f".subckt docara_ctrl {' '.join(PORTS)}",
        *lines,
        ".ends docara_ctrl",
        "",
    ]
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT
    output.write_text("\n".join(text))
    print(f"cells = {sum(counts.values())}")
    print(f"transistors = {total}")


if __name__ == "__main__":
    main()
