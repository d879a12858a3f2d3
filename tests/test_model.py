# ------------------------------------------------------------------------------
# test_model.py   known-answer tests of the biquad model
# ------------------------------------------------------------------------------
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from measure import analysis
from model import ModelError, mismatch, noise
from model.biquad import CONNECTIONS, INPUTS, RAIL, UNIT_NAMES, Biquad
from model.params import from_dict, load
from model.unit import UnitErrors

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Ideal parameter set
# ------------------------------------------------------------------------------
# Both devices follow I0 exp((Vg - VT) / (n UT)) with no drain dependence, so a
# unit at its trip point has gm = 2 I0 / (n UT) and no output conductance.
UT = 1.380649e-23 * 300.15 / 1.602176634e-19
SLOPE = 1.3
VREG = 0.6
TRIP = 0.22
CURRENT = 8.0e-9
GM = 2 * CURRENT / (SLOPE * UT)
C1 = 8e-12
C2 = 18e-12
GRID = np.round(np.arange(0.0, 0.9001, 0.005), 6)
SPOTS = [1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6]
UNIT_PSD = 1e-26
VCM_PSD = 4e-15


def law(threshold, drain_slope=0.0):
    gate, drain = np.meshgrid(GRID, GRID, indexing="ij")
    return CURRENT * np.exp((gate - threshold) / (SLOPE * UT)) * (1 + drain_slope * drain)


def flat(value):
    return [value] * len(SPOTS)


def ideal(drain_slope=0.0, rail_ohm=0.0, vcm_psd=0.0, rail_psd=0.0, cross=0j):
    return {
        "format": "soubiq-model-params 1",
        "corner": {"name": "ideal", "process": "tt", "vdd": 1.2, "temp_c": 27.0,
                   "netlist": "schematic"},
        "operating_point": {"vreg_v": VREG, "vrep_v": VREG, "vcm_v": TRIP, "ictl_a": CURRENT},
        "nmos": {"vgs_v": GRID.tolist(), "vds_v": GRID.tolist(),
                 "id_a": law(TRIP, drain_slope).tolist()},
        "pmos": {"vsg_v": GRID.tolist(), "vsd_v": GRID.tolist(),
                 "id_a": law(VREG - TRIP, drain_slope).tolist()},
        "unit_capacitance_f": np.zeros((3, 3)).tolist(),
        "unit_conductance_s": [[0.0, 0.0, 0.0], [GM, 1e-12, -GM / 2], [GM / 2, 0.0, -GM / 2]],
        "unit_noise": {"freq_hz": SPOTS, "psd_a2_hz": flat(UNIT_PSD)},
        "mismatch": {"trip_sigma_v": 2e-3, "gain_sigma": 0.01},
        "capacitors": [{"a": "u1", "b": "vss", "farad": C1}, {"a": "v2", "b": "vss", "farad": C2}],
        "rail": {"freq_hz": SPOTS, "impedance_re_ohm": flat(rail_ohm),
                 "impedance_im_ohm": flat(0.0)},
        "bias_noise": {"freq_hz": SPOTS, "rail_psd_v2_hz": flat(rail_psd),
                       "vcm_psd_v2_hz": flat(vcm_psd), "cross_re_v2_hz": flat(cross.real),
                       "cross_im_v2_hz": flat(cross.imag)},
    }


@pytest.fixture(scope="module")
def params():
    return from_dict(ideal())


@pytest.fixture(scope="module")
def biquad(params):
    return Biquad(params)


def closed_form(freq):
    """Node equations of the ideal core, solved by hand."""
    s = 2j * np.pi * np.asarray(freq)
    d = s * s * C1 * C2 + s * GM * C1 + GM * GM
    return s, d


# ------------------------------------------------------------------------------
# f0 and Q
# ------------------------------------------------------------------------------

def test_ideal_f0_and_q(biquad):
    f0, q = biquad.bandpass_exact()
    assert f0 == pytest.approx(GM / (2 * math.pi * math.sqrt(C1 * C2)), rel=1e-4)
    assert q == pytest.approx(math.sqrt(C2 / C1), rel=1e-4)


def test_unit_gm_from_tables(biquad):
    unit = biquad.unit_small_signal()
    assert unit["trip_v"] == pytest.approx(TRIP, abs=1e-6)
    assert unit["gm_s"] == pytest.approx(GM, rel=1e-5)


def test_grid_figures_match_exact(biquad):
    freq = 100 * 10 ** (np.arange(801) / 200)
    f0, peak_db, q = biquad.bandpass_grid(freq)
    f0_exact, q_exact = biquad.bandpass_exact()
    assert f0 == pytest.approx(f0_exact, rel=2e-3)
    assert q == pytest.approx(q_exact, rel=1e-2)
    assert peak_db == pytest.approx(0.0, abs=0.01)


def test_output_conductance_lowers_q(biquad):
    lossy = Biquad(from_dict(ideal(drain_slope=0.5)))
    assert lossy.unit_small_signal()["gds_s"] > 0
    assert lossy.bandpass_exact()[1] < 0.95 * biquad.bandpass_exact()[1]


# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

