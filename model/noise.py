"""The loop's noise sources, as time series a reference cycle long, and the jitter integral.

- The reference: the specification's crystal (Definitions, Reference), at 125 MHz
      L_ref(f) = -135 dBc/Hz at 1 kHz, -150 at 10 kHz, -155 from 100 kHz on (straight lines in log f between),
  as its edges' timing error x_ref[k]: S_x(f) = 2 L_ref(f) / (2 pi f_ref)^2 (one-sided, s^2/Hz).
- The oscillator: its free-running phase noise at 1 MHz from the phase-noise bench (the devices through the
  ISF, and vreg's noise through pushing), taken as white FM, L(f) = L(f_m) (f_m/f)^2; over one reference
  cycle T its timing error then grows by a Gaussian step of
      sigma_t = f_m sqrt(L(f_m) T) / f0,
  since S_phi(f) = 2 L(f) = h/f^2 is a random walk of variance 2 pi^2 h T a cycle. So its noise at every
  offset, above the reference rate too, is in the edge series from its spectrum.
- The TDC's and the retime flops' noise: a Gaussian timing error on STOP - START in each conversion,
      e_tdc[k] ~ N(0, sigma_tdc),
  sigma_tdc the rms that the START path (hc_refin, its hc_retime), the STOP path (hc_buf's 4 GHz clock, the
  last hc_retime) and hc_tdc (lines and middle arbiter) add, from the devices' thermal and flicker noise at
  their edges' bias points (benches/meas_tdc_noise.py, tdc_noise_ps). It is white from conversion to
  conversion: each conversion's edges take at most a few hundred ps, 8 ns apart, and the bench prints the share of
  sigma_tdc^2 that flicker gives from 10 kHz up (tdc_noise_flicker_pct, 9 % at tt), counted here in
  the white series' sigma; it enters the plant as a delay of STOP - START (model/edges.py's delay_s).
- The TDC's quantisation and the dither, and the fine bank's quantisation, are the model's own: the real
  logic's codes.

Jitter (the specification, Definitions: Jitter): rj = sqrt(integral of S_x(f) over 10 kHz - 50 MHz), S_x the
one-sided spectrum of the output's timing error at the reference edges (Welch, Hann window, half overlap).
"""

import math

import numpy as np

from model import edges

F_REF_HZ = 1.0 / edges.T_REF_S
# The specification's reference (Definitions, Reference): (offset Hz, dBc/Hz) at 125 MHz.
L_REF_POINTS = ((1e3, -135.0), (1e4, -150.0), (1e5, -155.0))
F_M_HZ = 1e6                     # the phase-noise bench's offset
RJ_BAND_HZ = (10e3, 50e6)        # the specification's jitter band


def l_ref_dbc(f_hz):
    """The reference's L(f), dBc/Hz at 125 MHz: the specification's points joined in log f, flat above the last,
    the first segment's slope below the first."""
    f = np.asarray(f_hz, float)
    logs = [math.log10(p[0]) for p in L_REF_POINTS]
    levels = [p[1] for p in L_REF_POINTS]
    slope = (levels[1] - levels[0]) / (logs[1] - logs[0])
    lf = np.log10(np.maximum(f, 1e-3))
    return np.where(lf < logs[0], levels[0] + slope * (lf - logs[0]), np.interp(lf, logs, levels))


def shaped_noise(psd, n, fs_hz, rng):
    """n samples (at fs) of Gaussian noise with one-sided spectrum psd(f) (unit^2/Hz), from its Fourier
    coefficients: E|X_m|^2 = psd(f_m) n fs / 2 for 0 < f_m < fs/2 (numpy's inverse real FFT, 1/n)."""
    f = np.fft.rfftfreq(n, 1.0 / fs_hz)
    scale = np.zeros(len(f))
    scale[1:] = np.sqrt(psd(f[1:]) * n * fs_hz / 2.0)
    if n % 2 == 0:
        scale[-1] *= math.sqrt(2.0)            # the Nyquist bin is real
    spectrum = scale * (rng.standard_normal(len(f)) + 1j * rng.standard_normal(len(f))) / math.sqrt(2.0)
    spectrum[-1] = spectrum[-1].real if n % 2 == 0 else spectrum[-1]
    return np.fft.irfft(spectrum, n)


