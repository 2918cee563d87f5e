"""benches/meas_divider.py: known answers for the divider's figures (design review of release 1, R7).

The figure functions on synthetic deck results (deck.run replaced): the highest frequency at and below which
every listed one divides, the worst start state in either order, whole-number counts, and a missing or
garbled figure raising. And the bench's own measure, benches/div_fmax.sp, run on two stand-ins for hc_div2
(tests/cases/: an ideal divide-by-2, which must read 1.0 of a square wave's fundamental at every frequency,
and one that only buffers its clock, which must read about 0): a short ngspice run with no kit models.
"""

import math
import os
import shutil
from pathlib import Path

import pytest

from benches import deck, meas_divider

CASES = Path(__file__).resolve().parent / "cases"


def fake_run(values):
    def run(path, name=None, **_):
        return dict(values), ""
    return run


# ---- div2_fmax_ghz -----------------------------------------------------------------------------------

@pytest.mark.parametrize("amps, fmax", [
    ([0.9] * 8, 10.0),                                       # every frequency divides
    ([0.9, 0.9, 0.9, 0.4, 0.9, 0.9, 0.9, 0.9], 5.0),         # 6 GHz fails: 7..10 count for nothing
    ([0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.2], 9.0),         # the last fails
    ([0.4, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9], 0.0),         # the lowest fails
    ([0.9, 0.9, 0.499, 0.9, 0.9, 0.9, 0.9, 0.9], 4.0),       # just under the threshold
    ([0.9, 0.9, 0.5, 0.9, 0.9, 0.9, 0.9, 0.1], 9.0),         # exactly at it divides
    ([0.9, math.nan, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9], 3.0),    # a NaN does not divide
])
def test_fmax_is_the_highest_frequency_below_the_first_failure(amps, fmax):
    assert meas_divider.fmax_ghz(amps) == fmax


def test_fmax_needs_one_amplitude_a_frequency():
    with pytest.raises(deck.DeckError):
        meas_divider.fmax_ghz([0.9] * 7)


def test_div2_figures_name_each_input_frequency(monkeypatch):
    amps = [0.91, 0.92, 0.93, 0.94, 0.45, 0.96, 0.97, 0.98]
    monkeypatch.setattr(deck, "run", fake_run({f"div2_amp_{k}": a for k, a in enumerate(amps, 1)}))
    figures = meas_divider.div2_fmax_ghz()
    assert figures["div2_fmax_ghz"] == 6.0
    assert figures["div2_amp_3ghz"] == 0.91 and figures["div2_amp_7ghz"] == 0.45 and figures["div2_amp_10ghz"] == 0.98


def test_div2_missing_figure_raises(monkeypatch):
    monkeypatch.setattr(deck, "run", fake_run({f"div2_amp_{k}": 0.9 for k in range(1, 8)}))
    with pytest.raises(deck.DeckError, match="div2_amp_8"):
        meas_divider.div2_fmax_ghz()


# ---- div8_join_max_clk -------------------------------------------------------------------------------

@pytest.mark.parametrize("where", [0, 7, 15])
def test_join_is_the_slowest_start_wherever_it_stands(monkeypatch, where):
    joins = [0, 2, 0, 1, 0, 0, 0, 3, 0, 0, 1, 0, 0, 0, 2, 0]
    joins[where] = 5
    monkeypatch.setattr(deck, "run", fake_run({f"div8_join_{n}": float(j) for n, j in enumerate(joins)}))
    figures = meas_divider.div8_join_max_clk()
    assert figures["div8_join_max_clk"] == 5.0
    assert figures["div8_illegal_states_joined"] == sum(1 for j in joins if j > 0)


def test_a_start_that_never_joins_reads_join_samples(monkeypatch):
    joins = [0] * 16
    joins[9] = meas_divider.JOIN_SAMPLES
    monkeypatch.setattr(deck, "run", fake_run({f"div8_join_{n}": float(j) for n, j in enumerate(joins)}))
    figures = meas_divider.div8_join_max_clk()
    assert figures["div8_join_max_clk"] == meas_divider.JOIN_SAMPLES
    assert figures["div8_illegal_states_joined"] == 0       # not joined is not counted as joined


@pytest.mark.parametrize("bad", [2.5, -1.0, 8.0, math.nan])
def test_join_count_that_is_not_a_whole_sample_count_raises(bad):
    with pytest.raises(deck.DeckError):
        meas_divider.join_clocks([0.0] * 5 + [bad] + [0.0] * 10)


def test_join_missing_state_raises(monkeypatch):
    monkeypatch.setattr(deck, "run", fake_run({f"div8_join_{n}": 0.0 for n in range(15)}))
    with pytest.raises(deck.DeckError, match="div8_join_15"):
        meas_divider.div8_join_max_clk()


# ---- the bench's measure on stand-ins ---------------------------------------------------------------

def run_fmax_deck(tmp_path, monkeypatch, netlist):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH: the bench's known-answer test cannot run")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_027C_1v80")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    return meas_divider.div2_fmax_ghz()


def test_bench_reads_an_ideal_divider_as_a_full_square_wave(tmp_path, monkeypatch):
    figures = run_fmax_deck(tmp_path, monkeypatch, "div2_ideal.spice")
    for f_ghz in meas_divider.F_LIST_GHZ:
        assert figures[f"div2_amp_{f_ghz}ghz"] == pytest.approx(1.0, abs=0.02)
    assert figures["div2_fmax_ghz"] == 10.0


def test_bench_reads_a_divider_that_does_not_divide_as_nothing(tmp_path, monkeypatch):
    figures = run_fmax_deck(tmp_path, monkeypatch, "div2_stuck.spice")
    for f_ghz in meas_divider.F_LIST_GHZ:
        assert figures[f"div2_amp_{f_ghz}ghz"] < 0.05
    assert figures["div2_fmax_ghz"] == 0.0
