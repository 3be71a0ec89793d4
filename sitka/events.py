# ------------------------------------------------------------------------------
# events.py: full-scale event trains of one sign (events bench)
# ------------------------------------------------------------------------------
# The train runs over three restorer time constants, so its last events show
# the rate at the gate offset that it settles to. Each event is taken against
# the level just before it, because a piled-up baseline lies far from VREF.
#
#   python3 -m sitka.events [FOLDER]        (default $SIGNOFF_DIR)

import sys
from pathlib import Path

import numpy as np

from sitka import InputError, folder_main, read_table, read_text
from sitka import pulse as measure

FIRST_EVENT_S = 10e-6
RESTORER_TAU_S = 8e-3
LAST_EVENTS = 10

HOLD_MIN_PCT = 90.0
RESIDUAL_MAX_PCT = 1.0
STEP_SPREAD_MAX_PCT = 5.0

# columns of events.dat
COLUMNS = ("time", "out", "gate", "vgate", "fout", "vref")
# the restorer's target VGATE + 0.525 (FOUT - VREF), TRACK's built slope
GATE_FRACTION = 0.525

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------


def read_setup(path):
    fields = read_text(path).split()
    if len(fields) != 3:
        raise InputError(f"{path}: expected the period, the range and the event count, found {len(fields)} fields")
    try:
        period, low, count = (float(field) for field in fields)
    except ValueError:
        raise InputError(f"{path}: not a number in {fields!r}") from None
    if period <= measure.PEAK_WINDOW_S + measure.HOLD_DELAY_S:
        raise InputError(f"{path}: period {period:.6g} s is shorter than the peak window and hold delay")
    if count < 1 or count != int(count):
        raise InputError(f"{path}: event count {count:g} is not a positive whole number")
    return period, low > 0.5, int(count)


def read_run(folder):
    path = Path(folder) / "events.dat"
    table = read_table(path, columns=len(COLUMNS))
    columns = dict(zip(COLUMNS, table.T))
    wave = measure.read_waveform_columns(path, columns["time"], columns["out"])

    # gate minus the restorer's target
    offset = columns["gate"] - columns["vgate"] - GATE_FRACTION * (columns["fout"] - columns["vref"])
    gate = measure.Waveform(str(path), columns["time"], offset)
    return wave, gate


# ------------------------------------------------------------------------------
# Train
# ------------------------------------------------------------------------------


def event_response(wave, start, sign, index):
    baseline = wave.at(start - measure.BASELINE_LEAD_S, "baseline")
    times, levels = wave.window(start, start + measure.PEAK_WINDOW_S, "peak window end")
    peak = int(abs(levels - baseline).argmax())
    step = float(levels[peak]) - baseline
    if sign * step <= 0:
        raise InputError(f"{wave.path}: event {index + 1} stepped {step:+.4g} V, against the train's sign")
    late = wave.at(float(times[peak]) + measure.HOLD_DELAY_S, "hold")
    return baseline, step, 100 * (late - baseline) / step


def train(folder):
    folder = Path(folder)
    period, _, count = read_setup(folder / "events_setup.txt")
    wave, gate = read_run(folder)

    starts = FIRST_EVENT_S + period * np.arange(count)
    last = float(starts[-1])
    wave.covers(0.0, last + measure.RECOVERY_DELAY_S, "recovery after the last event")
    if last + period - FIRST_EVENT_S < 3 * RESTORER_TAU_S:
        raise InputError(
            f"{wave.path}: a train of {count} events lasts {1e3 * (last + period - FIRST_EVENT_S):.4g} ms, "
            f"under three restorer time constants ({3e3 * RESTORER_TAU_S:.4g} ms)"
        )

    # the train's sign from the first event
    quiescent = measure.baseline_at(wave, FIRST_EVENT_S)
    excursion = wave.at(FIRST_EVENT_S + measure.PEAK_WINDOW_S, "first peak") - quiescent
    sign = 1.0 if excursion > 0 else -1.0

    steps, held, shift = [], [], 0.0
    for index, start in enumerate(starts):
        baseline, step, share = event_response(wave, float(start), sign, index)
        steps.append(step)
        held.append(share)
        shift = max(shift, abs(baseline - quiescent))

    after = wave.at(last + measure.RECOVERY_DELAY_S, "recovery after the last event")
    residual = 100 * abs(after - quiescent) / measure.FULL_SCALE_V
    spread = max(100 * abs(step / steps[0] - 1) for step in steps)

    # The offset reached is read after the train, with FOUT back at its
    # baseline, against the one before the first event. Its drift over the
    # last restorer time constant is read just before two events, at the
    # same point of the period, because a bootstrap fraction off the
    # target's slope times the piled-up FOUT would otherwise enter the
    # reading.
    before = FIRST_EVENT_S - measure.BASELINE_LEAD_S
    gate_start = gate.at(before, "gate offset")
    gate_last = gate.at(last - measure.BASELINE_LEAD_S, "gate offset")
    earlier = last - RESTORER_TAU_S - measure.BASELINE_LEAD_S
    gate_earlier = gate.at(earlier, "gate offset one restorer time constant before the last event")
    gate_after = gate.at(last + measure.RECOVERY_DELAY_S, "gate offset after the train")

    last_held = held[-LAST_EVENTS:]
    figures = {
        "rate_khz":           1e-3 / period,
        "events":             float(count),
        "held_first_pct":     held[0],
        "held_last_pct":      held[-1],
        "held_last_min_pct":  min(last_held),
        "held_min_pct":       min(held),
        "step_spread_pct":    spread,
        "baseline_shift_mv":  1e3 * shift,
        "residual_pct":       residual,
        "gate_offset_mv":     1e3 * (gate_after - gate_start),
        "gate_drift_last_mv": 1e3 * (gate_last - gate_earlier),
    }
    figures["tolerated"] = float(min(held) >= HOLD_MIN_PCT and residual <= RESIDUAL_MAX_PCT
                                 and spread <= STEP_SPREAD_MAX_PCT)
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def main(argv=None):
    return folder_main("sitka.events",
                       "Figures of a full-scale event train from the events bench.",
                       train, argv)


if __name__ == "__main__":
    sys.exit(main())
