# ------------------------------------------------------------------------------
# test_mim_area.py   MIM area of layouts and schematics
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import mim_area  # noqa: E402

CASE = ROOT / "tests" / "cases" / "mim_schematic.sp"


def write_gds(path):
    """Top cell with two MIM squares overlapping by half and a 20 x 20 child."""
    child = gdstk.Cell("child")
    child.add(gdstk.rectangle((0, 0), (20, 20), layer=36, datatype=0))
    top = gdstk.Cell("top")
    top.add(gdstk.rectangle((0, 0), (10, 10), layer=36, datatype=0))
    top.add(gdstk.rectangle((5, 0), (15, 10), layer=36, datatype=0))
    top.add(gdstk.rectangle((0, 0), (100, 100), layer=8, datatype=0))
    top.add(gdstk.Reference(child, (50, 50)))
    library = gdstk.Library()
    library.add(top, child)
    library.write_gds(str(path))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_layout_counts_overlap_once_and_reads_children(tmp_path):
    path = tmp_path / "case.gds"
    write_gds(path)
    assert mim_area.layout_area(path, "top") == pytest.approx(550.0)
    assert mim_area.layout_area(path, "child") == pytest.approx(400.0)


def test_schematic_sums_cap_cmim_only():
    assert mim_area.schematic_area(CASE) == pytest.approx(225.0)


def test_macro_takes_drawn_leaves_from_layout(tmp_path, monkeypatch):
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "plain.sp").write_text(CASE.read_text())
    monkeypatch.setattr(mim_area, "LEAVES", {"drawn": True, "plain": False})

    child = gdstk.Cell("drawn")
    child.add(gdstk.rectangle((0, 0), (30, 10), layer=36, datatype=0))
    library = gdstk.Library()
    library.add(child)
    library.write_gds(str(tmp_path / "build" / "gds" / "drawn.gds"))

    rows = mim_area.macro_area(tmp_path)
    assert rows == [("drawn", "layout", pytest.approx(300.0)),
                    ("plain", "schematic", pytest.approx(225.0))]


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(mim_area.MimError, match="no such file"):
        mim_area.layout_area(tmp_path / "none.gds", "top")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file at all" * 10)
    with pytest.raises(mim_area.MimError):
        mim_area.layout_area(path, "top")


def test_gds_without_the_cell_fails(tmp_path):
    path = tmp_path / "case.gds"
    write_gds(path)
    with pytest.raises(mim_area.MimError, match="no cell soubiq_reg"):
        mim_area.layout_area(path, "soubiq_reg")


def test_cap_without_length_fails(tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text("xc1 a b cap_cmim w=10u\n")
    with pytest.raises(mim_area.MimError, match="without w and l"):
        mim_area.schematic_area(path)


def test_garbled_size_fails(tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text("xc1 a b cap_cmim w=ten l=10u\n")
    with pytest.raises(mim_area.MimError):
        mim_area.schematic_area(path)


def test_missing_drawn_leaf_fails_the_command(tmp_path):
    (tmp_path / "cells").mkdir()
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "mim_area.py"),
                             "--root", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "mim_area_um2" not in result.stdout
