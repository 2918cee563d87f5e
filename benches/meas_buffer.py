"""The clock buffer's figures at the corner: the duty cycle at the serialiser's clock inputs, hc_buf's supply
current and its load on the tank.

Method (every figure from a transistor simulation at the corner):
- Duty (benches/buf_duty.sp): hc_dco running at the serialiser's 4.000 GHz codes (the oscillator bench's
  lock_band, lock_fine in this run; run alone, BAND_ALONE, FINE_ALONE) on hc_ldo, its three hc_buf on the
  clock rail from hc_ldo_clk, clk_p and clk_n into the serialiser's 50 fF + 20 fF, clk_div into its divider
  and retime flop. The deck writes clk_p, clk_n and vclk over the window; for each output
      duty = sum of its high times / the time of its whole cycles,
  its high time from each rising to the next falling crossing of half the rail's mean (linear interpolation
  between time points), over the whole cycles from the first rising crossing in the window to the last.
      buf_duty_pct = the duty of clk_p or clk_n that lies farther from 50 % (the row: 47-53 %),
  and buf_duty_drift_pct = the largest change of either output's duty between the window's two halves.
- Tank load and current (benches/osc_buf.sp): one hc_buf driven by v_reg + a_side sin(2 pi 4 GHz t), a_side a
  quarter of the tank's differential swing in the duty bench, on an ideal V_CLK, into 70 fF: buf_c_tank_ff,
  buf_g_tank_us, buf_i_ma, and its duty there (buf_duty_sine_pct, for comparison only).
A simulation that fails, a measure that finds nothing, a duty file that is garbled or holds too few cycles, or
a duty that has not settled (drift over DRIFT_MAX_PCT) raises deck.DeckError, so the blocks bench exits non-zero.
"""

import numpy as np

from benches import deck

F_OSC_HZ = 4.0e9  # the serialiser's clock
V_REG = 0.8  # the oscillator's rail (the plan, Blocks: hc_ldo), for the sine-driven bench
V_CLK = 1.50  # the clock rail (hc_ldo_clk's header), for the sine-driven bench
BAND_ALONE, FINE_ALONE = 32, 64  # codes when the oscillator bench has not run before (3.95 GHz at tt)
T_A, T_B = 20e-9, 25e-9  # the window: the clock rail settles ~20 ns after the buffers start (benches/buf_duty.sp)
MIN_CYCLES = 8  # whole cycles each output must show in the window
DRIFT_MAX_PCT = 0.5  # the duty may move this much between the window's halves (a sixth of the row's 3 %)


class DutyError(ValueError):
    """A duty file that cannot give a duty: missing, garbled, too short, no edges."""


