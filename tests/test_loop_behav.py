"""The behavioural loop (benches/loop_behav.sp): the real logic in d_cosim around behavioural blocks locks.

Compiles hc_cosim_top for Icarus into the run folder, runs the deck at the corner of HC_CORNER (tt by
default) through model.deck, and checks the start (reference edge 100 +- 10 ps from the lock point), the
length (>= 45 cycles after release), the lock (largest |STOP - START| over the last 10 cycles within the
lock row's 40 ps) and the per-cycle file. About 4 minutes on one core.
"""

import subprocess
from pathlib import Path

import pytest

from model import deck

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/hc_dither.sv", "rtl/hc_tdc_decode.sv", "rtl/hc_loop_filter.sv", "rtl/hc_digital.sv", "rtl/hc_cosim_top.sv"]
N_TDC = 64
RUN = "loop_behav"
LOCK_LIMIT_PS = 40.0       # the lock rows' limit (loop.phase_error_ps)
START_PS, START_TOL_PS = 100.0, 10.0
MIN_CYCLES = 45


def compile_logic(folder):
    """iverilog into the folder where ngspice runs (d_cosim's sim_args name the .vvp file there)."""
    command = ["iverilog", "-g2012", "-s", "hc_cosim_top", f"-P", f"hc_cosim_top.NTdc={N_TDC}",
               "-o", str(folder / "hc_cosim_top.vvp"), *[str(ROOT / f) for f in RTL]]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, f"iverilog failed: {done.stdout}{done.stderr}"


@pytest.fixture(scope="module")
def loop_run():
    folder = deck.workdir(RUN)
    for stale in ("stop_minus_start.txt", "hc_cosim_top.vvp"):
        (folder / stale).unlink(missing_ok=True)
    compile_logic(folder)
    figures, log = deck.run("benches/loop_behav.sp", name=RUN)
    return figures, log, folder


def test_starts_100_ps_from_lock(loop_run):
    figures, _, _ = loop_run
    assert abs(figures["phase_start_ps"] - START_PS) <= START_TOL_PS, f"start at {figures['phase_start_ps']:.1f} ps"


def test_runs_45_cycles(loop_run):
    figures, _, _ = loop_run
    assert figures["cycles"] >= MIN_CYCLES


def test_locks(loop_run):
    figures, _, _ = loop_run
    assert figures["phase_error_ps"] <= LOCK_LIMIT_PS, f"phase_error_ps = {figures['phase_error_ps']:.1f}"


def test_per_cycle_file(loop_run):
    figures, _, folder = loop_run
    rows = [line.split() for line in (folder / "stop_minus_start.txt").read_text().split("\n")[1:] if line.strip()]
    assert len(rows) == int(figures["cycles"]), "one row a cycle after release"
    phase = [float(value) for _, value in rows]
    assert max(abs(p) for p in phase[-10:]) == pytest.approx(figures["phase_error_ps"], abs=0.01)
    # the loop acted: the phase came down from the start, and not by a slip of a whole period
    assert abs(phase[0]) > 2 * max(abs(p) for p in phase[-10:]), "no pull-in from the 100 ps start"
    assert max(abs(p) for p in phase) < 2 * START_PS, "the phase ran away before it came back"
