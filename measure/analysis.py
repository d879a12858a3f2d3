# ------------------------------------------------------------------------------
# analysis.py   frequency and time-domain figures
# ------------------------------------------------------------------------------
import numpy as np

from . import MeasureError


def db(h):
    return 20 * np.log10(np.abs(h))


def _interp_log(freq, values, f):
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(np.log10(f), np.log10(freq), values))


def gain_db_at(freq, h, f):
    return _interp_log(freq, db(h), f)


def phase_deg_at(freq, h, f):
    return _interp_log(freq, np.degrees(np.unwrap(np.angle(h))), f)


def _crossing(x, y, level, index_range):
    for k in index_range:
        a, b = y[k], y[k + 1]
        if (a - level) * (b - level) <= 0 and a != b:
            return x[k] + (level - a) * (x[k + 1] - x[k]) / (b - a)
    return None


# ------------------------------------------------------------------------------
# Band-pass
# ------------------------------------------------------------------------------

def bandpass(freq, h):
    """Peak frequency, peak gain in dB and Q from the -3 dB points."""
    gain = db(h)
    peak = int(np.argmax(gain))
    if peak == 0 or peak == len(freq) - 1:
        raise MeasureError("band-pass peak lies at the end of the sweep")

    logf = np.log10(freq)
    a, b, c = gain[peak - 1:peak + 2]
    denominator = a - 2 * b + c
    shift = 0.5 * (a - c) / denominator if denominator != 0 else 0.0
    step = 0.5 * (logf[peak + 1] - logf[peak - 1])
    f0 = 10 ** (logf[peak] + shift * step)
    peak_db = b - 0.25 * (a - c) * shift

    level = peak_db - 3.0103
    low = _crossing(logf, gain, level, range(peak - 1, -1, -1))
    high = _crossing(logf, gain, level, range(peak, len(freq) - 1))
    if low is None or high is None:
        raise MeasureError("a -3 dB point lies outside the sweep")
    bandwidth = 10 ** high - 10 ** low
    return f0, peak_db, f0 / bandwidth


# ------------------------------------------------------------------------------
# Response shapes
# ------------------------------------------------------------------------------

def response_figures(kind, freq, h, f0):
    """Figures and pass flag of one universal-biquad connection at vout."""
    low, high = f0 / 10, 10 * f0
    if kind == "lowpass":
        figures = {"lp_gain_low_db": gain_db_at(freq, h, low),
                   "lp_gain_high_db": gain_db_at(freq, h, high)}
        ok = abs(figures["lp_gain_low_db"]) <= 1 and figures["lp_gain_high_db"] <= -37
    elif kind == "bandpass":
        f_peak, peak_db, q = bandpass(freq, h)
        figures = {"bp_peak_db": peak_db, "bp_f0_hz": f_peak, "bp_q": q}
        ok = abs(peak_db) <= 1
    elif kind == "highpass":
        figures = {"hp_gain_high_db": gain_db_at(freq, h, high),
                   "hp_gain_low_db": gain_db_at(freq, h, low)}
        ok = abs(figures["hp_gain_high_db"]) <= 1 and figures["hp_gain_low_db"] <= -37
    elif kind == "notch":
        figures = {"notch_depth_db": gain_db_at(freq, h, f0),
                   "notch_gain_low_db": gain_db_at(freq, h, low),
                   "notch_gain_high_db": gain_db_at(freq, h, high)}
        ok = (figures["notch_depth_db"] <= -20 and abs(figures["notch_gain_low_db"]) <= 1
              and abs(figures["notch_gain_high_db"]) <= 1)
    elif kind == "allpass":
        band = (freq >= low) & (freq <= high)
        if np.count_nonzero(band) < 3:
            raise MeasureError("all-pass sweep holds too few points from f0/10 to 10 f0")
        gains = np.concatenate([db(h[band]), [gain_db_at(freq, h, low), gain_db_at(freq, h, high)]])
        worst = float(gains[np.argmax(np.abs(gains))])
        turn = phase_deg_at(freq, h, f0) - phase_deg_at(freq, h, freq[0])
        figures = {"ap_worst_gain_db": worst, "ap_phase_turn_deg": abs(turn)}
        ok = abs(worst) <= 1 and abs(abs(turn) - 180) <= 20
    else:
        raise MeasureError(f"unknown response {kind!r}")
    return ok, figures


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_margin(freq, loop_gain):
    """DC loop gain and phase margin of a return ratio T (positive T = negative feedback)."""
    dc = loop_gain[0]
    if dc.real <= 0:
        raise MeasureError(f"loop gain at {freq[0]:g} Hz is {dc.real:.3g}: positive feedback")
    magnitude = db(loop_gain)
    if magnitude[0] <= 0:
        raise MeasureError("loop gain never exceeds one")
    logf = np.log10(freq)
    crossing = _crossing(logf, magnitude, 0.0, range(len(freq) - 1))
    if crossing is None:
        raise MeasureError("loop gain does not fall to one within the sweep")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_at = float(np.interp(crossing, logf, phase))
    return float(np.abs(dc)), 10 ** crossing, 180 + phase_at


