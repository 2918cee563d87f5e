* hc_coil — the oscillator's centre-tapped differential coil as a pi model (never drawn; it stays
* outside the drawn core): two coupled halves with series loss, and each port's oxide and substrate
* shunt to vss.
* Ports: tp tn  tank nodes (about vreg, each side from ~0.05 V to <= 1.95 V: the pair sits on a small resistive tail); ct  centre tap, to vreg (0.8 V); vss  substrate.
* Budget (the plan, Blocks: hc_coil; finding O3): 1.5-2 nH differential; series R from Q = {q_coil}
* at 4 GHz (the corner parameter: 11 tt, 10 ss, 12 ff).
* Measured by: benches/osc_tank.sp (Q and inductance at 4 GHz) and the tuning figures of the blocks
* bench (benches/meas_oscillator.py).
.subckt hc_coil tp tn ct vss l_diff=2.0n k_half=0.5 f_q=4e9 c_ox=30f r_sub=300 c_sub=10f
.param l_half = {l_diff/(2*(1+k_half))}  $ 0.667 nH a half: 2*l_half*(1+k) = 2.0 nH differential
.param r_half = {6.2831853*f_q*l_diff/q_coil/2}  $ 2.28 ohm a half at q_coil 11: Q = w*l_diff/(2*r_half) at 4 GHz
Lp tp mp {l_half}  $ half from tp to the centre tap
Rp mp ct {r_half}  $ half's share of the series loss from q_coil
Ln mn tn {l_half}  $ half from the centre tap to tn (dots at tp and mn: the halves add)
Rn ct mn {r_half}  $ half's share of the series loss from q_coil
Kpn Lp Ln {k_half}  $ mutual coupling of the two halves of one spiral, k = 0.5
Coxp tp sp {c_ox}  $ 30 fF port-to-substrate oxide capacitance (15 fF differential on the tank)
Rsubp sp vss {r_sub}  $ substrate loss: 12 kohm differential parallel equivalent at 4 GHz, 4 % of the tank loss
Csubp sp vss {c_sub}  $ substrate depletion capacitance under the port
Coxn tn sn {c_ox}  $ same at tn
Rsubn sn vss {r_sub}  $ same at tn
Csubn sn vss {c_sub}  $ same at tn
.ends hc_coil
