"""The core bench's arithmetic (benches/core.py) on records with known answers, and the deck runner's own cells.

Each record holds the six codes that the bench runs, with frequencies chosen so that the answer is known by
hand: the margins below are written out, not computed by the module. Each test is made to fail on one kind of
slip: a factor of 2 (or of 1000: Hz, MHz, GHz), a swapped sign, the worst picked in the other order, an end that
is not the end, and a record that is missing, truncated or holds a row that is not numbers.
"""

import json

import pytest

from benches import core
from benches import deck

# (band, fine): f in MHz. Lower half 3500-4080 MHz, upper half 4060-4495 MHz; the carry's band 32 starts
# 20 MHz below band 31's end (as the tail does at ff), which no figure below may take for an end.
KNOWN_MHZ = {(0, 0): 3500.0, (0, 127): 3540.0, (1, 0): 3515.0, (31, 127): 4080.0, (32, 0): 4060.0,
             (62, 127): 4480.0, (63, 0): 4440.0, (63, 127): 4495.0}


def record(changes=None):
    """A record as measure() writes it: rows [band, fine, f_hz, swing_vpp, drift_ppm, i_core_ma]."""
    freq = KNOWN_MHZ | (changes or {})
    rows = [[band, fine, f_mhz * 1e6, 3.2 if band < 32 else 2.9, 20.0 + band, 8.0 if fine == 0 else None]
            for (band, fine), f_mhz in freq.items()]
    return {"corner": "tt_027C_1v80", "columns": core.COLUMNS, "rows": rows}


def write(tmp_path, content):
    path = tmp_path / "record.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


# ---- the figures -----------------------------------------------------------------------------------

def test_known_record(tmp_path):
    out = core.figures(core.read_record(write(tmp_path, record())))
    assert out["f_low_mhz"] == pytest.approx(3500.0)          # band 0 at fine 0
    assert out["f_high_mhz"] == pytest.approx(4495.0)         # band 63 at fine 127
    assert out["low_margin_mhz"] == pytest.approx(400.0)      # 3900 - 3500
    assert out["high_margin_mhz"] == pytest.approx(395.0)     # 4495 - 4100
    assert out["range_margin_mhz"] == pytest.approx(395.0)    # the lesser
    assert out["coarse_step_low_mhz"] == pytest.approx(15.0)  # 3515 - 3500
    assert out["coarse_step_high_mhz"] == pytest.approx(15.0)  # 4495 - 4480
    assert out["fine_range_low_mhz"] == pytest.approx(40.0)
    assert out["fine_range_high_mhz"] == pytest.approx(55.0)
    assert out["swing_low_vpp"] == pytest.approx(3.2) and out["swing_high_vpp"] == pytest.approx(2.9)
    assert out["drift_max_ppm"] == pytest.approx(83.0)


def test_margin_is_the_lesser_either_way():
    assert core.range_margin_mhz(3880.0, 4400.0) == pytest.approx((20.0, 20.0, 300.0))    # the low end is worse
    assert core.range_margin_mhz(3500.0, 4130.0) == pytest.approx((30.0, 400.0, 30.0))    # the high end is worse


def test_a_missed_end_reads_negative():
    # the sign: f_low above 3900 or f_high below 4100 is a negative margin, never a positive one
    assert core.range_margin_mhz(3950.0, 4400.0)[0] == pytest.approx(-50.0)
    assert core.range_margin_mhz(3500.0, 4050.0)[0] == pytest.approx(-50.0)
    out = core.figures(record({(0, 0): 3910.0, (0, 127): 3950.0, (1, 0): 3925.0}))
    assert out["range_margin_mhz"] == pytest.approx(-10.0)


def test_the_carry_end_is_taken_when_it_is_the_extreme():
    # the upper half's first band below band 0, the lower half's last band above band 63: f_low and f_high follow
    out = core.figures(record({(32, 0): 3480.0, (31, 127): 4510.0}))
    assert out["f_low_mhz"] == pytest.approx(3480.0)
    assert out["f_high_mhz"] == pytest.approx(4510.0)
    assert out["range_margin_mhz"] == pytest.approx(410.0)


def test_extremes_in_the_other_order_are_not_taken():
    # a highest fine-0 frequency (63, 0) and a lowest fine-127 one (0, 127) are in the record: neither is an answer
    out = core.figures(record())
    assert out["f_low_mhz"] != pytest.approx(4440.0) and out["f_high_mhz"] != pytest.approx(3540.0)


