# ------------------------------------------------------------------------------
# pulse.py: step, peak, hold and residual of OUT waveforms
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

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
    time, out = table[:, 0], table[:, 1]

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