def closed_impedance(open_impedance, loop_gain):
    """Impedance at the loop's breaking node once closed: Z_open / (1 + T)."""
    return open_impedance / (1 + loop_gain)


def impedance_figures(freq, impedance, f_band, f_spot):
    """Largest |Z| from the first point to f_band, and |Z| at f_spot, in ohms."""
    band = freq <= f_band
    if not np.any(band) or freq[-1] < f_spot:
        raise MeasureError("sweep does not cover the impedance band")
    worst = max(float(np.max(np.abs(impedance[band]))),
                10 ** (gain_db_at(freq, impedance, f_band) / 20))
    return worst, 10 ** (gain_db_at(freq, impedance, f_spot) / 20)


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def rejection(freq, h, f_max, f_spot):
    """Worst rejection in dB up to f_max, and the rejection at f_spot."""
    band = freq <= f_max
    if not np.any(band) or freq[-1] < f_max:
        raise MeasureError(f"sweep does not reach {f_max:g} Hz")
    worst = float(np.min(-db(h[band])))
    worst = min(worst, -gain_db_at(freq, h, f_max))
    return worst, -gain_db_at(freq, h, f_spot)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def _window(time, value, frequency, periods, end):
    start = end - periods / frequency
    if start < time[0] or end > time[-1] + 1e-12:
        raise MeasureError("record is shorter than the analysis window")
    points = 256 * periods
    grid = start + np.arange(points) * (end - start) / points
    return np.interp(grid, time, value)


def harmonics(time, value, frequency, periods, end=None, count=9):
    """Amplitudes of the first `count` harmonics over whole periods ending at `end`."""
    end = time[-1] if end is None else end
    samples = _window(time, value, frequency, periods, end)
    spectrum = np.fft.rfft(samples) * 2 / len(samples)
    return np.abs(spectrum[[periods * k for k in range(1, count + 1)]])


def thd_pct(time, value, frequency, periods):
    amplitudes = harmonics(time, value, frequency, periods)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return 100 * float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def check_dead(levels, live=0.01):
    """Fail when any named node already sits at or above `live` volts."""
    awake = {name: value for name, value in levels.items() if abs(value) >= live}
    if awake:
        listed = ", ".join(f"{name} {value * 1e3:.1f} mV" for name, value in awake.items())
        raise MeasureError(f"nodes are live before the supply ramp: {listed}")


def check_working(point, rail_tolerance=2e-3, vcm_least=0.1):
    """Fail unless the operating point is the regulated state, not the dead one."""
    error = point["vreg"] - point["vrep"]
    if abs(error) > rail_tolerance:
        raise MeasureError(f"VREG is {error * 1e3:+.1f} mV from VREP at the operating point "
                           f"(VREP {point['vrep'] * 1e3:.1f} mV, VREG {point['vreg'] * 1e3:.1f} mV)")
    if point["vcm"] < vcm_least:
        raise MeasureError(f"vcm is {point['vcm'] * 1e3:.1f} mV at the operating point")


