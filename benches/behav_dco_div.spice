* behav_dco_div: the oscillator and its divider chain as the settling run sees them: the tank's phase,
* integrated from the fine code, divided by 32, and the edge that clocks the last STOP retime flop.
* Ports, in order: code (the fine code as a voltage, 0..127 V: the deck sums the bank's inputs), p32
*   (0..vclk: the clock of the STOP flop, as hc_buf's 4 GHz edge that retimes the /32 edge), vclk, vss.
* Parameters (benches/settle.py fits them at the corner; nothing here is a design number):
*   f_fine_hz  hc_dco's frequency at the held fine code fine_ref (the tuning near the locking code)
*   k_dco_hz   its fine step there (the slope over codes 48..80 of the locking band)
*   fine_ref   the held fine code
*   delay_s    tank crossing to p32's mid crossing: hc_buf's delay in the chain run (benches/settle_chain.sp)
*   t_edge_s   p32's 10-90 % rise, as hc_buf's output edge in the chain run
*   phase0_deg the /32 phase at time 0 (degrees of a reference period): where STOP falls
* Stands in for hc_osc_core, hc_coil, hc_buf, both hc_div2, hc_div8 and the first two retime flops in
* benches/settle_loop.sp; the deck's last STOP flop is a real hc_retime on vclk.
* How: XSPICE d_osc integrates f/32 = (f_fine_hz + k_dco_hz (code - fine_ref))/32 and queues each edge
* as an event at the time its phase reaches it, so the /32 edge falls where the integrated phase puts
* it, not on a time point, and the solver needs no step on the 4 GHz edges (the plan, Sign-off and CI
* time). d_osc's rising edge is at phase 1/2 of its cycle; its output delay is delay_s less half the
* ramp, so p32 crosses vclk/2 delay_s after the virtual tank's crossing. A code change between time
* points is read at the next one: the d_cosim outputs ramp in 10 ps, so the phase error is
* K (step) x 10 ps / 2, below 1 fs a code.
.subckt behav_dco_div code p32 vclk vss f_fine_hz=4e9 k_dco_hz=345e3 fine_ref=64 delay_s=60e-12
+ t_edge_s=25e-12 phase0_deg=0
Aosc code d32 dco_div32
.model dco_div32 d_osc(cntl_array=[0 127]
+ freq_array=[{(f_fine_hz - k_dco_hz * fine_ref) / 32} {(f_fine_hz + k_dco_hz * (127 - fine_ref)) / 32}]
+ duty_cycle=0.5 init_phase={phase0_deg}
+ rise_delay={delay_s - t_edge_s / 1.6} fall_delay={delay_s - t_edge_s / 1.6})
* the edge: a linear ramp of t_edge_s / 0.8 (0-100 %) gives t_edge_s from 10 to 90 %
Aedge [d32] [p32n] dco_div_edge
.model dco_div_edge dac_bridge(out_low=0 out_high=1 t_rise={t_edge_s / 0.8} t_fall={t_edge_s / 0.8})
Bp32 p32 vss V = v(p32n) * v(vclk, vss)
.ends behav_dco_div
