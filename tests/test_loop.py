"""The loop bench's start-state arithmetic (model/loop.py): where the reference goes, and the held frequency."""

import pytest

from model import loop


def test_reference_placed_100_ps_before_stop():
    # START at 36.0 ns, STOP at 36.5 ns, no frequency change: move the reference 400 ps later
    assert loop.reference_shift_ns(36.0e-9, 36.5e-9, 4e9, 4e9) == pytest.approx(0.4)


def test_shift_stays_within_half_a_period():
    # STOP 6 ns after START: moving the reference 5.9 ns is the same as moving it 2.1 ns earlier
    assert loop.reference_shift_ns(30.0e-9, 36.0e-9, 4e9, 4e9) == pytest.approx(5.9 - 8.0)
    for t_stop in (20e-9, 33e-9, 41e-9):
        assert abs(loop.reference_shift_ns(30e-9, t_stop, 4e9, 4e9)) <= loop.T_REF_NS / 2


def test_faster_held_code_moves_stop_earlier():
    # 1 MHz faster over 36 ns: 9 ps earlier
    assert loop.reference_shift_ns(36.0e-9, 36.5e-9, 4e9, 4.001e9) == pytest.approx(0.4 - 36.5e-9 * 1e6 / 4.001e9 * 1e9, abs=1e-6)


def test_held_frequency_from_stop_edges(monkeypatch):
    monkeypatch.setattr(loop, "RELEASE_CYCLE", 6)
    period = 32 / 3.999e9
    edges = [(k, 0.0, 5e-9 + k * period, 0.0) for k in range(1, 7)]
    assert loop.f_held_hz(edges) == pytest.approx(3.999e9)


def test_edges_file_is_read_or_refused(tmp_path):
    (tmp_path / "edges.txt").write_text("cycle t_start_s t_stop_s stop_minus_start_ps\n1 1e-9 1.1e-9 100\n")
    assert loop.read_edges(tmp_path) == [(1, 1e-9, 1.1e-9, 100.0)]
    (tmp_path / "edges.txt").write_text("cycle t_start_s t_stop_s stop_minus_start_ps\n1 1e-9 failed\n")
    with pytest.raises(loop.LoopError):
        loop.read_edges(tmp_path)
    (tmp_path / "edges.txt").unlink()
    with pytest.raises(loop.LoopError):
        loop.read_edges(tmp_path)
