# ------------------------------------------------------------------------------
# records.py   long records, tables and plots of one corner
# ------------------------------------------------------------------------------
import csv
import json
import math
from pathlib import Path

import numpy as np

from . import ModelError, mismatch, noise
from .biquad import CONNECTIONS, F_SIGNAL, THD_LEVELS_VPP, Biquad
from .params import load

GENERATOR = "python3 -m model records"
THD_CONNECTIONS = ("lowpass", "bandpass", "highpass", "allpass")


def sweep(start=10.0, stop=1e6, per_decade=200):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(params, draws, seed):
    model = Biquad(params)
    point = model.operating_point()
    unit = model.unit_small_signal()
    fit = noise.fit_unit_noise(params)

    freq = sweep()
    responses = {name: model.response(name, freq) for name in CONNECTIONS}
    f0, q = model.bandpass_exact()
    f0_grid, peak_db, q_grid = model.bandpass_grid(sweep(100.0))

    analytic = noise.integrated_uvrms(model)
    _, record = noise.long_record(model)
    record_freq, record_psd = noise.record_spectrum(record)
    from_record = noise.band_uvrms(record_freq, record_psd)

    thd = {name: model.thd_sweep(name, THD_LEVELS_VPP) for name in THD_CONNECTIONS}
    compression = model.compression_1db()
    spread = mismatch.spread(params, draws, seed)

    summary = {
        "generator": GENERATOR,
        "source": "model",
        "parameters": params.source,
        "corner": params.corner,
        "operating_point": point,
        "unit": unit | {"conductance_gap": model.conductance_check()},
        "unit_noise_fit": {"thermal_a2_hz": fit.thermal_a2_hz, "flicker_a2": fit.flicker_a2,
                           "alpha": fit.alpha, "worst_error": fit.worst_error},
        "f0_hz": f0,
        "q": q,
        "bandpass_grid": {"f0_hz": f0_grid, "peak_db": peak_db, "q": q_grid},
        "noise_uvrms": {"analytic": analytic, "record": from_record,
                        "band_hz": list(noise.BAND_HZ),
                        "record_seconds": len(record) / noise.RECORD_RATE_HZ,
                        "shares": noise.shares(model)},
        "thd_pct": {name: {f"{level * 1e3:.0f}": value for level, value in table.items()}
                    for name, table in thd.items()},
        "thd_freq_hz": F_SIGNAL,
        "compression_1db": {"level_mvpp": None if compression.level_vpp is None
                            else compression.level_vpp * 1e3,
                            "reached": compression.reached, "note": compression.note},
        "mismatch": spread.summary() | {"seed": seed},
    }
    traces = {"freq": freq, "responses": responses, "record_freq": record_freq,
              "record_psd": record_psd, "thd": thd, "spread": spread,
              "density": output_density(model)}
    return summary, traces


def output_density(model):
    freq = sweep(10.0, 60e3, 50)
    return freq, noise.output_psd(model, freq)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def write_responses(path, freq, responses):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        header = ["freq_hz"]
        for name in responses:
            header += [f"{name}_gain_db", f"{name}_phase_deg"]
        writer.writerow(header)
        phases = {name: np.degrees(np.unwrap(np.angle(h))) for name, h in responses.items()}
        for k, f in enumerate(freq):
            row = [f"{f:.6e}"]
            for name, h in responses.items():
                row += [f"{20 * math.log10(abs(h[k])):.6f}", f"{phases[name][k]:.4f}"]
            writer.writerow(row)


