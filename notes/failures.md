# Design failures

Each entry: the date, the block, what failed (with its figure), why, and what changed. Kept short; git holds the rest.


## 2026-12-20 — hc_loop_filter: no pull-in from an end stop with the integrator held (second review of the plan, case 2)
The case held. RTL (hc_digital) in the rtl bench's discrete-time loop, smallest span 280 ps (N_TDC 64, D 4.375 ps),
K 300 kHz, the plan's alpha*g 0.055 and rho*g 3.9e-4, STOP 3 ns late, oscillator 4 MHz slow: with only alpha acting at
the end stop the phase went 3000 -> 3116 ps in the 375 cycles of the safe-gain lock budget (3454 ps after 1500) and never
entered the TDC's range; the mirror case (-3 ns, 4 MHz fast) likewise (-3065 ps). At the tt span (512 ps) it entered
only at cycle 460 and held |phi| < 40 ps from cycle 631 (5.0 us, budget 3.0 us). Why: at the end stop alpha*e is
bounded by 0.055 x half the span (7.7 ps a cycle at 280 ps) and the 4 MHz residual drifts 8 ps a cycle. Changed: at an
end stop hc_loop_filter adds pull_q7_0_i fine LSB towards lock (default 40, about 12 MHz) and drops it back in range;
the integrator keeps its value. Now in range at cycle 124 (95 at 512 ps), |phi| < 40 ps from cycle 323 (279).
Kept as tb_digital.endstop_pull_in_slow/_fast, which fail without the pull.

## 2026-12-20 — logic: power 2.14 mW against the plan's 1.0 mA (1.8 mW) at tt
benches/logic_power.py (sky130_fd_sc_hd tt Liberty, 125 MHz, activity of a locked loop simulated on the netlist):
2.14 mW, of which 1.38 mW in the 252 flops' clock pins (127 of them the fine bank's thermometer register, kept so that
no decoder glitch reaches the bank) and 0.76 mW combinational (zero-delay activity, no glitches: a lower bound).
0.34 mW over the line item, 1 % of the 36 mW plan; left as is for release 1. OpenSTA's own activity propagation was
tried first and gave 131 mW: through the ones count's and multipliers' XOR trees it reaches 40-100 transitions a
clock, so the activity now comes from simulation.

## 2026-12-20 — hc_coil: differential inductance 0.67 nH, not 2.0 nH (first free-running run near 10 GHz)
The two coupled halves were both written from the ports to the centre tap, so with k = 0.5 the
differential current made their mutual terms subtract (2 L_half (1 - k)). The tn half now runs from
the centre tap to tn; benches/osc_tank.sp reads 2.03 nH, Q 10.4 at q_coil 11.

## 2026-12-20 — hc_osc_core: band code tuned the wrong way (band 63 lowest, 4.32 GHz; band 0 6.13 GHz)
A 1 on band_k closed its units (more C). The loop's sign rests on higher code = higher frequency, so a 1
now opens the units: the first driver's output is the switch gate, the second's the unit bias.

## 2026-12-20 — hc_osc_core: all-open top at 6.1 GHz, range centred far above 4 GHz (range budget 3.55-4.50)
The tank had 0.34 pF with every unit open against 0.62 pF needed at 4.5 GHz with 2.0 nH. A 182 fF
differential MIM (fixed) and wider switches (more open-state C) now put the range at 3.53-4.53 GHz at tt.

## 2026-12-20 — hc_osc_core: open coarse units with Q 3.7 (30 kohm bias resistors)
The bias resistors load x and y, which swing with the tank when the switch is open: 21 uS a unit, 63
units ~0.7 mS against the coil's 2 mS. Now 300 kohm (xhigh poly, 40 um): Q ~ 70 open. The price is an
~8 ns settling of an opened unit's bias, so benches never step the band code inside a run.

## 2026-12-20 — hc_osc_core: fine step 377 kHz at 4 GHz (budget 250-350) with W = 0.6 um cells
The cell was sized from a driven bench with a pure sine at 0.85 V a side; the real tank waveform
(harmonics, common-mode ripple) gives ~20 % more large-signal step. Sized from free-running anchors
instead: W = 0.53 um gives 338 kHz at tt.

## 2026-12-20 — hc_osc_core: ss_n40C_1v71 start-up gain 2.34 (budget >= 2.5), band overlap 45.8 % (target >= 50 %)
At band 0 the coil (Q falls with frequency: series loss) and 63 closed units (R_on at Vgs = 0.8 V, lvt
Vth 0.66 V cold) load the tank to 4.6 mS. MIM units are +19 % at cap-high while the MOS fine cells are
not, so fine range / coarse step fell to 1.84. Now the pair is 76 um (gm +9 %), switches 32 um (closed
loss -32 %), unit MIM 3.1 um, fine cells 0.53 um: 2.57 and 50.8 % at ss_n40C_1v71.

## 2026-12-20 — hc_buf: duty 42.6 % at tt, 43.7 % at ss_n40C_1v71 (budget 50 +- 3 %)
A small first stage (0.5/1 um) gave a slow, low-swing edge, so every later stage's p/n skew added
duty error and the spread over corners was 9 points. An AC-coupled, self-biased second stage was tried
and was worse (32 % at ss_n40C_1v71): the error is in the edges, not in a trip-point offset. Now a
2/4 um first stage and p/n ~1.5 after it: 47.9-51.7 % over the four corners (sine-driven bench).

## 2026-12-20 — hc_osc_core: ss_125C_1v71 start-up gain 2.35 with a 76 um pair (budget >= 2.5)
Hot, the lvt pair's gm at Vgs = 0.8 V is ~10 % below the cold slow corner's. The pair is now 84 um
(tt core current 6.9 mA at band 42, within the ~7 mA budget): 2.54 at ss_125C_1v71, 2.81 at ss_n40C_1v71.

## 2026-12-20 — oscillator bench: smooth tuning law off by up to 270 ppm at bands 21 and 42
A fit 1/f^2 linear in the band code missed bands 21 (bits 0, 2, 4) and 42 (bits 1, 3, 5) by +200 and
-270 ppm in opposite senses: the bits' units are not quite identical in the circuit (each bit's switch
gates hang on one small driver). A smooth law cannot show a carry's error, so the major carry 31 -> 32
is now measured free-running and not fitted (band_overlap_carry_pct), and the law's error there is
printed (tune_check_ppm, 43-203 ppm over the corners). Not yet fixed in the circuit (a per-unit gate
resistor or per-unit driver share would make every unit alike).

## 2026-12-20 — hc_osc_core: pushing 130-210 MHz/V at vreg (the plan's supply-jitter line assumes 85 MHz/V)
The tail-less pair's swing follows vreg (each side swings to near 0 V), and the fine cells' control
sits at vreg, so the tank's large-signal capacitance moves with vreg. Not met; recorded for the loop's supply budget:
with 180 MHz/V the oscillator path needs ~47 dB of regulator rejection at 1 MHz, not 40 dB.

## 2026-12-20 — hc_bias: start-up rang and relaxed at ss_n40C_1v71 (vref never settled; na swinging 0-0.85 V at ~10 MHz)
A strong kick overshot, the amplifier drove pg to vdd and the core fell back to zero current, over and over.
The 1x emitter node na had less capacitance than the 8x node and decayed first, so during the collapse the
amplifier saw a positive-feedback error. Changed: R2B 6.5 % below R2A (the diode-off states are no longer
balanced, the loop climbs out of them), 50 fF on na, a weak kick (W/L = 0.42/4). It then settled at every corner.

## 2026-12-20 — hc_bias: DC operating point found the all-off state (vref 0.06 V at ss_125C_1v71, -508 V at ss_n40C_1v71)
The start-up sensed "running" at ~0.3 uA a branch, where the amplifier's inputs (0.1 V) were below its range;
the solver also found a non-physical point through the xhigh poly resistors' voltage law. Changed: the sense is a
1/4 copy of the tail against a 2 Mohm pull-up (kick until ~3.4 uA a branch, running 5.4-7 uA). The regulator
benches set .nodeset on the bandgap's PMOS gates and benches/meas_regulator.py fails if the AC bench's DC point
differs from the start-up transient's settled state.

## 2026-12-20 — hc_ldo: rejection 24 dB, flat from 100 kHz to 10 MHz (budget 40 dB at 1 MHz)
The pass follower's gate-drain overlap (~1.1 pF at W = 4000 um) coupled vdd onto the filtered gate, whose
C_F was 13 pF: vgf carried -22 dB of the ripple and the follower passed it on. A 100 pF C_F gave 36 dB,
still held by the follower's own gds/gm (-40 dB). Changed: a native (nfet_03v3_nvt) cascode on the pass
drain with its gate on its own R_C C_C filter from vg, the same cascode on the replica; pass W = 2520,
L = 0.5; C_F 50 pF with R_F 235 kohm. Now 46-49 dB over the band at every corner (the core's measured load).

## 2026-12-20 — hc_ldo: 144 uA missing from vreg in the DC point (own current read 0.19 mA, 0.33 mA real)
The kit's sky130_fd_pr__model__parasitic__diode_pw2dn (used as the pass p-well's junction to its deep
n-well) has a series resistance of 900e-12 ohm scaled by its area: the solver's KCL error through it was
144 uA. Replaced by a 0.9 pF capacitor marked as an estimate (extraction will give the junction).

## 2026-12-20 — hc_ldo: vreg still 10 mV low when fast fell at ss_n40C_1v71 (settling then ~30 us through R_F C_F)
The amplifier's tail (100 uA) was in triode at the cold input common mode and slewed 75 pF at ~0.9 V/us, and
vref itself took 2.5 us (3.2 pF on R3). Changed: tail 10 ib, vref's filter 2 pF (600 kHz). vreg is now within
1 % 1.2-1.9 us after en at every corner, and less than 1 mV off when fast falls 2.5 us after en.

## 2026-12-20 — hc_ldo_clk: rejection 19 dB at 1 MHz (budget 25 dB), then loop oscillating at 0.5 mA
A single-stage amplifier with a ground-referenced output drove the PMOS pass gate, so the ripple moved
V_SG (gm_p/G_out = +20 dB open loop). Changed to a two-stage amplifier driving the diode of a PMOS mirror
whose output is the pass device: the gate is tied to vdd through the diode. The PMOS input pair's n-well on
vdd then injected ripple into vref through the body effect (vref -40 dB at 1 MHz): wells now on the pair's
sources. The mirror's diode pole falls with the load current; an R_S C_S branch (200 ohm, 190 pF) keeps
27-44 deg of phase margin at 0.5 mA. Now 26.7-28.8 dB at 1 MHz at the four corners (8 mA).

## 2026-12-20 — regulator bench: a full 1 MHz period with the core running costs ~100 min a corner (budget 5 min)
hc_dco at 5 ps steps runs at ~6 s a simulated ns (the 254 fine-bank MOS capacitors and 64 coarse units).
Changed: benches/reg_supply_tran.sp runs two copies with opposite 1 MHz sines for the first 10 ns after the
zero crossing and takes the slope ratio of their difference (drift and tank ripple cancel). At tt it reads
49.45 dB against 49.38 dB from the AC bench with the measured admittance.

## 2026-12-20 — hc_ldo_clk: a 7 mA load step on vclk moves it by 0.2-0.45 V for ~0.1-1 us (no budget line; open)
The rail's direct decoupling is 9 pF (more lowers the phase margin at light load) and the loop crosses at
15-25 MHz; the R_S C_S branch recovers slowly. The oscillator's start is such a step (its buffers switch on),
and at 4 GHz the buffers' current is fed from 9 pF. Left for release 2: a lead-lag first stage with the
rail's decoupling as the dominant pole.

## 2026-12-20 — hc_osc_core: the oscillator too slow to simulate in the loop (~9 s a ns at tt)
The loop bench must run hc_dco for ~400 ns inside its 60-minute budget. 126 of the ~1,100 elements
were the coarse units' bias resistors, and the kit's xhigh_po resistor is a voltage-dependent
expression: they cost about 60 % of the run time. Each bit's 2^k units now share their x and y nodes
and one bias resistor pair (units identical, devices carry m = 2^k), which also removes the resistors'
substrate capacitance from the open units: +0.22 % in frequency at band 36 (4.000 -> 4.009 GHz),
5 s a ns. Found on the way: ngspice applies an m given on an instance of a subcircuit only to the
elements inside that carry an m of their own (an m = 32 on a unit instance was silently taken as 1,
and the kit's resistor has no inner m at all), so counts are written on the devices themselves.

## 2026-12-20 — hc_tdc: step 10.3 ps on one side of the tie and 8.5 ps on the other (middle code 18, not 20, at phi = 0)
Each arbiter's input device loaded its line node with a gate charge that depended on whether the arbiter
had already decided, so the later edge of every stage saw ~1 ps less load: D read 10.3 ps where START
won and 8.5 ps where STOP won. Each arbiter now takes its two inputs through a unit inverter (tap), and
the mid copies carry the same tap and load: D is 9.5 +- 0.3 ps along the line, code 20 at phi = 0.

## 2026-12-20 — hc_tdc: arbiters never precharged (rst reached 0.6 V; every code 18)
The precharge pulse was three unit inverters wide (~90 ps) and its NAND too weak for 40 precharge gates.
Now seven unit inverters (0.18-0.36 ns over the corners) and 6x drivers for rst and rstb.

## 2026-12-20 — hc_tdc: n elements alone gave D = 12 ps on falling outputs and 4 ps on rising ones (alternating DNL +-0.5 LSB)
An n MOS capacitor inverts only above Vt, so it slows a falling output far more than a rising one. Cells
whose output falls with the edge now carry 8 n elements and the others 8 p elements; the two halves of D
agree within 5 % at tt (+-11 % at ss_n40C_1v71).

## 2026-12-20 — tdc bench: the first ramp took 5.1 min at tt (19 conversions at a fixed 10 ps step; budget 5 min)
~1,550 kit devices and ~9,000 equations cost ~25 ms a time point. Now: KLU (the runs had used Sparse),
steps set by the truncation error (trtol 1, tmax 100 ps), pass-2 sources with no breakpoints from the
unused pilot sources (they had cut the step every 0.5 ns), and 15 ramp points scaled to the corner by a
pilot's estimate of D: 2.8-3.3 min a corner. Cost of it: the ramp steps ~3 codes a point, so code
transitions are not located and dnl_max_lsb is not printed (stretch row tdc_dnl has no figure).

## 2026-12-20 — tdc bench: dither delays read 0.08 / 0.47 / 0.67 LSB (pilot edges 1 ns apart)
The pulse generator's delay line had not recovered between edges 1 ns apart (the first edge ran 50 ps
early), and at ff the dither switched as the edge reached the dither cells. The delays are now taken
between the line nodes before and after the dither cells (sm13 -> s0), edges 1.2 ns apart, dither set
0.35 ns after each edge, trtol 0.1 in the pilot: 0.25 / 0.50 / 0.75 LSB within 0.02 at tt.

