#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_curves.py   typical curves for the datasheet
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker as ticker
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import MeasureError, analysis  # noqa: E402
from measure.table import complex_pairs, read  # noqa: E402

LIMITS = ROOT / "signoff" / "soubiq.limits.toml"
SIZE = (8, 5)
DPI = 100
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
PASSIVE_MARKERS = {"typ": "o", "wcs": "v", "bcs": "^"}


def limits():
    config = tomllib.loads(LIMITS.read_text())
    specs = {spec["name"]: spec for spec in config["spec"]}
    temps = {corner["name"]: corner["temp"] for corner in config["corner"]}
    return specs, temps


def finish(figure, axis, title, png):
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def plot_psrr(args):
    specs, _ = limits()
    freq, (h,) = complex_pairs(read(args.data, 3))
    rejection = -20 * np.log10(np.abs(h))

    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(freq, rejection, label="VDD to vout")
    axis.axhline(specs["psrr"]["min"], color="red", linestyle="--", label="limit, DC to 100 kHz")
    axis.plot([100e3], [specs["psrr_100k"]["min"]], "rv", label="stretch limit at 100 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_ylim(0, max(80, math.ceil(rejection.max() / 10) * 10))
    axis.legend(loc="lower left", fontsize=8)
    finish(figure, axis, args.title, args.png)


# ------------------------------------------------------------------------------
# Output noise density
# ------------------------------------------------------------------------------

def plot_noise(args):
    freq, density = read(args.data, 2)
    if np.any(density <= 0):
        raise MeasureError(f"{args.data}: noise density not positive")

    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(freq, density * 1e6, label="vout, band-pass connection")
    axis.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(ticker.FormatStrFormatter("%g"))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise density (uV/rtHz)")
    axis.legend(loc="lower left", fontsize=8)
    finish(figure, axis, args.title, args.png)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def plot_startup(args):
    time, ictl, vreg, vcm, vout = read(args.data, 5)

    figure, axis = plt.subplots(figsize=SIZE)
    for trace, label in [(ictl, "VREP (ictl)"), (vreg, "VREG"), (vcm, "vcm"), (vout, "vout")]:
        axis.plot(time * 1e3, trace, label=label)
    axis.set_xlabel("time from the start of the 10 us supply ramp (ms)")
    axis.set_ylabel("voltage (V)")
    axis.legend(loc="lower right", fontsize=8)
    finish(figure, axis, args.title, args.png)


# ------------------------------------------------------------------------------
# f0 against temperature
# ------------------------------------------------------------------------------

def read_crossings(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    with path.open(newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records:
        raise MeasureError(f"{path}: no crossings")
    points = []
    for number, record in enumerate(records, start=2):
        try:
            point = (record["process"], record["passives"], float(record["temp_c"]),
                     float(record["vdd_v"]), float(record["ac.f0_hz"]))
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{path}:{number}: no process, passives, temperature, "
                               "supply or f0") from None
        if point[0] not in PROCESSES or point[1] not in PASSIVE_MARKERS:
            raise MeasureError(f"{path}:{number}: unknown crossing {point[:2]}")
        points.append(point)
    return points


def read_corner_f0(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    with path.open(newline="") as handle:
        corners = {}
        for record in csv.DictReader(handle):
            if record.get("row") == "f0":
                corners[record["where"]] = float(record["value"])
    if not corners:
        raise MeasureError(f"{path}: no f0 row")
    return corners


def plot_f0_temperature(args):
    specs, temps = limits()
    points = read_crossings(args.crossings)
    corners = read_corner_f0(args.values)
    unknown = set(corners) - set(temps)
    if unknown:
        raise MeasureError(f"{args.values}: unknown corners {sorted(unknown)}")

    figure, axis = plt.subplots(figsize=SIZE)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for process, colour in zip(PROCESSES, colours):
        for passives, marker in PASSIVE_MARKERS.items():
            for vdd in sorted({point[3] for point in points}):
                line = sorted((temp, f0) for p, r, temp, v, f0 in points
                              if (p, r, v) == (process, passives, vdd))
                if line:
                    axis.plot(*zip(*line), color=colour, marker=marker, linewidth=0.8,
                              markersize=5, alpha=0.8)
        axis.plot([], [], color=colour, label=process)
    for passives, marker in PASSIVE_MARKERS.items():
        axis.plot([], [], color="grey", marker=marker, linestyle="none", label=f"{passives} passives")

    names = list(corners)
    axis.plot([temps[name] for name in names], [corners[name] for name in names], "k*",
              markersize=12, label="sign-off corners")
    for name in names:
        axis.annotate(name, (temps[name], corners[name]), textcoords="offset points",
                      xytext=(6, -12), fontsize=8)
    for bound in (specs["f0"]["min"], specs["f0"]["max"]):
        axis.axhline(bound, color="red", linestyle="--", linewidth=1)

    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("f0 (Hz)")
    axis.set_xlim(-5, 80)
    axis.legend(loc="center right", fontsize=7, ncol=2)
    finish(figure, axis, args.title, args.png)


# ------------------------------------------------------------------------------
# f0 against the trim code
# ------------------------------------------------------------------------------

TRIM_CODES = 32
TRIM_TARGET_HZ = 6490.0
TABLE_CODES = [0, 4, 8, 12, 15, 16, 17, 20, 24, 28, 31]


def trim_sweep(folder):
    frequencies = []
    for code in range(TRIM_CODES):
        freq, (h,) = complex_pairs(read(folder / f"sweep{code}", 3))
        frequencies.append(analysis.bandpass(freq, h)[0])
    return np.array(frequencies)


def plot_trim(args):
    sweeps = {corner: trim_sweep(args.runs / corner) for corner in args.corners}
    codes = np.arange(TRIM_CODES)

    figure, axis = plt.subplots(figsize=SIZE)
    for corner, frequencies in sweeps.items():
        axis.plot(codes, frequencies, "o-", markersize=3, label=corner)
    axis.axhline(TRIM_TARGET_HZ, color="black", linewidth=0.8, label="6.49 kHz")
    axis.axhspan(0.99 * TRIM_TARGET_HZ, 1.01 * TRIM_TARGET_HZ, color="green", alpha=0.15,
                 label="trim window, 1%")
    axis.axvline(16, color="grey", linestyle=":", label="reset code 16")
    axis.set_xlabel("trim code (trim4 to trim0)")
    axis.set_ylabel("band-pass f0 (Hz)")
    axis.legend(fontsize=7)
    finish(figure, axis, args.title, args.png)

    lines = ["code  " + "  ".join(f"{corner:>10}" for corner in sweeps)]
    for code in TABLE_CODES:
        lines.append(f"{code:4d}  " + "  ".join(f"{sweeps[corner][code]:10.1f}" for corner in sweeps))
    print("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="curve", required=True)

    psrr = commands.add_parser("psrr")
    psrr.add_argument("data", type=Path, help="psrr.dat of a psrr bench run")
    psrr.add_argument("png", type=Path)
    psrr.add_argument("--title", default="scripts/plot_curves.py, signoff sim psrr typ "
                      "(make curves), extracted core")
    psrr.set_defaults(plot=plot_psrr)

    noise = commands.add_parser("noise")
    noise.add_argument("data", type=Path, help="noise_density.dat of a noise bench run")
    noise.add_argument("png", type=Path)
    noise.add_argument("--title", default="scripts/plot_curves.py, signoff sim noise typ "
                       "(make curves), extracted core, by .noise")
    noise.set_defaults(plot=plot_noise)

    startup = commands.add_parser("startup")
    startup.add_argument("data", type=Path, help="startup.dat of a startup bench run")
    startup.add_argument("png", type=Path)
    startup.add_argument("--title", default="scripts/plot_curves.py, signoff sim startup "
                         "slow_cold at 1.08 V (make curves), extracted core")
    startup.set_defaults(plot=plot_startup)

    f0temp = commands.add_parser("f0temp")
    f0temp.add_argument("crossings", type=Path, help="table.csv of make crossings")
    f0temp.add_argument("values", type=Path, help="values.csv of an ac run at the corners")
    f0temp.add_argument("png", type=Path)
    f0temp.add_argument("--title", default="scripts/plot_curves.py, make crossings and signoff "
                        "sim ac (make curves), extracted core")
    f0temp.set_defaults(plot=plot_f0_temperature)

    trim = commands.add_parser("trim")
    trim.add_argument("runs", type=Path, help="spec/trim_sweep folder of a trim_sweep run")
    trim.add_argument("png", type=Path)
    trim.add_argument("--corners", nargs="+", default=["typ", "slow_cold", "fast_hot"])
    trim.add_argument("--title", default="scripts/plot_curves.py, signoff sim trim_sweep "
                      "(make curves), extracted core")
    trim.set_defaults(plot=plot_trim)

    args = parser.parse_args()
    try:
        args.plot(args)
    except MeasureError as error:
        sys.exit(f"plot_curves: {error}")


if __name__ == "__main__":
    main()
