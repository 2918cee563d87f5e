"""Python reference of the loop logic (rtl/) and of the plant of the plan's loop equations for the rtl bench.

The logic, bit for bit:
    decode:  code = ones(therm);  e = code - mid + dith/4      (e_q8_2 = 4*e, mid = n_tdc/2)
    filter:  integ[k] = clamp(integ[k-1] + rho*e[k], 0, 128)   (held at an end stop)
             y[k] = alpha*e[k] + integ[k] +- pull (at an end stop, towards lock)
             fine[k] = clamp(floor(y[k]), 0, 127)
The plant (the plan, Loop equations), at the reference's rising edges k:
    phi[k+1] = phi[k] - (T_ref/f0)*K*(fine over cycle k - y_lock),  e[k] = phi[k]/D,
    g = K*T_ref/(f0*D),  L(z) = g*(alpha + rho*z/(z-1))*z^(-d)/(z-1),  d = 2.5.
The code changes at ref falling (k+0.5), so over cycle k the oscillator runs half the cycle on
each of two codes; at the sample instants z^(-2.5) is exactly (z^-2 + z^-3)/2.
"""

import json
import math
import random
from dataclasses import dataclass
from pathlib import Path

ALPHA_FRAC = 8     # alpha_q4_8
RHO_FRAC = 16      # rho_q0_16
INTEG_FRAC = 18    # integ_q7_18, y_q13_18
E_FRAC = 2         # e_q8_2
FINE_MAX = 127
INTEG_MAX = (128 << INTEG_FRAC) - 1
INTEG_RESET = 64 * (1 << INTEG_FRAC) + (1 << (INTEG_FRAC - 1))   # 64.5, hc_pkg::IntegReset
T_REF_S = 8e-9     # 125 MHz reference
F0_HZ = 4.0e9      # 32 x 125 MHz


# ---- the logic ------------------------------------------------------------------------------

def ones(therm):
    return bin(therm).count("1")


