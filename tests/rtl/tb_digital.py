"""rtl bench, loop cases: hc_digital started directly on given codes (rtl/hc_regs.sv: direct start) in a
plant of the plan's loop equations (tests/rtl/chip.py with reference.LinearTuning: f = f0 + K*(fine -
fine_lock), the TDC of step D and N stages, the code register updating at the reference's falling edges).

- the direct start's codes from the first clk_dig edges on, and the first closed-loop update at the
  RELEASE edge from the conversion sampled two cycles before (design review of release 1, R8; the
  loop's two runs);
- presets and dither: the codes held at the presets before release; the dither takes all four values,
  or stays 0 when off;
- dither timing: the dither the TDC saw at ref rising k is the one added back to conversion k;
- d = 2.5: a 100 ps phase step follows L(z) with d = 2.5 at the plan's gains, and at gains where one
  cycle of delay shows, d = 2.5 explains the response best (finding O5);
- the end-stop pull (second review of the plan, case 2): from 3 ns off with the FLL's largest error,
  4 MHz, drifting away, at the smallest TDC span, the loop pulls in within the safe-gain lock's 3 us.
"""

import cocotb

import reference as ref
from chip import ADDR, T_REF_PS, Chip, ctrl, direct_start

HOST_FAST_PS = 200            # a fast host clock: the direct start is written before the first clk_dig edge
T0_PS = 12000                 # the reference's first rising edge; rst_ni rises at 3 ns
N_TDC = 40
PLAN = {"alpha_g": 0.055, "rho_g": 3.9e-4}       # the plan's targets after calibration
FINE_LOCK = 64


def plan_chip(dut, seed, k_dco_hz=300e3, delta_ps=8.0, fine_lock=FINE_LOCK):
    corner = ref.plan_corner(k_dco_hz=k_dco_hz, delta_ps=delta_ps, n_tdc=N_TDC)
    return Chip(dut, corner, seed=seed, t0_ps=T0_PS, osc_start_ns=0, host_period_ps=HOST_FAST_PS,
                tuning=ref.LinearTuning(k_dco_hz, fine_lock))


def edge_time(k):
    """The clk_dig rising edge numbered k (0: the first after reset): the reference's falling edge k + 0.5."""
    return T0_PS + k * T_REF_PS + T_REF_PS // 2


def codes_after_edge(chip, k):
    """(band, fine) shown after clk_dig edge k: the record of the reference's next rising edge."""
    r = next(r for r in chip.log if r["t_ps"] > edge_time(k))
    return r["band"], r["fine"]


@cocotb.test()
async def direct_start_timing(dut):
    """R8: presets shown from the logic's first edges out of reset; first closed-loop update at RELEASE from
    the conversion sampled at RELEASE - 2."""
    release = 8
    chip = plan_chip(dut, "direct-timing")
    g = ref.g(300e3, 8.0)
    phis = {release - 2: 60.0}                       # only conversion R-2 is off lock (+60 ps, 7.5 LSB)

    def hook(c):
        k = round((c.t - T0_PS) / T_REF_PS)
        c.place_phi(phis.get(k, 0.0))
    chip.before_rise = hook
    await chip.reset()
    await direct_start(chip, band=45, fine=17, integ=17.5, alpha=PLAN["alpha_g"] / g, rho=PLAN["rho_g"] / g,
                       release=release)
    assert chip.t < T0_PS, "the direct start was not written before the first clk_dig edge"
    await chip.run_until(edge_time(release + 3))
    shown = [codes_after_edge(chip, k) for k in range(release + 2)]
    dut._log.info("codes after clk_dig edges 0..%d: %s", release + 1, shown)
    assert shown[0] == (32, 64) and shown[1] == (32, 64), "edges 0 and 1 (the logic's reset) did not show 32/64"
    first_preset = next(k for k, c in enumerate(shown) if c == (45, 17))
    assert first_preset <= 3, f"the presets were first shown after edge {first_preset}"
    assert all(c == (45, 17) for c in shown[first_preset:release]), "the codes moved before the release edge"
    # the first closed-loop update: fine = floor(17.5 + (alpha + rho)*e), e within half an LSB of 7.5 LSB
    # (a conversion at phi = 0, the one before or after, gives 17 or 18)
    e_lsb = phis[release - 2] / 8.0
    gain = (PLAN["alpha_g"] + PLAN["rho_g"]) / g
    low, high = int(17.5 + gain * (e_lsb - 0.5)), int(17.5 + gain * (e_lsb + 0.5))
    assert low <= shown[release][1] <= high, \
        f"fine code {shown[release][1]} after the release edge: not from conversion R-2 (expected {low}..{high})"


