#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_table.py   datasheet specification table from values.csv
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = [ROOT / "signoff" / "soubiq.limits.toml", ROOT / "signoff" / "soubiq.toml"]
CORNERS = ["typ", "slow_cold", "fast_hot"]
HEADER = ["row", "where", "value", "unit", "netlist"]
COLUMNS = ["Row", "Condition", "Min", "Typ", "Max", "Limit", "Unit", "Source", "Run"]
MODEL_PENDING = "model, see section on the model"


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_values(path):
    """Values of a values.csv by (row, condition), then corner: (values, netlist).

    Every sample of a mismatch run falls under the condition "mismatch".
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise TableError(f"{path}: header is {header}, expected {HEADER}")
        table = {}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(HEADER):
                raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
            row, where, text, _, netlist = fields
            corner, _, condition = where.partition(" ")
            if corner not in CORNERS:
                raise TableError(f"{path}:{number}: unknown corner {where!r}")
            if netlist not in ("schematic", "extracted", "configured"):
                raise TableError(f"{path}:{number}: unknown netlist {netlist!r}")
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}:{number}: not a number: {text!r}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: not finite: {text!r}")
            if condition.startswith("sample "):
                condition = "mismatch"
            values, _ = table.setdefault((row, condition), {}).setdefault(corner, ([], netlist))
            values.append(value)
    if not table:
        raise TableError(f"{path}: no values")
    return table


def read_specs(paths):
    specs = []
    for path in paths:
        if not Path(path).is_file():
            raise TableError(f"{path}: missing")
        specs += tomllib.loads(Path(path).read_text()).get("spec", [])
    return specs


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    raise TableError(f"row {spec['name']} has no limit")


# benches whose figure is not a simulation of the netlists
BENCH_SOURCES = {
    "model":    "model",
    "mim_area": "drawn macro",
}
CORE_SOURCES = {
    "extracted": "extracted core",
    "macro":     "extracted leaves, drawn wire loads",
    "schematic": "schematic",
}


def source_text(spec, netlist, core):
    bench = spec["figure"].split(".")[0]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    if netlist == "extracted":
        return "extracted layout"
    return CORE_SOURCES[core]


def spread(cells, corners):
    """Least, typical and greatest value over the row's corners.

    The typical value is the typ corner's, or the mean of its samples. Least
    and greatest are None unless every corner of the row was run.
    """
    typical = None
    if "typ" in cells:
        values = cells["typ"][0]
        typical = sum(values) / len(values)
    if any(corner not in cells for corner in corners):
        return None, typical, None
    values = [value for corner in corners for value in cells[corner][0]]
    return min(values), typical, max(values)


def number(value):
    return "not run" if value is None else f"{value:.4g}"


def table_rows(specs, table, core, run):
    """Table lines, one a row and condition, and the names of rows not fully run."""
    lines, missing = [], []
    for spec in specs:
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        corners = spec.get("corners", CORNERS)
        keys = [key for key in table if key[0] == spec["name"]]
        if not keys:
            if spec["figure"].split(".")[0] == "model":
                lines.append([name, "-", "", "", "", limit_text(spec), spec.get("unit", ""),
                              MODEL_PENDING, ""])
                continue
            keys = [(spec["name"], "mismatch" if spec.get("samples") else "")]
            missing.append(spec["name"])

        for key in keys:
            cells = table.get(key, {})
            low, typical, high = spread(cells, corners)
            judged_at_typ = "typ" in corners
            if (None in (low, high) or (judged_at_typ and typical is None)) \
                    and spec["name"] not in missing:
                missing.append(spec["name"])
            netlists = sorted({netlist for _, netlist in cells.values()})
            source = ", ".join(source_text(spec, netlist, core) for netlist in netlists)
            typical_text = number(typical) if judged_at_typ else "-"
            lines.append([name, key[1] or "-", number(low), typical_text, number(high),
                          limit_text(spec), spec.get("unit", ""), source or "not run", run])
    return lines, missing


def render(lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [COLUMNS, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}".rstrip() for cell in line[1:]]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run or sim")
    parser.add_argument("--run", required=True, help="name of the run that made the values")
    parser.add_argument("--core", required=True, choices=sorted(CORE_SOURCES),
                        help="drawn netlists in that run: the core, the whole macro, or none")
    parser.add_argument("--config", type=Path, action="append", help="default: the sign-off rows")
    parser.add_argument("--partial", action="store_true",
                        help="print rows that were not run as such, in place of failing")
    args = parser.parse_args(argv)

    try:
        specs = read_specs(args.config or CONFIGS)
        table = read_values(args.values)
        lines, missing = table_rows(specs, table, args.core, args.run)
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")
    if missing and not args.partial:
        sys.exit(f"datasheet_table: not run at every corner: {', '.join(missing)}")
    sys.stdout.write(render(lines))


if __name__ == "__main__":
    main()
