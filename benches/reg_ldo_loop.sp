Hairline-Clock regulator bench: hc_ldo's loop gain with the running core's load, by Middlebrook's double injection
* Question: at this corner, with hc_ldo loaded as the oscillating core loads it and fast off or on, how much
*   loop gain does its replica loop have, where does it cross unity and with how much phase margin (design
*   review of release 1, R5)?
* Cut: the error amplifier's feedback input. XM2's gate moves from the replica source vrep to vrep_lb;
*   the replica loop (vrep -> XM2 -> vg -> XMRF, and through R_C to the replica cascode) crosses it, and
*   so does every path by which vreg reaches vg (the pass device's gate capacitance, through R_F or the
*   fast switches). hc_ldo_lb is the cell as the netlist under test holds it with that terminal moved;
*   benches/meas_stability.py writes it into the run.
* Injection: Vlb (0 V DC, so the DC point is the closed loop's) joins vrep_lb to vrep; Ilb (0 A DC) feeds
*   vrep. Run 1: Vlb ac 1, Ilb ac 0; run 2: Vlb ac 0, Ilb ac 1. benches/meas_stability.py forms
*   T = (T_v T_i - 1)/(T_v + T_i + 2), T_v = -v(vrep)/v(vrep_lb) (run 1), T_i = -(1 + i(vlb))/i(vlb) (run 2).
* Stimulus: vdd = {vdd}; hc_bias with en = vdd gives vref and ib (.nodeset puts its bandgap on the
*   powered-up state; benches/meas_stability.py checks vref); hc_ldo on the same supply, fast = 0 or vdd.
*   hc_ldo's load is the core's supply admittance as benches/reg_core_admittance.sp measures it on the
*   running hc_dco at one band: i_core at v_core, slope g_core, capacitance c_core.
* Sweep: 1 kHz to 10 GHz, 40 points a decade.
* Figures: vref_v, vreg_v (V, the DC point); loop.txt: frequency, Re and Im of v(vrep) and v(vrep_lb)
*   (run 1) and of i(vlb) (run 2).
.include ../cells/hc_bias.spice
.include ../cells/hc_ldo.spice
.param i_core=7m g_core=16m c_core=15p v_core=0.8 fast=0

Vdd vdd 0 {vdd}
Vfast fast 0 {fast*vdd}  $ fast = 1: R_F and R_C shorted (start-up)
Xbias vdd 0 vdd vref ib hc_bias  $ en = vdd
Xldo vdd 0 vref vdd fast vreg ib vrep vrep_lb hc_ldo_lb
Vlb vrep_lb vrep dc 0 ac 1  $ the series injection, from the input side y = vrep_lb to the output side x = vrep
Ilb 0 vrep dc 0 ac 0  $ the shunt injection into x
Gcore vreg 0 vreg 0 {g_core}  $ the core's conductance about v_core
Icore vreg 0 {i_core - g_core*v_core}  $ so that the core takes i_core at v_core
Ccore vreg 0 {c_core}  $ the core's capacitance on vreg
.nodeset v(xbias.pg)={vdd-0.8} v(vreg)=0.8 v(vrep)=0.8 v(vrep_lb)=0.8  $ the powered-up state, both sides of the cut

.control
op
let vref_v = v(vref)
let vreg_v = v(vreg)
print vref_v vreg_v
ac dec 40 1k 10G
alter vlb acmag=0
alter ilb acmag=1
ac dec 40 1k 10G
let vx_re = real(ac1.v(vrep))
let vx_im = imag(ac1.v(vrep))
let vy_re = real(ac1.v(vrep_lb))
let vy_im = imag(ac1.v(vrep_lb))
let ilb_re = real(ac2.i(vlb))
let ilb_im = imag(ac2.i(vlb))
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata loop.txt vx_re vx_im vy_re vy_im ilb_re ilb_im
.endc
.end
