"""The `rtl` bench: the logic's cocotb cases on Icarus Verilog, counted.

Builds each top of rtl/ under build/rtl with cocotb's Python runner, runs its cases from
tests/rtl (tb_decode, tb_filter, tb_digital, against tests/rtl/reference.py) and prints

    failures = N      cases that failed (a failing case stays in and counts)
    tests = M         cases run

It exits non-zero only when the bench could not run: a build that fails, a results file that
is missing or unread, or a top that ran no case. No corner bears on RTL (no_corners).

    python3 -m benches.rtl_bench            # from the project's root; signoff sim signoff/hairline.toml rtl
"""

import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
TESTS = ROOT / "tests" / "rtl"
RTL = ROOT / "rtl"

# (build name, top, parameters, sources, cocotb module)
LOGIC = ["hc_dither.sv", "hc_tdc_decode.sv", "hc_loop_filter.sv", "hc_digital.sv"]
# hc_tdc has 40 stages (cells/hc_tdc.spice, n_tdc); the decoder is also built at 64 to keep NTdc a parameter
TOPS = [
    ("decode_n40", "hc_tdc_decode", {"NTdc": 40}, ["hc_tdc_decode.sv"], "tb_decode"),
    ("decode_n64", "hc_tdc_decode", {"NTdc": 64}, ["hc_tdc_decode.sv"], "tb_decode"),
    ("filter", "hc_loop_filter", {}, ["hc_loop_filter.sv"], "tb_filter"),
    ("digital_n40", "hc_digital", {"NTdc": 40}, LOGIC, "tb_digital"),
]


def runner():
    """cocotb's Icarus runner; the project's Python (.venv, on PATH in CI) has cocotb."""
    try:
        from cocotb_tools.runner import Icarus, get_results
    except ImportError:
        print(f"rtl bench cannot run: cocotb is not installed for {sys.executable} (make .venv/bin first on PATH)",
              file=sys.stderr)
        sys.exit(2)
    return Icarus, get_results


def run_top(runner_cls, get_results, name, top, parameters, sources, module):
    """Build and run one top; returns (tests, failures)."""
    build = BUILD / name
    runner = runner_cls()
    runner.build(sources=[RTL / s for s in sources], hdl_toplevel=top, parameters=parameters,
                 build_dir=build, always=True, timescale=("1ns", "1ps"), log_file=build / "build.log")
    results = build / "results.xml"
    if results.exists():
        results.unlink()
    runner.test(test_module=module, hdl_toplevel=top, build_dir=build, test_dir=build, results_xml=str(results),
                seed=1, log_file=build / "sim.log", extra_env={"N_TDC": str(parameters.get("NTdc", 40))})
    if not results.exists():
        raise RuntimeError(f"{name}: no results file (see {build}/sim.log)")
    tests, failures = get_results(results)
    if tests == 0:
        raise RuntimeError(f"{name}: ran no case (see {build}/sim.log)")
    return tests, failures


def main():
    began = time.time()
    Icarus, get_results = runner()

    BUILD.mkdir(parents=True, exist_ok=True)
    # the cases and tests/rtl/reference.py are found on sys.path, which cocotb's runner hands to the simulator
    sys.path.insert(0, str(TESTS))
    total_tests = total_failures = 0
    for name, top, parameters, sources, module in TOPS:
        try:
            tests, failures = run_top(Icarus, get_results, name, top, parameters, sources, module)
        except (RuntimeError, subprocess.CalledProcessError, OSError) as error:
            print(f"rtl bench could not run: {error}", file=sys.stderr)
            return 2
        print(f"# {name} ({top} {parameters or ''}): {tests} cases, {failures} failed", flush=True)
        total_tests += tests
        total_failures += failures
    print(f"failures = {total_failures}")
    print(f"tests = {total_tests}")
    print(f"wall_min = {(time.time() - began) / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
