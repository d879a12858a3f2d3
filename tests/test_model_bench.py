# ------------------------------------------------------------------------------
# test_model_bench.py   known-answer tests of the model bench's readers
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from model import ModelError, bench, netlist

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, expected", [
    ("5f", 5e-15), ("1meg", 1e6), ("2.5e-3", 2.5e-3), ("40.55u", 40.55e-6), ("1.5K", 1500.0),
])
def test_spice_numbers(text, expected):
    assert netlist.value(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "1..2p", "u5"])
def test_garbled_number_fails(text):
    with pytest.raises(ModelError):
        netlist.value(text)


def core(name):
    text = (CASES / name).read_text()
    return netlist.flatten(netlist.subcircuits(text), "soubiq_core")


def test_schematic_replica_stacks_and_capacitors():
    devices = core("model_core_schematic.sp")
    nmos, pmos = netlist.replica(devices)
    assert [d.name for d in nmos] == ["xrep.xmn1", "xrep.xmn2", "xrep.xmn3", "xrep.xmn4"]
    assert [d.name for d in pmos] == ["xrep.xmp1", "xrep.xmp2"]
    assert pmos[0].nets == ["vcm", "vcm", "xrep.p1", "vrep"]
    assert pmos[0].params["ad"] == "0.3p"
    mim, fixed = netlist.capacitors(devices)
    assert [(c["a"], c["w"]) for c in mim] == [("u1", pytest.approx(40.55e-6)),
                                               ("v2", pytest.approx(38.75e-6)),
                                               ("u1", pytest.approx(10e-6)),
                                               ("v2", pytest.approx(10e-6))]
    assert [(c["a"], c["b"]) for c in fixed] == [("b2", "vss")]


def test_unit_library_keeps_the_stacks():
    nmos, pmos = netlist.replica(core("model_core_schematic.sp"))
    text = bench.unit_library(nmos, pmos)
    unit = text.split(".subckt model_unit")[1].split(".ends")[0]
    assert "xmn0 out in xmn_1 vss sg13_lv_nmos" in unit
    assert "xmn3 xmn_3 in vss vss sg13_lv_nmos" in unit
    assert "xmp1 xmp_1 in rail rail sg13_lv_pmos" in unit
    nmos_table = text.split(".subckt model_nmos")[1].split(".ends")[0]
    assert nmos_table.count("sg13_lv_nmos") == 4 and "xmn3 xmn_3 g s s" in nmos_table


def test_stack_of_mixed_sizes_fails():
    text = (CASES / "model_core_schematic.sp").read_text().replace(
        "xmn4 n3  in vss vss sg13_lv_nmos w=0.5u l=10u", "xmn4 n3  in vss vss sg13_lv_nmos w=0.5u l=9u")
    with pytest.raises(ModelError):
        netlist.replica(netlist.flatten(netlist.subcircuits(text), "soubiq_core"))


def test_broken_stack_fails():
    text = (CASES / "model_core_schematic.sp").read_text().replace(
        "xmn4 n3  in vss vss", "xmn4 n9  in vss vss")
    with pytest.raises(ModelError):
        netlist.replica(netlist.flatten(netlist.subcircuits(text), "soubiq_core"))


# ------------------------------------------------------------------------------
# Trim banks
# ------------------------------------------------------------------------------

def test_bank_state_at_the_reset_code_and_at_code_1():
    devices = core("model_core_schematic.sp")
    assert netlist.bank_switches(devices) == {"b1": "trim4", "b2": "trim0"}
    assert bench.bank_state(devices, 16) == ({"b1"}, {"b2"})
    assert bench.bank_state(devices, 1) == ({"b2"}, {"b1"})


def test_bank_switch_to_another_net_fails():
    text = (CASES / "model_core_schematic.sp").read_text().replace(
        "xs1    b1   trim4 vss vss", "xs1    b1   trim4 vo vss")
    with pytest.raises(ModelError):
        netlist.bank_switches(netlist.flatten(netlist.subcircuits(text), "soubiq_core"))


def test_reduction_known_answer():
    known = {"u1", "v2", "vss"}
    entries = [("u1", "vss", 10e-12), ("u1", "b1", 1e-12), ("b1", "vss", 0.1e-12),
               ("v2", "b2", 1e-12), ("b2", "vss", 0.25e-12), ("u1", "x1.n1", 2e-15)]
    result, dropped = netlist.reduce_capacitors(entries, known, {"b1"}, {"b2"})
    pairs = {(c["a"], c["b"]): c["farad"] for c in result}
    assert pairs[("u1", "vss")] == pytest.approx(11e-12, rel=1e-9)
    assert pairs[("v2", "vss")] == pytest.approx(1e-12 * 0.25e-12 / 1.25e-12, rel=1e-9)
    assert dropped == pytest.approx(2e-15)


