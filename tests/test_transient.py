# ------------------------------------------------------------------------------
# test_transient.py: bench figures of sitka.transient from made-up waveforms
# ------------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys

import pytest

import waveforms
from conftest import PROJECT_ROOT
from sitka import transient

AFTER_RESET = 260e-6
FROM_OP     = 10e-6
EARLY       = 90e-6

# Made-up network of tests/cases/ratio_capacitance: feedback, shunt to AC
# ground and an amplifier gain of 2800, electrode 5 pF and 10 pF
CAPACITANCE_CASE = PROJECT_ROOT / "tests" / "cases" / "ratio_capacitance"
CASE_FEEDBACK_F  = {"high": 1.0e-12, "low": 9.95e-12}
CASE_SHUNT_F     = 11e-12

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


def write_capacitances(folder):
    for path in CAPACITANCE_CASE.iterdir():
        shutil.copy(path, folder / path.name)


def write_ratio(folder, gain_high=1e12, gain_low=1e11):
    write_cases(folder, transient.ratio_cases("high"), gain_high)
    write_cases(folder, transient.ratio_cases("low"), gain_low)
    write_capacitances(folder)


def ac_line(frequency, in_value, fout_value):
    return (f" {frequency:.10e}  {in_value.real:.10e}  {in_value.imag:.10e}"
            f"  {fout_value.real:.10e}  {fout_value.imag:.10e} \n")