def read_duty(path):
    """{column: array} from the bench's duty file: a header `time v(clk_p) v(clk_n) v(vclk)`, then numbers."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise DutyError(f"{path}: {error}") from None
    header = [word.lower() for word in lines[0].split()]
    need = ["time", "v(clk_p)", "v(clk_n)", "v(vclk)"]
    if header != need:
        raise DutyError(f"{path.name}: header {header}, expected {need}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise DutyError(f"{path.name} line {number}: not numbers: {line!r}") from None
        if len(row) != len(need):
            raise DutyError(f"{path.name} line {number}: {len(row)} columns, expected {len(need)}")
        rows.append(row)
    data = np.array(rows) if rows else np.zeros((0, len(need)))
    if len(data) < 3 or np.any(np.diff(data[:, 0]) <= 0):
        raise DutyError(f"{path.name}: {len(data)} rows, or time not rising")
    return dict(zip(["time", "clk_p", "clk_n", "vclk"], data.T))


def crossings(t, v, level):
    """(rising, falling) times at which v crosses level, linearly interpolated between the time points."""
    above = v > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    t_cross = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    rising = above[k + 1]
    return t_cross[rising], t_cross[~rising]


def duty_pct(t, v, level):
    """100 x (sum of high times) / (time of the whole cycles from the first rising crossing to the last)."""
    rise, fall = crossings(np.asarray(t, float), np.asarray(v, float), level)
    if len(rise) < 2:
        raise DutyError(f"{len(rise)} rising crossings of {level:.3f} V: no whole cycle")
    high = 0.0
    for start, end in zip(rise[:-1], rise[1:]):
        falls = fall[(fall > start) & (fall < end)]
        if len(falls) != 1:
            raise DutyError(f"{len(falls)} falling crossings between rising ones at {start:.4e} s: not a clock")
        high += falls[0] - start
    return 100.0 * high / (rise[-1] - rise[0]), len(rise) - 1


def worst_duty(duties):
    """The duty farthest from 50 %, sign kept (a low duty stays low)."""
    return max(duties, key=lambda duty: abs(duty - 50.0))


def duty_figures(wave, t_a=None, t_b=None):
    """buf_duty_pct (the worse of clk_p, clk_n), each output's duty, and the drift between the halves of the window
    t_a..t_b (default: the whole file); the threshold is half the rail's mean over the window."""
    inside = (wave["time"] >= (wave["time"][0] if t_a is None else t_a)) & (wave["time"] <= (wave["time"][-1] if t_b is None else t_b))
    wave = {key: value[inside] for key, value in wave.items()}
    if len(wave["time"]) < 3:
        raise DutyError(f"no time points in the window {t_a}..{t_b} s")
    level = float(np.mean(wave["vclk"])) / 2
    t = wave["time"]
    middle = (t[0] + t[-1]) / 2
    figures, drift = {}, 0.0
    for name in ("clk_p", "clk_n"):
        duty, cycles = duty_pct(t, wave[name], level)
        if cycles < MIN_CYCLES:
            raise DutyError(f"{name}: {cycles} whole cycles in the window, fewer than {MIN_CYCLES}")
        first, _ = duty_pct(t[t <= middle], wave[name][t <= middle], level)
        second, _ = duty_pct(t[t >= middle], wave[name][t >= middle], level)
        figures[f"buf_duty_{name[-1]}_pct"] = duty
        drift = max(drift, abs(second - first))
    figures["buf_duty_pct"] = worst_duty([figures["buf_duty_p_pct"], figures["buf_duty_n_pct"]])
    figures["buf_duty_drift_pct"] = drift
    return figures


def duty(band, fine):
    """The duty bench at (band, fine): its printed figures and the duty figures from its file."""
    values, _ = deck.run("benches/buf_duty.sp", name="buf_duty", params=dict(band=band, fine=fine, t_a=T_A, t_b=T_B))
    try:
        figures = duty_figures(read_duty(deck.workdir("buf_duty") / "duty.txt"), T_A, T_B)
    except DutyError as error:
        raise deck.DeckError(f"buf_duty at {deck.corner_name()}: {error}") from None
    if figures["buf_duty_drift_pct"] > DRIFT_MAX_PCT:
        raise deck.DeckError(f"buf_duty at {deck.corner_name()}: the duty moved {figures['buf_duty_drift_pct']:.2f} % "
                             f"between the window's halves: not settled")
    return values | figures


def measure(measured=None):
    """The figures; measured holds the oscillator's lock codes if the oscillator bench ran before in this run."""
    measured = measured or {}
    band = int(measured.get("lock_band", BAND_ALONE))
    fine = int(measured.get("lock_fine", FINE_ALONE))
    figures = duty(band, fine)
    sine, _ = deck.run("benches/osc_buf.sp", name="osc_buf",
                       params=dict(f_osc=F_OSC_HZ, a_side=figures["buf_swing_vpp"] / 4, v_reg=V_REG, v_clk=V_CLK))
    return {
        "buf_duty_pct": figures["buf_duty_pct"],
        "buf_duty_p_pct": figures["buf_duty_p_pct"],
        "buf_duty_n_pct": figures["buf_duty_n_pct"],
        "buf_duty_drift_pct": figures["buf_duty_drift_pct"],
        "buf_band": float(band),
        "buf_fine": float(fine),
        "buf_f_ghz": figures["buf_f_ghz"],
        "buf_swing_vpp": figures["buf_swing_vpp"],
        "buf_vclk_v": figures["buf_vclk_v"],
        "buf_rail_ma": figures["buf_rail_ma"],
        "buf_duty_sine_pct": sine["buf_duty_pct"],
        "buf_i_ma": sine["buf_i_ma"],
        "buf_c_tank_ff": sine["buf_c_tank_ff"],
        "buf_g_tank_us": sine["buf_g_tank_us"],
    }
