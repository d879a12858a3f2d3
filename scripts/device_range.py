#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# device_range.py   MOS sizes against the kit's fitted model range
# ------------------------------------------------------------------------------
"""python3 scripts/device_range.py FILE...

Lists every MOS instance whose channel length or finger width lies outside
the range that the kit's model cards are fitted for (the headers of
sg13g2_moslv_parm.lib and sg13g2_moshv_parm.lib), and exits non-zero if any
does or a line can't be read.
"""

import re
import sys
from pathlib import Path

# model: (least L, largest L, least W a finger, largest W a finger), in um
RANGE = {
    "sg13_lv_nmos": (0.13, 10.0, 0.15, 10.0),
    "sg13_lv_pmos": (0.13, 10.0, 0.15, 10.0),
    "sg13_hv_nmos": (0.45, 10.0, 0.30, 10.0),
    "sg13_hv_pmos": (0.40, 10.0, 0.30, 10.0),
}
SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([munp]?)$", re.IGNORECASE)
SLACK = 1e-6


class RangeError(Exception):
    pass


def micron(text):
    match = NUMBER.match(text)
    if not match:
        raise RangeError(f"not a plain size: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RangeError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def devices(text):
    """(line, name, model, L um, W um a finger) of every MOS instance."""
    found = []
    for number, line in logical_lines(text):
        words = line.split()
        models = [word for word in words if word.lower() in RANGE]
        if not models:
            continue
        if not words[0].lower().startswith(("x", "m")):
            raise RangeError(f"line {number}: {words[0]} names a MOS model but is no instance")
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in params or "l" not in params:
            raise RangeError(f"line {number}: {words[0]} has no w or l")
        fingers = int(params.get("ng", "1"))
        if fingers < 1:
            raise RangeError(f"line {number}: {words[0]} has ng={fingers}")
        found.append((number, words[0], models[0].lower(), micron(params["l"]),
                      micron(params["w"]) / fingers))
    return found


def outside(text):
    """Messages for the devices of a netlist that lie outside their model's range."""
    messages = []
    for number, name, model, length, width in devices(text):
        least_l, most_l, least_w, most_w = RANGE[model]
        if not least_l - SLACK <= length <= most_l + SLACK:
            messages.append(f"line {number}: {name} {model} L = {length:g} um, "
                            f"fitted for {least_l:g} to {most_l:g} um")
        if not least_w - SLACK <= width <= most_w + SLACK:
            messages.append(f"line {number}: {name} {model} W = {width:g} um a finger, "
                            f"fitted for {least_w:g} to {most_w:g} um")
    return messages


def main(paths):
    if not paths:
        sys.exit(__doc__.strip().splitlines()[0])
    status = 0
    for path in paths:
        try:
            messages = outside(Path(path).read_text())
        except (OSError, RangeError, ValueError) as error:
            print(f"{path}: {error}")
            status = 1
            continue
        for message in messages:
            print(f"{path}: {message}")
        status |= bool(messages)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
