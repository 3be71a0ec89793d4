# ------------------------------------------------------------------------------
# test_nodeset.py: operating-point hints written by sitka.nodeset
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from sitka import InputError
from sitka import nodeset

CASES = Path(__file__).resolve().parent / "cases"


def hints(text):
    return dict(re.findall(r"(?m)^\.nodeset v\((\S+)\)=(.+)$", text))


@pytest.fixture
def written():
    point = nodeset.read_point(CASES / "opdump_short.log")
    return hints(nodeset.nodeset(point, "tests/cases/opdump_short.log"))


def test_levels_near_the_supply_follow_vdd(written):
    assert written["xchan.xcore.xbias.bpg"].endswith("vdd-0.838 : vdd}")
    assert written["in"] == "1.351"
    assert written["xchan.xcore.vres"] == "1.760"


def test_reset_and_range_logic_follow_the_state(written):
    assert written["xchan.xcore.xbias.rst"] == "{ns_reset*vdd}"
    assert written["xchan.xcore.xbias.rstb"] == "{(1-ns_reset)*vdd}"
    assert written["xchan.xcore.xcsa.lr"] == "{ns_low*vdd}"
    assert written["xchan.xcore.xbias.bpg"] == "{ns_reset > 0.5 ? vdd-0.838 : vdd}"
    assert written["xchan.xcore.xbias.bng"] == "{ns_reset*2.570}"


def test_idle_units_sit_at_vss_in_the_high_range(written):
    assert written["xchan.xcore.xcsa.gate3"] == "{ns_low*2.570}"


def test_replica_levels_do_not_follow_vdd(written):
    # 2.570 V at 3.0 V, and about the same at 3.6 V
    assert written["xchan.xcore.vgate"] == "2.570"
    assert written["xchan.xcore.xcsa.gate0"] == "2.570"


def test_inside_the_csa_only_its_own_level_is_hinted(written):
    # the extracted CSA names its units' inner nodes otherwise, and a hint on
    # a missing name stops ngspice
    assert written["xchan.xcore.xcsa.fold1"] == "0.229"
    assert not any(".xu" in name for name in written)
    assert "xchan.xcore.xbias.rst" in written


def test_driven_nodes_resistor_nodes_and_currents_are_left_out(written):
    assert "vdd" not in written and "reset" not in written
    assert not any(name.endswith(".dt") or "#" in name for name in written)


def test_a_transient_operating_point_is_refused(write):
    text = (CASES / "opdump_short.log").read_text()
    path = write("fallback.log", text.replace("No. of Data Rows", "Note: Transient op finished successfully\nNo. of Data Rows"))
    with pytest.raises(InputError, match="Newton"):
        nodeset.read_point(path)


def test_a_listing_without_the_channel_is_refused(write):
    path = write("other.log", "vdd = 3.0\nin = 1.35\n")
    with pytest.raises(InputError, match="vgate"):
        nodeset.read_point(path)


def test_a_truncated_listing_is_refused(write):
    text = (CASES / "opdump_short.log").read_text()
    path = write("cut.log", text[:-12])
    with pytest.raises(InputError, match="truncated"):
        nodeset.read_point(path)


def test_a_garbled_value_is_refused(write):
    text = (CASES / "opdump_short.log").read_text()
    path = write("garbled.log", text.replace("= 2.290000000e-01", "= 2.29O"))
    with pytest.raises(InputError, match="fold1"):
        nodeset.read_point(path)


@pytest.fixture
def supplied(write):
    # the same point at 3.0 and 3.6 V: bpg follows VDD, vres falls with it,
    # the gates and fold1 stay
    text = (CASES / "opdump_short.log").read_text()
    high = (text.replace("vdd = 3.000000000e+00", "vdd = 3.600000000e+00")
                .replace("bpg = 2.162000000e+00", "bpg = 2.762000000e+00")
                .replace("vres = 1.760100000e+00", "vres = 1.540100000e+00")
                .replace("fold1 = 2.290000000e-01", "fold1 = 2.390000000e-01"))
    low = write("low.log", text)
    high = write("high.log", high)
    slopes = nodeset.slopes(nodeset.read_point(low), nodeset.read_point(high))
    point = nodeset.read_point(CASES / "opdump_short.log")
    return hints(nodeset.nodeset(point, "tests/cases/opdump_short.log", slopes, "low.log and high.log"))


def test_with_supply_points_each_level_follows_its_slope(supplied):
    assert supplied["xchan.xcore.vres"] == "{1.760-0.367*(vdd-3.0)}"
    assert supplied["xchan.xcore.xbias.bpg"] == "{ns_reset > 0.5 ? 2.162+1.000*(vdd-3.0) : vdd}"
    # under 30 mV over the span keeps one level
    assert supplied["xchan.xcore.xcsa.fold1"] == "0.229"
    assert supplied["xchan.xcore.vgate"] == "2.570"
    assert supplied["xchan.xcore.xbias.bng"] == "{ns_reset*(2.570)}"
    assert supplied["xchan.xcore.xcsa.gate3"] == "{ns_low*(2.570)}"
    assert supplied["xchan.xcore.xbias.rst"] == "{ns_reset*vdd}"


def test_supply_points_that_lack_a_node_are_refused(write):
    text = (CASES / "opdump_short.log").read_text()
    short = write("short.log", text.replace("xchan.xcore.xcsa.fold1 = 2.290000000e-01\n", ""))
    slopes = nodeset.slopes(nodeset.read_point(short), nodeset.read_point(short))
    point = nodeset.read_point(CASES / "opdump_short.log")
    with pytest.raises(InputError, match="lack 1 nodes"):
        nodeset.nodeset(point, "tests/cases/opdump_short.log", slopes, "short.log")
