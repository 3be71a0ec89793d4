# ------------------------------------------------------------------------------
# enc.py: equivalent noise charge of the noise bench
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys

import numpy as np

from sitka import InputError, input_path, print_figures, read_table, read_text

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

BAND_LOW_HZ        = 10e3
BAND_HIGH_HZ       = 1e6
ELEMENTARY_CHARGE  = 1.602176634e-19
EDGE_TOLERANCE     = 1e-6

GAIN_LINE = re.compile(r"^gain_mv_per_fc\s*=\s*(\S+)$")

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------


def read_spectrum(path):
    table = read_table(path, columns=2)
    frequency, density = table[:, 0], table[:, 1]

    if len(frequency) < 2:
        raise InputError(f"{path}: a spectrum needs at least two points")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise InputError(f"{path}: frequencies must be positive and strictly increasing")
    if np.any(density < 0):
        raise InputError(f"{path}: negative noise density")

    return frequency, density


def read_gain(path):
    values = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue

        match = GAIN_LINE.match(line)
        if not match:
            raise InputError(f"{path}:{number}: expected 'gain_mv_per_fc = X', found {line!r}")
        try:
            values.append(float(match.group(1)))
        except ValueError:
            raise InputError(f"{path}:{number}: not a number in {line!r}") from None

    if len(values) != 1:
        raise InputError(f"{path}: expected one gain_mv_per_fc line, found {len(values)}")

    gain = values[0]
    if not math.isfinite(gain):
        raise InputError(f"{path}: gain is not finite")

    # The deck prints the magnitude of an inverting gain. Zero or a negative
    # value means a sign was swapped upstream, so it is refused, not folded.
    if gain <= 0:
        raise InputError(f"{path}: gain_mv_per_fc must be positive, found {gain:g}")

    return gain


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------


def band_power(frequency, density, low, high):
    # Edges within 1 ppm count as covered, to allow for rounding of the sweep end points.
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise InputError(
            f"spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
            f"not the band {low:g} to {high:g} Hz"
        )

    psd = density**2
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    s = np.concatenate(([np.interp(low, frequency, psd)], psd[inside], [np.interp(high, frequency, psd)]))

    # Trapezoid of the density squared in linear frequency, exact for a flat spectrum.
    return np.trapezoid(s, f)


def volts_per_electron(gain_mv_per_fc):
    return gain_mv_per_fc * 1e-3 / 1e-15 * ELEMENTARY_CHARGE


def enc_electrons(vnoise_rms, gain_mv_per_fc):
    return vnoise_rms / volts_per_electron(gain_mv_per_fc)


def measure(noise_path, gain_path):
    frequency, density = read_spectrum(noise_path)
    gain = read_gain(gain_path)

    try:
        vnoise = math.sqrt(band_power(frequency, density, BAND_LOW_HZ, BAND_HIGH_HZ))
    except InputError as error:
        raise InputError(f"{noise_path}: {error}") from None

    return {
        "enc_high": enc_electrons(vnoise, gain),
        "vnoise_uv": vnoise * 1e6,
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sitka.enc",
        description="High-range ENC from the noise bench, 10 kHz to 1 MHz.",
    )
    parser.add_argument("noise", nargs="?", help="wrdata file of onoise_spectrum (default $SIGNOFF_DIR/noise.dat)")
    parser.add_argument("gain", nargs="?", help="gain file (default $SIGNOFF_DIR/noise_gain.txt)")
    arguments = parser.parse_args(argv)

    try:
        figures = measure(
            input_path(arguments.noise, "noise.dat"),
            input_path(arguments.gain, "noise_gain.txt"),
        )
    except InputError as error:
        print(f"sitka.enc: error: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
