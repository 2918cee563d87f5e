"""The `loop` bench: the loop's transistor run (the specification, 'The loop's two runs'), and the whole
40-cycle transistor loop that `make main` and `make loop-corners` run outside the sign-off.

Every analog block is transistors (levels/hc_pll.spice) and the logic is real (hc_cosim_top in d_cosim),
started on the band, fine code and integrator at which the loop locks at the corner, with the reference
edge 100 ps (+-10 ps) from the lock point. Benches share no results, so what the start state and the model
need is measured here, at the corner:

1. the band and fine code whose free-running frequency is nearest f0 = 32 x 125 MHz, and the fine step
   K there: hc_dco alone on ideal rails (benches/osc_free.sp at the loop deck's time step and charge
   tolerance, since trap's reading of an LC frequency depends on them; a search by count);
2. the TDC's transfer (benches/meas_tdc.py, as the blocks bench measures it: the tdc bench's pilot, one
   conversion, gives every code boundary, so the step, span, lock point and dither delays), which the model
   needs, and the logic's power (benches.logic_power): both need nothing of the start state, so they run on a
   worker beside the main line of runs, the pilot beside step 1 and the power beside the run (two runs at once
   at most);
3. the code nearest f0 on the loop's own rails, and K there: the loop's rails move the frequency off hc_dco's by
   up to 7.4 MHz (ss_125C_1v71), 17-21 codes, and its K by 3-8 % (model_match 47.8 % at ff_n40C_1v89 with
   hc_dco's). Rails runs (rails_frequency_hz: benches/settle_chain.sp, the chain from the tank to STOP on hc_bias,
   hc_ldo and hc_ldo_clk with its loads, the codes held by DC sources, no TDC and no logic, a third of a probe's
   cost), read as a probe reads f_held over the last of as many cycles: at hc_dco's code, giving the code nearest f0
   by hc_dco's K (loop_fine); when that lies K_LOOP_CODES or more away, at that code too, giving the code nearest f0
   by the two runs' slope; then K_FIT_CODES either side of that code, beside the probe. K is the least-squares
   slope through all of them (rails_k_hz): at ff_n40C_1v89 a rails run reads ~0.18 MHz rms off a line through
   its neighbours, as a probe's reading moves, so K from two codes 8 apart would scatter by ~40 kHz there;
4. the probe: benches/loop_pll.sp held at that code for RELEASE_CYCLE cycles. It gives where STOP falls and
   the oscillator's frequency on the loop's own regulators over the last held cycle, f_held (32 periods between
   two STOP edges: the frequency still rises over the held cycles as the rails settle, and a two-cycle window
   read it ~1.6 MHz low, which the loop then met as a phase drift). No cheaper run tells where STOP falls: the
   deck with hc_tdc left out (its pins loaded as hc_tdc loads them) put the /32 edge 28 periods earlier at
   ss_n40C_1v71, and 8 at ss_125C_1v71, than the whole deck (the dividers start in another state);
5. the integrator preset at which the loop's frequency is f0, integ = fine + (f0 - f_held)/K, from the probe,
   which must lie within HELD_OFF_MAX_CODES of the held code (the run starts on the locking code; else a second
   probe holds the code nearest the preset, PROBE_RUNS in all, and then the bench stops). The held code
   stays the one that the probe ran, so that before release the run is that probe again: nothing else that
   reaches the oscillator changes (the integrator preset does not show before release: the same edges to
   0.01 ps with integ 58.5 and 36.51 at ss_125C_1v71);
6. the reference's delay, so that STOP comes 100 ps after START at the release cycle: STOP does not move with
   the reference before release, and when the move takes the /32 edge next to the probe's, that edge lies
   32 periods of f_held away (reference_shift_ns);
7. the run: released at RELEASE_CYCLE, then cycles_after cycles: ten for the bench (about 120 ns), 41 for
   the whole loop (`--cycles 41`).
Wall time (signoff sim loop --samples 0 -j 1, this machine, 2026-12-21): 3.9 / 4.0 / 4.2 / 4.6 min at tt /
ss_125C_1v71 / ss_n40C_1v71 / ff_n40C_1v89, the run ~60 % of it and the probe ~20 %; at tt, ss_n40C_1v71 and
ff_n40C_1v89 the bench with two whole-deck probes, run beside it under the same load, took 5.1 / 4.8 / 5.3 min.

Figures (the functions below, from the run's edges.txt and tank.txt):
- count_errors: reference cycles, from the release cycle on, whose STOP is not 32 tank periods after the
  last (rising zero crossings of the tank's differential voltage between consecutive STOP edges, every rising
  crossing of STOP counted); a cycle with no STOP edge of its own, or with two, counts; stop_glitches: STOP's
  rising crossings that are no /32 edge (a runt on its falling edge), from the last held cycle on;
- wrong_sign_cycles: cycles from the third after release to the tenth in which |STOP - START| does not fall;
- power_mw: the 1.8 V supply's mean power over the last 10 cycles plus the logic's power from OpenSTA at
  tt (benches.logic_power, stated as such), and its two parts;
- step_error_pct: the model (model/loop.py's step_response, the real logic under cocotb) run from this run's
  start (STOP - START at the release cycle), codes and held frequency, with the TDC's transfer and K measured
  here; the RMS over the cycles after the loop's delay (the third after release to the tenth) of the
  difference in STOP - START, as a share of the RMS of this run's change from its start;
- the whole loop's run also prints phase_error_ps (largest |STOP - START| over the last 10 cycles).
Also printed: the start state, the TDC's transfer, the model's last phase, the codes held before release, the
rails runs' count and the rms of their residuals from K's line (rails_runs, k_rails_resid_khz), and
wall_min. The model's phases go to model_phi.txt in the run's folder. The run's edges
stay in its folder (edges.txt) for the lock plot (report.plots). With --record FILE, the figures, or the
failure, are written to FILE with the command, corner, commit and time.
"""

