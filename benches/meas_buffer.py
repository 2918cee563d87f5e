"""The clock buffer's figures at the corner: hc_buf's duty cycle, supply current and load on the tank.

Method (benches/osc_buf.sp): hc_buf driven by the tank node's waveform as a sine, v_reg + a_side sin(2 pi f t)
at 4.000 GHz, a_side a quarter of the differential swing that the oscillator bench measures at (B_SWING,
N_SWING) (one free-running transient of hc_dco, benches/osc_free.sp); on an ideal clock rail V_CLK; out into
the serialiser's 70 fF. The deck prints buf_duty_pct, buf_i_ma and buf_c_tank_ff.
A simulation that fails or a measure that finds nothing raises deck.DeckError, so the blocks bench exits
non-zero.
"""

from benches import deck
from benches import meas_oscillator

F_OSC_HZ = 4.0e9  # the serialiser's clock
V_REG = 0.8  # the oscillator's rail (the plan, Blocks: hc_ldo)
V_CLK = 1.50  # the clock rail (hc_ldo_clk's header)
B_SWING, N_SWING = 42, 64  # the codes whose swing drives the buffer


def measure():
    swing_vpp = meas_oscillator.free_run(B_SWING, N_SWING, name="buf_swing")["swing1_vpp"]
    buf, _ = deck.run("benches/osc_buf.sp", name="osc_buf",
                      params=dict(f_osc=F_OSC_HZ, a_side=swing_vpp / 4, v_reg=V_REG, v_clk=V_CLK))
    return {
        "buf_duty_pct": buf["buf_duty_pct"],
        "buf_i_ma": buf["buf_i_ma"],
        "buf_c_tank_ff": buf["buf_c_tank_ff"],
    }
