"""rtl bench, acquisition cases: hc_digital's cold start in its chip (tests/rtl/chip.py) at each corner.

The plant runs at each corner's figures from the last sign-off run (tests/cases/rtl_corners.json:
tuning, K_dco, TDC step; reference.Tuning's LC law). From reset the sequencer runs by itself: bias,
regulators, oscillator start, band search, FLL, safe-gain lock, calibration, track. Judged:
- lock_o within the specification's 20 us of reset (the plan's budget, 14.1 us, is printed beside it),
  and lol_o never raised on the way (the plan, Budgets: Lock time; finding B4);
- |f - f0| <= 4 MHz when the phase loop closes, the end of the FLL (B4);
- the band's locking fine code inside the bank, clear of the re-centring zone (8 codes from each end),
  and the nearest band's (the plan, Budgets: Tuning);
- alpha*g and rho*g after calibration within +-15 % of 0.055 and 3.9e-4, with g the plant's at the
  locking codes (the plan, Loop equations: +-15 % gives 1.25-1.76 MHz and <= 0.9 dB);
- the registers: STATUS (lock, cal_ok, no failure), CODES, ALPHA_USE, RHO_USE and GAIN_CAL as the logic
  holds them; no output bit unknown (X or Z) from reset on.
Then the acquisitions that cannot finish: calibration with g out of range or a TDC that never moves
(set gains kept, cal_fail), the divider in its illegal ring (O1: refused counts, retried), a divider
stuck there (band_fail, fault), an oscillator that never starts (osc_fail, fault, lol).
"""

import json
import os

import cocotb

import reference as ref
from chip import ADDR, Chip, ST, first_time, status_bits

CORNERS = ref.load_corners()
LOCK_LIMIT_US = 20.0          # the specification's lock_time
LOCK_BUDGET_US = 14.1         # the plan's
FLL_LIMIT_HZ = 4e6            # finding B4
GAIN_TOL = 0.15               # the plan: +-15 % of the targets
ALPHA_G, RHO_G = 0.055, 3.9e-4
NEAR_END = 8                  # hc_seq NearEndCodes
RUN_LIMIT_US = 22.0           # how long a cold start is run before it is judged
FIGURES = os.environ.get("RTL_FIGURES")   # benches/rtl_bench.py: a file the cold starts add their figures to


def record(figures):
    """One cold start's figures, a JSON line, for the bench to print (nothing when run outside the bench)."""
    if FIGURES:
        with open(FIGURES, "a") as out:
            out.write(json.dumps(figures) + "\n")


async def cold_start(dut, corner, seed, chip=None, until_us=RUN_LIMIT_US, stop_at_lock=True):
    chip = chip or Chip(dut, corner, seed=seed)
    await chip.reset()
    t_rst = chip.t
    while chip.t < t_rst + until_us * 1e6:
        await chip.cycles(8)
        if stop_at_lock and chip.lock_rise_ps is not None and chip.t > chip.lock_rise_ps + 70 * 8000:
            break
    return chip, t_rst


def phase_closes(chip):
    """The first reference edge after the FLL's end (the phase loop closes): its record."""
    t_close = first_time(chip.states, "safe_lock")
    return next((r for r in chip.log if r["t_ps"] >= t_close), None) if t_close is not None else None


