"""The oscillator's figures at the corner: tuning rows, start-up gain, tank peak, swing, pushing, current, K_DCO.

Method (the figures come from transistor simulation of hc_dco at the corner; nothing is assumed):
- Anchors: free-running transients of the whole level on ideal rails (benches/osc_free.sp), each from the DC
  point of its codes with a kick: bands 0, 21, 31, 32, 42 and 63, each at fine 0 and then 127 (one
  transient a band, the fine code stepped inside it), and (21, 64) and (42, 64) at mid code. Bands are never
  stepped inside a run (an opened unit's bias settles through 300 kohm, ~8 ns).
- Tuning law: the tank is one coil across a sum of identical unit capacitances, so
      1/f^2 = (2 pi)^2 L (C_0 - b dC_band - n dC_fine)
  is linear in the band code b and the fine code n, to first order. The pair's tail is set by band_5
  (hc_osc_core: bands 0-31 and 32-63 run at different swings, which moves the pair's and the fine cells'
  large-signal capacitance), so each half of the band code has its own law,
      1/f^2 = p0 + p1 b + p2 n + p3 b n + p4 b^2,
  fitted over that half's seven anchors (two degrees of freedom left); the largest residual is printed
  (tune_fit_ppm). The units of different bits are not quite identical in the circuit (each bit's switch
  gates share one driver), so the law carries a small bit-pattern error (80-270 ppm at bands 21 and 42 in
  release 1). The carry 31 -> 32, where the tail changes, is measured (bands 31 and 32 are anchors), and
  band_overlap_pct is the least of the laws' overlaps and this measured one (band_overlap_carry_pct).
- Fine step precision: one fine step is ~75 ppm, about a single period's interpolation noise, so it is
  never taken from a difference of two free-running frequencies. It is the fitted slope, i.e. the
  127-step fine range of a band (20-45 MHz) measured over 8-cycle windows (each to ~50 ppm; a window's
  two halves agree to drift_ppm), divided by 127: ~1 % of a step.
- Numerical accuracy: trap at 50 steps a cycle reads an LC frequency low by ~(w h)^2/12 ~ 0.1 %
  (measured at tt: 770 ppm below a 2.5 ps run). Figures are reported as simulated, not corrected;
  ratios (steps, overlap) are unaffected to first order.
- Start-up loop gain: benches/osc_startup.sp, small-signal at the DC point (no kick), at bands 0, 31, 32
  and 63 at fine 0 (each half's lowest and highest band, its most and least loss; fine 0, all fine cells
  inverted, is the lowest frequency and the most loss of a band); the least is reported.
- Tank peak: benches/osc_peak.sp, hc_dco on its real supply chain (hc_bias, hc_ldo, hc_ldo_clk), at
  bands 0, 31, 32 and 63, each at the fine code (0 or 127) whose anchor peaked higher; the highest tank
  node voltage to ground, either side, once the swing has settled. Why these codes bound every code: the
  deck's header; the anchors' own peaks (ideal vreg) are checked against it here.
- Pushing: the (42, 64) anchor again at vreg + 30 mV, from its own DC point (fully settled bias).

Every figure is worked out of the run's record (osc_tuning/record.json: what the decks printed) by
figures(record), so that the arithmetic is tested on records with known answers (tests/test_meas_oscillator.py).
"""

import datetime
import json
import os
import sys
from pathlib import Path

import numpy as np

from benches import core_netlist, deck

N_BAND = 64
N_FINE = 127
B_TAIL = 32  # the first band with band_5 = 1: the pair's tail switch opens (hc_osc_core)
V_REG = 0.8  # the regulator's set point (the plan, Blocks: hc_ldo)
V_CLK = 1.50  # the clock rail: hc_ldo_clk holds 1.50 V at 8 mA (its header)
DV_PUSH = 0.03  # vreg step for pushing, V
F_MIN_HZ = 3.2e9  # lowest frequency a measurement window is sized for
N_CYC = 8  # cycles a window
T_W1 = 1.0e-9  # swing settled after the kick (within 500 ppm by 0.9 ns at tt; drift_ppm shows the rest)
T_SETTLE = 0.8e-9  # after a fine-code step (2 cycles measured at tt)
ANCHORS = [(0, 0, 127), (21, 0, 127), (31, 0, 127), (32, 0, 127), (42, 0, 127), (63, 0, 127),
           (21, 64, None), (42, 64, None)]  # (band, fine, fine after the step)
