#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_modes.py   five-response plot from a modes bench run
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.table import complex_pairs, read  # noqa: E402

RESPONSES = [("lowpass", "low-pass"), ("bandpass", "band-pass"), ("highpass", "high-pass"),
             ("notch", "notch"), ("allpass", "all-pass")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rundir", type=Path, help="run folder of the modes bench")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="SOUBIQ responses at vout, typ, extracted core (make typ, scripts/plot_modes.py)")
    args = parser.parse_args()

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for name, label in RESPONSES:
        freq, (h,) = complex_pairs(read(args.rundir / f"{name}.dat", 3))
        gain_axis.semilogx(freq, 20 * np.log10(np.abs(h)), label=label)
        phase_axis.semilogx(freq, np.degrees(np.unwrap(np.angle(h))), label=label)

    gain_axis.set_ylim(-60, 5)
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.legend(loc="lower left", fontsize=8)
    gain_axis.grid(True, which="both", alpha=0.3)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.grid(True, which="both", alpha=0.3)
    figure.suptitle(args.title)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()
