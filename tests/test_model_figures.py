"""Known-answer tests of the model's figure functions: the jitter integral, the noise sources, the spur, the
supply-jitter sum, the closed loop's bandwidth and peaking. Each answer is worked out here from its equation;
a factor of 2, a swapped sign or a worst value picked the other way changes it past the tolerance."""

import math

import numpy as np
import pytest

from model import edges, loop, noise, spur, supply

FS = 1.0 / edges.T_REF_S


# ---- the jitter integral --------------------------------------------------------------------------

def test_white_timing_error_integrates_to_its_share_of_the_band():
    sigma = 1e-12
    x = np.random.default_rng(1).standard_normal(2 ** 16) * sigma
    expected = sigma * math.sqrt((50e6 - 10e3) / (FS / 2)) * 1e12      # 0.894 ps
    assert noise.rj_ps(x, 2 ** 12) == pytest.approx(expected, rel=0.03)


def test_a_tone_in_band_counts_and_tones_outside_do_not():
    k = np.arange(2 ** 16)
    tone = lambda f, a: a * np.sin(2 * math.pi * f * k / FS)
    n = loop.NPERSEG_RJ
    assert noise.rj_ps(tone(1.0e6, 2e-12), n) == pytest.approx(2 / math.sqrt(2), rel=0.02)   # rms a/sqrt(2)
    assert noise.rj_ps(tone(58e6, 2e-12), n) < 0.01     # above 50 MHz
    assert noise.rj_ps(tone(2.5e3, 2e-12), n) < 0.05    # a quarter of the band's lower edge


def test_jitter_integral_refuses_a_garbled_series():
    x = np.zeros(2 ** 14)
    x[5] = np.nan
    with pytest.raises(ValueError):
        noise.rj_ps(x, 2 ** 12)
    with pytest.raises(ValueError):
        noise.rj_ps(np.zeros(100), 2 ** 12)


# ---- the noise sources ----------------------------------------------------------------------------

def test_reference_spectrum_is_the_specifications():
    assert noise.l_ref_dbc([1e3, 1e4, 1e5, 1e6, 3e7]) == pytest.approx([-135, -150, -155, -155, -155])
    assert noise.l_ref_dbc(3.1623e3) == pytest.approx(-142.5, abs=0.01)


def test_reference_series_has_that_spectrum():
    x = noise.x_ref_s(2 ** 17, seed=5)
    f, s = noise.psd(x, FS, 2 ** 12)
    at = (f > 1e6) & (f < 20e6)
    expected = 2 * 10 ** (-155 / 10) / (2 * math.pi * FS) ** 2
    assert np.mean(s[at]) / expected == pytest.approx(1.0, rel=0.05)


def test_white_fm_step_and_its_spectrum():
    # sigma_t = f_m sqrt(L T)/f0: -120 dBc/Hz at 1 MHz, 8 ns, 4 GHz -> 2.236e-14 s
    assert noise.sigma_osc_step_s(-120.0) / (1e6 * math.sqrt(1e-12 * 8e-9) / 4e9) == pytest.approx(1.0, rel=1e-9)
    steps = noise.osc_steps_s(-120.0, 2 ** 17, seed=3)
    phase_rad = np.cumsum(steps) * 2 * math.pi * edges.F0_HZ
    f, s = noise.psd(phase_rad, FS, 2 ** 12)
    at = np.argmin(abs(f - 1e6))
    # L(1 MHz) = S_phi/2; the sampled random walk reads 1/(4 sin^2(pi f T)) against 1/(2 pi f T)^2
    correction = (math.pi * f[at] / FS) ** 2 / math.sin(math.pi * f[at] / FS) ** 2
    l_read = 10 * math.log10(s[at] / 2 * (f[at] / 1e6) ** 2 / correction)
    assert l_read == pytest.approx(-120.0, abs=0.5)


def test_vreg_noise_through_pushing_adds_as_power():
    # 200 MHz/V x 10 nV/rtHz = 2 Hz/rtHz: L = 4/(2 (1e6)^2) = -117.0 dBc/Hz
    assert noise.l_vreg_dbc(200e6, 10e-9, 1e6) == pytest.approx(10 * math.log10(2e-12), abs=1e-9)
    assert noise.l_vreg_dbc(-200e6, 10e-9, 1e6) == pytest.approx(noise.l_vreg_dbc(200e6, 10e-9, 1e6))


# ---- the spur -------------------------------------------------------------------------------------

def test_spur_of_the_plans_kick():
    assert spur.spur_dbc(0.015) == pytest.approx(-52.44, abs=0.01)
    assert spur.spur_dbc(0.030) == pytest.approx(-52.44 + 6.02, abs=0.01)
    with pytest.raises(ValueError):
        spur.spur_dbc(0.0)


def test_kick_per_update_follows_the_codes_changes():
    codes = [87, 88, 87, 87, 86, 86]        # changes 1, 1, 0, 1, 0: mean 0.6 code a cycle
    assert spur.kick_per_update_rad(0.01, codes) == pytest.approx(0.006)
    assert spur.kick_per_update_rad(-0.01, codes) == pytest.approx(0.006)
    with pytest.raises(ValueError):
        spur.kick_per_update_rad(0.01, [87])


