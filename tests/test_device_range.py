# ------------------------------------------------------------------------------
# test_device_range.py   every cell inside the kit's fitted MOS range
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import device_range  # noqa: E402

CELLS = sorted((ROOT / "cells").glob("*.sp"))
CASE = ROOT / "tests" / "cases" / "device_out_of_range.sp"


@pytest.mark.parametrize("cell", CELLS, ids=[path.stem for path in CELLS])
def test_cell_devices_inside_range(cell):
    assert device_range.outside(cell.read_text()) == []


def test_cells_are_found():
    assert {path.stem for path in CELLS} >= {"soubiq_inv", "soubiq_core", "soubiq_reg",
                                             "soubiq_start", "soubiq_buf"}


def test_case_finds_the_one_long_device():
    messages = device_range.outside(CASE.read_text())
    assert len(messages) == 1
    assert "xlong" in messages[0] and "L = 40 um" in messages[0]


def test_case_reads_every_device():
    names = [device[1] for device in device_range.devices(CASE.read_text())]
    assert names == ["xlong", "xs1", "xs2", "xshort", "xwide", "xsw"]


@pytest.mark.parametrize("line, word", [
    ("x1 d g s b sg13_lv_nmos w=20u l=1u ng=1", "W = 20 um"),
    ("x1 d g s b sg13_lv_pmos w=1u l=0.1u", "L = 0.1 um"),
    ("x1 d g s b sg13_hv_nmos w=0.3u l=0.3u", "L = 0.3 um"),
    ("x1 d g s b sg13_hv_nmos w=0.2u l=1u", "W = 0.2 um"),
    ("x1 d g s b sg13_lv_nmos w=10.5u l=10.5u", "L = 10.5 um"),
])
def test_each_bound_is_enforced(line, word):
    messages = device_range.outside(line)
    assert messages and word in messages[0]


def test_fingers_divide_the_width():
    assert device_range.outside("x1 d g s b sg13_lv_pmos w=1000u l=10u ng=100") == []
    assert device_range.outside("x1 d g s b sg13_lv_pmos w=1000u l=10u ng=20") != []


def test_continuation_lines_are_joined():
    text = "x1 d g s b sg13_lv_nmos w=0.5u\n+ l=40u ng=1\n"
    assert len(device_range.outside(text)) == 1


@pytest.mark.parametrize("text", [
    "x1 d g s b sg13_lv_nmos w=0.5u",
    "x1 d g s b sg13_lv_nmos w=0.5u l=ten",
    "x1 d g s b sg13_lv_nmos w=0.5u l={lunit}",
    "x1 d g s b sg13_lv_nmos w=0.5u l=1u ng=0",
])
def test_garbled_device_fails(text):
    with pytest.raises(device_range.RangeError):
        device_range.outside(text)


def test_command_fails_on_the_case_and_a_missing_file(tmp_path):
    for path in (CASE, tmp_path / "missing.sp"):
        result = subprocess.run([sys.executable, str(ROOT / "scripts" / "device_range.py"), str(path)],
                                capture_output=True, text=True)
        assert result.returncode != 0
