* hc_ldo_clk — PMOS low-dropout regulator for the clock rail vclk = 1.50 V: an integrating error amplifier
* drives a cascoded current mirror whose output is the pass device, so the pass gate rides on vdd and its
* drain-source ripple is cancelled by the mirror's matched diode; the rail's 300 pF of MOS decoupling is the
* loop's dominant pole, a derivative path from vclk into the mirror's driver answers a load step within ~1 ns,
* and a constant bleed of 1.2-2.5 mA keeps the pass device conducting while the rail is unloaded.
* Ports, in order: vdd (1.8 V +-5 %); vss; vref (0.800 V from hc_bias, gate load only); en (logic,
* active high: 0 turns the pass off and vclk falls); vclk (1.50 V = vref (R_T + R_B)/R_B at 6-8 mA, up to
* 8 mA to hc_buf, hc_retime and the START reference buffer; ~1.52 V unloaded).
* Budget (the plan, Blocks: hc_ldo_clk; finding B1): rejection >= 25 dB at 1 MHz at every corner
* (1.71 V included); 8 mA load; 0.3 mA own (at 8 mA; the bleed takes 1.2-2.5 mA more: below); phase margin
* >= 45 deg from no load to 8 mA (design review of release 1, R5). Clock-rail budget (set with the
* transistor loop): a 0 -> 6 mA load step in 1 ns, and back, moves vclk by <= 50 mV, and
* vclk is within 5 mV of its final value 10 ns after the step.
* Measured by: the blocks bench, benches/meas_regulator.py: benches/reg_psrr.sp (vclk_psrr_1mhz_db, vclk_v,
* ldo_clk_ma), benches/reg_clk_step.sp (vclk_step_mv, vclk_settle_ns, vclk_release_mv,
* vclk_release_settle_ns, ldo_clk_idle_ma) and benches/reg_startup.sp; benches/meas_stability.py:
* benches/reg_clk_loop.sp (ldo_clk_pm_deg, ldo_clk_ugf_mhz: every loop cut at vclk, Middlebrook's double injection).
* Loop: vclk -> R_T/R_B (C_FF: the full swing at > 2 MHz) -> pair XM1/XM2 -> o1 (integrator; R_Z C_Z zero at
* 45 MHz) -> XM5 sinks the mirror's diode current -> XMD/XMC -> XMP (x 44) -> vclk on 285 pF; and vclk -> XCS
* -> s5 -> XM5's source (the derivative path, above ~45 MHz as strong as the main one).
* Decoupling: 296 pF of nfet_01v8 gate (7.7 fF/um2, 38,480 um2 of gate, ~0.05 mm2 drawn): 285 pF to vss
* (XCO), 11 pF to s5 (XCS, the derivative path); L = 4 um keeps the channel's own RC under 0.1 ns.
* Stability (benches/reg_clk_loop.sp, every loop cut at vclk, no load to 8 mA): the earlier keeper (the bleed
* switched off by a copy of XM5's current) was a second path from o1 to vclk with its own pole and cost 15 deg
* at 1-2 mA, and the crossing rose to ~200 MHz at 8 mA: 32-53 deg over the corners. With the constant bleed,
* R_Z 12 kohm and XCS 11 pF: least 50.9-51.3 deg over the loads, crossing 39-187 MHz (benches.blocks --only
* stability by hand at the four corners, 2026-12-21; figures of record: ldo_clk_pm_deg, ldo_clk_ugf_mhz).
.subckt hc_ldo_clk vdd vss vref en vclk
XMI1 enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enb = not en
XMI2 enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same inverter
* Bias from vref: unit I_B = (vref - V_GS)/R_B ~ 3.6 uA at tt (2.1-3.8 uA over the corners).
XMB1 pb vref sb vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ source follower of vref onto R_B
XRB sb vss vss sky130_fd_pr__res_xhigh_po_0p69 L=20  $ R_B ~ 63 kohm
XMB2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS diode: one unit
XEN1 pb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ en = 0: every PMOS source off
XMT ts pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16  $ tail 16 units ~ 56 uA: gm1 ~ 0.29 mS a side
XMIR q pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4  $ bleed reference I_R = 4 units ~ 14 uA into q (8-15 uA over the corners)
XMIC nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one unit for the cascode's bias
XMNB nb nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ its NMOS diode
XMNC vcb nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit out of vclk through XMR
XMR vcb vcb vclk vclk sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ vcb = vclk - V_SG: XMC's source (da) sits ~at vclk, so XMD sees the pass device's V_SD
* Error amplifier: PMOS pair (inputs at 0.8 V, wells on their sources), NMOS mirror; o1 integrates on C_Z.
XM1 dm vref ts ts sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2  $ vref input; own n-well on ts: no body path from vdd into vref
XM2 o1 vfb ts ts sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2  $ feedback input; o1 rises when vclk falls
XM3 dm dm vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror diode
XM4 o1 dm vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror output: DC gain gm1 r_o ~ 25 (vclk 1.52 V unloaded, 1.50 V at 8 mA)
XRZ o1 oz vss sky130_fd_pr__res_xhigh_po_0p69 L=3.8  $ R_Z ~ 12 kohm: gain gm1 R_Z ~ 3.4 above 45 MHz, crossing 40-190 MHz; 18 kohm crossed at 220 MHz at ff, 8 mA (36 deg)
XCZ oz vss sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1  $ C_Z 0.29 pF: zero at 45 MHz; 0.43 pF (30 MHz) gave 6 deg more and 4-5 ns more settling after a load step
XEN3 o1 enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ en = 0: o1 low, no drive
* Mirror driver: XM5 sinks the diode current; its source s5 takes the derivative of vclk through XCS.
XM5 pgc o1 s5 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 30-60 uA unloaded (the bleed), ~215 uA at 8 mA; common gate for XCS's current
XR5 s5 vss vss sky130_fd_pr__res_high_po_5p73 L=3.4  $ R_5 ~ 300 ohm: linearises XM5, and is the node XCS drives
XCS s5 vclk s5 vss sky130_fd_pr__nfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=18  $ 11 pF vclk -> s5: a 20 mV/ns droop drives 0.2 mA into s5 at once; 15 pF crossed 10 % higher (-5 deg at 8 mA)
* Pass mirror: diode XMD with cascode XMC (V_SD matched to the pass device), pass XMP = 46 x XMD by size.
XMD da pgc vdd vdd sky130_fd_pr__pfet_01v8 W=13 L=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ diode at the pass device's density: ~215 uA at 8 mA and the bleed (K = 44), pgc pole ~ 300 MHz
XMC pgc vcb da vdd sky130_fd_pr__pfet_01v8 W=13 L=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ cascode: V_SD(XMD) ~ V_SD(XMP), so vdd ripple moves both alike (cell alone 32-39 dB at 1 MHz)
XEN2 pgc en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ en = 0: pass gate at vdd
XMP vclk pgc vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=60  $ W = 600: 9.3 mA (8 mA and the bleed) at V_SD = 0.21 V, ss -40 C (V_SG 1.23 V); gate 0.6 pF
* Bleed: I_R into XNQ, x 100 onto vclk (x ~150 at V_DS 1.5 V with L = 0.15) at every load: 1.2-2.5 mA over the
* corners. A constant sink is no path of the loop, so crossing and margin follow the load smoothly; L = 0.5 (an
* exact x 100, 0.9-1.6 mA) left 46-48 deg with no load, as did 70 in place of 100.
XNQ q q vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ bleed diode
XNK vclk q vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=100  $ bleed: the pass device carries >= 1.2 mA with no load, so its gate is already near its 6 mA point (a 0 -> 6 mA step moves vclk 24-45 mV, not 120-340)
* Feedback divider 1.89: vclk = 1.51 V at zero error; the finite gain leaves 1.52 V unloaded, 1.50 V at 8 mA.
XRT vclk vfb vss sky130_fd_pr__res_xhigh_po_0p69 L=70  $ R_T ~ 220 kohm
XRBOT vfb vss vss sky130_fd_pr__res_xhigh_po_0p69 L=78.6  $ R_B ~ 248 kohm: 3 uA
XCFF vclk vfb sky130_fd_pr__cap_mim_m3_1 W=22 L=22  $ 1 pF across R_T: the pair sees ~0.9 of vclk's swing above 2 MHz
* Decoupling: the loop's dominant pole.
XCO vss vclk vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=463  $ 285 pF (37,000 um2 of gate)
Cwo1 o1 vss 10f  $ wire load (estimate), removed once drawn
Cwpg pgc vss 50f  $ wire load (estimate), removed once drawn: gate strap across the 60 fingers
Cwck vclk vss 200f  $ wire load (estimate), removed once drawn: clock rail strap
.ends hc_ldo_clk