## 2026-12-20 — phase-noise bench (ISF): kicks 1.7 cycles apart misread the phase step by up to ~15 % (isf_rms)
The first ISF run (benches/pn_isf.sp, tt) spaced kicks 1.7 cycles apart and read each step at the last crossing
>= 1.15 cycles after it: at x ~ 0.3 the shift was still moving 20-40 fs a half cycle, a tail of ~15 % of the
largest step. Why: the swing's disturbance takes ~2 cycles to leave the phase (one kick watched for 24 cycles:
112 -> 31 fs, within 1 % of the largest step by 1.7 cycles, 0.3 % by 2.2). Changed: kicks 2.1 cycles apart, the
step read 1.5-2.1 cycles after, the last change of the shift printed as isf_settle_pct (3.1 % at tt, a bound).
On the way, a tool fact: an ngspice PULSE with PW = 0 is 'PW not given' and stays high to TSTOP (a kick that
was a 4 mA DC current); the kick is now a trapezoid with PW = t_pulse - t_edge.

## 2026-12-20 — phase-noise bench: coil noise 6.6 dB above Leeson with one carrier weighting (pn_tank_1mhz_dbc)
Weighting every device's Norton current at f0 by the ISF phase by phase gave the coil -123.5 dBc/Hz at 1 MHz,
Leeson with the coil's Q and F = 1 -130.1 (tt). Why: with tp, tn and the centre tap pinned, the coil's
common-mode current at f0 is ~3x its differential current (L_half(1-k) against L_diff/2), and the ISF's
common-mode (even) part folds noise from 2 f0 and DC, not from f0. Changed: filtered sources (coil, banks,
buffers) are folded harmonic by harmonic (differential at f0 and 3 f0, common mode at 2 f0 and 4 f0); the pair,
unfiltered and cyclostationary, is still weighted phase by phase. Coil now -126.8, 3.4 dB over Leeson F = 1:
~0.5 dB from the ISF's larger fundamental (the other node clamped by its triode device), ~2.5 dB common mode.

## 2026-12-20 — phase-noise bench: its time share (<= 4 min a corner) not met (~9 min)
At tt: the ISF transient (3 copies x 24 cycles x 200 steps) 4.0 min, .noise at 16 bias points 1.5 min, pushing
0.5 min, and meas_oscillator.lock_codes (five anchor transients) 3.1 min. Why: hc_dco costs ~25-35 ms a
copy-step (875 BSIM4 devices, 508 of them the static fine-bank drivers; KLU saves 20 %, bypass nothing), and the
phase needs ~2 cycles after each kick. Kept: fewer kicks or steps would break the plan's 20 kicks and 200 steps
a cycle. The anchors are the ones meas_oscillator has just run in the same blocks process; sharing them there
(its file) would take 3 min off.

## 2026-12-20 — hc_retime: TSPC first cut could not hold the 4 GHz stage for both data edges (margin -54 ps at tt)
The TSPC flop took a rising data edge up to 22 ps after the clock (its first stage is unclocked for a falling n1)
and needed a falling one 62 ps before it, so the two polarities sampled 84 ps apart, and its falling output was
~80 ps slower: with the 4 GHz stage's data 8 ps before the edge, falling data missed (ideal 4 GHz source, tt).
Changed to a static transmission-gate master-slave flop with a two-inverter local clock: the two polarities now
sample within ~15 ps of each other and q rises and falls within ~10 ps.

## 2026-12-20 — hc_retime: 4 GHz stage margin 27 ps at ss -40 C once clocked by hc_buf on vclk = 1.50 V
With standard NMOS the flop was ~30 ps slower at ss -40 C than at ff, more than the 250 ps window could absorb.
The flop's NMOS are now nfet_01v8_lvt (PMOS stay standard: pfet_01v8_lvt needs L >= 0.35): 67 ps.

## 2026-12-20 — hc_retime: no retiming at all at 4 GHz, ss -40 C, vclk 1.49 V (benches/retime_supply.sp, STOP never rose)
The 2/1 local clock inverters left ck ~100 ps behind clk, and through the 1 um master gate m did not reach the
master inverter's trip point in the ~125 ps open phase; the keeper then restored the old value every cycle.
Clock inverters now 4/2 and 3/1.5, master gate 1.5/2.5, master inverter 2/1, slave gate 1.5/3: the flop
retimes at 4 GHz down to 1.45 V at ss -40 C (not at 1.40 V).

## 2026-12-20 — hc_div2: fmax below 5 GHz at ss (amplitude 0.11 at 5 GHz, ss 125 C) after weakening the input inverter
The input inverter (1.2/0.6) was first used to delay the divided edges and centre the 4 GHz retime stage; it
then could not drive the TSPC clock gates. The input inverter is strong again (now 4.5/2.25) and the centring
delay is the qb output inverter (1.5/0.75).

## 2026-12-20 — STOP chain: 2 GHz stage margin 32 ps at ss -40 C after the flop and divider changes
The stage's data (launched by the 1 GHz clock, itself one hc_div2 after the 2 GHz) arrived 0.95 of the way
through its 500 ps window at ss -40 C and 0.53 at ff; retiming stage 1 on qb1 instead put stage 1 at 9 ps.
The q output inverter of hc_div2 is now 3/1.5 (it drives the next stage's clock), stage 1 stays on q1:
stage 2 at 86 ps, every stage >= 53 ps at every corner and temperature.

## 2026-12-20 — hc_retime: (STOP - START) moves 179-344 fs per mV of vclk (budget 25 fs/mV)
Two copies on vclk -+ 10 mV (benches/retime_supply.sp): STOP's path (hc_buf, then the 4 GHz flop clocked by it)
moves -338 to -733 fs/mV, START's (hc_refin, then the same flop clocked by it) -144 to -389 fs/mV; the
difference is mostly hc_buf's own delay (~-155 fs/mV at tt) and the flop's response to hc_buf's edge. Read
per mV of the 1.8 V supply behind the clock regulator's 25 dB (the plan's bound), it is 10-19 fs/mV, inside 25.
Not changed: the fix would be on the STOP side (hc_buf) or a replica of hc_buf's inverters before the START flop.

## 2026-12-20 — hc_ldo_clk: rejection 25.4 dB at 1 MHz at ss_125C_1v71 once vref's filter went to 2 pF (budget 25 dB; correction)
The earlier entry's 26.7-28.8 dB were with 3.2 pF on vref; with 2 pF (for the start-up) the bias's residual
ripple, x 15/8 on vclk, takes ~2.3 dB (27.8 dB with an ideal vref). A local RC on hc_ldo_clk's vref input
(100 kohm, 4 pF) gave 28.4 dB but loaded vref and slowed its start to 6 us (vreg 0.3 V off when fast fell);
300 kohm, 1.25 pF still 3.4 us. Removed. Final (benches.blocks --only regulator): 25.4 / 26.6 / 27.5 / 27.5 dB at
ss_125C_1v71 / ss_n40C_1v71 / ff_n40C_1v89 / tt_027C_1v80: met, with 0.4 dB left at the hot slow corner.

## 2026-12-20 — tdc bench: 4.6 min at ff_n40C_1v89 under `signoff sim` (15 ramp points; budget 5 min)
The fast corner's edges need the most time points, and the pilot at trtol 0.1 cost ~50 s. Now 13 ramp
points (3.6 codes apart, +-21.7 codes) and the pilot at trtol 0.2 (dither delays within 0.2 ps of trtol
0.05): 2.1-2.9 min a corner with -j 1. The ramp at trtol 1 reads the step 2.5 % low against trtol 0.25
at tt (9.24 against 9.47 ps).

## 2026-12-20 — hc_tdc: ramp error 1.31 and 1.39 LSB in two mismatch samples at tt (0.71 nominal; row limit 1.5, judged nominal)
`signoff sim ... tdc --corner tt_027C_1v80 --samples 2`: the step read 9.28 and 10.0 ps, and single codes
sat ~1 LSB off the line. The elements (0.64 or 0.55 x 0.15 um), taps and arbiter inputs are minimum
length, so each stage's D and each arbiter's offset move by a sizable share of a step and the error
adds up along the line. Not changed yet (open): longer elements and taps, larger arbiter inputs; the
13-point ramp cannot say how much of it is DNL.

## 2026-12-20 — phase-noise bench (ISF): an .ic start put hc_dco on an orbit 1.3 % low for tens of ns (f_isf_ghz)
At ss_n40C, lock codes 48/71, the ISF run started with .ic +-0.8 V on tp/tn read 3.964 GHz, the oscillator
bench's tuning law 4.00. Why: the DC point under .ic charges the coarse bank's MIM capacitors to the forced tank
voltages, and the floating x/y nodes keep that charge for tens of ns (one transient, two copies: +-0.8 V start
3.958 -> 3.965 GHz over 8 ns, +-0.4 V start 4.006 and creeping up, a start from the plain DC point with a 1 pC
differential pulse 4.012 GHz, flat to 30 ppm from 1 ns). Changed: every copy now starts from the DC point with
that pulse. The oscillator bench's +-0.4 V .ic reads ~0.15 % low at this corner for the same reason.

## 2026-12-20 — hc_ldo_clk: a 0 -> 6 mA step from no load moved vclk by 120-340 mV in the first redesign (budget 50 mV)
With 300 pF on the rail as the dominant pole, a two-stage integrating amplifier and a mirror-driven pass device,
the pass device and its driver both start from sub-threshold: the driver's gate had to travel ~0.5 V at the
first stage's ~40 mV/ns while the rail fell at 20 mV/ns. Changed: a keeper (I_R minus a copy of the driver's
current, x 100 onto vclk) holds ~1 mA in the pass device with no load and turns off above ~2 mA; 15 pF from
vclk to the driver's source (a derivative path, ~1 ns); the mirror's diode cascoded to the pass device's V_SD
(own current 0.23-0.29 mA at 8 mA, rejection 28-33 dB); the integrator's zero at 30 MHz. The step is now
24.8-42.5 mV (benches.blocks --only regulator, four corners).

## 2026-12-20 — hc_ldo_clk: settling 13.9-14.0 ns at the slow corners (budget 10 ns), release 52.9 mV at ss_125C_1v71 (budget 50 mV)
vclk_settle_ns 9.7 / 13.9 / 14.0 / 3.6 ns and vclk_release_mv 43.0 / 52.9 / 43.6 / 31.9 mV at tt / ss_125C /
ss_n40C / ff_n40C. The last ~8 mV are the integrator catching up (zero 30 MHz, loop gain only ~9 dB there at
the slow corners); the release overshoot is the pass gate's pull-up by its own diode (~180 uA on 0.65 pF).
Tried: zero at 41-46 MHz (settles in 6-12 ns but the phase margin falls to 28-33 deg at ff), a triode NMOS in
R_Z to raise the slow corners' gain (ss -40 C unstable), W = 800-1000 pass device, 0.5-1 pF from pgc to vclk
(both worse). Open: the fast corner's phase margin (36 deg at 2 mA) and the slow corners' settling pull the
same knobs; a PTAT tail bias would narrow the spread.

## 2026-12-20 — co-simulation: a logic port wider than 32 bits hung ngspice (behavioural loop, first run)
Why: Icarus's d_cosim shim passes at most 32 bits a port; the 127-bit fine bus as one port hung the run (ngspice
45, Icarus 13). Fix: hc_cosim_top cuts the wide buses into ports of 32 bits or fewer in bus order
(fineb_3_o..fineb_0_o, therm), which d_cosim joins in declaration order.

## 2026-12-20 — loop bench: the run started 622 ps from the lock point (start placement, limit 100 +- 10 ps)
Why: the probe ran one fine code and the run another (the integrator preset's); a different code before release
moved the oscillator's start-up and STOP by about two 4 GHz periods, so the reference placed from the probe
missed. Fix: the held fine code is the probe's, and only the integrator preset carries the frequency correction,
so before release the run is the probe again.

## 2026-12-20 — loop bench: after pulling in, the phase drifted to -67 ps (integrator preset off by ~0.5 fine LSB)
Why: the preset came from hc_dco's free-running law on ideal rails, not from the frequency the loop's own
regulators and loads give. Fix: the probe measures the tank's frequency over the held cycles (f_held) and the
preset is integ = fine + (f0 - f_held)/K.

## 2026-12-20 — loop bench: timed out in CI at tt (60 min; ~73 min needed: probe ~8, run ~62)
Why: hc_tdc is most of the deck's cost. On a 20.5 ns cut of the loop deck at tt (rusage all, device bypass on):
with hc_tdc 4,830 time points (1,011 rejected), 17,653 iterations, 157 s; with hc_tdc replaced by resistors 3,516
time points (103 rejected), 10,027 iterations, 40 s. Bypass itself (239 s without it) is not used: it moved the
oscillator, STOP at the first cycle 4 periods earlier and the held frequency 600 ppm lower. trtol=15, itl4=30 and
gear (maxord 2) were behind the plain run's pace when stopped after 5 minutes; a cheaper hc_tdc (1,128 device
lines, 44 % less CPU alone) lost the ramp row's margin and was not adopted (the hc_tdc entries below). The
rejections were the charge tolerance's: chgtol = 0.1 pC (default 10 fC) left 0 rejected points and 133 s
against 200 s on the same cut, and at the loop's numerics hc_tdc's own bench gives identical codes, step, span
and dither delays with and without it (step 9.45 ps, ramp error 0.53 LSB at tt). Fix: the loop deck and its
hc_dco runs use chgtol = 1e-13.