import argparse
import concurrent.futures
import datetime
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from benches import deck, logic_power, meas_oscillator, meas_tdc, rtl_bench

ROOT = Path(__file__).resolve().parent.parent
DECK = "benches/loop_pll.sp"
F0_HZ = 4.0e9               # 32 x 125 MHz
T_REF_NS = 8.0
PERIODS = 32                # tank periods a reference cycle
PHI_START_PS = 100.0        # the specification's start: the reference edge 100 ps from the lock point
PHI_START_TOL_PS = 10.0
RELEASE_CYCLE = 4           # the logic holds its presets this many cycles (the clock rail settles in ~10 ns; the last
                            # held cycle's 32 periods were still 0.6-0.8 ps longer than the cycle before's at the slow
                            # corners, 2026-12-21, so one held cycle fewer would read f_held about a code off)
CYCLES_AFTER = 10           # the transistor run: ten reference cycles after release
WHOLE_LOOP_CYCLES = 41      # the whole transistor loop (make main): >= 40 after release, 45 in all
LAST_CYCLES = 10            # the lock figure's window
DELAY_CYCLES = 3            # the loop's delay, d = 2.5 cycles (the plan, Loop equations): the first cycle it moves
TMAX_PS = 6.25              # the loop deck's largest time step (benches/loop_pll.sp)
HALF_VCLK = 0.75            # where the decks read START and STOP: half the clock rail's 1.50 V
OPTIONS = "chgtol=1e-13"    # and its charge tolerance, which hc_dco's runs here share
T_REF0_PROBE_NS = 7.0       # the probe's first reference edge; the run's lies within +-4 ns of it, so the logic's first
                            # clock edge (the reference's first fall) comes after 7 ns, past reset (1 ns) and the
                            # presets that hc_cosim_top loads before its first edge
BAND_SEARCH_RUNS = 4        # hc_dco runs allowed to find the band (a search by count)
RAILS_DECK = "benches/settle_chain.sp"  # the chain from the tank to STOP on hc_bias, hc_ldo and hc_ldo_clk (no TDC)
PROBE_TAIL_NS = 2.5         # a probe runs this long after its release cycle's reference edge
RAILS_END_NS = T_REF0_PROBE_NS + RELEASE_CYCLE * T_REF_NS + PROBE_TAIL_NS  # a rails run is as long as a probe
HELD_OFF_MAX_CODES = 1.5    # the run's held code lies within this of the integrator preset (the locking point)
PROBE_RUNS = 2              # probes allowed to hold a code that close (a search by count: a second when the rails
                            # runs' code is off, as one rails run read 440 kHz off the probe at ff_n40C_1v89)
FINE_LO, FINE_HI = 16, 111  # the held fine code stays this far inside the bank
ALPHA, RHO, PULL = 0.73, 0.0052, 40   # the logic's defaults (hc_cosim_top): no gain calibration in these runs
K_LOOP_CODES = 8            # two rails runs this many codes apart or more give a slope on the loop's rails (loop_k_hz)
K_FIT_CODES = 12            # K near the locking code: rails runs this far either side of the held code (rails_k_hz)
N_TDC = int(re.search(r"(?m)^\* n_tdc = (\d+)", (ROOT / "cells" / "hc_tdc.spice").read_text())[1])


class LoopError(RuntimeError):
    """The start state could not be set up as the specification asks."""


def rtl_sources():
    """hc_cosim_top and the logic under it, in compile order (rtl/hc_digital.f, as the rtl bench builds them)."""
    return [ROOT / "rtl" / name for name in rtl_bench.COSIM]


