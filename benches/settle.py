"""The `settle` bench: the loop's settling run (the specification, 'The loop's two runs').

A behavioural oscillator and divider chain, fitted at the corner, with every other block in transistors and
the real logic in d_cosim, runs at least 40 reference cycles after release from a 100 ps start on the
locking band, fine code and integrator. Benches share no results, so everything the run needs is measured
here, at the corner:

1. the tuning near the locking code: hc_dco's runs on ideal rails, as the transistor run finds its codes
   (benches.loop.lock_codes): the band and fine code nearest f0 = 32 x 125 MHz, the frequency there
   (f_fine) and the fine step K (codes 48..80 of that band);
2. the /32 edge's delay: benches/settle_chain.sp, the real chain from the tank to the last STOP flop held
   on those codes for 26 ns on hc_bias, hc_ldo and hc_ldo_clk: for each STOP edge once the rails have
   settled, the c4 edge (hc_buf's 4 GHz clock) that retimed it and the tank crossing before that, so
   c4_delay = tank -> c4 (hc_buf's delay into its real loads); c4's 10-90 % rise; the mean currents of the
   core from vreg and of the blocks that the settling run makes behavioural from vclk. The settling run
   keeps the last STOP flop in transistors, clocked by the fitted c4 edge and driving the TDC's real pin,
   and measures its clock-to-output delay there (stop_clk_q_ps): the /32 edge's delay from the tank to
   STOP at the TDC's pin is stop_delay_ps = c4_delay_ps + stop_clk_q_ps. chain_stop_glitches counts STOP's
   rising crossings after 10 ns that are no /32 edge (a runt on its falling edge);
3. the probe: benches/settle_loop.sp to the release cycle, with the /32 phase set from the fit;
4. the run: the same deck with the /32 phase moved so that STOP comes 100 ps after START at the release
   cycle, the integrator preset integ = fine + (f0 - f_fine)/K (the behavioural oscillator follows that
   law, so the loop locks at integ), released at RELEASE_CYCLE and run CYCLES_AFTER cycles.

Figure of record: phase_error_ps, the largest |STOP - START| over the last 10 of >= 40 cycles after release
(benches.loop.phase_error_ps, from the run's edges.txt; a run with fewer cycles is refused). Also printed: the
start (phase_start_ps), the fit, the codes held before release, and wall_min.
"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from benches import deck, loop
from benches.loop import phase_error_ps, read_columns, rising_crossings, stop_edges

CHAIN_DECK = "benches/settle_chain.sp"
SETTLE_DECK = "benches/settle_loop.sp"
F0_HZ = loop.F0_HZ
T_REF_S = 8e-9
PHI_START_PS = loop.PHI_START_PS           # 100 ps (+- 10 ps), the specification's start
PHI_START_TOL_PS = loop.PHI_START_TOL_PS
RELEASE_CYCLE = 4       # as the transistor run: the clock rail settles in ~10 ns
CYCLES_AFTER = 40       # the specification: at least 40 reference cycles after release
T_REF0_NS = 6.0         # the reference's first edge (fixed: the /32 phase is what moves)
CHAIN_END_NS = 26.0     # the chain run's length; its figures come from the STOP edges after CHAIN_SETTLE_NS
CHAIN_SETTLE_NS = 10.0  # the rails settle in ~10 ns
START_GUESS_S = 0.45e-9  # reference edge to START, for the probe's first /32 phase only (the probe measures it)


class SettleError(RuntimeError):
    """The settling run could not be set up or judged as the specification asks."""


def chain_edges(t, tank, c4, stop, vclk, t_from):
    """For each /32 edge of STOP after t_from (benches.loop.stop_edges: a runt is none): (delay_s, clk_q_s, rise_s).

    delay_s: tank's differential rising crossing -> the c4 rising edge that retimed STOP (hc_buf's delay);
    clk_q_s: that c4 edge -> STOP (the last flop); rise_s: that c4 edge from 10 to 90 % of vclk. Edges are
    taken at vclk/2; the c4 edge is the last before STOP, the tank crossing the last before the c4 edge.
    """
    stops = stop_edges(t, stop, vclk / 2)[0]
    stops = stops[stops > t_from]
    if not len(stops):
        raise SettleError(f"the chain run has no STOP edge after {t_from * 1e9:.2f} ns")
    c4_mid = rising_crossings(t, c4, vclk / 2)
    c4_lo, c4_hi = rising_crossings(t, c4, 0.1 * vclk), rising_crossings(t, c4, 0.9 * vclk)
    tank_up = rising_crossings(t, tank, 0.0)
    found = []
    for t_s in stops:
        t_c4 = _last_before(c4_mid, t_s, "c4 edge before STOP")
        t_x = _last_before(tank_up, t_c4, "tank crossing before c4")
        t_10 = _last_before(c4_lo, t_c4, "c4's 10 % crossing")
        t_90 = c4_hi[c4_hi > t_c4]
        if not len(t_90):
            raise SettleError(f"c4's edge at {t_c4 * 1e9:.4f} ns never reaches 90 % of vclk")
        found.append((t_c4 - t_x, t_s - t_c4, t_90[0] - t_10))
    return found


def _last_before(times, t, what):
    earlier = times[times < t]
    if not len(earlier):
        raise SettleError(f"no {what} ({t * 1e9:.4f} ns)")
    return earlier[-1]


def phase0_deg(f32_hz, t_p32_s, delay_s):
    """d_osc's initial phase (degrees) that puts p32's mid crossing at t_p32_s, at a constant f32_hz.

    d_osc's output rises at phase 1/2 of its cycle and p32 crosses vclk/2 delay_s later, so the phase
    (cycles) phase0 + f32 t reaches 1/2 at t = t_p32_s - delay_s.
    """
    return 360.0 * ((0.5 - f32_hz * (t_p32_s - delay_s)) % 1.0)


def stop_shift_s(t_start_s, t_stop_s, phi_ps=PHI_START_PS):
    """How much later STOP must come so that it falls phi_ps after START; within half a reference period.

    STOP is periodic in the reference period before release, so a whole period moves no phase.
    """
    shift = phi_ps * 1e-12 - (t_stop_s - t_start_s)
    return shift - T_REF_S * round(shift / T_REF_S)


def shifted_phase0_deg(phase0, f32_hz, shift_s):
    """d_osc's initial phase that delays every /32 edge by shift_s."""
    return (phase0 - 360.0 * f32_hz * shift_s) % 360.0


