"""benches/meas_buffer.py on duty files of known duty, written as benches/buf_duty.sp writes them: one in tests/cases/
(tests/cases/gen_duty_case.py), the others made in each test.

Known answers: a trapezoid clock of period T, high (between the half-rail crossings) for d T, sampled on an
uneven time grid, must read d to 0.05 %; the worse of two outputs is the one farther from 50 %, below or above;
the threshold is half the rail's mean; swapped columns, a garbled or short file, a missing file and an output that
never switches must raise.
"""

from pathlib import Path

import numpy as np
import pytest

from benches import meas_buffer as mb

T = 250e-12  # 4 GHz
VCLK = 1.5
EDGE = 25e-12  # 0-100 % edge


def clock(t, duty, delay=0.0, low=0.0, high=VCLK):
    """A trapezoid clock whose half-swing crossings are duty * T apart each period (rising at delay + k T)."""
    phase = ((t - delay) / T) % 1.0
    ramp = EDGE / T
    up = np.clip((phase + ramp / 2) / ramp, 0, 1)  # rises through half swing at phase 0
    down = np.clip((phase - duty + ramp / 2) / ramp, 0, 1)  # falls through half swing at phase duty
    return low + (high - low) * np.where(phase < 0.5 + duty / 2, up - down, np.clip((phase - 1 + ramp / 2) / ramp, 0, 1))


def grid(n_cyc=16, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1.0e-12, 3.0e-12, int(n_cyc * T / 1.5e-12))
    return 10e-9 + np.cumsum(steps)


def write(path, t, p, n, vclk=None, header="time v(clk_p) v(clk_n) v(vclk)"):
    vclk = np.full_like(t, VCLK) if vclk is None else vclk
    np.savetxt(path, np.column_stack([t, p, n, vclk]), header=header, comments="", fmt="%.9e")
    return path


def test_trapezoid_reads_its_duty():
    t = grid()
    for duty in (0.40, 0.47, 0.5, 0.53, 0.61):
        value, cycles = mb.duty_pct(t, clock(t, duty, delay=37e-12), VCLK / 2)
        assert value == pytest.approx(100 * duty, abs=0.05)
        assert cycles >= 14


def test_duty_is_not_its_complement():
    t = grid()
    value, _ = mb.duty_pct(t, VCLK - clock(t, 0.45), VCLK / 2)
    assert value == pytest.approx(55.0, abs=0.05)


def test_threshold_is_half_the_rail_mean(tmp_path):
    # a clock swinging 0-1.5 V on a 1.5 V rail, but whose edges are slow: at 0.75 V its duty is 45 %, at 0.5 V more
    t = grid()
    p = clock(t, 0.45)
    wave = mb.read_duty(write(tmp_path / "duty.txt", t, p, p))
    assert mb.duty_figures(wave)["buf_duty_pct"] == pytest.approx(45.0, abs=0.05)
    wave["vclk"] = wave["vclk"] * 2 / 3  # a rail of 1.0 V puts the threshold at 0.5 V
    assert mb.duty_figures(wave)["buf_duty_pct"] > 45.5


@pytest.mark.parametrize("duty_p, duty_n, worst", [(0.46, 0.52, 46.0), (0.49, 0.545, 54.5), (0.55, 0.44, 44.0)])
def test_worse_output_is_farther_from_half(tmp_path, duty_p, duty_n, worst):
    t = grid()
    wave = mb.read_duty(write(tmp_path / "duty.txt", t, clock(t, duty_p), clock(t, duty_n, delay=T / 2)))
    figures = mb.duty_figures(wave)
    assert figures["buf_duty_pct"] == pytest.approx(worst, abs=0.05)
    assert figures["buf_duty_p_pct"] == pytest.approx(100 * duty_p, abs=0.05)
    assert figures["buf_duty_n_pct"] == pytest.approx(100 * duty_n, abs=0.05)
    assert figures["buf_duty_drift_pct"] < 0.05


def test_drift_between_halves(tmp_path):
    t = grid()
    settling = np.where(t < t.mean(), clock(t, 0.44), clock(t, 0.48))
    figures = mb.duty_figures(mb.read_duty(write(tmp_path / "duty.txt", t, settling, clock(t, 0.5))))
    assert figures["buf_duty_drift_pct"] == pytest.approx(4.0, abs=0.3)


def test_worst_duty_keeps_its_side():
    assert mb.worst_duty([47.5, 53.5]) == 53.5
    assert mb.worst_duty([46.0, 52.0]) == 46.0


@pytest.mark.parametrize("edit", [
    lambda lines: ["time v(clk_n) v(clk_p) v(vclk)"] + lines[1:],  # columns swapped
    lambda lines: lines[:9] + [lines[9].replace("e", "q", 1)] + lines[10:],  # a number garbled
    lambda lines: lines[:9] + [lines[9].rsplit(" ", 1)[0]] + lines[10:],  # a short row
    lambda lines: lines[:2],  # cut off
    lambda lines: lines[:1] + lines[1:][::-1],  # time running backwards
])
def test_garbled_file_raises(tmp_path, edit):
    t = grid()
    path = write(tmp_path / "duty.txt", t, clock(t, 0.5), clock(t, 0.5))
    path.write_text("\n".join(edit(path.read_text().split("\n"))))
    with pytest.raises(mb.DutyError):
        mb.duty_figures(mb.read_duty(path))


def test_missing_file_raises(tmp_path):
    with pytest.raises(mb.DutyError):
        mb.read_duty(tmp_path / "duty.txt")


def test_stuck_or_short_output_raises(tmp_path):
    t = grid()
    with pytest.raises(mb.DutyError):
        mb.duty_figures(mb.read_duty(write(tmp_path / "duty.txt", t, np.full_like(t, 0.2), clock(t, 0.5))))
    short = t[t < t[0] + 5 * T]
    with pytest.raises(mb.DutyError, match="whole cycles"):
        mb.duty_figures(mb.read_duty(write(tmp_path / "duty.txt", short, clock(short, 0.5), clock(short, 0.5))))


def test_window_leaves_out_the_start(tmp_path):
    t = grid()
    start = np.where(t < t[0] + 4 * T, clock(t, 0.30), clock(t, 0.51))
    wave = mb.read_duty(write(tmp_path / "duty.txt", t, start, clock(t, 0.5)))
    assert mb.duty_figures(wave)["buf_duty_pct"] < 48.0
    figures = mb.duty_figures(wave, t_a=t[0] + 4.5 * T)
    assert figures["buf_duty_pct"] == pytest.approx(51.0, abs=0.05)
    with pytest.raises(mb.DutyError):
        mb.duty_figures(wave, t_a=t[-1] + T)


def test_known_case_file():
    # tests/cases/buf_duty_known.txt (tests/cases/gen_duty_case.py): clk_p 46.0 %, clk_n 52.5 %, window 20-25 ns
    wave = mb.read_duty(Path(__file__).resolve().parent / "cases" / "buf_duty_known.txt")
    figures = mb.duty_figures(wave, mb.T_A, mb.T_B)
    assert figures["buf_duty_p_pct"] == pytest.approx(46.0, abs=0.05)
    assert figures["buf_duty_n_pct"] == pytest.approx(52.5, abs=0.05)
    assert figures["buf_duty_pct"] == pytest.approx(46.0, abs=0.05)
