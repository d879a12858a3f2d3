# ------------------------------------------------------------------------------
# unit.py   unit inverter currents from device tables
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import brentq

from . import ModelError

# The splines run on asinh(I / SCALE_A), which is ln(2 I / SCALE_A) over the
# whole subthreshold range and stays finite where a table passes through zero.
# Its derivatives are then close to gm/ID, so the higher harmonics stay smooth.
SCALE_A = 1e-18


@dataclass(frozen=True)
class UnitErrors:
    trip_offset_v: np.ndarray
    gain_error: np.ndarray


# ------------------------------------------------------------------------------
# Device
# ------------------------------------------------------------------------------

class Device:
    def __init__(self, table):
        self.gate = (table.gate_v[0], table.gate_v[-1])
        self.drain = (table.drain_v[0], table.drain_v[-1])
        self.spline = RectBivariateSpline(table.gate_v, table.drain_v,
                                          np.arcsinh(table.current_a / SCALE_A), kx=3, ky=3)

    def covers(self, gate_v, drain_v):
        return bool(np.all((gate_v >= self.gate[0]) & (gate_v <= self.gate[1])
                           & (drain_v >= self.drain[0]) & (drain_v <= self.drain[1])))

    def current(self, gate_v, drain_v):
        """Drain current and its partial derivatives in gate and drain voltage.

        Outside the table the transformed current is extended linearly from its
        edge, so that Newton steps which overshoot can come back.
        """
        gate_v = np.asarray(gate_v, dtype=float)
        drain_v = np.asarray(drain_v, dtype=float)
        gate_c = np.clip(gate_v, *self.gate)
        drain_c = np.clip(drain_v, *self.drain)
        value = self.spline.ev(gate_c, drain_c)
        slope_gate = self.spline.ev(gate_c, drain_c, dx=1)
        slope_drain = self.spline.ev(gate_c, drain_c, dy=1)
        value = value + slope_gate * (gate_v - gate_c) + slope_drain * (drain_v - drain_c)

        current = SCALE_A * np.sinh(value)
        stretch = SCALE_A * np.cosh(value)
        return current, stretch * slope_gate, stretch * slope_drain


def devices(params):
    if "devices" not in params.cache:
        params.cache["devices"] = (Device(params.nmos), Device(params.pmos))
    return params.cache["devices"]


# ------------------------------------------------------------------------------
# Unit inverter
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class UnitCurrents:
    output: np.ndarray
    rail: np.ndarray
    output_in: np.ndarray
    output_out: np.ndarray
    output_rail: np.ndarray
    rail_in: np.ndarray
    rail_out: np.ndarray
    rail_rail: np.ndarray


class UnitModel:
    def __init__(self, params):
        self.nmos, self.pmos = devices(params)

    def covers(self, vin, vout, vrail, offset=0.0):
        gate = np.asarray(vin) - offset
        return (self.nmos.covers(gate, vout)
                and self.pmos.covers(vrail - gate, vrail - np.asarray(vout)))

    def currents(self, vin, vout, vrail, offset=0.0, gain=0.0):
        """Current into the output node and current drawn from the rail."""
        gate = np.asarray(vin) - offset
        scale = 1.0 + np.asarray(gain)
        n_current, n_gate, n_drain = self.nmos.current(gate, vout)
        p_current, p_gate, p_drain = self.pmos.current(vrail - gate, vrail - np.asarray(vout))

        return UnitCurrents(
            output=scale * (p_current - n_current),
            rail=scale * p_current,
            output_in=-scale * (p_gate + n_gate),
            output_out=-scale * (p_drain + n_drain),
            output_rail=scale * (p_gate + p_drain),
            rail_in=-scale * p_gate,
            rail_out=-scale * p_drain,
            rail_rail=scale * (p_gate + p_drain),
        )

    def trip_point(self, vrail, offset=0.0, gain=0.0):
        """Input that equals the output with no output current."""
        def balance(v):
            return float(self.currents(v, v, vrail, offset, gain).output)

        low = max(self.nmos.gate[0] + offset, self.nmos.drain[0], 1e-3)
        high = min(vrail - 1e-3, self.nmos.gate[1] + offset)
        if not balance(low) > 0 > balance(high):
            raise ModelError(f"no trip point between {low:.3f} V and {high:.3f} V "
                             f"on a {vrail:.3f} V rail")
        return brentq(balance, low, high, xtol=1e-12)

    def small_signal(self, vin, vout, vrail):
        """Transconductance and output conductance at one bias."""
        point = self.currents(vin, vout, vrail)
        return -float(point.output_in), -float(point.output_out)

    def terminal_conductance(self, v, vrail):
        """Re(Y) of one unit at (in, out, rail) from the tables, current into each terminal."""
        point = self.currents(v, v, vrail)
        return np.array([
            [0.0, 0.0, 0.0],
            [-point.output_in, -point.output_out, -point.output_rail],
            [point.rail_in, point.rail_out, point.rail_rail],
        ], dtype=float)
