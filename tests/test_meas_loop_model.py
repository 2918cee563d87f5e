"""benches/meas_loop_model.py: a record that cannot be built stops the blocks bench's measurement as a failed
simulation (deck.DeckError), never a default."""

from pathlib import Path

import pytest

from benches import deck, meas_loop_model
from model import params

CASE = Path(__file__).parent / "cases" / "model_blocks_tt.txt"


def test_missing_figure_fails_the_measurement():
    figures = params.read_figures(CASE.read_text())
    del figures["tdc_offset_ps"]
    with pytest.raises(deck.DeckError, match="tdc_offset_ps"):
        meas_loop_model.measure(figures)


def test_garbled_figure_fails_the_measurement():
    figures = params.read_figures(CASE.read_text()) | {"k_dco_khz": -344.9}
    with pytest.raises(deck.DeckError, match="k_dco_khz"):
        meas_loop_model.measure(figures)