## 2026-12-20 — hc_tdc (cheaper redesign): capacitors in place of dummy devices moved the code (ramp error 0.94 and 1.05 LSB at tt)
To cut device lines, the mid copies' arbiter-input dummies and the retiming latch's input dummy were
replaced by linear capacitors of the same charge over a full swing (kit transient: 1.06, 1.81, 0.98 fF).
The mid copies' D moved by ~4 % (dither read 0.225 / 0.478 / 0.717 LSB) and the odd-stage arbiters,
whose x, y race up from 0 V where the latch's p input is on and its n input off, favoured START by ~4 ps.
A MOS gate's charge is drawn at its own voltages, not spread over the swing. Now the mid copies carry the
input device itself, and the latch's dummy is the one input device that is on during the race (n for
arbn, p for arbp): ramp error 0.71 LSB at tt.

## 2026-12-20 — hc_tdc (cheaper redesign): retiming latch wrote a 1 only to 0.83 V at ss_n40C_1v71 (conversion 0 read 1010..., ramp failed its end stops)
The clocked inverter's p pair (0.42 um each) had latb's 0.14 ns low window to lift its node; it stalled at
0.83 V and the output stayed 1. The ramp rarely writes that way (codes only rise), the loop does. The p
pair is now 1.26 um; that load collapsed the lat and latb pulses from the 8x NAND (latb only fell to
0.61 V), so lat and latb have their own inverter drivers (8x, 4x then 12x), and latb then closed after rst
rose (an odd-stage arbiter's predischarge turns its latch's p input on): rst now comes one stage after
rstb, and the precharge starts 3 unit delays after lat closes. A 3-unit precharge pulse (to win the
time back) reached only 1.21 V on rst at ss_n40C, as the first design's note found: kept at 5.

## 2026-12-20 — hc_tdc (cheaper redesign): even-stage arbiters lost near ties at ss_n40C_1v71 (bubbles 0101 over ~6 stages past the code)
The loser node of an even-stage arbiter (precharged high) came back only to 1.08 V in rstb's 0.26 ns: its
0.42 um precharge device now had to lift the latch's 1.26 um p input as well, and from 1.08 V that node
won the next race. The even-stage precharge devices are now 1.26 um (rstb's driver 16x); both nodes
reach vdd. Then, with only the on-during-the-race device as the latch's dummy, the 1.26 um p input left a
~3 ps offset toward START at tt (code 21 at phi = +2 ps) and ramp error 1.31 LSB at ss_n40C: the dummy is
again the full input pair.

## 2026-12-20 — hc_tdc (cheaper redesign): not adopted; a global offset of ~+1 LSB toward START (ramp error 1.38 / 1.41 / 1.16 LSB at tt / ss_n40C / ss_125C)
The last candidate (arbiters with rail-sourced inputs and no taps, clocked-inverter retiming latch with
a 1.26 um p pair and full dummy, 1.26 um even-stage precharge, rst after rstb; 1,128 device lines against
1,554) kept every row inside its limit at the three corners run, but read code 21 at phi = 0 at tt and
lost the ramp row's 0.5 LSB margin. The centre moved once the arbiter nodes x, y became heavy (either
the 3x latch pair or the 3x precharge alone: code 21 at phi = +2 ps, where the light version read 20);
the lines and mid copies were the same netlist as the version that read 0.61 LSB. Likely the input
device's drain, which meets x, y through the cross device, makes the vernier nodes' load differ from the
mid copies' dummies; not confirmed in the time left. Its cost on hc_tdc alone (4 conversions, tmax
6.25 ps, tt): 15,005 iterations against 15,445 and 5,438 accepted points in both, no rejections; CPU
~25-30 % less, not the 40 % asked. The tree keeps the first design; the candidate's generator is kept in
build/ only.
Correction to the cost in the entry above: run side by side with the first design (build/tdccost/cost.py,
tt, two pairs), the candidate took 42.4 and 44.3 s of CPU against 79.0 and 78.6 s (-44 to -46 %); single
runs on the shared machine had spread 60-100 s for the same deck. The 40 % was there; the ramp row's
margin was not, so the first design stays.

## 2026-12-20 — loop bench: phase 39.6 ps from lock at the end of the tt run (limit 40; pulled in, then drifted)
The phase crossed zero 18 cycles after release and then kept drifting, still -1 ps a cycle at the end: the
integrator preset was ~4.5 fine codes high. Why: f_held, the frequency the preset is computed from, was the
tank's over the two held cycles, while the oscillator was still rising in frequency as the rails settled
(32-period STOP intervals 8.0129, 8.0033, 8.0018 ns over the held cycles: 3.9974 GHz over the window against
3.9991 GHz at release). Fix: f_held is the frequency of the last held cycle, from its two STOP edges.

## 2026-12-20 — hc_osc_core: fine step at 4 GHz 357 kHz at ss_n40C_1v71 (plan 250-350 kHz) with 0.50 um cells
Why: the cell was sized at tt (k_dco 345 kHz; 0.53 um gave 367); the MOS capacitors' step grows ~3.5 % at
the cold slow corner (signoff run of 2026-12-21 00:02 UTC: 345 tt, 336 ss_125C, 357 ss_n40C, 334 kHz ff). The
fine_step row (<= 500 kHz at every code) is met at every corner; the plan's 350 kHz is missed by 2 % at one
corner and left so in release 1: the loop gain calibration of the second release takes K as measured.

