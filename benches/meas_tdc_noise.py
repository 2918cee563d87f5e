"""The TDC's timing noise and its lock point against the supplies, as block figures for the loop model.

1. Timing noise on STOP - START (benches/tdc_noise.sp): the rms error, in one conversion, that the START path
   (hc_refin on vclk, hc_retime), the STOP path (hc_buf's 4 GHz clock, the last hc_retime) and hc_tdc (its
   pulse generators, both lines up to the middle arbiter, the arbiter's latch) add to phi = t_STOP - t_START,
   from the devices' thermal and flicker noise. Method: noise at each edge's bias point.
   - Pass 1, one transient: node k of a path crosses half its rail at t_k with slope s_k; every node's
     voltage at t_k is node k's bias point (its driver's input part-way through its own edge, the node at its
     crossing, its loads not yet moved).
   - Pass 2: the whole circuit held at node k's bias point (an ideal source on every node but the few inside
     node k's driver's stacks); .noise gives S_i,k(f), the short-circuit noise current into node k from the
     devices on it (thermal and flicker at that bias: every neighbour's own noise goes into its ideal source),
     and |Y_k(f)|, whose rise gives C_k, the node's capacitance with its neighbours held.
   - From the moment node k leaves its rail (LEAVE of the rail away from it: its holding device has let go)
     to its crossing, tau_k, nothing restores it: it integrates the noise current on C_k, starting from the
     kT/C_k its holding device left, and the charge moves the crossing by q/(C_k |s_k|) (a node that never
     sits at a rail, hc_buf's AC-coupled input, takes tau_k = (V_rail/2)/|s_k|). Charge kicks on hc_refin's
     Schmitt node at tt (10 aC, 2026-12-21) moved START by 1000-8000 s/C from 0.45 ns before its crossing,
     where it rides above vclk on its input's climb, to the crossing (1/(C s) there: 5000 s/C): that node
     gets its sigma from its impulse sensitivity instead (below); for the others, the window is the node's
     whole way from its rail, not its last (V_rail/2)/|s|:
         sigma_k^2 = [ integral S_i,k(f) sin^2(pi f tau_k)/(pi f)^2 df  +  k T C_k ] / (C_k s_k)^2
     (the window's kernel: S_i tau_k/2 for white noise; flicker counted from F_LO_HZ, the jitter band's lower
     edge: slower noise is below the band the specification integrates).
   - Nodes are independent: sigma_phi^2 = the sum over START's nodes, STOP's and the latch's. The next stage
     carries a node's crossing on, at the slope it has without noise. The latch (arbiter 20, the middle: the
     locked loop sits on its boundaries) counts twice its winning node (both start alike; one wins).
   - hc_refin's Schmitt node (benches/tdc_noise_refin.sp): a charge q at each offset t from its crossing
     moves START by Gamma(t) q; sigma^2 = (1/2) integral Gamma(t)^2 S dt, S its noise current at the crossing's
     bias point, white (an upper bound for the early part, where less current flows).
   - The lines are runs of identical cells: a cell a few stages into a run stands for the others of its kind
     and edge (pass 2 measures 34 of the 99 nodes); pass 1 checks that each stand-in's slope is within
     SLEW_MATCH of its representative's.
   Left out: the reference's noise and the tank's (the crystal's and the oscillator's, in the model already),
   the clock rail's (common to both paths within a few ps: what it moves is the paths' difference in supply
   sensitivity times a few uV), and the arbiters away from the boundary (decided by a step or more).
   Second method (check_transient: python3 -m benches.meas_tdc_noise --check A_SIDE, once, at tt): pass 3 of
   the same deck, noisy transients with a Gaussian current on every path node, white at that node's measured
   density and switched on from its edge's start to as long past its crossing, against the same run with the
   sources off; each node's move, less the move of the node before it, is the noise it took in itself. At tt
   (2026-12-21, 5 seeds, tmax 2 ps, windows (V_rail/2)/|s|): the lines' cells, pooled over their runs (75-90
   increments each, about -+8 %), 60.2, 51.4, 62.5, 55.9 fs against this method's 54.4, 49.9, 54.4, 50.4 fs
   (window parts: START's slow cells, STOP's fast, STOP's mid copies, START's); the paths to arbiter 20's taps
   0.67 ps rms over the 5 seeds against 0.55 (0.59 with kT/C). The transients also count the noise a node
   takes in past its crossing, which still moves the next stage: about 10 % of a cell's sigma here.
2. The lock point against the supplies (benches/tdc_lock_supply.sp): hc_tdc on vdd, as in the chip
   (levels/hc_pll.spice), START and STOP through identical hc_refin and hc_retime paths on vclk. Four
   conversions with the sources' edges together, the TDC's vdd and then the flops' vclk stepped by -+DV_LOCK_V.
   Arbiter i decides START first for phi above phi_i = (A_i - START) - (B_i - STOP), A_i and B_i its START and
   STOP taps' crossings, phi at the pins (their crossings of half their rail); the code crosses its mid
   (N/2 = 20) at phi_lock = (phi_19 + phi_20)/2. Then (central differences)
       tdc_lock_vdd_fs_per_mv = d(phi_lock)/d(vdd),    tdc_lock_vclk_fs_per_mv = d(phi_lock)/d(vclk).
   A lock point that moves by +x makes the locked loop hold STOP - START x later: the model's plant sees a
   delay of -x (model/supply.py). The vclk figure is the converter's own: the retime paths' delays are
   stop_start_sens_vclk_fs_per_mv (benches/meas_reference.py), measured at the same crossings.

Printed: tdc_noise_ps (sigma_phi, ps rms a conversion), tdc_noise_start_ps, tdc_noise_stop_ps,
tdc_noise_arbiter_ps, tdc_noise_refin_ps (the Schmitt node's part by its impulse sensitivity) and
tdc_noise_refin_window_ps (the same by the window, for comparison), tdc_noise_flicker_pct (the share of
sigma_phi^2 that flicker gives above F_LO_HZ), tdc_noise_phi_ps (STOP - START at the pins in the noise run: at
least PHI_CLEAR_PS, a clear decision for the latch), tdc_lock_ps (the lock point, the four conversions' mean),
tdc_lock_vdd_fs_per_mv, tdc_lock_vclk_fs_per_mv. A simulation that fails, a node that does not cross where it
should, a stand-in whose slope is off, a latch read near a tie, or a file missing or garbled raises
deck.DeckError (the blocks bench exits 1).
"""

