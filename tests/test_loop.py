"""The transistor run's measurement functions (benches/loop.py): known answers.

Runs of the loop are made here from the plan's loop equations (the plan, Loop equations: d = 2.5, tt's
delta 9.24 ps, alpha*g 0.055, rho*g 3.9e-4, a 100 ps start), so each figure has a known answer: a falling
run, the proportional path unwinding (design review of the revised plan, P2), an inverted loop, a model
whose loop gain is 1.25 times the transistors' (P3), a start 1 ps a cycle off in frequency.
"""

import math

import numpy as np
import pytest

from benches import loop

RELEASE = loop.RELEASE_CYCLE
DELTA_PS = 9.24
ALPHA_G, RHO_G = 0.055, 3.9e-4
T0_S = 250e-12            # a 4 GHz tank period


def plan_run(alpha_g=ALPHA_G, rho_g=RHO_G, phi0_ps=100.0, cycles=10, drift_ps=0.0, g=None, frac=0.5):
    """{cycle: STOP - START (ps)} from the plan's loop equations, cycles 1 .. RELEASE + cycles.

    e[k] = phi[k]/delta; y[k] = alpha e[k] + rho sum(e) from the release cycle on; the code register takes
    y[k] at the reference's falling edge k + 2.5, so the oscillator runs half of cycle k -> k + 1 on y[k-3]
    and half on y[k-2]: phi[k+1] = phi[k] - g delta (y[k-3] + y[k-2])/2 + drift. With g given, the code is
    the thermometer's integer floor(frac + y) (y in fine codes, alpha = alpha_g/g), as the bank takes it.
    """
    phi, y, total = {}, {}, 0.0
    value = phi0_ps
    for cycle in range(1, RELEASE + cycles + 1):
        phi[cycle] = value
        if cycle >= RELEASE:
            e = value / DELTA_PS
            total += e
            if g is None:
                y[cycle] = alpha_g * e + rho_g * total          # g y, in units of e
            else:
                y[cycle] = g * math.floor(frac + (alpha_g * e + rho_g * total) / g)
        value = value - DELTA_PS * (y.get(cycle - 3, 0.0) + y.get(cycle - 2, 0.0)) / 2 + drift_ps
    return phi


def edges_of(phi):
    return [(cycle, 8e-9 * cycle, 8e-9 * cycle + value * 1e-12, value) for cycle, value in sorted(phi.items())]


# ---- the start state's arithmetic

def test_reference_placed_100_ps_before_stop():
    # START at 36.0 ns, STOP at 36.5 ns: move the reference 400 ps later (the same /32 edge: f_held plays no part)
    for f_held in (4.0e9, 4.0074e9, 3.9926e9):
        assert loop.reference_shift_ns(36.0e-9, 36.5e-9, f_held) == pytest.approx(0.4)


def test_shift_stays_within_half_a_period():
    # STOP 6 ns after START, the tank at f0: moving the reference 5.9 ns is the same as moving it 2.1 ns earlier
    assert loop.reference_shift_ns(30.0e-9, 36.0e-9, 4.0e9) == pytest.approx(5.9 - 8.0)
    for t_stop in (20e-9, 33e-9, 41e-9):
        assert abs(loop.reference_shift_ns(30e-9, t_stop, 4.0e9)) <= loop.T_REF_NS / 2


def stop_read_by_run_ps(t_start_s, t_stop_s, f_held_hz, shift_ns):
    """STOP - START (ps) that the run reads at the release cycle once the reference is moved by shift_ns: the
    held tank's /32 edges lie every 32 / f_held from the probe's, and the deck takes the first after START - 2 ns."""
    t32_s = loop.PERIODS / f_held_hz
    t_start_run = t_start_s + shift_ns * 1e-9
    stops = t_stop_s + t32_s * np.arange(-3, 4)
    return (stops[stops > t_start_run - 2e-9].min() - t_start_run) * 1e12


