# ------------------------------------------------------------------------------
# netlist.py   unit devices and capacitors read from the core netlist
# ------------------------------------------------------------------------------
import re
from dataclasses import dataclass, field

import numpy as np

from . import ModelError

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
MIM = "cap_cmim"


def value(text):
    """SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if "$" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ModelError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    found, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Subcircuit(words[1].lower(), [w.lower() for w in words[2:] if "=" not in w])
        elif keyword == ".ends":
            if current is None:
                raise ModelError(".ends without .subckt")
            found[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise ModelError(f"subcircuit {current.name} has no .ends")
    return found


def _split(line):
    words = line.split()
    nets, params = [], {}
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            params[key.lower()] = text
        else:
            nets.append(word.lower())
    return words[0].lower(), nets, params


def flatten(cells, top):
    """Devices of `top` with hierarchy removed, nets named as in `top`."""
    if top not in cells:
        raise ModelError(f"the netlist holds no subcircuit {top}")
    devices = []

    def walk(cell, mapping, prefix, depth):
        if depth > 8:
            raise ModelError("subcircuit nesting deeper than 8")
        for line in cell.lines:
            name, nets, params = _split(line)
            local = [mapping.get(n, "0" if n == "0" else prefix + n) for n in nets]
            if name.startswith("x"):
                model = nets[-1]
                pins = local[:-1]
                if model in cells:
                    child = cells[model]
                    if len(child.ports) != len(pins):
                        raise ModelError(f"{name} has {len(pins)} pins, {model} has {len(child.ports)}")
                    walk(child, dict(zip(child.ports, pins)), prefix + name + ".", depth + 1)
                else:
                    devices.append(Device(prefix + name, pins, model, params))
            elif name.startswith("c"):
                if len(local) < 3:
                    raise ModelError(f"capacitor line without a value: {line}")
                devices.append(Device(prefix + name, local[:2], "c", {"value": nets[2]}))
            elif name.startswith(("r", "l", "d", "m")):
                devices.append(Device(prefix + name, local, name[0], params))
            else:
                raise ModelError(f"unread line in {cell.name}: {line}")

    cell = cells[top]
    walk(cell, {p: p for p in cell.ports}, "", 0)
    return devices


# ------------------------------------------------------------------------------
# What the model needs
# ------------------------------------------------------------------------------

def stack(devices, model, gate, top, bottom, longest=16):
    """Series devices of `model` with their gates on `gate`, in order from net top to net bottom."""
    candidates = [d for d in devices if d.model == model and d.nets[1] == gate]
    chain, net = [], top
    while net != bottom:
        step = [d for d in candidates if d not in chain and net in (d.nets[0], d.nets[2])]
        if len(step) != 1:
            raise ModelError(f"expected one {model} with its gate on {gate} at net {net}, "
                             f"found {len(step)}")
        device = step[0]
        chain.append(device)
        net = device.nets[2] if device.nets[0] == net else device.nets[0]
        if len(chain) > longest:
            raise ModelError(f"the {model} stack from {top} runs past {longest} devices")
    sizes = {(d.params.get("w"), d.params.get("l"), d.params.get("ng", "1")) for d in chain}
    if len(sizes) != 1:
        raise ModelError(f"the {model} stack from {top} to {bottom} mixes sizes")
    return chain


def replica(devices, rail="vrep", node="vcm"):
    """The replica inverter's NMOS and PMOS stacks, each from vcm to its supply."""
    return (stack(devices, "sg13_lv_nmos", node, node, "vss"),
            stack(devices, "sg13_lv_pmos", node, node, rail))


def bank_switches(devices, switch="sg13_hv_nmos", ground="vss"):
    """Trim bank bottom plates: net to the pin on the gate of its switch to ground."""
    switches = {}
    for device in devices:
        if device.model != switch:
            continue
        drain, gate, source = device.nets[:3]
        if ground not in (drain, source) or drain == source:
            raise ModelError(f"{device.name} is no switch to {ground}")
        plate = source if drain == ground else drain
        if plate in switches and switches[plate] != gate:
            raise ModelError(f"bank net {plate} has switches on two pins")
        switches[plate] = gate
    return switches


def reduce_capacitors(entries, known, on_nets, floating_nets, ground="vss", static=()):
    """Two-terminal capacitors between known nets once the trim banks are set.

    entries holds (a, b, farad). Nets in on_nets are switched to ground, nets
    in static (pins held at a DC level) are taken as ground, and nets in
    floating_nets are eliminated as charge-conserving nodes (Kron reduction).
    Capacitors to any other net, the inner nodes of stacks, are dropped and
    their sum returned.
    """
    def name(net):
        return ground if net in on_nets or net in static else net

    nets, dropped = {}, 0.0
    kept = []
    for a, b, farad in entries:
        a, b = name(a), name(b)
        if a == b:
            continue
        if not all(net in known or net in floating_nets for net in (a, b)):
            dropped += farad
            continue
        kept.append((a, b, farad))
        for net in (a, b):
            nets.setdefault(net, len(nets))
    size = len(nets)
    matrix = np.zeros((size, size))
    for a, b, farad in kept:
        i, j = nets[a], nets[b]
        matrix[i, i] += farad
        matrix[j, j] += farad
        matrix[i, j] -= farad
        matrix[j, i] -= farad
    inner = [k for net, k in nets.items() if net in floating_nets]
    outer = [k for net, k in nets.items() if net not in floating_nets]
    reduced = matrix[np.ix_(outer, outer)]
    if inner:
        block = matrix[np.ix_(inner, inner)]
        if np.linalg.cond(block) > 1e12:
            raise ModelError("a floating bank net has no capacitance to eliminate")
        reduced = reduced - matrix[np.ix_(outer, inner)] @ np.linalg.solve(block, matrix[np.ix_(inner, outer)])
    names = [net for net, k in nets.items() if net not in floating_nets]
    result = []
    for i, j in sorted(((i, j) for i in range(len(names)) for j in range(len(names))
                        if names[i] < names[j]), key=lambda pair: (names[pair[0]], names[pair[1]])):
        if -reduced[i, j] > 0:
            result.append({"a": names[i], "b": names[j], "farad": float(-reduced[i, j])})
    return result, dropped


def capacitors(devices):
    """Two-terminal capacitors: MIM units by size, the rest by value."""
    mim, fixed = [], []
    for device in devices:
        if device.model == MIM:
            mim.append({"a": device.nets[0], "b": device.nets[1],
                        "w": value(device.params["w"]), "l": value(device.params["l"]),
                        "name": device.name})
        elif device.model == "c":
            fixed.append({"a": device.nets[0], "b": device.nets[1],
                          "farad": value(device.params["value"]), "name": device.name})
    return mim, fixed


def instance_params(device):
    return " ".join(f"{key}={text}" for key, text in device.params.items())
