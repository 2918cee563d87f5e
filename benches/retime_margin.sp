Hairline-Clock retime bench: where the divided edges land in each retime stage's window [O4]
* Question: in the STOP chain (hc_div8 q -> hc_retime on the 1 GHz q -> hc_retime on the 2 GHz qb ->
*   hc_retime on hc_buf's 4 GHz), how long after its stage's previous sampling edge does each rising
*   and falling data edge arrive? With the flop's sampling instant (benches/retime_aperture.sp) this
*   gives each stage's sampling margin; benches/meas_reference.py runs both at -40 C, the corner's
*   temperature and 125 C, at the corner's process and supply. Also: START's delay and how long
*   START sits cleared before the reference edge that sets it.
* Phases (the plan, Blocks: hc_retime): hc_div2 toggles on the falling edge of its clock; the second
*   hc_div2 is clocked by q of the first; hc_div8 and the 1 GHz stage by q of the second; the 2 GHz
*   stage by qb of the first; the 4 GHz stage by hc_buf itself. At tt the data reach the three stages
*   ~0.25, 0.52 and 0.41 of a period after the previous sampling edge (rising data; benches.blocks --only
*   reference by hand, 2026-12-21).
* Stimulus: the tank node as an ideal sine (v_reg + a_side sin, 4 GHz) into hc_buf on vclk (the
*   divider's clock buffer); hc_div2, hc_div2, hc_div8 on vdd; the retime flops and START's hc_refin
*   on vclk (ideal, hc_ldo_clk's 1.50 V). hc_div8 starts in the legal state 0000 so q rises at the
*   fourth 1 GHz edge. The reference: 125 MHz from an ideal source, 0/vdd, 1 ns (10-90 %) edges, rising
*   through vdd/2 at t_ref + k 8 ns, through the pad (benches/ref_pad.spice) to both hc_refin as the chip
*   has them (START's on vclk; the logic's on vdd, into c_dig). STOP and START each drive 10 fF (the TDC's
*   input, estimate).
* Window: from t0 (the dividers settled): the first rising and falling data edge of each stage and the
*   first sampling edge of its clock after t0.
* Figures (ps): dx_S_P = t(data of stage S, polarity P, crossing half its swing) - t(first rising
*   clock edge after t0, crossing half its swing); the arrival after the previous edge is dx mod T_S.
*   start_delay_ps: reference at vdd/2 to START at vclk/2; start_clear_ps: START's fall to the rising
*   edge that sets it again (the time it is held cleared before it samples). div_i_*: the stages' mean
*   currents over one /32 period (mA).
* Time step: 50 a 4 GHz cycle; trap.
.include ../cells/hc_buf.spice
.include ../cells/hc_div2.spice
.include ../cells/hc_div8.spice
.include ../cells/hc_retime.spice
.include ../cells/hc_refin.spice
.include ref_pad.spice
* vclk: hc_ldo_clk's output (its header: 1.50 V); the tank: vreg 0.8 V, 0.84 V a side (hc_buf's bench)
.param vclk=1.50 f_osc=4e9 v_reg=0.8 a_side=0.84 t0=3n t_ref=3.5n t_end=12.5n c_tdc=10f c_dig=10f

Vdd1 vd1 0 {vdd}
Vdd2 vd2 0 {vdd}
Vdd8 vd8 0 {vdd}
Vclk vclk 0 {vclk}
Vtank tank 0 sin({v_reg} {a_side} {f_osc})
Xbuf tank c4 vclk 0 hc_buf  $ the divider's clock buffer
Cw4 c4 0 5f  $ wire from hc_buf to the first hc_div2 and the 4 GHz stage (estimate)
Xd1 c4 q2 qb2 vd1 0 hc_div2  $ 4 -> 2 GHz, toggles on c4's falling edge
Xd2 q2 q1 qb1 vd2 0 hc_div2  $ 2 -> 1 GHz, toggles on q2's falling edge
Xd8 q1 d32 js0 js1 js2 js3 vd8 0 hc_div8  $ 1 GHz -> 125 MHz, counts q1's rising edge
.ic v(xd8.q0)=0 v(xd8.qb0)={vdd} v(xd8.q1)=0 v(xd8.qb1)={vdd}
.ic v(xd8.q2)=0 v(xd8.qb2)={vdd} v(xd8.q3)=0 v(xd8.qb3)={vdd}
Xr1 d32 q1 vclk r1 vclk 0 hc_retime  $ stage 1: 1 GHz, q of the second hc_div2
Xr2 r1 qb2 vclk r2 vclk 0 hc_retime  $ stage 2: 2 GHz, qb of the first hc_div2
Xr3 r2 c4 vclk stop vclk 0 hc_retime  $ stage 3: 4 GHz, hc_buf
Cstop stop 0 {c_tdc}
* START: the reference through its own hc_refin on vclk and an identical flop, cleared while ref is low
Vref ref 0 pulse(0 {vdd} {t_ref - 0.625n} 1.25n 1.25n 2.75n 8n)  $ the ideal source
Xpad ref pad 0 ref_pad
Xrd pad rd vdd 0 hc_refin  $ the logic's clock buffer, on vdd
Crd rd 0 {c_dig}  $ the logic's clock input and its wire (estimate)
Xrin pad rin vclk 0 hc_refin
Xst vclk rin rin start vclk 0 hc_retime
Cstart start 0 {c_tdc}

.option method=trap
.tran {0.02/f_osc} {t_end}
.meas tran dx_1_rise trig v(q1) val={vdd/2} rise=1 td={t0} targ v(d32) val={vdd/2} rise=1 td={t0}
.meas tran dx_1_fall trig v(q1) val={vdd/2} rise=1 td={t0} targ v(d32) val={vdd/2} fall=1 td={t0}
.meas tran dx_2_rise trig v(qb2) val={vdd/2} rise=1 td={t0} targ v(r1) val={vclk/2} rise=1 td={t0}
.meas tran dx_2_fall trig v(qb2) val={vdd/2} rise=1 td={t0} targ v(r1) val={vclk/2} fall=1 td={t0}
.meas tran dx_3_rise trig v(c4) val={vclk/2} rise=1 td={t0} targ v(r2) val={vclk/2} rise=1 td={t0}
.meas tran dx_3_fall trig v(c4) val={vclk/2} rise=1 td={t0} targ v(r2) val={vclk/2} fall=1 td={t0}
.meas tran t_stop when v(stop)={vclk/2} rise=1 td={t0}
.meas tran start_delay trig v(ref) val={vdd/2} rise=1 td={t0} targ v(start) val={vclk/2} rise=1 td={t0}
.meas tran start_clear trig v(start) val={vclk/2} fall=1 td={t0} targ v(rin) val={vclk/2} rise=1 td={t_ref + 4n}
.meas tran i_1 avg i(Vdd1) from={t0} to={t0 + 8n}
.meas tran i_2 avg i(Vdd2) from={t0} to={t0 + 8n}
.meas tran i_8 avg i(Vdd8) from={t0} to={t0 + 8n}
.meas tran dx_1_rise_ps param='dx_1_rise*1e12'
.meas tran dx_1_fall_ps param='dx_1_fall*1e12'
.meas tran dx_2_rise_ps param='dx_2_rise*1e12'
.meas tran dx_2_fall_ps param='dx_2_fall*1e12'
.meas tran dx_3_rise_ps param='dx_3_rise*1e12'
.meas tran dx_3_fall_ps param='dx_3_fall*1e12'
.meas tran start_delay_ps param='start_delay*1e12'
.meas tran start_clear_ps param='start_clear*1e12'
.meas tran div_i_first_ma param='-i_1*1e3'
.meas tran div_i_second_ma param='-i_2*1e3'
.meas tran div_i_div8_ma param='-i_8*1e3'
.end
