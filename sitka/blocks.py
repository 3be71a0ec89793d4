# ------------------------------------------------------------------------------
# blocks.py: block runs of the channel model, and its figures
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sitka import InputError, print_figures, read_table
from sitka import model
from sitka import replay
from sitka import transient

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

ROOT       = Path(__file__).resolve().parent.parent
BLOCK_DIR  = ROOT / "benches" / "model"
GAIN_DECK  = ROOT / "benches" / "gain.sp"

# FOUT - IN levels of the element staircase, each held for STAIR_DWELL_S
STAIR_LEVELS_V = (0.0, 0.025, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5,
                  0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0)
STAIR_DWELL_S  = 2e-6
STAIR_EDGE_S   = 20e-9
STAIR_READ_S   = 0.5e-6

ELECTRODES_F   = (5e-12, 10e-12)
CAPACITANCE_HZ = 10e3

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|timestep too small|singular matrix", re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


def write_deck(folder, name, environment, lines=()):
    deck = Path(folder) / f"{name}.sp"
    text = [
        f"* sitka-charge model block: {name}",
        f".include {environment['header']}",
        f".include {environment['netlist']}",
        *lines,
        f".include {BLOCK_DIR / (name + '.sp')}" if name != "gain" else f".include {GAIN_DECK}",
        ".end",
    ]
    deck.write_text("\n".join(text) + "\n")
    return deck


def start_deck(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT)
    return deck, process


def finish_deck(started):
    deck, process = started
    returncode = process.wait()
    log = deck.with_suffix(".log")
    text = log.read_text(errors="replace")
    found = ERROR_LINE.search(text)
    if returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {returncode}, see {log}")
    if found:
        raise SimulationError(f"{deck.name}: ngspice reported '{found.group(0).strip()}', see {log}")
    return text


def run_deck(deck):
    return finish_deck(start_deck(deck))


def staircase():
    # levels are expressions of the deck's in_op and sign parameters
    points = [(0.0, f"{{in_op}}")]
    for index in range(1, len(STAIR_LEVELS_V)):
        start = index * STAIR_DWELL_S
        points.append((start, f"{{in_op+sign*{STAIR_LEVELS_V[index - 1]}}}"))
        points.append((start + STAIR_EDGE_S, f"{{in_op+sign*{STAIR_LEVELS_V[index]}}}"))
    body = " ".join(f"{time:.9g} {level}" for time, level in points)
    return f"vfout xchan.fout 0 dc {{in_op}} ac 0 pwl({body})"


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------


def read_open_loop(folder):
    operating = read_table(folder / "open_loop_op.dat", 5)
    up = read_table(folder / "open_loop_up.dat", 4)
    down = read_table(folder / "open_loop_down.dat", 4)
    sweep = np.vstack([down[::-1], up[1:]])
    ac = read_table(folder / "open_loop_ac.dat", 5)

    frequency = ac[:, 0]
    gain = -(ac[:, 1] + 1j * ac[:, 2]) / (ac[:, 3] + 1j * ac[:, 4])
    # one-pole fit: the dominant pole times the DC gain, because above a few
    # megahertz the ratio also carries the passive coupling from AOUT to IN
    pole = crossing_frequency(frequency, np.abs(gain), np.abs(gain[0]) / math.sqrt(2), "open-loop gain")
    unity = float(np.abs(gain[0])) * pole
    return {
        "in_op_v":    float(operating[0, 1]),
        "vref_op_v":  float(operating[0, 4]),
        "aout_v":     sweep[:, 1],
        "in_v":       sweep[:, 2],
        "dc_gain":    float(np.abs(gain[0])),
        "unity_hz":   unity,
    }


def crossing_frequency(frequency, magnitude, level, what):
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise InputError(f"{what}: does not cross {level} inside the swept band")
    index = below[0]
    f0, f1 = np.log(frequency[index - 1]), np.log(frequency[index])
    m0, m1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    return float(np.exp(f0 + (np.log(level) - m0) * (f1 - f0) / (m1 - m0)))


def admittance_at(path, frequency_hz):
    table = read_table(path, 3)
    index = int(np.argmin(np.abs(np.log(table[:, 0] / frequency_hz))))
    omega = 2 * math.pi * table[index, 0]
    # i(vin) counts current out of the circuit into the source
    return table[index, 1], table[index, 2] / omega


