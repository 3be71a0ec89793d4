# ------------------------------------------------------------------------------
# events.py: a train of full-scale charges of one sign (events bench)
# ------------------------------------------------------------------------------
# The events bench drives EVENTS full-scale charges of one sign into IN, one
# every period, starting 10 us after the RESET-low operating point. For each
# event this reads the step and the share of it held 2 us after the peak
# (sitka.pulse), and 200 us after the last one the residual from the baseline
# before the first. The rate is tolerated while every held share meets the
# hold limit, every step stays within 5 % of the first (no event clips on the
# pile-up of the ones before), and the residual meets the recovery limit.
#
#   python3 -m sitka.events [FOLDER]        (default $SIGNOFF_DIR)

import argparse
import os
import sys
from pathlib import Path

from sitka import InputError, print_figures, read_text
from sitka import pulse as measure

EVENTS = 8
FIRST_EVENT_S = 10e-6

HOLD_MIN_PCT = 90.0
RESIDUAL_MAX_PCT = 1.0
STEP_SPREAD_MAX_PCT = 5.0


def read_setup(path):
    fields = read_text(path).split()
    if len(fields) != 2:
        raise InputError(f"{path}: expected the period and the range, found {len(fields)} fields")
    try:
        period, low = float(fields[0]), float(fields[1])
    except ValueError:
        raise InputError(f"{path}: not a number in {fields!r}") from None
    if period <= measure.PEAK_WINDOW_S + measure.HOLD_DELAY_S:
        raise InputError(f"{path}: period {period:.6g} s is shorter than the peak window and hold delay")
    return period, low > 0.5


def train(folder):
    folder = Path(folder)
    period, _ = read_setup(folder / "events_setup.txt")
    wave = measure.read_waveform(folder / "events.dat")

    # the sign of the train's steps from the first event
    first = FIRST_EVENT_S
    quiescent = measure.baseline_at(wave, first)
    excursion = wave.at(first + measure.PEAK_WINDOW_S, "first peak") - quiescent
    sign = 1.0 if excursion > 0 else -1.0

    # baselines of a piled-up train lie far from VREF, so each event is taken
    # against the level just before it, without the single-event guard
    steps, held, shift = [], [], 0.0
    for index in range(EVENTS):
        start = first + index * period
        baseline = wave.at(start - measure.BASELINE_LEAD_S, "baseline")
        times, levels = wave.window(start, start + measure.PEAK_WINDOW_S, "peak window end")
        peak_index = int(abs(levels - baseline).argmax())
        step = float(levels[peak_index]) - baseline
        if sign * step <= 0:
            raise InputError(f"{wave.path}: event {index + 1} stepped {step:+.4g} V, against the train's sign")
        late = wave.at(float(times[peak_index]) + measure.HOLD_DELAY_S, "hold")
        steps.append(step)
        held.append(100 * (late - baseline) / step)
        shift = max(shift, abs(baseline - quiescent))

    last = first + (EVENTS - 1) * period
    after = wave.at(last + measure.RECOVERY_DELAY_S, "recovery after the last event")
    residual = 100 * abs(after - quiescent) / measure.FULL_SCALE_V
    spread = max(100 * abs(step / steps[0] - 1) for step in steps)

    figures = {
        "rate_khz": 1e-3 / period,
        "held_min_pct": min(held),
        "step_spread_pct": spread,
        "baseline_shift_mv": 1e3 * shift,
        "residual_pct": residual,
    }
    figures["tolerated"] = float(min(held) >= HOLD_MIN_PCT and residual <= RESIDUAL_MAX_PCT
                                 and spread <= STEP_SPREAD_MAX_PCT)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sitka.events", description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise InputError("no folder given and SIGNOFF_DIR is not set")
        figures = train(folder)
    except InputError as error:
        print(f"sitka.events: error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
