"""model/params.py: the record is built from the figures or refused; the tuning law passes through them."""

import math
from pathlib import Path

import pytest

from model import edges, params

CASE = Path(__file__).parent / "cases" / "model_blocks_tt.txt"


def figures():
    return params.read_figures(CASE.read_text())


def test_record_from_the_case_file():
    record = params.BlockParams.from_figures(figures())
    assert record.k_dco_hz == pytest.approx(344.9e3)
    assert record.h_reg_1mhz == pytest.approx(10 ** (-49.13 / 20))
    assert record.vreg_noise_v_rthz == pytest.approx(2.121e-9)
    assert record.stop_start_vclk_s_per_v == pytest.approx(60e-12)     # 60 fs/mV
    assert record.tdc_n == 40 and isinstance(record.tdc_n, int)
    assert record.tdc().dith_lsb == (0.0, 0.25, 0.5, 0.75)
    assert record.kick_rad_per_code() == pytest.approx(0.359e-3)      # the larger of -0.359 and -0.057 mrad
    assert record.tdc_noise_s == pytest.approx(0.781e-12)               # ps rms -> s
    assert record.tdc_lock_vdd_s_per_v == pytest.approx(1.92e-12)       # 1.92 fs/mV = 1.92e-15 s / 1e-3 V
    assert record.tdc_lock_vclk_s_per_v == pytest.approx(0.93e-12)


def test_law_passes_through_the_figures():
    record = params.BlockParams.from_figures(figures())
    assert record.f_hz(0, 0) == pytest.approx(3.525e9, rel=1e-12)
    assert record.f_hz(63, 127) == pytest.approx(4.539e9, rel=1e-12)
    assert record.f_hz(35, 87) == pytest.approx(edges.F0_HZ, rel=1e-12)
    k = record.f_hz(35, 87.5) - record.f_hz(35, 86.5)
    assert k == pytest.approx(344.9e3, rel=1e-3)
    # K follows f^3 over the bands: ~ (3.55/4)^3 of it at band 0
    k0 = record.f_hz(0, 64) - record.f_hz(0, 63)
    assert k0 / k == pytest.approx((record.f_hz(0, 63.5) / edges.F0_HZ) ** 3, rel=0.01)


@pytest.mark.parametrize("name", sorted({figure for figure, *_ in params.FIGURES.values()}))
def test_a_missing_figure_is_an_error(name):
    given = figures()
    del given[name]
    with pytest.raises(params.ParamsError, match=name):
        params.BlockParams.from_figures(given)


@pytest.mark.parametrize("name, value", [("tdc_step_ps", -9.2), ("tdc_n", 40.5), ("lock_band", 70),
                                         ("tdc_dith2_lsb", float("nan")), ("k_dco_khz", "fast"),
                                         ("f_high_ghz", 3.95), ("tdc_noise_ps", -0.6), ("tdc_noise_ps", 250.0),
                                         ("tdc_lock_vdd_fs_per_mv", "inf")])
def test_a_garbled_figure_is_an_error(name, value):
    given = figures() | {name: value}
    with pytest.raises(params.ParamsError):
        params.BlockParams.from_figures(given)


@pytest.mark.parametrize("text", ["tdc_step_ps = 9.2\ntdc_n 40\n", "tdc_step_ps = 9.2 ps\n", "tdc_step_ps = inf\n",
                                  "tdc_step_ps = 9.2\ntdc_step_ps = 9.3\n", "simulation failed: tdc\n"])
def test_a_garbled_file_is_an_error(text):
    with pytest.raises(params.ParamsError):
        params.read_figures(text)


def test_step_record_holds_only_what_the_step_needs():
    record = params.LoopStepParams.from_figures(figures())
    assert {f for f in record.__dataclass_fields__} == set(params.STEP_FIELDS)
    assert record.tdc_dict()["dith_lsb"] == [0.25, 0.5, 0.75]
    given = figures()
    del given["tdc_offset_ps"]
    with pytest.raises(params.ParamsError, match="tdc_offset_ps"):
        params.LoopStepParams.from_figures(given)


def test_g_is_the_plans():
    record = params.BlockParams.from_figures(figures())
    from model import loop
    # g = K T_ref / (f0 D) = 344.9e3 * 8e-9 / (4e9 * 9.237e-12) = 0.0747
    assert loop.g_of(record) == pytest.approx(344.9e3 * 8e-9 / (4e9 * 9.237e-12))
    assert math.isclose(loop.g_of(record), 0.0747, rel_tol=1e-3)


def test_a_regulator_that_amplifies_the_ripple_is_taken_and_a_garbled_one_refused():
    # a clock rail with -1.3 dB of rejection at 1 MHz passes 1.16 of the supply's ripple (a regulator past its
    # crossing, or a filter capacitor on the supply); -30 dB would be 31.6 times, a garbled figure
    amplified = figures() | {"vclk_psrr_1mhz_db": "-1.3"}
    assert params.BlockParams.from_figures(amplified).h_clk_1mhz == pytest.approx(10 ** (1.3 / 20))
    with pytest.raises(params.ParamsError, match="vclk_psrr_1mhz_db"):
        params.BlockParams.from_figures(figures() | {"vclk_psrr_1mhz_db": "-30"})
