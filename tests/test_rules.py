# ------------------------------------------------------------------------------
# test_rules.py   known-answer tests of the layout rule scripts
# ------------------------------------------------------------------------------
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules"

LU_LINE   = re.compile(r"^LU\.b  N\+ \(([-\d.]+), ([-\d.]+)\) to \(([-\d.]+), ([-\d.]+)\) um  (.*)$")
WIDE_LINE = re.compile(r"^(\S+)\s+(\S+)\s+at \(([-\d.]+), ([-\d.]+)\) um  space ([\d.]+) um"
                       r"  limit ([\d.]+) um  run ([\d.]+) um$")


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    generator = load_module("make_rule_cases", ROOT / "tests" / "cases" / "make_rule_cases.py")
    return generator.write(tmp_path_factory.mktemp("rule_cases"))


def run(script, path, *options):
    result = subprocess.run([sys.executable, str(RULES / script), str(path), *options],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout.splitlines(), result.stderr


def lu_b(path, *options):
    code, lines, stderr = run("lu_b.py", path, *options)
    found = []
    for line in lines[:-1]:
        match = LU_LINE.match(line)
        assert match, f"unparsed line: {line}"
        box = tuple(float(v) for v in match.groups()[:4])
        tail = match.group(5)
        distance = re.match(r"farthest corner ([\d.]+) um from a tie$", tail)
        found.append((box, float(distance.group(1)) if distance else tail))
    if code in (0, 1):
        assert re.match(rf"^LU\.b  {len(found)} violations? in ", lines[-1]), lines[-1]
    return code, found


def wide(path, *options):
    code, lines, stderr = run("wide_space.py", path, *options)
    found = []
    for line in lines[:-2]:
        match = WIDE_LINE.match(line)
        assert match, f"unparsed line: {line}"
        rule, layer = match.group(1), match.group(2)
        x, y, space, limit, length = (float(v) for v in match.groups()[2:])
        found.append((rule, layer, x, y, space, length))
    if code in (0, 1):
        assert lines[-2].startswith("wide space  lines judged: ")
        assert re.match(rf"^wide space  {len(found)} violations? in ", lines[-1]), lines[-1]
    return code, found


# ------------------------------------------------------------------------------
# Layer numbers against the PDK
# ------------------------------------------------------------------------------

def test_layers_match_pdk():
    layers = load_module("rule_layers", RULES / "layers.py")

    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    properties = (tech / "sg13g2.lyp").read_text()
    sources = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)</source>", properties))
    for name, (layer, datatype) in layers.LAYERS.items():
        key = name if "." in name else f"{name}.drawing"
        assert sources[key] == f"{layer}/{datatype}", name

    mapped = {}
    for line in (tech / "sg13g2.map").read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[1].startswith("NET"):
            mapped[fields[0]] = (int(fields[2]), int(fields[3]))
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"):
        assert mapped[name] == layers.LAYERS[name], name


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def test_lu_b_far_part_and_place(cases):
    assert lu_b(cases / "lu_far_21.gds") == (1, [((20.0, 0.0, 21.0, 1.0), 21.0)])


def test_lu_b_near_passes(cases):
    assert lu_b(cases / "lu_near_19.gds") == (0, [])


def test_lu_b_diagonal_is_euclidean(cases):
    assert lu_b(cases / "lu_diagonal_far.gds") == (1, [((14.5, 14.5, 15.0, 15.0), 21.213)])
    assert lu_b(cases / "lu_diagonal_near.gds") == (0, [])


@pytest.mark.parametrize("name", ["lu_two_ties_near_first", "lu_two_ties_near_last"])
def test_lu_b_nearest_tie_in_either_order(cases, name):
    assert lu_b(cases / f"{name}.gds") == (1, [((0.0, 0.0, 1.0, 1.0), 21.5)])


@pytest.mark.parametrize("name, box", [
    ("lu_no_tie",                (3.0, 4.0, 5.0, 6.0)),
    ("lu_tie_in_nwell",          (5.0, 0.0, 6.0, 1.0)),
    ("lu_tie_under_pwell_block", (5.0, 0.0, 6.0, 1.0)),
])
def test_lu_b_without_substrate_tie(cases, name, box):
    assert lu_b(cases / f"{name}.gds") == (1, [(box, "no substrate tie in top")])


def test_lu_b_ignores_nwell_blocked_and_p_active(cases):
    assert lu_b(cases / "lu_ignored_far_shapes.gds") == (0, [])


def test_lu_b_place_in_top_coordinates(cases):
    assert lu_b(cases / "lu_placed.gds") == (1, [((120.0, 50.0, 121.0, 51.0), 21.0)])


def test_lu_b_nothing_to_judge_fails(cases):
    assert lu_b(cases / "lu_only_ntap.gds")[0] == 2


