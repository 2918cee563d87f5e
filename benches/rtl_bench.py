"""The `rtl` bench: the logic's cocotb cases on Icarus Verilog, counted.

Builds each top of rtl/ under build/rtl with cocotb's Python runner and runs its cases from tests/rtl:
  decode_n40, decode_n64  hc_tdc_decode            tb_decode   (against tests/rtl/reference.py)
  filter                  hc_loop_filter           tb_filter   (every mode, against the reference)
  digital_n40             hc_digital               tb_digital  (the plan's loop equations: direct start,
                                                                d = 2.5, the end-stop pull)
                                                   tb_acquire  (cold start at each corner's figures from
                                                                tests/cases/rtl_corners.json; calibration
                                                                and band search that cannot finish)
                                                   tb_modes    (hold, the reference lost, the oscillator
                                                                stopped, loss of lock, re-centring, bad
                                                                register writes, reset, the clock gates'
                                                                sleep in track and wake with their steps)
  cosim_n40               hc_cosim_top             tb_cosim    (as the transistor decks drive it)
and prints

    failures = N      cases that failed, and expected cases that did not run (each counts as a failure)
    tests = M         expected cases
    cold_lock_us_max = L          the cold starts' (tb_acquire, the four corners' plants): latest lock
    fll_residual_mhz_max = F      largest |f - f0| when the phase loop closed
    cal_gain_error_pct_max = G    largest error of alpha*g or rho*g from the plan's targets
    logic_power_mw = P            the logic's power at tt in track (benches/logic_power.py: hc_digital
                                  synthesised to sky130_fd_sc_hd, OpenSTA with a locked loop's activity;
                                  that file states what the figure includes), and beside it
    logic_flops = N, logic_clock_gates = G   the synthesised netlist's registers and clock gates
    wall_min = T      the bench's wall time
The three cold-start figures are printed only when all four corners' cold starts gave them (a corner
that did not lock gives none, and the figure is then not printed). The power figures are printed only
when the power run gave them (its error is printed instead).

Every expected case is listed below (EXPECTED); the results file of each top is read case by case. It
exits non-zero only when the bench could not run: a build that fails or a results file that is
missing or unread. No corner bears on RTL (no_corners); the plant's corners are the case file's.

    python3 -m benches.rtl_bench            # from the project's root; signoff sim signoff/hairline.toml rtl
"""

import json
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
TESTS = ROOT / "tests" / "rtl"
RTL = ROOT / "rtl"

def logic_files(filelist=ROOT / "rtl" / "hc_digital.f"):
    """hc_digital and every block under it, in compile order, from rtl/hc_digital.f (names relative to rtl/)."""
    names = [line.strip() for line in filelist.read_text().split("\n")]
    names = [name for name in names if name and not name.startswith("//")]
    missing = [name for name in names if not (filelist.parent / name).is_file()]
    if not names or missing:
        raise RuntimeError(f"{filelist}: {'no file listed' if not names else f'listed but missing: {missing}'}")
    return names


LOGIC = logic_files()
COSIM = LOGIC + ["hc_cosim_top.sv"]
COSIM_PLUSARGS = ["+band=40", "+fine=30", "+integ=30.5", "+alpha=0.73", "+rho=0.0052", "+pull=40", "+dith=1",
                  "+preset_ps=1"]   # tests/rtl/tb_cosim.py's presets (not hc_digital's reset codes)

# (build name, top, parameters, sources, cocotb modules, plusargs)
# hc_tdc has 40 stages (cells/hc_tdc.spice, n_tdc); the decoder is also built at 64 to keep NTdc a parameter
TOPS = [
    ("decode_n40", "hc_tdc_decode", {"NTdc": 40}, ["hc_clock_gate.sv", "hc_tdc_decode.sv"], ["tb_decode"], []),
    ("decode_n64", "hc_tdc_decode", {"NTdc": 64}, ["hc_clock_gate.sv", "hc_tdc_decode.sv"], ["tb_decode"], []),
    ("filter", "hc_loop_filter", {}, ["hc_pkg.sv", "hc_clock_gate.sv", "hc_loop_filter.sv"], ["tb_filter"], []),
    ("digital_n40", "hc_digital", {"NTdc": 40}, LOGIC, ["tb_digital", "tb_acquire", "tb_modes"], []),
    ("cosim_n40", "hc_cosim_top", {"NTdc": 40}, COSIM, ["tb_cosim"], COSIM_PLUSARGS),
]

# Every case that must run, by module. A case missing from a results file is a failure.
EXPECTED = {
    "tb_decode": ["ideal_codes", "bubbles", "dither_added_back", "end_stops"],
    "tb_filter": ["arithmetic", "plan_gains", "saturation", "integrator_holds_at_end_stops", "load_and_keep",
                  "hold_mode", "cal_mode", "recentre_mode"],
    "tb_digital": ["direct_start_timing", "presets_and_dither", "dither_timing", "step_d25_plan_gains",
                   "step_d25_fast_gains", "endstop_pull_in_slow", "endstop_pull_in_fast"],
    "tb_acquire": ["cold_start_tt_027C_1v80", "cold_start_ss_125C_1v71", "cold_start_ss_n40C_1v71",
                   "cold_start_ff_n40C_1v89", "cal_g_too_low", "cal_g_too_high", "cal_tdc_never_moves",
                   "illegal_jstate_refused", "divider_stuck_illegal", "oscillator_never_starts"],
    "tb_modes": ["hold_and_resume", "reference_stopped", "reference_glitched", "reference_single_glitch",
                 "reference_far_off", "oscillator_stopped", "loss_by_frequency_count", "loss_by_end_stop",
                 "recentre_on_ramp", "bad_register_writes", "reset_no_unknown", "gated_blocks_wake"],
    "tb_cosim": ["presets_and_first_update"],
}


