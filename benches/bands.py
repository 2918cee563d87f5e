"""The `bands` bench (row band_overlap_carries): the overlap of adjacent coarse bands, measured directly on hc_dco
with the extracted core, at the carries of the band code and over every pair of bands that reaches 3.90-4.10 GHz.

    overlap(b) = (f(b,127) - f(b+1,0)) / (f(b,127) - f(b,0)) x 100        (%; a gap between the bands reads negative)

f(b, n) is the frequency of hc_dco held at band b and fine code n. The specification (Oscillator tuning) asks that
adjacent coarse bands overlap by at least 30 % at every corner. The blocks bench's band_overlap takes f from a smooth
tuning law fitted through six anchor bands, which cannot show a bit-weight error: a bit whose units switch too little
or too much capacitance moves only the pairs where that bit carries. Here every f is its own transient.

What runs: benches/osc_band.sp, one transient a code (band, fine), each from its own DC point with the code held as
DC logic levels: hc_dco on hc_bias, hc_ldo and hc_ldo_clk from the one supply, clk_p and clk_n into 70 fF, clk_div
into the first hc_div2 and the 4 GHz retime flop as hc_pll loads it. The figure is the frequency of its second
window of N_CYC cycles; the first window, just before it, shows the drift. A code measured once is never run again.
No code is stepped inside a run: with the fine code stepped 0 -> 127 inside the transient (osc_band.sp by hand at
ss_n40C_1v71, band 47, 2026-12-22), the 8 cycles from 0.8 ns after the step read 3937.54 MHz where the held-code run
read 3938.16 MHz over the same time (the stepped run's windows from 1.6 ns after the step on: 3938.06-3938.12 MHz),
which would read the pair 47 -> 48 at 21.6 % in place of 22.9 %; vreg was then still 0.8 mV below the held run's,
recovering from a 3.3 mV dip at the step. On ideal rails (osc_free.sp, the blocks bench's anchor, same band and
corner, by hand) the stepped window read 3941.81 MHz against the held run's 3941.69 MHz.

Which pairs (b, b + 1):
- The carries. The pair's carry bit is the highest bit that changes from b to b + 1 (the count of b's trailing
  ones): it switches that bit's units on and every lower bit's off, so its step is the bit's weight less the sum of
  the lower ones, and a bit-weight error shows there first. One pair of each of bits 0-4 in each half of the band
  code (the halves have different tails: band_5 sets the pair's tail, hc_osc_core), spread over the half so that the
  same runs predict where 3.90-4.10 GHz lies, and bit 5's one pair 31 -> 32: CARRY_PAIRS.
- Every pair that reaches 3.90-4.10 GHz: whose span [f(b,0), f(b+1,127)] meets it. Found by measurement, by count:
  within a half, the pairs' spans overlap one another and (checked on every measured code, check_rising) rise with
  the band, so the pairs that reach form one run of adjacent pairs [l, h]. The carry pairs' runs predict it
  (predict_window: 1/f^2 interpolated over the measured bands of the half); the bench measures every code of the
  window, then checks with the measured figures that the pair below it lies below 3.90 GHz (f(l,127) < 3.90 GHz)
  and the pair above it above 4.10 GHz (f(h+1,0) > 4.10 GHz), or that the window ends at its half's end; if not,
  it widens the window by one band on that side and measures again, at most MAX_ROUNDS rounds in all. A half that
  no pair of it reaches has an empty window at the end that faces the range, shown by f(31,127) < 3.90 GHz or
  f(0,0) > 4.10 GHz for the lower half, f(63,127) or f(32,0) for the upper. Pair 31 -> 32 spans the two halves; its
  f(32,127) is measured with the carries, so that it too is judged. If the rounds run out, the bench fails with no
  figure. figures() checks the same stop rule again on the record alone (range_pairs).

Figures, all from the record (bands/record.json: what the decks printed) by figures(record), tested on records with
known answers (tests/test_bands.py): overlap_min_pct (the least over every measured pair; the row's figure) and
overlap_min_band (its b); overlap_bitK_pct and overlap_bitK_band, the least over the measured pairs of carry bit K;
overlap_range_min_pct (the least over the pairs that reach 3.90-4.10 GHz), range_band_low and range_band_high (the
lowest and highest b of those pairs); pairs, runs (transients) and search_rounds; coarse_step_max_mhz and
coarse_step_min_mhz (f(b+1,0) - f(b,0) over the measured pairs, with their b); fine_range_min_mhz and
fine_range_max_mhz (f(b,127) - f(b,0) over the measured bands); drift_max_ppm; swing_min_vpp. The table of every
measured pair is bands/pairs.txt.

    python3 -m benches.bands                                # under signoff (signoff sim signoff/hairline.toml bands)
    HC_CORNER=ss_n40C_1v71 python3 -m benches.bands         # by hand, while designing (the core's extraction when
                                                            # make extract has written it, else its schematic)
"""

