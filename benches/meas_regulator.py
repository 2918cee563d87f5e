"""The regulators' figures at the corner: supply rejection loaded by the running oscillator, noise,
output voltages, gate headroom, start-up and own currents of hc_bias, hc_ldo and hc_ldo_clk.

Method (every figure comes from a transistor simulation at the corner; nothing is assumed):
- The core's load on vreg (benches/reg_core_admittance.sp): hc_dco oscillating at codes (BAND, FINE)
  on an ideal vreg that steps by DV_STEP; its cycle-averaged current before and after the step and the
  charge it took give
      Y_core(f) = g_core + j 2 pi f c_core,   i_core at v_core = V_REG.
- Start-up (benches/reg_startup.sp): en, then fast for T_FAST; the settled vref, vreg, vclk and the
  bandgap's gate voltage; a clock-rail load step I_CLK -> I_CLK_LOW -> I_CLK.
- Rejection, noise, operating point (benches/reg_psrr.sp): AC with hc_ldo loaded by Y_core and
  hc_ldo_clk by I_CLK,
      psrr_db(f) = -20 log10 |v_reg(f) / v_dd(f)|,   psrr_min_db = min over 100 kHz-10 MHz,
  vreg noise from .noise at 1 MHz (no KLU). Its DC point must be the state the start-up reaches from
  power-up (a current-mode bandgap also has an all-off solution): vref, vreg and vclk are compared
  with the start-up's settled values, and a difference fails the measurement.
- The clock rail's load step (benches/reg_clk_step.sp): hc_bias and hc_ldo_clk from no load, a current sink on
  vclk ramping 0 -> I_STEP in T_STEP and back (the buffers' start when the oscillator starts);
      vclk_step_mv = max |vclk - v_idle| while loaded,  vclk_settle_ns = last exit from v_load +- BAND_V,
  and the same for the release; its vref must be the start-up's (the bandgap's powered-up state).
- The transient point (benches/reg_supply_tran.sp): two copies of bias + regulators + hc_dco, the
  core running, supplies {vdd} +- AMP sin(2 pi 1 MHz t); the slope ratio of the copies' difference
  over two windows after the zero crossing gives psrr_1mhz_tran_db, to be read beside psrr_1mhz_db.
A simulation that fails, a measure that finds nothing or a check that does not hold raises
deck.DeckError, so the blocks bench exits non-zero.
"""

from benches import deck

BAND, FINE = 32, 64  # the core's codes for its load (mid-scale: 3.95 GHz at tt)
V_REG = 0.8  # hc_ldo's set point (the plan, Blocks: hc_ldo), where the core's load is measured
V_CLK = 1.5  # hc_ldo_clk's set point: 0.8 V x 15/8 (the plan: 1.5-1.6 V)
DV_STEP = 0.02  # vreg step for the core's admittance, V
I_CLK = 8e-3  # the clock rail's load (the plan, Blocks: hc_ldo_clk), A
I_CLK_LOW = 1e-3  # the clock rail's light load in the step, A
T_FAST = 2.5e-6  # fast held after en (the plan, Budgets: lock time, bias and regulators 2.5 us)
AMP = 0.5  # the transient's sine amplitude, V (only its first ~10 ns, a ~30 mV ramp, are simulated)
I_STEP = 6e-3  # the clock rail's load step when the oscillator starts (three hc_buf at 4 GHz): hc_ldo_clk's budget, A
T_STEP = 1e-9  # its rise and fall time, s
BAND_V = 5e-3  # the clock rail's settling band (hc_ldo_clk's budget: within 5 mV 10 ns after the step), V
OP_TOL_V = {"vref": 0.003, "vreg": 0.005, "vclk": 0.005}  # AC operating point against the start-up's


def check_core(values):
    """The core's load from its bench's figures; a core that is not running (current, slope, frequency out of
    range) raises."""
    core = {key: values[key] for key in ("i_core_ma", "g_core_ms", "c_core_pf", "f_core_ghz")}
    if not (1.0 < core["i_core_ma"] < 20.0 and core["g_core_ms"] > 0.0 and 3.0 < core["f_core_ghz"] < 5.5):
        raise deck.DeckError(f"reg_core_admittance at {deck.corner_name()}: the core is not running as a load: {core}")
    return core


def core_admittance():
    """Y_core = g_core + j 2 pi f c_core of the oscillating core on vreg, and its current i_core."""
    values, _ = deck.run("benches/reg_core_admittance.sp", name="reg_core_admittance",
                         params=dict(band=BAND, fine=FINE, v_reg=V_REG, v_clk=V_CLK, dv=DV_STEP))
    return check_core(values)


def load_params(core):
    """The core's load as the decks' parameters, in A, S and F (a negative capacitance is taken as none)."""
    return dict(i_core=f"{core['i_core_ma'] * 1e-3:.6g}", g_core=f"{core['g_core_ms'] * 1e-3:.6g}",
                c_core=f"{max(core['c_core_pf'], 0.0) * 1e-12:.6g}", v_core=V_REG)


