* hc_div8 — static divide-by-8: a self-correcting 4-flop Johnson counter (Q0 <- not Q3, Q1 <- Q0,
* Q2 <- Q1*(Q0 + Q3), Q3 <- Q2), so every one of the 16 power-up states joins the legal ring within
* 5 clocks with no reset; in the legal ring one bit changes per edge.
* Ports, in order: clk  0/vdd, 1 GHz from the second hc_div2 (rising edge counts); q  0/vdd, 125 MHz,
*   50 % duty: Q3, the /32 edge; js_0 js_1 js_2 js_3  0/vdd, Q0..Q3 buffered: legal codes (js_3..js_0)
*   0000 0001 0011 0111 1111 1110 1100 1000, one bit per edge, so the logic may sample them
*   asynchronously; vdd  the 1.8 V supply; vss.
* Self-correction [O1]: D2 = Q1*(Q0 + Q3) equals Q1 on the 8 legal states (Q1 = 1 there only with
*   Q0 = 1 or Q3 = 1), so the ring is unchanged; the 8 illegal states reach it in 1 to 5 clocks.
* Budget (the plan, Blocks: hc_div8): 0.5 mA at 1.8 V.
* Measured by: benches/div_join.sp (div8_join_max_clk, started from each of the 16 states) and
*   benches/div_current.sp (div8_ma), in the blocks bench (benches/meas_divider.py).

* Unit cell: static master-slave flop, rising edge of ck; q = Q, qb = not Q (the slave's latch node).
.subckt hc_div8_dff d q qb ck ckb vdd vss
XTMN d ckb m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master transmission gate, open while ck is low; 1 GHz needs no more than minimum
XTMP d ck m vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
XIMP mb m vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master inverter, p/n 2 for a mid trip point
XIMN mb m vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
XFMP1 fm1 mb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master keeper, clocked: holds m while ck is high, static at any clock rate
XFMP2 m ckb fm1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
XFMN2 m ck fm2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
XFMN1 fm2 mb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
XTSN mb ck qb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave transmission gate, open while ck is high
XTSP mb ckb qb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
XISP q qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave inverter: Q, drives the next flop's master and the D2 gate
XISN q qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
XFSP1 fs1 q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave keeper, clocked: holds qb while ck is low
XFSP2 qb ck fs1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
XFSN2 qb ckb fs2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
XFSN1 fs2 q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
.ends hc_div8_dff

.subckt hc_div8 clk q js_0 js_1 js_2 js_3 vdd vss
XCBP ckb clk vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ local clock: ckb for the 4 flops (16 gates, ~10 fF), ~40 ps edges at tt
XCBN ckb clk vss vss sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ same
XCKP ck ckb vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ ck = clk, one inverter after ckb: the transmission gates see complementary edges
XCKN ck ckb vss vss sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ same
XF0 d0 q0 qb0 ck ckb vdd vss hc_div8_dff  $ Q0 <- not Q3
XF1 q0 q1 qb1 ck ckb vdd vss hc_div8_dff  $ Q1 <- Q0
XF2 d2 q2 qb2 ck ckb vdd vss hc_div8_dff  $ Q2 <- Q1*(Q0 + Q3): the self-correcting term [O1]
XF3 q2 q3 qb3 ck ckb vdd vss hc_div8_dff  $ Q3 <- Q2
XD0P d0 q3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ d0 = not Q3, a driven node into the master gate
XD0N d0 q3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
* d2b = not(Q1*(Q0 + Q3)), then d2 = not d2b: one complex gate and an inverter, well inside the 1 ns period.
XOP1 d2b q1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pull-up branch 1: Q1 = 0
XOP2 d2b q0 op vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ pull-up branch 2: Q0 = 0 and Q3 = 0, stacked so twice as wide
XOP3 op q3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ same
XON1 d2b q1 on vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pull-down: Q1 and (Q0 or Q3), two in series so twice as wide
XON2 on q0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same
XON3 on q3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same
XD2P d2 d2b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ d2 = Q1*(Q0 + Q3)
XD2N d2 d2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
* Outputs: buffers from the slave latch nodes, so no load outside the cell sits on a flop's own nodes.
XJ0P js_0 qb0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ js_0 = Q0 into the logic's synchronisers (~5 fF)
XJ0N js_0 qb0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
XJ1P js_1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ js_1 = Q1
XJ1N js_1 qb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
XJ2P js_2 qb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ js_2 = Q2
XJ2N js_2 qb2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
XJ3P js_3 qb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ js_3 = Q3
XJ3N js_3 qb3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
XQP q qb3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ q = Q3, the /32 edge into the first hc_retime and the logic's reference monitor (~10 fF)
XQN q qb3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same
Cwck ck vss 2f  $ wire load (estimate), removed once drawn: clock to 4 flops
Cwckb ckb vss 2f  $ wire load (estimate), removed once drawn
Cwd2 d2 vss 0.5f  $ wire load (estimate), removed once drawn
Cwq q vss 2f  $ wire load (estimate), removed once drawn
.ends hc_div8