def read_element(folder):
    ranges = {}
    for name in ("high", "low"):
        _, into_in = admittance_at(folder / f"element_in_{name}.dat", CAPACITANCE_HZ)
        conductance, feedback = admittance_at(folder / f"element_feedback_{name}.dat", CAPACITANCE_HZ)
        ranges[name] = {"total_f": -into_in, "feedback_f": feedback, "conductance_s": conductance}

    volts, amps = [], []
    for sign, file in ((1, "element_positive.dat"), (-1, "element_negative.dat")):
        table = read_table(folder / file, 4)
        time, across, current = table[:, 0], table[:, 1], table[:, 2]
        if time[-1] < len(STAIR_LEVELS_V) * STAIR_DWELL_S * 0.999:
            raise InputError(f"{folder / file}: ends at {time[-1]:.4g} s, before the last step")
        for index, level in enumerate(STAIR_LEVELS_V):
            end = (index + 1) * STAIR_DWELL_S
            window = (time > end - STAIR_READ_S) & (time < end - STAIR_EDGE_S)
            if not np.any(window):
                raise InputError(f"{folder / file}: no samples on step {index}")
            volts.append(float(np.mean(across[window])))
            amps.append(float(np.mean(current[window])))

    volts, amps = np.array(volts), np.array(amps)
    at_zero = np.abs(volts) < 1e-6
    if not np.any(at_zero):
        raise InputError("element staircase: no step at FOUT = IN")
    leakage = -float(np.mean(amps[at_zero]))
    keep = np.concatenate(([True], ~at_zero[1:]))
    unique_volts, first = np.unique(np.round(volts[keep], 9), return_index=True)
    return ranges, leakage, unique_volts, amps[keep][first] + leakage


def read_buffer(folder):
    up = read_table(folder / "buffer_up.dat", 3)
    down = read_table(folder / "buffer_down.dat", 3)
    sweep = np.vstack([down[::-1], up[1:]])
    ac = read_table(folder / "buffer_ac.dat", 3)
    magnitude = np.abs(ac[:, 1] + 1j * ac[:, 2])
    bandwidth = crossing_frequency(ac[:, 0], magnitude / magnitude[0], 1 / math.sqrt(2), "buffer response")
    return sweep[:, 1], sweep[:, 2], bandwidth


def read_noise(folder, name, electrode_f):
    table = read_table(folder / f"noise_{name}_{round(electrode_f * 1e12)}p.dat", 3)
    frequency, input_density = table[:, 0], table[:, 1]
    # inoise is referred to the electrode drive, which puts C_e times it into IN
    return frequency, (input_density * electrode_f)**2


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------


def build(folder):
    open_loop = read_open_loop(folder)
    vref = open_loop["vref_op_v"]
    amplifier = model.Amplifier.from_sweep(open_loop["aout_v"], open_loop["in_v"], open_loop["unity_hz"])

    ranges, leakage, volts, amps = read_element(folder)
    element = model.Element.from_staircase(volts, amps)

    buffer_in, buffer_out, bandwidth = read_buffer(folder)
    buffer = model.Buffer.from_sweep(buffer_in, buffer_out, bandwidth)

    scopes = {}
    for name, measured in ranges.items():
        feedback = measured["feedback_f"]
        shunt = measured["total_f"] - feedback
        frequency, charge_1 = read_noise(folder, name, ELECTRODES_F[0])
        frequency_2, charge_2 = read_noise(folder, name, ELECTRODES_F[1])
        if not np.allclose(frequency, frequency_2):
            raise InputError(f"{name} range noise: the two spectra have different frequencies")
        total_1 = measured["total_f"]
        total_2 = total_1 + ELECTRODES_F[1] - ELECTRODES_F[0]
        noise = model.Noise.from_two_electrodes(frequency, charge_1, charge_2, total_1, total_2)
        scopes[name] = model.Range(name, feedback, shunt, model.UNITS[name], noise)

    channel = model.Channel(amplifier, element, buffer, leakage_a=leakage)
    terms = {
        "vref_op_v":        vref,
        "dc_gain":          open_loop["dc_gain"],
        "unity_hz":         open_loop["unity_hz"],
        "buffer_bandwidth_hz": bandwidth,
        "leakage_a":        leakage,
        "ranges":           ranges,
        "amplifier":        {"aout_v": amplifier.output_v.tolist(), "in_v": amplifier.input_v.tolist()},
        "element":          {"volts": element.volts.tolist(), "amps": element.amps.tolist()},
        "buffer":           {"in_v": buffer.input_v.tolist(), "out_v": buffer.output_v.tolist()},
        "noise":            {name: {"frequency_hz": scope.noise.frequency_hz.tolist(),
                                    "series_v2": scope.noise.series_v2.tolist(),
                                    "parallel_a2": scope.noise.parallel_a2.tolist()}
                             for name, scope in scopes.items()},
    }
    return channel, scopes, vref, terms


