# ------------------------------------------------------------------------------
# test_noise_table.py: grouping of the noise bench contributions
# ------------------------------------------------------------------------------

import math

import pytest

from sitka import InputError
from sitka import noise_table
from sitka.enc import volts_per_electron

# ------------------------------------------------------------------------------
# Contribution lists
# ------------------------------------------------------------------------------

# One device per required group, in V rms, with the sources of a PSP device
# and of a resistor as ngspice names them
DEVICES = {
    "n.xchan.xcore.xcsa.xm1.nsg13_hv_pmos":       40e-6,
    "n.xchan.xcore.xcsa.xm2.nsg13_hv_pmos":       30e-6,
    "n.xchan.xcore.xcsa.xmn1.nsg13_hv_nmos":      20e-6,
    "n.xchan.xcore.xcsa.xmc1.nsg13_hv_nmos":      3e-6,
    "n.xchan.xcore.xcsa.xmp1.nsg13_hv_pmos":      12e-6,
    "n.xchan.xcore.xcsa.xmt.nsg13_hv_pmos":       1e-6,
    "n.xchan.xcore.xcsa.xshn.nsg13_hv_nmos":      4e-6,
    "n.xchan.xcore.xcsa.xu0.xel.xm01.nsg13_hv_nmos": 9e-6,
    "n.xchan.xcore.xcsa.xu3.xrr.nsg13_hv_pmos":   2e-6,
    "n.xchan.xcore.xbuf.xmpo.nsg13_hv_pmos":      11e-6,
    "n.xchan.xcore.xbias.xbn_link.nr1":           5e-6,
    "dlkout":                                     13e-6,
    "rvref":                                      6e-6,
}

SOURCES = {
    "n.xchan.xcore.xcsa.xm1.nsg13_hv_pmos": {"idid": 32e-6, "flicker": 24e-6},
    "n.xchan.xcore.xbias.xbn_link.nr1": {"body thermal noise": 5e-6, "body 1/f noise": 0.0},
    "dlkout": {"id": 13e-6},
}

GAIN = 0.5


def total_of(devices):
    return math.sqrt(sum(value**2 for value in devices.values()))


def listing(devices, total=None):
    total = total_of(devices) if total is None else total
    lines = [f"inoise_total = {total * 10:.10e}", f"onoise_total = {total:.10e}"]
    for name, value in devices.items():
        lines.append(f"onoise_total_{name} = {value:.10e}")
        for source, part in SOURCES.get(name, {}).items():
            lines.append(f"onoise_total_{name}_{source} = {part:.10e}")
    return "\n".join(lines) + "\n"


def run_folder(write, devices, total=None):
    write("noise_devices.txt", listing(devices, total))
    return write("noise_gain.txt", f"gain_mv_per_fc = {GAIN}\n").parent


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


def test_known_contributions(write):
    groups, total = noise_table.electrons(run_folder(write, DEVICES))
    per_volt = 1 / volts_per_electron(GAIN)
    assert groups["Input pair"] == pytest.approx(50e-6 * per_volt, rel=1e-9)
    assert groups["Bias"] == pytest.approx(5e-6 * per_volt, rel=1e-9)
    assert groups["Bootstrap and gate devices"] == pytest.approx(2e-6 * per_volt, rel=1e-9)
    assert groups["Idle unit elements"] == 0
    assert total == pytest.approx(total_of(DEVICES) * per_volt, rel=1e-9)


def test_sources_are_not_counted_as_devices(write):
    total, devices = noise_table.read_contributions(write("noise_devices.txt", listing(DEVICES)))
    assert set(devices) == set(DEVICES)


# ------------------------------------------------------------------------------
# Bad lists
# ------------------------------------------------------------------------------


def test_missing_device_fails(write):
    devices = {name: value for name, value in DEVICES.items() if ".xmn1." not in name}
    with pytest.raises(InputError, match="Folding sinks"):
        noise_table.electrons(run_folder(write, devices))


def test_unknown_device_fails(write):
    devices = dict(DEVICES, **{"n.xchan.xcore.xcsa.xnew.nsg13_hv_nmos": 1e-6})
    with pytest.raises(InputError, match="xnew"):
        noise_table.electrons(run_folder(write, devices))


def test_garbled_line_fails(write):
    text = listing(DEVICES).replace("onoise_total_rvref = ", "onoise_total_rvref = 6.0e-0x", 1)
    write("noise_devices.txt", text)
    folder = write("noise_gain.txt", f"gain_mv_per_fc = {GAIN}\n").parent
    with pytest.raises(InputError, match="not a number|expected"):
        noise_table.electrons(folder)


def test_total_that_does_not_add_up_fails(write):
    with pytest.raises(InputError, match="sum"):
        noise_table.electrons(run_folder(write, DEVICES, total=2 * total_of(DEVICES)))


def test_deck_without_noise_line_fails():
    with pytest.raises(InputError, match="found 0"):
        noise_table.instrument("tran 20n 24u\n")