async def check_cold_start(dut, name):
    corner = CORNERS[name]
    chip, t_rst = await cold_start(dut, corner, seed=f"cold-{name}")
    dut._log.info("%s: states %s", name, [(round(t / 1e6, 2), s) for t, s in chip.states])
    problems = []
    if chip.unknown:
        problems.append(f"an output bit was unknown at {len(chip.unknown)} edges, first at {chip.unknown[0]} ps")
    if chip.lock_rise_ps is None:
        problems.append(f"no lock within {RUN_LIMIT_US} us")
        raise AssertionError(f"{name}: " + "; ".join(problems))
    lock_us = (chip.lock_rise_ps - t_rst) / 1e6
    lol_seen = any(r["lol"] for r in chip.log)
    close = phase_closes(chip)
    df_hz = close["f_hz"] - ref.F0_HZ if close else None
    band, fine_lock = close["band"], chip.tuning.fine_lock(close["band"])
    nearest = chip.tuning.nearest_band()
    g_true = ref.g_at(corner, chip.tuning, band, fine_lock)
    regs = {key: await chip.read(ADDR[key]) for key in ("status", "codes", "alpha_use", "rho_use", "gain_cal")}
    bits = status_bits(regs["status"])
    alpha_g = regs["alpha_use"] / 256 * g_true
    rho_g = regs["rho_use"] / 65536 * g_true
    g_meas = (regs["gain_cal"] - (1 << 16) if regs["gain_cal"] & 0x8000 else regs["gain_cal"]) / 4096
    after = [r["phi_ps"] for r in chip.log if r["t_ps"] > chip.lock_rise_ps][:64]
    dut._log.info("%s: lock %.2f us (limit %.0f, plan %.1f); |f - f0| at the loop's close %.2f MHz; band %d "
                  "(nearest %d), locking fine code %.1f; g %.4f measured %.4f; alpha*g %.4f rho*g %.2e; "
                  "largest |phi| over 64 cycles after lock %.1f ps", name, lock_us, LOCK_LIMIT_US, LOCK_BUDGET_US,
                  abs(df_hz) / 1e6, band, nearest, fine_lock, g_true, g_meas, alpha_g, rho_g,
                  max(abs(p) for p in after))
    record({"corner": name, "lock_us": lock_us, "fll_residual_mhz": abs(df_hz) / 1e6,
            "alpha_g_error_pct": 100 * abs(alpha_g / ALPHA_G - 1), "rho_g_error_pct": 100 * abs(rho_g / RHO_G - 1)})
    if lock_us > LOCK_LIMIT_US:
        problems.append(f"lock after {lock_us:.2f} us")
    if lol_seen:
        problems.append("lol raised during the cold start")
    if abs(df_hz) > FLL_LIMIT_HZ:
        problems.append(f"|f - f0| = {abs(df_hz) / 1e6:.2f} MHz when the phase loop closed")
    if not NEAR_END < fine_lock < 127 - NEAR_END:
        problems.append(f"band {band}: locking fine code {fine_lock:.1f} not clear of the bank's ends")
    if abs(band - nearest) > 1 or abs(fine_lock - 64) > abs(chip.tuning.fine_lock(nearest) - 64) + 22:
        problems.append(f"band {band} is not the nearest ({nearest})")
    if abs(alpha_g / ALPHA_G - 1) > GAIN_TOL or abs(rho_g / RHO_G - 1) > GAIN_TOL:
        problems.append(f"alpha*g = {alpha_g:.4f}, rho*g = {rho_g:.2e} after calibration")
    if not (bits["lock"] and bits["cal_ok"]) or any(bits[k] for k in ("lol", "osc_dead", "osc_fail", "band_fail",
                                                                      "fll_fail", "safe_fail", "cal_fail")):
        problems.append(f"STATUS {regs['status']:#06x}: {bits}")
    # the status is a snapshot a few cycles old, and the fine code moves by a code or two with the dither
    if (regs["codes"] & 0x3F) != chip.band or abs((regs["codes"] >> 8) - chip.fine) > 3:
        problems.append(f"CODES {regs['codes']:#06x} is not fine {chip.fine} (+-3), band {chip.band}")
    if max(abs(p) for p in after) > 4 * corner.delta_ps:
        problems.append("phase not within 4 LSB after lock")
    assert not problems, f"{name}: " + "; ".join(problems)
    return lock_us


@cocotb.test()
async def cold_start_tt_027C_1v80(dut):
    """Cold start at tt: lock within 20 us, |df| <= 4 MHz at the loop's close, calibrated gains within 15 %."""
    await check_cold_start(dut, "tt_027C_1v80")


@cocotb.test()
async def cold_start_ss_125C_1v71(dut):
    """Cold start at ss, 125 C (g 0.056, the smallest): as at tt."""
    await check_cold_start(dut, "ss_125C_1v71")


@cocotb.test()
async def cold_start_ss_n40C_1v71(dut):
    """Cold start at ss, -40 C: as at tt."""
    await check_cold_start(dut, "ss_n40C_1v71")


@cocotb.test()
async def cold_start_ff_n40C_1v89(dut):
    """Cold start at ff, -40 C (g 0.087, the largest; TDC span 305 ps, the smallest): as at tt."""
    await check_cold_start(dut, "ff_n40C_1v89")


async def failed_calibration(dut, corner, seed, freeze_tdc=False):
    chip = Chip(dut, corner, seed=seed)
    if freeze_tdc:
        chip.therm_frozen = corner.n_tdc // 2        # the TDC reads its middle code whatever the phase
    chip, _ = await cold_start(dut, corner, seed, chip=chip, until_us=16, stop_at_lock=False)
    regs = {key: await chip.read(ADDR[key]) for key in ("status", "alpha_use", "rho_use", "gain_cal")}
    bits = status_bits(regs["status"])
    dut._log.info("%s: states %s; STATUS %s; ALPHA_USE %d RHO_USE %d GAIN_CAL %d", seed,
                  [(round(t / 1e6, 2), s) for t, s in chip.states], bits, regs["alpha_use"], regs["rho_use"],
                  regs["gain_cal"])
    assert first_time(chip.states, "cal") is not None, "calibration never ran"
    assert bits["cal_fail"] and not bits["cal_ok"], f"calibration did not report its failure: {bits}"
    assert (regs["alpha_use"], regs["rho_use"]) == (ref.alpha_q4_8(0.73), ref.rho_q0_16(0.0052)), \
        "the set (safe) gains were not kept"
    assert first_time(chip.states, "track") is not None, "the loop did not go on to track at the set gains"
    if freeze_tdc:
        assert chip.lock_rise_ps is None, "a TDC stuck at one code read as locked"


