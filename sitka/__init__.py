# ------------------------------------------------------------------------------
# __init__.py: sitka-charge measurement package
# ------------------------------------------------------------------------------

import math
import os
from pathlib import Path

import numpy as np


class InputError(Exception):
    pass


def input_path(argument, name):
    if argument is not None:
        return Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise InputError(f"no path given for {name} and SIGNOFF_DIR is not set")
    return Path(folder) / name


def read_text(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise InputError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot be read ({error})") from None

    if not text.strip():
        raise InputError(f"{path}: file is empty")

    # Every writer ends its lines with a newline. A file without one was cut
    # while being written, and its last number may be short but still parse.
    if not text.endswith("\n"):
        raise InputError(f"{path}: last line is not terminated, file looks truncated")

    return text


def parse_row(path, number, line, columns):
    fields = line.split()
    if len(fields) != columns:
        raise InputError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")

    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise InputError(f"{path}:{number}: not a number in {line!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise InputError(f"{path}:{number}: non-finite value in {line!r}")
    return values


def read_table(path, columns):
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue

        rows.append(parse_row(path, number, line, columns))

    if not rows:
        raise InputError(f"{path}: no data lines")
    return np.array(rows)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def folder_main(prog, description, figures_of, argv=None):
    # command line of a post script that reads one run folder
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog=f"python3 -m {prog}", description=description)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise InputError("no folder given and SIGNOFF_DIR is not set")
        figures = figures_of(folder)
    except InputError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0
