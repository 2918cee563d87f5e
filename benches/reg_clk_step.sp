Hairline-Clock regulator bench: hc_ldo_clk's response to a clock-rail load step from no load and its release
* Question: when the clock buffers start (the rail's load goes from nothing to i_step within t_r), how far
* does vclk move and how soon is it within band of its new value; and the same when the load goes away?
* Stimulus: vdd = {vdd} from the DC point (hc_bias with en = vdd gives vref; the DC point is found by source
* stepping, i.e. as the supply ramps up, so the bandgap is on its powered-up state, which
* benches/meas_regulator.py checks against the start-up bench's vref); hc_ldo_clk
* with no load; at t_on a current sink on vclk ramps 0 -> i_step in t_r (the buffers' current does not
* follow the rail within a few ns), holds to t_off and ramps back to 0 in t_r.
* Windows: v_idle = mean of vclk over the 10 ns before t_on; v_load = mean over the 20 ns before t_off;
* v_rel = mean over the 20 ns before t_end (each window is >= 180 ns after its step).
* Steps: trap, tmax 20 ps (50 points over the 1 ns edge).
* Figures: vclk_step_mv (mV, largest |vclk - v_idle| from t_on to t_off); vclk_settle_ns (ns from t_on to the
* last crossing of v_load +- band); vclk_release_mv (mV, largest |vclk - v_load| from t_off to t_end);
* vclk_release_settle_ns (ns from t_off to the last crossing of v_rel +- band); vclk_idle_v (V, v_idle);
* vclk_load_v (V, v_load); ldo_clk_idle_ma (mA, hc_ldo_clk's supply current with no load);
* vref_step_v (V, vref before the step, for the operating-point check).
.include ../cells/hc_bias.spice
.include ../cells/hc_ldo_clk.spice
.param i_step=6m t_r=1n band=5m
.param t_on=20n t_off=220n t_end=420n
.csparam t_on={t_on}
.csparam t_off={t_off}
.csparam t_end={t_end}
.csparam band={band}

Vdd vdd 0 {vdd}
Vsc vdd vdd_c 0  $ senses hc_ldo_clk's supply current
Xbias vdd 0 vdd vref ib hc_bias  $ en = vdd
Rib ib 0 60k  $ stands in for hc_ldo's bias diode (~0.7 V at ~12 uA), which this bench leaves out
Xclk vdd_c 0 vref vdd vclk hc_ldo_clk
Iload vclk 0 pwl(0 0 {t_on} 0 {t_on + t_r} {i_step} {t_off} {i_step} {t_off + t_r} 0)  $ the clock buffers' current
* DC point by source stepping: every supply ramps from 0 as at power-up, so the bandgap's start-up acts (a fixed
* .nodeset landed the solver on a non-physical point at ff_125C_1v71: notes/failures.md)
.option noopiter gminsteps=0

.option method=trap
.control
tran 20p $&t_end 0 20p
let t_a = t_on - 10n
let t_b = t_off - 20n
let t_c = t_end - 20n
meas tran vref_step_v avg v(vref) from=$&t_a to=$&t_on
meas tran vclk_idle_v avg v(vclk) from=$&t_a to=$&t_on
meas tran idle_a avg i(vsc) from=$&t_a to=$&t_on
meas tran vclk_load_v avg v(vclk) from=$&t_b to=$&t_off
meas tran v_rel avg v(vclk) from=$&t_c to=$&t_end
meas tran vmin_1 min v(vclk) from=$&t_on to=$&t_off
meas tran vmax_1 max v(vclk) from=$&t_on to=$&t_off
meas tran vmin_2 min v(vclk) from=$&t_off to=$&t_end
meas tran vmax_2 max v(vclk) from=$&t_off to=$&t_end
let e_1 = (v(vclk) - vclk_load_v - band) * (v(vclk) - vclk_load_v + band)
let e_2 = (v(vclk) - v_rel - band) * (v(vclk) - v_rel + band)
meas tran t_set_1 when e_1=0 cross=last from=$&t_on to=$&t_off
meas tran t_set_2 when e_2=0 cross=last from=$&t_off to=$&t_end
let d_1 = vclk_idle_v - vmin_1
let u_1 = vmax_1 - vclk_idle_v
let vclk_step_mv = 500 * (d_1 + u_1 + abs(d_1 - u_1))
let vclk_settle_ns = 1e9 * (t_set_1 - t_on)
let d_2 = vclk_load_v - vmin_2
let u_2 = vmax_2 - vclk_load_v
let vclk_release_mv = 500 * (d_2 + u_2 + abs(d_2 - u_2))
let vclk_release_settle_ns = 1e9 * (t_set_2 - t_off)
let ldo_clk_idle_ma = 1000 * idle_a
print vclk_step_mv vclk_settle_ns vclk_release_mv vclk_release_settle_ns vclk_idle_v vclk_load_v ldo_clk_idle_ma vref_step_v
.endc
.end
