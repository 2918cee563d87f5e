Hairline-Clock TDC noise bench, START's input: how much a charge on hc_refin's Schmitt node moves START
* Question: at this corner, by how many seconds a coulomb does a small charge put on hc_refin's Schmitt node s
*   at time t (relative to its own crossing) move START at the TDC's pin? That is the node's impulse
*   sensitivity Gamma(t); benches/meas_tdc_noise.py weighs it with the node's noise current from
*   benches/tdc_noise.sp's pass 2. The Schmitt node, driven by a slow reference edge, starts to move long
*   before it switches, so the window the other nodes take, from leaving a rail to the crossing, does not
*   hold for it (its level rides above vclk while the input climbs).
* Circuit: as benches/tdc_noise.sp's START path: hc_bias and hc_ldo_clk make vclk (other loads as a
*   resistor); the reference (1 ns edges, the slowest hc_refin accepts) through the pad into hc_refin on
*   vclk and the START hc_retime; its pin into 10 fF (hc_tdc's START input, as benches/retime_supply.sp
*   loads it).
* Runs: one with no charge (the reference: s's crossing of half of vclk, tc, and START's, ts0), then one a
*   time t = tc + offset for offsets from off_lo to off_hi in off_step, each with a charge q put on s over
*   t_q from t: START moves by Gamma(t) q. Written: refin_isf.txt, `offset_s gamma_s_per_c` a line (the
*   difference taken here at full precision).
* Steps: trap with KLU, tmax 1 ps (the kick is 2 ps long).
.include ../cells/hc_bias.spice
.include ../cells/hc_ldo_clk.spice
.include ../cells/hc_refin.spice
.include ../cells/hc_retime.spice
.include ref_pad.spice
.param i_clk=7.5m vclk_nom=1.5 t_ref=0.05n t_edge_ref=1.25n t_end=1.8n
.param q=5e-18 t_q=2p tk=10n off_lo=-600p off_hi=150p off_step=25p
.csparam q={q}
.csparam t_end={t_end}
.csparam off_lo={off_lo}
.csparam off_hi={off_hi}
.csparam off_step={off_step}
.csparam half_clk={vclk_nom/2}

Vdd vdd 0 {vdd}
Xbias vdd 0 vdd vref ib_ldo hc_bias
Rib ib_ldo 0 60k  $ hc_ldo's bias input in the loop: ~12 uA into ~0.7 V
Xldoc vdd 0 vref vdd vclk hc_ldo_clk
Rclk vclk 0 {vclk_nom/i_clk}  $ the three hc_buf, 2.5 mA each
.nodeset v(xbias.pg)={vdd-0.8} v(vclk)=1.5  $ the bandgap and the clock rail in their running state
Vref rsrc 0 PULSE(0 {vdd} {t_ref} {t_edge_ref} {t_edge_ref} 4n 8n)
Xpad rsrc pad 0 ref_pad
Xrs pad rins vclk 0 hc_refin
Xst vclk rins rins start vclk 0 hc_retime
Cst start 0 10f  $ hc_tdc's START input
* the charge: q over t_q from tk (tk past the run when none is wanted)
Ik 0 xrs.s PULSE(0 {q/t_q} {tk} 0.1p 0.1p {t_q - 0.1p} 100n)

.option method=trap klu
.control
set appendwrite
tran 1p $&t_end 0 1p
meas tran tc when v(xrs.s)=$&half_clk fall=1
meas tran ts0 when v(start)=$&half_clk rise=1
setplot const
let tc = tran1.tc
let ts0 = tran1.ts0
let off = off_lo
while off <= off_hi + off_step/10
  let tk = tc + off
  alterparam tk = $&tk
  reset
  tran 1p $&t_end 0 1p
  meas tran ts when v(start)=$&half_clk rise=1
  let gamma = (ts - const.ts0) / const.q
  let o = const.off
  echo "$&o $&gamma" >> refin_isf.txt
  setplot const
  let off = off + off_step
end
.endc
.end
