"""rtl bench, co-simulation case: rtl/hc_cosim_top driven as benches/loop_pll.sp drives it through d_cosim.

The deck's timing: rst_n low until 1.02 ns, the reference's first rising edge at T_REF0 (here 6 ns, within
the loop bench's placements), run rising 1 ns after the reference's rising edge of the release cycle
(R = 4, the decks' release_cycle and +release's default). Plusargs as the deck gives them, with presets that
differ from hc_digital's reset codes (band 32, fine 64). Judged (design review of release 1, R8, and the
first closed-loop update's latency as hc_cosim_top's header states it):
- from +preset_ps on, band and the fine bank show the presets, and never the reset codes;
- they stay on the presets until the reference's falling edge R + 0.5, where the first closed-loop
  update uses the conversion sampled at the reference's rising edge R - 2 (retimed at R - 1): that
  conversion alone reads 5 LSB here, every other one the middle code;
- dith_o carries hc_digital's dither from its reset on (so the TDC sees what the logic subtracts).
"""

import cocotb
from cocotb.triggers import Timer

N_TDC = 40
T_REF0_PS = 6000
T_REF_PS = 8000
RELEASE = 4
BAND, FINE, INTEG = 40, 30, 30.5
ALPHA, RHO = 0.73, 0.0052
PLUSARGS = [f"+band={BAND}", f"+fine={FINE}", f"+integ={INTEG}", f"+alpha={ALPHA}", f"+rho={RHO}", "+pull=40",
            "+dith=1", "+preset_ps=1"]
E_LSB = 5                      # conversion R - 2 reads mid + 5


def thermometer(code):
    return (1 << code) - 1


def outputs(dut):
    fineb = (int(dut.fineb_3_o.value) << 96 | int(dut.fineb_2_o.value) << 64 | int(dut.fineb_1_o.value) << 32
             | int(dut.fineb_0_o.value))
    return int(dut.band_o.value), 127 - bin(fineb).count("1"), int(dut.dith_o.value)


@cocotb.test()
async def presets_and_first_update(dut):
    """R8: presets from +preset_ps, never the reset codes; first closed-loop update at R + 0.5 from conversion R - 2."""
    dut.ref_i.value = 0
    dut.rst_ni.value = 0
    dut.run_i.value = 0
    therm = thermometer(N_TDC // 2)
    dut.therm_hi_i.value = therm >> 32
    dut.therm_lo_i.value = therm & 0xFFFFFFFF
    await Timer(500, "ps")
    seen = [(0.5, outputs(dut))]
    await Timer(520, "ps")
    dut.rst_ni.value = 1
    t = 1020
    samples = {}
    for k in range(RELEASE + 4):
        # reference rising edge k: the TDC presents conversion k - 1
        await Timer(T_REF0_PS + k * T_REF_PS - t, "ps")
        t = T_REF0_PS + k * T_REF_PS
        dut.ref_i.value = 1
        code = N_TDC // 2 + (E_LSB if k - 1 == RELEASE - 2 else 0)
        therm = thermometer(code)
        dut.therm_hi_i.value = therm >> 32
        dut.therm_lo_i.value = therm & 0xFFFFFFFF
        await Timer(1000, "ps")
        t += 1000
        if k == RELEASE:
            dut.run_i.value = 1
        seen.append((t / 1000, outputs(dut)))
        # reference falling edge k + 0.5: hc_digital's clk_dig rises
        await Timer(3000, "ps")
        t += 3000
        dut.ref_i.value = 0
        await Timer(100, "ps")
        t += 100
        samples[k] = outputs(dut)
        seen.append((t / 1000, samples[k]))
    dut._log.info("outputs (ns, (band, fine, dith)): %s", seen)
    codes = [(b, f) for _, (b, f, _) in seen[1:]]
    assert (32, 64) not in codes, "the reset codes reached the outputs"
    assert all(samples[k][:2] == (BAND, FINE) for k in range(RELEASE)), "the codes moved before the release edge"
    gain = ALPHA + RHO
    low, high = int(INTEG + gain * E_LSB), int(INTEG + gain * (E_LSB + 0.75))
    first = samples[RELEASE][1]
    assert low <= first <= high, \
        f"fine code {first} after the falling edge R + 0.5: not the update from conversion R - 2 ({low}..{high})"
    assert samples[RELEASE + 1][1] <= FINE + 1, "the conversion after R - 2 was not back at the middle code"
    assert any(d for _, (_, _, d) in seen), "no dither reached dith_o"
