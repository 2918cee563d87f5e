"""The oscillator's phase noise at the corner, by source: the ISF from charge kicks, the sources from .noise.

Method (the plan, Budgets: random jitter, the oscillator's line), all from transistor runs of hc_dco at the
corner's 4.000 GHz codes (meas_oscillator.lock_codes: its anchors and tuning law):
1. ISF (benches/pn_isf.sp): one transient, three copies of hc_dco; copy a gets 10 kicks of q into tp, copy
   b 10 kicks of q/2, 0.55 cycle later; kicks are 2.1 cycles apart, so each lands 0.1 cycle later in phase
   and the run's 20 kicks sample the cycle every 0.05 (with the oscillator 2 % off 4 GHz, still every <= 0.08). A kick's phase step is the change of the time shift
   of zero crossings of v(tp) - v(tn) against the undisturbed copy, read 1.5 to 2.1 cycles after it.
       h(x) = dphi/dq (rad/C),  Gamma(x) = q_max h(x),  q_max = C_tank V_d,pk,  C_tank = 1/(w0^2 L_diff)
   Gamma is fitted by one Fourier series of N_HARM harmonics over both copies, with the halving check
   Gamma_b = (1 + eps) Gamma_a (isf_lin_pct = 100 eps); Gamma_tn(x) = Gamma_tp(x + pi) by symmetry (tp
   carries two clock buffers, tn one: ~5 fF of ~0.8 pF). Precision: isf_fit_resid_pct (readings about the
   fit) and isf_settle_pct (the last change of the shift before the next kick, a bound on what was left).
2. Sources (benches/pn_noise.sp): at N_BIAS bias points x_j of the undisturbed copy's last cycle (tp and
   tn pinned there), every device's noise as Norton current into the tank nodes; one ngspice run visits the
   points in turn (the kit is read once: sixteen runs of their own spent most of their time reading it).
3. Phase noise, noise through the ISF (Hajimiri and Lee), summed over independent devices d of a group:
     A, unfiltered and cyclostationary (the pair: its current reaches the tank directly, its size follows
        the cycle):  q_max^2 S_phi,d(f) (2 pi f)^2 = < |Gamma_tp H_p + Gamma_tn H_n|^2 S_d >(f0) + a_d(f)^2
        with a_d(f) = < Gamma_tp sqrt(S_fl,p,d) + Gamma_tn sqrt(S_fl,n,d) >(f), the ISF's mean against the
        device's flicker at offset f (the 1/f^3 part);
     B, filtered and stationary (coil, bank capacitors and switches, buffer inputs): the ISF's harmonics
        fold the source at n f0, differential for odd n and common mode for even n:
        q_max^2 S_phi,d(f) (2 pi f)^2 = a_0^2 S_d(f) + sum_n=1..4 (a_n^2 + b_n^2)/2 <|H_p + (-1)^n H_n|^2 S_d>(n f0)
   and L(f) = S_phi(f) / 2; < > is the mean over the cycle's bias points, c = [a_0, a_1, b_1, ...] the fit.
4. Regulator: L_vreg(f) = (K_push v_n)^2 / (2 f^2), K_push from two short runs at vreg -+ DV_PUSH, v_n the
   vreg noise density (a parameter, printed: the plan's budget until the regulator bench gives it), flat.
5. Leeson (a sanity figure, not a gate): L = (2 k T / P_s) (f0 / (2 Q f))^2 with F = 1, Q = q_coil,
   P_s = V_d,pk^2 / (2 R_p), R_p = Q w0 L_diff: the coil's own noise. The devices' sum (all but vreg) over it
   is the oscillator's effective noise factor (pn_devices_over_leeson_db); the total's is pn_over_leeson_db.
   At tt (HC_CORNER=tt_027C_1v80 python -m benches.blocks --only phase_noise, 2026-12-20 18:15, codes 35/87,
   4.009 GHz): Leeson -130.1 dBc/Hz at 1 MHz; the coil alone -126.9 (3.2 dB over: its ISF fundamental is larger,
   the other node being clamped by its triode device, and the ISF's even part folds its common-mode noise);
   all devices -119.6 (10.5 dB over, the pair -120.6 the largest); the total -107.5 (22.6 dB over), set by
   vreg's 30 nV/rtHz through 192 MHz/V of pushing.
Nothing here is assumed about the circuit but the coil's inductance (its model's parameter, for q_max and
Leeson only: the phase noise itself rests on h = dphi/dq, which needs no normalisation). Not modelled:
noise that moves a capacitance rather than injecting a current (bank control nodes: estimated below
-200 dBc/Hz), the coarse bank's slow bias nodes (~8 ns) beyond the kick windows, vclk noise.
"""

