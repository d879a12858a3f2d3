# ------------------------------------------------------------------------------
# test_datasheet_table.py   datasheet specification table
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet_table.py"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table as ds  # noqa: E402
from datasheet_table import TableError  # noqa: E402

SPECS = [
    {"name": "f0", "figure": "ac.f0_hz", "min": 5192, "max": 7788, "unit": "Hz"},
    {"name": "q", "figure": "ac.q", "min": 0.8, "max": 1.25, "samples": 30},
    {"name": "power", "figure": "power.power_uw", "max": 0.8, "unit": "uW", "corners": ["typ"]},
    {"name": "psrr_100k", "figure": "psrr.psrr_100k_db", "min": 50, "unit": "dB", "stretch": True},
    {"name": "model_f0", "figure": "model.f0_error_pct", "max": 5, "unit": "%"},
]
HEADER = "row,where,value,unit,netlist\n"


def write(path, records):
    path.write_text(HEADER + "".join(f"{row},{where},{value},,schematic\n"
                                     for row, where, value in records))
    return path


def f0_records(typ=6482.45, slow=5938.34, fast=7021.55):
    return [("f0", "typ", typ), ("f0", "slow_cold", slow), ("f0", "fast_hot", fast)]


def line_of(lines, name, condition="-"):
    matches = [line for line in lines if line[0] == name and line[1] == condition]
    assert len(matches) == 1
    return dict(zip(ds.COLUMNS, matches[0]))


# ------------------------------------------------------------------------------
# Least, typical and greatest
# ------------------------------------------------------------------------------

def test_known_spread(tmp_path):
    table = ds.read_values(write(tmp_path / "values.csv", f0_records()))
    lines, missing = ds.table_rows(SPECS[:1], table, "extracted", "run A")
    line = line_of(lines, "f0")
    assert (line["Min"], line["Typ"], line["Max"]) == ("5938", "6482", "7022")
    assert line["Limit"] == "5192 to 7788" and line["Unit"] == "Hz"
    assert line["Source"] == "extracted core" and line["Run"] == "run A"
    assert missing == []


@pytest.mark.parametrize("slow, fast", [(5938.34, 7021.55), (7021.55, 5938.34)])
def test_spread_in_both_orders(tmp_path, slow, fast):
    records = f0_records(slow=slow, fast=fast)
    for order in (records, records[::-1]):
        table = ds.read_values(write(tmp_path / "values.csv", order))
        line = line_of(ds.table_rows(SPECS[:1], table, "schematic", "run")[0], "f0")
        assert (line["Min"], line["Typ"], line["Max"]) == ("5938", "6482", "7022")
        assert line["Source"] == "schematic"


def test_samples_give_typical_mean_and_overall_ends(tmp_path):
    records = [("q", "typ sample 1", 0.96), ("q", "typ sample 2", 1.02),
               ("q", "slow_cold sample 1", 1.10), ("q", "slow_cold sample 2", 0.90),
               ("q", "fast_hot sample 1", 0.85), ("q", "fast_hot sample 2", 1.20)]
    table = ds.read_values(write(tmp_path / "values.csv", records))
    line = line_of(ds.table_rows(SPECS[1:2], table, "extracted", "run")[0], "q", "mismatch")
    assert (line["Min"], line["Typ"], line["Max"]) == ("0.85", "0.99", "1.2")


def test_typical_only_row_and_stretch(tmp_path):
    records = [("power", "typ", 0.4639), ("psrr_100k", "typ", 64.7),
               ("psrr_100k", "slow_cold", 60.57), ("psrr_100k", "fast_hot", 65.35)]
    table = ds.read_values(write(tmp_path / "values.csv", records))
    lines, missing = ds.table_rows(SPECS[2:4], table, "extracted", "run")
    assert line_of(lines, "power")["Max"] == "0.4639"
    line = line_of(lines, "psrr_100k (stretch)")
    assert (line["Min"], line["Max"], line["Limit"]) == ("60.57", "65.35", ">= 50")
    assert missing == []


def test_model_row_without_figure_points_to_its_section(tmp_path):
    table = ds.read_values(write(tmp_path / "values.csv", f0_records()))
    lines, missing = ds.table_rows(SPECS, table, "extracted", "run")
    assert line_of(lines, "model_f0")["Source"] == ds.MODEL_PENDING
    assert set(missing) == {"q", "power", "psrr_100k"}


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        ds.read_values(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    "row,where,value\nf0,typ,6482.45\n",
    HEADER + "f0,typ,6482.45,Hz\n",
    HEADER + "f0,typ,64x2,Hz,schematic\n",
    HEADER + "f0,typ,nan,Hz,schematic\n",
    HEADER + "f0,nokit,6482.45,Hz,schematic\n",
    HEADER + "f0,typ,6482.45,Hz,drawn\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(TableError):
        ds.read_values(path)


def test_row_short_of_a_corner_fails_unless_partial(tmp_path):
    path = write(tmp_path / "values.csv", f0_records()[:2])
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "f0"\nfigure = "ac.f0_hz"\nmin = 5192\nmax = 7788\n')
    command = [sys.executable, str(SCRIPT), str(path), "--run", "run", "--core", "extracted",
               "--config", str(limits)]
    failed = subprocess.run(command, capture_output=True, text=True)
    assert failed.returncode != 0 and failed.stdout == ""

    partial = subprocess.run(command + ["--partial"], capture_output=True, text=True)
    assert partial.returncode == 0
    assert "     - not run" in partial.stdout and "     - 6482" in partial.stdout


def test_whole_table_renders_as_list_table(tmp_path):
    records = f0_records() + [("q", f"{corner} sample 1", 1.0) for corner in ds.CORNERS]
    records += [("power", "typ", 0.46), ("psrr_100k", "typ", 64.7),
                ("psrr_100k", "slow_cold", 60.6), ("psrr_100k", "fast_hot", 65.4)]
    table = ds.read_values(write(tmp_path / "values.csv", records))
    lines, missing = ds.table_rows(SPECS, table, "extracted", "run")
    text = ds.render(lines)
    assert missing == []
    assert text.startswith(".. list-table::\n   :header-rows: 1\n\n   * - Row\n")
    assert text.count("   * - ") == 1 + 5


def test_row_without_the_typical_corner_has_no_typical_value(tmp_path):
    spec = {"name": "idd_off_extremes", "figure": "off.idd_off_na", "max": 20, "unit": "nA",
            "corners": ["slow_cold", "fast_hot"]}
    records = [("idd_off_extremes", "slow_cold", 0.019), ("idd_off_extremes", "fast_hot", 1.15)]
    table = ds.read_values(write(tmp_path / "values.csv", records))
    lines, missing = ds.table_rows([spec], table, "extracted", "run A")
    line = line_of(lines, "idd_off_extremes")
    assert missing == []
    assert (line["Min"], line["Typ"], line["Max"]) == ("0.019", "-", "1.15")


def test_drawn_leaves_and_area_sources(tmp_path):
    path = write(tmp_path / "values.csv", f0_records())
    with path.open("a") as values:
        values.writelines(f"mim_area,{corner},66797.4,,configured\n" for corner in ds.CORNERS)
    specs = SPECS[:1] + [{"name": "mim_area", "figure": "mim_area.mim_area_um2", "max": 87400}]
    table = ds.read_values(path)
    lines, missing = ds.table_rows(specs, table, "macro", "run B")
    assert line_of(lines, "f0")["Source"] == "extracted leaves, drawn wire loads"
    assert line_of(lines, "mim_area")["Source"] == "drawn macro"
    assert missing == []
