Hairline-Clock TDC noise bench: the timing noise that the START and STOP paths and hc_tdc add to STOP - START
* Question: at this corner, how much rms timing noise do the START path (hc_refin on vclk, hc_retime), the STOP
*   path (hc_buf's 4 GHz clock into the last hc_retime) and hc_tdc (pulse generators, both lines up to the
*   middle arbiter, its latch) add to phi = STOP - START in one conversion, from the devices' thermal and
*   flicker noise? benches/meas_tdc_noise.py runs the passes and works the figure out (tdc_noise_ps).
* Circuit (as levels/hc_pll.spice has it): hc_bias gives vref to hc_ldo_clk, whose rail vclk carries hc_refin,
*   the retime flops and the divider-clock hc_buf (the two output hc_buf as a resistor); hc_tdc and the
*   dividers on vdd. START: the reference through the pad (benches/ref_pad.spice) into hc_refin and the START
*   flop. STOP: the tank node's sine (a_side: the oscillator's measured swing, as benches/meas_kick.py drives
*   hc_buf) into hc_buf, whose c4 clocks the first hc_div2 and the last retime stage. hc_tdc's therm outputs into 5 fF (the
*   logic's input and wire), dither 0. t_ref puts STOP at the pins about 50 ps after START at tt: arbiter 20
*   decides START first, its latch driven by its input alone (a clear decision), where the charge a noise
*   current puts on it over its input's drive is its input-referred noise (near a tie the latch's slope at its
*   crossing falls towards zero, its input-referred noise does not).
* pass = 1, the edges: one transient; every node from t_from (c4's edge before STOP) to t_end (arbiter 20 has
*   decided at every corner) is written to edges.raw. The module finds each path node's crossing of half
*   its rail, its slope there, and every node's voltage at that instant: the node's bias point.
* pass = 2, the bias points: the module adds an ideal source on every node (but the sources' own and the few
*   inside a measured node's driver's stacks), pwl(v(sel)) of its bias-point voltages (sel = j: measured node
*   j's crossing); node j's through a 0 V sense source Vs_j read by H_j (i_j, 1 V per A). With sel = j the
*   circuit sits where it was when node j crossed, and .noise (input: 1 V on Vs_j) gives the noise current
*   into node j from the devices on it, thermal and flicker at their bias (onoise), and its admittance with
*   the neighbours held (onoise / inoise), 10 kHz to 1 THz, 2 points a decade: noise_j.
* pass = 3, the check (once, at tt: python3 -m benches.meas_tdc_noise --check): the module adds on every path
*   node a Gaussian current, white at the node's measured density (trrandom, a new value every t_noise,
*   seeded) and switched on over the node's own edge (the edge's start to as long again past its crossing),
*   times v(scale); the deck runs it with the sources off (check_0, the reference) and then with n_seeds
*   seeds (check_1 ..), writing the path nodes: each node's crossing moves from the reference's by the noise
*   it and the nodes before it took in.
* Steps: trap. Pass 1: KLU, tmax 5 ps (the module checks each edge's slope against its run's): its slopes are a
*   1.25 ps run's (200 a 4 GHz cycle) within 0.5 % and tdc_noise_ps within 0.2 % (tt, 2026-12-21); its
*   crossings are bias points, not read as jitter. Pass 2: Sparse (KLU breaks .noise). Pass 3: KLU, tmax =
*   t_noise (the module's 2 ps: the sources' own steps).
.include ../cells/hc_tdc.spice
.include ../cells/hc_bias.spice
.include ../cells/hc_ldo_clk.spice
.include ../cells/hc_refin.spice
.include ../cells/hc_retime.spice
.include ../cells/hc_buf.spice
.include ../cells/hc_div2.spice
.include ref_pad.spice
.param pass=1 n_meas=1 n_seeds=1 seed0=1 i_clk=5m vclk_nom=1.5 f_osc=4e9 v_reg=0.8 a_side=0.84
.param t_ref=0 t_edge_ref=1.25n t_r2=0.75n t_from=0.7n t_end=4.5n t_max=5p t_noise=1p
.csparam pass={pass}
.csparam n_meas={n_meas}
.csparam n_seeds={n_seeds}
.csparam seed0={seed0}
.csparam t_end={t_end}
.csparam t_max={t_max}
.csparam t_noise={t_noise}
.csparam t_from={t_from}
.csparam half_vdd={vdd/2}

