"""rtl bench, mode cases: hc_digital locked in its chip (tests/rtl/chip.py, tt figures), then disturbed.

- hold and resume (finding L3): hold freezes band, fine code and integrator and ignores the TDC while
  the oscillator drifts; track runs the FLL preset, then the phase loop, lol masked for the slew;
- the reference stopped, glitched, far off and restored (L4): lol and no lock at once (even with
  clk_dig stopped), hold forced, lol until 64 good reference cycles, then the FLL and relock; a single
  glitch is left to the loop (no hold, lock kept);
- the oscillator stopped (second review, case 1): lol, no lock, osc_dead, a defined fault state;
- loss of lock by the frequency count (a blind TDC, the oscillator 4 MHz off) and by a long end stop
  (a 40 MHz step), each followed by the FLL and relock;
- re-centring (the plan, Budgets: Tuning): a frequency ramp walks the fine code to an end; the band
  moves and the loop stays locked;
- bad register writes: an undefined mode, a mode written during acquisition, a CTRL write in flight,
  a read-only address; what rtl/hc_regs.sv states each leaves;
- reset: no output bit unknown (X or Z) from reset on, the read port included;
- the clock gates (rtl/hc_clock_gate.sv): band search, FLL and gain calibration take no clock in track,
  and each takes clk_dig at every edge of its step from the step's first (a loss of lock in track wakes
  the FLL; an acquire command in track wakes all three in turn).
"""

import cocotb
from cocotb.triggers import RisingEdge
from cocotb.utils import get_sim_time

import reference as ref
from chip import ADDR, READ_DELAY_PS, T_REF_PS, Chip, ST, ctrl, first_time, status_bits

TT = ref.load_corners()["tt_027C_1v80"]
GOOD_CYCLES = 64            # the plan: good reference cycles before the hold the monitor forced ends
WINDOW_CYCLES = 16          # hc_ref_mon: it counts 80 good /32 cycles from the end of the last bad window,
                            # which may end up to a window before or after the restore
SLEW_CYCLES = 375           # hc_seq: loss of lock masked after each entry to track
RELOCK_US = 7.0             # FLL 2.1 us + the safe-gain budget 3.0 us + lock detect 0.6 us, rounded up


async def locked(dut, seed, cycles_after=400):
    """A cold start at tt, run on past lock until the slew mask after entering track has ended."""
    chip = Chip(dut, TT, seed=seed)
    await chip.reset()
    while chip.lock_rise_ps is None and chip.t < 22e6:
        await chip.cycles(8)
    assert chip.lock_rise_ps is not None, "no lock in the cold start"
    await chip.cycles(cycles_after)
    return chip


def after_falling(chip):
    """A time 1 ns after the reference's next falling edge (the reference low)."""
    te = chip.next_ref_edge(chip.last_ref_ps)
    while te[1] != 0:
        te = chip.next_ref_edge(te[0])
    return te[0] + 1000


SNAPSHOT_CYCLES = 30        # the status registers lag the logic by a few cycles of each clock


async def wait_for(chip, condition, limit_ns, step_cycles=1):
    t_end = chip.t + limit_ns * 1000
    while chip.t < t_end:
        if condition():
            return chip.t
        await chip.run_until(chip.t + step_cycles * T_REF_PS)
    return chip.t if condition() else None


def lol(chip):
    return int(chip.dut.lol_o.value) == 1


def lock(chip):
    return int(chip.dut.lock_o.value) == 1


@cocotb.test()
async def hold_and_resume(dut):
    """L3: hold 16 us while the oscillator drifts 1.5 MHz; track: FLL, phase loop, relock, lol never raised."""
    chip = await locked(dut, "hold")
    await chip.write(ADDR["ctrl"], ctrl("hold"))
    await chip.cycles(8)
    assert chip.states[-1][1] == ST["hold"], f"not in hold: {chip.states[-3:]}"
    integ_int = int(dut.u_filter.integ_q7_18_o.value) >> 18
    held = (chip.band, chip.fine)
    assert held == (chip.band, integ_int), f"hold's fine code {chip.fine} is not the integrator's integer part {integ_int}"
    t_drift = chip.t
    chip.drift_hz = lambda t: 1.5e6 if t >= t_drift else 0.0
    moved, lol_seen, lock_seen = False, False, False
    for _ in range(2000):
        await chip.cycles(1)
        moved |= (chip.band, chip.fine) != held or (int(dut.u_filter.integ_q7_18_o.value) >> 18) != integ_int
        lol_seen |= lol(chip)
        lock_seen |= lock(chip)
    assert not moved, "band, fine code or the integrator's integer part moved during hold"
    assert not lol_seen and not lock_seen, "lol or lock raised during hold"
    assert (await chip.read(ADDR["state"]) >> 4) & 3 == 2, "STATE does not show mode hold"
    t_resume = chip.t
    await chip.write(ADDR["ctrl"], ctrl("track"))
    t_lock = await wait_for(chip, lambda: lock(chip), RELOCK_US * 1000)
    lol_seen = any(r["lol"] for r in chip.log if r["t_ps"] >= t_resume)
    dut._log.info("hold: codes %s held 2000 cycles; resume: FLL at %s, relock %.2f us after the track command",
                  held, first_time(chip.states, "fll", t_resume), (t_lock - t_resume) / 1e6 if t_lock else -1)
    assert first_time(chip.states, "fll", t_resume) is not None, "leaving hold did not run the FLL preset"
    assert t_lock is not None, f"no relock within {RELOCK_US} us of leaving hold"
    assert not lol_seen, "lol raised during the budgeted slew after hold"