@pytest.mark.parametrize("f_held", [4.0074e9, 3.9926e9, 4.0e9])
@pytest.mark.parametrize("stop_after_start_ns", [-5.9, -5.287, -4.3, -0.1, 1.9, 2.4, 4.3])
def test_run_starts_100_ps_before_stop_when_the_shift_wraps(f_held, stop_after_start_ns):
    # the probe at ss_125C_1v71 (2026-12-21): STOP 5.287 ns before START, the tank 7.4 MHz fast; a shift wrapped
    # by 8 ns instead of 32 tank periods started the run at 85.5 ps; here every case must start at 100 ps
    t_start = 39.4701e-9
    t_stop = t_start + stop_after_start_ns * 1e-9
    shift = loop.reference_shift_ns(t_start, t_stop, f_held)
    assert abs(shift) <= loop.T_REF_NS / 2 + 0.05
    assert stop_read_by_run_ps(t_start, t_stop, f_held, shift) == pytest.approx(loop.PHI_START_PS, abs=1e-3)


def test_wrapped_shift_known_answer():
    # STOP 5.287 ns before START at 4.007384 GHz: the next /32 edge is 7.985261 ns on, so 2.598061 ns later
    assert loop.reference_shift_ns(39.4701e-9, 34.1829e-9, 4.007383604e9) == pytest.approx(-5.3872 + 7.985261, abs=1e-5)


def test_shift_refuses_a_missing_held_frequency():
    for f_held in (0.0, -4e9, float("nan")):
        with pytest.raises(loop.LoopError):
            loop.reference_shift_ns(39.4701e-9, 34.1829e-9, f_held)


# ---- files

def test_edges_file_is_read_or_refused(tmp_path):
    (tmp_path / "edges.txt").write_text("cycle t_start_s t_stop_s stop_minus_start_ps\n1 1e-9 1.1e-9 100\n")
    assert loop.read_edges(tmp_path) == [(1, 1e-9, 1.1e-9, 100.0)]
    (tmp_path / "edges.txt").write_text("cycle t_start_s t_stop_s stop_minus_start_ps\n1 1e-9 failed\n")
    with pytest.raises(loop.LoopError):
        loop.read_edges(tmp_path)
    (tmp_path / "edges.txt").write_text("cycle t_start_s t_stop_s stop_minus_start_ps\n1 1e-9 1.1e-9 x\n")
    with pytest.raises(loop.LoopError):
        loop.read_edges(tmp_path)
    (tmp_path / "edges.txt").unlink()
    with pytest.raises(loop.LoopError):
        loop.read_edges(tmp_path)


def test_waveform_file_is_read_or_refused(tmp_path):
    rows = "\n".join(f"{k * 1e-12:.6e} {math.sin(k / 5):.6f}" for k in range(50))
    (tmp_path / "tank.txt").write_text("time tank\n" + rows + "\n")
    wave = loop.read_columns(tmp_path / "tank.txt", ["tank"])
    assert wave["time"][3] == pytest.approx(3e-12) and wave["tank"][5] == pytest.approx(math.sin(1.0), abs=1e-6)
    (tmp_path / "tank.txt").write_text("time tank\n" + rows.replace("0.0", "nan?", 1) + "\n")
    with pytest.raises(loop.LoopError):
        loop.read_columns(tmp_path / "tank.txt", ["tank"])
    (tmp_path / "tank.txt").write_text("time v(stop)\n" + rows + "\n")
    with pytest.raises(loop.LoopError):
        loop.read_columns(tmp_path / "tank.txt", ["tank"])
    with pytest.raises(loop.LoopError):
        loop.read_columns(tmp_path / "none.txt", ["tank"])


def test_rising_crossings_of_a_sine():
    t = np.linspace(0, 1e-9, 4001)
    v = np.sin(2 * np.pi * 4e9 * t - 0.3)
    up = loop.rising_crossings(t, v, 0.0)
    # rising zero crossings at (0.3/2pi + n)/4 GHz; falling ones are not taken
    assert up == pytest.approx([(0.3 / (2 * np.pi) + n) / 4e9 for n in range(4)], abs=0.05e-12)


