# ------------------------------------------------------------------------------
# biquad.py   core topology, node equations and their solutions
# ------------------------------------------------------------------------------
import ctypes
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from measure import MeasureError, analysis

from . import ModelError
from .params import FIXED_NETS, UNKNOWN_NETS
from .unit import UnitErrors, UnitModel

# ------------------------------------------------------------------------------
# Topology of soubiq_core
# ------------------------------------------------------------------------------
# name       input    output
UNITS = (
    ("xinv2b",  "v2",    "v2b"),
    ("xin1",    "vin1",  "v2b"),
    ("xload2b", "v2b",   "v2b"),
    ("xint1",   "v2b",   "u1"),
    ("xint2",   "u1",    "v2"),
    ("xdamp",   "v2",    "v2"),
    ("xin2a",   "vin2a", "v2"),
    ("xin2b",   "vin2b", "v2"),
    ("xsum2a",  "v2",    "vo"),
    ("xsum2b",  "v2",    "vo"),
    ("xsum3a",  "vin3",  "vo"),
    ("xsum3b",  "vin3",  "vo"),
    ("xloadoa", "vo",    "vo"),
    ("xloadob", "vo",    "vo"),
)
UNIT_NAMES = tuple(name for name, _, _ in UNITS)
RAIL = "vreg"
OUTPUT = "vo"

INPUTS = ("vin1", "vin2a", "vin2b", "vin3")
CONNECTIONS = {
    "lowpass":  ("vin1",),
    "bandpass": ("vin2a",),
    "highpass": ("vin1", "vin2a", "vin3"),
    "notch":    ("vin2a", "vin3"),
    "allpass":  ("vin2a", "vin2b", "vin3"),
}

BLAS_THREAD_CALLS = ("scipy_openblas_set_num_threads64_", "scipy_openblas_set_num_threads",
                     "openblas_set_num_threads")

F_SIGNAL = 6490.0
THD_LEVELS_VPP = tuple(0.01 * k for k in range(1, 11))
THD_HARMONICS = 9
# An odd count has no Nyquist bin, where d/dt would not be real.
HB_SAMPLES = 63
HB_STEP_VPP = 0.01
NEWTON_STEPS = 80
NEWTON_LIMIT_V = 0.05
NEWTON_TOLERANCE_V = 1e-10


class ConvergenceError(ModelError):
    """Newton did not settle within its step count."""


@dataclass
class Harmonics:
    connection: str
    vpp: float
    freq_hz: float
    waveforms: np.ndarray
    vo_harmonics: np.ndarray
    inside_tables: bool

    @property
    def gain(self):
        return self.vo_harmonics[0] / (self.vpp / 2)

    @property
    def thd_pct(self):
        amplitudes = np.abs(self.vo_harmonics)
        return 100 * float(np.sqrt(np.sum(amplitudes[1:THD_HARMONICS] ** 2)) / amplitudes[0])


@dataclass
class Compression:
    level_vpp: float | None
    reached: bool
    note: str
    levels_vpp: list
    change_db: list


def _one_blas_thread():
    """Hold every OpenBLAS already loaded to one thread.

    The package sets OPENBLAS_NUM_THREADS, which only counts when numpy is
    imported after it (a test session imports numpy first).
    """
    try:
        with open("/proc/self/maps") as maps:
            libraries = {line.split()[-1] for line in maps if "openblas" in line.lower()}
    except OSError:
        return
    for path in libraries:
        try:
            library = ctypes.CDLL(path)
        except OSError:
            continue
        for call in BLAS_THREAD_CALLS:
            if hasattr(library, call):
                getattr(library, call)(1)
                break


_one_blas_thread()


