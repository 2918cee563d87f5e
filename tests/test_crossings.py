"""Crossing corners (benches/crossings.toml) are run by hand only: benches/deck.py's corners() holds one when
$HC_CORNER names it and no $SIGNOFF_CORNER is set, and never under signoff."""

import tomllib

import pytest

from benches import deck


def test_crossing_corner_by_hand(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("HC_CORNER", "ff_125C_1v71")
    entry = deck.corner()
    assert (entry["process"], entry["vdd"], entry["temp"], entry["res"], entry["cap"]) == ("ff", 1.71, 125, "high", "high")
    assert entry["params"] == {"q_coil": 10}
    text = deck.dev_header(tmp_path).read_text()
    assert ".temp 125" in text and ".param vdd=1.71" in text and ".param q_coil=10" in text
    assert "res_high__cap_high" in text and "parameters_fet_ff" in text.replace("__", "_")


def test_crossing_corner_never_under_signoff(monkeypatch):
    monkeypatch.setenv("HC_CORNER", "ff_125C_1v71")
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_125C_1v71")
    with pytest.raises(KeyError):
        deck.corner()
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_027C_1v80")
    assert "ff_125C_1v71" not in deck.corners()


def test_locked_table_unchanged_by_crossings(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("HC_CORNER", "ss_n40C_1v71")
    locked = {entry["name"] for entry in tomllib.loads(deck.LIMITS.read_text())["corner"]}
    assert set(deck.corners()) == locked
    crossing = {entry["name"] for entry in tomllib.loads(deck.CROSSINGS.read_text())["corner"]}
    assert not crossing & locked
