"""The loop with the real logic: model/edges.py's plant closed through rtl/ under cocotb on Icarus.

The plan, Loop equations: each reference cycle k the plant gives phi[k] = t_STOP - t_START, the TDC's code
e[k] = phi[k]/D (with the dither the logic shows), and the logic's code register answers at reference
falling k + 1/2 with y, which sets f = f_band + K*y for the next edges; with the TDC's retime at ref rising
k + 1 and the logic's input register at ref falling k + 1.5, the code that conversion k makes reaches the
oscillator at ref falling k + 2.5: d = 2.5, and

    L(z) = g*(alpha + rho*z/(z-1))*z^(-d)/(z-1),   g = K*T_ref/(f0*D).

Nothing of L(z) is computed here: the logic is the RTL, the plant is edges.py, and the loop's figures come
from what the two do together.

In the simulator (cocotb 2.1 on Icarus 13), per reference cycle: at its rising edge the plant converts with
the dither the logic shows, and the logic's therm input shows the previous conversion (hc_tdc's retime at
the next START); half a cycle later the reference falls, clk_dig (its inverse) rises, the registers move,
and the codes they show reach the plant from that instant. Two tops:
- rtl/hc_cosim_top (as the transistor and settling decks run it: presets and gains from its plusargs, the
  direct start through the register port): the loop bench's step_response, and the runs from the lock
  codes that give the jitter, the spur, the closed-loop response and the supply's paths;
- rtl/hc_digital in its chip (class Digital): the /32 clock and hc_div8's Johnson state from the plant,
  the oscillator running only once its regulators are up (their measured start), the host's port: the
  cold starts (lock_time; finding B4), hold and resume (L3), the reference stopped and glitched (L4).

    step_response(...)     the loop bench's model run (benches/loop.py, row model_match)
    figures(params, dir)   the blocks bench's model figures at a corner (benches/meas_loop_model.py)
    run_job(...)           one job (JSON) in a simulator started by cocotb's Icarus runner
"""

import copy
import json
import math
import os
import sys
import threading
from pathlib import Path

import numpy as np

from benches import deck, rtl_bench
from model import edges

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
# the logic's sources in the order rtl/hc_cosim_top.sv gives them
LOGIC_SOURCES = rtl_bench.LOGIC   # rtl/hc_digital.f: hc_digital and every block under it, in compile order
COSIM_SOURCES = LOGIC_SOURCES + ["hc_cosim_top.sv"]
HALF_NS = edges.T_REF_S / 2 * 1e9
T_REF0_NS = 4.0          # the first reference edge in the simulator (the decks' reset is released at 1 ns)
RESET_NS = 1.0


class ModelError(RuntimeError):
    """A model run that could not be built, run or read."""


# ---- the closed loop's response, read from a run ------------------------------------------------

def tone_bins(n, f_lo_hz, f_hi_hz, per_decade, fs_hz=1.0 / edges.T_REF_S):
    """Distinct FFT bins m (f = m fs/n) spaced about per_decade a decade from f_lo to f_hi."""
    count = int(round(per_decade * np.log10(f_hi_hz / f_lo_hz))) + 1
    bins = np.unique(np.round(np.logspace(np.log10(f_lo_hz), np.log10(f_hi_hz), count) * n / fs_hz).astype(int))
    return [int(m) for m in bins if m >= 1]


def tone_series_s(length, n, bins, amp_s, seed):
    """x[k] = sum_m a cos(2 pi m k/n + p_m), p_m random (seeded), periodic in n: the reference's test tones."""
    phases = np.random.default_rng(seed).uniform(0.0, 2.0 * np.pi, len(bins))
    k = np.arange(length)
    return sum(amp_s * np.cos(2.0 * np.pi * m * k / n + p) for m, p in zip(bins, phases))


def closed_loop(out_s, x_s, bins, n):
    """H(f_m) = sum OUT_p(m) / sum X_p(m) over whole periods p of the tones (n samples each)."""
    out_s, x_s = np.asarray(out_s, float), np.asarray(x_s, float)
    periods = min(len(out_s), len(x_s)) // n
    if periods < 1 or not (np.all(np.isfinite(out_s)) and np.all(np.isfinite(x_s))):
        raise ValueError(f"a whole period of the tones ({n} finite samples) is needed")
    out = sum(np.fft.rfft(out_s[p * n:(p + 1) * n]) for p in range(periods))
    x = sum(np.fft.rfft(x_s[p * n:(p + 1) * n]) for p in range(periods))
    return np.array([out[m] / x[m] for m in bins])


def bandwidth_hz(f_hz, h):
    """The -3 dB frequency of |H|: the first tone above the peak below -3 dB, interpolated in (log f, dB)
    with the tone before it."""
    f_hz, db = np.asarray(f_hz, float), 20.0 * np.log10(np.abs(h))
    top = int(np.argmax(db))
    below = np.nonzero(db[top:] < -3.0)[0]
    if not below.size or top + below[0] == 0:
        raise ValueError("the response does not fall through -3 dB within the tones")
    j = top + below[0]
    lf = np.log10(f_hz[j - 1]) + (-3.0 - db[j - 1]) * (np.log10(f_hz[j]) - np.log10(f_hz[j - 1])) / (db[j] - db[j - 1])
    return float(10.0 ** lf)


def peaking_db(h):
    """The highest |H| in dB over the tones (0 dB when the response never rises above its low-frequency 1)."""
    return max(0.0, float(np.max(20.0 * np.log10(np.abs(h)))))


def plan_response(alpha_g, rho_g, d, f_hz, f_ref_hz=1.0 / edges.T_REF_S):
    """The plan's L(z) = g (alpha + rho z/(z-1)) z^-d / (z-1) on the unit circle, and T = L/(1+L) (for tests and
    for comparing; the model's own figures come from runs)."""
    z = np.exp(2j * np.pi * np.asarray(f_hz, float) / f_ref_hz)
    loop_gain = (alpha_g + rho_g * z / (z - 1.0)) * z ** (-d) / (z - 1.0)
    return loop_gain / (1.0 + loop_gain)


