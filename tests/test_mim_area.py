# ------------------------------------------------------------------------------
# test_mim_area.py   MIM area of the drawn macro
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import mim_area  # noqa: E402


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


def write_macro(root, mim=True):
    """build/gds/soubiq.gds: a 30 x 10 leaf placed twice, one turned, a 5 x 4 leaf once."""
    wide = gdstk.Cell("soubiq_wide")
    wide.add(gdstk.rectangle((0, 0), (30, 10), layer=36 if mim else 8, datatype=0))
    small = gdstk.Cell("soubiq_small")
    small.add(gdstk.rectangle((0, 0), (5, 4), layer=36 if mim else 8, datatype=0))
    top = gdstk.Cell("soubiq")
    top.add(gdstk.Reference(wide, (0, 0)), gdstk.Reference(wide, (100, 0), rotation=1.5707963),
            gdstk.Reference(small, (0, 50)))
    top.add(gdstk.rectangle((0, 0), (200, 200), layer=8, datatype=0))
    (root / "build" / "gds").mkdir(parents=True)
    library = gdstk.Library()
    library.add(top, wide, small)
    library.write_gds(str(root / "build" / "gds" / "soubiq.gds"))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_layout_counts_overlap_once_and_reads_children(tmp_path):
    path = tmp_path / "case.gds"
    write_gds(path)
    assert mim_area.layout_area(path, "top") == pytest.approx(550.0)
    assert mim_area.layout_area(path, "child") == pytest.approx(400.0)


def test_macro_counts_every_placed_leaf(tmp_path):
    write_macro(tmp_path)
    rows = mim_area.macro_area(tmp_path)
    assert rows == [("soubiq_small", pytest.approx(20.0)), ("soubiq_wide", pytest.approx(300.0)),
                    ("soubiq", pytest.approx(620.0))]


def test_command_prints_the_macro_total(tmp_path):
    write_macro(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "mim_area.py"),
                             "--root", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "mim_area_um2 = 620.0"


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


def test_macro_without_mim_fails(tmp_path):
    write_macro(tmp_path, mim=False)
    with pytest.raises(mim_area.MimError, match="no MIM"):
        mim_area.macro_area(tmp_path)


def test_missing_macro_fails_the_command(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "mim_area.py"),
                             "--root", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "mim_area_um2" not in result.stdout
