"""The loop with the real logic: model/edges.py's plant closed through rtl/ under cocotb on Icarus.

The plan, Loop equations: each reference cycle k the plant gives phi[k] = t_STOP - t_START, the TDC's code
e[k] = phi[k]/D (with the dither the logic shows), and the logic's code register answers at reference
falling k + 1/2 with y, which sets f = f_band + K*y for the next edges; with the TDC's retime at ref rising
k + 1 and the logic's input register at ref falling k + 1.5, the code that conversion k makes reaches the
oscillator at ref falling k + 2.5: d = 2.5, and

    L(z) = g*(alpha + rho*z/(z-1))*z^(-d)/(z-1),   g = K*T_ref/(f0*D).

Nothing of L(z) is computed here: the logic is the RTL, the plant is edges.py, and the loop's figures come
from what the two do together.

In the simulator (cocotb 2.1 on Icarus 13), per reference cycle, at its rising edge: read the codes the
logic's register took at the last falling edge and move the plant on with them; the plant converts with
the dither the logic shows now; the logic's therm input shows the previous conversion (hc_tdc's retime at
the next START). Half a cycle later the reference falls: clk_dig (its inverse) rises and the registers move.

    step_response(...)     the loop bench's model run (benches/loop.py, row model_match)
    run_job(job)           any run (a job: JSON), in a simulator started by cocotb's Icarus runner
"""

import json
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from model import edges

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
COSIM_SOURCES = ["hc_dither.sv", "hc_tdc_decode.sv", "hc_loop_filter.sv", "hc_digital.sv", "hc_cosim_top.sv"]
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


async def cycles(logic, plant, count, record, on_edge=None, held=None, hold_until=0):
    """count reference cycles. At each rising edge: the plant's conversion k (with the dither the logic shows
    now), therm = conversion k-1; half a cycle later clk_dig rises; at the next rising edge the plant moves on
    with the codes the logic's register took (with the codes `held` instead while k < hold_until)."""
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
        plant.advance(*(held if plant.k < hold_until else logic.codes()))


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
    sources (seeded), reference tones, supply ripple on the oscillator or on the loop's delays, as the job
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
        delay = supply.delay_s(record_params.stop_start_vclk_s_per_v, record_params.h_clk_1mhz)
    logic = await start_cosim(dut, tdc.n, tdc)
    plant = edges.Plant(tdc, record_params.f_hz, job["band"], job["fine"], job["phi0_ps"], x_ref_s=x_ref,
                        osc_step_s=osc, delay_s=delay, f_push_cycles=push)
    record = Record()

    def release_at(k):
        if k == job["release_cycle"]:
            dut.run_i.value = 1

    # the oscillator is held on the presets until the loop is released (release 1's hc_cosim_top shows the
    # filter's reset codes for its first two live cycles: design review of release 1, R8)
    await cycles(logic, plant, n, record, on_edge=release_at, held=(job["band"], job["fine"]),
                 hold_until=job["release_cycle"])
    record.save(job["series"])
    return {"cycles": n, "series": job["series"]}


JOBS = {"step": job_step, "track": job_track}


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
                "+dith=1", "+preset_ps=1"]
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
N_SUPPLY = 8000               # cycles of each ripple run: 64 periods of 1 MHz
RELEASE_CYCLE = 4             # presets held over the first cycles, as in the loop decks
SEEDS = {"ref": 11, "osc": 12, "tones": 13}
ALPHA_G, RHO_G = 0.055, 3.9e-4  # the plan's targets after calibration (Loop equations)


def g_of(params):
    """g = K T_ref / (f0 D): the loop's gain in fine LSB a TDC LSB a cycle."""
    return params.k_dco_hz * edges.T_REF_S / (edges.F0_HZ * params.tdc_step_ps * 1e-12)