import datetime
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from benches import deck
from benches import meas_oscillator

N_BAND, N_FINE = meas_oscillator.N_BAND, meas_oscillator.N_FINE
B_TAIL = meas_oscillator.B_TAIL  # the first band of the upper half (band_5 = 1: the pair's tail switch opens)
F_LO_HZ, F_HI_HZ = 3.90e9, 4.10e9  # the range to cover at every corner (the specification)
HALVES = ((0, B_TAIL - 2), (B_TAIL, N_BAND - 2))  # each half's pairs b (b and b + 1 in the half): 0-30, 32-62
CROSS_PAIR = B_TAIL - 1  # 31 -> 32: bit 5, across the halves
# One pair of each carry bit in each half, spread over it: bit 0: 0 -> 1, bit 1: 29 -> 30, bit 2: 11 -> 12,
# bit 3: 23 -> 24, bit 4: 15 -> 16; the same + 32 in the upper half but bit 1, 61 -> 62; and bit 5: 31 -> 32.
CARRY_PAIRS = (0, 29, 11, 23, 15, CROSS_PAIR, 32, 61, 43, 55, 47)
N_BITS = 6
MAX_ROUNDS = 6  # the window's runs: the predicted window, then at most five widenings by one band a side
SLOTS = 2  # simulator processes at once: the bench's share of CI's 8 cores with its four corners side by side
# The deck's windows: the kick's start has settled by 2.0 ns (an 8-cycle window from 1.7 ns at tt is within 30 ppm
# of the later ones, by hand, 2026-12-22); two windows of N_CYC cycles, sized for the lowest frequency of any band.
T_W1 = 2.0e-9
N_CYC = 8
F_MIN_HZ = 3.2e9
TMAX_PS = 5
DRIFT_MAX_PPM = 200.0  # the two windows must agree to this (2 % of the 38 MHz fine range at 3.9 GHz), or the run fails
VREF_V, VREF_TOL_V = 0.800, 0.05  # the bandgap's powered-up vref (its all-off state reads ~0.06 V)
COLUMNS = "band fine f_hz f1_hz drift_ppm swing_vpp swing1_vpp vreg_v vclk_v vref_v"
PRINTED = COLUMNS.split()[2:]


class RecordError(deck.DeckError):
    """A record that is missing, garbled or lacks a code; a check of the measured codes that fails; a search that
    ran out of its rounds."""


# ---- the arithmetic ----------------------------------------------------------------------------------

def overlap_pct(f_b0, f_b127, f_next0):
    """Overlap of the pair (b, b+1): (f(b,127) - f(b+1,0)) / (f(b,127) - f(b,0)) x 100; a gap reads negative."""
    return (f_b127 - f_next0) / (f_b127 - f_b0) * 100.0


def carry_bit(b):
    """The highest bit that changes from band b to b + 1: the number of trailing ones of b (31 -> 32: bit 5)."""
    if not 0 <= b < N_BAND - 1:
        raise ValueError(f"no pair ({b}, {b + 1}) in a {N_BAND}-band code")
    bit = 0
    while b & (1 << bit):
        bit += 1
    return bit


def half_of_band(band):
    return 0 if band < B_TAIL else 1


def pair_codes(b):
    """The codes whose frequencies give the pair's overlap."""
    return [(b, 0), (b, N_FINE), (b + 1, 0)]


def window_codes(window):
    """Every code of a half's window of pairs [l, h]: bands l .. h + 1 at both fine ends (empty window: l = h + 1)."""
    l, h = window
    return [(band, fine) for band in range(l, h + 2) for fine in (0, N_FINE)]


def _f(freq, band, fine):
    try:
        return freq[(band, fine)]
    except KeyError:
        raise RecordError(f"no run at band {band}, fine {fine}") from None


def reaches(freq, b):
    """Does the pair (b, b+1) reach 3.90-4.10 GHz: does the span of its two bands' fine ranges, [f(b,0), f(b+1,127)]
    where the frequency rises with the band, meet it? Taken as the lowest and highest of its four codes, so that pair
    31 -> 32 is judged right where band 32 starts below band 31. None if a code of it is not measured."""
    codes = [(b, 0), (b + 1, 0), (b, N_FINE), (b + 1, N_FINE)]
    if not all(code in freq for code in codes):
        return None
    low = min(freq[(b, 0)], freq[(b + 1, 0)])
    high = max(freq[(b, N_FINE)], freq[(b + 1, N_FINE)])
    return low <= F_HI_HZ and high >= F_LO_HZ


def check_rising(freq):
    """Within each half, the measured frequencies rise with the band at each fine end, and every measured band runs
    faster at fine 127 than at fine 0: the premise of the range search's stop rule and of the overlap's denominator.
    Raises RecordError where the measured codes break it."""
    broken = []
    for half in (0, 1):
        for fine in (0, N_FINE):
            bands = sorted(band for band, n in freq if n == fine and half_of_band(band) == half)
            for low, high in zip(bands, bands[1:]):
                if not freq[(high, fine)] > freq[(low, fine)]:
                    broken.append(f"f({high},{fine}) {freq[(high, fine)] / 1e6:.3f} MHz is not above "
                                  f"f({low},{fine}) {freq[(low, fine)] / 1e6:.3f} MHz")
    for band, fine in sorted(freq):
        if fine == 0 and (band, N_FINE) in freq and not freq[(band, N_FINE)] > freq[(band, 0)]:
            broken.append(f"band {band} is not faster at fine {N_FINE} than at fine 0")
    if broken:
        raise RecordError("the measured codes do not rise with the band and the fine code, so the range search's stop "
                          "rule does not hold: " + "; ".join(broken))


def window_done(freq, half, window):
    """(below, above): the pair below the half's window [l, h] lies below 3.90 GHz (or l is the half's first pair),
    and the pair above it above 4.10 GHz (or h is its last). A code the check needs that is not measured raises."""
    lo, hi = HALVES[half]
    l, h = window
    below = l == lo or _f(freq, l, N_FINE) < F_LO_HZ
    above = h == hi or _f(freq, h + 1, 0) > F_HI_HZ
    return below, above


def widen(freq, half, window):
    """The window widened by one band on each side whose neighbour pair is not shown outside the range."""
    below, above = window_done(freq, half, window)
    return (window[0] - (not below), window[1] + (not above))


def _interp(x, xs, ys):
    """ys at x, linear between the measured points and along the end segment beyond them."""
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    if len(xs) == 1:
        return float(ys[0])
    k = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    return float(ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k]))


def predict_f(freq, band, fine):
    """f(band, fine) from the measured bands of its half at that fine end, 1/f^2 interpolated in the band (the tank's
    capacitance is about linear in the band code)."""
    known = sorted((b, f) for (b, n), f in freq.items() if n == fine and half_of_band(b) == half_of_band(band))
    if not known:
        raise RecordError(f"no measured band in band {band}'s half at fine {fine} to predict from")
    xs, ys = zip(*((b, 1.0 / f ** 2) for b, f in known))
    return 1.0 / math.sqrt(_interp(band, xs, ys))


def predict_window(freq, half):
    """The half's window [l, h] of pairs predicted to reach 3.90-4.10 GHz; empty (l = h + 1) at the end that faces
    the range when none is predicted to."""
    lo, hi = HALVES[half]
    inside = [b for b in range(lo, hi + 1)
              if predict_f(freq, b, 0) <= F_HI_HZ and predict_f(freq, b + 1, N_FINE) >= F_LO_HZ]
    if inside:
        return (min(inside), max(inside))
    if predict_f(freq, hi + 1, N_FINE) < F_LO_HZ:
        return (hi + 1, hi)  # the whole half below the range: empty at its top
    return (lo, lo - 1)  # above it: empty at its bottom


def search(measure, max_rounds=MAX_ROUNDS, rounds=None):
    """Measure the carry pairs, then each half's window until the stop rule holds. measure(codes) runs the codes not
    yet measured and returns {code: f_hz} of every code measured so far. Returns the last of those; rounds (a list,
    filled as the search goes) gets each round's windows and the codes it ran. Raises RecordError when max_rounds
    rounds of the windows do not end it."""
    rounds = [] if rounds is None else rounds
    carry = sorted({code for b in CARRY_PAIRS for code in pair_codes(b)} | {(B_TAIL, N_FINE)})
    freq = measure(carry)
    rounds.append({"round": 0, "windows": None, "codes": [list(code) for code in carry]})
    check_rising(freq)
    windows = [predict_window(freq, half) for half in (0, 1)]
    for k in range(1, max_rounds + 1):
        codes = sorted({code for window in windows for code in window_codes(window)} - set(freq))
        freq = measure(codes)
        rounds.append({"round": k, "windows": [list(w) for w in windows], "codes": [list(code) for code in codes]})
        check_rising(freq)
        wider = [widen(freq, half, windows[half]) for half in (0, 1)]
        if wider == windows:
            return freq
        windows = wider
    raise RecordError(f"the range search did not end in {max_rounds} rounds: windows {windows} still have a pair next "
                      f"to them that reaches {F_LO_HZ / 1e9:.2f}-{F_HI_HZ / 1e9:.2f} GHz")


def range_pairs(freq):
    """Every pair that reaches 3.90-4.10 GHz, from the measured codes alone, once the stop rule holds on them: in
    each half the reaching pairs [l, h] are all measured, with the pair below lying below the range (or l the half's
    first pair) and the pair above above it (or h its last), or the half is shown wholly below or above the range;
    pair 31 -> 32 is judged on its own codes. Raises RecordError where the record does not show it."""
    out = []
    for half, (lo, hi) in enumerate(HALVES):
        found = [b for b in range(lo, hi + 1) if reaches(freq, b)]
        if not found:
            wholly_below = (hi + 1, N_FINE) in freq and freq[(hi + 1, N_FINE)] < F_LO_HZ
            wholly_above = (lo, 0) in freq and freq[(lo, 0)] > F_HI_HZ
            if wholly_below or wholly_above:
                continue
            raise RecordError(f"no measured pair of bands {lo}-{hi + 1} reaches {F_LO_HZ / 1e9:.2f}-{F_HI_HZ / 1e9:.2f} GHz, "
                              f"but the half is not shown wholly below or above it")
        l, h = min(found), max(found)
        gaps = [b for b in range(l, h + 1) if b not in found]
        if gaps:
            raise RecordError(f"pairs {gaps} inside the reaching pairs {l}-{h} are not measured or do not reach")
        below, above = window_done(freq, half, (l, h))
        if not below:
            raise RecordError(f"the pair {l - 1} -> {l} below the measured pairs still reaches {F_LO_HZ / 1e9:.2f} GHz "
                              f"(f({l},{N_FINE}) = {_f(freq, l, N_FINE) / 1e6:.3f} MHz): the search stopped too soon")
        if not above:
            raise RecordError(f"the pair {h + 1} -> {h + 2} above the measured pairs still reaches {F_HI_HZ / 1e9:.2f} GHz "
                              f"(f({h + 1},0) = {_f(freq, h + 1, 0) / 1e6:.3f} MHz): the search stopped too soon")
        out += found
    cross = reaches(freq, CROSS_PAIR)
    if cross is None:
        raise RecordError(f"pair {CROSS_PAIR} -> {B_TAIL} needs f({CROSS_PAIR},0) and f({B_TAIL},{N_FINE}) to be judged")
    return sorted(out + ([CROSS_PAIR] if cross else []))


# ---- the record and its figures ----------------------------------------------------------------------

def read_record(path):
    """The run's record (JSON); a missing or garbled file, or one whose rows are not numbers, raises RecordError."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"bands record {path}: {error}") from None
    check_record(record)
    return record


def check_record(record):
    if not isinstance(record, dict) or not isinstance(record.get("rows"), list):
        raise RecordError("the bands record has no list of rows")
    width = len(COLUMNS.split())
    for row in record["rows"]:
        if not isinstance(row, list) or len(row) != width:
            raise RecordError(f"bands record: a row that is not [{COLUMNS}]: {row!r}")
        if not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in row):
            raise RecordError(f"bands record: a row that is not numbers: {row!r}")
        if row[0] != int(row[0]) or not 0 <= row[0] < N_BAND or row[1] not in (0, N_FINE) or row[2] <= 0:
            raise RecordError(f"bands record: a row with no valid code or a frequency that is not positive: {row!r}")


def frequencies(record):
    """{(band, fine): f_hz} of the record's rows, once each run is checked: vref powered up, the windows agreeing."""
    check_record(record)
    freq = {}
    for row in record["rows"]:
        band, fine, f_hz, _, drift_ppm, *_, vref_v = row
        code = (int(band), int(fine))
        if code in freq:
            raise RecordError(f"the bands record holds band {code[0]}, fine {code[1]} twice")
        if abs(vref_v - VREF_V) > VREF_TOL_V:
            raise RecordError(f"run at band {code[0]}, fine {code[1]}: vref {vref_v:.4f} V is not the powered-up {VREF_V} V")
        if abs(drift_ppm) > DRIFT_MAX_PPM:
            raise RecordError(f"run at band {code[0]}, fine {code[1]}: its two windows differ by {drift_ppm:.0f} ppm "
                              f"(more than {DRIFT_MAX_PPM:.0f}): not settled")
        freq[code] = float(f_hz)
    return freq


def pair_rows(freq):
    """[(b, carry bit, f(b,0), f(b,127), f(b+1,0), overlap %)] of every measured pair (its three codes measured)."""
    rows = []
    for b in range(N_BAND - 1):
        if all(code in freq for code in pair_codes(b)):
            f_b0, f_b127, f_next0 = (freq[code] for code in pair_codes(b))
            rows.append((b, carry_bit(b), f_b0, f_b127, f_next0, overlap_pct(f_b0, f_b127, f_next0)))
    return rows


def figures(record):
    """Every figure of the bands bench from its record (rows [band, fine, f_hz, ...], COLUMNS)."""
    try:
        return _figures(record)
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise RecordError(f"bands record: {error!r} missing or malformed") from None


def _figures(record):
    freq = frequencies(record)
    check_rising(freq)
    pairs = pair_rows(freq)
    for b in CARRY_PAIRS:
        for code in pair_codes(b):
            _f(freq, *code)
    missing = [(half, bit) for half, (lo, hi) in enumerate(HALVES) for bit in range(N_BITS - 1)
               if not any(lo <= row[0] <= hi and row[1] == bit for row in pairs)]
    if missing:
        raise RecordError(f"no measured pair of carry bit {missing[0][1]} in half {missing[0][0]} of the band code")
    in_range = range_pairs(freq)
    if not in_range:
        raise RecordError(f"no measured pair reaches {F_LO_HZ / 1e9:.2f}-{F_HI_HZ / 1e9:.2f} GHz")
    by_band = {row[0]: row for row in pairs}
    least = min(pairs, key=lambda row: row[5])
    least_range = min((by_band[b] for b in in_range), key=lambda row: row[5])
    steps = [(row[4] - row[2], row[0]) for row in pairs]
    fine_ranges = [freq[(band, N_FINE)] - freq[(band, 0)] for band, fine in freq if fine == 0 and (band, N_FINE) in freq]
    out = {"overlap_min_pct": least[5], "overlap_min_band": least[0]}
    for bit in range(N_BITS):
        worst = min((row for row in pairs if row[1] == bit), key=lambda row: row[5])
        out[f"overlap_bit{bit}_pct"] = worst[5]
        out[f"overlap_bit{bit}_band"] = worst[0]
    out |= {
        "overlap_range_min_pct": least_range[5],
        "overlap_range_min_band": least_range[0],
        "range_band_low": min(in_range),
        "range_band_high": max(in_range),
        "range_pairs": len(in_range),
        "pairs": len(pairs),
        "runs": len(record["rows"]),
        "search_rounds": max(len(record.get("rounds", [])) - 1, 0),
        "coarse_step_max_mhz": max(steps)[0] / 1e6,
        "coarse_step_max_band": max(steps)[1],
        "coarse_step_min_mhz": min(steps)[0] / 1e6,
        "coarse_step_min_band": min(steps)[1],
        "fine_range_min_mhz": min(fine_ranges) / 1e6,
        "fine_range_max_mhz": max(fine_ranges) / 1e6,
        "drift_max_ppm": max(abs(row[4]) for row in record["rows"]),
        "swing_min_vpp": min(row[5] for row in record["rows"]),
    }
    return out


def pair_table(record):
    """The table of every measured pair (bands/pairs.txt), from the record."""
    freq = frequencies(record)
    in_range = set(range_pairs(freq))
    lines = [f"# {record.get('run', '')}; netlist {record.get('netlist', '')}",
             "# overlap = (f(b,127) - f(b+1,0)) / (f(b,127) - f(b,0)) x 100; reaches: span [f(b,0), f(b+1,127)] "
             f"meets {F_LO_HZ / 1e9:.2f}-{F_HI_HZ / 1e9:.2f} GHz",
             f"{'b':>3} {'bit':>3} {'f(b,0) MHz':>11} {'f(b,127) MHz':>13} {'f(b+1,0) MHz':>13} {'overlap %':>9} reaches"]
    for b, bit, f_b0, f_b127, f_next0, pct in pair_rows(freq):
        lines.append(f"{b:3d} {bit:3d} {f_b0 / 1e6:11.3f} {f_b127 / 1e6:13.3f} {f_next0 / 1e6:13.3f} {pct:9.2f} "
                     f"{'yes' if b in in_range else 'no'}")
    return "\n".join(lines) + "\n"


# ---- the measurement ---------------------------------------------------------------------------------

def band_run(code):
    """benches/osc_band.sp at (band, fine): a row [COLUMNS]."""
    band, fine = code
    t_end = T_W1 + (2 * N_CYC + 1.5) / F_MIN_HZ
    params = dict(band=band, fine=fine, tmax_ps=TMAX_PS, t_w1=f"{T_W1:.4g}", n_cyc=N_CYC, t_end=f"{t_end:.4g}")
    values, _ = deck.run("benches/osc_band.sp", name=f"bands_b{band}_f{fine}", params=params)
    missing = [key for key in PRINTED if key not in values]
    if missing:
        raise deck.DeckError(f"benches/osc_band.sp at band {band}, fine {fine} printed no {missing}")
    return [band, fine] + [values[key] for key in PRINTED]


def measure():
    rows = {}

    def run_codes(codes):
        new = [code for code in codes if code not in rows]
        for code, row in zip(new, deck.side_by_side(band_run, new)):
            rows[code] = row
        return {code: row[2] for code, row in rows.items()}

    folder = deck.workdir("bands")
    how = "under signoff" if "SIGNOFF_DIR" in os.environ else "python3 -m benches.bands, by hand"
    record = {
        "corner": deck.corner_name(), "run": f"{how} at {deck.corner_name()}, {datetime.date.today()}",
        "netlist": os.environ.get("SIGNOFF_NETLIST") or str(deck.drawn_netlist("hc_osc_core") or "cells/hc_osc_core.spice"),
        "columns": COLUMNS,
    }
    rounds = []
    try:
        search(run_codes, rounds=rounds)
    finally:  # what ran is kept, whether or not the search ended
        record |= {"rows": [rows[code] for code in sorted(rows)], "rounds": rounds}
        (folder / "record.json").write_text(json.dumps(record, indent=1))
    record = read_record(folder / "record.json")
    out = figures(record)
    (folder / "pairs.txt").write_text(pair_table(record))
    return out


def main():
    return deck.command_main(measure, SLOTS)


if __name__ == "__main__":
    sys.exit(main())
