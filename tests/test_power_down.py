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


OFF_NAMES = ["time", "i", "vreg", "gate", "vout", "vrep", "vcm", "vdd"]


def off_figures(folder, gate=1.2, vdd=1.2):
    time = np.linspace(0, 3e-3, 301)
    zeros = np.zeros_like(time)
    columns = [time, np.full_like(time, 0.75e-9), zeros, zeros + gate, zeros, zeros + 0.25, zeros + 0.05,
               zeros + vdd]
    write_table(folder / "off.dat", OFF_NAMES, columns)
    return subprocess.run([sys.executable, "-m", "measure", "off", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def test_off_command_prints_nanoamps(tmp_path):
    result = off_figures(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["idd_off_na"]) == pytest.approx(0.75, rel=1e-3)


def test_off_gate_ratio_known_answer(tmp_path):
    result = off_figures(tmp_path, gate=1.0, vdd=1.2)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gate_off_ratio"]) == pytest.approx(1.0 / 1.2, rel=1e-4)


def test_off_gate_ratio_is_gate_over_supply(tmp_path):
    result = off_figures(tmp_path, gate=0.6, vdd=1.2)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gate_off_ratio"]) == pytest.approx(0.5, rel=1e-4)


def test_off_command_fails_on_a_dead_supply(tmp_path):
    result = off_figures(tmp_path, gate=0.0, vdd=0.0)
    assert result.returncode != 0
    assert "supply" in result.stderr


def test_off_command_fails_on_garbled_table(tmp_path):
    (tmp_path / "off.dat").write_text("time i vreg gate vout vrep vcm vdd\n0 1 2 3\n1 2 3 4\n")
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


# ------------------------------------------------------------------------------
# en sequences with the control current on
# ------------------------------------------------------------------------------

def enable_wave(time, changes, start, high=1.2, edge=100e-9):
    """Logic level from `start` (0 or 1), toggled at each time in `changes`."""
    points, levels, level = [time[0]], [start * high], start * high
    for at in changes:
        points += [at, at + edge]
        level = high - level
        levels += [high - level, level]
    return np.interp(time, points + [time[-1]], levels + [level])


def test_enable_edges_known_answer():
    time = np.linspace(0, 3e-3, 30001)
    falls, rises = analysis.enable_edges(time, enable_wave(time, [1e-3, 1.01e-3], 1))
    assert falls == pytest.approx([1e-3 + 50e-9], abs=1e-9)
    assert rises == pytest.approx([1.01e-3 + 50e-9], abs=1e-9)


def test_enable_edges_of_a_stuck_enable_fails():
    time = np.linspace(0, 3e-3, 3001)
    with pytest.raises(MeasureError):
        analysis.enable_edges(time, np.full_like(time, 1.2))


def write_op(path, vrep, vreg, vcm, gate, vout):
    path.write_text(" v(ictl) v(ictl) v(vreg) v(vcm) v(gate) v(vout)\n"
                    f" {vrep} {vrep} {vreg} {vcm} {gate} {vout}\n")


def run_measure(bench, folder):
    result = subprocess.run([sys.executable, "-m", "measure", bench, str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


def wake_ictl_table(path, taus, on_at=5e-3, vreg_off=0.0):
    time = np.linspace(0, 12e-3, 12001)
    enable = enable_wave(time, [on_at], 0)
    before = time < on_at
    vreg = np.where(before, vreg_off, recovering(time, on_at, 0.6, vreg_off - 0.6, taus[0]))
    vout = np.where(before, 0.0, recovering(time, on_at, 0.45, -0.45, taus[1]))
    vrep = np.full_like(time, 0.6)
    vcm = np.full_like(time, 0.22)
    write_table(path, ["time", "enable", "vrep", "vreg", "vcm", "vout"],
                [time, enable, vrep, vreg, vcm, vout])


@pytest.mark.parametrize("taus", [(0.3e-3, 0.8e-3), (0.8e-3, 0.3e-3)])
def test_wake_ictl_takes_the_later_signal_in_both_orders(tmp_path, taus):
    write_op(tmp_path / "op.dat", 0.6, 0.6, 0.22, 0.75, 0.45)
    wake_ictl_table(tmp_path / "wake_ictl.dat", taus)
    result, figures = run_measure("wake_ictl", tmp_path)
    assert result.returncode == 0, result.stderr
    slow, fast = max(taus), min(taus)
    steps = {"vreg": 0.6, "vout": 0.45}
    slow_name = "vreg" if taus[0] == slow else "vout"
    fast_name = "vout" if slow_name == "vreg" else "vreg"
    expected = 1e6 * slow * np.log(steps[slow_name] / 1e-3)
    assert figures["wake_us"] == pytest.approx(expected, abs=2)
    assert figures[f"{slow_name}_wake_us"] == figures["wake_us"]
    assert figures[f"{fast_name}_wake_us"] == pytest.approx(
        1e6 * fast * np.log(steps[fast_name] / 1e-3), abs=2)
    assert figures["en_rise_ms"] == pytest.approx(5.00005, abs=1e-3)


def test_wake_ictl_with_the_part_still_on_fails(tmp_path):
    write_op(tmp_path / "op.dat", 0.6, 0.6, 0.22, 0.75, 0.45)
    wake_ictl_table(tmp_path / "wake_ictl.dat", (0.3e-3, 0.8e-3), vreg_off=0.45)
    result, _ = run_measure("wake_ictl", tmp_path)
    assert result.returncode != 0
    assert "not off" in result.stderr


def test_wake_ictl_fails_on_missing_and_garbled_tables(tmp_path):
    write_op(tmp_path / "op.dat", 0.6, 0.6, 0.22, 0.75, 0.45)
    result, _ = run_measure("wake_ictl", tmp_path)
    assert result.returncode != 0
    (tmp_path / "wake_ictl.dat").write_text("time enable vrep vreg vcm vout\n0 0 0.6 x 0.2 0\n1 1 1 1 1 1\n")
    result, _ = run_measure("wake_ictl", tmp_path)
    assert result.returncode != 0


def glitch_table(path, taus, off_at=1e-3, low_time=10e-6, changes=None):
    time, vout = mode_record(*taus, off_at=off_at, on_at=off_at + low_time, end=6e-3)
    on_at = off_at + low_time
    enable = enable_wave(time, changes or [off_at, on_at], 1)
    vreg = np.where(time < off_at, 0.6, recovering(time, on_at, 0.6, -0.15, 0.2e-3))
    vreg = np.where((time >= off_at) & (time < on_at), 0.45, vreg)
    write_table(path, ["time", "enable", "vreg", "vout"], [time, enable, vreg, vout])


def test_en_glitch_known_answer(tmp_path):
    write_op(tmp_path / "op.dat", 0.6, 0.6, 0.22, 0.75, 0.45)
    glitch_table(tmp_path / "glitch.dat", (1e-3, 0.1e-3))
    result, figures = run_measure("en_glitch", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["low_us"] == pytest.approx(10, abs=0.2)
    assert figures["recovery_us"] == pytest.approx(1e6 * window_settle(1e-3, 0.005),
                                                   abs=1e6 * PERIOD / 8 + 1)
    assert figures["vreg_low_mv"] == pytest.approx(450, abs=0.5)
    assert figures["vout_low_mv"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("taus", [(1e-3, 0.4e-3), (0.4e-3, 1e-3)])
def test_en_glitch_takes_the_later_level_in_both_orders(tmp_path, taus):
    write_op(tmp_path / "op.dat", 0.6, 0.6, 0.22, 0.75, 0.45)
    glitch_table(tmp_path / "glitch.dat", taus)
    result, figures = run_measure("en_glitch", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["vout_mean_back_us"] != figures["vout_amplitude_back_us"]
    assert figures["recovery_us"] == max(figures[name] for name in
                                         ("vreg_mean_back_us", "vout_mean_back_us",
                                          "vout_amplitude_back_us"))
    slow = max(taus)
    step = 0.005 if taus[0] == slow else 0.02
    assert figures["recovery_us"] == pytest.approx(1e6 * window_settle(slow, step),
                                                   abs=1e6 * PERIOD / 4)


def test_en_glitch_with_two_pulses_fails(tmp_path):
    write_op(tmp_path / "op.dat", 0.6, 0.6, 0.22, 0.75, 0.45)
    glitch_table(tmp_path / "glitch.dat", (1e-3, 0.1e-3), changes=[1e-3, 1.01e-3, 3e-3, 3.01e-3])
    result, _ = run_measure("en_glitch", tmp_path)
    assert result.returncode != 0


def test_en_glitch_fails_on_missing_and_garbled_tables(tmp_path):
    write_op(tmp_path / "op.dat", 0.6, 0.6, 0.22, 0.75, 0.45)
    result, _ = run_measure("en_glitch", tmp_path)
    assert result.returncode != 0
    (tmp_path / "glitch.dat").write_text("time enable vreg vout\n0 1.2 0.6\n1 1.2 0.6 0.45\n")
    result, _ = run_measure("en_glitch", tmp_path)
    assert result.returncode != 0
