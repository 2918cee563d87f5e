Hairline-Clock regulator bench: start-up of hc_bias, hc_ldo and hc_ldo_clk from en, and a clock-rail load step
* Question: from en rising (fast held for t_fast), how long until vref, vreg and vclk sit within 1 % of
* their final values, what do they settle to, and does the clock rail ring when its load steps?
* Stimulus: vdd = {vdd} from t = 0; en rises at t_en (20 ns edge); fast is high from t_en to
* t_en + t_fast. hc_ldo's load is the running core's admittance (i_core at v_core, slope g_core,
* capacitance c_core, from benches/reg_core_admittance.sp), fading to zero below 0.3 V as a
* tail-less pair does; hc_ldo_clk's load takes i_clk at vclk_nom, and steps to i_clk_low at t_ls
* and back at t_ls + 2 us (20 ns edges).
* Windows: final values are the averages over the 0.5 us before t_ls; settling times are the last
* crossing of a +-1 % band about the final value before t_ls (the sign change of
* (v - 1.01 v_end)(v - 0.99 v_end)), counted from t_en.
* Steps: trap, tmax 5 ns (the fastest loop crosses at ~25 MHz: 8 points a cycle of its ringing).
* Figures: vref_end_v, vreg_end_v, vclk_end_v (V); t_vref_us, t_vreg_us, t_vclk_us (us after en);
* vreg_fast_err_mv (mV, vreg when fast falls minus final: what R_F C_F still has to settle);
* vclk_step_up_mv, vclk_step_down_mv (mV, vclk's largest excursions above and below its final value
* during the load step); pg_bias_v (V, the bandgap's
* PMOS gates at the end, for the AC bench's operating point check).
.include ../cells/hc_bias.spice
.include ../cells/hc_ldo.spice
.include ../cells/hc_ldo_clk.spice
.param i_core=7m g_core=16m c_core=15p v_core=0.8
.param i_clk=8m i_clk_low=1m vclk_nom=1.5
.param t_en=0.2u t_fast=2.5u t_ls=40u t_end=43u
.csparam t_en={t_en}
.csparam t_fast_end={t_en + t_fast}
.csparam t_ls={t_ls}
.csparam t_end={t_end}

Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 {t_en} 0 {t_en + 20n} {vdd})
Vfast fast 0 pwl(0 0 {t_en} 0 {t_en + 20n} {vdd} {t_en + t_fast} {vdd} {t_en + t_fast + 20n} 0)
Xbias vdd 0 en vref ib hc_bias
Xldo vdd 0 vref en fast vreg ib hc_ldo
Xclk vdd 0 vref en vclk hc_ldo_clk
Bcore vreg 0 i={max(i_core + g_core*(v(vreg) - v_core), 0) * min(v(vreg)/0.3, 1)}  $ the core's current: its admittance, fading below 0.3 V
Ccore vreg 0 {c_core}  $ the core's capacitance on vreg
Vprof prof 0 pwl(0 {i_clk} {t_ls} {i_clk} {t_ls + 20n} {i_clk_low} {t_ls + 2u} {i_clk_low} {t_ls + 2u + 20n} {i_clk})  $ the clock load's current at vclk_nom (1 V = 1 A)
Bclk vclk 0 i={v(vclk)/vclk_nom * v(prof)}  $ the clock rail's load, scaling with vclk

.option method=trap
.control
tran 5n $&t_end 0 5n
let t0 = t_ls - 0.5u
meas tran vref_end_v avg v(vref) from=$&t0 to=$&t_ls
meas tran vreg_end_v avg v(vreg) from=$&t0 to=$&t_ls
meas tran vclk_end_v avg v(vclk) from=$&t0 to=$&t_ls
meas tran pg_bias_v avg v(xbias.pg) from=$&t0 to=$&t_ls
let hi_ref = 1.01 * vref_end_v
let lo_ref = 0.99 * vref_end_v
let hi_reg = 1.01 * vreg_end_v
let lo_reg = 0.99 * vreg_end_v
let hi_clk = 1.01 * vclk_end_v
let lo_clk = 0.99 * vclk_end_v
let eref = (v(vref) - hi_ref) * (v(vref) - lo_ref)
let ereg = (v(vreg) - hi_reg) * (v(vreg) - lo_reg)
let eclk = (v(vclk) - hi_clk) * (v(vclk) - lo_clk)
meas tran tref when eref=0 cross=last from=0 to=$&t_ls
meas tran treg when ereg=0 cross=last from=0 to=$&t_ls
meas tran tclk when eclk=0 cross=last from=0 to=$&t_ls
meas tran vreg_at_fast find v(vreg) at=$&t_fast_end
meas tran vclk_max max v(vclk) from=$&t_ls to=$&t_end
meas tran vclk_min min v(vclk) from=$&t_ls to=$&t_end
let t_vref_us = 1e6 * (tref - t_en)
let t_vreg_us = 1e6 * (treg - t_en)
let t_vclk_us = 1e6 * (tclk - t_en)
let vreg_fast_err_mv = 1000 * (vreg_at_fast - vreg_end_v)
let vclk_step_up_mv = 1000 * (vclk_max - vclk_end_v)
let vclk_step_down_mv = 1000 * (vclk_end_v - vclk_min)
print vref_end_v vreg_end_v vclk_end_v pg_bias_v t_vref_us t_vreg_us t_vclk_us vreg_fast_err_mv vclk_step_up_mv vclk_step_down_mv
.endc
.end
