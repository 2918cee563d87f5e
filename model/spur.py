"""The reference spur from the code-update kick (the plan, Budgets: Reference spur).

Each reference cycle the code register changes at reference falling and the fine bank's switching kicks
the oscillator's phase by delta (measured on the oscillator bench: benches/osc_kick.sp, against an undisturbed
copy and beyond the step of frequency the new code makes). The loop takes the kick back over the cycle, so
the phase makes a sawtooth at the reference rate; its fundamental, of amplitude delta/pi, puts a pair of
sidebands at +-f_ref of

    spur = 20 log10(delta / (2 pi))  dBc            (delta = 0.015 rad, 0.6 ps at 4 GHz: -52 dBc).

The kick per update is the kick of one fine code times the mean size of the code's change per cycle in the
locked loop with the real logic: every update is counted as kicking the same way, an upper bound of the
part that repeats each cycle (up and down kicks that cancel would give less).
"""

import math

import numpy as np


def spur_dbc(delta_rad):
    """spur = 20 log10(delta / (2 pi)), dBc, for a kick of delta (rad) every reference cycle."""
    if not delta_rad > 0.0:
        raise ValueError(f"a kick of {delta_rad} rad has no spur")
    return 20.0 * math.log10(delta_rad / (2.0 * math.pi))


def kick_per_update_rad(kick_rad_per_code, fine_codes):
    """delta = |kick per code| x mean |fine[k] - fine[k-1]| over a locked run's code register updates."""
    fine = np.asarray(fine_codes, float)
    if fine.ndim != 1 or len(fine) < 2 or not np.all(np.isfinite(fine)):
        raise ValueError("a run of at least two fine codes is needed")
    return abs(kick_rad_per_code) * float(np.mean(np.abs(np.diff(fine))))
