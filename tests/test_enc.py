# ------------------------------------------------------------------------------
# test_enc.py: known answers and bad inputs of sitka.enc
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import PROJECT_ROOT
from sitka import enc

FLAT_DENSITY      = 1e-6
FLAT_VNOISE_UV    = math.sqrt(990000)
VOLTS_PER_E_1MVFC = 1e-3 / 1e-15 * 1.602176634e-19
FLAT_ENC_1MVFC    = FLAT_VNOISE_UV * 1e-6 / VOLTS_PER_E_1MVFC

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def decade_grid(start=1e3, stop=10e6, per_decade=50, offset=0.0):
    count = round(per_decade * math.log10(stop / start))
    return start * 10 ** ((np.arange(count + 1) + offset) / per_decade)


def spectrum_text(frequency, density):
    return "".join(f" {f:.12e}\t{d:.12e}\n" for f, d in zip(frequency, density))


def gain_text(gain):
    return f"gain_mv_per_fc = {gain}\n"


def run(write, noise_text, gain=1.0):
    noise = write("noise.dat", noise_text)
    gain_file = write("noise_gain.txt", gain_text(gain))
    return enc.measure(noise, gain_file)


def flat_text():
    frequency = decade_grid()
    return spectrum_text(frequency, np.full_like(frequency, FLAT_DENSITY))


