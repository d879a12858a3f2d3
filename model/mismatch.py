# ------------------------------------------------------------------------------
# mismatch.py   seeded unit mismatch and the f0 and Q spread
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from . import ModelError
from .biquad import UNITS, Biquad
from .unit import UnitErrors


@dataclass
class Spread:
    trip_offset_v: np.ndarray
    gain_error: np.ndarray
    f0_hz: np.ndarray
    q: np.ndarray

    @staticmethod
    def _summary(values):
        return {"min": float(np.min(values)), "max": float(np.max(values)),
                "mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1))
                if len(values) > 1 else 0.0}

    def summary(self):
        return {"draws": len(self.f0_hz), "f0_hz": self._summary(self.f0_hz),
                "q": self._summary(self.q)}


def draw(params, draws, seed):
    """Trip offsets and gain errors of every unit, shape (draws, units) each."""
    if draws < 1:
        raise ModelError("at least one mismatch draw is needed")
    generator = np.random.default_rng(seed)
    count = len(UNITS)
    trip = generator.normal(0.0, params.trip_sigma_v, (draws, count))
    gain = generator.normal(0.0, params.gain_sigma, (draws, count))
    return trip, gain


def evaluate(params, trip, gain):
    """Exact band-pass f0 and Q of each draw."""
    trip, gain = np.atleast_2d(trip), np.atleast_2d(gain)
    if trip.shape != gain.shape or trip.shape[1] != len(UNITS):
        raise ModelError(f"mismatch draws must have {len(UNITS)} units each")
    quiescent = Biquad(params).quiescent_current
    f0, q = np.empty(len(trip)), np.empty(len(trip))
    for k in range(len(trip)):
        model = Biquad(params, UnitErrors(trip[k], gain[k]), quiescent)
        try:
            f0[k], q[k] = model.bandpass_exact()
        except ModelError as error:
            raise ModelError(f"mismatch draw {k}: {error}") from None
    return f0, q


def spread(params, draws=1000, seed=1):
    trip, gain = draw(params, draws, seed)
    f0, q = evaluate(params, trip, gain)
    return Spread(trip, gain, f0, q)
