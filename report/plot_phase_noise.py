"""Plot the oscillator's phase noise by source against offset, 10 kHz to 100 MHz, from one run's record.

The record is the one benches/meas_phase_noise.py writes in its run folder (pn_record/phase_noise.json) when
the blocks bench measures phase_noise at a corner; nothing is computed here but the plot.

    HC_CORNER=tt_027C_1v80 .venv/bin/python -m benches.blocks --only phase_noise
    HC_CORNER=tt_027C_1v80 .venv/bin/python -m report.plot_phase_noise            # -> doc/phase_noise.png
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches import deck  # noqa: E402

OUT = deck.ROOT / "doc" / "phase_noise.png"
LABELS = {"pair": "cross-coupled pair", "tank": "coil (tank loss)", "bank": "banks, switches, drivers",
          "buf": "clock buffers on the tank", "vreg": "vreg noise via pushing", "other": "other devices"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--record", type=Path, help="a phase_noise.json (default: this corner's run folder)")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    signed = deck.ROOT / "build" / "signoff" / "hairline" / "spec" / "blocks" / deck.corner_name() / "phase_noise" / "pn_record"
    path = args.record or (signed if signed.is_dir() else deck.workdir("phase_noise") / "pn_record") / "phase_noise.json"
    if not path.is_file():
        print(f"no record at {path}: run the blocks bench's phase_noise first", file=sys.stderr)
        return 1
    rec = json.loads(path.read_text())
    fig, ax = plt.subplots(figsize=(7.0, 4.6), dpi=100)
    f = rec["offsets_hz"]
    for name, curve in rec["curves_dbc"].items():
        ax.semilogx(f, curve, label=f"{LABELS.get(name, name)} ({rec['figures'].get(f'pn_{name}_1mhz_dbc', float('nan')):.1f})")
    ax.semilogx(f, rec["total_dbc"], "k", lw=2, label=f"total ({rec['figures']['pn_1mhz_dbc']:.1f} at 1 MHz)")
    ax.semilogx(f, rec["leeson_dbc"], "k:", label=f"Leeson, coil Q alone, F = 1 ({rec['figures']['pn_leeson_1mhz_dbc']:.1f})")
    ax.set_xlim(f[0], f[-1])
    top = max(max(rec["total_dbc"]), max(rec["leeson_dbc"]))
    ax.set_ylim(top - 90, top + 5)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    fig_ = rec["figures"]
    ax.set_title(f"hc_dco phase noise by source: {rec['corner']}, band {rec['band']} fine {rec['fine']}, "
                 f"{fig_['f_isf_ghz']:.3f} GHz, vreg noise {rec['vreg_noise_v_rthz'] * 1e9:.0f} nV/rtHz (plan budget)\n"
                 f"run: {rec['run']}", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7.5, loc="lower left")
    fig.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