B_PUSH, N_PUSH = 42, 64  # pushing: the (42, 64) anchor again at vreg + DV_PUSH
BOUND_BANDS = (0, 31, 32, 63)  # each half's lowest and highest band: start-up gain and tank peak are judged here
F_LOCK_HZ = 4.0e9
F_RANGE_HZ = (3.90e9, 4.10e9)  # the range that every corner must cover (the specification)
# Tank peak: the run's windows (osc_peak.sp), and what the record must show of them
T_PEAK_W1 = 1.2e-9  # the pulse-started swing is within ~5 mV of its final peak by 1.0 ns (ff, band 63)
N_CYC_PEAK = 4  # cycles a window
PEAK_SETTLED_V = 0.010  # the two windows' peaks must agree to this: the swing has settled
PEAK_BOUND_V = 0.005  # an anchor may peak this much above its half's bounding codes (window noise), no more
VREF_V, VREF_TOL_V = 0.800, 0.05  # the bandgap's powered-up vref (its all-off state reads ~0.06 V)


class RecordError(deck.DeckError):
    """A record that is missing, garbled or does not hold what the figures need."""


# ---- deck runs ----------------------------------------------------------------------------------------

def _window_s(n_cyc=N_CYC):
    return (n_cyc + 1.5) / F_MIN_HZ


def free_run(band, fine_a, fine_b=None, vreg=None, name=None, tmax_ps=5, options="", own_cells=()):
    """One free-running transient of hc_dco: {f1_hz, swing1_vpp, i_core1_ma, peak1_v, ..., f2_hz} (2: after a fine step).

    options: more .option settings for this run (the loop bench runs hc_dco at its own deck's numerics).
    own_cells: the cells of hc_dco that the bench brings itself (deck.compose; the drawn core's bench).
    """
    t_step = T_W1 + _window_s()
    params = dict(band=band, fine_a=fine_a, fine_b=fine_a if fine_b is None else fine_b,
                  v_reg=V_REG if vreg is None else vreg, v_clk=V_CLK, n_cyc=N_CYC, tmax_ps=tmax_ps,
                  t_w1=f"{T_W1:.4g}", t_step=f"{t_step:.4g}", t_settle=f"{T_SETTLE:.4g}",
                  t_end=f"{t_step if fine_b is None else t_step + T_SETTLE + _window_s():.4g}")
    values, _ = deck.run("benches/osc_free.sp", name=name or f"osc_free_b{band}", params=params,
                         extra=f".option {options}\n" if options else "", own_cells=own_cells)
    need = ["f1_hz", "swing1_vpp", "i_core1_ma"] + ([] if fine_b is None else ["f2_hz"])
    missing = [key for key in need if key not in values]
    if missing:
        raise deck.DeckError(f"benches/osc_free.sp printed no {missing}")
    return values


def frequency_hz(band, fine, vreg=None):
    """Free-running frequency of hc_dco at (band, fine) and vreg (default 0.8 V): one short transient."""
    return free_run(band, fine, vreg=vreg, name=f"osc_freq_b{band}_f{fine}")["f1_hz"]


def anchors(codes=ANCHORS):
    """[(band, fine, f_hz, swing_vpp, i_core_ma, drift_ppm, peak_v)] from one transient a band (ideal rails)."""
    runs = deck.side_by_side(lambda code: free_run(code[0], code[1], code[2], name=f"osc_anchor_b{code[0]}_f{code[1]}"),
                             codes)
    rows = []
    for (band, fine_a, fine_b), run in zip(codes, runs):
        rows.append([band, fine_a, run["f1_hz"], run["swing1_vpp"], run["i_core1_ma"], run["drift1_ppm"], run["peak1_v"]])
        if fine_b is not None:
            rows.append([band, fine_b, run["f2_hz"], run["swing2_vpp"], None, run["drift2_ppm"], run["peak2_v"]])
    return rows


GM_LINE = "let gm_ms = 1000 * @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]"  # osc_startup.sp, as written