@cocotb.test()
async def presets_and_dither(dut):
    """Held at the presets before release; the dither takes all four values, or stays 0 when off."""
    for dith_en in (1, 0):
        chip = plan_chip(dut, f"presets-{dith_en}")
        await chip.reset()
        await direct_start(chip, band=9, fine=23, integ=23.5, alpha=0.73, rho=0.0052, release=0xFFFF,
                           dith_en=dith_en)
        await chip.cycles(60)
        codes = {(r["band"], r["fine"]) for r in chip.log[10:]}
        values = [r["dith"] for r in chip.log[10:]]
        assert codes == {(9, 23)}, f"codes {codes} while held"
        if dith_en:
            assert set(values) == {0, 1, 2, 3}, f"dither took only {sorted(set(values))}"
            changes = sum(a != b for a, b in zip(values, values[1:]))
            assert changes > 30, f"dither changed only {changes} times in 50 cycles"
        else:
            assert set(values) == {0}, f"dither off but took {sorted(set(values))}"


@cocotb.test()
async def dither_timing(dut):
    """The dither the TDC saw at ref rising k is the one added back for conversion k.

    phi jumps at random each cycle with the loop held; the e that the code register takes at the edge
    k + 2 (ref falling k + 2.5) must be within half an LSB of phi[k]/D (subtractive dither leaves only the
    quantiser's own error); a dither from the wrong cycle leaves errors up to 1.25 LSB.
    """
    chip = plan_chip(dut, "dither-timing")
    rng = ref.seeded("dither-timing")
    span = (N_TDC / 2 - 2) * 8.0
    chip.before_rise = lambda c: c.place_phi(rng.uniform(-span, span))
    await chip.reset()
    await direct_start(chip, band=32, fine=FINE_LOCK, integ=FINE_LOCK + 0.5, alpha=0, rho=0, release=0xFFFF)
    await chip.cycles(300)
    worst, n = 0.0, 0
    for k, r in enumerate(chip.log):
        # e taken at edge k + 2: recorded just after edge k + 1 (e_next)
        t_edge = r["t_ps"] + T_REF_PS + T_REF_PS // 2
        e = next((e for t, e in chip.e_next if t > t_edge), None)
        if e is None or r["t_ps"] < 40 * T_REF_PS:
            continue
        worst = max(worst, abs(e / 4 - r["phi_ps"] / 8.0))
        n += 1
    assert n > 200, f"only {n} conversions judged"
    assert worst <= 0.5 + 1e-9, f"largest |e - phi/D| = {worst:.3f} LSB: dither or conversion misaligned"


async def step_case(dut, alpha_g, rho_g, cycles=200, phi0_ps=100.0):
    release = 10
    chip = plan_chip(dut, f"step-{alpha_g}")
    g = ref.g(300e3, 8.0)
    alpha, rho = ref.gains_for(alpha_g, rho_g, g)
    placed = []

    def hook(c):
        if not placed:
            c.place_phi(phi0_ps)
            placed.append(c.t)
    await chip.reset()
    await direct_start(chip, band=32, fine=FINE_LOCK, integ=FINE_LOCK + 0.5, alpha=alpha / 256, rho=rho / 65536,
                       release=release)
    chip.before_rise = hook                       # the phase placed at the first rising edge (f = f0 until release)
    await chip.run_until(edge_time(release + cycles + 2))
    k_first = release - 2                         # the first conversion the released loop uses
    rtl = [r["phi_ps"] for r in chip.log if r["t_ps"] >= T0_PS + k_first * T_REF_PS][:cycles]
    a_g, r_g = alpha / 256 * g, rho / 65536 * g
    errors = {}
    for d in (1.5, 2.5, 3.5):
        lin = [p * 8.0 for p in ref.linear_step_response(phi0_ps / 8.0, a_g, r_g, d, cycles)]
        errors[d] = ref.rms([a - b for a, b in zip(rtl, lin)])
    dut._log.info("alpha*g=%.4f rho*g=%.2e: rms(RTL - L(z)) = %s ps of a %.0f ps step", a_g, r_g,
                  ", ".join(f"d={d}: {v:.2f}" for d, v in errors.items()), phi0_ps)
    return errors