import math
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from benches import deck

K_B = 1.380649e-23          # J/K
F_LO_HZ = 10e3              # the specification's jitter band starts here
F_C_HZ, F_C2_HZ = 1e10, 10 ** 10.5   # where |Y_j| gives a node's capacitance (points of the deck's sweep)
NOISE_DECK = "benches/tdc_noise.sp"
REFIN_DECK = "benches/tdc_noise_refin.sp"
REFIN_NODE = "xrs.s"         # hc_refin's Schmitt node: its part from its impulse sensitivity
LOCK_DECK = "benches/tdc_lock_supply.sp"
ARBITER = 20                # the middle arbiter
PHI_CLEAR_PS = 20.0         # the noise run's STOP - START at the pins, at least: a clear decision (deck: ~50 ps at tt)
PHI_MOVED_PS = 50.0         # a pass 1 within PHI_CLEAR_PS of a tie is run again with STOP about this far before START
LOCK_T0_S = 0.3e-9          # the lock deck's first source edges (its t0)

# ---- the nodes ------------------------------------------------------------------------------------
# Hierarchical names in benches/tdc_noise.sp; each node with the rail it swings on and the measured node
# that stands for it in pass 2 (itself, or, inside a run of identical line cells, the cell of the same kind
# and edge a few stages in, where the edges have settled to the run's own: edges() checks the slews agree).
_TDC = "xdut."


def _run(prefix, first, last, odd, even):
    """Line nodes prefix+first .. prefix+last, each standing for itself or for odd/even's representative."""
    return tuple((f"{_TDC}{prefix}{i}", "vdd", f"{_TDC}{prefix}{odd if i % 2 else even}")
                 for i in range(first, last + 1))


START_PATH = (
    ("xrs.s", "vclk", None), ("rins", "vclk", None),                      # hc_refin: Schmitt, inverter
    ("xst.s", "vclk", None), ("start", "vclk", None),                     # the START flop: its slave on clk itself
    (_TDC + "xps.pb", "vdd", None), (_TDC + "start_p", "vdd", None),      # hc_tdc's pulse generator
    (_TDC + "sm0", "vdd", None), *_run("sm", 1, 13, 5, 4),                # mid copies of the fast cell
    *_run("sm", 14, 17, 5, 4),                                            # dither cells (dither 0: fast)
    (_TDC + "sm18", "vdd", None), (_TDC + "s0", "vdd", None),             # the half step: 2 of 8 elements on
    (_TDC + "s1", "vdd", None), *_run("s", 2, ARBITER, 5, 6),            # slow cells up to the arbiter
    (f"{_TDC}xa{ARBITER}.ab", "vdd", None),                               # the arbiter's START tap
)
STOP_BEFORE = (                                    # walked back from STOP's edge: each the last crossing before
    ("xbuf.b", "vclk", None), ("xbuf.c", "vclk", None), ("xbuf.d", "vclk", None), ("c4", "vclk", None),
    ("xr3.s", "vclk", None),                                                         # the last retime flop (slave on clk)
)
STOP_AFTER = (
    ("stop", "vclk", None), (_TDC + "xpf.pb", "vdd", None), (_TDC + "stop_p", "vdd", None),
    (_TDC + "fm0", "vdd", None), *_run("fm", 1, 18, 5, 6), (_TDC + "f0", "vdd", None),   # mid copies of the slow cell
    (_TDC + "f1", "vdd", None), *_run("f", 2, ARBITER, 5, 6),            # fast cells up to the arbiter
    (f"{_TDC}xa{ARBITER}.bb", "vdd", None),
)
COUPLING = ("xbuf.a", "vclk", None)                # hc_buf's AC-coupled input: read at xbuf.b's crossing
LATCH = ((f"{_TDC}d{ARBITER}", "vdd", None), (f"{_TDC}xa{ARBITER}.y", "vdd", None))   # arbiter 20's x, y
SLEW_MATCH = 0.05                                  # a represented node's slew within 5 % of its representative's
LEAVE = 0.05                                       # a node has left its rail once 5 % of the rail away from it


# Nodes that pass 2 leaves free: the ideal sources' own (the deck's), and the nodes inside a measured node's
# driver (stacked devices: their noise reaches the node through the stack, so the node between is not held).
SOURCE_NODES = ("0", "vdd", "rsrc", "tank", "r2", "nin", "sel")
FREE_PREFIXES = ("xrs.xn", "xrs.xp", "xst.fs", "xr3.fs", _TDC + "xps.pn", _TDC + "xpf.pn",
                 f"{_TDC}xa{ARBITER}.px", f"{_TDC}xa{ARBITER}.py", "xbuf.xrf.")


def path_nodes():
    return [n for n, *_ in START_PATH + STOP_BEFORE + STOP_AFTER + (COUPLING,) + LATCH]


def held_nodes(names):
    """The nodes pass 2 holds at each bias point: every node of the run but the sources' and the free ones."""
    return [n for n in names[1:] if n not in SOURCE_NODES and not n.startswith(FREE_PREFIXES)]


# ---- pass 1: the edges ----------------------------------------------------------------------------

class NoiseError(deck.DeckError):
    """A node that does not cross where it should, or a file of the run that is missing or garbled."""


