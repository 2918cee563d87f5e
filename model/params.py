"""The model's block parameters: one typed record, built from the figures the blocks bench has just measured
at the corner (benches/blocks.py hands them over as `measured`), or read from a figures file (`name = number`
lines, as the bench prints them). A figure that is missing, not a number, or outside what the quantity can
be (a negative step, a band code of 70) is an error: nothing here has a default.

Where each figure comes from (the blocks bench's modules, same run, same corner):
    oscillator   f_low_ghz, f_high_ghz, k_dco_khz, lock_band, lock_fine     (benches/meas_oscillator.py)
    regulator    psrr_1mhz_db, vclk_psrr_1mhz_db, vreg_noise_nv_rthz, t_vreg_us, t_vclk_us, vreg_fast_err_mv,
                 ldo_rc_corner_khz                                           (benches/meas_regulator.py)
    phase_noise  pn_devices_1mhz_dbc, k_push_mhz_per_v                        (benches/meas_phase_noise.py)
    reference    stop_start_sens_vclk_fs_per_mv                               (benches/meas_reference.py)
    tdc          tdc_step_ps, tdc_offset_ps, tdc_span_ps, tdc_n, tdc_dith1_lsb .. tdc_dith3_lsb
                                                                              (benches/meas_tdc.py)
    kick         kick_up_mrad, kick_down_mrad, buf_vclk_fs_per_mv             (benches/meas_kick.py)
    tdc_noise    tdc_noise_ps, tdc_lock_vdd_fs_per_mv, tdc_lock_vclk_fs_per_mv
                                                                              (benches/meas_tdc_noise.py)

The tuning law per band (the plan, Loop equations: f = f_band + K*y) is drawn through the oscillator's
figures: one coil across a sum of unit capacitances, 1/f^2 linear in the codes with the band's curvature,

    1/f^2 = p0 + p1*b + p2*n + p4*b^2,

through f(0, 0) = f_low, f(63, 127) = f_high, f(lock_band, lock_fine) = f0 (the codes nearest 4.000 GHz)
and df/dn = K_dco there; so K follows f^3 over the bands.
"""

from dataclasses import asdict, dataclass, fields
import math
import re

from model import edges

N_BAND_MAX = 63
N_FINE_MAX = 127