@cocotb.test()
async def cal_g_too_low(dut):
    """g = 0.023 (TDC step 30 ps): below the calibration's 0.025; set gains kept, cal_fail."""
    c = CORNERS["tt_027C_1v80"]
    corner = ref.Corner("g_low", c.f_low_hz, c.f_high_hz, c.k_dco_hz, 30.0, 30.0 * c.n_tdc, c.n_tdc)
    await failed_calibration(dut, corner, "cal-g-low")


@cocotb.test()
async def cal_g_too_high(dut):
    """g = 0.25 (TDC step 2.8 ps): above the calibration's 0.2; set gains kept, cal_fail."""
    c = CORNERS["tt_027C_1v80"]
    corner = ref.Corner("g_high", c.f_low_hz, c.f_high_hz, c.k_dco_hz, 2.8, 2.8 * c.n_tdc, c.n_tdc)
    await failed_calibration(dut, corner, "cal-g-high")


@cocotb.test()
async def cal_tdc_never_moves(dut):
    """A TDC stuck at its middle code: the calibration reads no slope; set gains kept, cal_fail."""
    await failed_calibration(dut, CORNERS["tt_027C_1v80"], "cal-tdc-still", freeze_tdc=True)


@cocotb.test()
async def illegal_jstate_refused(dut):
    """O1: the divider in its illegal ring through the first band-search step: counts refused and retried."""
    corner = CORNERS["tt_027C_1v80"]
    chip = Chip(dut, corner, seed="illegal")
    await chip.reset()
    while first_time(chip.states, "band") is None:
        await chip.cycles(1)
    t_band = first_time(chip.states, "band")
    chip.illegal_until = t_band + 700_000                   # 0.7 us: the first step and its first retry
    retries = 0
    while first_time(chip.states, "fll") is None and chip.t < t_band + 8e6:
        await chip.cycles(1)
        retries = max(retries, int(dut.u_band_search.retry_q.value))
    band = int(dut.u_band_search.band_o.value)
    dut._log.info("band search with 0.7 us of illegal codes: retries %d, band %d (the clean search's band is 35 or 36)",
                  retries, band)
    assert retries >= 1, "no step was refused: the illegal codes were counted"
    assert first_time(chip.states, "fll") is not None, "the band search did not finish"
    assert chip.tuning.fine_lock(band) > 0 and chip.tuning.fine_lock(band) < 127, f"band {band} cannot reach f0"


@cocotb.test()
async def divider_stuck_illegal(dut):
    """O1: jstate never legal: the band search fails (band_fail), the sequencer leaves a defined fault state."""
    corner = CORNERS["tt_027C_1v80"]
    chip = Chip(dut, corner, seed="stuck")
    chip.illegal_until = 10**12
    await chip.reset()
    await chip.run_ns(8000)
    bits = status_bits(await chip.read(ADDR["status"]))
    assert chip.states[-1][1] == ST["fault"], f"not in fault: {chip.states}"
    assert bits["band_fail"] and bits["lol"] and not bits["lock"], f"STATUS {bits}"
    assert int(dut.lol_o.value) == 1 and int(dut.lock_o.value) == 0


@cocotb.test()
async def oscillator_never_starts(dut):
    """Case 1 at start-up: no /32 edge at the end of the oscillator's step: osc_fail, fault, lol, no lock."""
    corner = CORNERS["tt_027C_1v80"]
    chip = Chip(dut, corner, seed="no-osc", osc_start_ns=None)
    await chip.reset()
    await chip.run_ns(6000)
    bits = status_bits(await chip.read(ADDR["status"]))
    assert chip.states[-1][1] == ST["fault"], f"not in fault: {chip.states}"
    assert first_time(chip.states, "band") is None, "band search ran on a stopped oscillator (its counts read f0)"
    assert bits["osc_fail"] and bits["lol"] and not bits["lock"], f"STATUS {bits}"
    assert int(dut.lol_o.value) == 1 and int(dut.lock_o.value) == 0
