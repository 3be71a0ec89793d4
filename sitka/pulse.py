# ------------------------------------------------------------------------------
# pulse.py: step, peak, hold and residual of OUT waveforms
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from sitka import InputError, read_table

# ------------------------------------------------------------------------------
# Definitions
# ------------------------------------------------------------------------------

FULL_SCALE_V      = 0.75
VREF_V            = 1.35
BASELINE_RANGE_V  = 0.1
BASELINE_LEAD_S   = 100e-9
PEAK_WINDOW_S     = 1.5e-6
HOLD_DELAY_S      = 2e-6
RECOVERY_DELAY_S  = 200e-6

# baseline drift after RESET, fitted before an early charge
DRIFT_POINTS_MIN  = 8
DRIFT_RMS_MAX_V   = 50e-6
DRIFT_TAU_RANGE_S = (3e-6, 3e-3)

# ------------------------------------------------------------------------------
# Waveform
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Waveform:
    path: str
    time: np.ndarray
    out: np.ndarray

    def covers(self, start, stop, what):
        if start < self.time[0]:
            raise InputError(
                f"{self.path}: waveform starts at {self.time[0]:.6g} s, after the {what} time {start:.6g} s"
            )
        if stop > self.time[-1]:
            raise InputError(
                f"{self.path}: waveform ends at {self.time[-1]:.6g} s, before the {what} time {stop:.6g} s"
            )

    def at(self, time, what):
        self.covers(time, time, what)
        return float(np.interp(time, self.time, self.out))

    def window(self, start, stop, what):
        self.covers(start, stop, what)
        inside = (self.time >= start) & (self.time <= stop)
        times = np.concatenate(([start], self.time[inside], [stop]))
        levels = np.interp(times, self.time, self.out)
        return times, levels


def read_waveform(path):
    table = read_table(path, columns=2)
    return read_waveform_columns(path, table[:, 0], table[:, 1])


def read_waveform_columns(path, time, out):
    if len(time) < 2:
        raise InputError(f"{path}: a waveform needs at least two points")
    if np.any(np.diff(time) <= 0):
        raise InputError(f"{path}: time must be strictly increasing")

    return Waveform(str(path), time, out)


# ------------------------------------------------------------------------------
# Response to one charge
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Pulse:
    baseline: float
    peak_time: float
    peak: float

    @property
    def step(self):
        return self.peak - self.baseline


def baseline_at(wave, charge_time):
    level = wave.at(charge_time - BASELINE_LEAD_S, "baseline")

    # The leakage offset is budgeted at 40 mV. A baseline much further off
    # means OUT never reached its operating point, and no figure is valid.
    if abs(level - VREF_V) > BASELINE_RANGE_V:
        raise InputError(
            f"{wave.path}: baseline of {level:.4g} V is {level - VREF_V:+.4g} V from VREF, "
            f"so OUT is not at its operating point"
        )

    return level


def pulse(wave, charge_time, charge):
    baseline = baseline_at(wave, charge_time)
    times, levels = wave.window(charge_time, charge_time + PEAK_WINDOW_S, "peak window end")
    index = int(np.argmax(np.abs(levels - baseline)))
    found = Pulse(baseline, float(times[index]), float(levels[index]))

    # The largest excursion must lie on the side the charge drives, because
    # the channel inverts. A step the other way means a swapped sign upstream.
    if charge * found.step >= 0:
        raise InputError(
            f"{wave.path}: a charge of {charge:+.4g} C at {charge_time:.6g} s gave a step of "
            f"{found.step:+.4g} V, but the channel is inverting"
        )

    return found


# ------------------------------------------------------------------------------
# Response to one charge on a drifting baseline
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Drift:
    settled: float
    amplitude: float
    tau: float
    origin: float
    rms: float

    def at(self, time):
        return self.settled + self.amplitude * np.exp(-(np.asarray(time) - self.origin) / self.tau)


def exponential_terms(times, levels, origin, tau):
    basis = np.column_stack((np.ones_like(times), np.exp(-(times - origin) / tau)))
    terms, *_ = np.linalg.lstsq(basis, levels, rcond=None)
    error = levels - basis @ terms
    return terms, float(error @ error)