# ---- supply-induced jitter ------------------------------------------------------------------------

def test_phasor_reads_amplitude_and_phase():
    k = np.arange(1000)
    x = 3e-12 * np.sin(2 * math.pi * 1e6 * k / FS + 0.4)
    assert supply.phasor(x, 1e6, FS) / 1e-12 == pytest.approx(3 * np.exp(1j * (0.4 - math.pi / 2)), abs=1e-4)
    # a series starting at cycle 250 of the same sine
    assert supply.phasor(x[250:], 1e6, FS, k0=250) / 1e-12 == pytest.approx(supply.phasor(x, 1e6, FS) / 1e-12, abs=1e-4)
    with pytest.raises(ValueError):
        supply.phasor(x[:100], 1e6, FS)


def test_supply_sum_with_phases():
    # oscillator 0.6 ps and the TDC's lock point on vdd 0.15 ps (phases against vclk's unknown: worst alignment),
    # loop 0.2 ps and buffers 0.3 ps on vclk (one phase)
    ps = 1e-12
    assert supply.sij_pp_s(0.6 * ps, 0.2 * ps, 0.3 * ps, 0.15 * ps) / ps == pytest.approx(2 * (0.6 + 0.15 + 0.5))
    assert supply.sij_pp_s(0.6 * ps, 0.2 * ps, -0.3 * ps, -0.15 * ps) / ps == pytest.approx(2 * (0.6 + 0.15 + 0.1))
    assert supply.sij_pp_s(0.6j * ps, 0.2 * ps, 0.3j * ps, 0.15j * ps) / ps == pytest.approx(
        2 * (0.6 + 0.15 + math.hypot(0.2, 0.3)))


def test_lock_point_moves_are_delays_of_the_other_sign():
    # the paths 60 fs/mV of vclk and the lock point 1 fs/mV of vclk the same way: 59 fs/mV in the loop
    assert supply.loop_vclk_s_per_v(60e-12, 1e-12) == pytest.approx(59e-12)
    assert supply.loop_vclk_s_per_v(60e-12, -1e-12) == pytest.approx(61e-12)
    # 2 fs/mV on vdd (no regulator): the ripple's 20 mV move the lock point by 40 fs; the plant sees -40 fs
    delay = supply.tdc_lock_delay_s(2e-12)
    quarter = 0.25 / supply.F_M_HZ
    assert delay(quarter) / 1e-15 == pytest.approx(-40.0, rel=1e-9)
    assert delay(3 * quarter) / 1e-15 == pytest.approx(40.0, rel=1e-9)
    both = supply.sum_delays(delay, None, lambda t: 1e-12)
    assert both(quarter) / 1e-15 == pytest.approx(1000.0 - 40.0, rel=1e-9)
    assert supply.sum_delays(None, None) is None


def test_tdc_errors_are_seeded_gaussians_of_the_measured_spread():
    e = noise.tdc_errors_s(0.6e-12, 2 ** 16, seed=4)
    assert np.std(e) / 0.6e-12 == pytest.approx(1.0, rel=0.01)
    assert abs(np.mean(e)) < 0.6e-12 * 4 / math.sqrt(2 ** 16)
    assert np.array_equal(e, noise.tdc_errors_s(0.6e-12, 2 ** 16, seed=4))
    assert not np.array_equal(e, noise.tdc_errors_s(0.6e-12, 2 ** 16, seed=5))
    # white: neighbours uncorrelated
    assert abs(np.corrcoef(e[1:], e[:-1])[0, 1]) < 0.02
    with pytest.raises(ValueError):
        noise.tdc_errors_s(-1e-12, 10, seed=1)


def test_each_conversion_reads_its_own_error():
    e = np.array([1e-12, -2e-12, 3e-12])
    delay = noise.per_conversion(e)
    assert delay(0.0) == 1e-12
    assert delay(edges.T_REF_S + 3e-12) == -2e-12           # the reference edge a few ps late: still conversion 1
    assert delay(2 * edges.T_REF_S - 3e-12) == 3e-12
    with pytest.raises(IndexError):
        delay(3 * edges.T_REF_S)


def test_tdc_noise_reaches_stop_minus_start_and_not_the_output():
    """The plant with the TDC's errors as its delay: phi moves by each error, the oscillator does not. (The plant
    places its first STOP so that conversion 0 reads phi as given, so conversion k reads e[k] - e[0].)"""
    tdc = edges.Tdc(step_ps=9.2, offset_ps=0.0, span_ps=368.0, n=40, dith_lsb=(0.0, 0.25, 0.5, 0.75))
    law = lambda band, fine: edges.F0_HZ
    e = noise.tdc_errors_s(1e-12, 21, seed=2)
    quiet = edges.run_open(edges.Plant(tdc, law, 32, 64, 5.0), [(32, 64)] * 20)
    noisy_plant = edges.Plant(tdc, law, 32, 64, 5.0, delay_s=noise.per_conversion(e))
    noisy = edges.run_open(noisy_plant, [(32, 64)] * 20)
    assert (noisy - quiet)[1:] == pytest.approx((e[1:] - e[0]) * 1e12, abs=1e-9)
    assert noisy_plant.output_error_s() == pytest.approx(0.0, abs=1e-18)


