# ------------------------------------------------------------------------------
# test_plots_records.py: datasheet figures and model records
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from sitka import InputError, inl, model, plots, records

PICO = 1e-12

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def ideal_channel(element=None):
    element = model.Element.open() if element is None else element
    return model.Channel(model.Amplifier.ideal(), element, model.Buffer.ideal(), leakage_a=0)


def linear_element(conductance):
    volts = np.linspace(-1, 1, 21)
    return model.Element.from_staircase(volts, conductance * volts)


def scopes(noise=None):
    noise = model.Noise.silent() if noise is None else noise
    return {
        "high": model.Range("high", 1 * PICO, 6 * PICO, 1, noise),
        "low":  model.Range("low", 10 * PICO, 6 * PICO, 10, noise),
    }


def cells(folder, extracted):
    folder.mkdir(parents=True, exist_ok=True)
    mark = "* sitka_csa, extracted by Magic" if extracted else "* sitka_csa"
    (folder / "cells.spice").write_text(f"* The cells of bench noise\n{mark}\n")
    return folder


def made_up_replay():
    rows = []
    for name in records.RANGES:
        for label in ("1 mm", "midway"):
            for speed in records.SPEEDS_M_S:
                for share in records.PEAK_SHARES:
                    rows.append({"range": name, "offset": label, "speed_m_s": speed, "share": share,
                                 "error_pct": -100 * share * 5e3 / speed})
    return rows


# ------------------------------------------------------------------------------
# Transfer curve
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("name", ["high", "low"])
def test_ideal_channel_is_linear_with_slope_one_over_feedback(name):
    scope = scopes()[name]
    found = records.transfer(ideal_channel(), scope, 1.35, fractions=inl.NOMINAL_FRACTIONS)
    assert found["inl_pct"] < 1e-6
    assert found["slope_v_per_c"] == pytest.approx(-1 / scope.feedback_f, rel=1e-6)
    assert found["gain_mv_per_fc"] == pytest.approx(1e-15 / scope.feedback_f * 1e3, rel=1e-6)


def test_linear_discharge_keeps_the_curve_straight():
    found = records.transfer(ideal_channel(linear_element(1 / 30e6)), scopes()["high"], 1.35,
                             fractions=inl.NOMINAL_FRACTIONS)
    assert found["inl_pct"] < 0.01


def test_transfer_needs_the_inl_bench_points():
    with pytest.raises(InputError, match="no point at"):
        records.transfer(ideal_channel(), scopes()["high"], 1.35, fractions=(-1, 1))


def test_full_transfer_set_holds_every_nominal_point():
    fractions = records.transfer_fractions()
    assert len(fractions) == records.TRANSFER_POINTS
    for fraction in inl.NOMINAL_FRACTIONS:
        assert np.min(np.abs(fractions - fraction)) < 1e-9


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------


def test_white_series_noise_is_gained_by_total_over_feedback():
    noise = model.Noise(np.array([1e3, 1e8]), np.full(2, 1e-16), np.zeros(2))
    scope = scopes(noise)["high"]
    frequency = np.logspace(4, 6, 5)
    density, electrons = records.noise_spectrum(ideal_channel(), scope, frequency)
    assert density == pytest.approx(np.full(5, 1e-8 * scope.total_f / scope.feedback_f), rel=1e-6)

    expected = 1e-8 * scope.total_f * math.sqrt(1e6 - 1e4) / model.ELEMENTARY_CHARGE
    assert electrons == pytest.approx(expected, rel=1e-3)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------


def test_missing_model_run_fails(tmp_path):
    with pytest.raises(InputError, match="model bench run folder not found"):
        records.make_records(tmp_path / "model" / "tt", tmp_path / "doc", "a run")


def test_missing_terms_file_fails(tmp_path):
    folder = cells(tmp_path / "tt", extracted=True)
    with pytest.raises(InputError, match="model_terms.json: file not found"):
        records.make_records(folder, tmp_path / "doc", "a run")


def test_records_command_reports_a_missing_folder(tmp_path, capsys):
    assert records.main([str(tmp_path / "absent"), "--run-name", "a run"]) == 1
    assert "sitka.records: error:" in capsys.readouterr().err


def test_missing_noise_corner_fails(tmp_path):
    cells(tmp_path / "noise" / "tt", extracted=True)
    (tmp_path / "spec").mkdir()
    with pytest.raises(InputError, match="noise bench ss_cold run folder not found"):
        plots.make_figures(tmp_path / "noise", tmp_path / "spec", tmp_path / "plots")


def test_noise_corners_are_found_from_the_spec_folder(tmp_path):
    for corner in plots.CORNERS:
        cells(tmp_path / "spec" / "noise" / corner, extracted=True)
    assert plots.noise_folders(tmp_path / "spec") == plots.noise_folders(tmp_path / "spec" / "noise")