def fit_chain(band, fine):
    """The chain run at the locking codes: its printed rail figures and the delays of its STOP edges once settled."""
    folder = deck.workdir("settle_chain")
    (folder / "chain.txt").unlink(missing_ok=True)
    figures, _ = deck.run(CHAIN_DECK, name="settle_chain", params={"band": band, "fine": fine, "t_end_ns": CHAIN_END_NS})
    wave = read_columns(folder / "chain.txt", ["tank", "c4", "stop"])
    found = chain_edges(wave["time"], wave["tank"], wave["c4"], wave["stop"], figures["vclk_v"], CHAIN_SETTLE_NS * 1e-9)
    if len(found) < 2:
        raise SettleError(f"the chain run has {len(found)} STOP edge after {CHAIN_SETTLE_NS:.0f} ns, not two")
    delay, clk_q, rise = (np.array(column) for column in zip(*found))
    glitches = stop_edges(wave["time"], wave["stop"], figures["vclk_v"] / 2)[1]
    glitches = glitches[glitches > CHAIN_SETTLE_NS * 1e-9]
    return {
        "delay_s": float(delay.mean()),
        "clk_q_s": float(clk_q.mean()),
        "rise_s": float(rise.mean()),
        "drift_ps": float((np.ptp(delay + clk_q)) * 1e12),
        "stop_glitches": len(glitches),
        "vclk_v": figures["vclk_v"],
        "vreg_v": figures["vreg_v"],
        "i_core_ma": figures["i_core_ma"],
        "i_chain_ma": figures["i_chain_ma"],
    }


def run_settle(name, params, band, fine, integ, cycles_after, stop_from_ns):
    """The settling deck; each cycle's STOP is looked for from stop_from_ns before its START."""
    folder = deck.workdir(name)
    for stale in ("edges.txt", "codes.txt"):
        (folder / stale).unlink(missing_ok=True)
    loop.compile_logic(folder)
    run_params = params | {"release_cycle": RELEASE_CYCLE, "cycles_after": cycles_after, "stop_from_ns": stop_from_ns}
    figures, _ = deck.run(SETTLE_DECK, name=name, params=run_params, edits=loop.edits(band, fine, integ))
    return figures, loop.read_edges(folder), folder


