Hairline-Clock retime bench: the sampling instant of hc_retime, for each clock it sees and each data polarity
* Question: how long before (positive) or after (negative) its clock's edge must a rising or a falling
*   data edge reach hc_retime to be taken on that edge? This instant b is what a stage's margin is
*   measured from: margin = min(T - x - b, x + b) for data arriving x after the previous edge
*   (benches/meas_reference.py, with benches/retime_margin.sp). b is found by bisection on the offsets.
* Stimulus: the two clock kinds of the STOP chain, as built: "a" = hc_buf's 4 GHz output (0/vclk),
*   from an ideal tank sine, loading the first hc_div2 as in the chain; "b" = that hc_div2's qb
*   (0/vdd, 2 GHz). Four flops: a_rise, a_fall (clock a), b_rise, b_fall (clock b), each given one
*   data edge (0/vclk, 30 ps ramp, as a retime output) whose midpoint is off_* ps before the clock's
*   first rising edge after 1 ns (at t_a, t_b: measured by a first run with the offsets far away).
*   Supplies: vdd for hc_div2, vclk (1.50 V) for hc_buf and the flops.
* Window: q of each flop is read one clock period after that edge (250 ps for clock a, 500 ps for
*   clock b), at the next edge's crossing: after its own clock-to-output delay and before any move that
*   the next edge makes (a read past the next edge, 0.3 ns at 4 GHz, counted data taken by that next edge
*   once the flop's q moved within 50 ps of its clock).
* Figures: ap_ta, ap_tb (s): the clock edges; ap_x_* : q after the edge as a share of vclk. New data
*   was taken when q has moved a quarter of the swing towards the data's new level (benches/meas_reference.py:
*   at ss -40 C a falling q reaches only ~0.57 vclk within the 4 GHz clock's high phase).
* Time step: 50 a 4 GHz cycle; trap.
.include ../cells/hc_buf.spice
.include ../cells/hc_div2.spice
.include ../cells/hc_retime.spice
* vclk: hc_ldo_clk's output (its header: 1.50 V); the tank: vreg 0.8 V, 0.84 V a side (hc_buf's bench)
.param vclk=1.50 f_osc=4e9 v_reg=0.8 a_side=0.84 t_edge=0.03n
* overridden by benches/meas_reference.py: clock edges (s) and data offsets (ps) for this run
.param t_a=1.6n t_b=1.6n off_a_rise=1000 off_a_fall=1000 off_b_rise=1000 off_b_fall=1000

Vdd vdd 0 {vdd}
Vclk vclk 0 {vclk}
Vtank tank 0 sin({v_reg} {a_side} {f_osc})
Xbuf tank c4 vclk 0 hc_buf
Cw4 c4 0 5f  $ wire from hc_buf (estimate), as in the chain
Xd1 c4 q2 qb2 vdd 0 hc_div2  $ the first divider: hc_buf's load, and clock b
Xd2 q2 l1 lb1 vdd 0 hc_div2  $ its load in the chain
* rising data: 0 -> vclk with its midpoint off ps before the edge; falling data: vclk -> 0
Vd1 d1 0 pwl(0 0 {t_a - off_a_rise*1e-12 - t_edge/2} 0 {t_a - off_a_rise*1e-12 + t_edge/2} {vclk})
Vd2 d2 0 pwl(0 {vclk} {t_a - off_a_fall*1e-12 - t_edge/2} {vclk} {t_a - off_a_fall*1e-12 + t_edge/2} 0)
Vd3 d3 0 pwl(0 0 {t_b - off_b_rise*1e-12 - t_edge/2} 0 {t_b - off_b_rise*1e-12 + t_edge/2} {vclk})
Vd4 d4 0 pwl(0 {vclk} {t_b - off_b_fall*1e-12 - t_edge/2} {vclk} {t_b - off_b_fall*1e-12 + t_edge/2} 0)
Xf1 d1 c4 vclk q1 vclk 0 hc_retime  $ a_rise
Xf2 d2 c4 vclk q2a vclk 0 hc_retime  $ a_fall
Xf3 d3 qb2 vclk q3 vclk 0 hc_retime  $ b_rise
Xf4 d4 qb2 vclk q4 vclk 0 hc_retime  $ b_fall
Cq1 q1 0 5f  $ the next stage's data input (estimate)
Cq2 q2a 0 5f  $ same
Cq3 q3 0 5f  $ same
Cq4 q4 0 5f  $ same

.option method=trap
.tran {0.02/f_osc} {max(t_a + 1/f_osc, t_b + 2/f_osc) + 0.02n}
.meas tran ap_ta when v(c4)={vclk/2} rise=1 td=1n
.meas tran ap_tb when v(qb2)={vdd/2} rise=1 td=1n
.meas tran ap_q_a_rise find v(q1) at={t_a + 1/f_osc}
.meas tran ap_q_a_fall find v(q2a) at={t_a + 1/f_osc}
.meas tran ap_q_b_rise find v(q3) at={t_b + 2/f_osc}
.meas tran ap_q_b_fall find v(q4) at={t_b + 2/f_osc}
.meas tran ap_x_a_rise param='ap_q_a_rise/vclk'
.meas tran ap_x_a_fall param='ap_q_a_fall/vclk'
.meas tran ap_x_b_rise param='ap_q_b_rise/vclk'
.meas tran ap_x_b_fall param='ap_q_b_fall/vclk'
.end
