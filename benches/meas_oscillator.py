"""The oscillator's figures at the corner: tuning rows, start-up gain, swing, pushing, current, K_DCO.

Method (the figures come from transistor simulation of hc_dco at the corner; nothing is assumed):
- Anchors: free-running transients of the whole level (benches/osc_free.sp), each from the DC point
  of its codes with a kick: bands 0, 21, 42 and 63, each at fine 0 and then 127 (one transient a band,
  the fine code stepped inside it), and (42, 64) as a mid-code check. Bands are never stepped inside
  a run (an opened unit's bias settles through 300 kohm, ~8 ns).
- Tuning law: the tank is one coil across a sum of identical unit capacitances, so
      1/f^2 = (2 pi)^2 L (C_0 - b dC_band - n dC_fine)
  is linear in the band code b and the fine code n, to first order. The swing grows from band 0 to 63
  (3.2 to 3.6 V differential at tt), which moves the pair's and the fine cells' large-signal
  capacitance a little, so the fit is 1/f^2 = p0 + p1 b + p2 n + p3 b n + p4 b^2 over nine anchors
  (four degrees of freedom left); its largest residual is printed (tune_fit_ppm). A wrong unit count
  in any bit would show as a residual between the bands below and above it. The units of different
  bits are not quite identical in the circuit (each bit's switch gates share one driver), so the law
  carries a small bit-pattern error (80-270 ppm at bands 21 and 42 over the corners); the smooth law cannot show a
  carry's differential error, so the major carry 31 -> 32 is measured directly and not fitted: band 31
  at fine 0 and 127, band 32 at fine 0. band_overlap_pct is the least of the law's overlaps and this
  measured one; the law's error at these three check points is printed (tune_check_ppm).
- Fine step precision: one fine step is ~75 ppm, about a single period's interpolation noise, so it is
  never taken from a difference of two free-running frequencies. It is the fitted slope, i.e. the
  127-step fine range of a band (30-45 MHz) measured over 8-cycle windows (each to ~50 ppm; a window's
  two halves agree to drift_ppm), divided by 127: ~1 % of a step.
- Numerical accuracy: trap at 50 steps a cycle reads an LC frequency low by ~(w h)^2/12 ~ 0.1 %
  (measured at tt: 770 ppm below a 2.5 ps run). Figures are reported as simulated, not corrected;
  ratios (steps, overlap) are unaffected to first order.
- Start-up loop gain: benches/osc_startup.sp, small-signal at the DC point (no kick), at band 0 (all
  units closed, lowest frequency: the most loss) and band 63; the least is reported.
- Pushing: the (42, 64) anchor again at vreg + 30 mV, from its own DC point (fully settled bias).
"""

import datetime
import json
import os
import sys

import numpy as np

from benches import deck

N_BAND = 64
N_FINE = 127
V_REG = 0.8  # the regulator's set point (the plan, Blocks: hc_ldo)
V_CLK = 1.50  # the clock rail: hc_ldo_clk holds 1.50 V at 8 mA (its header)
DV_PUSH = 0.03  # vreg step for pushing, V
F_MIN_HZ = 3.2e9  # lowest frequency a measurement window is sized for
N_CYC = 8  # cycles a window
T_W1 = 1.0e-9  # swing settled after the kick (within 500 ppm by 0.9 ns at tt; drift_ppm shows the rest)
T_SETTLE = 0.8e-9  # after a fine-code step (2 cycles measured at tt)
ANCHORS = [(0, 0, 127), (21, 0, 127), (42, 0, 127), (63, 0, 127), (42, 64, None)]  # (band, fine, fine after the step)
B_PUSH, N_PUSH = 42, 64  # pushing: the (42, 64) anchor again at vreg + DV_PUSH
CARRY = [(31, 0, 127), (32, 0, None)]  # the major carry, measured and not fitted
F_LOCK_HZ = 4.0e9


def _window_s():
    return (N_CYC + 1.5) / F_MIN_HZ


def free_run(band, fine_a, fine_b=None, vreg=None, name=None, tmax_ps=5, options=""):
    """One free-running transient of hc_dco: {f1_hz, swing1_vpp, i_core1_ma, ..., f2_hz} (f2 after a fine step).

    options: more .option settings for this run (the loop bench runs hc_dco at its own deck's numerics).
    """
    t_step = T_W1 + _window_s()
    params = dict(band=band, fine_a=fine_a, fine_b=fine_a if fine_b is None else fine_b,
                  v_reg=V_REG if vreg is None else vreg, v_clk=V_CLK, n_cyc=N_CYC, tmax_ps=tmax_ps,
                  t_w1=f"{T_W1:.4g}", t_step=f"{t_step:.4g}", t_settle=f"{T_SETTLE:.4g}",
                  t_end=f"{t_step if fine_b is None else t_step + T_SETTLE + _window_s():.4g}")
    values, _ = deck.run("benches/osc_free.sp", name=name or f"osc_free_b{band}", params=params,
                         extra=f".option {options}\n" if options else "")
    need = ["f1_hz", "swing1_vpp", "i_core1_ma"] + ([] if fine_b is None else ["f2_hz"])
    missing = [key for key in need if key not in values]
    if missing:
        raise deck.DeckError(f"benches/osc_free.sp printed no {missing}")
    return values