import json
import math
import os
import sys
import re
import time
from pathlib import Path

import numpy as np

from benches import core_netlist, deck
from benches import meas_oscillator

F_LOCK_HZ = 4.0e9
V_REG = meas_oscillator.V_REG  # the regulator's set point
V_CLK = meas_oscillator.V_CLK  # the clock rail
F_M_HZ = 1.0e6  # offset of the figures
V_N_VREG_BUDGET = 30e-9  # vreg noise density, V/rtHz: the plan's budget (Blocks: hc_ldo), used only when this
                         # measurement runs without the regulator's (--only phase_noise while designing)
DV_PUSH = 0.03  # vreg step each way for pushing, V
K_BOLTZMANN = 1.380649e-23

# ISF run (benches/pn_isf.sp): these override the deck's defaults, so the analysis below and the deck agree.
Q_KICK = 20e-15  # C: ~1.5 % of q_max; copy b gets half
T_PULSE = 5e-12  # s, charge = i * t_pulse
T_EDGE = 1e-12  # s, rise and fall of the trapezoid
N_KICK = 10  # kicks a copy (20 in the run)
M_GAP = 2  # whole cycles between kicks ...
A_STEP = 0.1  # ... plus this part of a cycle: each kick 0.1 cycle later in phase, 10 phases
B_OFFSET = 0.55  # copy b's kicks, in cycles after copy a's: between them, and the two cover the cycle even 2 % off f_osc
T_FIRST = 0.75e-9  # first kick (3 cycles: the swing has settled)
S_MIN_CYC = 1.5  # the step is read 1.5 to 2.1 cycles after a kick (its disturbance within ~1.5 % at tt)
N_HARM = 6  # harmonics of the ISF fit (13 coefficients from 20 kicks)

N_BIAS = 16  # bias points a cycle for .noise
F_OFFSETS_HZ = np.logspace(4, 8, 41)  # the plot's offsets, 10 kHz - 100 MHz

F_LF_HZ = np.logspace(4, 8, 17)  # benches/pn_noise.sp's slow sweep: 10 kHz - 100 MHz, 4 a decade
GROUPS = [  # (group, device path under the hc_dco instance, method: 'A' unfiltered and cyclostationary, 'B' filtered)
    ("pair", re.compile(r"^xdut\.xcore\.xm[12]\."), "A"),
    ("tank", re.compile(r"^xdut\.(xcoil\.|xcore\.xcf\b)"), "B"),  # xcf: the fixed capacitor (core_netlist.role)
    ("bank", re.compile(r"^xdut\.xcore\.x(c\d|r[xy]\d|f\d|db\d|df\d)"), "B"),
    ("buf", re.compile(r"^xdut\.xbuf"), "B"),
]
BANK_PARTS = [("coarse", re.compile(r"^xdut\.xcore\.x(c\d|r[xy]\d)")), ("fine", re.compile(r"^xdut\.xcore\.xf\d")),
              ("drivers", re.compile(r"^xdut\.xcore\.xd[bf]\d"))]


# ---- small helpers -------------------------------------------------------------------------------

def spice_number(text):
    """'2.0n' -> 2e-9 (SPICE suffixes)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise deck.DeckError(f"not a SPICE number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, None: 1.0}
    return float(match[1]) * scale[match[2]]


def l_diff_h():
    """The coil's differential inductance: hc_coil's l_diff, or the level's override on its instance."""
    netlist = Path(os.environ.get("SIGNOFF_NETLIST") or deck.ROOT / "cells" / "hc_coil.spice").read_text()
    level = (deck.ROOT / "levels" / "hc_dco.spice").read_text()
    override = re.search(r"(?im)^Xcoil\b[^\n]*\bl_diff\s*=\s*(\S+)", level)
    default = re.search(r"(?im)^\.subckt\s+hc_coil\b[^\n]*\bl_diff\s*=\s*(\S+)", netlist)
    if not (override or default):
        raise deck.DeckError("hc_coil's l_diff not found in the netlist")
    return spice_number((override or default)[1])


