"""The `loop` bench: the whole PLL in transistors with the real logic, from its locking start state.

The specification, 'The transistor run': one run per corner of at least 40 reference cycles after the
loop is released (45 or more in all), started on the band, fine code and integrator at which the loop
locks at that corner, with the reference edge 100 ps (+-10 ps) from the lock point. Benches share no
results, so the figures that the start state needs are measured here, at the corner:

1. the band and fine code whose free-running frequency is nearest f0 = 32 x 125 MHz, and the fine step
   K there: hc_dco alone on ideal rails (benches/osc_free.sp at the loop deck's time step and charge
   tolerance, since trap's reading of an LC frequency depends on them; a search by count);
2. a probe: benches/loop_pll.sp held at those codes for release_cycle cycles. It gives where STOP
   falls and the oscillator's frequency on the loop's own regulators over the last held cycle, f_held
   (32 periods between two STOP edges: the frequency still rises over the held cycles as the rails
   settle, and a two-cycle window read it ~1.6 MHz low, which the loop then met as a phase drift);
3. the integrator preset at which the loop's frequency is f0, integ = fine + (f0 - f_held)/K. The held
   code stays the one the probe ran (changing it moved STOP by whole 4 GHz periods in a first try), so
   that before release the run is the probe again: nothing else that reaches the oscillator changes;
4. the reference's delay, so that STOP comes 100 ps after START at the release cycle;
5. the run: released at release_cycle, then cycles_after >= 40 cycles.

Figures: phase_error_ps (largest |STOP - START| over the last 10 cycles), phase_start_ps, cycles,
power_mw = the 1.8 V supply's power over the last 10 cycles plus the logic's power from OpenSTA at tt
(benches.logic_power, stated as such), its two parts, the start state (band, fine, integ, f_held_ghz),
and wall_min. The run's edges are kept in its folder (edges.txt) for the lock plot (report.plots).
"""

import re
import subprocess
import sys
import time
from pathlib import Path

from benches import deck, logic_power, meas_oscillator

ROOT = Path(__file__).resolve().parent.parent
DECK = "benches/loop_pll.sp"
RTL = ["rtl/hc_dither.sv", "rtl/hc_tdc_decode.sv", "rtl/hc_loop_filter.sv", "rtl/hc_digital.sv", "rtl/hc_cosim_top.sv"]
F0_HZ = 4.0e9               # 32 x 125 MHz
T_REF_NS = 8.0
PHI_START_PS = 100.0        # the specification's start: the reference edge 100 ps from the lock point
PHI_START_TOL_PS = 10.0
RELEASE_CYCLE = 4           # the logic holds its presets this many cycles (the clock rail settles in ~10 ns)
CYCLES_AFTER = 41           # >= 40 after release, 45 in all
TMAX_PS = 6.25              # the loop deck's largest time step (benches/loop_pll.sp)
OPTIONS = "chgtol=1e-13"    # and its charge tolerance, which hc_dco's runs here share
T_REF0_PROBE_NS = 6.0       # the probe's first reference edge; the run's lies within +-4 ns of it
BAND_SEARCH_RUNS = 4        # hc_dco runs allowed to find the band (a search by count)
FINE_LO, FINE_HI = 16, 111  # the held fine code stays this far inside the bank
ALPHA, RHO, PULL = 0.73, 0.0052, 40   # the logic's defaults (hc_cosim_top): release 1 has no gain calibration
N_TDC = int(re.search(r"(?m)^\* n_tdc = (\d+)", (ROOT / "cells" / "hc_tdc.spice").read_text())[1])


class LoopError(RuntimeError):
    """The start state could not be set up as the specification asks."""


def compile_logic(folder):
    """hc_cosim_top for Icarus, in the folder where ngspice runs (d_cosim's sim_args name the file)."""
    command = ["iverilog", "-g2012", "-s", "hc_cosim_top", "-P", f"hc_cosim_top.NTdc={N_TDC}",
               "-o", str(folder / "hc_cosim_top.vvp"), *[str(ROOT / f) for f in RTL]]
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
            f'+ "+alpha={ALPHA}" "+rho={RHO}" "+pull={PULL}" "+dith=1" "+preset_ps=1"')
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
            if len(words) != 4:
                raise LoopError(f"{path}: unread line {line!r}")
            rows.append((int(float(words[0])), float(words[1]), float(words[2]), float(words[3])))
    return rows


