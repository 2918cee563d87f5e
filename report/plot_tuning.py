"""Plot hc_dco's tuning curves, f(b, 0) and f(b, 127) for every band b, at the corners that were run.

Reads the record that benches/meas_oscillator.py leaves in each run folder (osc_tuning/tuning.json:
the anchors and the fitted tuning law of that run) and writes doc/tuning.png, naming the run in
its title. It plots runs; it measures nothing.

    .venv/bin/python -m report.plot_tuning                      # the last signoff run's corners (else build/dev's)
    .venv/bin/python -m report.plot_tuning path/to/tuning.json ...
"""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from report.results_table import netlist_of  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("records", nargs="*", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "tuning.png")
    args = parser.parse_args(argv)
    # the last sign-off run's blocks bench at each corner, else the runs by hand (the blocks bench runs each
    # measurement in a folder of its own: oscillator/osc_tuning)
    records = args.records or sorted((ROOT / "build" / "signoff" / "hairline" / "spec" / "blocks").glob(
        "*/oscillator/osc_tuning/tuning.json")) or sorted((ROOT / "build" / "dev").glob("*/oscillator/osc_tuning/tuning.json"))
    if not records:
        raise SystemExit("no tuning records: run the oscillator measurement first")
    runs = [json.loads(path.read_text()) for path in records]
    fig, ax = plt.subplots(figsize=(7.5, 4.8), dpi=90)
    for run, colour in zip(runs, ["C0", "C3", "C2", "C1", "C4", "C5"]):
        bands = range(len(run["f_fine0_hz"]))
        ax.plot(bands, [f / 1e9 for f in run["f_fine0_hz"]], "-", color=colour, lw=1, label=f"{run['corner']}: fine 0")
        ax.plot(bands, [f / 1e9 for f in run["f_fine127_hz"]], "--", color=colour, lw=1, label=f"{run['corner']}: fine 127")
        ax.plot([a[0] for a in run["anchors"]], [a[2] / 1e9 for a in run["anchors"]], "o", color=colour, ms=3)
    ax.axhspan(3.90, 4.10, color="0.9", zorder=0, label="3.90-4.10 GHz")
    ax.set_xlabel("band code")
    ax.set_ylabel("frequency (GHz)")
    how = sorted({run.get("run", "unrecorded").split(" at ")[0] for run in runs})
    dates = sorted({run.get("run", "").rsplit(", ", 1)[-1] for run in runs})
    corners = ", ".join(run["corner"] for run in runs)
    ax.set_title(f"hc_dco tuning, {netlist_of('blocks')} (dots: free-running anchors; lines: fitted law)\n"
                 f"runs: {'; '.join(how)}, at {corners} ({', '.join(dates)})", fontsize=8)
    ax.legend(fontsize=6, ncol=2, loc="upper left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