def run_main(tmp_path, capsys, bench):
    status = transient.main([bench, str(tmp_path)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = None if value == "n/a" else float(value)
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
    write_ratio(tmp_path)
    status, figures, _ = run_main(tmp_path, capsys, "ratio")
    assert status == 0
    assert figures["gain_high"] == pytest.approx(1.0, rel=1e-6)
    assert figures["gain_low"] == pytest.approx(0.1, rel=1e-6)
    assert figures["ratio"] == pytest.approx(10.0, rel=1e-6)


def test_ratio_with_doubled_low_range_charge(tmp_path, capsys):
    write_ratio(tmp_path, gain_low=2e11)
    status, figures, _ = run_main(tmp_path, capsys, "ratio")
    assert status == 0
    assert figures["ratio"] == pytest.approx(5.0, rel=1e-6)


# ------------------------------------------------------------------------------
# Capacitances at 10 kHz
# ------------------------------------------------------------------------------


def test_capacitances_of_the_case_network(tmp_path, capsys):
    write_ratio(tmp_path)
    status, figures, _ = run_main(tmp_path, capsys, "ratio")
    assert status == 0
    high, low = CASE_FEEDBACK_F["high"], CASE_FEEDBACK_F["low"]
    total_high = high + CASE_SHUNT_F + 5e-12
    total_low = low + CASE_SHUNT_F + 5e-12
    assert figures["cf_high_pf"] == pytest.approx(high * 1e12, rel=1e-5)
    assert figures["cf_low_pf"] == pytest.approx(low * 1e12, rel=1e-5)
    assert figures["cap_ratio"] == pytest.approx(9.95, rel=1e-5)
    assert figures["c_in_high_pf"] == pytest.approx(total_high * 1e12, rel=1e-5)
    assert figures["c_in_low_pf"] == pytest.approx(total_low * 1e12, rel=1e-5)
    assert figures["noise_gain_high"] == pytest.approx(total_high / high, rel=1e-5)
    assert figures["noise_gain_low"] == pytest.approx(total_low / low, rel=1e-5)


@pytest.mark.parametrize("frequency", [1e3, 10e3, 1e6])
def test_capacitances_with_conductances_at_any_frequency(frequency):
    omega = 2 * math.pi * frequency
    feedback = 2e-9 + 1j * omega * 3.3e-12
    shunt = 5e-9 + 1j * omega * 7.7e-12
    ratios = [feedback / (feedback + shunt + 1j * omega * electrode) for electrode in (4e-12, 12e-12)]
    found, total = transient.input_capacitances(*ratios, 4e-12, 12e-12, frequency)
    assert found == pytest.approx(3.3e-12, rel=1e-9)
    assert total == pytest.approx(3.3e-12 + 7.7e-12 + 4e-12, rel=1e-9)


def test_electrode_that_changes_nothing_fails():
    with pytest.raises(transient.InputError, match="does not change"):
        transient.input_capacitances(0.05 + 0.01j, 0.05 + 0.01j, 5e-12, 10e-12, 10e3)


@pytest.mark.parametrize("name", [
    "ratio_op_high.txt", "ratio_op_low.txt",
    "ratio_ac_high_5p.dat", "ratio_ac_high_10p.dat", "ratio_ac_low_5p.dat", "ratio_ac_low_10p.dat",
])
def test_missing_capacitance_file_fails(tmp_path, capsys, name):
    write_ratio(tmp_path)
    (tmp_path / name).unlink()
    expect_failure(tmp_path, capsys, "ratio", f"{name}: file not found")


@pytest.mark.parametrize("mangle, message", [
    (lambda text: text.replace("e-04", "e-O4", 1),                     "not a number"),
    (lambda text: text.rstrip("\n"),                                   "truncated"),
    (lambda text: text + text,                                         "expected one frequency"),
    (lambda text: text.replace("1.0000000000e+04", "1.0000000000e+03"), "expected 10000 Hz"),
    (lambda text: " ".join(text.split()[:3]) + "\n",                   "expected 5 columns"),
    (lambda text: "",                                                  "empty"),
], ids=["garbled", "cut", "two_rows", "frequency", "three_columns", "empty"])
def test_damaged_capacitance_file_fails(tmp_path, capsys, mangle, message):
    write_ratio(tmp_path)
    path = tmp_path / "ratio_ac_low_10p.dat"
    path.write_text(mangle(path.read_text()))
    expect_failure(tmp_path, capsys, "ratio", message)


def test_still_fout_fails(tmp_path, capsys):
    write_ratio(tmp_path)
    (tmp_path / "ratio_ac_high_5p.dat").write_text(ac_line(10e3, 3.5e-4 + 0j, 0j))
    expect_failure(tmp_path, capsys, "ratio", "FOUT does not move")


def test_swapped_electrodes_fail(tmp_path, capsys):
    write_ratio(tmp_path)
    five, ten = tmp_path / "ratio_ac_high_5p.dat", tmp_path / "ratio_ac_high_10p.dat"
    five_text, ten_text = five.read_text(), ten.read_text()
    five.write_text(ten_text)
    ten.write_text(five_text)
    expect_failure(tmp_path, capsys, "ratio", "not a feedback capacitance")


@pytest.mark.parametrize("text, message", [
    ("v(in) = 1.35\nv(out) = 1.35\n",                      "no v(vref)"),
    ("v(in) = 1.35\nv(out) = nan\nv(vref) = 1.35\n",       "non-finite"),
    ("v(in) 1.35\n",                                        "expected 'name = number'"),
], ids=["no_vref", "nan", "garbled"])
def test_bad_operating_point_fails(tmp_path, capsys, text, message):
    write_ratio(tmp_path)
    (tmp_path / "ratio_op_low.txt").write_text(text)
    expect_failure(tmp_path, capsys, "ratio", message)


@pytest.mark.parametrize("text", [
    "v(in) = 1.45\nv(out) = 1.45\nv(vref) = 1.35\n",
    "v(in) = 1.35\nv(out) = 0.32\nv(vref) = 1.35\n",
], ids=["in_off", "out_off"])
def test_off_operating_point_leaves_capacitances_out(tmp_path, capsys, text):
    write_ratio(tmp_path)
    (tmp_path / "ratio_op_low.txt").write_text(text)
    status, figures, error = run_main(tmp_path, capsys, "ratio")
    assert status == 0
    assert figures["ratio"] is not None
    assert all(figures[name] is None for name in transient.CAPACITANCE_FIGURES)
    assert "operating point off" in error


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
