"""The settling run's measurement functions (benches/settle.py): known answers."""

import numpy as np
import pytest

from benches import loop, settle

RELEASE = settle.RELEASE_CYCLE


def edges_of(phi):
    return [(cycle, 8e-9 * cycle, 8e-9 * cycle + value * 1e-12, value) for cycle, value in sorted(phi.items())]


# ---- the lock figure: the largest |STOP - START| over the last 10 of >= 40 cycles after release

def settled(cycles=40):
    """A run that settles from 100 ps, with its worst late cycle negative and a larger one before the window."""
    phi = {cycle: 100.0 for cycle in range(1, RELEASE + 1)}
    for n in range(1, cycles + 1):
        phi[RELEASE + n] = 100.0 * 0.9 ** n + (3.0 if n % 2 else -2.0)
    phi[RELEASE + cycles - 9] = 12.0     # first cycle of the window
    phi[RELEASE + cycles - 10] = 30.0    # just before the window: not counted
    phi[RELEASE + cycles - 4] = -17.5    # the worst in the window, below the lock point
    phi[RELEASE + cycles - 1] = 0.4      # the least in the window
    return phi


def test_settle_figure_is_the_worst_of_the_last_10():
    assert settle.phase_error_ps(edges_of(settled()), RELEASE) == pytest.approx(17.5)
    assert settle.phase_error_ps(edges_of(settled(45)), RELEASE) == pytest.approx(17.5)


def test_settle_figure_refuses_a_run_too_short():
    with pytest.raises(loop.LoopError):
        settle.phase_error_ps(edges_of(settled(39)), RELEASE)
    with pytest.raises(settle.SettleError):
        settle.measure(cycles_after=30)


def test_settle_figure_refuses_a_missing_cycle():
    phi = settled(41)
    del phi[RELEASE + 20]
    with pytest.raises(loop.LoopError):
        settle.phase_error_ps(edges_of(phi), RELEASE)


# ---- the chain run: tank -> c4 delay, c4's edge, from waveforms with known answers

def chain_waves(delay_s=150e-12, clk_q_s=140e-12, rise_s=30e-12, vclk=1.5):
    """A 4 GHz tank (rising zero crossings at n T0), c4 rising delay_s after each (10-90 % in rise_s, falling
    half a period later), STOP rising clk_q_s after the c4 edge of crossing 40 and 72."""
    t0, dt = 250e-12, 0.5e-12
    t = np.arange(0, 20e-9, dt)
    tank = 1.6 * np.sin(2 * np.pi * t / t0)
    ramp = rise_s / 0.8
    phase = (t - delay_s + ramp / 2) % t0
    c4 = vclk * np.clip(phase / ramp, 0, 1) * (phase < t0 / 2) + vclk * (phase >= t0 / 2) * np.clip(1 - (phase - t0 / 2) / ramp, 0, 1)
    stop = np.zeros_like(t)
    for n in (40, 72):
        t_s = n * t0 + delay_s + clk_q_s
        stop += vclk * np.clip((t - t_s) / 20e-12 + 0.5, 0, 1) * (t < t_s + 4e-9)
    return t, tank, c4, stop


def test_chain_edges_known_delays():
    t, tank, c4, stop = chain_waves()
    found = settle.chain_edges(t, tank, c4, stop, 1.5, 5e-9)
    assert len(found) == 2
    for delay, clk_q, rise in found:
        assert delay == pytest.approx(150e-12, abs=0.5e-12)
        assert clk_q == pytest.approx(140e-12, abs=0.5e-12)
        assert rise == pytest.approx(30e-12, abs=1e-12)
    # edges before t_from are not taken
    assert len(settle.chain_edges(t, tank, c4, stop, 1.5, 15e-9)) == 1


def test_chain_edges_other_delays_and_no_stop():
    t, tank, c4, stop = chain_waves(delay_s=60e-12, clk_q_s=40e-12, rise_s=20e-12)
    delay, clk_q, rise = settle.chain_edges(t, tank, c4, stop, 1.5, 5e-9)[0]
    assert (delay, clk_q, rise) == pytest.approx((60e-12, 40e-12, 20e-12), abs=1e-12)
    with pytest.raises(settle.SettleError):
        settle.chain_edges(t, tank, c4, np.zeros_like(t), 1.5, 5e-9)


# ---- placing the start: the /32 phase

def test_phase0_puts_p32_where_asked():
    f32 = 125e6
    # p32 at 4 ns + 60 ps with a 60 ps delay: d_osc's phase reaches 1/2 at 4 ns, half a cycle from 0
    assert settle.phase0_deg(f32, 4.06e-9, 60e-12) == pytest.approx(0.0, abs=1e-9)
    # 1 ns later needs 45 degrees less phase at time 0
    assert settle.phase0_deg(f32, 5.06e-9, 60e-12) == pytest.approx(315.0)


def test_stop_shift_moves_stop_to_100_ps_after_start():
    # STOP 50 ps after START: 50 ps later; STOP 300 ps before START: 400 ps later
    assert settle.stop_shift_s(30e-9, 30.05e-9) == pytest.approx(50e-12)
    assert settle.stop_shift_s(30e-9, 29.7e-9) == pytest.approx(400e-12)
    # STOP 6 ns after START: 5.9 ns earlier is the same as 2.1 ns later
    assert settle.stop_shift_s(30e-9, 36e-9) == pytest.approx(2.1e-9)
    # later STOP is less phase at time 0: 50 ps at 125 MHz is 2.25 degrees
    assert settle.shifted_phase0_deg(10.0, 125e6, 50e-12) == pytest.approx(7.75)
    assert settle.shifted_phase0_deg(1.0, 125e6, 50e-12) == pytest.approx(358.75)