def _newton(evaluate, x, what):
    """Damped Newton on evaluate(x) -> (residual, jacobian), steps bounded by count."""
    for _ in range(NEWTON_STEPS):
        residual, jacobian = evaluate(x)
        try:
            step = np.linalg.solve(jacobian, -residual)
        except np.linalg.LinAlgError:
            raise ConvergenceError(f"{what}: singular Jacobian") from None
        largest = float(np.max(np.abs(step)))
        if not math.isfinite(largest):
            raise ConvergenceError(f"{what}: step is not finite")
        if largest > NEWTON_LIMIT_V:
            step *= NEWTON_LIMIT_V / largest
        x = x + step
        if largest < NEWTON_TOLERANCE_V:
            return x
    raise ConvergenceError(f"{what}: no convergence in {NEWTON_STEPS} Newton steps")


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
# The node equations, with i_k the current of unit k into its output, r_k the
# current it draws from the rail and C the nodal capacitance matrix of the
# units and capacitors:
#
#   v2b, u1, v2, vo   sum of i_k into the node - (C dv/dt) at the node = 0
#   vreg              i_reg - sum of r_k - (C dv/dt) at vreg = 0
#   regulator         i_reg = I_q - Y_reg(f) (V_rail - vreg_v)
#
# With an ideal rail vreg is a fixed net like the inputs.