def read_raw(path):
    """(names, rows x vectors) of an ngspice binary raw file (real data)."""
    if not Path(path).is_file():
        raise deck.DeckError(f"{path}: missing (the deck did not write it)")
    data = Path(path).read_bytes()
    cut = data.find(b"Binary:\n")
    if cut < 0:
        raise deck.DeckError(f"{path}: not a binary raw file")
    lines = data[:cut].decode(errors="replace").split("\n")
    field = {line.split(":")[0]: line.split(":", 1)[1].strip() for line in lines if ":" in line}
    try:
        n_var, n_pts = int(field["No. Variables"]), int(field["No. Points"])
        first = next(i for i, line in enumerate(lines) if line.startswith("Variables:")) + 1
        names = [lines[first + k].split()[1] for k in range(n_var)]
    except (KeyError, ValueError, IndexError, StopIteration) as error:
        raise deck.DeckError(f"{path}: unreadable header ({error!r})") from None
    if "complex" in field.get("Flags", ""):
        raise deck.DeckError(f"{path}: complex data, expected real noise densities")
    body = data[cut + 8:cut + 8 + 8 * n_var * n_pts]
    if len(body) != 8 * n_var * n_pts:
        raise deck.DeckError(f"{path}: truncated")
    return names, np.frombuffer(body, dtype=np.float64).reshape(n_pts, n_var)


def crossings(t, v):
    """Zero crossings of v(t), linearly interpolated: (times, rising)."""
    s = np.signbit(v)
    i = np.nonzero(s[:-1] != s[1:])[0]
    tc = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return tc, v[i + 1] > v[i]


def fourier_fit(x, y, n_harm):
    """Least-squares c of y = c0 + sum_n (c_2n-1 cos(n x) + c_2n sin(n x))."""
    return np.linalg.lstsq(fourier_basis(x, n_harm), y, rcond=None)[0]


def fourier_basis(x, n_harm):
    x = np.asarray(x, float)
    cols = [np.ones_like(x)]
    for n in range(1, n_harm + 1):
        cols += [np.cos(n * x), np.sin(n * x)]
    return np.column_stack(cols)


