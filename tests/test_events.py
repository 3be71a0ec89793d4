# ------------------------------------------------------------------------------
# test_events.py: made-up trains of full-scale events, sitka.events
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from sitka import events

TAU_S = 30e-6
VREF_V = 1.35
VGATE_V = 2.9
STEP_V = 0.75
GRID_S = 250e-9


def count_for(period):
    return int(np.ceil(3 * events.RESTORER_TAU_S / period))


def train(period, count=None, tau=TAU_S, step=STEP_V, clip=None, gate_offset=0.0):
    # Each event adds a 100 ns ramp of the step, and all decay with tau. The
    # gate offset settles towards gate_offset with the restorer's time
    # constant from the first event on.
    count = count or count_for(period)
    time = np.arange(0, 10e-6 + (count - 1) * period + 212e-6, GRID_S)
    out = np.full_like(time, VREF_V)
    for index in range(count):
        since = time - (10e-6 + index * period)
        rising = (since > 0) & (since <= 100e-9)
        out[rising] += step * since[rising] / 100e-9
        falling = since > 100e-9
        out[falling] += step * np.exp(-(since[falling] - 100e-9) / tau)
    if clip is not None:
        out = np.minimum(out, clip)

    running = np.clip(time - 10e-6, 0, None)
    offset = gate_offset * (1 - np.exp(-running / events.RESTORER_TAU_S))
    fout = out
    gate = VGATE_V + events.GATE_FRACTION * (fout - VREF_V) + offset
    return time, np.column_stack((time, out, gate, np.full_like(time, VGATE_V), fout, np.full_like(time, VREF_V)))


def write(folder, period, table, count=None, low=0):
    count = count or count_for(period)
    (folder / "events.dat").write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in table))
    (folder / "events_setup.txt").write_text(f"{period:g} {low} {count}\n")


def test_a_slow_train_is_tolerated(tmp_path):
    time, table = train(400e-6)
    write(tmp_path, 400e-6, table)
    figures = events.train(tmp_path)
    assert figures["rate_khz"] == pytest.approx(2.5)
    assert figures["events"] == count_for(400e-6)
    assert figures["held_last_pct"] == pytest.approx(100 * np.exp(-2e-6 / TAU_S), abs=0.3)
    assert figures["held_min_pct"] == pytest.approx(100 * np.exp(-2e-6 / TAU_S), abs=0.3)
    assert figures["step_spread_pct"] < 0.5
    assert figures["gate_offset_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["tolerated"] == 1.0


def test_a_fast_train_leaves_a_residual(tmp_path):
    # at 50 us the pile-up shifts the baseline, which stays after the train
    time, table = train(50e-6, tau=100e-6)
    write(tmp_path, 50e-6, table)
    figures = events.train(tmp_path)
    assert figures["baseline_shift_mv"] > 100
    assert figures["residual_pct"] > 1.0
    assert figures["tolerated"] == 0.0


def test_clipping_spreads_the_steps(tmp_path):
    time, table = train(50e-6, clip=VREF_V + 0.8)
    write(tmp_path, 50e-6, table)
    figures = events.train(tmp_path)
    assert figures["step_spread_pct"] > 5
    assert figures["tolerated"] == 0.0


def test_the_sign_of_the_train_is_found(tmp_path):
    time, table = train(400e-6, step=-STEP_V)
    write(tmp_path, 400e-6, table)
    assert events.train(tmp_path)["tolerated"] == 1.0


@pytest.mark.parametrize("settled_mv", [12.0, -6.0])
def test_the_gate_offset_reached(tmp_path, settled_mv):
    # three restorer time constants leave exp(-3) of the settled offset to go
    period = 100e-6
    time, table = train(period, gate_offset=1e-3 * settled_mv)
    write(tmp_path, period, table)
    figures = events.train(tmp_path)
    last = (count_for(period) - 1) * period - 100e-9
    after = last + 100e-9 + 200e-6
    tau = events.RESTORER_TAU_S
    assert figures["gate_offset_mv"] == pytest.approx(settled_mv * (1 - np.exp(-after / tau)), rel=1e-3)
    drift = settled_mv * (np.exp(-(last - tau) / tau) - np.exp(-last / tau))
    assert figures["gate_drift_last_mv"] == pytest.approx(drift, rel=1e-3)


def test_an_event_of_the_other_sign_fails(tmp_path):
    time, table = train(400e-6)
    second = (time > 410e-6) & (time < 420e-6)
    table[second, 1] = VREF_V - 0.5
    write(tmp_path, 400e-6, table)
    with pytest.raises(events.InputError, match="against the train's sign"):
        events.train(tmp_path)


def test_a_train_shorter_than_three_restorer_time_constants_fails(tmp_path):
    time, table = train(100e-6, count=8)
    write(tmp_path, 100e-6, table, count=8)
    with pytest.raises(events.InputError, match="under three restorer time constants"):
        events.train(tmp_path)


def test_a_short_run_fails(tmp_path):
    period = 100e-6
    time, table = train(period)
    keep = time < 10e-6 + (count_for(period) - 1) * period + 100e-6
    write(tmp_path, period, table[keep])
    with pytest.raises(events.InputError, match="before the recovery"):
        events.train(tmp_path)


def test_a_missing_gate_column_fails(tmp_path):
    time, table = train(400e-6)
    write(tmp_path, 400e-6, table[:, :5])
    with pytest.raises(events.InputError, match="expected 6 columns"):
        events.train(tmp_path)


def test_a_garbled_setup_fails(tmp_path):
    time, table = train(100e-6)
    write(tmp_path, 100e-6, table)
    (tmp_path / "events_setup.txt").write_text("1e-4 0\n")
    with pytest.raises(events.InputError, match="period, the range and the event count"):
        events.train(tmp_path)


def test_a_missing_run_fails(tmp_path):
    (tmp_path / "events_setup.txt").write_text("1e-4 0 240\n")
    with pytest.raises(events.InputError, match="file not found"):
        events.train(tmp_path)
