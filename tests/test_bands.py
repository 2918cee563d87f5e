"""The bands bench's arithmetic and its range search (benches/bands.py) on records with known answers.

The record holds the codes that the bench measures at a corner: the carry pairs (one of each of bits 0-4 in each half
of the band code, and 31 -> 32) and the window of pairs that reach 3.90-4.10 GHz (here 47-52, in the upper half; the
lower half lies wholly below, f(31,127) = 3700 MHz). Every fine range is 100 MHz (f(61) 120), so an overlap is 100
less the step f(b+1,0) - f(b,0) in MHz: the answers below are written out by hand, not computed by the module. Each
test is made to fail on one kind of slip: a factor of 2 in the overlap, a swapped sign (a gap must read negative),
the worst picked in the other order, a pair put under the wrong carry bit, a missing code, a record that is garbled,
truncated or holds a row that is not numbers, and the range search's stop rule.
"""

import json

import pytest

from benches import bands

# f(b, 0) and f(b, 127) in MHz
F0 = {0: 3000, 1: 3010, 11: 3200, 12: 3215, 15: 3280, 16: 3345, 23: 3450, 24: 3490, 29: 3560, 30: 3575, 31: 3600,
      32: 3650, 33: 3661, 43: 3720, 44: 3740, 47: 3790, 48: 3867, 49: 3917, 50: 3977, 51: 4027, 52: 4087, 53: 4137,
      55: 4250, 56: 4320, 61: 4500, 62: 4512}
F127 = {0: 3100, 11: 3300, 15: 3380, 23: 3550, 29: 3660, 31: 3700, 32: 3750, 43: 3820, 47: 3890, 48: 3967, 49: 4017,
        50: 4077, 51: 4127, 52: 4187, 53: 4237, 55: 4350, 61: 4620}
# each measured pair: (carry bit, overlap %), by hand: (f(b,127) - f(b+1,0)) / (f(b,127) - f(b,0)) x 100
PAIRS = {0: (0, 90.0), 11: (2, 85.0), 15: (4, 35.0), 23: (3, 60.0), 29: (1, 85.0), 31: (5, 50.0), 32: (0, 89.0),
         43: (2, 80.0), 47: (4, 23.0), 48: (0, 50.0), 49: (1, 40.0), 50: (0, 50.0), 51: (2, 40.0), 52: (0, 50.0),
         55: (3, 30.0), 61: (1, 90.0)}


def row(band, fine, f_mhz):
    """[band, fine, f_hz, f1_hz, drift_ppm, swing_vpp, swing1_vpp, vreg_v, vclk_v, vref_v]: drift -band ppm (its
    largest size, 62, is band 62's), swing 2.8 V but 2.7 V at (61, 127)."""
    swing = 2.7 if (band, fine) == (61, 127) else 2.8
    return [band, fine, f_mhz * 1e6, f_mhz * 1e6, -float(band), swing, swing, 0.79, 1.50, 0.80]


def record(changes=None, drop=()):
    """A record as measure() writes it; changes: {(band, fine): f in MHz}; drop: codes left out."""
    freq = {(b, 0): f for b, f in F0.items()} | {(b, 127): f for b, f in F127.items()} | (changes or {})
    rows = [row(band, fine, f) for (band, fine), f in sorted(freq.items()) if (band, fine) not in drop]
    return {"corner": "tt_027C_1v80", "columns": bands.COLUMNS, "rows": rows,
            "rounds": [{"round": 0}, {"round": 1}, {"round": 2}]}


def write(tmp_path, content):
    path = tmp_path / "record.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


# ---- the overlap and the carry bit ----------------------------------------------------------------------

def test_overlap_known_answers():
    assert bands.overlap_pct(3790e6, 3890e6, 3867e6) == pytest.approx(23.0)   # not 46 (x 2) nor 11.5 (/ 2)
    assert bands.overlap_pct(3000e6, 3040e6, 3030e6) == pytest.approx(25.0)   # a 40 MHz fine range


