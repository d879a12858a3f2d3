# ------------------------------------------------------------------------------
# test_power_down.py   known-answer tests of the off and wake figures
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, analysis

ROOT = Path(__file__).resolve().parents[1]
F0 = 6490.0
PERIOD = 1 / F0


def write_table(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Off current
# ------------------------------------------------------------------------------

def test_mean_after_known_answer():
    time = np.linspace(0, 3e-3, 3001)
    current = np.where(time < 1e-3, 2e-9, 5e-9)
    assert analysis.mean_after(time, current, 1e-3) == pytest.approx(5e-9, rel=1e-3)


def test_mean_after_ignores_the_start():
    time = np.linspace(0, 3e-3, 3001)
    current = np.where(time < 1e-3, 1e-6, 0.4e-9)
    assert analysis.mean_after(time, current, 1.01e-3) == pytest.approx(0.4e-9, rel=1e-3)


def test_mean_after_short_record_fails():
    time = np.linspace(0, 0.5e-3, 100)
    with pytest.raises(MeasureError):
        analysis.mean_after(time, np.ones_like(time), 1e-3)


def test_off_command_prints_nanoamps(tmp_path):
    time = np.linspace(0, 3e-3, 301)
    zeros = np.zeros_like(time)
    columns = [time, np.full_like(time, 0.75e-9), zeros, zeros + 1.2, zeros, zeros + 0.25, zeros + 0.05]
    write_table(tmp_path / "off.dat", ["time", "i", "vreg", "gate", "vout", "vrep", "vcm"], columns)
    result = subprocess.run([sys.executable, "-m", "measure", "off", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["idd_off_na"]) == pytest.approx(0.75, rel=1e-3)


def test_off_command_fails_on_garbled_table(tmp_path):
    (tmp_path / "off.dat").write_text("time i vreg gate vout vrep vcm\n0 1 2 3\n1 2 3 4\n")
    result = subprocess.run([sys.executable, "-m", "measure", "off", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


def test_off_command_fails_on_missing_table(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure", "off", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------

def recovering(time, start, reference, step, tau):
    """reference + step before start, decaying with tau after it."""
    return reference + step * np.exp(-np.clip(time - start, 0, None) / tau)


def test_settle_after_known_answer():
    time = np.linspace(0, 6e-3, 6001)
    vreg = recovering(time, 1e-3, 0.6, -0.1, 0.5e-3)
    latest, own = analysis.settle_after(time, {"vreg": vreg}, {"vreg": 0.6}, 1e-3)
    assert latest == pytest.approx(0.5e-3 * np.log(100), abs=2e-6)


@pytest.mark.parametrize("taus", [(0.2e-3, 0.6e-3), (0.6e-3, 0.2e-3)])
def test_settle_after_takes_the_later_signal_in_both_orders(taus):
    time = np.linspace(0, 8e-3, 8001)
    signals = {"vreg": recovering(time, 1e-3, 0.6, -0.1, taus[0]),
               "vout": recovering(time, 1e-3, 0.45, -0.1, taus[1])}
    latest, own = analysis.settle_after(time, signals, {"vreg": 0.6, "vout": 0.45}, 1e-3)
    assert latest == pytest.approx(0.6e-3 * np.log(100), abs=2e-6)
    assert own["vreg"] != own["vout"]


def test_settle_after_against_a_wrong_reference_fails():
    time = np.linspace(0, 6e-3, 6001)
    vreg = recovering(time, 1e-3, 0.6, -0.1, 0.5e-3)
    with pytest.raises(MeasureError):
        analysis.settle_after(time, {"vreg": vreg}, {"vreg": 0.602}, 1e-3)


def test_settle_after_without_a_step_fails():
    time = np.linspace(0, 6e-3, 6001)
    with pytest.raises(MeasureError):
        analysis.settle_after(time, {"vreg": np.full_like(time, 0.6)}, {"vreg": 0.6}, 1e-3)


def test_period_levels_known_answer():
    time = np.linspace(0, 2e-3, 20001)
    value = 0.45 + 0.02 * np.sin(2 * np.pi * F0 * time + 0.3)
    ends, means, amplitudes = analysis.period_levels(time, value, F0)
    assert np.allclose(means, 0.45, atol=1e-5)
    assert np.allclose(amplitudes, 0.02, rtol=1e-3)


def mode_record(tau_mean, tau_amplitude, off_at=1e-3, on_at=2e-3, end=8e-3):
    time = np.linspace(0, end, 40001)
    off = (time >= off_at) & (time < on_at)
    before = time < off_at
    mean = np.where(before, 0.45, recovering(time, on_at, 0.45, -0.005, tau_mean))
    amplitude = np.where(before, 0.02, recovering(time, on_at, 0.02, -0.02, tau_amplitude))
    mean, amplitude = np.where(off, 0.0, mean), np.where(off, 0.0, amplitude)
    return time, mean + amplitude * np.sin(2 * np.pi * F0 * time)


def window_settle(tau, step):
    """Settle time of a decaying level seen through one-period windows."""
    average = tau / PERIOD * (1 - np.exp(-PERIOD / tau))
    return tau * np.log(step / 1e-3 * average) + PERIOD


def test_mode_change_known_answer():
    time, vout = mode_record(1e-3, 0.1e-3)
    latest, own = analysis.mode_change(time, {"vout": (vout, True)}, F0, 1e-3, 2e-3)
    assert own["vout_mean"] == pytest.approx(window_settle(1e-3, 0.005), abs=PERIOD / 8 + 1e-6)
    assert latest == own["vout_mean"]


@pytest.mark.parametrize("taus", [(1e-3, 0.4e-3), (0.4e-3, 1e-3)])
def test_mode_change_takes_the_later_level_in_both_orders(taus):
    time, vout = mode_record(*taus)
    latest, own = analysis.mode_change(time, {"vout": (vout, True)}, F0, 1e-3, 2e-3)
    assert latest == max(own.values())
    assert own["vout_mean"] != own["vout_amplitude"]
    slow = max(taus)
    step = 0.005 if taus[0] == slow else 0.02
    # the decaying sine leaves a little of itself in the window means
    assert latest == pytest.approx(window_settle(slow, step), abs=PERIOD / 4)


def test_mode_change_that_never_returns_fails():
    time, vout = mode_record(1e-3, 0.1e-3)
    vout = np.where(time >= 2e-3, vout + 0.003, vout)
    with pytest.raises(MeasureError):
        analysis.mode_change(time, {"vout": (vout, True)}, F0, 1e-3, 2e-3)


def test_mode_change_without_reference_periods_fails():
    time, vout = mode_record(1e-3, 0.1e-3, off_at=0.3e-3, on_at=1e-3)
    with pytest.raises(MeasureError):
        analysis.mode_change(time, {"vout": (vout, True)}, F0, 0.3e-3, 1e-3)


def test_wake_command_fails_on_missing_tables(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure", "wake", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