# ---- count_errors and STOP's edges

def stop_run(periods, delay_s=90e-12):
    """Tank crossings every T0; STOP edges each `periods[i]` periods after the last, delay_s after a crossing;
    START edges 8 ns apart, 100 ps before each 32-period STOP (so a wrong count stays in its cycle's window).
    Returns (starts {cycle: t}, stop rising edges, tank crossings), cycles from 1."""
    index = np.cumsum([3, *periods])
    tank_up = T0_S * np.arange(index[-1] + 10)
    stops = T0_S * index + delay_s
    starts = {cycle: stops[0] - 100e-12 + 8e-9 * (cycle - 1) for cycle in range(1, len(stops) + 1)}
    return starts, stops, tank_up


def test_count_errors_32_periods_are_not_errors():
    starts, stops, tank_up = stop_run([32] * 13)
    assert loop.count_errors(starts, stops, tank_up, RELEASE, 14) == 0


@pytest.mark.parametrize("wrong", [31, 33])
def test_count_errors_31_or_33_periods_are_errors(wrong):
    starts, stops, tank_up = stop_run([32] * 6 + [wrong] + [32] * 6)
    # the cycle of the wrong count, and each later STOP is still 32 after the last: one error
    assert loop.count_errors(starts, stops, tank_up, RELEASE, 14) == 1
    # a wrong count before the first judged cycle is not the run's
    starts, stops, tank_up = stop_run([wrong] + [32] * 12)
    assert loop.count_errors(starts, stops, tank_up, RELEASE, 14) == 0


def test_count_errors_missing_stop_edge_is_an_error():
    starts, stops, tank_up = stop_run([32] * 13)
    # cycle 8 has no STOP edge: it holds none, and cycle 9's is 64 periods after the last
    assert loop.count_errors(starts, np.delete(stops, 7), tank_up, RELEASE, 14) == 2
    # a cycle missing from the starts (a short file) counts too
    short = {cycle: t for cycle, t in starts.items() if cycle < 13}
    assert loop.count_errors(short, stops, tank_up, RELEASE, 14) == 2


def test_count_errors_runt_that_rises_again_is_an_error():
    starts, stops, tank_up = stop_run([32] * 13)
    runt = stops[7] + 3.8e-9          # STOP's falling edge dips and rises again 3.8 ns after cycle 8's edge
    assert loop.count_errors(starts, np.sort(np.append(stops, runt)), tank_up, RELEASE, 14) == 2


def test_stop_edges_splits_runts_from_32_edges():
    t = np.arange(0, 24e-9, 1e-12)
    stop = np.where((t % 8e-9 > 1e-9) & (t % 8e-9 < 5e-9), 1.5, 0.0)
    # a runt on the second falling edge: down to 0.3 V for 40 ps, back to 1.2 V for 60 ps, then down
    dip = (t > 13.0e-9) & (t < 13.04e-9)
    back = (t >= 13.04e-9) & (t < 13.1e-9)
    stop = np.where(dip, 0.3, np.where(back, 1.2, np.where((t >= 13.1e-9) & (t < 13.2e-9), 0.0, stop)))
    edges, runts = loop.stop_edges(t, stop, 0.75)
    assert edges == pytest.approx([1e-9, 9e-9, 17e-9], abs=2e-12)
    assert runts == pytest.approx([13.04e-9], abs=2e-12)


# ---- wrong_sign_cycles

def test_wrong_sign_falling_run_reads_zero():
    phi = plan_run()
    assert phi[RELEASE + 3] < phi[RELEASE + 2] and phi[RELEASE + 10] < 70
    assert loop.wrong_sign_cycles(edges_of(phi), RELEASE) == 0
    # from below the lock point the phase rises to it: |phi| falls, still no wrong sign
    assert loop.wrong_sign_cycles(edges_of(plan_run(phi0_ps=-100.0)), RELEASE) == 0


