Hairline-Clock TDC bench: the converter's code against a known ramp of phi = t(STOP) - t(START), its code transitions, dither delays and slowest decision at a near tie
* Question: at this corner, with START and STOP coming from hc_retime on the regulated clock rail as in the
* loop, what code does hc_tdc give for a known phi = t(STOP) - t(START) over its whole span and past both
* end stops (START = the reference); at which phi does each arbiter's decision turn (the code widths,
* DNL); how far does each dither code delay START; how long does the slowest arbiter take to decide when
* phi sits within 0.1 ps of a code boundary; and what does the converter draw?
* Circuit (as levels/hc_pll.spice has it): hc_bias gives vref to hc_ldo_clk, whose rail vclk (1.50 V)
* also carries the three hc_buf (their budget, 2.5 mA each: r_clk takes 7.5 mA). START: a reference edge
* into hc_refin on vclk, whose output clocks and clears an hc_retime with d = vclk (the loop's START
* flop). STOP: an identical copy of that path on the same rail. The TDC on vdd through a 0 V sense
* source; each therm output loaded by 5 fF (the logic's input and wire); dither from 0/vdd sources (the
* logic's levels). Only the reference edges and the dither are ideal.
* The known phi: both paths are the same cells on one rail, driven by sources of the same shape, into the
* TDC's start and stop pins, which are matched (the same pulse generator and one unit inverter each), so
* t(STOP) - t(START) at the pins equals the sources' edge difference. The pilot prints the difference
* at phi = 0 measured at the pins (pin_skew_s: 0 up to the numerics; a mismatch sample moves it).
* Pass 1, pilot (every run, from the operating point, trtol_p): one START edge and one STOP edge at
* phi = 0, to t0 + 5 ns (STOP has passed stage 39 at every corner; with dither, t0 + 3 t_pil + 2.5 ns).
* - taps.txt: both latch inputs (the tap outputs) of every arbiter. Arbiter i decides START first for
*   phi above A_i - B_i, its two inputs' crossing times (moving STOP moves B_i alone): every code
*   boundary, so the code widths and their DNL, from one conversion (benches/tdc_post.py).
* - d_est = the step over vernier stages 2..12 (it scales the ramp); pred19 = A_19 - B_19, where the
*   search starts; pin_skew_s.
* - dither = 1 (benches/meas_tdc.py in the blocks bench): three more START edges, t_pil = 2.4 ns apart,
*   with dither d = 1, 2, 3, each set t_dsw after its source edge (the previous pulse has left the
*   dither cells, this one has not reached them); dither d's delay = (sm13 -> s0) with d less the same
*   with 0. Each source pulse is 0.5 ns; through hc_refin it reaches the pin ~1 ns wide at
*   ss_n40C_1v71, and the converter's pulse generator needs its input low ~1 ns to rearm (1.2 ns
*   apart, edges 2..4 were lost there).
* Pass 2, search (review R4; search = 1: benches/meas_tdc.py in the blocks bench): one conversion from the
* operating point at phi; arbiter 19 (code 19 / 20) is read at the end of a window that closes t_dec
* after STOP reaches it: START first (y above x) puts the boundary below phi. Bisection of
* pred19 -+ r_search by count, n_search conversions (9.6 ps / 2^7 = 0.075 ps; +-1.6 ps missed the boundary at
* ss_n40C_1v71 with the retime flop of this issue: it lay 2.8 ps below the crossings' prediction); the last runs a whole
* reference period and writes the middle arbiters' waveforms. tdc_post.py checks that the conversions
* bracket the boundary within 0.1 ps and takes the slowest decision in the last one. Each conversion also
* writes delta_in = A_19 - B_19, the latch's own input difference: the numerics move it by up to ~1 ps
* against phi from one conversion to the next (trtol 1), so post prints how near the last conversion's
* latch came to its threshold in that measure as well (tie_in_bracket_ps).
* Pass 3, ramp (ramp = 1: the nominal corners): START is the 125 MHz reference; STOP a clock of period
* t_ref + dphi whose first edge leads START's by k_mid*dphi, so conversion k sees
* phi_k = (k - k_mid)*dphi, k = 0 .. n_ramp - 1. dphi = g_ramp*d_est: the ramp spans +-k_mid*g_ramp =
* +-21.7 steps (a 40-stage converter's end stops are at +-19.5), one point past each end, and points at
* +-4.34 and +-13.02 steps. Dither stays 0. Conversion k is retimed at START edge k + 1 and read t_read
* later; the supply current is the mean over conversions 1 .. n_ramp - 1. Six conversions: one costs
* ~2,300 Newton iterations, and a nominal run (~17,000 at tt) took 2.1-3.0 min a corner on this machine
* under a load of ~6; the code widths come from the pilot. (Five, with one at phi = 0 and a symmetric
* pair, read a ramp error of 0 at tt: the fitted step absorbed the pair's error.)
* ramp defaults to the kit's mismatch switch: a nominal corner runs the pilot and the ramp, a mismatch
* sample (the tdc_dnl row's, judged on the pilot's code widths) the pilot alone. The search is left out of
* the samples: in 8 of 20 at tt the latch's own offset put arbiter 19's boundary outside -+1.6 ps of the
* crossings' prediction, and a post that cannot judge its search exits 1, which voids the sample's DNL.
* Steps: trap with KLU, tmax 100 ps; trtol 0.2 in the pilot (its crossings within ~0.3 ps: the dither
* delays moved by up to 0.4 ps between pilots of 1.2, 2 and 3 ns spacing at tt) and 1 in the search and
* the ramp (at 2, one code of seven moved by one at tt).
* DC point: dynamic gmin stepping from the nodesets below, with no direct Newton solve first (noopiter). The
* direct solve never converged in this deck (the nominal run and the 20 samples at tt, and the other three
* corners, all went on to gmin stepping); failing, it drove hc_ldo_clk's amplifier nodes (dm, ts, o1) to
* ~1e150 V, and R_Z's far node oz (held by R_Z alone) or vfb past the xhigh_po law's zero of resistance
* (~9 V per um of length: 34 V on R_Z), beyond which the current saturates and the node runs off until the
* law's expression overflows ("out of range for ^": 8 of the 20 samples). Gmin stepping starts from zero
* whatever came before, so every run's DC point is the one it reached before (notes/failures.md).
* Files (read by benches/tdc_post.py, in the run folder): pilot.txt (levels, times, d_est, dither
* delays, pin skew, pred19, which parts ran), taps.txt, search.txt (each search conversion's phi and
* decision), searchrun.txt and arbiters.txt (STOP line node and both decision nodes of arbiters 16..23
* in the last search conversion), ramp.txt (k, phi_k), therm.txt (therm_0..39 on a 0.5 ns grid),
* supply.txt (mean current through the TDC's sense source), meas.log (the measures).
.include ../cells/hc_tdc.spice
.include ../cells/hc_bias.spice
.include ../cells/hc_ldo_clk.spice
.include ../cells/hc_refin.spice
.include ../cells/hc_retime.spice
.option method=trap klu trtol=1 noopiter  $ no bypass: with it the operating point lost hc_bias at ff_n40C_1v89 (notes/failures.md)
.param t_ref=8n t0=0.5n t_edge=60p t_pil=2.4n t_dsw=0.4n t_dec=0.4n t_late=1u
.param n_ramp=6 k_mid=2.5 g_ramp=8.68 n_search=7 r_search=4.8p trtol_p=0.2
.param search=0 ramp={1 - MC_MM_SWITCH} dither=0
.param vclk_nom=1.5 i_clk=7.5m
.csparam n_ramp={n_ramp}
.csparam k_mid={k_mid}
.csparam g_ramp={g_ramp}
.csparam n_search={n_search}
.csparam search={search}
.csparam ramp={ramp}
.csparam r_search={r_search}
.csparam trtol_p={trtol_p}
.csparam t_ref={t_ref}
.csparam t0={t0}
.csparam t_edge={t_edge}
.csparam t_pil={t_pil}
.csparam t_dsw={t_dsw}
.csparam t_dec={t_dec}
.csparam t_late={t_late}
.csparam t_pilot={t0 + max(5n, dither*(3*t_pil + 2.5n))}
.csparam dither={dither}
.csparam vdd_v={vdd}
.csparam t_read=1n

Vdd vdd 0 {vdd}
Vsense vdd vdd_tdc 0  $ the TDC's supply current (the same rail)
* The clock rail, as in the loop.
Xbias vdd 0 vdd vref ib_ldo hc_bias
Rib ib_ldo 0 60k  $ hc_ldo's bias input in the loop: ~12 uA into ~0.7 V
Xldoc vdd 0 vref vdd vclk hc_ldo_clk
Rclk vclk 0 {vclk_nom/i_clk}  $ the rail's other loads: three hc_buf, 2.5 mA each
.nodeset v(xbias.pg)={vdd-0.8} v(vclk)=1.5  $ the bandgap and the clock rail in their running state, as the loop deck has it
* (the first gmin step holds them; without vclk's, sample 4 at tt needed ngspice's second, true gmin stepping)
* START and STOP sources, set pass by pass in the control section (alter); here, the pilot's: one
* START pulse and, with dither = 1, three more (Vs4), one STOP pulse (Vp), each 0.5 ns high; Vs
* (START's in passes 2 and 3) at 0.
Vs4 s_src s_mid PWL(0 0 {t0} 0 {t0+t_edge} {vdd} {t0+0.5n} {vdd} {t0+0.5n+t_edge} 0
+ {t0+t_pil} 0 {t0+t_pil+t_edge} {dither*vdd} {t0+t_pil+0.5n} {dither*vdd} {t0+t_pil+0.5n+t_edge} 0
+ {t0+2*t_pil} 0 {t0+2*t_pil+t_edge} {dither*vdd} {t0+2*t_pil+0.5n} {dither*vdd} {t0+2*t_pil+0.5n+t_edge} 0
+ {t0+3*t_pil} 0 {t0+3*t_pil+t_edge} {dither*vdd} {t0+3*t_pil+0.5n} {dither*vdd} {t0+3*t_pil+0.5n+t_edge} 0)
Vs s_mid 0 PULSE(0 0 {t_late} {t_edge} {t_edge} 0.5n {t_late})
Vp p_src 0 PULSE(0 {vdd} {t0} {t_edge} {t_edge} 0.5n {t_late})
Vd0 dith_0 0 PULSE(0 {dither*vdd} {t0+t_pil+t_dsw} {t_edge} {t_edge} {t_pil-t_edge} {2*t_pil})
Vd1 dith_1 0 PULSE(0 {dither*vdd} {t0+2*t_pil+t_dsw} {t_edge} {t_edge} {2*t_pil-t_edge} {t_late})
* START's path and STOP's, identical: hc_refin on vclk, then hc_retime cleared while its input is low.
Xrs s_src s_rin vclk 0 hc_refin
Xfs vclk s_rin s_rin start vclk 0 hc_retime
Xrp p_src p_rin vclk 0 hc_refin
Xfp vclk p_rin p_rin stop vclk 0 hc_retime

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

* Saved: only what the passes read (the rest of ~2,000 nodes would be kept at every step, ~1.3 GB)
.save v(s_src) v(start) v(stop) v(vclk) i(vsense) v(xdut.s2) v(xdut.f2) v(xdut.s12) v(xdut.f12) v(xdut.f19)
+ v(xdut.sm13) v(xdut.s0) v(xdut.xa19.x) v(xdut.f16) v(xdut.d16) v(xdut.xa16.y) v(xdut.f17) v(xdut.d17) v(xdut.xa17.x) v(xdut.f18) v(xdut.d18) v(xdut.xa18.y) v(xdut.f19) v(xdut.d19) v(xdut.xa19.x) v(xdut.f20) v(xdut.d20) v(xdut.xa20.y) v(xdut.f21) v(xdut.d21) v(xdut.xa21.x) v(xdut.f22) v(xdut.d22) v(xdut.xa22.y) v(xdut.f23) v(xdut.d23) v(xdut.xa23.x)
+ v(xdut.xa0.ab) v(xdut.xa0.bb) v(xdut.xa1.ab) v(xdut.xa1.bb) v(xdut.xa2.ab) v(xdut.xa2.bb) v(xdut.xa3.ab) v(xdut.xa3.bb) v(xdut.xa4.ab) v(xdut.xa4.bb)
+ v(xdut.xa5.ab) v(xdut.xa5.bb) v(xdut.xa6.ab) v(xdut.xa6.bb) v(xdut.xa7.ab) v(xdut.xa7.bb) v(xdut.xa8.ab) v(xdut.xa8.bb) v(xdut.xa9.ab) v(xdut.xa9.bb)
+ v(xdut.xa10.ab) v(xdut.xa10.bb) v(xdut.xa11.ab) v(xdut.xa11.bb) v(xdut.xa12.ab) v(xdut.xa12.bb) v(xdut.xa13.ab) v(xdut.xa13.bb) v(xdut.xa14.ab) v(xdut.xa14.bb)
+ v(xdut.xa15.ab) v(xdut.xa15.bb) v(xdut.xa16.ab) v(xdut.xa16.bb) v(xdut.xa17.ab) v(xdut.xa17.bb) v(xdut.xa18.ab) v(xdut.xa18.bb) v(xdut.xa19.ab) v(xdut.xa19.bb)
+ v(xdut.xa20.ab) v(xdut.xa20.bb) v(xdut.xa21.ab) v(xdut.xa21.bb) v(xdut.xa22.ab) v(xdut.xa22.bb) v(xdut.xa23.ab) v(xdut.xa23.bb) v(xdut.xa24.ab) v(xdut.xa24.bb)
+ v(xdut.xa25.ab) v(xdut.xa25.bb) v(xdut.xa26.ab) v(xdut.xa26.bb) v(xdut.xa27.ab) v(xdut.xa27.bb) v(xdut.xa28.ab) v(xdut.xa28.bb) v(xdut.xa29.ab) v(xdut.xa29.bb)
+ v(xdut.xa30.ab) v(xdut.xa30.bb) v(xdut.xa31.ab) v(xdut.xa31.bb) v(xdut.xa32.ab) v(xdut.xa32.bb) v(xdut.xa33.ab) v(xdut.xa33.bb) v(xdut.xa34.ab) v(xdut.xa34.bb)
+ v(xdut.xa35.ab) v(xdut.xa35.bb) v(xdut.xa36.ab) v(xdut.xa36.bb) v(xdut.xa37.ab) v(xdut.xa37.bb) v(xdut.xa38.ab) v(xdut.xa38.bb) v(xdut.xa39.ab) v(xdut.xa39.bb)
+ v(therm_0) v(therm_1) v(therm_2) v(therm_3) v(therm_4) v(therm_5) v(therm_6) v(therm_7) v(therm_8) v(therm_9)
+ v(therm_10) v(therm_11) v(therm_12) v(therm_13) v(therm_14) v(therm_15) v(therm_16) v(therm_17) v(therm_18) v(therm_19)
+ v(therm_20) v(therm_21) v(therm_22) v(therm_23) v(therm_24) v(therm_25) v(therm_26) v(therm_27) v(therm_28) v(therm_29)
+ v(therm_30) v(therm_31) v(therm_32) v(therm_33) v(therm_34) v(therm_35) v(therm_36) v(therm_37) v(therm_38) v(therm_39)

.control
set wr_singlescale
set wr_vecnames
let half = vdd_v/2
* ---- pass 1: pilot (measures go to meas.log, which the post reads for failed measures)
option trtol=$&trtol_p
tran 0.5n $&t_pilot 0 100p
let half_clk = v(vclk)[length(v(vclk)) - 1]/2
let vclk0 = v(vclk)[0]
meas tran src0 when v(s_src)=$&half rise=1 > meas.log
meas tran pin_s when v(start)=$&half_clk rise=1 >> meas.log
meas tran pin_p when v(stop)=$&half_clk rise=1 >> meas.log
meas tran s2 when v(xdut.s2)=$&half rise=1 >> meas.log
meas tran f2 when v(xdut.f2)=$&half rise=1 >> meas.log
meas tran s12 when v(xdut.s12)=$&half rise=1 >> meas.log
meas tran f12 when v(xdut.f12)=$&half rise=1 >> meas.log
meas tran f19 when v(xdut.f19)=$&half fall=1 >> meas.log
meas tran a19 when v(xdut.xa19.ab)=$&half rise=1 >> meas.log
meas tran b19 when v(xdut.xa19.bb)=$&half rise=1 >> meas.log
if dither > 0
  meas tran a0 when v(xdut.sm13)=$&half rise=1 >> meas.log
  meas tran a1 when v(xdut.sm13)=$&half rise=2 >> meas.log
  meas tran a2 when v(xdut.sm13)=$&half rise=3 >> meas.log
  meas tran a3 when v(xdut.sm13)=$&half rise=4 >> meas.log
  meas tran e0 when v(xdut.s0)=$&half rise=1 >> meas.log
  meas tran e1 when v(xdut.s0)=$&half rise=2 >> meas.log
  meas tran e2 when v(xdut.s0)=$&half rise=3 >> meas.log
  meas tran e3 when v(xdut.s0)=$&half rise=4 >> meas.log
  let dith1 = (e1 - a1) - (e0 - a0)
  let dith2 = (e2 - a2) - (e0 - a0)
  let dith3 = (e3 - a3) - (e0 - a0)
else
  let dith1 = 0
  let dith2 = 0
  let dith3 = 0
end
let d_est = ((f2 - s2) - (f12 - s12))/10
let pin_skew = pin_p - pin_s
let t_to19 = f19 - src0
let pred19 = a19 - b19
let vclk_v = 2*half_clk
echo "vdd_v $&vdd_v" > pilot.txt
echo "vclk_v $&vclk_v" >> pilot.txt
echo "vclk0_v $&vclk0" >> pilot.txt
echo "t0_s $&t0" >> pilot.txt
echo "t_ref_s $&t_ref" >> pilot.txt
echo "t_read_s $&t_read" >> pilot.txt
echo "k_mid $&k_mid" >> pilot.txt
echo "d_est_s $&d_est" >> pilot.txt
echo "dith1_s $&dith1" >> pilot.txt
echo "dith2_s $&dith2" >> pilot.txt
echo "dith3_s $&dith3" >> pilot.txt
echo "pin_skew_s $&pin_skew" >> pilot.txt
echo "t_to19_s $&t_to19" >> pilot.txt
echo "pred19_s $&pred19" >> pilot.txt
echo "dither_run $&dither" >> pilot.txt
echo "search_run $&search" >> pilot.txt
echo "ramp_run $&ramp" >> pilot.txt
* every arbiter's two latch inputs (the tap outputs) in the pilot: the code transitions (post)
wrdata taps.txt v(xdut.xa0.ab) v(xdut.xa0.bb) v(xdut.xa1.ab) v(xdut.xa1.bb) v(xdut.xa2.ab) v(xdut.xa2.bb) v(xdut.xa3.ab) v(xdut.xa3.bb) v(xdut.xa4.ab) v(xdut.xa4.bb)
+ v(xdut.xa5.ab) v(xdut.xa5.bb) v(xdut.xa6.ab) v(xdut.xa6.bb) v(xdut.xa7.ab) v(xdut.xa7.bb) v(xdut.xa8.ab) v(xdut.xa8.bb) v(xdut.xa9.ab) v(xdut.xa9.bb)
+ v(xdut.xa10.ab) v(xdut.xa10.bb) v(xdut.xa11.ab) v(xdut.xa11.bb) v(xdut.xa12.ab) v(xdut.xa12.bb) v(xdut.xa13.ab) v(xdut.xa13.bb) v(xdut.xa14.ab) v(xdut.xa14.bb)
+ v(xdut.xa15.ab) v(xdut.xa15.bb) v(xdut.xa16.ab) v(xdut.xa16.bb) v(xdut.xa17.ab) v(xdut.xa17.bb) v(xdut.xa18.ab) v(xdut.xa18.bb) v(xdut.xa19.ab) v(xdut.xa19.bb)
+ v(xdut.xa20.ab) v(xdut.xa20.bb) v(xdut.xa21.ab) v(xdut.xa21.bb) v(xdut.xa22.ab) v(xdut.xa22.bb) v(xdut.xa23.ab) v(xdut.xa23.bb) v(xdut.xa24.ab) v(xdut.xa24.bb)
+ v(xdut.xa25.ab) v(xdut.xa25.bb) v(xdut.xa26.ab) v(xdut.xa26.bb) v(xdut.xa27.ab) v(xdut.xa27.bb) v(xdut.xa28.ab) v(xdut.xa28.bb) v(xdut.xa29.ab) v(xdut.xa29.bb)
+ v(xdut.xa30.ab) v(xdut.xa30.bb) v(xdut.xa31.ab) v(xdut.xa31.bb) v(xdut.xa32.ab) v(xdut.xa32.bb) v(xdut.xa33.ab) v(xdut.xa33.bb) v(xdut.xa34.ab) v(xdut.xa34.bb)
+ v(xdut.xa35.ab) v(xdut.xa35.bb) v(xdut.xa36.ab) v(xdut.xa36.bb) v(xdut.xa37.ab) v(xdut.xa37.bb) v(xdut.xa38.ab) v(xdut.xa38.bb) v(xdut.xa39.ab) v(xdut.xa39.bb)
* Vectors live in the plot of the analysis that made them, so what the later passes need is kept
* in variables.
let dphi = g_ramp * d_est
let lo = pred19 - r_search
let hi = pred19 + r_search
let t_win = t0 + t_to19 + t_dec
set dphi = "$&dphi"
set lo = "$&lo"
set hi = "$&hi"
set t_win = "$&t_win"
* ---- pass 2: the search for a near tie at arbiter 19, dither 0
alter @vd0[pulse] = [ 0 0 $&t_late $&t_edge $&t_edge 1n $&t_late ]
alter @vd1[pulse] = [ 0 0 $&t_late $&t_edge $&t_edge 1n $&t_late ]
alter @vs4[pwl] = [ 0 0 $&t_late 0 ]
alter @vs[pulse] = [ 0 $&vdd_v $&t0 $&t_edge $&t_edge 4n $&t_late ]
option trtol=1
echo "j phi_s start_first gap_v delta_in_s" > search.txt
let t_full = t0 + t_ref - t_edge
set t_full = "$&t_full"
set j = 1
let n_run = n_search * search
set n_run = "$&n_run"
repeat $n_run
  let phi = ($lo + $hi)/2
  let t_p = t0 + phi
  set phi = "$&phi"
  alter @vp[pulse] = [ 0 $&vdd_v $&t_p $&t_edge $&t_edge 4n $&t_late ]
  if $j < n_search
    tran 0.5n $t_win 0 100p
  else
    tran 0.5n $t_full 0 100p
  end
    let gap = v(xdut.d19)[length(time) - 1] - v(xdut.xa19.x)[length(time) - 1]
    meas tran a19s when v(xdut.xa19.ab)=$&half rise=1 >> meas.log
    meas tran b19s when v(xdut.xa19.bb)=$&half rise=1 >> meas.log
    let din = a19s - b19s
  if gap > 0
    set hi = $phi
    echo "$j $phi 1 $&gap $&din" >> search.txt
  else
    set lo = $phi
    echo "$j $phi 0 $&gap $&din" >> search.txt
  end
  let jn = $j + 1
  set j = "$&jn"
end
if search > 0
  echo "t0_s $&t0" > searchrun.txt
  echo "t_end_s $t_full" >> searchrun.txt
  wrdata arbiters.txt v(xdut.f16) v(xdut.d16) v(xdut.xa16.y) v(xdut.f17) v(xdut.d17) v(xdut.xa17.x)
  + v(xdut.f18) v(xdut.d18) v(xdut.xa18.y) v(xdut.f19) v(xdut.d19) v(xdut.xa19.x)
  + v(xdut.f20) v(xdut.d20) v(xdut.xa20.y) v(xdut.f21) v(xdut.d21) v(xdut.xa21.x)
  + v(xdut.f22) v(xdut.d22) v(xdut.xa22.y) v(xdut.f23) v(xdut.d23) v(xdut.xa23.x)
end
* ---- pass 3: the ramp
if ramp > 0
option trtol=1
echo "k phi_s" > ramp.txt
let k = 0
while k < n_ramp
  let phi = (k - k_mid)*$dphi
  echo "$&k $&phi" >> ramp.txt
  let k = k + 1
end
let w_hi = t_ref/2 - t_edge
let t_p = t0 - k_mid*$dphi
let t_per = t_ref + $dphi
alter @vs[pulse] = [ 0 $&vdd_v $&t0 $&t_edge $&t_edge $&w_hi $&t_ref ]
alter @vp[pulse] = [ 0 $&vdd_v $&t_p $&t_edge $&t_edge $&w_hi $&t_per ]
let t_stop = t0 + n_ramp*t_ref + t_read
tran 0.5n $&t_stop 0 100p
let t_a = t0 + t_ref
let t_b = t0 + n_ramp*t_ref
meas tran i_tdc avg i(vsense) from=$&t_a to=$&t_b >> meas.log
echo "i_vdd_a $&i_tdc" > supply.txt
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
end
.endc
.end
