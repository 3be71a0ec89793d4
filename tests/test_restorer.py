# ------------------------------------------------------------------------------
# test_restorer.py: made-up restorer currents, sitka.restorer
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from sitka import InputError, restorer

REST_A = 0.5e-12


def run(edge_a=5e-9, tail_a=20e-12, tau=30e-6):
    # rest current, a 100 ns pulse on the edge, then a tail that decays
    time = np.concatenate((np.linspace(0, 10e-6, 20, endpoint=False),
                           np.linspace(10e-6, 10.5e-6, 25, endpoint=False),
                           np.linspace(10.5e-6, 110e-6, 200)))
    current = np.full_like(time, REST_A)
    current[(time >= 10e-6) & (time < 10.1e-6)] += edge_a
    tail = time >= 10.5e-6
    current[tail] += tail_a * np.exp(-(time[tail] - 10.5e-6) / tau)
    return time, current


def write(folder, sign, time, current, count=None):
    lines = ["# time, restorer channel current, OUT"]
    lines += [f"{t:.9e} {i:.9e} 1.35" for t, i in zip(time, current)]
    (folder / f"restorer_{sign}.dat").write_text("\n".join(lines) + "\n")
    (folder / f"restorer_{sign}_count.txt").write_text(f"{count if count is not None else len(time)}\n")


def test_rest_peaks_and_charge(tmp_path):
    time, current = run()
    write(tmp_path, 1, time, current)
    write(tmp_path, -1, time, -current)
    figures = restorer.figures(tmp_path)
    assert figures["rest_falling_pa"] == pytest.approx(0.5)
    assert figures["edge_peak_falling_pa"] == pytest.approx(5000.5)
    assert figures["tail_peak_falling_pa"] == pytest.approx(20.5, rel=0.02)
    assert figures["rest_rising_pa"] == pytest.approx(-0.5)
    assert figures["tail_peak_rising_pa"] == pytest.approx(-20.5, rel=0.02)
    # 5 nA for 100 ns on the 20 ns grid, and 20 pA over 30 us
    expected = 5e-9 * 100e-9 + 20e-12 * 30e-6 * (1 - np.exp(-99.5e-6 / 30e-6))
    assert figures["charge_falling_fc"] == pytest.approx(1e15 * expected, rel=0.05)
    assert figures["charge_rising_fc"] == pytest.approx(-figures["charge_falling_fc"])


def test_a_failed_operating_point_is_an_error(tmp_path):
    time, current = run()
    write(tmp_path, 1, time, current, count=len(time) + 1)
    write(tmp_path, -1, time, current)
    with pytest.raises(InputError, match="operating points"):
        restorer.figures(tmp_path)


def test_a_run_that_misses_the_event_is_an_error(tmp_path):
    time, current = run()
    keep = time < 10e-6
    write(tmp_path, 1, time[keep], current[keep])
    write(tmp_path, -1, time, current)
    with pytest.raises(InputError, match="does not span"):
        restorer.figures(tmp_path)


def test_a_missing_file_is_an_error(tmp_path):
    with pytest.raises(InputError, match="not found"):
        restorer.figures(tmp_path)


def test_a_repeated_time_point_is_kept(tmp_path):
    time, current = run()
    index = int(np.searchsorted(time, 10e-6))
    time = np.insert(time, index, time[index])
    current = np.insert(current, index, current[index])
    write(tmp_path, 1, time, current)
    write(tmp_path, -1, time, current)
    figures = restorer.figures(tmp_path)
    assert figures["edge_peak_falling_pa"] == pytest.approx(5000.5)


def test_time_that_falls_is_an_error(tmp_path):
    time, current = run()
    time[30], time[31] = time[31], time[30]
    write(tmp_path, 1, time, current)
    write(tmp_path, -1, time, current)
    with pytest.raises(InputError, match="time falls"):
        restorer.figures(tmp_path)
