"""The loop model's part of the blocks bench: its rows at the corner, from the figures measured before it in
the same run (the specification: "an edge-by-edge Python model takes its parameters from block simulations at
each corner, and cocotb drives the real logic inside it").

The record (model/params.py) is built from `measured`: a figure that is missing or garbled stops the
measurement (never a default). The model (model/loop.py) then runs the real logic (rtl/, under cocotb on
Icarus, built as benches/rtl_bench.py builds it) around the plant (model/edges.py), with fixed seeds and
lengths counted in reference cycles, and prints:
    rj_ps (an estimate: the edge series with the real logic, the TDC's and the fine bank's quantisation, the
    dither, the reference's and the oscillator's noise), rj_nodither_ps (design review O2), spur_dbc,
    bw_mhz, peaking_db, sij_pp_ps and each path's part, and the gains the runs used.
"""

from benches import deck
from model import loop, params


def measure(measured):
    try:
        record = params.BlockParams.from_figures(measured)
        return loop.figures(record, deck.workdir("loop_model"))
    except (params.ParamsError, loop.ModelError, ValueError) as error:
        raise deck.DeckError(f"loop model at {deck.corner_name()}: {error}") from error