def compile_logic(folder):
    """hc_cosim_top for Icarus, in the folder where ngspice runs (d_cosim's sim_args name the file)."""
    command = ["iverilog", "-g2012", "-s", "hc_cosim_top", "-P", f"hc_cosim_top.NTdc={N_TDC}",
               "-o", str(folder / "hc_cosim_top.vvp"), *[str(f) for f in rtl_sources()]]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise LoopError(f"iverilog failed: {done.stdout}{done.stderr}")


def lock_codes():
    """(band, fine, k_dco_hz, f_at_fine_hz): hc_dco's codes nearest F0_HZ, by secant steps over the bands.

    Each hc_dco run measures fine codes 48 and 80 of one band: f(64) is their mean, K their slope.
    The coarse step is taken from the last two bands run (the plan's 15 MHz for the first step only).
    """
    band, runs, step_hz = 32, [], 15e6
    for _ in range(BAND_SEARCH_RUNS):
        run = meas_oscillator.free_run(band, 48, 80, name=f"loop_band{band}", tmax_ps=TMAX_PS, options=OPTIONS)
        f64, k_hz = 0.5 * (run["f1_hz"] + run["f2_hz"]), (run["f2_hz"] - run["f1_hz"]) / 32
        runs.append((band, f64))
        fine = 64 + round((F0_HZ - f64) / k_hz)
        if FINE_LO <= fine <= FINE_HI:
            return band, fine, k_hz, f64 + k_hz * (fine - 64)
        if len(runs) > 1:
            (b1, f1), (b2, f2) = runs[-2:]
            step_hz = abs((f2 - f1) / (b2 - b1))
        step = round((F0_HZ - f64) / step_hz) or (1 if fine > FINE_HI else -1)
        band = min(63, max(0, band + step))
    raise LoopError(f"no band puts {F0_HZ / 1e9:.3f} GHz within fine codes {FINE_LO}..{FINE_HI} after "
                    f"{BAND_SEARCH_RUNS} hc_dco runs (band, MHz at fine 64): {[(b, round(f / 1e6, 1)) for b, f in runs]}")


def edits(band, fine, integ):
    """The d_cosim card's plusargs: the logic's presets and gains."""
    default = '"+band=36" "+fine=64" "+integ=64.5"\n+ "+alpha=0.73" "+rho=0.0052" "+pull=40" "+dith=1" "+preset_ps=1"'
    mine = (f'"+band={band}" "+fine={fine}" "+integ={integ:.6f}"\n'
            f'+ "+alpha={ALPHA}" "+rho={RHO}" "+pull={PULL}" "+dith=1" "+preset_ps=1" "+release={RELEASE_CYCLE}"')
    return {default: mine}


def read_edges(folder):
    """[(cycle, t_start_s, t_stop_s, stop_minus_start_ps)] from the deck's edges.txt."""
    path = folder / "edges.txt"
    if not path.exists():
        raise LoopError(f"{path} is missing: the deck measured no edge")
    rows = []
    for line in path.read_text().split("\n")[1:]:
        if line.strip():
            words = line.split()
            try:
                if len(words) != 4:
                    raise ValueError
                rows.append((int(float(words[0])), float(words[1]), float(words[2]), float(words[3])))
            except ValueError:
                raise LoopError(f"{path}: unread line {line!r}") from None
    return rows


