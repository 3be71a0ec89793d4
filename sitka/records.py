# ------------------------------------------------------------------------------
# records.py: long model records of transfer, noise and crossings
# ------------------------------------------------------------------------------

import argparse
import math
import sys
import textwrap
from pathlib import Path

import numpy as np

from sitka import InputError, blocks, grain, inl, model, read_text, replay
from sitka import plots
from sitka import pulse as measure

# ------------------------------------------------------------------------------
# Record sets
# ------------------------------------------------------------------------------

RANGES               = ("high", "low")

TRANSFER_POINTS      = 41

SPEEDS_M_S           = (5e3, 10e3, 20e3, 50e3, 100e3)
PEAK_SHARES          = (0.1, 0.3, 0.5, 0.7, 0.9)
NEAR_WIRE_M          = 1e-3

ENC_LOW_HZ           = 10e3
ENC_HIGH_HZ          = 1e6
SPECTRUM_POINTS      = 201
TABLE_FREQUENCIES_HZ = (1e3, 10e3, 30e3, 100e3, 300e3, 1e6, 10e6)

# blocks.model_pulse: 100 ns ramp at 1 us on a 2 ns grid, 3 us after it
MODEL_CHARGE_S       = 1e-6
MODEL_GRID_S         = 2e-9
MODEL_AFTER_S        = 3e-6

FONT_SMALL           = plots.FONT_PT - 2

FILES = {
    "transfer": "records_transfer.png",
    "noise":    "records_noise.png",
    "replay":   "records_replay.png",
}

# ------------------------------------------------------------------------------
# Transfer curve
# ------------------------------------------------------------------------------


def transfer_fractions(points=TRANSFER_POINTS):
    return np.round(np.linspace(-1, 1, points), 9)


def zero_step(channel, scope, vref):
    # model_pulse refuses a zero charge, as the bench's pulse does, so the zero
    # point is the settled level on the same grid, as in the inl bench
    time = np.arange(0, MODEL_CHARGE_S + MODEL_AFTER_S, MODEL_GRID_S)
    response = channel.respond(scope, time, np.zeros_like(time))
    wave = measure.Waveform("model", time, vref + response.out)
    return measure.settled_step(wave, MODEL_CHARGE_S)


def transfer(channel, scope, vref, fractions=None):
    """Step at each charge through the model, and its residual to the least-squares line."""
    fractions = transfer_fractions() if fractions is None else np.asarray(fractions, dtype=float)
    charges = fractions * inl.FULL_SCALE_CHARGE_C[scope.name]
    steps = np.array([
        zero_step(channel, scope, vref) if charge == 0 else blocks.model_pulse(channel, scope, charge, vref).step
        for charge in charges
    ])

    figures = inl.measure_points(f"model {scope.name} range", charges, steps, scope.name)
    slope, intercept = inl.fit_line(charges, steps)
    residual = 100 * (steps - (slope * charges + intercept)) / inl.FULL_SCALE_V
    worst = int(np.argmax(np.abs(residual)))
    return {
        "fraction":       fractions,
        "charge_c":       charges,
        "step_v":         steps,
        "slope_v_per_c":  slope,
        "intercept_v":    intercept,
        "residual_pct":   residual,
        "inl_pct":        figures[f"inl_{scope.name}_pct"],
        "gain_mv_per_fc": figures[f"gain_fit_{scope.name}_mv_per_fc"],
        "worst_fraction": float(fractions[worst]),
    }


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------


def spectrum_band(scopes):
    lowest = max(scope.noise.frequency_hz[0] for scope in scopes.values())
    highest = min(scope.noise.frequency_hz[-1] for scope in scopes.values())
    return np.logspace(math.log10(lowest), math.log10(highest), SPECTRUM_POINTS)


def band_text():
    return f"{ENC_LOW_HZ / 1e3:g} kHz to {ENC_HIGH_HZ / 1e6:g} MHz"


