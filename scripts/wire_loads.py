#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wire_loads.py   top-level wire capacitance from the macro's extraction
# ------------------------------------------------------------------------------
"""python3 scripts/wire_loads.py MACRO.spice TOP.sp LEAF.spice ... [--nets vreg vcm vo]

Takes the capacitance on each named net of the macro's flat extraction and
subtracts what each leaf's own extraction holds on the ports that the top
level (TOP.sp, the subcircuit soubiq) joins to that net. What is left is the
wiring drawn at the top level, with its coupling to the leaves below it.
Every capacitor on a net counts, whatever its other end. Prints one line a
net in fF. Exits non-zero on a missing file, net or port, a garbled value, or
a negative result.
"""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([fpnum]?)f?$",
                    re.IGNORECASE)


class WireError(Exception):
    pass


def lines(path):
    """Logical lines of a SPICE file, comments dropped, continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path}: no such file")
    joined = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text.strip())
    return joined


def farads(text, where):
    match = NUMBER.match(text)
    if not match:
        raise WireError(f"{where}: not a capacitance: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def cell(path):
    """(name, ports, capacitance by net) of the one .subckt in an extracted netlist."""
    name, ports, caps = None, [], {}
    for line in lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            if name is not None:
                raise WireError(f"{path}: more than one .subckt")
            name, ports = words[1], words[2:]
        elif words[0][:1].lower() == "c":
            if len(words) < 4:
                raise WireError(f"{path}: capacitor without two nodes and a value: {line!r}")
            value = farads(words[3], f"{path}: {words[0]}")
            if words[1] != words[2]:
                for net in words[1:3]:
                    caps[net] = caps.get(net, 0.0) + value
    if name is None:
        raise WireError(f"{path}: no .subckt")
    return name, ports, caps


def top_wiring(path, top="soubiq"):
    """Instances of the top level as {instance: (cell, nodes)}."""
    instances, inside = {}, False
    for line in lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == top
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][:1].lower() == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            instances[words[0]] = (nodes[-1], nodes[:-1])
    if not instances:
        raise WireError(f"{path}: no instances in .subckt {top}")
    return instances


# ------------------------------------------------------------------------------
# Wire loads
# ------------------------------------------------------------------------------

def wire_loads(macro, top, leaves, nets):
    """{net: (macro, leaves, wiring)} in farads."""
    _, _, macro_caps = cell(macro)
    leaf_cells = {}
    for path in leaves:
        name, ports, caps = cell(path)
        leaf_cells[name] = (ports, caps)

    result = {}
    for net in nets:
        if net not in macro_caps:
            raise WireError(f"{macro}: no capacitance on net {net}")
        inner = 0.0
        for instance, (leaf, nodes) in top_wiring(top).items():
            if net not in nodes:
                continue
            if leaf not in leaf_cells:
                raise WireError(f"no extracted netlist for {leaf} ({instance})")
            ports, caps = leaf_cells[leaf]
            if len(ports) != len(nodes):
                raise WireError(f"{leaf}: {len(ports)} ports, {instance} joins {len(nodes)}")
            inner += sum(caps.get(port, 0.0) for port, node in zip(ports, nodes) if node == net)
        wiring = macro_caps[net] - inner
        if wiring < 0:
            raise WireError(f"{net}: the leaves hold more ({inner * 1e15:.2f} fF) than the macro "
                            f"({macro_caps[net] * 1e15:.2f} fF)")
        result[net] = (macro_caps[net], inner, wiring)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("macro", type=Path)
    parser.add_argument("top", type=Path)
    parser.add_argument("leaves", type=Path, nargs="+")
    parser.add_argument("--nets", nargs="+", default=["vreg", "vcm", "vo"])
    args = parser.parse_args(argv)

    try:
        loads = wire_loads(args.macro, args.top, args.leaves, args.nets)
    except WireError as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1

    print(f"{'net':<8} {'macro fF':>10} {'leaves fF':>10} {'wiring fF':>10}")
    for net, (total, inner, wiring) in loads.items():
        print(f"{net:<8} {total * 1e15:10.2f} {inner * 1e15:10.2f} {wiring * 1e15:10.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
