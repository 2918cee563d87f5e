"""benches/meas_phase_noise.py: known answers for the phase-noise measurement's functions (design review of
release 1, R7).

Each case is worked by hand (numbers in the comments) so that a factor of 2, a swapped sign or edge, the
worst value taken in the other order, or a missing or garbled raw file reads differently: the ISF's phase
steps from crossing times (sign: an earlier crossing is an advance), its Fourier fit and halving check,
q_max, the L(f) conversions (S_phi/2, Leeson, the regulator's FM), the folding of filtered sources, the
sum in dB, and the raw-file reader.
"""

import math
import struct

import numpy as np
import pytest

from benches import deck
from benches import meas_phase_noise as pn

F0 = 4e9
PERIOD = 1 / F0


# ---- small helpers ------------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("2.0n", 2e-9), ("1.5meg", 1.5e6), ("3p", 3e-12), ("10", 10.0),
                                         ("2nH", 2e-9), ("-4.7e-3", -4.7e-3), ("5f", 5e-15)])
def test_spice_number(text, value):
    assert pn.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "", "1.2.3n"])
def test_spice_number_garbled_raises(text):
    with pytest.raises(deck.DeckError):
        pn.spice_number(text)


def test_crossings_times_and_edges():
    # sin(2 pi f t + 0.3) = 0 at t_k = (k pi - 0.3)/(2 pi f), rising for even k
    t = np.linspace(0, 1e-9, 2001)
    tc, rising = pn.crossings(t, np.sin(2 * math.pi * F0 * t + 0.3))
    k = np.arange(1, len(tc) + 1)
    assert tc == pytest.approx((k * math.pi - 0.3) / (2 * math.pi * F0), abs=1e-15)
    assert list(rising) == [bool(kk % 2 == 0) for kk in k]


def test_fourier_fit_and_rms():
    # y = 0.1 + 0.5 cos x - 0.2 sin 2x: c = [0.1, 0.5, 0, 0, -0.2, 0, ...], rms^2 = 0.01 + (0.25 + 0.04)/2
    x = np.linspace(0, 2 * math.pi, 40, endpoint=False)
    c = pn.fourier_fit(x, 0.1 + 0.5 * np.cos(x) - 0.2 * np.sin(2 * x), pn.N_HARM)
    assert c[:5] == pytest.approx([0.1, 0.5, 0.0, 0.0, -0.2], abs=1e-12)
    assert pn.fourier_rms(c) == pytest.approx(math.sqrt(0.155))
    assert pn.fourier_eval(c, [0.0, math.pi / 4]) == pytest.approx([0.6, 0.1 + 0.5 * math.sqrt(0.5) - 0.2])


def test_db_sum():
    assert pn.db_sum(-120.0, -120.0) == pytest.approx(-116.9897, abs=1e-4)
    assert pn.db_sum(-120.0, -130.0) == pytest.approx(-119.5861, abs=1e-4)


# ---- 1. the ISF ---------------------------------------------------------------------------------------

def test_kick_times():
    starts, limits, t_end = pn.kick_starts_s(F0, offset_cyc=0.55)
    gap = (pn.M_GAP + pn.A_STEP) * PERIOD
    assert starts[0] == pytest.approx(pn.T_FIRST + 0.55 * PERIOD)
    assert np.diff(starts) == pytest.approx([gap] * (pn.N_KICK - 1))
    assert limits - starts == pytest.approx([gap] * pn.N_KICK)
    assert t_end == pytest.approx(pn.T_FIRST + ((pn.N_KICK - 1) * (pn.M_GAP + pn.A_STEP) + pn.B_OFFSET
                                                + pn.M_GAP + pn.A_STEP) * PERIOD)


def kicked_crossings(dphi, residual):
    """Reference crossings every half period (rising at a quarter period, then every period) and a kicked
    copy's: after kick k (its pulse's end) the copy runs dphi[k]/(2 pi f0) early for good; residual[k] more
    at the last crossing of its window only."""
    starts, limits, t_end = pn.kick_starts_s(F0)
    t_ref = np.arange(PERIOD / 4, t_end, PERIOD / 2)
    rising = np.arange(len(t_ref)) % 2 == 0
    ends = starts + pn.T_PULSE + pn.T_EDGE
    shift = np.zeros_like(t_ref)
    for k, end in enumerate(ends):
        shift[t_ref > end] -= dphi[k] / (2 * math.pi * F0)
        last = np.nonzero((t_ref > end) & (t_ref < limits[k]))[0][-1]
        shift[last] += residual[k]
    return t_ref, t_ref + shift, rising, starts, limits