def decode(therm, dith, n_tdc):
    """(code, e_q8_2, end_lo, end_hi) of one conversion: e = code - mid + dith/4."""
    code = ones(therm)
    return code, 4 * (code - n_tdc // 2) + dith, code == 0, code == n_tdc


def thermometer(code, width):
    """Bits 0..code-1 set."""
    return (1 << code) - 1 if code > 0 else 0


class Filter:
    """y = alpha*e + rho*sum(e), integer arithmetic of hc_loop_filter."""

    def __init__(self, integ_q7_18=INTEG_RESET, fine=64, band=32):
        self.integ_q7_18, self.fine, self.band = integ_q7_18, fine, band

    def preset(self, band, fine, integ_q7_18):
        """FiltLoad."""
        self.band, self.fine, self.integ_q7_18 = band, fine, integ_q7_18

    def hold(self):
        """FiltHold: fine = the integrator's integer part, integrator frozen."""
        self.fine = self.integ_q7_18 >> INTEG_FRAC

    def cal(self, step):
        """FiltCal: fine = the integrator's integer part + step, clamped; integrator frozen."""
        self.fine = min(max((self.integ_q7_18 >> INTEG_FRAC) + step, 0), FINE_MAX)

    def recentre(self, up, band_step):
        """FiltRecentre: band +-1, integrator -+ band_step codes (clamped), fine = its integer part."""
        self.band += 1 if up else -1
        integ = self.integ_q7_18 + (-band_step if up else band_step) * (1 << INTEG_FRAC)
        self.integ_q7_18 = min(max(integ, 0), INTEG_MAX)
        self.fine = self.integ_q7_18 >> INTEG_FRAC

    def step(self, e_q8_2, end_lo, end_hi, alpha_q4_8, rho_q0_16, pull_q7_0):
        """One code-register update; returns the new fine code."""
        if not (end_lo or end_hi):
            integ = self.integ_q7_18 + e_q8_2 * rho_q0_16
            self.integ_q7_18 = min(max(integ, 0), INTEG_MAX)
        pull = pull_q7_0 if end_hi else -pull_q7_0 if end_lo else 0
        y_q13_18 = (e_q8_2 * alpha_q4_8 << (INTEG_FRAC - ALPHA_FRAC - E_FRAC)) + self.integ_q7_18 + (pull << INTEG_FRAC)
        self.fine = min(max(y_q13_18 >> INTEG_FRAC, 0), FINE_MAX)
        return self.fine


def alpha_q4_8(alpha):
    return int(round(alpha * (1 << ALPHA_FRAC)))


def rho_q0_16(rho):
    return int(round(rho * (1 << RHO_FRAC)))


def integ_q7_18(integ):
    return int(round(integ * (1 << INTEG_FRAC)))


# ---- the loop's equations -------------------------------------------------------------------

def g(k_dco_hz, delta_ps, t_ref_s=T_REF_S, f0_hz=F0_HZ):
    """Loop gain of one code LSB in TDC LSB a cycle: g = K*T_ref/(f0*D)."""
    return k_dco_hz * t_ref_s / (f0_hz * delta_ps * 1e-12)


def gains_for(alpha_g, rho_g, g_value):
    """(alpha_q4_8, rho_q0_16) that give alpha*g and rho*g."""
    return alpha_q4_8(alpha_g / g_value), rho_q0_16(rho_g / g_value)


def linear_step_response(phi0_lsb, alpha_g, rho_g, d, cycles):
    """phi[k] (TDC LSB) of the linear loop L(z) from a phase step phi0 with codes at lock.

    Index 0 is the first conversion the released loop uses; phi holds until the code that
    conversion makes takes effect. z^(-d) with d = m + 0.5 acts as (z^-m + z^-(m+1))/2.
    """
    m = int(d - 0.5)
    phi = [phi0_lsb] * (cycles + 1)
    u = []   # g*(y - y_lock) for each conversion
    integ = 0.0
    for k in range(cycles):
        integ += rho_g * phi[k]
        u.append(alpha_g * phi[k] + integ)
        a = u[k - m] if k - m >= 0 else 0.0
        b = u[k - m - 1] if k - m - 1 >= 0 else 0.0
        phi[k + 1] = phi[k] - 0.5 * (a + b)
    return phi[:cycles]


# ---- the behavioural plant ------------------------------------------------------------------

class Plant:
    """Oscillator, /32 and TDC at the reference's edges.

    phi_ps = t_STOP - t_START (the /32 edge against the reference), wrapped into one
    reference period; fine_lock is the (real) fine code at which 32 periods last T_ref.
    The TDC: stage i reads 1 when phi - dith*D/4 > (i + 0.5 - mid)*D, so code mid is
    |phi| < D/2; beyond the span it stays at 0 or n_tdc.
    """

    def __init__(self, k_dco_hz=300e3, delta_ps=8.0, n_tdc=64, fine_lock=64.0, phi_ps=0.0,
                 t_ref_s=T_REF_S, f0_hz=F0_HZ):
        self.k_dco_hz, self.delta_ps, self.n_tdc = k_dco_hz, delta_ps, n_tdc
        self.fine_lock, self.phi_ps = fine_lock, phi_ps
        self.t_ref_ps, self.f0_hz = t_ref_s * 1e12, f0_hz

    def code(self, dith):
        phi_eff = self.phi_ps - dith * self.delta_ps / 4
        mid = self.n_tdc // 2
        # the stages i = 0..n_tdc-1 with i < phi_eff/D + mid - 0.5
        return min(max(math.ceil(phi_eff / self.delta_ps + mid - 0.5), 0), self.n_tdc)

    def therm(self, dith):
        return thermometer(self.code(dith), self.n_tdc)

    def advance(self, fine_first_half, fine_second_half):
        """One reference cycle: the code changes at ref falling, half way through."""
        fine = 0.5 * (fine_first_half + fine_second_half)
        self.phi_ps -= self.t_ref_ps * self.k_dco_hz * (fine - self.fine_lock) / self.f0_hz
        half = self.t_ref_ps / 2
        self.phi_ps = (self.phi_ps + half) % self.t_ref_ps - half
        return self.phi_ps


def bubble(therm, code, n_tdc, rng):
    """A thermometer code with one arbiter bubble near its edge: a 1 and a 0 swap places."""
    below = rng.randrange(max(0, code - 3), code)
    above = rng.randrange(code, min(n_tdc, code + 3))
    return (therm & ~(1 << below)) | (1 << above)


def priority_code(therm):
    """The index of the highest 1 plus one: what a plain priority encoder would read."""
    return therm.bit_length()


def rms(values):
    return math.sqrt(sum(v * v for v in values) / len(values))


def seeded(name):
    return random.Random(f"hairline-clock:{name}")


# ---- each corner's block figures (tests/cases/rtl_corners.json) and the tuning law ---------------

CORNER_CASES = Path(__file__).resolve().parents[1] / "cases" / "rtl_corners.json"
CORNERS = ["tt_027C_1v80", "ss_125C_1v71", "ss_n40C_1v71", "ff_n40C_1v89"]


class CaseFileError(ValueError):
    """The corner case file is missing a figure or is not a case file."""


@dataclass(frozen=True)
class Corner:
    """A corner's block figures, as the last sign-off run measured them."""
    name: str
    f_low_hz: float       # band 0, fine 0
    f_high_hz: float      # band 63, fine 127
    k_dco_hz: float       # fine step at 4.000 GHz
    delta_ps: float       # TDC step
    span_ps: float        # TDC span
    n_tdc: int


def load_corners(path=CORNER_CASES):
    """{name: Corner} from the case file; a missing or garbled file or figure raises CaseFileError."""
    try:
        data = json.loads(Path(path).read_text())
        n_tdc = int(data["n_tdc"])
        corners = {}
        for name in CORNERS:
            row = data["corners"][name]
            corners[name] = Corner(name, float(row["f_low_ghz"]) * 1e9, float(row["f_high_ghz"]) * 1e9,
                                   float(row["k_dco_khz"]) * 1e3, float(row["tdc_step_ps"]),
                                   float(row["tdc_span_ps"]), n_tdc)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CaseFileError(f"{path}: {error!r}") from None
    for c in corners.values():
        if not (0 < c.f_low_hz < F0_HZ < c.f_high_hz and c.k_dco_hz > 0 and c.delta_ps > 0 and c.n_tdc > 0):
            raise CaseFileError(f"{path}: {c.name} is not a corner that reaches f0: {c}")
    return corners


class Tuning:
    """The LC tank's law: f(band, fine) = f_low / sqrt(1 - band*y - fine*x).

    Switching a coarse cell or a fine cell out of the tank removes a fixed share (y, x) of the tank's
    capacitance at band 0 / fine 0. x comes from the fine step K at f0 (df/dfine = x/2 * f^3 / f_low^2),
    y from f_high at band 63, fine 127. Higher codes are higher frequencies, as in hc_osc_core.
    """

    def __init__(self, corner):
        self.f_low_hz = corner.f_low_hz
        self.x = 2 * corner.k_dco_hz * corner.f_low_hz ** 2 / F0_HZ ** 3
        self.y = (1 - (corner.f_low_hz / corner.f_high_hz) ** 2 - 127 * self.x) / 63
        if not (0 < self.y < 1 / 63):
            raise ValueError(f"no tuning law fits {corner}")

    def f_hz(self, band, fine):
        return self.f_low_hz / math.sqrt(1 - band * self.y - fine * self.x)

    def k_hz(self, band, fine):
        """df/dfine at (band, fine), Hz a code."""
        return 0.5 * self.x * self.f_hz(band, fine) ** 3 / self.f_low_hz ** 2

    def band_step_hz(self, band, fine=64):
        return self.f_hz(band + 1, fine) - self.f_hz(band, fine)

    def fine_lock(self, band):
        """The real fine code at which the band runs at f0."""
        return (1 - band * self.y - (self.f_low_hz / F0_HZ) ** 2) / self.x

    def nearest_band(self):
        """The band whose locking fine code is nearest the middle code 64."""
        return min(range(64), key=lambda b: abs(self.fine_lock(b) - 64))


class LinearTuning:
    """The plan's loop equations' oscillator: f = f0 + K*(fine - fine_lock), the same in every band."""

    def __init__(self, k_dco_hz, fine_lock):
        self.k_dco_hz, self.lock = k_dco_hz, fine_lock

    def f_hz(self, band, fine):
        return F0_HZ + self.k_dco_hz * (fine - self.lock)

    def k_hz(self, band, fine):
        return self.k_dco_hz

    def fine_lock(self, band):
        return self.lock

    def nearest_band(self):
        return 32


def plan_corner(name="plan", k_dco_hz=300e3, delta_ps=8.0, n_tdc=40):
    """A corner of the plan's round figures (K 300 kHz, D 8 ps), for the loop-equation cases."""
    return Corner(name, 3.5e9, 4.5e9, k_dco_hz, delta_ps, delta_ps * n_tdc, n_tdc)


def g_at(corner, tuning, band, fine):
    """The loop gain g = K*T_ref/(f0*D) with K the local fine step at (band, fine)."""
    return g(tuning.k_hz(band, fine), corner.delta_ps)