def settle_time(time, signals, ramp_start, band=1e-3, hold=0.5e-3):
    """Time from ramp_start until every signal stays within band of its final value.

    The final value is the last sample, so each signal must also have held
    within a quarter of the band over the last `hold` seconds of the run.
    Returns the latest settle time and each signal's own.
    """
    if time[-1] - time[0] <= hold:
        raise MeasureError("record is shorter than the final hold")
    tail = time >= time[-1] - hold
    own = {}
    for name, value in signals.items():
        final = value[-1]
        drift = float(np.max(value[tail]) - np.min(value[tail]))
        if drift > band / 4:
            raise MeasureError(f"{name} moves {drift * 1e3:.2f} mV in the last "
                               f"{hold * 1e6:.0f} us, so the run ends before it settles")
        outside = np.nonzero(np.abs(value - final) > band)[0]
        if len(outside) == 0:
            raise MeasureError(f"{name} is within the band from the start, so the ramp was not seen")
        own[name] = float(time[outside[-1] + 1] - ramp_start)
    return max(own.values()), own


# ------------------------------------------------------------------------------
# Power-down and wake
# ------------------------------------------------------------------------------

def mean_after(time, value, start):
    """Time average of value from start to the end of the record."""
    keep = time >= start
    if np.count_nonzero(keep) < 2 or time[-1] - start <= 0:
        raise MeasureError(f"record ends before {start * 1e6:.0f} us")
    t, v = time[keep], value[keep]
    area = np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2
    return float(area / (t[-1] - t[0]))


def settle_after(time, signals, references, start, band=1e-3):
    """Time from start until each signal stays within band of its reference.

    A signal must leave the band after start (else the step was not seen) and
    end inside it (else the run ends before it settles). Returns the latest
    settle time and each signal's own.
    """
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"record ends before {start * 1e6:.0f} us")
    own = {name: _back_within(name, time, value, references[name], after, band) - start
           for name, value in signals.items()}
    return max(own.values()), own


def _back_within(name, time, value, reference, after, band):
    """First time after which value stays within band of reference, where `after` holds."""
    outside = np.nonzero(after & (np.abs(value - reference) > band))[0]
    if len(outside) == 0:
        raise MeasureError(f"{name} stays within the band, so the step was not seen")
    if outside[-1] == len(time) - 1:
        raise MeasureError(f"{name} ends {(value[-1] - reference) * 1e3:+.2f} mV "
                           "from its reference, so the run ends before it settles")
    return float(time[outside[-1] + 1])


def enable_edges(time, enable):
    """Falling and rising times of the enable, where it crosses half its high level."""
    high = float(np.max(enable))
    if high <= 0 or float(np.min(enable)) > 0.1 * high:
        raise MeasureError("enable does not switch")
    return _edges(time, enable, 0.5 * high, False), _edges(time, enable, 0.5 * high, True)


def period_levels(time, value, frequency, steps=8, points=64):
    """Mean and fundamental amplitude over sliding windows of one period.

    Windows start every 1/steps of a period. Returns the window end times, the
    means and the amplitudes at `frequency`.
    """
    period = 1 / frequency
    starts = np.arange(time[0], time[-1] - period + 1e-12, period / steps)
    if len(starts) < 2:
        raise MeasureError("record is shorter than two windows of one period")
    phase = np.arange(points) / points
    grid = starts[:, None] + period * phase[None, :]
    samples = np.interp(grid, time, value)
    means = samples.mean(axis=1)
    amplitudes = 2 * np.abs((samples * np.exp(-2j * np.pi * phase)).mean(axis=1))
    return starts + period, means, amplitudes