def read_raw(path):
    """(node names, rows x nodes) of an ngspice binary raw file of a transient: time first, then every node
    voltage (lower case, without v()); branch currents and devices' internal nodes (a '#' in the name) left
    out."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path.name}: missing")
    data = path.read_bytes()
    cut = data.find(b"Binary:\n")
    if cut < 0:
        raise NoiseError(f"{path.name}: not a binary raw file")
    lines = data[:cut].decode(errors="replace").split("\n")
    field = {line.split(":")[0]: line.split(":", 1)[1].strip() for line in lines if ":" in line}
    try:
        n_var, n_pts = int(field["No. Variables"]), int(field["No. Points"])
        first = next(i for i, line in enumerate(lines) if line.startswith("Variables:")) + 1
        variables = [lines[first + k].split() for k in range(n_var)]
        names, kinds = [v[1] for v in variables], [v[2] for v in variables]
    except (KeyError, ValueError, StopIteration, IndexError):
        raise NoiseError(f"{path.name}: unreadable header") from None
    if "complex" in field.get("Flags", "") or kinds[0] != "time":
        raise NoiseError(f"{path.name}: not a transient's real data")
    values = np.frombuffer(data[cut + 8:], dtype=np.float64)
    if values.size != n_var * n_pts:
        raise NoiseError(f"{path.name}: {values.size} values, the header promises {n_var * n_pts}")
    keep = [0] + [k for k in range(1, n_var) if kinds[k] == "voltage" and "#" not in names[k]]
    clean = ["time"] + [names[k][2:-1].lower() if names[k].lower().startswith("v(") else names[k].lower()
                        for k in keep[1:]]
    return clean, values.reshape(n_pts, n_var)[:, keep]


def crossings(t, v, level):
    """Times at which v(t) crosses level (linear between the two samples around it) and the slope there (V/s,
    signed): the derivative of the cubic through the two samples on each side (the secant at the ends)."""
    t, v = np.asarray(t, float), np.asarray(v, float) - level
    i = np.nonzero(np.signbit(v[:-1]) != np.signbit(v[1:]))[0]
    secant = (v[i + 1] - v[i]) / (t[i + 1] - t[i])
    times = t[i] - v[i] / secant
    slopes = secant.copy()
    for n, k in enumerate(i):
        if 1 <= k and k + 2 < len(t):
            slopes[n] = _cubic_slope(t[k - 1:k + 3], v[k - 1:k + 3], times[n])
    return times, slopes


def _cubic_slope(ts, vs, at):
    """d/dt at `at` of the cubic through four points (Lagrange form)."""
    total = 0.0
    for j in range(4):
        others = [m for m in range(4) if m != j]
        denominator = np.prod([ts[j] - ts[m] for m in others])
        # d/dt of prod over m of (t - t_m): sum over m of prod over the rest
        derivative = sum(np.prod([at - ts[q] for q in others if q != m]) for m in others)
        total += vs[j] * derivative / denominator
    return float(total)


def first_after(t, v, level, t_from, name):
    """The first crossing of level after t_from: (time, slope)."""
    times, slopes = crossings(t, v, level)
    later = np.nonzero(times > t_from)[0]
    if not later.size:
        raise NoiseError(f"{name} does not cross {level:.3f} V after {t_from * 1e9:.4f} ns")
    return float(times[later[0]]), float(slopes[later[0]])


def last_before(t, v, level, t_to, name):
    """The last crossing of level before t_to: (time, slope)."""
    times, slopes = crossings(t, v, level)
    earlier = np.nonzero(times < t_to)[0]
    if not earlier.size:
        raise NoiseError(f"{name} does not cross {level:.3f} V before {t_to * 1e9:.4f} ns")
    return float(times[earlier[-1]]), float(slopes[earlier[-1]])


def slope_at(t, v, t_at):
    """dv/dt at t_at (V/s): the derivative of the cubic through the two samples on each side."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    k = int(np.clip(np.searchsorted(t, t_at) - 1, 1, len(t) - 3))
    return _cubic_slope(t[k - 1:k + 3], v[k - 1:k + 3], t_at)


