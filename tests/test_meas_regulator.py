"""benches/meas_regulator.py's arithmetic and checks with known answers: the core's load handed to the decks in SI
units, the check that the core runs, the operating-point checks, and the figures assembled from its five decks'
printed lines (tests/cases/regulator_*.txt: what the decks printed at tt_027C_1v80, read as benches/deck.py reads
a log).
"""

from pathlib import Path

import pytest

from benches import deck
from benches import meas_regulator as mr

CASES = Path(__file__).resolve().parent / "cases"
DECKS = ("reg_core_admittance", "reg_startup", "reg_psrr", "reg_clk_step", "reg_supply_tran")


def printed(name):
    return {key.lower(): float(value) for key, value in deck.VALUE.findall((CASES / f"regulator_{name}.txt").read_text())}


def runs():
    return {name: printed(name) for name in DECKS}


def test_load_params_are_si_units():
    params = mr.load_params({"i_core_ma": 7.28811, "g_core_ms": 17.5179, "c_core_pf": 11.9943})
    assert float(params["i_core"]) == pytest.approx(7.28811e-3)
    assert float(params["g_core"]) == pytest.approx(17.5179e-3)
    assert float(params["c_core"]) == pytest.approx(11.9943e-12)
    assert params["v_core"] == mr.V_REG
    assert float(mr.load_params({"i_core_ma": 7.0, "g_core_ms": 17.0, "c_core_pf": -0.3})["c_core"]) == 0.0


def test_core_check_passes_a_running_core_and_refuses_a_stopped_one():
    core = mr.check_core(printed("reg_core_admittance"))
    assert core == {"i_core_ma": pytest.approx(7.28811, rel=1e-5), "g_core_ms": pytest.approx(17.5179, rel=1e-5),
                    "c_core_pf": pytest.approx(11.9943, rel=1e-5), "f_core_ghz": pytest.approx(3.95127, rel=1e-5)}
    for key, value in (("i_core_ma", 0.4), ("g_core_ms", -2.0), ("f_core_ghz", 0.0), ("f_core_ghz", 7.9)):
        with pytest.raises(deck.DeckError, match="not running"):
            mr.check_core(printed("reg_core_admittance") | {key: value})


def test_figures_from_the_printed_runs():
    run = runs()
    figures = mr.figures(mr.check_core(run["reg_core_admittance"]), run["reg_startup"], run["reg_psrr"],
                         run["reg_clk_step"], run["reg_supply_tran"])
    assert figures["psrr_min_db"] == pytest.approx(48.47345)
    assert figures["vclk_psrr_1mhz_db"] == pytest.approx(31.62432)
    assert figures["ldo_headroom_v"] == pytest.approx(0.40256, abs=1e-5)
    assert figures["vclk_step_mv"] == pytest.approx(run["reg_clk_step"]["vclk_step_mv"])
    assert figures["reg_core_i_ma"] == pytest.approx(7.28811, rel=1e-5)
    assert figures["psrr_1mhz_tran_db"] == pytest.approx(run["reg_supply_tran"]["psrr_1mhz_tran_db"])
    assert len(figures) == 33


@pytest.mark.parametrize("node, shift, raises", [("vref", 0.002, False), ("vref", 0.004, True), ("vreg", -0.006, True),
                                                 ("vclk", 0.0049, False), ("vclk", -0.0051, True)])
def test_operating_point_against_the_startup(node, shift, raises):
    run = runs()
    ac = run["reg_psrr"] | {f"{node}_v": run["reg_psrr"][f"{node}_v"] + shift}
    start = run["reg_startup"] | {key: ac[f"{key[:-6]}_v"] for key in ("vref_end_v", "vreg_end_v", "vclk_end_v")}
    start[f"{node}_end_v"] = run["reg_psrr"][f"{node}_v"]
    if raises:
        with pytest.raises(deck.DeckError, match=node):
            mr.check_operating_point(ac, start)
    else:
        mr.check_operating_point(ac, start)


def test_load_step_bench_on_the_powered_up_bandgap():
    run = runs()
    start = run["reg_startup"] | {"vref_end_v": run["reg_clk_step"]["vref_step_v"]}
    mr.check_step_operating_point(run["reg_clk_step"], start)
    with pytest.raises(deck.DeckError, match="reg_clk_step"):
        mr.check_step_operating_point(run["reg_clk_step"] | {"vref_step_v": 0.0}, start)  # the bandgap's all-off state


USED = {"reg_core_admittance": "i_core_ma", "reg_startup": "t_vreg_us", "reg_psrr": "psrr_min_db",
        "reg_clk_step": "vclk_settle_ns", "reg_supply_tran": "psrr_1mhz_tran_db"}


def assemble(run):
    return mr.figures(mr.check_core(run["reg_core_admittance"]), run["reg_startup"], run["reg_psrr"],
                      run["reg_clk_step"], run["reg_supply_tran"])


@pytest.mark.parametrize("name", DECKS)
def test_a_missing_figure_raises(name):
    run = runs()
    del run[name][USED[name]]
    with pytest.raises((KeyError, deck.DeckError)):
        assemble(run)


def test_a_garbled_line_is_no_figure():
    text = (CASES / "regulator_reg_psrr.txt").read_text().replace("psrr_min_db = 4.8", "psrr_min_db = 4.x8")
    run = runs()
    run["reg_psrr"] = {key.lower(): float(value) for key, value in deck.VALUE.findall(text)}
    with pytest.raises(KeyError):
        assemble(run)


def test_each_figure_is_its_own_deck_line():
    # every printed value made unique, so a figure taken from a neighbouring line shows
    run = runs()
    unique = {}
    for name in DECKS:
        for k, key in enumerate(sorted(run[name])):
            if key not in ("vref_v", "vreg_v", "vclk_v", "vref_end_v", "vreg_end_v", "vclk_end_v", "vref_step_v",
                           "i_core_ma", "g_core_ms", "f_core_ghz"):
                run[name][key] = 1000.0 + 37.0 * len(unique) + k
                unique[(name, key)] = run[name][key]
    figures = assemble(run)
    source = {"psrr_min_db": ("reg_psrr", "psrr_min_db"), "psrr_100khz_db": ("reg_psrr", "psrr_100khz_db"),
              "psrr_1mhz_db": ("reg_psrr", "psrr_1mhz_db"), "psrr_10mhz_db": ("reg_psrr", "psrr_10mhz_db"),
              "vclk_psrr_1mhz_db": ("reg_psrr", "vclk_psrr_1mhz_db"), "ldo_headroom_v": ("reg_psrr", "ldo_headroom_v"),
              "vclk_step_mv": ("reg_clk_step", "vclk_step_mv"), "vclk_settle_ns": ("reg_clk_step", "vclk_settle_ns"),
              "vclk_release_mv": ("reg_clk_step", "vclk_release_mv"), "t_vreg_us": ("reg_startup", "t_vreg_us"),
              "psrr_1mhz_tran_db": ("reg_supply_tran", "psrr_1mhz_tran_db"), "ldo_clk_ma": ("reg_psrr", "ldo_clk_ma")}
    for figure, where in source.items():
        assert figures[figure] == unique[where], figure


def test_figures_refuse_a_load_step_off_the_powered_up_bandgap():
    run = runs()
    run["reg_clk_step"]["vref_step_v"] = 0.0
    with pytest.raises(deck.DeckError, match="reg_clk_step"):
        assemble(run)