def test_wrong_sign_p2_proportional_path_unwinding_reads_zero():
    # design review of the revised plan, P2: integer codes at g = 0.08; after the first update every code
    # step is 0 or -1 (the proportional path unwinding, not correcting), yet |phi| falls every cycle
    g = 0.08
    phi = plan_run(g=g)
    codes = [math.floor(0.5 + (ALPHA_G * phi[c] / DELTA_PS) / g) for c in range(RELEASE + 1, RELEASE + 8)]
    assert all(step in (0, -1) for step in np.diff(codes)) and -1 in np.diff(codes)
    assert loop.wrong_sign_cycles(edges_of(phi), RELEASE) == 0


def test_wrong_sign_inverted_loop_reads_above_zero():
    phi = plan_run(alpha_g=-ALPHA_G, rho_g=-RHO_G)
    assert loop.wrong_sign_cycles(edges_of(phi), RELEASE) == 8
    # a loop that is only open (a held code) reads every judged cycle
    assert loop.wrong_sign_cycles(edges_of(plan_run(alpha_g=0, rho_g=0)), RELEASE) == 8


def test_wrong_sign_missing_cycle_counts():
    edges = [row for row in edges_of(plan_run()) if row[0] != RELEASE + 6]
    assert loop.wrong_sign_cycles(edges, RELEASE) == 2


# ---- step_error_pct (the specification's model_match; design review of the revised plan, P3)

def test_step_error_model_of_gain_1_25_reads_about_23_pct():
    run = plan_run()
    model = plan_run(alpha_g=1.25 * ALPHA_G, rho_g=1.25 * RHO_G)
    assert loop.step_error_pct(run, model, RELEASE) == pytest.approx(23.5, abs=1.0)
    # the same gain error the other way reads less (19 %) and passes; the figure is not symmetric in r
    low = plan_run(alpha_g=0.8 * ALPHA_G, rho_g=0.8 * RHO_G)
    assert loop.step_error_pct(run, low, RELEASE) == pytest.approx(19.2, abs=1.0)


def test_step_error_equal_runs_read_zero():
    run = plan_run()
    assert loop.step_error_pct(run, dict(run), RELEASE) == pytest.approx(0.0, abs=1e-9)


def test_step_error_start_1_ps_a_cycle_off_in_frequency_is_seen():
    run = plan_run()
    model = plan_run(drift_ps=1.0)
    assert loop.step_error_pct(run, model, RELEASE) > 20


def test_step_error_refuses_missing_cycles_and_a_still_run():
    run = plan_run()
    model = {c: v for c, v in plan_run().items() if c != RELEASE + 5}
    with pytest.raises(loop.LoopError):
        loop.step_error_pct(run, model, RELEASE)
    still = {c: 100.0 for c in run}
    with pytest.raises(loop.LoopError):
        loop.step_error_pct(still, still, RELEASE)


# ---- the whole loop's lock figure

def test_phase_error_last_10_of_at_least_40():
    phi = plan_run(cycles=41)
    edges = edges_of(phi)
    assert loop.phase_error_ps(edges, RELEASE) == pytest.approx(max(abs(phi[c]) for c in range(RELEASE + 32, RELEASE + 42)))
    with pytest.raises(loop.LoopError):
        loop.phase_error_ps(edges_of(plan_run(cycles=39)), RELEASE)


def test_step_error_window_is_the_cycles_after_the_delay():
    run = plan_run()
    # a model off only before the loop's delay (cycles release+1, +2) reads 0; one off only at the tenth reads
    early = dict(run) | {RELEASE + 1: run[RELEASE + 1] + 5, RELEASE + 2: run[RELEASE + 2] + 5}
    assert loop.step_error_pct(run, early, RELEASE) == pytest.approx(0.0, abs=1e-9)
    late = dict(run) | {RELEASE + 10: run[RELEASE + 10] + 5}
    change = [run[c] - run[RELEASE] for c in range(RELEASE + 3, RELEASE + 11)]
    assert loop.step_error_pct(run, late, RELEASE) == pytest.approx(100 * 5 / np.sqrt(8 * np.mean(np.square(change))))