def test_responses_follow_node_equations(biquad):
    freq = np.geomspace(100.0, 1e5, 31)
    s, d = closed_form(freq)
    expected = {
        "lowpass": GM * GM / d,
        "bandpass": s * GM * C1 / d,
        "highpass": -s * s * C1 * C2 / d,
        "notch": -(s * s * C1 * C2 + GM * GM) / d,
        "allpass": -(s * s * C1 * C2 - s * GM * C1 + GM * GM) / d,
    }
    for name, h in expected.items():
        assert np.max(np.abs(biquad.response(name, freq) - h)) < 1e-6, name


@pytest.mark.parametrize("kind", list(CONNECTIONS))
def test_response_shapes_pass(biquad, kind):
    freq = 10 * 10 ** (np.arange(1001) / 200)
    f0, _ = biquad.bandpass_exact()
    ok, _ = analysis.response_figures(kind, freq, biquad.response(kind, freq), f0)
    assert ok


def test_unknown_connection_fails(biquad):
    with pytest.raises(ModelError):
        biquad.response("bandstop", [1e3])


# ------------------------------------------------------------------------------
# Rail
# ------------------------------------------------------------------------------

def test_rail_sits_at_vreg_and_drops_under_load():
    params = from_dict(ideal(rail_ohm=10e3))
    nominal = Biquad(params).operating_point()
    assert nominal["vreg"] == pytest.approx(VREG, abs=1e-9)

    count = len(UNIT_NAMES)
    heavy = Biquad(params, UnitErrors(np.zeros(count), np.full(count, 0.01)))
    point = heavy.operating_point()
    extra = point["rail_current_a"] - point["quiescent_current_a"]
    assert extra > 0
    assert point["vreg"] - VREG == pytest.approx(-extra * 10e3, rel=0.1)


def test_regulated_rail_keeps_f0_near_ideal(biquad):
    regulated = Biquad(from_dict(ideal(rail_ohm=10e3)))
    assert regulated.bandpass_exact()[0] == pytest.approx(biquad.bandpass_exact()[0], rel=0.05)


# ------------------------------------------------------------------------------
# Harmonic balance
# ------------------------------------------------------------------------------

def test_small_signal_harmonic_balance_matches_ac(biquad):
    for name in ("bandpass", "allpass"):
        solution = biquad.harmonic_balance(name, 1e-4, 6490.0)
        expected = biquad.response(name, [6490.0])[0]
        assert abs(solution.gain - expected) < 1e-4 * abs(expected), name


def test_thd_rises_with_level(biquad):
    table = biquad.thd_sweep("bandpass", [0.02, 0.04, 0.08])
    values = [table[level] for level in sorted(table)]
    assert values[0] < values[1] < values[2]
    assert biquad.thd("bandpass", 0.04) == pytest.approx(table[0.04], rel=1e-6)


def test_compression_found_and_flagged(biquad):
    found = biquad.compression_1db()
    assert found.reached and 0.03 < found.level_vpp < 0.2
    assert found.change_db[-2] > -1.0 >= found.change_db[-1]

    short = biquad.compression_1db(max_steps=2)
    assert not short.reached and short.level_vpp is None and short.note


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def test_gain_error_on_first_integrator(params, biquad):
    gain = np.zeros(len(UNIT_NAMES))
    gain[UNIT_NAMES.index("xint1")] = 0.1
    f0, q = Biquad(params, UnitErrors(np.zeros(len(gain)), gain)).bandpass_exact()
    f0_nominal, q_nominal = biquad.bandpass_exact()
    assert f0 / f0_nominal == pytest.approx(math.sqrt(1.1), rel=1e-4)
    assert q / q_nominal == pytest.approx(math.sqrt(1.1), rel=1e-4)


def test_draws_are_seeded_and_sized(params):
    trip, gain = mismatch.draw(params, 2000, 7)
    again, _ = mismatch.draw(params, 2000, 7)
    assert np.array_equal(trip, again)
    assert np.std(trip) == pytest.approx(2e-3, rel=0.05)
    assert np.std(gain) == pytest.approx(0.01, rel=0.05)


def test_spread_independent_of_draw_order(params):
    trip, gain = mismatch.draw(params, 12, 3)
    forward = mismatch.evaluate(params, trip, gain)
    backward = mismatch.evaluate(params, trip[::-1], gain[::-1])
    for ahead, behind in zip(forward, backward):
        assert np.min(ahead) == np.min(behind) and np.max(ahead) == np.max(behind)
        assert np.max(ahead) > np.min(ahead)
    summary = mismatch.spread(params, 12, 3).summary()
    assert summary["f0_hz"]["max"] == np.max(forward[0])


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def white_closed_form(freq):
    """Fourteen white unit sources and vcm noise through the ideal core."""
    s, d = closed_form(freq)
    units = UNIT_PSD * (4 * GM ** 2 / np.abs(d) ** 2 + 4 * np.abs(s * C1) ** 2 / np.abs(d) ** 2
                        + 6 / (4 * GM ** 2))
    common = VCM_PSD * np.abs((GM * GM + 2 * s * GM * C1) / d - 1) ** 2
    return units + common


