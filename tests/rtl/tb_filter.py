"""rtl bench, filter cases: hc_loop_filter against the reference (tests/rtl/reference.py).

Inputs change half a clock before each rising edge; after the edge fine_o, fineb_o, band_o and the
integrator must equal the reference, bit for bit, in every mode the sequencer sets (hc_pkg::filt_mode_e).
"""

import cocotb
from cocotb.triggers import Timer

import reference as ref

HALF_PERIOD_NS = 4
E_MAX_Q8_2 = 4 * 63 + 3     # the largest e the decoder makes (NTdc <= 126)
E_MIN_Q8_2 = -4 * 63
KEEP, LOAD, RUN, HOLD, CAL, RECENTRE = range(6)   # hc_pkg::filt_mode_e


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.model = ref.Filter()
        self.alpha, self.rho, self.pull = ref.alpha_q4_8(0.73), ref.rho_q0_16(0.0052), 40

    async def reset(self):
        dut = self.dut
        dut.clk_i.value = 0
        dut.rst_ni.value = 0
        dut.mode_i.value = RUN
        dut.e_q8_2_i.value = 0
        dut.end_lo_i.value = 0
        dut.end_hi_i.value = 0
        dut.alpha_q4_8_i.value = self.alpha
        dut.rho_q0_16_i.value = self.rho
        dut.pull_q7_0_i.value = self.pull
        dut.band_ld_i.value = 0
        dut.fine_ld_i.value = 0
        dut.integ_ld_q7_18_i.value = 0
        dut.cal_step_i.value = 0
        dut.recentre_up_i.value = 0
        dut.band_step_i.value = 44
        await Timer(HALF_PERIOD_NS, "ns")
        dut.rst_ni.value = 1
        await Timer(HALF_PERIOD_NS, "ns")
        self.model = ref.Filter()
        self.check("reset")

    def check(self, what):
        dut, m = self.dut, self.model
        seen = (int(dut.fine_o.value), int(dut.integ_q7_18_o.value), int(dut.band_o.value))
        want = (m.fine, m.integ_q7_18, m.band)
        assert seen == want, f"{what}: (fine, integ_q7_18, band) = {seen}, want {want}"
        fineb = int(dut.fineb_o.value)
        want_b = ~ref.thermometer(m.fine, 127) & ((1 << 127) - 1)
        assert fineb == want_b, f"{what}: fineb {fineb:#x} is not the active-low thermometer of {m.fine}"

    async def clock(self, e_q8_2, end_lo=0, end_hi=0, mode=RUN, what="step", cal_step=0, up=0, band_step=44):
        dut = self.dut
        dut.e_q8_2_i.value = e_q8_2
        dut.end_lo_i.value = end_lo
        dut.end_hi_i.value = end_hi
        dut.mode_i.value = mode
        dut.cal_step_i.value = cal_step
        dut.recentre_up_i.value = up
        dut.band_step_i.value = band_step
        dut.alpha_q4_8_i.value = self.alpha
        dut.rho_q0_16_i.value = self.rho
        dut.pull_q7_0_i.value = self.pull
        await Timer(HALF_PERIOD_NS, "ns")
        dut.clk_i.value = 1
        await Timer(1, "ns")
        m = self.model
        if mode == RUN:
            m.step(e_q8_2, end_lo, end_hi, self.alpha, self.rho, self.pull)
        elif mode == LOAD:
            m.preset(int(dut.band_ld_i.value), int(dut.fine_ld_i.value), int(dut.integ_ld_q7_18_i.value))
        elif mode == HOLD:
            m.hold()
        elif mode == CAL:
            m.cal(cal_step)
        elif mode == RECENTRE:
            m.recentre(up, band_step)
        self.check(what)
        await Timer(HALF_PERIOD_NS - 1, "ns")
        dut.clk_i.value = 0


@cocotb.test()
async def arithmetic(dut):
    """Random e, gains and end stops: y = alpha*e + rho*sum(e) bit for bit, 2000 updates."""
    bench = Bench(dut)
    rng = ref.seeded("filter-arithmetic")
    await bench.reset()
    for k in range(2000):
        if k % 200 == 0:
            bench.alpha = rng.randrange(0, 1 << 12)
            bench.rho = rng.randrange(0, 1 << 11)
            bench.pull = rng.randrange(0, 1 << 7)
        flags = rng.random()
        end_lo, end_hi = int(flags < 0.05), int(0.05 <= flags < 0.10)
        e = E_MIN_Q8_2 + rng.randrange(4) if end_lo else E_MAX_Q8_2 - rng.randrange(4) if end_hi else rng.randrange(-40, 41)
        await bench.clock(e, end_lo, end_hi, what=f"update {k}")


@cocotb.test()
async def plan_gains(dut):
    """The plan's alpha ~ 0.73 and rho ~ 0.0052 on a slow ramp of e: the integral grows as rho*sum(e)."""
    bench = Bench(dut)
    await bench.reset()
    total = 0
    for k in range(400):
        e = (k % 17) - 8
        total += e
        await bench.clock(e, what=f"update {k}")
    want = 64.5 + (ref.rho_q0_16(0.0052) / 65536) * total / 4   # e = e_q8_2 / 4; the reset integrator 64.5
    got = int(dut.integ_q7_18_o.value) / (1 << 18)
    assert abs(got - want) < 1e-6, f"integrator {got} after sum(e_q8_2) = {total}, want {want}"