# ---- in the simulator -------------------------------------------------------------------------

class CosimTop:
    """rtl/hc_cosim_top as the transistor and settling decks drive it: ref, rst_n, run and therm in;
    band, dith and the fine bank (active low) out; presets and gains from its plusargs."""

    def __init__(self, dut, n_tdc):
        self.dut, self.n_tdc = dut, n_tdc
        self.fineb = [dut.fineb_0_o, dut.fineb_1_o, dut.fineb_2_o, dut.fineb_3_o]
        self.widths = [32, 32, 32, 31]

    def set_therm(self, therm):
        self.dut.therm_lo_i.value = therm & 0xFFFFFFFF
        self.dut.therm_hi_i.value = therm >> 32

    def dith(self):
        return int(self.dut.dith_o.value)

    def codes(self):
        """(band, fine): the fine code is the count of the bank's cells driven low."""
        zeros = sum(width - bin(int(port.value)).count("1") for port, width in zip(self.fineb, self.widths))
        return int(self.dut.band_o.value), zeros


async def cycles(logic, plant, count, record, on_edge=None):
    """count reference cycles. At each rising edge: the plant's conversion k (with the dither the logic shows
    now), therm = conversion k-1; half a cycle later clk_dig rises; at the next rising edge the plant moves on
    with the codes the logic's register took."""
    from cocotb.triggers import Timer

    dut = logic.dut
    for _ in range(count):
        if on_edge is not None:
            on_edge(plant.k)
        dith = logic.dith()
        logic.set_therm(logic.pending)
        logic.pending = plant.therm(dith)
        record.add(plant, dith)
        dut.ref_i.value = 1
        await Timer(HALF_NS, "ns")
        dut.ref_i.value = 0                        # clk_dig rises: the logic's registers move
        await Timer(HALF_NS, "ns")
        plant.advance(*logic.codes())


class Record:
    """What a run keeps, one entry a cycle: phi (ps), the code, dither, band, fine, the output's timing error."""

    KEYS = ("phi_ps", "code", "dith", "band", "fine", "out_s")

    def __init__(self):
        self.rows = {key: [] for key in self.KEYS}

    def add(self, plant, dith):
        self.rows["phi_ps"].append(plant.phi_ps)
        self.rows["code"].append(plant.code(dith))
        self.rows["dith"].append(dith)
        self.rows["band"].append(plant.band)
        self.rows["fine"].append(plant.fine)
        self.rows["out_s"].append(plant.output_error_s())

    def save(self, path):
        np.savez(path, **{key: np.asarray(value) for key, value in self.rows.items()})


async def start_cosim(dut, n_tdc, tdc):
    """hc_cosim_top from power-up as the decks start it: reset low until 1 ns, the reference low until
    its first rising edge at T_REF0_NS (cycle 0); therm shows code mid until the first conversion."""
    from cocotb.triggers import Timer

    logic = CosimTop(dut, n_tdc)
    dut.ref_i.value = 0
    dut.rst_ni.value = 0
    dut.run_i.value = 0
    logic.pending = (1 << tdc.mid) - 1
    logic.set_therm(logic.pending)
    await Timer(RESET_NS, "ns")
    dut.rst_ni.value = 1
    await Timer(T_REF0_NS - RESET_NS, "ns")
    return logic


def tdc_of(job):
    t = job["tdc"]
    return edges.Tdc(step_ps=t["step_ps"], offset_ps=t["offset_ps"], span_ps=t["span_ps"], n=int(t["n"]),
                     dith_lsb=(0.0, *t["dith_lsb"]))


async def job_step(dut, job):
    """The loop bench's run: f = f_held + K*(code - fine), the logic showing its presets (fine) until release."""
    tdc = tdc_of(job)
    k_hz, f_held, fine0 = job["k_dco_hz"], job["f_held_hz"], job["fine"]
    release, after = job["release_cycle"], job["cycles_after"]
    # held, phi[k + 1] - phi[k] = 32/f_held - T_ref; placed so that phi[release] = phi0
    drift_ps = (edges.N_DIV / f_held - edges.T_REF_S) * 1e12
    logic = await start_cosim(dut, tdc.n, tdc)
    plant = edges.Plant(tdc, lambda band, fine: f_held + k_hz * (fine - fine0), job["band"], fine0,
                        job["phi0_ps"] - release * drift_ps)
    record = Record()

    def release_at(k):
        if k == release:
            dut.run_i.value = 1                    # the deck: run rises 1 ns after the release cycle's edge

    await cycles(logic, plant, release + after + 1, record, on_edge=release_at)
    return {"phi_ps": record.rows["phi_ps"][1:release + after + 1], "fine": record.rows["fine"][1:release + after + 1]}


