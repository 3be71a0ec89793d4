# ------------------------------------------------------------------------------
# noise_table.py: integrated output noise of the noise bench by device group
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

from sitka import InputError, read_text
from sitka.enc import BAND_HIGH_HZ, BAND_LOW_HZ, read_gain, volts_per_electron

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

# First match wins. Paths are below the channel instance (xchan.xcore.) or
# at the bench's top level.
GROUPS = [
    ("Input pair",                      r"xcsa\.xm[12]"),
    ("Folding sinks",                   r"xcsa\.xmn[12]"),
    ("Cascodes",                        r"xcsa\.xm(c|pc)[12]"),
    ("PMOS mirror",                     r"xcsa\.xmp[12]"),
    ("Tail",                            r"xcsa\.xmt"),
    ("Range and reset switches",        r"xcsa\.(xs(ln|lp|hn|rn)|x[rl][np][12])"),
    ("Unit-0 element",                  r"xcsa\.xu0\.xel\.\w+"),
    ("Idle unit elements",              r"xcsa\.xu[1-9]\.xel\.\w+"),
    ("Bootstrap and gate devices",      r"xcsa\.xu\d\.\w+"),
    ("Compensation MIM",                r"xcsa\.xcc"),
    ("Buffer",                          r"xbuf\.\w+"),
    ("Bias",                            r"xbias\.\w+|ribias"),
    ("Electrode leakage",               r"dlk(out|in)"),
    ("VREF source",                     r"rvref"),
    ("Injector",                        r"xinj\.\w+|rvcal"),
    ("Electrode and control sources",   r"relec|rlr|rtp|rrst"),
    ("Sample-and-hold load",            r"xtr[np]|xchold"),
]

# Groups that every run of the noise bench must contribute to
REQUIRED = [
    "Input pair", "Folding sinks", "Cascodes", "PMOS mirror", "Tail",
    "Range and reset switches", "Unit-0 element", "Bootstrap and gate devices",
    "Buffer", "Bias", "Electrode leakage", "VREF source",
]

TOTAL_NAME      = "onoise_total"
TOTAL_TOLERANCE = 0.05
CORNERS         = ("tt", "ss_hot")

LINE        = re.compile(r"^(\S.*?) = (\S+)$")
TYPE_PREFIX = re.compile(r"^[a-z]\.")
MODEL_PART  = re.compile(r"\.(n?sg13_hv_[np]mos|n?r1)$")
CHANNEL     = "xchan.xcore."

DEVICES_FILE = "noise_devices.txt"
GAIN_FILE    = "noise_gain.txt"
NOISE_LINE   = re.compile(r"^\s*noise\s+v\(out\)\s+\S+\s+dec\s+\S+\s+\S+\s+\S+\s*$", re.IGNORECASE)

# ------------------------------------------------------------------------------
# Contributions
# ------------------------------------------------------------------------------


def read_contributions(path):
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        line = line.strip()
        if not line:
            continue

        match = LINE.match(line)
        if not match:
            raise InputError(f"{path}:{number}: expected 'name = number', found {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{path}:{number}: not a number in {line!r}") from None
        if not math.isfinite(value) or value < 0:
            raise InputError(f"{path}:{number}: not a finite, non-negative noise in {line!r}")

        if name == TOTAL_NAME or name.startswith(TOTAL_NAME + "_"):
            values[name] = value

    if TOTAL_NAME not in values:
        raise InputError(f"{path}: no {TOTAL_NAME} line")
    total = values.pop(TOTAL_NAME)

    # Each device prints its total and then one line per noise source, named
    # device_source. A name that extends another name is a source, not a device.
    names = {name[len(TOTAL_NAME) + 1:] for name in values}
    devices = {}
    for name in names:
        if any(name.startswith(other + "_") for other in names if other != name):
            continue
        devices[name] = values[f"{TOTAL_NAME}_{name}"]

    if not devices:
        raise InputError(f"{path}: no device contributions")
    return total, devices


def device_path(name):
    path = TYPE_PREFIX.sub("", name) if "." in name else name
    path = MODEL_PART.sub("", path)
    if path.startswith(CHANNEL):
        path = path[len(CHANNEL):]
    return path


def group_contributions(total, devices):
    squares = {label: 0.0 for label, _ in GROUPS}
    counts = {label: 0 for label, _ in GROUPS}
    patterns = [(label, re.compile(pattern)) for label, pattern in GROUPS]

    for name, value in devices.items():
        path = device_path(name)
        for label, pattern in patterns:
            if pattern.fullmatch(path):
                squares[label] += value**2
                counts[label] += 1
                break
        else:
            raise InputError(f"device {name!r} belongs to no group")

    missing = [label for label in REQUIRED if counts[label] == 0]
    if missing:
        raise InputError(f"no contribution from: {', '.join(missing)}")

    # ngspice integrates every source on its own, so the sum differs from the
    # total by a little; more than that means devices were lost or doubled.
    summed = math.sqrt(sum(squares.values()))
    if abs(summed / total - 1) > TOTAL_TOLERANCE:
        raise InputError(f"devices sum to {summed:.4g} V against a total of {total:.4g} V")

    return {label: math.sqrt(value) for label, value in squares.items()}


