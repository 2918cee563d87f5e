"""The `blocks` bench: every block measured at the sign-off corner, the measurements side by side.

Each measurement is a module of benches/ with measure() -> {figure: value}; it runs plain decks of
benches/ through benches.deck and works the figures out of what they print. A measurement whose measure()
takes `measured` is handed the figures of the measurements it needs (NEEDS), measured before it in this run,
at this corner (the phase noise takes the oscillator's 4.000 GHz codes and the regulator's noise from there);
nothing is kept between runs. Each measurement starts once all it needs has ended, in a thread and a folder of
its own (the measurement's name under the run's folder), and runs its independent decks side by side
(deck.side_by_side). The bench runs at most SLOTS simulator processes at once, each one ngspice (or Icarus)
thread; a run waiting for a slot goes in the order of MEASUREMENTS, the longest chain first (oscillator and
regulator, then the phase noise, then the loop model), so that chain is never held up by shorter ones. Figures
are printed as `name = number` as each measurement ends, then the bench's own wall time.

    python3 -m benches.blocks                      # under signoff: every measurement
    HC_CORNER=ss_125C_1v71 python3 -m benches.blocks --only regulator   # by hand, while designing
"""

import argparse
import concurrent.futures
import importlib
import inspect
import sys
import time

from benches import deck

# Simulator processes at once. Under signoff the bench has one core of the sign-off's count, and the four corners'
# runs start together with the tdc bench's, so the first minutes run about 2.5 processes a core; once they end, and
# when a planted fault reruns this bench alone, corner after corner, the bench has the machine to itself.
SLOTS = 4

# In the order they are started when ready (the longest chain first).
MEASUREMENTS = {
    "oscillator": "benches.meas_oscillator",
    "regulator": "benches.meas_regulator",
    "phase_noise": "benches.meas_phase_noise",
    "tdc": "benches.meas_tdc",
    "tdc_noise": "benches.meas_tdc_noise",    # the TDC's and retime flops' noise, the TDC's lock point on the supplies
    "buffer": "benches.meas_buffer",
    "kick": "benches.meas_kick",
    "stability": "benches.meas_stability",
    "reference": "benches.meas_reference",
    "divider": "benches.meas_divider",
    "loop_model": "benches.meas_loop_model",  # last: its record takes the figures of every module above
}

# What each measurement takes from the others (the figures its measure(measured) reads).
NEEDS = {
    "buffer": {"oscillator"},                 # the 4.000 GHz codes
    "stability": {"regulator"},               # the core's admittance at hc_ldo's set point
    "reference": {"regulator"},               # the clock rail's rejection at 1 MHz
    "phase_noise": {"oscillator", "regulator"},   # the codes; the regulator's noise
    "kick": {"oscillator"},                   # the codes and swing
    "tdc_noise": {"oscillator"},              # the swing
    "loop_model": set(MEASUREMENTS) - {"loop_model"},
}


def run_one(name, given):
    """One measurement in its own folder, handed `given` (the figures measured before it was started): (its
    figures, its error or None, its minutes)."""
    began = time.time()
    deck.set_scope(name, priority=list(MEASUREMENTS).index(name))
    function = importlib.import_module(MEASUREMENTS[name]).measure
    try:
        figures = function(given) if "measured" in inspect.signature(function).parameters else function()
        error = None
    except deck.DeckError as failure:
        figures, error = {}, failure
    return figures, error, (time.time() - began) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--only", nargs="*", choices=sorted(MEASUREMENTS), help="measure these alone (designing)")
    parser.add_argument("--slots", type=int, default=SLOTS, help="simulator processes at once (each one thread)")
    args = parser.parse_args(argv)
    deck.set_slots(args.slots)
    start, failed, measured = time.time(), [], {}
    todo = [name for name in MEASUREMENTS if not args.only or name in args.only]
    running = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(MEASUREMENTS)) as pool:
        while todo or running:
            pending = set(todo) | set(running.values())
            for name in [n for n in todo if not NEEDS.get(n, set()) & pending]:
                todo.remove(name)
                running[pool.submit(run_one, name, dict(measured))] = name
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                name = running.pop(future)
                figures, error, minutes = future.result()
                if error is not None:
                    failed.append(f"{name}: {error}")
                measured |= figures
                for key, value in figures.items():
                    print(f"{key} = {value:.6g}")
                print(f"# {name}: {len(figures)} figures in {minutes:.2f} min", flush=True)
    print(f"wall_min = {(time.time() - start) / 60:.3f}")
    if failed:
        for line in failed:
            print(f"simulation failed: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