async def reference_case(dut, seed, disturb, label):
    """Lock, disturb the reference, restore it; the L4 checks."""
    chip = await locked(dut, seed)
    t_bad = after_falling(chip)
    t_restore = disturb(chip, t_bad)
    # while the reference is bad: lol and no lock within a few /32 cycles
    await chip.run_until(t_bad + 200_000)
    lol_early, lock_early = lol(chip), lock(chip)
    await chip.run_until(t_restore)
    held = (chip.band, chip.fine)
    # restored: hold forced, lol until 64 good reference cycles
    t_clear = await wait_for(chip, lambda: not lol(chip), 3000)
    in_hold = first_time(chip.states, "hold", t_bad) is not None
    codes_in_hold = {(r["band"], r["fine"]) for r in chip.log if t_restore + 100_000 <= r["t_ps"] <= (t_clear or chip.t) - 8000}
    t_lock = await wait_for(chip, lambda: lock(chip), RELOCK_US * 1000)
    good_ns = (t_clear - t_restore) / 1000 if t_clear else None
    dut._log.info("%s: 200 ns after it went bad lol=%d lock=%d; hold forced %s; codes in hold %s (before %s); lol fell "
                  "%s ns after the restore (64 good cycles: %d ns); relock %s us after the restore", label,
                  lol_early, lock_early, in_hold, sorted(codes_in_hold), held, good_ns, GOOD_CYCLES * 8,
                  round((t_lock - t_restore) / 1e6, 2) if t_lock else None)
    assert lol_early and not lock_early, "lol not raised or lock not dropped while the reference was bad"
    assert in_hold, "no forced hold"
    assert len(codes_in_hold) <= 1, f"codes moved during the forced hold: {codes_in_hold}"
    assert good_ns is not None and GOOD_CYCLES * 8 <= good_ns <= (GOOD_CYCLES + 2 * WINDOW_CYCLES + 8) * 8, \
        f"lol fell {good_ns} ns after the restore, not after 64 to 104 good cycles"
    assert first_time(chip.states, "fll", t_restore) is not None, "the FLL did not run after the forced hold"
    assert t_lock is not None, f"no relock within {RELOCK_US} us of the restore"


@cocotb.test()
async def reference_stopped(dut):
    """L4: the reference stops for 3 us (clk_dig stops): lol, no lock; restored: hold, 64 good cycles, relock."""
    def disturb(chip, t_bad):
        chip.stop_reference(t_bad, t_bad + 3_000_000)
        return t_bad + 3_000_000
    await reference_case(dut, "ref-stopped", disturb, "stopped 3 us")


@cocotb.test()
async def reference_glitched(dut):
    """L4: a burst of 12 glitches (1 ns pulses in the low half-cycle): hold, lol, recovery."""
    def disturb(chip, t_bad):
        for k in range(12):
            chip.glitch(t_bad + k * T_REF_PS + 500, 1000)
        return t_bad + 12 * T_REF_PS
    await reference_case(dut, "ref-glitched", disturb, "12 glitches")