async def job_track(dut, job):
    """A run from presets at the lock point with the corner's block parameters: the tuning law, the noise
    sources (seeded: the reference, the oscillator, the TDC and retime flops on STOP - START), reference tones,
    supply ripple on the oscillator, on the loop's delays on vclk or on the TDC's lock point on vdd, as the job
    asks. The record goes to an .npz file beside the result."""
    from model import noise, params, supply

    record_params = params.BlockParams(**job["params"])
    tdc = record_params.tdc()
    n = job["cycles"]
    x_ref = np.zeros(n + 1)
    osc = None
    if job.get("seed_ref") is not None:
        x_ref += noise.x_ref_s(n + 1, job["seed_ref"])
    if job.get("tones"):
        tones = job["tones"]
        x_ref += tone_series_s(n + 1, tones["n"], tones["bins"], tones["amp_s"], tones["seed"])
    if job.get("seed_osc") is not None:
        osc = noise.osc_steps_s(noise.l_osc_1mhz_dbc(record_params), n + 1, job["seed_osc"])
    push = delay = None
    if job.get("ripple") == "osc":
        push = supply.push_cycles(record_params.k_push_hz_per_v, record_params.h_reg_1mhz)
    elif job.get("ripple") == "loop":
        delay = supply.delay_s(supply.loop_vclk_s_per_v(record_params.stop_start_vclk_s_per_v,
                                                        record_params.tdc_lock_vclk_s_per_v), record_params.h_clk_1mhz)
    elif job.get("ripple") == "tdc":
        delay = supply.tdc_lock_delay_s(record_params.tdc_lock_vdd_s_per_v)
    if job.get("seed_tdc") is not None:
        errors = noise.tdc_errors_s(record_params.tdc_noise_s, n + 1, job["seed_tdc"])
        delay = supply.sum_delays(delay, noise.per_conversion(errors))
    logic = await start_cosim(dut, tdc.n, tdc)
    plant = edges.Plant(tdc, record_params.f_hz, job["band"], job["fine"], job["phi0_ps"], x_ref_s=x_ref,
                        osc_step_s=osc, delay_s=delay, f_push_cycles=push)
    record = Record()

    def release_at(k):
        if k == job["release_cycle"]:
            dut.run_i.value = 1

    await cycles(logic, plant, n, record, on_edge=release_at)
    record.save(job["series"])
    return {"cycles": n, "series": job["series"]}


# ---- hc_digital in its chip: cold start, hold, the reference lost -----------------------------------

T0_PS = 4000                 # reference edge 0 (the reset is released at 1 ns, as in the decks)
JSTATE_SETUP_PS = 10         # jstate_i is set this long before the clk_dig edge that samples it
READ_DELAY_PS = 20           # the codes are read this long after a clk_dig edge
HOST_HALF_PS = 8000          # the host's clock, 62.5 MHz, while the host port is in use
GLITCH_PS = (500, 1500)      # a glitch: the reference high from 0.5 to 1.5 ns after its falling edge
STATES = {"bias": 0, "reg_fast": 1, "reg_settle": 2, "osc_start": 3, "band": 4, "fll": 5, "safe_lock": 6,
          "cal": 7, "track": 8, "hold": 9, "direct": 10, "fault": 11}   # hc_pkg::seq_state_e
ADDR = {"ctrl": 0x0, "status": 0xA, "codes": 0xC, "alpha_use": 0xD, "rho_use": 0xE, "gain_cal": 0xF}
MODE = {"acquire": 0, "track": 1, "hold": 2}
CTRL_RESET_FIELDS = 0b11_1000            # rtl/hc_regs.sv: recentre_en, cal_en, dith_en on


def ps_of(t_s):
    return T0_PS + int(round(t_s * 1e12))