def electrons(folder):
    folder = Path(folder)
    total, devices = read_contributions(folder / DEVICES_FILE)
    per_volt = 1 / volts_per_electron(read_gain(folder / GAIN_FILE))
    groups = group_contributions(total, devices)
    return {label: value * per_volt for label, value in groups.items()}, total * per_volt


# ------------------------------------------------------------------------------
# Rerun of the noise deck with device contributions
# ------------------------------------------------------------------------------


# The deck runs one op before .noise, so its plots are op1, noise1 (spectrum)
# and noise2 (integrated, current after .noise). The contributions are printed
# from noise2, which stays current for the deck's own `setplot previous`.
def instrument(deck):
    lines = deck.splitlines()
    found = [index for index, line in enumerate(lines) if NOISE_LINE.match(line)]
    if len(found) != 1:
        raise InputError(f"expected one 'noise v(out) ... dec N F1 F2' line in the deck, found {len(found)}")
    index = found[0]
    lines[index:index + 1] = [
        lines[index].rstrip() + " 1",
        "setplot noise2",
        f"print all > {DEVICES_FILE}",
    ]
    return "\n".join(lines) + "\n"


def rerun(run_folder, output):
    run_folder, output = Path(run_folder), Path(output)
    deck = run_folder / "run.sp"
    startup = run_folder.parents[2] / "spice"
    if not startup.is_dir():
        raise InputError(f"{startup}: no ngspice start-up folder next to the run")

    if output.exists():
        shutil.rmtree(output)
    output.mkdir(parents=True)
    shutil.copy(run_folder / "cells.spice", output / "cells.spice")
    (output / "run.sp").write_text(instrument(read_text(deck)))

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(startup.resolve()))
    with open(output / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=output, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise InputError(f"{output}/run.log: ngspice exited with {result.returncode}")
    for name in (DEVICES_FILE, GAIN_FILE):
        if not (output / name).is_file():
            raise InputError(f"{output}: ngspice wrote no {name}")


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------


def table_rows(results):
    rows = [(label, [results[corner][0][label] for corner in CORNERS]) for label, _ in GROUPS]
    rows.append(("Total", [results[corner][1] for corner in CORNERS]))
    return rows


def plain_table(rows):
    width = max(len(label) for label, _ in rows)
    lines = [f"{'Group':<{width}}  " + "  ".join(f"{corner:>8}" for corner in CORNERS)]
    for label, values in rows:
        lines.append(f"{label:<{width}}  " + "  ".join(f"{value:8.0f}" for value in values))
    return "\n".join(lines)


def rst_document(rows, commit):
    width = max(len(label) for label, _ in rows)
    rule = "=" * width + "  " + "  ".join("=" * 8 for _ in CORNERS)
    header = f"{'Group':<{width}}  " + "  ".join(f"{corner:>8}" for corner in CORNERS)
    body = [f"{label:<{width}}  " + "  ".join(f"{value:8.0f}" for value in values) for label, values in rows]

    title = "sitka-charge noise by device group"
    section = "1 Integrated noise at tt and ss_hot"
    banner = ".. " + "-" * 76
    introduction = textwrap.fill(
        "The high-range output noise of the noise bench (benches/noise.sp) is "
        f"integrated from {BAND_LOW_HZ / 1e3:g} kHz to {BAND_HIGH_HZ / 1e6:g} MHz and "
        "referred to the input as ENC in electrons through the transient gain of the "
        "same run. The figures come from the schematics of every cell, because the "
        "extracted CSA's devices carry no names that map to the groups, at the "
        "corners tt and ss_hot, "
        f"source tree {commit}. Each group is the quadrature sum of the .noise "
        "contributions of its devices, and the total is the bench's own integrated "
        "noise. The groups are listed in the table below.",
        width=78,
    )

    text = [
        banner,
        ".. noise_table.rst: ENC of the noise bench by device group",
        banner,
        ".. Generated by make noise-table (python3 -m sitka.noise_table). Do not edit.",
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        section,
        "=" * len(section),
        "",
        introduction,
        "",
        rule,
        header,
        rule,
        *body,
        rule,
        "",
    ]
    return "\n".join(text)


def source_commit():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "of an unknown commit"
    return f"{commit} with local changes" if dirty else commit


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sitka.noise_table", description="Noise of the noise bench by device group.")
    commands = parser.add_subparsers(dest="command", required=True)

    rerun_command = commands.add_parser("rerun", help="rerun a noise bench run with device contributions")
    rerun_command.add_argument("run_folder")
    rerun_command.add_argument("output")

    table_command = commands.add_parser("table", help="group the contributions of a tt and an ss_hot rerun")
    table_command.add_argument("tt")
    table_command.add_argument("ss_hot")
    table_command.add_argument("--output", help="reStructuredText file to write")

    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "rerun":
            rerun(arguments.run_folder, arguments.output)
            return 0

        results = {"tt": electrons(arguments.tt), "ss_hot": electrons(arguments.ss_hot)}
        rows = table_rows(results)
        print(plain_table(rows))
        if arguments.output:
            Path(arguments.output).write_text(rst_document(rows, source_commit()))
    except InputError as error:
        print(f"sitka.noise_table: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
