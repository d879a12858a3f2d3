#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# thd_points.py   transistor THD at vo for a few levels
# ------------------------------------------------------------------------------
"""Runs runs/thd_levels.sp for each connection and level and writes a CSV of
THD at the core output, for the model's THD plot. Schematic core, as
scripts/run_deck.py simulates it.
"""

import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import MeasureError, analysis  # noqa: E402
from measure.table import read  # noqa: E402

F_SIGNAL = 6490.0
PERIODS = 4
WEIGHTS = {
    "lowpass":  {"w1": 1, "w2a": 0, "w2b": 0, "w3": 0},
    "bandpass": {"w1": 0, "w2a": 1, "w2b": 0, "w3": 0},
    "highpass": {"w1": 1, "w2a": 1, "w2b": 0, "w3": 1},
    "allpass":  {"w1": 0, "w2a": 1, "w2b": 1, "w3": 1},
}


def point(corner, folder, connection, vpp_mv):
    run = folder / f"{connection}_{vpp_mv:g}mvpp"
    params = {"vpk": f"{vpp_mv / 2:g}m", **WEIGHTS[connection]}
    command = [sys.executable, str(ROOT / "scripts" / "run_deck.py"), "runs/thd_levels.sp",
               corner, str(run)]
    for name, value in params.items():
        command += ["--param", f"{name}={value}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{run}: {result.stderr.strip() or result.stdout.strip()}")
    time, vo, vout = read(run / "thd.dat", 3)
    return {"connection": connection, "vpp_mv": vpp_mv,
            "thd_vo_pct": analysis.thd_pct(time, vo, F_SIGNAL, PERIODS),
            "thd_vout_pct": analysis.thd_pct(time, vout, F_SIGNAL, PERIODS)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--levels", default="10,40,100", help="mVpp, comma separated")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    levels = [float(text) for text in args.levels.split(",")]
    cases = [(connection, level) for connection in WEIGHTS for level in levels]
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            rows = list(pool.map(lambda case: point(args.corner, args.folder, *case), cases))
    except (RuntimeError, MeasureError) as error:
        sys.exit(f"thd_points: {error}")

    args.folder.mkdir(parents=True, exist_ok=True)
    with open(args.folder / "thd_transistors.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"{row['connection']:9s} {row['vpp_mv']:5g} mVpp  THD at vo {row['thd_vo_pct']:.3f} %"
              f"  at vout {row['thd_vout_pct']:.3f} %")


if __name__ == "__main__":
    main()