class Digital:
    """rtl/hc_digital in its chip: the plant's reference, /32 clock, jstate and TDC on its ports, its
    codes and enables back to the plant, the host's port on its own clock when a run asks for it.

    analog: t_osc_s (the oscillator runs this long after bias_en and ldo_en are both high: the regulators'
    measured start), phi_start_ps (STOP - START at the cycle it starts), fast_err_v and tau_f_s (vreg's
    step when fast falls and R_F C_F's time constant: f moves by K_push fast_err exp(-t/tau_f)).
    """

    def __init__(self, dut, plant, analog, k_push_hz_per_v):
        self.dut, self.plant, self.analog = dut, plant, analog
        self.k_push = k_push_hz_per_v
        self.now = 0
        self.pending = (1 << plant.tdc.n) - 1        # the TDC's retimed stages before any conversion
        self.rows = {key: [] for key in ("t_ps", "phi_ps", "code", "band", "fine", "lock", "lol", "state")}
        self.t_en_ps = None                          # bias_en and ldo_en both high
        self.t_fast_off_s = None
        self.host_on, self.host_level, self.host_ops, self.host_results, self.host_op = False, 0, [], {}, None
        self.ref_off = set()                         # cycles with no reference edges
        self.glitches = set()                        # cycles with a glitch after their falling edge
        self.lock_rise_ps = None
        extra = plant.f_push_cycles
        plant.f_push_cycles = lambda t0, t1: self._fast_settle_cycles(t0, t1) + (extra(t0, t1) if extra else 0.0)

    def _fast_settle_cycles(self, t0, t1):
        """The oscillator's extra phase over [t0, t1) while vreg settles after fast falls (cycles)."""
        if self.t_fast_off_s is None or t1 <= self.t_fast_off_s:
            return 0.0
        a_hz = self.k_push * self.analog["fast_err_v"]
        tau = self.analog["tau_f_s"]
        u0, u1 = max(t0, self.t_fast_off_s) - self.t_fast_off_s, t1 - self.t_fast_off_s
        return a_hz * tau * (math.exp(-u0 / tau) - math.exp(-u1 / tau))

    async def wait_until(self, t_ps):
        from cocotb.triggers import Timer

        if t_ps > self.now:
            await Timer(t_ps - self.now, "ps")
            self.now = t_ps

    async def reset(self):
        dut = self.dut
        dut.rst_ni.value = 0
        dut.clk_i.value = 1                          # the reference is low: clk_dig high
        dut.clk_div_i.value = 0
        dut.clk_host_i.value = 0
        dut.host_we_i.value = 0
        dut.host_addr_i.value = 0
        dut.host_wdata_i.value = 0
        dut.jstate_i.value = self.plant.jstate(0.0)
        dut.therm_i.value = self.pending
        await self.wait_until(int(RESET_NS * 1000))
        dut.rst_ni.value = 1
        await self.wait_until(T0_PS)

    def _known(self):
        dut = self.dut
        return all(sig.value.is_resolvable for sig in (dut.dith_o, dut.band_o, dut.fineb_o, dut.bias_en_o,
                                                       dut.ldo_en_o, dut.ldo_fast_o, dut.lock_o, dut.lol_o))

    def _start(self, t_s, extra=False):
        """A START edge (reference rising): convert, present the last conversion, clk_dig falls; the
        conversion's phi (ps) and code."""
        dut, plant = self.dut, self.plant
        dith = int(dut.dith_o.value) if dut.dith_o.value.is_resolvable else 0
        dut.therm_i.value = self.pending
        phi = plant.phi_at_ps(t_s) if extra else plant.phi_ps
        code = plant.tdc.code(phi, dith) if plant.running else plant.tdc.n
        self.pending = (1 << code) - 1
        dut.clk_i.value = 0
        return phi, code

    def _record(self, phi, code):
        dut, plant = self.dut, self.plant
        lock, lol = int(dut.lock_o.value), int(dut.lol_o.value)
        if lock and self.lock_rise_ps is None:
            self.lock_rise_ps = self.now
        if not lock:
            self.lock_rise_ps = None
        for key, value in (("t_ps", self.now), ("phi_ps", phi), ("code", code), ("band", plant.band),
                           ("fine", plant.fine), ("lock", lock), ("lol", lol), ("state", int(dut.u_seq.state_q.value))):
            self.rows[key].append(value)

    def _codes(self, t_s):
        """After a clk_dig rising edge: the codes and the enables reach the plant."""
        dut, plant = self.dut, self.plant
        if not self._known():
            raise ModelError(f"an output of hc_digital is unknown (X or Z) at {self.now} ps")
        fine = 127 - bin(int(dut.fineb_o.value)).count("1")
        plant.set_codes(int(dut.band_o.value), fine, t_s)
        if self.t_en_ps is None and int(dut.bias_en_o.value) and int(dut.ldo_en_o.value):
            self.t_en_ps = self.now
        if self.t_fast_off_s is None and self.t_en_ps is not None and not int(dut.ldo_fast_o.value):
            self.t_fast_off_s = (self.now - T0_PS) * 1e-12

    def _host_edge(self):
        dut = self.dut
        self.host_level ^= 1
        dut.clk_host_i.value = self.host_level
        if self.host_level == 0:                     # falling edge: finish the last op, set up the next
            if self.host_op is not None and self.host_op[0] == "r":
                self.host_results[self.host_op[2]] = int(dut.host_rdata_o.value)
            self.host_op = None
            dut.host_we_i.value = 0
            if self.host_ops:
                self.host_op = self.host_ops.pop(0)
                kind, addr, arg = self.host_op
                dut.host_addr_i.value = addr
                if kind == "w":
                    dut.host_we_i.value = 1
                    dut.host_wdata_i.value = arg

    async def cycle(self):
        """One reference cycle, from its rising edge (now) to the next."""
        dut, plant = self.dut, self.plant
        k = plant.k
        t_k = ps_of(k * edges.T_REF_S)
        t_c = ps_of(k * edges.T_REF_S + edges.T_REF_S / 2)
        t_next = t_k + int(edges.T_REF_S * 1e12)
        ref_on = k not in self.ref_off
        phi, code = self._start(plant.t_ref_s()) if ref_on else (math.nan, -1)
        self._record(phi, code)
        events = []                                   # (time ps, order, kind, argument)
        if ref_on:
            events += [(t_c - JSTATE_SETUP_PS, 1, "jstate", None), (t_c, 2, "clk", None)]
            if k in self.glitches:
                events += [(t_c + GLITCH_PS[0], 2, "glitch_rise", None),
                           (t_c + GLITCH_PS[1] - JSTATE_SETUP_PS, 1, "jstate", None),
                           (t_c + GLITCH_PS[1], 2, "clk", None)]
        if self.host_on or self.host_ops or self.host_op:
            t = t_k + (HOST_HALF_PS - (t_k - T0_PS) % HOST_HALF_PS) % HOST_HALF_PS
            while t < t_next:
                events.append((t, 3, "host", None))
                t += HOST_HALF_PS
        divs = [(ps_of(t), 0, "div", q) for t, q in plant.div_edges(plant.t_ref_s() - 0.5e-12, (t_next - T0_PS) * 1e-12)]
        events.sort()
        divs.sort()
        while events or divs:
            event = min(events[0] if events else (math.inf,), divs[0] if divs else (math.inf,))
            (events if events and event == events[0] else divs).pop(0)
            when, _, kind, arg = event
            if when >= t_next:
                continue
            await self.wait_until(when)
            if kind == "div":
                dut.clk_div_i.value = arg
            elif kind == "jstate":
                dut.jstate_i.value = plant.jstate((when - T0_PS) * 1e-12)
            elif kind == "glitch_rise":
                self._start((when - T0_PS) * 1e-12, extra=True)
            elif kind == "host":
                self._host_edge()
            elif kind == "clk":
                dut.clk_i.value = 1
                await self.wait_until(when + READ_DELAY_PS)
                self._codes((when - T0_PS) * 1e-12)
                t_from = (self.now - T0_PS) * 1e-12
                dut.clk_div_i.value = plant.q_level(t_from)   # a /32 edge inside the read delay, now
                divs = sorted((ps_of(t), 0, "div", q) for t, q in plant.div_edges(t_from, (t_next - T0_PS) * 1e-12))
        await self.wait_until(t_next)
        plant.next_cycle()
        if (not plant.running and self.t_en_ps is not None
                and self.now - self.t_en_ps >= self.analog["t_osc_s"] * 1e12):
            plant.start_oscillator(self.analog["phi_start_ps"])

    async def run(self, count, until=None):
        """count cycles, or fewer when until(self) is true at a cycle's end; returns the cycles run."""
        for n in range(count):
            await self.cycle()
            if until is not None and until(self):
                return n + 1
        return count

    async def write(self, addr, data):
        self.host_ops.append(("w", addr, data))
        while self.host_ops or self.host_op is not None:
            await self.cycle()

    async def read(self, addr):
        key = object()
        self.host_ops.append(("r", addr, key))
        while key not in self.host_results:
            await self.cycle()
        return self.host_results.pop(key)

    def save(self, path):
        np.savez(path, **{key: np.asarray(value, dtype=float) for key, value in self.rows.items()})


