Hairline-Clock clock buffer bench: how far the serialiser's clock edges move with the clock rail
* Question: at this corner, by how many fs does hc_buf's output edge at the serialiser's clock input move per
* mV of its rail vclk? It sits outside the loop, so the 1.8 V supply's ripple that passes hc_ldo_clk reaches
* the serialiser through it as it is (the plan, Budgets: Supply-induced jitter, the output buffers' line).
* Stimulus: two copies of hc_buf (clk_p's), on vclk - dv/2 and vclk + dv/2, sharing the tank node's waveform
* in = v_reg + a_side sin(2 pi f_osc t) (the measured swing, as benches/osc_buf.sp drives it), each into
* 70 fF (the serialiser's 50 fF clock input + 20 fF of wire, the specification).
* Window: the first rising and falling output edges after t_m (the coupling capacitor's self-bias settles
* over the first ~12 cycles, benches/osc_buf.sp); each copy's edge at half its own rail.
* Figures: buf_rise_fs_per_mv, buf_fall_fs_per_mv = d(t_edge)/d(vclk) (fs/mV of vclk; > 0: later with a
* higher rail).
* Steps: trap, 200 a cycle (the figure is a difference of a few hundred fs).
.include ../cells/hc_buf.spice
.param vclk=1.50 dv=20m f_osc=4e9 v_reg=0.8 a_side=0.84 t_m=3.1n
.csparam t_m={t_m}
.csparam t_end={t_m + 1.5/f_osc}
.csparam t_step={1/(200*f_osc)}
.csparam v_lo={(vclk - dv/2)/2}
.csparam v_hi={(vclk + dv/2)/2}
.csparam dv_mv={dv*1e3}

Vin in 0 sin({v_reg} {a_side} {f_osc})
Vlo vlo 0 {vclk - dv/2}
Vhi vhi 0 {vclk + dv/2}
XbL in outL vlo 0 hc_buf
ClL outL 0 70f  $ serialiser clock input 50 fF + 20 fF of wire (the specification)
XbH in outH vhi 0 hc_buf
ClH outH 0 70f  $ same

.option method=trap
.control
tran $&t_step $&t_end 0 $&t_step
meas tran tr_lo when v(outL)=$&v_lo rise=1 td=$&t_m
meas tran tr_hi when v(outH)=$&v_hi rise=1 td=$&t_m
meas tran tf_lo when v(outL)=$&v_lo fall=1 td=$&t_m
meas tran tf_hi when v(outH)=$&v_hi fall=1 td=$&t_m
let buf_rise_fs_per_mv = (tr_hi - tr_lo) * 1e15 / dv_mv
let buf_fall_fs_per_mv = (tf_hi - tf_lo) * 1e15 / dv_mv
print buf_rise_fs_per_mv buf_fall_fs_per_mv
.endc
.end
