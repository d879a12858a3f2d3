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
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "soubiq.limits.toml")
    args = parser.parse_args()

    if not args.values.is_file():
        sys.exit(f"results: {args.values} not found")
    specs = tomllib.loads(args.limits.read_text())["spec"]
    table = {}
    with args.values.open() as handle:
        for record in csv.DictReader(handle):
            corner, _, condition = record["where"].partition(" ")
            if corner not in CORNERS:
                sys.exit(f"results: unknown corner in {record['where']!r}")
            key = (record["row"], condition)
            table.setdefault(key, {})[corner] = (record["value"], record["netlist"])

    print(f"Figures from `{args.run}`; each cell names its netlist.\n")
    print("| Row | Condition | Limit | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|---|" + "---|" * len(CORNERS))
    for spec in specs:
        for (row, condition), cells in table.items():
            if row != spec["name"]:
                continue
            entries = []
            for corner in CORNERS:
                if corner in cells:
                    value, netlist = cells[corner]
                    entries.append(f"{float(value):.4g} ({netlist})")
                else:
                    entries.append("not run")
            stretch = " (stretch)" if spec.get("stretch") else ""
            print(f"| {row}{stretch} | {condition or '-'} | {limit_text(spec)} | "
                  f"{spec.get('unit', '')} | " + " | ".join(entries) + " |")


if __name__ == "__main__":
    main()