@cocotb.test()
async def step_d25_plan_gains(dut):
    """100 ps phase step at the plan's gains: the loop follows L(z) with d = 2.5 (rms within 5 % of the step)."""
    errors = await step_case(dut, **PLAN)
    assert errors[2.5] <= 5.0, f"rms(RTL - L(z), d=2.5) = {errors[2.5]:.2f} ps"


@cocotb.test()
async def step_d25_fast_gains(dut):
    """100 ps step at alpha*g = 0.35, rho*g = 0.01, where one cycle of delay shows: d = 2.5, not 1.5 or 3.5."""
    errors = await step_case(dut, alpha_g=0.35, rho_g=0.01)
    assert errors[2.5] <= 5.0, f"rms(RTL - L(z), d=2.5) = {errors[2.5]:.2f} ps"
    assert errors[2.5] < 0.5 * min(errors[1.5], errors[3.5]), f"d = 2.5 does not explain the response best: {errors}"


SMALLEST_SPAN_DELTA_PS = 280.0 / N_TDC   # span 280 ps: the plan's least
FLL_RESIDUAL_HZ = 4e6                    # the FLL's largest error (finding B4)
SAFE_GAIN_CYCLES = 375                   # the plan's lock-time budget, safe-gain lock: 3.0 us at 125 MHz


async def pull_in_case(dut, sign):
    """From 3 ns with the oscillator 4 MHz off, drifting away; the integrator held at the end stop."""
    release = 10
    k_dco = 300e3
    chip = plan_chip(dut, f"pull-{sign}", delta_ps=SMALLEST_SPAN_DELTA_PS, fine_lock=FINE_LOCK + 0.5)
    g = ref.g(k_dco, SMALLEST_SPAN_DELTA_PS)
    alpha, rho = ref.gains_for(PLAN["alpha_g"], PLAN["rho_g"], g)
    # sign +1: STOP 3 ns late and the oscillator slow, so STOP drifts later still
    integ = FINE_LOCK + 0.5 - sign * FLL_RESIDUAL_HZ / k_dco
    placed = []

    def hook(c):
        k = round((c.t - T0_PS) / T_REF_PS)
        if k == release - 2 and not placed:       # 3 ns at the first conversion the loop uses
            c.place_phi(sign * 3000.0)
            placed.append(k)
    chip.before_rise = hook
    await chip.reset()
    await direct_start(chip, band=32, fine=int(integ), integ=integ, alpha=alpha / 256, rho=rho / 65536,
                       release=release)
    await chip.run_until(edge_time(release + SAFE_GAIN_CYCLES))
    recs = [r for r in chip.log if r["t_ps"] >= T0_PS + (release - 2) * T_REF_PS]
    phi = [r["phi_ps"] for r in recs]
    stops = [r["code"] in (0, N_TDC) for r in recs]
    span_ps = SMALLEST_SPAN_DELTA_PS * N_TDC / 2
    entered = next((i for i, s in enumerate(stops) if not s), None)
    dut._log.info("sign %+d: phi %.0f ps -> %.0f ps after %d cycles; first in range at cycle %s; "
                  "end stop in %d of the last 100 cycles; largest |phi| over the last 50: %.1f ps",
                  sign, phi[0], phi[-1], len(phi), entered, sum(stops[-100:]), max(abs(p) for p in phi[-50:]))
    assert not any(stops[-100:]), "TDC still at an end stop in the last 100 cycles of the budget"
    assert max(abs(p) for p in phi[-50:]) < span_ps / 2, "phase not within half the TDC's half-span at the end of the budget"


@cocotb.test()
async def endstop_pull_in_slow(dut):
    """Second review, case 2: STOP 3 ns late, oscillator 4 MHz slow, smallest span: locks within 3 us."""
    await pull_in_case(dut, +1)


@cocotb.test()
async def endstop_pull_in_fast(dut):
    """The mirror case: STOP 3 ns early, oscillator 4 MHz fast."""
    await pull_in_case(dut, -1)
