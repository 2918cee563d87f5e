"""benches/meas_reference.py's arithmetic with known answers: the bisection of a flop's sampling instant, the
stages' margins modulo their periods, the worst over temperatures, STOP - START's supply sensitivity, and the
reference input's figures. The decks' printed figures come from tests/cases/reference_*.txt (lines as the
benches print them, read by benches/deck.py's own reader).
"""

import pytest

from benches import deck
from benches import meas_reference as mr
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def printed(name):
    """{figure: value} from a case file of `name = number` lines, as deck.run reads a log."""
    return {key.lower(): float(value) for key, value in deck.VALUE.findall((CASES / name).read_text())}


def flop(b_true):
    """A flop that takes a data edge arriving more than b_true ps before the clock edge (q/vclk after the edge)."""
    def probe(offs):
        values = {}
        for key, off in offs.items():
            taken = off > b_true[key]
            rising = key.endswith("rise")
            values[key] = (1.0 if taken else 0.0) if rising else (0.0 if taken else 1.0)
        return values
    return probe


def test_bisection_finds_each_instant():
    b_true = {"a_rise": 12.3, "a_fall": -7.7, "b_rise": 31.0, "b_fall": -40.2}
    found = mr.bisect_instants(flop(b_true), tuple(b_true))
    step = (mr.OFF_HI_PS - mr.OFF_LO_PS) / 2 ** mr.N_BISECT
    for key, value in b_true.items():
        assert found[key] == pytest.approx(value, abs=step)


def test_bisection_refuses_an_unbracketed_instant():
    with pytest.raises(deck.DeckError, match="b_fall"):
        mr.bisect_instants(flop({"a_rise": 0.0, "b_fall": 500.0}), ("a_rise", "b_fall"))


def arrival(dx, start_clear=300.0):
    values = {f"dx_{stage}_{pol}_ps": dx[(stage, pol)] for stage in (1, 2, 3) for pol in ("rise", "fall")}
    return values | {"start_clear_ps": start_clear, "start_delay_ps": 150.0, "div_i_first_ma": 1.5,
                     "div_i_second_ma": 0.8, "div_i_div8_ma": 0.5}


DX = {(1, "rise"): 230.0, (1, "fall"): 1250.0, (2, "rise"): 325.0, (2, "fall"): -170.0,
      (3, "rise"): 110.0, (3, "fall"): 120.0}
B = {"a_rise": 10.0, "a_fall": -5.0, "b_rise": 20.0, "b_fall": 15.0}


def test_stage_margins_by_hand():
    margins = mr.stage_margins(arrival(DX), B)
    # stage 1 (1 GHz, clock b): rise x = 230: min(1000 - 230 - 20, 230 + 20) = 250; fall x = 250: min(735, 265) = 265
    assert margins["1_rise"] == pytest.approx(250.0) and margins["1_fall"] == pytest.approx(265.0)
    # stage 2 (500 ps, clock b): rise x = 325: min(155, 345) = 155; fall x = -170 mod 500 = 330: min(155, 345) = 155
    assert margins["2_rise"] == pytest.approx(155.0) and margins["2_fall"] == pytest.approx(155.0)
    # stage 3 (250 ps, clock a): rise x = 110: min(130, 120) = 120; fall x = 120: min(135, 115) = 115
    assert margins["3_rise"] == pytest.approx(120.0) and margins["3_fall"] == pytest.approx(115.0)
    assert margins["start"] == 300.0


def test_worst_margin_over_temperatures():
    cold = dict(DX) | {(3, "fall"): 200.0}  # x = 200: min(250 - 200 + 5, 200 - 5) = 55
    by_temp = {-40.0: (mr.stage_margins(arrival(cold), B), arrival(cold)),
               27.0: (mr.stage_margins(arrival(DX), B), arrival(DX, start_clear=90.0)),
               125.0: (mr.stage_margins(arrival(DX), B), arrival(DX))}
    by_temp[27.0][0]["start"] = 90.0
    figures = mr.margin_figures(by_temp, 27.0)
    assert figures["retime_margin_min_ps"] == pytest.approx(55.0)
    assert figures["retime_margin_worst_temp_c"] == -40.0
    assert figures["retime_margin_stage3_ps"] == pytest.approx(55.0)
    assert figures["start_clear_ps"] == pytest.approx(90.0)
    assert figures["start_delay_ps"] == 150.0
    with pytest.raises(deck.DeckError):
        mr.margin_figures({-40.0: by_temp[-40.0]}, 27.0)


def test_stop_start_sensitivity_from_a_printed_run():
    values = printed("reference_retime_supply.txt")
    figures = mr.stop_start_figures(values, 20.0, 25.0)
    # STOP: hi - lo = 249.5 ps, one 4 GHz edge apart: -0.5 ps; START: hi - lo = +1.2 ps, over 20 mV of vclk
    assert figures["stop_sens_vclk_fs_per_mv"] == pytest.approx(-25.0)
    assert figures["start_sens_retime_vclk_fs_per_mv"] == pytest.approx(60.0)
    assert figures["stop_start_sens_vclk_fs_per_mv"] == pytest.approx(-85.0)
    assert figures["stop_start_sens_fs_per_mv"] == pytest.approx(85.0 * 10 ** (-25 / 20))


def test_reference_figures_take_the_smaller_hysteresis():
    hyst, ripple = printed("reference_refin_hyst.txt"), printed("reference_refin_supply.txt")
    figures = mr.reference_figures(hyst, ripple)
    assert figures["refin_hyst_mv"] == pytest.approx(151.0)  # vclk's 151 mV, not vdd's 302 mV
    assert figures["refin_vth_rise_vclk_mv"] == pytest.approx(812.0)
    assert figures["start_pp_vclk_ps"] == pytest.approx(0.25)
    assert figures["start_pp_vdd_ps"] == pytest.approx(1.75)


@pytest.mark.parametrize("name, key", [("reference_refin_hyst.txt", "refin_hyst_vclk_mv"),
                                       ("reference_refin_supply.txt", "start_pp_vclk_ps")])
def test_a_missing_figure_raises(name, key):
    hyst, ripple = printed("reference_refin_hyst.txt"), printed("reference_refin_supply.txt")
    if name == "reference_refin_hyst.txt":
        del hyst[key]
    else:
        del ripple[key]
    with pytest.raises(KeyError):
        mr.reference_figures(hyst, ripple)


def test_garbled_print_is_not_a_figure(tmp_path):
    text = (CASES / "reference_refin_hyst.txt").read_text().replace("refin_hyst_vclk_mv = 151", "refin_hyst_vclk_mv = 1x51")
    assert "refin_hyst_vclk_mv" not in {key for key, _ in deck.VALUE.findall(text)}


def test_a_partly_switched_falling_q_counts_as_taken():
    # at ss -40 C a taken falling edge leaves q at ~0.57 vclk by the read time; one not taken leaves it at 1.0
    b_true = {"a_fall": 18.0, "a_rise": -3.0}

    def probe(offs):
        return {"a_fall": 0.57 if offs["a_fall"] > b_true["a_fall"] else 1.0,
                "a_rise": 0.43 if offs["a_rise"] > b_true["a_rise"] else 0.0}

    found = mr.bisect_instants(probe, ("a_fall", "a_rise"))
    step = (mr.OFF_HI_PS - mr.OFF_LO_PS) / 2 ** mr.N_BISECT
    assert found["a_fall"] == pytest.approx(18.0, abs=step) and found["a_rise"] == pytest.approx(-3.0, abs=step)