def leave_time(t, v, rail_v, t_cross, rising, eps=LEAVE):
    """The last time before t_cross at which v was still within eps*rail of the rail it leaves (0 for a rising
    edge, the rail for a falling one), interpolated; None if it was never there in the record."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    before = t < t_cross
    level = eps * rail_v if rising else (1.0 - eps) * rail_v
    beyond = (v <= level) if rising else (v >= level)
    k = np.nonzero(before & beyond)[0]
    if not len(k) or k[-1] + 1 >= len(t):
        return None
    k = k[-1]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


class Edge(NamedTuple):
    """One node's edge: its name, path (start, stop, arbiter), rail (V), crossing time (s), slope (V/s, signed),
    the measured node that stands for it in pass 2, and its window (s): from leaving its rail to the crossing
    (half the rail over the slope for a node that never sits at a rail)."""

    name: str
    group: str
    rail_v: float
    t_s: float
    slope: float
    rep: str
    tau_s: float


def edges(names, data, vdd, t_from, latch=True):
    """Every path node's edge, in the order of each path.

    START's nodes: each the first crossing of half its rail after the one before (from t_from, the window's
    start). STOP's: its first rising edge after t_from; the nodes before it (hc_buf, the last flop) walked
    back, each the last crossing before the next; the TDC's nodes after it walked on. hc_buf's coupling node
    at its first inverter's crossing. The latch: whichever of x and y crosses first after the first of the
    taps (the winner's input; latch=False: the paths alone). A node that stands for another must have its
    slope and window within SLEW_MATCH of its representative's.
    """
    t = data[:, 0]
    column = {name: data[:, k] for k, name in enumerate(names)}
    for name in path_nodes()[:len(path_nodes()) - (0 if latch else len(LATCH))] + ["vclk"]:
        if name not in column:
            raise NoiseError(f"edges.raw lacks {name}")
    rails = {"vdd": vdd, "vclk": float(np.median(column["vclk"]))}

    def edge(name, group, rail, rep, crossing):
        t_c, slope = crossing
        left = leave_time(t, column[name], rails[rail], t_c, slope > 0)
        tau = t_c - left if left is not None and left < t_c else rails[rail] / 2 / abs(slope)
        return Edge(name, group, rails[rail], t_c, slope, rep or name, tau)

    out, t_prev = [], t_from
    for name, rail, rep in START_PATH:
        out.append(edge(name, "start", rail, rep, first_after(t, column[name], rails[rail] / 2, t_prev, name)))
        t_prev = out[-1].t_s
    stop = first_after(t, column["stop"], rails["vclk"] / 2, t_from, "stop")
    if stop[1] <= 0:
        raise NoiseError("stop's first edge in the window falls: the window starts inside a STOP pulse")
    before, t_next = [], stop[0]
    for name, rail, rep in reversed(STOP_BEFORE):
        before.insert(0, edge(name, "stop", rail, rep, last_before(t, column[name], rails[rail] / 2, t_next, name)))
        t_next = before[0].t_s
    name, rail, rep = COUPLING
    out += [edge(name, "stop", rail, rep, (before[0].t_s, slope_at(t, column[name], before[0].t_s)))] + before
    t_prev = stop[0]
    for name, rail, rep in STOP_AFTER:
        crossing = stop if name == "stop" else first_after(t, column[name], rails[rail] / 2, t_prev, name)
        out.append(edge(name, "stop", rail, rep, crossing))
        t_prev = out[-1].t_s
    if latch:
        taps = min(e.t_s for e in out if e.name.endswith((".ab", ".bb")))     # the winner's input
        crossed = []
        for name, rail, rep in LATCH:
            try:
                crossing = first_after(t, column[name], rails[rail] / 2, taps, name)
                crossed.append(edge(name, "arbiter", rail, rep, crossing))
            except NoiseError:
                continue
        if not crossed:
            raise NoiseError(f"neither latch node of arbiter {ARBITER} crosses after its taps")
        out.append(min(crossed, key=lambda e: e.t_s))
    check_representatives(out)
    return out


def check_representatives(edge_list):
    """Each node that another stands for is in the list, and each stand-in's slope and window are within
    SLEW_MATCH of its representative's (same edge, settled run)."""
    rep = {e.name: e for e in edge_list}
    for e in edge_list:
        if e.rep not in rep:
            raise NoiseError(f"{e.name}'s representative {e.rep} has no edge")
        for what, ratio in (("slope", e.slope / rep[e.rep].slope), ("window", e.tau_s / rep[e.rep].tau_s)):
            if abs(ratio - 1.0) > SLEW_MATCH:
                raise NoiseError(f"{e.name}'s {what} is {ratio:.3f} of its representative {e.rep}'s: not a settled run")


def measured(edge_list):
    """The edges that pass 2 measures (each its own representative), in order."""
    return [e for e in edge_list if e.rep == e.name]


def bias_points(names, data, edge_list):
    """{node: its voltage at each measured node's crossing} for every held node: pass 2's tables."""
    t = data[:, 0]
    times = [e.t_s for e in measured(edge_list)]
    held = set(held_nodes(names))
    return {n: np.interp(times, t, data[:, k]) for k, n in enumerate(names) if n in held}


def forcing_text(edge_list, table):
    """Pass 2's extra lines: sel, and for each held node an ideal source Bf = pwl(v(sel)) of its bias points;
    a measured node j's through a 0 V sense source Vs_j, with H_j (i_j: 1 V per A of Vs_j)."""
    index = {e.name: j for j, e in enumerate(measured(edge_list))}
    missing = [name for name in index if name not in table]
    if missing:
        raise NoiseError(f"measured nodes not held in pass 2: {missing}")
    lines = ["* bias points (benches/meas_tdc_noise.py, from pass 1)", "Vsel sel 0 0"]
    for k, (node, values) in enumerate(table.items()):
        points = [f"{j}, {v:.6g}" for j, v in enumerate(values)]
        if len(points) == 1:
            points.append(f"1, {values[0]:.6g}")
        pwl = f"V=pwl(v(sel), {', '.join(points)})"
        if node in index:
            j = index[node]
            lines += [f"Bf_{j} nf_{j} 0 {pwl}", f"Vs_{j} nf_{j} {node} dc 0 ac 0", f"H_{j} i_{j} 0 Vs_{j} 1"]
        else:
            lines.append(f"Bh_{k} {node} 0 {pwl}")
    return "\n".join(lines)


# ---- pass 2: the noise at each bias point, and the timing noise -----------------------------------

def read_spectrum(path):
    """(f Hz, sqrt(S_i) A/rtHz, |Y| S) of a noise_j file (wrdata: `f onoise f inoise` a line, f rising):
    onoise is the noise current into the node (1 V per A), inoise the same over the gain from the node's
    own 1 V, |Y_j|."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path.name}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise NoiseError(f"{path.name}: unreadable") from None
    if (data.shape[1] != 4 or data.shape[0] < 10 or not np.all(np.isfinite(data)) or np.any(data[:, 1:4:2] <= 0)
            or np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 0] != data[:, 2])):
        raise NoiseError(f"{path.name}: expected rising frequencies with two positive densities, {data.shape}")
    return data[:, 0], data[:, 1], data[:, 1] / data[:, 3]


def capacitance_f(f_hz, y_abs, f1=F_C_HZ, f2=F_C2_HZ):
    """C from |Y|^2 = g^2 + (2 pi f C)^2 at two frequencies (the node's capacitance with its neighbours held)."""
    y1, y2 = (float(np.exp(np.interp(math.log(f), np.log(f_hz), np.log(y_abs)))) for f in (f1, f2))
    c2 = (y2 ** 2 - y1 ** 2) / ((2 * math.pi) ** 2 * (f2 ** 2 - f1 ** 2))
    if not c2 > 0:
        raise NoiseError(f"|Y| does not rise with frequency ({y1:.3g} S at {f1:.3g} Hz, {y2:.3g} S at {f2:.3g} Hz)")
    return math.sqrt(c2)


def window_charge_c2(f_hz, s_i, tau_s, f_lo=F_LO_HZ):
    """integral of S_i(f) sin^2(pi f tau)/(pi f)^2 df from f_lo (C^2): the charge a current of one-sided density
    S_i (A^2/Hz, given at f_hz, log-log interpolated) puts on a node over a window tau, with the tail past
    the last frequency taken as S_i(f_max)/(2 pi^2 f_max) (the kernel's mean there)."""
    f_hz, s_i = np.asarray(f_hz, float), np.asarray(s_i, float)
    if tau_s <= 0 or np.any(s_i < 0) or f_hz[0] > f_lo:
        raise ValueError("a window, a density and a spectrum from f_lo on are needed")
    grid = np.logspace(math.log10(f_lo), math.log10(f_hz[-1]), 40001)
    s = np.exp(np.interp(np.log(grid), np.log(f_hz), np.log(np.maximum(s_i, 1e-300))))
    kernel = np.sin(math.pi * grid * tau_s) ** 2 / (math.pi * grid) ** 2
    y = s * kernel
    body = float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(grid)))
    return body + float(s[-1] / (2 * math.pi ** 2 * grid[-1]))


