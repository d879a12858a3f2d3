# ------------------------------------------------------------------------------
# netlist.py   unit devices and capacitors read from the core netlist
# ------------------------------------------------------------------------------
import re
from dataclasses import dataclass, field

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

def replica(devices, rail="vrep", node="vcm"):
    """The replica inverter's NMOS and PMOS: gate and drain on vcm."""
    nmos = [d for d in devices if d.model == "sg13_lv_nmos" and d.nets[1] == node
            and node in (d.nets[0], d.nets[2])]
    pmos = [d for d in devices if d.model == "sg13_lv_pmos" and d.nets[1] == node
            and rail in (d.nets[0], d.nets[2])]
    if len(nmos) != 1 or len(pmos) != 1:
        raise ModelError(f"expected one replica NMOS and one PMOS on {node}, "
                         f"found {len(nmos)} and {len(pmos)}")
    return nmos[0], pmos[0]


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
