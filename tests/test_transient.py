# ------------------------------------------------------------------------------
# test_transient.py: bench figures of sitka.transient from made-up waveforms
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

import waveforms
from conftest import PROJECT_ROOT
from sitka import transient

AFTER_RESET = 260e-6
FROM_OP     = 10e-6
EARLY       = 90e-6

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def write_response(folder, name, step, charge_time, **options):
    time, out = waveforms.response(step, charge_time, **options)
    (folder / name).write_text(waveforms.text(time, out))


def write_cases(folder, cases, gain_v_per_c, tau=None):
    # tau maps a case name to its own time constant
    tau = tau or {}
    for case in cases:
        write_response(folder, case.file, -case.charge * gain_v_per_c, case.time,
                       tau=tau.get(case.name, waveforms.TAU_S))


def write_full_scale(folder, cases, tau=None):
    # every case steps by FS, whatever its range
    tau = tau or {}
    for case in cases:
        step = -0.75 if case.charge > 0 else 0.75
        write_response(folder, case.file, step, case.time, tau=tau.get(case.name, waveforms.TAU_S))


def run_main(tmp_path, capsys, bench):
    status = transient.main([bench, str(tmp_path)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def expect_failure(tmp_path, capsys, bench, message):
    status, figures, error = run_main(tmp_path, capsys, bench)
    assert status != 0
    assert figures == {}
    assert message in error


# ------------------------------------------------------------------------------
# Case tables
# ------------------------------------------------------------------------------


def test_case_charges_and_times():
    assert [(case.file, case.charge, case.time) for case in transient.gain_cases()] == [
        ("gain_pos.dat", 375e-15, AFTER_RESET),
        ("gain_neg.dat", -375e-15, AFTER_RESET),
    ]
    assert [case.charge for case in transient.ratio_cases("low")] == [3.75e-12, -3.75e-12]
    assert {case.time for case in transient.ratio_cases("high")} == {EARLY}
    assert {case.time for case in transient.inl_cases("low")} == {FROM_OP}

    hold = {case.file: case for case in transient.hold_cases()}
    assert len(hold) == 16
    assert {case.time for case in hold.values()} == {FROM_OP}
    assert hold["hold_op_high_0.1_leakout.dat"].charge == pytest.approx(75e-15)
    assert hold["hold_op_low_-1_leakin.dat"].charge == pytest.approx(-7.5e-12)
    assert hold["hold_op_low_-1_leakin.dat"].name == "low_full_neg_leakin_resetlow"
    assert hold["hold_op_high_1_leakout.dat"].name == "high_full_pos_resetlow"

    recovery = {case.file: case for case in transient.recovery_cases()}
    assert len(recovery) == 10
    assert recovery["recovery_reset_high_-1_leakout.dat"].name == "high_neg"
    assert recovery["recovery_reset_high_-1_leakout.dat"].time == AFTER_RESET
    assert recovery["recovery_reset_low_-1_leakout.dat"].charge == pytest.approx(-7.5e-12)
    assert sum(case.time == AFTER_RESET for case in recovery.values()) == 2
    assert recovery["recovery_op_low_1_leakout.dat"].time == FROM_OP


def test_calibration_expects_nominal_gain():
    steps = {pulse.name: pulse.expected_step for pulse in transient.FUNCTION_PULSES}
    assert steps["high_neg"] == pytest.approx(-0.3, rel=1e-12)
    assert steps["high_pos"] == pytest.approx(0.3, rel=1e-12)
    assert steps["low_neg"] == pytest.approx(-0.065, rel=1e-12)
    assert steps["low_pos"] == pytest.approx(0.065, rel=1e-12)


# ------------------------------------------------------------------------------
# Gain and ratio
# ------------------------------------------------------------------------------


def test_gain_of_known_steps(tmp_path, capsys):
    write_response(tmp_path, "gain_pos.dat", -0.375, AFTER_RESET)
    write_response(tmp_path, "gain_neg.dat", 0.375, AFTER_RESET)
    status, figures, _ = run_main(tmp_path, capsys, "gain")
    assert status == 0
    assert figures["gain_high"] == pytest.approx(1.0, rel=1e-6)
    assert figures["peak_pos_v"] == pytest.approx(0.975, rel=1e-6)
    assert figures["peak_neg_v"] == pytest.approx(1.725, rel=1e-6)


def test_gain_of_doubled_charge(tmp_path, capsys):
    write_response(tmp_path, "gain_pos.dat", -0.75, AFTER_RESET)
    write_response(tmp_path, "gain_neg.dat", 0.75, AFTER_RESET)
    status, figures, _ = run_main(tmp_path, capsys, "gain")
    assert status == 0
    assert figures["gain_high"] == pytest.approx(2.0, rel=1e-6)


def test_gain_of_swapped_sign_fails(tmp_path, capsys):
    write_response(tmp_path, "gain_pos.dat", 0.375, AFTER_RESET)
    write_response(tmp_path, "gain_neg.dat", -0.375, AFTER_RESET)
    expect_failure(tmp_path, capsys, "gain", "inverting")


def test_ratio_of_known_steps(tmp_path, capsys):
    write_cases(tmp_path, transient.ratio_cases("high"), 1e12)
    write_cases(tmp_path, transient.ratio_cases("low"), 1e11)
    status, figures, _ = run_main(tmp_path, capsys, "ratio")
    assert status == 0
    assert figures["gain_high"] == pytest.approx(1.0, rel=1e-6)
    assert figures["gain_low"] == pytest.approx(0.1, rel=1e-6)
    assert figures["ratio"] == pytest.approx(10.0, rel=1e-6)


def test_ratio_with_doubled_low_range_charge(tmp_path, capsys):
    write_cases(tmp_path, transient.ratio_cases("high"), 1e12)
    write_cases(tmp_path, transient.ratio_cases("low"), 2e11)
    status, figures, _ = run_main(tmp_path, capsys, "ratio")
    assert status == 0
    assert figures["ratio"] == pytest.approx(5.0, rel=1e-6)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------


def test_linear_steps_give_zero_inl(tmp_path, capsys):
    write_cases(tmp_path, transient.inl_cases("high"), 1e12)
    write_cases(tmp_path, transient.inl_cases("low"), 1e11)
    status, figures, _ = run_main(tmp_path, capsys, "inl")
    assert status == 0
    assert figures["inl_high_pct"] == pytest.approx(0, abs=1e-4)
    assert figures["inl_low_pct"] == pytest.approx(0, abs=1e-4)
    assert figures["gain_fit_high_mv_per_fc"] == pytest.approx(1.0, rel=1e-5)


def test_one_bent_point_sets_the_inl(tmp_path, capsys):
    write_cases(tmp_path, transient.inl_cases("high"), 1e12)
    write_cases(tmp_path, transient.inl_cases("low"), 1e11)
    write_response(tmp_path, "inl_low_1.dat", -0.75 * 1.02, FROM_OP)
    status, figures, _ = run_main(tmp_path, capsys, "inl")
    assert status == 0
    # 15 mV off at +FS, least-squares leverage of that point over the eleven
    assert figures["inl_low_pct"] == pytest.approx(100 * 0.015 * (1 - 1 / 11 - 1 / 3.755) / 0.75, rel=1e-4)
    assert figures["inl_high_pct"] == pytest.approx(0, abs=1e-4)


def test_missing_inl_point_fails(tmp_path, capsys):
    write_cases(tmp_path, transient.inl_cases("high"), 1e12)
    write_cases(tmp_path, transient.inl_cases("low"), 1e11)
    (tmp_path / "inl_high_-0.75.dat").unlink()
    expect_failure(tmp_path, capsys, "inl", "inl_high_-0.75.dat: file not found")


# ------------------------------------------------------------------------------
# Hold and recovery
# ------------------------------------------------------------------------------


def test_hold_of_one_time_constant(tmp_path, capsys):
    write_cases(tmp_path, transient.hold_cases(), 1e12)
    status, figures, _ = run_main(tmp_path, capsys, "hold")
    assert status == 0
    assert len(figures) == 17
    assert figures["held_pct"] == pytest.approx(waveforms.held_pct(), rel=1e-6)
    assert figures["held_low_small_neg_leakin_resetlow_pct"] == pytest.approx(waveforms.held_pct(), rel=1e-6)


@pytest.mark.parametrize("fast, faster", [
    ("high_small_pos_resetlow", "low_full_neg_leakin_resetlow"),
    ("low_full_neg_leakin_resetlow", "high_small_pos_resetlow"),
])
def test_hold_picks_the_lowest_in_both_orders(tmp_path, capsys, fast, faster):
    write_cases(tmp_path, transient.hold_cases(), 1e12, tau={fast: 25e-6, faster: 20e-6})
    status, figures, _ = run_main(tmp_path, capsys, "hold")
    assert status == 0
    assert figures[f"held_{fast}_pct"] == pytest.approx(waveforms.held_pct(25e-6), rel=1e-6)
    assert figures["held_pct"] == pytest.approx(waveforms.held_pct(20e-6), rel=1e-6)
    assert figures["held_pct"] == pytest.approx(90.4837, rel=1e-5)


@pytest.mark.parametrize("slow, slower", [
    ("high_neg", "low_neg_leakin_resetlow"),
    ("low_neg_leakin_resetlow", "high_neg"),
])
def test_recovery_picks_the_highest_in_both_orders(tmp_path, capsys, slow, slower):
    write_full_scale(tmp_path, transient.recovery_cases(), tau={slow: 35e-6, slower: 40e-6})
    status, figures, _ = run_main(tmp_path, capsys, "recovery")
    assert status == 0
    assert len(figures) == 11
    assert figures[f"residual_{slow}_pct"] == pytest.approx(waveforms.residual_pct(0.75, 35e-6), rel=1e-3)
    assert figures["residual_pct"] == pytest.approx(waveforms.residual_pct(0.75, 40e-6), rel=1e-3)


def test_recovery_with_one_sign_swapped_fails(tmp_path, capsys):
    write_full_scale(tmp_path, transient.recovery_cases())
    write_response(tmp_path, "recovery_reset_low_-1_leakout.dat", -0.75, AFTER_RESET)
    expect_failure(tmp_path, capsys, "recovery", "recovery_reset_low_-1_leakout.dat: a charge of -7.5e-12 C")


def test_resetlow_run_without_baseline_fails(tmp_path, capsys):
    write_cases(tmp_path, transient.hold_cases(), 1e12)
    write_response(tmp_path, "hold_op_low_-0.1_leakin.dat", 0.075, FROM_OP, start=9.95e-6)
    expect_failure(tmp_path, capsys, "hold", "after the baseline time")


def test_truncated_recovery_run_fails(tmp_path, capsys):
    write_full_scale(tmp_path, transient.recovery_cases())
    write_response(tmp_path, "recovery_op_high_-1_leakout.dat", 0.75, FROM_OP, stop=FROM_OP + 199e-6)
    expect_failure(tmp_path, capsys, "recovery", "before the recovery time")


@pytest.mark.parametrize("worse, better", [("to_low", "to_high"), ("to_high", "to_low")])
def test_range_change_picks_the_highest_in_both_orders(tmp_path, capsys, worse, better):
    steps = {"to_low": -0.75, "to_high": -0.75}
    taus = {worse: 45e-6, better: 30e-6}
    for name, step in steps.items():
        write_response(tmp_path, f"range_{name}.dat", step, 381e-6, tau=taus[name])
    status, figures, _ = run_main(tmp_path, capsys, "range")
    assert status == 0
    assert figures["residual_pct"] == pytest.approx(waveforms.residual_pct(0.75, 45e-6), rel=1e-3)
    assert figures[f"residual_{better}_pct"] == pytest.approx(waveforms.residual_pct(0.75, 30e-6), rel=1e-3)


# ------------------------------------------------------------------------------
# Function
# ------------------------------------------------------------------------------


def function_waveform(tmp_path, steps):
    # One run holding the five test pulses, each 2 us long. A slow decay keeps
    # each pulse's tail out of the next one's step.
    time, out = waveforms.response(0.0, 0.0, start=0.0, stop=870e-6)
    for pulse in transient.FUNCTION_PULSES:
        _, rise = waveforms.response(steps[pulse.name], pulse.time, tau=1.0, baseline=0.0, stop=870e-6)
        _, fall = waveforms.response(-steps[pulse.name], pulse.time + 2e-6, tau=1.0, baseline=0.0, stop=870e-6)
        out = out + rise + fall
    (tmp_path / "function.dat").write_text(waveforms.text(time, out))


NOMINAL_STEPS = {"high_neg": -0.3, "high_pos": 0.3, "low_neg": -0.065, "low_pos": 0.065, "high_again": -0.3}


def test_function_on_the_datasheet(tmp_path, capsys):
    function_waveform(tmp_path, NOMINAL_STEPS)
    status, figures, _ = run_main(tmp_path, capsys, "function")
    assert status == 0
    assert figures["error_pct"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("worse, better", [("high_neg", "low_pos"), ("low_pos", "high_neg")])
def test_function_picks_the_highest_in_both_orders(tmp_path, capsys, worse, better):
    steps = dict(NOMINAL_STEPS)
    steps[worse] *= 1.04
    steps[better] *= 0.98
    function_waveform(tmp_path, steps)
    status, figures, _ = run_main(tmp_path, capsys, "function")
    assert status == 0
    assert figures[f"step_error_{better}_pct"] == pytest.approx(2.0, rel=1e-3)
    assert figures["error_pct"] == pytest.approx(4.0, rel=1e-3)


def test_function_with_swapped_calibration_fails(tmp_path, capsys):
    steps = dict(NOMINAL_STEPS, low_neg=0.065)
    function_waveform(tmp_path, steps)
    expect_failure(tmp_path, capsys, "function", "inverting")


# ------------------------------------------------------------------------------
# Damaged inputs and the command line
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("bench", sorted(transient.BENCHES))
def test_empty_folder_fails(tmp_path, capsys, bench):
    expect_failure(tmp_path, capsys, bench, "file not found")


@pytest.mark.parametrize("mangle, message", [
    (lambda text: text[:-30],                              "truncated"),
    (lambda text: text.replace("e-04", "e-O4", 1),         "not a number"),
    (lambda text: text + " 3.0e-04\n",                     "expected 2 columns"),
    (lambda text: "".join(text.splitlines(True)[:2605]),   "before the peak window end time"),
], ids=["cut_mid_line", "garbled", "one_column", "short"])
def test_damaged_gain_file_fails(tmp_path, capsys, mangle, message):
    write_response(tmp_path, "gain_pos.dat", -0.375, AFTER_RESET)
    write_response(tmp_path, "gain_neg.dat", 0.375, AFTER_RESET)
    path = tmp_path / "gain_neg.dat"
    path.write_text(mangle(path.read_text()))
    status, figures, error = run_main(tmp_path, capsys, "gain")
    assert status != 0
    assert figures == {}
    assert "gain_neg.dat" in error
    assert message in error


def test_module_reads_signoff_dir(tmp_path):
    write_response(tmp_path, "gain_pos.dat", -0.375, AFTER_RESET)
    write_response(tmp_path, "gain_neg.dat", 0.375, AFTER_RESET)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "sitka.transient", "gain"],
        cwd=PROJECT_ROOT, env=environment, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_high"]) == pytest.approx(1.0, rel=1e-6)


def test_module_fails_without_signoff_dir():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "-m", "sitka.transient", "hold"],
        cwd=PROJECT_ROOT, env=environment, capture_output=True, text=True, check=False,
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr
