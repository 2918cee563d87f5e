"""The `core` bench of the drawn oscillator core (signoff/hairline_core.toml, row core_tuning): how far the
core's tuning reaches past 3.90-4.10 GHz on the coil model, loaded as hc_dco loads it.

    range_margin_mhz = min(3900 - f_low_mhz, f_high_mhz - 4100)

f_low is the lowest frequency of any band at fine code 0, f_high the highest of any band at fine code 127.

What runs: benches/osc_free.sp, the blocks bench's free-running oscillator deck, on hc_dco's level
(levels/hc_dco.spice): the coil (cells/hc_coil.spice, its series loss from the corner's q_coil), the core
from $SIGNOFF_NETLIST, and the three hc_buf clock buffers on vclk driving the serialiser's 70 fF on clk_p and
clk_n and 20 fF of divider input on clk_div. The configuration holds hc_osc_core alone, so its netlist is the
core's (extracted once the layout key is set, its schematic before), and this bench brings hc_coil and hc_buf
itself from cells/ (OWN_CELLS: deck.compose keeps the deck's own includes of those two and refuses a netlist
that defines them again). vreg (0.8 V) and vclk (1.50 V) are ideal, as on the blocks bench's tuning anchors:
the row judges the core's tuning, not the regulator's set point. Codes are logic levels on the corner's vdd.
Windows and steps are the blocks bench's (benches/meas_oscillator.py): 8 cycles from 1.0 ns after the kick,
and again 0.8 ns after a fine step; trap at 5 ps. Trap reads an LC frequency ~0.1 % low at that step (the
deck's header); figures are as simulated.

Which codes, and why they bound every code. Every band bit set to 1 opens its units and every fine cell set
(fineb_k = 0) leaves its MOS capacitors depleted: each closed coarse unit and each inverted fine cell adds
capacitance across the same coil, so with 1/f^2 ~ L C the frequency falls monotonically as either code falls,
as long as nothing else moves. One thing does: band_5's tail switch runs bands 0-31 and 32-63 at different
swings, which moves the tank's large-signal capacitance at the carry 31 -> 32 (band 32 at fine 0 runs 26.8 MHz
below band 31 at fine 0 at ff_n40C_1v89 on the drawn core: the bands bench, benches/bands.py). Within
each half the tail is fixed and the law is monotone in both codes, so each half's lowest frequency is its first
band at fine 0 and its highest its last band at fine 127: f_low is the lower of (0, 0) and (32, 0), f_high the
higher of (31, 127) and (63, 127), and this bench measures all four. The blocks bench's tuning laws (one a
half, fitted to free-running anchors at six bands) and its band overlap (least 50.7-69.9 % at the four corners
in the second release's run of record) show each half monotone on the schematic at every corner. This bench
checks it where the drawn core could still break it,
at the ends: band 1 at fine 0 must run above band 0 at fine 0, band 62 at fine 127 below band 63 at fine
127, and bands 0 and 63 each higher at fine 127 than at fine 0. If any fails, the extremes are not known to
be the extremes, and the bench exits 1 with no figure.

Why not every code: all 64 bands at both fine ends are 64 transients a corner, and the configuration runs at
four corners inside CI's 60 minutes on 8 cores, on an extracted core slower to simulate than the schematic;
six transients (two at a time, SLOTS) give the row's figure and its checks.

Every figure is worked out of the run's record (core_tuning/record.json: what the decks printed) by
figures(record), tested on records with known answers (tests/test_core.py).

    python3 -m benches.core                               # under signoff (signoff sim signoff/hairline_core.toml core)
    HC_CORNER=ss_125C_1v71 python3 -m benches.core        # by hand, while designing (the core from cells/)
"""

import datetime
import json
import math
import os
import sys
from pathlib import Path

from benches import deck
from benches import meas_oscillator

N_BAND, N_FINE = meas_oscillator.N_BAND, meas_oscillator.N_FINE
F_LOW_LIMIT_MHZ, F_HIGH_LIMIT_MHZ = 3900.0, 4100.0  # the range to cover at every corner (the specification)
OWN_CELLS = ("hc_coil", "hc_buf")  # hc_dco's cells that the configuration's netlist (hc_osc_core alone) lacks
SLOTS = 2  # simulator processes at once: the bench's share of CI's 8 cores with its four corners side by side
B_TAIL = meas_oscillator.B_TAIL  # the first band of the upper half (band_5 = 1: the pair's tail switch opens)
# (band, fine, fine after the step or None): each half's ends, bands 0 and 63 with their other fine end in the same
# transient; and the neighbours that show the ends are the ends
RUNS = [(0, 0, N_FINE), (N_BAND - 1, 0, N_FINE), (B_TAIL - 1, N_FINE, None), (B_TAIL, 0, None),
        (1, 0, None), (N_BAND - 2, N_FINE, None)]
COLUMNS = "band fine f_hz swing_vpp drift_ppm i_core_ma"


class RecordError(deck.DeckError):
    """A record that is missing, garbled or does not hold what the figures need, or extremes that are not."""


# ---- deck runs ----------------------------------------------------------------------------------------

def free_run(band, fine_a, fine_b):
    """benches/osc_free.sp at (band, fine_a) [then fine_b]: rows [band, fine, f_hz, swing_vpp, drift_ppm, i_core_ma]."""
    run = meas_oscillator.free_run(band, fine_a, fine_b, name=f"core_b{band}_f{fine_a}", own_cells=OWN_CELLS)
    rows = [[band, fine_a, run["f1_hz"], run["swing1_vpp"], run["drift1_ppm"], run["i_core1_ma"]]]
    if fine_b is not None:
        rows.append([band, fine_b, run["f2_hz"], run["swing2_vpp"], run["drift2_ppm"], None])
    return rows


# ---- the figures, from the record --------------------------------------------------------------------

def read_record(path):
    """The run's record (JSON); a missing or garbled file, or one whose rows are not numbers, raises RecordError."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"core record {path}: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("rows"), list):
        raise RecordError(f"core record {path} has no list of rows")
    for row in record["rows"]:
        if not isinstance(row, list) or len(row) != len(COLUMNS.split()):
            raise RecordError(f"core record {path}: a row that is not [{COLUMNS}]: {row!r}")
        if not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
                   for x in row[:5]) or row[2] <= 0:
            raise RecordError(f"core record {path}: a row that is not numbers with a positive frequency: {row!r}")
    return record


def _frequency_hz(freq, band, fine):
    try:
        return freq[(band, fine)]
    except KeyError:
        raise RecordError(f"the core record has no run at band {band}, fine {fine}") from None


def check_extremes(freq):
    """Raise RecordError unless band 0 at fine 0 and band 63 at fine 127 are the ends of the law (the header)."""
    top, last = N_BAND - 1, N_FINE
    checks = [
        ("band 1 above band 0 at fine 0", (1, 0), (0, 0)),
        (f"band {top} above band {top - 1} at fine {last}", (top, last), (top - 1, last)),
        (f"band 0 higher at fine {last} than at fine 0", (0, last), (0, 0)),
        (f"band {top} higher at fine {last} than at fine 0", (top, last), (top, 0)),
    ]
    broken = []
    for what, high, low in checks:
        f_high, f_low = _frequency_hz(freq, *high), _frequency_hz(freq, *low)
        if not f_high > f_low:
            broken.append(f"{what}: {f_high / 1e6:.3f} MHz against {f_low / 1e6:.3f} MHz")
    if broken:
        raise RecordError("the tuning law is not monotone at its ends, so the extreme codes do not bound every code: "
                          + "; ".join(broken))


def range_margin_mhz(f_low_mhz, f_high_mhz):
    """(margin, low margin, high margin) in MHz: the lesser of 3900 - f_low and f_high - 4100 (negative: missed)."""
    low, high = F_LOW_LIMIT_MHZ - f_low_mhz, f_high_mhz - F_HIGH_LIMIT_MHZ
    return min(low, high), low, high


def figures(record):
    """Every figure of the core bench from its record (read_record). f_low is the lowest fine-0 frequency and
    f_high the highest fine-127 frequency of the runs, once check_extremes holds."""
    try:
        return _figures(record)
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise RecordError(f"core record: {error!r} missing or malformed") from None


def _figures(record):
    rows = record["rows"]
    need = [(0, 0), (0, N_FINE), (N_BAND - 1, 0), (N_BAND - 1, N_FINE), (B_TAIL - 1, N_FINE), (B_TAIL, 0)]
    freq = {(int(row[0]), int(row[1])): float(row[2]) for row in rows}
    if len(freq) != len(rows):
        raise RecordError("the core record holds a code twice")
    for code in need:
        _frequency_hz(freq, *code)
    check_extremes(freq)
    f_low_mhz = min(f for (_, fine), f in freq.items() if fine == 0) / 1e6
    f_high_mhz = max(f for (_, fine), f in freq.items() if fine == N_FINE) / 1e6
    margin, low, high = range_margin_mhz(f_low_mhz, f_high_mhz)
    by_code = {(int(row[0]), int(row[1])): row for row in rows}
    return {
        "f_low_mhz": f_low_mhz,
        "f_high_mhz": f_high_mhz,
        "range_margin_mhz": margin,
        "low_margin_mhz": low,
        "high_margin_mhz": high,
        "coarse_step_low_mhz": (freq[(1, 0)] - freq[(0, 0)]) / 1e6,
        "coarse_step_high_mhz": (freq[(N_BAND - 1, N_FINE)] - freq[(N_BAND - 2, N_FINE)]) / 1e6,
        "fine_range_low_mhz": (freq[(0, N_FINE)] - freq[(0, 0)]) / 1e6,
        "fine_range_high_mhz": (freq[(N_BAND - 1, N_FINE)] - freq[(N_BAND - 1, 0)]) / 1e6,
        "swing_low_vpp": float(by_code[(0, 0)][3]),
        "swing_high_vpp": float(by_code[(N_BAND - 1, N_FINE)][3]),
        "drift_max_ppm": float(max(row[4] for row in rows)),
    }


# ---- the measurement ---------------------------------------------------------------------------------

def measure():
    rows = [row for run in deck.side_by_side(lambda code: free_run(*code), RUNS) for row in run]
    how = "under signoff" if "SIGNOFF_DIR" in os.environ else "python3 -m benches.core, by hand"
    record = {
        "corner": deck.corner_name(), "run": f"{how} at {deck.corner_name()}, {datetime.date.today()}",
        "netlist": os.environ.get("SIGNOFF_NETLIST") or str(deck.drawn_netlist("hc_osc_core") or "cells/hc_osc_core.spice"),
        "columns": COLUMNS, "rows": rows,
    }
    folder = deck.workdir("core_tuning")
    (folder / "record.json").write_text(json.dumps(record, indent=1))
    return figures(read_record(folder / "record.json"))


def main():
    return deck.command_main(measure, SLOTS)


if __name__ == "__main__":
    sys.exit(main())