def digital_plant(job):
    """The plant of a run of hc_digital: the corner's law (shifted by the job's frequency offset), the
    oscillator not running until its regulators are up."""
    from model import params

    record = params.BlockParams(**job["params"])
    df = job.get("df_hz", 0.0)
    plant = edges.Plant(record.tdc(), lambda band, fine: record.f_hz(band, fine) + df, 32, 64, 0.0, running=False)
    analog = {"t_osc_s": job["t_osc_s"], "phi_start_ps": job["phi_start_ps"], "fast_err_v": job["fast_err_v"],
              "tau_f_s": job["tau_f_s"]}
    return record, plant, analog


async def job_cold(dut, job):
    """A cold start from reset: the sequencer by itself until lock (and cycles_after more), or max_cycles;
    then the gains the calibration left, read through the host port."""
    record, plant, analog = digital_plant(job)
    chip = Digital(dut, plant, analog, record.k_push_hz_per_v)
    await chip.reset()
    locked_for = job["cycles_after"]
    await chip.run(job["max_cycles"], until=lambda c: c.lock_rise_ps is not None
                   and c.now - c.lock_rise_ps >= locked_for * edges.T_REF_S * 1e12)
    result = {"lock_rise_ps": chip.lock_rise_ps, "t_rst_ps": int(RESET_NS * 1000)}
    result |= await read_status(chip)
    chip.save(job["series"])
    return result


HOST_WARM_CYCLES = 32        # the host's clock runs this long before its first read (its reset, the snapshot)
SNAPSHOT_LAG = 16            # cycles by which the status registers may lag the codes driven


async def read_status(chip):
    """STATUS, CODES and the gains in use, read through the host port once its snapshot shows the codes the
    logic drives (the status registers lag the logic by a few cycles of each clock)."""
    chip.host_on = True
    await chip.run(HOST_WARM_CYCLES)
    for _ in range(4):
        values = {name: await chip.read(ADDR[name]) for name in ("status", "codes", "alpha_use", "rho_use", "gain_cal")}
        recent = {int(f) << 8 | int(b) for b, f in zip(chip.rows["band"][-SNAPSHOT_LAG:], chip.rows["fine"][-SNAPSHOT_LAG:])}
        if values["codes"] in recent:
            return values
    raise ModelError(f"the host port's CODES {values['codes']:#06x} never showed a code driven in the "
                     f"{SNAPSHOT_LAG} cycles before it")


async def job_hold(dut, job):
    """Design review L3: lock, hold (the host's command), the oscillator drifting by drift_hz while held, then
    track again (the host's command), and a fixed run after it."""
    record, plant, analog = digital_plant(job)
    chip = Digital(dut, plant, analog, record.k_push_hz_per_v)
    await chip.reset()
    chip.host_on = True                              # the host's clock runs from the start (its reset)
    await chip.run(job["max_cycles"], until=lambda c: c.lock_rise_ps is not None)
    if chip.lock_rise_ps is None:
        raise ModelError("hold run: no lock in the cold start")
    await chip.run(job["cycles_locked"])
    k_hold = plant.k
    await chip.write(ADDR["ctrl"], CTRL_RESET_FIELDS | MODE["hold"])
    law = plant.f_hz
    plant.f_hz = lambda band, fine: law(band, fine) + job["drift_hz"]
    await chip.run(job["cycles_held"])
    k_resume = plant.k
    await chip.write(ADDR["ctrl"], CTRL_RESET_FIELDS | MODE["track"])
    await chip.run(job["cycles_after"])
    chip.save(job["series"])
    return {"k_hold": k_hold, "k_resume": k_resume}


async def job_reference(dut, job):
    """Design review L4: lock, then the reference stopped (or glitched) over some cycles, restored, and a fixed
    run after it."""
    record, plant, analog = digital_plant(job)
    chip = Digital(dut, plant, analog, record.k_push_hz_per_v)
    await chip.reset()
    await chip.run(job["max_cycles"], until=lambda c: c.lock_rise_ps is not None)
    if chip.lock_rise_ps is None:
        raise ModelError("reference run: no lock in the cold start")
    await chip.run(job["cycles_locked"])
    k_bad = plant.k
    bad = set(range(k_bad, k_bad + job["cycles_bad"]))
    if job["disturb"] == "stopped":
        chip.ref_off |= bad
    else:
        chip.glitches |= bad
    await chip.run(job["cycles_bad"])
    k_restore = plant.k
    await chip.run(job["cycles_after"])
    chip.save(job["series"])
    return {"k_bad": k_bad, "k_restore": k_restore}


JOBS = {"step": job_step, "track": job_track, "cold": job_cold, "hold": job_hold, "reference": job_reference}


def _cocotb_entry():
    import cocotb

    @cocotb.test()
    async def model_job(dut):
        job = json.loads(Path(os.environ["HC_MODEL_JOB"]).read_text())
        result = await JOBS[job["kind"]](dut, job)
        Path(job["result"]).write_text(json.dumps(result))

    return model_job


if os.environ.get("HC_MODEL_JOB"):
    model_job = _cocotb_entry()


# ---- in the calling process --------------------------------------------------------------------

def build(top, sources, parameters, build_dir):
    """Compile the logic for Icarus with cocotb's runner (as benches/rtl_bench.py builds it)."""
    from cocotb_tools.runner import Icarus

    runner = Icarus()
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    with deck.slot():
        runner.build(sources=[RTL / s for s in sources], hdl_toplevel=top, parameters=parameters, build_dir=build_dir,
                     always=True, timescale=("1ns", "1ps"), log_file=build_dir / "build.log")
    return runner