def test_a_gap_reads_negative():
    assert bands.overlap_pct(3790e6, 3890e6, 3920e6) == pytest.approx(-30.0)
    out = bands.figures(record({(48, 0): 3900}))   # band 48 starts 10 MHz above band 47's top
    assert out["overlap_min_pct"] == pytest.approx(-10.0)
    assert out["overlap_min_band"] == 47


@pytest.mark.parametrize("b, bit", [(0, 0), (2, 0), (1, 1), (29, 1), (3, 2), (11, 2), (7, 3), (23, 3), (15, 4),
                                    (31, 5), (32, 0), (47, 4), (55, 3), (61, 1), (62, 0)])
def test_carry_bit(b, bit):
    assert bands.carry_bit(b) == bit


def test_no_pair_past_the_last_band():
    with pytest.raises(ValueError):
        bands.carry_bit(63)


def test_carry_pairs_hold_every_bit_in_each_half():
    bits = {(bands.half_of_band(b), bands.carry_bit(b)) for b in bands.CARRY_PAIRS if b != bands.CROSS_PAIR}
    assert bits == {(half, bit) for half in (0, 1) for bit in range(5)}
    assert bands.carry_bit(bands.CROSS_PAIR) == 5


# ---- the figures ------------------------------------------------------------------------------------------

def test_known_record(tmp_path):
    out = bands.figures(bands.read_record(write(tmp_path, record())))
    assert out["overlap_min_pct"] == pytest.approx(23.0) and out["overlap_min_band"] == 47
    assert out["overlap_range_min_pct"] == pytest.approx(23.0) and out["overlap_range_min_band"] == 47
    assert (out["range_band_low"], out["range_band_high"], out["range_pairs"]) == (47, 52, 6)
    assert out["pairs"] == len(PAIRS) == 16
    assert out["runs"] == 43
    assert out["search_rounds"] == 2
    assert out["coarse_step_max_mhz"] == pytest.approx(77.0) and out["coarse_step_max_band"] == 47
    assert out["coarse_step_min_mhz"] == pytest.approx(10.0) and out["coarse_step_min_band"] == 0
    assert out["fine_range_min_mhz"] == pytest.approx(100.0)
    assert out["fine_range_max_mhz"] == pytest.approx(120.0)
    assert out["drift_max_ppm"] == pytest.approx(62.0)      # the largest size, not the greatest signed value
    assert out["swing_min_vpp"] == pytest.approx(2.7)


def test_every_pair_by_hand():
    rows = bands.pair_rows(bands.frequencies(record()))
    assert [r[0] for r in rows] == sorted(PAIRS)
    for b, bit, _, _, _, pct in rows:
        assert (bit, pct) == (PAIRS[b][0], pytest.approx(PAIRS[b][1])), b


def test_least_per_carry_bit():
    out = bands.figures(record())
    expect = {0: (50.0, 48), 1: (40.0, 49), 2: (40.0, 51), 3: (30.0, 55), 4: (23.0, 47), 5: (50.0, 31)}
    for bit, (pct, band) in expect.items():
        assert out[f"overlap_bit{bit}_pct"] == pytest.approx(pct), bit
        assert out[f"overlap_bit{bit}_band"] == band, bit


def test_the_least_is_taken_not_the_greatest():
    out = bands.figures(record())
    assert out["overlap_min_pct"] != pytest.approx(90.0)          # the greatest pair
    assert out["overlap_bit1_pct"] != pytest.approx(90.0)         # 61 -> 62, bit 1's greatest
    # the range's least is over the reaching pairs only: 15 -> 16 (35 %) is below the range, 55 -> 56 (30 %) above
    out = bands.figures(record({(48, 0): 3855, (48, 127): 3955}))  # 47 -> 48: 35 %, 48 -> 49 now 38 %
    assert out["overlap_range_min_pct"] == pytest.approx(35.0) and out["overlap_range_min_band"] == 47
    assert out["overlap_min_pct"] == pytest.approx(30.0) and out["overlap_min_band"] == 55