# (record field, figure, scale to the field's unit, lowest, highest)
FIGURES = {
    "f_low_hz": ("f_low_ghz", 1e9, 1e9, 10e9),
    "f_high_hz": ("f_high_ghz", 1e9, 1e9, 10e9),
    "k_dco_hz": ("k_dco_khz", 1e3, 1.0, 10e6),
    "lock_band": ("lock_band", 1, 0, N_BAND_MAX),
    "lock_fine": ("lock_fine", 1, 0, N_FINE_MAX),
    "h_reg_1mhz": ("psrr_1mhz_db", None, 0.0, 10.0),          # |vreg/vdd| = 10^(-psrr/20); a regulator may amplify
    "h_clk_1mhz": ("vclk_psrr_1mhz_db", None, 0.0, 10.0),     # |vclk/vdd| (up to 20 dB, past which a figure is garbled)
    "vreg_noise_v_rthz": ("vreg_noise_nv_rthz", 1e-9, 0.0, 1e-6),
    "t_vreg_s": ("t_vreg_us", 1e-6, 0.0, 100e-6),
    "t_vclk_s": ("t_vclk_us", 1e-6, 0.0, 100e-6),
    "vreg_fast_err_v": ("vreg_fast_err_mv", 1e-3, -0.1, 0.1),
    "ldo_rc_corner_hz": ("ldo_rc_corner_khz", 1e3, 10.0, 10e6),
    "pn_devices_1mhz_dbc": ("pn_devices_1mhz_dbc", 1, -200.0, -50.0),
    "k_push_hz_per_v": ("k_push_mhz_per_v", 1e6, -10e9, 10e9),
    "stop_start_vclk_s_per_v": ("stop_start_sens_vclk_fs_per_mv", 1e-12, -1e-7, 1e-7),   # fs/mV = 1e-12 s/V
    "tdc_step_ps": ("tdc_step_ps", 1, 0.1, 100.0),
    "tdc_offset_ps": ("tdc_offset_ps", 1, -1000.0, 1000.0),
    "tdc_span_ps": ("tdc_span_ps", 1, 1.0, 4000.0),
    "tdc_n": ("tdc_n", 1, 2, 126),
    "tdc_dith1_lsb": ("tdc_dith1_lsb", 1, 0.0, 1.0),
    "tdc_dith2_lsb": ("tdc_dith2_lsb", 1, 0.0, 1.0),
    "tdc_dith3_lsb": ("tdc_dith3_lsb", 1, 0.0, 1.0),
    "kick_up_rad": ("kick_up_mrad", 1e-3, -1.0, 1.0),
    "kick_down_rad": ("kick_down_mrad", 1e-3, -1.0, 1.0),
    "buf_vclk_s_per_v": ("buf_vclk_fs_per_mv", 1e-12, -1e-7, 1e-7),
    "tdc_noise_s": ("tdc_noise_ps", 1e-12, 0.0, 100e-12),                      # rms on STOP - START, a conversion
    "tdc_lock_vdd_s_per_v": ("tdc_lock_vdd_fs_per_mv", 1e-12, -1e-7, 1e-7),    # the lock point against vdd
    "tdc_lock_vclk_s_per_v": ("tdc_lock_vclk_fs_per_mv", 1e-12, -1e-7, 1e-7),  # and against vclk
}
INTEGERS = {"lock_band", "lock_fine", "tdc_n"}
STEP_FIELDS = ("k_dco_hz", "tdc_step_ps", "tdc_offset_ps", "tdc_span_ps", "tdc_n", "tdc_dith1_lsb", "tdc_dith2_lsb",
               "tdc_dith3_lsb")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class ParamsError(ValueError):
    """A figure the model needs is missing or garbled."""


