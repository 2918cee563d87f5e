Hairline-Clock divider bench: the highest input frequency at which hc_div2 still divides by 2
* Question: over a fixed list of input frequencies, does hc_div2 give a clean half-rate output?
* Stimulus: one hc_div2 a frequency (f_1..f_8 = 3..10 GHz), each clocked 0/vclk like hc_buf's output,
*   with edges of 0.2/f (0-100 %) up to 30 ps; each loaded as in the chain: q by the second hc_div2's
*   input (10 fF), qb by an hc_retime clock input (9 fF). Supply: vdd (the corner's).
* Window: from t_a = 1 ns (settled) over n_k = floor((t_b - t_a) f_k / 2) whole output periods.
* Figures: div2_amp_k = the output's component at f_k/2 over the window, as a share of a rail-to-rail
*   square wave's (2/pi) vdd. A divider that skips, stalls or runs at another ratio loses it; it
*   "divides" when div2_amp_k >= 0.5 (benches/meas_divider.py takes div2_fmax_ghz from these).
* Time step: 50 a cycle of the fastest clock; trap.
.include ../cells/hc_div2.spice
* vclk: hc_ldo_clk's output (its header: 1.50 V)
.param vclk=1.50 t_a=1n t_b=3n
.param f_1=3e9 f_2=4e9 f_3=5e9 f_4=6e9 f_5=7e9 f_6=8e9 f_7=9e9 f_8=10e9
.param n_1={floor((t_b - t_a)*f_1/2)} n_2={floor((t_b - t_a)*f_2/2)} n_3={floor((t_b - t_a)*f_3/2)} n_4={floor((t_b - t_a)*f_4/2)} n_5={floor((t_b - t_a)*f_5/2)} n_6={floor((t_b - t_a)*f_6/2)} n_7={floor((t_b - t_a)*f_7/2)} n_8={floor((t_b - t_a)*f_8/2)}
Vdd vdd 0 {vdd}
* input 1: f_1
Vc1 c1 0 pulse(0 {vclk} {0.5/f_1} {min(30e-12, 0.2/f_1)} {min(30e-12, 0.2/f_1)} {0.5/f_1 - min(30e-12, 0.2/f_1)} {1/f_1})
X1 c1 q1 qb1 vdd 0 hc_div2  $ the divider measured
CLq1 q1 0 10f  $ load: the second stage's input inverter (6.75 um of gate)
CLqb1 qb1 0 9f  $ load: the 2 GHz retime stage's clock inverter (6 um of gate)
Bs1 s1 0 v=v(q1)*sin(pi*f_1*time)
Bc1 cc1 0 v=v(q1)*cos(pi*f_1*time)
* input 2: f_2
Vc2 c2 0 pulse(0 {vclk} {0.5/f_2} {min(30e-12, 0.2/f_2)} {min(30e-12, 0.2/f_2)} {0.5/f_2 - min(30e-12, 0.2/f_2)} {1/f_2})
X2 c2 q2 qb2 vdd 0 hc_div2  $ the divider measured
CLq2 q2 0 10f  $ load: the second stage's input inverter (6.75 um of gate)
CLqb2 qb2 0 9f  $ load: the 2 GHz retime stage's clock inverter (6 um of gate)
Bs2 s2 0 v=v(q2)*sin(pi*f_2*time)
Bc2 cc2 0 v=v(q2)*cos(pi*f_2*time)
* input 3: f_3
Vc3 c3 0 pulse(0 {vclk} {0.5/f_3} {min(30e-12, 0.2/f_3)} {min(30e-12, 0.2/f_3)} {0.5/f_3 - min(30e-12, 0.2/f_3)} {1/f_3})
X3 c3 q3 qb3 vdd 0 hc_div2  $ the divider measured
CLq3 q3 0 10f  $ load: the second stage's input inverter (6.75 um of gate)
CLqb3 qb3 0 9f  $ load: the 2 GHz retime stage's clock inverter (6 um of gate)
Bs3 s3 0 v=v(q3)*sin(pi*f_3*time)
Bc3 cc3 0 v=v(q3)*cos(pi*f_3*time)
* input 4: f_4
Vc4 c4 0 pulse(0 {vclk} {0.5/f_4} {min(30e-12, 0.2/f_4)} {min(30e-12, 0.2/f_4)} {0.5/f_4 - min(30e-12, 0.2/f_4)} {1/f_4})
X4 c4 q4 qb4 vdd 0 hc_div2  $ the divider measured
CLq4 q4 0 10f  $ load: the second stage's input inverter (6.75 um of gate)
CLqb4 qb4 0 9f  $ load: the 2 GHz retime stage's clock inverter (6 um of gate)
Bs4 s4 0 v=v(q4)*sin(pi*f_4*time)
Bc4 cc4 0 v=v(q4)*cos(pi*f_4*time)
* input 5: f_5
Vc5 c5 0 pulse(0 {vclk} {0.5/f_5} {min(30e-12, 0.2/f_5)} {min(30e-12, 0.2/f_5)} {0.5/f_5 - min(30e-12, 0.2/f_5)} {1/f_5})
X5 c5 q5 qb5 vdd 0 hc_div2  $ the divider measured
CLq5 q5 0 10f  $ load: the second stage's input inverter (6.75 um of gate)
CLqb5 qb5 0 9f  $ load: the 2 GHz retime stage's clock inverter (6 um of gate)
Bs5 s5 0 v=v(q5)*sin(pi*f_5*time)
Bc5 cc5 0 v=v(q5)*cos(pi*f_5*time)
* input 6: f_6
Vc6 c6 0 pulse(0 {vclk} {0.5/f_6} {min(30e-12, 0.2/f_6)} {min(30e-12, 0.2/f_6)} {0.5/f_6 - min(30e-12, 0.2/f_6)} {1/f_6})
X6 c6 q6 qb6 vdd 0 hc_div2  $ the divider measured
CLq6 q6 0 10f  $ load: the second stage's input inverter (6.75 um of gate)
CLqb6 qb6 0 9f  $ load: the 2 GHz retime stage's clock inverter (6 um of gate)
Bs6 s6 0 v=v(q6)*sin(pi*f_6*time)
Bc6 cc6 0 v=v(q6)*cos(pi*f_6*time)
* input 7: f_7
Vc7 c7 0 pulse(0 {vclk} {0.5/f_7} {min(30e-12, 0.2/f_7)} {min(30e-12, 0.2/f_7)} {0.5/f_7 - min(30e-12, 0.2/f_7)} {1/f_7})
X7 c7 q7 qb7 vdd 0 hc_div2  $ the divider measured
CLq7 q7 0 10f  $ load: the second stage's input inverter (6.75 um of gate)
CLqb7 qb7 0 9f  $ load: the 2 GHz retime stage's clock inverter (6 um of gate)
Bs7 s7 0 v=v(q7)*sin(pi*f_7*time)
Bc7 cc7 0 v=v(q7)*cos(pi*f_7*time)
* input 8: f_8
Vc8 c8 0 pulse(0 {vclk} {0.5/f_8} {min(30e-12, 0.2/f_8)} {min(30e-12, 0.2/f_8)} {0.5/f_8 - min(30e-12, 0.2/f_8)} {1/f_8})
X8 c8 q8 qb8 vdd 0 hc_div2  $ the divider measured
CLq8 q8 0 10f  $ load: the second stage's input inverter (6.75 um of gate)
CLqb8 qb8 0 9f  $ load: the 2 GHz retime stage's clock inverter (6 um of gate)
Bs8 s8 0 v=v(q8)*sin(pi*f_8*time)
Bc8 cc8 0 v=v(q8)*cos(pi*f_8*time)
.option method=trap
.tran {0.02/f_8} {t_b}
.meas tran s_1 integ v(s1) from={t_a} to={t_a + 2*n_1/f_1}
.meas tran c_1 integ v(cc1) from={t_a} to={t_a + 2*n_1/f_1}
.meas tran div2_amp_1 param='sqrt(s_1*s_1 + c_1*c_1)*f_1/n_1/(0.6366197723675814*vdd)'
.meas tran s_2 integ v(s2) from={t_a} to={t_a + 2*n_2/f_2}
.meas tran c_2 integ v(cc2) from={t_a} to={t_a + 2*n_2/f_2}
.meas tran div2_amp_2 param='sqrt(s_2*s_2 + c_2*c_2)*f_2/n_2/(0.6366197723675814*vdd)'
.meas tran s_3 integ v(s3) from={t_a} to={t_a + 2*n_3/f_3}
.meas tran c_3 integ v(cc3) from={t_a} to={t_a + 2*n_3/f_3}
.meas tran div2_amp_3 param='sqrt(s_3*s_3 + c_3*c_3)*f_3/n_3/(0.6366197723675814*vdd)'
.meas tran s_4 integ v(s4) from={t_a} to={t_a + 2*n_4/f_4}
.meas tran c_4 integ v(cc4) from={t_a} to={t_a + 2*n_4/f_4}
.meas tran div2_amp_4 param='sqrt(s_4*s_4 + c_4*c_4)*f_4/n_4/(0.6366197723675814*vdd)'
.meas tran s_5 integ v(s5) from={t_a} to={t_a + 2*n_5/f_5}
.meas tran c_5 integ v(cc5) from={t_a} to={t_a + 2*n_5/f_5}
.meas tran div2_amp_5 param='sqrt(s_5*s_5 + c_5*c_5)*f_5/n_5/(0.6366197723675814*vdd)'
.meas tran s_6 integ v(s6) from={t_a} to={t_a + 2*n_6/f_6}
.meas tran c_6 integ v(cc6) from={t_a} to={t_a + 2*n_6/f_6}
.meas tran div2_amp_6 param='sqrt(s_6*s_6 + c_6*c_6)*f_6/n_6/(0.6366197723675814*vdd)'
.meas tran s_7 integ v(s7) from={t_a} to={t_a + 2*n_7/f_7}
.meas tran c_7 integ v(cc7) from={t_a} to={t_a + 2*n_7/f_7}
.meas tran div2_amp_7 param='sqrt(s_7*s_7 + c_7*c_7)*f_7/n_7/(0.6366197723675814*vdd)'
.meas tran s_8 integ v(s8) from={t_a} to={t_a + 2*n_8/f_8}
.meas tran c_8 integ v(cc8) from={t_a} to={t_a + 2*n_8/f_8}
.meas tran div2_amp_8 param='sqrt(s_8*s_8 + c_8*c_8)*f_8/n_8/(0.6366197723675814*vdd)'
.end
