# ------------------------------------------------------------------------------
# test_drift.py: steps on a drifting baseline, sitka.pulse and the ratio bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

import waveforms
from sitka import InputError, pulse, transient

CHARGE_S = transient.CHARGE_EARLY_S
FIT_START_S = transient.DRIFT_FIT_START_S
RESET_FALL_S = 60e-6

# leakage offset building after RESET, as on the extracted CSA at ss_cold
DRIFT_V = 33e-3
DRIFT_TAU_S = 35e-6


def drifting(step, drift=DRIFT_V, tau=DRIFT_TAU_S, stop=CHARGE_S + 2e-6):
    time, out = waveforms.response(step, CHARGE_S, stop=stop)
    since = np.clip(time - RESET_FALL_S, 0, None)
    return time, out + drift * (1 - np.exp(-since / tau))


def write(folder, name, time, out):
    path = folder / name
    path.write_text(waveforms.text(time, out))
    return path


def found_step(folder, step, charge, **options):
    path = write(folder, "drift.dat", *drifting(step, **options))
    found, drift = pulse.drifting_pulse(pulse.read_waveform(path), CHARGE_S, charge, FIT_START_S)
    return found, drift


def test_known_step_on_a_known_drift(tmp_path):
    found, drift = found_step(tmp_path, -0.375, 375e-15)

    # the response alone, 1.5 us after the charge at the latest
    peak = waveforms.response(-0.375, CHARGE_S, stop=CHARGE_S + 2e-6)
    expected = float(np.min(peak[1])) - waveforms.BASELINE_V
    assert found.step == pytest.approx(expected, rel=2e-5)
    assert drift.tau == pytest.approx(DRIFT_TAU_S, rel=1e-3)
    assert drift.settled == pytest.approx(waveforms.BASELINE_V + DRIFT_V, abs=1e-6)


def test_a_flat_baseline_would_take_the_drift_as_step(tmp_path):
    # The same run read against the level before the charge is off by the
    # drift under the pulse, so the fit is what keeps the step right.
    path = write(tmp_path, "drift.dat", *drifting(-0.375))
    wave = pulse.read_waveform(path)
    flat = pulse.pulse(wave, CHARGE_S, 375e-15)
    fitted, _ = pulse.drifting_pulse(wave, CHARGE_S, 375e-15, FIT_START_S)
    def drift(time):
        return DRIFT_V * (1 - np.exp(-(time - RESET_FALL_S) / DRIFT_TAU_S))

    under = drift(fitted.peak_time) - drift(CHARGE_S - pulse.BASELINE_LEAD_S)
    assert flat.step - fitted.step == pytest.approx(under, rel=1e-3)


def test_doubled_charge_doubles_the_step(tmp_path):
    single, _ = found_step(tmp_path, -0.375, 375e-15)
    double, _ = found_step(tmp_path, -0.75, 750e-15)
    assert double.step / single.step == pytest.approx(2.0, rel=5e-5)


def test_swapped_sign_fails(tmp_path):
    with pytest.raises(InputError, match="inverting"):
        found_step(tmp_path, 0.375, 375e-15)


def test_drift_of_the_other_sign(tmp_path):
    found, drift = found_step(tmp_path, 0.375, -375e-15, drift=-30e-3, tau=30e-6)
    assert found.step == pytest.approx(0.375 * np.exp(0), rel=2e-3)
    assert drift.tau == pytest.approx(30e-6, rel=1e-3)


def test_a_kick_inside_the_window_fails(tmp_path):
    time, out = drifting(-0.375)
    kick = (time > 80e-6) & (time < 81e-6)
    out[kick] += 2e-3
    path = write(tmp_path, "drift.dat", time, out)
    with pytest.raises(InputError, match="off its exponential fit"):
        pulse.drifting_pulse(pulse.read_waveform(path), CHARGE_S, 375e-15, FIT_START_S)


def test_a_run_that_starts_late_fails(tmp_path):
    time, out = drifting(-0.375)
    late = time >= 75e-6
    path = write(tmp_path, "drift.dat", time[late], out[late])
    with pytest.raises(InputError, match="after the baseline fit time"):
        pulse.drifting_pulse(pulse.read_waveform(path), CHARGE_S, 375e-15, FIT_START_S)


def test_a_truncated_run_fails(tmp_path):
    time, out = drifting(-0.375, stop=CHARGE_S + 1e-6)
    path = write(tmp_path, "drift.dat", time, out)
    with pytest.raises(InputError, match="before the peak window end"):
        pulse.drifting_pulse(pulse.read_waveform(path), CHARGE_S, 375e-15, FIT_START_S)


def test_a_sparse_window_fails(tmp_path):
    time, out = drifting(-0.375)
    keep = (time < FIT_START_S) | (time > CHARGE_S - 0.5e-6)
    path = write(tmp_path, "drift.dat", time[keep], out[keep])
    with pytest.raises(InputError, match="the baseline fit needs"):
        pulse.drifting_pulse(pulse.read_waveform(path), CHARGE_S, 375e-15, FIT_START_S)


# ------------------------------------------------------------------------------
# Ratio bench
# ------------------------------------------------------------------------------


def write_ratio(folder, gains, drifts):
    for range_name, gain in gains.items():
        for case in transient.ratio_cases(range_name):
            time, out = drifting(-case.charge * gain, drift=drifts[range_name])
            write(folder, case.file, time, out)


def test_ratio_on_drifting_baselines(tmp_path):
    write_ratio(tmp_path, {"high": 0.98e12, "low": 1e11}, {"high": 33e-3, "low": 3.9e-3})
    figures = transient.ratio(tmp_path)
    assert figures["gain_high"] == pytest.approx(0.98, rel=1e-4)
    assert figures["gain_low"] == pytest.approx(0.1, rel=1e-4)
    assert figures["ratio"] == pytest.approx(9.8, rel=1e-4)


def test_ratio_with_doubled_low_range_charge(tmp_path):
    write_ratio(tmp_path, {"high": 1e12, "low": 2e11}, {"high": 33e-3, "low": 3.9e-3})
    assert transient.ratio(tmp_path)["ratio"] == pytest.approx(5.0, rel=1e-4)


def test_ratio_with_a_missing_run_fails(tmp_path):
    write_ratio(tmp_path, {"high": 1e12, "low": 1e11}, {"high": 33e-3, "low": 3.9e-3})
    (tmp_path / "ratio_low_neg.dat").unlink()
    with pytest.raises(InputError, match="ratio_low_neg.dat: file not found"):
        transient.ratio(tmp_path)
