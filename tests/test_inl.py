# ------------------------------------------------------------------------------
# test_inl.py: known answers and bad inputs of sitka.inl
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import PROJECT_ROOT
from sitka import inl

FRACTIONS       = (-1.0, -0.75, -0.5, -0.25, -0.05, 0.0, 0.05, 0.25, 0.5, 0.75, 1.0)
OUTER_FRACTIONS = (-1.0, -0.75, -0.5, -0.25, 0.25, 0.5, 0.75, 1.0)
MEAN_SQUARE     = 2 * (0.05**2 + 0.25**2 + 0.5**2 + 0.75**2 + 1.0**2) / 11
MEAN_MAGNITUDE  = 2 * (0.05 + 0.25 + 0.5 + 0.75 + 1.0) / 11
CUBIC_SLOPE     = (0.05**4 + 0.25**4 + 0.5**4 + 0.75**4 + 1.0**4) / (0.05**2 + 0.25**2 + 0.5**2 + 0.75**2 + 1.0**2)

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def linear(x):
    return x


def peaks_text(transfer, full_scale_charge=0.75e-12, fractions=FRACTIONS):
    # The channel is inverting, and transfer gives the output in units of FS.
    lines = ["# charge_c step_v\n"]
    for x in fractions:
        lines.append(f"{x * full_scale_charge:.9e} {-0.75 * transfer(x):.12e}\n")
    return "".join(lines)