def measure(cycles_after=CYCLES_AFTER):
    if cycles_after < CYCLES_AFTER:
        raise SettleError(f"the settling run needs at least {CYCLES_AFTER} cycles after release, not {cycles_after}")
    band, fine, k_hz, f_fine = loop.lock_codes()
    chain = fit_chain(band, fine)
    integ = fine + (F0_HZ - f_fine) / k_hz
    if not 0 <= integ < 127:
        raise SettleError(f"the integrator preset {integ:.2f} (fine {fine}, {f_fine / 1e9:.6f} GHz) is outside the bank")
    f32 = f_fine / 32
    t_release_edge = (T_REF0_NS + RELEASE_CYCLE * 8) * 1e-9
    phase0 = phase0_deg(f32, t_release_edge + START_GUESS_S + PHI_START_PS * 1e-12 - chain["clk_q_s"], chain["delay_s"])
    params = {"t_ref0_ns": T_REF0_NS, "f_fine_hz": f"{f_fine:.9g}", "k_dco_hz": f"{k_hz:.9g}", "fine_ref": fine,
              "delay_s": f"{chain['delay_s']:.6g}", "t_edge_s": f"{chain['rise_s']:.6g}",
              "i_core_a": f"{chain['i_core_ma'] * 1e-3:.6g}", "i_chain_a": f"{chain['i_chain_ma'] * 1e-3:.6g}"}
    # the probe: to the release cycle; its STOP may fall anywhere in the period (the deck looks from START - 6 ns)
    _, edges, _ = run_settle("settle_probe", params | {"phase0_deg": f"{phase0:.9f}"}, band, fine, integ, 0, 6.0)
    _, t_start, t_stop, _ = next(row for row in edges if row[0] == RELEASE_CYCLE)
    phase0 = shifted_phase0_deg(phase0, f32, stop_shift_s(t_start, t_stop))
    figures, edges, folder = run_settle("settle_run", params | {"phase0_deg": f"{phase0:.9f}"}, band, fine, integ,
                                        cycles_after, 2.0)
    phase_start = figures["phase_start_ps"]
    if abs(phase_start - PHI_START_PS) > PHI_START_TOL_PS:
        raise SettleError(f"the run started {phase_start:.1f} ps from the lock point, not {PHI_START_PS:.0f} +- "
                          f"{PHI_START_TOL_PS:.0f} ps (edges in {folder})")
    return {
        "phase_error_ps": phase_error_ps(edges, RELEASE_CYCLE),
        "phase_start_ps": phase_start,
        "cycles": cycles_after,
        "band": band,
        "fine": fine,
        "integ": integ,
        "k_dco_khz": k_hz / 1e3,
        "f_fine_ghz": f_fine / 1e9,
        "stop_delay_ps": chain["delay_s"] * 1e12 + figures["stop_clk_q_ps"],
        "c4_delay_ps": chain["delay_s"] * 1e12,
        "c4_rise_ps": chain["rise_s"] * 1e12,
        "stop_clk_q_ps": figures["stop_clk_q_ps"],
        "chain_drift_ps": chain["drift_ps"],
        "chain_stop_glitches": chain["stop_glitches"],
        "vclk_v": chain["vclk_v"],
        "i_core_ma": chain["i_core_ma"],
        "i_chain_ma": chain["i_chain_ma"],
        "held_fine_min": figures["held_fine_min"],
        "held_fine_max": figures["held_fine_max"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="The settling run at the corner ($SIGNOFF_CORNER or $HC_CORNER).")
    parser.add_argument("--cycles", type=int, default=CYCLES_AFTER, help="reference cycles after release (>= 40)")
    args = parser.parse_args(argv)
    began = time.time()
    try:
        figures = measure(args.cycles)
    except (deck.DeckError, loop.LoopError, SettleError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        return 1
    deck.print_figures(figures, began)
    return 0


if __name__ == "__main__":
    sys.exit(main())
