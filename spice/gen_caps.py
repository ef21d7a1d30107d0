#!/usr/bin/env python3
"""Types out spice/docara_caps.spice, the 26-unit MIM array with C1's gain groups (run from the project root)."""

UNIT = "sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03"
HEADER = """\
* Docara capacitor array, typed out by spice/gen_caps.py (do not edit by hand)
* 250 fF cap_mim_m3_1 units, 11.03 um square (2 fF/um2 on a 0.15 um grown edge).
* The top plate (first terminal) goes to node A, the gain groups' node-A plates and
* the C3 switch plate, which must carry the least parasitic; the bottom plate, with
* its substrate capacitance, goes to the driven nodes. C1 is three groups on one
* bottom plate: two units always on node A, two more for gains four and eight
* (a4), four more for gain eight (a8).
"""

# group name, top-plate net prefix, unit count
C1_GROUPS = [("", "a", 2), ("a4", "a4", 2), ("a8", "a8", 4)]
WORDS = {2: "two", 4: "four"}


def side(name):
    rows = []
    for group, plate, count in C1_GROUPS:
        label = f"C1 {name} side, " + (f"{group} group, " if group else "") + f"{WORDS[count]} units"
        rows.append(f"* {label}")
        rows += [f"xc1{group}{name}{k} {plate}{name} c1{name} {UNIT}" for k in range(count)]
    rows += [f"* C2 {name} side, one unit", f"xc2{name}0 a{name} c2{name} {UNIT}"]
    rows += [f"* C3 {name} side, four units"]
    rows += [f"xc3{name}{k} c3{name} out{name} {UNIT}" for k in range(4)]
    return rows


def netlist():
    rows = [HEADER, ".subckt docara_caps ap an a4p a4n a8p a8n c1p c1n c2p c2n c3p c3n outp outn", ""]
    rows += side("p") + [""] + side("n")
    rows += ["", ".ends docara_caps", ""]
    return "\n".join(rows)


if __name__ == "__main__":
    with open("spice/docara_caps.spice", "w") as out:
        out.write(netlist())