def run_job(runner, top, build_dir, job, plusargs=()):
    """Run one job in the simulator; returns its result (a dict). Raises ModelError when the run fails."""
    from cocotb_tools.runner import get_results

    build_dir = Path(build_dir)
    name = job.get("name", job["kind"])
    job = dict(job, result=str(build_dir / f"{name}_result.json"))
    job_path = build_dir / f"{name}_job.json"
    job_path.write_text(json.dumps(job))
    Path(job["result"]).unlink(missing_ok=True)
    results_xml = build_dir / f"{name}_results.xml"
    results_xml.unlink(missing_ok=True)
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    with deck.slot():   # one simulator slot of the bench that runs the model (benches.deck; unbounded elsewhere)
        runner.test(test_module="model.loop", hdl_toplevel=top, build_dir=build_dir, test_dir=build_dir,
                    results_xml=str(results_xml), seed=1, plusargs=list(plusargs), log_file=build_dir / f"{name}_sim.log",
                    extra_env={"HC_MODEL_JOB": str(job_path)})
    if not results_xml.exists():
        raise ModelError(f"model run {name}: no results file (see {build_dir}/{name}_sim.log)")
    tests, failures = get_results(results_xml)
    if tests != 1 or failures:
        raise ModelError(f"model run {name}: {failures} of {tests} failed (see {build_dir}/{name}_sim.log)")
    return json.loads(Path(job["result"]).read_text())


def step_response(params, band, fine, integ, alpha, rho, phi0_ps, f_held_hz, release_cycle, cycles_after, workdir):
    """STOP - START (ps), one a reference cycle 1 .. release_cycle + cycles_after, as benches/loop_pll.sp's
    edges.txt is indexed: the oscillator held at f_held_hz until release, the logic (rtl/hc_cosim_top, as the
    deck starts it, with its plusargs) released at release_cycle, then f = f_held + K*(code - fine).

    params needs: k_dco_hz (K near the locking code), tdc_step_ps, tdc_offset_ps, tdc_span_ps, tdc_n and
    tdc_dith_lsb (the TDC's step, lock point, span, stages and dither delays); pull: hc_cosim_top's default.
    """
    build_dir = Path(workdir) / "model_step"
    runner = build("hc_cosim_top", COSIM_SOURCES, {"NTdc": params.tdc_n}, build_dir)
    plusargs = [f"+band={band}", f"+fine={fine}", f"+integ={integ:.6f}", f"+alpha={alpha}", f"+rho={rho}",
                "+dith=1", "+preset_ps=1", f"+release={release_cycle}"]
    job = {"kind": "step", "name": "step", "tdc": params.tdc_dict(), "k_dco_hz": params.k_dco_hz,
           "f_held_hz": f_held_hz, "band": band, "fine": fine, "phi0_ps": phi0_ps,
           "release_cycle": release_cycle, "cycles_after": cycles_after}
    result = run_job(runner, "hc_cosim_top", build_dir, job, plusargs)
    return [float(p) for p in result["phi_ps"]]


# ---- the model's figures at a corner ------------------------------------------------------------

N_SETTLE = 2000               # cycles from the presets before anything is read (16 periods of 1 MHz; the loop's
                              # slowest pole is ~100 cycles)
N_RJ = 2 ** 16                # cycles of the jitter runs (0.52 ms)
NPERSEG_RJ = 2 ** 15          # Welch segments: 3.8 kHz bins, 3 segments (7.6 kHz bins let a 2.5 kHz tone
                              # read 10 % of its rms inside 10 kHz - 50 MHz; these, 1.6 %)
N_TONES = 2 ** 14             # the tones' period, cycles (7.6 kHz bins)
TONES = (100e3, 8e6, 16)      # from, to, a decade
TONE_AMP_S = 4e-12            # each tone's amplitude at the reference (31 tones: 16 ps rms, inside the TDC's span;
                              # 2 ps read the plan's 0.51 dB at 0.5 MHz as 1.13 dB: the fine bank's quantisation)
TONE_PERIODS = 2              # periods of the tones read, their spectra added
N_SUPPLY = 32000              # cycles of each ripple run: 256 periods of 1 MHz (at 64 periods the noise moved
                              # sij_pp_ps by -0.25 .. +0.07 ps over three seeds at ss_125C_1v71; 256: 2.84 ps)
RELEASE_CYCLE = 4             # the preset runs' release (hc_cosim_top's +release, as in the loop decks)
SEEDS = {"ref": 11, "osc": 12, "tones": 13, "tdc": 14}
N_STARTS = 8                  # cold starts: 8 starting phases, each with its own frequency offset
FLL_COUNT_HZ = edges.F0_HZ / (8 * 128)   # one jstate count over the FLL's 128 cycles: 3.906 MHz
COLD_MAX_CYCLES = 3125        # a cold start is run 25 us at most
LOCKED_CYCLES = 64            # and on for this long after lock
HOLD_DRIFT_HZ = 1.5e6         # L3: the oscillator drifts this far while held (a temperature change)
HOLD_CYCLES = 1000            # L3: 8 us held
REF_STOP_CYCLES = 375         # L4: the reference stopped for 3 us
REF_GLITCH_CYCLES = 12        # L4: a burst of 12 glitches
RELOCK_CYCLES = 1250          # after a hold or the reference's return, 10 us at most to lock again
CYCLES_LOCKED = 400           # locked this long before a hold or a lost reference


def g_of(params):
    """g = K T_ref / (f0 D): the loop's gain in fine LSB a TDC LSB a cycle."""
    return params.k_dco_hz * edges.T_REF_S / (edges.F0_HZ * params.tdc_step_ps * 1e-12)


def lock_time_us(t_ps, lock, t_rst_ps):
    """The cold start's lock time: from reset to the reference edge at which lock_o was last seen rising, if it
    is high at the end of the record (us); None if it is not."""
    lock = np.asarray(lock, int)
    if not len(lock) or lock[-1] != 1:
        return None
    low = np.nonzero(lock == 0)[0]
    first = 0 if not len(low) else low[-1] + 1
    return (float(np.asarray(t_ps, float)[first]) - t_rst_ps) / 1e6