def test_reduction_takes_static_pins_as_ground():
    entries = [("u1", "vss", 10e-12), ("u1", "trim3", 1e-15)]
    result, _ = netlist.reduce_capacitors(entries, {"u1", "vss"}, set(), set(), static={"trim3"})
    assert result == [{"a": "u1", "b": "vss", "farad": pytest.approx(10.001e-12, rel=1e-9)}]


def test_reduction_of_a_net_without_capacitance_fails():
    entries = [("u1", "vss", 10e-12), ("b1", "b1", 1e-15)]
    with pytest.raises(ModelError):
        netlist.reduce_capacitors(entries + [("b1", "b3", 1e-15)], {"u1", "vss"}, set(), {"b1", "b3"})


def test_extracted_replica_with_swapped_pmos():
    devices = core("model_core_extracted.sp")
    nmos, pmos = netlist.replica(devices)
    assert ([d.name for d in nmos], [d.name for d in pmos]) == (["x0"], ["x4"])
    mim, fixed = netlist.capacitors(devices)
    assert len(mim) == 1
    assert {(c["a"], c["b"]): c["farad"] for c in fixed} == {
        ("u1", "v2"): pytest.approx(4.99667e-15), ("u1", "vss"): pytest.approx(33.98e-15)}


def test_missing_core_fails():
    text = (CASES / "model_core_schematic.sp").read_text().replace("soubiq_core", "other_core")
    with pytest.raises(ModelError):
        netlist.flatten(netlist.subcircuits(text), "soubiq_core")


def test_second_replica_fails():
    text = (CASES / "model_core_extracted.sp").read_text()
    text = text.replace(".ends", "X7 vcm vcm vss vss sg13_lv_nmos w=0.5u l=40u\n.ends")
    with pytest.raises(ModelError):
        netlist.replica(netlist.flatten(netlist.subcircuits(text), "soubiq_core"))


def test_unclosed_subcircuit_fails():
    with pytest.raises(ModelError):
        netlist.subcircuits(".subckt soubiq_core a b\nX0 a b sg13_lv_nmos\n")


# ------------------------------------------------------------------------------
# Mismatch header
# ------------------------------------------------------------------------------

HEADER = """* typ
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.temp 27
"""


def test_mismatch_header_switches_mos_only():
    lines = bench.mismatch_header(HEADER).splitlines()
    assert lines[1].endswith("mos_tt_mismatch") and lines[2].endswith("mos_tt_mismatch")
    assert lines[3].endswith("res_typ")


def test_header_without_mos_fails():
    with pytest.raises(ModelError):
        bench.mismatch_header(".lib /kit/cornerRES.lib res_typ\n")


# ------------------------------------------------------------------------------
# Unit admittance
# ------------------------------------------------------------------------------

G = np.array([[1e-10, -2e-13, -6e-11], [4.1e-7, 2.9e-9, -2.1e-7], [-2.1e-7, -1.7e-10, 2.1e-7]])
C = np.array([[2.2e-13, -6e-16, -1.1e-13], [-6.5e-14, 1.1e-15, 3.2e-14], [-8.1e-14, -3e-16, 8.1e-14]])


def admittance_tables(g, c, freq):
    tables = []
    for driven in range(3):
        y = g[:, driven] + 2j * np.pi * freq[:, None] * c[:, driven]
        current = -y                     # a source's current is the terminal's, reversed
        data = np.zeros((len(freq), 7))
        data[:, 0] = freq
        data[:, 1::2], data[:, 2::2] = current.real, current.imag
        tables.append(data)
    return tables


def test_admittance_recovers_matrices():
    freq = np.linspace(1e3, 1e4, 10)
    conductance, capacitance = bench.admittance(admittance_tables(G, C, freq))
    assert np.allclose(conductance, G, rtol=1e-9, atol=0)
    assert np.allclose(capacitance, C, rtol=1e-9, atol=0)
    assert conductance[1, 0] > 0             # gm: input up pulls current out of the output node