def fourier_eval(c, x):
    return fourier_basis(x, (len(c) - 1) // 2) @ c


def fourier_rms(c):
    """rms over the cycle (Parseval)."""
    return float(math.sqrt(c[0] ** 2 + 0.5 * np.sum(c[1:] ** 2)))


# ---- 1. the ISF ----------------------------------------------------------------------------------

def kick_starts_s(f_osc_hz, offset_cyc=0.0):
    """Start times of one copy's kicks, the end of each one's window (the pulse period) and the run's end."""
    period = 1.0 / f_osc_hz
    t_kick = (M_GAP + A_STEP) * period
    starts = T_FIRST + offset_cyc * period + t_kick * np.arange(N_KICK)
    t_end = T_FIRST + ((N_KICK - 1) * (M_GAP + A_STEP) + B_OFFSET + M_GAP + A_STEP) * period
    return starts, starts + t_kick, t_end


def phase_steps(t_ref, t_kick, rising, starts, limits, f0_hz):
    """Each kick's phase step (rad, > 0 an advance), its phase x (rad) on the kicked copy's own cycle, and
    the settling left (rad): the change of the shift between the last two crossings of each window.

    dphi_k = -2 pi f0 (dt_k - dt_k-1), dt_k the shift (kicked - reference) at the last crossing before
    the next kick, at least S_MIN_CYC cycles after kick k's pulse; dt_-1 at the last crossing before the
    first kick.
    """
    period = 1.0 / f0_hz
    ends = starts + T_PULSE + T_EDGE
    before = np.nonzero(t_kick < starts[0])[0]
    if not before.size:
        raise deck.DeckError("no crossing before the first kick")
    shift = [t_kick[before[-1]] - t_ref[before[-1]]]
    settle = 0.0
    for end, limit in zip(ends, limits):
        inside = np.nonzero((t_kick > end) & (t_kick < limit))[0]
        if inside.size < 2 or t_kick[inside[-1]] < end + S_MIN_CYC * period:
            raise deck.DeckError(f"no crossing {S_MIN_CYC} cycles after the kick at {end:.4g} s before the next")
        d = t_kick[inside] - t_ref[inside]
        shift.append(d[-1])
        settle = max(settle, abs(d[-1] - d[-2]))
    dphi = -2.0 * math.pi * f0_hz * np.diff(shift)
    centroid = starts + 0.5 * (T_PULSE + T_EDGE)
    rise = t_kick[rising]
    x = []
    for c in centroid:
        last = rise[rise < c]
        if not last.size:
            raise deck.DeckError("no rising crossing before a kick")
        x.append(2.0 * math.pi * ((c - last[-1]) * f0_hz % 1.0))
    return dphi, np.array(x), 2.0 * math.pi * f0_hz * settle


def isf(band, fine, f_osc_hz=F_LOCK_HZ):
    """Run benches/pn_isf.sp and return the kicks, the fitted ISF and the undisturbed copy's last cycle."""
    params = dict(band=band, fine=fine, v_reg=V_REG, v_clk=V_CLK, f_osc=f"{f_osc_hz:.6g}", q_kick=f"{Q_KICK:.4g}",
                  t_pulse=f"{T_PULSE:.4g}", t_edge=f"{T_EDGE:.4g}", n_kick=N_KICK, m_gap=M_GAP, a_step=A_STEP,
                  b_offset=B_OFFSET, t_first=f"{T_FIRST:.4g}")
    values, _ = deck.run("benches/pn_isf.sp", name="pn_isf", params=params)
    for key in ("f_ref_hz", "swing_ref_vpp"):
        if key not in values:
            raise deck.DeckError(f"benches/pn_isf.sp printed no {key}")
    wave = np.loadtxt(deck.workdir("pn_isf") / "pn_isf_wave.txt")
    t, vd_r, vd_a, vd_b, tp_r, tn_r = (wave[:, k] for k in (0, 1, 3, 5, 7, 9))
    f0 = values["f_ref_hz"]
    t_r, rise_r = crossings(t, vd_r)
    rows = []
    for vd, q, offset in ((vd_a, Q_KICK, 0.0), (vd_b, Q_KICK / 2, B_OFFSET)):
        t_k, rise_k = crossings(t, vd)
        if len(t_k) != len(t_r) or np.any(rise_k != rise_r):
            raise deck.DeckError("a kicked copy lost step with the reference (a kick too large?)")
        starts, limits, _ = kick_starts_s(f_osc_hz, offset)
        dphi, x, settle = phase_steps(t_r, t_k, rise_k, starts, limits, f0)
        rows.append((x, dphi / q, q, settle / max(np.max(np.abs(dphi)), 1e-30)))
    # the undisturbed copy's last whole cycle, for the bias points
    rise_times = t_r[rise_r]
    t_a, t_b = rise_times[-2], rise_times[-1]
    x_bias = 2.0 * math.pi * np.arange(N_BIAS) / N_BIAS
    t_bias = t_a + (t_b - t_a) * x_bias / (2.0 * math.pi)
    cycle = (t >= t_a) & (t <= t_b)
    vd_pk = 0.5 * float(np.ptp(vd_r[cycle]))
    return dict(f0_hz=f0, vd_pk=vd_pk, rows=rows, x_bias=x_bias,
                tp_bias=np.interp(t_bias, t, tp_r), tn_bias=np.interp(t_bias, t, tn_r),
                swing_vpp=values["swing_ref_vpp"])


def q_max_c(f0_hz, vd_pk):
    """q_max = C_tank V_d,pk, C_tank = 1 / (w0^2 L_diff)."""
    return vd_pk / ((2.0 * math.pi * f0_hz) ** 2 * l_diff_h())


def isf_fit(x_a, g_a, x_b, g_b, iterations=6):
    """Fourier fit of Gamma over both copies' kicks, and eps, the halving check: Gamma_b = (1 + eps) Gamma_a.

    One Fourier series F (N_HARM harmonics) with g_a = F(x_a), g_b = (1 + eps) F(x_b): least squares,
    Gauss-Newton on (c, eps) from eps = 0. A linear kick gives eps = 0 within the readings' noise.
    """
    x = np.concatenate([x_a, x_b])
    basis = fourier_basis(x, N_HARM)
    is_b = np.concatenate([np.zeros(len(x_a)), np.ones(len(x_b))])
    g = np.concatenate([g_a, g_b])
    c, eps = fourier_fit(x, g, N_HARM), 0.0
    for _ in range(iterations):
        model = basis @ c
        jac = np.column_stack([basis * (1.0 + eps * is_b)[:, None], model * is_b])
        step = np.linalg.lstsq(jac, g - model * (1.0 + eps * is_b), rcond=None)[0]
        c, eps = c + step[:-1], eps + step[-1]
    return c, float(eps)


# ---- 2. the sources ------------------------------------------------------------------------------

def device_totals(names):
    """{device path: column} for each device's total output noise (not its generators)."""
    present = set(names)
    totals = {}
    for col, name in enumerate(names):
        head = re.match(r"onoise(?:\.\w+\.|_\w+\.)(.+)$", name)
        if not head or name.endswith("_spectrum"):
            continue
        cuts = [k for k, ch in enumerate(name) if ch in "._"]
        if any(name[:k] in present for k in cuts):
            continue  # a generator of a device listed on its own
        totals[head[1]] = col
    return totals


def flicker_columns(names, totals):
    """{device path: [columns of its flicker generators]}."""
    index = {name: col for col, name in enumerate(names)}
    out = {}
    for path, col in totals.items():
        total = names[col]
        out[path] = [index[n] for n in (total + ".1overf", total + "_1overf") if n in index]
    return out


def schematic_paths(devices, netlist_text=None):
    """The noise runs' device paths with the core's devices named by their schematic instance (an extracted core
    names them by number; benches/core_netlist.py reads each one's instance from its nets), so that GROUPS and
    BANK_PARTS sort them alike on the schematic and on the extraction."""
    if netlist_text is None:
        netlist_text = deck.cell_netlist_text("hc_osc_core")
    table = core_netlist.roles(netlist_text)
    return [core_netlist.schematic_path(device, table) for device in devices]


def group_of(path):
    for name, pattern, _ in GROUPS:
        if pattern.search(path):
            return name
    return "other"


def method_of(group):
    return {name: method for name, _, method in GROUPS}.get(group, "B")


def _spectra(folder, name, n_rows, f_expect=None):
    """{device: total output noise (A/rtHz) per row}, {device: flicker part}, frequencies, from one raw file."""
    names, data = read_raw(folder / name)
    freq = data[:, names.index("frequency")]
    if len(freq) != n_rows or (f_expect is not None and not np.allclose(freq, f_expect, rtol=1e-5)):
        raise deck.DeckError(f"{folder / name}: frequencies {freq} where {n_rows} rows were expected")
    totals = device_totals(names)
    flicker = flicker_columns(names, totals)
    total = {d: data[:, col] for d, col in totals.items()}
    fl = {d: np.sqrt(np.sum(data[:, cols] ** 2, axis=1)) if cols else np.zeros(len(freq)) for d, cols in flicker.items()}
    return total, fl, freq


def sources(band, fine, f0_hz, tp_bias, tn_bias, gamma_p, gamma_n):
    """Every device's noise over the cycle, as the phase-noise formulas need it (cycle means, A^2/Hz or A/rtHz).

    w[d]        <|Gamma_tp H_p + Gamma_tn H_n|^2 S_d> at f0 (weighted phase by phase)
    s_h[d, n-1] <|H_p + (-1)^n H_n|^2 S_d> at n f0, n = 1..4 (differential for odd n, common mode for even)
    s_lf[d, f]  <|H_p|^2 S_d + |H_n|^2 S_d> over the slow sweep f_lf
    a_fl[d, f]  <Gamma_tp sqrt(S_fl,p,d) + Gamma_tn sqrt(S_fl,n,d)>, the ISF's mean against the flicker
    """
    points = "\n".join(f".csparam v_tp_{j}={tp_bias[j]:.6f}\n.csparam v_tn_{j}={tn_bias[j]:.6f}\n"
                        f".csparam g_p_{j}={gamma_p[j]:.6g}\n.csparam g_n_{j}={gamma_n[j]:.6g}" for j in range(N_BIAS))
    params = dict(band=band, fine=fine, v_reg=V_REG, v_clk=V_CLK, n_bias=N_BIAS, f_0=f"{f0_hz:.10g}")
    for stale in deck.workdir("pn_noise").glob("pn_*.raw"):
        stale.unlink()  # a point the run did not write must not be read from an earlier run
    values, _ = deck.run("benches/pn_noise.sp", name="pn_noise", params=params, extra=points)
    if "i_w_total" not in values:
        raise deck.DeckError("benches/pn_noise.sp printed no i_w_total")
    folder = deck.workdir("pn_noise")
    acc = None
    for j in range(N_BIAS):
        w, _, _ = _spectra(folder, f"pn_w_{j}.raw", 1, [f0_hz])
        d, _, _ = _spectra(folder, f"pn_d_{j}.raw", 2, [f0_hz, 3 * f0_hz])
        c, _, _ = _spectra(folder, f"pn_c_{j}.raw", 2, [2 * f0_hz, 4 * f0_hz])
        p, p_fl, f_lf = _spectra(folder, f"pn_p_{j}.raw", len(F_LF_HZ), F_LF_HZ)
        n, n_fl, _ = _spectra(folder, f"pn_n_{j}.raw", len(F_LF_HZ), F_LF_HZ)
        if acc is None:
            devices = sorted(w)
            acc = dict(devices=devices, w=np.zeros(len(devices)), s_h=np.zeros((len(devices), 4)),
                       s_lf=np.zeros((len(devices), len(f_lf))), a_fl=np.zeros((len(devices), len(f_lf))), f_lf=f_lf)
        if not all(set(x) == set(acc["devices"]) for x in (w, d, c, p, n)):
            raise deck.DeckError("benches/pn_noise.sp: the device lists differ between analyses or bias points")
        for k, dev in enumerate(acc["devices"]):
            acc["w"][k] += w[dev][0] ** 2 / N_BIAS
            acc["s_h"][k] += np.array([d[dev][0], c[dev][0], d[dev][1], c[dev][1]]) ** 2 / N_BIAS
            acc["s_lf"][k] += (p[dev] ** 2 + n[dev] ** 2) / N_BIAS
            acc["a_fl"][k] += (gamma_p[j] * p_fl[dev] + gamma_n[j] * n_fl[dev]) / N_BIAS
    return acc


def s_phi_q2(method, c, acc, idx):
    """q_max^2 S_phi(f) (2 pi f)^2 of the devices idx over the slow sweep, A^2/Hz (devices independent: powers add).

    'A' (unfiltered, cyclostationary): <S_w> + a_fl(f)^2.
    'B' (filtered, stationary): a_0^2 S_lf(f) + sum_n (a_n^2 + b_n^2)/2 S_h(n f0), n = 1..4, the ISF's
    Fourier coefficients c = [a_0, a_1, b_1, a_2, b_2, ...].
    """
    if method == "A":
        return np.sum(acc["w"][idx]) + np.sum(acc["a_fl"][idx] ** 2, axis=0)
    weight = np.array([(c[2 * n - 1] ** 2 + c[2 * n] ** 2) / 2.0 for n in range(1, 5)])
    return c[0] ** 2 * np.sum(acc["s_lf"][idx], axis=0) + float(np.sum(acc["s_h"][idx] @ weight))


# ---- 3.-5. phase noise -------------------------------------------------------------------------

def l_dbc(s_q2, q_max, f_hz):
    """L(f) = S_phi(f) / 2 = q_max^2 S_phi (2 pi f)^2 / (2 q_max^2 (2 pi f)^2), in dBc/Hz."""
    return 10.0 * np.log10(np.asarray(s_q2) / (2.0 * q_max ** 2 * (2.0 * math.pi * np.asarray(f_hz)) ** 2))


def pushing_hz_per_v(band, fine):
    """K_push = (f(vreg + dv) - f(vreg - dv)) / (2 dv), two short free-running transients."""
    up = meas_oscillator.free_run(band, fine, vreg=V_REG + DV_PUSH, name="pn_push_up")["f1_hz"]
    down = meas_oscillator.free_run(band, fine, vreg=V_REG - DV_PUSH, name="pn_push_down")["f1_hz"]
    return (up - down) / (2.0 * DV_PUSH)


def l_vreg_dbc(k_push_hz_per_v, v_n, f_hz):
    """L = (K_push v_n)^2 / (2 f^2): FM by the regulator's noise, per 1 Hz (either sign of pushing)."""
    return 20.0 * np.log10(abs(k_push_hz_per_v) * v_n / np.asarray(f_hz)) - 10.0 * math.log10(2.0)


def leeson_dbc(f0_hz, vd_pk, q, temp_c, f_hz):
    """L = (2 k T / P_s) (f0 / (2 Q f))^2, F = 1, P_s = V_d,pk^2 / (2 R_p), R_p = Q w0 L_diff."""
    r_p = q * 2.0 * math.pi * f0_hz * l_diff_h()
    p_s = vd_pk ** 2 / (2.0 * r_p)
    kt = K_BOLTZMANN * (temp_c + 273.15)
    return 10.0 * np.log10(2.0 * kt / p_s * (f0_hz / (2.0 * q * np.asarray(f_hz))) ** 2)


def db_sum(*levels):
    return 10.0 * np.log10(sum(10.0 ** (np.asarray(level) / 10.0) for level in levels))


def measure(measured=None):
    """The figures; measured holds what the blocks bench has measured before this, at this corner, in this run:
    the oscillator's 4.000 GHz codes (lock_band, lock_fine) and the regulator's vreg noise density at 1 MHz.
    Run alone, the codes come from the oscillator's tuning law and the vreg density from the plan's budget."""
    measured = measured or {}
    corner = deck.corner()
    if "lock_band" in measured and "lock_fine" in measured:
        band, fine = int(measured["lock_band"]), int(measured["lock_fine"])
    else:
        band, fine = meas_oscillator.lock_codes(F_LOCK_HZ, iterations=0)[:2]
    v_n_vreg = measured.get("vreg_noise_nv_rthz", V_N_VREG_BUDGET * 1e9) * 1e-9

    run = isf(band, fine)
    f0, vd_pk = run["f0_hz"], run["vd_pk"]
    q_max = q_max_c(f0, vd_pk)
    (x_a, h_a, _, settle_a), (x_b, h_b, _, settle_b) = run["rows"]
    c, eps = isf_fit(x_a, q_max * h_a, x_b, q_max * h_b)
    x_all = np.concatenate([x_a, x_b])
    g_all = np.concatenate([q_max * h_a, q_max * h_b / (1.0 + eps)])
    resid = g_all - fourier_eval(c, x_all)
    settle_pct = 100.0 * max(settle_a, settle_b)

    gamma_p = fourier_eval(c, run["x_bias"])
    gamma_n = fourier_eval(c, run["x_bias"] + math.pi)
    acc = sources(band, fine, f0, run["tp_bias"], run["tn_bias"], gamma_p, gamma_n)
    devices = schematic_paths(acc["devices"])
    order = [name for name, _, _ in GROUPS] + ["other"]
    groups = sorted({group_of(d) for d in devices}, key=order.index)

    def curve(select, method):
        """L(f) over the plot's offsets and at F_M_HZ, dBc/Hz, of the devices select() picks."""
        idx = [k for k, d in enumerate(devices) if select(d)]
        s = np.maximum(s_phi_q2(method, c, acc, idx), 1e-300)
        at = 10.0 ** np.interp(np.log10(np.append(F_OFFSETS_HZ, F_M_HZ)), np.log10(acc["f_lf"]), np.log10(s))
        level = l_dbc(at, q_max, np.append(F_OFFSETS_HZ, F_M_HZ))
        return level[:-1], float(level[-1])

    curves, at_1m, other_method = {}, {}, {}
    for g in groups:
        curves[g], at_1m[g] = curve(lambda d, g=g: group_of(d) == g, method_of(g))
        other_method[g] = curve(lambda d, g=g: group_of(d) == g, "B" if method_of(g) == "A" else "A")[1]
    parts = {name: curve(lambda d, p=pattern: bool(p.search(d)), "B")[1] for name, pattern in BANK_PARTS}
    k_push = pushing_hz_per_v(band, fine)
    curves["vreg"] = l_vreg_dbc(k_push, v_n_vreg, F_OFFSETS_HZ)
    at_1m["vreg"] = float(l_vreg_dbc(k_push, v_n_vreg, F_M_HZ))
    total = db_sum(*curves.values())
    total_1m = float(db_sum(*at_1m.values()))
    devices_1m = float(db_sum(*[at_1m[g] for g in groups]))
    q_coil = float(corner["params"]["q_coil"])
    leeson = leeson_dbc(f0, vd_pk, q_coil, corner["temp"], F_OFFSETS_HZ)
    leeson_1m = float(leeson_dbc(f0, vd_pk, q_coil, corner["temp"], F_M_HZ))
    figures = {
        "pn_1mhz_dbc": total_1m,
        **{f"pn_{g}_1mhz_dbc": at_1m[g] for g in groups},
        "pn_vreg_1mhz_dbc": at_1m["vreg"],
        "pn_leeson_1mhz_dbc": leeson_1m,
        "pn_over_leeson_db": total_1m - leeson_1m,
        "pn_devices_1mhz_dbc": devices_1m,
        "pn_devices_over_leeson_db": devices_1m - leeson_1m,
        "isf_rms": fourier_rms(c),
        "isf_dc": float(c[0]),
        "isf_lin_pct": 100.0 * eps,
        "isf_fit_resid_pct": 100.0 * float(np.sqrt(np.mean(resid ** 2))) / fourier_rms(c),
        "isf_settle_pct": settle_pct,
        "kicks": int(len(x_all)),
        "q_max_fc": q_max * 1e15,
        "f_isf_ghz": f0 / 1e9,
        "vd_pk_v": vd_pk,
        "k_push_mhz_per_v": k_push / 1e6,
        "pn_vreg_density_nv_rthz": v_n_vreg * 1e9,
        "pn_vreg_density_measured": float("vreg_noise_nv_rthz" in measured),
        "pn_band": band,
        "pn_fine": fine,
    }
    _record(corner, band, fine, figures, curves, total, leeson, dict(bank_parts=parts, other_method=other_method),
            c, x_all, g_all, run)
    return figures


def _record(corner, band, fine, figures, curves, total, leeson, extra, c, x, gamma, run):
    """This run's curves and ISF, for report/plot_phase_noise.py (a record of the run, not an input to any bench)."""
    folder = deck.workdir("pn_record")
    how = (f"signoff, blocks bench at {corner['name']}" if "SIGNOFF_CORNER" in os.environ else
           " ".join([f"HC_CORNER={corner['name']} python3 -m benches.blocks", *sys.argv[1:]]))
    (folder / "phase_noise.json").write_text(json.dumps({
        "corner": corner["name"], "band": band, "fine": fine, "figures": figures,
        "run": f"{how}, {time.strftime('%Y-%m-%d %H:%M')}",
        "offsets_hz": F_OFFSETS_HZ.tolist(), "curves_dbc": {k: np.asarray(v).tolist() for k, v in curves.items()},
        "total_dbc": np.asarray(total).tolist(), "leeson_dbc": np.asarray(leeson).tolist(),
        "1mhz_dbc_detail": extra, "isf_fourier": c.tolist(), "isf_x": x.tolist(), "isf_gamma": gamma.tolist(),
        "bias_x": run["x_bias"].tolist(), "bias_tp": run["tp_bias"].tolist(), "bias_tn": run["tn_bias"].tolist(),
        "vreg_noise_v_rthz": figures["pn_vreg_density_nv_rthz"] * 1e-9}, indent=1))
