# ------------------------------------------------------------------------------
# plots.py: datasheet figures of the channel benches
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from sitka import InputError, blocks, enc, grain, inl, read_table, read_text, replay, transient
from sitka import pulse as measure

# ------------------------------------------------------------------------------
# Runs and figures
# ------------------------------------------------------------------------------

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TT_BENCHES = ("inl", "recovery", "loop", "startup", "model")
RANGES = ("high", "low")

FIGURE_IN   = (6.0, 3.5)
DPI         = 100
FONT_PT     = 8

RANGE_COLOURS = {
    "high": "tab:blue",
    "low":  "tab:orange",
}

EXTRACTED_MARK = "sitka_csa, extracted"

# startup bench: RESET falls 60 us after the 10 us ramp
STARTUP_RESET_FALL_S = 70e-6
STARTUP_BIAS_NODES   = ("vgate", "bn", "bp", "ncas", "pcas", "ptail", "nsink", "gate0")

CROSSING_SPEED_M_S = 20e3
CROSSING_RANGE     = "high"

# ------------------------------------------------------------------------------
# Plot set-up
# ------------------------------------------------------------------------------


def pyplot():
    # matplotlib is not a CI package, so it is only imported once a figure is drawn
    try:
        import matplotlib
    except ImportError:
        raise InputError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({
        "font.size":        FONT_PT,
        "axes.titlesize":   FONT_PT,
        "legend.fontsize":  FONT_PT - 1,
        "axes.grid":        True,
        "grid.alpha":       0.3,
        "lines.linewidth":  1.2,
    })
    return plt


def figure(plt, columns=1, rows=1, **options):
    return plt.subplots(rows, columns, figsize=FIGURE_IN, dpi=DPI, **options)


