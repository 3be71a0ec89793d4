# ------------------------------------------------------------------------------
# replay.py: grain crossings replayed through the channel model
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from sitka import InputError, grain
from sitka import model
from sitka import transient

# ------------------------------------------------------------------------------
# Replay set
# ------------------------------------------------------------------------------

# Trajectory Sensor and Readout Electronics of a Cosmic Dust Telescope, 2.2.3:
# the transient recorder samples every channel at 25 MHz.
SAMPLE_S        = 40e-9
STEP_S          = 10e-9
PRE_TRIGGER_S   = 2e-6

SPEEDS_M_S      = (5e3, 20e3, 100e3)
OFFSETS_M       = (1e-3, 5e-3, 10e-3)
PEAK_SHARE      = 0.5
NOISE_SPEED_M_S = 20e3
NOISE_RECORDS   = 40
NOISE_SEED      = 7
NOISE_POINTS    = 2**16

WIRE = 8


@dataclass(frozen=True)
class Crossing:
    speed_m_s: float
    offset_m: float
    charge_c: float


@dataclass(frozen=True)
class Record:
    crossing: Crossing
    time: np.ndarray
    induced: np.ndarray
    out: np.ndarray

    @property
    def peak_induced(self):
        return float(self.induced[np.argmax(np.abs(self.induced))])


def full_scale(scope_name):
    return transient.FULL_SCALE_CHARGE_C[scope_name]


def nominal_gain(scope_name):
    # V/C, inverting
    return -transient.NOMINAL_GAIN_MV_PER_FC[scope_name] * 1e12


def sized_crossing(plane, scope_name, speed_m_s, offset_m, share=PEAK_SHARE, sign=1):
    """A crossing whose closest-wire peak is share of the range's full scale."""
    x = plane.positions[WIRE] - offset_m
    potential = float(plane.weighting_potential(WIRE, x, 0.0))
    return Crossing(speed_m_s, offset_m, sign * share * full_scale(scope_name) / potential)


def record(channel, scope, plane, crossing):
    x = plane.positions[WIRE] - crossing.offset_m
    start, stop = grain.crossing_window(plane, crossing.speed_m_s, x, 0.0, wire=WIRE)
    time = np.arange(start - PRE_TRIGGER_S, stop + PRE_TRIGGER_S, STEP_S)
    induced = grain.crossing(plane, crossing.charge_c, crossing.speed_m_s, x, 0.0, time, wire=WIRE)
    response = channel.respond(scope, time, induced)
    return Record(crossing, time, induced, response.out)


def recovered(time, out, scope_name):
    """Charge read from a sampled record: extreme over the pre-trigger baseline."""
    samples = np.arange(time[0], time[-1], SAMPLE_S)
    levels = np.interp(samples, time, out)
    before = samples < samples[0] + PRE_TRIGGER_S
    if np.count_nonzero(before) < 2 or np.count_nonzero(~before) < 2:
        raise InputError("replay record too short for its baseline and signal")
    baseline = float(np.mean(levels[before]))
    signal = levels[~before] - baseline
    return float(signal[np.argmax(np.abs(signal))]) / nominal_gain(scope_name)


def charge_error_pct(record, scope_name):
    return (recovered(record.time, record.out, scope_name) / record.peak_induced - 1) * 100


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------


def noise_records(channel, scope, count=NOISE_RECORDS, seed=NOISE_SEED, length=None):
    generator = np.random.default_rng(seed)
    points = NOISE_POINTS if length is None else max(NOISE_POINTS, 2 * length)

    def density(frequency):
        return channel.output_noise(scope, frequency)

    for _ in range(count):
        sequence = model.noise_sequence(density, STEP_S, points, generator)
        yield sequence if length is None else sequence[:length]


def noise_floor_electrons(channel, scope, plane):
    crossing = sized_crossing(plane, scope.name, NOISE_SPEED_M_S, plane.pitch / 2)
    clean = record(channel, scope, plane, crossing)
    reference = recovered(clean.time, clean.out, scope.name)
    spread = [recovered(clean.time, clean.out + noise, scope.name) - reference
              for noise in noise_records(channel, scope, length=len(clean.time))]
    return float(np.std(spread)) / model.ELEMENTARY_CHARGE


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def figures(channel, scopes):
    plane = grain.WirePlane()
    result = {}
    for name in ("high", "low"):
        scope = scopes[name]
        errors = []
        for speed in SPEEDS_M_S:
            for offset in OFFSETS_M:
                for sign in (1, -1):
                    crossing = sized_crossing(plane, name, speed, offset, sign=sign)
                    errors.append(charge_error_pct(record(channel, scope, plane, crossing), name))
        result[f"charge_error_{name}_pct"] = float(np.max(np.abs(errors)))
        result[f"noise_floor_{name}_e"] = noise_floor_electrons(channel, scope, plane)
    result["midway_share_pct"] = 100 * float(plane.weighting_potential(WIRE, plane.positions[WIRE] - plane.pitch / 2, 0.0))
    return result
