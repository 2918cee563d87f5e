"""The clock path's figures at the corner: the retime chain's sampling margin over temperature, the
supply sensitivity of STOP - START, and the reference input's hysteresis and supply sensitivity.

Method (every figure comes from a transistor simulation at the corner's process and supply):
- Sampling instant (benches/retime_aperture.sp): for each clock kind k (a: hc_buf's 4 GHz; b: an
  hc_div2 output) and data polarity p, the offset b_kp (ps) before the clock's edge at which a data
  edge is still taken on that edge (q has moved a quarter of its swing by the read time), by bisection
  over N_BISECT runs between OFF_LO_PS and OFF_HI_PS.
- Arrival (benches/retime_margin.sp): the STOP chain as built; for stage s with period T_s, a data edge
  of polarity p arrives x_sp = dx_sp mod T_s after the stage's previous sampling edge. Its margin is
      m_sp = min(T_s - x_sp - b_kp, x_sp + b_kp),
  the room on the setup side (the next edge) and on the hold side (the previous edge). START's flop
  never sees its data move (d = vclk); its margin is the time it sits cleared before the edge that
  sets it (start_clear_ps).
  retime_margin_min_ps = min over the three stages, both polarities and START, at each temperature of
  TEMPS_C and the corner's own (the corner's process and supply: the plan asks for -40..125 C at each
  process, finding O4).
- STOP - START (benches/retime_supply.sp): two copies on vclk -+ dv/2,
      s_vclk = d(t_STOP - t_START)/d(vclk)   (fs/mV of vclk; STOP taken modulo T_4GHZ),
  and per mV of the 1.8 V supply through the clock regulator, at its rejection at 1 MHz as the blocks
  bench measured it before this, in this run (vclk_psrr_1mhz_db; run alone, the plan's bound
  VCLK_REJECTION_DB for hc_ldo_clk):
      stop_start_sens_fs_per_mv = |s_vclk| 10^(-rejection_db/20).
- Reference input (benches/refin_hyst.sp, benches/refin_supply.sp): thresholds on both rails;
  START's delay at the crest and trough of a 20 mV, 1 MHz ripple with hc_refin on vdd (the second
  review's case 4) and on vclk (its fix), each against a twin on clean rails.
A simulation that fails, a measure that finds nothing or a bisection that does not bracket raises
deck.DeckError, so the blocks bench exits non-zero.
"""

from benches import deck

TEMPS_C = (-40.0, 125.0)  # the range the plan asks at each process (O4); the corner's own is added
T_STAGE_PS = {1: 1000.0, 2: 500.0, 3: 250.0}  # stage periods: 1, 2 and 4 GHz
STAGE_CLOCK = {1: "b", 2: "b", 3: "a"}  # which clock kind each stage sees (hc_div2 output, hc_buf)
OFF_LO_PS, OFF_HI_PS, N_BISECT = -120.0, 120.0, 8  # bisection bracket and steps: 0.9 ps resolution
TAKEN_SHARE = 0.25  # a flop took the edge when q moved a quarter of the swing by the read time: at ss -40 C its q
# falls only to ~0.57 vclk in the 4 GHz clock's high phase (the slave completes it at the next edge), while an edge
# not taken leaves q at its old level
T_4GHZ_PS = 250.0
VCLK_REJECTION_DB = 25.0  # the plan's bound for hc_ldo_clk at 1 MHz (finding B1): used only when run alone
DV_MV = 20.0  # the two copies' vclk apart, mV


def _run(bench, temp_c=None, params=None):
    """Run a bench at the corner, at temp_c (C) when given: the last .temp wins over the header's."""
    name = bench if temp_c is None else f"{bench}_t{temp_c:+.0f}"
    extra = "" if temp_c is None else f".temp {temp_c}"
    values, _ = deck.run(f"benches/{bench}.sp", name=name, params=params, extra=extra)
    return values


def bisect_instants(probe, keys, lo_ps=OFF_LO_PS, hi_ps=OFF_HI_PS, steps=N_BISECT):
    """b_kp for each key: the data offset (ps before the clock edge) at which the edge is still taken.

    probe({key: offset_ps}) -> {key: q/vclk after the edge}. An edge is taken when q has left its old level by more
    than TAKEN_SHARE of the swing: q > TAKEN_SHARE for a rising edge, q < 1 - TAKEN_SHARE for a falling one (the key
    ends in rise or fall). Each step halves every key's bracket; an offset never taken or always taken leaves its
    bracket at an end, and raises.
    """
    lo, hi = dict.fromkeys(keys, lo_ps), dict.fromkeys(keys, hi_ps)
    for _ in range(steps):
        offs = {key: (lo[key] + hi[key]) / 2 for key in keys}
        values = probe(offs)
        for key in keys:
            q = values[key]
            taken = q > TAKEN_SHARE if key.endswith("rise") else q < 1.0 - TAKEN_SHARE
            if taken:
                hi[key] = offs[key]
            else:
                lo[key] = offs[key]
    for key in keys:
        if lo[key] == lo_ps or hi[key] == hi_ps:
            raise deck.DeckError(f"retime_aperture at {deck.corner_name()}: {key} not bracketed by {lo_ps}..{hi_ps} ps")
    return {key: (lo[key] + hi[key]) / 2 for key in keys}


def sampling_instant_ps(temp_c):
    """b_kp (ps before the clock edge) for clock kinds a, b and data polarities rise, fall."""
    first = _run("retime_aperture", temp_c)
    edges = dict(t_a=f"{first['ap_ta']:.6e}", t_b=f"{first['ap_tb']:.6e}")
    keys = ("a_rise", "a_fall", "b_rise", "b_fall")

    def probe(offs):
        values = _run("retime_aperture", temp_c, params=edges | {f"off_{key}": f"{offs[key]:.4f}" for key in keys})
        return {key: values[f"ap_x_{key}"] for key in keys}  # q / vclk

    return bisect_instants(probe, keys)


