"""The project's plots (doc/*.png), each made from the run folders of a sign-off run.

    python3 -m report.plots lock     # doc/lock_tt.png from the settle and loop benches' runs at tt
    python3 -m report.plots all      # every plot whose runs are there

The lock plot shows both of the loop's runs (the specification, 'The loop's two runs') from the same kind
of start: the settling run (bench settle: behavioural oscillator and dividers, the rest transistors) over
its >= 40 cycles, and the transistor run (bench loop: every analog block) over its ten with the model's run
from the same start (model_match), and the fine code on the bank at each START below. A plot is made only from runs that exist; a missing run is an error, never
an empty plot. Its title names the runs that made it.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TT = "tt_027C_1v80"
# signoff run, then signoff sim (while designing): each bench's run folders
RUNS = {"signoff run": ROOT / "build/signoff/hairline/spec", "signoff sim": ROOT / "build/signoff/hairline.sim.{bench}/spec"}
LOCK_LIMIT_PS = 40.0


def newest_run(bench, run, corner=TT):
    """(folder, label) of the newest run folder of a bench at the corner that holds edges.txt."""
    found = [(Path(str(path).format(bench=bench)) / bench / corner / run, label) for label, path in RUNS.items()]
    found = [(folder, label) for folder, label in found if (folder / "edges.txt").exists()]
    if not found:
        raise FileNotFoundError(f"no {bench} run at {corner} with edges.txt ({run}) under build/signoff")
    return max(found, key=lambda pair: (pair[0] / "edges.txt").stat().st_mtime)


def read_codes(folder):
    """{cycle: fine code at START} from codes.txt."""
    rows = [line.split() for line in (folder / "codes.txt").read_text().split("\n")[1:] if line.strip()]
    return {int(float(cycle)): float(code) for cycle, code in rows}


def plot_lock(out=ROOT / "doc" / "lock_tt.png"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from benches.loop import RELEASE_CYCLE, read_edges
    from report.results_table import netlist_of
    runs = [("settle", "settle_run", "settling run (settle)", "o-"), ("loop", "loop_run", "transistor run (loop)", "s-")]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True, height_ratios=[2, 1])
    labels = []
    for bench, run, name, style in runs:
        folder, label = newest_run(bench, run)
        labels.append(f"{bench}: {label}")
        edges = read_edges(folder)
        after = [(cycle - RELEASE_CYCLE, phi) for cycle, _, _, phi in edges if cycle >= RELEASE_CYCLE]
        top.plot([c for c, _ in after], [p for _, p in after], style, ms=3, lw=1, label=name)
        codes = read_codes(folder)
        bottom.step([c - RELEASE_CYCLE for c in sorted(codes) if c >= RELEASE_CYCLE],
                    [codes[c] for c in sorted(codes) if c >= RELEASE_CYCLE], where="post", lw=1, label=name)
        model = folder / "model_phi.txt"
        if bench == "loop" and model.exists():
            rows = [line.split() for line in model.read_text().split("\n")[1:] if line.strip()]
            top.plot([int(c) - RELEASE_CYCLE for c, _ in rows if int(c) >= RELEASE_CYCLE],
                     [float(p) for c, p in rows if int(c) >= RELEASE_CYCLE], "s--", ms=2, lw=0.8, color="0.4",
                     label="model from the transistor run's start")
        if bench == "settle":
            last = after[-10:]
            top.axvspan(last[0][0] - 0.5, last[-1][0] + 0.5, color="0.9", label="last 10 cycles (the lock figure)")
    for sign in (1, -1):
        top.axhline(sign * LOCK_LIMIT_PS, color="r", ls="--", lw=0.8, label="lock rows' limit" if sign > 0 else None)
    top.axhline(0, color="k", lw=0.5)
    top.set_ylabel("STOP - START at the TDC (ps)")
    top.legend(fontsize=7, loc="upper right")
    bottom.set_xlabel("reference cycles after release")
    bottom.set_ylabel("fine code")
    top.set_title(f"The loop's two runs at {TT}, {netlist_of('loop')} ({'; '.join(labels)})", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("which", choices=["lock", "all"])
    parser.parse_args(argv)
    try:
        plot_lock()
    except FileNotFoundError as error:
        print(f"no plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