def frequency_hz(band, fine, vreg=None):
    """Free-running frequency of hc_dco at (band, fine) and vreg (default 0.8 V): one short transient."""
    return free_run(band, fine, vreg=vreg, name=f"osc_freq_b{band}_f{fine}")["f1_hz"]


def anchors(codes=ANCHORS):
    """[(band, fine, f_hz, swing_vpp, i_core_ma, drift_ppm)] from one transient a band."""
    rows = []
    for band, fine_a, fine_b in codes:
        run = free_run(band, fine_a, fine_b, name=f"osc_anchor_b{band}_f{fine_a}")
        rows.append((band, fine_a, run["f1_hz"], run["swing1_vpp"], run["i_core1_ma"], run["drift1_ppm"]))
        if fine_b is not None:
            rows.append((band, fine_b, run["f2_hz"], run["swing2_vpp"], None, run["drift2_ppm"]))
    return rows


def fit_tuning(rows):
    """Least-squares p of 1/f^2 = p0 + p1 b + p2 n + p3 b n + p4 b^2 over the anchors; and the largest residual in ppm of f."""
    b = np.array([row[0] for row in rows], float)
    n = np.array([row[1] for row in rows], float)
    f = np.array([row[2] for row in rows], float)
    basis = np.column_stack([np.ones_like(b), b, n, b * n, b * b])
    x = 1.0 / f ** 2
    p, *_ = np.linalg.lstsq(basis, x, rcond=None)
    f_fit = 1.0 / np.sqrt(basis @ p)
    return p, float(np.max(np.abs(f_fit / f - 1.0)) * 1e6)


def f_hz(p, band, fine):
    """Tuning law: f = 1 / sqrt(p0 + p1 b + p2 n + p3 b n + p4 b^2)."""
    band, fine = np.asarray(band, float), np.asarray(fine, float)
    return 1.0 / np.sqrt(p[0] + p[1] * band + p[2] * fine + p[3] * band * fine + p[4] * band * band)


def tuning_table(p):
    """f[b, n] in Hz for every band and fine code."""
    bands, fines = np.meshgrid(np.arange(N_BAND), np.arange(N_FINE + 1), indexing="ij")
    return f_hz(p, bands, fines)


def band_overlap_pct(table):
    """overlap(b) = (f(b,127) - f(b+1,0)) / (f(b,127) - f(b,0)) x 100, for each adjacent pair."""
    return (table[:-1, -1] - table[1:, 0]) / (table[:-1, -1] - table[:-1, 0]) * 100.0