def test_lu_b_pmos_only_cell_without_n_plus_passes(cases):
    code, lines, _ = run("lu_b.py", cases / "lu_only_ntap.gds", "--pmos-only")
    assert code == 0
    assert lines == ["LU.b  0 violations in top (no N+ active outside NWell, nothing to judge)"]


def test_lu_b_pmos_only_still_judges_n_plus(cases):
    assert lu_b(cases / "lu_far_21.gds", "--pmos-only") == (1, [((20.0, 0.0, 21.0, 1.0), 21.0)])


# ------------------------------------------------------------------------------
# Space beside wide lines
# ------------------------------------------------------------------------------

def test_m1_e_known_violation(cases):
    assert wide(cases / "m1_e_fail.gds") == (1, [("M1.e", "Metal1", 7.5, 0.415, 0.21, 5.0)])


@pytest.mark.parametrize("name", ["m1_e_space_pass", "m1_e_narrow_pass", "m1_e_short_run",
                                  "m1_e_short_wide_part"])
def test_m1_e_near_misses_pass(cases, name):
    assert wide(cases / f"{name}.gds") == (0, [])


def test_m1_e_run_just_over_limit(cases):
    assert wide(cases / "m1_e_long_run.gds") == (1, [("M1.e", "Metal1", 5.55, 0.415, 0.21, 1.1)])


@pytest.mark.parametrize("name, spaces", [
    ("m1_e_sides_020_021", (0.21, 0.20)),
    ("m1_e_sides_021_020", (0.20, 0.21)),
])
def test_m1_e_both_sides(cases, name, spaces):
    below, above = spaces
    code, found = wide(cases / f"{name}.gds")
    assert code == 1
    assert found == [("M1.e", "Metal1", 7.5, round(-below / 2, 3), below, 5.0),
                     ("M1.e", "Metal1", 7.5, round(0.31 + above / 2, 3), above, 5.0)]


def test_m1_e_notch_in_wide_line(cases):
    assert wide(cases / "m1_e_notch.gds") == (1, [("M1.e", "Metal1", 12.4, 0.41, 0.2, 14.8)])


def test_m1_e_diagonal_lines(cases):
    code, found = wide(cases / "m1_e_diagonal.gds")
    assert code == 1
    [(rule, layer, x, y, space, length)] = found
    assert (rule, layer, x, y, space) == ("M1.e", "Metal1", 5.0, 5.65, 0.212)
    assert 10.0 < length < 14.2


def test_m1_e_place_in_top_coordinates(cases):
    assert wide(cases / "m1_e_rotated.gds") == (1, [("M1.e", "Metal1", 29.585, 47.5, 0.21, 5.0)])


def test_m1_f_known_violation(cases):
    assert wide(cases / "m1_f_fail.gds") == (1, [("M1.f", "Metal1", 10.5, 10.75, 0.5, 11.0)])


@pytest.mark.parametrize("name", ["m1_f_space_pass", "m1_f_short_run", "m1_f_narrow_pass"])
def test_m1_f_near_misses_pass(cases, name):
    assert wide(cases / f"{name}.gds") == (0, [])


@pytest.mark.parametrize("number", [2, 3, 4, 5])
def test_metal_n(cases, number):
    layer = f"Metal{number}"
    assert wide(cases / f"m{number}_e_fail.gds") == (1, [(f"M{number}.e", layer, 7.5, 0.515, 0.23, 5.0)])
    assert wide(cases / f"m{number}_e_space_pass.gds") == (0, [])
    assert wide(cases / f"m{number}_e_narrow_pass.gds") == (0, [])
    assert wide(cases / f"m{number}_f_fail.gds") == (1, [(f"M{number}.f", layer, 10.5, 10.75, 0.5, 11.0)])


def test_tm2_known_violation(cases):
    assert wide(cases / "tm2_fail.gds") == (1, [("TM2.bR", "TopMetal2", 40.0, 8.25, 4.5, 60.0)])


@pytest.mark.parametrize("name", ["tm2_space_pass", "tm2_short_run", "tm2_narrow_pass", "tm2_inductor"])
def test_tm2_near_misses_pass(cases, name):
    assert wide(cases / f"{name}.gds") == (0, [])


def test_wide_nothing_to_judge_fails(cases):
    assert wide(cases / "no_metal.gds")[0] == 2


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("script", ["lu_b.py", "wide_space.py"])
@pytest.mark.parametrize("name", ["missing", "empty", "text", "truncated"])
def test_bad_file_fails(cases, script, name):
    code, lines, stderr = run(script, cases / f"{name}.gds")
    assert code == 2
    assert "error" in stderr


@pytest.mark.parametrize("script", ["lu_b.py", "wide_space.py"])
def test_top_cell_choice(cases, script):
    assert run(script, cases / "two_tops.gds")[0] == 2
    assert run(script, cases / "m1_e_fail.gds", "--cell", "soubiq_core")[0] == 2
    assert run(script, cases / "two_tops.gds", "--cell", "first")[0] == 0
