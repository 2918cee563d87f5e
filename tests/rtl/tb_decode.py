"""rtl bench, decode cases: hc_tdc_decode against the reference (tests/rtl/reference.py).

Each case drives therm and dith, clocks the input register once, and compares the ones count,
e = code - mid + dith/4 (quarter LSB) and the end-stop flags with the reference.
"""

import cocotb
from cocotb.triggers import Timer

import reference as ref

HALF_PERIOD_NS = 4  # clk_dig at 125 MHz


def n_tdc(dut):
    return len(dut.therm_i)


async def reset(dut):
    dut.clk_i.value = 0
    dut.therm_i.value = 0
    dut.dith_i.value = 0
    dut.rst_ni.value = 0
    await Timer(HALF_PERIOD_NS, "ns")
    dut.rst_ni.value = 1
    await Timer(HALF_PERIOD_NS, "ns")


async def convert(dut, therm, dith):
    """Present one conversion, clock it in, return (code, e_q8_2, end_lo, end_hi)."""
    dut.therm_i.value = therm
    dut.dith_i.value = dith
    await Timer(HALF_PERIOD_NS, "ns")
    dut.clk_i.value = 1
    await Timer(1, "ns")
    seen = (int(dut.code_o.value), dut.e_q8_2_o.value.to_signed(), int(dut.end_lo_o.value), int(dut.end_hi_o.value))
    await Timer(HALF_PERIOD_NS - 1, "ns")
    dut.clk_i.value = 0
    return seen


def expect(seen, therm, dith, n, what):
    code, e_q8_2, end_lo, end_hi = ref.decode(therm, dith, n)
    want = (code, e_q8_2, int(end_lo), int(end_hi))
    assert seen == want, f"{what}: therm={therm:#x} dith={dith}: got (code, e_q8_2, end_lo, end_hi) = {seen}, want {want}"


@cocotb.test()
async def ideal_codes(dut):
    """Every code 0..N with every dither value: code, e and end stops exact."""
    n = n_tdc(dut)
    await reset(dut)
    for code in range(n + 1):
        for dith in range(4):
            therm = ref.thermometer(code, n)
            expect(await convert(dut, therm, dith), therm, dith, n, "ideal")
    # e at the two ends and at mid, against the plan's definition, not only the reference
    assert (await convert(dut, ref.thermometer(n // 2, n), 0))[1] == 0
    assert (await convert(dut, ref.thermometer(0, n), 3))[1] == 4 * (-(n // 2)) + 3
    assert (await convert(dut, ref.thermometer(n, n), 2))[1] == 4 * (n - n // 2) + 2


@cocotb.test()
async def bubbles(dut):
    """A 1 and a 0 swapped near the edge: the ones count still reads the code (a priority encoder would not)."""
    n = n_tdc(dut)
    rng = ref.seeded("decode-bubbles")
    await reset(dut)
    wrong_priority = 0
    for _ in range(300):
        code = rng.randrange(1, n)
        therm = ref.bubble(ref.thermometer(code, n), code, n, rng)
        dith = rng.randrange(4)
        seen = await convert(dut, therm, dith)
        assert seen[0] == code, f"bubble: therm={therm:#x}: code {seen[0]}, want {code}"
        expect(seen, therm, dith, n, "bubble")
        wrong_priority += ref.priority_code(therm) != code
    assert wrong_priority > 0, "the bubbles never moved the highest 1: the case proves nothing"


@cocotb.test()
async def dither_added_back(dut):
    """e = code - mid + dith/4 for random codes and dither: the two fractional bits carry dith."""
    n = n_tdc(dut)
    rng = ref.seeded("decode-dither")
    await reset(dut)
    for _ in range(300):
        code, dith = rng.randrange(0, n + 1), rng.randrange(4)
        therm = ref.thermometer(code, n)
        seen = await convert(dut, therm, dith)
        assert seen[1] & 3 == dith, f"dither not in the fractional bits: e_q8_2={seen[1]} dith={dith}"
        expect(seen, therm, dith, n, "dither")


@cocotb.test()
async def end_stops(dut):
    """Flags at code 0 and N only, with or without bubbles inside the span."""
    n = n_tdc(dut)
    await reset(dut)
    for code, lo, hi in ((0, 1, 0), (1, 0, 0), (n - 1, 0, 0), (n, 0, 1), (n // 2, 0, 0)):
        seen = await convert(dut, ref.thermometer(code, n), 1)
        assert seen[2:] == (lo, hi), f"code {code}: (end_lo, end_hi) = {seen[2:]}, want {(lo, hi)}"
    # N-1 ones with the missing one inside is not an end stop
    seen = await convert(dut, ref.thermometer(n, n) & ~(1 << (n // 2)), 0)
    assert seen[2:] == (0, 0), f"a bubble at N-1 ones read as an end stop: {seen}"