def fit_drift(wave, start, stop):
    """Exponential towards a settled level, fitted to OUT from start to stop."""
    wave.covers(start, stop, "baseline fit")
    inside = (wave.time >= start) & (wave.time <= stop)
    times, levels = wave.time[inside], wave.out[inside]
    if len(times) < DRIFT_POINTS_MIN:
        raise InputError(
            f"{wave.path}: {len(times)} points from {start:.6g} to {stop:.6g} s, "
            f"the baseline fit needs {DRIFT_POINTS_MIN}"
        )

    # The settled level and amplitude are linear for a given time constant,
    # so only the time constant is searched, on a log grid and then refined.
    # A grid first keeps the search off a local minimum at either bound.
    def error(log_tau):
        return exponential_terms(times, levels, stop, np.exp(log_tau))[1]

    grid = np.linspace(*np.log(DRIFT_TAU_RANGE_S), 80)
    best = int(np.argmin([error(point) for point in grid]))
    bounds = (grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)])
    log_tau = minimize_scalar(error, bounds=bounds, method="bounded").x

    tau = float(np.exp(log_tau))
    (settled, amplitude), squares = exponential_terms(times, levels, stop, tau)
    rms = float(np.sqrt(squares / len(times)))

    # A baseline that one exponential does not follow (a kick still ringing,
    # a charge inside the window) cannot be extrapolated under the pulse.
    if rms > DRIFT_RMS_MAX_V:
        raise InputError(
            f"{wave.path}: baseline from {start:.6g} to {stop:.6g} s is {1e6 * rms:.4g} uV rms off "
            f"its exponential fit, more than {1e6 * DRIFT_RMS_MAX_V:.4g} uV"
        )

    return Drift(float(settled), float(amplitude), tau, stop, rms)


def drifting_pulse(wave, charge_time, charge, fit_start):
    """Peak and step against the baseline's drift, extrapolated under the pulse."""
    baseline_at(wave, charge_time)
    drift = fit_drift(wave, fit_start, charge_time - BASELINE_LEAD_S)

    times, levels = wave.window(charge_time, charge_time + PEAK_WINDOW_S, "peak window end")
    baselines = drift.at(times)
    index = int(np.argmax(np.abs(levels - baselines)))
    found = Pulse(float(baselines[index]), float(times[index]), float(levels[index]))

    if charge * found.step >= 0:
        raise InputError(
            f"{wave.path}: a charge of {charge:+.4g} C at {charge_time:.6g} s gave a step of "
            f"{found.step:+.4g} V, but the channel is inverting"
        )

    return found, drift


def settled_step(wave, charge_time):
    baseline = baseline_at(wave, charge_time)
    return wave.at(charge_time + PEAK_WINDOW_S, "peak window end") - baseline


def held_share_pct(wave, found):
    late = wave.at(found.peak_time + HOLD_DELAY_S, "hold")
    return 100 * (late - found.baseline) / found.step


def residual_pct(wave, found, charge_time):
    after = wave.at(charge_time + RECOVERY_DELAY_S, "recovery")
    return 100 * abs(after - found.baseline) / FULL_SCALE_V


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------


def settle_time(path, time, out, reference, start, band):
    """Time after start from which a node stays within band of the reference."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise InputError(f"{path}: time must be strictly increasing over two points or more")
    if time[0] > start:
        raise InputError(f"{path}: waveform starts at {time[0]:.6g} s, after {start:.6g} s")
    if np.ptp(reference) > 1e-9:
        raise InputError(f"{path}: the reference level is not constant over the run")

    outside = np.abs(out - reference) > band
    if outside[-1]:
        raise InputError(
            f"{path}: still {1e3 * (out[-1] - reference[-1]):+.4g} mV from the operating point "
            f"at the end of the run ({time[-1]:.6g} s)"
        )
    if not outside.any():
        return 0.0

    # the band is left for the last time between this sample and the next
    last = int(np.nonzero(outside)[0][-1])
    error = np.abs(out - reference) - band
    t0, t1, e0, e1 = time[last], time[last + 1], error[last], error[last + 1]
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1)
    return max(0.0, float(crossing) - start)


# ------------------------------------------------------------------------------
# Gain and errors
# ------------------------------------------------------------------------------


def gain_mv_per_fc(step_positive, step_negative, charge):
    # Volts per coulomb to mV/fC is a factor of 1e-12.
    return (step_negative - step_positive) / (2 * charge) * 1e-12


def step_error_pct(step, expected):
    return 100 * abs(step / expected - 1)


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------


def lowest(figures):
    if not figures:
        raise InputError("no case to pick the worst from")
    return min(figures.values())


def highest(figures):
    if not figures:
        raise InputError("no case to pick the worst from")
    return max(figures.values())