@pytest.mark.parametrize("worst", [0, pn.N_KICK - 1])
def test_phase_steps_sign_size_phase_and_worst_settling(worst):
    dphi = 1e-3 * (1 + np.arange(pn.N_KICK))            # advances, rad
    residual = np.full(pn.N_KICK, 0.02e-15)
    residual[worst] = 0.1e-15                             # s: the largest change left, first or last window
    t_ref, t_kick, rising, starts, limits = kicked_crossings(dphi, residual)
    steps, x, settle = pn.phase_steps(t_ref, t_kick, rising, starts, limits, F0)
    # the step read at each window's last crossing carries that window's residual, less the previous one's
    expected = dphi - 2 * math.pi * F0 * (residual - np.concatenate([[0.0], residual[:-1]]))
    assert steps == pytest.approx(expected, rel=1e-6)
    assert steps[3] > 0                                    # an earlier crossing is an advance
    # kick k's centroid sits 0.1 k + (T_PULSE + T_EDGE)/2 f0 - 1/4 of a cycle after a rising crossing
    frac = (0.1 * np.arange(pn.N_KICK) + (pn.T_PULSE + pn.T_EDGE) / 2 * F0 - 0.25) % 1.0
    # on the kicked copy's own cycle, which the earlier kicks have advanced by their sum
    assert x == pytest.approx(2 * math.pi * frac + np.concatenate([[0.0], np.cumsum(dphi)[:-1]]), abs=1e-5)
    assert settle == pytest.approx(2 * math.pi * F0 * 0.1e-15, rel=1e-6)


def test_phase_steps_without_crossings_raise():
    starts, limits, _ = pn.kick_starts_s(F0)
    t = np.array([starts[0] + PERIOD])                    # nothing before the first kick
    with pytest.raises(deck.DeckError):
        pn.phase_steps(t, t, np.array([True]), starts, limits, F0)


def test_isf_fit_recovers_the_series_and_the_halving_error():
    # copy b reads 1.1 times copy a's Gamma: eps = +0.1; Gamma = 0.05 + 0.5 cos x + 0.1 sin 2x
    def gamma(x):
        return 0.05 + 0.5 * np.cos(x) + 0.1 * np.sin(2 * x)
    x_a = 2 * math.pi * 0.1 * np.arange(10)
    x_b = x_a + 2 * math.pi * 0.05
    c, eps = pn.isf_fit(x_a, gamma(x_a), x_b, 1.1 * gamma(x_b))
    assert eps == pytest.approx(0.1, abs=1e-9)
    assert c[:5] == pytest.approx([0.05, 0.5, 0.0, 0.0, 0.1], abs=1e-9)


def test_q_max(monkeypatch):
    # q_max = V / (w0^2 L): 1 V at 4 GHz on 2 nH -> 1 / ((2 pi 4e9)^2 2e-9) = 7.9158e-13 C
    monkeypatch.setattr(pn, "l_diff_h", lambda: 2e-9)
    assert pn.q_max_c(F0, 1.0) == pytest.approx(7.9158e-13, rel=1e-4)


# ---- 3.-5. phase noise --------------------------------------------------------------------------------

def test_l_is_half_of_s_phi():
    # q_max^2 S_phi (2 pi f)^2 = 2 (1e-12)^2 (2 pi 1e6)^2 1e-12 gives S_phi = 2e-12, L = 1e-12: -120 dBc/Hz
    s_q2 = 2 * 1e-24 * (2 * math.pi * 1e6) ** 2 * 1e-12
    assert pn.l_dbc(s_q2, 1e-12, 1e6) == pytest.approx(-120.0)


def test_regulator_fm():
    # (K v_n / f)^2 / 2 = (200 MHz/V x 30 nV / 1 MHz)^2 / 2 = (6e-6)^2 / 2: -107.447 dBc/Hz; 20 dB a decade
    assert pn.l_vreg_dbc(200e6, 30e-9, 1e6) == pytest.approx(-107.447, abs=1e-3)
    assert pn.l_vreg_dbc(200e6, 30e-9, 1e5) == pytest.approx(-87.447, abs=1e-3)
    # pushing of either sign modulates the frequency alike (the core's pushing is near zero and may be negative)
    assert pn.l_vreg_dbc(-200e6, 30e-9, 1e6) == pytest.approx(-107.447, abs=1e-3)


