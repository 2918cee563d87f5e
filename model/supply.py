"""Supply-induced jitter: 20 mV at 1 MHz on the 1.8 V supply, at the serialiser's clock input (the
specification's row supply_jitter; the plan, Budgets: Supply-induced jitter, a line per path, with phases).

Paths, each from simulated pushing measured at the corner in the same blocks run:
- the oscillator through its regulator: f(t) = f + K_push |H_reg(1 MHz)| A sin(2 pi f_m t), run through the
  loop with the real logic (model/loop.py), which takes out what it can below its bandwidth;
- the delays inside the loop on vclk: START's and STOP's paths, d(STOP - START)/d(vclk), and hc_tdc's lock
  point against the retime flops' rail, d(phi_lock)/d(vclk); a lock point that moves by +x makes the locked
  loop hold STOP - START x later, which the plant sees as a delay of -x, so
      delay_clk(t) = (s_ss - s_lock,clk) |H_clk(1 MHz)| A sin(2 pi f_m t),
  run through the loop, which passes it on below its bandwidth;
- hc_tdc's lock point against its own supply, vdd, which carries the ripple itself (the chip has the TDC on
  vdd, levels/hc_pll.spice): delay_tdc(t) = -s_lock,vdd A sin(2 pi f_m t), the ripple's own phase, run through
  the loop on its own;
- the output buffers on vclk, outside the loop: d(t_clk_p)/d(vclk) |H_clk| A sin(...), added as they are.
Each run's output timing error is read at f_m as a phasor (lock-in over whole periods); the paths on vclk
share its ripple's phase and add as phasors; the regulators' phases at 1 MHz are not printed by the
regulator bench, so the oscillator's path, the TDC's on vdd and vclk's are added at the worst alignment
(magnitudes add):

    sij_pp = 2 (|P_osc| + |P_tdc| + |P_loop + P_buf|)
"""

import math

import numpy as np

A_SUPPLY_V = 0.020          # the specification: 20 mV sine
F_M_HZ = 1.0e6              # at 1 MHz


def phasor(series, f_hz, fs_hz, k0=0):
    """The complex amplitude at f of a series whose first sample is cycle k0: (2/N) sum x[k] exp(-j 2 pi f k/fs)
    over whole periods, so a sine a sin(2 pi f k/fs + p) reads a exp(j (p - pi/2))."""
    x = np.asarray(series, float)
    periods = int(len(x) * f_hz / fs_hz)
    n = int(round(periods * fs_hz / f_hz))
    if periods < 1 or not np.all(np.isfinite(x[:n])):
        raise ValueError(f"{len(x)} samples hold no whole period of {f_hz} Hz")
    k = k0 + np.arange(n)
    return complex(2.0 / n * np.sum(x[:n] * np.exp(-2j * math.pi * f_hz * k / fs_hz)))


def sij_pp_s(p_osc, p_loop, p_buf, p_tdc):
    """Peak-to-peak timing error at the clock input: 2 (|P_osc| + |P_tdc| + |P_loop + P_buf|), P in seconds."""
    return 2.0 * (abs(p_osc) + abs(p_tdc) + abs(p_loop + p_buf))


def ripple_v(h_1mhz):
    """The ripple's amplitude on a regulated rail: A |H(1 MHz)|."""
    return A_SUPPLY_V * h_1mhz


def push_cycles(k_push_hz_per_v, h_reg_1mhz):
    """The oscillator's extra phase over [t0, t1) (cycles) from f = K_push A|H| sin(2 pi f_m t)."""
    a_hz = k_push_hz_per_v * ripple_v(h_reg_1mhz)
    w = 2.0 * math.pi * F_M_HZ

    def cycles(t0, t1):
        return a_hz * (math.cos(w * t0) - math.cos(w * t1)) / w

    return cycles


def delay_s(sens_s_per_v, h_1mhz):
    """A path's delay change s A|H| sin(2 pi f_m t), s in s/V of its rail."""
    a_s = sens_s_per_v * ripple_v(h_1mhz)
    w = 2.0 * math.pi * F_M_HZ
    return lambda t: a_s * math.sin(w * t)


def loop_vclk_s_per_v(stop_start_s_per_v, lock_vclk_s_per_v):
    """The in-loop delay per volt of vclk: the paths' d(STOP - START)/d(vclk) less the lock point's move."""
    return stop_start_s_per_v - lock_vclk_s_per_v


def tdc_lock_delay_s(lock_vdd_s_per_v):
    """The lock point's move with the ripple on vdd, as a delay of STOP - START: -s_lock A sin(2 pi f_m t)."""
    return delay_s(-lock_vdd_s_per_v, 1.0)


def sum_delays(*delays):
    """One delay of STOP - START from several (functions of time; None for none), or None."""
    given = [d for d in delays if d is not None]
    if not given:
        return None
    return lambda t: sum(d(t) for d in given)


def buffer_phasor_s(buf_s_per_v, h_clk_1mhz):
    """The output buffers' phasor on the same reference as delay_s's sine: s A|H| exp(-j pi/2)."""
    return buf_s_per_v * ripple_v(h_clk_1mhz) * complex(0.0, -1.0)