# ---- the held code and K on the loop's own rails (two probes)

def test_loop_fine_steps_to_the_code_nearest_f0():
    # ss_125C_1v71 (2026-12-21): fine 58 held at 4.007384 GHz, K 343.64 kHz: f0 is 21.49 codes lower, at 37
    assert loop.loop_fine(58, 4.0073836e9, 343.64e3) == 37
    # ff_n40C_1v89: fine 56 held at 3.994094 GHz, K 346.28 kHz: 17.06 codes higher, at 73
    assert loop.loop_fine(56, 3.9940937e9, 346.28e3) == 73
    assert loop.loop_fine(69, 4.0000400e9, 338.15e3) == 69
    for k_hz, f_hz in ((0.0, 4.0e9), (-343e3, 4.0e9), (343e3, float("nan"))):
        with pytest.raises(loop.LoopError):
            loop.loop_fine(58, f_hz, k_hz)


def test_loop_k_from_two_probes():
    # 20 codes apart, 6.2 MHz: 310 kHz a code, whatever hc_dco said
    assert loop.loop_k_hz(58, 4.0073e9, 38, 4.0011e9, 343.64e3) == pytest.approx(310e3)
    assert loop.loop_k_hz(38, 4.0011e9, 58, 4.0073e9, 343.64e3) == pytest.approx(310e3)
    # closer than K_LOOP_CODES: hc_dco's K
    assert loop.loop_k_hz(69, 4.00136e9, 69 - loop.K_LOOP_CODES + 1, 4.0e9, 338.15e3) == 338.15e3
    assert loop.loop_k_hz(69, 4.00136e9, 69 - loop.K_LOOP_CODES, 4.0e9 + 1.36e6 - 8 * 330e3, 338.15e3) == pytest.approx(330e3)
    # a slope of the wrong sign, or far from hc_dco's, is refused
    with pytest.raises(loop.LoopError):
        loop.loop_k_hz(58, 4.0011e9, 38, 4.0073e9, 343.64e3)
    with pytest.raises(loop.LoopError):
        loop.loop_k_hz(58, 4.0073e9, 38, 3.9873e9, 343.64e3)


def test_cycle_frequency_is_32_tank_periods_between_the_last_two_stop_edges():
    f_hz = 4.0006e9
    tank = 1.3e-9 + np.arange(6 * 32) / f_hz                  # rising crossings, 6 reference cycles
    stops = tank[::32][1:] + 0.61e-9                           # each /32 edge some delay after its crossing
    assert loop.cycle_frequency_hz(stops, tank, 20e-9) == pytest.approx(f_hz, rel=1e-12)
    assert loop.cycle_frequency_hz(stops[::-1], tank, 20e-9) == pytest.approx(f_hz, rel=1e-12)
    # the last interval counts, not the mean: the rails still settling, the last cycle 0.8 ps longer
    late = stops.copy()
    late[-1] += 0.8e-12
    assert loop.cycle_frequency_hz(late, tank, 20e-9) == pytest.approx(32 / (late[-1] - late[-2]), rel=1e-12)
    assert loop.cycle_frequency_hz(late, tank, 20e-9) < f_hz


def test_cycle_frequency_refuses_a_missed_edge_or_too_few():
    f_hz = 4.0e9
    tank = np.arange(6 * 32) / f_hz
    stops = tank[::32][1:] + 0.5e-9
    with pytest.raises(loop.LoopError):                        # one /32 edge missing: 64 periods, not half the frequency
        loop.cycle_frequency_hz(np.delete(stops, -2), tank, 10e-9)
    with pytest.raises(loop.LoopError):                        # a runt between two edges
        loop.cycle_frequency_hz(np.append(stops, stops[-1] - 3e-9), tank, 10e-9)
    with pytest.raises(loop.LoopError):                        # one edge after t_from
        loop.cycle_frequency_hz(stops, tank, stops[-1] - 1e-9)
    with pytest.raises(loop.LoopError):                        # garbled: no number
        loop.cycle_frequency_hz(np.append(stops, np.nan), tank, 10e-9)


