# ------------------------------------------------------------------------------
# test_events.py: a made-up train of full-scale events, sitka.events
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from sitka import events

TAU_S = 30e-6
VREF_V = 1.35
STEP_V = 0.75


def train(period, tau=TAU_S, step=STEP_V, clip=None):
    # each event adds a 100 ns ramp of the step, and all decay with tau
    time = np.arange(0, 10e-6 + 7 * period + 212e-6, 50e-9)
    out = np.full_like(time, VREF_V)
    for index in range(events.EVENTS):
        since = time - (10e-6 + index * period)
        rising = (since > 0) & (since <= 100e-9)
        out[rising] += step * since[rising] / 100e-9
        falling = since > 100e-9
        out[falling] += step * np.exp(-(since[falling] - 100e-9) / tau)
    if clip is not None:
        out = np.minimum(out, clip)
    return time, out


def write(folder, period, time, out, low=0):
    (folder / "events.dat").write_text("".join(f" {t:.9e}  {v:.9e} \n" for t, v in zip(time, out)))
    (folder / "events_setup.txt").write_text(f"{period:g} {low}\n")


def test_a_slow_train_is_tolerated(tmp_path):
    write(tmp_path, 400e-6, *train(400e-6))
    figures = events.train(tmp_path)
    assert figures["rate_khz"] == pytest.approx(2.5)
    assert figures["held_min_pct"] == pytest.approx(100 * np.exp(-2e-6 / TAU_S), abs=0.3)
    assert figures["step_spread_pct"] < 0.5
    assert figures["tolerated"] == 1.0


def test_a_fast_train_leaves_a_residual(tmp_path):
    # at 50 us the pile-up shifts the baseline, which stays after the train
    write(tmp_path, 50e-6, *train(50e-6, tau=100e-6))
    figures = events.train(tmp_path)
    assert figures["baseline_shift_mv"] > 100
    assert figures["residual_pct"] > 1.0
    assert figures["tolerated"] == 0.0


def test_clipping_spreads_the_steps(tmp_path):
    write(tmp_path, 50e-6, *train(50e-6, clip=VREF_V + 0.8))
    figures = events.train(tmp_path)
    assert figures["step_spread_pct"] > 5
    assert figures["tolerated"] == 0.0


def test_the_sign_of_the_train_is_found(tmp_path):
    write(tmp_path, 400e-6, *train(400e-6, step=-STEP_V))
    figures = events.train(tmp_path)
    assert figures["tolerated"] == 1.0


def test_an_event_of_the_other_sign_fails(tmp_path):
    time, out = train(400e-6)
    second = (time > 410e-6) & (time < 420e-6)
    out[second] = VREF_V - 0.5
    write(tmp_path, 400e-6, time, out)
    with pytest.raises(events.InputError, match="against the train's sign"):
        events.train(tmp_path)


def test_a_short_run_fails(tmp_path):
    time, out = train(100e-6)
    keep = time < 10e-6 + 7 * 100e-6 + 100e-6
    write(tmp_path, 100e-6, time[keep], out[keep])
    with pytest.raises(events.InputError, match="before the recovery"):
        events.train(tmp_path)


def test_a_garbled_setup_fails(tmp_path):
    write(tmp_path, 100e-6, *train(100e-6))
    (tmp_path / "events_setup.txt").write_text("1e-4\n")
    with pytest.raises(events.InputError, match="period and the range"):
        events.train(tmp_path)
