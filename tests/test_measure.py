# ------------------------------------------------------------------------------
# test_measure.py   known-answer tests of the bench measurements
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, analysis
from measure.table import read, read_point

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
F0 = 6490.0


def sweep(start=100.0, stop=1e6, per_decade=200):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(int(decades * per_decade) + 1) / per_decade)


def biquad(freq, numerator, f0=F0, q=1.0):
    s = 2j * np.pi * freq / (2 * np.pi * f0)
    return numerator(s, q) / (s * s + s / q + 1)


def bandpass_h(freq, f0=F0, q=1.0, gain=1.0):
    return gain * biquad(freq, lambda s, q: s / q, f0, q)


def write_ac(path, freq, h):
    lines = [" frequency  real(v(vout))  imag(v(vout))"]
    lines += [f" {f:.8e} {z.real:.8e} {z.imag:.8e}" for f, z in zip(freq, h)]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Band-pass
# ------------------------------------------------------------------------------

def test_bandpass_known_answer():
    freq = sweep()
    f0, peak_db, q = analysis.bandpass(freq, bandpass_h(freq, f0=6310.0, q=1.0))
    assert f0 == pytest.approx(6310.0, rel=2e-3)
    assert q == pytest.approx(1.0, rel=1e-2)
    assert peak_db == pytest.approx(0.0, abs=0.01)


def test_bandpass_tells_q_of_two_and_half_gain():
    freq = sweep()
    _, peak_db, q = analysis.bandpass(freq, bandpass_h(freq, q=2.0, gain=0.5))
    assert q == pytest.approx(2.0, rel=1e-2)
    assert peak_db == pytest.approx(-6.02, abs=0.02)


def test_bandpass_peak_at_sweep_end_fails():
    freq = sweep(start=20e3)
    with pytest.raises(MeasureError):
        analysis.bandpass(freq, bandpass_h(freq))


# ------------------------------------------------------------------------------
# Response shapes
# ------------------------------------------------------------------------------

SHAPES = {
    "lowpass": lambda s, q: 1.0 + 0 * s,
    "bandpass": lambda s, q: s / q,
    "highpass": lambda s, q: -s * s,
    "notch": lambda s, q: -(s * s + 1),
    "allpass": lambda s, q: -(s * s - s / q + 1),
}


@pytest.mark.parametrize("kind", list(SHAPES))
def test_ideal_responses_pass(kind):
    freq = sweep(10.0)
    ok, figures = analysis.response_figures(kind, freq, biquad(freq, SHAPES[kind]), F0)
    assert ok, figures


@pytest.mark.parametrize("kind", list(SHAPES))
def test_half_gain_responses_fail(kind):
    freq = sweep(10.0)
    ok, _ = analysis.response_figures(kind, freq, 0.5 * biquad(freq, SHAPES[kind]), F0)
    assert not ok


def test_allpass_with_swapped_middle_sign_is_a_peak_not_an_allpass():
    freq = sweep(10.0)
    wrong = biquad(freq, lambda s, q: -(s * s + s / q + 1))
    ok, figures = analysis.response_figures("allpass", freq, wrong, F0)
    assert not ok
    assert figures["ap_phase_turn_deg"] < 30


def test_unknown_response_fails():
    freq = sweep(10.0)
    with pytest.raises(MeasureError):
        analysis.response_figures("bandstop", freq, bandpass_h(freq), F0)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def two_pole_loop(freq, dc, p1, p2):
    s = 1j * freq
    return dc / ((1 + s / p1) * (1 + s / p2))


def test_loop_margin_known_answer():
    freq = sweep(0.1, 1e7)
    dc, crossover, margin = analysis.loop_margin(freq, two_pole_loop(freq, 1000.0, 10.0, 10e3))
    # analytic: |T| = 1 at 7.86 kHz, PM = 180 - 90 - atan(0.786) = 51.8 deg
    assert dc == pytest.approx(1000.0, rel=1e-3)
    assert crossover == pytest.approx(7862.0, rel=1e-2)
    assert margin == pytest.approx(51.8, abs=0.5)


def test_loop_with_positive_feedback_fails():
    freq = sweep(0.1, 1e7)
    with pytest.raises(MeasureError):
        analysis.loop_margin(freq, -two_pole_loop(freq, 1000.0, 10.0, 10e3))


def test_loop_without_gain_fails():
    freq = sweep(0.1, 1e7)
    with pytest.raises(MeasureError):
        analysis.loop_margin(freq, two_pole_loop(freq, 0.5, 10.0, 10e3))


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def two_dips(freq, first, second):
    """Coupling with a -40 dB bump at 1 kHz and a -50 dB bump at 30 kHz, or swapped."""
    bump = lambda f, level: 10 ** (level / 20) / (1 + ((np.log10(freq) - np.log10(f)) / 0.1) ** 2)
    return bump(1e3, first) + bump(30e3, second) + 1e-6


