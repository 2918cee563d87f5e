* behav_div32: behavioural divide-by-32 for the loop decks: STOP rises on every 32nd rising edge of the
* oscillator's clock and stays high for 16 input cycles.
* Ports, in order: in (the oscillator's clock, 0..vdd), out (STOP, 0..vdd), vpwr (vdd), vss.
* Stands in for hc_div2 x2 + hc_div8 + the hc_retime chain (the plan, Blocks) in benches/loop_behav.sp.
* XSPICE adc_bridge at vdd/2 (it reads its input at time points only, so the deck's largest time step is
* the edge's timing error), d_fdiv, dac_bridge; delays 1 ps each, output ramp 10 ps (its middle, where the
* TDC and the .meas read the edge, 5 ps after the event). The first output edge is on the first input
* rising edge after time 0 (i_count = 0).
.subckt behav_div32 in out vpwr vss
Bin_n in_n 0 V = v(in, vss) / v(vpwr, vss)
Ain [in_n] [d_in] div_adc
Adiv d_in d_out div_count
Aout [d_out] [out_n] div_dac
Bout out vss V = v(out_n) * v(vpwr, vss)
.model div_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model div_count d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model div_dac dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)
.ends behav_div32
