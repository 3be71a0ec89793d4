# ------------------------------------------------------------------------------
# inl.py: integral nonlinearity of the inl bench
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from sitka import InputError, input_path, print_figures, read_table

# ------------------------------------------------------------------------------
# Ranges and test points
# ------------------------------------------------------------------------------

FULL_SCALE_V = 0.75

FULL_SCALE_CHARGE_C = {
    "high": 0.75e-12,
    "low":  7.5e-12,
}

# The zero and 5% points stay in the set because a fit through the 25 to 100%
# points alone absorbs a gain that differs between the two polarities.
NOMINAL_FRACTIONS = (0.0, 0.05, -0.05, 0.25, -0.25, 0.5, -0.5, 0.75, -0.75, 1.0, -1.0)
CHARGE_TOLERANCE  = 0.005

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------


def check_points(source, charge, full_scale_charge):
    for fraction in NOMINAL_FRACTIONS:
        if not np.any(np.abs(charge / full_scale_charge - fraction) <= CHARGE_TOLERANCE):
            raise InputError(
                f"{source}: no point at {fraction:+.0%} of full-scale charge "
                f"({fraction * full_scale_charge:.4g} C), {len(charge)} points read"
            )


def read_peaks(path):
    table = read_table(path, columns=2)
    return table[:, 0], table[:, 1]


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------


def fit_line(charge, step):
    q_mean = charge.mean()
    v_mean = step.mean()
    slope = np.sum((charge - q_mean) * (step - v_mean)) / np.sum((charge - q_mean) ** 2)
    intercept = v_mean - slope * q_mean
    return slope, intercept


def inl_percent(charge, step, slope, intercept):
    residual = step - (slope * charge + intercept)
    return 100 * np.max(np.abs(residual)) / FULL_SCALE_V


def measure_range(path, name):
    charge, step = read_peaks(path)
    return measure_points(path, charge, step, name)


def measure_points(source, charge, step, name):
    check_points(source, charge, FULL_SCALE_CHARGE_C[name])
    slope, intercept = fit_line(charge, step)

    # A rising step means the deck referred the output the wrong way round.
    if slope >= 0:
        raise InputError(f"{source}: step rises with charge, but the channel is inverting")

    return {
        f"inl_{name}_pct": inl_percent(charge, step, slope, intercept),
        f"gain_fit_{name}_mv_per_fc": abs(slope) * 1e3 * 1e-15,
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sitka.inl",
        description="INL of both ranges from the inl bench peaks.",
    )
    parser.add_argument("high", nargs="?", help="high-range peaks (default $SIGNOFF_DIR/peaks_high.txt)")
    parser.add_argument("low", nargs="?", help="low-range peaks (default $SIGNOFF_DIR/peaks_low.txt)")
    arguments = parser.parse_args(argv)

    try:
        high = measure_range(input_path(arguments.high, "peaks_high.txt"), "high")
        low = measure_range(input_path(arguments.low, "peaks_low.txt"), "low")
    except InputError as error:
        print(f"sitka.inl: error: {error}", file=sys.stderr)
        return 1

    print_figures({
        "inl_high_pct":            high["inl_high_pct"],
        "inl_low_pct":             low["inl_low_pct"],
        "gain_fit_high_mv_per_fc": high["gain_fit_high_mv_per_fc"],
        "gain_fit_low_mv_per_fc":  low["gain_fit_low_mv_per_fc"],
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
