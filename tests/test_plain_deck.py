# ------------------------------------------------------------------------------
# test_plain_deck.py   working state of a deck without nodesets
# ------------------------------------------------------------------------------
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import kit  # noqa: E402

CELLS = ["soubiq_core", "soubiq_reg", "soubiq_start", "soubiq_dec", "soubiq_buf", "soubiq"]
POINT = ["vrep", "vreg", "vcm", "gate", "vout"]

# VREG at each corner on the schematic leaves (ac bench)
RAIL = {"typ": 0.617, "slow_cold": 0.733, "fast_hot": 0.480}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# An integrator's deck: the kit's models, the cells, the bench's control
# current and drivers, and nothing that steers the operating point.
def plain_deck(corner):
    includes = [f".include {ROOT / 'cells' / (cell + '.sp')}" for cell in CELLS]
    includes += [f".include {ROOT / 'benches' / 'lib' / name}" for name in ("sources.sp", "fixture.sp")]
    return "\n".join([
        "SOUBIQ band-pass from a plain deck",
        kit.header(corner).rstrip(),
        *includes,
        "vdd    vdd  0 {vdd}",
        "vs1    s1   0 0",
        "vs2a   s2a  0 dc 0 ac 1",
        "vs2b   s2b  0 0",
        "vs3    s3   0 0",
        "xbench vdd vdd s1 s2a s2b s3 vcm vout ictl bench_fixture",
        ".control",
        "op",
        "echo \"vrep = $&v(ictl)\"",
        "echo \"vreg = $&v(xbench.xdut.vreg)\"",
        "echo \"vcm = $&v(vcm)\"",
        "echo \"gate = $&v(xbench.xdut.gate)\"",
        "echo \"vout = $&v(vout)\"",
        "ac dec 200 2k 20k",
        "let gain = mag(v(vout))",
        "let slope = deriv(gain)",
        "meas ac peak max gain",
        "meas ac f0 when slope=0 fall=1",
        "echo \"peak = $&peak\"",
        "echo \"f0 = $&f0\"",
        ".endc",
        ".end",
    ]) + "\n"


def figures(log):
    found = {}
    for name in POINT + ["peak", "f0"]:
        match = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
        if not match:
            raise AssertionError(f"the deck printed no {name}")
        found[name] = float(match.group(1))
    return found


# ------------------------------------------------------------------------------
# Working state at the three corners
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["typ", "slow_cold", "fast_hot"])
def test_plain_deck_reaches_the_working_state(corner, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    log = kit.run(plain_deck(corner), tmp_path)

    # ngspice's last fallback is a short transient from zero, which stops in
    # the dead state and reports success
    assert "Transient op started" not in log, "the operating point came from the transient fallback"

    point = figures(log)
    assert abs(point["vreg"] - point["vrep"]) < 2e-3, point
    assert abs(point["vreg"] - RAIL[corner]) < 0.1, point
    assert point["vcm"] > 0.1, point
    assert kit.CORNERS[corner]["vdd"] - point["gate"] > 0.2, point
    assert point["vout"] > 0.3, point
    assert 5192 < point["f0"] < 7788, point
    assert 0.7 < point["peak"] < 1.12, point


def test_figures_missing_a_value_fail():
    with pytest.raises(AssertionError):
        figures("vrep = 0.6\nvreg = 0.6\n")
