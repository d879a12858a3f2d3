#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lu_b.py   N+ active to substrate tie distance (LU.b)
# ------------------------------------------------------------------------------
import argparse
import math
import sys

import klayout.db as db
import numpy as np

from layers import RuleInputError, load, region, um

LIMIT_UM      = 20.0
CIRCLE_POINTS = 256


# ------------------------------------------------------------------------------
# Derived layers, as the kit's deck forms them
# ------------------------------------------------------------------------------

def substrate(layout, cell):
    """P substrate: the cell extent without NWell, PWell:block or a DigiSub edge."""
    digisub = region(layout, cell, "DigiSub")
    step = max(1, round(0.001 / layout.dbu))
    digisub_edge = digisub - digisub.sized(-step)
    return (db.Region(cell.bbox())
            - region(layout, cell, "PWell.block")
            - region(layout, cell, "NWell")
            - digisub_edge)


def active_parts(layout, cell):
    """N+ active and p+ substrate ties, both outside NWell."""
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    pwell = substrate(layout, cell)
    n_active = activ - (psd + region(layout, cell, "nSD.block"))
    return n_active & pwell, (activ & psd) & pwell


# ------------------------------------------------------------------------------
# Reach of the ties
# ------------------------------------------------------------------------------

def disc(radius):
    # Vertices sit on the circle, so the disc is inscribed and reaches 1.5 nm
    # short of 20 um between them. A part that close to the limit is flagged.
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius):
    grown = db.Region()
    for tie in ties.each():
        grown.insert(db.Region(tie).minkowski_sum(disc(radius)))
    grown.merge()
    return grown


def farthest_corner(part, tie_edges):
    """Largest distance from a corner of the part to its nearest tie edge, in dbu."""
    corners = np.array([(p.x, p.y) for p in part.each_point_hull()], dtype=float)
    for hole in range(part.holes()):
        holes = np.array([(p.x, p.y) for p in part.each_point_hole(hole)], dtype=float)
        corners = np.vstack([corners, holes])

    start = tie_edges[:, 0:2]
    direction = tie_edges[:, 2:4] - start
    length2 = np.maximum((direction ** 2).sum(axis=1), 1e-12)
    worst = 0.0
    for corner in corners:
        t = np.clip(((corner - start) * direction).sum(axis=1) / length2, 0.0, 1.0)
        nearest = start + t[:, None] * direction
        worst = max(worst, float(np.sqrt(((corner - nearest) ** 2).sum(axis=1)).min()))
    return worst


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

def measure(layout, cell, limit_um=LIMIT_UM):
    """Parts of N+ outside NWell beyond the limit from every tie.

    Returns a list of (box, distance) in dbu, distance None when the cell
    holds no tie, and the counts of N+ areas and ties.
    """
    n_active, ties = active_parts(layout, cell)
    if n_active.is_empty():
        raise RuleInputError(f"cell {cell.name} holds no N+ active outside NWell")

    radius = round(limit_um / layout.dbu)
    far = n_active - reach(ties, radius) if not ties.is_empty() else n_active.dup()
    far.merge()

    edges = np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in ties.edges().each()], dtype=float)
    found = []
    for part in far.each():
        distance = farthest_corner(part, edges) if len(edges) else None
        found.append((part.bbox(), distance))
    found.sort(key=lambda item: (item[0].bottom, item[0].left))
    return found, n_active.count(), ties.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b: N+ active within 20 um of a substrate tie")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to judge (default: the only top cell)")
    parser.add_argument("--pmos-only", action="store_true",
                        help="the cell is drawn with no N+ outside NWell, so a cell without any passes")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        if args.pmos_only and active_parts(layout, cell)[0].is_empty():
            print(f"LU.b  0 violations in {cell.name} (no N+ active outside NWell, nothing to judge)")
            return 0
        found, n_count, tie_count = measure(layout, cell)
    except RuleInputError as error:
        print(f"LU.b  error: {error}", file=sys.stderr)
        return 2

    dbu = layout.dbu
    for box, distance in found:
        where = f"N+ ({um(box.left, dbu)}, {um(box.bottom, dbu)}) to ({um(box.right, dbu)}, {um(box.top, dbu)}) um"
        if distance is None:
            print(f"LU.b  {where}  no substrate tie in {cell.name}")
        else:
            print(f"LU.b  {where}  farthest corner {um(distance, dbu)} um from a tie")
    noun = "violation" if len(found) == 1 else "violations"
    print(f"LU.b  {len(found)} {noun} in {cell.name} "
          f"({n_count} N+ areas, {tie_count} substrate ties, limit {LIMIT_UM:g} um)")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