def test_rails_k_is_the_least_squares_slope_over_the_runs():
    k_hz = 318.5e3
    line = {code: loop.F0_HZ + k_hz * (code - 34) for code in (22, 34, 46, 58)}
    k, resid = loop.rails_k_hz(line, 343.64e3)
    assert k == pytest.approx(k_hz, rel=1e-9) and resid == pytest.approx(0, abs=1e-3)
    # one run 0.24 MHz high at the top of three 12 codes apart: the slope moves by 0.24 MHz / 24 codes, 10 kHz
    bent = {0: 4.0e9, 12: 4.0e9 + 12 * k_hz, 24: 4.0e9 + 24 * k_hz + 0.24e6}
    k, resid = loop.rails_k_hz(bent, 343.64e3)
    assert k == pytest.approx(k_hz + 10e3, rel=1e-9)
    assert resid == pytest.approx(0.24e6 / np.sqrt(18), rel=1e-6)    # residuals d/6, -d/3, d/6


def test_rails_k_refuses_a_short_span_a_wrong_sign_or_a_garbled_run():
    k_hz = 318.5e3
    with pytest.raises(loop.LoopError, match="span"):
        loop.rails_k_hz({30: 4.0e9, 38: 4.0e9 + 8 * k_hz}, 343.64e3)
    with pytest.raises(loop.LoopError):
        loop.rails_k_hz({22: 4.0e9, 46: 4.0e9 - 24 * k_hz}, 343.64e3)
    with pytest.raises(loop.LoopError):
        loop.rails_k_hz({22: 4.0e9, 46: 4.0e9 + 24 * 2.5 * 343.64e3}, 343.64e3)
    with pytest.raises(loop.LoopError):
        loop.rails_k_hz({22: 4.0e9, 34: float("nan"), 46: 4.0e9 + 24 * k_hz}, 343.64e3)


class FakeLoop:
    """The runs of the start state on a loop whose rails put it f_off_hz fast at code 58 and whose K is k_hz: the
    rails runs read rails_off_hz below the probe at the same code."""

    def __init__(self, monkeypatch, fine_dco=58, k_dco_hz=343.64e3, f_off_hz=7.4e6, k_hz=310e3, rails_off_hz=0.0):
        self.runs, self.f_off_hz, self.k_hz, self.rails_off_hz = [], f_off_hz, k_hz, rails_off_hz
        monkeypatch.setattr(loop, "lock_codes", lambda: (51, fine_dco, k_dco_hz, loop.F0_HZ))
        monkeypatch.setattr(loop, "rails_frequency_hz", self.rails)
        monkeypatch.setattr(loop, "run_deck", self.probe)

    def f_hz(self, fine):
        return loop.F0_HZ + self.f_off_hz + self.k_hz * (fine - 58)

    def rails(self, band, fine, name):
        self.runs.append((name, fine))
        return self.f_hz(fine) - self.rails_off_hz

    def probe(self, name, band, fine, integ, t_ref0_ns, cycles_after, stop_from_ns=2.0, t_tail_ns=2.5):
        self.runs.append((name, fine))
        t_start = (t_ref0_ns + 8 * loop.RELEASE_CYCLE) * 1e-9
        edges = [(loop.RELEASE_CYCLE, t_start, t_start - 5.3e-9, -5300.0)]
        return {"f_held_hz": self.f_hz(fine)}, edges, None


