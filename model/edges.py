"""The plant, edge by edge: hc_dco, the divider chain, the START and STOP paths and hc_tdc.

The plan, Loop equations, one reference cycle at a time:

    phi[k] = t_STOP - t_START        e[k] = phi[k]/D        f = f_band + K*y

Time is counted from reference rising edge k at t_k = k*T_ref + x_ref[k] (x_ref: the reference's own
timing error). The oscillator's phase theta (cycles) is kept as psi[k] = theta(k*T_ref) - 32*k, its lead
over an ideal f0 = 32/T_ref clock at the nominal reference edges, so the numbers stay small over a long run. Between the code
register's updates the frequency is constant; the register takes a new code at reference falling, so over
[t_k - T_ref/2, t_k + T_ref/2) the oscillator runs on one code, and over a cycle half on the old code and
half on the new one (the plan, Loop equations: d = 2.5 by construction).

- STOP is the /32 edge (hc_div8's Q3 rising, retimed by the 1, 2 and 4 GHz clocks: a fixed delay that the
  TDC's measured offset holds): theta = 32*j + theta_stop. The edge that a conversion sees is the one
  nearest the lock point; while the oscillator is far off, STOP slips by whole /32 periods, as it does on
  the chip.
- START is the reference edge (its path's fixed delay is also in the TDC's offset), delayed by the dither.
- hc_tdc: therm_i = 1 when phi - t_dith > offset + (i + 1/2 - mid)*D for i = 0 .. n-1, as its header
  states it with offset 0: the ones count is mid over offset +- D/2 (offset is the lock point, where the
  transfer's straight line crosses mid); the end stops are the codes 0 and n. t_dith = dith_lsb[d]*D,
  the dither delays as measured (0, ~1/4, ~1/2, ~3/4 of a step).
- hc_div8's Johnson state (js_3..js_0): 0000 0001 0011 0111 1111 1110 1100 1000, one step a 1 GHz edge
  (every 4 oscillator cycles), Q3 rising at the /32 edge.

Noise and disturbances come in as sequences and functions (model/noise.py, model/supply.py):
osc_step_s[k], the oscillator's own timing error added over cycle k (its free-running phase noise);
x_ref_s[k], the reference edge's; delay_s(t), the STOP - START paths' delay change; f_push_hz(t0, t1), the
oscillator's extra phase (cycles) over [t0, t1) from supply pushing.

The plant knows nothing of the logic: the caller gives it the codes the logic shows. model/loop.py closes
the loop with the real logic under cocotb; the rtl bench may close its own loops around it.
"""

from dataclasses import dataclass
import math

import numpy as np

T_REF_S = 8e-9          # the specification's 125 MHz reference
N_DIV = 32              # the integer divide
F0_HZ = N_DIV / T_REF_S  # 4.000 GHz
JOHNSON = (0b0000, 0b0001, 0b0011, 0b0111, 0b1111, 0b1110, 0b1100, 0b1000)  # hc_div8's ring, js_3..js_0
Q3_RISE_INDEX = 4       # the ring's step at which Q3 rises: the /32 edge


@dataclass(frozen=True)
class Tdc:
    """hc_tdc's measured transfer: step D, lock point (offset), span, stage count, dither delays."""

    step_ps: float                      # D
    offset_ps: float                    # the lock point: the centre of code mid
    span_ps: float                      # beyond offset +- span/2 the code sits at an end stop
    n: int                              # stages; the code runs 0 .. n
    dith_lsb: tuple                     # START's delay for dith = 0, 1, 2, 3, in steps (first is 0)

    @property
    def mid(self):
        return self.n // 2

    def code(self, phi_ps, dith=0):
        """Ones count of a conversion: clamp(mid + ceil((phi - t_dith - offset)/D - 1/2), 0, n).

        Stage i reads 1 when phi - t_dith > offset + (i + 1/2 - mid)*D: the count is mid over
        offset - D/2 < phi - t_dith <= offset + D/2; beyond offset +- span/2, an end stop (0 or n).
        """
        late_ps = phi_ps - self.dith_lsb[dith] * self.step_ps - self.offset_ps
        if not math.isfinite(late_ps):
            raise ValueError(f"phi = {phi_ps} ps is not a time")
        if late_ps > self.span_ps / 2:
            return self.n
        if late_ps < -self.span_ps / 2:
            return 0
        return int(min(max(self.mid + math.ceil(late_ps / self.step_ps - 0.5), 0), self.n))

    def therm(self, phi_ps, dith=0):
        """The retimed stage outputs as an integer, bit i = stage i (thermometer: bits 0 .. code-1)."""
        return (1 << self.code(phi_ps, dith)) - 1


