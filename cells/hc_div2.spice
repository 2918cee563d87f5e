* hc_div2 — TSPC divide-by-2: a true-single-phase flop whose state feeds back to its input, so q and
* qb toggle on every falling edge of clk (the input inverter makes the TSPC flop see a rising edge).
* Ports, in order: clk  clock in, about 10 fF: 0/vclk (1.50 V) from hc_buf at 4 GHz (first stage) or
*   0/vdd from the first stage's q at 2 GHz (second stage); q qb  0/vdd at half the clock rate, each
*   with its own inverters from the state x (q two, qb three), so qb's edges come 5-10 ps after q's;
*   vdd  the 1.8 V supply (1.71-1.89 V); vss.
* Use (the plan, Blocks; finding O4): 4 GHz -> 2 GHz -> 1 GHz; the second stage's clk is the first
*   stage's q. Toggling on the falling clock edge puts the divided edges half a 4 GHz period after the
*   edges that sample them; the retime stages take the 2 GHz qb and the 1 GHz q (hc_retime's header,
*   benches/retime_margin.sp). Two delays set the STOP chain's windows: q (clk falling to q, both
*   stages) places the 2 GHz stage's data, and qb's rise (the 2 GHz stage's clock) places the 4 GHz
*   stage's data: c4 falling -> qb rising -> that stage's q is 191 ps at ff_n40C_1v89 125 C, 227 ps at
*   tt, 294 ps at ss_n40C_1v71 -40 C (benches/retime_margin.sp's chain by hand, 2026-12-21).
* Budget (the plan, Blocks: hc_div2): toggles to >= 5 GHz at the slow corners; 1.5 mA (first) +
*   0.8 mA (second) at 1.8 V.
* Measured by: benches/div_fmax.sp (div2_fmax_ghz, benches/meas_divider.py) and the chain of
*   benches/retime_margin.sp (div2_first_ma, div2_second_ma, benches/meas_reference.py), in the blocks bench.
.subckt hc_div2 clk q qb vdd vss
XPI ck clk vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ input inverter: edges onto 11 um of TSPC clock gates; divides to 5 GHz at both slow corners into the chain's loads
XNI ck clk vss vss sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08  $ same; also restores hc_buf's 1.50 V clock to a full 1.8 V swing
* Stage 1 (ck low): n1 = not x.
XP1 a1 x vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2-PMOS stack charges n1 within the half period at 5 GHz, ss
XP2 n1 ck a1 vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ clock device next to n1: least charge sharing when ck rises
XN1 n1 x vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ discharges n1 when x is high; half of P1 for equal edges
* Stage 2: n2 precharged while ck is low, evaluates not n1 when ck is high.
XP3 n2 ck vdd vdd sky130_fd_pr__pfet_01v8 W=2.25 L=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08  $ precharge within the half period at 5 GHz, ss
XN2 n2 n1 a2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ evaluation stack: 4/4 with XP4 at 4 um brings x's rise (qb's fall) in: qb's low phase at ss -40 C had been ~170 ps of 500, too short for the 2 GHz retime flop's master to settle
XN3 a2 ck vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
* Stage 3 (ck high): x = not n2; held on its own capacitance while ck is low (at most 125 ps at 4 GHz).
XP4 x n2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ x rises when n2 discharged; 4 um, not 6: with 6 um and heavier output inverters on x (5 and 4 um) the divider stalled at 5 GHz, ss_n40C_1v71 (div2_amp 0.16); as here 0.94
XN4 x ck a3 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ x falls when ck rises with n2 high
XN5 a3 n2 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same
* Outputs: x is the state (fed back above); q = x through two inverters, qb = not x through three.
XPA xa x vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ q's first inverter, light on x
XNA xa x vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ same
XP7 q xa vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ q: drives the next hc_div2's clk or hc_div8 and the 1 GHz retime clock (~20 fF); q from x on its own, so qb's three inverters (its rise 164 ps after clk falls, tt) sit outside q's path (clk to q 157 ps, tt): with the faster hc_retime the 2 GHz stage's data moved from 3 ps after its edge to >= 137 ps clear of either edge at ss
XN7 q xa vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same
XPB ba x vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ qb's first inverter: with the next two, qb's rise places the 4 GHz stage's data (with XNC 1.5: 60 ps margin at ff -40 C, 25 ps at ss 125 C; 2.5: 38.5 and 51.8; 2, as here: 45.0 and 52.6)
XNB ba x vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same
XPC bb ba vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ qb's second inverter
XNC bb ba vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ n side: qb's rise, the 4 GHz stage's placement (first inverter's note)
XP6 qb bb vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ qb: drives the 2 GHz retime stage's clock (~10 fF) with ~20 ps edges at tt
XN6 qb bb vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same
Cwck ck vss 1f  $ wire load (estimate), removed once drawn
Cwn1 n1 vss 0.5f  $ wire load (estimate), removed once drawn
Cwn2 n2 vss 0.5f  $ wire load (estimate), removed once drawn
Cwx x vss 0.5f  $ wire load (estimate), removed once drawn
Cwqb qb vss 1f  $ wire load (estimate), removed once drawn
Cwxa xa vss 0.3f  $ wire load (estimate), removed once drawn
Cwba ba vss 0.3f  $ wire load (estimate), removed once drawn
Cwbb bb vss 0.3f  $ wire load (estimate), removed once drawn
Cwq q vss 1f  $ wire load (estimate), removed once drawn
.ends hc_div2