def fine_steps_khz(table, band):
    """Fine steps of one band at its bottom (0->1), middle (63->64) and top (126->127) codes, kHz."""
    row = table[band]
    return [(row[k + 1] - row[k]) / 1e3 for k in (0, N_FINE // 2, N_FINE - 1)]


def k_dco_hz(p, band, fine):
    """K_DCO: the fine step at (band, fine), Hz a code: f(b, n+1) - f(b, n), from the tuning law."""
    return float(f_hz(p, band, fine + 1) - f_hz(p, band, fine))


def nearest_codes(table, f_target_hz, margin=32):
    """(band, fine) nearest f_target with the fine code within [margin, 127 - margin] (well inside its range)."""
    inside = table[:, margin:N_FINE + 1 - margin]
    band, k = np.unravel_index(np.argmin(np.abs(inside - f_target_hz)), inside.shape)
    return int(band), int(k + margin)


def lock_codes(f_hz_target=F_LOCK_HZ, iterations=2):
    """(band, fine, k_dco_hz): the codes whose free-running frequency is nearest f_hz_target, fine well inside.

    A search by count: the anchors and the tuning law give a first (band, fine); then at most
    `iterations` transients, each stepping the fine code by +-16 around the guess, measure the local
    K_DCO and move the fine code by round((f_target - f) / K_DCO). k_dco_hz is the last measured slope.
    """
    p, _ = fit_tuning(anchors())
    band, fine = nearest_codes(tuning_table(p), f_hz_target)
    k_hz = k_dco_hz(p, band, fine)
    for _ in range(iterations):
        lo, hi = max(fine - 16, 0), min(fine + 16, N_FINE)
        run = free_run(band, lo, hi, name=f"osc_lock_b{band}_f{fine}")
        k_hz = (run["f2_hz"] - run["f1_hz"]) / (hi - lo)
        f_at = run["f1_hz"] + k_hz * (fine - lo)
        move = int(round((f_hz_target - f_at) / k_hz))
        if move == 0:
            break
        fine = int(np.clip(fine + move, 16, N_FINE - 16))
    return band, fine, k_hz


def startup(band, fine=0):
    values, _ = deck.run("benches/osc_startup.sp", name=f"osc_startup_b{band}", params=dict(band=band, fine=fine, v_reg=V_REG, v_clk=V_CLK))
    return values


def measure():
    rows = anchors()
    p, fit_ppm = fit_tuning(rows)
    table = tuning_table(p)
    carry_rows = anchors(CARRY)
    carry = {(row[0], row[1]): row[2] for row in carry_rows}
    carry_pct = (carry[(31, 127)] - carry[(32, 0)]) / (carry[(31, 127)] - carry[(31, 0)]) * 100.0
    check_ppm = max(abs(float(f_hz(p, b, n)) / f - 1.0) * 1e6 for (b, n), f in carry.items())
    overlap = np.append(band_overlap_pct(table), carry_pct)
    in_range = [b for b in range(N_BAND) if table[b, 0] <= 4.10e9 and table[b, -1] >= 3.90e9]
    if not in_range:
        raise deck.DeckError("no band reaches 3.90-4.10 GHz: fine_step undefined")
    steps_by_band = [fine_steps_khz(table, b) for b in range(N_BAND)]  # bottom, middle, top code of each band
    steps = [max(steps_by_band[b]) for b in in_range]
    band_l, fine_l = nearest_codes(table, F_LOCK_HZ)
    freq = {(row[0], row[1]): row for row in rows}
    push = free_run(B_PUSH, N_PUSH, vreg=V_REG + DV_PUSH, name="osc_push")
    start = [startup(0), startup(63)]
    tank, _ = deck.run("benches/osc_tank.sp", name="osc_tank")
    figures = {
        "f_low_ghz": float(table.min()) / 1e9,
        "f_high_ghz": float(table.max()) / 1e9,
        "band_overlap_pct": float(overlap.min()),
        "fine_step_khz": float(max(steps)),
        "fine_step_bottom_khz": float(max(steps_by_band[b][0] for b in in_range)),
        "fine_step_middle_khz": float(max(steps_by_band[b][1] for b in in_range)),
        "fine_step_top_khz": float(max(steps_by_band[b][2] for b in in_range)),
        "coarse_step_mhz": float(np.max(table[1:, 0] - table[:-1, 0])) / 1e6,
        "fine_range_mhz": float(np.min(table[:, -1] - table[:, 0])) / 1e6,
        "k_dco_khz": k_dco_hz(p, band_l, fine_l) / 1e3,
        "lock_band": band_l,
        "lock_fine": fine_l,
        "startup_gain": float(min(s["startup_gain"] for s in start)),
        "amp_vpp_diff": float(min(row[3] for row in rows)),
        "i_core_ma": float(freq[(B_PUSH, N_PUSH)][4]),
        "pushing_mhz_per_v": (push["f1_hz"] - freq[(B_PUSH, N_PUSH)][2]) / DV_PUSH / 1e6,
        "band_overlap_carry_pct": float(carry_pct),
        "tune_fit_ppm": fit_ppm,
        "tune_check_ppm": check_ppm,
        "tune_drift_ppm": float(max(row[5] for row in rows)),
        "l_coil_nh": tank["l_coil_nh"],
        "q_coil_meas": tank["q_coil_meas"],
    }
    _record(rows + carry_rows, p, table, figures, steps_by_band)
    return figures


def _record(rows, p, table, figures, steps_by_band):
    """The run's anchors and tuning law, for report/plot_tuning.py (a record of this run, not an input to any bench)."""
    folder = deck.workdir("osc_tuning")
    how = "under signoff" if "SIGNOFF_DIR" in os.environ else " ".join(["python3 -m benches.blocks", *sys.argv[1:]])
    how = f"{how} at {deck.corner_name()}"
    (folder / "tuning.json").write_text(json.dumps({
        "corner": deck.corner_name(), "run": f"{how}, {datetime.date.today()}", "anchors": rows, "law": list(map(float, p)),
        "f_fine0_hz": table[:, 0].tolist(), "f_fine127_hz": table[:, -1].tolist(),
        "fine_steps_khz_bottom_middle_top": steps_by_band, "figures": figures}, indent=1))
