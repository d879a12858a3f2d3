#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# kit.py   SG13G2 corner headers and ngspice runner for scripts
# ------------------------------------------------------------------------------
"""Corner headers and a one-thread ngspice runner for the project's own scripts.

The corners mirror those of signoff/soubiq.limits.toml so that block
simulations made here see the same models as the sign-off runs.
"""

import os
import subprocess
import sys
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

CORNERS = {
    "typ":       {"process": "tt", "vdd": 1.20, "temp": 27, "passive": "typ"},
    "slow_cold": {"process": "ss", "vdd": 1.08, "temp": 0,  "passive": "wcs"},
    "fast_hot":  {"process": "ff", "vdd": 1.32, "temp": 70, "passive": "bcs"},
}


def header(corner, mismatch=False):
    """Model and temperature lines for one corner."""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner!r}")
    c = CORNERS[corner]
    suffix = "_mismatch" if mismatch else ""
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}{suffix}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}{suffix}",
        f".lib {MODELS}/cornerRES.lib res_{c['passive']}{suffix}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['passive']}{suffix}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['passive']}{suffix}",
        f".lib {MODELS}/cornerDIO.lib dio_{c['process']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    """OSDI lines that the kit's devices need."""
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    lines = ["set num_threads=1"]
    lines += [f"osdi '{OSDI / name}'" for name in names]
    return "\n".join(lines) + "\n"


def run(deck_text, workdir, name="run"):
    """Write and run one deck in workdir, raising on any ngspice failure."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit())
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=workdir, env=env, capture_output=True, text=True, timeout=None,
    )
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    failed = result.returncode != 0 or "error" in log.lower() and "no error" not in log.lower()
    if failed:
        raise RuntimeError(f"ngspice failed on {deck}, see {workdir / (name + '.log')}")
    return log


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "header":
        sys.stdout.write(header(sys.argv[2]))
    elif len(sys.argv) == 2 and sys.argv[1] == "spiceinit":
        sys.stdout.write(spiceinit())
    else:
        sys.exit("usage: kit.py header CORNER | kit.py spiceinit")