def rising_crossings(t, v, level):
    """Times at which v crosses level going up, by linear interpolation between samples."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def read_columns(path, names):
    """{name: array} from a wrdata file written with wr_vecnames and wr_singlescale, header `time name ...`."""
    path = Path(path)
    if not path.exists():
        raise LoopError(f"{path} is missing: the deck wrote no waveform")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines or lines[0].split() != ["time", *names]:
        raise LoopError(f"{path.name}: the first line must be `time {' '.join(names)}`")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise LoopError(f"{path.name}: unread line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or len(data) < 10:
        raise LoopError(f"{path.name}: expected {len(names) + 1} columns and at least 10 rows")
    return {"time": data[:, 0], **{name: data[:, k + 1] for k, name in enumerate(names)}}


def stop_edges(t, stop, level, low_min_s=2e-9):
    """(edges, glitches): STOP's rising crossings of level, split into the /32 edges (STOP low for at least
    low_min_s before, or never high before) and the others (a runt on a falling edge that rises again)."""
    up = rising_crossings(t, stop, level)
    down = rising_crossings(t, -np.asarray(stop, float), -level)
    edges, glitches = [], []
    for t_up in up:
        falls = down[down < t_up]
        (edges if not len(falls) or t_up - falls[-1] >= low_min_s else glitches).append(t_up)
    return np.array(edges), np.array(glitches)


def count_errors(starts, stop_up_s, tank_up_s, first_cycle, last_cycle, periods=PERIODS):
    """Reference cycles first_cycle..last_cycle whose STOP is not `periods` tank periods after the last STOP.

    starts: {cycle: START's rising edge (s)}; stop_up_s: every rising crossing of STOP in the run (a runt
    that rises again counts as an edge); tank_up_s: the tank's differential rising crossings. Cycle k's STOP
    edges are those in [START_k - 2 ns, START_k + 6 ns); the cycle is an error unless it holds exactly one,
    and that one has `periods` tank crossings in [the STOP edge before it, itself). A cycle missing from
    starts counts as an error.
    """
    stop_up_s = np.sort(np.asarray(stop_up_s, float))
    tank_up_s = np.sort(np.asarray(tank_up_s, float))
    errors = 0
    for cycle in range(first_cycle, last_cycle + 1):
        if cycle not in starts:
            errors += 1
            continue
        mine = stop_up_s[(stop_up_s >= starts[cycle] - 2e-9) & (stop_up_s < starts[cycle] + 6e-9)]
        before = stop_up_s[stop_up_s < starts[cycle] - 2e-9]
        if len(mine) != 1 or not len(before):
            errors += 1
            continue
        inside = np.count_nonzero((tank_up_s >= before[-1]) & (tank_up_s < mine[0]))
        errors += inside != periods
    return errors


def wrong_sign_cycles(edges, release_cycle, first=DELAY_CYCLES, last=CYCLES_AFTER):
    """Cycles release + first .. release + last in which |STOP - START| does not fall from the cycle before.

    The specification's lock_sign: judged on the phase itself, since after the first update the fine code's
    own steps are the proportional path unwinding (design review of the revised plan, P2). A cycle missing
    from edges counts.
    """
    phi = {cycle: value for cycle, _, _, value in edges}
    wrong = 0
    for cycle in range(release_cycle + first, release_cycle + last + 1):
        if cycle not in phi or cycle - 1 not in phi:
            wrong += 1
        else:
            wrong += abs(phi[cycle]) >= abs(phi[cycle - 1])
    return wrong


def step_error_pct(phi_run, phi_model, release_cycle, first=DELAY_CYCLES, last=CYCLES_AFTER):
    """The specification's model_match figure: the model against the transistor run from the same start.

    phi_run, phi_model: {cycle: STOP - START (ps)}, cycles numbered as edges.txt. Over the cycles after the
    loop's delay (release + first .. release + last): RMS of (model - run) as a share (%) of the RMS of the
    run's change from its start (phi_run at the release cycle).
    """
    cycles = range(release_cycle + first, release_cycle + last + 1)
    missing = [c for c in [release_cycle, *cycles] if c not in phi_run or (c != release_cycle and c not in phi_model)]
    if missing:
        raise LoopError(f"cycles {missing} are missing from the run or the model")
    diff = np.array([phi_model[c] - phi_run[c] for c in cycles])
    change = np.array([phi_run[c] - phi_run[release_cycle] for c in cycles])
    rms_change = np.sqrt(np.mean(change ** 2))
    if rms_change == 0:
        raise LoopError("the run's STOP - START did not move after the loop's delay: no step to compare")
    return 100.0 * np.sqrt(np.mean(diff ** 2)) / rms_change


def phase_error_ps(edges, release_cycle, least_cycles=40, last=LAST_CYCLES):
    """The largest |STOP - START| (ps) over the last `last` of >= least_cycles cycles after release.

    A run with fewer cycles after release, or with a cycle missing, is refused.
    """
    phi = {cycle: value for cycle, _, _, value in edges}
    after = sorted(cycle for cycle in phi if cycle > release_cycle)
    if len(after) < least_cycles:
        raise LoopError(f"{len(after)} cycles after release: the lock figure needs at least {least_cycles}")
    if after != list(range(release_cycle + 1, release_cycle + 1 + len(after))):
        raise LoopError("a cycle after release is missing from the edges")
    return max(abs(phi[cycle]) for cycle in after[-last:])


def tdc_figures():
    """The TDC's transfer at the corner, as the model's record takes it, measured as the blocks bench measures it
    (benches/meas_tdc.py: the tdc bench's pilot with its dither edges, one conversion; no search, no ramp)."""
    try:
        figures = meas_tdc.pilot_figures(name="loop_tdc", search=False)
    except deck.DeckError as error:
        raise LoopError(f"TDC: {error}") from None
    return {key: figures[key] for key in ("tdc_step_ps", "tdc_offset_ps", "tdc_span_ps", "tdc_n",
                                          "tdc_dith1_lsb", "tdc_dith2_lsb", "tdc_dith3_lsb")}


def model_phi(tdc, state, phase_start_ps, f_held_hz, cycles_after):
    """The model (model/loop.py) from the run's start, codes and held frequency: {cycle: STOP - START (ps)}."""
    from model import loop as model_loop, params as model_params
    try:
        record = model_params.LoopStepParams.from_figures(tdc | {"k_dco_khz": state["k_dco_hz"] / 1e3})
        phi = model_loop.step_response(record, state["band"], state["fine"], state["integ"], ALPHA, RHO,
                                       phase_start_ps, f_held_hz, RELEASE_CYCLE, cycles_after, deck.workdir("loop_model"))
    except (model_params.ParamsError, model_loop.ModelError, ValueError) as error:
        raise LoopError(f"the model's run: {error}") from None
    if len(phi) != RELEASE_CYCLE + cycles_after:
        raise LoopError(f"the model gave {len(phi)} cycles, not {RELEASE_CYCLE + cycles_after}")
    return {cycle: value for cycle, value in enumerate(phi, 1)}


def run_deck(name, band, fine, integ, t_ref0_ns, cycles_after, stop_from_ns=2.0, t_tail_ns=PROBE_TAIL_NS):
    """The loop deck; each cycle's STOP is looked for from stop_from_ns before its START, and t_tail_ns after the
    last reference edge must hold that cycle's STOP edge."""
    folder = deck.workdir(name)
    for stale in ("edges.txt", "codes.txt", "tank.txt"):
        (folder / stale).unlink(missing_ok=True)
    compile_logic(folder)
    params = {"band": band, "t_ref0_ns": f"{t_ref0_ns:.6f}", "release_cycle": RELEASE_CYCLE, "cycles_after": cycles_after,
              "stop_from_ns": stop_from_ns, "t_tail_ns": t_tail_ns}
    figures, _ = deck.run(DECK, name=name, params=params, edits=edits(band, fine, integ))
    return figures, read_edges(folder), folder


def reference_shift_ns(t_start_s, t_stop_s, f_held_hz):
    """How far to move the reference so that STOP comes PHI_START_PS after START at the release cycle.

    START moves with the reference and STOP does not (before release the run is the probe: at ss_125C_1v71 the
    probe's STOP edges fell within 0.1 ps of each other with the reference 2.6 ns apart). The shift is kept
    within about half a reference period; when that takes the /32 edge before or after the probe's, that edge
    lies PERIODS / f_held_hz away, not one reference period (the held oscillator is off f0: 7.4 MHz fast, the
    edge 14.8 ps sooner, made a start of 85.5 ps at ss_125C_1v71).
    """
    if not f_held_hz > 0:
        raise LoopError(f"no held frequency to place the reference by ({f_held_hz} Hz)")
    shift_ns = (t_stop_s - t_start_s) * 1e9 - PHI_START_PS * 1e-3
    t32_ns = PERIODS / f_held_hz * 1e9
    return shift_ns - t32_ns * round(shift_ns / T_REF_NS)


def cycle_frequency_hz(stop_up_s, tank_up_s, t_from_s, periods=PERIODS):
    """The oscillator's frequency over a held run's last reference cycle, read as a probe reads f_held: `periods`
    tank periods over the time between the last two STOP edges.

    stop_up_s: STOP's /32 edges (rising); tank_up_s: the tank's differential rising crossings. Both edges must lie
    after t_from_s, and exactly `periods` tank crossings in [the first, the second) (as count_errors counts them):
    a missed or extra edge is refused, never read as a frequency.
    """
    stop = np.sort(np.asarray(stop_up_s, float))
    tank = np.asarray(tank_up_s, float)
    if not (np.all(np.isfinite(stop)) and np.all(np.isfinite(tank))):
        raise LoopError("a STOP edge or tank crossing is not a number")
    stop = stop[stop >= t_from_s]
    if len(stop) < 2:
        raise LoopError(f"{len(stop)} STOP edge after {t_from_s * 1e9:.2f} ns: a frequency needs two")
    t_a, t_b = stop[-2], stop[-1]
    inside = int(np.count_nonzero((tank >= t_a) & (tank < t_b)))
    if inside != periods:
        raise LoopError(f"{inside} tank periods between the STOP edges at {t_a * 1e9:.4f} and {t_b * 1e9:.4f} ns, "
                        f"not {periods}")
    return periods / (t_b - t_a)


def rails_frequency_hz(band, fine, name):
    """The held oscillator's frequency on the loop's own rails, from a run about a third of a probe's cost.

    benches/settle_chain.sp is hc_pll's chain from the tank to STOP (hc_dco, the dividers and the three STOP retime
    flops with their loads and the serialiser's) on hc_bias, hc_ldo and hc_ldo_clk, the codes held by DC sources: no
    TDC, no START path, no logic. Run as long as a probe (RAILS_END_NS, the same time step and charge tolerance), its
    frequency is read as a probe reads f_held, over the last of its reference cycles (cycle_frequency_hz). It is
    not the probe's: the chain's /32 edges fall at another phase, and the rails still settle then (the four corners,
    2026-12-21: 2-120 kHz from the whole deck's probe at the same code at nine codes, 440 kHz at one, fine 74 at
    ff_n40C_1v89, where that probe's last held cycle read 0.9 ps longer than the one before).
    """
    folder = deck.workdir(name)
    (folder / "chain.txt").unlink(missing_ok=True)
    figures, _ = deck.run(RAILS_DECK, name=name, params={"band": band, "fine": fine, "t_end_ns": f"{RAILS_END_NS:.6g}"})
    wave = read_columns(folder / "chain.txt", ["tank", "c4", "stop"])
    stops = stop_edges(wave["time"], wave["stop"], figures["vclk_v"] / 2)[0]
    tank_up = rising_crossings(wave["time"], wave["tank"], 0.0)
    return cycle_frequency_hz(stops, tank_up, (RAILS_END_NS - 2 * T_REF_NS) * 1e-9)


def loop_fine(fine, f_held_hz, k_hz):
    """The fine code nearest F0_HZ on the loop's own rails, from a probe held at `fine` that ran at f_held_hz."""
    if not (k_hz > 0 and f_held_hz > 0):
        raise LoopError(f"no tuning to step the held code by (K {k_hz} Hz, held at {f_held_hz} Hz)")
    return fine + round((F0_HZ - f_held_hz) / k_hz)


def loop_k_hz(fine_a, f_a_hz, fine_b, f_b_hz, k_dco_hz, least_codes=K_LOOP_CODES):
    """K near the locking code on the loop's own rails: the slope between two probes held least_codes or more
    apart; closer than that, hc_dco's K (a probe's frequency reads to ~50 kHz, a 2 % slope over 8 codes)."""
    if abs(fine_b - fine_a) < least_codes:
        return k_dco_hz
    k_hz = (f_b_hz - f_a_hz) / (fine_b - fine_a)
    if not 0.5 * k_dco_hz <= k_hz <= 2.0 * k_dco_hz:
        raise LoopError(f"the two probes give K = {k_hz / 1e3:.1f} kHz (fine {fine_a}: {f_a_hz / 1e9:.6f} GHz, fine "
                        f"{fine_b}: {f_b_hz / 1e9:.6f} GHz), not within a factor of 2 of hc_dco's {k_dco_hz / 1e3:.1f} kHz")
    return k_hz


def rails_k_hz(readings, k_dco_hz, least_codes=2 * K_FIT_CODES):
    """K near the locking code: the slope of the least-squares line through the rails runs, {fine: f_hz}, and the rms
    of their residuals (Hz).

    At ff_n40C_1v89 a rails run reads about 0.18 MHz rms off a line through its neighbours (seven codes 58..85, by
    hand, 2026-12-21; 6-16 kHz rms at the three other corners in the bench's own runs): the rails still recover
    from the oscillator's start when it is read. That is 40 kHz of K between two codes 8 apart, so the runs must
    span least_codes or more. A slope of the wrong sign, or more than a factor of 2 from hc_dco's K, is refused.
    """
    codes = sorted(readings)
    x = np.array(codes, float)
    y = np.array([readings[code] for code in codes], float)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise LoopError(f"a rails run's code or frequency is not a number: {readings}")
    if len(codes) < 2 or x[-1] - x[0] < least_codes:
        raise LoopError(f"rails runs at fine {codes} span fewer than {least_codes} codes: no K near the locking code")
    slope, intercept = np.polyfit(x, y, 1)
    if not 0.5 * k_dco_hz <= slope <= 2.0 * k_dco_hz:
        raise LoopError(f"the rails runs give K = {slope / 1e3:.1f} kHz (fine {codes}: "
                        f"{[round(f / 1e9, 6) for f in y]} GHz), not within a factor of 2 of hc_dco's {k_dco_hz / 1e3:.1f} kHz")
    return float(slope), float(np.sqrt(np.mean((y - slope * x - intercept) ** 2)))


def start_state(pool=None):
    """Band, held fine code, integrator preset, K, the reference's delay, and what the runs before it saw.

    hc_dco's code nearest f0 on ideal rails is not the loop's: the loop's rails move its frequency by up to 7.4 MHz
    (ss_125C_1v71), 17-21 codes, which a run held there then walked after release on a K that was not the loop's
    (model_match 47.8 % at ff_n40C_1v89). So the held code and K come from the chain on the loop's own rails
    (rails_frequency_hz): a rails run at hc_dco's code gives the code nearest f0 by hc_dco's K (loop_fine); when that
    lies K_LOOP_CODES or more away, a second there gives the code nearest f0 by the two runs' slope. Two more, K_FIT_CODES
    either side of that code (on pool, beside the probe, when given), give K with the first ones (rails_k_hz). One
    probe (the whole deck) at that code gives where STOP falls and f_held; the run holds that code (before release the
    run is that probe again) with the integrator preset at f0 by K, which must lie within HELD_OFF_MAX_CODES of it:
    if it does not, a second probe holds the code nearest the preset (PROBE_RUNS in all).
    """
    band, fine_dco, k_dco, _ = lock_codes()

    def inside(fine, how):
        if not FINE_LO <= fine <= FINE_HI:
            raise LoopError(f"on the loop's rails f0 is at fine {fine} (band {band}; {how}), outside {FINE_LO}..{FINE_HI}")
        return fine

    def rails(fine):
        return rails_frequency_hz(band, fine, f"loop_rails_f{fine}")

    readings = {fine_dco: rails(fine_dco)}
    fine = inside(loop_fine(fine_dco, readings[fine_dco], k_dco), f"fine {fine_dco} at {readings[fine_dco] / 1e9:.6f} GHz")
    if abs(fine - fine_dco) >= K_LOOP_CODES:
        readings[fine] = rails(fine)
        k_two = loop_k_hz(fine_dco, readings[fine_dco], fine, readings[fine], k_dco)
        fine = inside(loop_fine(fine, readings[fine], k_two), f"fine {fine} at {readings[fine] / 1e9:.6f} GHz")
    either_side = [code for code in (fine - K_FIT_CODES, fine + K_FIT_CODES) if code not in readings]
    later = {code: pool.submit(rails, code) for code in either_side} if pool is not None else {}
    readings |= {code: rails(code) for code in either_side if code not in later}
    k_hz = None
    for probe in range(1, PROBE_RUNS + 1):
        # the probe's STOP may fall anywhere in the period: the deck looks from START - 6 ns to the run's end, 2.5 ns
        # after the release cycle's reference edge
        figures, edges, _ = run_deck("loop_probe" if probe == 1 else f"loop_probe{probe}", band, fine, fine + 0.5,
                                     T_REF0_PROBE_NS, cycles_after=0, stop_from_ns=6.0)
        if k_hz is None:
            readings |= {code: future.result() for code, future in later.items()}
            k_hz, k_resid = rails_k_hz(readings, k_dco)
        f_held = figures["f_held_hz"]
        integ = fine + (F0_HZ - f_held) / k_hz
        if not 0 <= integ < 127:
            raise LoopError(f"the integrator preset {integ:.2f} (fine {fine}, held at {f_held / 1e9:.6f} GHz) is outside "
                            f"the bank")
        if abs(integ - fine) <= HELD_OFF_MAX_CODES:
            break
        if probe == PROBE_RUNS:
            raise LoopError(f"the probe held fine {fine} at {f_held / 1e9:.6f} GHz: the locking point is at {integ:.2f}, "
                            f"more than {HELD_OFF_MAX_CODES} codes away after {PROBE_RUNS} probes (K {k_hz / 1e3:.1f} kHz; "
                            f"rails runs, fine: GHz, { {c: round(f / 1e9, 6) for c, f in sorted(readings.items())} })")
        fine = inside(round(integ), f"the probe held fine {fine} at {f_held / 1e9:.6f} GHz")
    _, t_start, t_stop, _ = next(row for row in edges if row[0] == RELEASE_CYCLE)
    return {"band": band, "fine": fine, "integ": integ, "k_dco_hz": k_hz, "f_held_hz": f_held,
            "t_ref0_ns": T_REF0_PROBE_NS + reference_shift_ns(t_start, t_stop, f_held),
            "fine_dco": fine_dco, "k_dco_ideal_hz": k_dco, "f_dco_rails_hz": readings[fine_dco],
            "rails": readings, "k_rails_resid_hz": k_resid}


def measure(cycles_after=CYCLES_AFTER, model_figures=True):
    """The transistor run and its figures; model_figures: also the block figures the model needs (the bench)."""
    if cycles_after < CYCLES_AFTER:
        raise LoopError(f"the transistor run needs at least {CYCLES_AFTER} cycles after release, not {cycles_after}")
    # one worker beside the main line of runs (two runs at once at most, each in a folder of its own), in this order:
    # the TDC's pilot (beside the lock codes), the rails runs for K (beside the probe), the logic's power (beside the
    # run); the pilot and the power need nothing of the start state
    name = "loop_run" if cycles_after == CYCLES_AFTER else "loop_whole"
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        pilot = pool.submit(tdc_figures) if model_figures else None
        state = start_state(pool)
        power = pool.submit(logic_power.logic_power_mw, deck.workdir("loop_logic_power"))
        figures, edges, folder = run_deck(name, state["band"], state["fine"], state["integ"], state["t_ref0_ns"],
                                          cycles_after=cycles_after)
        tdc = pilot.result() if pilot is not None else None
        logic_mw = power.result()["logic_power_mw"]
    phase_start = figures["phase_start_ps"]
    if abs(phase_start - PHI_START_PS) > PHI_START_TOL_PS:
        raise LoopError(f"the run started {phase_start:.1f} ps from the lock point, not {PHI_START_PS:.0f} +- "
                        f"{PHI_START_TOL_PS:.0f} ps (start state {state}; edges in {folder})")
    wave = read_columns(folder / "tank.txt", ["tank", "stop"])
    tank_up = rising_crossings(wave["time"], wave["tank"], 0.0)
    stop_up = rising_crossings(wave["time"], wave["stop"], HALF_VCLK)
    glitches = stop_edges(wave["time"], wave["stop"], HALF_VCLK)[1]
    t_judged = next(t_start for cycle, t_start, _, _ in edges if cycle == RELEASE_CYCLE - 1) - 2e-9
    stop_glitches = int(np.count_nonzero(glitches >= t_judged))
    supply_mw = deck.corner()["vdd"] * figures["i_vdd_ma"]
    found = {
        "count_errors": count_errors({cycle: t_start for cycle, t_start, _, _ in edges}, stop_up, tank_up, RELEASE_CYCLE,
                                     RELEASE_CYCLE + cycles_after),
        "stop_glitches": stop_glitches,
        "wrong_sign_cycles": wrong_sign_cycles(edges, RELEASE_CYCLE),
        "power_mw": supply_mw + logic_mw,
        "supply_power_mw": supply_mw,
        "logic_power_tt_mw": logic_mw,
    }
    if cycles_after >= 40:
        found["phase_error_ps"] = phase_error_ps(edges, RELEASE_CYCLE)
    found |= {
        "phase_start_ps": phase_start,
        "phase_end_ps": edges[-1][3],
        "cycles": cycles_after,
        "band": state["band"],
        "fine": state["fine"],
        "integ": state["integ"],
        "k_dco_khz": state["k_dco_hz"] / 1e3,
        "f_held_ghz": state["f_held_hz"] / 1e9,
        "fine_dco": state["fine_dco"],
        "k_dco_ideal_khz": state["k_dco_ideal_hz"] / 1e3,
        "f_dco_rails_ghz": state["f_dco_rails_hz"] / 1e9,
        "rails_runs": len(state["rails"]),
        "k_rails_resid_khz": state["k_rails_resid_hz"] / 1e3,
        "f_held_run_ghz": figures["f_held_hz"] / 1e9,
        "held_fine_min": figures["held_fine_min"],
        "held_fine_max": figures["held_fine_max"],
    }
    if tdc is not None:
        phi_model = model_phi(tdc, state, phase_start, figures["f_held_hz"], cycles_after)
        found["step_error_pct"] = step_error_pct({cycle: phi for cycle, _, _, phi in edges}, phi_model, RELEASE_CYCLE)
        found["model_phase_end_ps"] = phi_model[RELEASE_CYCLE + cycles_after]
        found |= {key: value for key, value in tdc.items() if key != "tdc_n"}
        (folder / "model_phi.txt").write_text("cycle stop_minus_start_ps\n" +
                                              "".join(f"{c} {v:.6g}\n" for c, v in sorted(phi_model.items())))
    return found


def record(path, argv, began, figures=None, error=None):
    """The run's record (the whole loop's: make main, make loop-corners), failures too."""
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else "unknown"
    dirty = " with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    lines = [
        f"Transistor loop at {deck.corner_name()} (benches/loop.py): schematic netlist, every analog block in transistors,",
        "the logic in d_cosim",
        f"command: python3 -m benches.loop {' '.join(argv)}",
        f"started: {datetime.datetime.fromtimestamp(began, datetime.timezone.utc):%Y-%m-%d %H:%M} UTC, "
        f"commit {git('rev-parse', '--short', 'HEAD')}{dirty}",
        f"wall_min = {(time.time() - began) / 60:.3f}",
    ]
    if error is not None:
        lines.append(f"result: FAILED: {error}")
    else:
        lines.append("result: figures")
        lines += [f"{key} = {value:.6g}" for key, value in figures.items()]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="The transistor run at the corner ($SIGNOFF_CORNER or $HC_CORNER).")
    parser.add_argument("--cycles", type=int, default=CYCLES_AFTER,
                        help=f"reference cycles after release: {CYCLES_AFTER} (the loop bench) or "
                             f"{WHOLE_LOOP_CYCLES} (the whole loop, without the model's block figures)")
    parser.add_argument("--record", help="write the figures, or the failure, to this file")
    args = parser.parse_args(argv)
    began = time.time()
    try:
        figures = measure(args.cycles, model_figures=args.cycles == CYCLES_AFTER)
    except (deck.DeckError, LoopError, logic_power.PowerError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        if args.record:
            record(args.record, argv, began, error=error)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"wall_min = {(time.time() - began) / 60:.3f}")
    if args.record:
        record(args.record, argv, began, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