@pytest.fixture(scope="module")
def noisy():
    return Biquad(from_dict(ideal(vcm_psd=VCM_PSD)))


def test_noise_density_and_integral_closed_form(noisy):
    freq = np.geomspace(100.0, 20e3, 40)
    assert np.allclose(noise.output_psd(noisy, freq), white_closed_form(freq), rtol=1e-6)

    total, _ = quad(white_closed_form, 100.0, 20e3, limit=200, epsrel=1e-10)
    assert noise.integrated_uvrms(noisy) == pytest.approx(1e6 * math.sqrt(total), rel=1e-4)


def test_noise_record_agrees_with_integral(noisy):
    _, record = noise.long_record(noisy)
    assert len(record) / noise.RECORD_RATE_HZ >= 1.0
    freq, psd = noise.record_spectrum(record)
    assert noise.band_uvrms(freq, psd) == pytest.approx(noise.integrated_uvrms(noisy), rel=0.03)


def test_correlated_rail_and_vcm_noise():
    freq = np.geomspace(100.0, 20e3, 30)
    quiet = Biquad(from_dict(ideal()))
    rail = quiet.node_response((RAIL,), freq)[:, quiet.output]
    vcm = quiet.node_response(INPUTS + ("vcm",), freq)[:, quiet.output]
    units = noise.output_psd(quiet, freq)
    density = 1e-14
    found = {}
    for k in (0.5, -0.5, 0.5j):
        # vcm = k * rail, so <rail vcm*> = conj(k) * S_rail
        model = Biquad(from_dict(ideal(rail_psd=density, vcm_psd=abs(k) ** 2 * density,
                                       cross=np.conj(k) * density)))
        found[k] = noise.output_psd(model, freq)
        assert np.allclose(found[k], units + density * np.abs(rail + k * vcm) ** 2, rtol=1e-6)
    uncorrelated = units + density * (np.abs(rail) ** 2 + 0.25 * np.abs(vcm) ** 2)
    assert max(np.max(np.abs(found[k] / uncorrelated - 1)) for k in found) > 0.1


def test_noise_fit_known_answer():
    data = ideal()
    freq = np.geomspace(1.0, 1e6, 25)
    data["unit_noise"] = {"freq_hz": freq.tolist(),
                          "psd_a2_hz": (2e-26 + 3e-23 / freq ** 1.1).tolist()}
    fit = noise.fit_unit_noise(from_dict(data))
    assert fit.thermal_a2_hz == pytest.approx(2e-26, rel=1e-3)
    assert fit.flicker_a2 == pytest.approx(3e-23, rel=1e-3)
    assert fit.alpha == pytest.approx(1.1, rel=1e-3)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_load_round_trip(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(ideal()))
    assert load(path).vreg_v == VREG


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        load(tmp_path / "absent.json")


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(ideal())[:-40])
    with pytest.raises(ModelError, match="JSON"):
        load(path)


def broken(change):
    data = ideal()
    change(data)
    return data


BROKEN = {
    "wrong format": lambda d: d.update(format="soubiq-model-params 2"),
    "missing key": lambda d: d.pop("pmos"),
    "missing inner key": lambda d: d["operating_point"].pop("vcm_v"),
    "table of wrong shape": lambda d: d["nmos"].update(id_a=d["nmos"]["id_a"][:-1]),
    "grid not ascending": lambda d: d["nmos"]["vds_v"].__setitem__(3, 0.0),
    "rail grid not ascending": lambda d: d["rail"].update(freq_hz=SPOTS[::-1]),
    "matrix of wrong shape": lambda d: d.update(unit_capacitance_f=[[0.0, 0.0], [0.0, 0.0]]),
    "unknown capacitor net": lambda d: d["capacitors"].append({"a": "v3", "b": "vss",
                                                               "farad": 1e-15}),
    "value not a number": lambda d: d["operating_point"].update(vreg_v="0.6"),
    "text in a table": lambda d: d["nmos"]["id_a"][3].__setitem__(4, "1e-9"),
    "value not finite": lambda d: d["rail"]["impedance_re_ohm"].__setitem__(2, float("nan")),
    "negative pmos table": lambda d: d["pmos"].update(id_a=(-np.array(d["pmos"]["id_a"])).tolist()),
}


@pytest.mark.parametrize("case", list(BROKEN))
def test_broken_parameters_fail(case):
    with pytest.raises(ModelError):
        from_dict(broken(BROKEN[case]))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_records_command(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(ideal(vcm_psd=VCM_PSD)))
    folder = tmp_path / "records"
    done = subprocess.run([sys.executable, "-m", "model", "records", str(path), str(folder),
                           "--draws", "8"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    summary = json.loads((folder / "summary.json").read_text())
    assert summary["q"] == pytest.approx(math.sqrt(C2 / C1), rel=1e-4)
    for name in ("summary.md", "responses.csv", "responses.png", "noise.png", "thd.png",
                 "spread.png"):
        assert (folder / name).stat().st_size > 0, name


def test_records_command_fails_on_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "model", "records", str(tmp_path / "absent.json"),
                           str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
