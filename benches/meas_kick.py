"""The oscillator level's figures that only the loop model's rows use: the code-update kick (ref_spur) and the
output buffers' movement with the clock rail (supply_jitter's line outside the loop).

Method (transistor simulations at the corner, on the 4.000 GHz lock codes that the oscillator measurement
found before this in the same blocks run):
- Kick (benches/osc_kick.sp): two copies of hc_dco; Xa's fine code goes up by one at t_up, Xb's down by one
  at t_dn. The phase of Xa against Xb at matching rising zero crossings of v(tp) - v(tn),
      dphi_i = -2 pi f (t_a,i - t_b,i),
  is constant before t_up (identical copies) and a straight line over each window from T_SETTLE after a
  step to the next (slope 2 pi (f_a - f_b): the new code's step of frequency). The kick is the line's jump
  at the step, beyond the ramp:
      kick_up = a_1 - c_0,   kick_down = -(a_2 - (a_1 + b_1 (t_dn - t_up)))   (each copy's own advance),
  with c_0 the level before t_up, a_k + b_k (t - t_step) the window's line. The frequency steps the lines
  give (kick_df_up_khz, kick_df_down_khz) are the fine step, a check on the reading; kick_fit_urad is the
  lines' rms residual.
- Output buffers (benches/buf_vclk.sp): hc_buf into the serialiser's 70 fF on vclk -+ dv/2, driven by the
  tank's waveform at the measured swing: buf_vclk_fs_per_mv, the larger of the rising and falling edges'
  d(t_edge)/d(vclk), with its sign.
A simulation that fails, a measure that finds nothing, a window without its crossings or a figure missing
from `measured` raises deck.DeckError, so the blocks bench exits non-zero.
"""

import math

import numpy as np

from benches import deck

V_REG = 0.8                 # the regulator's set point (as benches/osc_free.sp runs hc_dco)
V_CLK = 1.50                # the clock rail
T_UP, T_DN, T_END = 1.0e-9, 2.5e-9, 4.0e-9   # the steps and the run's end (benches/osc_kick.sp)
T_START_READ = 0.5e-9       # the swing has settled (the start pulse's 0.5 ns)
T_SETTLE = 0.5e-9           # after a step, before its window (two cycles: the swing's disturbance)
MIN_CROSSINGS = 3           # a window's line needs at least these


def rising_crossings(t, v):
    """Rising zero crossings of v(t), linearly interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    i = np.nonzero((v[:-1] < 0.0) & (v[1:] >= 0.0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def _line(t, y, t_ref):
    """Least-squares a + b (t - t_ref) and its rms residual."""
    if len(t) < MIN_CROSSINGS:
        raise deck.DeckError(f"osc_kick: {len(t)} crossings in a window, {MIN_CROSSINGS} needed")
    basis = np.column_stack([np.ones_like(t), t - t_ref])
    (a, b), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return a, b, float(np.sqrt(np.mean((y - basis @ (a, b)) ** 2)))


def kicks(t_a, t_b, f_hz, t_up=T_UP, t_dn=T_DN, t_settle=T_SETTLE, t_read=T_START_READ):
    """(kick_up, kick_down) in rad, each copy's own advance at its step beyond its frequency step; the two
    frequency steps (Hz) and the windows' rms residual (rad)."""
    t_a, t_b = np.asarray(t_a, float), np.asarray(t_b, float)
    if len(t_a) != len(t_b) or not len(t_a) or np.max(np.abs(t_a - t_b)) > 0.25 / f_hz:
        raise deck.DeckError("osc_kick: the copies' crossings do not pair up")
    t = t_b                                       # the windows on Xb's crossings (Xb is still until t_dn)
    dphi = -2.0 * math.pi * f_hz * (t_a - t_b)
    before = (t >= t_read) & (t < t_up)
    if not before.any():
        raise deck.DeckError("osc_kick: no crossing before the first step")
    c0 = float(np.mean(dphi[before]))
    w1 = (t >= t_up + t_settle) & (t < t_dn)
    w2 = t >= t_dn + t_settle
    a1, b1, r1 = _line(t[w1], dphi[w1], t_up)
    a2, b2, r2 = _line(t[w2], dphi[w2], t_dn)
    kick_up = a1 - c0
    kick_down = -(a2 - (a1 + b1 * (t_dn - t_up)))
    df_up = b1 / (2.0 * math.pi)
    df_down = (b2 - b1) / (2.0 * math.pi)        # Xb's drop in frequency
    return kick_up, kick_down, df_up, df_down, max(r1, r2)


def kick(band, fine):
    """Run benches/osc_kick.sp at (band, fine) and read the kicks."""
    if not 1 <= fine <= 126:
        raise deck.DeckError(f"osc_kick: fine code {fine} has no neighbour on both sides")
    values, _ = deck.run("benches/osc_kick.sp", name="osc_kick",
                         params=dict(band=band, fine=fine, v_reg=V_REG, v_clk=V_CLK, t_up=f"{T_UP:.4g}",
                                     t_dn=f"{T_DN:.4g}", t_end=f"{T_END:.4g}"))
    if "f_b_hz" not in values:
        raise deck.DeckError("benches/osc_kick.sp printed no f_b_hz")
    wave = np.loadtxt(deck.workdir("osc_kick") / "osc_kick_wave.txt")
    t_a = rising_crossings(wave[:, 0], wave[:, 1])
    t_b = rising_crossings(wave[:, 2], wave[:, 3])
    n = min(len(t_a), len(t_b))
    up, down, df_up, df_down, resid = kicks(t_a[:n], t_b[:n], values["f_b_hz"])
    return {"kick_up_mrad": up * 1e3, "kick_down_mrad": down * 1e3, "kick_df_up_khz": df_up / 1e3,
            "kick_df_down_khz": df_down / 1e3, "kick_fit_urad": resid * 1e6, "kick_f_ghz": values["f_b_hz"] / 1e9}


def buffer_push(a_side_v):
    """hc_buf's edge movement with vclk (fs/mV): the larger of rising and falling, with its sign."""
    values, _ = deck.run("benches/buf_vclk.sp", name="buf_vclk", params=dict(a_side=f"{a_side_v:.4f}", vclk=V_CLK))
    rise, fall = values["buf_rise_fs_per_mv"], values["buf_fall_fs_per_mv"]
    return {"buf_vclk_fs_per_mv": rise if abs(rise) >= abs(fall) else fall,
            "buf_rise_fs_per_mv": rise, "buf_fall_fs_per_mv": fall}


def measure(measured):
    """measured must hold the oscillator's lock codes (lock_band, lock_fine) and its swing (amp_vpp_diff)."""
    missing = [key for key in ("lock_band", "lock_fine", "amp_vpp_diff") if key not in measured]
    if missing:
        raise deck.DeckError(f"the kick measurement needs {missing} from the oscillator's, measured before it "
                             "in the same run (python3 -m benches.blocks --only oscillator kick)")
    figures = kick(int(measured["lock_band"]), int(measured["lock_fine"]))
    return figures | buffer_push(measured["amp_vpp_diff"] / 4.0)