def expect_failure(capsys, noise, gain, message):
    assert enc.main([str(noise), str(gain)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


def test_flat_spectrum(write):
    figures = run(write, flat_text())
    assert figures["vnoise_uv"] == pytest.approx(FLAT_VNOISE_UV, rel=1e-9)
    assert figures["enc_high"] == pytest.approx(FLAT_ENC_1MVFC, rel=1e-9)
    assert figures["enc_high"] == pytest.approx(6210.27, rel=1e-5)


def test_enc_scales_as_inverse_gain(write):
    unit = run(write, flat_text(), gain=1.0)
    half = run(write, flat_text(), gain=0.5)
    double = run(write, flat_text(), gain=2.0)
    assert half["enc_high"] == pytest.approx(2 * unit["enc_high"], rel=1e-12)
    assert double["enc_high"] == pytest.approx(unit["enc_high"] / 2, rel=1e-12)
    assert half["vnoise_uv"] == pytest.approx(unit["vnoise_uv"], rel=1e-12)


def test_white_plus_flicker(write):
    corner_hz = 1e5
    frequency = decade_grid()
    density = FLAT_DENSITY * np.sqrt(1 + corner_hz / frequency)
    power = FLAT_DENSITY**2 * (990000 + corner_hz * math.log(100))
    figures = run(write, spectrum_text(frequency, density))
    assert (figures["vnoise_uv"] * 1e-6) ** 2 == pytest.approx(power, rel=5e-4)


def test_step_at_band_edges(write):
    frequency = decade_grid()
    assert 1e4 in frequency and 1e6 in frequency
    outside = (frequency < 1e4) | (frequency > 1e6)
    density = np.where(outside, 1e-3, FLAT_DENSITY)
    figures = run(write, spectrum_text(frequency, density))
    assert figures["vnoise_uv"] == pytest.approx(FLAT_VNOISE_UV, rel=1e-9)


def test_step_outside_band_with_edges_between_points(write):
    frequency = decade_grid(offset=0.5)
    outside = (frequency < 9e3) | (frequency > 1.1e6)
    density = np.where(outside, 1e-3, FLAT_DENSITY)
    figures = run(write, spectrum_text(frequency, density))
    assert figures["vnoise_uv"] == pytest.approx(FLAT_VNOISE_UV, rel=1e-9)


def test_band_only_spectrum(write):
    frequency = decade_grid(start=1e4, stop=1e6)
    figures = run(write, spectrum_text(frequency, np.full_like(frequency, FLAT_DENSITY)))
    assert figures["vnoise_uv"] == pytest.approx(FLAT_VNOISE_UV, rel=1e-9)


# ------------------------------------------------------------------------------
# Bad gain
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("gain", [-1.0, 0.0, "nan", "inf"])
def test_bad_gain_fails(write, capsys, gain):
    noise = write("noise.dat", flat_text())
    gain_file = write("noise_gain.txt", gain_text(gain))
    expect_failure(capsys, noise, gain_file, "gain")


@pytest.mark.parametrize(
    "text",
    ["", "gain_mv_per_fc = \n", "gain = 1.0\n", "gain_mv_per_fc = 1.0\ngain_mv_per_fc = 1.0\n", "gain_mv_per_fc = 1.0"],
)
def test_garbled_gain_file_fails(write, capsys, text):
    noise = write("noise.dat", flat_text())
    gain_file = write("noise_gain.txt", text)
    expect_failure(capsys, noise, gain_file, "noise_gain.txt")


# ------------------------------------------------------------------------------
# Bad spectrum
# ------------------------------------------------------------------------------


def cut_mid_number(text):
    return text[: text.rstrip().rfind("e")]


def drop_last_column(text):
    lines = text.splitlines(keepends=True)
    return "".join(lines[:-1]) + lines[-1].split()[0] + "\n"


def replace_density(value):
    return lambda text: text.replace("1.000000000000e-06", value, 1)


@pytest.mark.parametrize(
    "mangle, message",
    [
        (cut_mid_number,               "truncated"),
        (drop_last_column,             "expected 2 columns"),
        (lambda text: "",              "empty"),
        (lambda text: "\n\n",          "empty"),
        (replace_density("nan"),       "non-finite"),
        (replace_density("-nan"),      "non-finite"),
        (replace_density("inf"),       "non-finite"),
        (replace_density("1.0e-0x"),   "not a number"),
        (replace_density("-1.0e-06"),  "negative"),
    ],
    ids=["cut_mid_number", "one_column", "empty", "blank", "nan", "minus_nan", "inf", "garbled", "negative"],
)
def test_damaged_spectrum_fails(write, capsys, mangle, message):
    noise = write("noise.dat", mangle(flat_text()))
    gain_file = write("noise_gain.txt", gain_text(1.0))
    expect_failure(capsys, noise, gain_file, message)


def test_missing_spectrum_fails(write, capsys, tmp_path):
    gain_file = write("noise_gain.txt", gain_text(1.0))
    expect_failure(capsys, tmp_path / "noise.dat", gain_file, "not found")


def test_missing_gain_fails(write, capsys, tmp_path):
    noise = write("noise.dat", flat_text())
    expect_failure(capsys, noise, tmp_path / "noise_gain.txt", "not found")


@pytest.mark.parametrize("start, stop", [(1e3, 9e5), (2e4, 10e6)], ids=["short_of_1mhz", "above_10khz"])
def test_spectrum_not_covering_band_fails(write, capsys, start, stop):
    frequency = decade_grid(start=start, stop=stop)
    noise = write("noise.dat", spectrum_text(frequency, np.full_like(frequency, FLAT_DENSITY)))
    gain_file = write("noise_gain.txt", gain_text(1.0))
    expect_failure(capsys, noise, gain_file, "not the band")


def test_unordered_frequencies_fail(write, capsys):
    frequency = decade_grid()[::-1]
    noise = write("noise.dat", spectrum_text(frequency, np.full_like(frequency, FLAT_DENSITY)))
    gain_file = write("noise_gain.txt", gain_text(1.0))
    expect_failure(capsys, noise, gain_file, "increasing")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def test_module_reads_signoff_dir(write, tmp_path):
    write("noise.dat", flat_text())
    write("noise_gain.txt", gain_text(1.0))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "sitka.enc"],
        cwd=PROJECT_ROOT, env=environment, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["enc_high"]) == pytest.approx(FLAT_ENC_1MVFC, rel=1e-5)
    assert float(figures["vnoise_uv"]) == pytest.approx(FLAT_VNOISE_UV, rel=1e-5)


def test_module_fails_without_inputs(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "sitka.enc"],
        cwd=PROJECT_ROOT, env=environment, capture_output=True, text=True, check=False,
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert "noise.dat: file not found" in result.stderr