def gm_line(names, path="xdut.xcore"):
    """The control line of osc_startup.sp that sums the pair half's devices' g_m (mS) at the DC point."""
    terms = " + ".join(f"@m.{path}.{name}.m{core_netlist.PAIR_MODEL}[gm]" for name in names)
    return f"let gm_ms = 1000 * {terms if len(names) == 1 else f'({terms})'}"


def startup(band, fine=0):
    """benches/osc_startup.sp at (band, fine): [band, fine, g_re_us, gm_ms, f_res_hz].

    g_m is that of the pair's half XM1, summed over the devices that the netlist under test holds for it (one on
    the schematic, one a finger when extracted), so the figure means the same on both."""
    netlist = deck.cell_netlist_text("hc_osc_core")
    values, _ = deck.run("benches/osc_startup.sp", name=f"osc_startup_b{band}",
                         params=dict(band=band, fine=fine, v_reg=V_REG, v_clk=V_CLK),
                         edits={GM_LINE: gm_line(core_netlist.pair_half_devices(netlist))})
    return [band, fine, values["g_re_us"], values["gm_ms"], values["f_res_hz"]]


def peak_run(band, fine, f_est_hz=F_MIN_HZ):
    """benches/osc_peak.sp at (band, fine): [band, fine, tp_max_v, tn_max_v, tp_max1_v, tn_max1_v, vreg_v, vref_v, f_hz].

    f_est_hz sizes the run: the code's frequency on ideal rails (its anchor); the run is 10 % longer than
    two windows need at that frequency, as vreg on the regulator moves it by well under 1 %.
    """
    t_end = T_PEAK_W1 + 1.1 * (2 * N_CYC_PEAK + 1.5) / f_est_hz
    values, _ = deck.run("benches/osc_peak.sp", name=f"osc_peak_b{band}",
                         params=dict(band=band, fine=fine, t_w1=f"{T_PEAK_W1:.4g}", n_cyc=N_CYC_PEAK, t_end=f"{t_end:.4g}"))
    return [band, fine] + [values[key] for key in
                           ("tp_max_v", "tn_max_v", "tp_max1_v", "tn_max1_v", "vreg_peak_v", "vref_v", "f_peak_hz")]


# ---- the figures, from the record --------------------------------------------------------------------

def _half(band):
    return 0 if band < B_TAIL else 1


def fit_tuning(rows):
    """Least-squares p of 1/f^2 = p0 + p1 b + p2 n + p3 b n + p4 b^2 over rows (band, fine, f_hz, ...); largest residual, ppm of f."""
    b = np.array([row[0] for row in rows], float)
    n = np.array([row[1] for row in rows], float)
    f = np.array([row[2] for row in rows], float)
    basis = np.column_stack([np.ones_like(b), b, n, b * n, b * b])
    if len(rows) < basis.shape[1] or np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise RecordError(f"the tuning law needs five independent anchors, got {[(row[0], row[1]) for row in rows]}")
    p, *_ = np.linalg.lstsq(basis, 1.0 / f ** 2, rcond=None)
    f_fit = 1.0 / np.sqrt(basis @ p)
    return p, float(np.max(np.abs(f_fit / f - 1.0)) * 1e6)


def fit_laws(rows):
    """((p_low, p_up), largest residual in ppm): one law for bands 0..B_TAIL-1, one for B_TAIL..63."""
    laws, ppm = [], 0.0
    for half in (0, 1):
        p, fit_ppm = fit_tuning([row for row in rows if _half(row[0]) == half])
        laws.append(p)
        ppm = max(ppm, fit_ppm)
    return tuple(laws), ppm


def f_hz(laws, band, fine):
    """Tuning law: f = 1 / sqrt(p0 + p1 b + p2 n + p3 b n + p4 b^2), with the law of the band's half."""
    band, fine = np.asarray(band, float), np.asarray(fine, float)
    p = np.where(band[..., None] < B_TAIL, laws[0], laws[1])
    return 1.0 / np.sqrt(p[..., 0] + p[..., 1] * band + p[..., 2] * fine + p[..., 3] * band * fine + p[..., 4] * band * band)


def tuning_table(laws):
    """f[b, n] in Hz for every band and fine code."""
    bands, fines = np.meshgrid(np.arange(N_BAND), np.arange(N_FINE + 1), indexing="ij")
    return f_hz(laws, bands, fines)


