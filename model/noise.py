# ------------------------------------------------------------------------------
# noise.py   output noise density, integral and long record
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import welch

from . import ModelError
from .biquad import INPUTS, RAIL, UNIT_NAMES, UNITS

BAND_HZ = (100.0, 20e3)
BAND_POINTS = 4000
RECORD_SAMPLES = 2 ** 17
RECORD_RATE_HZ = 131072.0
RECORD_SEED = 20240
WELCH_SEGMENT = 2 ** 14

# The unit's spectrum rises above a few hundred kHz, which a thermal floor
# can't follow, so the fit stops at 100 kHz, above the band and the record.
FIT_LIMIT_HZ = 100e3


@dataclass(frozen=True)
class NoiseFit:
    thermal_a2_hz: float
    flicker_a2: float
    alpha: float
    worst_error: float

    def __call__(self, freq):
        freq = np.asarray(freq, dtype=float)
        return self.thermal_a2_hz + self.flicker_a2 / freq ** self.alpha


# ------------------------------------------------------------------------------
# Unit noise fit
# ------------------------------------------------------------------------------

def fit_unit_noise(params):
    """S(f) = S_th + K_f / f^alpha, fitted to the unit's spectrum in log terms."""
    cache = params.cache
    if "noise_fit" in cache:
        return cache["noise_fit"]
    keep = params.unit_noise.freq_hz <= FIT_LIMIT_HZ
    freq, psd = params.unit_noise.freq_hz[keep], params.unit_noise.psd[keep]
    if len(freq) < 3:
        raise ModelError(f"unit noise holds fewer than three points up to {FIT_LIMIT_HZ:g} Hz")
    target = np.log(psd)

    thermal = float(np.min(psd))
    flicker = max(float(psd[0]) - thermal, 1e-9 * thermal) * freq[0]

    def misfit(x):
        return np.log(np.exp(x[0]) + np.exp(x[1]) / freq ** x[2]) - target

    found = least_squares(misfit, [math.log(thermal), math.log(flicker), 1.0],
                          bounds=([-200.0, -300.0, 0.3], [0.0, 0.0, 2.5]), x_scale=[1.0, 1.0, 0.1])
    if not found.success:
        raise ModelError(f"unit noise fit failed: {found.message}")
    thermal_fit, flicker_fit, alpha = math.exp(found.x[0]), math.exp(found.x[1]), float(found.x[2])
    worst = float(np.max(np.abs(np.expm1(misfit(found.x)))))
    fit = NoiseFit(thermal_fit, flicker_fit, alpha, worst)
    cache["noise_fit"] = fit
    return fit


def _interpolate(freq, grid, values):
    """Table value in log frequency, log-log where the table is positive, held at its ends."""
    logf = np.log10(np.clip(freq, grid[0], grid[-1]))
    if np.all(values > 0):
        return 10 ** np.interp(logf, np.log10(grid), np.log10(values))
    return np.interp(logf, np.log10(grid), values)


# ------------------------------------------------------------------------------
# Sources and their transfer to vo
# ------------------------------------------------------------------------------

