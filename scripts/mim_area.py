#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mim_area.py   MIM area of the drawn macro
# ------------------------------------------------------------------------------
"""python3 scripts/mim_area.py [--root DIR]

Measures the cap_cmim area of the drawn macro on build/gds/soubiq.gds: the
merged MIM layer of the top cell soubiq with every cell placed in it. Prints a
line for each placed leaf, then mim_area_um2 of the whole macro for signoff.
Exits non-zero if the file is missing or unreadable, or holds no cell soubiq
or no MIM in it.
"""

import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
MIM = (36, 0)
MACRO = "soubiq"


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
# Macro
# ------------------------------------------------------------------------------

def macro_area(root):
    """(cell, area) of each leaf placed in the macro, then the macro's own total."""
    path = Path(root) / "build" / "gds" / f"{MACRO}.gds"
    total = layout_area(path, MACRO)
    if total <= 0:
        raise MimError(f"{path}: no MIM in cell {MACRO}")
    library = gdstk.read_gds(str(path))
    top = {cell.name: cell for cell in library.cells}[MACRO]
    leaves = sorted({reference.cell.name for reference in top.references})
    return [(leaf, layout_area(path, leaf)) for leaf in leaves] + [(MACRO, total)]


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

    for cell, area in rows[:-1]:
        print(f"{cell:<14} {area:10.0f} um2")
    print(f"mim_area_um2 = {rows[-1][1]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