def load_terms(path):
    try:
        terms = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: file not found") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error})") from None

    try:
        channel = model.Channel(
            model.Amplifier.from_sweep(terms["amplifier"]["aout_v"], terms["amplifier"]["in_v"], terms["unity_hz"]),
            model.Element.from_staircase(terms["element"]["volts"], terms["element"]["amps"]),
            model.Buffer.from_sweep(terms["buffer"]["in_v"], terms["buffer"]["out_v"], terms["buffer_bandwidth_hz"]),
            leakage_a=terms["leakage_a"],
        )
        scopes = {}
        for name, measured in terms["ranges"].items():
            noise = terms["noise"][name]
            scopes[name] = model.Range(
                name, measured["feedback_f"], measured["total_f"] - measured["feedback_f"], model.UNITS[name],
                model.Noise(np.array(noise["frequency_hz"]), np.array(noise["series_v2"]), np.array(noise["parallel_a2"])),
            )
    except (KeyError, TypeError) as error:
        raise InputError(f"{path}: missing or malformed term ({error})") from None
    return channel, scopes, terms["vref_op_v"]


# ------------------------------------------------------------------------------
# Gain bench through the model
# ------------------------------------------------------------------------------


def model_pulse(channel, scope, charge_c, vref):
    """The gain bench's charge (a 100 ns ramp) through the model, as a waveform."""
    start = 1e-6
    time = np.arange(0, start + 3e-6, 2e-9)
    charge = charge_c * np.clip((time - start) / 100e-9, 0, 1)
    response = channel.respond(scope, time, charge)
    wave = transient.measure.Waveform("model", time, vref + response.out)
    return transient.measure.pulse(wave, start, charge_c)


def model_gain(channel, scope, vref, charge_c):
    positive = model_pulse(channel, scope, charge_c, vref)
    negative = model_pulse(channel, scope, -charge_c, vref)
    return transient.measure.gain_mv_per_fc(positive.step, negative.step, charge_c)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------


def environment():
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR"}
    found = {}
    for key, variable in names.items():
        value = os.environ.get(variable)
        if not value:
            raise InputError(f"{variable} is not set; the model bench runs under signoff")
        found[key] = value
    return found


def simulate(settings):
    folder = Path(settings["folder"])

    # The element deck needs IN's operating point from the open loop. The
    # other blocks are independent, so they run beside those two, each
    # ngspice on one thread, and every one is waited for before any failure
    # is raised.
    beside = [start_deck(write_deck(folder, "buffer", settings)),
              start_deck(write_deck(folder, "noise", settings, [".param range = 0"])),
              start_deck(write_deck(folder, "gain", settings))]
    try:
        run_deck(write_deck(folder, "open_loop", settings, [".param range = 0"]))
        in_op = read_open_loop(folder)["in_op_v"]

        element = [".param range = 0", ".param sign = 1", f".param in_op = {in_op:.12g}",
                   f".csparam staircase_stop = {len(STAIR_LEVELS_V) * STAIR_DWELL_S:.9g}", staircase()]
        run_deck(write_deck(folder, "element", settings, element))
    finally:
        for _, process in beside:
            process.wait()
    for started in beside:
        finish_deck(started)


def figures(folder):
    channel, scopes, vref, terms = build(folder)
    (folder / "model_terms.json").write_text(json.dumps(terms, indent=1) + "\n")

    transistor = transient.gain(folder)["gain_high"]
    high = model_gain(channel, scopes["high"], vref, transient.GAIN_CHARGE_C)
    low = model_gain(channel, scopes["low"], vref, 10 * transient.GAIN_CHARGE_C)

    result = {
        "gain_transistor": transistor,
        "gain_high":       high,
        "gain_low":        low,
        "ratio":           high / low,
        "gain_error_pct":  abs(high / transistor - 1) * 100,
        "dc_gain":         terms["dc_gain"],
        "unity_mhz":       terms["unity_hz"] / 1e6,
        "feedback_high_pf": scopes["high"].feedback_f * 1e12,
        "feedback_low_pf":  scopes["low"].feedback_f * 1e12,
        "total_high_pf":   scopes["high"].total_f * 1e12,
        "total_low_pf":    scopes["low"].total_f * 1e12,
        "leakage_na":      terms["leakage_a"] * 1e9,
        "tau_high_us":     channel.discharge_time_constant(scopes["high"]) * 1e6,
        "tau_low_us":      channel.discharge_time_constant(scopes["low"]) * 1e6,
        "enc_high_e":      channel.enc_electrons(scopes["high"]),
        "enc_low_e":       channel.enc_electrons(scopes["low"]),
    }
    result.update(replay.figures(channel, scopes))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="channel model from block runs at one corner")
    parser.add_argument("--folder", help="read the block outputs of an earlier run in this folder, simulate nothing")
    arguments = parser.parse_args(argv)

    try:
        if arguments.folder:
            folder = Path(arguments.folder)
        else:
            settings = environment()
            simulate(settings)
            folder = Path(settings["folder"])
        print_figures(figures(folder))
    except (InputError, SimulationError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