def read_figures(text):
    """{name: value} from `name = number` lines; blank lines and lines starting with # are skipped, any other
    line is garbled, and so is a value that is not a finite number or a name given twice."""
    figures = {}
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise ParamsError(f"line {number} is not `name = number`: {line!r}")
        name, word = match[1], match[2]
        try:
            value = float(word)
        except ValueError:
            raise ParamsError(f"line {number}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise ParamsError(f"line {number}: {name} = {word} is not a finite number")
        if name in figures:
            raise ParamsError(f"line {number}: {name} is given twice")
        figures[name] = value
    return figures


def _value(figures, field):
    figure, scale, low, high = FIGURES[field]
    if figure not in figures:
        raise ParamsError(f"the figure {figure} is missing (the model's {field})")
    raw = figures[figure]
    try:
        raw = float(raw)
    except (TypeError, ValueError):
        raise ParamsError(f"{figure} = {raw!r} is not a number") from None
    if not math.isfinite(raw):
        raise ParamsError(f"{figure} = {raw} is not a finite number")
    value = 10.0 ** (-raw / 20.0) if scale is None else raw * scale
    if field in INTEGERS:
        if raw != round(raw):
            raise ParamsError(f"{figure} = {raw} is not a whole number")
        value = int(round(raw))
    if not low <= value <= high:
        raise ParamsError(f"{figure} = {raw} is outside what {field} can be ({low:g} .. {high:g} in its unit)")
    return value


class _TdcOf:
    """The TDC of a record that holds its figures."""

    def tdc(self):
        return edges.Tdc(step_ps=self.tdc_step_ps, offset_ps=self.tdc_offset_ps, span_ps=self.tdc_span_ps,
                         n=self.tdc_n, dith_lsb=(0.0, self.tdc_dith1_lsb, self.tdc_dith2_lsb, self.tdc_dith3_lsb))

    def tdc_dict(self):
        return {"step_ps": self.tdc_step_ps, "offset_ps": self.tdc_offset_ps, "span_ps": self.tdc_span_ps,
                "n": self.tdc_n, "dith_lsb": [self.tdc_dith1_lsb, self.tdc_dith2_lsb, self.tdc_dith3_lsb]}


@dataclass(frozen=True)
class LoopStepParams(_TdcOf):
    """What the loop bench's model run needs: K near the locking code and the TDC's transfer."""

    k_dco_hz: float
    tdc_step_ps: float
    tdc_offset_ps: float
    tdc_span_ps: float
    tdc_n: int
    tdc_dith1_lsb: float
    tdc_dith2_lsb: float
    tdc_dith3_lsb: float

    @classmethod
    def from_figures(cls, figures):
        return cls(**{field: _value(figures, field) for field in STEP_FIELDS})


@dataclass(frozen=True)
class BlockParams(_TdcOf):
    """Every block figure the model uses, in SI units (names say the unit)."""

    f_low_hz: float
    f_high_hz: float
    k_dco_hz: float
    lock_band: int
    lock_fine: int
    h_reg_1mhz: float
    h_clk_1mhz: float
    vreg_noise_v_rthz: float
    t_vreg_s: float
    t_vclk_s: float
    vreg_fast_err_v: float
    ldo_rc_corner_hz: float
    pn_devices_1mhz_dbc: float
    k_push_hz_per_v: float
    stop_start_vclk_s_per_v: float
    tdc_step_ps: float
    tdc_offset_ps: float
    tdc_span_ps: float
    tdc_n: int
    tdc_dith1_lsb: float
    tdc_dith2_lsb: float
    tdc_dith3_lsb: float
    kick_up_rad: float
    kick_down_rad: float
    buf_vclk_s_per_v: float
    tdc_noise_s: float
    tdc_lock_vdd_s_per_v: float
    tdc_lock_vclk_s_per_v: float

    @classmethod
    def from_figures(cls, figures):
        record = cls(**{field.name: _value(figures, field.name) for field in fields(cls)})
        record.law()            # a law that cannot be drawn through the figures is an error here
        return record

    def asdict(self):
        return asdict(self)

    def law(self):
        """(p0, p1, p2, p4) of 1/f^2 = p0 + p1*b + p2*n + p4*b^2 through the oscillator's figures."""
        f0, b_l, n_l = edges.F0_HZ, self.lock_band, self.lock_fine
        if not self.f_low_hz < f0 < self.f_high_hz:
            raise ParamsError(f"f_low {self.f_low_hz / 1e9:.4f} GHz and f_high {self.f_high_hz / 1e9:.4f} GHz do "
                              "not bracket 4.000 GHz")
        p0 = self.f_low_hz ** -2
        p2 = -2.0 * self.k_dco_hz / f0 ** 3                  # df/dn = -f^3 p2 / 2 = K at f0
        r1 = f0 ** -2 - p0 - p2 * n_l                         # p1*b_l + p4*b_l^2
        r2 = self.f_high_hz ** -2 - p0 - p2 * N_FINE_MAX      # p1*63 + p4*63^2
        det = b_l * N_BAND_MAX ** 2 - b_l ** 2 * N_BAND_MAX
        if det == 0:
            raise ParamsError(f"lock_band = {b_l}: the law needs the locking band inside 1 .. {N_BAND_MAX - 1}")
        p1 = (r1 * N_BAND_MAX ** 2 - r2 * b_l ** 2) / det
        p4 = (b_l * r2 - N_BAND_MAX * r1) / det
        return p0, p1, p2, p4

    def f_hz(self, band, fine):
        """The oscillator's free-running frequency at (band, fine): f = 1/sqrt(p0 + p1 b + p2 n + p4 b^2)."""
        p0, p1, p2, p4 = self.law()
        return (p0 + p1 * band + p2 * fine + p4 * band * band) ** -0.5

    def kick_rad_per_code(self):
        """The larger of the measured code-update kicks, up and down, for one fine code."""
        return max(abs(self.kick_up_rad), abs(self.kick_down_rad))
