"""The divider's figures at the corner: how fast hc_div2 toggles and how hc_div8 starts.

Method (every figure comes from a transistor simulation at the corner):
- div2_fmax_ghz (benches/div_fmax.sp): hc_div2 clocked at each input frequency of F_LIST_GHZ, loaded
  as in the chain. It divides at f when its output's component at f/2 is at least DIVIDES of a
  rail-to-rail square wave's, (2/pi) vdd (a skipped, stalled or wrong-ratio output loses it):
      div2_fmax_ghz = the highest f of the list at and below which every f divides.
- div8_join_max_clk (benches/div_join.sp): hc_div8 started from each of its 16 states [O1]; the clocks
  each start takes to reach the legal ring (the bench counts the samples it spends outside it);
      div8_join_max_clk = the largest over the 16 (the plan: <= 5; JOIN_SAMPLES means not joined).
The divider chain's currents (div2_first_ma, div2_second_ma, div8_ma) are printed by
benches/meas_reference.py from the chain it runs (benches/retime_margin.sp).
A simulation that fails or a measure that finds nothing raises deck.DeckError, so the blocks bench
exits non-zero.
"""

import math

from benches import deck

F_LIST_GHZ = (3, 4, 5, 6, 7, 8, 9, 10)  # the bench's f_1..f_8
DIVIDES = 0.5  # share of a full-swing square wave's fundamental at f/2 that counts as dividing
N_STATES = 16
JOIN_SAMPLES = 7  # the bench samples the state after 0..6 clocks


def fmax_ghz(amps):
    """The highest frequency of F_LIST_GHZ at and below which every listed frequency divides
    (amp >= DIVIDES); 0 when the lowest does not. A frequency above the first failure counts for nothing."""
    if len(amps) != len(F_LIST_GHZ):
        raise deck.DeckError(f"div_fmax: {len(amps)} amplitudes for {len(F_LIST_GHZ)} frequencies")
    fmax = 0.0
    for f_ghz, amp in zip(F_LIST_GHZ, amps):
        if not amp >= DIVIDES:  # a NaN does not divide either
            break
        fmax = float(f_ghz)
    return fmax


def join_clocks(raw):
    """Clocks each start state took to join the ring, from the bench's counts of samples outside it
    (whole numbers: a sample caught mid-transition means the window is wrong, not the state)."""
    joins = []
    for n, value in enumerate(raw):
        if not math.isfinite(value) or abs(value - round(value)) > 0.05 or not 0 <= round(value) <= JOIN_SAMPLES:
            raise deck.DeckError(f"div_join at {deck.corner_name()}: state {n} counted {value:.3f} samples")
        joins.append(int(round(value)))
    return joins


def div2_fmax_ghz():
    """The highest listed input frequency at and below which hc_div2's output holds its f/2 component."""
    values, _ = deck.run("benches/div_fmax.sp", name="div_fmax")
    amps = [_figure(values, f"div2_amp_{k}", "div_fmax") for k in range(1, len(F_LIST_GHZ) + 1)]
    figures = {"div2_fmax_ghz": fmax_ghz(amps)}
    figures |= {f"div2_amp_{f_ghz}ghz": amp for f_ghz, amp in zip(F_LIST_GHZ, amps)}
    return figures


def div8_join_max_clk():
    """The most clocks any of the 16 start states of hc_div8 takes to join the legal ring."""
    values, _ = deck.run("benches/div_join.sp", name="div_join")
    joins = join_clocks([_figure(values, f"div8_join_{n}", "div_join") for n in range(N_STATES)])
    return {"div8_join_max_clk": float(max(joins)),
            "div8_illegal_states_joined": float(sum(1 for j in joins if 0 < j < JOIN_SAMPLES))}


def measure():
    return div2_fmax_ghz() | div8_join_max_clk()


def _figure(values, name, bench):
    """A figure the deck must have printed."""
    if name not in values:
        raise deck.DeckError(f"{bench} at {deck.corner_name()} printed no {name}")
    return values[name]
