# ------------------------------------------------------------------------------
# params.py   model parameter file reader
# ------------------------------------------------------------------------------
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ModelError

FORMAT = "soubiq-model-params 1"

UNKNOWN_NETS = ("v2b", "u1", "v2", "vo", "vreg")
FIXED_NETS = ("vin1", "vin2a", "vin2b", "vin3", "vcm", "vrep", "vss")
NET_ALIASES = {"0": "vss", "gnd": "vss"}

# cubic splines need four knots a side
LEAST_TABLE_POINTS = 4


@dataclass(frozen=True)
class DeviceTable:
    gate_v: np.ndarray
    drain_v: np.ndarray
    current_a: np.ndarray


@dataclass(frozen=True)
class Spectrum:
    freq_hz: np.ndarray
    psd: np.ndarray


@dataclass(frozen=True)
class Capacitor:
    a: str
    b: str
    farad: float


@dataclass(frozen=True)
class Rail:
    freq_hz: np.ndarray
    impedance_ohm: np.ndarray

    @property
    def ideal(self):
        return not np.any(self.impedance_ohm)


@dataclass(frozen=True)
class BiasNoise:
    """Open-circuit noise of the rail and of vcm, and their cross spectrum <v_rail v_vcm*>."""
    freq_hz: np.ndarray
    rail_psd: np.ndarray
    vcm_psd: np.ndarray
    cross: np.ndarray


@dataclass
class Params:
    source: str
    corner: dict
    vreg_v: float
    vrep_v: float
    vcm_v: float
    ictl_a: float
    nmos: DeviceTable
    pmos: DeviceTable
    unit_capacitance_f: np.ndarray
    unit_conductance_s: np.ndarray
    unit_noise: Spectrum
    trip_sigma_v: float
    gain_sigma: float
    capacitors: list
    rail: Rail
    bias_noise: BiasNoise
    cache: dict = field(default_factory=dict, repr=False, compare=False)

    @property
    def corner_name(self):
        return self.corner["name"]


# ------------------------------------------------------------------------------
# Field readers
# ------------------------------------------------------------------------------

def _numeric(value):
    """True for nested lists of plain numbers, so that "0.6" or true never pass."""
    if isinstance(value, list):
        return all(_numeric(item) for item in value)
    return isinstance(value, (int, float)) and not isinstance(value, bool)


