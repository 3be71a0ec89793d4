# ------------------------------------------------------------------------------
# headroom.py: saturation margins at the ends of the output swing
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from sitka import parse_row, InputError, input_path, read_text

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

SWING_V = 0.87

MARGIN_COLUMN = re.compile(r"^@n\.xchan\.xcore\.(\S+)\.nsg13_hv_[np]mos\[vsat\]$")

# The complementary input stage of the buffer hands over from one pair to the
# other, so at each end the idle pair and its tail are cut off by design.
IDLE_AT = {
    "low":  {"xbuf.xmn1", "xbuf.xmn2", "xbuf.xmntl"},
    "high": {"xbuf.xmp1", "xbuf.xmp2", "xbuf.xmptl"},
}

ENDS = {
    "low":  (-SWING_V, "headroom_low.dat"),
    "high": (+SWING_V, "headroom_high.dat"),
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------


def read_waveforms(path):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise InputError(f"{path}:1: expected a header line starting with 'time'")

    rows = [parse_row(path, number, line, len(names)) for number, line in enumerate(lines[1:], start=2)]

    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two time points")
    table = np.array(rows)

    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise InputError(f"{path}: time is not strictly increasing")

    columns = {}
    margins = {}
    for index, name in enumerate(names[1:], start=1):
        match = MARGIN_COLUMN.match(name)
        if match:
            margins[match.group(1)] = table[:, index]
        else:
            columns[name] = table[:, index]

    for needed in ("out", "vref"):
        if needed not in columns:
            raise InputError(f"{path}: no column '{needed}'")
    if not margins:
        raise InputError(f"{path}: no saturation margin columns")

    return time, columns["out"] - columns["vref"], margins


# ------------------------------------------------------------------------------
# Crossing and smallest margin
# ------------------------------------------------------------------------------


def crossing(time, offset, level):
    # First sample past the level whose predecessor is still short of it, so
    # a waveform that starts beyond the level is refused rather than read.
    past = offset <= level if level < 0 else offset >= level
    for index in range(1, len(time)):
        if past[index] and not past[index - 1]:
            share = (level - offset[index - 1]) / (offset[index] - offset[index - 1])
            return index, share
    raise InputError(f"OUT - VREF never crosses {level:+.3f} V")


def margins_at(time, offset, margins, level):
    index, share = crossing(time, offset, level)
    return {
        device: values[index - 1] + share * (values[index] - values[index - 1])
        for device, values in margins.items()
    }


def smallest(margins, idle):
    judged = {device: value for device, value in margins.items() if device not in idle}
    if not judged:
        raise InputError("no device left to judge")
    device = min(judged, key=judged.get)
    return device, judged[device]


def measure(folder):
    figures = {}
    notes = []
    for end, (level, name) in ENDS.items():
        path = folder / name if folder else input_path(None, name)
        time, offset, margins = read_waveforms(path)
        try:
            at_level = margins_at(time, offset, margins, level)
        except InputError as error:
            raise InputError(f"{path}: {error}") from None
        device, margin = smallest(at_level, IDLE_AT[end])
        figures[f"margin_{end}_mv"] = margin * 1e3
        notes.append(f"{end} end, OUT = VREF {level:+.2f} V: smallest margin {margin * 1e3:.1f} mV in {device}")
    return figures, notes


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sitka.headroom",
        description="Smallest saturation margin at OUT = VREF -/+ 0.87 V, from the headroom bench.",
    )
    parser.add_argument("folder", nargs="?", help="run folder with headroom_low.dat and headroom_high.dat (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        figures, notes = measure(Path(arguments.folder) if arguments.folder else None)
    except InputError as error:
        print(f"sitka.headroom: error: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