def markdown(summary):
    corner = summary["corner"]["name"]
    noise_figures = summary["noise_uvrms"]
    spread = summary["mismatch"]
    compression = summary["compression_1db"]
    if compression["reached"]:
        compression_text = f"{compression['level_mvpp']:.1f} mVpp"
    else:
        compression_text = f"not found: {compression['note']}"
    lines = [
        f"Model figures at {corner}, from `{GENERATOR}` on {summary['parameters']}.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Band-pass f0 | {summary['f0_hz']:.1f} Hz |",
        f"| Band-pass Q | {summary['q']:.4f} |",
        f"| Band-pass peak, 200 points a decade | {summary['bandpass_grid']['peak_db']:.3f} dB |",
        f"| Noise, 100 Hz to 20 kHz, analytic | {noise_figures['analytic']:.2f} uVrms |",
        f"| Noise, 100 Hz to 20 kHz, {noise_figures['record_seconds']:.1f} s record | "
        f"{noise_figures['record']:.2f} uVrms |",
        f"| Band-pass 1 dB compression at {summary['thd_freq_hz']:.0f} Hz | {compression_text} |",
        f"| f0 over {spread['draws']} mismatch draws | {spread['f0_hz']['min']:.1f} to "
        f"{spread['f0_hz']['max']:.1f} Hz, sigma {spread['f0_hz']['sigma']:.1f} Hz |",
        f"| Q over {spread['draws']} mismatch draws | {spread['q']['min']:.4f} to "
        f"{spread['q']['max']:.4f}, sigma {spread['q']['sigma']:.4f} |",
        "",
        f"THD in percent at {summary['thd_freq_hz']:.0f} Hz, harmonics 2 to 9:",
        "",
    ]
    table = summary["thd_pct"]
    levels = list(next(iter(table.values())))
    lines.append("| Connection | " + " | ".join(f"{level} mVpp" for level in levels) + " |")
    lines.append("|---" * (len(levels) + 1) + "|")
    for name, row in table.items():
        lines.append(f"| {name} | " + " | ".join(f"{row[level]:.3g}" for level in levels) + " |")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plots(folder, corner, traces):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    title = f"{GENERATOR}, {corner}"

    figure, axis = plt.subplots(figsize=(7, 4.5))
    for name, h in traces["responses"].items():
        axis.semilogx(traces["freq"], 20 * np.log10(np.abs(h)), label=name)
    axis.set(xlabel="Frequency (Hz)", ylabel="Gain at vo (dB)", ylim=(-60, 10),
             title=f"Model responses ({title})")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(folder / "responses.png", dpi=100)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(7, 4.5))
    band = traces["record_freq"] > 0
    axis.loglog(traces["record_freq"][band], np.sqrt(traces["record_psd"][band]) * 1e9,
                color="0.7", label="long record, Welch")
    freq, density = traces["density"]
    axis.loglog(freq, np.sqrt(density) * 1e9, color="C0", label="analytic")
    axis.set(xlabel="Frequency (Hz)", ylabel="Noise at vo (nV/rtHz)",
             title=f"Model output noise ({title})")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(folder / "noise.png", dpi=100)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(7, 4.5))
    for name, table in traces["thd"].items():
        levels = sorted(table)
        axis.plot([level * 1e3 for level in levels], [table[level] for level in levels],
                  marker="o", label=name)
    axis.set(xlabel="Input level (mVpp)", ylabel="THD at vo (%)",
             title=f"Model THD at {F_SIGNAL:.0f} Hz ({title})")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(folder / "thd.png", dpi=100)
    plt.close(figure)

    spread = traces["spread"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 4))
    left.hist(spread.f0_hz, bins=30, color="C0")
    left.set(xlabel="Band-pass f0 (Hz)", ylabel="Draws")
    right.hist(spread.q, bins=30, color="C1")
    right.set(xlabel="Band-pass Q", ylabel="Draws")
    figure.suptitle(f"Model mismatch, {len(spread.f0_hz)} draws ({title})")
    figure.tight_layout()
    figure.savefig(folder / "spread.png", dpi=100)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def run(params_path, folder, draws=1000, seed=1):
    params = load(params_path)
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise ModelError(f"{folder}: {error}") from None
    summary, traces = figures(params, draws, seed)
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    (folder / "summary.md").write_text(markdown(summary))
    write_responses(folder / "responses.csv", traces["freq"], traces["responses"])
    plots(folder, params.corner_name, traces)
    return summary
