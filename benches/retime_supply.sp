Hairline-Clock retime bench: how much (STOP - START) moves with the clock rail
* Question: the STOP edge is the 4 GHz edge through hc_buf and the last hc_retime; the START edge is the
*   reference through its hc_refin and an identical hc_retime; all four sit on vclk. By how many fs
*   does STOP - START move per mV of vclk? (The dividers on vdd only choose which 4 GHz edge STOP
*   takes; benches/retime_margin.sp shows that choice holds.)
* Stimulus: two copies of both paths, on vclk - dv/2 and vclk + dv/2, sharing the tank sine (4 GHz,
*   the oscillator's own timing), vdd and the reference's ideal source (125 MHz, 0/vdd, 1 ns 10-90 %
*   edges: the slowest allowed, the worst case for the Schmitt input); each copy has its own pad
*   (benches/ref_pad.spice) with both hc_refin on it as in the chip (START's on the copy's vclk, the logic's
*   on vdd into c_dig). The last stage's data come as in the chain: two hc_div2 on vdd give the 1 GHz q,
*   retimed on the 2 GHz qb, then on hc_buf's edge.
* Window: the first STOP rise after t_m and the reference edge at t_ref (both copies).
* Figures (s): t_stop_lo, t_stop_hi (STOP at vclk/2 of its copy), t_start_lo, t_start_hi (START at
*   vclk/2 of its copy, less the reference's crossing); benches/meas_reference.py takes the STOP
*   times modulo the 4 GHz period (the copies may take different edges) and gives
*   stop_start_sens_vclk_fs_per_mv = d(STOP - START)/d(vclk).
* Time step: 200 a 4 GHz cycle (the figure is a difference of ~1 ps); trap.
.include ../cells/hc_buf.spice
.include ../cells/hc_div2.spice
.include ../cells/hc_retime.spice
.include ../cells/hc_refin.spice
.include ref_pad.spice
* vclk: hc_ldo_clk's output (its header: 1.50 V); the tank: vreg 0.8 V, 0.84 V a side (hc_buf's bench)
.param vclk=1.50 dv=20m f_osc=4e9 v_reg=0.8 a_side=0.84 t_ref=3n t_m=3n t_end=5.5n c_tdc=10f c_dig=10f

Vdd vdd 0 {vdd}
Vlo vlo 0 {vclk - dv/2}
Vhi vhi 0 {vclk + dv/2}
Vtank tank 0 sin({v_reg} {a_side} {f_osc})
Vref ref 0 pulse(0 {vdd} {t_ref - 0.625n} 1.25n 1.25n 2.75n 8n)
* copy lo
XbufL tank c4L vlo 0 hc_buf
Cw4L c4L 0 5f  $ wire (estimate), as in the chain
Xd1L c4L q2L qb2L vdd 0 hc_div2
Xd2L q2L q1L qb1L vdd 0 hc_div2
Xr2L q1L qb2L vlo r2L vlo 0 hc_retime  $ 2 GHz stage
Xr3L r2L c4L vlo stopL vlo 0 hc_retime  $ 4 GHz stage: STOP
CstopL stopL 0 {c_tdc}
XpadL ref padL 0 ref_pad
XrdL padL rdL vdd 0 hc_refin  $ the logic's clock buffer, on vdd
CrdL rdL 0 {c_dig}  $ the logic's clock input and its wire (estimate)
XrinL padL rinL vlo 0 hc_refin
XstL vlo rinL rinL startL vlo 0 hc_retime  $ START
CstartL startL 0 {c_tdc}
* copy hi
XbufH tank c4H vhi 0 hc_buf
Cw4H c4H 0 5f  $ wire (estimate), as in the chain
Xd1H c4H q2H qb2H vdd 0 hc_div2
Xd2H q2H q1H qb1H vdd 0 hc_div2
Xr2H q1H qb2H vhi r2H vhi 0 hc_retime  $ 2 GHz stage
Xr3H r2H c4H vhi stopH vhi 0 hc_retime  $ 4 GHz stage: STOP
CstopH stopH 0 {c_tdc}
XpadH ref padH 0 ref_pad
XrdH padH rdH vdd 0 hc_refin  $ the logic's clock buffer, on vdd
CrdH rdH 0 {c_dig}  $ the logic's clock input and its wire (estimate)
XrinH padH rinH vhi 0 hc_refin
XstH vhi rinH rinH startH vhi 0 hc_retime  $ START
CstartH startH 0 {c_tdc}

.option method=trap
.tran {0.005/f_osc} {t_end}
.meas tran t_stop_lo when v(stopL)={(vclk - dv/2)/2} rise=1 td={t_m}
.meas tran t_stop_hi when v(stopH)={(vclk + dv/2)/2} rise=1 td={t_m}
.meas tran d_start_lo trig v(ref) val={vdd/2} rise=1 td={t_ref - 1n} targ v(startL) val={(vclk - dv/2)/2} rise=1 td={t_ref - 1n}
.meas tran d_start_hi trig v(ref) val={vdd/2} rise=1 td={t_ref - 1n} targ v(startH) val={(vclk + dv/2)/2} rise=1 td={t_ref - 1n}
.meas tran t_start_lo param='d_start_lo'
.meas tran t_start_hi param='d_start_hi'
.end
