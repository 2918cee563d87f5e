"""The loop bench's start-state arithmetic (benches/loop.py): where the reference goes, and the held frequency."""

import pytest

from benches import loop


def test_reference_placed_100_ps_before_stop():
    # START at 36.0 ns, STOP at 36.5 ns: move the reference 400 ps later
    assert loop.reference_shift_ns(36.0e-9, 36.5e-9) == pytest.approx(0.4)


def test_shift_stays_within_half_a_period():
    # STOP 6 ns after START: moving the reference 5.9 ns is the same as moving it 2.1 ns earlier
    assert loop.reference_shift_ns(30.0e-9, 36.0e-9) == pytest.approx(5.9 - 8.0)
    for t_stop in (20e-9, 33e-9, 41e-9):
        assert abs(loop.reference_shift_ns(30e-9, t_stop)) <= loop.T_REF_NS / 2


def test_edges_file_is_read_or_refused(tmp_path):
    (tmp_path / "edges.txt").write_text("cycle t_start_s t_stop_s stop_minus_start_ps\n1 1e-9 1.1e-9 100\n")
    assert loop.read_edges(tmp_path) == [(1, 1e-9, 1.1e-9, 100.0)]
    (tmp_path / "edges.txt").write_text("cycle t_start_s t_stop_s stop_minus_start_ps\n1 1e-9 failed\n")
    with pytest.raises(loop.LoopError):
        loop.read_edges(tmp_path)
    (tmp_path / "edges.txt").unlink()
    with pytest.raises(loop.LoopError):
        loop.read_edges(tmp_path)
