# ------------------------------------------------------------------------------
# bench.py   model parameters from block runs, checked on transistors
# ------------------------------------------------------------------------------
"""python3 -m model.bench

The model's command bench. It runs the block simulations that give the model its
parameters at the corner that signoff sets, writes them to params.json, runs
the transistor band-pass, and prints how far the model lies from it.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import ModelError
from . import netlist

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import kit  # noqa: E402
from measure import MeasureError, analysis  # noqa: E402
from measure.table import complex_pairs, read, read_point  # noqa: E402
from .params import FIXED_NETS, UNKNOWN_NETS  # noqa: E402

FORMAT = "soubiq-model-params 1"
CORE_UNITS = 14
MISMATCH_COPIES = 128
TRIP_STEP = 2e-3
GRID_STEP = 5e-3
GRID_TOP = 0.9
NOISE_BAND = (100.0, 20e3)
ALLPASS_CORNERS = [1, 10, 100, 1000, 10000, 100000, 1000000]
RESET_CODE = 16
TRIM_PINS = ("trim0", "trim1", "trim2", "trim3", "trim4")
DROPPED_SHARE = 0.005


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def run_deck(work, name, **tokens):
    text = (DECKS / f"{name}.sp").read_text()
    tokens = {"ROOT": str(ROOT), **tokens}
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", value)
    if "@" in text.replace("$&", ""):
        left = [word for word in text.split() if word.startswith("@") and word.endswith("@")]
        if left:
            raise ModelError(f"{name}.sp: tokens left unset: {', '.join(left)}")
    return kit.run(text, work, name=name)


def table(path, columns):
    """Rows of a wrdata table whose scale may repeat (nested sweeps, one op)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or len(lines[0].split()) != columns:
        raise ModelError(f"{path}: expected a header of {columns} columns")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: rows of {columns} finite numbers expected")
    return data


def chain(name, model, devices, top, gate, bottom, body):
    """Instance lines of a series stack from net top to net bottom."""
    nets = [top] + [f"{name}_{k}" for k in range(1, len(devices))] + [bottom]
    return [f"{name}{k} {nets[k]} {gate} {nets[k + 1]} {body} {model} {netlist.instance_params(device)}"
            for k, device in enumerate(devices)]


def unit_library(nmos, pmos):
    return "\n".join([
        "* unit devices, copied from the replica of soubiq_core",
        ".subckt model_unit in out rail vss",
        *chain("xmn", "sg13_lv_nmos", nmos, "out", "in", "vss", "vss"),
        *chain("xmp", "sg13_lv_pmos", pmos, "out", "in", "rail", "rail"),
        ".ends",
        ".subckt model_nmos d g s",
        *chain("xmn", "sg13_lv_nmos", nmos, "d", "g", "s", "s"),
        ".ends",
        ".subckt model_pmos d g s",
        *chain("xmp", "sg13_lv_pmos", pmos, "d", "g", "s", "s"),
        ".ends",
        "",
    ])


