"""benches/meas_kick.py on synthetic crossings: a known kick and step of frequency read back, each sign, and
the buffers' larger edge picked with its sign."""

import math

import numpy as np
import pytest

from benches import deck, meas_kick

F = 4.0e9
K_HZ = 345e3


def crossings(kick_up, kick_down, wobble=0.0):
    """Xa and Xb's rising crossings for the deck's steps: Xa +K at T_UP with kick_up, Xb -K at T_DN with kick_down."""
    t_b = np.arange(1, 16) / F
    phase = np.zeros_like(t_b)            # Xa's phase less Xb's (rad, an advance > 0)
    up = t_b >= meas_kick.T_UP
    phase[up] += kick_up + 2 * math.pi * K_HZ * (t_b[up] - meas_kick.T_UP)
    down = t_b >= meas_kick.T_DN
    phase[down] += -kick_down + 2 * math.pi * K_HZ * (t_b[down] - meas_kick.T_DN)
    phase += wobble * np.sin(np.arange(len(t_b)))
    t_a = t_b - phase / (2 * math.pi * F)
    return t_a, t_b


@pytest.mark.parametrize("kick_up, kick_down", [(0.015, -0.004), (-0.3e-3, 0.05e-3), (0.0, 0.0)])
def test_kicks_and_steps_read_back(kick_up, kick_down):
    up, down, df_up, df_down, resid = meas_kick.kicks(*crossings(kick_up, kick_down), F)
    assert up == pytest.approx(kick_up, abs=1e-7)
    assert down == pytest.approx(kick_down, abs=1e-7)
    assert df_up == pytest.approx(K_HZ, rel=1e-4) and df_down == pytest.approx(K_HZ, rel=1e-4)
    assert resid < 1e-7


def test_residual_shows_a_wobble():
    *_, resid = meas_kick.kicks(*crossings(1e-3, 1e-3, wobble=1e-4), F)
    assert resid > 1e-5          # a clean reading is under 1e-7


def test_unpaired_or_missing_crossings_are_refused():
    t_a, t_b = crossings(1e-3, 1e-3)
    with pytest.raises(deck.DeckError):
        meas_kick.kicks(t_a[:-1], t_b, F)
    with pytest.raises(deck.DeckError):
        meas_kick.kicks(t_a + 0.5 / F, t_b, F)
    late = t_b > meas_kick.T_UP
    with pytest.raises(deck.DeckError):
        meas_kick.kicks(t_a[late], t_b[late], F)


def test_crossings_are_interpolated_rising_only():
    t = np.linspace(0, 1e-9, 2001)
    v = np.sin(2 * math.pi * F * t - 0.3)
    first = (0.3 / (2 * math.pi)) / F
    assert meas_kick.rising_crossings(t, v)[:2] == pytest.approx([first, first + 1 / F], abs=1e-14)


def test_buffers_larger_edge_with_its_sign(monkeypatch):
    for rise, fall, expected in ((-196.0, -150.0, -196.0), (80.0, -120.0, -120.0), (120.0, -80.0, 120.0)):
        monkeypatch.setattr(deck, "run", lambda *a, r=rise, f=fall, **k: ({"buf_rise_fs_per_mv": r,
                                                                            "buf_fall_fs_per_mv": f}, ""))
        assert meas_kick.buffer_push(0.89)["buf_vclk_fs_per_mv"] == expected


def test_measure_needs_the_oscillators_figures():
    with pytest.raises(deck.DeckError, match="lock_fine"):
        meas_kick.measure({"lock_band": 35, "amp_vpp_diff": 3.5})
