"""Writes tests/cases/buf_duty_known.txt: a duty file in the form benches/buf_duty.sp leaves it, for known duties.

clk_p and clk_n are trapezoid clocks of 4 GHz (25 ps edges, 0 to 1.5 V, the rail a steady 1.5 V) crossing half
the rail high for 46.0 % (clk_p) and 52.5 % (clk_n) of each period, on an uneven time grid from 20 to 25 ns;
clk_n lags clk_p by half a period. Known answers: duty 46.0 and 52.5 %, the worse 46.0 %.
Run: python3 tests/cases/gen_duty_case.py   (generated file; this script is its source)
"""

from pathlib import Path

import numpy as np

T, EDGE, VCLK = 250e-12, 25e-12, 1.5
DUTY_P, DUTY_N = 0.460, 0.525


def clock(t, duty, delay):
    """Rises through VCLK/2 at delay + k T and falls through it at delay + (k + duty) T, with EDGE-long ramps."""
    phase = ((t - delay) / T) % 1.0
    half = EDGE / T / 2
    rise = np.clip((phase + half) / (2 * half), 0, 1)
    fall = np.clip((phase - duty + half) / (2 * half), 0, 1)
    wrap = np.clip((phase - 1 + half) / (2 * half), 0, 1)
    return VCLK * np.where(phase < (1 + duty) / 2, rise - fall, wrap)


if __name__ == "__main__":
    rng = np.random.default_rng(7)
    t = 20e-9 + np.cumsum(rng.uniform(1e-12, 3e-12, 2500))
    t = t[t <= 25e-9]
    rows = np.column_stack([t, clock(t, DUTY_P, 13e-12), clock(t, DUTY_N, 13e-12 + T / 2), np.full_like(t, VCLK)])
    np.savetxt(Path(__file__).resolve().parent / "buf_duty_known.txt", rows, fmt="%.9e",
               header="time v(clk_p) v(clk_n) v(vclk)", comments="")
