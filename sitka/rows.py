# ------------------------------------------------------------------------------
# rows.py: the rows of one `signoff sim` log sorted against signoff/pending
# ------------------------------------------------------------------------------
"""Sort the ``row`` lines of a ``signoff sim`` log (``make``, the channel at
tt) into met rows, missed stretch rows, misses that signoff/pending lists and
misses that it does not. Only the last kind, or a log with no row at all,
fails: the same rule as the sign-off, where OPEN passes while every miss is
listed.

A row line reads ``row NAME, STATUS[: detail]``. STATUS starting with ``met``
or ``measured`` (a row with no limit) is a pass; any other status (missed, not
measured, failed) is a miss. Stretch rows are the ``[[spec]]`` tables with
``stretch = true`` in the limit files given.
"""

import argparse
import re
import sys

from sitka import InputError, read_text
from sitka.characteristics import read_limits

ROW = re.compile(r"^row (?P<name>[A-Za-z0-9_]+), (?P<status>[^:]+)(?::(?P<detail>.*))?$")
PASSING = ("met", "measured")


def read_rows(text, source="log"):
    """(name, status, detail) of each row line, in the order of the log."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line.strip())
        if match is None:
            raise InputError(f"{source}: unparsed row line: {line!r}")
        rows.append((match["name"], match["status"].strip(), (match["detail"] or "").strip()))
    if not rows:
        raise InputError(f"{source}: no row line found")
    return rows


def stretch_rows(paths):
    """Names of the stretch rows of the limit files."""
    return {spec["name"] for path in paths for spec in read_limits(path) if spec.get("stretch")}


def pending_rows(text, prefix):
    """Reason of each pending row under prefix (for example sitka:spec:)."""
    listed = {}
    for line in text.splitlines():
        if line.startswith("#") or not line.strip():
            continue
        key, _, reason = line.partition(" ")
        if key.startswith(prefix):
            listed[key[len(prefix):]] = reason.strip()
    return listed


def sort_rows(rows, stretch, listed):
    """Rows sorted into met, stretch, listed and unlisted."""
    sorted_rows = {"met": [], "stretch": [], "listed": [], "unlisted": []}
    for name, status, detail in rows:
        if status.startswith(PASSING):
            kind = "met"
        elif name in stretch:
            kind = "stretch"
        elif name in listed:
            kind = "listed"
        else:
            kind = "unlisted"
        sorted_rows[kind].append((name, status, detail))
    return sorted_rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sitka.rows",
        description="Sort the row lines of a signoff sim log against signoff/pending.",
    )
    parser.add_argument("log")
    parser.add_argument("--limits", nargs="+", required=True, help="files whose [[spec]] tables name the stretch rows")
    parser.add_argument("--pending", required=True)
    parser.add_argument("--prefix", required=True, help="key prefix of the configuration's rows in pending")
    args = parser.parse_args(argv)
    try:
        rows = read_rows(read_text(args.log), args.log)
        stretch = stretch_rows(args.limits)
        listed = pending_rows(read_text(args.pending), args.prefix)
    except InputError as error:
        print(f"rows: {error}", file=sys.stderr)
        return 1
    sorted_rows = sort_rows(rows, stretch, listed)
    print(f"{len(sorted_rows['met'])} of {len(rows)} rows met or measured")
    for name, status, detail in sorted_rows["stretch"]:
        print(f"stretch row {name}, {status}: {detail}")
    for name, status, _ in sorted_rows["listed"]:
        print(f"listed miss {name}, {status}; signoff/pending: {listed[name]}")
    for name, status, detail in sorted_rows["unlisted"]:
        print(f"MISS NOT LISTED {name}, {status}: {detail}")
    return 1 if sorted_rows["unlisted"] else 0


if __name__ == "__main__":
    sys.exit(main())