def worst_lock_us(times_us):
    """The slowest of the cold starts; a start that never locked is worst of all (inf)."""
    if not len(times_us):
        raise ValueError("no cold start was run")
    return max(math.inf if t is None else t for t in times_us)


class Model:
    """The corner's model runs: the logic built once for each top, one simulator run a job. Jobs may run side by
    side (threads): each takes its own copy of the top's runner, whose test() keeps its settings on itself; the first
    job of a top builds it, one build at a time."""

    def __init__(self, params, workdir):
        self.params = params
        self.workdir = Path(workdir)
        self.runners = {}
        self.building = threading.Lock()

    def runner(self, top):
        with self.building:
            if top not in self.runners:
                sources = COSIM_SOURCES if top == "hc_cosim_top" else LOGIC_SOURCES
                self.runners[top] = build(top, sources, {"NTdc": self.params.tdc_n}, self.workdir / top)
            return self.runners[top]

    def series(self, top, job, plusargs=()):
        """Run a job; returns (its result, its record's series)."""
        build_dir = self.workdir / top
        runner = copy.copy(self.runner(top))
        path = build_dir / f"{job['name']}_series.npz"
        job = dict(job, series=str(path), params=self.params.asdict())
        result = run_job(runner, top, build_dir, job, plusargs)
        with np.load(path) as data:
            return result, {key: data[key] for key in data.files}

    def track(self, name, cycles, alpha, rho, dith=1, **options):
        """A run from the lock codes at the lock point (hc_cosim_top's direct start)."""
        p = self.params
        plusargs = [f"+band={p.lock_band}", f"+fine={p.lock_fine}", f"+integ={p.lock_fine + 0.5:.6f}",
                    f"+alpha={alpha:.6f}", f"+rho={rho:.8f}", f"+dith={dith}", "+preset_ps=1",
                    f"+release={RELEASE_CYCLE}"]
        job = {"kind": "track", "name": name, "band": p.lock_band, "fine": p.lock_fine, "phi0_ps": p.tdc_offset_ps,
               "cycles": cycles, "release_cycle": RELEASE_CYCLE, **options}
        return self.series("hc_cosim_top", job, plusargs)[1]

    def digital(self, kind, name, j=0, **options):
        """A run of hc_digital from reset; j picks the starting phase and frequency offset."""
        p = self.params
        job = {"kind": kind, "name": name, "t_osc_s": max(p.t_vreg_s, p.t_vclk_s),
               "phi_start_ps": j * edges.T_REF_S * 1e12 / N_STARTS, "df_hz": j * FLL_COUNT_HZ / N_STARTS,
               "fast_err_v": p.vreg_fast_err_v, "tau_f_s": 1.0 / (2.0 * math.pi * p.ldo_rc_corner_hz),
               "max_cycles": COLD_MAX_CYCLES, **options}
        return self.series("hc_digital", job)


def cold_starts(model):
    """B4 and the lock_time row: cold starts at N_STARTS starting phases and frequency offsets."""
    p = model.params
    out, times, residuals, gains = {}, [], [], []
    runs = deck.side_by_side(lambda j: model.digital("cold", f"cold{j}", j=j, cycles_after=LOCKED_CYCLES), range(N_STARTS))
    for j, (result, rec) in enumerate(runs):
        times.append(lock_time_us(rec["t_ps"], rec["lock"], result["t_rst_ps"]))
        closes = np.nonzero(rec["state"] == STATES["safe_lock"])[0]
        if len(closes):
            i = closes[0]
            f = p.f_hz(int(rec["band"][i]), int(rec["fine"][i])) + j * FLL_COUNT_HZ / N_STARTS
            residuals.append(abs(f - edges.F0_HZ))
        gains.append((result["alpha_use"] / 256.0, result["rho_use"] / 65536.0,
                      (result["gain_cal"] - 65536 * (result["gain_cal"] >= 32768)) / 4096.0,
                      (result["status"] >> 13) & 1))
    out["lock_us"] = worst_lock_us(times)
    out["lock_best_us"] = min(t for t in times if t is not None) if any(t is not None for t in times) else math.inf
    out["lock_unlocked_starts"] = float(sum(t is None for t in times))
    out["fll_residual_mhz"] = max(residuals) / 1e6 if residuals else math.inf
    alpha, rho, g_cal, cal_ok = gains[0]
    out |= {"cal_alpha": alpha, "cal_rho": rho, "cal_g": g_cal, "cal_ok": float(min(gain[3] for gain in gains)),
            "cal_alpha_g": alpha * g_of(p), "cal_rho_g": rho * g_of(p), "model_g": g_of(p)}
    return out


def relock_cycles(lock, k_from):
    """Cycles from k_from to the cycle from which lock stays high to the end of the record; None if it does not
    end high, or never dropped after k_from (then nothing was lost and nothing relocked)."""
    lock = np.asarray(lock, int)[k_from:]
    if not len(lock) or lock[-1] != 1 or lock.min() == 1:
        return None
    return int(np.nonzero(lock == 0)[0][-1] + 1)


def hold_and_resume(model):
    """L3: a hold (host) with the oscillator drifting, then track: the codes held, lol after the resume, the
    time to lock again."""
    result, rec = model.digital("hold", "hold", cycles_locked=CYCLES_LOCKED, cycles_held=HOLD_CYCLES,
                                drift_hz=HOLD_DRIFT_HZ, cycles_after=RELOCK_CYCLES)
    k_hold, k_resume = result["k_hold"], result["k_resume"]
    held = slice(k_hold + 8, k_resume)               # the command is taken 3 to 4 cycles after its write
    relock = relock_cycles(rec["lock"], k_resume)
    return {"l3_hold_codes": float(len(set(zip(rec["band"][held], rec["fine"][held])))),
            "l3_lock_in_hold": float(np.max(rec["lock"][held])),
            "l3_lol_after_resume": float(np.max(rec["lol"][k_resume:])),
            "l3_relock_us": math.inf if relock is None else relock * edges.T_REF_S * 1e6}


