# ------------------------------------------------------------------------------
# test_headroom.py: crossings and smallest margins of sitka.headroom
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from sitka import InputError
from sitka import headroom

VREF = 1.35

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def column(device, kind="nmos"):
    return f"@n.xchan.xcore.{device}.nsg13_hv_{kind}[vsat]"


def table_text(time, out, margins):
    names = ["time", "out", "vref"] + [column(device) for device in margins]
    lines = [" ".join(names)]
    for index, moment in enumerate(time):
        values = [moment, out[index], VREF] + [series[index] for series in margins.values()]
        lines.append(" ".join(f"{value:.10e}" for value in values))
    return "\n".join(lines) + "\n"


def ramp(level_end):
    time = np.linspace(0, 10e-6, 101)
    out = VREF + np.linspace(0, level_end, 101)
    return time, out


def write_pair(write, low_margins, high_margins):
    time, out = ramp(-1.0)
    write("headroom_low.dat", table_text(time, out, low_margins))
    time, out = ramp(+1.0)
    return write("headroom_high.dat", table_text(time, out, high_margins)).parent


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


def test_margin_read_at_the_crossing(write):
    # margins fall linearly with the swing, so each is known at 0.87 V
    swing = np.linspace(0, 1.0, 101)
    low = {"xcsa.xmc1": 0.2 - 0.1 * swing, "xcsa.xmn1": 0.3 - 0.2 * swing}
    high = {"xcsa.xmp1": 0.1 - 0.05 * swing, "xbuf.xmptl": -0.3 + 0 * swing}
    figures, notes = headroom.measure(write_pair(write, low, high))
    assert figures["margin_low_mv"] == pytest.approx(113.0, abs=1e-6)
    assert figures["margin_high_mv"] == pytest.approx(56.5, abs=1e-6)
    assert "xcsa.xmc1" in notes[0]
    assert "xcsa.xmp1" in notes[1]


def test_idle_pair_is_judged_at_the_other_end(write):
    swing = np.linspace(0, 1.0, 101)
    low = {"xcsa.xmc1": 0.2 + 0 * swing, "xbuf.xmptl": 0.01 + 0 * swing}
    high = {"xcsa.xmp1": 0.2 + 0 * swing}
    figures, _ = headroom.measure(write_pair(write, low, high))
    assert figures["margin_low_mv"] == pytest.approx(10.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------


def test_output_that_never_reaches_the_level_fails(write):
    time = np.linspace(0, 10e-6, 101)
    out = VREF - np.linspace(0, 0.8, 101)
    write("headroom_low.dat", table_text(time, out, {"xcsa.xmc1": np.full(101, 0.1)}))
    time, out = ramp(+1.0)
    folder = write("headroom_high.dat", table_text(time, out, {"xcsa.xmp1": np.full(101, 0.1)})).parent
    with pytest.raises(InputError, match="never crosses"):
        headroom.measure(folder)


def test_output_that_starts_beyond_the_level_fails(write):
    time = np.linspace(0, 10e-6, 101)
    out = np.full(101, VREF - 1.0)
    write("headroom_low.dat", table_text(time, out, {"xcsa.xmc1": np.full(101, 0.1)}))
    time, out = ramp(+1.0)
    folder = write("headroom_high.dat", table_text(time, out, {"xcsa.xmp1": np.full(101, 0.1)})).parent
    with pytest.raises(InputError, match="never crosses"):
        headroom.measure(folder)


def test_missing_file_fails(write, tmp_path):
    time, out = ramp(-1.0)
    write("headroom_low.dat", table_text(time, out, {"xcsa.xmc1": np.full(101, 0.1)}))
    with pytest.raises(InputError, match="not found"):
        headroom.measure(tmp_path)


def test_short_row_fails(write):
    time, out = ramp(-1.0)
    text = table_text(time, out, {"xcsa.xmc1": np.full(101, 0.1)})
    lines = text.splitlines()
    lines[50] = " ".join(lines[50].split()[:-1])
    path = write("headroom_low.dat", "\n".join(lines) + "\n")
    with pytest.raises(InputError, match="columns"):
        headroom.read_waveforms(path)


def test_file_without_margins_fails(write):
    path = write("headroom_low.dat", "time out vref\n0 1.35 1.35\n1e-6 1.0 1.35\n")
    with pytest.raises(InputError, match="margin"):
        headroom.read_waveforms(path)
