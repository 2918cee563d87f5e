* hc_buf — clock buffer from one tank node: an AC coupling capacitor into an inverter held at its own
* trip point by a feedback resistor, then three inverters that square the edge and drive the load.
* Ports, in order: in  tank node (vreg +- 0.8-0.9 V, 4 GHz); out  clock, rail to rail on vdd, in phase
* with in; vdd  the clock rail vclk (~1.50 V) when instanced; vss.
* Budget (the plan, Blocks: hc_buf): <= 15 fF on the tank; duty 50 +- 3 % at 4 GHz at the serialiser's
* input (row review_duty); 2.5 mA into 70 fF (the serialiser's 50 fF clock input + 20 fF of wire).
* Measured by: benches/meas_buffer.py: benches/buf_duty.sp (buf_duty_pct: clk_p and clk_n driven by the
* running hc_dco on hc_ldo, the buffers on hc_ldo_clk's rail, into the serialiser's load) and
* benches/osc_buf.sp (buf_c_tank_ff, buf_i_ma: one buffer driven by a sine at the tank's swing).
* Duty: each stage's rising and falling delays differ, and the difference moves with process and
* temperature; the earlier chain (first stage 4/2 um, 1.0 mA) read 53.2 % at tt and 44.7 % at ss_n40C_1v71
* on the running tank (its edges ~50 ps at ss -40 C: a 100 mV trip-point mismatch between stages cost
* ~4 ps). Every stage is now about twice as wide, so the edges are ~2x as fast and the spread over the
* corners fell from 8.5 to ~2 points; the third stage's p/n (20/10) then centres it: 49.0-51.2 % at the
* 4.000 GHz codes (benches.blocks --only oscillator buffer by hand, four corners, 2026-12-21).
.subckt hc_buf in out vdd vss
XCC in a sky130_fd_pr__cap_mim_m3_1 W=5 L=5  $ 52 fF coupling: ~0.74 of the tank's swing at a past the first gate's ~18 fF; ~13 fF on the tank
XRF a b vss sky130_fd_pr__res_xhigh_po_0p35 L=5  $ ~30 kohm self-bias: the coupling's charge settles in ~2 ns (R (52 + 18) fF), high-pass corner ~75 MHz
XP1 b a vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ first stage at its own trip point: 8/4 um gives ~25 ps edges at b; 4/2 um spread the duty 8.5 points over the corners
XN1 b a vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ with XP1, trip point 0.6-0.7 V on the 1.5 V rail
XP2 c b vdd vdd sky130_fd_pr__pfet_01v8 W=13.2 L=0.15 nf=3 ad=2.552 as=2.552 pd=18.76 ps=18.76  $ fan-out ~1.8
XN2 c b vss vss sky130_fd_pr__nfet_01v8 W=8.6 L=0.15 nf=2 ad=1.247 as=2.494 pd=9.18 ps=18.36  $ same
XP3 d c vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ p/n 2 centres the duty: 20/13 read ~2.5 points higher, 24/13 ~1.4 lower (buffers alone on captured tank waveforms)
XN3 d c vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ same
XP4 out d vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ drives 70 fF and its own ~60 fF of drain with ~20 ps edges at 1.5 V
XN4 out d vss vss sky130_fd_pr__nfet_01v8 W=21 L=0.15 nf=4 ad=3.045 as=4.5675 pd=22.16 ps=33.24  $ same, falling edge
Cwa a vss 1f  $ wire load (estimate), removed once drawn
Cwo out vss 3f  $ wire load (estimate), removed once drawn: inside the cell only; the route to the load is the bench's
.ends hc_buf
