"""Writes tests/cases/loop_*.txt: loop files in the form benches/reg_*_loop.sp leaves them, for known loops.

Each is the response of a linear two-port cut at one branch (benches/meas_stability.py's method), written from
its admittances, so the loop gain behind the file is known in closed form:
    i_x = y11 v_x + y12 v_y,   i_y = y21 v_x + y22 v_y   (currents into the two sides of the cut)
    run 1 (V_lb = 1 from y to x):  v_x = -(y12 + y22)/S,  v_y = (y11 + y21)/S,  S = y11 + y12 + y21 + y22
    run 2 (I_lb = 1 into x):       v = 1/S on both sides,  i(V_lb) = -(y21 + y22)/S
    loop gain  T = (y12 - y21)/(y11 + y22 + 2 y21),   1 + T = S/(y11 + y22 + 2 y21)
Loops (both with loading on both sides and a reverse path y21, so a one-sided estimate would be off):
- loop_two_pole.txt: T = A0/((1 + s/w1)(1 + s/w2)), f1 = 10 kHz, f2 = 100 MHz, A0 chosen so |T| = 1 at
  exactly 100 MHz: phase margin 180 - atan(1e4) - atan(1) = 45.00573 deg at 100.000 MHz.
- loop_three_crossings.txt: the same loop times a resonant bump (x 7 at 300 MHz, Q 3) that lifts |T| above 1
  again past the first crossing: crossings at 137, 250 and 306 MHz with margins 78.6, 60.8 and 12.5 deg, the
  least at the last; found by root-finding on the closed form (crossings()).
Run: python3 tests/cases/gen_loop_cases.py   (generated files; this script is their source)
"""

from pathlib import Path

import numpy as np
from scipy.optimize import brentq

HERE = Path(__file__).resolve().parent
F1, F2, FU = 1e4, 1e8, 1e8
A0 = np.sqrt((1 + (FU / F1) ** 2) * (1 + (FU / F2) ** 2))
F_BUMP, Q_BUMP, K_BUMP = 3e8, 3.0, 6.0
G_OUT, C_OUT, G_IN, C_IN, C_REV = 1e-3, 2e-13, 4e-4, 5e-14, 3e-15  # loading of both sides and a reverse path


def two_pole(f_hz):
    s = 2j * np.pi * np.asarray(f_hz, float)
    return A0 / ((1 + s / (2 * np.pi * F1)) * (1 + s / (2 * np.pi * F2)))


def bump(f_hz):
    """1 + K s w/Q / (s^2 + s w/Q + w^2): 1 far from F_BUMP, 1 + K at it."""
    s, w = 2j * np.pi * np.asarray(f_hz, float), 2 * np.pi * F_BUMP
    return 1 + K_BUMP * s * w / Q_BUMP / (s * s + s * w / Q_BUMP + w * w)


def admittances(f_hz, t):
    """y11, y12, y21, y22 of a two-port whose loop gain is t: y12 = t (y11 + y22 + 2 y21) + y21."""
    s = 2j * np.pi * np.asarray(f_hz, float)
    y11, y22, y21 = G_OUT + s * C_OUT, G_IN + s * C_IN, -s * C_REV
    return y11, t * (y11 + y22 + 2 * y21) + y21, y21, y22


def probes(f_hz, t):
    """(v_x, v_y) of run 1 and i(V_lb) of run 2 for the two-port with loop gain t."""
    y11, y12, y21, y22 = admittances(f_hz, t)
    s_sum = y11 + y12 + y21 + y22
    return -(y12 + y22) / s_sum, (y11 + y21) / s_sum, -(y21 + y22) / s_sum


def crossings(loop, lo=1e3, hi=1e10):
    """[(margin_deg, f_hz)] at every |T| = 1 of loop(f), by root-finding on a fine grid; phase unwrapped from lo."""
    grid = np.logspace(np.log10(lo), np.log10(hi), 200001)
    gain = np.abs(loop(grid)) - 1
    phase = np.degrees(np.unwrap(np.angle(loop(grid))))
    found = []
    for k in np.nonzero(np.sign(gain[:-1]) != np.sign(gain[1:]))[0]:
        f_u = brentq(lambda f: abs(loop(f)) - 1, grid[k], grid[k + 1], xtol=1e-6)
        turn = np.degrees(np.angle(loop(f_u) / loop(grid[k])))
        found.append((180 + phase[k] + turn, f_u))
    return found


def write(name, loop):
    f_hz = np.logspace(3, 10, 7 * 40 + 1)  # the benches' sweep: 1 kHz to 10 GHz, 40 points a decade
    v_x, v_y, i_lb = probes(f_hz, loop(f_hz))
    rows = np.column_stack([f_hz, v_x.real, v_x.imag, v_y.real, v_y.imag, i_lb.real, i_lb.imag])
    header = "frequency vx_re vx_im vy_re vy_im ilb_re ilb_im"
    np.savetxt(HERE / name, rows, fmt="%.10e", header=header, comments="")


def three_crossings(f_hz):
    return two_pole(f_hz) * bump(f_hz)


if __name__ == "__main__":
    write("loop_two_pole.txt", two_pole)
    write("loop_three_crossings.txt", three_crossings)
    print("two_pole", crossings(two_pole))
    print("three_crossings", crossings(three_crossings))