class BenchError(RuntimeError):
    """The bench could not run: no figure."""


def runner():
    """cocotb's Icarus runner; the project's Python (.venv, on PATH in CI) has cocotb."""
    try:
        from cocotb_tools.runner import Icarus
    except ImportError:
        print(f"rtl bench cannot run: cocotb is not installed for {sys.executable} (make .venv/bin first on PATH)",
              file=sys.stderr)
        sys.exit(2)
    return Icarus


def read_results(path):
    """{(module, case): passed} from a cocotb (JUnit) results file; an unreadable file raises BenchError."""
    try:
        tree = ET.parse(path)
    except (OSError, ET.ParseError) as error:
        raise BenchError(f"{path}: {error}") from None
    cases = {}
    for case in tree.getroot().iter("testcase"):
        name, module = case.get("name"), case.get("classname")
        if not name or not module:
            raise BenchError(f"{path}: a testcase without a name or classname")
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        cases[(module, name)] = not (failed or skipped)
    return cases


def judge(expected, cases):
    """(tests, failures, missing): every expected case counts; a failed, skipped or missing one is a failure."""
    missing = [f"{m}.{c}" for m, names in expected.items() for c in names if (m, c) not in cases]
    failed = [f"{m}.{c}" for m, names in expected.items() for c in names if cases.get((m, c)) is False]
    tests = sum(len(names) for names in expected.values())
    return tests, len(failed) + len(missing), missing, failed


COLD_CORNERS = ["tt_027C_1v80", "ss_125C_1v71", "ss_n40C_1v71", "ff_n40C_1v89"]


def cold_start_figures(path):
    """{figure: value} over the four corners' cold starts, or {} when a corner gave none."""
    try:
        rows = [json.loads(line) for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, ValueError):
        return {}
    by_corner = {row.get("corner"): row for row in rows}
    if not all(c in by_corner for c in COLD_CORNERS):
        return {}
    chosen = [by_corner[c] for c in COLD_CORNERS]
    return {"cold_lock_us_max": max(r["lock_us"] for r in chosen),
            "fll_residual_mhz_max": max(r["fll_residual_mhz"] for r in chosen),
            "cal_gain_error_pct_max": max(max(r["alpha_g_error_pct"], r["rho_g_error_pct"]) for r in chosen)}


def run_top(icarus, name, top, parameters, sources, modules, plusargs):
    """Build and run one top; returns its results {(module, case): passed}."""
    build = BUILD / name
    sim = icarus()
    sim.build(sources=[RTL / s for s in sources], hdl_toplevel=top, parameters=parameters,
              build_dir=build, always=True, timescale=("1ns", "1ps"), log_file=build / "build.log")
    results = build / "results.xml"
    figures = build / "figures.jsonl"
    for old in (results, figures):
        old.unlink(missing_ok=True)
    sim.test(test_module=modules, hdl_toplevel=top, build_dir=build, test_dir=build, results_xml=str(results),
             seed=1, log_file=build / "sim.log", plusargs=plusargs,
             extra_env={"N_TDC": str(parameters.get("NTdc", 40)), "RTL_FIGURES": str(figures)})
    if not results.exists():
        raise BenchError(f"{name}: no results file (see {build}/sim.log)")
    return read_results(results)


def main():
    began = time.time()
    icarus = runner()
    BUILD.mkdir(parents=True, exist_ok=True)
    # the cases, the chip and tests/rtl/reference.py are found on sys.path, which cocotb's runner hands to the simulator
    sys.path.insert(0, str(TESTS))
    total_tests = total_failures = 0
    figures = {}
    for name, top, parameters, sources, modules, plusargs in TOPS:
        try:
            cases = run_top(icarus, name, top, parameters, sources, modules, plusargs)
        except (BenchError, RuntimeError, subprocess.CalledProcessError, OSError) as error:
            print(f"rtl bench could not run: {error}", file=sys.stderr)
            return 2
        tests, failures, missing, failed = judge({m: EXPECTED[m] for m in modules}, cases)
        print(f"# {name} ({top} {parameters or ''}): {tests} cases, {failures} failed"
              + (f"; failed: {', '.join(failed)}" if failed else "")
              + (f"; did not run: {', '.join(missing)}" if missing else ""), flush=True)
        total_tests += tests
        total_failures += failures
        if "tb_acquire" in modules:
            figures = cold_start_figures(BUILD / name / "figures.jsonl")
    print(f"failures = {total_failures}")
    print(f"tests = {total_tests}")
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    from benches import logic_power   # it reads this module's LOGIC: imported here, not at the top
    try:
        power = logic_power.logic_power_mw(BUILD / "power")
    except (logic_power.PowerError, OSError, KeyError) as error:
        print(f"logic power failed: {error}", file=sys.stderr)
    else:
        for key in ("logic_power_mw", "logic_flops", "logic_clock_gates"):
            print(f"{key} = {power[key]:.4g}")
    print(f"wall_min = {(time.time() - began) / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