def test_admittance_frequencies_must_agree():
    tables = admittance_tables(G, C, np.linspace(1e3, 1e4, 10))
    tables[2][:, 0] *= 1.1
    with pytest.raises(ModelError):
        bench.admittance(tables)


# ------------------------------------------------------------------------------
# Mismatch figures
# ------------------------------------------------------------------------------

def copies(offsets, gms, step):
    offsets, gms = np.asarray(offsets), np.asarray(gms)
    return gms * offsets, gms * offsets - gms * step


def test_mismatch_figures_known_answer_both_orders():
    offsets = np.array([-1.0, 0.5, 2.0, -0.3, 0.0, 1.2, -2.2, 0.8]) * 1e-3
    gms = np.array([400, 410, 395, 420, 405, 390, 415, 398]) * 1e-9
    trip, gain = bench.mismatch_figures(*copies(offsets, gms, 2e-3), 2e-3)
    assert trip == pytest.approx(offsets.std(ddof=1), rel=1e-9)
    assert gain == pytest.approx((gms / gms.mean()).std(ddof=1), rel=1e-9)
    reverse = bench.mismatch_figures(*copies(offsets[::-1], gms[::-1], 2e-3), 2e-3)
    assert reverse == pytest.approx((trip, gain), rel=1e-12)


def test_mismatch_needs_positive_gm_and_enough_copies():
    at_trip, stepped = copies(np.zeros(8), np.full(8, 4e-7), 2e-3)
    with pytest.raises(ModelError):
        bench.mismatch_figures(stepped, at_trip, 2e-3)       # swapped runs give negative gm
    with pytest.raises(ModelError):
        bench.mismatch_figures(at_trip[:4], stepped[:4], 2e-3)


# ------------------------------------------------------------------------------
# Rail and vcm cross spectrum
# ------------------------------------------------------------------------------

def two_sources(freq):
    """Rail and vcm as mixes of two independent sources with known transfers."""
    s = 2j * np.pi * freq
    sources = [(2.0 / (1 + s / 300), 1.0 / (1 + s / 900), 1e-12 * (1 + 100 / freq)),
               (0.3 * np.ones_like(s), -0.7 / (1 + s / 5e3), 4e-14 * np.ones_like(freq))]
    return sources


def density(freq, sources, h=0.0):
    return sum(np.abs(rail - h * vcm) ** 2 * psd for rail, vcm, psd in sources)


def test_cross_spectrum_known_answer():
    freq = 10 ** np.linspace(0, 6, 121)
    sources = two_sources(freq)
    truth = sum(rail * np.conj(vcm) * psd for rail, vcm, psd in sources)
    rail_psd = sum(np.abs(rail) ** 2 * psd for rail, _, psd in sources)
    vcm_psd = sum(np.abs(vcm) ** 2 * psd for _, vcm, psd in sources)
    shifted = {}
    for corner in bench.ALLPASS_CORNERS:
        s = 2j * np.pi * freq / (2 * np.pi * corner)
        shifted[corner] = density(freq, sources, (1 - s) / (1 + s))
    cross = bench.cross_spectrum(freq, rail_psd, vcm_psd, density(freq, sources, 1.0), shifted)
    assert np.allclose(cross, truth, rtol=1e-6, atol=1e-6 * np.abs(truth).max())
    assert np.max(np.abs(truth.imag) / np.abs(truth)) > 0.5        # the phase matters here


def test_cross_spectrum_needs_all_pass_runs():
    freq = 10 ** np.linspace(0, 6, 121)
    flat = np.ones_like(freq)
    with pytest.raises(ModelError):
        bench.cross_spectrum(freq, flat, flat, flat, {})
    with pytest.raises(ModelError):
        bench.cross_spectrum(freq, flat, flat, flat, {1e3: flat})   # phase lost far from 1 kHz


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_table_reads_repeated_scale(tmp_path):
    path = tmp_path / "nmos.dat"
    path.write_text(" v-sweep i(vdn)\n 0 0\n 0.005 -1e-12\n 0 0\n 0.005 -2e-12\n")
    data = bench.table(path, 2)
    assert data.shape == (4, 2) and data[3, 1] == -2e-12


@pytest.mark.parametrize("text", [" v-sweep i(vdn)\n 0 0\n 0.005 x\n",
                                  " v-sweep i(vdn)\n 0 0\n 0.005\n",
                                  " v-sweep\n 0\n",
                                  " v-sweep i(vdn)\n 0 nan\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ModelError):
        bench.table(path, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelError):
        bench.table(tmp_path / "none.dat", 2)
