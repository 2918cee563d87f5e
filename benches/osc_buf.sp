Hairline-Clock oscillator bench: hc_buf driven by the tank's swing, into the serialiser's load
* Question: at this corner, what load does one hc_buf put on its tank node, what current does it draw from
* the clock rail, and what duty cycle does a pure sine give it at 4 GHz? (The duty of record is the running
* tank's: benches/buf_duty.sp; the tank's waveform is no sine, and the two differ by up to 20 points.)
* Stimulus: in = v_reg + a_side * sin(2 pi f_osc t), the tank node's waveform at the measured swing
* (a_side per side: a quarter of the running tank's differential swing, benches/meas_buffer.py); vdd = v_clk;
* out loaded by 70 fF (50 fF clock input + 20 fF of wire).
* Window: cycles n_skip .. n_skip + n_cyc (the coupling capacitor's self-bias settles first); 50 steps a
* cycle for the edges, trap.
* Figures: buf_duty_pct (% of the period out is above v_clk/2), buf_i_ma (mA from vdd),
* buf_c_tank_ff (fF: the quadrature part of the input current's fundamental over w * a_side),
* buf_g_tank_us (uS: its in-phase part, the loss it adds to the tank).
.include ../cells/hc_buf.spice
.param f_osc=4e9 a_side=0.84 v_reg=0.8 v_clk=1.50 n_skip=12 n_cyc=8
.csparam f_osc={f_osc}
.csparam a_side={a_side}
.csparam v_half={v_clk/2}
.csparam t_a={n_skip/f_osc}
.csparam t_b={(n_skip + n_cyc)/f_osc}
.csparam t_end={(n_skip + n_cyc + 0.5)/f_osc}
.csparam t_step={0.02/f_osc}

Vin in 0 sin({v_reg} {a_side} {f_osc})
Vdd vdd 0 {v_clk}
Xbuf in out vdd 0 hc_buf
Cload out 0 70f  $ serialiser clock input 50 fF + 20 fF of wire (the specification)

.option method=trap
.control
tran $&t_step $&t_end 0 $&t_step
let w = 2 * pi * f_osc
let ic = -i(vin) * cos(w * time)
let is = -i(vin) * sin(w * time)
meas tran qc integ ic from=$&t_a to=$&t_b
meas tran qs integ is from=$&t_a to=$&t_b
let buf_c_tank_ff = 1e15 * 2 * qc / ((t_b - t_a) * w * a_side)
let buf_g_tank_us = 1e6 * 2 * qs / ((t_b - t_a) * a_side)
meas tran t_r when v(out)=$&v_half rise=1 td=$&t_a
meas tran t_f when v(out)=$&v_half fall=1 td=t_r
meas tran t_r2 when v(out)=$&v_half rise=1 td=t_f
let buf_duty_pct = 100 * (t_f - t_r) / (t_r2 - t_r)
meas tran idd avg i(vdd) from=$&t_a to=$&t_b
let buf_i_ma = -1000 * idd
print buf_duty_pct buf_i_ma buf_c_tank_ff buf_g_tank_us
.endc
.end
