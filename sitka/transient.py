# ------------------------------------------------------------------------------
# transient.py: figures of the transient benches from their waveforms
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sitka import InputError, inl, print_figures, read_table
from sitka import pulse as measure

# ------------------------------------------------------------------------------
# Bench timing and charges
# ------------------------------------------------------------------------------

# RESET is asserted for 60 us at the start of a run, and the charge follows
# 200 us after its fall, once the leakage offset has settled. A run that
# starts from the RESET-low operating point takes its charge at 10 us.
CHARGE_AFTER_RESET_S = 260e-6
CHARGE_FROM_OP_S     = 10e-6

# The ratio bench takes its charge while the leakage offset still builds,
# and fits the drift from 10 us after RESET falls. The kick of the fall and
# the boost's turn-off 2.7 us later have died out by then.
CHARGE_EARLY_S    = 90e-6
DRIFT_FIT_START_S = 70e-6

# range bench: change at 120 us, RESET from 121 to 181 us
CHARGE_AFTER_CHANGE_S = 381e-6

GAIN_CHARGE_C = 375e-15

FULL_SCALE_CHARGE_C = {
    "high": 0.75e-12,
    "low":  7.5e-12,
}

NOMINAL_GAIN_MV_PER_FC = {
    "high": 1.0,
    "low":  0.1,
}

CALIBRATION_CAPACITANCE_F = 0.5e-12

LEAKAGE = ("out", "in")

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Case:
    name: str
    file: str
    charge: float
    time: float


def charge_name(fraction):
    return "pos" if fraction > 0 else "neg"


def case_suffix(leakage, start):
    return ("_leakin" if leakage == "in" else "") + ("_resetlow" if start == "op" else "")


def charge_time(start):
    return CHARGE_AFTER_RESET_S if start == "reset" else CHARGE_FROM_OP_S


def gain_cases():
    return [
        Case(charge_name(sign), f"gain_{charge_name(sign)}.dat", sign * GAIN_CHARGE_C, CHARGE_AFTER_RESET_S)
        for sign in (1, -1)
    ]


def ratio_cases(range_name):
    charge = 0.5 * FULL_SCALE_CHARGE_C[range_name]
    return [
        Case(charge_name(sign), f"ratio_{range_name}_{charge_name(sign)}.dat", sign * charge, CHARGE_EARLY_S)
        for sign in (1, -1)
    ]


def inl_cases(range_name):
    return [
        Case(f"{fraction:g}", f"inl_{range_name}_{fraction:g}.dat",
             fraction * FULL_SCALE_CHARGE_C[range_name], CHARGE_FROM_OP_S)
        for fraction in inl.NOMINAL_FRACTIONS
    ]


def hold_cases():
    # RESET-low starts only, because the held share is taken over 2 us
    cases = []
    for range_name in FULL_SCALE_CHARGE_C:
        for leakage in LEAKAGE:
            for fraction in (0.1, -0.1, 1, -1):
                size = "small" if abs(fraction) < 1 else "full"
                cases.append(Case(
                    f"{range_name}_{size}_{charge_name(fraction)}{case_suffix(leakage, 'op')}",
                    f"hold_op_{range_name}_{fraction:g}_leak{leakage}.dat",
                    fraction * FULL_SCALE_CHARGE_C[range_name],
                    CHARGE_FROM_OP_S,
                ))
    return cases


# The RESET start that each range keeps, the one that binds at ss_cold and
# ss_hot (benches/recovery.sp)
RECOVERY_RESET_CASES = (("high", "out", -1), ("low", "out", -1))


def recovery_case(start, range_name, leakage, fraction):
    return Case(
        f"{range_name}_{charge_name(fraction)}{case_suffix(leakage, start)}",
        f"recovery_{start}_{range_name}_{fraction:g}_leak{leakage}.dat",
        fraction * FULL_SCALE_CHARGE_C[range_name],
        charge_time(start),
    )


def recovery_cases():
    cases = [recovery_case("reset", *case) for case in RECOVERY_RESET_CASES]
    for range_name in FULL_SCALE_CHARGE_C:
        for leakage in LEAKAGE:
            for fraction in (1, -1):
                cases.append(recovery_case("op", range_name, leakage, fraction))
    return cases


def range_cases():
    # The charge is full scale of the range that the change selects.
    return [
        Case("to_low",  "range_to_low.dat",  FULL_SCALE_CHARGE_C["low"],  CHARGE_AFTER_CHANGE_S),
        Case("to_high", "range_to_high.dat", FULL_SCALE_CHARGE_C["high"], CHARGE_AFTER_CHANGE_S),
    ]


@dataclass(frozen=True)
class CalibrationPulse:
    name: str
    time: float
    range_name: str
    vcal: float

    @property
    def charge(self):
        return CALIBRATION_CAPACITANCE_F * (self.vcal - measure.VREF_V)

    @property
    def expected_step(self):
        # inverting, nominal gain of the range in V/C
        return -self.charge * NOMINAL_GAIN_MV_PER_FC[self.range_name] * 1e12


FUNCTION_FILE = "function.dat"

FUNCTION_PULSES = (
    CalibrationPulse("high_neg",   260e-6, "high", 1.95),
    CalibrationPulse("high_pos",   280e-6, "high", 0.75),
    CalibrationPulse("low_neg",    561e-6, "low",  2.65),
    CalibrationPulse("low_pos",    581e-6, "low",  0.05),
    CalibrationPulse("high_again", 861e-6, "high", 1.95),
)

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------


