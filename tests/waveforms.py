# ------------------------------------------------------------------------------
# waveforms.py: made-up OUT waveforms for the pulse tests
# ------------------------------------------------------------------------------

import numpy as np

BASELINE_V = 1.35
RISE_S     = 100e-9
TAU_S      = 30e-6
GRID_S     = 100e-9


def response(step, charge_time, tau=TAU_S, baseline=BASELINE_V, start=0.0, stop=None):
    # A 100 ns ramp to the step, then an exponential decay back to the baseline.
    if stop is None:
        stop = charge_time + 210e-6
    time = np.round(np.arange(start, stop + GRID_S / 2, GRID_S) / GRID_S) * GRID_S
    time = time[time <= stop]

    since = time - charge_time
    out = np.full_like(time, baseline)
    rising = (since > 0) & (since <= RISE_S)
    out[rising] += step * since[rising] / RISE_S
    falling = since > RISE_S
    out[falling] += step * np.exp(-(since[falling] - RISE_S) / tau)
    return time, out


def text(time, out):
    # the layout of ngspice wrdata with wr_singlescale
    return "".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(time, out))


def held_pct(tau=TAU_S):
    return 100 * np.exp(-2e-6 / tau)


def residual_pct(step, tau=TAU_S):
    return 100 * abs(step) * np.exp(-(200e-6 - RISE_S) / tau) / 0.75
