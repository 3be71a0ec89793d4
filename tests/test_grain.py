# ------------------------------------------------------------------------------
# test_grain.py: weighting potential and crossings of sitka.grain
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from sitka import grain

MIDWAY_TOLERANCE = 0.05
CHARGE           = 1e-15
SPEED            = 20e3
ANGLES           = np.linspace(0, 2 * np.pi, 17)


@pytest.fixture(scope="module")
def plane():
    return grain.WirePlane()


# ------------------------------------------------------------------------------
# Weighting potential
# ------------------------------------------------------------------------------


def test_unit_on_own_surface_and_zero_on_the_others(plane):
    around_x = plane.positions[:, None] + plane.radius * np.cos(ANGLES)
    around_z = np.broadcast_to(plane.radius * np.sin(ANGLES), around_x.shape)

    for wire in (0, 7, 15):
        level = plane.weighting_potential(wire, around_x, around_z)
        assert level[wire] == pytest.approx(1.0, abs=1e-3)
        assert np.abs(np.delete(level, wire, axis=0)).max() < 2e-3


def test_single_wire_follows_the_log_law():
    # Close to a lone wire the sheets only set the outer radius, 4 gap / pi.
    lone = grain.WirePlane(wire_count=1)
    outer = 4 * lone.gap / math.pi
    expected = math.log(outer / 1e-3) / math.log(outer / lone.radius)
    assert lone.weighting_potential(0, 1e-3, 0.0) == pytest.approx(expected, rel=1e-3)
    assert lone.weighting_potential(0, 0.0, 1e-3) == pytest.approx(expected, rel=1e-3)


def test_symmetric_about_the_wire(plane):
    wire = 7
    offset = np.array([0.5e-3, 3e-3, 10e-3, 25e-3])
    height = np.array([0.0, 5e-3, 20e-3, 35e-3])
    centre = plane.positions[wire]

    right = plane.weighting_potential(wire, centre + offset, height)
    assert plane.weighting_potential(wire, centre - offset, height) == pytest.approx(right, rel=1e-6)
    assert plane.weighting_potential(wire, centre + offset, -height) == pytest.approx(right, rel=1e-12)


def test_midway_shares_are_equal(plane):
    midway = plane.positions[8] + plane.pitch / 2
    assert plane.weighting_potential(8, midway, 0.0) == pytest.approx(
        plane.weighting_potential(9, midway, 0.0), rel=1e-6
    )


# Listed miss (signoff/pending, grain_midway_share): the sheet model gives 0.22
# here against the simulated 0.30, and no sheet distance reaches it (WirePlane).
@pytest.mark.xfail(strict=True, reason="thin-wire model gives 0.22 at midway, below the simulated 0.30")
def test_midway_share_near_the_simulated_figure(plane):
    midway = plane.positions[8] + plane.pitch / 2
    share = plane.weighting_potential(8, midway, 0.0)
    assert share == pytest.approx(grain.MIDWAY_SHARE, abs=MIDWAY_TOLERANCE)


def test_rest_of_the_charge_lies_on_the_sheets(plane):
    # 1 - sum is the weighting potential of the sheets, so it is 1 on them and 0 on every wire
    x = np.array([0.0, 3e-3, 10e-3, 37e-3, 140e-3])
    z = np.array([0.0, 1e-3, 15e-3, -30e-3, 20e-3])
    total = plane.weighting_potentials(x, z).sum(axis=0)
    assert np.all((total > 0.05) & (total < 1))

    around_x = plane.positions[:, None] + plane.radius * np.cos(ANGLES)
    around_z = np.broadcast_to(plane.radius * np.sin(ANGLES), around_x.shape)
    assert plane.weighting_potentials(around_x, around_z).sum(axis=0) == pytest.approx(1.0, abs=2e-3)

    sheets = plane.weighting_potentials(x, plane.gap).sum(axis=0)
    assert np.abs(sheets).max() < 1e-12
    assert plane.weighting_potentials(2.0, 0.0).sum() < 1e-12


def test_falls_to_zero_at_the_sheets(plane):
    centre = plane.positions[7]
    near = plane.weighting_potential(7, centre, np.array([-0.999, 0.999]) * plane.gap)
    assert np.all((near > 0) & (near < 1e-2))

    beyond = plane.weighting_potential(7, centre, np.array([-2, -1, 1, 1.5]) * plane.gap)
    assert np.abs(beyond).max() < 1e-15


def test_closest_wire(plane):
    pitch = plane.pitch
    x = np.array([-1.0, plane.positions[0], -0.4 * pitch, 0.0, 0.4 * pitch, 1.0])
    assert list(plane.closest_wire(x)) == [0, 0, 7, 8, 8, 15]
    assert plane.closest_wire(plane.positions[3] + 0.49 * pitch) == 3