@pytest.mark.parametrize("changes", [
    {(1, 0): 3495.0},       # band 1 below band 0 at fine 0
    {(62, 127): 4500.0},    # band 62 above band 63 at fine 127
    {(0, 127): 3490.0},     # band 0 lower at fine 127 than at fine 0
    {(63, 127): 4430.0, (62, 127): 4420.0},    # band 63 lower at fine 127 than at fine 0
])
def test_ends_that_are_not_the_ends_fail(changes):
    with pytest.raises(core.RecordError, match="not monotone"):
        core.figures(record(changes))


# ---- garbled records -------------------------------------------------------------------------------

def test_missing_or_truncated_file(tmp_path):
    with pytest.raises(core.RecordError):
        core.read_record(tmp_path / "none.json")
    text = json.dumps(record())
    with pytest.raises(core.RecordError):
        core.read_record(write(tmp_path, text[: len(text) // 2]))


@pytest.mark.parametrize("garble", [
    lambda r: r.pop("rows"),
    lambda r: r.update(rows="3500e6"),
    lambda r: r["rows"][0].__setitem__(2, "3.5e9"),
    lambda r: r["rows"][0].__setitem__(2, 0.0),
    lambda r: r["rows"][0].__setitem__(2, float("nan")),
    lambda r: r["rows"][0].__setitem__(3, None),
    lambda r: r["rows"][0].pop(),
])
def test_rows_that_are_not_numbers_fail(tmp_path, garble):
    broken = record()
    garble(broken)
    with pytest.raises(core.RecordError):
        core.read_record(write(tmp_path, broken))


@pytest.mark.parametrize("code", [(0, 0), (63, 127), (32, 0), (31, 127), (1, 0), (62, 127)])
def test_a_missing_code_fails(code):
    broken = record()
    broken["rows"] = [row for row in broken["rows"] if (row[0], row[1]) != code]
    with pytest.raises(core.RecordError):
        core.figures(broken)


def test_a_code_twice_fails():
    broken = record()
    broken["rows"].append(list(broken["rows"][0]))
    with pytest.raises(core.RecordError, match="twice"):
        core.figures(broken)


# ---- the deck runner: cells that the bench brings itself ---------------------------------------------

DECK = "title\n.include ../cells/hc_coil.spice\n.include ../cells/hc_buf.spice\n.include ../levels/hc_dco.spice\n.end\n"


def signed_off(tmp_path, monkeypatch, netlist_text):
    """A sign-off run's environment with this netlist, and the deck DECK in tmp_path."""
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(netlist_text)
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    (tmp_path / "bench.sp").write_text(DECK)


def test_own_cells_are_kept_and_others_dropped(tmp_path, monkeypatch):
    signed_off(tmp_path, monkeypatch, ".subckt hc_osc_core tp tn vreg vss\n.ends hc_osc_core\n")
    lines = deck.compose(tmp_path / "bench.sp", tmp_path, own_cells=("hc_coil",)).split("\n")
    assert any(line.startswith('.include "/') and line.endswith('cells/hc_coil.spice"') for line in lines)
    assert not any("hc_buf" in line for line in lines)          # not named: the netlist's, as for every bench
    assert not any("hc_coil" in line for line in deck.compose(tmp_path / "bench.sp", tmp_path).split("\n"))


def test_own_cells_refused_twice_or_missing(tmp_path, monkeypatch):
    signed_off(tmp_path, monkeypatch, ".subckt hc_osc_core tp tn vreg vss\n.ends\n.SUBCKT hc_coil tp tn ct vss\n.ends\n")
    with pytest.raises(deck.DeckError, match="defines"):
        deck.compose(tmp_path / "bench.sp", tmp_path, own_cells=("hc_coil",))
    with pytest.raises(deck.DeckError, match="does not include"):
        deck.compose(tmp_path / "bench.sp", tmp_path, own_cells=("hc_ldo",))


def test_dev_netlist_leaves_own_cells_out(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    (tmp_path / "cells").mkdir()
    for name in ("hc_coil", "hc_buf", "hc_osc_core"):
        (tmp_path / "cells" / f"{name}.spice").write_text(f".subckt {name} a b\n.ends {name}\n")
    text = deck.dev_netlist(tmp_path, own_cells=("hc_coil", "hc_buf")).read_text()
    assert ".subckt hc_osc_core" in text and "hc_coil" not in text and "hc_buf" not in text
    assert "hc_coil" in deck.dev_netlist(tmp_path).read_text()