def sigma_node_s(f_hz, s_i, c_f, slew_v_per_s, tau_s, temp_k, f_lo=F_LO_HZ, kt_c=True):
    """A node's crossing error (s rms): sqrt(window charge over tau + k T C) / (C |slew|) (kt_c=False: the
    window's part alone)."""
    slew = abs(slew_v_per_s)
    if c_f <= 0 or slew <= 0:
        raise ValueError(f"a capacitance and a slew are needed (C = {c_f:.3g} F, slew = {slew:.3g} V/s)")
    q2 = window_charge_c2(f_hz, s_i, tau_s, f_lo) + (K_B * temp_k * c_f if kt_c else 0.0)
    return math.sqrt(q2) / (c_f * slew)


def white_of(f_hz, s_i, f_white=1e9):
    """The same spectrum with its flicker taken out: S_i above f_white as it is, below it held at S_i(f_white)."""
    f_hz, s_i = np.asarray(f_hz, float), np.asarray(s_i, float)
    level = float(np.exp(np.interp(math.log(f_white), np.log(f_hz), np.log(s_i))))
    return np.where(f_hz < f_white, level, s_i)


def sum_groups(edge_list, sigma_of):
    """(start, stop, arbiter) rms in s: each node's sigma (its representative's) added as powers; the arbiter
    counts twice its winner (both latch nodes start alike)."""
    out = {"start": 0.0, "stop": 0.0, "arbiter": 0.0}
    for e in edge_list:
        out[e.group] += sigma_of[e.rep] ** 2 * (2 if e.group == "arbiter" else 1)
    return {key: math.sqrt(value) for key, value in out.items()}


def noise_figures(edge_list, spectra, temp_k, isf=None):
    """The printed noise figures from the edges and pass 2's spectra (f, sqrt(S_i), |Y|), one a measured node;
    and each measured node's sigma (s) and capacitance (F). isf = (offsets, Gamma) of hc_refin's Schmitt node:
    its sigma from them (isf_sigma_s) in place of its window's."""
    sigma, white, cap, extra = {}, {}, {}, {}
    for e, (f, amp, y_abs) in zip(measured(edge_list), spectra):
        c_f = cap[e.name] = capacitance_f(f, y_abs)
        s_i = np.asarray(amp, float) ** 2
        sigma[e.name] = sigma_node_s(f, s_i, c_f, e.slope, e.tau_s, temp_k)
        white[e.name] = sigma_node_s(f, white_of(f, s_i), c_f, e.slope, e.tau_s, temp_k)
        if e.name == REFIN_NODE and isf is not None:
            extra["tdc_noise_refin_window_ps"] = sigma[e.name] * 1e12
            sigma[e.name] = isf_sigma_s(*isf, f, s_i)
            white[e.name] = isf_sigma_s(*isf, f, white_of(f, s_i))
            extra["tdc_noise_refin_ps"] = sigma[e.name] * 1e12
    groups, groups_white = sum_groups(edge_list, sigma), sum_groups(edge_list, white)
    total2 = sum(v ** 2 for v in groups.values())
    white2 = sum(v ** 2 for v in groups_white.values())
    t_of = {e.name: e.t_s for e in edge_list}
    return {
        "tdc_noise_ps": math.sqrt(total2) * 1e12,
        "tdc_noise_start_ps": groups["start"] * 1e12,
        "tdc_noise_stop_ps": groups["stop"] * 1e12,
        "tdc_noise_arbiter_ps": groups["arbiter"] * 1e12,
        "tdc_noise_flicker_pct": 100.0 * (total2 - white2) / total2,
        "tdc_noise_phi_ps": (t_of["stop"] - t_of["start"]) * 1e12,
    } | extra, sigma, cap


def moved_t_ref_s(phi_ps):
    """The reference's delay for a second pass 1 whose STOP - START at the pins was phi_ps: None if phi_ps is
    clear of a tie (|phi| >= PHI_CLEAR_PS), else phi + PHI_MOVED_PS later (in s), so STOP leads by PHI_MOVED_PS."""
    return None if abs(phi_ps) >= PHI_CLEAR_PS else (phi_ps + PHI_MOVED_PS) * 1e-12


