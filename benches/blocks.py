"""The `blocks` bench: every block measured at the sign-off corner, one deck after another.

Each measurement is a module of benches/ with measure() -> {figure: value}; it runs plain decks of
benches/ through benches.deck and works the figures out of what they print. A measurement whose measure()
takes `measured` is handed the figures measured before it in this run, at this corner (the phase noise
takes the oscillator's 4.000 GHz codes and the regulator's noise from there); nothing is kept between runs. Figures are printed as
`name = number`, then the bench's own wall time. One ngspice run at a time (the bench is one worker).

    python3 -m benches.blocks                      # under signoff: every measurement
    HC_CORNER=ss_125C_1v71 python3 -m benches.blocks --only regulator   # by hand, while designing
"""

import argparse
import importlib
import inspect
import sys
import time

from benches import deck

# In order: the oscillator's supply admittance feeds the regulator's rejection, so it comes first.
MEASUREMENTS = {
    "oscillator": "benches.meas_oscillator",
    "buffer": "benches.meas_buffer",
    "regulator": "benches.meas_regulator",
    "stability": "benches.meas_stability",
    "phase_noise": "benches.meas_phase_noise",
    "divider": "benches.meas_divider",
    "reference": "benches.meas_reference",
    "tdc": "benches.meas_tdc",
    "kick": "benches.meas_kick",              # the oscillator's lock codes and swing, measured above
    "tdc_noise": "benches.meas_tdc_noise",    # the TDC's and retime flops' noise, the TDC's lock point on the supplies
    "loop_model": "benches.meas_loop_model",  # last: its record takes the figures of every module above
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--only", nargs="*", choices=sorted(MEASUREMENTS), help="measure these alone (designing)")
    args = parser.parse_args(argv)
    start, failed, measured = time.time(), [], {}
    for name, module in MEASUREMENTS.items():
        if args.only and name not in args.only:
            continue
        began = time.time()
        try:
            function = importlib.import_module(module).measure
            figures = function(measured) if "measured" in inspect.signature(function).parameters else function()
        except deck.DeckError as error:
            failed.append(f"{name}: {error}")
            continue
        measured |= figures
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
        print(f"# {name}: {len(figures)} figures in {(time.time() - began) / 60:.2f} min", flush=True)
    print(f"wall_min = {(time.time() - start) / 60:.3f}")
    if failed:
        for line in failed:
            print(f"simulation failed: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
