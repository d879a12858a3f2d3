# ------------------------------------------------------------------------------
# test_trim.py   known-answer tests of the trim figures
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, analysis

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import trim  # noqa: E402


def bandpass_table(path, f0, q=1.0):
    freq = 2e3 * 10 ** (np.arange(201) / 200)
    s = 1j * freq / f0
    h = (s / q) / (s * s + s / q + 1)
    lines = [" frequency re im"] + [f" {f:.8e} {z.real:.8e} {z.imag:.8e}" for f, z in zip(freq, h)]
    path.write_text("\n".join(lines) + "\n")


def point_table(path, vrep=0.595, vreg=0.5952, vcm=0.22, gate=0.8):
    path.write_text(" v(ictl) v(ictl) v(vreg) v(vcm) v(gate)\n"
                    f" {vrep} {vrep} {vreg} {vcm} {gate}\n")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_error_known_answer():
    assert analysis.error_pct(6555.0, 6490.0) == pytest.approx(1.0015, rel=1e-4)
    assert analysis.error_pct(6425.0, 6490.0) == pytest.approx(1.0015, rel=1e-4)


def test_span_known_answer():
    up, down = analysis.trim_span(7600.0, 6500.0, 5600.0)
    assert up == pytest.approx(16.923, rel=1e-4)
    assert down == pytest.approx(13.846, rel=1e-4)


def test_span_with_swapped_end_codes_reads_negative():
    up, down = analysis.trim_span(5600.0, 6500.0, 7600.0)
    assert up < 0 and down < 0


def test_steps_known_answer():
    frequencies = 7500.0 * 0.99 ** np.arange(32)
    largest, falling = analysis.trim_steps(frequencies)
    assert largest == pytest.approx(1.0, rel=1e-6)
    assert falling == 31


@pytest.mark.parametrize("where", [3, 28])
def test_steps_take_the_largest_wherever_it_lies(where):
    frequencies = list(7500.0 * 0.99 ** np.arange(32))
    frequencies[where + 1:] = [f * 0.98 for f in frequencies[where + 1:]]
    largest, _ = analysis.trim_steps(frequencies)
    assert largest == pytest.approx(100 * (1 - 0.99 * 0.98), rel=1e-6)


def test_a_rising_step_is_counted_and_large():
    frequencies = list(7500.0 * 0.99 ** np.arange(32))
    frequencies[16] = frequencies[15] * 1.03
    largest, falling = analysis.trim_steps(frequencies)
    assert falling == 30
    assert largest > 2.9


@pytest.mark.parametrize("frequencies", [[6500.0], [6500.0, 0.0, 6400.0]])
def test_bad_sweep_fails(frequencies):
    with pytest.raises(MeasureError):
        analysis.trim_steps(frequencies)


# ------------------------------------------------------------------------------
# Command bench tables
# ------------------------------------------------------------------------------

def written_run(folder, f_trim=6500.0, f_hold=6600.0, ends=(7500.0, 6500.0, 5650.0)):
    bandpass_table(folder / "trim.dat", f_trim)
    bandpass_table(folder / "hold.dat", f_hold)
    for code, f0 in zip((0, 16, 31), ends):
        bandpass_table(folder / f"code{code}", f0, q=1.0 if code == 0 else 1.1)
    for name in ("op_trim.dat", "op_hold.dat", "op_trial16", "op_trial24", "op_trial20",
                 "op_code0", "op_code16", "op_code31"):
        point_table(folder / name)
    return "search 16 6500\nsearch 24 6300\nsearch 20 6420\ntrim_code = 17\n"


def test_figures_known_answer(tmp_path):
    log = written_run(tmp_path)
    figures = trim.figures(tmp_path, log)
    assert figures["code"] == 17
    assert figures["f0_error_pct"] == pytest.approx(100 * 10 / 6490, rel=5e-3)
    assert figures["hold_error_pct"] == pytest.approx(100 * 110 / 6490, rel=5e-3)
    assert figures["span_up_pct"] == pytest.approx(15.385, rel=5e-3)
    assert figures["span_down_pct"] == pytest.approx(13.077, rel=5e-3)
    assert figures["q_min"] == pytest.approx(1.0, rel=1e-2)
    assert figures["q_max"] == pytest.approx(1.1, rel=1e-2)


def test_figures_without_a_code_fail(tmp_path):
    written_run(tmp_path)
    with pytest.raises(MeasureError):
        trim.figures(tmp_path, "search 16 6500\n")


def test_figures_with_a_code_out_of_range_fail(tmp_path):
    written_run(tmp_path)
    with pytest.raises(MeasureError):
        trim.figures(tmp_path, "trim_code = 32\n")


def test_figures_on_a_dead_rail_fail(tmp_path):
    log = written_run(tmp_path)
    point_table(tmp_path / "op_hold.dat", vrep=0.035, vreg=0.0)
    with pytest.raises(MeasureError):
        trim.figures(tmp_path, log)


@pytest.mark.parametrize("name", ["op_trial16", "op_trial20", "op_code0", "op_code16", "op_code31"])
def test_figures_with_a_dead_trial_or_end_code_fail(tmp_path, name):
    log = written_run(tmp_path)
    point_table(tmp_path / name, vrep=0.0105, vreg=0.0001, vcm=0.0003, gate=1.05)
    with pytest.raises(MeasureError, match=name):
        trim.figures(tmp_path, log)


@pytest.mark.parametrize("name", ["op_trial24", "op_code31"])
def test_figures_with_the_pass_gate_at_the_supply_fail(tmp_path, name):
    log = written_run(tmp_path)
    point_table(tmp_path / name, gate=1.19)
    with pytest.raises(MeasureError, match="pass gate"):
        trim.figures(tmp_path, log)


def test_figures_take_the_corner_supply_for_the_held_points(tmp_path):
    log = written_run(tmp_path)
    for name in ("op_hold.dat", "op_code0", "op_code16", "op_code31"):
        point_table(tmp_path / name, gate=1.0)
    trim.figures(tmp_path, log, supply=1.32)
    with pytest.raises(MeasureError, match="pass gate"):
        trim.figures(tmp_path, log, supply=1.08)


def test_figures_without_a_trial_point_fail(tmp_path):
    log = written_run(tmp_path)
    (tmp_path / "op_trial20").unlink()
    with pytest.raises(MeasureError):
        trim.figures(tmp_path, log)


@pytest.mark.parametrize("log", ["trim_code = 17\n", "search x 6500\ntrim_code = 17\n",
                                 "search 40 6500\ntrim_code = 17\n"])
def test_trials_without_a_readable_search_fail(log):
    with pytest.raises(MeasureError):
        trim.trials(log)


def test_trials_known_answer():
    assert trim.trials("search 16 6500\nsearch 8 7000\nsearch 12 6800\n") == [16, 8, 12]


def test_figures_with_a_missing_table_fail(tmp_path):
    log = written_run(tmp_path)
    (tmp_path / "code31").unlink()
    with pytest.raises(MeasureError):
        trim.figures(tmp_path, log)


def test_command_without_environment_fails():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "trim.py")], cwd=ROOT,
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
