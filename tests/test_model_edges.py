"""model/edges.py: the plant's TDC transfer, its phase arithmetic and the divider's state, against known answers."""

import math

import pytest

from model import edges

D_PS = 9.0
N = 40
TDC = edges.Tdc(step_ps=D_PS, offset_ps=0.0, span_ps=N * D_PS, n=N, dith_lsb=(0.0, 0.25, 0.5, 0.75))
K_HZ = 345e3


def header_code(phi_ps, d=0):
    """hc_tdc's header: therm_i = 1 when phi > (i + 1/2 - 20 + d/4)*D."""
    return sum(phi_ps > (i + 0.5 - N / 2 + d / 4) * D_PS for i in range(N))


@pytest.mark.parametrize("phi_ps", [-300.0, -181.0, -40.3, -4.6, -4.4, 0.0, 3.0, 4.4, 4.6, 13.6, 120.0, 179.0, 400.0])
@pytest.mark.parametrize("dith", [0, 1, 2, 3])
def test_code_is_the_headers_thermometer(phi_ps, dith):
    assert TDC.code(phi_ps, dith) == header_code(phi_ps, dith)
    assert TDC.therm(phi_ps, dith) == (1 << header_code(phi_ps, dith)) - 1


def test_offset_moves_the_lock_point_and_span_sets_the_end_stops():
    shifted = edges.Tdc(D_PS, 30.0, 200.0, N, (0.0, 0.25, 0.5, 0.75))
    assert shifted.code(30.0) == 20 and shifted.code(30.0 + D_PS) == 21 and shifted.code(30.0 - D_PS) == 19
    assert shifted.code(30.0 + 101.0) == N and shifted.code(30.0 - 101.0) == 0   # span 200 ps: +-100 ps
    assert shifted.code(30.0 + 99.0) == 20 + 11
    with pytest.raises(ValueError):
        shifted.code(float("nan"))


def line(band, fine):
    return edges.F0_HZ + K_HZ * (fine - 64)


def test_frequency_step_half_a_cycle_then_whole_cycles():
    """A code step at reference falling: the first cycle moves half as much as each later one (d = 2.5)."""
    plant = edges.Plant(TDC, line, 32, 64, 0.0)
    phis = edges.run_open(plant, [(32, 64)] * 2 + [(32, 74)] * 3)
    per_cycle_ps = 10 * K_HZ / line(32, 74) * edges.T_REF_S * 1e12   # 6.9 ps a cycle for 10 codes
    assert phis[:3] == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)
    assert phis[3] - phis[2] == pytest.approx(-per_cycle_ps / 2, rel=1e-3)  # faster oscillator: STOP earlier
    assert phis[4] - phis[3] == pytest.approx(-per_cycle_ps, rel=1e-3)


def test_slow_oscillator_makes_stop_late_and_slips_whole_periods():
    plant = edges.Plant(TDC, line, 32, 64, 0.0)
    phis = edges.run_open(plant, [(32, 0)] * 200)       # 22 MHz slow: STOP 44 ps later each cycle
    assert phis[2] - phis[1] == pytest.approx(64 * K_HZ / line(32, 0) * 8e3, rel=1e-2)
    half_period_ps = 16 / line(32, 0) * 1e12
    assert max(phis) <= half_period_ps and min(phis) >= -half_period_ps   # the /32 edge nearest the lock point
    assert max(phis) > half_period_ps - 50 and min(phis) < -half_period_ps + 50


def test_reference_and_delay_enter_phi_with_their_signs():
    x = [0.0, 5e-12, 5e-12]
    plant = edges.Plant(TDC, line, 32, 64, 0.0, x_ref_s=x)
    assert plant.advance(32, 64) == pytest.approx(-5.0)          # a late reference: START later, phi smaller
    late_stop = edges.Plant(TDC, line, 32, 64, 0.0, delay_s=lambda t: 2e-12 * (t > 4e-9))
    assert late_stop.advance(32, 64) == pytest.approx(2.0)       # a slower STOP path: phi larger


def test_oscillator_noise_is_a_timing_error_that_stays():
    steps = [1e-12, 0.0, 0.0]
    plant = edges.Plant(TDC, line, 32, 64, 0.0, osc_step_s=steps)
    assert plant.advance(32, 64) == pytest.approx(1.0)
    assert plant.output_error_s() == pytest.approx(1e-12)
    assert plant.advance(32, 64) == pytest.approx(1.0)


def test_johnson_state_and_the_divider_edge_at_stop():
    plant = edges.Plant(TDC, line, 32, 64, 40.0)
    t_stop = plant.t_ref_s() + 40e-12
    assert plant.jstate(t_stop - 1e-12) == 0b0111 and plant.jstate(t_stop + 1e-12) == 0b1111
    rising = [t for t, q in plant.div_edges(-4e-9, 4e-9) if q == 1]
    assert rising == [pytest.approx(t_stop, abs=1e-15)]
    # one state a 1 GHz edge (4 oscillator cycles), 8 states a /32 period
    states = [plant.jstate(t_stop + (i + 0.5) * 4 / edges.F0_HZ) for i in range(8)]
    assert states == [0b1111, 0b1110, 0b1100, 0b1000, 0b0000, 0b0001, 0b0011, 0b0111]
    falling = [t for t, q in plant.div_edges(-4e-9, 4e-9) if q == 0]
    assert all(math.isclose(abs(t - t_stop), 4e-9, rel_tol=1e-9) for t in falling)
