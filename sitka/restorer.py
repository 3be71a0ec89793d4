# ------------------------------------------------------------------------------
# restorer.py: unit 0's restorer current over a full-scale event (restorer bench)
# ------------------------------------------------------------------------------
# The bench writes, for each sign of charge, the channel current of a copy of
# the restorer at the gate, VRES, TRACK and VDD levels of each time point of
# the transient. The rest current is the last point before the charge. The
# edge is the first 0.5 us after it, when TRACK lags its divider; the tail is
# the rest of the run. The charge is the current's integral over the event
# beyond the rest current, the charge the restorer moves onto the gate.
#
#   python3 -m sitka.restorer [FOLDER]        (default $SIGNOFF_DIR)

import sys
from pathlib import Path

import numpy as np

from sitka import InputError, folder_main, read_table, read_text

CHARGE_AT_S = 10e-6
EDGE_S = 0.5e-6

# sign of the charge in the file name, and the way OUT goes
SIGNS = {1: "falling", -1: "rising"}


def read_run(folder, sign):
    folder = Path(folder)
    path = folder / f"restorer_{sign}.dat"
    table = read_table(path, columns=3)
    count_path = folder / f"restorer_{sign}_count.txt"
    try:
        expected = float(read_text(count_path).split()[0])
    except ValueError:
        raise InputError(f"{count_path}: not a number") from None
    if len(table) != expected:
        raise InputError(f"{path}: {len(table)} operating points of the copy, against {expected:g} time points")
    time, current = table[:, 0], table[:, 1]
    # ngspice repeats a time point at a breakpoint, and echo prints six
    # digits, so equal times are kept and add nothing to the integral
    if np.any(np.diff(time) < 0):
        raise InputError(f"{path}: time falls")
    if time[0] >= CHARGE_AT_S or time[-1] <= CHARGE_AT_S + EDGE_S:
        raise InputError(f"{path}: run from {time[0]:.4g} to {time[-1]:.4g} s does not span the event")
    return time, current


def peak(current):
    # the largest excursion, with its sign
    return float(current[int(np.abs(current).argmax())])


def event(time, current, name):
    # figures of one event, named after the way OUT goes
    rest = float(current[time < CHARGE_AT_S][-1])
    edge = (time >= CHARGE_AT_S) & (time < CHARGE_AT_S + EDGE_S)
    tail = time >= CHARGE_AT_S + EDGE_S
    if not edge.any():
        raise InputError(f"no time point on the edge of the {name} event")
    after = time >= CHARGE_AT_S
    excess = current[after] - rest
    charge = float(np.sum(np.diff(time[after]) * (excess[1:] + excess[:-1]) / 2))
    return {
        f"rest_{name}_pa": 1e12 * rest,
        f"edge_peak_{name}_pa": 1e12 * peak(current[edge]),
        f"tail_peak_{name}_pa": 1e12 * peak(current[tail]),
        f"charge_{name}_fc": 1e15 * charge,
    }


def figures(folder):
    result = {}
    for sign, name in SIGNS.items():
        result.update(event(*read_run(folder, sign), name))
    return result


def main(argv=None):
    return folder_main("sitka.restorer",
                       "Restorer current over a full-scale event, from the restorer bench.",
                       figures, argv)


if __name__ == "__main__":
    sys.exit(main())
