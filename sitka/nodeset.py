# ------------------------------------------------------------------------------
# nodeset.py: operating-point start for every node of the channel
# ------------------------------------------------------------------------------
# ngspice's first Newton step linearises every device at its initial junction
# voltages, so a node without a hint can land far off, and the next device
# evaluation overflows (NaN) at most corners. A hint on every node starts
# Newton close enough at all five corners.
#
# The hints are written from one converged operating point, the RESET-high,
# low-range point at ss_cold (3.0 V), printed by the bench benches/opdump.sp with
# `print all`. With --supply, two more listings of one corner's point at 3.0
# and 3.6 V give each node's slope against the supply, and its hint follows
# the supply by that slope: the hints written against VDD alone missed the
# PMOS bias lines at 3.6 V by 0.6 V, and Newton then found no point at ss,
# 3.6 V and -40 C. Without it, a node within 0.9 V of VDD is written relative
# to {vdd}, except the replica level and the gates, which follow VREF. The
# nodes that RESET, LOWRANGE or the RESET boost switch are written as
# expressions of the deck parameters ns_reset and ns_low (0 or 1), which each
# bench sets to the state of its first operating point.
#
#   python3 -m sitka.nodeset LOG [--supply LOW HIGH] [--output benches/nodeset.inc]

import argparse
import re
import sys

from sitka import InputError, read_text

SOURCE_VDD = 3.0          # supply of the corner the hints come from
NEAR_VDD = 0.9            # other nodes this close to VDD follow it
SUPPLY_SPAN = 0.6         # 3.0 to 3.6 V, between the two supply points
MOVES = 0.03              # a node that moves less over the span keeps one level

# nodes held by the benches' own sources
DRIVEN = {"vdd", "eq", "lkout", "lkin", "vrefs", "reset", "lowrange", "tp", "vcal"}

# logic levels: the node is high when the state is 1 (or 0 for the inverse)
RESET_HIGH = ["xbias.rst", "xcsa.rst", "xbias.rdl", "xbias.xbd_c.1", "xbias.rds", "xbias.boost"]
RESET_LOW = ["xbias.rstb", "xcsa.rstb", "xbias.rdb", "xbias.boostb"]
LOW_HIGH = ["xcsa.lr"]
LOW_LOW = ["xcsa.lrb"]

# nodes of the nine switched units, held at VSS in the high range
IDLE = re.compile(r"xcsa\.gate[1-9]$")

# Nodes at the replica level follow VREF plus a threshold, not VDD. Written
# relative to VDD, they start 0.6 V high at 3.6 V, and Newton then finds no
# point for the conductance servo.
REPLICA = {"vgate", "track", "xbias.z0", "xbias.z1", "xbias.xr_hold.1", "xbias.s_gate", "xbias.bng",
           *(f"xcsa.gate{unit}" for unit in range(10))}

CORE = "xchan.xcore."

# The benches run the CSA extracted from its layout, and a make target runs
# some on the schematic. A hint on a name that one of them lacks stops ngspice,
# so inside the CSA only the nets of its own level, which both keep, get one.
# The units' inner nodes take generated names in the extracted netlist.
CSA = CORE + "xcsa."
CSA_NETS = {"fold1", "fold2", "lr", "lrb", "rst", "rstb", "side", "tail", "top1", "top2",
            "mirror", *(f"gate{unit}" for unit in range(10))}
LINE = re.compile(r"^([A-Za-z_][\w.#\[\]]*) = (\S+)$")


def read_point(path):
    """Node voltages of a `print all` listing, as {name: volts}."""
    text = read_text(path)
    if "could not be simulated" in text or "Transient op" in text:
        raise InputError(f"{path}: the operating point did not converge by Newton alone")

    point = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if "#" in name or name.startswith(("v(", "i(", "@")):
            continue
        try:
            point[name] = float(value)
        except ValueError:
            raise InputError(f"{path}: not a number for {name}: {value!r}") from None

    if CORE + "vgate" not in point:
        raise InputError(f"{path}: no channel operating point found (no {CORE}vgate)")
    return point


def level(volts):
    """A voltage as a hint, relative to {vdd} near the supply."""
    if volts > SOURCE_VDD - NEAR_VDD:
        return f"{{vdd-{SOURCE_VDD - volts:.3f}}}"
    return f"{volts:.3f}"


