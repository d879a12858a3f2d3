# ------------------------------------------------------------------------------
# test_adc.py   known-answer tests of the ADC sampling measurement
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, analysis

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.08
LEVEL = 0.5775
EDGE = 20e-9
WORKING = [0.7019, 0.7025, 0.2684, 0.6320]


def record(rate, offsets, first=7.9e-3, vdd=VDD, level=LEVEL):
    """Clock, held and reference columns of a sampler, one period per offset.

    The held node ends each track at the reference plus its offset, takes a
    1 mV step as the switch opens and is emptied to zero before the next track.
    """
    period = 1 / rate
    times, clock, held = [], [], []
    for k, offset in enumerate(offsets):
        base = first + k * period
        final = level + offset
        points = [
            (0.0,                 0.0, 0.0),
            (EDGE,                vdd, 0.05),
            (period / 8,          vdd, final - 0.2),
            (period / 4,          vdd, final - 0.005),
            (period / 2 - 1e-7,   vdd, final),
            (period / 2,          vdd, final),
            (period / 2 + EDGE,   0.0, final - 1e-3),
            (0.7 * period,        0.0, final - 1e-3),
            (0.7 * period + EDGE, 0.0, 0.0),
            (period - 1e-7,       0.0, 0.0),
        ]
        for at, c, h in points:
            times.append(base + at)
            clock.append(c)
            held.append(h)
    time = np.array(times)
    return time, np.array(clock), np.array(held), np.full(len(time), level)


def write_point(path, values, vout=LEVEL):
    names = ["ictl", "v(ictl)", "v(xbench.xdut.vreg)", "v(vcm)", "v(xbench.xdut.gate)", "v(vout)"]
    row = [values[0]] + list(values) + [vout]
    path.write_text(" ".join(names) + "\n" + " ".join(f"{v:.8e}" for v in row) + "\n")


def write_run(folder, columns, rails=WORKING[:3]):
    write_point(folder / "op.dat", WORKING)
    count = len(columns[0])
    columns = list(columns[:3]) + [np.full(count, v) for v in rails]
    lines = [" time  v(track)  v(hold)  v(ictl)  v(xbench.xdut.vreg)  v(vcm)"]
    lines += [" " + " ".join(f"{v:.12e}" for v in row) for row in zip(*columns)]
    (folder / "adc.dat").write_text("\n".join(lines) + "\n")


def run_measure(folder):
    return subprocess.run([sys.executable, "-m", "measure", "adc", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Held samples
# ------------------------------------------------------------------------------

def test_held_samples_known_answer():
    offsets = [-1.5e-3] * 22
    times, errors, rate, track = analysis.held_samples(*record(20e3, offsets), 8e-3)
    assert rate == pytest.approx(20e3, rel=1e-6)
    assert track == pytest.approx(25e-6, abs=1e-9)
    assert len(errors) == 20
    assert errors == pytest.approx(np.full(20, -1.5e-3), abs=1e-9)
    assert times[0] == pytest.approx(7.9e-3 + 2 * 50e-6 + 25e-6)


def test_held_samples_tell_rate_and_track_of_double_rate():
    _, errors, rate, track = analysis.held_samples(*record(40e3, [0.8e-3] * 44), 8e-3)
    assert rate == pytest.approx(40e3, rel=1e-6)
    assert track == pytest.approx(12.5e-6, abs=1e-9)
    assert errors == pytest.approx(np.full(40, 0.8e-3), abs=1e-9)


def test_held_samples_leave_out_the_opening_step_and_the_reset():
    _, errors, _, _ = analysis.held_samples(*record(20e3, [0.0] * 22), 8e-3)
    assert np.max(np.abs(errors)) < 1e-9


def test_held_samples_keep_only_those_after_start():
    offsets = [-5e-3] * 2 + [-1e-3] * 20
    _, errors, _, _ = analysis.held_samples(*record(20e3, offsets), 8e-3)
    assert len(errors) == 20
    assert analysis.worst(errors) == pytest.approx(-1e-3, abs=1e-9)


def test_held_samples_without_a_switching_clock_fail():
    time, clock, held, reference = record(20e3, [0.0] * 22)
    with pytest.raises(MeasureError):
        analysis.held_samples(time, np.full(len(time), VDD), held, reference, 8e-3)


def test_held_samples_with_nothing_after_start_fail():
    with pytest.raises(MeasureError):
        analysis.held_samples(*record(20e3, [0.0] * 22), 20e-3)


def test_held_samples_with_an_uneven_clock_fail():
    time, clock, held, reference = record(20e3, [0.0] * 22)
    late = time > 8.5e-3
    time = np.where(late, time + 3e-6, time)
    with pytest.raises(MeasureError):
        analysis.held_samples(time, clock, held, reference, 8e-3)


# ------------------------------------------------------------------------------
# Worst sample
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([0.4e-3, -1.7e-3, 1.2e-3], -1.7e-3),
    ([1.2e-3, -1.7e-3, 0.4e-3], -1.7e-3),
    ([-0.4e-3, 1.7e-3, -1.2e-3], 1.7e-3),
    ([-1.2e-3, 1.7e-3, -0.4e-3], 1.7e-3),
])
def test_worst_keeps_largest_magnitude_with_its_sign(values, expected):
    assert analysis.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        analysis.worst([])


