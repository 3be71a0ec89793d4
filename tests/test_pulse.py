# ------------------------------------------------------------------------------
# test_pulse.py: known answers and bad inputs of sitka.pulse
# ------------------------------------------------------------------------------

import numpy as np
import pytest

import waveforms
from sitka import InputError
from sitka import pulse as measure

CHARGE_TIME = 260e-6

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def wave_of(step, **options):
    time, out = waveforms.response(step, CHARGE_TIME, **options)
    return measure.Waveform("made_up.dat", time, out)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


def test_known_step():
    found = measure.pulse(wave_of(-0.375), CHARGE_TIME, 375e-15)
    assert found.baseline == pytest.approx(1.35, abs=1e-12)
    assert found.step == pytest.approx(-0.375, rel=1e-9)
    assert found.peak_time == pytest.approx(CHARGE_TIME + 100e-9, abs=1e-12)


def test_baseline_is_taken_before_the_charge():
    time, out = waveforms.response(0.2, CHARGE_TIME)
    out = out + np.where(time < CHARGE_TIME - 100e-9, 0.05, 0.0)
    found = measure.pulse(measure.Waveform("made_up.dat", time, out), CHARGE_TIME, -200e-15)
    assert found.step == pytest.approx(0.2, rel=1e-9)


def test_held_share():
    wave = wave_of(0.75)
    found = measure.pulse(wave, CHARGE_TIME, -750e-15)
    assert measure.held_share_pct(wave, found) == pytest.approx(waveforms.held_pct(), rel=1e-6)
    assert measure.held_share_pct(wave, found) == pytest.approx(93.5507, rel=1e-5)


def test_residual():
    wave = wave_of(-0.75, tau=40e-6)
    found = measure.pulse(wave, CHARGE_TIME, 750e-15)
    expected = waveforms.residual_pct(-0.75, tau=40e-6)
    assert measure.residual_pct(wave, found, CHARGE_TIME) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(0.67548, rel=1e-4)


def test_gain_of_known_steps():
    assert measure.gain_mv_per_fc(-0.375, 0.375, 375e-15) == pytest.approx(1.0, rel=1e-12)


def test_doubled_charge_doubles_the_gain():
    positive = measure.pulse(wave_of(-0.75), CHARGE_TIME, 375e-15)
    negative = measure.pulse(wave_of(0.75), CHARGE_TIME, -375e-15)
    assert measure.gain_mv_per_fc(positive.step, negative.step, 375e-15) == pytest.approx(2.0, rel=1e-9)


def test_step_error():
    assert measure.step_error_pct(-0.291, -0.3) == pytest.approx(3.0, rel=1e-9)
    assert measure.step_error_pct(-0.309, -0.3) == pytest.approx(3.0, rel=1e-9)


@pytest.mark.parametrize("pick, values, expected", [
    (measure.lowest,  {"a": 91.0, "b": 93.0}, 91.0),
    (measure.lowest,  {"a": 93.0, "b": 91.0}, 91.0),
    (measure.highest, {"a": 0.2,  "b": 0.9},  0.9),
    (measure.highest, {"a": 0.9,  "b": 0.2},  0.9),
])
def test_worst_in_both_orders(pick, values, expected):
    assert pick(values) == expected


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------


def test_swapped_sign_fails():
    with pytest.raises(InputError, match="inverting"):
        measure.pulse(wave_of(0.375), CHARGE_TIME, 375e-15)


def test_missing_charge_fails():
    with pytest.raises(InputError, match="inverting"):
        measure.pulse(wave_of(0.0), CHARGE_TIME, 375e-15)


def test_missing_baseline_fails():
    wave = wave_of(-0.375, start=CHARGE_TIME - 50e-9)
    with pytest.raises(InputError, match="after the baseline time"):
        measure.pulse(wave, CHARGE_TIME, 375e-15)


def test_baseline_away_from_vref_fails():
    with pytest.raises(InputError, match="not at its operating point"):
        measure.pulse(wave_of(-0.375, baseline=2.32), CHARGE_TIME, 375e-15)
    with pytest.raises(InputError, match="not at its operating point"):
        measure.settled_step(wave_of(0.0, baseline=1.2), CHARGE_TIME)


def test_truncated_before_peak_window_end_fails():
    wave = wave_of(-0.375, stop=CHARGE_TIME + 1e-6)
    with pytest.raises(InputError, match="before the peak window end time"):
        measure.pulse(wave, CHARGE_TIME, 375e-15)


def test_truncated_before_hold_time_fails():
    wave = wave_of(-0.375, stop=CHARGE_TIME + 2e-6)
    found = measure.pulse(wave, CHARGE_TIME, 375e-15)
    with pytest.raises(InputError, match="before the hold time"):
        measure.held_share_pct(wave, found)


def test_truncated_before_recovery_time_fails():
    wave = wave_of(-0.75, stop=CHARGE_TIME + 150e-6)
    found = measure.pulse(wave, CHARGE_TIME, 750e-15)
    with pytest.raises(InputError, match="before the recovery time"):
        measure.residual_pct(wave, found, CHARGE_TIME)


def test_no_case_to_pick_fails():
    with pytest.raises(InputError, match="no case"):
        measure.lowest({})


@pytest.mark.parametrize("content, message", [
    (" 0.0 1.35 \n 1e-6 1.35 \n 1e-6 1.35 \n", "strictly increasing"),
    (" 2e-6 1.35 \n 1e-6 1.35 \n",             "strictly increasing"),
    (" 0.0 1.35 \n",                           "at least two points"),
    (" 0.0 1.35 \n 1e-6 1.3x \n",              "not a number"),
    (" 0.0 1.35 \n 1e-6 1.35",                 "truncated"),
    ("",                                        "empty"),
], ids=["repeated_time", "time_backwards", "one_point", "garbled", "cut_mid_line", "empty"])
def test_damaged_waveform_fails(write, content, message):
    with pytest.raises(InputError, match=message):
        measure.read_waveform(write("made_up.dat", content))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(InputError, match="file not found"):
        measure.read_waveform(tmp_path / "absent.dat")
