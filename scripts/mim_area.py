#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mim_area.py   MIM area of the macro's leaves
# ------------------------------------------------------------------------------
"""python3 scripts/mim_area.py [--root DIR]

Sums the cap_cmim area of every leaf of SOUBIQ. A drawn leaf is measured on
its GDS (the merged MIM layer of the flattened cell), any other leaf on the
cap_cmim devices of its schematic. Prints a line a leaf with its source, then
mim_area_um2 for signoff. Exits non-zero if a file is missing or unreadable.
"""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from device_range import RangeError, logical_lines, micron  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MIM = (36, 0)

# leaf: drawn (measured on build/gds/LEAF.gds) or not (cells/LEAF.sp)
LEAVES = {
    "soubiq_core":  True,
    "soubiq_reg":   True,
    "soubiq_start": True,
    "soubiq_dec":   True,
    "soubiq_buf":   True,
}


class MimError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def layout_area(path, cell_name):
    """Area of the MIM layer of cell_name in the GDS at path, overlaps counted once."""
    path = Path(path)
    if not path.is_file():
        raise MimError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain errors on a damaged file
        raise MimError(f"{path}: unreadable ({error})") from None
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise MimError(f"{path}: no cell {cell_name}")

    polygons = cells[cell_name].get_polygons(layer=MIM[0], datatype=MIM[1])
    merged = gdstk.boolean(polygons, [], "or", layer=MIM[0], datatype=MIM[1])
    return sum(polygon.area() for polygon in merged)


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def schematic_area(path):
    """Sum of w * l over the cap_cmim instances of a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise MimError(f"{path}: no such file")
    total = 0.0
    try:
        for number, line in logical_lines(path.read_text()):
            words = line.split()
            if not any(word.lower() == "cap_cmim" for word in words[1:]):
                continue
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise MimError(f"{path}:{number}: cap_cmim without w and l")
            total += micron(sizes["w"]) * micron(sizes["l"])
    except RangeError as error:
        raise MimError(f"{path}: {error}") from None
    return total


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

def macro_area(root):
    """(leaf, source, area) of every leaf, in the order of LEAVES."""
    rows = []
    for leaf, drawn in LEAVES.items():
        if drawn:
            rows.append((leaf, "layout", layout_area(root / "build" / "gds" / f"{leaf}.gds", leaf)))
        else:
            rows.append((leaf, "schematic", schematic_area(root / "cells" / f"{leaf}.sp")))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--root", type=Path, default=ROOT)
    args = parser.parse_args()

    try:
        rows = macro_area(args.root)
    except MimError as error:
        print(f"mim_area: {error}", file=sys.stderr)
        return 1

    for leaf, source, area in rows:
        print(f"{leaf:<14} {source:<10} {area:10.0f} um2")
    print(f"mim_area_um2 = {sum(area for _, _, area in rows):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