def mismatch_header(text):
    """The corner's header with the MOS mismatch sections of the same libraries."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and "cornerMOS" in words[1] \
                and not words[2].endswith("_mismatch"):
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        lines.append(line)
    if not any("_mismatch" in line for line in lines):
        raise ModelError("the header holds no MOS library line to switch to mismatch")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def working_point(path, extra=()):
    """Operating point of a deck that writes VREP (the ictl net), VREG, vcm and the pass gate."""
    point = read_point(path, ["vrep", "vreg", "vcm", "gate", *extra])
    analysis.check_working(point)
    return point


def regulator(work):
    run_deck(work, "rail")
    point = working_point(work / "op.dat", ["ictl_a"])
    freq, (z,) = complex_pairs(read(work / "rail_z.dat", 3))
    noise_freq, rail_psd, vcm_psd, cross = bias_noise(work)
    return point, {
        "rail": {"freq_hz": freq.tolist(), "impedance_re_ohm": z.real.tolist(),
                 "impedance_im_ohm": z.imag.tolist()},
        "bias_noise": {"freq_hz": noise_freq.tolist(), "rail_psd_v2_hz": rail_psd.tolist(),
                       "vcm_psd_v2_hz": vcm_psd.tolist(), "cross_re_v2_hz": cross.real.tolist(),
                       "cross_im_v2_hz": cross.imag.tolist()},
    }


def bias_noise(work):
    freq, rail = read(work / "rail_noise.dat", 2)
    vcm = read(work / "vcm_noise.dat", 2)[1]
    difference = read(work / "cross_noise.dat", 2)[1]
    shifted = {corner: read(work / f"allpass_{corner}.dat", 2)[1] ** 2 for corner in ALLPASS_CORNERS}
    return (freq, rail ** 2, vcm ** 2,
            cross_spectrum(freq, rail ** 2, vcm ** 2, difference ** 2, shifted))


def cross_spectrum(freq, rail_psd, vcm_psd, difference_psd, shifted_psd):
    """Cross spectrum <v_rail v_vcm*> from noise densities of combinations.

    difference_psd is the density of v_rail - v_vcm, which gives the real part.
    shifted_psd maps an all-pass corner fc to the density of v_rail minus vcm
    through (1 - s/wc)/(1 + s/wc). Its known phase gives the imaginary part,
    taken at each frequency from the corner that conditions it best.
    """
    sizes = {len(freq), len(rail_psd), len(vcm_psd), len(difference_psd)}
    sizes |= {len(values) for values in shifted_psd.values()}
    if len(sizes) != 1 or not shifted_psd:
        raise ModelError("the noise densities differ in length or no all-pass run is given")
    real = (rail_psd + vcm_psd - difference_psd) / 2
    imag, conditioning = np.zeros_like(freq), np.zeros_like(freq)
    for corner, density in shifted_psd.items():
        theta = 2 * np.arctan(freq / corner)
        estimate = (np.cos(theta) * real - (rail_psd + vcm_psd - density) / 2) / np.sin(theta)
        better = np.abs(np.sin(theta)) > conditioning
        imag[better] = estimate[better]
        conditioning[better] = np.abs(np.sin(theta))[better]
    if conditioning.min() < 0.5:
        raise ModelError("the all-pass corners leave a frequency without a usable phase")
    cross = real + 1j * imag
    coherence = np.abs(cross) ** 2 / (rail_psd * vcm_psd)
    if np.any(coherence > 1.05):
        raise ModelError(f"rail-vcm coherence reaches {coherence.max():.2f}, above 1")
    return cross


def device_tables(work, vrail):
    run_deck(work, "unit_tables", VRAIL=f"{vrail:.6f}")
    trip = read_point(work / "trip.dat", ["trip", "rail"])["trip"]
    grid = np.round(np.arange(0, GRID_TOP + GRID_STEP / 2, GRID_STEP), 6)
    size = len(grid)
    tables = {}
    for device in ("nmos", "pmos"):
        data = table(work / f"{device}.dat", 2)
        if len(data) != size * size:
            raise ModelError(f"{device}.dat: {len(data)} rows, expected {size * size}")
        sweep = data[:size, 0]
        if not np.allclose(sweep, grid, atol=1e-9):
            raise ModelError(f"{device}.dat: the inner sweep is not the 5 mV grid")
        tables[device] = -data[:, 1].reshape(size, size)
    return trip, {
        "nmos": {"vgs_v": grid.tolist(), "vds_v": grid.tolist(), "id_a": tables["nmos"].tolist()},
        "pmos": {"vsg_v": grid.tolist(), "vsd_v": grid.tolist(), "id_a": tables["pmos"].tolist()},
    }


def unit_point(work, vtrip, vrail):
    run_deck(work, "unit_point", VTRIP=f"{vtrip:.6f}", VRAIL=f"{vrail:.6f}")
    tables = [table(work / f"y_{name}.dat", 7) for name in ("in", "out", "rail")]
    conductance, capacitance = admittance(tables)
    freq, density = read(work / "unit_noise.dat", 2)
    return {
        "unit_capacitance_f": capacitance.tolist(),
        "unit_conductance_s": conductance.tolist(),
        "unit_noise": {"freq_hz": freq.tolist(), "psd_a2_hz": (density ** 2).tolist()},
    }


def admittance(tables):
    """Conductance and capacitance matrices of the unit from three AC runs.

    Each table holds the frequency and the complex currents of the in, out and
    rail sources while one terminal is driven. A source's current flows into
    the unit's terminal with the opposite sign.
    """
    frequencies = tables[0][:, 0]
    if len(frequencies) < 2:
        raise ModelError("the admittance runs need at least two frequencies")
    for data in tables:
        if data.shape != (len(frequencies), 7) or not np.allclose(data[:, 0], frequencies):
            raise ModelError("the admittance runs differ in their frequencies")
    y = np.stack([-(data[:, 1::2] + 1j * data[:, 2::2]) for data in tables], axis=-1)
    omega = 2 * np.pi * frequencies
    conductance = y[0].real
    capacitance = y[0].imag / omega[0]
    spread = np.abs(y[-1].imag / omega[-1] - capacitance).max() / np.abs(capacitance).max()
    if spread > 0.02:
        raise ModelError(f"unit capacitance differs by {100 * spread:.1f}% across the AC runs")
    return conductance, capacitance


def mismatch_figures(at_trip, stepped, step):
    """Trip-point and gain sigma of unit copies from their output currents.

    at_trip holds each copy's output current with input and output at the
    nominal trip point, stepped the same with the input raised by step.
    """
    at_trip, stepped = np.asarray(at_trip, float), np.asarray(stepped, float)
    if at_trip.shape != stepped.shape or at_trip.size < 8:
        raise ModelError("mismatch needs the same eight or more copies in both runs")
    gm = (at_trip - stepped) / step
    if np.any(gm <= 0):
        raise ModelError("a unit copy has no positive transconductance")
    offset = at_trip / gm
    gain = gm / gm.mean() - 1
    return float(offset.std(ddof=1)), float(gain.std(ddof=1))


def unit_mismatch(work, header, vtrip, vrail):
    (work / "header_mismatch.spice").write_text(mismatch_header(header))
    copies = "\n".join(
        f"xcopy{k} in out{k} rail 0 model_unit\nvhold{k} out{k} 0 {vtrip:.6f}"
        for k in range(MISMATCH_COPIES))
    currents = " ".join(f"i(vhold{k})" for k in range(MISMATCH_COPIES))
    run_deck(work, "unit_mismatch", VTRIP=f"{vtrip:.6f}", VRAIL=f"{vrail:.6f}",
             VSTEP=f"{vtrip + TRIP_STEP:.6f}", COPIES=copies, CURRENTS=currents)
    at_trip = table(work / "copies_at_trip.dat", MISMATCH_COPIES + 1)[0, 1:]
    stepped = table(work / "copies_stepped.dat", MISMATCH_COPIES + 1)[0, 1:]
    trip_sigma, gain_sigma = mismatch_figures(at_trip, stepped, TRIP_STEP)
    return {"trip_sigma_v": trip_sigma, "gain_sigma": gain_sigma, "copies": MISMATCH_COPIES}


def bank_state(devices, code):
    """Bank nets switched to vss at a trim code, and those left floating."""
    switches = netlist.bank_switches(devices)
    on, floating = set(), set()
    for plate, pin in switches.items():
        if pin not in TRIM_PINS:
            raise ModelError(f"bank net {plate} is switched by {pin}, not a trim pin")
        (on if code >> TRIM_PINS.index(pin) & 1 else floating).add(plate)
    return on, floating


def capacitors(work, devices, code=RESET_CODE):
    mim, fixed = netlist.capacitors(devices)
    sizes = sorted({(c["w"], c["l"]) for c in mim})
    if not sizes:
        raise ModelError("soubiq_core holds no MIM capacitor")
    lines, currents = [], []
    for k, (w, l) in enumerate(sizes):
        lines.append(f"vc{k} top{k} 0 dc 0 ac 1\nxc{k} top{k} 0 cap_cmim w={w * 1e6:.4f}u l={l * 1e6:.4f}u")
        currents.append(f"imag(i(vc{k}))")
    run_deck(work, "caps", CAPS="\n".join(lines), CURRENTS=" ".join(currents))
    data = table(work / "caps.dat", len(sizes) + 1)
    values = {size: abs(data[0, k + 1]) / (2 * np.pi * data[0, 0]) for k, size in enumerate(sizes)}
    entries = [(c["a"], c["b"], values[(c["w"], c["l"])]) for c in mim]
    entries += [(c["a"], c["b"], c["farad"]) for c in fixed]
    on, floating = bank_state(devices, code)
    result, dropped = netlist.reduce_capacitors(entries, set(UNKNOWN_NETS + FIXED_NETS), on, floating,
                                                static=set(TRIM_PINS))
    total = sum(farad for _, _, farad in entries)
    if dropped > DROPPED_SHARE * total:
        raise ModelError(f"{dropped * 1e15:.1f} fF of capacitance lies on nets the model does not hold")
    return result, dropped


def transistors(work):
    log = run_deck(work, "bandpass")
    working_point(work / "op.dat")
    freq, (vo, vout) = complex_pairs(read(work / "bandpass.dat", 5))
    noise = [line for line in log.splitlines() if line.startswith("transistor_noise_uvrms")]
    if len(noise) != 1:
        raise ModelError("the band-pass run printed no noise figure")
    return freq, vo, vout, float(noise[0].split("=")[1])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def parameters(env, work):
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    (work / "header.spice").write_text(header)
    if Path(env["SIGNOFF_NETLIST"]).resolve() != (work / "cells.spice").resolve():
        (work / "cells.spice").write_text(text)
    devices = netlist.flatten(netlist.subcircuits(text), "soubiq_core")
    nmos, pmos = netlist.replica(devices)
    (work / "unit.spice").write_text(unit_library(nmos, pmos))
    extracted = "extracted" in text.splitlines()[1].lower() if len(text.splitlines()) > 1 else False

    capacitor_list, dropped = capacitors(work, devices)
    point, rail = regulator(work)
    vrail = point["vreg"]
    vtrip, devices_tables = device_tables(work, vrail)
    params = {
        "format": FORMAT,
        "corner": {"name": env["SIGNOFF_CORNER"], "process": env["SIGNOFF_PROCESS"],
                   "vdd": float(env["SIGNOFF_VDD"]), "temp_c": float(env["SIGNOFF_TEMP"]),
                   "netlist": "extracted" if extracted else "schematic"},
        "operating_point": {"vreg_v": vrail, "vrep_v": point["vrep"], "vcm_v": point["vcm"],
                            "trip_v": vtrip,
                            "ictl_a": point["ictl_a"]},
        **devices_tables,
        **unit_point(work, vtrip, vrail),
        "mismatch": unit_mismatch(work, header, vtrip, vrail),
        "capacitors": capacitor_list,
        "trim_code": RESET_CODE,
        "stack_capacitance_f": dropped,
        **rail,
    }
    path = work / "params.json"
    path.write_text(json.dumps(params, indent=1))
    return path, params


def main():
    try:
        env = environment()
        work = Path(env["SIGNOFF_DIR"])
        (work / ".spiceinit").write_text(kit.spiceinit())
        path, params = parameters(env, work)
        freq, vo, vout, transistor_noise = transistors(work)
        transistor_f0, _, transistor_q = analysis.bandpass(freq, vo)

        from . import biquad, noise, params as model_params
        model = biquad.Biquad(model_params.load(path))
        model_f0, _, model_q = model.bandpass_grid(freq)
        model_noise = noise.integrated_uvrms(model, *NOISE_BAND)
    except (ModelError, MeasureError, RuntimeError, OSError, KeyError) as error:
        fail(str(error))

    figures = {
        "f0_error_pct": 100 * abs(model_f0 - transistor_f0) / transistor_f0,
        "q_error_pct": 100 * abs(model_q - transistor_q) / transistor_q,
        "noise_ratio": model_noise / transistor_noise,
        "model_f0_hz": model_f0,
        "transistor_f0_hz": transistor_f0,
        "model_q": model_q,
        "transistor_q": transistor_q,
        "model_noise_uvrms": model_noise,
        "transistor_noise_uvrms": transistor_noise,
        "unit_trip_sigma_mv": 1e3 * params["mismatch"]["trip_sigma_v"],
        "unit_gain_sigma_pct": 100 * params["mismatch"]["gain_sigma"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