def test_leeson(monkeypatch):
    # R_p = 10 x 2 pi 4e9 x 2e-9 = 502.65 ohm; P_s = 1/(2 R_p) = 0.99472 mW; 2kT/P_s at 300.15 K = 8.3325e-18;
    # (f0 / 2 Q f)^2 = 4e4 at 1 MHz: 3.3330e-13, -124.772 dBc/Hz
    monkeypatch.setattr(pn, "l_diff_h", lambda: 2e-9)
    assert pn.leeson_dbc(F0, 1.0, 10.0, 27.0, 1e6) == pytest.approx(-124.772, abs=2e-3)
    assert pn.leeson_dbc(F0, 2.0, 10.0, 27.0, 1e6) == pytest.approx(-124.772 - 6.0206, abs=2e-3)


def test_s_phi_unfiltered_and_filtered():
    acc = {"w": np.array([1.0, 2.0, 4.0]),
           "a_fl": np.array([[0.0, 3.0], [0.0, 0.0], [1.0, 0.0]]),
           "s_lf": np.array([[1.0, 1.0], [2.0, 2.0], [4.0, 4.0]]),
           "s_h": np.array([[1.0, 10.0, 100.0, 1000.0], [0.0, 0.0, 0.0, 0.0], [2.0, 20.0, 200.0, 2000.0]])}
    c = np.array([0.5, 1.0, 0.0, 0.0, 2.0, 1.0, 1.0, 0.0, 0.0] + [0.0] * 4)
    # A, devices 0 and 2: w 1 + 4, plus a_fl^2 summed: [0 + 1, 9 + 0] -> [6, 14]
    assert pn.s_phi_q2("A", c, acc, [0, 2]) == pytest.approx([6.0, 14.0])
    # B, devices 0 and 2: a0^2 (1 + 4) = 1.25; weights (a_n^2 + b_n^2)/2 = (1 + 0)/2, (0 + 4)/2, (1 + 1)/2, 0
    # against s_h summed = 3, 30, 300, 3000: 1.5 + 60 + 300 = 361.5
    assert pn.s_phi_q2("B", c, acc, [0, 2]) == pytest.approx([1.25 + 361.5, 1.25 + 361.5])


# ---- the raw files ------------------------------------------------------------------------------------

def write_raw(path, names, rows, flags="real"):
    head = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    body = b"".join(struct.pack("<d", value) for row in rows for value in row)
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body)


def test_read_raw(tmp_path):
    write_raw(tmp_path / "a.raw", ["frequency", "onoise_spectrum"], [[1e6, 2e-9], [2e6, 3e-9]])
    names, data = pn.read_raw(tmp_path / "a.raw")
    assert names == ["frequency", "onoise_spectrum"]
    assert data.tolist() == [[1e6, 2e-9], [2e6, 3e-9]]


@pytest.mark.parametrize("case", ["missing", "truncated", "complex", "no_header", "garbled_count"])
def test_read_raw_bad_file_raises(tmp_path, case):
    path = tmp_path / "a.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [[1e6, 2e-9], [2e6, 3e-9]],
              flags="complex" if case == "complex" else "real")
    if case == "missing":
        path.unlink()
    elif case == "truncated":
        path.write_bytes(path.read_bytes()[:-5])
    elif case == "no_header":
        path.write_bytes(b"garbage")
    elif case == "garbled_count":
        path.write_bytes(path.read_bytes().replace(b"No. Points: 2", b"No. Points: x"))
    with pytest.raises(deck.DeckError):
        pn.read_raw(path)


def test_spectra_checks_the_frequencies(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_xdut.xcoil.r1"]
    write_raw(tmp_path / "w.raw", names, [[F0, 2e-12, 1e-12]])
    with pytest.raises(deck.DeckError):
        pn._spectra(tmp_path, "w.raw", 1, [2 * F0])          # another frequency than the deck was asked for
    with pytest.raises(deck.DeckError):
        pn._spectra(tmp_path, "w.raw", 2, None)             # fewer rows than expected
