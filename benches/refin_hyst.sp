Hairline-Clock reference input bench: hc_refin's thresholds and hysteresis on both of its rails
* Question: where does hc_refin switch on a rising and on a falling input, on vdd (the logic's clock)
*   and on vclk (START), and how far apart are the two thresholds?
* Stimulus: as the chip has it, the reference reaches both hc_refin through one pad (benches/ref_pad.spice:
*   50 ohm source, 1 pF of pad), from an ideal slow triangle, 0 -> vdd -> 0 over 2 t_ramp (1.8 mV/ns: the
*   cell's delay moves a threshold by < 1 mV); one hc_refin on vdd (the logic's clock) and one on vclk
*   (1.50 V, START), each into 10 fF. The thresholds are read at the pad, the pin hc_refin sees.
* Window: the first rise and the first fall of each output (at half its rail).
* Figures (mV): refin_vth_rise_vdd_mv, refin_vth_fall_vdd_mv, refin_hyst_vdd_mv and the same for vclk;
*   refin_hyst_mv (benches/meas_reference.py) is the smaller hysteresis.
* Time step: 1 ns; trap.
.include ../cells/hc_refin.spice
.include ref_pad.spice
* vclk: hc_ldo_clk's output (its header: 1.50 V)
.param vclk=1.50 t_ramp=1u

Vdd vdd 0 {vdd}
Vclk vclk 0 {vclk}
Vsrc src 0 pwl(0 0 {t_ramp} {vdd} {2*t_ramp} 0)  $ the ideal source
Xpad src in 0 ref_pad  $ its 50 ohm and the pad: in is the pin
Xd in od vdd 0 hc_refin  $ on vdd: the logic's clock
Xc in oc vclk 0 hc_refin  $ on vclk: START
Cd od 0 10f
Cc oc 0 10f

.option method=trap
.tran 1n {2*t_ramp}
.meas tran vr_d find v(in) when v(od)={vdd/2} rise=1
.meas tran vf_d find v(in) when v(od)={vdd/2} fall=1
.meas tran vr_c find v(in) when v(oc)={vclk/2} rise=1
.meas tran vf_c find v(in) when v(oc)={vclk/2} fall=1
.meas tran refin_vth_rise_vdd_mv param='vr_d*1e3'
.meas tran refin_vth_fall_vdd_mv param='vf_d*1e3'
.meas tran refin_hyst_vdd_mv param='(vr_d - vf_d)*1e3'
.meas tran refin_vth_rise_vclk_mv param='vr_c*1e3'
.meas tran refin_vth_fall_vclk_mv param='vf_c*1e3'
.meas tran refin_hyst_vclk_mv param='(vr_c - vf_c)*1e3'
.end