@cocotb.test()
async def reference_single_glitch(dut):
    """L4: one glitch while locked is within the monitor's tolerance (a lone extra edge reads as a phase slip,
    which is the lock detector's): no forced hold; the loop takes the wrong conversion and keeps lock."""
    chip = await locked(dut, "ref-one-glitch")
    t_bad = after_falling(chip)
    chip.glitch(t_bad + 500, 1000)
    await chip.run_until(t_bad + 200 * T_REF_PS)
    phis = [abs(r["phi_ps"]) for r in chip.log if r["t_ps"] > t_bad + 20 * T_REF_PS]
    lol_seen = any(r["lol"] for r in chip.log if r["t_ps"] > t_bad)
    dut._log.info("one glitch: forced hold %s, lol %s, lock at the end %d, largest |phi| from 20 cycles after %.1f ps",
                  first_time(chip.states, "hold", t_bad) is not None, lol_seen, lock(chip), max(phis))
    assert first_time(chip.states, "hold", t_bad) is None, "a single glitch forced hold"
    assert not lol_seen and lock(chip), "a single glitch raised lol or dropped lock"


@cocotb.test()
async def reference_far_off(dut):
    """L4: the reference at 100 MHz (20 % low) for 3 us, then 125 MHz again."""
    def disturb(chip, t_bad):
        chip.reference_period(t_bad, 10_000)
        chip.reference_period(t_bad + 3_000_000, T_REF_PS)
        return t_bad + 3_000_000
    await reference_case(dut, "ref-far", disturb, "100 MHz for 3 us")


@cocotb.test()
async def oscillator_stopped(dut):
    """Case 1: the oscillator stops while locked: lol and no lock within 10 cycles, osc_dead, fault, codes held."""
    chip = await locked(dut, "osc-stop")
    t_stop = chip.t
    chip.stop_oscillator()
    t_lol = await wait_for(chip, lambda: lol(chip) and not lock(chip), 200)
    await chip.cycles(100)
    bits = status_bits(await chip.read(ADDR["status"]))
    codes = {(r["band"], r["fine"]) for r in chip.log if r["t_ps"] > t_stop + 16 * T_REF_PS}
    dut._log.info("oscillator stopped: lol %s ns later; STATUS %s; state %s; codes after %s",
                  (t_lol - t_stop) / 1000 if t_lol else None, bits, chip.states[-1], codes)
    # the /32 flop's synchroniser (2 cycles), 4 cycles unchanged, the sequencer's and lol's registers
    assert t_lol is not None and t_lol - t_stop <= 10 * T_REF_PS, "lol not raised within 10 cycles"
    assert bits["osc_dead"] and bits["lol"] and not bits["lock"], f"STATUS {bits}"
    assert chip.states[-1][1] == ST["fault"], "not in the fault state"
    assert len(codes) == 1, f"codes not held: {codes}"


@cocotb.test()
async def loss_by_frequency_count(dut):
    """A blind TDC (stuck at its middle code) and the oscillator 4 MHz off: only the jstate count sees it; lol."""
    chip = await locked(dut, "loss-freq")
    chip.therm_frozen = TT.n_tdc // 2
    t0 = chip.t
    chip.drift_hz = lambda t: 4e6 if t >= t0 else 0.0
    t_lol = await wait_for(chip, lambda: lol(chip), 1100 * 8)
    ends = sum(1 for r in chip.log if r["t_ps"] > t0 and r["code"] in (0, TT.n_tdc))
    dut._log.info("frequency 4 MHz off, TDC blind: lol %s us later; end-stop conversions %d",
                  (t_lol - t0) / 1e6 if t_lol else None, ends)
    assert t_lol is not None, "the 512-cycle jstate count did not raise lol within two windows"
    assert ends == 0, "the TDC reached an end stop: the case does not isolate the frequency count"
    assert first_time(chip.states, "fll", t0) is not None, "loss of lock did not run the FLL"
    assert first_time(chip.states, "hold", t0) is None, "the loop's own slips were taken for a bad reference"


@cocotb.test()
async def loss_by_end_stop(dut):
    """A 25 MHz step, beyond the end-stop pull (13.8 MHz) and alpha at the end stop (5 MHz), slipping one /32
    period every 160 cycles: the TDC at an end stop for more than 128 cycles; lol, FLL, relock, lol falls.
    (A 40 MHz step slips a period every 100 cycles and is pulled in without loss of lock.)"""
    chip = await locked(dut, "loss-end")
    t0 = chip.t
    chip.drift_hz = lambda t: 25e6 if t >= t0 else 0.0
    t_lol = await wait_for(chip, lambda: lol(chip), 300 * 8)
    t_relock = await wait_for(chip, lambda: lock(chip) and not lol(chip), RELOCK_US * 1000)
    dut._log.info("25 MHz step: lol %s ns later; relocked, lol down, %s us after the step",
                  (t_lol - t0) / 1000 if t_lol else None, round((t_relock - t0) / 1e6, 2) if t_relock else None)
    assert t_lol is not None, "no loss of lock"
    assert t_relock is not None, "no relock (or lol stayed up)"


