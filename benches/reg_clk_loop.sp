Hairline-Clock regulator bench: hc_ldo_clk's loop gain at one clock-rail load, by Middlebrook's double injection
* Question: at this corner and load, how much loop gain does hc_ldo_clk have, where does it cross unity and
*   with how much phase margin (design review of release 1, R5)?
* Cut: the clock rail vclk is split in two. Its driving side (the pass device XMP, the bleed XNK, the
*   rail's decoupling XCO, the load) keeps vclk; its sensing side (the feedback divider's R_T and C_FF, the
*   derivative capacitor XCS, the cascode bias XMR) moves to vclk_lb. Every loop of the regulator (main,
*   derivative, cascode bias) crosses that cut. hc_ldo_clk_lb is the cell as the netlist under test
*   holds it with those terminals moved; benches/meas_stability.py writes it into the run.
* Injection: Vlb (0 V DC, so the DC point is the closed loop's) joins vclk_lb to vclk; Ilb (0 A DC) feeds
*   vclk. Run 1: Vlb ac 1, Ilb ac 0; run 2: Vlb ac 0, Ilb ac 1. benches/meas_stability.py forms
*   T = (T_v T_i - 1)/(T_v + T_i + 2), T_v = -v(vclk)/v(vclk_lb) (run 1), T_i = -(1 + i(vlb))/i(vlb) (run 2).
* Stimulus: vdd = {vdd}; hc_bias with en = vdd gives vref (its bandgap on the running state: DC point, below;
*   benches/meas_stability.py checks vref and vclk); hc_ldo_clk on the same supply; its load is a resistor
*   taking i_load at vclk_nom (a buffer's current scales with its rail), none at i_load = 0 (the bleed alone).
* Sweep: 1 kHz to 10 GHz, 40 points a decade.
* Figures: vref_v, vclk_v (V, the DC point); loop.txt: frequency, Re and Im of v(vclk) and v(vclk_lb)
*   (run 1) and of i(vlb) (run 2).
.include ../cells/hc_bias.spice
.include ../cells/hc_ldo_clk.spice
.param i_load=8m vclk_nom=1.5

Vdd vdd 0 {vdd}
Xbias vdd 0 vdd vref ib hc_bias  $ en = vdd
Rib ib 0 60k  $ stands in for hc_ldo's bias diode (~0.7 V at ~12 uA), which this bench leaves out
Xclk vdd 0 vref vdd vclk vclk_lb hc_ldo_clk_lb
Vlb vclk_lb vclk dc 0 ac 1  $ the series injection, from the sensing side y = vclk_lb to the driving side x = vclk
Ilb 0 vclk dc 0 ac 0  $ the shunt injection into x
Rload vclk 0 {i_load > 0 ? vclk_nom/i_load : 1e12}  $ the clock rail's load
* DC point: dynamic gmin stepping (no direct Newton solve first) from the clock-rail decks' nodesets; each of
* the three analyses (op, two ac) finds it so. Not source stepping: at -40 C the bandgap has two DC states at
* supplies of ~0.80-0.88 V, below the range (at ss_n40C_1v71_lowrc: vref 0.02-0.09 V or 0.19-0.36 V), a fold
* that a supply raised in steps cannot pass; the Newton jump there ran vfb or R_Z's far node oz past the xhigh_po
* law's zero of resistance (~9 V per um: 34 V on R_Z) and stopped that corner ("out of range for ^" at 2 mA),
* and at ss_n40C_1v71 (every load) and ff_n40C_1v89 (no load) ngspice's transient operating point stood in
* unseen. Not gmin stepping from zero either: at tt, 1 mA it converged on vfb = -480 V, both divider resistors
* past that zero. From these nodesets (with direct Newton, ff_125C_1v71 once found a non-physical point): the
* seven corners of the table and benches/crossings.toml at nine loads, 0-8 mA, by hand (notes/failures.md).
.nodeset v(xbias.pg)={vdd-0.8} v(vclk)=1.5
.option noopiter

.control
op
let vref_v = v(vref)
let vclk_v = v(vclk)
print vref_v vclk_v
ac dec 40 1k 10G
alter vlb acmag=0
alter ilb acmag=1
ac dec 40 1k 10G
let vx_re = real(ac1.v(vclk))
let vx_im = imag(ac1.v(vclk))
let vy_re = real(ac1.v(vclk_lb))
let vy_im = imag(ac1.v(vclk_lb))
let ilb_re = real(ac2.i(vlb))
let ilb_im = imag(ac2.i(vlb))
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata loop.txt vx_re vx_im vy_re vy_im ilb_re ilb_im
.endc
.end