@pytest.mark.parametrize("order", [1, -1])
def test_held_samples_pick_the_worst_in_both_orders(order):
    offsets = [-0.3e-3] * 22
    offsets[5], offsets[15] = (0.9e-3, -1.4e-3)[::order]
    _, errors, _, _ = analysis.held_samples(*record(20e3, offsets), 8e-3)
    assert analysis.worst(errors) == pytest.approx(-1.4e-3, abs=1e-9)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_prints_error_rate_and_track(tmp_path):
    offsets = [-0.6e-3] * 22
    offsets[12] = -1.9e-3
    write_run(tmp_path, record(20e3, offsets))
    result = run_measure(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["sample_error_mv"] == pytest.approx(1.9, abs=1e-4)
    assert figures["sample_offset_mv"] == pytest.approx(-1.9, abs=1e-4)
    assert figures["sample_rate_ksps"] == pytest.approx(20.0, rel=1e-6)
    assert figures["track_us"] == pytest.approx(25.0, abs=1e-3)
    assert figures["samples"] == 20
    assert figures["vout_fixed_v"] == pytest.approx(LEVEL)


def test_command_without_table_fails(tmp_path):
    write_point(tmp_path / "op.dat", WORKING)
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert "adc.dat" in result.stderr


def test_command_without_operating_point_fails(tmp_path):
    write_run(tmp_path, record(20e3, [0.0] * 22))
    (tmp_path / "op.dat").unlink()
    assert run_measure(tmp_path).returncode != 0


def test_command_reads_the_reference_from_the_operating_point(tmp_path):
    write_run(tmp_path, record(20e3, [0.0] * 22))
    write_point(tmp_path / "op.dat", WORKING, vout=LEVEL + 0.5e-3)
    result = run_measure(tmp_path)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["sample_offset_mv"]) == pytest.approx(-0.5, abs=1e-4)


def test_command_with_garbled_table_fails(tmp_path):
    write_run(tmp_path, record(20e3, [0.0] * 22))
    path = tmp_path / "adc.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-03", "e-O3", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run_measure(tmp_path).returncode != 0


def test_command_with_cut_table_fails(tmp_path):
    write_run(tmp_path, record(20e3, [0.0] * 22))
    path = tmp_path / "adc.dat"
    lines = path.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    assert run_measure(tmp_path).returncode != 0


def test_command_on_dead_operating_point_fails(tmp_path):
    write_run(tmp_path, record(20e3, [0.0] * 22))
    write_point(tmp_path / "op.dat", [0.035, 0.0, 0.0, 1.08])
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert "VREG" in result.stderr


def test_command_on_a_transient_in_the_dead_state_fails(tmp_path):
    write_run(tmp_path, record(20e3, [0.0] * 22), rails=[0.035, 0.0, 0.0])
    result = run_measure(tmp_path)
    assert result.returncode != 0
    assert "VREG" in result.stderr