Vdd vdd 0 {vdd}
* The clock rail, as in the loop: its other loads are the two output hc_buf (2.5 mA each).
Xbias vdd 0 vdd vref ib_ldo hc_bias
Rib ib_ldo 0 60k  $ hc_ldo's bias input in the loop: ~12 uA into ~0.7 V
Xldoc vdd 0 vref vdd vclk hc_ldo_clk
Rclk vclk 0 {vclk_nom/i_clk}  $ the two output hc_buf
.nodeset v(xbias.pg)={vdd-0.8} v(vclk)=1.5  $ the bandgap and the clock rail in their running state

* START: the reference, one rising edge at t_ref (1 ns 10-90 %: the slowest edge hc_refin accepts, the most noise
* it turns into time), through the pad into hc_refin on vclk and the START flop.
Vref rsrc 0 PULSE(0 {vdd} {t_ref} {t_edge_ref} {t_edge_ref} 4n 8n)
Xpad rsrc pad 0 ref_pad
Xrs pad rins vclk 0 hc_refin
Xst vclk rins rins start vclk 0 hc_retime  $ d held high, cleared while the reference is low

* STOP: the tank node into hc_buf (c4), which clocks the first hc_div2 and the last retime stage. That stage's
* data, stage 2's output r2, is an ideal edge on vclk here: it only picks the c4 edge that STOP leaves on.
Vtank tank 0 sin({v_reg} {a_side} {f_osc})
Xbuf tank c4 vclk 0 hc_buf
Cw4 c4 0 5f  $ wire to the first divider and the last retime stage (estimate, as in benches/retime_supply.sp)
Xd1 c4 q2 qb2 vdd 0 hc_div2  $ c4's load: the 4 GHz divider
Xd2 q2 q1 qb1 vdd 0 hc_div2  $ the first divider's load
Cr2 qb2 0 9f  $ the 2 GHz retime stage's clock input on qb2 (hc_retime's header: about 9 fF)
Vr2 r2 0 PULSE(0 {vclk_nom} {t_r2} 30p 30p 4n 8n)
Xr3 r2 c4 vclk stop vclk 0 hc_retime  $ STOP stage 3: the 4 GHz clock

Xdut start stop 0 0
+ therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 therm_6 therm_7 therm_8 therm_9
+ therm_10 therm_11 therm_12 therm_13 therm_14 therm_15 therm_16 therm_17 therm_18 therm_19
+ therm_20 therm_21 therm_22 therm_23 therm_24 therm_25 therm_26 therm_27 therm_28 therm_29
+ therm_30 therm_31 therm_32 therm_33 therm_34 therm_35 therm_36 therm_37 therm_38 therm_39
+ vdd 0 hc_tdc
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
* .noise's input source (any source will do; its ac value only scales the input-referred plot)
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k noisy=0

.option method=trap
.control
if pass = 1
  * ---- the edges: every node from t_from on
  tran $&t_max $&t_end $&t_from $&t_max
  write edges.raw
end
if pass = 2
  * ---- node j's bias point (sel = j): its noise current, and its admittance (1 V on Vs_j as the input)
  let j = 0
  while j < n_meas
    alter vsel dc = $&j
    set vs = vs_$&j
    alter $vs acmag = 1
    set out = i_$&j
    noise v($out) $vs dec 2 10k 1t
    setplot previous
    set file = noise_$&j
    wrdata $file onoise_spectrum inoise_spectrum
    setplot const
    alter $vs acmag = 0
    let j = j + 1
  end
end
if pass = 3
  * ---- the check: transient 0 with the sources off (the reference), then n_seeds noisy ones
  let k = 0
  while k <= n_seeds
    * a fresh operating point each run (a second tran in one session starts from garbage otherwise)
    reset
    let seed = seed0 + k
    setseed $&seed
    if k = 0
      alter vscale dc = 0
    else
      alter vscale dc = 1
    end
    tran $&t_noise $&t_end $&t_from $&t_noise
    set file = check_$&k
    write $file
    destroy all
    let k = k + 1
  end
end
.endc
.end
