* hc_bias — bandgap bias: a current-mode (sub-1 V) bandgap with its own amplifier and start-up gives
* the 0.800 V reference vref (RC-filtered on chip) and a supply- and temperature-flat bias current.
* Ports, in order: vdd (1.8 V +-5 %); vss; en (logic 0/1.8 V, active high: 0 turns every branch off and
* lets vref fall to 0); vref (0.800 V, output, drives gates only: hc_ldo and hc_ldo_clk error
* amplifiers); ib_ldo (bias current OUT of this port, sourced from vdd: ~12 uA at tt (2 x the core
* branch current I = V_T ln8/R1 + V_A/R2A), into hc_ldo's diode-connected nfet at ~0.5-0.9 V).
* Budget (the plan, Blocks: hc_bias): 0.2 mA; vref 0.800 V, supply-independent, RC-filtered; vref
* rejection >= 30 dB from 100 kHz to 10 MHz.
* Measured by: the blocks bench, benches/meas_regulator.py (benches/reg_psrr.sp: vref_v, vref_psrr_min_db,
* bias_ma), and its start-up in benches/reg_startup.sp.
* Loop: XM5..XM10 hold the emitter nodes na = nq (Q1 1x, Q2 8x with R1) equal by driving the PMOS
* gates pg; each branch carries V_T ln8/R1 (PTAT) + V_BE/R2 (CTAT); XMP3 copies it into R3:
* vref = R3 (V_T ln8/R1 + V_BE/R2), flat to +-3 mV from -40 to 125 C with R2A/R1 = 11.6, R3/R2A = 0.57.
.subckt hc_bias vdd vss en vref ib_ldo
* Enable: en = 0 holds the PMOS gates at vdd and the amplifier tail off.
XMI1 enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enb = not en for the pull-downs
XMI2 enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same inverter
XMEN1 pg en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ en = 0: pg = vdd, every mirror off
XMEN2 nt enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ en = 0: amplifier tail bias held at 0
* Mirrors: one unit (I ~ 6 uA) each; lvt for 0.3 V of drain headroom above V_BE = 0.82 V at -40 C, 1.71 V.
XMP1 na pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ Q1 branch: L = 2 keeps r_o ~ 3 Mohm, the loop gain ~ 60 dB
XMP2 nq pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ Q2 branch, same device as XMP1 (na = nq, so equal V_DS)
XMP3 vref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ output copy into R3: vref's rejection 37-40 dB, least over 100 kHz-10 MHz
XMP4 ib_ldo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2  $ ib_ldo = 2 units, ~12 uA out to hc_ldo
XMP5 nt pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ amplifier tail bias: 1 unit into XM10
* Bandgap core: substrate PNPs (collector and base on vss).
XQ1 vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40  $ 1x: V_BE ~ 0.71 V at 27 C, 2.5 uA
XQ2 vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8  $ 8x: dV_BE = V_T ln 8 = 54 mV across R1 at 27 C
XR1 nq qe vss sky130_fd_pr__res_xhigh_po_0p69 L=6.2  $ ~20 kohm: PTAT current V_T ln8/R1 ~ 2.7 uA at 27 C
XR2A na vss vss sky130_fd_pr__res_xhigh_po_0p69 L=71.9  $ ~227 kohm: CTAT current V_BE/R2 ~ 3.1 uA; R2/R1 cancels dV_BE/dT
XR2B nq vss vss sky130_fd_pr__res_xhigh_po_0p69 L=67.2  $ 6.5 % below R2A: the all-off and diode-off states are not balanced, so the loop always climbs out of them
XR3 vref vss vss sky130_fd_pr__res_xhigh_po_0p69 L=41.15  $ ~131 kohm: vref = 0.800 V from one unit current
XCF vref vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32  $ 2 pF across R3: 600 kHz pole, vref within 1 % ~1.5 us after en
XCA na vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5  $ 50 fF on the 1x node to match Q2's larger junction: no fast positive-feedback ring at start
* Amplifier: lvt pair (common mode = V_BE, 0.5-0.82 V), PMOS mirror load referenced to vdd like pg.
XM5 d5 nq tl vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ non-inverting input (nq): V_GS ~ 0.35 V at 125 C leaves the tail 0.15 V
XM6 pg na tl vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ inverting input (na); drain is the output pg
XM7 d5 d5 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror diode, same device as XMP1: no systematic offset at balance
XM8 pg d5 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror output
XM9 tl nt vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2  $ tail = 2 units (self-biased through XMP5, XM10)
XM10 nt nt vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail mirror diode
XCC pg vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20  $ 0.8 pF pg to vdd: dominant pole, and pg follows vdd above it (rejection)
* Start-up: st is high until the core carries more than ~half its running current (XMS2 against
* XRS1), and XMS3 pulls pg down gently meanwhile; no DC solution is left below that current.
XMS1 sr enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ en = 1 connects the start-up pull-up
XRS1 sr st vss sky130_fd_pr__res_xhigh_po_0p35 L=270  $ ~2 Mohm: a defined ~0.85 uA pull-up on st
XMS2 st nt vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ senses 1/4 of the tail bias: beats the pull-up only above ~3.4 uA a unit, where the amplifier's inputs are in range
XMS3 pg st vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak kick: brings the loop up without the overshoot that made it ring
XMS4 st enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ en = 0: no kick
Cwv vref vss 20f  $ wire load (estimate), removed once drawn
Cwp pg vss 10f  $ wire load (estimate), removed once drawn
Cwi ib_ldo vss 20f  $ wire load (estimate), removed once drawn: route to hc_ldo
.ends hc_bias
