"""rtl bench, loop cases: hc_digital (dither, decode, filter) in a discrete-time loop.

Each reference cycle k: at ref rising (clk_dig falling) the behavioural TDC converts phi[k]
with the dither the logic shows then, and presents the previous conversion (its retime at the
next ref rising); at ref falling (clk_dig rising) the logic registers therm and updates the
code; the plant then runs the cycle half on the old code and half on the new one.
"""

import os

import cocotb
from cocotb.triggers import Timer

import reference as ref

HALF_PERIOD_NS = 4
N_TDC = int(os.environ.get("N_TDC", "40"))               # the build's NTdc (benches/rtl_bench.py)
TT = {"k_dco_hz": 300e3, "delta_ps": 8.0, "n_tdc": N_TDC}   # the plan's tt figures (K, D) and the build's N_TDC
PLAN = {"alpha_g": 0.055, "rho_g": 3.9e-4}                # the plan's targets after calibration
FINE_LOCK = 64                                            # plant's locking code (integer)


class Loop:
    def __init__(self, dut, plant, alpha_q4_8, rho_q0_16, pull_q7_0=40, dith_en=1):
        self.dut, self.plant = dut, plant
        self.alpha, self.rho, self.pull, self.dith_en = alpha_q4_8, rho_q0_16, pull_q7_0, dith_en
        self.pending = plant.therm(0)
        self.fine = None
        self.k = 0
        self.phi_ps, self.fine_codes, self.codes, self.dith, self.e_q8_2, self.end_stop = [], [], [], [], [], []

    async def start(self, fine_preset, integ_preset, band_preset=32, hold_cycles=6):
        dut = self.dut
        dut.clk_i.value = 1
        dut.rst_ni.value = 0
        dut.run_i.value = 0
        dut.dith_en_i.value = self.dith_en
        dut.therm_i.value = self.pending
        dut.alpha_q4_8_i.value = self.alpha
        dut.rho_q0_16_i.value = self.rho
        dut.pull_q7_0_i.value = self.pull
        dut.band_preset_i.value = band_preset
        dut.fine_preset_i.value = fine_preset
        dut.integ_preset_q7_18_i.value = integ_preset
        await Timer(HALF_PERIOD_NS, "ns")
        dut.rst_ni.value = 1
        self.fine = fine_preset
        for _ in range(hold_cycles):          # held at presets; the reset synchroniser lets go
            await self.cycle(advance=False)
        assert int(dut.fine_o.value) == fine_preset and int(dut.band_o.value) == band_preset, "presets not loaded"

    async def cycle(self, advance=True):
        """One reference cycle from ref rising k to ref rising k+1."""
        dut = self.dut
        dut.clk_i.value = 0                   # ref rising k
        await Timer(1, "ns")
        dith = int(dut.dith_o.value)
        dut.therm_i.value = self.pending      # conversion k-1, retimed now
        self.pending = self.plant.therm(dith)
        self.phi_ps.append(self.plant.phi_ps)
        self.dith.append(dith)
        self.codes.append(self.plant.code(dith))
        await Timer(HALF_PERIOD_NS - 1, "ns")
        # just before ref falling: what the code register is about to take
        self.e_q8_2.append(dut.u_decode.e_q8_2_o.value.to_signed())
        self.end_stop.append(int(dut.end_stop_o.value))
        dut.clk_i.value = 1                   # ref falling k+0.5: therm registered, code updated
        await Timer(1, "ns")
        fine = int(dut.fine_o.value)
        if advance:
            self.plant.advance(self.fine, fine)
        self.fine = fine
        self.fine_codes.append(fine)
        await Timer(HALF_PERIOD_NS - 1, "ns")
        self.k += 1

    async def release(self, cycles):
        self.dut.run_i.value = 1
        first = self.k
        for _ in range(cycles):
            await self.cycle()
        return first


@cocotb.test()
async def reset_presets_and_dither(dut):
    """Out of reset the codes sit at their presets; the dither takes all four values, or stays 0 when off."""
    plant = ref.Plant(**TT)
    for dith_en in (1, 0):
        loop = Loop(dut, plant, ref.alpha_q4_8(0.73), ref.rho_q0_16(0.0052), dith_en=dith_en)
        await loop.start(fine_preset=23, integ_preset=ref.integ_q7_18(23.5), band_preset=9, hold_cycles=40)
        values = set(loop.dith[4:])
        if dith_en:
            assert values == {0, 1, 2, 3}, f"dither took only {sorted(values)}"
            changes = sum(a != b for a, b in zip(loop.dith[4:], loop.dith[5:]))
            assert changes > 20, f"dither changed only {changes} times in 35 cycles"
        else:
            assert values == {0}, f"dither off but took {sorted(values)}"


