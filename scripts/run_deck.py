#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_deck.py   one deck at one corner, outside sign-off
# ------------------------------------------------------------------------------
"""Runs a bench deck with the corner's models for the runs that stay out of CI.

Include paths in the deck are taken from the project's root, as in sign-off,
and the leaf cells are added as sign-off adds them.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["soubiq_core", "soubiq_reg", "soubiq_start", "soubiq_buf", "soubiq_dec"]
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("corner", choices=sorted(kit.CORNERS))
    parser.add_argument("rundir", type=Path)
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="a .param placed after the deck's own")
    parser.add_argument("--swap", action="append", default=[], metavar="OLD=NEW",
                        help="include NEW in place of the deck's OLD")
    parser.add_argument("--measure", help="bench whose figures to print from the run")
    args = parser.parse_args()

    lines = (ROOT / args.deck).read_text().splitlines()
    header = kit.header(args.corner)
    swaps = dict(item.split("=", 1) for item in args.swap)
    leaves = [f"cells/{leaf}.sp" for leaf in LEAVES]
    body = [f".include {ROOT / swaps.pop(leaf, leaf)}" for leaf in leaves]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            path = match.group(1)
            if path in leaves:
                continue
            line = f".include {ROOT / swaps.pop(path, path)}"
        body.append(line)
    if swaps:
        sys.exit(f"run_deck: the deck includes none of {', '.join(swaps)}")
    params = [f".param {item}" for item in args.param]
    end = max(k for k, line in enumerate(body) if line.strip().lower() == ".end")
    body[end:end] = params
    deck = "\n".join([lines[0], header.rstrip(), ".option method=gear reltol=1e-4 itl1=1000", *body]) + "\n"

    log = kit.run(deck, args.rundir, name="run")
    for line in log.splitlines():
        if " = " in line and not line.startswith(("*", "Warning", "Note", "Doing")):
            print(line.strip())
    if args.measure:
        result = subprocess.run([sys.executable, "-m", "measure", args.measure, str(args.rundir)],
                                cwd=ROOT)
        sys.exit(result.returncode)


if __name__ == "__main__":
    main()