class Model:
    """The corner's model runs: one build of the logic, one simulator run a job."""

    def __init__(self, params, workdir, alpha, rho):
        self.params, self.alpha, self.rho = params, alpha, rho
        self.build_dir = Path(workdir) / "model_build"
        self.runner = build("hc_cosim_top", COSIM_SOURCES, {"NTdc": params.tdc_n}, self.build_dir)

    def track(self, name, cycles, dith=1, **options):
        """A run from the lock codes at the lock point; returns its record's series."""
        p = self.params
        plusargs = [f"+band={p.lock_band}", f"+fine={p.lock_fine}", f"+integ={p.lock_fine + 0.5:.6f}",
                    f"+alpha={self.alpha:.6f}", f"+rho={self.rho:.8f}", f"+dith={dith}", "+preset_ps=1"]
        series = self.build_dir / f"{name}_series.npz"
        job = {"kind": "track", "name": name, "params": p.asdict(), "band": p.lock_band, "fine": p.lock_fine,
               "phi0_ps": p.tdc_offset_ps, "cycles": cycles, "release_cycle": RELEASE_CYCLE,
               "series": str(series), **options}
        run_job(self.runner, "hc_cosim_top", self.build_dir, job, plusargs)
        with np.load(series) as data:
            return {key: data[key] for key in data.files}


def figures(params, workdir):
    """The model's rows and review figures at the corner, from runs with the real logic."""
    from model import noise, spur, supply

    g = g_of(params)
    alpha, rho = ALPHA_G / g, RHO_G / g
    model = Model(params, workdir, alpha, rho)
    out = {"model_g": g, "model_alpha": alpha, "model_rho": rho}

    noisy = {"seed_ref": SEEDS["ref"], "seed_osc": SEEDS["osc"]}
    run = model.track("rj", N_SETTLE + N_RJ, dith=1, **noisy)
    out["rj_ps"] = noise.rj_ps(run["out_s"][N_SETTLE:], NPERSEG_RJ)
    fine_locked = run["fine"][N_SETTLE:]
    out["fine_change_mean"] = float(np.mean(np.abs(np.diff(fine_locked))))
    delta = spur.kick_per_update_rad(params.kick_rad_per_code(), fine_locked)
    out["kick_per_update_mrad"] = delta * 1e3
    out["spur_dbc"] = spur.spur_dbc(delta)

    run = model.track("rj_nodither", N_SETTLE + N_RJ, dith=0, **noisy)
    out["rj_nodither_ps"] = noise.rj_ps(run["out_s"][N_SETTLE:], NPERSEG_RJ)

    bins = tone_bins(N_TONES, *TONES)
    tones = {"n": N_TONES, "bins": bins, "amp_s": TONE_AMP_S, "seed": SEEDS["tones"]}
    n_tones = TONE_PERIODS * N_TONES
    run = model.track("bandwidth", N_SETTLE + n_tones, dith=1, tones=tones)
    x = tone_series_s(N_SETTLE + n_tones + 1, N_TONES, bins, TONE_AMP_S, SEEDS["tones"])
    h = closed_loop(run["out_s"][N_SETTLE:], x[N_SETTLE:N_SETTLE + n_tones], bins, N_TONES)
    f_tones = np.array(bins) / (N_TONES * edges.T_REF_S)
    out["bw_mhz"] = bandwidth_hz(f_tones, h) / 1e6
    out["peaking_db"] = peaking_db(h)

    fs = 1.0 / edges.T_REF_S
    run = model.track("supply_osc", N_SETTLE + N_SUPPLY, dith=1, ripple="osc")
    p_osc = supply.phasor(run["out_s"][N_SETTLE:], supply.F_M_HZ, fs, k0=N_SETTLE)
    run = model.track("supply_loop", N_SETTLE + N_SUPPLY, dith=1, ripple="loop")
    p_loop = supply.phasor(run["out_s"][N_SETTLE:], supply.F_M_HZ, fs, k0=N_SETTLE)
    p_buf = supply.buffer_phasor_s(params.buf_vclk_s_per_v, params.h_clk_1mhz)
    out["sij_osc_pp_ps"] = 2e12 * abs(p_osc)
    out["sij_loop_pp_ps"] = 2e12 * abs(p_loop)
    out["sij_buf_pp_ps"] = 2e12 * abs(p_buf)
    out["sij_pp_ps"] = supply.sij_pp_s(p_osc, p_loop, p_buf) * 1e12
    return out
