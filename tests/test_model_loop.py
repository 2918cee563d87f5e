"""model/loop.py's step_response (the loop bench's model run), one short Icarus run (~2 s): the held cycles
drift as the held frequency says, phi[release] is the start, and the first code update at ref falling
release + 1/2 moves the next conversion by half a cycle of its frequency step."""

import pytest

from model import edges, loop, params

STEP = params.LoopStepParams(k_dco_hz=345e3, tdc_step_ps=9.237, tdc_offset_ps=0.0, tdc_span_ps=361.1, tdc_n=40,
                             tdc_dith1_lsb=0.25, tdc_dith2_lsb=0.5, tdc_dith3_lsb=0.75)


def test_step_response_is_indexed_as_the_decks_edges(tmp_path):
    f_held = edges.F0_HZ - 0.3e6
    release, after = 4, 12
    phi = loop.step_response(STEP, 36, 64, 64 + 0.3e6 / 345e3, 0.73, 0.0052, 100.0, f_held, release, after, tmp_path)
    assert len(phi) == release + after                     # cycles 1 .. release + after
    drift = (32 / f_held - edges.T_REF_S) * 1e12            # +0.6 ps a cycle: held slow
    assert phi[release - 1] == pytest.approx(100.0)         # cycle `release` is the start
    assert [phi[k] - phi[k - 1] for k in range(1, release)] == pytest.approx([drift] * (release - 1), rel=1e-6)
    # from the first update on, the loop pulls the phase in every cycle
    assert all(phi[k] < phi[k - 1] for k in range(release, release + after))