@cocotb.test()
async def saturation(dut):
    """Largest gains and errors at both ends: the codes stop at 0 and 127 and never wrap."""
    bench = Bench(dut)
    bench.alpha, bench.rho, bench.pull = (1 << 12) - 1, (1 << 16) - 1, 127
    await bench.reset()
    for k in range(200):   # integrator runs up to its top and stays
        await bench.clock(E_MAX_Q8_2, what=f"up {k}")
        assert int(dut.fine_o.value) == 127
    assert int(dut.integ_q7_18_o.value) == ref.INTEG_MAX, "integrator not at its top"
    for k in range(200):   # and down to zero and stays
        await bench.clock(E_MIN_Q8_2, what=f"down {k}")
    assert int(dut.integ_q7_18_o.value) == 0 and int(dut.fine_o.value) == 0, "integrator or code not at zero"
    for k in range(50):    # at the ends with the end-stop pull added too
        await bench.clock(E_MIN_Q8_2, end_lo=1, what=f"end_lo {k}")
        assert int(dut.fine_o.value) == 0
        await bench.clock(E_MAX_Q8_2, end_hi=1, what=f"end_hi {k}")
    # a small step just below the top must not wrap to zero
    bench.alpha, bench.rho, bench.pull = ref.alpha_q4_8(0.73), ref.rho_q0_16(0.0052), 40
    for k in range(100):
        await bench.clock(E_MAX_Q8_2 // 8, what=f"near top {k}")


@cocotb.test()
async def integrator_holds_at_end_stops(dut):
    """At code 0 or N the integrator holds; alpha and the pull towards lock still act (finding L3)."""
    bench = Bench(dut)
    await bench.reset()
    for k in range(20):
        await bench.clock(20, what=f"in range {k}")
    held = int(dut.integ_q7_18_o.value)
    for k in range(60):
        hi = k % 2
        e = E_MAX_Q8_2 if hi else E_MIN_Q8_2
        await bench.clock(e, end_lo=1 - hi, end_hi=hi, what=f"end stop {k}")
        assert int(dut.integ_q7_18_o.value) == held, "integrator moved at an end stop"
        y = held / (1 << 18) + bench.alpha / 256 * e / 4 + (bench.pull if hi else -bench.pull)
        assert int(dut.fine_o.value) == min(max(int(y // 1), 0), 127), "proportional part and pull not applied at the end stop"
    await bench.clock(-20, what="back in range")
    assert int(dut.integ_q7_18_o.value) != held, "integrator did not resume in range"


@cocotb.test()
async def load_and_keep(dut):
    """FiltLoad takes band, fine and integrator whatever e is; FiltKeep holds them; the loop runs on from them."""
    bench = Bench(dut)
    await bench.reset()
    dut.band_ld_i.value = 45
    dut.fine_ld_i.value = 17
    dut.integ_ld_q7_18_i.value = ref.integ_q7_18(17.5)
    await bench.clock(100, mode=LOAD, what="load")
    for k in range(5):
        await bench.clock(100 * (k - 2), mode=KEEP, what=f"keep {k}")
        assert (int(dut.band_o.value), int(dut.fine_o.value)) == (45, 17)
    for k in range(30):
        await bench.clock(8, what=f"released {k}")
    assert int(dut.band_o.value) == 45, "band moved in the closed loop"


@cocotb.test()
async def hold_mode(dut):
    """FiltHold: the fine code goes to the integrator's integer part and stays; e and end stops are ignored."""
    bench = Bench(dut)
    rng = ref.seeded("filter-hold")
    await bench.reset()
    for k in range(50):
        await bench.clock(rng.randrange(-40, 41), what=f"run {k}")
    integ = int(dut.integ_q7_18_o.value)
    for k in range(50):
        await bench.clock(rng.randrange(-200, 201), end_hi=k % 3 == 0, mode=HOLD, what=f"hold {k}")
        assert int(dut.integ_q7_18_o.value) == integ and int(dut.fine_o.value) == integ >> 18


@cocotb.test()
async def cal_mode(dut):
    """FiltCal: fine = the integrator's integer part +-2, clamped at 0 and 127; integrator frozen."""
    bench = Bench(dut)
    await bench.reset()
    for integ, steps in ((17.5, (2, -2)), (0.9, (-2, 2)), (126.2, (2, -2))):
        dut.band_ld_i.value = 10
        dut.fine_ld_i.value = int(integ)
        dut.integ_ld_q7_18_i.value = ref.integ_q7_18(integ)
        await bench.clock(0, mode=LOAD, what="load")
        for step in steps:
            for k in range(4):
                await bench.clock(60, end_lo=k == 1, mode=CAL, cal_step=step, what=f"cal {integ} {step:+d}")


@cocotb.test()
async def recentre_mode(dut):
    """FiltRecentre: band up with the integrator one band step down (and back), clamped at the integrator's ends."""
    bench = Bench(dut)
    await bench.reset()
    dut.band_ld_i.value = 36
    dut.fine_ld_i.value = 121
    dut.integ_ld_q7_18_i.value = ref.integ_q7_18(121.3)
    await bench.clock(0, mode=LOAD, what="load")
    await bench.clock(0, mode=RECENTRE, up=1, band_step=44, what="recentre up")
    assert (int(dut.band_o.value), int(dut.fine_o.value)) == (37, 77)
    await bench.clock(0, mode=RECENTRE, up=0, band_step=44, what="recentre down")
    assert (int(dut.band_o.value), int(dut.fine_o.value)) == (36, 121)
    await bench.clock(0, mode=RECENTRE, up=0, band_step=100, what="recentre past the top")
    assert int(dut.fine_o.value) == 127 and int(dut.integ_q7_18_o.value) == ref.INTEG_MAX