def save(plt, fig, path, title, run_name=None, bottom=0.0):
    fig.suptitle(title, fontsize=FONT_PT + 1)
    if run_name:
        fig.text(0.995, 0.005, run_name, ha="right", va="bottom", fontsize=FONT_PT - 2, color="0.4")
    fig.tight_layout(rect=(0, max(bottom, 0.02 if run_name else 0), 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    return path


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------


def run_folder(path, what):
    path = Path(path)
    if not path.is_dir():
        raise InputError(f"{path}: {what} run folder not found")
    return path


def layout_source(folder):
    """Whether a run simulated the CSA extracted from its layout or its schematic."""
    text = read_text(Path(folder) / "cells.spice")
    return "extracted CSA" if EXTRACTED_MARK in text else "schematic CSA"


def one_source(folders):
    # make noise-table reruns some corners on the schematic into the same
    # folders, so a mixed set is refused rather than captioned as one source
    sources = {folder: layout_source(folder) for folder in folders}
    if len(set(sources.values())) > 1:
        listing = ", ".join(f"{Path(folder).name} ({source})" for folder, source in sources.items())
        raise InputError(f"runs mix extracted and schematic cells: {listing}; rerun them all one way")
    return next(iter(sources.values()))


def tt_folders(spec_dir):
    spec_dir = run_folder(spec_dir, "tt")
    return {bench: run_folder(spec_dir / bench / "tt", f"{bench} bench tt") for bench in TT_BENCHES}


def noise_folders(noise_dir):
    # either the bench folder (spec/noise) or the spec folder above it
    noise_dir = run_folder(noise_dir, "noise")
    if not (noise_dir / CORNERS[0]).is_dir() and (noise_dir / "noise").is_dir():
        noise_dir = noise_dir / "noise"
    return {corner: run_folder(noise_dir / corner, f"noise bench {corner}") for corner in CORNERS}


# ------------------------------------------------------------------------------
# Transfer and INL
# ------------------------------------------------------------------------------


def linearity_points(folder, range_name):
    """Charges, steps and the line residual of the inl bench, measured as its post script does."""
    charges, steps = [], []
    for case in transient.inl_cases(range_name):
        wave = transient.load(folder, case)
        if case.charge == 0:
            steps.append(measure.settled_step(wave, case.time))
        else:
            steps.append(measure.pulse(wave, case.time, case.charge).step)
        charges.append(case.charge)

    order = np.argsort(charges)
    charges, steps = np.array(charges)[order], np.array(steps)[order]
    figures = inl.measure_points(f"{folder}/inl_{range_name}_*.dat", charges, steps, range_name)
    slope, intercept = inl.fit_line(charges, steps)
    return {
        "charge_c":      charges,
        "step_v":        steps,
        "slope_v_per_c": slope,
        "intercept_v":   intercept,
        "residual_pct":  100 * (steps - (slope * charges + intercept)) / inl.FULL_SCALE_V,
        "inl_pct":       figures[f"inl_{range_name}_pct"],
        "gain_mv_per_fc": figures[f"gain_fit_{range_name}_mv_per_fc"],
    }


def draw_transfer(plt, points, path, title, run_name=None):
    fig, (transfer_axis, inl_axis) = figure(plt, columns=2)
    for name, found in points.items():
        share = 100 * found["charge_c"] / inl.FULL_SCALE_CHARGE_C[name]
        line = found["slope_v_per_c"] * found["charge_c"] + found["intercept_v"]
        colour = RANGE_COLOURS[name]
        full_scale = inl.FULL_SCALE_CHARGE_C[name] * 1e12
        transfer_axis.plot(share, found["step_v"], "o", color=colour, markersize=3,
                           label=f"{name}, ±{full_scale:g} pC, {found['gain_mv_per_fc']:.3f} mV/fC")
        transfer_axis.plot(share, line, "-", color=colour, linewidth=0.8)
        inl_axis.plot(share, found["residual_pct"], "o-", color=colour, markersize=3,
                      label=f"{name}, INL {found['inl_pct']:.2f} %FS")

    transfer_axis.set_xlabel("Charge into IN (% of range full scale)")
    transfer_axis.set_ylabel("OUT step (V)")
    transfer_axis.legend(loc="upper right")
    inl_axis.set_xlabel("Charge into IN (% of range full scale)")
    inl_axis.set_ylabel("Residual to the fitted line (%FS)")
    inl_axis.axhline(0, color="0.5", linewidth=0.6)
    inl_axis.legend(loc="best")
    return save(plt, fig, path, title, run_name)


# ------------------------------------------------------------------------------
# Noise at the corners
# ------------------------------------------------------------------------------


def corner_noise(folder):
    frequency, density = enc.read_spectrum(folder / "noise.dat")
    enc_figures = enc.measure(folder / "noise.dat", folder / "noise_gain.txt")
    return frequency, density, enc_figures["enc_high"]


def draw_noise(plt, spectra, path, title, run_name=None):
    from matplotlib import ticker

    fig, axis = figure(plt)
    for corner, (frequency, density, electrons) in spectra.items():
        axis.loglog(frequency, density * 1e9, label=f"{corner}, ENC {electrons:.0f} e")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("OUT noise density (nV/√Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.legend(loc="lower left", title=f"ENC over {enc.BAND_LOW_HZ / 1e3:g} kHz to {enc.BAND_HIGH_HZ / 1e6:g} MHz")
    return save(plt, fig, path, title, run_name)


# ------------------------------------------------------------------------------
# Pulse response, hold and recovery
# ------------------------------------------------------------------------------


def recovery_pulses(folder):
    """Both signs in both ranges, from the RESET-low start with the leakage drawn out of IN."""
    found = []
    for case in transient.recovery_cases():
        if case.time != transient.CHARGE_FROM_OP_S or "_leakin" in case.name:
            continue
        wave, pulse = transient.case_pulse(folder, case)
        range_name = case.name.split("_")[0]
        found.append({
            "case":         case,
            "range":        range_name,
            "wave":         wave,
            "pulse":        pulse,
            "held_pct":     measure.held_share_pct(wave, pulse),
            "residual_pct": measure.residual_pct(wave, pulse, case.time),
        })
    if len(found) != 4:
        raise InputError(f"{folder}: expected four RESET-low recovery cases, found {len(found)}")
    return found


def draw_recovery(plt, pulses, path, title, run_name=None):
    fig, (step_axis, tail_axis) = figure(plt, columns=2)
    for found in pulses:
        case, wave, pulse = found["case"], found["wave"], found["pulse"]
        since = (wave.time - case.time) * 1e6
        share = 100 * (wave.out - pulse.baseline) / measure.FULL_SCALE_V
        colour = RANGE_COLOURS[found["range"]]
        style = "-" if case.charge > 0 else "--"
        label = f"{found['range']} {case.charge * 1e12:+g} pC"

        step_axis.plot(since, (wave.out - pulse.baseline) * 1e3, style, color=colour,
                       label=f"{label}: held {found['held_pct']:.1f} %, residual {found['residual_pct']:.2f} %FS")
        hold_time = pulse.peak_time + measure.HOLD_DELAY_S
        held = wave.at(hold_time, "hold")
        step_axis.plot((hold_time - case.time) * 1e6, (held - pulse.baseline) * 1e3, "v", color=colour, markersize=5)

        tail_axis.plot(since, share, style, color=colour)
        after = wave.at(case.time + measure.RECOVERY_DELAY_S, "recovery")
        tail_axis.plot(measure.RECOVERY_DELAY_S * 1e6, 100 * (after - pulse.baseline) / measure.FULL_SCALE_V,
                       "o", color=colour, markersize=4)

    step_axis.set_xlim(-1, 6)
    step_axis.set_xlabel("Time from the charge (µs)")
    step_axis.set_ylabel("OUT - baseline (mV)")
    step_axis.set_title(f"Step, ▼ held {measure.HOLD_DELAY_S * 1e6:g} µs after the peak")
    step_axis.legend(loc="center right", fontsize=FONT_PT - 2)

    tail_axis.set_ylim(-1, 1)
    tail_axis.set_xlim(50, (measure.RECOVERY_DELAY_S + 10e-6) * 1e6)
    tail_axis.axvline(measure.RECOVERY_DELAY_S * 1e6, color="0.5", linewidth=0.6, linestyle=":")
    tail_axis.set_xlabel("Time from the charge (µs)")
    tail_axis.set_ylabel("OUT - baseline (%FS)")
    tail_axis.set_title(f"Recovery, ● residual at {measure.RECOVERY_DELAY_S * 1e6:g} µs")
    return save(plt, fig, path, title, run_name)


# ------------------------------------------------------------------------------
# CSA loop gain
# ------------------------------------------------------------------------------


def read_loop(path):
    table = read_table(path, columns=3)
    frequency, magnitude, phase = table[:, 0], table[:, 1], table[:, 2]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise InputError(f"{path}: frequencies must be positive and strictly increasing")
    return frequency, magnitude, phase


def unity_crossing(path, frequency, magnitude, phase):
    """First fall of the loop gain through 0 dB, and the phase margin there."""
    below = np.flatnonzero(magnitude < 0)
    if magnitude[0] <= 0 or len(below) == 0:
        raise InputError(f"{path}: loop gain does not fall through 0 dB inside the sweep")
    index = below[0]
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    m0, m1 = magnitude[index - 1], magnitude[index]
    share = m0 / (m0 - m1)
    unity = math.exp(f0 + share * (f1 - f0))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return unity, 180 + phase_at


def bench_margin(folder, name):
    """Phase margin that the loop deck printed, or None when its log holds none."""
    log = folder / "run.log"
    if not log.is_file():
        return None
    for line in log.read_text(errors="replace").splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == f"pm_{name}_deg":
            try:
                return float(fields[1])
            except ValueError:
                return None
    return None


def loop_ranges(folder):
    found = {}
    for name in RANGES:
        path = folder / f"loop_{name}.dat"
        frequency, magnitude, phase = read_loop(path)
        unity, margin = unity_crossing(path, frequency, magnitude, phase)

        # A margin far from the deck's own meas means the columns were misread.
        printed = bench_margin(folder, name)
        if printed is not None and abs(printed - margin) > 0.5:
            raise InputError(f"{path}: phase margin {margin:.2f} deg, but the deck printed {printed:.2f} deg")
        found[name] = {"frequency": frequency, "magnitude": magnitude, "phase": phase,
                       "unity_hz": unity, "margin_deg": margin}
    return found


def draw_loop(plt, loops, path, title, run_name=None):
    fig, (magnitude_axis, phase_axis) = figure(plt, rows=2, sharex=True)
    for name, found in loops.items():
        colour = RANGE_COLOURS[name]
        unity_mhz = found["unity_hz"] / 1e6
        magnitude_axis.semilogx(found["frequency"], found["magnitude"], color=colour,
                                label=f"{name}, unity {unity_mhz:.2f} MHz")
        phase_axis.semilogx(found["frequency"], found["phase"], color=colour,
                            label=f"{name}, PM {found['margin_deg']:.1f}°")
        for axis in (magnitude_axis, phase_axis):
            axis.axvline(found["unity_hz"], color=colour, linewidth=0.6, linestyle=":")
        phase_at = found["margin_deg"] - 180
        phase_axis.annotate("", xy=(found["unity_hz"], -180), xytext=(found["unity_hz"], phase_at),
                            arrowprops={"arrowstyle": "<->", "color": colour, "linewidth": 0.8})
        phase_axis.plot(found["unity_hz"], phase_at, "o", color=colour, markersize=3)

    magnitude_axis.axhline(0, color="0.5", linewidth=0.6)
    magnitude_axis.set_ylabel("Loop gain (dB)")
    magnitude_axis.legend(loc="upper right")
    phase_axis.axhline(-180, color="0.5", linewidth=0.6)
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    phase_axis.legend(loc="lower left")
    return save(plt, fig, path, title, run_name)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------


def read_startup(folder, range_name):
    nodes = transient.STARTUP_NODES
    table = read_table(folder / f"startup_{range_name}.dat", columns=1 + 2 * len(nodes))
    waves = {node: table[:, 1 + 2 * index] for index, node in enumerate(nodes)}
    levels = {node: float(table[0, 2 + 2 * index]) for index, node in enumerate(nodes)}
    return table[:, 0], waves, levels


def draw_startup(plt, folder, settle, path, title, run_name=None):
    fig, (out_axis, bias_axis) = figure(plt, columns=2, sharex=True)
    band_mv = transient.STARTUP_BAND_V * 1e3
    out_axis.axhspan(-band_mv, band_mv, color="0.85", linewidth=0)
    for name in RANGES:
        time, waves, levels = read_startup(folder, name)
        colour = RANGE_COLOURS[name]
        settled = settle[f"settle_{name}_out_us"]
        out_axis.plot(time * 1e6, (waves["out"] - levels["out"]) * 1e3, color=colour,
                      label=f"{name}, settled {settled:.1f} µs")
        out_axis.axvline(settled + transient.STARTUP_RAMP_END_S * 1e6, color=colour, linewidth=0.6, linestyle="--")
        if name == "high":
            for node in STARTUP_BIAS_NODES:
                bias_axis.plot(time * 1e6, waves[node], label=node, linewidth=0.9)

    for axis in (out_axis, bias_axis):
        axis.axvline(STARTUP_RESET_FALL_S * 1e6, color="0.5", linewidth=0.6)
        axis.set_xlabel("Time from the supply ramp (µs)")
        axis.set_xlim(0, 300)
    out_axis.set_ylim(-5 * band_mv, 5 * band_mv)
    out_axis.set_ylabel("OUT - operating point (mV)")
    out_axis.text(0.98, 0.04, f"settling counted from the end of the {transient.STARTUP_RAMP_END_S * 1e6:g} µs ramp",
                  transform=out_axis.transAxes, ha="right", fontsize=FONT_PT - 2)
    out_axis.set_title(f"OUT, RESET falls at {STARTUP_RESET_FALL_S * 1e6:g} µs, band 1 %FS")
    out_axis.legend(loc="upper right", fontsize=FONT_PT - 2)
    bias_axis.set_ylabel("Node (V)")
    bias_axis.set_title("Bias nodes, high range")
    bias_axis.legend(loc="center right", ncol=2, fontsize=FONT_PT - 2)
    return save(plt, fig, path, title, run_name)


# ------------------------------------------------------------------------------
# Grain crossing through the model
# ------------------------------------------------------------------------------


def midway_crossing(terms_path):
    channel, scopes, _ = blocks.load_terms(terms_path)
    scope = scopes[CROSSING_RANGE]
    plane = grain.WirePlane()
    crossing = replay.sized_crossing(plane, CROSSING_RANGE, CROSSING_SPEED_M_S, plane.pitch / 2)
    clean = replay.record(channel, scope, plane, crossing)
    noise = next(replay.noise_records(channel, scope, count=1, length=len(clean.time)))
    noisy = clean.out + noise
    recovered = replay.recovered(clean.time, noisy, CROSSING_RANGE)
    return {
        "record":       clean,
        "noisy":        noisy,
        "recovered_c":  recovered,
        "error_pct":    (recovered / clean.peak_induced - 1) * 100,
        "noise_rms_v":  float(np.std(noise)),
    }


def draw_crossing(plt, found, path, title, run_name=None):
    record = found["record"]
    time = record.time * 1e6
    fig, (charge_axis, out_axis) = figure(plt, rows=2, sharex=True)
    charge_axis.plot(time, record.induced * 1e15, color="tab:green",
                     label=f"closest wire, peak {record.peak_induced * 1e15:.0f} fC")
    charge_axis.set_ylabel("Charge into IN (fC)")
    charge_axis.legend(loc="upper left")

    out_axis.plot(time, found["noisy"] * 1e3, color=RANGE_COLOURS[CROSSING_RANGE], linewidth=0.7,
                  label=f"with noise (seed {replay.NOISE_SEED}, {found['noise_rms_v'] * 1e6:.0f} µV rms)")
    out_axis.plot(time, record.out * 1e3, color="k", linewidth=0.7, linestyle="--", label="without noise")
    out_axis.set_ylabel("OUT - VREF (mV)")
    out_axis.set_xlabel("Time from the plane crossing (µs)")

    # baseline before the crossing, where the noise record is visible
    before = record.time < record.time[0] + replay.PRE_TRIGGER_S
    level = float(np.mean(record.out[before])) * 1e3
    inset = out_axis.inset_axes((0.7, 0.1, 0.28, 0.36))
    inset.plot(time[before], found["noisy"][before] * 1e3, color=RANGE_COLOURS[CROSSING_RANGE], linewidth=0.5)
    inset.plot(time[before], record.out[before] * 1e3, color="k", linewidth=0.7, linestyle="--")
    inset.set_ylim(level - 1, level + 1)
    inset.set_title("baseline before the crossing (mV)", fontsize=FONT_PT - 2)
    inset.tick_params(labelsize=FONT_PT - 2)
    inset.locator_params(axis="x", nbins=3)
    out_axis.legend(loc="lower left", title=f"recovered {found['recovered_c'] * 1e15:.1f} fC, "
                                             f"error {found['error_pct']:+.2f} %")
    return save(plt, fig, path, title, run_name)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

FILES = {
    "transfer": "transfer_inl.png",
    "noise":    "noise_corners.png",
    "recovery": "pulse_recovery.png",
    "loop":     "loop_gain.png",
    "startup":  "startup.png",
    "crossing": "grain_crossing.png",
}


def make_figures(noise_dir, tt_dir, output, run_name=None):
    corners = noise_folders(noise_dir)
    benches = tt_folders(tt_dir)
    output = Path(output)

    # every input is read before the first figure is written
    noise_source = one_source(corners.values())
    sources = {bench: layout_source(folder) for bench, folder in benches.items()}
    linearity = {name: linearity_points(benches["inl"], name) for name in RANGES}
    spectra = {corner: corner_noise(folder) for corner, folder in corners.items()}
    pulses = recovery_pulses(benches["recovery"])
    loops = loop_ranges(benches["loop"])
    settle = transient.startup(benches["startup"])
    crossing = midway_crossing(benches["model"] / "model_terms.json")

    plt = pyplot()
    speed_km_s = CROSSING_SPEED_M_S / 1e3
    return [
        draw_transfer(plt, linearity, output / FILES["transfer"],
                      f"Transfer curve and INL at tt, {sources['inl']}", run_name),
        draw_noise(plt, spectra, output / FILES["noise"],
                   f"High-range output noise density at the corners, {noise_source}", run_name),
        draw_recovery(plt, pulses, output / FILES["recovery"],
                      f"Full-scale pulse responses at tt, {sources['recovery']}", run_name),
        draw_loop(plt, loops, output / FILES["loop"],
                  f"CSA loop gain at tt, {sources['loop']}", run_name),
        draw_startup(plt, benches["startup"], settle, output / FILES["startup"],
                     f"Start-up at tt, {sources['startup']}", run_name),
        draw_crossing(plt, crossing, output / FILES["crossing"],
                      f"Midway crossing at {speed_km_s:g} km/s, {CROSSING_RANGE} range, "
                      f"model with terms from the {sources['model']} at tt", run_name),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sitka.plots", description="Datasheet figures of the channel benches.")
    parser.add_argument("--noise", required=True, help="noise bench spec folder holding one folder per corner")
    parser.add_argument("--tt", required=True, help="spec folder of the inl, recovery, loop, startup and model runs at tt")
    parser.add_argument("--output", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--run-name", help="run named at the foot of every figure")
    arguments = parser.parse_args(argv)

    try:
        written = make_figures(arguments.noise, arguments.tt, arguments.output, arguments.run_name)
    except InputError as error:
        print(f"sitka.plots: error: {error}", file=sys.stderr)
        return 1

    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
