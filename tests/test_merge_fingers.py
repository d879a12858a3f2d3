# ------------------------------------------------------------------------------
# test_merge_fingers.py   merging of parallel extracted fingers
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
FINGER = "vss vreg vss vss sg13_lv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=10u pre_layout=0"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_pair_known_answer(tmp_path):
    out = tmp_path / "merged.spice"
    result = run(CASES / "merge_fingers_pair.spice", out, "--max-fingers", 2)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (CASES / "merge_fingers_pair_merged.spice").read_text()
    assert "6 fingers into 5 devices" in result.stdout


def test_swapped_finger_keeps_its_junctions():
    lines = ["X0 d g s b sg13_lv_pmos ad=1p as=5p pd=2u ps=6u w=1u l=1u",
             "X1 s g d b sg13_lv_pmos ad=5p as=1p pd=6u ps=2u w=1u l=1u"]
    for order in (lines, lines[::-1]):
        text, counts = merge_fingers.merge("\n".join(order))
        device = merge_fingers.parse_device(text.strip(), "merged")
        assert counts == (2, 1)
        assert device["nodes"] == ["d", "g", "s", "b"]
        assert device["junctions"] == pytest.approx({"ad": 2e-12, "as": 10e-12,
                                                     "pd": 4e-6, "ps": 12e-6})


def test_bank_of_2400_fingers():
    text = "\n".join([".subckt soubiq_dec vreg vss"]
                     + [f"X{k} {FINGER}" for k in range(2400)]
                     + ["Cw0 vreg vss 2.70241e-11", ".ends soubiq_dec"])
    merged, counts = merge_fingers.merge(text)
    assert counts == (2400, 24)
    devices = [line for line in merged.splitlines() if line.startswith("X")]
    assert len(devices) == 24
    for line in devices:
        device = merge_fingers.parse_device(line, "merged")
        assert device["ng"] == 100
        assert device["finger_w"] == pytest.approx(10e-6)
        assert device["junctions"]["ad"] == pytest.approx(190e-12)
        assert device["junctions"]["pd"] == pytest.approx(1038e-6)
        assert device["other"] == {"pre_layout": "0"}
    assert merged.splitlines()[-2:] == ["Cw0 vreg vss 2.70241e-11", ".ends soubiq_dec"]


def test_multi_finger_input_counts_its_fingers():
    text = "X0 d g s b sg13_lv_pmos w=20u l=1u ng=2\nX1 d g s b sg13_lv_pmos w=10u l=1u"
    merged, counts = merge_fingers.merge(text)
    device = merge_fingers.parse_device(merged.strip(), "merged")
    assert counts == (3, 1)
    assert device["ng"] == 3
    assert device["finger_w"] * device["ng"] == pytest.approx(30e-6)


def test_continuation_lines_are_joined():
    text = "X0 d g s b sg13_lv_pmos w=1u\n+ l=1u\nX1 d g s b sg13_lv_pmos w=1u l=1u"
    _, counts = merge_fingers.merge(text)
    assert counts == (2, 1)


def test_mim_and_rhigh_lines_are_kept():
    text = ("X0 d g s b sg13_lv_pmos w=1u l=1u\nX1 top bot cap_cmim l=8.44u w=8.44u\n"
            "X2 a b vdd rhigh w=0.5u l=527u\nX3 d g s b sg13_lv_pmos w=1u l=1u")
    merged, counts = merge_fingers.merge(text)
    assert counts == (2, 1)
    assert "X1 top bot cap_cmim l=8.44u w=8.44u" in merged.splitlines()
    assert "X2 a b vdd rhigh w=0.5u l=527u" in merged.splitlines()


HIERARCHY = """.subckt top a b
xcore a n core
xreg n b reg
.ends top
.subckt core a n
xunit a n inv
x1 a n m n sg13_lv_nmos w=1u l=1u
.ends core
.subckt inv in out
x2 in out n1 n1 sg13_lv_nmos w=1u l=1u
.ends inv
.subckt reg a b
x3 a b diode diode sg13_lv_nmos w=1u l=1u
.ends reg
"""


def test_flat_names_get_their_schematic_paths():
    cells = merge_fingers.subcircuits([HIERARCHY])
    assert cells["top"] == {"xcore": "core", "xreg": "reg"}
    assert cells["core"] == {"xunit": "inv"}
    netlist = (".subckt top a b\nX0 xcore_xunit_n1 xreg_diode xcore_k1_0 b sg13_lv_nmos w=1u l=1u\n"
               "C0 xreg_diode xcore_m 1e-15\nC1 a_12_34# xmisc_n 1e-15\n.ends top")
    renamed = merge_fingers.rename(netlist, cells).splitlines()
    assert renamed[1] == "X0 xcore.xunit.n1 xreg.diode xcore.k1_0 b sg13_lv_nmos w=1u l=1u"
    assert renamed[2] == "C0 xreg.diode xcore.m 1e-15"
    assert renamed[3] == "C1 a_12_34# xmisc_n 1e-15"


def test_names_option_renames_the_written_netlist(tmp_path):
    names = tmp_path / "cells.sp"
    names.write_text(HIERARCHY)
    source = tmp_path / "flat.spice"
    source.write_text(".subckt top a b\nX0 xreg_diode a b b sg13_lv_nmos w=1u l=1u\n"
                      "X1 xreg_diode a b b sg13_lv_nmos w=1u l=1u\n.ends top\n")
    out = tmp_path / "merged.spice"
    result = run(source, out, "--names", names)
    assert result.returncode == 0, result.stderr
    assert "X0 b a xreg.diode b sg13_lv_nmos w=2u l=1u ng=2" in out.read_text()


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_names_without_the_netlists_cell_fails():
    cells = merge_fingers.subcircuits([HIERARCHY])
    with pytest.raises(merge_fingers.MergeError, match="no .subckt other"):
        merge_fingers.rename(".subckt other a\nC0 a 0 1e-15\n.ends other", cells)


def test_missing_names_file_fails(tmp_path):
    out = tmp_path / "merged.spice"
    result = run(CASES / "merge_fingers_pair.spice", out, "--names", tmp_path / "absent.sp")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not out.exists()


def test_garbled_number_fails(tmp_path):
    out = tmp_path / "merged.spice"
    result = run(CASES / "merge_fingers_garbled.spice", out)
    assert result.returncode != 0
    assert "line 4" in result.stderr and "1O.u" in result.stderr
    assert not out.exists()


def test_missing_file_fails(tmp_path):
    out = tmp_path / "merged.spice"
    result = run(tmp_path / "absent.spice", out)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("line", [
    "X0 d g s sg13_lv_pmos w=1u l=1u",
    "X0 d g s b sg13_lv_pmos w=1u",
    "X0 d g s b sg13_lv_pmos w=1u l=1u m=2",
    "X0 d g s b sg13_lv_pmos w=1u l=1u ng=1.5",
    "X0 d g s b sg13_lv_pmos w=1u l=1u ad",
    "X0 a b rppd w=1u l=1u",
    "M0 d g s b sg13_lv_pmos w=1u w=2u l=1u",
])
def test_unparsed_device_line_fails(line):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(line)


def test_netlist_without_devices_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(".subckt empty a b\nCw0 a b 1e-15\n.ends empty\n")
