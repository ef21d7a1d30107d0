"""licon.15 of the kit's rules: npc (95/20) encloses every poly contact by 0.1 um.

Neither the kit's KLayout deck nor Magic's rules (which draw their own npc) check it on
this layout, so this script does. A poly contact is a licon over poly and off diffusion
and tap. Usage: npc_check.py GDS [CELL]; prints one line a rule and up to five places, and
exits 1 on any violation. A missing file or cell, or a layout with no poly contact at all,
exits 2: nothing checked is no pass.
"""
import os
import sys

import klayout.db as db

ENCLOSURE_UM = 0.1
# the kit's layer numbers, typed here rather than taken from the drawing script's table,
# so that a wrong number there is not also a wrong number in the check
LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20)}


class CheckError(Exception):
    pass


def check(path, cell_name="docara_core"):
    """Returns (poly contacts, list of violation places in um, as (x, y) of each edge pair's centre)."""
    if not os.path.isfile(path):
        raise CheckError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path} is no layout KLayout reads: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path} has no cell {cell_name}")
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name].merge()
    poly_licon = (regions["licon"] & regions["poly"]) - regions["diff"] - regions["tap"]
    count = poly_licon.count()
    if count == 0:
        raise CheckError(f"{cell_name} in {path} has no poly contact to check")
    distance = round(ENCLOSURE_UM / layout.dbu)
    pairs = regions["npc"].enclosing_check(poly_licon, distance, False, db.Metrics.Euclidian)
    places = []
    for pair in pairs.each():
        centre = pair.bbox().center()
        places.append((centre.x * layout.dbu, centre.y * layout.dbu))
    for polygon in (poly_licon - regions["npc"]).each():
        centre = polygon.bbox().center()
        places.append((centre.x * layout.dbu, centre.y * layout.dbu))
    return count, sorted(places)


def main(argv):
    if len(argv) not in (2, 3):
        raise CheckError("usage: npc_check.py GDS [CELL]")
    count, places = check(*argv[1:])
    shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:5])
    more = f" and {len(places) - 5} more" if len(places) > 5 else ""
    print(f"licon.15 (npc encloses poly contacts by {ENCLOSURE_UM} um): {len(places)} violations"
          f" among {count} poly contacts" + (f" at {shown}{more}" if places else ""))
    return 1 if places else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except CheckError as error:
        print(f"npc_check: {error}", file=sys.stderr)
        sys.exit(2)