def test_missing_tt_bench_fails(tmp_path):
    for corner in plots.CORNERS:
        cells(tmp_path / "noise" / corner, extracted=True)
    cells(tmp_path / "spec" / "inl" / "tt", extracted=True)
    with pytest.raises(InputError, match="recovery bench tt run folder not found"):
        plots.make_figures(tmp_path / "noise", tmp_path / "spec", tmp_path / "plots")


def test_plots_command_reports_a_missing_folder(tmp_path, capsys):
    arguments = ["--noise", str(tmp_path / "noise"), "--tt", str(tmp_path / "spec"), "--output", str(tmp_path / "plots")]
    assert plots.main(arguments) == 1
    assert "noise run folder not found" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_mixed_extracted_and_schematic_runs_are_refused(tmp_path):
    extracted = cells(tmp_path / "tt", extracted=True)
    schematic = cells(tmp_path / "ss_hot", extracted=False)
    assert plots.one_source([extracted]) == "extracted CSA"
    with pytest.raises(InputError, match="mix extracted and schematic"):
        plots.one_source([extracted, schematic])


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------


def test_unity_crossing_of_a_single_pole_loop():
    frequency = np.logspace(1, 9, 161)
    loop = 1000 / (1 + 1j * frequency / 10e3)
    magnitude, phase = 20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop))
    unity, margin = plots.unity_crossing("loop", frequency, magnitude, phase)
    assert unity == pytest.approx(10e6, rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)


def test_loop_without_a_crossing_fails():
    frequency = np.logspace(1, 3, 5)
    with pytest.raises(InputError, match="0 dB"):
        plots.unity_crossing("loop", frequency, np.full(5, 20.0), np.zeros(5))


def test_margin_far_from_the_deck_is_refused(tmp_path):
    frequency = np.logspace(1, 9, 161)
    loop = 1000 / (1 + 1j * frequency / 10e3)
    for name in plots.RANGES:
        rows = "".join(f" {f:.10e} {20 * math.log10(abs(value)):.10e} {math.degrees(np.angle(value)):.10e}\n"
                       for f, value in zip(frequency, loop))
        (tmp_path / f"loop_{name}.dat").write_text(rows)
    (tmp_path / "run.log").write_text("pm_high_deg = 90.0\npm_low_deg = 60.0\n")
    with pytest.raises(InputError, match="deck printed 60.00"):
        plots.loop_ranges(tmp_path)


# ------------------------------------------------------------------------------
# Document and figures
# ------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def made_up_results():
    channel, ranges = ideal_channel(), scopes()
    transfers = {name: records.transfer(channel, ranges[name], 1.35, fractions=inl.NOMINAL_FRACTIONS)
                 for name in records.RANGES}
    return {
        "source":   "extracted CSA",
        "corner":   "tt",
        "terms":    records.model_terms(channel, ranges),
        "transfer": transfers,
        "noise": {
            "enc":   {"high": 500.0, "low": 1500.0},
            "table": {name: np.full(len(records.TABLE_FREQUENCIES_HZ), 1e-7) for name in records.RANGES},
        },
        "replay":   made_up_replay(),
        "floors":   {"high": 900.0, "low": 5000.0},
    }


def test_document_names_its_run_and_the_model(made_up_results):
    text = records.document(made_up_results, "signoff sim signoff/sitka.toml model --corner tt at commit abc1234")
    assert "``signoff sim signoff/sitka.toml model --corner tt at commit abc1234``" in " ".join(text.split())
    assert "Every figure in this document is from the model with terms from block simulations of the extracted CSA at tt" in " ".join(text.split())
    for section in ("1 Model", "2 Transfer curve and INL", "3 Output noise", "4 Grain crossings"):
        assert f"\n{section}\n" in text
    for file in records.FILES.values():
        assert f".. figure:: plots/{file}" in text


def test_record_figures_are_written(tmp_path, made_up_results):
    pytest.importorskip("matplotlib")
    plt = plots.pyplot()
    results = made_up_results
    frequency = np.logspace(3, 7, 41)
    spectra = {name: (np.full(41, 1e-7), 500.0) for name in records.RANGES}
    written = [
        plots.draw_transfer(plt, results["transfer"], tmp_path / "transfer.png", "model", "a run"),
        records.draw_noise(plt, frequency, spectra, tmp_path / "noise.png", "model", "a run"),
        records.draw_replay(plt, results["replay"], results["floors"], tmp_path / "replay.png", "model", "a run"),
    ]
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 100e3


def test_loop_figure_is_written(tmp_path):
    pytest.importorskip("matplotlib")
    frequency = np.logspace(1, 9, 161)
    loop = 1000 / (1 + 1j * frequency / 10e3)
    magnitude, phase = 20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop))
    unity, margin = plots.unity_crossing("loop", frequency, magnitude, phase)
    found = {"frequency": frequency, "magnitude": magnitude, "phase": phase, "unity_hz": unity, "margin_deg": margin}
    path = plots.draw_loop(plots.pyplot(), {"high": found}, tmp_path / "loop.png", "extracted CSA")
    assert path.stat().st_size > 0