@pytest.mark.parametrize("first,second", [(-40, -50), (-50, -40)])
def test_rejection_takes_worst_in_both_orders(first, second):
    freq = sweep(1.0, 1e6)
    worst, _ = analysis.rejection(freq, two_dips(freq, first, second), 100e3, 100e3)
    assert worst == pytest.approx(40.0, abs=0.1)


def test_rejection_short_sweep_fails():
    freq = sweep(1.0, 50e3)
    with pytest.raises(MeasureError):
        analysis.rejection(freq, two_dips(freq, -40, -50), 100e3, 100e3)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def sine_record(amplitudes, frequency=F0, periods=12, points=200):
    time = np.linspace(0, periods / frequency, periods * points + 1)
    value = 0.2 + sum(a * np.sin(2 * np.pi * (k + 1) * frequency * time + 0.3 * k)
                      for k, a in enumerate(amplitudes))
    return time, value


def test_thd_known_answer():
    time, value = sine_record([0.02, 0.0004, 0.0002])
    assert analysis.thd_pct(time, value, F0, 4) == pytest.approx(np.hypot(2.0, 1.0), rel=1e-2)


def test_thd_of_pure_sine_is_tiny():
    time, value = sine_record([0.02])
    assert analysis.thd_pct(time, value, F0, 4) < 1e-3


def test_short_record_fails():
    time, value = sine_record([0.02], periods=2)
    with pytest.raises(MeasureError):
        analysis.thd_pct(time, value, F0, 4)


def test_harmonic_gain_known_answer():
    time, out = sine_record([0.01])
    _, source = sine_record([0.02])
    ratio = analysis.harmonics(time, out, F0, 8, count=1)[0] / analysis.harmonics(time, source, F0, 8, count=1)[0]
    assert 20 * np.log10(ratio) == pytest.approx(-6.02, abs=0.01)


def startup_record(tau_vreg=0.5e-3, tau_vout=0.8e-3, stop=10e-3):
    time = np.linspace(0, stop, 20001)
    vreg = 0.6 * (1 - np.exp(-time / tau_vreg))
    vout = 0.46 * (1 - np.exp(-time / tau_vout))
    return time, vreg, vout


def test_settle_known_answer():
    time, vreg, vout = startup_record()
    # within 1 mV of the end value at tau ln(V / 1 mV): 3.20 ms for vreg, 4.91 ms for vout
    latest, own = analysis.settle_time(time, {"vreg": vreg, "vout": vout}, 0.0)
    assert own["vreg"] == pytest.approx(0.5e-3 * np.log(600), rel=5e-3)
    assert own["vout"] == pytest.approx(0.8e-3 * np.log(460), rel=5e-3)
    assert latest == own["vout"]


@pytest.mark.parametrize("taus", [(0.5e-3, 0.8e-3), (0.8e-3, 0.5e-3)])
def test_settle_takes_the_later_signal_in_both_orders(taus):
    time, vreg, vout = startup_record(*taus)
    latest, own = analysis.settle_time(time, {"vreg": vreg, "vout": vout}, 0.0)
    assert latest == pytest.approx(max(own.values()))
    assert latest == pytest.approx(0.8e-3 * np.log(600 if taus[0] > taus[1] else 460), rel=5e-3)


def test_settle_counts_from_the_ramp():
    time, vreg, vout = startup_record()
    latest, _ = analysis.settle_time(time, {"vreg": vreg, "vout": vout}, 1e-3)
    assert latest == pytest.approx(0.8e-3 * np.log(460) - 1e-3, rel=5e-3)


def test_settle_not_reached_fails():
    time, vreg, vout = startup_record(tau_vout=3e-3)
    with pytest.raises(MeasureError, match="vout"):
        analysis.settle_time(time, {"vreg": vreg, "vout": vout}, 0.0)


def test_settle_of_a_flat_record_fails():
    time, vreg, _ = startup_record()
    with pytest.raises(MeasureError):
        analysis.settle_time(time, {"vreg": vreg, "vout": np.full(len(time), 0.46)}, 0.0)


def test_settle_of_a_short_record_fails():
    time, vreg, vout = startup_record(stop=0.4e-3)
    with pytest.raises(MeasureError):
        analysis.settle_time(time, {"vreg": vreg, "vout": vout}, 0.0)


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

WORKING = {"vrep": 0.5947, "vreg": 0.5951, "vcm": 0.2207, "gate": 0.8069}


def test_working_point_passes():
    analysis.check_working(WORKING)


@pytest.mark.parametrize("error", [+2.5e-3, -2.5e-3])
def test_rail_error_fails_in_both_signs(error):
    with pytest.raises(MeasureError, match="VREG"):
        analysis.check_working(WORKING | {"vreg": WORKING["vrep"] + error})


def test_rail_error_inside_tolerance_passes():
    analysis.check_working(WORKING | {"vreg": WORKING["vrep"] - 1.9e-3})


def test_dead_state_fails():
    with pytest.raises(MeasureError):
        analysis.check_working({"vrep": 0.035, "vreg": 0.0, "vcm": 0.0, "gate": 1.08})


def test_low_vcm_fails():
    with pytest.raises(MeasureError, match="vcm"):
        analysis.check_working(WORKING | {"vcm": 0.095})