class Biquad:
    def __init__(self, params, mismatch=None, quiescent_current=None):
        self.params = params
        self.model = UnitModel(params)
        count = len(UNITS)
        if mismatch is None:
            mismatch = UnitErrors(np.zeros(count), np.zeros(count))
        self.offset = np.asarray(mismatch.trip_offset_v, dtype=float)
        self.gain = np.asarray(mismatch.gain_error, dtype=float)
        if self.offset.shape != (count,) or self.gain.shape != (count,):
            raise ModelError(f"mismatch needs {count} trip offsets and {count} gain errors")
        self.nominal = not (np.any(self.offset) or np.any(self.gain))

        # nets and partition
        self.ideal_rail = params.rail.ideal
        if self.ideal_rail:
            self.unknown = tuple(net for net in UNKNOWN_NETS if net != RAIL)
            self.fixed = FIXED_NETS + (RAIL,)
        else:
            self.unknown = UNKNOWN_NETS
            self.fixed = FIXED_NETS
        self.nets = self.unknown + self.fixed
        self.index = {net: k for k, net in enumerate(self.nets)}
        self.size = len(self.unknown)
        self.rail = self.index[RAIL]
        self.output = self.index[OUTPUT]
        self.unit_in = np.array([self.index[net] for _, net, _ in UNITS])
        self.unit_out = np.array([self.index[net] for _, _, net in UNITS])

        self.capacitance = self._capacitance()
        self.fixed_dc = np.array([self._fixed_level(net) for net in self.fixed])
        self._quiescent = quiescent_current
        self._point = None
        self._conductance = None

    def _fixed_level(self, net):
        params = self.params
        levels = {"vcm": params.vcm_v, "vrep": params.vrep_v, "vss": 0.0, RAIL: params.vreg_v}
        return levels.get(net, params.vcm_v)

    def _capacitance(self):
        size = len(self.nets)
        matrix = np.zeros((size, size))
        for capacitor in self.params.capacitors:
            a, b = self.index[capacitor.a], self.index[capacitor.b]
            if a == b:
                continue
            matrix[a, a] += capacitor.farad
            matrix[b, b] += capacitor.farad
            matrix[a, b] -= capacitor.farad
            matrix[b, a] -= capacitor.farad
        unit = self.params.unit_capacitance_f
        for _, net_in, net_out in UNITS:
            terminals = (self.index[net_in], self.index[net_out], self.rail)
            for i, row in enumerate(terminals):
                for j, column in enumerate(terminals):
                    matrix[row, column] += unit[i, j]
        return matrix

    # --------------------------------------------------------------------------
    # Regulator
    # --------------------------------------------------------------------------

    def rail_admittance(self, freq):
        """Y_reg of the regulator alone, clipped to the ends of its table."""
        rail = self.params.rail
        if self.ideal_rail:
            raise ModelError("an ideal rail has no admittance")
        logf = np.log10(np.clip(np.asarray(freq, dtype=float), rail.freq_hz[0], rail.freq_hz[-1]))
        logt = np.log10(rail.freq_hz)
        impedance = (np.interp(logf, logt, rail.impedance_ohm.real)
                     + 1j * np.interp(logf, logt, rail.impedance_ohm.imag))
        return 1.0 / impedance

    def _rail_dc(self):
        return float(self.rail_admittance(0.0).real)

    @property
    def quiescent_current(self):
        """I_q, the nominal core's rail current with the rail at vreg_v."""
        if self._quiescent is None:
            cache = self.params.cache
            if "quiescent_current" not in cache:
                nominal = self if self.nominal else Biquad(self.params)
                voltages = nominal._solve_dc(hold_rail=True)
                cache["quiescent_current"] = float(np.sum(nominal._currents(voltages).rail))
            self._quiescent = cache["quiescent_current"]
        return self._quiescent

    # --------------------------------------------------------------------------
    # Unit currents and KCL
    # --------------------------------------------------------------------------

    def _currents(self, voltages):
        """Unit currents for net voltages of shape (nets,) or (nets, samples)."""
        shape = (-1,) + (1,) * (voltages.ndim - 1)
        return self.model.currents(voltages[self.unit_in], voltages[self.unit_out],
                                   voltages[self.rail], self.offset.reshape(shape),
                                   self.gain.reshape(shape))

    def _kcl(self, voltages):
        """Current into every net from the units, and its stamps (row, column, value)."""
        point = self._currents(voltages)
        current = np.zeros((len(self.nets),) + voltages.shape[1:])
        np.add.at(current, self.unit_out, point.output)
        current[self.rail] -= point.rail.sum(axis=0)

        rail = np.full_like(self.unit_out, self.rail)
        stamps = [
            (self.unit_out, self.unit_in,  point.output_in),
            (self.unit_out, self.unit_out, point.output_out),
            (self.unit_out, rail,          point.output_rail),
            (rail,          self.unit_in,  -point.rail_in),
            (rail,          self.unit_out, -point.rail_out),
            (rail,          rail,          -point.rail_rail),
        ]
        return current, stamps

    def _dense(self, stamps):
        size = len(self.nets)
        matrix = np.zeros((size, size))
        for rows, columns, values in stamps:
            np.add.at(matrix, (rows, columns), values)
        return matrix

    def _jacobian(self, voltages):
        """d(current into net)/d(net voltage) over all nets at a DC point."""
        return self._dense(self._kcl(voltages)[1])

    def _inside(self, voltages):
        shape = (-1,) + (1,) * (voltages.ndim - 1)
        return self.model.covers(voltages[self.unit_in], voltages[self.unit_out],
                                 voltages[self.rail], self.offset.reshape(shape))

    # --------------------------------------------------------------------------
    # Operating point
    # --------------------------------------------------------------------------

    def _solve_dc(self, hold_rail=False):
        size = self.size
        vreg = self.params.vreg_v
        regulated = not self.ideal_rail and not hold_rail
        if regulated:
            quiescent, rail_dc = self.quiescent_current, self._rail_dc()

        def evaluate(x):
            voltages = np.concatenate([x, self.fixed_dc])
            current, stamps = self._kcl(voltages)
            jacobian = self._dense(stamps)[:size, :size]
            residual = current[:size].copy()
            if not self.ideal_rail:
                row = self.rail
                if regulated:
                    residual[row] += quiescent - rail_dc * (x[row] - vreg)
                    jacobian[row, row] -= rail_dc
                else:
                    # rail held at vreg_v: the rail row becomes that equation
                    residual[row] = vreg - x[row]
                    jacobian[row, :] = 0.0
                    jacobian[row, row] = -1.0
            return residual, jacobian

        guess = np.full(size, self.params.vcm_v)
        if not self.ideal_rail:
            guess[self.rail] = vreg
        x = _newton(evaluate, guess, "operating point")
        return np.concatenate([x, self.fixed_dc])

    def operating_point(self):
        if self._point is None:
            voltages = self._solve_dc()
            if not self._inside(voltages):
                raise ModelError("operating point lies outside the device tables")
            self._point = voltages
        voltages = self._point
        point = {net: float(voltages[self.index[net]]) for net in UNKNOWN_NETS}
        point["rail_current_a"] = float(np.sum(self._currents(voltages).rail))
        point["quiescent_current_a"] = (point["rail_current_a"] if self.ideal_rail
                                        else self.quiescent_current)
        return point

    def unit_small_signal(self):
        """gm and gds of one nominal unit at its trip point on vreg_v."""
        trip = self.model.trip_point(self.params.vreg_v)
        gm, gds = self.model.small_signal(trip, trip, self.params.vreg_v)
        gain_db = 20 * math.log10(gm / gds) if gds > 0 else None
        return {"trip_v": trip, "gm_s": gm, "gds_s": gds, "gain_db": gain_db}

    def conductance_check(self):
        """Relative gaps of gm and gds between the tables and the unit's .ac figures."""
        trip = self.model.trip_point(self.params.vreg_v)
        tables = self.model.terminal_conductance(trip, self.params.vreg_v)
        given = self.params.unit_conductance_s
        gaps = {}
        for name, (i, j) in {"gm": (1, 0), "gds": (1, 1)}.items():
            reference = given[i, j]
            gaps[name] = (abs(tables[i, j] - reference) / abs(reference)
                          if reference != 0 else None)
        return gaps

    # --------------------------------------------------------------------------
    # Small signal
    # --------------------------------------------------------------------------

    def _system(self, freq):
        """Nodal matrix A(f) = G + jwC (+ Y_reg), split into unknown and fixed columns."""
        if self._conductance is None:
            self.operating_point()
            self._conductance = -self._jacobian(self._point)
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        omega = 2 * np.pi * freq[:, None, None]
        matrix = self._conductance[None] + 1j * omega * self.capacitance[None]
        if not self.ideal_rail:
            matrix[:, self.rail, self.rail] += self.rail_admittance(freq)
        size = self.size
        return matrix[:, :size, :size], matrix[:, :size, size:]

    def _drive(self, nets):
        drive = np.zeros(len(self.fixed))
        for net in nets:
            drive[self.fixed.index(net)] = 1.0
        return drive

    def node_response(self, nets, freq):
        """Unknown node voltages per volt on the listed fixed nets."""
        unknown, fixed = self._system(freq)
        right = -fixed @ self._drive(nets)
        return np.linalg.solve(unknown, right[..., None])[..., 0]

    def response(self, connection, freq):
        if connection not in CONNECTIONS:
            raise ModelError(f"unknown connection {connection!r}")
        return self.node_response(CONNECTIONS[connection], freq)[:, self.output]

    def transimpedance(self, freq):
        """vo per ampere injected into each unknown node, shape (freq, unknown)."""
        unknown, _ = self._system(freq)
        # row of the inverse through the transposed system
        transposed = np.swapaxes(unknown, 1, 2)
        select = np.zeros((len(transposed), self.size, 1))
        select[:, self.output] = 1.0
        return np.linalg.solve(transposed, select)[..., 0]

    # --------------------------------------------------------------------------
    # Band-pass f0 and Q
    # --------------------------------------------------------------------------

    def bandpass_grid(self, freq):
        freq = np.asarray(freq, dtype=float)
        try:
            return analysis.bandpass(freq, self.response("bandpass", freq))
        except MeasureError as error:
            raise ModelError(f"band-pass on the grid: {error}") from None

    def bandpass_exact(self):
        """Peak of |H| by Brent's method and the -3 dB points by root finding."""
        def magnitude(logf):
            return float(np.abs(self.response("bandpass", [10 ** logf])[0]))

        logf = np.linspace(0.0, 7.0, 701)
        gain = np.abs(self.response("bandpass", 10 ** logf))
        peak = int(np.argmax(gain))
        if peak == 0 or peak == len(logf) - 1:
            raise ModelError("band-pass peak lies outside 1 Hz to 10 MHz")
        found = minimize_scalar(lambda x: -magnitude(x), bounds=(logf[peak - 1], logf[peak + 1]),
                                method="bounded", options={"xatol": 1e-12})
        centre, top = float(found.x), -float(found.fun)

        level = top / math.sqrt(2)
        below = np.nonzero(gain[:peak] < level)[0]
        above = peak + np.nonzero(gain[peak:] < level)[0]
        if len(below) == 0 or len(above) == 0:
            raise ModelError("a -3 dB point of the band-pass lies outside 1 Hz to 10 MHz")
        low = brentq(lambda x: magnitude(x) - level, logf[below[-1]], centre, xtol=1e-14)
        high = brentq(lambda x: magnitude(x) - level, centre, logf[above[0]], xtol=1e-14)
        f0 = 10 ** centre
        return f0, f0 / (10 ** high - 10 ** low)

    # --------------------------------------------------------------------------
    # Harmonic balance
    # --------------------------------------------------------------------------

    def _hb_operators(self, freq, samples):
        """Time-domain matrices of d/dt and of the regulator over one period."""
        harmonics = np.arange(samples // 2 + 1)
        identity = np.eye(samples)
        spectrum = np.fft.rfft(identity, axis=0)
        derivative = np.fft.irfft(2j * np.pi * freq * harmonics[:, None] * spectrum,
                                  n=samples, axis=0)
        regulator = None
        if not self.ideal_rail:
            admittance = self.rail_admittance(harmonics * freq)
            admittance[0] = self._rail_dc()
            regulator = np.fft.irfft(admittance[:, None] * spectrum, n=samples, axis=0)
        return derivative, regulator

    def _fixed_waves(self, connection, vpp, phase):
        waves = np.repeat(self.fixed_dc[:, None], len(phase), axis=1)
        for net in CONNECTIONS[connection]:
            waves[self.fixed.index(net)] += 0.5 * vpp * np.cos(phase)
        return waves

    def _small_signal_waves(self, connection, vpp, freq, phase):
        nodes = self.node_response(CONNECTIONS[connection], [freq])[0]
        swing = np.real(nodes[:, None] * 0.5 * vpp * np.exp(1j * phase[None]))
        return self._point[:self.size, None] + swing

    def harmonic_balance(self, connection, vpp, freq=F_SIGNAL, samples=HB_SAMPLES, guess=None):
        """Periodic steady state for vpp on the connection's inputs, as a cosine."""
        if connection not in CONNECTIONS:
            raise ModelError(f"unknown connection {connection!r}")
        if samples % 2 == 0 or samples < 2 * THD_HARMONICS + 1:
            raise ModelError(f"harmonic balance needs an odd sample count of at least "
                             f"{2 * THD_HARMONICS + 1}")
        self.operating_point()
        size, count = self.size, samples
        phase = 2 * np.pi * np.arange(count) / count
        fixed = self._fixed_waves(connection, vpp, phase)
        derivative, regulator = self._hb_operators(freq, count)
        capacitive = np.kron(self.capacitance[:size, :size], derivative)
        fixed_current = -self.capacitance[:size, size:] @ (fixed @ derivative.T)
        if guess is None:
            guess = self._small_signal_waves(connection, vpp, freq, phase)
        vreg = self.params.vreg_v
        if regulator is not None:
            quiescent = self.quiescent_current
        samples_index = np.arange(count)

        def evaluate(x):
            waves = x.reshape(size, count)
            voltages = np.vstack([waves, fixed])
            current, stamps = self._kcl(voltages)
            residual = current[:size] - self.capacitance[:size, :size] @ (waves @ derivative.T)
            residual += fixed_current
            jacobian = -capacitive.copy()
            if regulator is not None:
                row = self.rail
                residual[row] += quiescent - regulator @ (waves[row] - vreg)
                block = slice(row * count, (row + 1) * count)
                jacobian[block, block] -= regulator
            for rows, columns, values in stamps:
                keep = (rows < size) & (columns < size)
                if not np.any(keep):
                    continue
                rows_t = (rows[keep, None] * count + samples_index[None]).ravel()
                columns_t = (columns[keep, None] * count + samples_index[None]).ravel()
                np.add.at(jacobian, (rows_t, columns_t), np.asarray(values)[keep].ravel())
            return residual.ravel(), jacobian

        what = f"harmonic balance, {connection} at {vpp * 1e3:.1f} mVpp"
        x = _newton(evaluate, np.asarray(guess, dtype=float).ravel(), what)
        waves = x.reshape(size, count)
        spectrum = np.fft.rfft(waves[self.output]) * 2 / count
        inside = self._inside(np.vstack([waves, fixed]))
        return Harmonics(connection, vpp, freq, waves, spectrum[1:THD_HARMONICS + 1], inside)

    def _scaled_guess(self, previous, vpp):
        if previous is None:
            return None
        dc = self._point[:self.size, None]
        return dc + (previous.waveforms - dc) * (vpp / previous.vpp)

    def _advance(self, connection, previous, target, freq, samples, halvings=6):
        """Solve at target from the last solution, halving the step when Newton fails."""
        pending, failures = [target], 0
        while pending:
            level = pending[-1]
            try:
                solution = self.harmonic_balance(connection, level, freq, samples,
                                                 self._scaled_guess(previous, level))
            except ConvergenceError:
                failures += 1
                if failures > halvings:
                    raise
                start = 0.0 if previous is None else previous.vpp
                pending.append(0.5 * (start + level))
                continue
            pending.pop()
            previous = solution
        return previous

    def hb_path(self, connection, levels_vpp, freq=F_SIGNAL, samples=HB_SAMPLES):
        """Harmonic balance at rising levels, each started from the last solution."""
        results, previous = [], None
        for level in levels_vpp:
            previous = self._advance(connection, previous, level, freq, samples)
            results.append(previous)
        return results

    def _levels_to(self, vpp):
        steps = max(1, math.ceil(vpp / HB_STEP_VPP - 1e-9))
        return [vpp * (k + 1) / steps for k in range(steps)]

    def _checked(self, solution):
        if not solution.inside_tables:
            raise ModelError(f"{solution.connection} at {solution.vpp * 1e3:.1f} mVpp drives the "
                             f"units outside the device tables")
        return solution

    def thd(self, connection, vpp, f=F_SIGNAL):
        solution = self.hb_path(connection, self._levels_to(vpp), f)[-1]
        return self._checked(solution).thd_pct

    def thd_sweep(self, connection, levels_vpp=THD_LEVELS_VPP, f=F_SIGNAL):
        levels = sorted(levels_vpp)
        path = self.hb_path(connection, levels, f)
        return {solution.vpp: self._checked(solution).thd_pct for solution in path}

    def largest_input_vpp(self):
        """Largest sine on an input that keeps every gate inside the tables."""
        nmos, pmos = self.model.nmos, self.model.pmos
        vcm, vreg = self.params.vcm_v, self.params.vreg_v
        down = vcm - max(nmos.gate[0], vreg - pmos.gate[1])
        up = min(nmos.gate[1], vreg - pmos.gate[0]) - vcm
        return 2 * max(0.0, min(down, up))

    def compression_1db(self, f=F_SIGNAL, step_vpp=HB_STEP_VPP, max_steps=120):
        """Band-pass input level where the fundamental gain is 1 dB under its small-signal value."""
        small = abs(self.response("bandpass", [f])[0])
        ceiling = self.largest_input_vpp()
        levels, changes, previous = [], [], None

        def flagged(note):
            return Compression(None, False, note, levels, changes)

        for k in range(1, max_steps + 1):
            level = k * step_vpp
            if level > ceiling:
                return flagged(f"not reached below {level * 1e3:.0f} mVpp, where the input "
                               f"leaves the device tables")
            try:
                solution = self._advance("bandpass", previous, level, f, HB_SAMPLES)
            except ModelError as error:
                return flagged(f"harmonic balance failed at {level * 1e3:.0f} mVpp: {error}")
            if not solution.inside_tables:
                return flagged(f"units leave the device tables at {level * 1e3:.0f} mVpp")
            levels.append(level)
            changes.append(20 * math.log10(abs(solution.gain) / small))
            previous = solution
            if changes[-1] <= -1.0:
                below, change_below = (levels[-2], changes[-2]) if k > 1 else (0.0, 0.0)
                share = (-1.0 - change_below) / (changes[-1] - change_below)
                crossing = below + share * (level - below)
                return Compression(crossing, True, "", levels, changes)
        return flagged(f"not reached in {max_steps} steps up to {levels[-1] * 1e3:.0f} mVpp")