def mode_change(time, signals, frequency, off_at, on_at, reference_periods=4, band=1e-3):
    """Time after on_at until the per-period levels are back within band.

    signals maps a name to (waveform, with_amplitude). Each waveform gives its
    per-period mean, and those flagged also their amplitude at `frequency`. The
    reference is the average of the windows in the reference_periods before
    off_at. Returns the latest settle time and each level's own.
    """
    period = 1 / frequency
    if off_at - reference_periods * period < time[0] or not off_at < on_at < time[-1]:
        raise MeasureError("the record does not hold the reference, off and on times")
    own = {}
    for name, (value, with_amplitude) in signals.items():
        ends, means, amplitudes = period_levels(time, value, frequency)
        levels = {f"{name}_mean": means}
        if with_amplitude:
            levels[f"{name}_amplitude"] = amplitudes
        before = (ends <= off_at) & (ends - period >= off_at - reference_periods * period)
        after = ends - period >= on_at
        for level_name, level in levels.items():
            own[level_name] = _back_within(level_name, ends, level, level[before].mean(),
                                           after, band) - on_at
    return max(own.values()), own


# ------------------------------------------------------------------------------
# f0 trim
# ------------------------------------------------------------------------------

def error_pct(value, target):
    """Distance of value from target, in percent of target."""
    if target <= 0:
        raise MeasureError(f"target {target:g} is not positive")
    return 100 * abs(value - target) / target


def trim_span(f_lowest_code, f_reset, f_highest_code):
    """How far the end codes move f0 above and below the reset code, in percent."""
    if min(f_lowest_code, f_reset, f_highest_code) <= 0:
        raise MeasureError("a trim frequency is not positive")
    return 100 * (f_lowest_code / f_reset - 1), 100 * (1 - f_highest_code / f_reset)


def trim_steps(frequencies):
    """Largest f0 step between neighbouring codes in percent, and the number of steps that lower f0.

    frequencies holds f0 at codes 0, 1, 2 and so on. A step that raises f0
    counts as a step of its own size, so a swapped bank reads large too.
    """
    frequencies = np.asarray(frequencies, float)
    if frequencies.size < 2 or np.any(frequencies <= 0):
        raise MeasureError("a trim sweep needs two or more positive frequencies")
    steps = 100 * (frequencies[:-1] - frequencies[1:]) / frequencies[:-1]
    return float(np.max(np.abs(steps))), int(np.count_nonzero(steps > 0))


# ------------------------------------------------------------------------------
# Sampled output
# ------------------------------------------------------------------------------

def _turns(clock, level, rising):
    """Indices of the last point before each crossing of `level` in one direction."""
    above = clock > level
    turns = np.nonzero(above[1:] != above[:-1])[0]
    return turns[above[turns + 1] == rising]


def _edges(time, clock, level, rising):
    turns = _turns(clock, level, rising)
    fraction = (level - clock[turns]) / (clock[turns + 1] - clock[turns])
    return time[turns] + fraction * (time[turns + 1] - time[turns])


def held_samples(time, clock, held, reference, start, end_level=0.9):
    """Held samples against the reference from `start` on.

    Track is the time the clock is above half its high level. A sample is the
    held value at the last point of each track phase with the clock still
    above `end_level` of its high level, so the charge that the switch injects
    as it opens is left out. Returns the sample times, the errors held minus
    reference in volts, the sample rate in Hz and the track time in seconds.
    """
    high = float(np.max(clock))
    if high <= 0 or float(np.min(clock)) > 0.1 * high:
        raise MeasureError("sample clock does not switch")
    rises = _edges(time, clock, 0.5 * high, True)
    falls = _edges(time, clock, 0.5 * high, False)
    if len(rises) < 2:
        raise MeasureError("fewer than two track phases in the record")

    periods = np.diff(rises)
    period = float(np.mean(periods))
    if np.max(np.abs(periods - period)) > 1e-3 * period:
        raise MeasureError("sample clock period is not constant")
    tracks = np.array([falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)])
    if len(tracks) == 0:
        raise MeasureError("no track phase ends in the record")

    ends = _turns(clock, end_level * high, False)
    ends = ends[time[ends] >= start]
    if len(ends) == 0:
        raise MeasureError(f"no sample after {start * 1e3:g} ms")
    errors = held[ends] - np.interp(time[ends], time, reference)
    return time[ends], errors, 1 / period, float(np.mean(tracks))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(values[np.argmax(np.abs(values))])
