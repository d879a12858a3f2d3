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


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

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
