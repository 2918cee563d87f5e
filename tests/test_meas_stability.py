"""benches/meas_stability.py against known loops: the loop files in tests/cases/ (written by
tests/cases/gen_loop_cases.py from two-ports whose loop gain is known in closed form), garbled files, and the
cut it makes in a cell's netlist.

Known answers: loop_two_pole.txt has T = A0/((1 + s/w1)(1 + s/w2)), f1 = 10 kHz, f2 = 100 MHz, |T| = 1 at
exactly 100 MHz, so the margin is 180 - atan(1e4) - 45 = 45.0057 deg; loop_three_crossings.txt crosses unity
three times (137, 250, 306 MHz) with margins 78.6, 60.8 and 12.5 deg, and the least must be reported.
"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from benches import meas_stability as ms

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("gen_loop_cases", CASES / "gen_loop_cases.py")
gen = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen)


def margin_of(name):
    f_hz, v_x, v_y, i_lb = ms.read_loop(CASES / name)
    return ms.phase_margin(f_hz, ms.loop_gain(v_x, v_y, i_lb))


def test_loop_gain_is_the_closed_form_one():
    f_hz, v_x, v_y, i_lb = ms.read_loop(CASES / "loop_two_pole.txt")
    t = ms.loop_gain(v_x, v_y, i_lb)
    assert np.allclose(t, gen.two_pole(f_hz), rtol=1e-6, atol=0)
    # the case is loaded on both sides and has a reverse path: either one-sided ratio alone is off
    assert not np.allclose(-v_x / v_y, gen.two_pole(f_hz), rtol=0.05)


def test_two_pole_margin_and_crossing():
    pm_deg, f_u = margin_of("loop_two_pole.txt")
    assert pm_deg == pytest.approx(45.0057, abs=0.05)
    assert f_u == pytest.approx(100e6, rel=0.002)


def test_least_of_three_crossings():
    truth = gen.crossings(gen.three_crossings)
    assert [round(pm) for pm, _ in truth] == [79, 61, 13]
    pm_deg, f_u = margin_of("loop_three_crossings.txt")
    assert pm_deg == pytest.approx(min(truth)[0], abs=0.2)
    assert f_u == pytest.approx(min(truth)[1], rel=0.005)


def test_positive_feedback_raises():
    f_hz = np.logspace(3, 10, 281)
    with pytest.raises(ms.LoopError, match="negative feedback"):
        ms.phase_margin(f_hz, -gen.two_pole(f_hz))


def test_no_unity_crossing_raises():
    f_hz = np.logspace(3, 10, 281)
    with pytest.raises(ms.LoopError, match="no loop gain"):
        ms.phase_margin(f_hz, 0.5 * gen.two_pole(f_hz) / gen.A0)
    with pytest.raises(ms.LoopError, match="ends before unity"):
        ms.phase_margin(f_hz[:150], gen.two_pole(f_hz[:150]))


def write_garbled(tmp_path, edit):
    lines = (CASES / "loop_two_pole.txt").read_text().split("\n")
    path = tmp_path / "loop.txt"
    path.write_text("\n".join(edit(lines)))
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: ["frequency vx_re vx_im vy_re vy_im ilb_im ilb_re"] + lines[1:],  # columns swapped
    lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:],  # a number garbled
    lambda lines: lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:],  # a short row
    lambda lines: lines[:2],  # cut off
    lambda lines: lines[:1] + lines[1:][::-1],  # frequencies out of order
])
def test_garbled_file_raises(tmp_path, edit):
    with pytest.raises(ms.LoopError):
        f_hz, v_x, v_y, i_lb = ms.read_loop(write_garbled(tmp_path, edit))
        ms.phase_margin(f_hz, ms.loop_gain(v_x, v_y, i_lb))


def test_missing_file_raises(tmp_path):
    with pytest.raises(ms.LoopError):
        ms.read_loop(tmp_path / "loop.txt")


CELL = """* a cell
.subckt cut a b vfb vss
XM1 d vfb s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29  $ input
+ pd=2.58 ps=2.58
XR1 vfb a vss sky130_fd_pr__res_xhigh_po_0p69 L=5  ; divider
XC1 vfb b sky130_fd_pr__cap_mim_m3_1 W=3 L=3
.ends cut
"""


def test_cut_moves_only_the_listed_terminals():
    text = ms.broken_subckt(CELL, "cut", "vfb", {"XM1": (1,), "xc1": (0,)})
    lines = text.strip().split("\n")
    assert lines[0] == ".subckt cut_lb a b vfb vss vfb_lb"
    assert lines[1].startswith("XM1 d vfb_lb s vss ") and lines[1].endswith("pd=2.58 ps=2.58")
    assert lines[2].startswith("XR1 vfb a vss ")  # the divider's own terminal stays on vfb
    assert lines[3].startswith("XC1 vfb_lb b ")
    assert lines[-1] == ".ends cut_lb"


def test_cut_of_an_internal_node_adds_it_as_a_port():
    text = ms.broken_subckt(CELL, "cut", "d", {"xm1": (0,)})
    assert text.split("\n")[0] == ".subckt cut_lb a b vfb vss d d_lb"


@pytest.mark.parametrize("taps", [{"xm9": (1,)}, {"xm1": (0,)}, {"xm1": (7,)}])
def test_cut_refuses_a_wrong_tap(taps):
    with pytest.raises(ms.LoopError):
        ms.broken_subckt(CELL, "cut", "vfb", taps)


def test_cut_refuses_a_missing_cell():
    with pytest.raises(ms.LoopError, match="no complete subcircuit"):
        ms.broken_subckt(CELL, "hc_ldo", "vfb", {"xm1": (1,)})


@pytest.mark.parametrize("cell, node, taps", [ms.LDO_BREAK, ms.CLK_BREAK])
def test_regulator_cuts_fit_their_cells(cell, node, taps):
    # the cell as written, and as the sign-off renders it (one line a device, no comments, lower case)
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    rendered = "\n".join(line.lower() for line in ms.statements(text))
    for netlist in (text, rendered):
        cut = ms.broken_subckt(netlist, cell, node, taps)
        moved = [line.split()[0].lower() for line in cut.split("\n") if f" {node}_lb" in f" {line} " and line[0] != "."]
        assert sorted(moved) == sorted(taps)


def test_ldo_figures_take_the_least_case():
    cases = [(70.6, 103e6, 5.75, 0), (71.0, 101e6, 8.46, 0), (114.3, 2.5e6, 5.75, 1), (68.0, 90e6, 7.29, 1)]
    figures = ms.ldo_figures(cases)
    assert figures["ldo_pm_deg"] == 68.0 and figures["ldo_ugf_mhz"] == pytest.approx(90.0)
    assert figures["ldo_pm_load_ma"] == 7.29 and figures["ldo_pm_fast"] == 1.0
    assert figures["ldo_pm_run_deg"] == 70.6 and figures["ldo_ugf_run_mhz"] == pytest.approx(103.0)
    assert (figures["ldo_load_min_ma"], figures["ldo_load_max_ma"]) == (5.75, 8.46)
    with pytest.raises(ms.LoopError):
        ms.ldo_figures([case for case in cases if case[3] == 1])


def test_clk_figures_take_the_least_margin_not_the_highest_crossing():
    cases = [(53.3, 53e6, 0.0), (51.1, 142e6, 8.0), (60.0, 187e6, 6.0), (56.5, 75e6, 1.5)]
    figures = ms.clk_figures(cases)
    assert figures == {"ldo_clk_pm_deg": 51.1, "ldo_clk_ugf_mhz": pytest.approx(142.0), "ldo_clk_pm_load_ma": 8.0,
                       "ldo_clk_ugf_max_mhz": pytest.approx(187.0)}
    with pytest.raises(ms.LoopError):
        ms.clk_figures([])
