#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results.py   results table from a sign-off run's values.csv
# ------------------------------------------------------------------------------
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["typ", "slow_cold", "fast_hot"]


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", type=Path)
    parser.add_argument("--run", required=True, help="the command that made the values")
    parser.add_argument("--config", type=Path, action="append",
                        default=[ROOT / "signoff" / "soubiq.limits.toml", ROOT / "signoff" / "soubiq.toml"])
    args = parser.parse_args()

    if not args.values.is_file():
        sys.exit(f"results: {args.values} not found")
    specs = [spec for path in args.config for spec in tomllib.loads(path.read_text()).get("spec", [])]
    table = {}
    with args.values.open() as handle:
        for record in csv.DictReader(handle):
            corner, _, condition = record["where"].partition(" ")
            if corner not in CORNERS:
                sys.exit(f"results: unknown corner in {record['where']!r}")
            if condition.startswith("sample "):
                condition = "mismatch"
            key = (record["row"], condition)
            cell = table.setdefault(key, {}).setdefault(corner, ([], record["netlist"]))
            cell[0].append(float(record["value"]))

    corners = [corner for corner in CORNERS if any(corner in cells for cells in table.values())]
    print(f"Figures from `{args.run}`, each with the netlist it was measured on.\n")
    print("| Row | Condition | Limit | Unit | " + " | ".join(corners) + " |")
    print("|---|---|---|---|" + "---|" * len(corners))
    for spec in specs:
        for (row, condition), cells in table.items():
            if row != spec["name"]:
                continue
            entries = []
            for corner in corners:
                if corner in cells:
                    values, netlist = cells[corner]
                    if len(values) == 1:
                        entries.append(f"{values[0]:.4g} ({netlist})")
                    else:
                        entries.append(f"{min(values):.4g} to {max(values):.4g} "
                                       f"({len(values)} samples, {netlist})")
                elif corner not in spec.get("corners", CORNERS):
                    entries.append("not a row here")
                else:
                    entries.append("not run")
            stretch = " (stretch)" if spec.get("stretch") else ""
            print(f"| {row}{stretch} | {condition or '-'} | {limit_text(spec)} | "
                  f"{spec.get('unit', '')} | " + " | ".join(entries) + " |")


if __name__ == "__main__":
    main()