def test_the_cross_pair_is_judged_when_band_32_starts_below_band_31():
    # band 32 from 3650 MHz below band 31's 3850-3950: the pair's span is 3650-3950 MHz, which reaches 3.90 GHz
    freq = {(31, 0): 3850e6, (31, 127): 3950e6, (32, 0): 3650e6, (32, 127): 3750e6}
    assert bands.reaches(freq, 31) is True
    assert bands.overlap_pct(3850e6, 3950e6, 3650e6) == pytest.approx(300.0)
    assert bands.reaches({(31, 0): 3850e6, (31, 127): 3950e6, (32, 0): 3650e6}, 31) is None


def test_pair_table_lists_every_pair():
    text = bands.pair_table(record())
    line = next(line for line in text.split("\n") if line.split()[:2] == ["47", "4"])
    assert line.split()[2:] == ["3790.000", "3890.000", "3867.000", "23.00", "yes"]
    assert sum(1 for line in text.split("\n") if line and not line.startswith("#") and line.split()[0].isdigit()) == 16


# ---- missing codes, garbled records ---------------------------------------------------------------------

@pytest.mark.parametrize("code", [(47, 0), (47, 127), (48, 0), (15, 127), (31, 127), (32, 0), (32, 127), (61, 0),
                                  (62, 0), (0, 0), (1, 0), (53, 0), (52, 127)])
def test_a_missing_code_fails(code):
    with pytest.raises(bands.RecordError):
        bands.figures(record(drop=[code]))


def test_a_code_twice_fails():
    broken = record()
    broken["rows"].append(list(broken["rows"][0]))
    with pytest.raises(bands.RecordError, match="twice"):
        bands.figures(broken)