def write_point(path, values):
    names = ["ictl", "v(ictl)", "v(xbench.xdut.vreg)", "v(vcm)", "v(xbench.xdut.gate)"]
    row = [values[0]] + list(values)
    path.write_text(" ".join(names) + "\n" + " ".join(f"{v:.8e}" for v in row) + "\n")


def test_read_point_known_answer(tmp_path):
    write_point(tmp_path / "op.dat", [0.5947, 0.5951, 0.2207, 0.8069])
    point = read_point(tmp_path / "op.dat", ["vrep", "vreg", "vcm", "gate"])
    assert point == pytest.approx(WORKING)


def test_read_point_with_two_rows_fails(tmp_path):
    write_point(tmp_path / "op.dat", [0.5947, 0.5951, 0.2207, 0.8069])
    path = tmp_path / "op.dat"
    path.write_text(path.read_text() + path.read_text().splitlines()[1] + "\n")
    with pytest.raises(MeasureError):
        read_point(path, ["vrep", "vreg", "vcm", "gate"])


def test_read_point_garbled_fails(tmp_path):
    (tmp_path / "op.dat").write_text("ictl v(ictl) v(vreg) v(vcm) v(gate)\n0.59 0.59 nan 0.22 0.8\n")
    with pytest.raises(MeasureError):
        read_point(tmp_path / "op.dat", ["vrep", "vreg", "vcm", "gate"])


def test_read_point_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_point(tmp_path / "op.dat", ["vrep", "vreg", "vcm", "gate"])


def test_command_fails_on_dead_operating_point(tmp_path):
    (tmp_path / "ac.dat").write_text((CASES / "bandpass_ac.dat").read_text())
    write_point(tmp_path / "op.dat", [0.035, 0.0, 0.0, 1.08])
    result = run_measure("ac", tmp_path)
    assert result.returncode != 0
    assert "VREG" in result.stderr


@pytest.mark.parametrize("levels", [{"vrep": 0.0, "vcm": 0.02}, {"vrep": 0.02, "vcm": 0.0}])
def test_live_rail_before_ramp_fails(levels):
    with pytest.raises(MeasureError):
        analysis.check_dead(levels)


def test_dead_rails_pass():
    analysis.check_dead({"vrep": 0.001, "vreg": -0.002, "vcm": 0.0})


# ------------------------------------------------------------------------------
# Tables and the command line
# ------------------------------------------------------------------------------

def test_read_garbled_table_fails():
    with pytest.raises(MeasureError):
        read(CASES / "garbled_ac.dat", 3)


def test_read_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "ac.dat", 3)


def test_read_wrong_columns_fails():
    with pytest.raises(MeasureError):
        read(CASES / "bandpass_ac.dat", 5)


def run_measure(bench, folder):
    return subprocess.run([sys.executable, "-m", "measure", bench, str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_figures_of_a_written_table(tmp_path):
    (tmp_path / "ac.dat").write_text((CASES / "bandpass_ac.dat").read_text())
    write_point(tmp_path / "op.dat", [0.5947, 0.5951, 0.2207, 0.8069])
    result = run_measure("ac", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["f0_hz"]) == pytest.approx(6310.0, rel=5e-3)
    assert float(figures["q"]) == pytest.approx(1.0, rel=2e-2)
    assert float(figures["vreg_v"]) == pytest.approx(0.5951)


def test_command_fails_on_missing_table(tmp_path):
    result = run_measure("ac", tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


# ------------------------------------------------------------------------------
# Rail impedance
# ------------------------------------------------------------------------------

def test_closed_impedance_known_answer():
    freq = sweep(0.1, 1e7)
    # 1 MOhm open-loop rail with a loop gain of 99 at DC reads 10 kOhm closed
    loop_gain = two_pole_loop(freq, 99.0, 10.0, 10e3)
    closed = analysis.closed_impedance(np.full(len(freq), 1e6 + 0j), loop_gain)
    worst, spot = analysis.impedance_figures(freq, closed, 0.2, 1e6)
    assert worst == pytest.approx(1e4, rel=1e-3)
    assert spot == pytest.approx(1e6, rel=1e-2)


@pytest.mark.parametrize("first,second", [(30e3, 45e3), (45e3, 30e3)])
def test_impedance_takes_largest_in_band_in_both_orders(first, second):
    freq = sweep(1.0, 1e5)
    bump = lambda f, level: level / (1 + ((np.log10(freq) - np.log10(f)) / 0.02) ** 2)
    impedance = bump(100.0, first) + bump(1000.0, second) + bump(30e3, 90e3) + 1.0
    worst, spot = analysis.impedance_figures(freq, impedance, F0, 2 * F0)
    assert worst == pytest.approx(45e3, rel=1e-2)
    assert spot < 90e3


def test_impedance_short_sweep_fails():
    freq = sweep(1.0, 10e3)
    with pytest.raises(MeasureError):
        analysis.impedance_figures(freq, np.ones(len(freq)), F0, 2 * F0)
