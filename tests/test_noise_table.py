# ------------------------------------------------------------------------------
# test_noise_table.py: grouping of the noise bench contributions
# ------------------------------------------------------------------------------

import math

import pytest

from conftest import PROJECT_ROOT
from sitka import InputError
from sitka import noise_table
from sitka.enc import volts_per_electron

EARLIER_CASE = PROJECT_ROOT / "tests" / "cases" / "noise_table_earlier.rst"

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


# ------------------------------------------------------------------------------
# Earlier table
# ------------------------------------------------------------------------------


def test_earlier_table_gives_its_ss_hot_column_and_source():
    values, source = noise_table.read_earlier(EARLIER_CASE)
    assert values == {
        "Input pair": 371, "Folding sinks": 381, "Idle bootstrap legs": 120,
        "Bootstrap and gate devices": 168, "Total": 717,
    }
    assert source == "1a2b3c4"


def test_earlier_column_of_the_earlier_table_can_be_read():
    values, _ = noise_table.read_earlier(EARLIER_CASE, "0f0e0d0")
    assert "Folding sinks" not in values
    assert values["Total"] == 730


def test_rows_beside_an_earlier_column(write):
    result = noise_table.electrons(run_folder(write, DEVICES))
    earlier, _ = noise_table.read_earlier(EARLIER_CASE)
    rows = dict(noise_table.table_rows({"tt": result, "ss_hot": result}, earlier))
    assert rows["Input pair"][2] == 371
    assert rows["Cascodes"][2] is None
    assert rows["Idle bootstrap legs"] == [None, None, 120]
    labels = [label for label, _ in noise_table.table_rows({"tt": result, "ss_hot": result}, earlier)]
    assert labels[-2:] == ["Idle bootstrap legs", "Total"]


def test_document_with_an_earlier_column_reads_back(write, tmp_path):
    result = noise_table.electrons(run_folder(write, DEVICES))
    earlier, source = noise_table.read_earlier(EARLIER_CASE)
    rows = noise_table.table_rows({"tt": result, "ss_hot": result}, earlier)
    text = noise_table.rst_document(rows, "abc1234", "9cbd825", source)
    assert "9cbd825 (source tree 1a2b3c4)" in " ".join(text.split())

    path = tmp_path / "written.rst"
    path.write_text(text)
    again, again_source = noise_table.read_earlier(path, "9cbd825")
    assert again == earlier
    assert again_source == "abc1234"
    ss_hot, _ = noise_table.read_earlier(path)
    assert "Idle bootstrap legs" not in ss_hot
    assert ss_hot["Total"] == pytest.approx(result[1], abs=0.5)


def test_table_command_adds_the_earlier_column(write, tmp_path, capsys):
    folder = run_folder(write, DEVICES)
    output = tmp_path / "table.rst"
    status = noise_table.main(["table", str(folder), str(folder), "--earlier", str(EARLIER_CASE), "9cbd825",
                               "--output", str(output)])
    assert status == 0
    heading = capsys.readouterr().out.splitlines()[0].split()
    assert heading == ["Group", "tt", "ss_hot", "9cbd825"]
    values, _ = noise_table.read_earlier(output, "9cbd825")
    assert values["Total"] == 717


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("ss_hot", "ss_cold"),         "no column ss_hot"),
    (lambda text: text.replace("       381", "       3x1"),  "not a number"),
    (lambda text: text.replace("Total   ", "Sum     "),      "no Total row"),
    (lambda text: text.replace("Idle bootstrap legs", "Input pair         "), "appears twice"),
    (lambda text: text.split("=====")[0] + "\n",            "no table"),
], ids=["no_column", "garbled", "no_total", "twice", "no_table"])
def test_bad_earlier_table_fails(write, edit, message):
    path = write("earlier.rst", edit(EARLIER_CASE.read_text()))
    with pytest.raises(InputError, match=message):
        noise_table.read_earlier(path)


def test_missing_earlier_table_fails(tmp_path):
    with pytest.raises(InputError, match="not found"):
        noise_table.read_earlier(tmp_path / "earlier.rst")