def test_the_model_sees_the_ripple_as_the_sine_it_is():
    delay = supply.delay_s(100e-15 / 1e-3, 10 ** (-32 / 20))          # 100 fs/mV of vclk, 32 dB: 0.050 ps
    k = np.arange(1000)
    series = [delay(i * edges.T_REF_S) for i in k]
    p = supply.phasor(series, supply.F_M_HZ, FS)
    assert abs(p) / 1e-12 == pytest.approx(100 * 0.020 * 10 ** (-32 / 20), rel=1e-6)
    assert supply.buffer_phasor_s(100e-12, 10 ** (-32 / 20)) / 1e-12 == pytest.approx(p / 1e-12, rel=1e-6)
    # pushing: the phase over a cycle is the integral of K A|H| sin
    cycles = supply.push_cycles(200e6, 10 ** (-40 / 20))
    t0, t1 = 0.3e-6, 0.3e-6 + 8e-9
    a_hz = 200e6 * 0.020 * 0.01
    assert cycles(t0, t1) == pytest.approx(a_hz * math.sin(2 * math.pi * 1e6 * (t0 + 4e-9)) * 8e-9, rel=1e-3)


# ---- the closed loop's bandwidth and peaking ------------------------------------------------------

def plan_tones(alpha_g, rho_g, d=2.5):
    bins = loop.tone_bins(loop.N_TONES, *loop.TONES)
    f = np.array(bins) / (loop.N_TONES * edges.T_REF_S)
    return f, loop.plan_response(alpha_g, rho_g, d, f)


def test_bandwidth_and_peaking_of_the_plans_loop():
    f, h = plan_tones(0.055, 3.9e-4)
    assert loop.bandwidth_hz(f, h) / 1e6 == pytest.approx(1.50, abs=0.01)
    assert loop.peaking_db(h) == pytest.approx(0.80, abs=0.02)


# -3 dB of the same L(z) on a grid of 200,000 points, 100 kHz - 10 MHz (the plan: +-15 % -> 1.25-1.76 MHz)
@pytest.mark.parametrize("r, bw_mhz", [(0.85, 1.256), (1.15, 1.764), (2.0, 3.788)])
def test_gain_error_moves_the_bandwidth(r, bw_mhz):
    f, h = plan_tones(0.055 * r, 3.9e-4 * r)
    assert loop.bandwidth_hz(f, h) / 1e6 == pytest.approx(bw_mhz, abs=0.02)


def test_closed_loop_read_from_series():
    """A series made with a known H at each tone reads that H back, over two periods."""
    n = 1024
    bins = [8, 40, 100]
    h_true = [1.1 * np.exp(-0.3j), 0.7 * np.exp(-1.0j), 0.2 * np.exp(-2.0j)]
    k = np.arange(2 * n)
    x = sum(np.cos(2 * math.pi * m * k / n + 0.5) for m in bins)
    out = sum(abs(h) * np.cos(2 * math.pi * m * k / n + 0.5 + np.angle(h)) for m, h in zip(bins, h_true))
    assert loop.closed_loop(out, x, bins, n) == pytest.approx(h_true)
    with pytest.raises(ValueError):
        loop.closed_loop(out[:100], x[:100], bins, n)


def test_bandwidth_needs_a_response_that_falls():
    f = np.array([1e5, 1e6, 1e7])
    with pytest.raises(ValueError):
        loop.bandwidth_hz(f, np.array([1.0, 0.9, 0.8]))


# ---- lock time and relock ---------------------------------------------------------------------------

def test_lock_time_is_the_last_rise_that_stays():
    t = [1000 + 8000 * k for k in range(10)]                   # reference edges, ps; reset at 1000 ps
    assert loop.lock_time_us(t, [0, 0, 0, 1, 1, 1, 1, 1, 1, 1], 1000) == pytest.approx(0.024)
    # a lock that drops and comes back counts from its last rise
    assert loop.lock_time_us(t, [0, 0, 1, 1, 0, 0, 1, 1, 1, 1], 1000) == pytest.approx(0.048)
    # not locked at the end: no lock time
    assert loop.lock_time_us(t, [0, 0, 1, 1, 1, 1, 1, 1, 1, 0], 1000) is None


def test_worst_lock_is_the_slowest_and_a_start_that_never_locked_is_worst():
    assert loop.worst_lock_us([12.7, 13.9, 12.8]) == 13.9
    assert loop.worst_lock_us([12.7, None, 12.8]) == math.inf
    with pytest.raises(ValueError):
        loop.worst_lock_us([])


def test_relock_counts_from_the_disturbance_to_the_last_rise():
    lock = [1, 1, 1, 0, 0, 0, 1, 0, 1, 1, 1]
    assert loop.relock_cycles(lock, 2) == 6        # from index 2 to index 8
    assert loop.relock_cycles([1, 1, 1, 1], 1) is None           # never lost: nothing relocked
    assert loop.relock_cycles([1, 0, 0, 0], 1) is None           # never back
