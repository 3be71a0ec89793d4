# ------------------------------------------------------------------------------
# test_startup.py: settling after the supply ramp, sitka.transient startup
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from sitka import transient

REFERENCE_V = 1.38
RAMP_END_S = 10e-6
BAND_V = 0.0075


def settling(tau, start_error=0.6, stop=600e-6, reference=REFERENCE_V):
    # OUT starts start_error below the reference at the end of the ramp and
    # closes on it exponentially
    time = np.arange(0, stop + 0.25e-6, 0.5e-6)
    out = np.where(time < RAMP_END_S, 0.0,
                   reference - start_error * np.exp(-(time - RAMP_END_S) / tau))
    return time, out


NODE_LEVELS = {"vgate": 2.70, "bn": 1.00, "bp": 1.92, "ncas": 1.06, "pcas": 1.55,
               "ptail": 1.75, "nsink": 0.84, "gate0": 2.70}


def write(folder, range_name, time, out, reference=REFERENCE_V, nodes=None):
    # every node other than OUT sits at its level unless given
    nodes = nodes or {}
    columns = [time, out, np.broadcast_to(reference, time.shape)]
    for node in transient.STARTUP_NODES[1:]:
        columns.append(nodes.get(node, np.full_like(time, NODE_LEVELS[node])))
        columns.append(np.full_like(time, NODE_LEVELS[node]))
    lines = "".join(" " + "  ".join(f"{value:.8e}" for value in row) + " \n"
                    for row in zip(*columns))
    (folder / f"startup_{range_name}.dat").write_text(lines)


def expected_us(tau, start_error=0.6):
    return 1e6 * tau * math.log(start_error / BAND_V)


def run(tmp_path, capsys):
    status = transient.main(["startup", str(tmp_path)])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, captured.err


@pytest.mark.parametrize("tau_high, tau_low", [(20e-6, 40e-6), (40e-6, 20e-6)])
def test_known_settling_picks_the_slower_range(tmp_path, capsys, tau_high, tau_low):
    write(tmp_path, "high", *settling(tau_high))
    write(tmp_path, "low", *settling(tau_low))
    status, figures, error = run(tmp_path, capsys)
    assert status == 0, error
    assert figures["settle_high_us"] == pytest.approx(expected_us(tau_high), abs=0.5)
    assert figures["settle_low_us"] == pytest.approx(expected_us(tau_low), abs=0.5)
    assert figures["settle_us"] == pytest.approx(expected_us(40e-6), abs=0.5)


def test_a_run_that_never_leaves_the_band_settles_at_once(tmp_path, capsys):
    time, out = settling(20e-6)
    write(tmp_path, "high", time, np.full_like(time, REFERENCE_V + 0.001))
    write(tmp_path, "low", *settling(20e-6))
    status, figures, error = run(tmp_path, capsys)
    assert status == 0, error
    assert figures["settle_high_us"] == 0.0


def test_overshoot_counts_until_it_is_back_in_the_band(tmp_path, capsys):
    time, out = settling(20e-6)
    out = out.copy()
    out[(time > 300e-6) & (time < 320e-6)] = REFERENCE_V + 0.02
    write(tmp_path, "high", time, out)
    write(tmp_path, "low", *settling(20e-6))
    status, figures, error = run(tmp_path, capsys)
    assert status == 0, error
    assert 309 < figures["settle_high_us"] < 311


def test_unsettled_at_the_end_fails(tmp_path, capsys):
    write(tmp_path, "high", *settling(300e-6))
    write(tmp_path, "low", *settling(20e-6))
    status, figures, error = run(tmp_path, capsys)
    assert status != 0 and figures == {}
    assert "still" in error and "startup_high.dat" in error


def test_moving_reference_fails(tmp_path, capsys):
    time, out = settling(20e-6)
    write(tmp_path, "high", time, out, reference=REFERENCE_V + 1e-3 * time / time[-1])
    write(tmp_path, "low", *settling(20e-6))
    status, figures, error = run(tmp_path, capsys)
    assert status != 0 and "not constant" in error


def test_missing_range_fails(tmp_path, capsys):
    write(tmp_path, "high", *settling(20e-6))
    status, figures, error = run(tmp_path, capsys)
    assert status != 0 and "startup_low.dat" in error and "not found" in error


def test_truncated_file_fails(tmp_path, capsys):
    write(tmp_path, "high", *settling(20e-6))
    write(tmp_path, "low", *settling(20e-6))
    path = tmp_path / "startup_low.dat"
    path.write_text(path.read_text()[:-20])
    status, figures, error = run(tmp_path, capsys)
    assert status != 0 and "truncated" in error


def test_a_slow_bias_line_sets_the_figure(tmp_path, capsys):
    # ncas reaches 1 % of its level 200 us after the ramp, OUT earlier
    time, out = settling(20e-6)
    ncas = NODE_LEVELS["ncas"] * (1 - np.exp(-np.maximum(time - RAMP_END_S, 0) / (200e-6 / math.log(100))))
    write(tmp_path, "high", time, out, nodes={"ncas": ncas})
    write(tmp_path, "low", *settling(20e-6))
    status, figures, error = run(tmp_path, capsys)
    assert status == 0, error
    assert figures["settle_high_out_us"] == pytest.approx(expected_us(20e-6), abs=0.5)
    assert figures["settle_high_nodes_us"] == pytest.approx(200, abs=1)
    assert figures["settle_us"] == pytest.approx(200, abs=1)


def test_a_gate_left_off_its_level_fails(tmp_path, capsys):
    time, out = settling(20e-6)
    write(tmp_path, "high", time, out, nodes={"gate0": np.full_like(time, NODE_LEVELS["gate0"] - 0.05)})
    write(tmp_path, "low", *settling(20e-6))
    status, figures, error = run(tmp_path, capsys)
    assert status != 0 and "gate0" in error and "still" in error


def test_too_few_columns_fail(tmp_path, capsys):
    time, out = settling(20e-6)
    lines = "".join(f" {t:.8e}  {v:.8e}  {REFERENCE_V:.8e} \n" for t, v in zip(time, out))
    (tmp_path / "startup_high.dat").write_text(lines)
    write(tmp_path, "low", *settling(20e-6))
    status, figures, error = run(tmp_path, capsys)
    assert status != 0 and figures == {}
