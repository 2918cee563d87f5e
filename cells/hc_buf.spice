* hc_buf — clock buffer from one tank node: an AC coupling capacitor into three inverters, the first one's
* input biased from the third one's output (a duty-correcting feedback), then a fourth that drives the load.
* Ports, in order: in  tank node (vreg +- 0.7-0.9 V, 4 GHz); out  clock, rail to rail on vdd, in phase
* with in; vdd  the clock rail vclk (~1.50 V) when instanced; vss.
* Budget (the plan, Blocks: hc_buf): <= 15 fF on the tank; duty 50 +- 3 % at 4 GHz at the serialiser's
* input (row review_duty); 2.5 mA into 70 fF (the serialiser's 50 fF clock input + 20 fF of wire).
* Measured by: benches/meas_buffer.py: benches/buf_duty.sp (buf_duty_pct: clk_p and clk_n driven by the
* running hc_dco on hc_ldo, the buffers on hc_ldo_clk's rail, into the serialiser's load) and
* benches/osc_buf.sp (buf_c_tank_ff, buf_i_ma: one buffer driven by a sine at the tank's swing).
* Duty: the coupling node a carries no DC current, so its mean is the mean of the node its resistor comes
* from. From b (the first stage's output, as before) a sat at the first stage's trip point and every later
* stage's rise-fall difference and trip point added up: 46.2 / 47.8 / 50.8 / 51.1 % at ss_n40C / ss_125C / tt /
* ff_n40C with the sizes before (same runs) on the core with its per-band tail. From d, three inversions on, the loop sets a's
* level where d spends about half of each cycle high (d's mean = vclk x its high fraction), whatever the
* stages' trip points, so only the last stage's skew is left outside it. Sizes chosen on tank waveforms of
* benches/buf_duty.sp driving the buffers alone (49.5-50.9 %; 50.7-51.7 % at 0.85 of each corner's swing, 47.9 % at
* 1.15 of ss_n40C's), confirmed on the whole bench: 49.4 / 50.6 / 50.8 / 49.5 % at ss_n40C / ss_125C / tt / ff_n40C
* at the 4.000 GHz codes (benches.blocks --only oscillator buffer by hand, four corners, 2026-12-21).
.subckt hc_buf in out vdd vss
XCC in a sky130_fd_pr__cap_mim_m3_1 W=5 L=5  $ 52 fF coupling: ~0.74 of the tank's swing at a past the first gate's ~18 fF; 10.9-12.2 fF on the tank
XRF a d vss sky130_fd_pr__res_xhigh_po_0p35 L=5  $ ~30 kohm from d: a's level follows d's mean over ~2 ns (R (52 + 18) fF), so the loop settles inside the bench's 20 ns
XP1 b a vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ first stage 8/4 um: ~0.74 V a side at a switches it at ss -40 C
XN1 b a vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
XP2 c b vdd vdd sky130_fd_pr__pfet_01v8 W=8.2 L=0.15 nf=2 ad=1.189 as=2.378 pd=8.78 ps=17.56  $ fan-out ~1.1 (13.2/8.6 was 1.8): the chain still toggles at 0.85 of the ss -40 C swing, where 13.2/8.6 gave no edge (39.9 % at 0.92 of it)
XN2 c b vss vss sky130_fd_pr__nfet_01v8 W=5.4 L=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38  $ same
XP3 d c vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ drives the last stage; its skew sits inside the loop
XN3 d c vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ same
XP4 out d vdd vdd sky130_fd_pr__pfet_01v8 W=46 L=0.15 nf=8 ad=6.67 as=8.3375 pd=48.32 ps=60.4  $ drives 70 fF and its own ~60 fF of drain; p/n 46/19 centres the duty (44/20 read ~1.2 points lower, 48/18 ~1.2 higher)
XN4 out d vss vss sky130_fd_pr__nfet_01v8 W=19 L=0.15 nf=4 ad=2.755 as=4.1325 pd=20.16 ps=30.24  $ same, falling edge
Cwa a vss 1f  $ wire load (estimate), removed once drawn
Cwo out vss 3f  $ wire load (estimate), removed once drawn: inside the cell only; the route to the load is the bench's
.ends hc_buf