def reference_lost(model, disturb, cycles_bad):
    """L4: lock dropped and lol raised while the reference is bad; the time to lock again once it is back."""
    result, rec = model.digital("reference", f"ref_{disturb}", disturb=disturb, cycles_locked=CYCLES_LOCKED,
                                cycles_bad=cycles_bad, cycles_after=RELOCK_CYCLES)
    k_bad, k_restore = result["k_bad"], result["k_restore"]
    relock = relock_cycles(rec["lock"], k_bad)
    return {f"l4_{disturb}_lol": float(np.max(rec["lol"][k_bad:])),
            f"l4_{disturb}_lock_dropped": float(1 - np.min(rec["lock"][k_bad:])),
            f"l4_{disturb}_relock_us": (math.inf if relock is None else
                                        (k_bad + relock - k_restore) * edges.T_REF_S * 1e6)}


def figures(params, workdir):
    """The model's rows and review figures at the corner, from runs with the real logic."""
    from model import noise, spur, supply

    # Two rounds of runs side by side (benches.deck.side_by_side; each run waits for a simulator slot of the bench):
    # the runs of hc_digital from reset, whose cold starts give the logic's own calibration at this corner, then
    # the runs from the lock codes with those gains. Every run has its own seeds and files; none reads another's.
    model = Model(params, workdir)
    parts = deck.side_by_side(lambda run: run(), [
        lambda: cold_starts(model),
        lambda: hold_and_resume(model),
        lambda: reference_lost(model, "stopped", REF_STOP_CYCLES),
        lambda: reference_lost(model, "glitched", REF_GLITCH_CYCLES)])
    out = {key: value for part in parts for key, value in part.items()}
    alpha, rho = out["cal_alpha"], out["cal_rho"]        # the logic's own calibration, at this corner

    noisy = {"seed_ref": SEEDS["ref"], "seed_osc": SEEDS["osc"], "seed_tdc": SEEDS["tdc"]}
    bins = tone_bins(N_TONES, *TONES)
    tones = {"n": N_TONES, "bins": bins, "amp_s": TONE_AMP_S, "seed": SEEDS["tones"]}
    n_tones = TONE_PERIODS * N_TONES
    # listed longest first; which waiting run gets a free slot first is not fixed (the same priority)
    tracks = deck.side_by_side(lambda job: model.track(*job[:2], alpha, rho, **job[2]), [
        ("rj", N_SETTLE + N_RJ, dict(dith=1, **noisy)),
        ("rj_nodither", N_SETTLE + N_RJ, dict(dith=0, **noisy)),
        ("bandwidth", N_SETTLE + n_tones, dict(dith=1, tones=tones)),
        # with the noise sources on, as the chip has them: without them a ripple of a ps or two on STOP - START
        # can sit inside the fine code's step and never reach the oscillator (ss_n40C_1v71: 0.12 ps p-p)
        ("supply_osc", N_SETTLE + N_SUPPLY, dict(dith=1, ripple="osc", **noisy)),
        ("supply_loop", N_SETTLE + N_SUPPLY, dict(dith=1, ripple="loop", **noisy)),
        ("supply_tdc", N_SETTLE + N_SUPPLY, dict(dith=1, ripple="tdc", **noisy))])
    run_rj, run_nodither, run_bw, run_osc, run_loop, run_tdc = tracks

    out["rj_ps"] = noise.rj_ps(run_rj["out_s"][N_SETTLE:], NPERSEG_RJ)
    fine_locked = run_rj["fine"][N_SETTLE:]
    out["fine_change_mean"] = float(np.mean(np.abs(np.diff(fine_locked))))
    delta = spur.kick_per_update_rad(params.kick_rad_per_code(), fine_locked)
    out["kick_per_update_mrad"] = delta * 1e3
    out["spur_dbc"] = spur.spur_dbc(delta)

    out["rj_nodither_ps"] = noise.rj_ps(run_nodither["out_s"][N_SETTLE:], NPERSEG_RJ)

    x = tone_series_s(N_SETTLE + n_tones + 1, N_TONES, bins, TONE_AMP_S, SEEDS["tones"])
    h = closed_loop(run_bw["out_s"][N_SETTLE:], x[N_SETTLE:N_SETTLE + n_tones], bins, N_TONES)
    f_tones = np.array(bins) / (N_TONES * edges.T_REF_S)
    out["bw_mhz"] = bandwidth_hz(f_tones, h) / 1e6
    out["peaking_db"] = peaking_db(h)

    fs = 1.0 / edges.T_REF_S
    p_osc = supply.phasor(run_osc["out_s"][N_SETTLE:], supply.F_M_HZ, fs, k0=N_SETTLE)
    p_loop = supply.phasor(run_loop["out_s"][N_SETTLE:], supply.F_M_HZ, fs, k0=N_SETTLE)
    p_tdc = supply.phasor(run_tdc["out_s"][N_SETTLE:], supply.F_M_HZ, fs, k0=N_SETTLE)
    p_buf = supply.buffer_phasor_s(params.buf_vclk_s_per_v, params.h_clk_1mhz)
    out["sij_osc_pp_ps"] = 2e12 * abs(p_osc)
    out["sij_loop_pp_ps"] = 2e12 * abs(p_loop)
    out["sij_tdc_pp_ps"] = 2e12 * abs(p_tdc)
    out["sij_buf_pp_ps"] = 2e12 * abs(p_buf)
    out["sij_pp_ps"] = supply.sij_pp_s(p_osc, p_loop, p_buf, p_tdc) * 1e12
    return out
