#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py   parallel extracted fingers back into multi-finger devices
# ------------------------------------------------------------------------------
"""python3 scripts/merge_fingers.py INPUT OUTPUT [--max-fingers 100] [--names FILE ...]

Reads a flat netlist from signoff extract, in which Magic writes every finger
as its own device, and writes it again with parallel fingers merged into
devices of at most --max-fingers fingers. Fingers are parallel when they share
model, drain, gate, source, bulk, l, finger width and every other parameter,
with drain and source taken in either order. A merged device gets w as the
total width, ng as the finger count and the sums of ad, as, pd and ps. Every
line that is no device (wiring capacitors, .subckt, .ends, comments) and every
MIM or rhigh device is written as it was.

With --names, the schematic files that define the netlist's cell, a flat net
name that signoff made from a schematic path (xreg_diode for xreg/diode) gets
that path back with dots (xreg.diode), so that a deck reaches it by the name
that it has in the schematic's hierarchy.
"""

import argparse
import re
import sys
from pathlib import Path

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PASSIVES = {"cap_cmim", "rhigh"}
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
    """A MOS line to merge; MIM and rhigh lines are kept as they are."""
    if line[:1].lower() not in ("x", "m"):
        return False
    words = [word.lower() for word in line.split() if "=" not in word]
    return not PASSIVES.intersection(words[1:])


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
# Schematic names
# ------------------------------------------------------------------------------

def subcircuits(texts):
    """Instances of other subcircuits in every .subckt, as {cell: {instance: cell}}."""
    bodies = {}
    for text in texts:
        cell = None
        for number, line in logical_lines(text):
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                if len(words) < 2:
                    raise MergeError(f"line {number}: .subckt without a name")
                cell = words[1]
                bodies[cell] = []
            elif head == ".ends":
                cell = None
            elif cell is not None and head.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                if nodes:
                    bodies[cell].append((words[0], nodes[-1]))
    return {cell: {name: model for name, model in body if model in bodies}
            for cell, body in bodies.items()}


def schematic_name(flat, cell, cells):
    """xa_xb_n as xa.xb.n where xa is an instance in cell and xb one in xa's cell."""
    for instance, child in cells.get(cell, {}).items():
        prefix = instance + "_"
        if flat.lower().startswith(prefix.lower()) and len(flat) > len(prefix):
            return flat[:len(instance)] + "." + schematic_name(flat[len(prefix):], child, cells)
    return flat


def rename(text, cells):
    """Netlist text with the nets of its .subckt renamed to their schematic paths."""
    lines = text.splitlines()
    tops = [line.split()[1] for line in lines if line.lower().startswith(".subckt ")]
    if len(tops) != 1:
        raise MergeError(f"the netlist holds {len(tops)} .subckt lines, not one")
    if tops[0] not in cells:
        raise MergeError(f"the schematic files hold no .subckt {tops[0]}")
    out = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            out.append(line)
            continue
        names = [schematic_name(word, tops[0], cells) if "=" not in word else word
                 for word in words[1:]]
        out.append(" ".join([words[0]] + names))
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel extracted fingers")
    parser.add_argument("input")
    parser.add_argument("output")
    parser.add_argument("--max-fingers", type=int, default=100)
    parser.add_argument("--names", nargs="+", type=Path, default=[],
                        help="schematic files whose hierarchy names the flat nets")
    args = parser.parse_args(argv)

    source = Path(args.input)
    try:
        for path in [source] + args.names:
            if not path.is_file():
                raise MergeError(f"{path}: no such file")
        text, (fingers, devices) = merge(source.read_text(), args.max_fingers)
        if args.names:
            text = rename(text, subcircuits(path.read_text() for path in args.names))
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