def run_main(write, capsys, high_text, low_text=None):
    if low_text is None:
        low_text = peaks_text(linear, 7.5e-12)
    high = write("peaks_high.txt", high_text)
    low = write("peaks_low.txt", low_text)
    status = inl.main([str(high), str(low)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def expect_failure(write, capsys, high_text, message, low_text=None):
    status, figures, error = run_main(write, capsys, high_text, low_text)
    assert status != 0
    assert figures == {}
    assert message in error


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


def test_linear_set_gives_zero(write, capsys):
    status, figures, _ = run_main(write, capsys, peaks_text(linear))
    assert status == 0
    assert figures["inl_high_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_low_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["gain_fit_high_mv_per_fc"] == pytest.approx(1.0, rel=1e-6)
    assert figures["gain_fit_low_mv_per_fc"] == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("bow, twist", [(0.02, 0.005), (0.02, -0.005), (-0.02, 0.005), (-0.02, -0.005)])
@pytest.mark.parametrize("order", [FRACTIONS, FRACTIONS[::-1]], ids=["ascending", "descending"])
def test_bow_picks_largest_residual(write, capsys, bow, twist, order):
    # The quadratic term leaves bow * (x^2 - mean square) and the cubic term
    # twist * (x^3 - CUBIC_SLOPE * x), so the +FS and -FS residuals differ.
    text = peaks_text(lambda x: x + bow * x**2 + twist * x**3, fractions=order)
    status, figures, _ = run_main(write, capsys, text)
    assert status == 0
    expected = 100 * (abs(bow) * (1 - MEAN_SQUARE) + abs(twist) * (1 - CUBIC_SLOPE))
    assert figures["inl_high_pct"] == pytest.approx(expected, rel=1e-5)
    assert figures["inl_high_pct"] == pytest.approx(1.44900, rel=1e-4)


def test_outer_points_alone_hide_polarity_dependent_gain():
    charge = np.array(OUTER_FRACTIONS) * 0.75e-12
    step = np.array([-0.75 * (x + 0.02 * abs(x)) for x in OUTER_FRACTIONS])
    slope, intercept = inl.fit_line(charge, step)
    assert slope == pytest.approx(-1e12, rel=1e-9)
    assert inl.inl_percent(charge, step, slope, intercept) == pytest.approx(0.75, rel=1e-6)
    assert 100 * abs(intercept) / 0.75 == pytest.approx(1.25, rel=1e-6)


def test_polarity_dependent_gain_on_outer_points_is_refused(write, capsys):
    text = peaks_text(lambda x: x + 0.02 * abs(x), fractions=OUTER_FRACTIONS)
    expect_failure(write, capsys, text, "no point at +0%")


def test_low_range_bow(write, capsys):
    low = peaks_text(lambda x: x - 0.01 * x * x, 7.5e-12)
    status, figures, _ = run_main(write, capsys, peaks_text(linear), low)
    assert status == 0
    assert figures["inl_low_pct"] == pytest.approx(100 * 0.01 * (1 - MEAN_SQUARE), rel=1e-5)
    assert figures["inl_high_pct"] == pytest.approx(0, abs=1e-9)


def test_repeated_and_extra_points_are_fitted(write, capsys):
    text = peaks_text(linear) + peaks_text(linear, fractions=(0.1, 0.5))
    status, figures, _ = run_main(write, capsys, text)
    assert status == 0
    assert figures["inl_high_pct"] == pytest.approx(0, abs=1e-9)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------


def test_missing_zero_point_fails(write, capsys):
    fractions = tuple(x for x in FRACTIONS if x != 0.0)
    expect_failure(write, capsys, peaks_text(linear, fractions=fractions), "no point at +0%")


def test_too_few_points_fail(write, capsys):
    expect_failure(write, capsys, peaks_text(linear, fractions=(-1.0, 0.0, 1.0)), "3 points read")


def test_one_polarity_fails(write, capsys):
    fractions = tuple(abs(x) for x in FRACTIONS)
    expect_failure(write, capsys, peaks_text(linear, fractions=fractions), "no point at -")


def test_swapped_range_files_fail(write, capsys):
    expect_failure(write, capsys, peaks_text(linear, 7.5e-12), "peaks_high.txt", peaks_text(linear))


def test_rising_step_fails(write, capsys):
    expect_failure(write, capsys, peaks_text(lambda x: -x), "inverting")


@pytest.mark.parametrize(
    "mangle, message",
    [
        (lambda text: text[:-4],                       "truncated"),
        (lambda text: text + "7.5e-13\n",               "expected 2 columns"),
        (lambda text: text + "7.5e-13 -0.75 0.1\n",     "expected 2 columns"),
        (lambda text: text.replace("e-01", "e-O1", 1),  "not a number"),
        (lambda text: text + "7.5e-13 nan\n",           "non-finite"),
        (lambda text: "",                               "empty"),
        (lambda text: "# charge_c step_v\n",            "no data"),
    ],
    ids=["cut_mid_number", "one_column", "three_columns", "garbled", "nan", "empty", "comment_only"],
)
def test_damaged_file_fails(write, capsys, mangle, message):
    expect_failure(write, capsys, mangle(peaks_text(linear)), message)


def test_missing_file_fails(write, capsys, tmp_path):
    low = write("peaks_low.txt", peaks_text(linear, 7.5e-12))
    assert inl.main([str(tmp_path / "peaks_high.txt"), str(low)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "peaks_high.txt: file not found" in captured.err


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def test_module_reads_signoff_dir(write, tmp_path):
    write("peaks_high.txt", peaks_text(lambda x: x + 0.02 * abs(x)))
    write("peaks_low.txt", peaks_text(linear, 7.5e-12))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "sitka.inl"],
        cwd=PROJECT_ROOT, env=environment, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"inl_high_pct", "inl_low_pct", "gain_fit_high_mv_per_fc", "gain_fit_low_mv_per_fc"}
    assert float(figures["inl_high_pct"]) == pytest.approx(1.07273, rel=1e-5)
    assert float(figures["gain_fit_low_mv_per_fc"]) == pytest.approx(0.1, rel=1e-5)


def test_module_fails_without_signoff_dir():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "-m", "sitka.inl"],
        cwd=PROJECT_ROOT, env=environment, capture_output=True, text=True, check=False,
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr
