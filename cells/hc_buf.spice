* hc_buf — clock buffer from one tank node: an AC coupling capacitor into an inverter held at its own
* trip point by a feedback resistor, then three inverters that square the edge and drive the load.
* Ports, in order: in  tank node (vreg +- 0.8-0.9 V, 4 GHz); out  clock, rail to rail on vdd, in phase
* with in; vdd  the clock rail vclk (~1.55 V) when instanced; vss.
* Budget (the plan, Blocks: hc_buf): <= 15 fF on the tank; duty 50 +- 3 % at 4 GHz; 2.5 mA into 70 fF
* (the serialiser's 50 fF clock input + 20 fF of wire).
* Measured by: benches/osc_buf.sp (tank load, duty, current) in the blocks bench.
.subckt hc_buf in out vdd vss
XCC in a sky130_fd_pr__cap_mim_m3_1 W=3 L=3  $ 20 fF coupling: in series with the ~7 fF first gate, ~5 fF on the tank
XRF a b vss sky130_fd_pr__res_xhigh_po_0p35 L=10  $ ~60 kohm self-bias: high-pass corner ~130 MHz with the coupling cap
XP1 b a vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ first stage at its own trip point; 2/4 um: edges fast enough that the duty holds over temperature
XN1 b a vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ with XP1, sets the trip point near vdd/2
XP2 c b vdd vdd sky130_fd_pr__pfet_01v8 W=6.6 L=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78  $ fan-out 1.8; p/n 1.5 here and below centres the duty (49-52 % over the corners)
XN2 c b vss vss sky130_fd_pr__nfet_01v8 W=4.3 L=0.15 ad=1.247 as=1.247 pd=9.18 ps=9.18  $ same
XP3 d c vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ fan-out 1.5
XN3 d c vss vss sky130_fd_pr__nfet_01v8 W=6.5 L=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16  $ same
XP4 out d vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ drives 70 fF with ~20 ps edges at 1.55 V
XN4 out d vss vss sky130_fd_pr__nfet_01v8 W=8.5 L=0.15 nf=2 ad=1.232 as=2.465 pd=9.08 ps=18.16  $ same, falling edge
Cwa a vss 1f  $ wire load (estimate), removed once drawn
Cwo out vss 3f  $ wire load (estimate), removed once drawn: inside the cell only; the route to the load is the bench's
.ends hc_buf