def stage_margins(arrival, b):
    """m_sp = min(T_s - x_sp - b_kp, x_sp + b_kp), x_sp = dx_sp mod T_s, for the three STOP stages; START's cleared time."""
    margins = {}
    for stage, period in T_STAGE_PS.items():
        for pol in ("rise", "fall"):
            x = arrival[f"dx_{stage}_{pol}_ps"] % period
            b_kp = b[f"{STAGE_CLOCK[stage]}_{pol}"]
            margins[f"{stage}_{pol}"] = min(period - x - b_kp, x + b_kp)
    margins["start"] = arrival["start_clear_ps"]
    return margins


def stage_margins_ps(temp_c):
    """The margins at temp_c, and the arrival bench's figures."""
    b = sampling_instant_ps(temp_c)
    arrival = _run("retime_margin", temp_c)
    return stage_margins(arrival, b), arrival


def margin_figures(by_temp, corner_temp_c):
    """retime_margin_min_ps and the per-stage least over {temp_c: (margins, arrival)}; the arrival's other figures at
    the corner's own temperature."""
    worst, figures = None, {}
    for temp_c, (margins, arrival) in sorted(by_temp.items()):
        least = min(margins.values())
        if worst is None or least < worst[0]:
            worst = (least, temp_c, min(margins, key=margins.get))
        for stage in (1, 2, 3):
            key = f"retime_margin_stage{stage}_ps"
            figures[key] = min(figures.get(key, 1e9), margins[f"{stage}_rise"], margins[f"{stage}_fall"])
        figures["start_clear_ps"] = min(figures.get("start_clear_ps", 1e9), margins["start"])
        if temp_c == corner_temp_c:
            figures["start_delay_ps"] = arrival["start_delay_ps"]
            figures["div2_first_ma"] = arrival["div_i_first_ma"]
            figures["div2_second_ma"] = arrival["div_i_second_ma"]
            figures["div8_ma"] = arrival["div_i_div8_ma"]
    if worst is None or "start_delay_ps" not in figures:
        raise deck.DeckError(f"retime margins at {deck.corner_name()}: the corner's own temperature was not run")
    figures["retime_margin_min_ps"] = worst[0]
    figures["retime_margin_worst_temp_c"] = worst[1]
    return figures


def retime_margin():
    """retime_margin_min_ps over the stages and START at -40 C, the corner's temperature and 125 C."""
    corner_temp_c = float(deck.corner()["temp"])
    temps = sorted(set(TEMPS_C) | {corner_temp_c})
    return margin_figures({temp_c: stage_margins_ps(temp_c) for temp_c in temps}, corner_temp_c)


def stop_start_figures(values, dv_mv, rejection_db):
    """s_vclk = d(t_STOP - t_START)/d(vclk) in fs/mV (STOP modulo the 4 GHz period), and |s_vclk| 10^(-rejection/20)
    per mV of vdd behind hc_ldo_clk."""
    d_stop_ps = (values["t_stop_hi"] - values["t_stop_lo"]) * 1e12
    d_stop_ps = (d_stop_ps + T_4GHZ_PS / 2) % T_4GHZ_PS - T_4GHZ_PS / 2  # the copies may take other edges
    d_start_ps = (values["t_start_hi"] - values["t_start_lo"]) * 1e12
    s_vclk = (d_stop_ps - d_start_ps) * 1e3 / dv_mv
    return {
        "stop_sens_vclk_fs_per_mv": d_stop_ps * 1e3 / dv_mv,
        "start_sens_retime_vclk_fs_per_mv": d_start_ps * 1e3 / dv_mv,
        "stop_start_sens_vclk_fs_per_mv": s_vclk,
        "stop_start_sens_fs_per_mv": abs(s_vclk) * 10 ** (-rejection_db / 20),
    }


def stop_start_sensitivity(rejection_db):
    """The two-copy bench on vclk -+ DV_MV/2."""
    return stop_start_figures(_run("retime_supply", params=dict(dv=f"{DV_MV}m")), DV_MV, rejection_db)


def reference_figures(hyst, ripple):
    """Thresholds on both rails, refin_hyst_mv = the smaller hysteresis, and START's ripple figures."""
    figures = {key: hyst[key] for key in ("refin_vth_rise_vdd_mv", "refin_vth_fall_vdd_mv",
                                          "refin_vth_rise_vclk_mv", "refin_vth_fall_vclk_mv")}
    figures["refin_hyst_mv"] = min(hyst["refin_hyst_vdd_mv"], hyst["refin_hyst_vclk_mv"])
    for key in ("start_pp_vdd_ps", "start_pp_vclk_ps", "start_sens_vdd_fs_per_mv", "start_sens_vclk_fs_per_mv"):
        figures[key] = ripple[key]
    return figures


def reference_input(rejection_db):
    """Hysteresis on both rails; START's ripple with hc_refin on vdd (case 4) and on vclk (its fix), through the pad."""
    return reference_figures(_run("refin_hyst"), _run("refin_supply", params=dict(rej_db=rejection_db)))


def measure(measured=None):
    """The figures; measured holds the clock rail's rejection at 1 MHz if the blocks bench measured it in this run."""
    rejection_db = (measured or {}).get("vclk_psrr_1mhz_db", VCLK_REJECTION_DB)
    return retime_margin() | stop_start_sensitivity(rejection_db) | reference_input(rejection_db) | {
        "vclk_rejection_used_db": rejection_db}
