#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wide_space.py   metal space beside wide lines
# ------------------------------------------------------------------------------
import argparse
import sys

import klayout.db as db

from layers import RuleInputError, load, region, um

# ------------------------------------------------------------------------------
# Rules: name, layer, line wider than, run above, space (um), excluded layer
# ------------------------------------------------------------------------------
RULES = [
    ("M1.e",   "Metal1",    0.30,  1.0,  0.22, None),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60, None),
    ("M2.e",   "Metal2",    0.39,  1.0,  0.24, None),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60, None),
    ("M3.e",   "Metal3",    0.39,  1.0,  0.24, None),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60, None),
    ("M4.e",   "Metal4",    0.39,  1.0,  0.24, None),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60, None),
    ("M5.e",   "Metal5",    0.39,  1.0,  0.24, None),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60, None),
    ("TM2.bR", "TopMetal2", 5.0,   50.0, 5.00, "IND"),
]


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def wide_lines(metal, width):
    """Parts of the metal wider than width (dbu), by opening."""
    half = width // 2
    return metal.sized(-half).sized(half)


class Outline:
    """Outline of the wide lines, indexed by the line each edge lies on."""

    def __init__(self, edges):
        lines = {}
        self.slanted = db.Edges()
        for edge in edges.each():
            if edge.dy() == 0:
                lines.setdefault(("x", edge.y1), []).append(sorted((edge.x1, edge.x2)))
            elif edge.dx() == 0:
                lines.setdefault(("y", edge.x1), []).append(sorted((edge.y1, edge.y2)))
            else:
                self.slanted.insert(edge)

        self.lines = {}
        for key, spans in lines.items():
            merged = []
            for low, high in sorted(spans):
                if merged and low <= merged[-1][1]:
                    merged[-1][1] = max(merged[-1][1], high)
                else:
                    merged.append([low, high])
            self.lines[key] = merged

    def run(self, edge):
        """Longest stretch of the edge that lies on the outline."""
        if edge.dy() == 0:
            key, span = ("x", edge.y1), sorted((edge.x1, edge.x2))
        elif edge.dx() == 0:
            key, span = ("y", edge.x1), sorted((edge.y1, edge.y2))
        else:
            common = db.Edges([edge]) & self.slanted
            return max((part.length() for part in common.each()), default=0)
        overlaps = (min(high, span[1]) - max(low, span[0]) for low, high in self.lines.get(key, []))
        return max(overlaps, default=0)


def check(layout, cell, rule):
    """Violations of one rule as (center, space, run) in dbu."""
    _, layer, width_um, run_um, space_um, excluded = rule
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return [], 0

    candidates = metal - region(layout, cell, excluded) if excluded else metal
    wide = wide_lines(candidates, round(width_um / dbu))
    if wide.is_empty():
        return [], 0

    # Space and notch pairs of the whole layer, kept where one side runs along a
    # wide line. A two-layer separation check against the wide lines would be
    # shielded by their own coincident edges and miss a notch in a wide line.
    outline = Outline(wide.edges() & metal.edges())
    pairs = metal.space_check(round(space_um / dbu), False, db.Metrics.Projection)
    run_limit = round(run_um / dbu)

    found = []
    for pair in pairs.each():
        run = max(outline.run(pair.first), outline.run(pair.second))
        if run > run_limit:
            found.append((pair.bbox().center(), pair.distance(), run))
    found.sort(key=lambda item: (item[0].y, item[0].x))
    return found, wide.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Metal space beside wide lines (Mn.e, Mn.f, TM2.bR)")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to judge (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        if all(region(layout, cell, rule[1]).is_empty() for rule in RULES):
            raise RuleInputError(f"cell {cell.name} holds no metal")
    except RuleInputError as error:
        print(f"wide space  error: {error}", file=sys.stderr)
        return 2

    dbu = layout.dbu
    total = 0
    judged = []
    for rule in RULES:
        name, layer, width_um, _, space_um, _ = rule
        found, wide_count = check(layout, cell, rule)
        judged.append(f"{name} {wide_count}")
        for center, space, run in found:
            print(f"{name:<6}  {layer:<9}  at ({um(center.x, dbu)}, {um(center.y, dbu)}) um  "
                  f"space {um(space, dbu)} um  limit {space_um:.2f} um  run {um(run, dbu)} um")
        total += len(found)

    print(f"wide space  lines judged: {', '.join(judged)}")
    noun = "violation" if total == 1 else "violations"
    print(f"wide space  {total} {noun} in {cell.name}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
