Hairline-Clock TDC bench: the converter's code against a known ramp of phi = t(STOP) - t(START)
* Question: at this corner, what code does hc_tdc give for known phi = t(STOP) - t(START) over its whole
* span and past both end stops (START = the reference), how far does each dither code delay START, how
* long does the middle arbiter take to decide, and what does the converter draw from its supply?
* Stimulus: START and STOP from ideal 60 ps ramps through two unit inverters each (equal drivers, realistic
* edges); dither from 0/vdd sources; each therm output loaded by 5 fF (the logic's input and wire); the
* converter on its own vdd source (vdd_tdc).
* Pass 1 (pilot, pilot = 1, 5.5 ns): four START edges t_pil = 1.2 ns apart with dither d = 0, 1, 2, 3, each
* set t_dsw = 0.35 ns after its edge (the previous edge has left the dither cells, this one has not reached
* them, at every corner), and STOP edges with them (phi = 0). From the line nodes' crossing times:
* d_est = the step over vernier stages 2..12, used only to scale the ramp; dither d's delay = (sm13 -> s0)
* with d minus (sm13 -> s0) with 0, the span of line that holds the dither cells and the half step.
* Pass 2 (ramp, pilot = 0): START is the 125 MHz reference; STOP a clock of period t_ref + dphi whose first
* edge leads START's by k_mid*dphi, so conversion k sees phi_k = (k - k_mid)*dphi, k = 0 .. n_ramp - 1.
* dphi = g_ramp*d_est: the ramp spans +-k_mid*g_ramp = +-21.7 steps (a 40-stage converter's end stops are
* at +-19.5), one point past each end; g_ramp is not a simple fraction, so the points fall at spread
* places inside the steps. Dither stays 0.
* Windows: conversion k is retimed at START edge k + 1 and read t_read = 1 ns later; the supply current is
* the mean over conversions 1 .. n_ramp - 1.
* Steps: trap with KLU, tmax 100 ps; trtol 0.2 in the pilot (dither delays within 0.2 ps, 0.025 step, of
* trtol 0.05 at ff_n40C_1v89 and ss_n40C_1v71) and 1 in the ramp, so that a corner runs in 2-3 minutes.
* Against the ramp at trtol 0.25 at tt (same pilot, same phi_k): codes equal at 9 of 13 points and one
* apart at 4; step 9.24 against 9.47 ps, span 361 against 371 ps, ramp error 0.71 against 0.53 LSB.
* Files (read by benches/tdc_post.py, in the run folder): pilot.txt (levels, times, d_est, dither delays),
* ramp.txt (k, phi_k), therm.txt (therm_0..39 on a 0.5 ns grid), arbiters.txt (STOP line node and both
* decision nodes of arbiters 16..23), supply.txt (mean current from vdd_tdc), meas.log (the measures).
.include ../cells/hc_tdc.spice
.option method=trap klu bypass=1 trtol=1
.param t_ref=8n t0=0.5n t_edge=60p t_pil=1.2n t_dsw=0.35n t_off=1 pilot=1
.param n_ramp=13 k_mid=6 g_ramp=3.62 dphi=34p
.csparam n_ramp={n_ramp}
.csparam k_mid={k_mid}
.csparam g_ramp={g_ramp}
.csparam t_ref={t_ref}
.csparam t0={t0}
.csparam t_pil={t_pil}
.csparam vdd_v={vdd}
.csparam t_read=1n

Vdd vdd 0 {vdd}
Vdd_tdc vdd_tdc 0 {vdd}
* START: the reference in pass 2 in series with the pilot's edges in pass 1. A source that its pass does
* not use has zero amplitude and its edges moved past the run (t_off), so that it places no breakpoints.
Vs_ref s_src s_mid PULSE(0 {vdd*(1-pilot)} {t0+pilot*t_off} {t_edge} {t_edge} {t_ref/2-t_edge} {t_ref})
Vs_pil s_mid 0 PULSE(0 {vdd*pilot} {t0+(1-pilot)*t_off} {t_edge} {t_edge} 0.5n {t_pil})
* STOP: period t_ref + dphi, first edge k_mid*dphi ahead of START's: phi_k = (k - k_mid)*dphi
Vp_ramp p_src p_mid PULSE(0 {vdd*(1-pilot)} {t0-k_mid*dphi+pilot*t_off} {t_edge} {t_edge} {t_ref/2-t_edge} {t_ref+dphi})
Vp_pil p_mid 0 PULSE(0 {vdd*pilot} {t0+(1-pilot)*t_off} {t_edge} {t_edge} 0.5n {t_pil})
* Dither: 0 in pass 2; in pass 1, d = 0, 1, 2, 3 for the four START edges, each set t_dsw after its edge
Vd0 dith_0 0 PULSE(0 {vdd*pilot} {t0+t_pil+t_dsw+(1-pilot)*t_off} {t_edge} {t_edge} {t_pil-t_edge} {2*t_pil})
Vd1 dith_1 0 PULSE(0 {vdd*pilot} {t0+2*t_pil+t_dsw+(1-pilot)*t_off} {t_edge} {t_edge} {2*t_pil-t_edge} 1u)
* Drivers: two unit inverters each, as a flop's output stage would give
XPS1 s1 s_src vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XNS1 s1 s_src 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPS2 start s1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XNS2 start s1 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XPP1 p1 p_src vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XNP1 p1 p_src 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPP2 stop p1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XNP2 stop p1 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15

Xdut start stop dith_0 dith_1
+ therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 therm_6 therm_7 therm_8 therm_9
+ therm_10 therm_11 therm_12 therm_13 therm_14 therm_15 therm_16 therm_17 therm_18 therm_19
+ therm_20 therm_21 therm_22 therm_23 therm_24 therm_25 therm_26 therm_27 therm_28 therm_29
+ therm_30 therm_31 therm_32 therm_33 therm_34 therm_35 therm_36 therm_37 therm_38 therm_39
+ vdd_tdc 0 hc_tdc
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

.control
set wr_singlescale
set wr_vecnames
* ---- pass 1: pilot (meas results go to meas.log, which the post checks for failed measures)
option trtol=0.2
tran 0.5n 5.5n 0 100p
let half = vdd_v/2
meas tran s2 when v(xdut.s2)=$&half rise=1 > meas.log
meas tran f2 when v(xdut.f2)=$&half rise=1 >> meas.log
meas tran s12 when v(xdut.s12)=$&half rise=1 >> meas.log
meas tran f12 when v(xdut.f12)=$&half rise=1 >> meas.log
meas tran a0 when v(xdut.sm13)=$&half rise=1 >> meas.log
meas tran a1 when v(xdut.sm13)=$&half rise=2 >> meas.log
meas tran a2 when v(xdut.sm13)=$&half rise=3 >> meas.log
meas tran a3 when v(xdut.sm13)=$&half rise=4 >> meas.log
meas tran e0 when v(xdut.s0)=$&half rise=1 >> meas.log
meas tran e1 when v(xdut.s0)=$&half rise=2 >> meas.log
meas tran e2 when v(xdut.s0)=$&half rise=3 >> meas.log
meas tran e3 when v(xdut.s0)=$&half rise=4 >> meas.log
let d_est = ((f2 - s2) - (f12 - s12))/10
let dith1 = (e1 - a1) - (e0 - a0)
let dith2 = (e2 - a2) - (e0 - a0)
let dith3 = (e3 - a3) - (e0 - a0)
echo "vdd_v $&vdd_v" > pilot.txt
echo "t0_s $&t0" >> pilot.txt
echo "t_ref_s $&t_ref" >> pilot.txt
echo "t_read_s $&t_read" >> pilot.txt
echo "k_mid $&k_mid" >> pilot.txt
echo "d_est_s $&d_est" >> pilot.txt
echo "dith1_s $&dith1" >> pilot.txt
echo "dith2_s $&dith2" >> pilot.txt
echo "dith3_s $&dith3" >> pilot.txt
let dphi_new = g_ramp * d_est
echo "k phi_s" > ramp.txt
let k = 0
while k < n_ramp
  let phi = (k - k_mid)*dphi_new
  echo "$&k $&phi" >> ramp.txt
  let k = k + 1
end
let t_stop = t0 + n_ramp*t_ref + t_read
alterparam pilot = 0
alterparam dphi = $&dphi_new
reset
* ---- pass 2: the ramp
option trtol=1
tran 0.5n $&t_stop 0 100p
let t_a = t0 + t_ref
let t_b = t0 + n_ramp*t_ref
meas tran i_tdc avg i(vdd_tdc) from=$&t_a to=$&t_b >> meas.log
echo "i_vdd_a $&i_tdc" > supply.txt
wrdata arbiters.txt v(xdut.f16) v(xdut.d16) v(xdut.xa16.y) v(xdut.f17) v(xdut.d17) v(xdut.xa17.x)
+ v(xdut.f18) v(xdut.d18) v(xdut.xa18.y) v(xdut.f19) v(xdut.d19) v(xdut.xa19.x)
+ v(xdut.f20) v(xdut.d20) v(xdut.xa20.y) v(xdut.f21) v(xdut.d21) v(xdut.xa21.x)
+ v(xdut.f22) v(xdut.d22) v(xdut.xa22.y) v(xdut.f23) v(xdut.d23) v(xdut.xa23.x)
linearize v(therm_0) v(therm_1) v(therm_2) v(therm_3) v(therm_4) v(therm_5) v(therm_6) v(therm_7)
+ v(therm_8) v(therm_9) v(therm_10) v(therm_11) v(therm_12) v(therm_13) v(therm_14) v(therm_15)
+ v(therm_16) v(therm_17) v(therm_18) v(therm_19) v(therm_20) v(therm_21) v(therm_22) v(therm_23)
+ v(therm_24) v(therm_25) v(therm_26) v(therm_27) v(therm_28) v(therm_29) v(therm_30) v(therm_31)
+ v(therm_32) v(therm_33) v(therm_34) v(therm_35) v(therm_36) v(therm_37) v(therm_38) v(therm_39)
wrdata therm.txt v(therm_0) v(therm_1) v(therm_2) v(therm_3) v(therm_4) v(therm_5) v(therm_6) v(therm_7)
+ v(therm_8) v(therm_9) v(therm_10) v(therm_11) v(therm_12) v(therm_13) v(therm_14) v(therm_15)
+ v(therm_16) v(therm_17) v(therm_18) v(therm_19) v(therm_20) v(therm_21) v(therm_22) v(therm_23)
+ v(therm_24) v(therm_25) v(therm_26) v(therm_27) v(therm_28) v(therm_29) v(therm_30) v(therm_31)
+ v(therm_32) v(therm_33) v(therm_34) v(therm_35) v(therm_36) v(therm_37) v(therm_38) v(therm_39)
.endc
.end
