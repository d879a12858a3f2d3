#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py   f0 trim search, held code and end codes
# ------------------------------------------------------------------------------
"""python3 scripts/trim.py

The trim command bench. At the corner that signoff sets it searches the trim
code at 27 C and 1.20 V, holds that code at the corner's own temperature and
supply, and measures f0 and Q at the end codes there.
"""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import kit  # noqa: E402
from measure import MeasureError, analysis  # noqa: E402
from measure.table import complex_pairs, read, read_point  # noqa: E402

DECK = ROOT / "benches" / "trim" / "search.sp"
TARGET_HZ = 6490.0
RESET_CODE = 16
END_CODES = (0, 31)
POINT = ["vrep", "vreg", "vcm", "gate"]
TRIM_SUPPLY = 1.20
GATE_MARGIN = 0.2

# The search resets the circuit at every step, and one of its operating points
# now and then settles in the dead state (ff at 27 C without a shunt, ss at
# 70 C and 1.08 V with one). A run whose operating points fail the working-state
# check is run once more with the other setting. The header's seed gives the
# second run the same mismatch.
SHUNT = ".option rshunt=1e13"


def fail(message):
    print(f"trim bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def deck(env, shunt=False):
    tokens = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": str(ROOT),
              "VDD": f"{float(env['SIGNOFF_VDD']):g}", "TEMP": f"{float(env['SIGNOFF_TEMP']):g}",
              "SHUNT": SHUNT if shunt else ""}
    text = DECK.read_text()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", value)
    return text


def code_found(log):
    lines = [line for line in log.splitlines() if line.startswith("trim_code = ")]
    if len(lines) != 1:
        raise MeasureError("the search printed no single trim code")
    code = float(lines[0].split("=")[1])
    if code != int(code) or not 0 <= code <= 31:
        raise MeasureError(f"the search ended on code {code:g}")
    return int(code)


def trials(log):
    """Codes that the search simulated, in the order of the log."""
    codes = []
    for line in log.splitlines():
        if line.startswith("search "):
            fields = line.split()
            try:
                code = float(fields[1])
            except (IndexError, ValueError):
                raise MeasureError(f"unreadable search line: {line.strip()}") from None
            if code != int(code) or not 0 <= code <= 31:
                raise MeasureError(f"the search tried code {code:g}")
            codes.append(int(code))
    if not codes:
        raise MeasureError("the search printed no trial")
    return codes


def check_point(folder, name, supply):
    """The regulated state at one operating point, pass gate included.

    A dead rail leaves the pass gate at the supply, and the regulated gate
    sits at least 0.3 V below it at every corner.
    """
    point = read_point(folder / name, POINT)
    try:
        analysis.check_working(point)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None
    if supply - point["gate"] < GATE_MARGIN:
        raise MeasureError(f"{name}: the pass gate is {point['gate'] * 1e3:.0f} mV, "
                           f"within {GATE_MARGIN * 1e3:.0f} mV of the {supply:g} V supply")


def bandpass(folder, name):
    freq, (h,) = complex_pairs(read(folder / name, 3))
    return analysis.bandpass(freq, h)


def figures(folder, log, supply=1.20):
    """Figures of one run. supply is the corner's own, where the code is held."""
    for code in sorted(set(trials(log))):
        check_point(folder, f"op_trial{code}", TRIM_SUPPLY)
    check_point(folder, "op_trim.dat", TRIM_SUPPLY)
    check_point(folder, "op_hold.dat", supply)
    for end in (END_CODES[0], RESET_CODE, END_CODES[1]):
        check_point(folder, f"op_code{end}", supply)
    code = code_found(log)
    f_trim = bandpass(folder, "trim.dat")[0]
    f_hold = bandpass(folder, "hold.dat")[0]
    ends = {end: bandpass(folder, f"code{end}") for end in (*END_CODES, RESET_CODE)}
    up, down = analysis.trim_span(ends[END_CODES[0]][0], ends[RESET_CODE][0], ends[END_CODES[1]][0])
    q_ends = [ends[end][2] for end in END_CODES]
    return {
        "code": code,
        "f0_trim_hz": f_trim,
        "f0_error_pct": analysis.error_pct(f_trim, TARGET_HZ),
        "f0_hold_hz": f_hold,
        "hold_error_pct": analysis.error_pct(f_hold, TARGET_HZ),
        "f0_code0_hz": ends[END_CODES[0]][0],
        "f0_code16_hz": ends[RESET_CODE][0],
        "f0_code31_hz": ends[END_CODES[1]][0],
        "span_up_pct": up,
        "span_down_pct": down,
        "q_code0": q_ends[0],
        "q_code31": q_ends[1],
        "q_min": min(q_ends),
        "q_max": max(q_ends),
    }


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        for shunt in (False, True):
            log = kit.run(deck(env, shunt), folder, name="trim")
            try:
                result = figures(folder, log, float(env["SIGNOFF_VDD"])) | {"shunt": int(shunt)}
                break
            except MeasureError as error:
                if shunt:
                    raise
                print(f"trim bench: {error}, run again with a shunt to ground", file=sys.stderr)
    except (MeasureError, RuntimeError, OSError) as error:
        fail(str(error))
    for name, value in result.items():
        if not math.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