def run_deck(name, band, fine, integ, t_ref0_ns, cycles_after, t_tail_ns=2.5):
    """The loop deck; t_tail_ns after the last reference edge must hold that cycle's STOP edge."""
    folder = deck.workdir(name)
    (folder / "edges.txt").unlink(missing_ok=True)
    compile_logic(folder)
    params = {"band": band, "t_ref0_ns": f"{t_ref0_ns:.6f}", "release_cycle": RELEASE_CYCLE, "cycles_after": cycles_after,
              "t_tail_ns": t_tail_ns}
    figures, _ = deck.run(DECK, name=name, params=params, edits=edits(band, fine, integ))
    return figures, read_edges(folder), folder


def reference_shift_ns(t_start_s, t_stop_s):
    """How far to move the reference so that STOP comes PHI_START_PS after START at the release cycle.

    START moves with the reference and STOP does not (before release the run is the probe). A whole
    reference period moves no phase, so the shift is taken within half a period.
    """
    shift_ns = (t_stop_s - t_start_s) * 1e9 - PHI_START_PS * 1e-3
    return shift_ns - T_REF_NS * round(shift_ns / T_REF_NS)


def start_state():
    """Band, held fine code, integrator preset, the reference's delay, and what the probe saw."""
    band, fine, k_hz, _ = lock_codes()
    # the probe's STOP may fall up to 6 ns after START (the deck looks from START - 2 ns)
    figures, edges, _ = run_deck("loop_probe", band, fine, fine + 0.5, T_REF0_PROBE_NS, cycles_after=0, t_tail_ns=6.5)
    f_held = figures["f_held_hz"]
    integ = fine + (F0_HZ - f_held) / k_hz
    if not 0 <= integ < 127:
        raise LoopError(f"the integrator preset {integ:.2f} (fine {fine}, held at {f_held / 1e9:.6f} GHz) is outside the bank")
    _, t_start, t_stop, _ = next(row for row in edges if row[0] == RELEASE_CYCLE)
    return {"band": band, "fine": fine, "integ": integ, "k_dco_hz": k_hz, "f_held_hz": f_held,
            "t_ref0_ns": T_REF0_PROBE_NS + reference_shift_ns(t_start, t_stop)}


def measure():
    state = start_state()
    figures, edges, folder = run_deck("loop_run", state["band"], state["fine"], state["integ"], state["t_ref0_ns"],
                                      cycles_after=CYCLES_AFTER)
    phase_start = figures["phase_start_ps"]
    if abs(phase_start - PHI_START_PS) > PHI_START_TOL_PS:
        raise LoopError(f"the run started {phase_start:.1f} ps from the lock point, not {PHI_START_PS:.0f} +- "
                        f"{PHI_START_TOL_PS:.0f} ps (start state {state}; edges in {folder})")
    supply_mw = deck.corner()["vdd"] * figures["i_vdd_ma"]
    logic_mw = logic_power.logic_power_mw()["logic_power_mw"]
    return {
        "phase_error_ps": figures["phase_error_ps"],
        "phase_start_ps": phase_start,
        "cycles": figures["cycles"],
        "power_mw": supply_mw + logic_mw,
        "supply_power_mw": supply_mw,
        "logic_power_tt_mw": logic_mw,
        "band": state["band"],
        "fine": state["fine"],
        "integ": state["integ"],
        "k_dco_khz": state["k_dco_hz"] / 1e3,
        "f_held_ghz": state["f_held_hz"] / 1e9,
        "f_held_run_ghz": figures["f_held_hz"] / 1e9,
    }


def main():
    began = time.time()
    try:
        figures = measure()
    except (deck.DeckError, LoopError, logic_power.PowerError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"wall_min = {(time.time() - began) / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
