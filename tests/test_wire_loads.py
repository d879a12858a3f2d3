# ------------------------------------------------------------------------------
# test_wire_loads.py   top-level wire capacitance from extractions
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import wire_loads  # noqa: E402

SCRIPT = ROOT / "scripts" / "wire_loads.py"

TOP = """* two leaves joined on n, the second one twice through two ports
.subckt soubiq a b vss
xone a n vss leaf_one
xtwo n n b vss leaf_two
cw_n n vss 25f
.ends
"""
MACRO = """* macro, extracted
.subckt soubiq a b vss
X0 n a vss vss sg13_lv_nmos w=1u l=1u
C0 n vss 9f
C1 n a 2.5e-15
C2 a vss 7f
.ends
"""
ONE = ".subckt leaf_one p q vss\nC0 q vss 3f\nC1 p q 1f\n.ends\n"
TWO = ".subckt leaf_two x y z vss\nC0 x vss 1.5f\nC1 y vss\n+ 1f\n.ends\n"


def write(tmp_path, macro=MACRO, one=ONE, two=TWO):
    paths = {}
    for name, text in (("macro", macro), ("top", TOP), ("one", one), ("two", two)):
        paths[name] = tmp_path / f"{name}.spice"
        paths[name].write_text(text)
    return paths


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_wiring_is_the_macro_less_every_leaf_port(tmp_path):
    paths = write(tmp_path)
    loads = wire_loads.wire_loads(paths["macro"], paths["top"], [paths["one"], paths["two"]], ["n"])
    total, inner, wiring = loads["n"]
    assert total == pytest.approx(11.5e-15)
    assert inner == pytest.approx(6.5e-15)
    assert wiring == pytest.approx(5.0e-15)


def test_command_prints_femtofarads(tmp_path):
    paths = write(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), paths["macro"], paths["top"],
                             paths["one"], paths["two"], "--nets", "n", "a"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: [float(v) for v in line.split()[1:]] for line in result.stdout.splitlines()[1:]}
    assert rows["n"] == pytest.approx([11.5, 6.5, 5.0])
    assert rows["a"] == pytest.approx([9.5, 1.0, 8.5])


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_leaf_netlist_fails(tmp_path):
    paths = write(tmp_path)
    with pytest.raises(wire_loads.WireError, match="no extracted netlist for leaf_two"):
        wire_loads.wire_loads(paths["macro"], paths["top"], [paths["one"]], ["n"])


def test_missing_file_fails(tmp_path):
    paths = write(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), tmp_path / "absent.spice", paths["top"],
                             paths["one"], paths["two"]], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_value_fails(tmp_path):
    paths = write(tmp_path, macro=MACRO.replace("9f", "9x"))
    with pytest.raises(wire_loads.WireError, match="not a capacitance"):
        wire_loads.wire_loads(paths["macro"], paths["top"], [paths["one"], paths["two"]], ["n"])


def test_net_missing_from_the_macro_fails(tmp_path):
    paths = write(tmp_path)
    with pytest.raises(wire_loads.WireError, match="no capacitance on net vo"):
        wire_loads.wire_loads(paths["macro"], paths["top"], [paths["one"], paths["two"]], ["vo"])


def test_leaves_above_the_macro_fail(tmp_path):
    paths = write(tmp_path, one=ONE.replace("3f", "30f"))
    with pytest.raises(wire_loads.WireError, match="the leaves hold more"):
        wire_loads.wire_loads(paths["macro"], paths["top"], [paths["one"], paths["two"]], ["n"])


def test_port_count_mismatch_fails(tmp_path):
    paths = write(tmp_path, two=TWO.replace("x y z vss", "x y vss"))
    with pytest.raises(wire_loads.WireError, match="ports"):
        wire_loads.wire_loads(paths["macro"], paths["top"], [paths["one"], paths["two"]], ["n"])
