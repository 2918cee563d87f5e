* hc_refin — reference input: a static CMOS Schmitt trigger and an inverter, DC-coupled, so a missing,
* slow or fading reference gives clean edges or none, never runt edges [L4]; out follows in.
* Ports, in order: in  the reference it accepts: 125 MHz, 0-1.8 V CMOS, rise/fall (10-90 %) up to
*   1 ns (the slowest edge allowed); a valid low is <= 0.3 V and a valid high >= 1.2 V (the measured
*   thresholds lie within 0.43-0.95 V at every corner, on either rail); out  0 to the instance's rail,
*   in phase with in; vdd  1.8 V (the logic's clock, clk_dig = not out, alive before vclk exists) or
*   vclk (the START path, the plan as changed by the second review, case 4); vss.
* Thresholds: the rising threshold is set by the wide NMOS stack against a minimum feedback NMOS, so it
*   sits at 0.82-0.95 V and moves little with the cell's own supply: on vdd with a 1 ns edge, START
*   moves at most 62 fs per mV of vdd over the corners (a threshold at vdd/2 would move ~350 fs/mV
*   on that edge: 0.5 mV per mV over 1.44 V/ns).
* Budget (the plan, Blocks: hc_refin): hysteresis >= 100 mV (149-351 mV measured over the corners).
* Measured by: benches/refin_hyst.sp (refin_hyst_mv, both rails) and benches/refin_supply.sp
*   (start_sens_vdd_fs_per_mv, start_sens_vclk_fs_per_mv), in the blocks bench (benches/meas_reference.py).
.subckt hc_refin in out vdd vss
XN1 xn in vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ input stack: 4 um against XN3's 0.6 um puts the rising threshold at 0.82-0.95 V, set by the NMOS
XN2 s in xn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same
XN3 xn s vdd vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ feedback while s is high: lifts xn; 0.42 um left 126 mV of hysteresis at ss 125 C on vdd, 0.6 um 149 mV
XP1 xp in vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ input stack, p side: falling threshold 0.44-0.74 V over corners and rails
XP2 s in xp vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same
XP3 xp s vss vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ feedback while s is low: pulls xp down, the falling half of the hysteresis
XP4 out s vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ output inverter: the START flop's clock and clear (~10 fF) or the logic's clock input
XN4 out s vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same
Cws s vss 0.5f  $ wire load (estimate), removed once drawn
Cwo out vss 2f  $ wire load (estimate), removed once drawn
.ends hc_refin
