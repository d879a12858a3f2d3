# ------------------------------------------------------------------------------
# test_views.py   port-only Verilog view of the macro
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "views" / "soubiq.sv"
TOP = ROOT / "cells" / "soubiq.sp"


def run(tool, *args):
    path = shutil.which(tool)
    assert path, f"{tool} is not on PATH"
    return subprocess.run([path, *map(str, args)], capture_output=True, text=True, cwd=ROOT)


def complaints(result):
    text = result.stdout + result.stderr
    return [line for line in text.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)]


def view_ports(text):
    header = re.search(r"module\s+soubiq\s*\((.*?)\);", text, re.DOTALL)
    assert header, "no module soubiq"
    return re.findall(r"(input|output|inout)\s+wire\s+(\w+)", header.group(1))


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

def test_icarus_reads_the_view(tmp_path):
    result = run("iverilog", "-g2012", "-o", tmp_path / "soubiq.vvp", VIEW)
    assert result.returncode == 0 and not complaints(result), result.stdout + result.stderr


def test_verilator_lint_is_clean():
    result = run("verilator", "--lint-only", VIEW)
    assert result.returncode == 0 and not complaints(result), result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

def test_ports_follow_the_top_level_subcircuit():
    line = next(line for line in TOP.read_text().splitlines() if line.startswith(".subckt soubiq "))
    assert [name for _, name in view_ports(VIEW.read_text())] == line.split()[2:]


def test_directions():
    directions = dict((name, direction) for direction, name in view_ports(VIEW.read_text()))
    assert directions["vdd"] == directions["vss"] == "inout"
    assert directions["vcm"] == directions["vout"] == "output"
    assert {name for name, direction in directions.items() if direction == "input"} == {
        "ictl", "en", "trim4", "trim3", "trim2", "trim1", "trim0",
        "vin1", "vin2a", "vin2b", "vin3"}


@pytest.mark.parametrize("broken", ["module soubiq (input wire a,\nendmodule\n",
                                    "module soubiq (input wire a, input wire a);\nendmodule\n"])
def test_a_broken_view_is_refused(tmp_path, broken):
    path = tmp_path / "broken.sv"
    path.write_text(broken)
    icarus = run("iverilog", "-g2012", "-o", tmp_path / "broken.vvp", path)
    lint = run("verilator", "--lint-only", path)
    assert icarus.returncode != 0 or complaints(icarus)
    assert lint.returncode != 0 or complaints(lint)
