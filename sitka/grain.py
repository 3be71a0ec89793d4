# ------------------------------------------------------------------------------
# grain.py: induced charge of a grain crossing a wire plane
# ------------------------------------------------------------------------------

import math

import numpy as np

# ------------------------------------------------------------------------------
# Definitions
# ------------------------------------------------------------------------------

# Trajectory Sensor and Readout Electronics of a Cosmic Dust Telescope, 2.2.1
PLANE_SPACING_M        = 40e-3
APERTURE_M             = 0.3
WIRE_DIAMETER_M        = 0.2e-3
WIRE_LENGTH_M          = 0.3
WIRE_PITCH_M           = 20e-3
WIRE_COUNT             = 16
FINE_WIRE_PITCH_M      = 10e-3
FINE_WIRE_COUNT        = 31

# Trajectory Sensor and Readout Electronics of a Cosmic Dust Telescope, 2.1
GRAIN_CHARGE_RANGE_C   = (1e-16, 1e-13)
GRAIN_SPEED_RANGE_M_S  = (5e3, 100e3)

# Trajectory Sensor and Readout Electronics of a Cosmic Dust Telescope, 2.2.2
SENSOR_PLANES_Z_M      = (0.0, 40e-3, 80e-3, 120e-3)
MIDWAY_SHARE           = 0.30

WINDOW_SHARE           = 0.01
WINDOW_SAMPLES         = 8001

# ------------------------------------------------------------------------------
# Weighting potential
# ------------------------------------------------------------------------------


def _positive(value, name):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return float(value)


class WirePlane:
    """One plane of thin parallel wires between two grounded sheets.

    The wires lie along y in the plane z = 0 and the sheets are at z = +gap and
    z = -gap. Wire k (0 to count - 1) is placed at x = (k - (count - 1) / 2) * pitch,
    so the plane is centred about x = 0. Lengths are in metres.

    The model is two-dimensional because the wires are long against the pitch.
    It ignores the side frame and the crossed wires of the neighbouring planes.
    It gives 0.22 at midway for the nominal plane (0.26 at 10 mm pitch), below
    the 0.30 of the finite element simulation in Trajectory Sensor and Readout
    Electronics of a Cosmic Dust Telescope, 2.2.2. Even with the sheets moved
    far away the nominal plane only reaches 0.26, so the gap is left at the
    plane spacing rather than fitted to that figure.
    """

    def __init__(self, pitch_m=WIRE_PITCH_M, wire_count=WIRE_COUNT,
                 radius_m=WIRE_DIAMETER_M / 2, gap_m=PLANE_SPACING_M):
        self.pitch = _positive(pitch_m, "wire pitch")
        self.radius = _positive(radius_m, "wire radius")
        self.gap = _positive(gap_m, "gap to the sheets")
        if int(wire_count) != wire_count or wire_count < 1:
            raise ValueError(f"wire count must be a positive integer, got {wire_count!r}")
        if 2 * self.radius >= self.pitch:
            raise ValueError(f"wires of radius {self.radius:.4g} m overlap at a pitch of {self.pitch:.4g} m")
        if self.radius >= self.gap:
            raise ValueError(f"wires of radius {self.radius:.4g} m touch the sheets {self.gap:.4g} m away")

        self.count = int(wire_count)
        self.positions = (np.arange(self.count) - (self.count - 1) / 2) * self.pitch

        # Each wire is matched at one point of its surface, which holds for thin
        # wires. Around a nominal wire the potential then varies by about 1e-4.
        offsets = self.positions[:, None] - self.positions[None, :] + self.radius * np.eye(self.count)
        coefficients = self._green(offsets, np.zeros_like(offsets))
        self._capacitance = np.linalg.inv(coefficients)

    def _green(self, dx, z):
        # line charge between sheets at z = +-gap, in units of lambda / (4 pi eps)
        u = np.minimum(np.abs(dx) * (np.pi / (2 * self.gap)), 700.0)
        w = z * (np.pi / (2 * self.gap))
        return 2 * np.arctanh(np.cos(w) / np.cosh(u))

    def _check_wire(self, wire):
        if isinstance(wire, bool) or int(wire) != wire or not 0 <= wire < self.count:
            raise ValueError(f"wire index {wire!r} is outside 0 to {self.count - 1}")
        return int(wire)

    def weighting_potentials(self, x, z):
        """Weighting potential of every wire, shape (count,) + broadcast shape of x and z.

        The potential is zero beyond the sheets (|z| >= gap).
        """
        x, z = np.broadcast_arrays(np.asarray(x, dtype=float), np.asarray(z, dtype=float))
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(z))):
            raise ValueError("coordinates must be finite")

        dx = x[None, ...] - self.positions.reshape((-1,) + (1,) * x.ndim)
        distance = np.hypot(dx, z[None, ...])
        inside = distance < self.radius * (1 - 1e-9)
        if inside.any():
            wire, *where = np.argwhere(inside)[0]
            raise ValueError(
                f"point x = {x[tuple(where)]:.6g} m, z = {z[tuple(where)]:.6g} m "
                f"is inside wire {wire}"
            )

        between = np.abs(z) < self.gap
        green = np.where(between[None, ...], self._green(dx, np.where(between, z, self.gap)[None, ...]), 0.0)
        return np.tensordot(self._capacitance, green, axes=(1, 0))

    def weighting_potential(self, wire, x, z):
        """Weighting potential of one wire at (x, z), broadcast over arrays."""
        wire = self._check_wire(wire)
        return self.weighting_potentials(x, z)[wire]

    def closest_wire(self, x):
        """Index of the wire closest in x. A point at midway goes to the higher index."""
        x = np.asarray(x, dtype=float)
        if not np.all(np.isfinite(x)):
            raise ValueError("coordinates must be finite")
        index = np.floor(x / self.pitch + (self.count - 1) / 2 + 0.5)
        index = np.clip(index, 0, self.count - 1).astype(int)
        return int(index) if index.ndim == 0 else index


