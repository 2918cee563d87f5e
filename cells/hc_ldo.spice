* hc_ldo — replica-biased 0.8 V regulator for the oscillator core: an error amplifier holds a replica
* lvt follower's source at vref; its gate, filtered by R_F C_F (corner ~13 kHz), drives the pass lvt
* follower that feeds vreg, so supply ripple above the corner reaches vreg only through the pass
* follower's own drain, which a native cascode shields.
* Ports, in order: vdd (1.8 V +-5 %); vss; vref (0.800 V from hc_bias, gate load only); en (logic,
* active high: 0 pulls every gate low and vreg falls); fast (logic, active high: shorts R_F and R_C
* at start-up so vreg follows vref in ~2 us); vreg (0.80 V, ~7 mA to the oscillating core);
* ib (bias current INTO this port from hc_bias ib_ldo, ~12 uA at tt, diode-connected nfet at ~0.6 V).
* Budget (the plan, Blocks: hc_ldo; findings L5, B1; 'Supply rejection in PLLs', lecture notes):
* vreg 0.80 V +- 30 mV loaded by the oscillating core (~7 mA at tt); follower gate >= 0.25 V below vdd
* at 1.71 V; rejection >= 40 dB at 1 MHz and >= 30 dB from 100 kHz to 10 MHz; noise <= 30 nV/rtHz at
* 1 MHz; 0.5 mA own.
* Measured by: the blocks bench, benches/meas_regulator.py: benches/reg_core_admittance.sp (the core's
* load), benches/reg_psrr.sp (psrr_min_db, vreg_v, ldo_headroom_v, noise, currents),
* benches/reg_supply_tran.sp (the 1 MHz transient with the core running), benches/reg_startup.sp;
* benches/meas_stability.py: benches/reg_ldo_loop.sp (ldo_pm_deg, ldo_ugf_mhz: the replica loop cut at XM2's gate).
* Isolated p-wells [L5]: each lvt follower sits in its own p-well over a deep n-well on vdd, body on
* its source (XMRF on vrep, XMPS on vreg); the pass well's junction to the deep n-well is Cdw.
.subckt hc_ldo vdd vss vref en fast vreg ib
XMI1 enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enb = not en
XMI2 enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same inverter
XMI3 fastb fast vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fastb = not fast, for the PMOS halves of the switches
XMI4 fastb fast vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same inverter
* Bias: ib (~12 uA) into a diode; tail and replica sink are copies.
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode for ib; L = 2 for 1 % copies
XMT tl ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10  $ amplifier tail 10 ib ~ 125 uA: slews C_F + C_C (~75 pF) to 1.4 V in ~1 us with fast on
XMR vrep ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=22  $ replica load 22 ib ~ 275 uA = 7.7 mA / 28 (the pass-to-replica ratio): the running core takes 6.8-8.1 mA over the corners
* Error amplifier: vref against the replica source vrep; output vg (the replica gate).
XM1 d1 vref tl vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4  $ non-inverting input; W = 40 keeps V_GS low enough that the tail keeps 0.17 V at ss -40 C
XM2 vg vrep tl vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4  $ inverting input (vrep up, vg down)
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8  $ mirror diode: carries the whole tail while slewing up; L = 2 for gain
XM4 vg d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8  $ mirror output: vg up to vdd - 0.15 V (1.44 V needed at ss -40 C, 1.71 V)
XCC vg vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20  $ 0.8 pF: replica loop crossing 70-143 MHz with 70.4-72.4 deg of phase margin over the core's loads; fast on: 2.5 MHz, 114 deg at tt (benches/reg_ldo_loop.sp)
* Replica follower and its cascode: the same devices as the pass pair, 1/28 of their width.
XMRF xr vg vrep vrep sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=9  $ replica lvt follower, body on its source (own p-well)
XMRC vdd vc xr vss sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.6 ps=100.6 m=2  $ replica of the native cascode: same V_DS on both followers (0.5 V), so DC matches
* Pass follower: 7 mA to the core.
XMPS xd vgf vreg vreg sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=252  $ W = 2520: gate 0.27 V below vdd at ss -40 C 1.71 V; gm ~ 110 mS
XMC vdd vc xd vss sky130_fd_pr__nfet_03v3_nvt W=50 L=0.9 ad=14.5 as=14.5 pd=100.6 ps=100.6 m=56  $ native cascode (V_GS ~ 0.05 V): holds xd ~1.3 V, cuts the drain ripple the pass sees by ~15 dB
* Filters: R_F C_F on the pass gate, R_C C_C on the cascode gate; both shorted while fast = 1.
XRF vg vgf vss sky130_fd_pr__res_xhigh_po_0p69 L=75  $ R_F ~ 235 kohm
XCF vss vgf vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=16  $ C_F ~ 50 pF (MOS, inverted at 1.4 V): corner ~13 kHz (<= 20 kHz at every corner)
XRC vg vc vss sky130_fd_pr__res_xhigh_po_0p69 L=60  $ R_C ~ 190 kohm: the cascode gate's own filter, so its coupling never reaches vgf
XCCC vss vc vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4  $ C_C ~ 12 pF: corner ~70 kHz; ripple on vc reaches vreg only through the pass (-40 dB)
XSN vg fast vgf vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ fast: shorts R_F (nfet half, low vg)
XSP vg fastb vgf vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ fast: shorts R_F (pfet half, vg ~1.4 V)
XSN2 vg fast vc vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast: shorts R_C
XSP2 vg fastb vc vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast: shorts R_C
* Enable: en = 0 pulls the gates and the bias low.
XEN1 vg enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ en = 0: replica gate low
XEN2 vgf enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ en = 0: pass gate low, vreg falls
XEN3 ib enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ en = 0: no bias even if ib is driven
XEN4 vc enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ en = 0: cascode gate low
* vreg decoupling beside the pass device (the core's own bank drivers add more).
XCD vss vreg vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=12  $ ~37 pF: takes the core's 2 f0 current ripple near the pass source
Cwvg vg vss 20f  $ wire load (estimate), removed once drawn
Cwgf vgf vss 50f  $ wire load (estimate), removed once drawn: gate strap across the 252 fingers
Cwvr vreg vss 200f  $ wire load (estimate), removed once drawn: wide vreg strap to the core
Cdw vreg vdd 0.9p  $ junction load (estimate), removed once drawn: the pass p-well (~3000 um2) to its deep n-well on vdd, -75 dB at 1 MHz
.ends hc_ldo
