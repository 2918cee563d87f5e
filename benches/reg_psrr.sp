Hairline-Clock regulator bench: supply rejection, noise and operating point of hc_bias, hc_ldo and hc_ldo_clk
* Question: at this corner, how much of a supply ripple from 100 kHz to 10 MHz reaches vreg, with
* hc_ldo loaded by the oscillating core; how much reaches vclk at 1 MHz with 8 mA on the clock rail;
* and what are the regulators' output voltages, gate headroom, noise and own currents?
* Stimulus: one supply {vdd} with an AC ripple of 1 (vdd, en of both regulators and of the bias: a
* logic high rides on the same supply); fast = 0 (normal operation). hc_ldo's load is the core's
* supply admittance as measured by benches/reg_core_admittance.sp on the running hc_dco: i_core at
* v_core, slope g_core, capacitance c_core (a noiseless linear model, the core's own noise is not the
* regulator's). hc_ldo_clk's load is a resistor taking i_clk at vclk_nom (a buffer's current scales
* with its rail).
* Operating point: a current-mode bandgap has an all-off DC solution; .nodeset puts the solver near
* the state the start-up bench (reg_startup.sp) reaches from power-up, and the measurement compares
* the two (benches/meas_regulator.py).
* Figures: vref_v, vreg_v, vclk_v (V); ldo_headroom_v (V, vdd - pass gate); bias_ma, ldo_ma,
* ldo_clk_ma (mA, own currents: supply minus load); psrr_min_db (least of -20 log10|vreg/vdd| over
* 100 kHz-10 MHz, the band's edges taken 1 % wide so that its end points are inside),
* psrr_100khz_db, psrr_1mhz_db, psrr_10mhz_db; vclk_psrr_1mhz_db; vref_psrr_min_db;
* ldo_rc_corner_khz (-3 dB of the R_F C_F filter, vgf/vg); vreg_noise_nv_rthz (.noise at 1 MHz).
.include ../cells/hc_bias.spice
.include ../cells/hc_ldo.spice
.include ../cells/hc_ldo_clk.spice
.param i_core=7m g_core=16m c_core=15p v_core=0.8
.param i_clk=8m vclk_nom=1.5

Vdd vdd 0 dc {vdd} ac 1
Vsb vdd vdd_b 0  $ senses hc_bias's supply current
Vsl vdd vdd_l 0  $ senses hc_ldo's supply current (its own plus the core's)
Vsc vdd vdd_c 0  $ senses hc_ldo_clk's supply current (its own plus the clock rail's)
Vfast fast 0 0
Xbias vdd_b 0 vdd vref ib hc_bias
Xldo vdd_l 0 vref vdd fast vreg ib hc_ldo
Xclk vdd_c 0 vref vdd vclk hc_ldo_clk
Vsr vreg vcore 0  $ senses the core's current
Gcore vcore 0 vcore 0 {g_core}  $ the core's conductance about v_core
Icore vcore 0 {i_core - g_core*v_core}  $ so that the core takes i_core at v_core
Ccore vcore 0 {c_core}  $ the core's capacitance on vreg
Rclk vclk 0 {vclk_nom/i_clk}  $ the clock rail's load: i_clk at vclk_nom
.nodeset v(xbias.pg)={vdd-0.8}
.csparam r_clk={vclk_nom/i_clk}

.control
op
let vref_v = v(vref)
let vreg_v = v(vreg)
let vclk_v = v(vclk)
let ldo_headroom_v = v(vdd) - v(xldo.vgf)
let bias_ma = 1000 * i(vsb)
let ldo_ma = 1000 * (i(vsl) - i(vsr))
let ldo_clk_ma = 1000 * (i(vsc) - v(vclk) / r_clk)
print vref_v vreg_v vclk_v ldo_headroom_v bias_ma ldo_ma ldo_clk_ma
ac dec 20 10k 100Meg
let rej = -db(v(vreg))
let rej_clk = -db(v(vclk))
let rej_ref = -db(v(vref))
let filt = db(v(xldo.vgf) / v(xldo.vg))
meas ac rmin min rej from=99k to=10.1Meg
meas ac r100k find rej at=100k
meas ac r1m find rej at=1Meg
meas ac r10m find rej at=10Meg
meas ac rclk1m find rej_clk at=1Meg
meas ac rrefmin min rej_ref from=99k to=10.1Meg
meas ac fcorner when filt=-3 fall=1
let psrr_min_db = rmin
let psrr_100khz_db = r100k
let psrr_1mhz_db = r1m
let psrr_10mhz_db = r10m
let vclk_psrr_1mhz_db = rclk1m
let vref_psrr_min_db = rrefmin
let ldo_rc_corner_khz = fcorner / 1000
print psrr_min_db psrr_100khz_db psrr_1mhz_db psrr_10mhz_db vclk_psrr_1mhz_db vref_psrr_min_db ldo_rc_corner_khz
noise v(vreg) vdd lin 1 1Meg 1Meg
let vreg_noise_nv_rthz = onoise_spectrum * 1e9
print vreg_noise_nv_rthz
.endc
.end