# ------------------------------------------------------------------------------
# Crossing
# ------------------------------------------------------------------------------

# A grain of charge q at r induces -q * phi_w(r) on the wire. The wire and IN
# are one net, so the charge delivered into IN is +q * phi_w(r), and a positive
# charge into IN steps the inverting CSA output down.


def _trajectory(plane, x_cross_m, angle_rad, wire):
    x_cross_m = float(x_cross_m)
    angle_rad = float(angle_rad)
    if not math.isfinite(x_cross_m):
        raise ValueError(f"crossing point must be finite, got {x_cross_m!r}")
    if not (math.isfinite(angle_rad) and abs(angle_rad) < math.pi / 2):
        raise ValueError(f"angle from the plane normal must lie within +-pi/2, got {angle_rad!r}")

    wire = plane.closest_wire(x_cross_m) if wire is None else plane._check_wire(wire)

    # A straight path that passes a wire axis closer than the radius hits the wire.
    miss = np.abs((plane.positions - x_cross_m) * math.cos(angle_rad))
    if np.any(miss < plane.radius):
        hit = int(np.argmin(miss))
        raise ValueError(
            f"a grain crossing at x = {x_cross_m:.6g} m and {angle_rad:.4g} rad hits wire {hit}"
        )

    return wire, math.sin(angle_rad), math.cos(angle_rad)


def _along(plane, wire, x_cross_m, sine, cosine, path_m):
    return plane.weighting_potential(wire, x_cross_m + path_m * sine, path_m * cosine)


def crossing(plane, charge_c, speed_m_s, x_cross_m, angle_rad, times_s, wire=None):
    """Charge into IN (C) at times_s for a straight trajectory.

    The grain crosses z = 0 at x = x_cross_m at time 0, inclined by angle_rad
    from the plane normal in the x-z plane, moving towards +z. The wire is the
    one closest to the crossing point unless given.
    """
    speed_m_s = _positive(speed_m_s, "speed")
    charge_c = float(charge_c)
    if not math.isfinite(charge_c):
        raise ValueError(f"charge must be finite, got {charge_c!r}")
    times_s = np.asarray(times_s, dtype=float)
    if not np.all(np.isfinite(times_s)):
        raise ValueError("times must be finite")

    wire, sine, cosine = _trajectory(plane, x_cross_m, angle_rad, wire)
    return charge_c * _along(plane, wire, x_cross_m, sine, cosine, speed_m_s * times_s)


def crossing_window(plane, speed_m_s, x_cross_m, angle_rad=0.0, wire=None, share=WINDOW_SHARE):
    """Start and stop time (s) outside which the crossing stays below share of its peak.

    The search runs along the path between the sheets, and laterally no further
    than 20 gaps past the wire, where the potential is below 1e-13.
    """
    speed_m_s = _positive(speed_m_s, "speed")
    if not (math.isfinite(share) and 0 < share < 1):
        raise ValueError(f"share of the peak must lie between 0 and 1, got {share!r}")
    wire, sine, cosine = _trajectory(plane, x_cross_m, angle_rad, wire)

    reach = plane.gap / cosine
    if sine != 0:
        lateral = abs(x_cross_m - plane.positions[wire]) + 20 * plane.gap
        reach = min(reach, lateral / abs(sine))

    path = np.linspace(-reach, reach, WINDOW_SAMPLES)
    level = np.abs(_along(plane, wire, x_cross_m, sine, cosine, path))
    above = np.flatnonzero(level >= share * level.max())

    # step one sample outwards so the edges are already below the share
    first = max(above[0] - 1, 0)
    last = min(above[-1] + 1, WINDOW_SAMPLES - 1)
    return float(path[first] / speed_m_s), float(path[last] / speed_m_s)
