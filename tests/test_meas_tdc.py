"""benches/meas_tdc.py: the blocks bench's TDC figures are tdc_post's, under the model's names, from the deck's
pilot and search (deck.run replaced; the run folder holds the files of test_tdc_post's synthetic converter)."""

import pytest

from benches import deck, meas_tdc, tdc_post
from tests.test_tdc_post import D, N, ideal_transitions_ps, write_run


def run_in(folder, monkeypatch, **kwargs):
    write_run(folder, ramp=False, **kwargs)
    calls = []
    monkeypatch.setattr(deck, "run", lambda path, name=None, params=None, **_: calls.append((path, name, params)) or ({}, ""))
    monkeypatch.setattr(deck, "workdir", lambda name: folder)
    return calls


def test_figures_are_the_posts_under_the_models_names(tmp_path, monkeypatch):
    calls = run_in(tmp_path, monkeypatch, trans_ps=ideal_transitions_ps(offset_ps=1.5), dith=(0.25, 0.55, 0.75))
    figures = meas_tdc.measure()
    assert calls == [("benches/tdc_ramp.sp", "tdc", {"dither": 1, "search": 1, "ramp": 0})]
    assert figures["tdc_step_ps"] == pytest.approx(D * 1e12, abs=1e-3)
    assert figures["tdc_offset_ps"] == pytest.approx(1.5, abs=1e-3)
    assert figures["tdc_span_ps"] == pytest.approx((N - 1) * D * 1e12, abs=1e-2)
    assert figures["tdc_n"] == N
    assert [figures[f"tdc_dith{d}_lsb"] for d in (1, 2, 3)] == pytest.approx([0.25, 0.55, 0.75], abs=1e-4)
    assert figures["tdc_dither_error_lsb"] == pytest.approx(0.05, abs=1e-4)
    assert figures["tdc_decide_ns"] == pytest.approx(0.40, abs=0.01)
    values, _, _ = tdc_post.figures(tmp_path)
    assert figures["tdc_tie_resid_ps"] == values["tie_resid_ps"]
    assert figures["tdc_tie_in_bracket_ps"] == values["tie_in_bracket_ps"]


def test_a_search_that_did_not_bracket_raises_a_deck_error(tmp_path, monkeypatch):
    run_in(tmp_path, monkeypatch, search_rows=[(-5.0, 1), (-5.4, 1), (-5.6, 1), (-5.7, 1)])
    with pytest.raises(deck.DeckError, match="did not bracket"):
        meas_tdc.measure()


def test_a_missing_file_raises_a_deck_error(tmp_path, monkeypatch):
    run_in(tmp_path, monkeypatch)
    (tmp_path / "taps.txt").unlink()
    with pytest.raises(deck.DeckError, match="taps.txt"):
        meas_tdc.measure()