def noise_spectrum(channel, scope, frequency):
    """OUT noise density of the model in V/sqrt(Hz), and its ENC in electrons."""
    density = np.sqrt(channel.output_noise(scope, frequency))
    return density, channel.enc_electrons(scope, ENC_LOW_HZ, ENC_HIGH_HZ)


# ------------------------------------------------------------------------------
# Grain crossings
# ------------------------------------------------------------------------------


def crossing_offsets(plane):
    return {"1 mm": NEAR_WIRE_M, "midway": plane.pitch / 2}


def replay_sweep(channel, scopes, plane=None, speeds=SPEEDS_M_S, shares=PEAK_SHARES):
    plane = grain.WirePlane() if plane is None else plane
    rows = []
    for name in RANGES:
        for label, offset in crossing_offsets(plane).items():
            for speed in speeds:
                for share in shares:
                    crossing = replay.sized_crossing(plane, name, speed, offset, share=share)
                    record = replay.record(channel, scopes[name], plane, crossing)
                    rows.append({
                        "range":     name,
                        "offset":    label,
                        "speed_m_s": speed,
                        "share":     share,
                        "error_pct": replay.charge_error_pct(record, name),
                    })
    return rows


def noise_floors(channel, scopes, plane=None):
    plane = grain.WirePlane() if plane is None else plane
    return {name: replay.noise_floor_electrons(channel, scopes[name], plane) for name in RANGES}


# ------------------------------------------------------------------------------
# Model terms
# ------------------------------------------------------------------------------


def model_terms(channel, scopes):
    rows = {}
    for name in RANGES:
        scope = scopes[name]
        rows[name] = {
            "feedback_pf":  scope.feedback_f * 1e12,
            "total_pf":     scope.total_f * 1e12,
            "gain_mv_per_fc": abs(channel.charge_gain(scope)) * 1e-12,
            "tau_us":       channel.discharge_time_constant(scope) * 1e6,
            "loop_mhz":     channel.amplifier.unity_hz * scope.feedback_f / scope.total_f / 1e6,
            "baseline_mv":  channel.baseline(scope) * 1e3,
        }
    return rows


def run_corner(folder):
    # signoff writes the corner name alone on the header's first line
    first = read_text(Path(folder) / "header.spice").splitlines()[0]
    return first.lstrip("*").strip() or Path(folder).name


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def draw_noise(plt, frequency, spectra, path, title, run_name):
    from matplotlib import ticker

    fig, axis = plots.figure(plt)
    axis.axvspan(ENC_LOW_HZ, ENC_HIGH_HZ, color="0.92", linewidth=0)
    for name, (density, electrons) in spectra.items():
        axis.loglog(frequency, density * 1e9, color=plots.RANGE_COLOURS[name],
                    label=f"{name} range, ENC {electrons:.0f} e")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("OUT noise density (nV/√Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axis.legend(loc="lower left", title=f"ENC over {band_text()} (shaded)")
    return plots.save(plt, fig, path, title, run_name)


def draw_replay(plt, rows, floors, path, title, run_name):
    fig, axes = plots.figure(plt, columns=2, sharey=True)
    colours = plt.cm.viridis(np.linspace(0, 0.85, len(PEAK_SHARES)))
    for axis, name in zip(axes, RANGES):
        for label, style in (("1 mm", "-"), ("midway", "--")):
            for colour, share in zip(colours, PEAK_SHARES):
                chosen = [row for row in rows if row["range"] == name and row["offset"] == label and row["share"] == share]
                speeds = [row["speed_m_s"] / 1e3 for row in chosen]
                errors = [row["error_pct"] for row in chosen]
                legend = f"{100 * share:.0f} %FS" if label == "1 mm" else None
                axis.semilogx(speeds, errors, style, color=colour, marker="o", markersize=2.5, label=legend)
        axis.axhline(0, color="0.5", linewidth=0.6)
        axis.set_xlabel("Grain speed (km/s)")
        axis.set_title(f"{name} range, noise floor {floors[name]:.0f} e rms")
    axes[0].set_ylabel("Recovered charge error (%)")
    axes[0].plot([], [], "k-", label="1 mm from the wire")
    axes[0].plot([], [], "k--", label="midway")
    handles, labels = axes[0].get_legend_handles_labels()
    fig.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=FONT_SMALL,
               bbox_to_anchor=(0.5, 0.04), title="closest-wire peak and crossing point", title_fontsize=FONT_SMALL)
    return plots.save(plt, fig, path, title, run_name, bottom=0.16)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=78, break_on_hyphens=False, break_long_words=False)