class Plant:
    """The oscillator, dividers and TDC over reference cycles k = 0, 1, 2, ...

    f_hz(band, fine): the oscillator's tuning (the corner's law, or a local line for a short run).
    phi_ps: STOP - START at cycle 0 (the conversion of reference edge 0), codes (band, fine) held over
    [t_0 - T_ref/2, t_0 + T_ref/2).
    """

    def __init__(self, tdc, f_hz, band, fine, phi_ps, x_ref_s=None, osc_step_s=None, delay_s=None,
                 f_push_cycles=None):
        self.tdc, self.f_hz = tdc, f_hz
        self.band, self.fine = band, fine
        self.f_a = float(f_hz(band, fine))      # the frequency over [t_k - T/2, t_k + T/2)
        self.x_ref_s = x_ref_s
        self.osc_step_s = osc_step_s
        self.delay_s = delay_s
        self.f_push_cycles = f_push_cycles
        self.k = 0
        self.psi = 0.0                          # theta(k T_ref) - 32 k, oscillator cycles
        # the STOP edge's phase, placed so that cycle 0 converts phi_ps
        self.theta_stop = self.psi + (phi_ps * 1e-12 + self._x(0) - self._delay(0)) * self.f_a
        self.phi_ps = self._phi_ps()

    # ---- what the chip's nodes show -------------------------------------------------------------

    def _x(self, k):
        return 0.0 if self.x_ref_s is None else float(self.x_ref_s[k])

    def _delay(self, k):
        return 0.0 if self.delay_s is None else float(self.delay_s(k * T_REF_S + self._x(k)))

    def t_ref_s(self, k=None):
        """Reference rising edge k (default: the present one)."""
        k = self.k if k is None else k
        return k * T_REF_S + self._x(k)

    def _phi_ps(self):
        """phi[k] = t_STOP - t_START: the /32 edge nearest the lock point, less the reference edge."""
        t_lock = self.tdc.offset_ps * 1e-12
        period = N_DIV / self.f_a
        # t_STOP - t_k = (32 m + theta_stop - psi)/f_a for some integer m
        raw = (self.theta_stop - self.psi) / self.f_a - self._x(self.k) + self._delay(self.k)
        m = round((t_lock - raw) / period)
        return (raw + m * period) * 1e12

    def therm(self, dith=0):
        """The TDC's stage outputs for the conversion at reference edge k, with the dither shown then."""
        return self.tdc.therm(self.phi_ps, dith)

    def code(self, dith=0):
        return self.tdc.code(self.phi_ps, dith)

    def theta(self, t_s):
        """The oscillator's phase (cycles, less 32 per reference cycle at its nominal edges) at a time
        within [t_k - T/2, t_k + T/2): a straight line at the present frequency."""
        return self.psi + N_DIV * self.k + (t_s - self.k * T_REF_S) * self.f_a

    def jstate(self, t_s):
        """hc_div8's Johnson state js_3..js_0 at a time within [t_k - T/2, t_k + T/2)."""
        steps = math.floor((self.theta(t_s) - self.theta_stop) / 4.0) + Q3_RISE_INDEX
        return JOHNSON[steps % 8]

    def div_edges(self, t_from_s, t_to_s):
        """[(t, q)] of the /32 clock (hc_div8's Q3) in [t_from, t_to), within [t_k - T/2, t_k + T/2)."""
        edges = []
        th0, th1 = self.theta(t_from_s), self.theta(t_to_s)
        j = math.ceil((th0 - self.theta_stop) / (N_DIV / 2))
        while self.theta_stop + j * N_DIV / 2 < th1:
            th = self.theta_stop + j * N_DIV / 2
            edges.append((self.k * T_REF_S + (th - self.psi - N_DIV * self.k) / self.f_a, int(j % 2 == 0)))
            j += 1
        return edges

    # ---- one reference cycle --------------------------------------------------------------------

    def advance(self, band, fine):
        """The code register takes (band, fine) at reference falling k + 1/2; move to reference edge k + 1.

        theta((k+1) T) - theta(k T) = f_a*(T/2 + x_k) + f_b*(T/2 - x_k) (+ pushing, + the oscillator's
        noise), with the reference's falling edge x_k late like its rising edge.
        """
        x = self._x(self.k)
        f_b = float(self.f_hz(band, fine))
        t_k = self.k * T_REF_S
        cycles = self.f_a * (T_REF_S / 2 + x) + f_b * (T_REF_S / 2 - x)
        if self.f_push_cycles is not None:
            cycles += self.f_push_cycles(t_k, t_k + T_REF_S)
        if self.osc_step_s is not None:
            cycles -= float(self.osc_step_s[self.k]) * F0_HZ   # a late oscillator: less phase
        self.psi += cycles - N_DIV
        self.k += 1
        self.band, self.fine, self.f_a = band, fine, f_b
        self.phi_ps = self._phi_ps()
        return self.phi_ps

    def output_error_s(self):
        """The oscillator's timing error at reference edge k against an ideal f0 clock: -psi/f0 (late > 0)."""
        return -self.psi / F0_HZ


def run_open(plant, codes):
    """Drive the plant with a list of (band, fine) codes, one a cycle; returns phi[k] in ps (for tests)."""
    phis = [plant.phi_ps]
    for band, fine in codes:
        phis.append(plant.advance(band, fine))
    return np.array(phis)
