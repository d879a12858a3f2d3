#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_model.py   datasheet plots of the model against transistors
# ------------------------------------------------------------------------------
"""Writes the datasheet's THD and noise plots for one corner from `make model`:
the model's THD against level with the transistor points of
scripts/thd_points.py, and the model's noise density and long-record spectrum
with the transistor .noise density of the model bench's own run.
"""

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import ModelError, noise  # noqa: E402
from model.biquad import Biquad  # noqa: E402
from model.params import load  # noqa: E402

CONNECTIONS = ["lowpass", "bandpass", "highpass", "allpass"]


def transistor_points(path):
    if not path.is_file():
        raise ModelError(f"{path}: missing, run scripts/thd_points.py first")
    points = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                points.setdefault(row["connection"], []).append(
                    (float(row["vpp_mv"]), float(row["thd_vo_pct"])))
            except (KeyError, ValueError):
                raise ModelError(f"{path}: unreadable row {row}") from None
    if not points:
        raise ModelError(f"{path}: no points")
    return points


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="build/model/CORNER of make model")
    parser.add_argument("--thd", type=Path, required=True, help="PNG of THD against level")
    parser.add_argument("--noise", type=Path, required=True, help="PNG of the noise density")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner = args.folder.name
    sim = args.folder / "sim" / "spec" / "model" / corner
    try:
        summary = json.loads((args.folder / "summary.json").read_text())
        points = transistor_points(args.folder / "thd" / "thd_transistors.csv")
        model = Biquad(load(sim / "params.json"))
        measured = np.loadtxt(sim / "noise_vo.dat", skiprows=1, ndmin=2)
    except (OSError, ValueError, KeyError, ModelError) as error:
        sys.exit(f"plot_model: {error}")

    # THD against level
    figure, axis = plt.subplots(figsize=(8, 5))
    for index, name in enumerate(CONNECTIONS):
        table = summary["thd_pct"][name]
        levels = sorted(table, key=float)
        color = f"C{index}"
        axis.plot([float(level) for level in levels], [table[level] for level in levels],
                  color=color, label=f"{name}, model")
        level, thd = zip(*sorted(points.get(name, [])))
        axis.plot(level, thd, "o", color=color, label=f"{name}, transistors")
    axis.set(xlabel="Input level at 6.49 kHz (mVpp)", ylabel="THD at vo (%)",
             title=f"scripts/plot_model.py, make model, {corner}\n"
                   "model on extracted-core parameters, points from the schematic core")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(args.thd, dpi=100)
    plt.close(figure)

    # noise density
    freq = np.geomspace(10.0, 60e3, 400)
    density = noise.output_psd(model, freq)
    _, record = noise.long_record(model)
    record_freq, record_psd = noise.record_spectrum(record)
    keep = (record_freq >= 10.0) & (record_freq <= 60e3)
    figure, axis = plt.subplots(figsize=(8, 5))
    axis.loglog(record_freq[keep], np.sqrt(record_psd[keep]) * 1e9, color="0.75",
                label="model, 1 s record, Welch")
    axis.loglog(freq, np.sqrt(density) * 1e9, color="C0", label="model, analytic")
    axis.loglog(measured[:, 0], measured[:, 1] * 1e9, "--", color="C3",
                label="transistors, .noise (extracted core)")
    axis.set(xlabel="Frequency (Hz)", ylabel="Output noise at vo (nV/rtHz)",
             title=f"scripts/plot_model.py, make model, {corner}\n"
                   f"model {summary['noise_uvrms']['analytic']:.1f} uVrms, "
                   f"record {summary['noise_uvrms']['record']:.1f} uVrms, 100 Hz to 20 kHz")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.noise, dpi=100)
    plt.close(figure)


if __name__ == "__main__":
    main()