def test_missing_or_truncated_file(tmp_path):
    with pytest.raises(bands.RecordError):
        bands.read_record(tmp_path / "none.json")
    text = json.dumps(record())
    with pytest.raises(bands.RecordError):
        bands.read_record(write(tmp_path, text[: len(text) // 2]))
    with pytest.raises(bands.RecordError):
        bands.read_record(write(tmp_path, "[]"))


@pytest.mark.parametrize("garble", [
    lambda r: r.pop("rows"),
    lambda r: r.update(rows="3790e6"),
    lambda r: r["rows"][0].__setitem__(2, "3.0e9"),
    lambda r: r["rows"][0].__setitem__(2, 0.0),
    lambda r: r["rows"][0].__setitem__(2, -3.0e9),
    lambda r: r["rows"][0].__setitem__(2, float("nan")),
    lambda r: r["rows"][0].__setitem__(4, None),
    lambda r: r["rows"][0].__setitem__(9, True),
    lambda r: r["rows"][0].__setitem__(1, 64),
    lambda r: r["rows"][0].__setitem__(0, 2.5),
    lambda r: r["rows"][0].pop(),
    lambda r: r["rows"].__setitem__(0, "0 0 3.0e9"),
])
def test_rows_that_are_not_numbers_fail(tmp_path, garble):
    broken = record()
    garble(broken)
    with pytest.raises(bands.RecordError):
        bands.read_record(write(tmp_path, broken))


def test_a_run_off_its_powered_up_state_or_unsettled_fails():
    broken = record()
    broken["rows"][5][9] = 0.06          # the bandgap's all-off state
    with pytest.raises(bands.RecordError, match="vref"):
        bands.figures(broken)
    broken = record()
    broken["rows"][5][4] = 250.0         # its two windows 250 ppm apart
    with pytest.raises(bands.RecordError, match="settled"):
        bands.figures(broken)


def test_a_band_that_does_not_rise_fails():
    with pytest.raises(bands.RecordError, match="rise"):
        bands.figures(record({(44, 0): 3700}))      # below band 43 at fine 0
    with pytest.raises(bands.RecordError, match="rise"):
        bands.figures(record({(50, 127): 3970}))    # band 50 slower at fine 127 than at fine 0


# ---- the range search's stop rule -----------------------------------------------------------------------

def test_a_pair_below_the_measured_set_that_still_reaches_fails():
    # f(47,127) = 3905 MHz: the pair 46 -> 47 reaches 3.90 GHz, and band 46 was never measured
    with pytest.raises(bands.RecordError, match="below the measured pairs still reaches"):
        bands.figures(record({(47, 127): 3905}))


def test_a_pair_above_the_measured_set_that_still_reaches_fails():
    # f(53,0) = 4095 MHz: the pair 53 -> 54 starts below 4.10 GHz, and band 54 was never measured
    with pytest.raises(bands.RecordError, match="above the measured pairs still reaches"):
        bands.figures(record({(53, 0): 4095}))


def test_a_half_that_reaches_with_no_pair_measured_fails():
    # band 31 at fine 127 reaches 3.92 GHz, but no pair of the lower half is measured with its four codes
    with pytest.raises(bands.RecordError, match="not shown wholly below or above"):
        bands.figures(record({(31, 127): 3920}))


def law_mhz(band, fine):
    """A law for the search, every code: lower half 3000 + 20 b MHz (wholly below: f(31,127) = 3660 MHz), upper half
    3600 + 25 (b - 32) MHz; fine range 40 MHz. Pairs 42-52 reach 3.90-4.10 GHz: f(42,0) = 3850 and f(43,127) = 3915;
    f(42,127) = 3890 < 3900, so 41 -> 42 does not; f(52,0) = 4100 <= 4100 and f(53,0) = 4125 > 4100."""
    base = 3000 + 20 * band if band < 32 else 3600 + 25 * (band - 32)
    return base + 40 * fine / 127


def fake_measure(log):
    measured = {}

    def measure(codes):
        for code in codes:
            assert code not in measured, f"{code} run twice"
            measured[code] = law_mhz(*code) * 1e6
            log.append(code)
        return dict(measured)
    return measure


def search_record(freq, rounds):
    return {"rows": [row(b, n, f / 1e6) for (b, n), f in sorted(freq.items())], "rounds": rounds}


def test_search_finds_the_reaching_pairs():
    log, rounds = [], []
    freq = bands.search(fake_measure(log), rounds=rounds)
    assert len(log) == len(set(log)) == len(freq)
    out = bands.figures(search_record(freq, rounds))
    assert (out["range_band_low"], out["range_band_high"]) == (42, 52)
    assert out["overlap_min_pct"] == pytest.approx((40 - 25) / 40 * 100)        # every upper step 25 MHz: 37.5 %
    lower = [r for r in bands.pair_rows(freq) if r[0] < 31]
    assert [r[5] for r in lower] == pytest.approx([50.0] * len(lower))          # lower steps 20 MHz: 50 %


def test_search_widens_a_window_that_stops_short(monkeypatch):
    # the prediction stops two bands short at the top: 42-50; the search must widen it to 52, a band a round
    predict = bands.predict_window
    monkeypatch.setattr(bands, "predict_window", lambda freq, half: (42, 50) if half == 1 else predict(freq, half))
    rounds = []
    freq = bands.search(fake_measure([]), rounds=rounds)
    assert [r["windows"][1] for r in rounds[1:]] == [[42, 50], [42, 51], [42, 52]]
    assert bands.figures(search_record(freq, rounds))["range_band_high"] == 52


def test_search_that_runs_out_of_rounds_fails(monkeypatch):
    # predicted at 50-50: eight bands short below and two above, more than six rounds can widen
    predict = bands.predict_window
    monkeypatch.setattr(bands, "predict_window", lambda freq, half: (50, 50) if half == 1 else predict(freq, half))
    with pytest.raises(bands.RecordError, match="did not end in 6 rounds"):
        bands.search(fake_measure([]))