def run_edges(a_side_v, name="tdc_noise"):
    """Pass 1, the tank's swing a_side_v a side: (edges, bias-point table, the reference's delay t_ref in s);
    removes the ~150 MB raw file it read. The deck's t_ref = 0 puts STOP ~50 ps after START at tt; where STOP -
    START at the pins comes out within PHI_CLEAR_PS of a tie (14 ps at ss_125C_1v71), pass 1 runs once more with
    the reference phi + PHI_MOVED_PS later, so that STOP leads START by about PHI_MOVED_PS (one rerun, by count)."""
    folder = deck.workdir(name)
    t_ref_s = 0.0
    for attempt in range(2):
        (folder / "edges.raw").unlink(missing_ok=True)
        deck.run(NOISE_DECK, name=name, params={"pass": 1, "a_side": f"{a_side_v:.4f}", "t_ref": f"{t_ref_s:.6g}"},
                 extra=".option klu")
        names, data = read_raw(folder / "edges.raw")
        edge_list = edges(names, data, float(deck.corner()["vdd"]), float(data[0, 0]))
        t_of = {e.name: e.t_s for e in edge_list}
        moved = moved_t_ref_s((t_of["stop"] - t_of["start"]) * 1e12)
        if moved is None or attempt:
            break
        t_ref_s = moved
    table = bias_points(names, data, edge_list)
    (folder / "edges.raw").unlink()
    return edge_list, table, t_ref_s


def run_bias_points(edge_list, table, a_side_v, name="tdc_noise", t_ref_s=0.0):
    """Pass 2: the noise at each measured node's bias point (pass 1's reference delay t_ref_s); its spectra
    (f, sqrt(S_i), |Y|)."""
    folder = deck.workdir(name)
    for stale in folder.glob("noise_*"):
        stale.unlink()
    n_meas = len(measured(edge_list))
    deck.run(NOISE_DECK, name=name, params={"pass": 2, "n_meas": n_meas, "a_side": f"{a_side_v:.4f}",
                                            "t_ref": f"{t_ref_s:.6g}"},
             extra=forcing_text(edge_list, table))
    return [read_spectrum(folder / f"noise_{j}") for j in range(n_meas)]


# ---- hc_refin's Schmitt node: impulse sensitivity (benches/tdc_noise_refin.sp) -------------------------

def read_isf(path):
    """(offsets s, Gamma s/C) of refin_isf.txt (`offset gamma` a line, offsets rising, at least 10)."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path.name}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise NoiseError(f"{path.name}: unreadable") from None
    if data.shape[1] != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path.name}: expected rising offsets with a finite sensitivity each, {data.shape}")
    return data[:, 0], data[:, 1]


def isf_sigma_s(offsets_s, gamma_s_per_c, f_hz, s_i):
    """A node's crossing error from its impulse sensitivity: sigma^2 = (1/2) integral Gamma(t)^2 S dt, S the
    node's noise current at its crossing's bias point taken as white over the sensitivity's width (flicker
    counted as the window's kernel counts it). The early part of the window, where the node's holding device
    still carries less current than at the crossing, is taken at the crossing's density: an upper bound."""
    t, g = np.asarray(offsets_s, float), np.asarray(gamma_s_per_c, float)
    g2 = float(np.sum((g[1:] ** 2 + g[:-1] ** 2) / 2 * np.diff(t)))
    if not g2 > 0:
        raise NoiseError("the impulse sensitivity is zero over the offsets")
    width = g2 / float(np.max(g ** 2))
    return math.sqrt(0.5 * g2 * equivalent_white(f_hz, s_i, width))


def refin_isf():
    """benches/tdc_noise_refin.sp: (offsets, Gamma) of hc_refin's Schmitt node at this corner."""
    folder = deck.workdir("tdc_noise_refin")
    (folder / "refin_isf.txt").unlink(missing_ok=True)
    deck.run(REFIN_DECK, name="tdc_noise_refin")
    return read_isf(folder / "refin_isf.txt")


def timing_noise(a_side_v):
    """Passes 1 and 2 of benches/tdc_noise.sp with the tank's swing a_side_v a side: the noise figures, and
    START's line time from its pin to arbiter 20's tap (s); nodes.txt lists every node's part."""
    temp_k = float(deck.corner()["temp"]) + 273.15
    edge_list, table, t_ref_s = run_edges(a_side_v)
    spectra = run_bias_points(edge_list, table, a_side_v, t_ref_s=t_ref_s)
    figures, sigma, c_of = noise_figures(edge_list, spectra, temp_k, isf=refin_isf())
    with open(deck.workdir("tdc_noise") / "nodes.txt", "w") as out:
        out.write("node group t_ns slope_v_per_ns tau_ps c_ff sigma_fs represented_by\n")
        for e in edge_list:
            out.write(f"{e.name} {e.group} {e.t_s * 1e9:.5f} {e.slope * 1e-9:.4f} {e.tau_s * 1e12:.2f} "
                      f"{c_of[e.rep] * 1e15:.4f} {sigma[e.rep] * 1e15:.3f} {e.rep}\n")
    t_of = {e.name: e.t_s for e in edge_list}
    if abs(figures["tdc_noise_phi_ps"]) < PHI_CLEAR_PS:
        raise NoiseError(f"STOP - START at the pins is {figures['tdc_noise_phi_ps']:.1f} ps: arbiter {ARBITER}'s latch "
                         f"is read near a tie, where its slope says nothing of its input-referred noise")
    return figures, t_of[START_PATH[-1][0]] - t_of["start"]


# ---- the check: noisy transients (pass 3) -----------------------------------------------------------

N_CHECK_SEEDS = 5           # noisy transients of the check (and one reference): ~7 min each at tt
T_NOISE_S = 2e-12           # the check's sources take a new value this often (white to ~150 GHz; the windows'
                            # kernels fall past 1/tau ~ 30 GHz)


def equivalent_white(f_hz, s_i, tau_s):
    """The white density that puts the same charge on a node over its window as S_i(f) does (A^2/Hz)."""
    return 2.0 * window_charge_c2(f_hz, s_i, tau_s) / tau_s


