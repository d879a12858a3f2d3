# ------------------------------------------------------------------------------
# test_crossings.py   crossing configuration, worst cases and tables
# ------------------------------------------------------------------------------
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402
from crossings import CrossingsError  # noqa: E402

NAMES = ["ss_wcs_0c_1v08", "ff_wcs_0c_1v32", "fs_typ_0c_1v08"]
BENCHES = ["ac", "loop"]
SPECS = [
    {"name": "f0", "figure": "ac.f0_hz", "min": 5192, "max": 7788, "unit": "Hz"},
    {"name": "loop_pm", "figure": "loop.pm_deg", "min": 45, "unit": "deg"},
    {"name": "startup", "figure": "startup.settle_us", "max": 5000, "unit": "us"},
]


def locked_part(**params):
    corners = [
        {"name": "typ", "process": "tt", "vdd": 1.20, "temp": 27},
        {"name": "slow_cold", "process": "ss", "vdd": 1.08, "temp": 0,
         "res": "wcs", "cap": "wcs", "hbt": "wcs"},
        {"name": "fast_hot", "process": "ff", "vdd": 1.32, "temp": 70,
         "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    ]
    for corner in corners:
        if params:
            corner["params"] = dict(params)
    return {"kind": "models", "kit": "ihp-sg13g2",
            "models": {"no_liberty": "no timing arcs"},
            "corner": corners, "spec": SPECS[:2]}


def own_part():
    return {
        "include": "signoff/soubiq.limits.toml",
        "library": {"cells": ["soubiq_core", "soubiq_reg"], "schematic": "cells/{cell}.sp",
                    "layout": "build/gds/{cell}.gds"},
        "cell": [{"name": "soubiq_reg", "layout": ""}],
        "spice": {"options": "method=gear reltol=1e-4"},
        "bench": [{"name": "ac", "deck": "benches/ac.sp", "post": "python3 -m measure ac"}],
        "spec": [SPECS[2]],
    }


def log_runs(name="crossings_sim.log"):
    return crossings.read_log((CASES / name).read_text(), BENCHES, NAMES)


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def test_config_has_sixty_named_crossings():
    text = crossings.config_text(own_part(), [locked_part()])
    config = tomllib.loads(text)
    names = [corner["name"] for corner in config["corner"]]
    assert len(names) == 60 == len(set(names))

    corner = config["corner"][names.index("ss_wcs_70c_1v08")]
    assert corner == {"name": "ss_wcs_70c_1v08", "process": "ss", "vdd": 1.08, "temp": 70,
                      "res": "wcs", "cap": "wcs", "hbt": "wcs"}
    corner = config["corner"][names.index("fs_typ_0c_1v32")]
    assert corner == {"name": "fs_typ_0c_1v32", "process": "fs", "vdd": 1.32, "temp": 0}


def test_config_copies_implementation_and_leaves_limits_out():
    config = tomllib.loads(crossings.config_text(own_part(), [locked_part()]))
    assert config["kind"] == "models" and config["kit"] == "ihp-sg13g2"
    assert config["models"] == {"no_liberty": "no timing arcs"}
    assert config["library"]["layout"] == "build/gds/{cell}.gds"
    assert config["cell"] == [{"name": "soubiq_reg", "layout": ""}]
    assert config["bench"][0]["post"] == "python3 -m measure ac"
    assert "include" not in config
    assert "spec" not in config


def test_shared_corner_param_is_copied():
    config = tomllib.loads(crossings.config_text(own_part(), [locked_part(vddio=3.0)]))
    assert all(corner["params"] == {"vddio": 3.0} for corner in config["corner"])


def test_corner_param_that_differs_fails():
    locked = locked_part(vddio=3.0)
    locked["corner"][1]["params"]["vddio"] = 2.7
    with pytest.raises(CrossingsError):
        crossings.config_text(own_part(), [locked])


def test_config_of_another_kind_fails():
    locked = locked_part()
    locked["kind"] = "analog"
    with pytest.raises(CrossingsError):
        crossings.config_text(own_part(), [locked])


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

def test_margin_known_answer():
    assert crossings.margin(44.2, 45, None) == pytest.approx(-0.8)
    assert crossings.margin(5300.0, 5192, 7788) == pytest.approx(108.0)
    assert crossings.margin(5200.0, None, 5000) == pytest.approx(-200.0)


@pytest.mark.parametrize("first, second", [(44.2, 58.3), (58.3, 44.2)])
def test_worst_against_min_in_both_orders(first, second):
    values = {"ff_wcs_0c_1v32": first, "ss_typ_70c_1v08": second}
    name, value = crossings.worst(values, 45, None)
    assert value == 44.2
    assert values[name] == 44.2


@pytest.mark.parametrize("first, second", [(3134.1, 5212.0), (5212.0, 3134.1)])
def test_worst_against_max_in_both_orders(first, second):
    values = {"ss_wcs_0c_1v08": first, "ff_bcs_70c_1v32": second}
    name, value = crossings.worst(values, None, 5000)
    assert value == 5212.0
    assert values[name] == 5212.0


@pytest.mark.parametrize("first, second", [(5300.0, 7700.0), (7700.0, 5300.0)])
def test_worst_of_a_window_is_nearest_its_edge(first, second):
    values = {"ss_wcs_0c_1v08": first, "ff_bcs_70c_1v32": second}
    _, value = crossings.worst(values, 5192, 7788)
    assert value == 7700.0


def test_nan_is_the_worst():
    _, value = crossings.worst({"a": 50.0, "b": float("nan")}, 45, None)
    assert value != value


# ------------------------------------------------------------------------------
# Sweep log
# ------------------------------------------------------------------------------

def test_log_figures_and_netlist():
    runs, netlist = log_runs()
    assert runs["ff_wcs_0c_1v32"]["loop"]["figures"]["pm_deg"] == 44.2
    assert runs["fs_typ_0c_1v08"]["ac"]["figures"]["f0_hz"] == 6612.8
    assert netlist.startswith("Schematic of soubiq_core")


def test_failed_run_is_reported_with_its_error():
    runs, _ = log_runs()
    lines = crossings.judge(runs, BENCHES, SPECS)
    rows = crossings.crossing_rows(runs, BENCHES, [
        {"name": name, "process": name[:2], "vdd": 1.2, "temp": 27} for name in NAMES], lines)

    failed = rows[0]
    assert failed["crossing"] == "ss_wcs_0c_1v08"
    assert failed["status"] == "failed"
    assert failed["loop.pm_deg"] == "failed"
    assert "positive feedback" in failed["failures"]
    assert "; see" not in failed["failures"]

    loop_pm = next(line for line in lines if line["row"] == "loop_pm")
    assert loop_pm["worst"] == 44.2 and loop_pm["where"] == "ff_wcs_0c_1v32"
    assert "failed at ss_wcs_0c_1v08" in loop_pm["status"]
    assert "limit missed at ff_wcs_0c_1v32" in loop_pm["status"]
    assert rows[1]["misses"] == "loop_pm"


def test_run_absent_from_log_is_not_a_blank():
    runs, _ = crossings.read_log((CASES / "crossings_sim.log").read_text(), BENCHES,
                                 NAMES + ["tt_typ_0c_1v08"])
    assert runs["tt_typ_0c_1v08"]["ac"]["lost"] == "not in log"


def test_garbled_log_fails():
    with pytest.raises(CrossingsError):
        log_runs("crossings_garbled.log")


def test_unfinished_log_fails():
    text = (CASES / "crossings_sim.log").read_text().splitlines()
    with pytest.raises(CrossingsError):
        crossings.read_log("\n".join(text[:-1]), BENCHES, NAMES)


def test_empty_log_fails():
    with pytest.raises(CrossingsError):
        crossings.read_log("", BENCHES, NAMES)


def test_missing_log_fails(tmp_path):
    (tmp_path / "crossings.toml").write_text(
        crossings.config_text(own_part(), [locked_part()]))
    with pytest.raises(CrossingsError):
        crossings.tables(tmp_path)
    assert not (tmp_path / "table.md").exists()


def test_tables_from_a_log(tmp_path):
    (tmp_path / "crossings.toml").write_text(
        crossings.config_text(own_part(), [locked_part()]))
    shutil.copy(CASES / "crossings_sim.log", tmp_path / "sim.log")
    assert crossings.tables(tmp_path) is False
    text = (tmp_path / "table.md").read_text()
    assert "| ff_wcs_0c_1v32 | 6057.6 | 0.97581 | 44.2 |" in text
    assert "positive feedback" in text
    assert (tmp_path / "table.csv").read_text().count("\n") == 61


def test_cells_left_out_of_the_schematic_list_are_extracted():
    words = crossings.netlist_words("Schematic of soubiq_reg, soubiq_buf",
                                    ["soubiq_core", "soubiq_reg", "soubiq_buf"])
    assert words == "Schematic of soubiq_reg, soubiq_buf; extracted layout of soubiq_core"


def test_stretch_miss_is_listed_and_gates_nothing():
    runs, _ = log_runs()
    stretch = [{"name": "q_tight", "figure": "ac.q", "min": 0.98, "stretch": True}]
    lines = crossings.judge(runs, BENCHES, stretch)
    rows = crossings.crossing_rows(runs, BENCHES, [
        {"name": name, "process": name[:2], "vdd": 1.2, "temp": 27} for name in NAMES], lines)
    assert rows[1]["misses"] == "q_tight (stretch)"
    assert rows[1]["status"] == "ok"


def test_figure_missing_from_a_finished_run_is_not_ok():
    runs, _ = log_runs()
    del runs["fs_typ_0c_1v08"]["ac"]["figures"]["q"]
    spec = [{"name": "q", "figure": "ac.q", "min": 0.8, "max": 1.25}]
    lines = crossings.judge(runs, BENCHES, spec)
    rows = crossings.crossing_rows(runs, BENCHES, [
        {"name": name, "process": name[:2], "vdd": 1.2, "temp": 27} for name in NAMES], lines)
    assert rows[2]["ac.q"] == "missing"
    assert rows[2]["status"] == "no figure for q"
    assert "missing at fs_typ_0c_1v08" in lines[0]["status"]