def heading(text, rule):
    return [text, rule * len(text), ""]


def simple_table(header, rows):
    cells = [header] + rows
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        first = f"{row[0]:<{widths[0]}}"
        rest = [f"{cell:>{width}}" for cell, width in zip(row[1:], widths[1:])]
        return "  ".join([first] + rest).rstrip()

    return [rule, line(header), rule, *[line(row) for row in rows], rule, ""]


def figure_block(file, caption):
    return [f".. figure:: plots/{file}", "   :width: 100%", "", "   " + paragraph(caption).replace("\n", "\n   "), ""]


def document(results, run_name):
    source, corner = results["source"], results["corner"]
    terms, transfers, spectra = results["terms"], results["transfer"], results["noise"]
    rows, floors = results["replay"], results["floors"]
    origin = f"from the model with terms from block simulations of the {source} at {corner}"

    banner = ".. " + "-" * 76
    title = "sitka-charge channel model records"
    text = [
        banner,
        ".. records.rst: transfer, noise and crossings of the channel model",
        banner,
        ".. Generated by python3 -m sitka.records. Do not edit.",
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
    ]

    # model
    text += heading("1 Model", "=")
    text += [paragraph(
        "The channel model (sitka/model.py) integrates the charge held at IN against the "
        "open-loop curve of the CSA and the current of the discharge element, then passes "
        "AOUT through the closed-loop pole and the buffer's sweep and pole. Its terms were "
        f"read by the model bench from block simulations of the {source} at {corner}, with "
        "the bias, injector and buffer cells from their schematics. The records were made "
        f"from the run ``{run_name}``. Every figure in this document is {origin}."), ""]
    text += [paragraph("The terms of each range at its baseline are listed below."), ""]
    labels = (
        ("Feedback capacitance (pF)", "feedback_pf", "{:.3f}"),
        ("Capacitance at IN (pF)", "total_pf", "{:.3f}"),
        ("Charge gain (mV/fC)", "gain_mv_per_fc", "{:.4f}"),
        ("Discharge time constant (µs)", "tau_us", "{:.1f}"),
        ("Closed-loop bandwidth (MHz)", "loop_mhz", "{:.2f}"),
        ("Baseline AOUT - VREF (mV)", "baseline_mv", "{:.1f}"),
    )
    text += simple_table(["Term", "High range", "Low range"],
                         [[label, *(form.format(terms[name][key]) for name in RANGES)] for label, key, form in labels])

    # transfer
    text += heading("2 Transfer curve and INL", "=")
    count = len(transfers["high"]["fraction"])
    text += [paragraph(
        f"Each range takes {count} charges from -100 % to +100 % of its full scale "
        f"({inl.FULL_SCALE_CHARGE_C['high'] * 1e12:g} pC and {inl.FULL_SCALE_CHARGE_C['low'] * 1e12:g} pC), "
        "each a 100 ns ramp as in the gain bench. The step is the OUT peak over the baseline "
        "within 1.5 µs, and the zero point is the settled level, as in the inl bench. INL is "
        f"the largest residual to the least-squares line in % of the {inl.FULL_SCALE_V:g} V "
        "full scale. The fit of each range is given below."), ""]
    text += simple_table(
        ["Range", "Fitted gain (mV/fC)", "INL (%FS)", "At (% of full scale)"],
        [[name, f"{transfers[name]['gain_mv_per_fc']:.4f}", f"{transfers[name]['inl_pct']:.3f}",
          f"{100 * transfers[name]['worst_fraction']:+.0f}"] for name in RANGES])
    text += figure_block(FILES["transfer"],
                         f"Figure 1. Step and residual to the fitted line in both ranges, {origin}.")
    text += [paragraph("The points of the curve are listed below."), ""]
    table = []
    for index, fraction in enumerate(transfers["high"]["fraction"]):
        cells = [f"{100 * fraction:+.0f}"]
        for name in RANGES:
            found = transfers[name]
            cells += [f"{found['charge_c'][index] * 1e15:+.1f}", f"{found['step_v'][index] * 1e3:+.2f}",
                      f"{found['residual_pct'][index]:+.3f}"]
        table.append(cells)
    text += simple_table(["Charge (%FS)", "High (fC)", "Step (mV)", "Residual (%FS)",
                          "Low (fC)", "Step (mV)", "Residual (%FS)"], table)

    # noise
    text += heading("3 Output noise", "=")
    text += [paragraph(
        "The OUT noise density is the input charge noise of each range, split into series "
        "and parallel terms by the noise block at two electrode capacitances, times the "
        f"model's transfer from charge to OUT. The ENC is the density integrated over {band_text()} "
        "and divided by the charge gain. The ENC of each range is given below."), ""]
    text += simple_table(["Range", "ENC (e)", "ENC (fC)"],
                         [[name, f"{spectra['enc'][name]:.0f}",
                           f"{spectra['enc'][name] * model.ELEMENTARY_CHARGE * 1e15:.3f}"] for name in RANGES])
    text += figure_block(FILES["noise"], f"Figure 2. OUT noise density of both ranges, {origin}.")
    text += [paragraph("The density at selected frequencies is listed below."), ""]
    text += simple_table(["Frequency (kHz)", "High (nV/√Hz)", "Low (nV/√Hz)"],
                         [[f"{frequency / 1e3:g}",
                           *(f"{spectra['table'][name][index] * 1e9:.1f}" for name in RANGES)]
                          for index, frequency in enumerate(TABLE_FREQUENCIES_HZ)])

    # crossings
    text += heading("4 Grain crossings", "=")
    plane = grain.WirePlane()
    text += [paragraph(
        f"A grain crosses the wire plane ({plane.count} wires at {plane.pitch * 1e3:g} mm pitch, "
        f"sheets {plane.gap * 1e3:g} mm away) along its normal, either 1 mm from a wire or midway "
        "between two. The charge induced on the closest wire drives the model, and its "
        "charge is scaled so that the peak on that wire is the stated share of the range's "
        f"full scale. The record is sampled every {replay.SAMPLE_S * 1e9:g} ns, and the "
        "recovered charge is its extreme over the pre-trigger baseline divided by the "
        "nominal gain. The error is taken against the peak induced charge, so it holds the "
        "gain error and the share discharged during the crossing. The errors are listed "
        "below, one table for each range and crossing point."), ""]
    for name in RANGES:
        for label in crossing_offsets(plane):
            text += [paragraph(f"Recovered-charge error (%) in the {name} range, crossing {label} "
                               f"{'from the wire' if label == '1 mm' else 'between two wires'}."), ""]
            table = []
            for speed in SPEEDS_M_S:
                chosen = {row["share"]: row["error_pct"] for row in rows
                          if row["range"] == name and row["offset"] == label and row["speed_m_s"] == speed}
                table.append([f"{speed / 1e3:g}", *(f"{chosen[share]:+.2f}" for share in PEAK_SHARES)])
            text += simple_table(["Speed (km/s)", *(f"{100 * share:.0f} %FS" for share in PEAK_SHARES)], table)

    text += [paragraph(
        f"The noise floor is the spread of the recovered charge over {replay.NOISE_RECORDS} "
        f"records of model noise (seed {replay.NOISE_SEED}) added to a midway crossing at "
        f"{replay.NOISE_SPEED_M_S / 1e3:g} km/s with a peak of {100 * replay.PEAK_SHARE:.0f} % of "
        "full scale. The record is not filtered before it is sampled, so the floor holds "
        f"the noise above {ENC_HIGH_HZ / 1e6:g} MHz and lies above the ENC. The noise floor and the worst error "
        "of each range are given below."), ""]
    text += simple_table(["Range", "Noise floor (e rms)", "Worst error (%)"],
                         [[name, f"{floors[name]:.0f}",
                           f"{max((row['error_pct'] for row in rows if row['range'] == name), key=abs):+.2f}"]
                          for name in RANGES])
    text += figure_block(FILES["replay"],
                         f"Figure 3. Recovered-charge error against grain speed in both ranges, {origin}.")
    return "\n".join(text).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def make_records(model_dir, output, run_name):
    model_dir = plots.run_folder(model_dir, "model bench")
    channel, scopes, vref = blocks.load_terms(model_dir / "model_terms.json")
    source = plots.layout_source(model_dir)
    corner = run_corner(model_dir)

    frequency = spectrum_band(scopes)
    spectra = {name: noise_spectrum(channel, scopes[name], frequency) for name in RANGES}
    plane = grain.WirePlane()
    results = {
        "source":   source,
        "corner":   corner,
        "terms":    model_terms(channel, scopes),
        "transfer": {name: transfer(channel, scopes[name], vref) for name in RANGES},
        "noise": {
            "enc":   {name: spectra[name][1] for name in RANGES},
            "table": {name: np.sqrt(channel.output_noise(scopes[name], np.array(TABLE_FREQUENCIES_HZ)))
                      for name in RANGES},
        },
        "replay":   replay_sweep(channel, scopes, plane),
        "floors":   noise_floors(channel, scopes, plane),
    }

    plt = plots.pyplot()
    output = Path(output)
    origin = f"model, terms from the {source} at {corner}"
    plots_dir = output / "plots"
    plots.draw_transfer(plt, results["transfer"], plots_dir / FILES["transfer"],
                  f"Transfer curve and INL, {origin}", run_name)
    draw_noise(plt, frequency, spectra, plots_dir / FILES["noise"],
               f"Output noise density, {origin}", run_name)
    draw_replay(plt, results["replay"], results["floors"], plots_dir / FILES["replay"],
                f"Replayed grain crossings, {origin}", run_name)

    output.mkdir(parents=True, exist_ok=True)
    (output / "records.rst").write_text(document(results, run_name))
    return results


def summary(results):
    figures = {}
    for name in RANGES:
        figures[f"inl_{name}_pct"] = results["transfer"][name]["inl_pct"]
        figures[f"gain_fit_{name}_mv_per_fc"] = results["transfer"][name]["gain_mv_per_fc"]
        figures[f"enc_{name}_e"] = results["noise"]["enc"][name]
        errors = [row["error_pct"] for row in results["replay"] if row["range"] == name]
        figures[f"charge_error_{name}_pct"] = max(errors, key=abs)
        figures[f"noise_floor_{name}_e"] = results["floors"][name]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sitka.records", description="Long records of the channel model.")
    parser.add_argument("model_run", help="model bench run folder holding model_terms.json")
    parser.add_argument("--output", default="doc", help="folder for records.rst, with the PNG files in its plots/")
    parser.add_argument("--run-name", required=True, help="the run that made the model terms, named in the document")
    arguments = parser.parse_args(argv)

    try:
        results = make_records(arguments.model_run, arguments.output, arguments.run_name)
    except InputError as error:
        print(f"sitka.records: error: {error}", file=sys.stderr)
        return 1

    for name, value in summary(results).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
