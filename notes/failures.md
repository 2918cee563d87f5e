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
model/logic_power.py (sky130_fd_sc_hd tt Liberty, 125 MHz, activity of a locked loop simulated on the netlist):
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
sits at vreg, so the tank's large-signal capacitance moves with vreg. Not met; reported to the lead:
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
benches set .nodeset on the bandgap's PMOS gates and model/meas_regulator.py fails if the AC bench's DC point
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