def noise_sources_text(edge_list, spectra, t_noise_s=T_NOISE_S):
    """Pass 3's sources: on every START and STOP path node a Gaussian current of one-sided density
    S = 2 sigma^2 t_noise (held t_noise) equal to the node's equivalent white density (its representative's
    spectrum over its own window tau), switched on from t_c - tau to t_c + tau by a PWL source (zero at the
    operating point: a B source's time is not, and an .op that saw the sources moved every edge by ps), times
    v(scale); and .save of the nodes."""
    spectrum = {e.name: sp for e, sp in zip(measured(edge_list), spectra)}
    lines = ["* the check's noise sources (benches/meas_tdc_noise.py, sized from pass 2's .noise)",
             "Vscale scale 0 dc 1"]
    nodes = [e for e in edge_list if e.group in ("start", "stop")]
    for k, e in enumerate(nodes):
        f, amp, _ = spectrum[e.rep]
        tau = e.tau_s
        sigma = math.sqrt(equivalent_white(f, np.asarray(amp) ** 2, tau) / (2.0 * t_noise_s))
        on, off = e.t_s - tau, e.t_s + tau
        lines.append(f"Vnz{k} nz{k} 0 dc 0 trrandom(2 {t_noise_s:.4g} 0 {sigma:.6g} 0)")
        lines.append(f"Vgz{k} gz{k} 0 PWL(0 0 {on - 5e-12:.6g} 0 {on:.6g} 1 {off:.6g} 1 {off + 5e-12:.6g} 0)")
        lines.append(f"Bnz{k} 0 {e.name} I=v(nz{k})*v(scale)*v(gz{k})")
    names = [e.name for e in nodes] + ["vclk"]
    lines += [".save " + " ".join(f"v({n})" for n in names[i:i + 8]) for i in range(0, len(names), 8)]
    return "\n".join(lines)


def check_deviations_s(edge_list, runs, t_from):
    """{node: [crossing time less the reference's, one a noisy run]} from the check's runs (names, data), the
    first the reference; each run's edges found as pass 1's are."""
    vdd = float(deck.corner()["vdd"])
    nodes = [e.name for e in edge_list if e.group in ("start", "stop")]

    def times(names, data):
        found = edges(names, data, vdd, t_from, latch=False)
        return {e.name: e.t_s for e in found}

    reference = times(*runs[0])
    noisy = [times(*run) for run in runs[1:]]
    return {n: np.array([r[n] - reference[n] for r in noisy]) for n in nodes}


def check_figures(edge_list, deviations, sigma_window):
    """The check's comparison. Over the noisy runs: the spread of STOP - START at the arbiter's taps (both
    paths), and the pooled variance of each run of like cells' increments (a node's move less the move of
    the node before it: the noise it took in itself); against the bias-point method's window parts."""
    start = [e for e in edge_list if e.group == "start"]
    stop = [e for e in edge_list if e.group == "stop"]
    d = deviations[start[-1].name] - deviations[stop[-1].name]
    a_paths = math.sqrt(sum(sigma_window[e.rep] ** 2 for e in start + stop))
    out = {"check_paths_ps": float(np.sqrt(np.mean(d ** 2))) * 1e12, "bias_points_paths_ps": a_paths * 1e12}
    for label, chain in (("start_slow", "s"), ("stop_fast", "f"), ("stop_mid", "fm"), ("start_mid", "sm")):
        names = [e.name for e in start + stop if e.rep != e.name and e.name.startswith(_TDC + chain)
                 and e.name[len(_TDC + chain):].isdigit()]
        order = {e.name: i for i, e in enumerate(start + stop)}
        prev = {e.name: (start + stop)[order[e.name] - 1].name for e in start + stop if order[e.name] > 0}
        inc = [deviations[n] - deviations[prev[n]] for n in names]
        b = float(np.mean(np.concatenate(inc) ** 2))
        a = float(np.mean([sigma_window[n_rep] ** 2 for n_rep in
                           [next(e.rep for e in start + stop if e.name == n) for n in names]]))
        out[f"check_{label}_fs"] = math.sqrt(b) * 1e15
        out[f"bias_points_{label}_fs"] = math.sqrt(a) * 1e15
    return out


def check_transient(a_side_v, n_seeds=N_CHECK_SEEDS, t_end="3.3n"):
    """The second method at the corner (tt, once): passes 1 and 2, then the reference and n_seeds noisy
    transients with the sources switched on over each node's edge (pass 3), to t_end (past arbiter 20's taps
    at tt: 3.1 ns)."""
    name = "tdc_noise_check"
    temp_k = float(deck.corner()["temp"]) + 273.15
    edge_list, table, t_ref_s = run_edges(a_side_v, name)
    spectra = run_bias_points(edge_list, table, a_side_v, name, t_ref_s=t_ref_s)
    figures, sigma, cap = noise_figures(edge_list, spectra, temp_k)
    window = {}
    for e, (f, amp, y_abs) in zip(measured(edge_list), spectra):
        window[e.name] = sigma_node_s(f, np.asarray(amp) ** 2, cap[e.name], e.slope, e.tau_s, temp_k, kt_c=False)
    folder = deck.workdir(name)
    for stale in folder.glob("check_*"):
        stale.unlink()
    deck.run(NOISE_DECK, name=name, params={"pass": 3, "n_seeds": n_seeds, "t_noise": f"{T_NOISE_S:.4g}",
                                            "t_end": t_end, "a_side": f"{a_side_v:.4f}", "t_ref": f"{t_ref_s:.6g}"},
             extra=".option klu\n" + noise_sources_text(edge_list, spectra))
    runs = [read_raw(folder / f"check_{k}") for k in range(n_seeds + 1)]
    t_from = float(runs[0][1][0, 0])
    deviations = check_deviations_s(edge_list, runs, t_from)
    return figures | check_figures(edge_list, deviations, window)


