"""The chip around hc_digital for the rtl bench: reference, oscillator, dividers, TDC and host, edge by edge.

The plant of the plan's loop equations, with the timing the chip has:
- the reference rises at T_k = t0 + 8 ns k (or as a test schedules it: stopped, off frequency, glitched);
  clk_dig = not ref, so the logic's registers take their values at the reference's falling edges;
- the oscillator's phase theta (periods of the 4 GHz tank) runs at f(band, fine) (reference.Tuning, the
  LC law at the corner's figures); the codes the logic shows change f right after each clk_dig rising
  edge, so over a reference cycle the oscillator runs half on each of two codes, as in the chip;
- hc_div8 (behind the two /2): its Johnson state is floor(theta / 4) mod 8 in the legal ring, and its q
  (Q3, the /32 clock) rises at theta = 16 (mod 32) and falls at theta = 0 (mod 32); jstate_i is set just
  before each clk_dig edge to the state at that instant, either neighbour of a change within
  MetastablePs of it (the Johnson code: one bit changes, so a sample is the old or the new state);
- the TDC: STOP is the q rising edge nearest START (within half a reference period), START the
  reference's rising edge delayed by dith/4 of a step; phi = t_STOP - t_START; code =
  clamp(ceil((phi - dith D/4)/D + mid - 0.5), 0, N); a conversion is presented on therm_i at the next
  reference rising edge (the retime); no STOP (a stopped oscillator) reads N;
- the oscillator starts OscStartNs after ldo_en rises (or never, or stops when a test says so);
- the host port on its own clock (HostPeriodPs), writes and reads queued by the test.
Every event is applied at its time in order; the loop's equations are those of reference.Plant, with
the wrapping of phi into the reference period and the end stops of the TDC.
"""

import heapq
import math
import random

from cocotb.triggers import Timer

import reference as ref

T_REF_PS = 8000
HALF_PS = 4000
HOST_PERIOD_PS = 20000          # a 50 MHz host clock, asynchronous to the reference
HOST_PHASE_PS = 3300
OSC_START_NS = 2000             # the oscillator runs 2.0 us after ldo_en rises (start-up and regulators)
METASTABLE_PS = 15              # a jstate sample this close to a change reads either state
JSTATE_SETUP_PS = 10            # jstate_i is set this long before the clk_dig edge that samples it
READ_DELAY_PS = 20              # the codes are read this long after the clk_dig edge
JOHNSON = [0b0000, 0b0001, 0b0011, 0b0111, 0b1111, 0b1110, 0b1100, 0b1000]
ILLEGAL = [0b0010, 0b0101, 0b1011, 0b0110, 0b1101, 0b1010, 0b0100, 0b1001]   # hc_div8's illegal ring