@cocotb.test()
async def recentre_on_ramp(dut):
    """Tuning: a -0.5 MHz/us ramp for 60 us walks the fine code up to its end; the band moves, lock holds."""
    chip = await locked(dut, "recentre")
    band0 = chip.band
    t0 = chip.t
    chip.drift_hz = lambda t: -0.5e6 * max(t - t0, 0) / 1e6
    lol_seen, lock_lost, worst_fine = False, False, (127, 0)
    for _ in range(60_000 // 8 // 8):
        await chip.cycles(8)
        lol_seen |= lol(chip)
        lock_lost |= not lock(chip)
        worst_fine = (min(worst_fine[0], chip.fine), max(worst_fine[1], chip.fine))
    bits = status_bits(await chip.read(ADDR["status"]))
    dut._log.info("ramp of -30 MHz: band %d -> %d, fine code range %s, lol %s, lock lost %s, range_end %d",
                  band0, chip.band, worst_fine, lol_seen, lock_lost, bits["range_end"])
    assert chip.band > band0, "the band did not move up with the ramp"
    assert not lol_seen and not lock_lost, "lock lost while re-centring"
    assert 8 < chip.fine < 119, f"fine code {chip.fine} left near an end"


@cocotb.test()
async def bad_register_writes(dut):
    """Undefined mode, a mode written during acquisition, a CTRL write in flight, a read-only address."""
    chip = Chip(dut, TT, seed="regs")
    await chip.reset()
    while first_time(chip.states, "band") is None:
        await chip.cycles(4)
    # a mode write during acquisition: refused, acquisition carries on
    await chip.write(ADDR["ctrl"], ctrl("hold"))
    await chip.cycles(SNAPSHOT_CYCLES)
    bits = status_bits(await chip.read(ADDR["status"]))
    assert bits["cmd_refused"] and not bits["bad_mode"], f"hold during band search not refused: {bits}"
    while chip.lock_rise_ps is None and chip.t < 22e6:
        await chip.cycles(8)
    assert chip.lock_rise_ps is not None, "the acquisition did not go on to lock after the refused write"
    assert first_time(chip.states, "hold") is None, "the refused hold was applied"
    await chip.cycles(20)
    # an undefined mode in track: refused, nothing changes
    state0 = chip.states[-1]
    await chip.write(ADDR["ctrl"], ctrl("undefined"))
    await chip.cycles(SNAPSHOT_CYCLES)
    bits = status_bits(await chip.read(ADDR["status"]))
    assert bits["bad_mode"] and not bits["cmd_refused"], f"mode 3 not flagged: {bits}"
    assert chip.states[-1] == state0 and lock(chip), "mode 3 changed the state or dropped lock"
    # an accepted command clears both
    await chip.write(ADDR["ctrl"], ctrl("track"))
    await chip.cycles(SNAPSHOT_CYCLES)
    bits = status_bits(await chip.read(ADDR["status"]))
    assert not bits["bad_mode"] and not bits["cmd_refused"], f"flags not cleared by an accepted command: {bits}"
    # two CTRL writes 20 ns apart: the second comes while the first is in flight and is dropped
    chip.host_write(ADDR["ctrl"], ctrl("track"))
    chip.host_write(ADDR["ctrl"], ctrl("hold"))
    await chip.cycles(SNAPSHOT_CYCLES)
    bits = status_bits(await chip.read(ADDR["status"]))
    ctrl_now = await chip.read(ADDR["ctrl"])
    assert bits["ctrl_dropped"], f"a CTRL write in flight was not dropped: {bits}"
    assert ctrl_now == ctrl("track") and chip.states[-1][1] == ST["track"], "the dropped hold took effect"
    # a read-only address: nothing changes
    codes = await chip.read(ADDR["codes"])
    await chip.write(ADDR["codes"], 0)
    await chip.write(ADDR["status"], 0xFFFF)
    await chip.cycles(4)
    assert abs((await chip.read(ADDR["codes"]) >> 8) - (codes >> 8)) <= 3, "a write to CODES changed the codes"
    # read-back of the read-write registers
    for name, value in (("alpha", 200), ("rho", 300), ("pull", 33), ("fll_gain", 170), ("band_step", 40)):
        await chip.write(ADDR[name], value)
        got = await chip.read(ADDR[name])
        assert got == value, f"{name}: read {got}, wrote {value}"


@cocotb.test()
async def reset_no_unknown(dut):
    """From reset on, no output bit (read port at every address included) is X or Z, for 4 us."""
    chip = Chip(dut, TT, seed="reset")
    await chip.reset(hold_ps=100)
    unknown = []
    for k in range(4000 // 20):
        addr = k % 16
        await chip.read(addr)
        if not chip.outputs_known():
            unknown.append((chip.t, addr))
    unknown += [(t, None) for t in chip.unknown]
    assert not unknown, f"unknown output bits at {unknown[:5]}"


GATED = {"band": "u_band_search", "fll": "u_fll", "cal": "u_gain_cal"}   # the blocks behind a gate, by their step
SLEEP_CYCLES = 300          # a stretch of track, past the slew mask, in which no acquisition block may take a clock


async def record_edges(signal, times, t0_ps):
    """Add the time (ps, from t0_ps: the chip's own time, which starts with the case) of every rising edge of a
    gated clock."""
    while True:
        await RisingEdge(signal)
        times.add(round(get_sim_time("ps") - t0_ps))


def step_edges(chip, state, after_ps):
    """The clk_dig edges (ps) of the sequencer's first run of state after after_ps: from the edge that entered
    it to the last edge before it left (the states are read READ_DELAY_PS after each edge)."""
    t_in = first_time(chip.states, state, after_ps)
    assert t_in is not None, f"the sequencer never entered {state} after {after_ps} ps"
    t_out = next(t for t, s in chip.states if t > t_in and s != ST[state])
    return list(range(t_in - READ_DELAY_PS, t_out - READ_DELAY_PS, T_REF_PS))


def asleep(edges, t_from, t_to):
    """The gated clocks' edges within [t_from, t_to): {step: count}."""
    return {step: sum(t_from <= t < t_to for t in times) for step, times in edges.items()}


@cocotb.test()
async def gated_blocks_wake(dut):
    """Clock gates: band search, FLL and calibration sleep in track; a loss of lock wakes the FLL at its step's
    first edge; an acquire command in track wakes band search, FLL and calibration in turn; each takes every
    edge of its step, and the loop relocks."""
    edges = {step: set() for step in GATED}
    t0_ps = get_sim_time("ps")            # the chip below counts its time from here
    for step, block in GATED.items():
        cocotb.start_soon(record_edges(getattr(dut, block).clk_gated, edges[step], t0_ps))
    chip = await locked(dut, "wake")
    problems = []

    async def sleeping(label):
        t0 = chip.t
        await chip.cycles(SLEEP_CYCLES)
        count = asleep(edges, t0, chip.t)
        dut._log.info("%s: gated clocks' edges over %d cycles of track %s", label, SLEEP_CYCLES, count)
        if any(count.values()) or chip.states[-1][1] != ST["track"]:
            problems.append(f"{label}: in track {chip.states[-1][1] == ST['track']}, edges {count}")

    def awake(step, after_ps, label):
        want = step_edges(chip, step, after_ps)
        missed = [t for t in want if t not in edges[step]]
        dut._log.info("%s: %s step of %d edges from %.3f us, %d without the block's clock", label, step, len(want),
                      want[0] / 1e6, len(missed))
        if missed:
            problems.append(f"{label}: {step} took no clock at {len(missed)} of its step's {len(want)} edges, "
                            f"first at {missed[0]} ps (the step began at {want[0]} ps)")

    await sleeping("locked")
    # a loss of lock in track (a 25 MHz step, as loss_by_end_stop): the FLL wakes with its step
    t_step = chip.t
    chip.drift_hz = lambda t: 25e6 if t >= t_step else 0.0
    if await wait_for(chip, lambda: lol(chip), 300 * 8) is None:
        raise AssertionError("no loss of lock after the 25 MHz step")
    if await wait_for(chip, lambda: lock(chip) and not lol(chip), RELOCK_US * 1000) is None:
        raise AssertionError("no relock after the loss of lock")
    awake("fll", t_step, "loss of lock")
    await chip.cycles(SLEW_CYCLES)
    await sleeping("relocked")
    # an acquire command in track: band search, FLL and calibration wake in turn
    t_cmd = chip.t
    await chip.write(ADDR["ctrl"], ctrl("acquire"))
    if await wait_for(chip, lambda: chip.states[-1][1] == ST["band"], 4 * 1000) is None:
        raise AssertionError("the acquire command did not lead to band search")
    if await wait_for(chip, lambda: lock(chip), 20 * 1000) is None:
        raise AssertionError("no lock after the acquire command")
    for step in ("band", "fll", "cal"):
        awake(step, t_cmd, "acquire")
    await chip.cycles(SLEW_CYCLES)
    await sleeping("locked again")
    assert not problems, "; ".join(problems)
