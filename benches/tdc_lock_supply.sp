Hairline-Clock TDC lock-point bench: where hc_tdc's code crosses its mid, against its supply and the retime flops' clock rail
* Question: at this corner, how far does the lock point phi_lock (the phi = t(STOP) - t(START) at the pins at
*   which the code crosses its mid, N/2 = 20) move per mV of hc_tdc's supply, and per mV of vclk under the
*   retime flops that drive its pins? benches/meas_tdc_noise.py works the figures out of lock.txt.
* Circuit (as levels/hc_pll.spice has it): hc_tdc on vdd (here vdd_t = vdd plus the steps), each therm output
*   into 5 fF (the logic's input and wire), dither 0. START and STOP each through hc_refin and an hc_retime
*   cleared while its input is low (d = its rail, as the loop's START flop), on vclk_f = vclk plus the steps;
*   vclk from hc_bias and hc_ldo_clk, its other loads (the three hc_buf) as a resistor. The two paths are
*   the same cells driven by sources of the same shape at the same instant, so phi is the same at the
*   pins, where the module reads it (their crossings of half of vclk_f).
* Stimulus: n_conv = 4 conversions t_conv apart, the k-th from source edges at t0 + k t_conv; the steps
*   (vdd_t, vclk_f) = (vdd - dv, vclk), (vdd + dv, vclk), (vdd, vclk - dv), (vdd, vclk + dv), each set t_pre
*   before its conversion's edges and held until the next's. The module sets t_conv from the corner's line
*   time (START's pin to arbiter 20's tap in the noise bench's run), so that each conversion has reached
*   arbiter 20 before the next step; the deck's own value is tt's with room.
* Read (benches/meas_tdc_noise.lock_figures): in each conversion, the pins' crossings and the first crossing of
*   half of vdd_t by the START and STOP taps of arbiters 19 and 20 (the code's 19/20 and 20/21 boundaries):
*   arbiter i decides START first for phi above phi_i = (tap A_i - START) - (tap B_i - STOP), so
*   phi_lock = (phi_19 + phi_20)/2.
* Steps: trap with KLU, tmax t_max.
.include ../cells/hc_tdc.spice
.include ../cells/hc_bias.spice
.include ../cells/hc_ldo_clk.spice
.include ../cells/hc_refin.spice
.include ../cells/hc_retime.spice
.param dv=50m n_conv=4 t0=0.3n t_conv=3.4n t_pre=0.25n t_edge=60p t_high=0.6n i_clk=7.5m vclk_nom=1.5 t_max=5p
.csparam n_conv={n_conv}
.csparam t0={t0}
.csparam t_conv={t_conv}
.csparam dv={dv}
.csparam t_max={t_max}
.csparam t_stop={t0 + n_conv*t_conv}

Vdd vdd 0 {vdd}
* The steps: conversion 0 at vdd - dv, 1 at vdd + dv (from t0 - t_pre and t0 + t_conv - t_pre), then back.
Vdt vdd_t vdd PWL(0 {-dv} {t0 + t_conv - t_pre} {-dv} {t0 + t_conv - t_pre + 20p} {dv}
+ {t0 + 2*t_conv - t_pre} {dv} {t0 + 2*t_conv - t_pre + 20p} 0)
* The clock rail, as in the loop.
Xbias vdd 0 vdd vref ib_ldo hc_bias
Rib ib_ldo 0 60k  $ hc_ldo's bias input in the loop: ~12 uA into ~0.7 V
Xldoc vdd 0 vref vdd vclk hc_ldo_clk
Rclk vclk 0 {vclk_nom/i_clk}  $ the three hc_buf, 2.5 mA each
.nodeset v(xbias.pg)={vdd-0.8} v(vclk)=1.5  $ the bandgap and the clock rail in their running state
* conversion 2 at vclk - dv, 3 at vclk + dv
Vcf vclk_f vclk PWL(0 0 {t0 + 2*t_conv - t_pre} 0 {t0 + 2*t_conv - t_pre + 20p} {-dv}
+ {t0 + 3*t_conv - t_pre} {-dv} {t0 + 3*t_conv - t_pre + 20p} {dv})

* START and STOP: two identical paths from two sources with their edges together.
Vs s_src 0 PULSE(0 {vdd} {t0} {t_edge} {t_edge} {t_high} {t_conv})
Vp p_src 0 PULSE(0 {vdd} {t0} {t_edge} {t_edge} {t_high} {t_conv})
Xrs s_src s_rin vclk_f 0 hc_refin
Xfs vclk_f s_rin s_rin start vclk_f 0 hc_retime
Xrp p_src p_rin vclk_f 0 hc_refin
Xfp vclk_f p_rin p_rin stop vclk_f 0 hc_retime

Xdut start stop 0 0
+ therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 therm_6 therm_7 therm_8 therm_9
+ therm_10 therm_11 therm_12 therm_13 therm_14 therm_15 therm_16 therm_17 therm_18 therm_19
+ therm_20 therm_21 therm_22 therm_23 therm_24 therm_25 therm_26 therm_27 therm_28 therm_29
+ therm_30 therm_31 therm_32 therm_33 therm_34 therm_35 therm_36 therm_37 therm_38 therm_39
+ vdd_t 0 hc_tdc
C0 therm_0 0 5f
C1 therm_1 0 5f
C2 therm_2 0 5f
C3 therm_3 0 5f
C4 therm_4 0 5f
C5 therm_5 0 5f
C6 therm_6 0 5f
C7 therm_7 0 5f
C8 therm_8 0 5f
C9 therm_9 0 5f
C10 therm_10 0 5f
C11 therm_11 0 5f
C12 therm_12 0 5f
C13 therm_13 0 5f
C14 therm_14 0 5f
C15 therm_15 0 5f
C16 therm_16 0 5f
C17 therm_17 0 5f
C18 therm_18 0 5f
C19 therm_19 0 5f
C20 therm_20 0 5f
C21 therm_21 0 5f
C22 therm_22 0 5f
C23 therm_23 0 5f
C24 therm_24 0 5f
C25 therm_25 0 5f
C26 therm_26 0 5f
C27 therm_27 0 5f
C28 therm_28 0 5f
C29 therm_29 0 5f
C30 therm_30 0 5f
C31 therm_31 0 5f
C32 therm_32 0 5f
C33 therm_33 0 5f
C34 therm_34 0 5f
C35 therm_35 0 5f
C36 therm_36 0 5f
C37 therm_37 0 5f
C38 therm_38 0 5f
C39 therm_39 0 5f

.option method=trap klu
.save v(start) v(stop) v(vdd_t) v(vclk_f) v(xdut.xa19.ab) v(xdut.xa19.bb) v(xdut.xa20.ab) v(xdut.xa20.bb)
.control
set wr_singlescale
set wr_vecnames
tran $&t_max $&t_stop 0 $&t_max
wrdata lock.txt v(start) v(stop) v(vdd_t) v(vclk_f) v(xdut.xa19.ab) v(xdut.xa19.bb) v(xdut.xa20.ab) v(xdut.xa20.bb)
.endc
.end