def follow(volts, slope):
    """A level that moves with the supply by slope volts per volt, as a bare
    expression of vdd, or a plain number where it moves less than MOVES."""
    if abs(slope * SUPPLY_SPAN) < MOVES:
        return f"{volts:.3f}"
    return f"{volts:.3f}{slope:+.3f}*(vdd-{SOURCE_VDD:.1f})"


def hint(name, volts, slope=None):
    """The hint of one node, as the text after the equals sign. With a slope,
    the node's level follows the supply by it, in place of the rules of
    level() and REPLICA."""
    local = name[len(CORE):] if name.startswith(CORE) else None
    fixed = f"{volts:.3f}" if slope is None else follow(volts, slope)
    # a factor of a product; with a slope the level is bracketed even when it
    # is a plain number
    factor = fixed if slope is None else f"({fixed})"
    if local in RESET_HIGH:
        return "{ns_reset*vdd}"
    if local in RESET_LOW:
        return "{(1-ns_reset)*vdd}"
    if local in LOW_HIGH:
        return "{ns_low*vdd}"
    if local in LOW_LOW:
        return "{(1-ns_low)*vdd}"
    if local == "xbias.bpg":              # boost PMOS gate, at VDD when off
        on = f"vdd-{SOURCE_VDD - volts:.3f}" if slope is None else fixed
        return f"{{ns_reset > 0.5 ? {on} : vdd}}"
    if local == "xbias.bng":              # boost NMOS gate, at VSS when off
        return f"{{ns_reset*{factor}}}"
    if local is not None and IDLE.match(local):
        return f"{{ns_low*{factor}}}"
    if slope is not None:
        return fixed if "vdd" not in fixed else f"{{{fixed}}}"
    if local in REPLICA:
        return fixed
    return level(volts)


def kept(name):
    """True for a node that the schematic and the extracted CSA both name."""
    return not name.startswith(CSA) or name[len(CSA):] in CSA_NETS


def slopes(low, high):
    """Volts per volt of supply of every node that two points at the supplies
    SOURCE_VDD and SOURCE_VDD + SUPPLY_SPAN both hold."""
    return {name: (high[name] - low[name]) / SUPPLY_SPAN for name in low if name in high}


def nodeset(point, source, supply=None, supply_source=None):
    names = sorted(name for name in point if name not in DRIVEN and not name.endswith(".dt") and kept(name))
    if supply is not None:
        missing = [name for name in names if name not in supply]
        if missing:
            raise InputError(f"the supply points lack {len(missing)} nodes, first {missing[0]}")
    lines = [
        "* " + "-" * 78,
        "* nodeset.inc: operating-point start for every node of the channel",
        "* " + "-" * 78,
        "* Generated by python3 -m sitka.nodeset (make nodeset) from the RESET-high,",
        "* low-range operating point at ss_cold (opdump bench, schematic), read from",
        f"* {source}. Do not edit by hand.",
        "* A bench defines ns_reset and ns_low (0 or 1) as the state of its first",
        "* operating point.",
    ]
    if supply is not None:
        lines += [
            "* Each level follows the supply by its slope between the same point at",
            f"* {SOURCE_VDD:.1f} and {SOURCE_VDD + SUPPLY_SPAN:.1f} V at one corner, read from",
            f"* {supply_source}.",
        ]
    lines += [""]
    lines += [f".nodeset v({name})={hint(name, point[name], None if supply is None else supply[name])}"
              for name in names]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="ngspice log with the `print all` listing")
    parser.add_argument("--supply", nargs=2, metavar=("LOW", "HIGH"),
                        help="listings of one corner's point at 3.0 and 3.6 V, for each node's supply slope")
    parser.add_argument("--output", default="benches/nodeset.inc")
    args = parser.parse_args(argv)
    try:
        supply = supply_source = None
        if args.supply:
            supply = slopes(read_point(args.supply[0]), read_point(args.supply[1]))
            supply_source = " and ".join(args.supply)
        text = nodeset(read_point(args.log), args.log, supply, supply_source)
    except InputError as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"{args.output}: {text.count('.nodeset')} nodes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
