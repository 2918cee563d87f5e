Hairline-Clock divider bench: hc_div8 started from each of its 16 power-up states [O1]
* Question: does every start state of the Johnson counter join the legal ring, and within how many
*   clocks (the plan asks <= 5)? The 8 legal starts show the ring itself is unchanged (join 0).
* Stimulus: 16 hc_div8, instance n started (by .ic on each flop's slave latch, Q and not Q) in the
*   state Q0..Q3 = the bits of n (n = Q0 + 2 Q1 + 4 Q2 + 8 Q3); one 1 GHz clock, 0/vdd, 40 ps edges
*   as the second hc_div2 gives, first rising edge at 0.5 ns. Supply: vdd.
* Window: the state (js_3..js_0, read at vdd/2) is sampled in 100 ps windows ending 100 ps before each
*   rising edge, i.e. after 0, 1, .., 6 edges (samples before the edges at 0.5 .. 6.5 ns).
* Figures: div8_join_n = the number of samples in which instance n is outside the legal ring (legal
*   codes Q0 + 2Q1 + 4Q2 + 8Q3 = 0 1 3 7 15 14 12 8). The ring is closed, so this is the clocks it
*   takes to join; 7 means it had not joined by the last sample.
* Time step: 50 a clock cycle; trap.
.include ../cells/hc_div8.spice
.param t_clk=1n
Vdd vdd 0 {vdd}
Vck clk 0 pulse(0 {vdd} {t_clk/2 - 20p} 40p 40p {t_clk/2 - 40p} {t_clk})
* sampling window: 100 ps at 1 V, ending 100 ps before each rising edge (50 % at t_clk/2 + k t_clk)
Vs samp 0 pulse(0 1 {t_clk/2 - 200p} 1p 1p 99p {t_clk})
* start state 0: Q0..Q3 = 0000
X0 clk o0 j0_0 j0_1 j0_2 j0_3 vdd 0 hc_div8
.ic v(x0.q0)={0*vdd} v(x0.qb0)={1*vdd} v(x0.q1)={0*vdd} v(x0.qb1)={1*vdd}
.ic v(x0.q2)={0*vdd} v(x0.qb2)={1*vdd} v(x0.q3)={0*vdd} v(x0.qb3)={1*vdd}
Bc0 c0 0 v=1*(v(j0_0) > vdd/2) + 2*(v(j0_1) > vdd/2) + 4*(v(j0_2) > vdd/2) + 8*(v(j0_3) > vdd/2)
Bi0 il0 0 v=v(samp)*(1 - ((abs(v(c0) - 0) < 0.5) + (abs(v(c0) - 1) < 0.5) + (abs(v(c0) - 3) < 0.5) + (abs(v(c0) - 7) < 0.5) + (abs(v(c0) - 15) < 0.5) + (abs(v(c0) - 14) < 0.5) + (abs(v(c0) - 12) < 0.5) + (abs(v(c0) - 8) < 0.5)))
* start state 1: Q0..Q3 = 1000
X1 clk o1 j1_0 j1_1 j1_2 j1_3 vdd 0 hc_div8
.ic v(x1.q0)={1*vdd} v(x1.qb0)={0*vdd} v(x1.q1)={0*vdd} v(x1.qb1)={1*vdd}
.ic v(x1.q2)={0*vdd} v(x1.qb2)={1*vdd} v(x1.q3)={0*vdd} v(x1.qb3)={1*vdd}
Bc1 c1 0 v=1*(v(j1_0) > vdd/2) + 2*(v(j1_1) > vdd/2) + 4*(v(j1_2) > vdd/2) + 8*(v(j1_3) > vdd/2)
Bi1 il1 0 v=v(samp)*(1 - ((abs(v(c1) - 0) < 0.5) + (abs(v(c1) - 1) < 0.5) + (abs(v(c1) - 3) < 0.5) + (abs(v(c1) - 7) < 0.5) + (abs(v(c1) - 15) < 0.5) + (abs(v(c1) - 14) < 0.5) + (abs(v(c1) - 12) < 0.5) + (abs(v(c1) - 8) < 0.5)))
* start state 2: Q0..Q3 = 0100
X2 clk o2 j2_0 j2_1 j2_2 j2_3 vdd 0 hc_div8
.ic v(x2.q0)={0*vdd} v(x2.qb0)={1*vdd} v(x2.q1)={1*vdd} v(x2.qb1)={0*vdd}
.ic v(x2.q2)={0*vdd} v(x2.qb2)={1*vdd} v(x2.q3)={0*vdd} v(x2.qb3)={1*vdd}
Bc2 c2 0 v=1*(v(j2_0) > vdd/2) + 2*(v(j2_1) > vdd/2) + 4*(v(j2_2) > vdd/2) + 8*(v(j2_3) > vdd/2)
Bi2 il2 0 v=v(samp)*(1 - ((abs(v(c2) - 0) < 0.5) + (abs(v(c2) - 1) < 0.5) + (abs(v(c2) - 3) < 0.5) + (abs(v(c2) - 7) < 0.5) + (abs(v(c2) - 15) < 0.5) + (abs(v(c2) - 14) < 0.5) + (abs(v(c2) - 12) < 0.5) + (abs(v(c2) - 8) < 0.5)))
* start state 3: Q0..Q3 = 1100
X3 clk o3 j3_0 j3_1 j3_2 j3_3 vdd 0 hc_div8
.ic v(x3.q0)={1*vdd} v(x3.qb0)={0*vdd} v(x3.q1)={1*vdd} v(x3.qb1)={0*vdd}
.ic v(x3.q2)={0*vdd} v(x3.qb2)={1*vdd} v(x3.q3)={0*vdd} v(x3.qb3)={1*vdd}
Bc3 c3 0 v=1*(v(j3_0) > vdd/2) + 2*(v(j3_1) > vdd/2) + 4*(v(j3_2) > vdd/2) + 8*(v(j3_3) > vdd/2)
Bi3 il3 0 v=v(samp)*(1 - ((abs(v(c3) - 0) < 0.5) + (abs(v(c3) - 1) < 0.5) + (abs(v(c3) - 3) < 0.5) + (abs(v(c3) - 7) < 0.5) + (abs(v(c3) - 15) < 0.5) + (abs(v(c3) - 14) < 0.5) + (abs(v(c3) - 12) < 0.5) + (abs(v(c3) - 8) < 0.5)))
* start state 4: Q0..Q3 = 0010
X4 clk o4 j4_0 j4_1 j4_2 j4_3 vdd 0 hc_div8
.ic v(x4.q0)={0*vdd} v(x4.qb0)={1*vdd} v(x4.q1)={0*vdd} v(x4.qb1)={1*vdd}
.ic v(x4.q2)={1*vdd} v(x4.qb2)={0*vdd} v(x4.q3)={0*vdd} v(x4.qb3)={1*vdd}
Bc4 c4 0 v=1*(v(j4_0) > vdd/2) + 2*(v(j4_1) > vdd/2) + 4*(v(j4_2) > vdd/2) + 8*(v(j4_3) > vdd/2)
Bi4 il4 0 v=v(samp)*(1 - ((abs(v(c4) - 0) < 0.5) + (abs(v(c4) - 1) < 0.5) + (abs(v(c4) - 3) < 0.5) + (abs(v(c4) - 7) < 0.5) + (abs(v(c4) - 15) < 0.5) + (abs(v(c4) - 14) < 0.5) + (abs(v(c4) - 12) < 0.5) + (abs(v(c4) - 8) < 0.5)))
* start state 5: Q0..Q3 = 1010
X5 clk o5 j5_0 j5_1 j5_2 j5_3 vdd 0 hc_div8
.ic v(x5.q0)={1*vdd} v(x5.qb0)={0*vdd} v(x5.q1)={0*vdd} v(x5.qb1)={1*vdd}
.ic v(x5.q2)={1*vdd} v(x5.qb2)={0*vdd} v(x5.q3)={0*vdd} v(x5.qb3)={1*vdd}
Bc5 c5 0 v=1*(v(j5_0) > vdd/2) + 2*(v(j5_1) > vdd/2) + 4*(v(j5_2) > vdd/2) + 8*(v(j5_3) > vdd/2)
Bi5 il5 0 v=v(samp)*(1 - ((abs(v(c5) - 0) < 0.5) + (abs(v(c5) - 1) < 0.5) + (abs(v(c5) - 3) < 0.5) + (abs(v(c5) - 7) < 0.5) + (abs(v(c5) - 15) < 0.5) + (abs(v(c5) - 14) < 0.5) + (abs(v(c5) - 12) < 0.5) + (abs(v(c5) - 8) < 0.5)))
* start state 6: Q0..Q3 = 0110
X6 clk o6 j6_0 j6_1 j6_2 j6_3 vdd 0 hc_div8
.ic v(x6.q0)={0*vdd} v(x6.qb0)={1*vdd} v(x6.q1)={1*vdd} v(x6.qb1)={0*vdd}
.ic v(x6.q2)={1*vdd} v(x6.qb2)={0*vdd} v(x6.q3)={0*vdd} v(x6.qb3)={1*vdd}
Bc6 c6 0 v=1*(v(j6_0) > vdd/2) + 2*(v(j6_1) > vdd/2) + 4*(v(j6_2) > vdd/2) + 8*(v(j6_3) > vdd/2)
Bi6 il6 0 v=v(samp)*(1 - ((abs(v(c6) - 0) < 0.5) + (abs(v(c6) - 1) < 0.5) + (abs(v(c6) - 3) < 0.5) + (abs(v(c6) - 7) < 0.5) + (abs(v(c6) - 15) < 0.5) + (abs(v(c6) - 14) < 0.5) + (abs(v(c6) - 12) < 0.5) + (abs(v(c6) - 8) < 0.5)))
* start state 7: Q0..Q3 = 1110
X7 clk o7 j7_0 j7_1 j7_2 j7_3 vdd 0 hc_div8
.ic v(x7.q0)={1*vdd} v(x7.qb0)={0*vdd} v(x7.q1)={1*vdd} v(x7.qb1)={0*vdd}
.ic v(x7.q2)={1*vdd} v(x7.qb2)={0*vdd} v(x7.q3)={0*vdd} v(x7.qb3)={1*vdd}
Bc7 c7 0 v=1*(v(j7_0) > vdd/2) + 2*(v(j7_1) > vdd/2) + 4*(v(j7_2) > vdd/2) + 8*(v(j7_3) > vdd/2)
Bi7 il7 0 v=v(samp)*(1 - ((abs(v(c7) - 0) < 0.5) + (abs(v(c7) - 1) < 0.5) + (abs(v(c7) - 3) < 0.5) + (abs(v(c7) - 7) < 0.5) + (abs(v(c7) - 15) < 0.5) + (abs(v(c7) - 14) < 0.5) + (abs(v(c7) - 12) < 0.5) + (abs(v(c7) - 8) < 0.5)))
* start state 8: Q0..Q3 = 0001
X8 clk o8 j8_0 j8_1 j8_2 j8_3 vdd 0 hc_div8
.ic v(x8.q0)={0*vdd} v(x8.qb0)={1*vdd} v(x8.q1)={0*vdd} v(x8.qb1)={1*vdd}
.ic v(x8.q2)={0*vdd} v(x8.qb2)={1*vdd} v(x8.q3)={1*vdd} v(x8.qb3)={0*vdd}
Bc8 c8 0 v=1*(v(j8_0) > vdd/2) + 2*(v(j8_1) > vdd/2) + 4*(v(j8_2) > vdd/2) + 8*(v(j8_3) > vdd/2)
Bi8 il8 0 v=v(samp)*(1 - ((abs(v(c8) - 0) < 0.5) + (abs(v(c8) - 1) < 0.5) + (abs(v(c8) - 3) < 0.5) + (abs(v(c8) - 7) < 0.5) + (abs(v(c8) - 15) < 0.5) + (abs(v(c8) - 14) < 0.5) + (abs(v(c8) - 12) < 0.5) + (abs(v(c8) - 8) < 0.5)))
* start state 9: Q0..Q3 = 1001
X9 clk o9 j9_0 j9_1 j9_2 j9_3 vdd 0 hc_div8
.ic v(x9.q0)={1*vdd} v(x9.qb0)={0*vdd} v(x9.q1)={0*vdd} v(x9.qb1)={1*vdd}
.ic v(x9.q2)={0*vdd} v(x9.qb2)={1*vdd} v(x9.q3)={1*vdd} v(x9.qb3)={0*vdd}
Bc9 c9 0 v=1*(v(j9_0) > vdd/2) + 2*(v(j9_1) > vdd/2) + 4*(v(j9_2) > vdd/2) + 8*(v(j9_3) > vdd/2)
Bi9 il9 0 v=v(samp)*(1 - ((abs(v(c9) - 0) < 0.5) + (abs(v(c9) - 1) < 0.5) + (abs(v(c9) - 3) < 0.5) + (abs(v(c9) - 7) < 0.5) + (abs(v(c9) - 15) < 0.5) + (abs(v(c9) - 14) < 0.5) + (abs(v(c9) - 12) < 0.5) + (abs(v(c9) - 8) < 0.5)))
* start state 10: Q0..Q3 = 0101
X10 clk o10 j10_0 j10_1 j10_2 j10_3 vdd 0 hc_div8
.ic v(x10.q0)={0*vdd} v(x10.qb0)={1*vdd} v(x10.q1)={1*vdd} v(x10.qb1)={0*vdd}
.ic v(x10.q2)={0*vdd} v(x10.qb2)={1*vdd} v(x10.q3)={1*vdd} v(x10.qb3)={0*vdd}
Bc10 c10 0 v=1*(v(j10_0) > vdd/2) + 2*(v(j10_1) > vdd/2) + 4*(v(j10_2) > vdd/2) + 8*(v(j10_3) > vdd/2)
Bi10 il10 0 v=v(samp)*(1 - ((abs(v(c10) - 0) < 0.5) + (abs(v(c10) - 1) < 0.5) + (abs(v(c10) - 3) < 0.5) + (abs(v(c10) - 7) < 0.5) + (abs(v(c10) - 15) < 0.5) + (abs(v(c10) - 14) < 0.5) + (abs(v(c10) - 12) < 0.5) + (abs(v(c10) - 8) < 0.5)))
* start state 11: Q0..Q3 = 1101
X11 clk o11 j11_0 j11_1 j11_2 j11_3 vdd 0 hc_div8
.ic v(x11.q0)={1*vdd} v(x11.qb0)={0*vdd} v(x11.q1)={1*vdd} v(x11.qb1)={0*vdd}
.ic v(x11.q2)={0*vdd} v(x11.qb2)={1*vdd} v(x11.q3)={1*vdd} v(x11.qb3)={0*vdd}
Bc11 c11 0 v=1*(v(j11_0) > vdd/2) + 2*(v(j11_1) > vdd/2) + 4*(v(j11_2) > vdd/2) + 8*(v(j11_3) > vdd/2)
Bi11 il11 0 v=v(samp)*(1 - ((abs(v(c11) - 0) < 0.5) + (abs(v(c11) - 1) < 0.5) + (abs(v(c11) - 3) < 0.5) + (abs(v(c11) - 7) < 0.5) + (abs(v(c11) - 15) < 0.5) + (abs(v(c11) - 14) < 0.5) + (abs(v(c11) - 12) < 0.5) + (abs(v(c11) - 8) < 0.5)))
* start state 12: Q0..Q3 = 0011
X12 clk o12 j12_0 j12_1 j12_2 j12_3 vdd 0 hc_div8
.ic v(x12.q0)={0*vdd} v(x12.qb0)={1*vdd} v(x12.q1)={0*vdd} v(x12.qb1)={1*vdd}
.ic v(x12.q2)={1*vdd} v(x12.qb2)={0*vdd} v(x12.q3)={1*vdd} v(x12.qb3)={0*vdd}
Bc12 c12 0 v=1*(v(j12_0) > vdd/2) + 2*(v(j12_1) > vdd/2) + 4*(v(j12_2) > vdd/2) + 8*(v(j12_3) > vdd/2)
Bi12 il12 0 v=v(samp)*(1 - ((abs(v(c12) - 0) < 0.5) + (abs(v(c12) - 1) < 0.5) + (abs(v(c12) - 3) < 0.5) + (abs(v(c12) - 7) < 0.5) + (abs(v(c12) - 15) < 0.5) + (abs(v(c12) - 14) < 0.5) + (abs(v(c12) - 12) < 0.5) + (abs(v(c12) - 8) < 0.5)))
* start state 13: Q0..Q3 = 1011
X13 clk o13 j13_0 j13_1 j13_2 j13_3 vdd 0 hc_div8
.ic v(x13.q0)={1*vdd} v(x13.qb0)={0*vdd} v(x13.q1)={0*vdd} v(x13.qb1)={1*vdd}
.ic v(x13.q2)={1*vdd} v(x13.qb2)={0*vdd} v(x13.q3)={1*vdd} v(x13.qb3)={0*vdd}
Bc13 c13 0 v=1*(v(j13_0) > vdd/2) + 2*(v(j13_1) > vdd/2) + 4*(v(j13_2) > vdd/2) + 8*(v(j13_3) > vdd/2)
Bi13 il13 0 v=v(samp)*(1 - ((abs(v(c13) - 0) < 0.5) + (abs(v(c13) - 1) < 0.5) + (abs(v(c13) - 3) < 0.5) + (abs(v(c13) - 7) < 0.5) + (abs(v(c13) - 15) < 0.5) + (abs(v(c13) - 14) < 0.5) + (abs(v(c13) - 12) < 0.5) + (abs(v(c13) - 8) < 0.5)))
* start state 14: Q0..Q3 = 0111
X14 clk o14 j14_0 j14_1 j14_2 j14_3 vdd 0 hc_div8
.ic v(x14.q0)={0*vdd} v(x14.qb0)={1*vdd} v(x14.q1)={1*vdd} v(x14.qb1)={0*vdd}
.ic v(x14.q2)={1*vdd} v(x14.qb2)={0*vdd} v(x14.q3)={1*vdd} v(x14.qb3)={0*vdd}
Bc14 c14 0 v=1*(v(j14_0) > vdd/2) + 2*(v(j14_1) > vdd/2) + 4*(v(j14_2) > vdd/2) + 8*(v(j14_3) > vdd/2)
Bi14 il14 0 v=v(samp)*(1 - ((abs(v(c14) - 0) < 0.5) + (abs(v(c14) - 1) < 0.5) + (abs(v(c14) - 3) < 0.5) + (abs(v(c14) - 7) < 0.5) + (abs(v(c14) - 15) < 0.5) + (abs(v(c14) - 14) < 0.5) + (abs(v(c14) - 12) < 0.5) + (abs(v(c14) - 8) < 0.5)))
* start state 15: Q0..Q3 = 1111
X15 clk o15 j15_0 j15_1 j15_2 j15_3 vdd 0 hc_div8
.ic v(x15.q0)={1*vdd} v(x15.qb0)={0*vdd} v(x15.q1)={1*vdd} v(x15.qb1)={0*vdd}
.ic v(x15.q2)={1*vdd} v(x15.qb2)={0*vdd} v(x15.q3)={1*vdd} v(x15.qb3)={0*vdd}
Bc15 c15 0 v=1*(v(j15_0) > vdd/2) + 2*(v(j15_1) > vdd/2) + 4*(v(j15_2) > vdd/2) + 8*(v(j15_3) > vdd/2)
Bi15 il15 0 v=v(samp)*(1 - ((abs(v(c15) - 0) < 0.5) + (abs(v(c15) - 1) < 0.5) + (abs(v(c15) - 3) < 0.5) + (abs(v(c15) - 7) < 0.5) + (abs(v(c15) - 15) < 0.5) + (abs(v(c15) - 14) < 0.5) + (abs(v(c15) - 12) < 0.5) + (abs(v(c15) - 8) < 0.5)))
.option method=trap
.tran {t_clk/50} {7*t_clk}
.meas tran ill_0 integ v(il0) from=0 to={7*t_clk}
.meas tran div8_join_0 param='ill_0/100p'
.meas tran ill_1 integ v(il1) from=0 to={7*t_clk}
.meas tran div8_join_1 param='ill_1/100p'
.meas tran ill_2 integ v(il2) from=0 to={7*t_clk}
.meas tran div8_join_2 param='ill_2/100p'
.meas tran ill_3 integ v(il3) from=0 to={7*t_clk}
.meas tran div8_join_3 param='ill_3/100p'
.meas tran ill_4 integ v(il4) from=0 to={7*t_clk}
.meas tran div8_join_4 param='ill_4/100p'
.meas tran ill_5 integ v(il5) from=0 to={7*t_clk}
.meas tran div8_join_5 param='ill_5/100p'
.meas tran ill_6 integ v(il6) from=0 to={7*t_clk}
.meas tran div8_join_6 param='ill_6/100p'
.meas tran ill_7 integ v(il7) from=0 to={7*t_clk}
.meas tran div8_join_7 param='ill_7/100p'
.meas tran ill_8 integ v(il8) from=0 to={7*t_clk}
.meas tran div8_join_8 param='ill_8/100p'
.meas tran ill_9 integ v(il9) from=0 to={7*t_clk}
.meas tran div8_join_9 param='ill_9/100p'
.meas tran ill_10 integ v(il10) from=0 to={7*t_clk}
.meas tran div8_join_10 param='ill_10/100p'
.meas tran ill_11 integ v(il11) from=0 to={7*t_clk}
.meas tran div8_join_11 param='ill_11/100p'
.meas tran ill_12 integ v(il12) from=0 to={7*t_clk}
.meas tran div8_join_12 param='ill_12/100p'
.meas tran ill_13 integ v(il13) from=0 to={7*t_clk}
.meas tran div8_join_13 param='ill_13/100p'
.meas tran ill_14 integ v(il14) from=0 to={7*t_clk}
.meas tran div8_join_14 param='ill_14/100p'
.meas tran ill_15 integ v(il15) from=0 to={7*t_clk}
.meas tran div8_join_15 param='ill_15/100p'
.end
