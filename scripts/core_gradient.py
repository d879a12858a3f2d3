#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core_gradient.py   core f0 and Q under a linear threshold gradient
# ------------------------------------------------------------------------------
"""python3 scripts/core_gradient.py RUNDIR [--corner typ] [--step-mv 0.2]

Runs the core_f0 bench on copies of the core netlist in which every unit's
threshold is offset in proportion to its column's distance from the replica,
for the drawn column order and for the order drawn before the ratio pairs
were made symmetric, and prints f0 and Q against the run without a gradient.
"""

import argparse
import ast
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import kit  # noqa: E402
from measure import MeasureError, analysis  # noqa: E402
from measure.table import complex_pairs, read  # noqa: E402

# Column order before the redraw, with xinv2b and xload2b off mirror positions
EARLIER_ROW = ["dummy",
               "xloadoa", "xsum3a", "xsum2a", "xin2a", "xin1", "xinv2b", "xint1",
               "xrep",
               "xint2", "xdamp", "xload2b", "xin2b", "xsum2b", "xsum3b", "xloadob",
               "dummy"]

UNIT_LINE = re.compile(r"^(x\w+)(\s+\S+\s+\S+\s+\S+\s+\S+\s+)soubiq_inv\s*$")


# ------------------------------------------------------------------------------
# Netlist copies
# ------------------------------------------------------------------------------

def drawn_row():
    """Column order as layout/soubiq_core.py draws it."""
    tree = ast.parse((ROOT / "layout" / "soubiq_core.py").read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", "") == "ROW" for t in node.targets):
            return ast.literal_eval(node.value)
    raise SystemExit("core_gradient: no ROW in layout/soubiq_core.py")


def shifted_inverter():
    """soubiq_inv with both gates moved by dv, which raises both thresholds by dv."""
    text = (ROOT / "cells" / "soubiq_inv.sp").read_text()
    text = text.replace(".subckt soubiq_inv in out vreg vss",
                        ".subckt soubiq_inv_shift in out vreg vss dv=0\n"
                        "vshiftn gn in {-dv}\n"
                        "vshiftp gp in {dv}")
    text = text.replace(".ends soubiq_inv", ".ends soubiq_inv_shift")
    lines = []
    for line in text.splitlines():
        if line.startswith("xmn"):
            line = re.sub(r"\s+in\s+", " gn ", line, count=1)
        elif line.startswith("xmp"):
            line = re.sub(r"\s+in\s+", " gp ", line, count=1)
        lines.append(line)
    return "\n".join(lines) + "\n"


def core_copy(row, step):
    """soubiq_core with each unit's threshold offset by step per column from the replica."""
    centre = row.index("xrep")
    column = {name: k for k, name in enumerate(row) if name != "dummy"}
    lines, seen = [], set()
    for line in (ROOT / "cells" / "soubiq_core.sp").read_text().splitlines():
        if line.strip().lower() == ".include soubiq_inv.sp":
            lines.append(shifted_inverter())
            continue
        match = UNIT_LINE.match(line)
        if match:
            name = match.group(1)
            if name not in column:
                raise SystemExit(f"core_gradient: {name} is in no column of the row")
            offset = step * (column[name] - centre)
            line = f"{name}{match.group(2)}soubiq_inv_shift dv={offset:.6g}"
            seen.add(name)
        lines.append(line)
    missing = set(column) - seen
    if missing:
        raise SystemExit(f"core_gradient: no unit line for {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(folder, corner, core_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "core.sp").write_text(core_text)
    bench = (ROOT / "benches" / "core_f0.sp").read_text().splitlines()
    body = []
    for line in bench[1:]:
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            target = folder / "core.sp" if match.group(1) == "cells/soubiq_core.sp" else ROOT / match.group(1)
            line = f".include {target}"
        body.append(line)
    deck = "\n".join([bench[0], kit.header(corner).rstrip(),
                      ".option method=gear reltol=1e-4 itl1=1000", *body]) + "\n"
    kit.run(deck, folder)
    freq, (h,) = complex_pairs(read(folder / "ac.dat", 3))
    f0, _, q = analysis.bandpass(freq, h)
    return f0, q


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--corner", default="typ", choices=sorted(kit.CORNERS))
    parser.add_argument("--step-mv", type=float, default=0.2,
                        help="threshold offset per column pitch, mV")
    args = parser.parse_args()

    step = args.step_mv * 1e-3
    rows = {"drawn": drawn_row(), "earlier": EARLIER_ROW}
    try:
        f_ref, q_ref = run(args.rundir / "none", args.corner, core_copy(rows["drawn"], 0.0))
        print(f"gradient 0 mV per column: f0 {f_ref:.2f} Hz, Q {q_ref:.4f}")
        for label, row in rows.items():
            f0, q = run(args.rundir / label, args.corner, core_copy(row, step))
            print(f"{label:8s} order, {args.step_mv:g} mV per column: f0 {f0:.2f} Hz "
                  f"({100 * (f0 / f_ref - 1):+.3f}%), Q {q:.4f} ({100 * (q / q_ref - 1):+.3f}%)")
    except (MeasureError, RuntimeError) as error:
        raise SystemExit(f"core_gradient: {error}")


if __name__ == "__main__":
    main()