class _Reader:
    def __init__(self, source):
        self.source = source

    def fail(self, key, message):
        raise ModelError(f"{self.source}: {key}: {message}")

    def section(self, data, key):
        if not isinstance(data, dict):
            self.fail(key.rpartition(".")[0] or key, "not an object")
        name = key.rpartition(".")[2]
        if name not in data:
            self.fail(key, "missing")
        return data[name]

    def number(self, data, key, positive=False, least=None):
        value = self.section(data, key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(key, f"not a number: {value!r}")
        value = float(value)
        if not math.isfinite(value):
            self.fail(key, "not finite")
        if positive and value <= 0:
            self.fail(key, f"must be positive, is {value:g}")
        if least is not None and value < least:
            self.fail(key, f"must be at least {least:g}, is {value:g}")
        return value

    def array(self, data, key, shape=None, least_points=1):
        value = self.section(data, key)
        if not isinstance(value, list) or not _numeric(value):
            self.fail(key, "not a numeric array")
        try:
            array = np.array(value, dtype=float)
        except ValueError:
            self.fail(key, "ragged array")
        if shape is not None and array.shape != shape:
            self.fail(key, f"shape {array.shape}, expected {shape}")
        if array.ndim == 1 and len(array) < least_points:
            self.fail(key, f"{len(array)} points, at least {least_points} needed")
        if not np.all(np.isfinite(array)):
            self.fail(key, "holds a value that is not finite")
        return array

    def grid(self, data, key, least_points=2, positive=False):
        array = self.array(data, key, least_points=least_points)
        if array.ndim != 1:
            self.fail(key, "not a one-dimensional grid")
        if np.any(np.diff(array) <= 0):
            self.fail(key, "grid does not ascend")
        if positive and array[0] <= 0:
            self.fail(key, "grid must be positive")
        return array


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

def _device(reader, data, name, gate, drain):
    table = reader.section(data, name)
    gate_v = reader.grid(table, f"{name}.{gate}", LEAST_TABLE_POINTS)
    drain_v = reader.grid(table, f"{name}.{drain}", LEAST_TABLE_POINTS)
    current = reader.array(table, f"{name}.id_a", (len(gate_v), len(drain_v)))
    if current[-1, -1] <= 0:
        reader.fail(f"{name}.id_a", "current at the largest bias is not positive (wrong sign?)")
    return DeviceTable(gate_v, drain_v, current)


def _spectrum(reader, data, name, value_key, positive=False):
    section = reader.section(data, name)
    freq = reader.grid(section, f"{name}.freq_hz", 1, positive=True)
    psd = reader.array(section, f"{name}.{value_key}", (len(freq),))
    if np.any(psd < 0) or (positive and np.any(psd <= 0)):
        reader.fail(f"{name}.{value_key}", "density must be positive" if positive
                    else "density must not be negative")
    return Spectrum(freq, psd)


def _net(reader, key, name):
    if not isinstance(name, str):
        reader.fail(key, f"net name is not a string: {name!r}")
    net = NET_ALIASES.get(name.lower(), name.lower())
    if net not in UNKNOWN_NETS + FIXED_NETS:
        reader.fail(key, f"unknown net {name!r}")
    return net


def _capacitors(reader, data):
    entries = reader.section(data, "capacitors")
    if not isinstance(entries, list):
        reader.fail("capacitors", "not a list")
    capacitors = []
    for index, entry in enumerate(entries):
        key = f"capacitors[{index}]"
        a = _net(reader, f"{key}.a", reader.section(entry, f"{key}.a"))
        b = _net(reader, f"{key}.b", reader.section(entry, f"{key}.b"))
        farad = reader.number(entry, f"{key}.farad", least=0.0)
        capacitors.append(Capacitor(a, b, farad))
    return capacitors


def _rail(reader, data):
    rail = reader.section(data, "rail")
    freq = reader.grid(rail, "rail.freq_hz", 1, positive=True)
    shape = (len(freq),)
    real = reader.array(rail, "rail.impedance_re_ohm", shape)
    imaginary = reader.array(rail, "rail.impedance_im_ohm", shape)
    impedance = real + 1j * imaginary
    if np.any(impedance) and np.any(impedance == 0):
        reader.fail("rail", "impedance is zero at some points only")
    return Rail(freq, impedance)


def _bias_noise(reader, data):
    section = reader.section(data, "bias_noise")
    freq = reader.grid(section, "bias_noise.freq_hz", 1, positive=True)
    shape = (len(freq),)
    rail = reader.array(section, "bias_noise.rail_psd_v2_hz", shape)
    vcm = reader.array(section, "bias_noise.vcm_psd_v2_hz", shape)
    cross = (reader.array(section, "bias_noise.cross_re_v2_hz", shape)
             + 1j * reader.array(section, "bias_noise.cross_im_v2_hz", shape))
    if np.any(rail < 0) or np.any(vcm < 0):
        reader.fail("bias_noise", "density must not be negative")
    if np.any(np.abs(cross) ** 2 > 1.05 * rail * vcm):
        reader.fail("bias_noise", "cross spectrum exceeds a coherence of 1")
    return BiasNoise(freq, rail, vcm, cross)


def _matrix(reader, data, key):
    return reader.array(data, key, (3, 3))


# ------------------------------------------------------------------------------
# Entry points
# ------------------------------------------------------------------------------

def from_dict(data, source="<parameters>"):
    reader = _Reader(source)
    if not isinstance(data, dict):
        reader.fail("top level", "not an object")
    if reader.section(data, "format") != FORMAT:
        reader.fail("format", f"{data['format']!r}, expected {FORMAT!r}")

    corner = reader.section(data, "corner")
    corner_name = reader.section(corner, "corner.name")
    if not isinstance(corner_name, str) or not corner_name:
        reader.fail("corner.name", "not a name")

    point = reader.section(data, "operating_point")
    vreg = reader.number(point, "operating_point.vreg_v", positive=True)
    vrep = reader.number(point, "operating_point.vrep_v", positive=True)
    vcm = reader.number(point, "operating_point.vcm_v", positive=True)
    ictl = reader.number(point, "operating_point.ictl_a", positive=True)
    if vcm >= vreg:
        reader.fail("operating_point", f"vcm {vcm:g} V is not below vreg {vreg:g} V")

    mismatch = reader.section(data, "mismatch")
    params = Params(
        source=source,
        corner=dict(corner),
        vreg_v=vreg,
        vrep_v=vrep,
        vcm_v=vcm,
        ictl_a=ictl,
        nmos=_device(reader, data, "nmos", "vgs_v", "vds_v"),
        pmos=_device(reader, data, "pmos", "vsg_v", "vsd_v"),
        unit_capacitance_f=_matrix(reader, data, "unit_capacitance_f"),
        unit_conductance_s=_matrix(reader, data, "unit_conductance_s"),
        unit_noise=_spectrum(reader, data, "unit_noise", "psd_a2_hz", positive=True),
        trip_sigma_v=reader.number(mismatch, "mismatch.trip_sigma_v", least=0.0),
        gain_sigma=reader.number(mismatch, "mismatch.gain_sigma", least=0.0),
        capacitors=_capacitors(reader, data),
        rail=_rail(reader, data),
        bias_noise=_bias_noise(reader, data),
    )
    if len(params.unit_noise.freq_hz) < 3:
        reader.fail("unit_noise.freq_hz", "at least three points are needed for the fit")
    for device in (params.nmos, params.pmos):
        for grid in (device.gate_v, device.drain_v):
            if not grid[0] <= vcm <= grid[-1] or grid[-1] < vreg:
                reader.fail("nmos/pmos", "tables do not cover the operating point")
    return params


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: parameter file missing")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: not readable JSON: {error}") from None
    return from_dict(data, str(path))
