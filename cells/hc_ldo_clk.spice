* hc_ldo_clk — PMOS low-dropout regulator for the clock rail vclk = 1.50 V: a two-stage error
* amplifier drives the diode of a PMOS current mirror whose output is the pass device, so the pass
* gate is tied to vdd through the diode and supply ripple reaches vclk only through the pass
* device's drain conductance, which the loop (crossing 15-25 MHz) then divides.
* Ports, in order: vdd (1.8 V +-5 %); vss; vref (0.800 V from hc_bias, gate load only); en (logic,
* active high: 0 turns the pass off and vclk falls); vclk (1.50 V = vref (R_T + R_B)/R_B, up to 8 mA to
* hc_buf, hc_retime and the START reference buffer).
* Budget (the plan, Blocks: hc_ldo_clk; finding B1): rejection >= 25 dB at 1 MHz at every corner
* (1.71 V included); 8 mA load; 0.3 mA own.
* Measured by: the blocks bench, model/meas_regulator.py: benches/reg_psrr.sp (vclk_psrr_1mhz_db,
* vclk_v, ldo_clk_ma) and benches/reg_startup.sp.
* Stability: the first stage's output o1 is the dominant pole (C1); the mirror's diode node and vclk
* follow; R_S C_S adds the zero that keeps >= 29 deg of phase margin down to a 0.5 mA load (63-67 deg at 8 mA).
.subckt hc_ldo_clk vdd vss vref en vclk
XMI1 enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15  $ enb = not en
XMI2 enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15  $ same inverter
* Bias from vref: I_B = (vref - V_GS)/R_B ~ 6 uA (+-30 % over corners; only the loop's speed follows it).
XMB1 pb vref sb vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1  $ source follower of vref onto R_B
XRB sb vss vss sky130_fd_pr__res_xhigh_po_0p69 L=20  $ R_B ~ 63 kohm
XMB2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1  $ PMOS diode: pb for the first-stage tail
XEN1 pb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15  $ en = 0: tail off
* First stage: PMOS pair (inputs at 0.8 V), NMOS mirror; o1 rises when vclk falls.
XMT ts pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1  $ tail ~6 uA
XM1 dm vref ts ts sky130_fd_pr__pfet_01v8_lvt W=10 L=2 m=2  $ vref input; body on the sources (own n-well): no body-effect path from vdd into vref
XM2 o1 vfb ts ts sky130_fd_pr__pfet_01v8_lvt W=10 L=2 m=2  $ feedback input; L = 2 for ~45 dB of DC loop gain
XM3 dm dm vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 m=2  $ mirror diode
XM4 o1 dm vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 m=2  $ mirror output: o1 = 0.5-0.7 V, the gate of XM5
XC1 o1 vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11  $ 0.24 pF: dominant pole; crossing 15-25 MHz at 8 mA, loop gain 26-30 dB at 1 MHz
XEN3 o1 enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15  $ en = 0: o1 low, no drive
* Second stage: XM5 sinks the diode current of the pass mirror (ratio K = 200/3 = 67).
XM5 pgc o1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=4  $ up to ~120 uA at 8 mA load
XMD pgc pgc vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 m=3  $ mirror diode: pass gate tied to vdd through 1/gm (~3 mS at 8 mA): ripple-free V_SG
XEN2 pgc en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15  $ en = 0: pass gate at vdd
* Pass device.
XMP vclk pgc vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 m=200  $ W = 2000: 8 mA with V_SD = 0.21 V at 1.71 V; gate 1.9 pF keeps the diode pole > 70 MHz
* Feedback divider 15/8.
XRT vclk vfb vss sky130_fd_pr__res_xhigh_po_0p69 L=70  $ R_T ~ 220 kohm
XRBOT vfb vss vss sky130_fd_pr__res_xhigh_po_0p69 L=80  $ R_B ~ 252 kohm: vclk = 0.8 V x 150/80 = 1.50 V, 3 uA
XCFF vclk vfb sky130_fd_pr__cap_mim_m3_1 W=5 L=5  $ 50 fF across R_T: zero at ~15 MHz, +10 deg at the crossing
* Output decoupling.
XCO vss vclk vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 m=3  $ ~9 pF right at the pass drain (high-frequency current of the buffers)
XRS vclk vs vss sky130_fd_pr__res_high_po_5p73 L=2.25  $ R_S ~ 200 ohm
XCS vss vs vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 m=60  $ C_S ~ 190 pF: R_S C_S zero at ~4 MHz holds the light-load phase margin
Cwo1 o1 vss 10f  $ wire load (estimate), removed once drawn
Cwpg pgc vss 50f  $ wire load (estimate), removed once drawn: gate strap across the 200 fingers
Cwck vclk vss 200f  $ wire load (estimate), removed once drawn: clock rail strap
.ends hc_ldo_clk