# ------------------------------------------------------------------------------
# Crossing
# ------------------------------------------------------------------------------


def test_normal_crossing_peaks_at_the_plane(plane):
    x_cross = plane.positions[7] + 1e-3
    start, stop = grain.crossing_window(plane, SPEED, x_cross)
    times = np.linspace(-stop, stop, 2001)
    charge = grain.crossing(plane, CHARGE, SPEED, x_cross, 0.0, times)

    peak = int(np.argmax(charge))
    assert times[peak] == 0.0
    share = charge / CHARGE
    assert share[peak] == pytest.approx(plane.weighting_potential(7, x_cross, 0.0), rel=1e-12)
    assert 0.55 < share[peak] < 0.65
    assert start == pytest.approx(-stop, rel=1e-12)
    assert abs(share[0]) < 0.01 * share[peak] and abs(share[-1]) < 0.01 * share[peak]


def test_inclined_crossing_follows_the_path(plane):
    angle, x_cross = 0.6, plane.positions[4] - 6e-3
    times = np.array([-1e-6, 0.4e-6, 1.1e-6])
    share = grain.crossing(plane, CHARGE, SPEED, x_cross, angle, times) / CHARGE
    beside = grain.crossing(plane, CHARGE, SPEED, x_cross, angle, times, wire=5) / CHARGE

    x = x_cross + SPEED * times * math.sin(angle)
    z = SPEED * times * math.cos(angle)
    assert share == pytest.approx(plane.weighting_potential(4, x, z), rel=1e-12, abs=0)
    assert beside == pytest.approx(plane.weighting_potential(5, x, z), rel=1e-12, abs=0)


def test_double_speed_halves_the_time_scale(plane):
    angle, x_cross = 0.3, plane.positions[9] + 4e-3
    times = np.linspace(-3e-6, 3e-6, 301)
    slow = grain.crossing(plane, CHARGE, SPEED, x_cross, angle, times) / CHARGE
    fast = grain.crossing(plane, CHARGE, 2 * SPEED, x_cross, angle, times / 2) / CHARGE
    assert fast == pytest.approx(slow, rel=1e-12, abs=0)
    unscaled = grain.crossing(plane, CHARGE, 2 * SPEED, x_cross, angle, times) / CHARGE
    assert np.abs(unscaled - slow).max() > 0.05

    start, stop = grain.crossing_window(plane, SPEED, x_cross, angle)
    assert grain.crossing_window(plane, 2 * SPEED, x_cross, angle) == pytest.approx((start / 2, stop / 2), rel=1e-12)


def test_charge_scales_and_sign_follows(plane):
    x_cross = plane.positions[2] + 7e-3
    times = np.linspace(-2e-6, 2e-6, 41)
    single = grain.crossing(plane, CHARGE, SPEED, x_cross, 0.2, times) / CHARGE
    double = grain.crossing(plane, 2 * CHARGE, SPEED, x_cross, 0.2, times) / CHARGE
    negative = grain.crossing(plane, -CHARGE, SPEED, x_cross, 0.2, times) / CHARGE
    assert single.max() > 0.1 and single.min() >= 0
    assert double == pytest.approx(2 * single, rel=1e-12, abs=0)
    assert negative == pytest.approx(-single, rel=1e-12, abs=0)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------


@pytest.mark.parametrize(
    "options",
    [{"pitch_m": 0.0}, {"pitch_m": -20e-3}, {"radius_m": 0.0}, {"gap_m": -1.0},
     {"wire_count": 0}, {"radius_m": 15e-3}],
)
def test_bad_plane(options):
    with pytest.raises(ValueError):
        grain.WirePlane(**options)


@pytest.mark.parametrize(
    "call",
    [
        lambda plane: grain.crossing(plane, CHARGE, 0.0, 1e-3, 0.0, [0.0]),
        lambda plane: grain.crossing(plane, CHARGE, -SPEED, 1e-3, 0.0, [0.0]),
        lambda plane: grain.crossing(plane, CHARGE, SPEED, 1e-3, 0.0, [0.0], wire=16),
        lambda plane: grain.crossing(plane, CHARGE, SPEED, 1e-3, 0.0, [0.0], wire=-1),
        lambda plane: grain.crossing(plane, CHARGE, SPEED, plane.positions[3], 0.0, [0.0]),
        lambda plane: grain.crossing(plane, CHARGE, SPEED, 1e-3, math.pi / 2, [0.0]),
        lambda plane: grain.crossing_window(plane, 0.0, 1e-3),
        lambda plane: plane.weighting_potential(16, 0.0, 0.0),
        lambda plane: plane.weighting_potential(3, plane.positions[3] + 0.05e-3, 0.02e-3),
    ],
)
def test_bad_input(plane, call):
    with pytest.raises(ValueError):
        call(plane)