def tuning_range_ghz(table):
    """(f_low, f_high): the lowest band at fine 0 and the highest band at fine 127, GHz."""
    return float(np.min(table[:, 0])) / 1e9, float(np.max(table[:, -1])) / 1e9


def band_overlap_pct(table):
    """overlap(b) = (f(b,127) - f(b+1,0)) / (f(b,127) - f(b,0)) x 100, for each adjacent pair."""
    return (table[:-1, -1] - table[1:, 0]) / (table[:-1, -1] - table[:-1, 0]) * 100.0


def carry_overlap_pct(rows, band=B_TAIL - 1):
    """The measured overlap of band and band + 1 from their anchors at fine 0 and 127 (the tail's carry)."""
    f = {(row[0], row[1]): row[2] for row in rows}
    try:
        return (f[(band, N_FINE)] - f[(band + 1, 0)]) / (f[(band, N_FINE)] - f[(band, 0)]) * 100.0
    except KeyError as missing:
        raise RecordError(f"the carry {band} -> {band + 1} needs anchors ({band}, 0), ({band}, {N_FINE}) and ({band + 1}, 0): "
                          f"no {missing}") from None


def fine_steps_khz(table, band):
    """Fine steps of one band at its bottom (0->1), middle (63->64) and top (126->127) codes, kHz."""
    row = table[band]
    return [(row[k + 1] - row[k]) / 1e3 for k in (0, N_FINE // 2, N_FINE - 1)]


def bands_in_range(table, f_range_hz=F_RANGE_HZ):
    """The bands whose fine range reaches into f_range_hz."""
    return [b for b in range(table.shape[0]) if table[b, 0] <= f_range_hz[1] and table[b, -1] >= f_range_hz[0]]


def fine_step_khz(table, f_range_hz=F_RANGE_HZ):
    """The largest fine step of every band that reaches f_range_hz (row fine_step), kHz."""
    bands = bands_in_range(table, f_range_hz)
    if not bands:
        raise RecordError(f"no band reaches {f_range_hz[0] / 1e9:.2f}-{f_range_hz[1] / 1e9:.2f} GHz: fine_step undefined")
    return float(max(max(fine_steps_khz(table, b)) for b in bands))


def k_dco_hz(laws, band, fine):
    """K_DCO: the fine step at (band, fine), Hz a code: f(b, n+1) - f(b, n), from the tuning law."""
    return float(f_hz(laws, band, fine + 1) - f_hz(laws, band, fine))


def nearest_codes(table, f_target_hz, margin=32):
    """(band, fine) nearest f_target with the fine code within [margin, 127 - margin] (well inside its range)."""
    inside = table[:, margin:N_FINE + 1 - margin]
    band, k = np.unravel_index(np.argmin(np.abs(inside - f_target_hz)), inside.shape)
    return int(band), int(k + margin)


def startup_gain(g_re_us, gm_ms):
    """Start-up loop gain (g_m/2) / G_tank, from Re(Y) = G_tank - g_m/2 at the tank's resonance (one pair device's g_m)."""
    half_gm_us = gm_ms * 1e3 / 2.0
    return half_gm_us / (g_re_us + half_gm_us)


def least_startup(runs):
    """(least gain, its band) over the start-up runs [band, fine, g_re_us, gm_ms, f_res_hz]."""
    gains = [(startup_gain(run[2], run[3]), run[0]) for run in runs]
    if not gains:
        raise RecordError("no start-up runs in the record")
    return min(gains)


def peak_fine(rows, band):
    """The fine code (0 or 127) whose anchor of this band peaked higher to ground."""
    peaks = {row[1]: row[6] for row in rows if row[0] == band and row[1] in (0, N_FINE)}
    if len(peaks) != 2:
        raise RecordError(f"band {band} needs anchors at fine 0 and {N_FINE} with their peaks")
    return max(peaks, key=peaks.get)


def check_bound(rows, bound_bands=BOUND_BANDS, tol_v=PEAK_BOUND_V):
    """No anchor of a half peaks above that half's bounding bands' anchors by more than tol_v (the deck's argument)."""
    for half in (0, 1):
        bound = max(row[6] for row in rows if row[0] in bound_bands and _half(row[0]) == half)
        over = [(row[0], row[1], row[6]) for row in rows if _half(row[0]) == half and row[6] > bound + tol_v]
        if over:
            raise RecordError(f"anchors peak above their half's bounding bands {bound_bands} ({bound:.4f} V): {over}")


def tank_peak_v(runs, settled_v=PEAK_SETTLED_V):
    """(peak, band, fine): the highest of tp and tn to ground in the settled window over the peak runs.

    Each run is [band, fine, tp_max_v, tn_max_v, tp_max1_v, tn_max1_v, vreg_v, vref_v, f_hz]; a run whose two
    windows differ by more than settled_v (the swing still moving) or whose vref is not the powered-up one fails.
    """
    if not runs:
        raise RecordError("no tank peak runs in the record")
    best = None
    for band, fine, tp, tn, tp1, tn1, _, vref, _ in runs:
        if abs(vref - VREF_V) > VREF_TOL_V:
            raise RecordError(f"peak run at band {band}: vref {vref:.4f} V is not the powered-up {VREF_V} V")
        if abs(max(tp, tn) - max(tp1, tn1)) > settled_v:
            raise RecordError(f"peak run at band {band}: the swing had not settled ({max(tp1, tn1):.4f} V, then {max(tp, tn):.4f} V)")
        if best is None or max(tp, tn) > best[0]:
            best = (max(tp, tn), band, fine)
    return best


def read_record(path):
    """The run's record (JSON); a missing or garbled file, or one without the needed parts, raises RecordError."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"oscillator record {path}: {error}") from None
    need = ["anchors", "startup", "peak", "push", "tank"]
    lacking = [key for key in need if key not in record]
    if lacking:
        raise RecordError(f"oscillator record {path} has no {lacking}")
    try:
        for key in ("anchors", "startup", "peak"):
            for row in record[key]:
                [float(x) for x in row if x is not None]
    except (TypeError, ValueError) as error:
        raise RecordError(f"oscillator record {path}: a row that is not numbers ({error})") from None
    return record


def figures(record):
    """Every figure of the oscillator from the run's record (read_record); a part it lacks raises RecordError."""
    try:
        return _figures(record)
    except (KeyError, IndexError, TypeError) as error:
        raise RecordError(f"oscillator record: {error!r} missing or malformed") from None


def _figures(record):
    rows = record["anchors"]
    laws, fit_ppm = fit_laws(rows)
    table = tuning_table(laws)
    carry_pct = carry_overlap_pct(rows)
    overlap = np.append(band_overlap_pct(table), carry_pct)
    f_low, f_high = tuning_range_ghz(table)
    in_range = bands_in_range(table)
    steps_by_band = [fine_steps_khz(table, b) for b in range(N_BAND)]  # bottom, middle, top code of each band
    band_l, fine_l = nearest_codes(table, F_LOCK_HZ)
    check_bound(rows)
    peak, peak_band, peak_fine_code = tank_peak_v(record["peak"])
    gain, gain_band = least_startup(record["startup"])
    freq = {(row[0], row[1]): row for row in rows}
    push = record["push"]
    base = freq[(push["band"], push["fine"])]
    gains = {run[0]: startup_gain(run[2], run[3]) for run in record["startup"]}
    peaks = {run[0]: max(run[2], run[3]) for run in record["peak"]}
    out = {
        "f_low_ghz": f_low,
        "f_high_ghz": f_high,
        "band_overlap_pct": float(overlap.min()),
        "fine_step_khz": fine_step_khz(table),
        "fine_step_bottom_khz": float(max(steps_by_band[b][0] for b in in_range)),
        "fine_step_middle_khz": float(max(steps_by_band[b][1] for b in in_range)),
        "fine_step_top_khz": float(max(steps_by_band[b][2] for b in in_range)),
        "coarse_step_mhz": float(np.max(table[1:, 0] - table[:-1, 0])) / 1e6,
        "fine_range_mhz": float(np.min(table[:, -1] - table[:, 0])) / 1e6,
        "k_dco_khz": k_dco_hz(laws, band_l, fine_l) / 1e3,
        "lock_band": band_l,
        "lock_fine": fine_l,
        "startup_gain": gain,
        "startup_gain_band": gain_band,
        "tank_peak_v": peak,
        "tank_peak_band": peak_band,
        "tank_peak_fine": peak_fine_code,
        "tank_peak_anchor_v": float(max(row[6] for row in rows)),
        "amp_vpp_diff": float(min(row[3] for row in rows)),
        "i_core_ma": float(base[4]),
        "pushing_mhz_per_v": (push["f_hz"] - base[2]) / push["dv_v"] / 1e6,
        "band_overlap_carry_pct": float(carry_pct),
        "tune_fit_ppm": fit_ppm,
        "tune_drift_ppm": float(max(row[5] for row in rows)),
        "l_coil_nh": record["tank"]["l_coil_nh"],
        "q_coil_meas": record["tank"]["q_coil_meas"],
    }
    for band in BOUND_BANDS:
        if band in gains:
            out[f"startup_gain_b{band}"] = gains[band]
        if band in peaks:
            out[f"tank_peak_b{band}_v"] = peaks[band]
    for row in rows:
        if row[4] is not None and row[0] in (21, 42) and row[1] == 64:
            out[f"i_core_b{row[0]}_ma"] = float(row[4])
    return out, laws, table, steps_by_band


# ---- the measurement ---------------------------------------------------------------------------------

def lock_codes(f_hz_target=F_LOCK_HZ, iterations=2):
    """(band, fine, k_dco_hz): the codes whose free-running frequency is nearest f_hz_target, fine well inside.

    A search by count: the anchors and the tuning laws give a first (band, fine); then at most
    `iterations` transients, each stepping the fine code by +-16 around the guess, measure the local
    K_DCO and move the fine code by round((f_target - f) / K_DCO). k_dco_hz is the last measured slope.
    """
    laws, _ = fit_laws(anchors())
    band, fine = nearest_codes(tuning_table(laws), f_hz_target)
    k_hz = k_dco_hz(laws, band, fine)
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


def measure():
    # the runs are independent but for the peaks, which are sized by their anchors' frequencies: two rounds
    rows = anchors()
    freq = {(row[0], row[1]): row for row in rows}
    runs = [lambda: free_run(B_PUSH, N_PUSH, vreg=V_REG + DV_PUSH, name="osc_push"),
            lambda: deck.run("benches/osc_tank.sp", name="osc_tank")[0]]
    runs += [lambda band=band: startup(band, 0) for band in BOUND_BANDS]
    runs += [lambda band=band, fine=peak_fine(rows, band): peak_run(band, fine, freq[(band, fine)][2]) for band in BOUND_BANDS]
    push, tank, *rest = deck.side_by_side(lambda run: run(), runs)
    start, peak = rest[:len(BOUND_BANDS)], rest[len(BOUND_BANDS):]
    how = "under signoff" if "SIGNOFF_DIR" in os.environ else " ".join(["python3 -m benches.blocks", *sys.argv[1:]])
    record = {
        "corner": deck.corner_name(), "run": f"{how} at {deck.corner_name()}, {datetime.date.today()}",
        "anchors": rows, "startup": start, "peak": peak,
        "push": {"band": B_PUSH, "fine": N_PUSH, "dv_v": DV_PUSH, "f_hz": push["f1_hz"]},
        "tank": {key: tank[key] for key in ("l_coil_nh", "q_coil_meas")},
        "columns": {"anchors": "band fine f_hz swing_vpp i_core_ma drift_ppm peak_v",
                    "startup": "band fine g_re_us gm_ms f_res_hz",
                    "peak": "band fine tp_max_v tn_max_v tp_max1_v tn_max1_v vreg_v vref_v f_hz"},
    }
    folder = deck.workdir("osc_tuning")
    (folder / "record.json").write_text(json.dumps(record, indent=1))
    out, laws, table, steps_by_band = figures(read_record(folder / "record.json"))
    _plot_record(folder, record, laws, table, steps_by_band, out)
    return out


def _plot_record(folder, record, laws, table, steps_by_band, out):
    """The run's anchors and tuning laws, for report/plot_tuning.py (a record of this run, not an input to any bench)."""
    (folder / "tuning.json").write_text(json.dumps({
        "corner": record["corner"], "run": record["run"], "anchors": record["anchors"],
        "laws": [list(map(float, p)) for p in laws], "law_bands": [[0, B_TAIL - 1], [B_TAIL, N_BAND - 1]],
        "f_fine0_hz": table[:, 0].tolist(), "f_fine127_hz": table[:, -1].tolist(),
        "fine_steps_khz_bottom_middle_top": steps_by_band, "figures": out}, indent=1))