class Chip:
    """hc_digital in its chip, at a corner's parameters."""

    def __init__(self, dut, corner, seed="chip", t0_ps=2000, theta0=None, osc_start_ns=OSC_START_NS,
                 tuning=None, host_period_ps=HOST_PERIOD_PS):
        self.dut = dut
        self.corner = corner
        self.tuning = tuning or ref.Tuning(corner)
        self.rng = ref.seeded(seed)
        self.n_tdc = corner.n_tdc
        self.delta_ps = corner.delta_ps
        self.t = 0                                   # ps, now
        self.theta = self.rng.uniform(0, 32) if theta0 is None else theta0
        self.f_hz = 0.0                              # the oscillator's frequency now (0: not running)
        self.osc_on_at = None                        # ps at which the oscillator starts
        self.osc_start_ns = osc_start_ns
        self.osc_stopped = False                     # a test stops the oscillator
        self.drift_hz = lambda t_ps: 0.0             # a frequency drift (temperature) on top of the tuning
        if osc_start_ns == 0:
            self.osc_on_at = 0                       # running from the start (direct-start cases)
        self.band, self.fine = 32, 64
        self.illegal_until = -1                      # jstate shows the illegal ring until this time (ps)
        self.therm_frozen = None                     # a TDC that never moves: this code always
        # the reference: normal edges from t0 with period T_REF_PS; tests add gaps, period changes, glitches
        self.ref_t0 = t0_ps
        self.ref_segments = [(0, T_REF_PS)]          # (from ps, period ps or None = stopped low)
        self.glitches = []                           # (rise ps, width ps)
        self.ref_level = 0
        self.last_ref_ps = -1                        # the last reference edge applied
        self.jstate_set = False                      # jstate_i set for the coming clk_dig edge
        self.q_level = 0
        self.next_ref = None
        # recorded each reference rising edge
        self.log = []                                # dicts: t_ps, phi_ps, code, dith, band, fine, f_hz, lock, lol
        self.pending_therm = ref.thermometer(self.n_tdc // 2, self.n_tdc)
        self.host_ops = []                           # queued host operations
        self.host_results = {}
        self.host_period_ps = host_period_ps
        self.host_next = HOST_PHASE_PS % host_period_ps
        self.host_level = 0
        self.host_driving = None
        self.rst_done = False
        self.host_edges_after_rst = 0
        self.ldo_en_seen = False
        self.lock_rise_ps = None
        self.dith_now = 0
        self.f_hz = self.f_of_codes()                # running from the start when osc_start_ns is 0
        self.unknown = []                            # times at which an output bit was X or Z
        self.states = []                             # (t ps, sequencer state) at each change
        self.e_next = []                             # (t ps, e_q8_2 the code register takes at the next edge)
        self.before_rise = None                      # a test's hook, called before each reference rising edge

    # ---------------------------------------------------------------- the oscillator
    def f_of_codes(self):
        if self.osc_stopped or self.osc_on_at is None or self.t < self.osc_on_at:
            return 0.0
        return self.tuning.f_hz(self.band, self.fine) + self.drift_hz(self.t)

    def advance(self, t_ps):
        """Move the oscillator's phase to t_ps at the present frequency."""
        self.theta += self.f_hz * (t_ps - self.t) * 1e-12
        self.t = t_ps

    def next_q_edge(self):
        """(time ps, level) of the next /32 clock edge at the present frequency, or None."""
        if self.f_hz <= 0:
            return None
        half = math.floor(self.theta / 16) + 1          # q toggles each 16 periods
        t = self.t + (half * 16 - self.theta) / self.f_hz * 1e12
        level = 1 if half % 2 == 1 else 0               # theta = 16 mod 32: rising
        return max(int(math.ceil(t)), self.t + 1), level

    def catch_up_q(self):
        """A /32 edge that fell inside the read delay is applied now (at most READ_DELAY_PS late)."""
        level = 1 if math.floor(self.theta / 16) % 2 == 1 else 0
        if self.f_hz > 0 and level != self.q_level:
            self.q_level = level
            if self.dut is not None:
                self.dut.clk_div_i.value = level

    def jstate_now(self):
        if self.t < self.illegal_until:
            return ILLEGAL[int(self.t // 1000) % 8]
        state = math.floor(self.theta / 4)
        if self.f_hz > 0:
            frac = self.theta / 4 - state
            ps_per_state = 4 / self.f_hz * 1e12
            if frac * ps_per_state < METASTABLE_PS and self.rng.random() < 0.5:
                state -= 1
            elif (1 - frac) * ps_per_state < METASTABLE_PS and self.rng.random() < 0.5:
                state += 1
        return JOHNSON[state % 8]

    # ---------------------------------------------------------------- the TDC
    def phi_ps(self):
        """STOP - START at a START now: the q rising edge nearest now, at the present frequency."""
        if self.f_hz <= 0:
            return None
        n = round((self.theta - 16) / 32)
        return (32 * n + 16 - self.theta) / self.f_hz * 1e12

    def code(self, phi_ps, dith):
        if phi_ps is None:
            return self.n_tdc
        mid = self.n_tdc // 2
        phi_eff = phi_ps - dith * self.delta_ps / 4
        return min(max(math.ceil(phi_eff / self.delta_ps + mid - 0.5), 0), self.n_tdc)

    # ---------------------------------------------------------------- the reference
    def ref_period_at(self, t_ps):
        period = None
        for start, p in self.ref_segments:
            if start <= t_ps:
                period = p
        return period

    def stop_reference(self, from_ps, until_ps=None):
        """The reference stays low from from_ps (until until_ps, then runs again with its phase kept)."""
        self.ref_segments.append((from_ps, None))
        if until_ps is not None:
            self.ref_segments.append((until_ps, T_REF_PS))
        self.ref_segments.sort()

    def reference_period(self, from_ps, period_ps):
        self.ref_segments.append((from_ps, period_ps))
        self.ref_segments.sort()

    def glitch(self, rise_ps, width_ps=500):
        self.glitches.append((rise_ps, width_ps))
        self.glitches.sort()

    def next_ref_edge(self, after_ps):
        """(time, level) of the next reference edge after after_ps, or None.

        Each segment (start, period) runs a grid of edges from its start (the first segment from t0),
        rising first; a segment with no period is a stopped reference. Glitches add pulses.
        """
        candidates = []
        segments = self.ref_segments
        for i, (start, period) in enumerate(segments):
            end = segments[i + 1][0] if i + 1 < len(segments) else math.inf
            if end <= after_ps or period is None:
                continue
            base = self.ref_t0 if i == 0 else start
            lo = max(after_ps + 1, start, base)            # no edge before the reference starts
            k = math.ceil((lo - base) / (period / 2))
            te = int(round(base + k * period / 2))
            if te < lo:
                k += 1
                te = int(round(base + k * period / 2))
            if te < end:
                candidates.append((te, 1 if k % 2 == 0 else 0))
                break
        for rise, width in self.glitches:
            if rise > after_ps:
                candidates.append((rise, 1))
            if rise + width > after_ps:
                candidates.append((rise + width, 0))
        candidates = [c for c in candidates if c[0] > after_ps]
        return min(candidates) if candidates else None

    # ---------------------------------------------------------------- the host
    def host_write(self, addr, data):
        self.host_ops.append(("w", addr, data, None))

    def host_read(self, addr, key):
        self.host_ops.append(("r", addr, 0, key))

    # ---------------------------------------------------------------- the simulation
    async def reset(self, hold_ps=3000):
        dut = self.dut
        dut.rst_ni.value = 0
        dut.clk_i.value = 1
        dut.clk_div_i.value = 0
        dut.clk_host_i.value = 0
        dut.host_we_i.value = 0
        dut.host_addr_i.value = 0
        dut.host_wdata_i.value = 0
        dut.jstate_i.value = JOHNSON[math.floor(self.theta / 4) % 8]
        dut.therm_i.value = self.pending_therm
        await self.run_until(hold_ps)
        dut.rst_ni.value = 1
        self.rst_done = True

    async def run_until(self, t_end_ps):
        """Apply every event up to t_end_ps in time order."""
        dut = self.dut
        while True:
            nxt = []
            ref_e = self.next_ref_edge(self.last_ref_ps)
            if ref_e:
                nxt.append((ref_e[0], 2, "ref", ref_e[1]))
                if ref_e[1] == 0 and ref_e[0] - JSTATE_SETUP_PS > self.t and not self.jstate_set:
                    nxt.append((ref_e[0] - JSTATE_SETUP_PS, 1, "jstate", None))
            q = self.next_q_edge()
            if q:
                nxt.append((q[0], 0, "q", q[1]))   # first of the events at one time
            nxt.append((self.host_next, 4, "host", None))
            if self.osc_on_at is not None and self.t < self.osc_on_at and not self.osc_stopped:
                nxt.append((self.osc_on_at, -1, "osc_on", None))
            when, _, kind, arg = min(nxt)
            if when > t_end_ps:
                when, kind = t_end_ps, None
            if when > self.t:
                await Timer(when - self.t, "ps")
                self.advance(when)
                if kind != "q":
                    self.catch_up_q()
            if kind is None:
                return
            if kind == "osc_on":
                self.f_hz = self.f_of_codes()
            elif kind == "jstate":
                dut.jstate_i.value = self.jstate_now()
                self.jstate_set = True
            elif kind == "q":
                self.q_level = arg
                dut.clk_div_i.value = arg
            elif kind == "host":
                self.host_edge()
            elif kind == "ref":
                self.ref_level = arg
                self.last_ref_ps = when
                self.jstate_set = False
                if arg == 1:
                    if self.before_rise:
                        self.before_rise(self)
                    self.ref_rise()
                    dut.clk_i.value = 0
                else:
                    dut.clk_i.value = 1
                    await Timer(READ_DELAY_PS, "ps")
                    self.advance(self.t + READ_DELAY_PS)
                    self.read_codes()
                    self.catch_up_q()

    def ref_rise(self):
        """START: convert (presented at the next rising edge), present the last conversion."""
        dut = self.dut
        if not self.outputs_known():
            self.unknown.append(self.t)
            return
        dith = int(dut.dith_o.value)
        phi = self.phi_ps()
        code = self.code(phi, dith) if self.therm_frozen is None else self.therm_frozen
        dut.therm_i.value = self.pending_therm
        self.pending_therm = ref.thermometer(code, self.n_tdc)
        lock, lol = int(dut.lock_o.value), int(dut.lol_o.value)
        if lock and self.lock_rise_ps is None:
            self.lock_rise_ps = self.t
        self.log.append({"t_ps": self.t, "phi_ps": phi, "code": code, "dith": dith, "band": self.band,
                         "fine": self.fine, "f_hz": self.f_hz, "lock": lock, "lol": lol})

    def read_codes(self):
        dut = self.dut
        if not self.outputs_known():
            self.unknown.append(self.t)
            return
        self.e_next.append((self.t, dut.u_decode.e_q8_2_o.value.to_signed()))
        state = int(dut.u_seq.state_q.value)
        if not self.states or self.states[-1][1] != state:
            self.states.append((self.t, state))
        self.band = int(dut.band_o.value)
        self.fine = 127 - bin(int(dut.fineb_o.value)).count("1")
        if int(dut.ldo_en_o.value) and not self.ldo_en_seen:
            self.ldo_en_seen = True
            if self.osc_start_ns is not None:
                self.osc_on_at = self.t + int(self.osc_start_ns * 1000)
        self.f_hz = self.f_of_codes()

    def host_edge(self):
        dut = self.dut
        self.host_level ^= 1
        dut.clk_host_i.value = self.host_level
        self.host_next += self.host_period_ps // 2
        if self.host_level == 0:                      # falling edge: finish the last op, set up the next
            if self.host_driving is not None:
                kind, addr, data, key = self.host_driving
                if kind == "r":
                    self.host_results[key] = int(dut.host_rdata_o.value)
                self.host_driving = None
            dut.host_we_i.value = 0
            if self.rst_done:
                self.host_edges_after_rst += 1
            # clk_host's reset leaves on its second rising edge after rst_ni: the first write is at the third
            if self.host_ops and self.host_edges_after_rst >= 3:
                op = self.host_ops.pop(0)
                kind, addr, data, key = op
                dut.host_addr_i.value = addr
                if kind == "w":
                    dut.host_we_i.value = 1
                    dut.host_wdata_i.value = data
                self.host_driving = op

    def set_phi(self, phi_ps):
        """Place the oscillator's phase so that the next reference rising edge converts phi_ps."""
        te = self.next_ref_edge(self.last_ref_ps)
        while te and te[1] != 1:
            te = self.next_ref_edge(te[0])
        t_next = te[0]
        theta_next = self.theta + self.f_hz * (t_next - self.t) * 1e-12
        n = round((theta_next - 16) / 32)
        self.theta += (32 * n + 16 - phi_ps * self.f_hz * 1e-12) - theta_next
        self.catch_up_q()

    def place_phi(self, phi_ps):
        """Place the oscillator's phase so that a START now converts phi_ps (a test's hook at a rising edge)."""
        n = round((self.theta - 16) / 32)
        self.theta = 32 * n + 16 - phi_ps * self.f_hz * 1e-12
        self.catch_up_q()

    def stop_oscillator(self):
        self.osc_stopped = True
        self.f_hz = 0.0

    def outputs_known(self):
        """Every output bit is 0 or 1 (no X or Z)."""
        dut = self.dut
        return all(sig.value.is_resolvable for sig in (dut.dith_o, dut.band_o, dut.fineb_o, dut.bias_en_o,
                                                       dut.ldo_en_o, dut.ldo_fast_o, dut.lock_o, dut.lol_o,
                                                       dut.host_rdata_o))

    # ---------------------------------------------------------------- helpers for the cases
    async def run_ns(self, ns):
        await self.run_until(self.t + int(ns * 1000))

    async def cycles(self, n):
        await self.run_until(self.t + n * T_REF_PS)

    async def write(self, addr, data):
        self.host_write(addr, data)
        while self.host_ops or self.host_driving is not None:
            await self.run_until(self.t + self.host_period_ps)

    async def read(self, addr):
        key = object()
        self.host_read(addr, key)
        while key not in self.host_results:
            await self.run_until(self.t + self.host_period_ps)
        return self.host_results.pop(key)

    def state(self):
        """The sequencer's state (white box, for the cases' timing)."""
        return int(self.dut.u_seq.state_q.value)


# ---- the sequencer's states (hc_pkg::seq_state_e) and register addresses (rtl/hc_regs.sv)
ST = {"bias": 0, "reg_fast": 1, "reg_settle": 2, "osc_start": 3, "band": 4, "fll": 5, "safe_lock": 6,
      "cal": 7, "track": 8, "hold": 9, "direct": 10, "fault": 11}
ADDR = {"ctrl": 0x0, "alpha": 0x1, "rho": 0x2, "pull": 0x3, "preset": 0x4, "integ_hi": 0x5, "integ_lo": 0x6,
        "release": 0x7, "fll_gain": 0x8, "band_step": 0x9, "status": 0xA, "state": 0xB, "codes": 0xC,
        "alpha_use": 0xD, "rho_use": 0xE, "gain_cal": 0xF}
STATUS = {"lock": 0, "lol": 1, "ref_bad": 2, "osc_dead": 3, "osc_fail": 4, "band_fail": 5, "fll_fail": 6,
          "safe_fail": 7, "cal_fail": 8, "range_end": 9, "cmd_refused": 10, "bad_mode": 11, "ctrl_dropped": 12,
          "cal_ok": 13}
MODE = {"acquire": 0, "track": 1, "hold": 2, "undefined": 3}


def ctrl(mode="acquire", direct=0, dith_en=1, cal_en=1, recentre_en=1):
    return MODE[mode] | direct << 2 | dith_en << 3 | cal_en << 4 | recentre_en << 5


def status_bits(word):
    return {name: (word >> bit) & 1 for name, bit in STATUS.items()}


async def direct_start(chip, band, fine, integ, alpha, rho, release, pull=40, dith_en=1):
    """The loop's two runs' start through the register port (rtl/hc_regs.sv: direct start)."""
    await chip.write(ADDR["alpha"], ref.alpha_q4_8(alpha))
    await chip.write(ADDR["rho"], ref.rho_q0_16(rho))
    await chip.write(ADDR["pull"], pull)
    await chip.write(ADDR["preset"], fine << 8 | band)
    integ_q = ref.integ_q7_18(integ)
    await chip.write(ADDR["integ_hi"], integ_q >> 16)
    await chip.write(ADDR["integ_lo"], integ_q & 0xFFFF)
    await chip.write(ADDR["release"], release)
    await chip.write(ADDR["ctrl"], ctrl("track", direct=1, dith_en=dith_en, cal_en=0))


def first_time(states, state, after_ps=0):
    """The first time the sequencer entered state (name) after after_ps, or None."""
    return next((t for t, s in states if s == ST[state] and t >= after_ps), None)