# ---- the lock point against the supplies (benches/tdc_lock_supply.sp) ---------------------------------

DV_LOCK_V = 0.05            # each step, either way
LOCK_STEPS = ((-1, 0), (1, 0), (0, -1), (0, 1))   # (vdd, vclk) of each conversion, in steps of DV_LOCK_V
LOCK_COLUMNS = ("start", "stop", "vdd_t", "vclk_f", "xdut.xa19.ab", "xdut.xa19.bb", "xdut.xa20.ab", "xdut.xa20.bb")


def read_table(path, columns):
    """{name: values} of a wrdata file written with wr_singlescale and wr_vecnames: `time v(a) ...`."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path.name}: missing")
    lines = path.read_text().split("\n")
    header = [word[2:-1] if word.startswith("v(") else word for word in lines[0].split()] if lines else []
    if header != ["time", *columns]:
        raise NoiseError(f"{path.name}: header {header[:4]}..., expected time and {len(columns)} vectors")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise NoiseError(f"{path.name}: a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header) or data.shape[0] < 10 or np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path.name}: expected rows of {len(header)} numbers in rising time")
    return {name: data[:, k] for k, name in enumerate(header)}


def lock_point_s(table, t_from, t_to):
    """One conversion's lock point: phi_lock = (phi_19 + phi_20)/2, phi_i = (A_i - START) - (B_i - STOP),
    with START and STOP the pins' first rising crossings of half their rail after t_from and A_i, B_i the
    taps' first crossings of half the TDC's rail after them; all before t_to."""
    t = table["time"]
    window = (t >= t_from) & (t < t_to)
    if window.sum() < 10:
        raise NoiseError(f"no samples between {t_from:.4g} and {t_to:.4g} s")
    tw = t[window]
    rail_clk = float(np.median(table["vclk_f"][window]))
    rail_tdc = float(np.median(table["vdd_t"][window]))

    def first(name, level, after, rising=None):
        times, slopes = crossings(tw, table[name][window], level)
        keep = (times > after) & ((slopes > 0) if rising else True)
        if not keep.any():
            raise NoiseError(f"{name} does not cross {level:.3f} V between {after:.4g} and {t_to:.4g} s")
        return float(times[keep][0])

    t_start = first("start", rail_clk / 2, t_from, rising=True)
    t_stop = first("stop", rail_clk / 2, t_from, rising=True)
    phi = [(first(f"xdut.xa{i}.ab", rail_tdc / 2, t_start) - t_start)
           - (first(f"xdut.xa{i}.bb", rail_tdc / 2, t_stop) - t_stop) for i in (ARBITER - 1, ARBITER)]
    return (phi[0] + phi[1]) / 2.0


def lock_figures(locks_s, dv_v=DV_LOCK_V, steps=LOCK_STEPS):
    """tdc_lock_ps (the four conversions' mean: the nominal supplies' to second order) and the central
    differences tdc_lock_vdd_fs_per_mv, tdc_lock_vclk_fs_per_mv (d phi_lock / d V, fs/mV)."""
    if len(locks_s) != len(steps):
        raise NoiseError(f"{len(locks_s)} conversions, {len(steps)} expected")
    lock = dict(zip(steps, locks_s))
    dv_mv = dv_v * 1e3
    return {
        "tdc_lock_ps": float(np.mean(locks_s)) * 1e12,
        "tdc_lock_vdd_fs_per_mv": (lock[(1, 0)] - lock[(-1, 0)]) * 1e15 / (2 * dv_mv),
        "tdc_lock_vclk_fs_per_mv": (lock[(0, 1)] - lock[(0, -1)]) * 1e15 / (2 * dv_mv),
    }


def lock_period_s(line_s):
    """The lock deck's t_conv: the pins ~0.4 ns after the source edges, the line to arbiter 20 (line_s, from
    the noise run at this corner, 5 % over), the next step 0.25 ns before the next edges, 0.35 ns to spare."""
    return 1.05 * line_s + 1.0e-9


def lock_supply(line_s):
    """benches/tdc_lock_supply.sp and its figures; line_s: START's pin to arbiter 20's tap at this corner."""
    t0, t_conv = LOCK_T0_S, lock_period_s(line_s)
    deck.run(LOCK_DECK, name="tdc_lock_supply", params={"dv": DV_LOCK_V, "n_conv": len(LOCK_STEPS),
                                                         "t0": f"{t0:.6g}", "t_conv": f"{t_conv:.6g}"})
    table = read_table(deck.workdir("tdc_lock_supply") / "lock.txt", LOCK_COLUMNS)
    locks = [lock_point_s(table, t0 + k * t_conv, t0 + (k + 1) * t_conv) for k in range(len(LOCK_STEPS))]
    return lock_figures(locks)


def measure(measured):
    """measured must hold the oscillator's swing (amp_vpp_diff, its differential peak to peak: a quarter of it a
    side), measured before this in the same run, as benches/meas_kick.py takes it."""
    if "amp_vpp_diff" not in measured:
        raise deck.DeckError("the TDC noise measurement needs amp_vpp_diff from the oscillator's, measured before it "
                             "in the same run (python3 -m benches.blocks --only oscillator tdc_noise)")
    began = time.time()
    figures, line_s = timing_noise(measured["amp_vpp_diff"] / 4.0)
    middle = time.time()
    figures |= lock_supply(line_s)
    print(f"# tdc_noise: timing noise {(middle - began) / 60:.2f} min, "
          f"lock point {(time.time() - middle) / 60:.2f} min",
          file=sys.stderr, flush=True)
    return figures


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "--check":
        sys.exit("usage: python3 -m benches.meas_tdc_noise --check A_SIDE_V   (the second method, once at tt; the\n"
                 "tank's swing a side, a quarter of the oscillator's amp_vpp_diff at the corner)")
    for key, value in check_transient(float(sys.argv[2])).items():
        print(f"{key} = {value:.6g}")