@cocotb.test()
async def dither_timing(dut):
    """The dither the TDC saw at ref rising k is the one added back for conversion k.

    phi jumps at random each cycle; the e the code register takes at ref falling k+2.5 must be
    within half an LSB of phi[k]/D (subtractive dither leaves only the quantiser's own error);
    a dither from the wrong cycle leaves errors up to 1.25 LSB.
    """
    plant = ref.Plant(**TT)
    rng = ref.seeded("dither-timing")
    loop = Loop(dut, plant, 0, 0, pull_q7_0=0)
    await loop.start(fine_preset=FINE_LOCK, integ_preset=ref.integ_q7_18(FINE_LOCK + 0.5))
    base = loop.k
    for _ in range(300):
        plant.phi_ps = rng.uniform(-(N_TDC / 2 - 2) * TT["delta_ps"], (N_TDC / 2 - 2) * TT["delta_ps"])   # inside the span
        await loop.cycle(advance=False)
    worst = 0.0
    for k in range(base, loop.k - 2):
        e = loop.e_q8_2[k + 2] / 4          # taken at ref falling k+2.5
        error = e - loop.phi_ps[k] / TT["delta_ps"]
        worst = max(worst, abs(error))
    assert worst <= 0.5 + 1e-9, f"largest |e - phi/D| = {worst:.3f} LSB: dither or conversion misaligned"


async def step_case(dut, alpha_g, rho_g, cycles=200, phi0_ps=100.0):
    plant = ref.Plant(**TT, fine_lock=FINE_LOCK, phi_ps=phi0_ps)
    g = ref.g(TT["k_dco_hz"], TT["delta_ps"])
    alpha, rho = ref.gains_for(alpha_g, rho_g, g)
    loop = Loop(dut, plant, alpha, rho)
    await loop.start(fine_preset=FINE_LOCK, integ_preset=ref.integ_q7_18(FINE_LOCK + 0.5))
    first = await loop.release(cycles + 2)
    # the first conversion the released loop uses was sampled two cycles before release
    rtl = loop.phi_ps[first - 2:first - 2 + cycles]
    a_g, r_g = alpha / 256 * g, rho / 65536 * g
    errors = {}
    for d in (1.5, 2.5, 3.5):
        lin = [p * TT["delta_ps"] for p in ref.linear_step_response(phi0_ps / TT["delta_ps"], a_g, r_g, d, cycles)]
        errors[d] = ref.rms([a - b for a, b in zip(rtl, lin)])
    dut._log.info("alpha*g=%.4f rho*g=%.2e: rms(RTL - L(z)) = %s ps of a %.0f ps step",
                  a_g, r_g, ", ".join(f"d={d}: {v:.2f}" for d, v in errors.items()), phi0_ps)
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


SMALLEST_SPAN = {"k_dco_hz": 300e3, "delta_ps": 280.0 / N_TDC, "n_tdc": N_TDC}   # span 280 ps: the plan's least
FLL_RESIDUAL_HZ = 4e6       # the FLL's largest error (finding B4)
SAFE_GAIN_CYCLES = 375      # the plan's lock-time budget, safe-gain lock: 3.0 us at 125 MHz


async def pull_in_case(dut, sign):
    """From 3 ns with the oscillator 4 MHz off, drifting away; the integrator held at the end stop."""
    plant = ref.Plant(**SMALLEST_SPAN, fine_lock=FINE_LOCK + 0.5, phi_ps=sign * 3000.0)
    g = ref.g(SMALLEST_SPAN["k_dco_hz"], SMALLEST_SPAN["delta_ps"])
    alpha, rho = ref.gains_for(PLAN["alpha_g"], PLAN["rho_g"], g)
    # sign +1: STOP 3 ns late and the oscillator slow, so STOP drifts later still
    integ = FINE_LOCK + 0.5 - sign * FLL_RESIDUAL_HZ / SMALLEST_SPAN["k_dco_hz"]
    loop = Loop(dut, plant, alpha, rho)
    await loop.start(fine_preset=int(integ), integ_preset=ref.integ_q7_18(integ))
    first = await loop.release(SAFE_GAIN_CYCLES)
    phi = loop.phi_ps[first:]
    stops = loop.end_stop[first:]
    span_ps = SMALLEST_SPAN["delta_ps"] * SMALLEST_SPAN["n_tdc"] / 2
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
