# ------------------------------------------------------------------------------
# test_model.py: channel model, block readers and replay
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from sitka import InputError, blocks, grain, model, replay, transient

PICO = 1e-12


def ideal_channel():
    return model.Channel(model.Amplifier.ideal(), model.Element.open(), model.Buffer.ideal(), leakage_a=0)


def ramp(charge, start=1e-6, stop=3e-6, step=2e-9):
    time = np.arange(0, stop, step)
    return time, charge * np.clip((time - start) / 100e-9, 0, 1)


def linear_element(conductance):
    volts = np.linspace(-1, 1, 21)
    return model.Element.from_staircase(volts, conductance * volts)


def finite_amplifier(gain):
    output = np.linspace(-1, 1, 21)
    return model.Amplifier.from_sweep(output, -output / gain, 100e6)


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------


def test_ideal_channel_returns_the_charge_exactly():
    scope = model.Range("high", 1 * PICO, 6 * PICO, 1)
    time, charge = ramp(375e-15)
    response = ideal_channel().respond(scope, time, charge)
    assert -scope.feedback_f * (response.out - response.baseline) == pytest.approx(charge, abs=1e-20)


def test_ideal_channel_gain_is_one_over_feedback():
    scope = model.Range("high", 1 * PICO, 6 * PICO, 1)
    gain = blocks.model_gain(ideal_channel(), scope, 1.35, 375e-15)
    assert gain == pytest.approx(1.0, rel=1e-9)


def test_doubling_the_feedback_halves_the_gain():
    single = model.Range("high", 1 * PICO, 6 * PICO, 1)
    double = model.Range("high", 2 * PICO, 6 * PICO, 1)
    channel = ideal_channel()
    ratio = blocks.model_gain(channel, double, 1.35, 375e-15) / blocks.model_gain(channel, single, 1.35, 375e-15)
    assert ratio == pytest.approx(0.5, rel=1e-9)


def test_finite_gain_lowers_the_gain_by_total_over_loop_gain():
    scope = model.Range("high", 1 * PICO, 9 * PICO, 1)
    channel = model.Channel(finite_amplifier(1000), model.Element.open(), model.Buffer.ideal(), leakage_a=0)
    expected = 1 / (1 + 10 / 1000)
    assert -channel.charge_gain(scope) * PICO == pytest.approx(expected, rel=1e-6)
    assert blocks.model_gain(channel, scope, 1.35, 375e-15) == pytest.approx(expected, rel=1e-3)


def test_swapped_amplifier_sign_is_refused():
    output = np.linspace(-1, 1, 21)
    with pytest.raises(InputError, match="inverting"):
        model.Amplifier.from_sweep(output, output / 1000, 100e6)


def test_swapped_element_sign_is_refused():
    volts = np.linspace(-1, 1, 21)
    with pytest.raises(InputError, match="rise"):
        model.Element.from_staircase(volts, -1e-8 * volts)


def test_swapped_charge_mirrors_the_output():
    scope = model.Range("high", 1 * PICO, 6 * PICO, 1)
    channel = model.Channel(finite_amplifier(2000), linear_element(30e-9), model.Buffer.ideal(), leakage_a=0)
    time, charge = ramp(200e-15)
    positive = channel.respond(scope, time, charge)
    negative = channel.respond(scope, time, -charge)
    assert positive.out[-1] < 0
    assert negative.out == pytest.approx(-positive.out, abs=1e-9)


# ------------------------------------------------------------------------------
# Discharge
# ------------------------------------------------------------------------------


def test_linear_element_decays_with_feedback_over_conductance():
    scope = model.Range("high", 1 * PICO, 6 * PICO, 1)
    channel = model.Channel(model.Amplifier.ideal(), linear_element(1 / 30e6), model.Buffer.ideal(), leakage_a=0)
    assert channel.discharge_time_constant(scope) == pytest.approx(30e-6, rel=1e-6)

    time = np.arange(0, 60e-6, 10e-9)
    charge = 100e-15 * np.clip(time / 10e-9, 0, 1)
    response = channel.respond(scope, time, charge)
    at = np.searchsorted(time, 30e-6)
    assert response.out[at] / response.out[2] == pytest.approx(math.exp(-(time[at] - time[2]) / 30e-6), rel=2e-3)


def test_baseline_carries_the_leakage():
    scope = model.Range("low", 1 * PICO, 6 * PICO, 10)
    channel = model.Channel(model.Amplifier.ideal(), linear_element(1e-8), model.Buffer.ideal(), leakage_a=1e-9)
    # ten units of 10 nS carry 1 nA at 10 mV
    assert channel.baseline(scope) == pytest.approx(0.01, rel=1e-3)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------


def test_two_electrodes_split_series_and_parallel_noise():
    frequency = np.logspace(3, 7, 41)
    series = 4e-18 * (1 + 1e5 / frequency)
    parallel = np.full_like(frequency, 1e-27)
    omega = 2 * math.pi * frequency
    charge = [series * total**2 + parallel / omega**2 for total in (10 * PICO, 15 * PICO)]

    noise = model.Noise.from_two_electrodes(frequency, charge[0], charge[1], 10 * PICO, 15 * PICO)
    assert noise.series_v2 == pytest.approx(series, rel=1e-6)
    assert noise.parallel_a2 == pytest.approx(parallel, rel=1e-4)