def startup(core):
    """Settling from en with fast for T_FAST; settled vref, vreg, vclk; the clock rail's load step."""
    values, _ = deck.run("benches/reg_startup.sp", name="reg_startup",
                         params=dict(load_params(core), i_clk=I_CLK, i_clk_low=I_CLK_LOW, vclk_nom=V_CLK,
                                     t_fast=T_FAST))
    return values


def psrr(core):
    """psrr_db(f) = -20 log10 |v_reg / v_dd| with the core's admittance; noise; DC point; currents."""
    values, _ = deck.run("benches/reg_psrr.sp", name="reg_psrr",
                         params=dict(load_params(core), i_clk=I_CLK, vclk_nom=V_CLK))
    return values


def clock_step():
    """vclk's largest excursion and settling time for a 0 -> I_STEP load step in T_STEP, and for its release."""
    values, _ = deck.run("benches/reg_clk_step.sp", name="reg_clk_step",
                         params=dict(i_step=I_STEP, t_r=T_STEP, band=BAND_V))
    return values


def psrr_tran():
    """The 1 MHz rejection from the transient with the core running (slope ratio of two copies)."""
    values, _ = deck.run("benches/reg_supply_tran.sp", name="reg_supply_tran",
                         params=dict(band=BAND, fine=FINE, amp=AMP))
    return values


def check_operating_point(ac, start):
    """The AC bench's DC point is the powered-up state: vref, vreg, vclk within OP_TOL_V of the start-up's."""
    for node, tol in OP_TOL_V.items():
        if abs(ac[f"{node}_v"] - start[f"{node}_end_v"]) > tol:
            raise deck.DeckError(f"reg_psrr at {deck.corner_name()}: DC point {node} = {ac[f'{node}_v']:.4f} V, "
                                 f"not the powered-up {start[f'{node}_end_v']:.4f} V")


def check_step_operating_point(step, start):
    """The load-step bench starts from the powered-up bandgap: its vref within OP_TOL_V of the start-up's."""
    if abs(step["vref_step_v"] - start["vref_end_v"]) > OP_TOL_V["vref"]:
        raise deck.DeckError(f"reg_clk_step at {deck.corner_name()}: vref = {step['vref_step_v']:.4f} V, "
                             f"not the powered-up {start['vref_end_v']:.4f} V")


def measure():
    core = core_admittance()
    start = startup(core)
    ac = psrr(core)
    step = clock_step()
    tran = psrr_tran()
    return figures(core, start, ac, step, tran)


def figures(core, start, ac, step, tran):
    """The regulator bench's figures from its five decks' printed figures, once both DC points are checked."""
    check_operating_point(ac, start)
    check_step_operating_point(step, start)
    return {
        "psrr_min_db": ac["psrr_min_db"],
        "psrr_100khz_db": ac["psrr_100khz_db"],
        "psrr_1mhz_db": ac["psrr_1mhz_db"],
        "psrr_10mhz_db": ac["psrr_10mhz_db"],
        "psrr_1mhz_tran_db": tran["psrr_1mhz_tran_db"],
        "vreg_noise_nv_rthz": ac["vreg_noise_nv_rthz"],
        "vreg_v": ac["vreg_v"],
        "vreg_tran_v": tran["vreg_tran_v"],
        "ldo_headroom_v": ac["ldo_headroom_v"],
        "ldo_rc_corner_khz": ac["ldo_rc_corner_khz"],
        "vclk_v": ac["vclk_v"],
        "vclk_psrr_1mhz_db": ac["vclk_psrr_1mhz_db"],
        "vref_v": ac["vref_v"],
        "vref_psrr_min_db": ac["vref_psrr_min_db"],
        "bias_ma": ac["bias_ma"],
        "ldo_ma": ac["ldo_ma"],
        "ldo_clk_ma": ac["ldo_clk_ma"],
        "reg_core_i_ma": core["i_core_ma"],
        "reg_core_g_ms": core["g_core_ms"],
        "reg_core_c_pf": core["c_core_pf"],
        "reg_core_f_ghz": core["f_core_ghz"],
        "t_vref_us": start["t_vref_us"],
        "t_vreg_us": start["t_vreg_us"],
        "t_vclk_us": start["t_vclk_us"],
        "vreg_fast_err_mv": start["vreg_fast_err_mv"],
        "vclk_step_up_mv": start["vclk_step_up_mv"],
        "vclk_step_down_mv": start["vclk_step_down_mv"],
        "vclk_step_mv": step["vclk_step_mv"],
        "vclk_settle_ns": step["vclk_settle_ns"],
        "vclk_release_mv": step["vclk_release_mv"],
        "vclk_release_settle_ns": step["vclk_release_settle_ns"],
        "vclk_idle_v": step["vclk_idle_v"],
        "ldo_clk_idle_ma": step["ldo_clk_idle_ma"],
    }