def sources(biquad, freq):
    """Each independent noise source's density and its transfer to vo, as {name: (psd, transfer)}.

    The units carry current noise, the rail and vcm voltage noise.
    """
    freq = np.asarray(freq, dtype=float)
    params = biquad.params
    unit_psd = fit_unit_noise(params)(freq)
    impedance = biquad.transimpedance(freq)
    found = {}
    for name, (_, _, net) in zip(UNIT_NAMES, UNITS):
        found[name] = (unit_psd, impedance[:, biquad.index[net]])

    # The rail noise enters as a Norton current v_n Y_reg at vreg, or as the
    # rail voltage itself when the rail is ideal. vcm noise moves every input
    # and the vcm net together.
    if biquad.ideal_rail:
        rail_transfer = biquad.node_response((RAIL,), freq)[:, biquad.output]
    else:
        rail_transfer = impedance[:, biquad.rail] * biquad.rail_admittance(freq)
    vcm_transfer = biquad.node_response(INPUTS + ("vcm",), freq)[:, biquad.output]

    # Rail and vcm noise share the control current and the replica, so they are
    # split into two independent sources (a Cholesky factor of their 2 x 2
    # density matrix): one that drives the rail and the part of vcm that goes
    # with it, and the rest of vcm.
    bias = params.bias_noise
    rail_psd = _interpolate(freq, bias.freq_hz, bias.rail_psd)
    vcm_psd = _interpolate(freq, bias.freq_hz, bias.vcm_psd)
    cross = (_interpolate(freq, bias.freq_hz, bias.cross.real)
             + 1j * _interpolate(freq, bias.freq_hz, bias.cross.imag))
    root = np.sqrt(rail_psd)
    shared = np.divide(np.conj(cross), root, out=np.zeros_like(cross), where=root > 0)
    alone = np.sqrt(np.maximum(vcm_psd - np.abs(shared) ** 2, 0.0))
    unit_density = np.ones_like(freq)
    found["bias"] = (unit_density, root * rail_transfer + shared * vcm_transfer)
    found["vcm"] = (unit_density, alone * vcm_transfer)
    return found


def output_psd(biquad, freq):
    """Output noise density at vo in V^2/Hz."""
    return sum(psd * np.abs(transfer) ** 2 for psd, transfer in sources(biquad, freq).values())


def shares(biquad, low=BAND_HZ[0], high=BAND_HZ[1], points=BAND_POINTS):
    """Integrated output noise of each source in uVrms."""
    freq = np.geomspace(low, high, points)
    return {name: 1e6 * math.sqrt(np.trapezoid(psd * np.abs(transfer) ** 2, freq))
            for name, (psd, transfer) in sources(biquad, freq).items()}


def integrated_uvrms(biquad, low=BAND_HZ[0], high=BAND_HZ[1], points=BAND_POINTS):
    if not 0 < low < high:
        raise ModelError(f"noise band {low:g} Hz to {high:g} Hz is not a band")
    freq = np.geomspace(low, high, points)
    return 1e6 * math.sqrt(float(np.trapezoid(output_psd(biquad, freq), freq)))


# ------------------------------------------------------------------------------
# Long record
# ------------------------------------------------------------------------------

def long_record(biquad, samples=RECORD_SAMPLES, rate=RECORD_RATE_HZ, seed=RECORD_SEED):
    """Output noise record at vo, each source's white noise shaped in frequency.

    Every source draws from its own generator, spawned from one seed. A bin
    holds sqrt(S(f) rate / 2) |H(f)| times the white spectrum, so the record's
    variance is the one-sided integral of S |H|^2.
    """
    if samples < 1024 or samples % 2:
        raise ModelError("a noise record needs an even count of at least 1024 samples")
    freq = np.fft.rfftfreq(samples, 1.0 / rate)
    found = sources(biquad, freq[1:])
    generators = np.random.SeedSequence(seed).spawn(len(found))
    spectrum = np.zeros(len(freq), dtype=complex)
    for child, (psd, transfer) in zip(generators, found.values()):
        white = np.fft.rfft(np.random.default_rng(child).standard_normal(samples))
        spectrum[1:] += white[1:] * np.sqrt(psd * rate / 2) * transfer
    return np.arange(samples) / rate, np.fft.irfft(spectrum, n=samples)


def record_spectrum(record, rate=RECORD_RATE_HZ, segment=WELCH_SEGMENT):
    """Welch density of a record in V^2/Hz, Hann windows with half overlap."""
    if len(record) < segment:
        raise ModelError(f"record of {len(record)} samples is shorter than one segment")
    return welch(record, fs=rate, window="hann", nperseg=segment, detrend="constant")


def band_uvrms(freq, psd, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Integral of a density over the bins whose centres lie in the band."""
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 2:
        raise ModelError("spectrum holds fewer than two bins in the band")
    step = freq[1] - freq[0]
    return 1e6 * math.sqrt(float(np.sum(psd[band]) * step))