def test_noise_sequence_has_the_integral_of_its_density():
    generator = np.random.default_rng(3)
    sequence = model.noise_sequence(lambda frequency: np.full_like(frequency, 2e-12), 10e-9, 2**16, generator)
    # 2e-12 V^2/Hz up to the 50 MHz Nyquist frequency
    assert np.var(sequence) == pytest.approx(2e-12 * 50e6, rel=0.03)


def test_noise_sequence_repeats_with_its_seed():
    first = model.noise_sequence(lambda f: 1e-12 / f, 10e-9, 1024, np.random.default_rng(5))
    second = model.noise_sequence(lambda f: 1e-12 / f, 10e-9, 1024, np.random.default_rng(5))
    assert np.array_equal(first, second)


# ------------------------------------------------------------------------------
# Block outputs
# ------------------------------------------------------------------------------


def write_open_loop(folder, up_text=None):
    (folder / "open_loop_op.dat").write_text(" 1.38 1.3511 1.38 1.38 1.3502\n")
    up = up_text or "".join(f" {x:.4f} {x:.4f} {-x / 2000 + 9e-4:.8e} {x:.4f}\n" for x in np.linspace(0, 0.9, 10))
    (folder / "open_loop_up.dat").write_text(up)
    down = "".join(f" {x:.4f} {x:.4f} {-x / 2000 + 9e-4:.8e} {x:.4f}\n" for x in np.linspace(0, -0.9, 10))
    (folder / "open_loop_down.dat").write_text(down)
    rows = []
    for frequency in np.logspace(1, 9, 81):
        gain = 2000 / (1 + 1j * frequency / 50e3)
        rows.append(f" {frequency:.6e} {gain.real:.6e} {gain.imag:.6e} -1 0\n")
    (folder / "open_loop_ac.dat").write_text("".join(rows))


def test_open_loop_reader_gives_gain_and_unity(tmp_path):
    write_open_loop(tmp_path)
    found = blocks.read_open_loop(tmp_path)
    assert found["dc_gain"] == pytest.approx(2000, rel=1e-3)
    assert found["unity_hz"] == pytest.approx(100e6, rel=0.02)
    assert found["in_op_v"] == pytest.approx(1.3511)


def test_missing_block_output_fails(tmp_path):
    write_open_loop(tmp_path)
    (tmp_path / "open_loop_down.dat").unlink()
    with pytest.raises(InputError, match="not found"):
        blocks.read_open_loop(tmp_path)


def test_garbled_block_output_fails(tmp_path):
    write_open_loop(tmp_path, up_text=" 0.0 0.0 9e-4 0.0\n 0.1 0.1 nine 0.1\n")
    with pytest.raises(InputError, match="not a number"):
        blocks.read_open_loop(tmp_path)


def test_truncated_block_output_fails(tmp_path):
    write_open_loop(tmp_path, up_text=" 0.0 0.0 9e-4 0.0\n 0.1 0.1 8.5e-4 0.1")
    with pytest.raises(InputError, match="truncated"):
        blocks.read_open_loop(tmp_path)


def test_missing_terms_file_fails(tmp_path):
    with pytest.raises(InputError, match="not found"):
        blocks.load_terms(tmp_path / "model_terms.json")


def test_ngspice_error_lines_are_caught():
    assert blocks.ERROR_LINE.search("doAnalyses: TRAN:  Timestep too small; time = 1e-6")
    assert blocks.ERROR_LINE.search("Error: no such vector vin_rel")
    assert not blocks.ERROR_LINE.search("Warning : Nodeset on non-existent node - xchan.x, ignored")


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(InputError, match="SIGNOFF_HEADER"):
        blocks.environment()


# ------------------------------------------------------------------------------
# Replay
# ------------------------------------------------------------------------------


def test_replay_of_an_ideal_channel_recovers_the_induced_charge():
    scope = model.Range("high", 1 * PICO, 6 * PICO, 1)
    plane = grain.WirePlane()
    crossing = replay.sized_crossing(plane, "high", 20e3, 5e-3)
    record = replay.record(ideal_channel(), scope, plane, crossing)
    assert record.peak_induced == pytest.approx(0.5 * transient.FULL_SCALE_CHARGE_C["high"], rel=1e-6)
    assert abs(replay.charge_error_pct(record, "high")) < 0.1


def test_replay_sees_the_discharge_of_a_slow_grain():
    scope = model.Range("high", 1 * PICO, 6 * PICO, 1)
    plane = grain.WirePlane()
    channel = model.Channel(model.Amplifier.ideal(), linear_element(1 / 30e6), model.Buffer.ideal(), leakage_a=0)
    slow = replay.record(channel, scope, plane, replay.sized_crossing(plane, "high", 5e3, 5e-3))
    fast = replay.record(channel, scope, plane, replay.sized_crossing(plane, "high", 100e3, 5e-3))
    assert replay.charge_error_pct(slow, "high") < 5 * replay.charge_error_pct(fast, "high") < 0


def test_recovered_charge_of_a_known_step():
    time = np.arange(0, 10e-6, 10e-9)
    out = np.where(time > 4e-6, -0.3, 0.0)
    assert replay.recovered(time, out, "high") == pytest.approx(300e-15, rel=1e-9)
    assert replay.recovered(time, -out / 10, "low") == pytest.approx(-300e-15, rel=1e-9)