def test_start_state_holds_the_loop_code_and_its_k(monkeypatch):
    # hc_dco's K 343.64 kHz puts f0 at 58 - 21.5 -> 36 (7.4 MHz fast on the loop's rails); the rails run there gives
    # f0 1.87 codes lower by the two runs' slope, 310 kHz: the probe holds 34, and K is the line through the rails
    # runs at 58, 36 and 12 codes either side of 34
    fake = FakeLoop(monkeypatch)
    state = loop.start_state()
    assert fake.runs == [("loop_rails_f58", 58), ("loop_rails_f36", 36), ("loop_rails_f22", 22), ("loop_rails_f46", 46),
                         ("loop_probe", 34)]
    assert state["fine_dco"] == 58 and state["fine"] == 34 and sorted(state["rails"]) == [22, 36, 46, 58]
    assert state["k_dco_hz"] == pytest.approx(310e3)
    f_held = fake.f_hz(34)
    assert state["f_held_hz"] == pytest.approx(f_held)
    assert state["integ"] == pytest.approx(34 + (loop.F0_HZ - f_held) / 310e3)
    assert loop.F0_HZ == pytest.approx(f_held + state["k_dco_hz"] * (state["integ"] - state["fine"]))
    # the integrator preset comes from the probe, not from the rails runs (here 100 kHz low)
    fake = FakeLoop(monkeypatch, rails_off_hz=100e3)
    state = loop.start_state()
    assert state["integ"] == pytest.approx(state["fine"] + (loop.F0_HZ - fake.f_hz(state["fine"])) / state["k_dco_hz"])


def test_start_state_runs_the_k_runs_beside_the_probe(monkeypatch):
    import concurrent.futures
    fake = FakeLoop(monkeypatch)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        state = loop.start_state(pool)
    assert sorted(fake.runs) == sorted([("loop_rails_f58", 58), ("loop_rails_f36", 36), ("loop_rails_f22", 22),
                                        ("loop_rails_f46", 46), ("loop_probe", 34)])
    assert state["fine"] == 34 and state["k_dco_hz"] == pytest.approx(310e3)


def test_start_state_one_rails_run_before_the_k_runs_when_hc_dco_code_is_near(monkeypatch):
    # f0 3 codes from hc_dco's code on the loop's rails: the code from hc_dco's K, and K from the rails runs
    fake = FakeLoop(monkeypatch, fine_dco=75, k_dco_hz=346.7e3, f_off_hz=1.06e6 - 17 * 310e3)
    state = loop.start_state()
    assert fake.runs == [("loop_rails_f75", 75), ("loop_rails_f60", 60), ("loop_rails_f84", 84), ("loop_probe", 72)]
    assert state["fine"] == 72 and state["k_dco_hz"] == pytest.approx(310e3)


def test_start_state_probes_again_when_the_rails_runs_miss_the_locking_code(monkeypatch):
    # the rails runs read 0.6 MHz below the loop: the first probe's code, 36, is 1.87 codes from the locking point;
    # a second probe holds 34, the code nearest it, and the run holds that one
    fake = FakeLoop(monkeypatch, rails_off_hz=0.6e6)
    state = loop.start_state()
    assert [name for name, _ in fake.runs][-2:] == ["loop_probe", "loop_probe2"]
    assert [fine for _, fine in fake.runs][-2:] == [36, 34]
    assert state["fine"] == 34 and abs(state["integ"] - 34) <= loop.HELD_OFF_MAX_CODES
    assert state["f_held_hz"] == pytest.approx(fake.f_hz(34))


def test_start_state_refuses_a_probe_far_from_the_locking_point(monkeypatch):
    # a probe whose reading always puts the locking point 2 codes above the held code: refused after PROBE_RUNS probes
    fake = FakeLoop(monkeypatch)
    probe = fake.probe

    def far(name, band, fine, *args, **kwargs):
        figures, edges, folder = probe(name, band, fine, *args, **kwargs)
        return {"f_held_hz": loop.F0_HZ - 2 * fake.k_hz}, edges, folder

    monkeypatch.setattr(loop, "run_deck", far)
    with pytest.raises(loop.LoopError, match="more than"):
        loop.start_state()
    assert [name for name, _ in fake.runs if name.startswith("loop_probe")] == ["loop_probe", "loop_probe2"][:loop.PROBE_RUNS]
    # and a locking point off the bank is refused before any probe
    fake = FakeLoop(monkeypatch, f_off_hz=25e6)
    with pytest.raises(loop.LoopError, match="outside"):
        loop.start_state()
    assert [name for name, _ in fake.runs] == ["loop_rails_f58"]
