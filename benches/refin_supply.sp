Hairline-Clock reference input bench: START's delay under supply ripple, hc_refin on vdd and on vclk (second review, case 4)
* Question: with the slowest reference edge allowed (1 ns, 10-90 %) and a 20 mV sine at 1 MHz on the
*   1.8 V supply, how far does START move when its hc_refin sits on vdd (the case), and when it sits on
*   vclk, which carries only the ripple the clock regulator leaves (the fix)?
* Stimulus: vdd = {vdd} + a_rip sin(2 pi f_rip t); vclk = 1.50 V + a_rip 10^(-rej_db/20) sin(2 pi f_rip t)
*   in phase (rej_db: the clock rail's rejection at 1 MHz, from this run's regulator bench, else the plan's
*   25 dB); the reference 125 MHz from an ideal source, 0 to the board's clean 1.8 V rail ({vdd} without
*   ripple), 1 ns edges (10-90 %, the slowest allowed), rising through half of it at t_ref + k 8 ns, with
*   edge 31 at the ripple's crest (250 ns) and edge 93 4 ns before its trough (746 ns). Each path has its
*   own pad (benches/ref_pad.spice: 50 ohm source, 1 pF) and the loads the chip hangs on it:
*   Case: one hc_refin on vdd drives the START hc_retime on vclk and the logic's clock (c_dig).
*   Fix (the chip): the pad drives two hc_refin, one on vdd (the logic's clock, c_dig) and one on vclk
*   (START's, into the START hc_retime on vclk); the rippled vdd instance's input charge reaches START
*   through the shared pad. Each START drives 10 fF (the TDC's input, estimate). Each path has a twin
*   (its own pad) on clean rails in the same run; delays are taken against the twin's at the same edge, so
*   the run's time grid cancels (a ~0.1 ps effect is read, not the grid).
* Window: reference edges 31 and 93 only: the shortest run that holds a crest and a trough.
* Figures: start_case_hi_ps, start_case_lo_ps, start_fix_hi_ps, start_fix_lo_ps: START (at 0.75 V, half the
*   mean vclk) less its clean twin's, at crest and trough; start_pp_vdd_ps, start_pp_vclk_ps: their
*   differences; start_sens_vdd_fs_per_mv: the case per mV of vdd; start_sens_vclk_fs_per_mv: the fix
*   per mV of its own rail vclk.
* Time step: the edges set it (1 ps in the edges, trap; reltol 1e-4 for a ~0.1 ps difference).
.include ../cells/hc_retime.spice
.include ../cells/hc_refin.spice
.include ref_pad.spice
* vclk: hc_ldo_clk's output (its header: 1.50 V)
.param vclk=1.50 a_rip=20m f_rip=1meg rej_db=25 t_ref=2n c_tdc=10f c_dig=10f
.param a_clk={a_rip*pwr(10, -rej_db/20)}

Vdd vdd 0 sin({vdd} {a_rip} {f_rip})
Vclk vclk 0 sin({vclk} {a_clk} {f_rip})
Vdd0 vdd0 0 {vdd}
Vclk0 vclk0 0 {vclk}
Vref ref 0 pulse(0 {vdd} {t_ref - 0.625n} 1.25n 1.25n 2.75n 8n)  $ the ideal source: 1.25 ns 0-100 % = 1 ns 10-90 %
* the case: hc_refin on vdd
XpadA ref padA 0 ref_pad
XrinA padA rinA vdd 0 hc_refin
XstA vclk rinA rinA startA vclk 0 hc_retime
CstartA startA 0 {c_tdc}
CdigA rinA 0 {c_dig}  $ the logic's clock input and its wire (estimate)
* the fix: the logic's hc_refin on vdd and START's on vclk, on one pad
XpadB ref padB 0 ref_pad
XrdB padB rdB vdd 0 hc_refin
CdigB rdB 0 {c_dig}  $ the logic's clock input and its wire (estimate)
XrinB padB rinB vclk 0 hc_refin
XstB vclk rinB rinB startB vclk 0 hc_retime
CstartB startB 0 {c_tdc}
* the twins on clean rails, each on its own pad
XpadA0 ref padA0 0 ref_pad
XrinA0 padA0 rinA0 vdd0 0 hc_refin
XstA0 vclk0 rinA0 rinA0 startA0 vclk0 0 hc_retime
CstartA0 startA0 0 {c_tdc}
CdigA0 rinA0 0 {c_dig}  $ same
XpadB0 ref padB0 0 ref_pad
XrdB0 padB0 rdB0 vdd0 0 hc_refin
CdigB0 rdB0 0 {c_dig}  $ same
XrinB0 padB0 rinB0 vclk0 0 hc_refin
XstB0 vclk0 rinB0 rinB0 startB0 vclk0 0 hc_retime
CstartB0 startB0 0 {c_tdc}

.option method=trap reltol=1e-4
.tran 1p {t_ref + 93*8n + 1n} 0 0.5n
.meas tran d_case_hi trig v(startA0) val={vclk/2} rise=1 td={t_ref + 31*8n - 1n} targ v(startA) val={vclk/2} rise=1 td={t_ref + 31*8n - 1n}
.meas tran d_case_lo trig v(startA0) val={vclk/2} rise=1 td={t_ref + 93*8n - 1n} targ v(startA) val={vclk/2} rise=1 td={t_ref + 93*8n - 1n}
.meas tran d_fix_hi trig v(startB0) val={vclk/2} rise=1 td={t_ref + 31*8n - 1n} targ v(startB) val={vclk/2} rise=1 td={t_ref + 31*8n - 1n}
.meas tran d_fix_lo trig v(startB0) val={vclk/2} rise=1 td={t_ref + 93*8n - 1n} targ v(startB) val={vclk/2} rise=1 td={t_ref + 93*8n - 1n}
.meas tran start_case_hi_ps param='d_case_hi*1e12'
.meas tran start_case_lo_ps param='d_case_lo*1e12'
.meas tran start_fix_hi_ps param='d_fix_hi*1e12'
.meas tran start_fix_lo_ps param='d_fix_lo*1e12'
.meas tran start_pp_vdd_ps param='abs(d_case_hi - d_case_lo)*1e12'
.meas tran start_pp_vclk_ps param='abs(d_fix_hi - d_fix_lo)*1e12'
.meas tran start_sens_vdd_fs_per_mv param='(d_case_hi - d_case_lo)*1e15/(a_rip*1e3*1.99968)'
.meas tran start_sens_vclk_fs_per_mv param='(d_fix_hi - d_fix_lo)*1e15/(a_clk*1e3*1.99968)'
.end