def x_ref_s(n, seed):
    """The reference edges' timing error (s), n cycles: S_x(f) = 2 L_ref(f) / (2 pi f_ref)^2."""
    rng = np.random.default_rng(seed)
    return shaped_noise(lambda f: 2.0 * 10.0 ** (l_ref_dbc(f) / 10.0) / (2.0 * math.pi * F_REF_HZ) ** 2, n, F_REF_HZ,
                        rng)


def l_vreg_dbc(k_push_hz_per_v, v_n_v_rthz, f_hz):
    """The regulator's noise through pushing: L = (K_push v_n)^2 / (2 f^2), dBc/Hz."""
    return 20.0 * math.log10(abs(k_push_hz_per_v) * v_n_v_rthz / f_hz) - 10.0 * math.log10(2.0)


def l_osc_1mhz_dbc(params):
    """The free-running oscillator at 1 MHz: its devices (ISF and .noise) and vreg's noise, powers added."""
    vreg = l_vreg_dbc(params.k_push_hz_per_v, params.vreg_noise_v_rthz, F_M_HZ)
    return 10.0 * math.log10(10.0 ** (params.pn_devices_1mhz_dbc / 10.0) + 10.0 ** (vreg / 10.0))


def sigma_osc_step_s(l_dbc, f_m_hz=F_M_HZ, t_s=edges.T_REF_S, f0_hz=edges.F0_HZ):
    """White FM L(f) = L(f_m) (f_m/f)^2: the timing error's Gaussian step over t, sigma_t = f_m sqrt(L t) / f0."""
    return f_m_hz * math.sqrt(10.0 ** (l_dbc / 10.0) * t_s) / f0_hz


def osc_steps_s(l_dbc, n, seed):
    """The oscillator's own timing error, one step a reference cycle (s)."""
    return np.random.default_rng(seed).standard_normal(n) * sigma_osc_step_s(l_dbc)


def tdc_errors_s(sigma_s, n, seed):
    """The TDC's and retime flops' timing error on STOP - START, one a conversion (s): N(0, sigma) each, seeded."""
    if not sigma_s >= 0:
        raise ValueError(f"sigma_tdc = {sigma_s} s is not a spread")
    return np.random.default_rng(seed).standard_normal(n) * sigma_s


def per_conversion(errors_s, t_ref_s=edges.T_REF_S):
    """errors[k] as a delay of STOP - START at time t: the error of conversion k = round(t/T_ref) (the plant asks
    at k T_ref plus the reference edge's own error, a few ps)."""
    errors_s = np.asarray(errors_s, float)

    def delay(t_s):
        k = int(round(t_s / t_ref_s))
        if not 0 <= k < len(errors_s):
            raise IndexError(f"conversion {k} is outside the {len(errors_s)} drawn")
        return float(errors_s[k])

    return delay


def psd(x, fs_hz, nperseg):
    """One-sided spectrum (unit^2/Hz) of a series by Welch's method: Hann window, half overlap, mean removed."""
    from scipy import signal

    x = np.asarray(x, float)
    if x.ndim != 1 or len(x) < nperseg or not np.all(np.isfinite(x)):
        raise ValueError(f"a series of {x.shape} finite samples is needed, at least {nperseg}")
    return signal.welch(x, fs=fs_hz, window="hann", nperseg=nperseg, noverlap=nperseg // 2, detrend="constant",
                        scaling="density")


def band_integral(f, s, f_lo, f_hi):
    """Integral of s(f) from f_lo to f_hi, each bin counted over its width (f_m -+ df/2) inside the band."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    df = f[1] - f[0]
    lo = np.clip(f - df / 2, f_lo, f_hi)
    hi = np.clip(f + df / 2, f_lo, f_hi)
    return float(np.sum(s * (hi - lo)))


def rj_ps(out_s, nperseg, band_hz=RJ_BAND_HZ, fs_hz=F_REF_HZ):
    """Integrated jitter, ps rms: sqrt(integral of S_x(f) over the band) of the output's timing error series."""
    f, s = psd(out_s, fs_hz, nperseg)
    if band_hz[1] > fs_hz / 2:
        raise ValueError(f"the band reaches {band_hz[1]:.3g} Hz, beyond the series' {fs_hz / 2:.3g} Hz")
    return math.sqrt(band_integral(f, s, *band_hz)) * 1e12