def load(folder, case):
    return measure.read_waveform(Path(folder) / case.file)


def case_pulse(folder, case):
    wave = load(folder, case)
    return wave, measure.pulse(wave, case.time, case.charge)


def gain(folder):
    positive, negative = (case_pulse(folder, case)[1] for case in gain_cases())
    return {
        "peak_pos_v": positive.peak,
        "peak_neg_v": negative.peak,
        "gain_high":  measure.gain_mv_per_fc(positive.step, negative.step, GAIN_CHARGE_C),
    }


def drifting_step(folder, case):
    found, _ = measure.drifting_pulse(load(folder, case), case.time, case.charge, DRIFT_FIT_START_S)
    return found.step


def range_gain(folder, range_name):
    positive, negative = ratio_cases(range_name)
    return measure.gain_mv_per_fc(drifting_step(folder, positive), drifting_step(folder, negative), positive.charge)


def ratio(folder):
    gain_high = range_gain(folder, "high")
    gain_low = range_gain(folder, "low")
    return {"gain_high": gain_high, "gain_low": gain_low, "ratio": gain_high / gain_low}


def linearity(folder):
    figures = {}
    for range_name in FULL_SCALE_CHARGE_C:
        charges, steps = [], []
        for case in inl_cases(range_name):
            wave = load(folder, case)
            if case.charge == 0:
                steps.append(measure.settled_step(wave, case.time))
            else:
                steps.append(measure.pulse(wave, case.time, case.charge).step)
            charges.append(case.charge)
        figures |= inl.measure_points(f"{folder}/inl_{range_name}_*.dat", np.array(charges), np.array(steps), range_name)

    return {name: figures[name] for name in (
        "inl_high_pct", "inl_low_pct", "gain_fit_high_mv_per_fc", "gain_fit_low_mv_per_fc")}


def hold(folder):
    held = {}
    for case in hold_cases():
        wave, found = case_pulse(folder, case)
        held[f"held_{case.name}_pct"] = measure.held_share_pct(wave, found)
    return held | {"held_pct": measure.lowest(held)}


def recovery(folder):
    residual = {}
    for case in recovery_cases():
        wave, found = case_pulse(folder, case)
        residual[f"residual_{case.name}_pct"] = measure.residual_pct(wave, found, case.time)
    return residual | {"residual_pct": measure.highest(residual)}


def range_change(folder):
    residual = {}
    for case in range_cases():
        wave, found = case_pulse(folder, case)
        residual[f"residual_{case.name}_pct"] = measure.residual_pct(wave, found, case.time)
    return residual | {"residual_pct": measure.highest(residual)}


def function(folder):
    wave = measure.read_waveform(Path(folder) / FUNCTION_FILE)
    error = {}
    for calibration in FUNCTION_PULSES:
        found = measure.pulse(wave, calibration.time, calibration.charge)
        error[f"step_error_{calibration.name}_pct"] = measure.step_error_pct(found.step, calibration.expected_step)
    return error | {"error_pct": measure.highest(error)}


# startup bench: VDD ramps to 10 us, RESET falls at 70 us
# Columns of startup_RANGE.dat: time, then each node and its operating point.
# OUT settles within 1 %FS, the bias lines and unit 0's gate within 1 % of
# their own level.
STARTUP_RAMP_END_S = 10e-6
STARTUP_BAND_V = 0.01 * measure.FULL_SCALE_V
STARTUP_NODES = ("out", "vgate", "bn", "bp", "ncas", "pcas", "ptail", "nsink", "gate0")
STARTUP_NODE_SHARE = 0.01


def startup_band(node, reference):
    if node == "out":
        return STARTUP_BAND_V
    return STARTUP_NODE_SHARE * abs(float(reference[0]))


def startup(folder):
    figures = {}
    for range_name in FULL_SCALE_CHARGE_C:
        path = Path(folder) / f"startup_{range_name}.dat"
        table = read_table(path, columns=1 + 2 * len(STARTUP_NODES))
        time = table[:, 0]
        settle = {}
        for index, node in enumerate(STARTUP_NODES):
            value, reference = table[:, 1 + 2 * index], table[:, 2 + 2 * index]
            settle[node] = 1e6 * measure.settle_time(
                f"{path} ({node})", time, value, reference, STARTUP_RAMP_END_S,
                startup_band(node, reference))
        figures[f"settle_{range_name}_out_us"] = settle["out"]
        figures[f"settle_{range_name}_nodes_us"] = max(value for node, value in settle.items() if node != "out")
        figures[f"settle_{range_name}_us"] = max(settle.values())
    return figures | {"settle_us": max(figures[f"settle_{name}_us"] for name in FULL_SCALE_CHARGE_C)}


BENCHES = {
    "gain":     gain,
    "ratio":    ratio,
    "inl":      linearity,
    "hold":     hold,
    "recovery": recovery,
    "range":    range_change,
    "function": function,
    "startup":  startup,
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sitka.transient",
        description="Figures of a transient bench from the OUT waveforms that its deck wrote.",
    )
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="folder of the waveforms (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise InputError("no folder given and SIGNOFF_DIR is not set")
        figures = BENCHES[arguments.bench](folder)
    except InputError as error:
        print(f"sitka.transient: error: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
