"""The project's plots (doc/*.png), each made from the run folders of a sign-off run.

    python3 -m report.plots lock     # doc/lock_tt.png from the loop bench's run at tt
    python3 -m report.plots all      # every plot whose runs are there

A plot is made only from a run that exists; a missing run is an error, never an empty plot. Each plot's
title names the run that made it.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TT = "tt_027C_1v80"
# signoff run, then signoff sim (the README's main command)
RUNS = {"signoff run": ROOT / "build/signoff/hairline/spec", "signoff sim": ROOT / "build/signoff/hairline.sim.loop/spec"}
LOCK_LIMIT_PS = 40.0


def loop_run(corner=TT):
    """(folder, label) of the newest loop run at the corner."""
    found = [(path / "loop/{}/loop_run".format(corner), label) for label, path in RUNS.items()]
    found = [(folder, label) for folder, label in found if (folder / "edges.txt").exists()]
    if not found:
        raise FileNotFoundError(f"no loop run at {corner} with edges.txt under {', '.join(str(p) for p in RUNS.values())}")
    return max(found, key=lambda pair: (pair[0] / "edges.txt").stat().st_mtime)


def plot_lock(out=ROOT / "doc" / "lock_tt.png"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from benches.loop import RELEASE_CYCLE, read_edges
    folder, label = loop_run()
    edges = read_edges(folder)
    after = [(cycle - RELEASE_CYCLE, phi) for cycle, _, _, phi in edges if cycle >= RELEASE_CYCLE]
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot([c for c, _ in after], [p for _, p in after], "o-", ms=3, lw=1)
    last = after[-10:]
    ax.axvspan(last[0][0] - 0.5, last[-1][0] + 0.5, color="0.9", label="last 10 cycles (the lock figure)")
    for sign in (1, -1):
        ax.axhline(sign * LOCK_LIMIT_PS, color="r", ls="--", lw=0.8, label="lock row's limit" if sign > 0 else None)
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("reference cycles after release")
    ax.set_ylabel("STOP - START at the TDC (ps)")
    ax.set_title(f"Transistor loop, {TT}, schematic netlist ({label})", fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out.relative_to(ROOT)} from {folder.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("which", choices=["lock", "all"])
    args = parser.parse_args(argv)
    try:
        plot_lock()
    except FileNotFoundError as error:
        print(f"no plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