## 2026-12-21 — hc_retime (blocks bench, reference measurement): no sampling instant found at ss_125C_1v71 and ss_n40C_1v71, -40 C
Run by hand for the loop model's figures (`HC_CORNER=ss_125C_1v71 python3 -m benches.blocks --only oscillator
regulator phase_noise reference kick`, this branch, cells as on main): benches/meas_reference.py stopped with
"retime_aperture at ss_125C_1v71, -40.0 C: a_fall not bracketed by -120.0..120.0 ps", so retime_margin_min_ps and
stop_start_sens_vclk_fs_per_mv were not printed (release 1's run, before the junction areas, read 68.3 ps there).
Why: not found here (hc_retime and its benches are not the model's). What changed: nothing in the cell; the model's
figures at that corner took stop_start_sens_vclk_fs_per_mv from meas_reference.stop_start_sensitivity run alone
(-326 fs/mV), and the case is on the pending list for the cell's owner.

## 2026-12-21 — hc_buf: no full swing at ss_n40C_1v71 from the tank's swing (buf_vclk.sp: no output edge)
The output buffers' pushing (benches/buf_vclk.sp, hc_buf into 70 fF on vclk -+ 10 mV, driven by
v_reg + a_side sin(2 pi 4 GHz t) with a_side = amp_vpp_diff/4 = 0.79 V) found no output edge at ss_n40C_1v71:
the copy on 1.49 V stayed below 0.07 V and the one on 1.51 V peaked at 0.80 V (at 1.50 V +- 1 mV: 0.33-0.42 V
peaks, from 3 ns to 30 ns); at tt it switches rail to rail with -220 fs/mV. The same cell clocks STOP's last
retime stage: the retime bench's STOP moved -3.75 ps/mV of vclk there (-0.53 ps/mV at ss_125C_1v71), which the
model turns into the in-loop line of supply_jitter. Why: not found here (hc_buf is the regulators' and buffers'
part; its duty at this corner was 39.3 % in the same run, from benches/osc_buf.sp's 3 ns window). What changed:
nothing in the cell; benches/meas_kick.py stops at this corner (a measure that finds nothing is never a figure),
and the case is on the pending list for the cell's owner.

## 2026-12-21 — hc_ref_mon: a loop slipping one /32 period read as a bad reference (rtl bench, loss_by_frequency_count)
The first monitor, once locked, wanted exactly one reference edge between /32 edges. With the TDC blind and the
oscillator 4 MHz off, the loop's own /32 edge crossed the reference's falling edge once every 250 ns: a lone 0
(a lone 2 when slow), which that rule read as a missing reference edge, forcing hold and ref_bad before the
lock detector's frequency count could see the loss (lol 3.8 us later, through the wrong path). Cycle by cycle a
missing edge and a slip are the same. Changed: per cycle only gross faults (no edge twice running, three or more
edges); windows of 16 /32 cycles judged within +-1 once near f0 (+-5 in band search). Two glitches or missing
edges in a window are seen; a single one is left to the loop (rtl bench reference_single_glitch: lock kept).

## 2026-12-21 — hc_ref_mon: lol fell 63 cycles after a 100 MHz reference was restored (plan: 64 good cycles)
A reference 20 % off passes the per-cycle checks between its bad windows, so the count of good cycles began up
to a window before the restore (rtl bench reference_far_off: 504 ns). Now 80 good /32 cycles from the last bad
cycle or window: lol falls 64 to 96 cycles after the restore (rtl bench: 760, 744 and 632 ns for a stop, a glitch burst and
a 100 MHz reference).

## 2026-12-21 — hc_fll: the nearest band missed at ss_n40C_1v71 (band 49, locking fine code 22; band 48 has 77.5)
The first count after band search moved the band when the fine code came out more than half a band step (22
codes of BAND_STEP's 44) from code 64; the count's own error is one count, 11 codes (3.9 MHz), and the real step
there is 55 codes, so a code of 77.5 read as 87 and the band moved. Changed: the band moves only when the code is
more than half a step plus one count from 64 (the locking code then lies within that of the middle). Cold starts
at the four corners now choose bands 36, 50, 48 and 14 (tt, ss_125C, ss_n40C, ff), the nearest in each.

## 2026-12-21 — hc_lock_det: a TDC stuck at its middle code read as locked (rtl bench, cal_tdc_never_moves)
|e| <= 3 LSB for 64 cycles holds for a TDC that never moves (e is then the dither alone). Lock now also needs the
TDC's code to change within the run of cycles: a locked loop's phase moves by a step or more with the dither.

## 2026-12-21 — logic: 5.49 mW at tt on the release-2 top (plan: logic 1.0 mA, 1.8 mW; release 1: 1.99 mW)
benches/logic_power.py (OpenSTA, activity of the locked loop in track): 1,075 flops, 4.66 mW of it sequential.
Each sky130_fd_sc_hd__dfrtp_1 on a 125 MHz clock costs 5.16 uW with its data still (41 fJ of clock energy a
cycle), and about 800 flops sit on clk_dig and the /32 clock: the acquisition blocks, the configuration copy and
the status snapshot are clocked all the time. Removed what was held twice (the sequencer's copies of the
calibrated gains, a second divider: rho now follows alpha, a separate register for g): 961 flops, 4.91 mW. Open:
the plan's line needs clock gating of the blocks idle in track (gain calibration, band search, FLL, the
configuration copy and the snapshot: about 300 flops, 1.5 mW) through the flow's gating cells, or a budget
revised to what the functions cost; the power row (loop.power_mw <= 50 mW) keeps its margin (release 1's supply
power 21.9 mW plus 4.9 mW).

## 2026-12-21 — hc_cosim_top: no register of the logic was ever reset inside d_cosim (behavioural loop: the loop never closed)
A copy of benches/loop_behav.sp in build/ (release cycle 6, so "+release=6" added) ran with the release-2 top:
phase_start 1274 ps, then STOP - START flat at 100.2-100.9 ps for 24 cycles after release. A debug copy of the top
printing at each clk_dig edge showed every register unknown at time 0: d_cosim hands the deck's rst_n in at 0 with
no event, so no asynchronous reset fired; the host writes then ran before rst_n rose (the top's wait passed at
time 0) and five of the eight were lost in the host domain's reset. Release 1's top had the same reset path and
was not rechecked. Fix (simulation-only, in hc_cosim_top): an internal reset that falls at 1 ps and rises with
rst_n; the host writes wait for that fall and rise. The same debug deck then showed all eight writes, the presets
(band 40, fine 30) from edge 3 and the closed loop from edge 6. Also: without +preset_ps (release 1's behavioural
deck passes none) the presets now show from the first clk_dig edge, as release 1 showed its codes.

## 2026-12-21 — hc_osc_core: tank node at 2.07 V to ground at ff_n40C_1v89, band 63, on its regulator (rating 1.95 V; row tank_peak)
The new tank-peak bench (benches/osc_peak.sp: hc_dco on hc_bias, hc_ldo and hc_ldo_clk, as the chip has it) read
release 1's core (84 um pair, no tail) at 2.067 / 1.937 / 1.942 / 1.851 V at bands 63 / 31 / 32 / 0 at ff_n40C_1v89,
1.916 V at tt, 1.776 V at ss_n40C_1v71, 1.722 V at ss_125C_1v71 (`benches.blocks --only oscillator` by hand, each
corner, this core through the new bench). On ideal 0.800 V rails band 63 reads 2.013 V (review of release 1, R2):
on the regulator vreg is 0.822 V there, since the core takes ~6.3 mA at the upper bands and hc_ldo's replica is
sized for 7.7 mA. Why so high: a tail-less pair takes each node from ~0 V to ~2.5 x vreg. Changed: the attempts below.

## 2026-12-21 — hc_osc_core, attempt 1 (not adopted): a pair finger off for the upper bands
Pair width alone, as if a finger were off with an ideal switch, ff_n40C_1v89, band 63, fine 127, on the regulator:
84 / 72 / 66 / 60 um read 2.067 / 2.030 / 2.017 / 1.981 V. The swing is voltage-limited, so 29 % less g_m takes only
86 mV off, while start-up at band 32 (3.10 at ss_125C_1v71) would fall with g_m to ~2.2. Not adopted.

## 2026-12-21 — hc_osc_core, attempt 2: resistive tail set from band_5, band 31 at 1.924 V at ff_n40C_1v89
A resistor under the pair lifts the bottom of the swing and so lowers its top; start-up pays only through the
pair's DC current (the tail is a virtual ground for the differential signal). Ideal tail, 84 um pair, ff band 63:
8 ohm 1.896 V, 15 ohm 1.800 V, against 2.78 and 2.56 start-up at band 32, ss_125C_1v71. First sizes: pair 100 um,
R_U 11 ohm (generic poly) for bands 32-63, R_U || (1.0 ohm + 1000 um lvt switch) for 0-31: bands 31 / 63 peaked
1.924 / 1.913 V at ff, start-up 2.69 at band 0 at ss_125C_1v71. Band 31 (4.12-4.25 GHz at ff) needed more of
the lower tail. Changed (attempt 3, kept): pair 104 um, R_L 2.6 ohm, R_U 12.5 ohm: 1.914 / 1.896 V at ff, start-up
2.71 at band 0 at ss_125C_1v71 (figures of each corner in the next entries and the report of this change).

## 2026-12-21 — hc_osc_core: the tail switch's gate driver closed the switch in 12 ns at ss_n40C_1v71
With a 10 um pull-up, band_5 falling brought the switch's ~2 pF gate to 90 % after 12.4 ns and the tail settled
after 15 ns, past an opened unit's ~8 ns. Now 40 um: 3.2 ns (tail settled at 3.9 ns); opening takes 0.5 ns (one
ngspice transient of the driver, the switch and the tail resistors alone, 8 mA into the tail, not kept as a bench).

## 2026-12-21 — hc_osc_core: band 32 starts below band 31 at ff and tt (carry overlap 132-172 %)
The upper tail lowers the swing, and with it the tank's large-signal capacitance moves: at ff_n40C_1v89 band 32
at fine 0 runs ~25 MHz below band 31 at fine 0. The carry's overlap reads 131.5 / 69.8 / 85.9 / 171.7 % at tt /
ss_125C / ss_n40C / ff: no frequency is left uncovered, but the band code is no longer monotonic across 31 -> 32.
The tuning law is now fitted per half (tune_fit_ppm 36-66 over the corners, against 4092 ppm for one law across
the step at ff). A search over bands that assumes a smooth law (benches/loop.py's secant) sees the step.

## 2026-12-21 — hc_buf: no output at ss_n40C_1v71 from the upper bands' swing (osc_buf.sp: measure t_r failed, a_side 0.746 V)
The upper tail takes the swing at band 42, fine 64 at ss_n40C_1v71 from 3.43 to 2.98 V (differential p-p). hc_buf,
with its junction areas (R1), needs about 0.80 V a side to toggle at 4 GHz there: 26 / 39 / 41 % duty at 0.80 / 0.85
/ 0.90 V, no edge at 0.75 V (osc_buf.sp by hand). In hc_dco at (48, 64), near the lock codes, clk_p reaches 0.87 V
(release 1's core: 1.36 V, 42.8 % duty). The core cannot give the slow corners back their swing at these bands
while it meets tank_peak at ff with a band-set knob: R_U would have to fall to ~6 ohm (ff band 63 at ~1.95 V).
Open (hc_buf's first stage, already at 39 % duty on release 1's swing); the oscillator measurement at ss_n40C_1v71
fails at its osc_buf run until then. A drop in series with the coil's centre tap, set from band_5, would cost half
the swing per volt of peak (ideal 5 ohm on release 1's core: 1.874 V at ff band 63, start-up 2.91 at band 32 at
ss_125C_1v71, swing 3.22 V at ss_n40C (42, 64)); its bypass needs a gate above vreg + V_th, i.e. vdd in the core.

## 2026-12-21 — hc_osc_core: phase noise at 1 MHz -118.6 dBc/Hz at tt with the tail (release 1: -119.3)
`signoff sim signoff/hairline.toml blocks --corner tt_027C_1v80 -j 1 --samples 0` (lock codes 42, 66, on the upper
tail): pair -121.5, tank -126.8, bank -137.3, buffers -164.5 and 'other' -123.4 dBc/Hz; 'other' holds the devices
that meas_phase_noise.py's groups do not name, now the tail's. Without them the sum would read -120.3. Tried: a 4 pF
MIM from the tail to vss, to shunt its noise at 2 f0: band 63 went back to 1.950 V at ff_n40C_1v89 (1.896 V without),
since the tail's lift rides on its 2 f0 ripple. Not adopted; open: 0.75 dB more oscillator noise (its line in the
plan's jitter budget, 0.2 ps, grows ~9 %), against pushing at the lock codes down from 202 to 8.5 MHz/V.
With the final sizes (signoff sim of the blocks bench at the four corners, 2026-12-21) the devices' sum at 1 MHz
reads -118.5 / -119.3 / -117.7 / -119.6 dBc/Hz at tt / ff_n40C / ss_125C / ss_n40C (release 1's totals: -119.3,
-119.9, -118.5, -120.4); pn_1mhz_dbc itself reads nan at tt and both slow corners, where pushing at the lock codes is
now slightly negative and meas_phase_noise.py takes its logarithm (on the pending list).

## 2026-12-21 — hc_osc_core: every band ~1.5 % lower with the 104 um pair and the tail; the regulator's core-admittance run lost its window at ss_125C_1v71
`signoff sim signoff/hairline.toml blocks --corner ss_n40C_1v71,ff_n40C_1v89,ss_125C_1v71 -j 2 --samples 0`: band 32
at fine 0 ran at 3.615 GHz at ss_125C_1v71 (release 1: 3.675), f_high 4.19 GHz, and benches/reg_core_admittance.sp
(band 32, fine 64; 13 rising crossings wanted in the 3.5 ns after 9 ns) found no 13th: "measure tb1 ... out of
interval", so the blocks bench stopped there. Changed: the fixed MIM 182 -> 152 fF, band 32 back at 3.67 GHz (that
run now reads 3.695 GHz and passes). The higher frequencies raised band 31 at ff_n40C_1v89 to 1.932 V, so R_L
2.6 -> 3.6 ohm and R_U 12.5 -> 14 ohm: band 31 / 63 at 1.920 / 1.902 V at ff, start-up 2.71 / 2.86 at band 0 / 32 at
ss_125C_1v71 (osc_peak.sp and osc_startup.sp by hand). That window still counts on the frequency (open, its bench).

## 2026-12-21 — tdc bench: START edges 2-4 of the pilot lost at ss_n40C_1v71 once START came from hc_refin and hc_retime (design review of release 1, R3)
The pilot's four START edges 1.2 ns apart (0.5 ns source pulses) reached the pin ~1 ns wide at ss_n40C_1v71 (hc_refin's
falling delay on vclk) and low for only ~0.24 ns; the converter's pulse generator rearms only after its input has been
low through its slow delay pair (~1 ns there), so it gave one line pulse and the measures of the dither delays found
nothing. The ideal 60 ps drivers of release 1 had hidden it. Changed: the pilot's edges are 2.4 ns apart (t_dsw 0.4 ns
still between the previous pulse leaving the dither cells and the next reaching them, at every corner).

## 2026-12-21 — tdc bench: the clock rail started from 0.62 V at ff_n40C_1v89 (STOP never rose in the pilot)
With hc_bias and hc_ldo_clk in the bench, the operating point put the bandgap in a wrong state at ff_n40C_1v89 (vref
1.87 V, vclk 0.62 V, then rising over the pilot to 1.42 V at 6 ns); the STOP flop never switched. Why: the deck's
`.option bypass=1` (kept from release 1's bench, where it saved nothing measurable): with it ngspice's dynamic gmin
stepping failed and true gmin stepping ended in that state, whatever the nodesets (pg, vclk, vref, na, nq, pgc; also
tried itl1 = 1000, rshunt, looser vntol and abstol, source stepping). The same circuit without bypass converged by
dynamic gmin stepping to vref 0.799 V, vclk 1.507 V. Changed: no bypass; `.nodeset` of pg and vclk as the loop deck
has; tdc_post.py raises when vclk moves more than 20 mV over the pilot.

## 2026-12-21 — tdc bench: the search for a near tie missed its bracket from the crossings' prediction (R4)
Started at pred19 = A_19 - B_19 (arbiter 19's latch inputs in the pilot) -+ 0.4 ps, every search conversion at tt
decided START first: the boundary lay 0.25-0.35 ps below the prediction (the latch's own offset, which the crossing
times do not see, and the two passes' numerics: trtol 0.2 in the pilot, 1 in the search). With -+ 0.8 ps and four
conversions the residual read -0.45, -0.35 and +0.55 ps at tt, ss_125C and ss_n40C, and at ff_n40C_1v89 every
conversion decided STOP first (residual above +0.7 ps). Changed: -+ 1.6 ps and five conversions (bracket 0.1 ps);
tdc_post.py raises when the conversions do not bracket a boundary within 0.1 ps, and prints the searched boundary
less the prediction (tie_resid_ps): what the crossings leave out, numerics included.

## 2026-12-21 — tdc bench: 4.4 min at tt with the R3 paths, a pilot, a search and a nine-point ramp (plan: 4 min, usual <= 2)
`signoff sim ... tdc --corner tt_027C_1v80 -j 1` took 4 min 26 s (34,000 Newton iterations: pilot 5,600, search
7,600, ramp 20,800, ~2,300 a conversion at trtol 1; 7.5 ms an iteration on this machine under a load of ~7). Tried:
trtol 2 in the ramp (one code of seven moved at tt), reltol 2e-3 (one of five), chgtol 1e-13 (codes 4 off), bypass (no
fewer iterations; it broke the operating point at ff), saving only the read nodes (12 % faster, kept). Changed: the
dither edges and the search left the nominal run: dither and the near-tie decision are measured in the blocks bench
(benches/meas_tdc.py, pilot with dither and search); a mismatch sample runs the pilot alone; the nominal run is a
one-conversion pilot and a six-point ramp (~17,000 iterations at tt): 2.1-3.0 min a corner under a load of ~6, so
its minutes are 6, not the plan's 4 (a five-point ramp read a ramp error of 0 at tt: its fitted step absorbed the
symmetric pair's error).

## 2026-12-21 — phase-noise bench: 4.7 min at tt in the blocks bench (its share ~4); the .noise points ran as 16 decks
Measured with the codes 35/87 and 2.122 nV/rtHz given: ISF transient 194 s, .noise 62 s, pushing 26 s. The sixteen
bias points were sixteen ngspice runs, each reading the kit. Changed: benches/pn_noise.sp visits the points in one
run (Vtp, Vtn and the ISF weights, now two VCVS gains, altered point by point): .noise 26 s, total 3.7 min;
pn_1mhz_dbc -119.21511 before and -119.21512 dBc/Hz after, every group's figure the same to 1e-5 dB. The ISF
transient (3 copies x 24.6 cycles x 200 steps) is left as it is: fewer kicks or steps would trade the figure's
accuracy, which the plan's 20 kicks and 200 steps a cycle set.

## 2026-12-21 — hc_tdc: DNL 1.0-1.4 LSB under mismatch at tt, no trim (stretch row tdc_dnl, <= 0.5 LSB)
First measured with the code widths from one conversion (the tdc bench's pilot: each arbiter's transition phi_i =
A_i - B_i from its two latch inputs' crossings), `signoff sim ... tdc --corner tt_027C_1v80 -j 2 --samples 20`: the
20 samples read 0.87-1.51 LSB (nominal 0.13-0.24 LSB at the four corners, an even/odd alternation of the widths from
celln's and cellp's different D). The widths of one sample spread with sigma ~5 ps (0.5 LSB) and alternate large and
small, with some below zero (bubbles): each transition carries its own offset of ~3.5 ps sigma, the two tap inverters
before each arbiter (0.42/0.84 um, minimum length) against each other, while the elements' mismatch only walks the
line (INL, not DNL). Not changed in this release: the fix is in the taps and the arbiter inputs (about 3.5 times less
offset needs ~12 times their area, which loads the lines and moves D and the loop's numbers), a design step of its own.
The crossings do not see each latch's own offset: the search at arbiter 19 put the boundary -1.45 to +1.05 ps from the
crossings' prediction in 12 samples and beyond +1.6 ps in the other 8 (up to ~0.2 LSB more on the widths beside it).
Those 8 posts exited 1 and voided their DNL ("8 of 20 runs gave no value"): the samples now run the pilot alone.

## 2026-12-21 — logic: 4.91 mW at tt against the plan's 1.8 mW (1.0 mA); clock gating brings it to 1.66 mW
`python3 -m benches.logic_power` on release 2's logic: 4.907 mW (sequential 4.069, combinational 0.838), 961 flops of
which 756 on clk_dig and the /32 clock, every one taking every edge (5.16 uW each with its data still); 205 on
clk_host, stopped in the figure. Why: one free clock for registers that stand still in track. Changed (rtl/): clock
gates (rtl/hc_clock_gate.sv, the kit's sky130_fd_sc_hd__dlclkp_1 in synthesis, a latch model in simulation, scan
test enable tied low), each open only when its registers may change: band search, FLL and calibration in their
steps (the sequencer's state) until idle; the configuration copy and snapshot when they load; every other group when
its next value differs (sequencer, lock detector, integrator's upper bits, code register, the thermometer in groups
of 16, the TDC's input register in groups of 8, the reference monitor's verdict, the stopped-clock count). First
round (acquisition blocks, copy, snapshot, code register, TDC register): 2.53 mW, short of the line; with the rest,
the products of e split into whole and quarter parts (the dither no longer moves the large ones) and the calibration
reading e only while it steps: 1.657 mW (sequential 0.785, combinational 0.758, gates 0.114), 961 flops, 98 still on
a free clock, 658 behind 27 gates; cells 5,990 -> 6,639, area 58,347 -> 61,899 um2 (same command). Flops without
reset were not taken: sky130_fd_sc_hd__dfxtp_1 costs 5.09 uW at 125 MHz against dfrtp_1's 5.16 (OpenSTA, one cell),
1.3 %, and the reset keeps every output known from reset. What the figure leaves out: the clock tree (the flow's),
glitches (zero-delay activity), and the host domain and snapshot loads of a host that polls. Timing not judged here:
the power netlist is unsized, so at ss_100C_1v60 its longest paths miss 8 ns by far both before and after (release 2:
54.2 ns to a register; now 50.2 ns to a gate's enable, 50.1 ns to a register), and hold at the gated registers
waits for the tree's balance: both are the flow's (release 4) to close.

## 2026-12-21 — hc_ldo_clk: phase margin 31.8-53 deg, least 31.8 at ff_n40C_1v89 and 1.5 mA (row review_r5_ldo_clk_pm: >= 45)
Measured for the first time with every loop cut at vclk (benches/reg_clk_loop.sp, Middlebrook's double
injection, no load to 8 mA): below 45 deg at every corner. Why: the keeper (a bleed switched off by a copy of
XM5's current) was a second path from o1 to vclk with its own pole at q; it raised the gain and cost ~15 deg
at 1-2 mA (with it held off, 48-52 deg there); at 8 mA the crossing reached ~200 MHz at ff, near the pass
gate's and o1's poles. Changed: a constant bleed (the keeper's mirror without XM5b, 1.2-2.5 mA over the
corners), R_Z 18 -> 12 kohm (crossing 39-187 MHz), XCS 15 -> 11 pF: least 50.9-51.3 deg at the four corners.
Load step (0 -> 6 mA in 1 ns) 24.5-44.9 mV, settling 5.0-13.7 ns, release 22.9-40.9 mV and 7.1-26.8 ns (before:
25.6-44.2 mV, 3.7-14.1 ns, 32.8-54.8 mV, 15.0-30.7 ns). Cost: the bleed runs at every load, so hc_ldo_clk's own
current at 8 mA is 1.7-2.9 mA (plan: 0.3 mA). Tried: mirror ratio 31 (pass gate pole up; settling 2-4 ns longer),
C_Z x 2 or x 1.5 (+6-8 deg, settling +4-14 ns), decoupling x 1.5 (+5-10 deg, ~0.02 mm2 more), a filtered keeper
(q pole low: release settling 36-180 ns), an exact x 100 bleed with L = 0.5 (46-48 deg with no load).

## 2026-12-21 — hc_buf: duty 44.7-53.2 % at the serialiser's input on the running tank (row review_duty: 47-53 %)
First run of benches/buf_duty.sp (hc_dco at band 32, fine 64 on hc_ldo, the three buffers on hc_ldo_clk's rail,
clk_p and clk_n into 50 + 20 fF): 53.1 / 50.6 / 44.7 / 49.2 % at tt / ss_125C / ss_n40C / ff_n40C; the sine-driven
bench read 49.9 / 47.7 / 26.4 / 46.2 %, so it was no stand-in. Why: with junction areas on every device the
small chain's edges slowed (~50 ps at ss -40 C on 1.5 V), and each stage's rise-fall difference, which moves
with process and temperature, became a few per cent of the period; the stages' errors no longer cancelled.
The duty at ss_n40C also still crept (~0.1 %/ns) 15 ns after the start, with the clock rail recovering from the
buffers' load step. Changed: every stage about twice as wide (first 8/4 um, 52 fF coupling, 30 kohm self-bias;
then 13.2/8.6, 20/10, 40/21 um), the third stage's p/n 2 to centre; the bench's window at 20-25 ns. Now 51.2 /
49.0 / 49.4 / 50.7 % at the 4.000 GHz codes (by hand, four corners); 10.0-10.8 fF on the tank (budget 15),
1.5-1.7 mA a buffer (budget 2.5). Sizes were chosen on captured tank waveforms driving the buffers alone and
confirmed on the whole bench.

## 2026-12-21 — retime aperture bench: no sampling instant at ss_125C_1v71 and ss_n40C_1v71 ("a_fall not bracketed")
The blocks bench's reference measurement stopped at both slow corners, with the buffer of release 1 as well
as the new one (so since the junction areas): the 4 GHz flop's q, taking a falling data edge, fell only to
~0.57 vclk within the clock's ~120 ps high phase at -40 C (its slave completes the fall at the next edge), and
the bench counted an edge as taken only below 0.5 vclk, so no offset was ever "taken" and the bisection ran
out of its bracket. An edge not taken leaves q at its old level until the next edge. Changed
(benches/meas_reference.py): taken when q has moved a quarter of the swing by the read time. hc_retime itself is
unchanged; its slow falling q at 4 GHz, ss -40 C, is noted here for its owner (STOP's rising edge, which the
TDC uses, switches fully: 0.95 vclk at the read time).

## 2026-12-21 — regulator benches at the crossing corner ff_125C_1v71: "Timestep too small; initial timepoint" in reg_clk_step.sp
Reported from a blocks run at ff, 125 C, 1.71 V, high R and C (a corner the specification allows, not in the
locked table; now benches/crossings.toml). By hand (benches.blocks --only regulator, this tree and the tree
this branch started from) the bench passed, but its DC point needed gmin stepping: the .nodeset put the
bandgap's PMOS gates at vdd - 0.8 = 0.91 V, 0.33 V from the 1.24 V they settle at there. Started from the
all-off guess (pg at vdd) the solver returned a non-physical point (Q2's emitter node at -222 V, vref 1.68 V)
and the transient failed at its first time point, as reported. The bias is not at fault: from power-up
(benches/reg_startup.sp) it settles at vref 0.797 V at this corner. The benches were: a fixed nodeset that does
not follow the corner, and no check of the DC point before the transient. Changed: the benches of hc_bias and
hc_ldo_clk alone (reg_clk_step, reg_clk_loop) find their DC point by source stepping (.option noopiter
gminsteps=0: the supplies ramp from 0, so the start-up acts), which gives the powered-up state from any guess;
same figures at the four locked corners. Not for the benches that hold hc_ldo: ramped together with en and no
fast, hc_ldo came up at vreg 0.47 V at ss_n40C_1v71 (its own start is en, then fast); reg_psrr and reg_ldo_loop
keep the nodeset, and their DC points are checked (against the start-up bench; vref and vreg of the loop cases).
Also seen at this corner (not a locked one): the clock rail's rejection at 1 MHz is 19.3 dB (21.4 dB with the
keeper of release 1) against the plan's 25 dB at every corner: at 125 C and 1.71 V the pass device, carrying
the load and the bleed, sits deep in triode. Open.

## 2026-12-21 — settle bench: the chain run stopped at its DC point under the sign-off's header
"Error: 6.34141e+197, 2 out of range for ^" in hc_ldo_clk's kit resistor (xrbot's body expression), at the
first Newton iteration; ngspice went on by gmin stepping, but the deck runner rightly takes an error as a failed
run, so the bench read "not measured" at tt. It did not happen with the header written by hand. Why: the deck's
nodeset on vclk (1.5 V, copied from the transistor run's deck) put that iteration where the expression
overflows. Fix: the settle decks set only the bandgap's nodeset; without the vclk one the rail's DC point is
1.527 V at tt, as with it (the settling deck with an 8 mA load on vclk: 1.509 V).

## 2026-12-21 — settle bench: START's timing off by up to 12 ps in some cycles of the settling run (tt)
The first settling run at tt read phase_error_ps = 16.9 ps, but START's period, from an ideal 8 ns source,
was off by up to +-12 ps in a third of the cycles, and those cycles made the phase jump by as much (the
largest of the last 10 was one of them). Why: the deck had the TDC bench's step control (trtol 1, tmax 100 ps,
the default 10 fC charge tolerance); the nodes of hc_refin's Schmitt stage and of the retime flops hold less
than 10 fC, so their edges escaped the truncation test and fell where the time points happened to be. Fix:
charge tolerance 3 fC, trtol 2, tmax 200 ps: START's period within 1 ps in the 18-cycle comparison at tt,
STOP - START within 1-2 ps of a 1 fC run, 1.26x the time (the comparison is in benches/settle_loop.sp).

## 2026-12-21 — STOP chain (hc_div8, hc_retime): a runt on STOP's falling edge at ss_125C_1v71
The settle bench's chain run (benches/settle_chain.sp: hc_dco held on band 50, fine 75, the dividers and the
three STOP retime flops on hc_ldo_clk) showed STOP falling, rising again through vclk/2 (to 0.95 V) and
falling, 3.8 ns after the /32 edge at 24.05 ns, and dipping to 1.03 V and back to 1.22 V on an earlier falling
edge (16.05 ns); the same with the kit's default charge tolerance. Why: the /32 data's falling edge reaches
the 4 GHz stage (r2) only 33-39 ps before c4's rising edge, inside that flop's aperture, while its rising edge
arrives 210-233 ps before: each stage's flop (and hc_div8's q) falls 50-75 ps sooner after its clock than it
rises (r2 high for 3.924 ns, d32 for 4.047 ns, not 4.000), so the falling edge drifts to the far end of the
4 GHz window. The retime margin bench (review_o4_retime, 68 ps at this corner) judges the rising edge only.
Not changed here (the cells are not the runs'): the transistor run counts such a runt as a STOP edge, so a
cycle holding one is a count error, and prints stop_glitches; the settle fit takes /32 edges only and prints
chain_stop_glitches. The fix belongs to the chain: both data edges inside the window at every stage, and a
margin bench that judges both.

## 2026-12-21 — loop bench: model_match missed at every corner (step_error_pct 35.8-46.5 %, limit 20 %)
The model (model/loop.py's step_response) from the transistor run's start, codes and held frequency reached the
release cycle +23.9 / +15.2 / +4.4 / -5.6 ps off the run's start (tt / ss_125C / ss_n40C / ff_n40C) and then
fell 1.11-1.51 times as fast as the run, relative to its start. Why: before release the logic shows the filter's
reset code (fine 64) for two cycles (design review of release 1, R8), which moves both the run and the model,
while the model places its start for a constant held frequency; and the model's K, like the run's integrator
preset, is hc_dco's on ideal rails, while the loop holds 1.2-5.9 MHz off hc_dco's frequency at the same codes
(at ss_n40C_1v71 hc_dco's K is 3 % lower at the loop's 0.781 V vreg than at 0.8 V: not the whole of it). Not
changed yet: the logic's R8 fix is on its own branch; the tuning near the locking code on the loop's own rails
and loads is the next step for both the preset and the model. The figure's known-answer tests pass.

## 2026-12-21 — TDC noise bench: 11 minutes a corner in its first cut (its share of the blocks bench: about one)
benches/tdc_noise.sp ran an .op, an .ac and a .noise at each of the 102 path nodes with only those nodes held at
their bias points: 6.5 s a node (2,300 Newton iterations an .op: the converter's 40 latches and flops left free,
Sparse 1.3, since KLU breaks .noise), and pass 1 took 2.4 min at 1.25 ps steps. Now every node of the run is held
(the stacks inside a measured node's driver left free): 16 iterations an .op; one .noise gives the current and,
with the node's own source as its input, its admittance; 35 nodes stand for the 102 (runs of like cells, each
stand-in's slope and window checked within 5 %); pass 1 at 5 ps steps (slopes within 0.5 % of a 1.25 ps run's,
the figure within 0.2 %). tt: 2.5 min for the noise, 1.3 min for the lock point (benches/tdc_lock_supply.sp).

## 2026-12-21 — TDC noise check: noisy transients whose every edge moved by ps (a B source's time at the .op)
The check's Gaussian sources were switched on over each node's edge by pwl(time) inside a B source; at the
operating point that time is not zero, so the noisy runs started from another state (hc_refin's node at -0.93 V)
and START moved 3.8 ps, STOP 14 ps, growing with the sources' scale. A second transient in one session also
started from the last run's state. Now the switch is a PWL voltage source (zero at the .op) and each run starts
with reset; the pooled line cells then agree with the bias-point method within about 10 %.

## 2026-12-21 — TDC noise: hc_refin's Schmitt node, 0.13 ps by its window, 0.51 ps by its impulse sensitivity (tt)
With the slowest reference edge the specification allows (1 ns), the Schmitt node rides above vclk on its input's
climb and droops for ~0.45 ns before it switches; charge kicks there move START as much as at the crossing. The
window from leaving the rail to the crossing (50 ps) missed that. The node now takes its sigma from its measured
impulse sensitivity (benches/tdc_noise_refin.sp) at its crossing's noise density, an upper bound: START's path
0.42 -> 0.65 ps, sigma_phi 0.61 -> 0.78 ps. The arbiter's latch was also read once near a tie (STOP 0.9 ps after
START at the pins: 0.61 ps from its slow slope); it is read at a clear decision now (STOP ~50 ps late: 0.14 ps),
and the bench refuses a run within 20 ps of a tie.

## 2026-12-21 — TDC noise bench: a run read near a tie at ss_125C_1v71, and f1/s1 as stand-ins at tt
On main with the pool of the blocks bench, `meas_tdc_noise.measure` stopped at tt: "xdut.f1's window is 1.051 of
its representative xdut.f5's" (the first cell after each line's pulse generator has a window of its own; f1 and s1
are now measured, 37 nodes of 102), and at ss_125C_1v71: "STOP - START at the pins is 14.1 ps: arbiter 20's latch
is read near a tie". The deck's reference delay (t_ref = 0) puts STOP ~50 ps after START at tt, 80 ps at
ff_n40C_1v89 and a later tank edge at ss_n40C_1v71 (485 ps), but only 14 ps at ss_125C_1v71. Now pass 1 runs once
more, with the reference phi + 50 ps later, when it comes out within 20 ps of a tie (STOP then leads by 50 ps);
passes 2 and 3 take the same delay. By hand (`meas_tdc_noise.measure` with each corner's amp_vpp_diff from the
day's blocks runs): tdc_noise_ps 0.777 (tt), 0.925 (ss_125C, phi -50.1 ps), 0.947 (ss_n40C), 0.875 ps (ff);
5-7 minutes a corner with the machine loaded.

## 2026-12-21 — the planted fault ldo_cascode_gate no longer shows on supply_jitter
The fault (hc_ldo's native cascode gate on vdd: vreg's rejection at 1 MHz 33.4 dB in place of 49.1 at tt) was
aimed at supply_jitter when the oscillator's pushing was ~190 MHz/V (release 1). The core on its band-set tail
pushes 0.3-13 MHz/V at the lock codes (the blocks bench by signoff sim at tt, ss_125C_1v71 and ss_n40C_1v71), so
the 16 dB costs the oscillator's line of sij at most ~0.6 ps at tt, by its line's own scaling: no row sees the
slip (psrr's least, 33.3 dB, still meets 30 dB). It was not run again. The circuit fault on a model row is now
hc_bias's vref filter capacitor on the vdd strap (tests/faults/vref_filter_on_vdd.patch): the clock rail's
rejection at 1 MHz falls to -1.3 dB and sij_pp_ps to 7.25 ps at tt (by hand). A second fault on a blocks row
would cost four more blocks runs in CI (about 90 core-minutes); the miss stays on the pending list.

## 2026-12-21 — STOP chain (hc_div2, hc_retime): review_o4_retime -10.9 ps at ss_125C_1v71 and ss_n40C_1v71, and the attempts at it
Start (benches.blocks --only reference by hand at ss_n40C_1v71, cells as on main): the 2 GHz stage's rising data
arrived 2.7 ps after its clock edge at -40 C (margin -10.9 ps; 20.7 ps at 125 C) and the 4 GHz stage had 8.3 ps
at 125 C (its data from a 2 GHz flop slowed by that late input); tt 99.4, ff_n40C_1v89 68.6 ps. Why: the 2 GHz
stage's data are hc_div2's clk-to-q twice (the 2 GHz q into the second hc_div2, its 1 GHz q) plus the 1 GHz
flop's clk-to-q, less qb's delay: 380 ps at tt, ~500 at ss -40 C, in a 500 ps window; q came behind qb's weak
inverter (1.5/0.75, sized to place the 4 GHz stage) and hc_retime took 136-144 ps clk to q at tt (four stages
from clk). Attempts, each measured by the same bisection and chain (meas_reference's stage_margins at -40 and
125 C; ss_n40C_1v71 and ff_n40C_1v89, tt at 27 C):
- q from x through its own 1/0.5 and 4/2 inverters, qb one 1.5/0.75 inverter: worse, the 2 GHz stage -0.3 ps at
  ss 125 C (q no faster into ~20 fF, qb lighter so earlier).
- q through 2/1 and 6/3, qb through three inverters, hc_retime's slave n side on clk itself (q one inverter
  after the edge: clk to q 70-82 ps at tt): the 2 GHz stage >= 173 ps everywhere, but the 4 GHz stage 1.2 ps at
  ss -40 C: qb's low phase there was ~170 ps of 500 (the TSPC's x rises ~80 ps later after its clock than it
  falls), too short for the 2 GHz flop's master, so that flop's clk to q was 157 ps at ss against 62 at ff.
- the master's p side on clk as well (ck dropped): clk to q 123 ps at ss, but rising data then needed 48 ps of
  setup there: the 4 GHz stage -19.3 ps at ss -40 C.
- qb from one 4/2 inverter and the master inverter's n side 2 um: -20.6 ps (4 GHz) and -0.1 ps (2 GHz) at ss.
- qb's rise slowed on purpose (its chain skewed) with a stronger local clock: ss moved into the next 4 GHz
  window (49 ps) but tt fell to 17.3 ps at 125 C: ff to ss spans ~155 ps of the 4 GHz stage's 250 ps, so no
  placement puts ss in another window with tt and ff kept clear.
Then (a step, since changed below): the TSPC's x rise faster (XP4 6 um, evaluation 4/4), so qb's low phase
grows; qb through 3/1, 3/2.5, 6/3 and q through 2/1, 6/3; hc_retime's local clock 8/3 and 3/3, slave n side on
clk at 3 um, output p 5 um, master inverter p/n 4: least margin 45.1 ps (ss 125 C), 47.4 ps (ff -40 C), 102 ps
at tt (benches.blocks --only reference, tt and both ss corners).

## 2026-12-21 — hc_div2: div2_fmax_ghz 4 at ss_n40C_1v71 after the STOP chain's step above (div2_amp at 5 GHz 0.16)
The x node carried XP4 at 6 um and the new output inverters (2/1 for q, 3/1 for qb): the TSPC stalled at 5 GHz
(release 1's cell: 0.56 there, already near the 0.5 line). Changed: XP4 4 um, q's first inverter 1.5/0.75, qb's
2/1: 0.94 at 5 GHz, ss_n40C_1v71.

## 2026-12-21 — hc_retime: a rising q that hangs at ~0.5 vclk at ss 125 C (benches/retime_supply.sp), and an aperture bench that read past the next edge
With the master inverter at 4/1, the 4 GHz flop in retime_supply.sp (its data ~75 ps before the clock edge,
ss_125C_1v71) left mb falling slowly; the slave closed with s at ~0.5 V and STOP sat at 0.5-0.74 V through
the clock's low phase, resolving at the next edge: STOP 68.5 ps apart between the copies on vclk -+ 10 mV
(-3426 fs/mV), while the margin bench read 45 ps there. Two causes: the master inverter (now 4/2), and the
aperture bench, which read q 0.3 ns after a 4 GHz edge, 50 ps past the next one, so a flop whose q moves within
50 ps of its clock counted data taken by the next edge (at ff -40 C with the 4/2 master: "a_rise not bracketed").
benches/retime_aperture.sp now reads q one clock period after the edge (250 and 500 ps), at the next edge.
The quarter-swing rule still does not bound a slow clock-to-output near the sampling instant: at ss -40 C
STOP's clock to q in retime_supply.sp is ~149 ps (the 4 GHz stage's data ~90 ps before its edge; ~127 ps at
ss 125 C), so the flop is still slow to resolve there and its data's timing may reach STOP (the supply
sensitivity's entry below). By hand (meas_reference's stage margins, -40 and 125 C): least 52.6 ps at ss (4 GHz,
falling data, setup side), 45.0 ps at ff -40 C (4 GHz, rising data, hold side), 92.7 ps at tt.

## 2026-12-21 — STOP chain: the figures with the cells as now (benches.blocks --only divider reference, by hand, four corners)
review_o4_retime: 92.4 ps tt, 52.6 ss_125C_1v71, 52.6 ss_n40C_1v71, 45.0 ff_n40C_1v89 (the 4 GHz stage each time:
falling data on the setup side at ss, rising data on the hold side at ff -40 C); the 2 GHz stage >= 137 ps, the
1 GHz >= 190. div2_fmax_ghz 6 / 5 / 5 / 8 GHz; div8_join_max_clk 5 at every corner. (STOP - START) per mV of vdd
behind the clock rail's 25 dB: 13.97 / 13.36 / 20.38 / 7.70 fs/mV (release 1's cells at ss_n40C_1v71 in the same
bench: 138.7, its 4 GHz flop hanging near its sampling instant). What is left at ss_n40C_1v71 (-362 fs/mV of vclk)
is STOP's path, -735 fs/mV (hc_buf's own delay on vclk, -250 fs/mV between the copies' clock edges, and the
4 GHz flop resolving data that reach it ~90 ps before its edge), against START's -373 fs/mV (hc_refin on vclk
and its flop). START's ripple (review_case4_start, limit 0.6 ps) is 0.886 ps p-p at ss_n40C_1v71 (release 1's
hc_retime: 1.18 ps): on the pending list. The divider chain's current (retime_margin.sp, one /32 period):
first hc_div2 0.60 mA, second 0.29 mA, hc_div8 0.065 mA at tt (the plan books 1.5 + 0.8 and 0.5 mA).

## 2026-12-21 — TDC noise measurement: "xst.s does not cross 0.752 V after 0.9595 ns" with the present hc_retime (tt)
benches.blocks --only oscillator tdc_noise at tt_027C_1v80 stopped in benches/meas_tdc_noise.py: its START and
STOP path lists walk hc_refin -> xst.ckb -> xst.ck -> xst.s -> start (and c4 -> xr3.ckb -> xr3.ck -> xr3.s ->
stop), but the slave's n side is now gated by clk itself, so s falls (q rises) before ckb and ck have switched;
ckb and ck now open the master's and the slave's p sides only and are off the rising q's path. Tried: the
slave's n side and its keeper back on ck: review_o4_retime -6.1 ps at ss_n40C_1v71 (-40 C) with 91.5 ps at ff,
so the chain would need its qb delay placed again. Not changed: the path lists (rins -> xst.s -> start and
c4 -> xr3.s -> stop) are the noise measurement's; on the pending list (retime_noise_path). Until they change,
the blocks bench stops at tdc_noise at every corner with these cells.

## 2026-12-21 — hc_buf: duty 46.2 % at ss_n40C_1v71, 47.8 % at ss_125C_1v71 on the core with its per-band tail (row review_duty: 47-53 %)
On the upper bands' swing (2.85-2.98 V differential at the slow corners' lock codes, against 3.43 V before) the
duty read 46.2 / 47.8 / 50.8 / 51.1 % at ss_n40C / ss_125C / tt / ff_n40C (benches.blocks --only oscillator buffer
by hand, at each corner's lock codes; release 1's sizes). Why: the coupling node a took its level from b, the
first stage's own output, so a sat at that stage's trip point and the later stages' trip points and rise-fall
differences added up, more so as the input's swing fell; at ss -40 C the chain also gave no edge below ~0.92 of
the swing (stage 2 at fan-out 1.8 left b short of the rails). Changed: the feedback resistor comes from d, the
third stage's output, so a settles where d is high about half of each cycle whatever the trip points (a
duty-correcting loop around three stages); stage 2 is 8.2/5.4 (fan-out 1.1), the last stage 46/19. Now 49.4 /
50.6 / 50.8 / 49.5 % (same command, four corners); 10.9-12.2 fF on the tank (was 9.9-10.7), 1.39-1.61 mA a buffer
(was 1.44-1.69); clk_div's rising edge 0 to 9 ps later after the tank's crossing (ff_n40C most).
Left: the duty still falls with a larger swing at ss -40 C (about 50.7 / 49.5 / 47.9 % at 0.85 / 1 / 1.15 of the
swing, buffers alone on captured tank waveforms), and the last stage's skew is outside the loop.

## 2026-12-21 — loop bench: the run started 85.5 ps from the lock point at ss_125C_1v71 (100 +- 10 ps asked)
In the whole sign-off's last run the bench stopped at two corners, at ss_125C_1v71 with a start of 85.5 ps
(band 51, fine 58, integ 36.51, held at 4.007384 GHz, reference moved +2.61 ns from the probe's 7 ns). Three
held runs of the deck by hand at that corner (cycles_after 0, cells/ as on main): the probe (reference at 7 ns,
integ 58.5), the same at 9.6128 ns, and that with integ 36.51. The last two gave the same edges to 0.01 ps
(the integrator preset does not show before release), and their cycle-3 STOP edge, 34.1830 ns, is the probe's
cycle-4 edge, 34.1829 ns; vclk (1.5047 V) and vreg (0.8037 V) over the last held cycle, and the held code (58),
agree. So STOP does not move with the reference: the probe's STOP fell 5.29 ns before its START, the shift was
wrapped by one reference period, and the run's release cycle paired START with the next /32 edge, which comes
32 periods of the held tank later, 7.9853 ns, not 8 ns: 14.8 ps sooner. The same wrap at ff_n40C_1v89 (held
5.9 MHz slow) makes +11.8 ps, the other corner that failed. Fix: reference_shift_ns wraps by 32 / f_held;
known-answer tests place the run 100 ps before STOP for held frequencies 7.4 MHz either side of f0.

## 2026-12-21 — loop bench: model_match 47.8 % at ff_n40C_1v89 (limit 20 %), 17.1 % at ss_125C_1v71
With the start fixed (above), signoff sim of the loop bench at the four corners (-j 4 --samples 0) gave
step_error_pct 0.66 / 17.1 / 7.0 / 47.8 % (tt / ss_125C / ss_n40C / ff_n40C); count_errors and
wrong_sign_cycles 0 everywhere. Model and run agreed to 0.1 ps over the held cycles and parted after release:
at ff_n40C the run held fine 56 at 3.994094 GHz (hc_dco's code on ideal rails; the loop's rails put it 5.9 MHz
slow) and walked to 80-83 after release, and the model's phase fell 1.5-2 ps a cycle faster; at ss_125C it held
58 at 4.007384 GHz and walked to 40-44, the model's phase falling slower. Why: the run did not start at the
code at which the loop locks, as the specification asks, but 17-21 codes from it, and the model met that walk
with hc_dco's K on ideal rails, which is not the loop's: two probes 17-21 codes apart on the loop's rails give
316.6 kHz at ss_125C (hc_dco 343.6), 316.1 at ss_n40C (330.8) and 336.3 at ff_n40C (346.3). Fix: a second
probe at the code nearest f0 on the loop's rails, which the run then holds, and K from the two probes (hc_dco's
when they are closer than 8 codes). Then (same command): 4.08 / 0.71 / 1.57 % at tt / ss_125C / ss_n40C
(the walk is now under a code) and 23.4 % at ff_n40C_1v89, still over the limit. There the run held fine 73
(integ 73.57) and the first update stepped the code to 83 (alpha e = 9.4 codes, as the model's logic does),
but the run's phase then fell ~5.0 ps a cycle against the model's ~6.3: the run's frequency moved ~263 kHz a
code over 73..83 within a cycle or two, against 336 kHz between the two held probes (56 and 73) and hc_dco's
346 kHz (48..80, ideal rails). Not found yet whether that is the bank's law above the locking code on the loop's
rails or the regulator's response to a 10-code step within a reference cycle, which a static K cannot carry.
Not changed further in this run. The second probe costs 6.7-9 min a corner under that load: the bench took
37.2-44.0 min a corner.

## 2026-12-21 — blocks bench at ss_n40C_1v71: the TDC's near-tie search did not bracket the boundary
In the run of CI on a clean clone (commit 4367ad1), benches/tdc_ramp.sp's search (pred19 +- 1.6 ps, five
conversions) had every conversion decide START first at ss_n40C_1v71 (phi from -7.31 down to -8.81 ps), so
meas_tdc stopped, the model lacked tdc_step_ps and the blocks bench exited 1 there: every blocks row at that
corner read not measured. With the merged hc_retime (its slave on clk) the boundary lies 2.8-3.0 ps below the
crossings' prediction at that corner (the latch's own offset and the START flop's edge, which the crossings do
not see). The search now spans pred19 +- 4.8 ps in seven conversions (0.075 ps): by hand
(benches.blocks --only tdc) tie_resid -3.04 ps and decide 0.57 ns at ss_n40C_1v71, -0.78 ps and 0.52 ns
(with +-3.2 ps) at tt; about 20 s more a run.

## 2026-12-21 — tdc bench: 8 of 20 mismatch samples stopped at their DC point
In the same CI run, the tdc_dnl row's samples at tt read "Error: 2.88944e+306, 2 out of range for ^" in 8 of 20
(the overflow in hc_ldo_clk's kit resistor expression that stopped the settle bench, notes above). benches/
tdc_ramp.sp sets .nodeset v(vclk)=1.5 with the bandgap's; without the one on vclk (as the settle decks have it)
it was worse: the nominal tt run and 13 of 20 samples stopped (signoff sim tdc --corner tt_027C_1v80 --samples
20, by hand), so the nodeset stays and the samples' DC point is open (pending: tdc_ramp_nodeset).

## 2026-12-21 — regulator bench: the core's admittance windows ended before 3.69 GHz's crossings
benches/reg_core_admittance.sp wanted 13 rising crossings in the 3.5 ns after 9 ns, and its first window's
13 could run past the step at 5 ns below ~3.7 GHz; at ss_125C_1v71 the core ran at 3.695 GHz, at that edge.
The step now comes at 6 ns, the second window at 10 ns and the run ends at 14.7 ns, so both windows hold their
crossings down to 3.0 GHz, the floor below which the core does not count as a load. By hand
(benches.blocks --only regulator stability, 2026-12-21): 3.685 GHz at ss_125C_1v71, which the old windows would
have missed; at tt c_core reads 9.56 pF (8.76 with the old windows: the second window now starts 1 ns later after
the step), g_core 14.48 mS (14.51), both regulators' phase margins unchanged (70.6 and 51.3 degrees).

## 2026-12-21 — tdc bench and hc_ldo_clk's stability bench: DC points that overflowed the xhigh_po law
Failed: 8 of tdc_dnl's 20 samples at tt ("2.88944e+306, 2 out of range for ^" in R_Z, once in R_B) and
benches/reg_clk_loop.sp at ss_n40C_1v71_lowrc (R_Z, 2 mA). Why: the kit's xhigh_po body resistance, r (1.12 -
0.12 sqrt(1 + (1.3 E V)^2)) with E ~ 1/L, falls through zero at ~9 V per um (34 V on R_Z, ~500 V on R_T and
R_B); beyond it the current saturates (R_Z: -7.5 mA at 51 V, -2.6 mA at 2 kV), so a node held by such resistors
alone (oz, R_Z-C_Z; vfb, R_T-R_B) that an iteration throws that far runs off until the expression overflows, and
false DC solutions lie there (vfb -480 V; oz 118 kV). Thrown there two ways. The TDC deck's direct Newton solve
never converged (nominal and 20 samples at tt, the three other corners): the nodeset on vclk alone breaks it
(hc_bias and hc_ldo_clk alone at tt converge without it, not with it), hc_refin and hc_retime on the rail too;
failing, it took hc_ldo_clk's amplifier nodes to ~1e150 V; gmin stepping then found every DC point, but the
error line voided the run. reg_clk_loop's source stepping cannot pass a fold: at -40 C hc_bias has two DC states
at supplies of 0.80-0.88 V, below the range (vref 0.02-0.09 V or 0.19-0.36 V, dc sweep of vdd at
ss_n40C_1v71_lowrc); the jump off the lower one ran off, and at ss_n40C_1v71 (every load's ac) and ff_n40C_1v89
(no load) ngspice's transient operating point stood in unseen. Changed: the TDC deck skips the direct solve
(noopiter): same DC point, figures identical at the four corners and in the 12 samples that ran before.
reg_clk_loop: gmin stepping from the clock-rail decks' nodesets (pg at vdd - 0.8 V, vclk 1.5 V), clean at the
seven corners x nine loads (from zero it converged on vfb = -480 V at tt, 1 mA); ldo_clk_pm_deg moved <= 0.015
deg at the locked corners. Not changed: R_Z and C_Z swapped (R_Z to vss) ends the runaway at oz, but the TDC
deck's direct solve then ran off at vfb in 4 of 21 runs. Now 20 of 20 samples run: tdc_dnl 0.83-1.68 LSB (limit
0.5), a miss of its own; at ss_n40C_1v71_lowrc hc_ldo_clk's margin is 43.0 deg with no load (R5: 45).
reg_clk_step's source stepping (not changed) met the same singular matrix at vfb at ss_n40C_1v71 and
ff_n40C_1v89, and completed.

## 2026-12-21 — loop bench: model_match 20.7 % at ff_n40C_1v89 with K from two rails runs (limit 20 %)
First cut of the rails runs that replace the first probe (benches/settle_chain.sp held at hc_dco's code and at the
code nearest f0, K their slope, the probe at the code nearest f0 by that K): signoff sim loop at ff_n40C_1v89 and
ss_125C_1v71 (-j 1 --samples 0) gave step_error_pct 20.7 % and 6.85 %, count and sign 0; K 341.4 kHz from fine 58
and 74 at ff, where the day's two whole-deck probes had given 312.9 kHz. The same run's model with K 312.9 kHz read
10.6 %, with 290 kHz 3.0 %: at ff the figure moves ~0.36 % a kHz of K. Why: one held run's frequency scatters from
code to code. Seven rails runs at ff over fine 58..85 lie 0.18 MHz rms off their line (-0.22..+0.33 MHz; 74 -> 75
read 0.11 MHz, 67 -> 74 0.37 MHz a code; STOP's and the tank's own crossings agree), the rails still recovering from
the oscillator's start at 40 ns (hc_ldo_clk's slow recovery, above), so a slope over 16 codes scatters by ~15 kHz;
the whole deck's probes scatter as much (the probe and the run held at fine 74 read 370 kHz apart). The record's
13.2 % at ff rested on such a reading. Fix: two more rails runs 12 codes either side of the held code, beside the
probe, and K the least-squares slope through all (four runs over 29 codes at ff: 320.2 kHz, 13.18 %).

## 2026-12-21 — loop bench: a probe without hc_tdc does not tell where STOP falls (not adopted)
benches/loop_pll.sp with hc_pll's hc_tdc replaced by its pin loads (its two pulse generators and the unit inverters
on START and STOP, therm held low), held as a probe, by hand (scratch, cells as on main): a third of the cost (24 s
against 73 s at tt), and at tt the same STOP edges within 0.05 ps and f_held within 15 kHz; but at ss_125C_1v71
its /32 edges came 8 tank periods (2.00 ns) earlier than the whole deck's at the same codes, at ss_n40C_1v71 28
periods (7.0 ns): the dividers start in another state. The reference would be placed nanoseconds off, so the one
probe that places it stays the whole deck; the cheap runs only find the code and K.

## 2026-12-21 — the settle chain's runt at ss_125C_1v71, run again
The finding that the /32 data's falling edge reached the 4 GHz retime flop 33-39 ps before its clock, so that
STOP could dip and rise again (a runt at 24.05 ns in the settle chain run at ss_125C_1v71, band 50), was left
open until the chain ran with the present hc_div2 and hc_retime. In the clean-clone CI run of 2026-12-21 21:51
UTC (commit 7fd79fe) the settle bench's chain counted chain_stop_glitches = 0 and the loop bench's transistor
run stop_glitches = 0 at all four corners (the margin bench reads that stage's falling data 52.6 ps from its
edge at ss_125C_1v71, by hand). The pending row is removed.

## 2026-12-21 — the TDC noise deck's DC point overflowed after a 0.1 um trim of hc_ldo_clk's R_T
With hc_ldo_clk's new mirror (this issue) and R_T trimmed from 69.2 to 69.3 um, benches/tdc_noise.sp stopped at
tt_027C_1v80 with "Error: inf, -inf out of range for -" (benches.blocks by hand, 2026-12-21): the deck's direct
Newton solve from the clock rail's nodeset ran off, as the TDC bench's had (the entry on the xhigh_po law,
above). The seven decks that hold that nodeset with a direct solve first (buf_duty, loop_pll, osc_peak,
reg_supply_tran, tdc_lock_supply, tdc_noise, tdc_noise_refin) now take `.option noopiter`: gmin stepping from
the nodesets. The trim was not kept (R_T stays 69.2 um).
In the clean-clone CI of commit e17aeca (2026-12-21 22:52 UTC) the same overflow stopped benches/settle_chain.sp at
ss_n40C_1v71 ("Error: 4.68455e+165, 2 out of range for ^" in its first, direct solve), and with it the settle
bench and the loop bench's rails runs there: the two settle decks held only the bandgap's nodeset and solved
directly first. They take `.option noopiter` too; the chain then reached its DC point at all four corners
(bands and codes of that run, by hand: vclk 1.487-1.505 V).

## 2026-12-21 — hc_ldo_clk redesigned for the two crossings, not kept: its decks' DC points
A redesign of hc_ldo_clk's pass mirror (XMC 15/0.175 with XMR and XMNC putting its diode's drain 50-100 mV above
vclk, XMD 26 um, XM5 lvt, XCS 8 pF, C_Z 0.25 pF, R_Z on the 2.85 um xhigh_po; branch h/ldoclk, commit e556c7c) met
both crossing misses: 27.8 dB at ff_125C_1v71 (19.3 before) and 48.8 deg with no load at ss_n40C_1v71_lowrc (43.0),
and every blocks row at the four locked corners and the three crossings (the whole blocks bench by hand at each,
2026-12-21). It was merged and taken out again the same evening. Its DC points were not robust in the decks
that solve directly first: R_T at 69.3 um made tdc_noise.sp overflow at tt, at 69.2 um tdc_lock_supply.sp
overflowed at ff_125C_1v71, and a DC-only scan of the 13 blocks decks that hold the cell found failures at
every R_T from 69.1 to 69.7 um but 69.35 and 69.5. Gmin stepping from the nodesets (noopiter) in those decks gave
the same figures at tt where the direct solve converged, but in the clean-clone CI of 626b753 (2026-12-21 23:13
UTC) its dynamic stage overflowed in loop_pll.sp's probe at ff_n40C_1v89 (then true gmin stepping converged,
but the error voids the run), and in the CI of e17aeca settle_chain.sp overflowed at ss_n40C_1v71 and
ff_n40C_1v89 before it took noopiter. Cause in both: nodes held only by xhigh_po resistors (R_Z's far node,
the feedback divider's middle) that a Newton step throws past the law's zero of resistance. The present cell
and decks are those of the CI run of 7fd79fe, where every deck reached its DC point; the crossings stay
pending. The durable fix is a DC start that does not depend on the solver's path: nodes of hc_ldo_clk that no
Newton step can throw that far (an R_Z on the amplifier's side of C_Z, a divider with a low-impedance tap), or
an initial transient from power-up for every deck that holds the cell.

## 2026-12-22 — hc_osc_core layout: rule families missed on the way to a clean DRC (layout/hc_osc_core.py)
Each checked with the kit's KLayout deck and Magic's full rules on the GDS (the decks that the sign-off's drc runs).
- met1 spacing (met1.2): a riser drawn from the diffusion's edge met the S/D stripe's own met1 0.065 um short of it
  (XMSW's 200 drains and sources, 437 markers): risers now start inside the finger.
- via enclosure on two adjacent edges (via.5a, m2.5, met3.4): 0.26 um wires with a via1 at their end, and 0.3 um
  met3 gate lines over a via2 (Magic wants 0.065 of met3): via pads of 0.32 um, wires 0.085 past their end via,
  gate lines 0.4 um.
- cut length (via.1a_b): the pair's source vias and XMSW's drain vias on the shared sf bus fell 55 nm apart and merged
  into 0.205 um cuts: the two sets now sit at different heights on the bus.
- implant and LVT slivers (nsdm.1, lvtn.2) between the middle coarse rows' switches 0.6 um apart: one implant a row.
- a lone driver at the array's 35th column reached past its row's n-well and implants (diff/tap.8 and .10, nwell.1,
  LU.3, 407 markers): 36 columns, the last one empty.
- met2 spacing (met2.2): a 0.32 um via pad on the 0.34 um control bundle: bundle pads 0.26 um across the line.
- the coarse rows' x and y lines first shared one height band: x at 3.0 um and y at 2.8 um, both 0.3 um wide,
  overlapped and shorted x to y in the single-bit rows (LVS: res_xhigh_po 8 against 12); now 0.29 um on a 0.43 pitch.

## 2026-12-22 — hc_osc_core layout: LVS opens, first pass
signoff extract: tp and tn each lacked 6 MIM top plates (the coarse comb fingers stopped 0.64 um short of the strap)
and band_5 lacked XMFP's and XMFN's gates (their met2 line reached the pin strip's met1 with no via1). Fixed; then
571 devices and 137 ports match.

## 2026-12-22 — hc_osc_core extracted: tank capacitance 4x the schematic's estimate; band 63 12 % low
The schematic carried 20 fF a side (and 30 fF on sf) as estimated wire load. First extraction: tp 241 fF of wiring,
111 fF of it to vss. Per-capacitor via stacks to a met4 comb in the fine bank made ~55 fF of that: the fine
capacitors now sit against the straps on one met1 tank line a half-row (212 fF, 86 fF to vss). By hand at tt
(benches/osc_free.sp through benches.deck, fine 0, extracted core against the schematic without wire loads): band 63
3.907 GHz against 4.446, band 0 3.341 against 3.530. The extracted core without its wiring capacitors ran band 63
at 4.478 GHz, so the devices were not the cause. Why: each open coarse unit was bypassed by 5.9 fF of wiring between
its switch's x and y stripes (li and met1 side by side at minimum pitch over 4 um fingers), 89 fF differential over
63 units. Changed: the switches' x columns carry met1 over the upper half of the finger only and the y columns
over the lower half, x lines cross the one half and y lines the other: 3.0 fF a unit; band 63 at 4.014 GHz, band 0
unchanged (range 1.20 against the schematic's 1.26). What remains at band 63, ~145 fF differential against the
schematic: ~58 fF of fixed wiring to ground (straps, arms and pair ~43 fF a side to vss, fine bank ~33 and 9 to its
controls, sf 21), 18 fF tp-tn, ~70 fF in the open units (x-y 3.0 fF each, and Magic's ~1.1 fF a MIM between the top
plate's met4 and the bottom plate, which the kit's own generated MIM extracts too). Not changed: XCF (153 fF
differential) is the design's knob for it; not resized here, since the core's bench is not written yet.

## 2026-12-22 — hc_osc_core layout, first drawing: 11,976 coupling capacitors and 212 fF on each tank node
Failed: the first extraction held 1,279 MOSFETs and 11,976 coupling capacitors, 8,001 of them between fine controls
(every fc_k crossed every other one: the 127 fine drivers sat in one array under the bank and fanned out to their
cells through nested met1 wires), and osc_free at tt (band 0, fine 0 then 127) ran 146 s against 15 s on the schematic
(the lead's run); tp and tn carried 212 fF of wiring each (86 fF to vss), sf-sl 172 fF, an open coarse unit 3.0 fF
between x and y. Why: the drivers far from their cells; 58 um straps the core's full height, with the tail between
the pair and the banks; every MIM's top plate under a met4 comb, which Magic counts against the bottom plate; x and
y lines side by side over the switch rows; XMSW in 200 fingers and the coarse switches in 8. Changed (layout/
hc_osc_core.py, second drawing): each fine cell's inverter sits beside its two capacitors, fc an li bar of ~3.6 um,
and each column's 16 fineb lines climb from the pins as a staircase that crosses nothing; the tail above the pair
(XMSW 50 x 20 um, drains down, sources up); the coarse switches 4 x 8 um with staggered contacts (x on met1 over li
pads, y on li) and x buses only in some gaps, y buses only in the others; MIM blocks on shared bottom plates with a
small met4 pad a MIM and met5 fingers off 2.5 um met5 straps beside the pair (arms of 15 um, 48 before); the pair's
drains with met1 over the upper half only (tp-sf 20.3 -> 10.3 fF); the fine spines 4 um apart (0.8 um put 5.5 fF
between tp and tn). signoff extract, same day: 877 MOSFETs, 2,146 coupling capacitors (fc-fc 182, fineb-fineb 254),
tp 149.3 / tn 149.8 fF (vss 48.8, tn 22.8, cx 56.1, sf 10.3, fc 9.0), sf-sl 80.0 fF, x-y 1.45 fF a unit, 21,618 um2.
Not met: the goal of 100 fF a side. Magic counts metal over a capm against the bottom plate (met4 about 0.08 fF/um2,
met5 0.02): 0.5 fF a MIM's pad and 0.3 fF of finger, 56 fF of cx a side, capacitance that switches with its unit
rather than fixed; the pair's own wiring 27 fF and the fixed capacitor's arms 5 fF; the fine bank's 127 gate
contacts 21 fF and its teeth 13 fF; straps, fingers and spines ~25 fF to vss (by removing one part at a time from
a copy and extracting it with Magic). Simulation time, osc_free by hand at tt on this machine with other sessions'
runs beside it: schematic 12-21 s, extraction 28-41 s (2.0-2.8x; ngspice's own totals 12.4 against 28.2 s). Most of
it is instances: a copy of the extraction with the 252 coarse-switch fingers joined into 6 devices ran in 20.7 s at
the same frequency (within 0.1 MHz), one with no coupling capacitors in 29.2 s.

## 2026-12-22 — hc_osc_core layout: Magic drops a via4 stacked on a MIM's via3
With one via4 on the 3 x 3 via3 array over each unit MIM's capm (up to the met5 finger), LVS found every unit MIM's
top plate a net of its own ("port tp lacks ... top plate", 126 nets c1_...). Magic's mimcc (via3 over capm) takes
no via4 above it; the fixed capacitor's halves still matched, as their met4 arm joins them on met4. A lone via3 over
a capm fails Magic's MiM contact width (0.32 um once grown). Now each unit MIM has a 2 x 2 via3 cluster at one end
of a 2.16 x 1.18 um met4 pad and the via4 at the other: LVS matches, DRC clean.

## 2026-12-22 — hc_osc_core: XCF re-centred on the second drawing's extraction
With XCF's halves at 6.08 um the core bench ran f_high 3998 MHz at ss_125C_1v71 (by hand, osc_free band 63, fine 127:
102 MHz short of 4100) and f_low 3636 MHz at ff_n40C_1v89. Halves of 4.40 um gave margins 321.6 / 145.5 / 186.0 /
126.8 MHz at tt / ss_125C / ss_n40C / ff_n40C (signoff sim ... core, -j 2 --samples 0); 4.50 um (cells/
gen_hc_osc_core.py, CF_HALF) balances the two ends: 308.3 / 131.8 / 172.0 / 134.1 MHz, f_high 4231.8 MHz at
ss_125C_1v71, f_low 3765.9 MHz at ff_n40C_1v89 (range 1.259 at tt, the schematic's 1.26). The blocks bench's rows
(fine step, band overlap, start-up gain, tank peak) were not run on the extraction here.

## 2026-12-22 — hc_osc_core: coarse switches in 2 fingers of 16 um, and XCF re-centred again
Failed: CI time. The blocks bench at tt on the second drawing's extraction took 1988 s of CPU against ~1230 s on the
schematic, and the coarse switches' 252 extracted fingers were about 12 s of a 30 s osc_free run. Changed: a unit's
switch is 2 fingers of 16 um (cells/gen_hc_osc_core.py, W_CS, NF_CS; x on the shared middle drain, y on the two outer
sources), drawn so in layout/hc_osc_core.py: the four rows twice as tall and half as wide, every unit with x in its
middle (no alternation: a device of n units has n x columns and n + 1 y columns), three bits' gate taps moved so that
no two met3 gate lines come within 0.3 um and bit 3's riser misses fon's jog (the first LVS merged bg_0/bg_1,
bg_4/bg_5 and bg_3/fon; the script now asserts it). signoff extract: 751 MOSFETs (877), 2,142 coupling capacitors
(2,146), x-y 1.45 fF a unit (as before). The price: the bank and the straps are 32 um taller (129 x 199.6 um, was
167.5; 25,721 um2) and tp and tn carry 58 fF each to vss (48.8), 158 fF in all (149); the drawn junctions per unit are
x 4.48 um2 (as before) and y 5.44 (4.96), while the schematic's formula for a lone unit gives y 9.28 um2 against
6.96, which moved its f_high at ss_125C_1v71 from 4541.3 to 4490.6 MHz (benches.core by hand on cells/; f_low
3400.8 -> 3400.9). osc_free at tt, band 0, fine 0 then 127, three runs side by side by hand (2026-12-22): schematic
25.3 s, the second drawing's extraction 41.2 s (1.63x), this one 32.9 s (1.30x). XCF's halves 4.50 -> 4.30 um (the
extraction, by hand, gave 106.1 / 144.6 MHz high / low margins at 4.50 and 129.0 / 132.5 at 4.32): core bench
(signoff sim ... core --corner C -j 2 --samples 0) margins 307.2 / 132.8 / 172.7 / 130.4 MHz at tt / ss_125C /
ss_n40C / ff_n40C, f_high 4232.8 MHz at ss_125C_1v71, f_low 3769.6 MHz at ff_n40C_1v89.
By hand on this extraction (osc_startup.sp and osc_peak.sp through benches.meas_oscillator, the extracted core with
the other cells of cells/): start-up gain 2.66 at ss_125C_1v71, band 0; tank peak at ff_n40C_1v89 1.928 V at band 31
(fine 0; 1.925 at fine 127) and 1.909 V at band 63 (fine 0; 1.907 at fine 127).

## 2026-12-22 — benches: KLU for every block deck, taken out again
Failed: with `.option klu` added to every deck without a noise analysis (commit e82ccaa), the clean-clone CI at
9663c8f stopped the blocks bench at ff_n40C_1v89: benches/osc_peak.sp at band 0, "Timestep too small; initial
timepoint", after a DC point with xdut.xcore.cx_4 at 8.1e7 V and bb_4 at -2.36 V (the extracted core's bit-4 bias
nodes, tied to their driver through xhigh_po segments). The same composed deck with the default sparse solver put
cx_4 at 3e-6 V and ran (by hand, 2026-12-22). Why KLU was tried: on the first drawing's extraction (11,976 wiring
capacitors) it ran osc_free 2.3x faster; on the third drawing's (2,142) it ran 57 s against 59 s with the default,
and on the schematic's blocks bench it gave the same time. Changed: the block decks keep the default solver
(benches/deck.py); the loop-level decks keep the KLU that they had before.

## 2026-12-22 — settle bench: the DC point's direct solve overflowed at ss_n40C_1v71, then stepping converged
In the clean-clone CI of 9663c8f (the drawn core extracted: the lock codes moved to band 51, fine 77 at
ss_n40C_1v71) benches/settle_loop.sp's probe printed "Error: 8.44695e+257, 2 out of range for ^ in line
b.xldoc.xrbot.x0.brbody" (hc_ldo_clk's divider resistor, the xhigh_po law thrown off by a Newton step, as in the
entries above) and the bench stopped, as every ngspice error stopped a run. The log shows ngspice dropping that
attempt, then "True gmin stepping completed"; the same deck by hand ran its transient from that DC point, and with
`.option noopiter` it reached the same point with no error (2026-12-22). Changed: benches/deck.py counts such an
overflow as recovered, and says so on the bench's output, only when a stepping method completes after it; an
overflow after the DC point, or any other error, still stops the run (known-answer tests in tests/test_deck.py).
This is the failure mode of dc_point_exposure (signoff/pending): the runs no longer stop on it, but the decks' DC
start still rests on the solver's path.

## 2026-12-22 — hc_osc_core layout: the drawn coarse bank broke its binary weights (band overlap 20.8 % at a carry)
Failed: the bands bench (benches/bands.py: each code its own transient of hc_dco on its supply chain, every carry of
bits 0-5 in each half and every pair reaching 3.90-4.10 GHz) on the third drawing's extraction read a least overlap of
20.8 % at ss_n40C_1v71 and 21.8 % at ss_125C_1v71 (both at 23 -> 24, a bit-3 carry; 47 -> 48, bit 4, 22.9 and 23.4 %),
38.4 % at tt and 51.9 % at ff (signoff sim by hand, 2026-12-22), against 30 %. The blocks bench's band_overlap, from a
tuning law fitted through six anchor bands, read 38.0-70.7 % and could not show it.
Why: each bit's switch nodes cx_k, cy_k carried wiring that did not grow with its 2^k units: the x and y buses from
the switch rows on the axis out past the straps to the MIM blocks, the verticals down to the bias band and the
couplings between bits' buses (28-31 fF on bit 0's nodes, 4 fF a unit on bit 5's). An open unit is its MIM in series
with what its switch nodes carry, about 20 fF of switch besides the wiring, so the low bits switched too little.
Small-signal at 4 GHz on the extraction (an AC deck by hand, tt, not kept): bits 0-5 switched 0.72, 1.43, 3.28, 7.34,
15.64 and 32.06 units (the schematic 0.98 ... 32.10); the carries 15 -> 16 and 47 -> 48 stepped 1.55 and 1.69 units.
The extraction's switches (their ad and as, read by a script) showed a second cause: y's junction was 9.12 um2 a unit
on bits 0 and 1 and 5.06 on bits 4 and 5, as a device of n units had n + 1 y strips (the schematic gives every unit
9.28).
Changed (the fourth drawing, the first attempt at this): the coarse bank is 63 identical units. The switches are a
stack of 63 islands on the axis, fingers along x, one island a unit with its own two y strips (as the schematic's
junction areas: 9.12 um2 a unit on every bit, extracted); the MIMs stand in three columns a side under the widened
straps, unit s in row s // 3 and column s % 3, its x and y lines at its own island's height to its own plates; units
are filled in code order from the bottom, so a bit's islands are consecutive (one gate spine) and its plates adjacent,
joined plate to plate by met3 bridges; capm stays 1.35 um from another bit's plate (capm.11). The bias resistors stand
outside the straps, 3 um from one of their bit's plates, with bb_k round the outside. AC on the new extraction: 0.92,
1.90, 3.90, 7.90, 15.90, 32.13 units; carries 1.08 and 1.17. The bands bench (same way): least 60.8 / 50.6 / 49.8 /
68.2 % at tt / ss_125C / ss_n40C / ff_n40C. Costs: every unit now carries the schematic's two y strips (bits 4 and 5
had 5.06 um2 a unit), which adds to an open unit's capacitance, and f_high fell ~40 MHz; XCF's halves 4.30 -> 4.10 um
re-centred it: core_tuning 295.5 / 112.5 / 153.7 / 110.8 MHz (signoff run signoff/hairline_core.toml, SIGNOFF PASS;
307.2 / 132.8 / 172.7 / 130.4 before). By hand on the blocks bench (signoff sim, ff and ss_125C): tank peak 1.940 V at
ff, band 31 (1.928 before), start-up 2.67 at ss_125C, band 0. Area 25,312 um2 (25,721), 129 x 196.2 um.
