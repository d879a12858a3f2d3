#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py   parallel extracted fingers back into multi-finger devices
# ------------------------------------------------------------------------------
"""python3 scripts/merge_fingers.py INPUT OUTPUT [--max-fingers 100]

Reads a flat netlist from signoff extract, in which Magic writes every finger
as its own device, and writes it again with parallel fingers merged into
devices of at most --max-fingers fingers. Fingers are parallel when they share
model, drain, gate, source, bulk, l, finger width and every other parameter,
with drain and source taken in either order. A merged device gets w as the
total width, ng as the finger count and the sums of ad, as, pd and ps. Every
line that is no device (wiring capacitors, .subckt, .ends, comments) is
written as it was.
"""

import argparse
import re
import sys
from pathlib import Path

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf]?)$",
                    re.IGNORECASE)


class MergeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def is_device(line):
    return line[:1].lower() in ("x", "m")


def parse_device(line, where):
    """Name, nodes (d g s b), model and parameters of one MOS line."""
    words = line.split()
    if len(words) < 6 or words[5].lower() not in MODELS:
        raise MergeError(f"{where}: not a MOS line of a known model: {line!r}")
    params = {}
    for word in words[6:]:
        if word.count("=") != 1:
            raise MergeError(f"{where}: not a parameter: {word!r}")
        key, text = word.split("=")
        key = key.lower()
        if key in params:
            raise MergeError(f"{where}: {key} given twice")
        params[key] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{where}: no {key}")
    if "m" in params:
        raise MergeError(f"{where}: m= is not merged")

    ng = value(params.pop("ng", "1"), where)
    if ng < 1 or ng != int(ng):
        raise MergeError(f"{where}: ng is no whole number: {ng}")
    ng = int(ng)
    width = value(params.pop("w"), where)
    junctions = {key: value(params.pop(key, "0"), where) for key in JUNCTIONS}
    return {
        "name": words[0],
        "nodes": words[1:5],
        "model": words[5],
        "l": params.pop("l"),
        "finger_w": width / ng,
        "ng": ng,
        "junctions": junctions,
        "other": params,
    }


def logical_lines(text):
    """Lines with their continuations joined, as (first line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if raw.startswith("+"):
            if not lines:
                raise MergeError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((number, raw))
    return lines


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

def key(device):
    """Parallel class; drain and source in sorted order."""
    drain, gate, source, bulk = device["nodes"]
    if drain > source:
        drain, source = source, drain
    return (device["model"].lower(), drain, gate, source, bulk, device["l"].lower(),
            round(device["finger_w"] * 1e12), tuple(sorted(device["other"].items())))


def oriented(device, drain):
    """Junctions as seen with drain on the given node."""
    junctions = device["junctions"]
    if device["nodes"][0] == drain:
        return junctions
    return {"ad": junctions["as"], "as": junctions["ad"],
            "pd": junctions["ps"], "ps": junctions["pd"]}


def micron(number):
    return f"{number * 1e6:.10g}u"


def square_micron(number):
    return f"{number * 1e12:.10g}p"


def merged_line(members):
    first = members[0]
    drain, gate, source, bulk = first["nodes"]
    if drain > source:
        drain, source = source, drain
    ng = sum(member["ng"] for member in members)
    sums = {name: 0.0 for name in JUNCTIONS}
    for member in members:
        for name, number in oriented(member, drain).items():
            sums[name] += number
    words = [first["name"], drain, gate, source, bulk, first["model"],
             f"w={micron(first['finger_w'] * ng)}", f"l={first['l']}", f"ng={ng}",
             f"ad={square_micron(sums['ad'])}", f"as={square_micron(sums['as'])}",
             f"pd={micron(sums['pd'])}", f"ps={micron(sums['ps'])}"]
    words += [f"{name}={text}" for name, text in first["other"].items()]
    return " ".join(words)


def merge(text, max_fingers=100):
    """Merged netlist text and (fingers read, devices written)."""
    if max_fingers < 1:
        raise MergeError("max fingers must be at least 1")
    items = []
    groups = {}
    fingers = 0
    for number, line in logical_lines(text):
        if not is_device(line.strip()):
            items.append(line)
            continue
        device = parse_device(line.strip(), f"line {number}")
        if device["ng"] > max_fingers:
            raise MergeError(f"line {number}: {device['ng']} fingers, more than {max_fingers}")
        fingers += device["ng"]
        group = groups.get(key(device))
        if group is None or sum(member["ng"] for member in group[-1]) + device["ng"] > max_fingers:
            chunk = [device]
            if group is None:
                groups[key(device)] = [chunk]
            else:
                group.append(chunk)
            items.append(chunk)
        else:
            group[-1].append(device)

    if fingers == 0:
        raise MergeError("no MOS device in the netlist")
    out = [merged_line(item) if isinstance(item, list) else item for item in items]
    devices = sum(isinstance(item, list) for item in items)
    return "\n".join(out) + "\n", (fingers, devices)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel extracted fingers")
    parser.add_argument("input")
    parser.add_argument("output")
    parser.add_argument("--max-fingers", type=int, default=100)
    args = parser.parse_args(argv)

    source = Path(args.input)
    try:
        if not source.is_file():
            raise MergeError(f"{source}: no such file")
        text, (fingers, devices) = merge(source.read_text(), args.max_fingers)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
