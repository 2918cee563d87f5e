* A stand-in for hc_div2 in the divider bench's known-answer test (tests/test_meas_divider.py): not a block.
* An ideal divide-by-2: q toggles on each rising clock edge (XSPICE flip-flop, 1 ps delays), qb = not q,
* both 0/1.8 V with 10 ps edges. Ports as hc_div2's: clk q qb vdd vss.
.subckt hc_div2 clk q qb vdd vss
Aclk [clk] [dclk] div2_in
Aff dqb dclk null null dq dqb div2_ff
Aout [dq dqb] [q qb] div2_out
.ends hc_div2
.model div2_in adc_bridge(in_low=0.7 in_high=0.8 rise_delay=1e-12 fall_delay=1e-12)
.model div2_ff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model div2_out dac_bridge(out_low=0 out_high=1.8 t_rise=10e-12 t_fall=10e-12)
