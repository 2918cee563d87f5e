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

from benches import deck

F_LIST_GHZ = (3, 4, 5, 6, 7, 8, 9, 10)  # the bench's f_1..f_8
DIVIDES = 0.5  # share of a full-swing square wave's fundamental at f/2 that counts as dividing
N_STATES = 16
JOIN_SAMPLES = 7  # the bench samples the state after 0..6 clocks


def div2_fmax_ghz():
    """The highest listed input frequency at and below which hc_div2's output holds its f/2 component."""
    values, _ = deck.run("benches/div_fmax.sp", name="div_fmax")
    amps = [values[f"div2_amp_{k}"] for k in range(1, len(F_LIST_GHZ) + 1)]
    fmax = 0.0
    for f_ghz, amp in zip(F_LIST_GHZ, amps):
        if amp < DIVIDES:
            break
        fmax = float(f_ghz)
    figures = {"div2_fmax_ghz": fmax}
    figures |= {f"div2_amp_{f_ghz}ghz": amp for f_ghz, amp in zip(F_LIST_GHZ, amps)}
    return figures


def div8_join_max_clk():
    """The most clocks any of the 16 start states of hc_div8 takes to join the legal ring."""
    values, _ = deck.run("benches/div_join.sp", name="div_join")
    joins = [round(values[f"div8_join_{n}"]) for n in range(N_STATES)]
    for n, raw in enumerate(values[f"div8_join_{n}"] for n in range(N_STATES)):
        if abs(raw - round(raw)) > 0.05:  # a sample caught mid-transition: the window is wrong, not the state
            raise deck.DeckError(f"div_join at {deck.corner_name()}: state {n} counted {raw:.3f} samples")
    return {"div8_join_max_clk": float(max(joins)),
            "div8_illegal_states_joined": float(sum(1 for j in joins if 0 < j < JOIN_SAMPLES))}


def measure():
    return div2_fmax_ghz() | div8_join_max_clk()
