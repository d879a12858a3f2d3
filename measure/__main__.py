# ------------------------------------------------------------------------------
# __main__.py   figures of one bench run, printed for sign-off
# ------------------------------------------------------------------------------
"""python3 -m measure BENCH [RUNDIR]

Reads the tables that the bench deck wrote into RUNDIR (default
$SIGNOFF_DIR) and prints its figures as "name = number".
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from . import analysis
from .table import complex_pairs, read, read_point

F_SIGNAL = 6490.0
THD_PERIODS = 4
CHIP_PERIODS = 8
F_PSRR_MAX = 100e3
RAMP_START = 0.0
RESPONSES = ["lowpass", "bandpass", "highpass", "notch", "allpass"]
POINT = ["vrep", "vreg", "vcm", "gate"]
SETTLE_BAND = 1e-3
OFF_SETTLED = 1e-3
WAKE_AT = 100e-6
MODE_OFF_AT = 1e-3
MODE_ON_AT = 2e-3
OFF_RAIL = 0.05
TRIM_CODES = 32
ADC_START = 8e-3


def _working(folder, name="op.dat", extra=()):
    """Operating-point figures, after checking that the loop is regulating."""
    point = read_point(folder / name, POINT + list(extra))
    analysis.check_working(point)
    return {f"{node}_v": value for node, value in point.items()}


def _ac(folder, name):
    freq, (h,) = complex_pairs(read(folder / name, 3))
    return freq, h


def bench_ac(folder):
    freq, h = _ac(folder, "ac.dat")
    figures = _working(folder)
    f0, peak_db, q = analysis.bandpass(freq, h)
    return figures | {"f0_hz": f0, "q": q, "bp_peak_db": peak_db}


def _f0_shift(folder, reference, other):
    for table in (reference, other):
        _working(folder, "op_" + table)
    f_reference, _, _ = analysis.bandpass(*_ac(folder, reference))
    f_other, _, _ = analysis.bandpass(*_ac(folder, other))
    return f_reference, f_other, 100 * abs(f_other - f_reference) / f_reference


def bench_supply(folder):
    f_low, f_high, shift = _f0_shift(folder, "supply_low.dat", "supply_high.dat")
    return {"f0_low_vdd_hz": f_low, "f0_high_vdd_hz": f_high, "f0_shift_pct": shift}


def bench_vcm_load(folder):
    f_none, f_limit, shift = _f0_shift(folder, "load_none.dat", "load_limit.dat")
    return {"f0_unloaded_hz": f_none, "f0_loaded_hz": f_limit, "f0_shift_pct": shift}


def bench_psrr(folder):
    freq, h = _ac(folder, "psrr.dat")
    figures = _working(folder)
    worst, spot = analysis.rejection(freq, h, F_PSRR_MAX, F_PSRR_MAX)
    return figures | {"psrr_db": worst, "psrr_100k_db": spot}


def bench_thd(folder):
    figures = _working(folder)
    time, vout = read(folder / "thd.dat", 2)
    return figures | {"thd_pct": analysis.thd_pct(time, vout, F_SIGNAL, THD_PERIODS)}


def bench_noise(folder):
    return _working(folder)


def bench_power(folder):
    return _working(folder)


def bench_loop(folder):
    figures = _working(folder)
    freq, (vreg, sense) = complex_pairs(read(folder / "loop.dat", 5))
    loop_gain = -vreg / sense
    dc, crossover, margin = analysis.loop_margin(freq, loop_gain)
    rail_freq, (open_impedance,) = complex_pairs(read(folder / "rail.dat", 3))
    if len(rail_freq) != len(freq) or not np.allclose(rail_freq, freq):
        raise MeasureError("loop and rail sweeps differ")
    impedance = analysis.closed_impedance(open_impedance, loop_gain)
    worst, spot = analysis.impedance_figures(freq, impedance, F_SIGNAL, 2 * F_SIGNAL)
    return figures | {"dc_loop_gain": dc, "crossover_hz": crossover, "pm_deg": margin,
            "rail_z_kohm": worst / 1e3, "rail_z_2f0_kohm": spot / 1e3}


def bench_startup(folder):
    time, vrep, vreg, vcm, vout = read(folder / "startup.dat", 5)
    analysis.check_dead({"vrep": vrep[0], "vreg": vreg[0], "vcm": vcm[0]})
    latest, own = analysis.settle_time(time, {"vreg": vreg, "vout": vout}, RAMP_START, SETTLE_BAND)
    return {"settle_us": 1e6 * latest, "vreg_settle_us": 1e6 * own["vreg"],
            "vout_settle_us": 1e6 * own["vout"], "vreg_final_v": vreg[-1],
            "vrep_final_v": vrep[-1], "vout_final_v": vout[-1]}


def bench_modes(folder):
    _working(folder)
    f0 = analysis.bandpass(*_ac(folder, "bandpass.dat"))[0]
    figures, passed = {}, 0
    for kind in RESPONSES:
        ok, own = analysis.response_figures(kind, *_ac(folder, f"{kind}.dat"), f0)
        figures.update(own)
        passed += int(ok)
    figures["responses_ok"] = passed
    return figures


def bench_chip(folder):
    time, vout, signal = read(folder / "chip.dat", 3)
    out = analysis.harmonics(time, vout, F_SIGNAL, CHIP_PERIODS, count=1)[0]
    source = analysis.harmonics(time, signal, F_SIGNAL, CHIP_PERIODS, count=1)[0]
    if source <= 0:
        raise MeasureError("no input signal in the record")
    return {"bp_gain_db": 20 * np.log10(out / source)}


def bench_off(folder):
    time, idd, vreg, gate, vout, vrep, vcm, vdd = read(folder / "off.dat", 8)
    if vdd[-1] <= 0:
        raise MeasureError(f"supply at {vdd[-1]:g} V at the end of the off record")
    return {"idd_off_na": 1e9 * analysis.mean_after(time, idd, OFF_SETTLED),
            "vreg_off_mv": 1e3 * vreg[-1], "vout_off_mv": 1e3 * vout[-1],
            "gate_off_v": gate[-1], "gate_off_ratio": gate[-1] / vdd[-1],
            "vrep_off_v": vrep[-1], "vcm_off_v": vcm[-1]}


def bench_wake(folder):
    point = _working(folder, extra=["vout"])
    time, vrep, vreg, vcm, vout = read(folder / "wake.dat", 5)
    latest, own = analysis.settle_after(time, {"vreg": vreg, "vout": vout},
                                        {"vreg": point["vreg_v"], "vout": point["vout_v"]},
                                        WAKE_AT, SETTLE_BAND)
    time, vreg, vout = read(folder / "mode.dat", 3)
    back, levels = analysis.mode_change(time, {"vreg": (vreg, False), "vout": (vout, True)},
                                        F_SIGNAL, MODE_OFF_AT, MODE_ON_AT, band=SETTLE_BAND)
    return {"wake_us": 1e6 * latest, "vreg_wake_us": 1e6 * own["vreg"],
            "vout_wake_us": 1e6 * own["vout"], "mode_change_us": 1e6 * back,
            **{f"{name}_back_us": 1e6 * value for name, value in levels.items()}}


def bench_wake_ictl(folder):
    point = _working(folder, extra=["vout"])
    time, enable, vrep, vreg, vcm, vout = read(folder / "wake_ictl.dat", 6)
    falls, rises = analysis.enable_edges(time, enable)
    if len(falls) or len(rises) != 1:
        raise MeasureError(f"expected en to rise once, found {len(rises)} rises and {len(falls)} falls")
    on_at = rises[0]
    vreg_at_en = float(np.interp(on_at, time, vreg))
    if vreg_at_en > OFF_RAIL:
        raise MeasureError(f"VREG is {vreg_at_en * 1e3:.1f} mV as en rises, so the part was not off")
    latest, own = analysis.settle_after(time, {"vreg": vreg, "vout": vout},
                                        {"vreg": point["vreg_v"], "vout": point["vout_v"]},
                                        on_at, SETTLE_BAND)
    return {"wake_us": 1e6 * latest, "vreg_wake_us": 1e6 * own["vreg"],
            "vout_wake_us": 1e6 * own["vout"], "en_rise_ms": 1e3 * on_at,
            "vrep_at_en_v": float(np.interp(on_at, time, vrep)),
            "vcm_at_en_v": float(np.interp(on_at, time, vcm))}


def bench_en_glitch(folder):
    _working(folder, extra=["vout"])
    time, enable, vreg, vout = read(folder / "glitch.dat", 4)
    falls, rises = analysis.enable_edges(time, enable)
    if len(falls) != 1 or len(rises) != 1 or rises[0] <= falls[0]:
        raise MeasureError(f"expected one low pulse on en, found {len(falls)} falls "
                           f"and {len(rises)} rises")
    off_at, on_at = falls[0], rises[0]
    back, levels = analysis.mode_change(time, {"vreg": (vreg, False), "vout": (vout, True)},
                                        F_SIGNAL, off_at, on_at, band=SETTLE_BAND)
    after = time >= off_at
    return {"recovery_us": 1e6 * back, "low_us": 1e6 * (on_at - off_at),
            "vreg_low_mv": 1e3 * float(np.min(vreg[after])),
            "vout_low_mv": 1e3 * float(np.min(vout[after])),
            **{f"{name}_back_us": 1e6 * value for name, value in levels.items()}}


def bench_trim_sweep(folder):
    figures = _working(folder)
    frequencies = [analysis.bandpass(*_ac(folder, f"sweep{code}"))[0] for code in range(TRIM_CODES)]
    largest, falling = analysis.trim_steps(frequencies)
    return figures | {"step_max_pct": largest, "falling_steps": falling,
                      "f0_code0_hz": frequencies[0], "f0_code31_hz": frequencies[-1]}


def bench_adc(folder):
    figures = _working(folder, extra=["vout"])
    time, clock, held, vrep, vreg, vcm = read(folder / "adc.dat", 6)
    analysis.check_working({"vrep": vrep[-1], "vreg": vreg[-1], "vcm": vcm[-1]})
    reference = np.full_like(time, figures["vout_v"])
    _, errors, rate, track = analysis.held_samples(time, clock, held, reference, ADC_START)
    worst = analysis.worst(errors)
    return figures | {
        "sample_error_mv": 1e3 * abs(worst), "sample_offset_mv": 1e3 * worst,
        "sample_rate_ksps": rate / 1e3, "track_us": 1e6 * track, "samples": len(errors),
        "vout_fixed_v": figures["vout_v"]}


BENCHES = {name[len("bench_"):]: function
           for name, function in globals().items() if name.startswith("bench_")}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m measure {{{','.join(BENCHES)}}} [RUNDIR]")
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        sys.exit(f"measure: run folder {str(folder)!r} not found")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        sys.exit(f"measure {argv[1]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
