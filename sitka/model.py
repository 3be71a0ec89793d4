# ------------------------------------------------------------------------------
# model.py: behavioural model of the sitka-charge channel
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import trapezoid

from sitka import InputError

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

BOLTZMANN          = 1.380649e-23
ELEMENTARY_CHARGE  = 1.602176634e-19

# bench electrode and leakage (electrode.inc)
ELECTRODE_F        = 5e-12
LEAKAGE_A          = 1e-9

UNITS = {
    "high": 1,
    "low":  10,
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------


def _table(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise InputError(f"{what}: needs two matching columns of at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise InputError(f"{what}: non-finite value")

    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise InputError(f"{what}: repeated abscissa")
    return x, y


def _interpolate(x, y, at):
    # straight extension beyond the ends with the end slopes
    at = np.asarray(at, dtype=float)
    inside = np.interp(at, x, y)
    low = y[0] + (at - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    high = y[-1] + (at - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return np.where(at < x[0], low, np.where(at > x[-1], high, inside))


@dataclass(frozen=True)
class Amplifier:
    """CSA open loop: IN - VREF that holds AOUT - VREF at each output level."""

    output_v: np.ndarray
    input_v: np.ndarray
    unity_hz: float

    @classmethod
    def from_sweep(cls, output_v, input_v, unity_hz):
        output_v, input_v = _table(output_v, input_v, "open-loop sweep")
        if np.any(np.diff(input_v) >= 0):
            raise InputError("open-loop sweep: IN must fall as AOUT rises (an inverting amplifier)")
        if not unity_hz > 0:
            raise InputError(f"open-loop unity-gain frequency must be positive, got {unity_hz!r}")
        return cls(output_v, input_v, float(unity_hz))

    @classmethod
    def ideal(cls):
        return cls(np.array([-10.0, 10.0]), np.array([0.0, 0.0]), math.inf)

    def input_for(self, output_v):
        return _interpolate(self.output_v, self.input_v, output_v)

    def gain(self, output_v):
        slope = np.gradient(self.input_v, self.output_v)
        return -1 / np.interp(output_v, self.output_v, slope)


@dataclass(frozen=True)
class Element:
    """Discharge element of one feedback unit: current from FOUT into IN."""

    volts: np.ndarray
    amps: np.ndarray

    @classmethod
    def from_staircase(cls, volts, amps):
        volts, amps = _table(volts, amps, "element staircase")
        if np.any(np.diff(amps) <= 0):
            raise InputError("element staircase: current must rise with FOUT - IN")
        if not (volts[0] < 0 < volts[-1]):
            raise InputError("element staircase: needs both signs of FOUT - IN")
        return cls(volts, amps)

    @classmethod
    def open(cls):
        return cls(np.array([-10.0, 10.0]), np.array([0.0, 0.0]))

    def current(self, volts):
        return _interpolate(self.volts, self.amps, volts)

    def conductance(self, volts):
        slope = np.gradient(self.amps, self.volts)
        return np.interp(volts, self.volts, slope)


@dataclass(frozen=True)
class Buffer:
    """Unity-gain output buffer: OUT - VREF against AOUT - VREF, with one pole."""

    input_v: np.ndarray
    output_v: np.ndarray
    bandwidth_hz: float

    @classmethod
    def from_sweep(cls, input_v, output_v, bandwidth_hz):
        input_v, output_v = _table(input_v, output_v, "buffer sweep")
        if np.any(np.diff(output_v) <= 0):
            raise InputError("buffer sweep: OUT must rise with its input")
        if not bandwidth_hz > 0:
            raise InputError(f"buffer bandwidth must be positive, got {bandwidth_hz!r}")
        return cls(input_v, output_v, float(bandwidth_hz))

    @classmethod
    def ideal(cls):
        return cls(np.array([-10.0, 10.0]), np.array([-10.0, 10.0]), math.inf)

    def output(self, input_v):
        return _interpolate(self.input_v, self.output_v, input_v)

    def gain(self, input_v):
        slope = np.gradient(self.output_v, self.input_v)
        return np.interp(input_v, self.input_v, slope)


@dataclass(frozen=True)
class Noise:
    """Input noise densities: series voltage e_n^2 and parallel current i_n^2."""

    frequency_hz: np.ndarray
    series_v2: np.ndarray
    parallel_a2: np.ndarray

    @classmethod
    def from_two_electrodes(cls, frequency_hz, charge_1, charge_2, total_1_f, total_2_f):
        """Splits input charge densities (C^2/Hz) taken with two totals at IN.

        S_q = e_n^2 C_total^2 + i_n^2 / omega^2, so the part that grows with
        C_total^2 is the series noise and the rest is the parallel noise.
        """
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        charge_1 = np.asarray(charge_1, dtype=float)
        charge_2 = np.asarray(charge_2, dtype=float)
        if not (frequency_hz.shape == charge_1.shape == charge_2.shape) or len(frequency_hz) < 2:
            raise InputError("noise: spectra of different lengths")
        if np.any(frequency_hz <= 0) or np.any(np.diff(frequency_hz) <= 0):
            raise InputError("noise: frequencies must be positive and increasing")
        if not total_2_f > total_1_f > 0:
            raise InputError("noise: the second capacitance at IN must be the larger")

        series = (charge_2 - charge_1) / (total_2_f**2 - total_1_f**2)
        omega = 2 * math.pi * frequency_hz
        parallel = omega**2 * (charge_1 - series * total_1_f**2)

        # Where one term swamps the other, the difference of two nearly equal
        # spectra is rounding, and can come out below zero.
        floor = 1e-6 * np.maximum(charge_1, charge_2)
        series = np.maximum(series, floor / total_2_f**2)
        parallel = np.maximum(parallel, omega**2 * floor)
        return cls(frequency_hz, series, parallel)

    @classmethod
    def silent(cls):
        return cls(np.array([1.0, 1e9]), np.zeros(2), np.zeros(2))

    def _log_interpolate(self, values, frequency_hz):
        values = np.maximum(values, 1e-300)
        return np.exp(np.interp(np.log(frequency_hz), np.log(self.frequency_hz), np.log(values)))

    def series(self, frequency_hz):
        return self._log_interpolate(self.series_v2, frequency_hz)

    def parallel(self, frequency_hz):
        return self._log_interpolate(self.parallel_a2, frequency_hz)

    def charge(self, frequency_hz, total_f):
        omega = 2 * math.pi * np.asarray(frequency_hz, dtype=float)
        return self.series(frequency_hz) * total_f**2 + self.parallel(frequency_hz) / omega**2


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Range:
    """One range: its feedback and the capacitance of IN to quiet nodes."""

    name: str
    feedback_f: float
    shunt_f: float
    units: int
    noise: Noise = field(default_factory=Noise.silent)

    @property
    def total_f(self):
        return self.feedback_f + self.shunt_f


@dataclass(frozen=True)
class Response:
    time: np.ndarray
    aout: np.ndarray
    out: np.ndarray
    baseline: float


@dataclass(frozen=True)
class Channel:
    amplifier: Amplifier
    element: Element
    buffer: Buffer
    leakage_a: float = LEAKAGE_A

    # --------------------------------------------------------------------------
    # Charge held at IN
    # --------------------------------------------------------------------------

    def stored_charge(self, scope, aout):
        """Charge on IN against the output level, taking IN = VREF as zero.

        Q_IN = C_total (IN - VREF) - C_f (AOUT - VREF), with IN - VREF = h(AOUT)
        from the open loop, so it falls monotonically as AOUT rises.
        """
        return scope.total_f * self.amplifier.input_for(aout) - scope.feedback_f * aout

    def feedback_current(self, scope, aout):
        volts = aout - self.amplifier.input_for(aout)
        return scope.units * self.element.current(volts)

    def baseline(self, scope):
        """AOUT - VREF where the array carries the electrode leakage."""
        if self.leakage_a == 0 and np.all(self.element.amps == 0):
            return 0.0

        grid = np.linspace(-1.0, 1.0, 4001)
        excess = self.feedback_current(scope, grid) - self.leakage_a
        if not (excess[0] < 0 < excess[-1]):
            raise InputError(f"{scope.name} range: the element cannot carry the {self.leakage_a:.3g} A leakage within 1 V")
        index = int(np.argmax(excess > 0))
        x0, x1, y0, y1 = grid[index - 1], grid[index], excess[index - 1], excess[index]
        return float(x0 - y0 * (x1 - x0) / (y1 - y0))

    # --------------------------------------------------------------------------
    # Time response
    # --------------------------------------------------------------------------

    def respond(self, scope, time, charge):
        """OUT - VREF for the charge into IN against time (both on one grid).

        d Q_IN / dt = dq/dt + N I_unit(FOUT - IN) - I_leak
        AOUT follows through the closed-loop pole and OUT through the buffer's.
        """
        time = np.asarray(time, dtype=float)
        charge = np.asarray(charge, dtype=float)
        if time.shape != charge.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
            raise InputError("respond: time must increase and match the charge")

        levels = np.linspace(-1.2, 1.2, 4801)
        stored = self.stored_charge(scope, levels)
        if np.any(np.diff(stored) >= 0):
            raise InputError(f"{scope.name} range: the charge at IN is not monotonic in AOUT")
        stored, levels = stored[::-1], levels[::-1]

        def level_for(value):
            return float(np.interp(value, stored, levels))

        start = self.baseline(scope)
        held = float(self.stored_charge(scope, start))
        quasi = np.empty_like(time)
        quasi[0] = start
        for index in range(1, len(time)):
            step = time[index] - time[index - 1]
            arrived = charge[index] - charge[0]
            current = float(self.feedback_current(scope, quasi[index - 1])) - self.leakage_a
            midway = level_for(held + current * step / 2 + 0.5 * (arrived + charge[index - 1] - charge[0]))
            current = float(self.feedback_current(scope, midway)) - self.leakage_a
            held += current * step
            quasi[index] = level_for(held + arrived)

        aout = _low_pass(time, quasi, self.loop_time_constant(scope))
        out = self.buffer.output(_low_pass(time, aout, _time_constant(self.buffer.bandwidth_hz)))
        return Response(time, aout, out, float(self.buffer.output(start)))

    def loop_time_constant(self, scope):
        """Closed-loop pole: the loop gain crosses over at f_u C_f / C_total."""
        return _time_constant(self.amplifier.unity_hz * scope.feedback_f / scope.total_f)

    # --------------------------------------------------------------------------
    # Small signal
    # --------------------------------------------------------------------------

    def charge_gain(self, scope):
        """Low-frequency gain in V/C at the baseline, discharge aside."""
        start = self.baseline(scope)
        return float(self.buffer.gain(start)) / self._stored_slope(scope, start)

    def discharge_time_constant(self, scope):
        """tau = -(dQ_IN / dAOUT) / (N g_unit (1 - dh / dAOUT)) at the baseline."""
        start = self.baseline(scope)
        volts = start - float(self.amplifier.input_for(start))
        conductance = scope.units * float(self.element.conductance(volts))
        if conductance <= 0:
            return math.inf
        spread = 1 - (float(self.amplifier.input_for(start + 1e-3)) - float(self.amplifier.input_for(start - 1e-3))) / 2e-3
        return -self._stored_slope(scope, start) / (conductance * spread)

    def _stored_slope(self, scope, level):
        return float(self.stored_charge(scope, level + 1e-3) - self.stored_charge(scope, level - 1e-3)) / 2e-3

    def transfer(self, scope, frequency_hz):
        """OUT over charge into IN, in V/C."""
        s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
        tau = self.discharge_time_constant(scope)
        shaping = 1.0 if math.isinf(tau) else s * tau / (1 + s * tau)
        loop = 1 / (1 + s * self.loop_time_constant(scope))
        buffer = 1 / (1 + s * _time_constant(self.buffer.bandwidth_hz))
        return self.charge_gain(scope) * shaping * loop * buffer

    def output_noise(self, scope, frequency_hz):
        """Output noise density in V^2/Hz."""
        return scope.noise.charge(frequency_hz, scope.total_f) * np.abs(self.transfer(scope, frequency_hz))**2

    def enc_electrons(self, scope, low_hz=10e3, high_hz=1e6, points=400):
        frequency = np.logspace(math.log10(low_hz), math.log10(high_hz), points)
        power = trapezoid(self.output_noise(scope, frequency), frequency)
        return math.sqrt(power) / abs(self.charge_gain(scope)) / ELEMENTARY_CHARGE


def _time_constant(frequency_hz):
    return 0.0 if math.isinf(frequency_hz) else 1 / (2 * math.pi * frequency_hz)


def _low_pass(time, values, tau):
    if tau == 0:
        return values.copy()

    filtered = np.empty_like(values)
    filtered[0] = values[0]
    for index in range(1, len(time)):
        decay = math.exp(-(time[index] - time[index - 1]) / tau)
        filtered[index] = values[index] + (filtered[index - 1] - values[index]) * decay
    return filtered


# ------------------------------------------------------------------------------
# Noise sequence
# ------------------------------------------------------------------------------


def noise_sequence(density, step_s, count, generator):
    """Gaussian sequence whose one-sided density is density(f) in V^2/Hz."""
    if count < 4 or step_s <= 0:
        raise InputError("noise sequence: needs at least four samples and a positive step")

    frequency = np.fft.rfftfreq(count, step_s)
    spectrum = np.zeros(len(frequency))
    spectrum[1:] = density(frequency[1:])
    scale = np.sqrt(spectrum * count / (4 * step_s))
    bins = scale * (generator.standard_normal(len(frequency)) + 1j * generator.standard_normal(len(frequency)))
    bins[0] = 0
    if count % 2 == 0:
        bins[-1] = bins[-1].real * math.sqrt(2)
    return np.fft.irfft(bins, count)
