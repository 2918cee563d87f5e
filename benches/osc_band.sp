Hairline-Clock oscillator bench: the frequency of hc_dco at one held code (band, fine), on its own supply chain, driving its real loads
* Question: at this corner, what frequency does hc_dco run at with the code (band, fine) held, on its own
* supply chain, driving its real loads? (benches/bands.py runs it at the codes of adjacent coarse bands and
* takes their overlap: the specification's row band_overlap and the project's row band_overlap_carries.)
* Stimulus: the chip's supply chain from the one supply {vdd}: hc_bias (en = vdd) gives vref and ib; hc_ldo
* (fast = 0, normal operation) gives vreg, loaded by the running core; hc_ldo_clk gives vclk to the three
* clock buffers inside hc_dco and to the retime flops. Loads as hc_pll gives them (its level's netlist):
* clk_p and clk_n each into the serialiser's 50 fF clock input and 20 fF of wire (the specification);
* clk_div into the first hc_div2's clock (on vdd) and the 4 GHz retime flop's clock (hc_retime on vclk, d
* held low, clrn at vclk: its q does not move). The first hc_div2's q and qb toggle at 2 GHz into what hc_pll
* hangs on them: q into the second hc_div2's clock, qb into the 2 GHz retime flop's clock (d held low); the
* second hc_div2's 1 GHz outputs are left unloaded (two stages from the tank, they move no tank node).
* Codes: logic levels 0 / {vdd}, held as DC sources over the whole run: each code is its own transient from
* its own DC point (a band or fine step inside a run leaves an opened unit's bias and the rails settling;
* benches/bands.py never steps a code). The bandgap's powered-up state is put on the DC point by .nodeset, as
* the regulator benches do; vref_v is printed and benches/bands.py fails a run whose vref is not the
* powered-up ~0.80 V. From the DC point a 20 ps differential current pulse (i_kick x 20 ps = 1.2 pC, about the
* tank's charge at full swing) starts the tank at nearly its final swing. An .ic kick is not used: with the
* coil a short at DC it starts a 175 mA coil current, which pumps vreg to ~1 V and shifts the pass follower's
* filtered gate for microseconds.
* Windows: rising zero crossings of v(tp) - v(tn), interpolated between time points. Window 1 = n_cyc
* cycles from the first crossing after t_w1 (the swing settled from the kick); window 2 = the next n_cyc.
* The figure is window 2's frequency; window 1's is printed beside it, and drift_ppm = (f2 - f1) / f1 shows
* what still moves (vreg, vclk and the buffers' bias settling after the start).
* Steps: trap, tmax_ps (5 ps: 50 a cycle at 4 GHz). Trap reads an LC frequency ~0.1 % low at that step
* (benches/osc_free.sp); ratios of frequencies (the overlap) are unaffected to first order.
* Figures: f_hz (Hz, window 2: the figure), f1_hz (Hz, window 1), drift_ppm (ppm, window 2 against window
* 1), swing_vpp (V, v(tp) - v(tn) peak to peak in window 2), swing1_vpp (the same in window 1), vreg_v and
* vclk_v (V, the rails' means over window 2), vref_v (V, at the DC point).
.include ../levels/hc_dco.spice
.include ../cells/hc_coil.spice
.include ../cells/hc_osc_core.spice
.include ../cells/hc_buf.spice
.include ../cells/hc_bias.spice
.include ../cells/hc_ldo.spice
.include ../cells/hc_ldo_clk.spice
.include ../cells/hc_div2.spice
.include ../cells/hc_retime.spice
.param band=47 fine=0 i_kick=60m tmax_ps=5 t_w1=2n n_cyc=16 t_end=11n
.csparam t_w1={t_w1}
.csparam n_cyc={n_cyc}
.csparam t_end={t_end}
.csparam tmax_ps={tmax_ps}

Vdd vdd 0 {vdd}
Vfast fast 0 0
Xbias vdd 0 vdd vref ib hc_bias  $ en = vdd
Xldo vdd 0 vref vdd fast vreg ib hc_ldo  $ en = vdd, fast = 0: normal operation
Xclk vdd 0 vref vdd vclk hc_ldo_clk  $ en = vdd
Xdut vreg vclk 0 band_0 band_1 band_2 band_3 band_4 band_5 fineb_0 fineb_1 fineb_2 fineb_3 fineb_4 fineb_5 fineb_6
+ fineb_7 fineb_8 fineb_9 fineb_10 fineb_11 fineb_12 fineb_13 fineb_14 fineb_15 fineb_16 fineb_17 fineb_18
+ fineb_19 fineb_20 fineb_21 fineb_22 fineb_23 fineb_24 fineb_25 fineb_26 fineb_27 fineb_28 fineb_29
+ fineb_30 fineb_31 fineb_32 fineb_33 fineb_34 fineb_35 fineb_36 fineb_37 fineb_38 fineb_39 fineb_40
+ fineb_41 fineb_42 fineb_43 fineb_44 fineb_45 fineb_46 fineb_47 fineb_48 fineb_49 fineb_50 fineb_51
+ fineb_52 fineb_53 fineb_54 fineb_55 fineb_56 fineb_57 fineb_58 fineb_59 fineb_60 fineb_61 fineb_62
+ fineb_63 fineb_64 fineb_65 fineb_66 fineb_67 fineb_68 fineb_69 fineb_70 fineb_71 fineb_72 fineb_73
+ fineb_74 fineb_75 fineb_76 fineb_77 fineb_78 fineb_79 fineb_80 fineb_81 fineb_82 fineb_83 fineb_84
+ fineb_85 fineb_86 fineb_87 fineb_88 fineb_89 fineb_90 fineb_91 fineb_92 fineb_93 fineb_94 fineb_95
+ fineb_96 fineb_97 fineb_98 fineb_99 fineb_100 fineb_101 fineb_102 fineb_103 fineb_104 fineb_105 fineb_106
+ fineb_107 fineb_108 fineb_109 fineb_110 fineb_111 fineb_112 fineb_113 fineb_114 fineb_115 fineb_116
+ fineb_117 fineb_118 fineb_119 fineb_120 fineb_121 fineb_122 fineb_123 fineb_124 fineb_125 fineb_126
+ clk_p clk_n clk_div hc_dco
Clp clk_p 0 70f  $ serialiser clock input 50 fF + 20 fF of wire (the specification)
Cln clk_n 0 70f  $ same, the other phase
Xd1 clk_div q2 qb2 vdd 0 hc_div2  $ 4 -> 2 GHz: the divider chain's first stage, as hc_pll's Xd1
Xd2 q2 q1 qb1 vdd 0 hc_div2  $ q2's load: the second stage's clock, as hc_pll's Xd2
Xr2 0 qb2 vclk r2 vclk 0 hc_retime  $ qb2's load: the 2 GHz retime flop's clock, as hc_pll's Xr2 (d held low)
Xr3 0 clk_div vclk stop vclk 0 hc_retime  $ the 4 GHz retime flop's clock, as hc_pll's Xr3 (d held low, clrn at vclk)
Cst stop 0 10f  $ the TDC's STOP input (estimate, as benches/retime_margin.sp); q held low, no current
.nodeset v(xbias.pg)={vdd-0.8} v(vclk)=1.5
Ikick xdut.tn xdut.tp pulse(0 {i_kick} 10p 5p 5p 15p)  $ into tp, out of tn: {i_kick} x 20 ps differential charge starts the tank

* Codes: band_k = bit k of band; fineb_k = 0 while k < fine (thermometer, active low), logic levels 0 / vdd.
Vb0 band_0 0 {vdd*(floor(band/1) - 2*floor(band/2))}
Vb1 band_1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 band_2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vb3 band_3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
Vb4 band_4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
Vb5 band_5 0 {vdd*(floor(band/32) - 2*floor(band/64))}
Vf0 fineb_0 0 {fine > 0 ? 0 : vdd}
Vf1 fineb_1 0 {fine > 1 ? 0 : vdd}
Vf2 fineb_2 0 {fine > 2 ? 0 : vdd}
Vf3 fineb_3 0 {fine > 3 ? 0 : vdd}
Vf4 fineb_4 0 {fine > 4 ? 0 : vdd}
Vf5 fineb_5 0 {fine > 5 ? 0 : vdd}
Vf6 fineb_6 0 {fine > 6 ? 0 : vdd}
Vf7 fineb_7 0 {fine > 7 ? 0 : vdd}
Vf8 fineb_8 0 {fine > 8 ? 0 : vdd}
Vf9 fineb_9 0 {fine > 9 ? 0 : vdd}
Vf10 fineb_10 0 {fine > 10 ? 0 : vdd}
Vf11 fineb_11 0 {fine > 11 ? 0 : vdd}
Vf12 fineb_12 0 {fine > 12 ? 0 : vdd}
Vf13 fineb_13 0 {fine > 13 ? 0 : vdd}
Vf14 fineb_14 0 {fine > 14 ? 0 : vdd}
Vf15 fineb_15 0 {fine > 15 ? 0 : vdd}
Vf16 fineb_16 0 {fine > 16 ? 0 : vdd}
Vf17 fineb_17 0 {fine > 17 ? 0 : vdd}
Vf18 fineb_18 0 {fine > 18 ? 0 : vdd}
Vf19 fineb_19 0 {fine > 19 ? 0 : vdd}
Vf20 fineb_20 0 {fine > 20 ? 0 : vdd}
Vf21 fineb_21 0 {fine > 21 ? 0 : vdd}
Vf22 fineb_22 0 {fine > 22 ? 0 : vdd}
Vf23 fineb_23 0 {fine > 23 ? 0 : vdd}
Vf24 fineb_24 0 {fine > 24 ? 0 : vdd}
Vf25 fineb_25 0 {fine > 25 ? 0 : vdd}
Vf26 fineb_26 0 {fine > 26 ? 0 : vdd}
Vf27 fineb_27 0 {fine > 27 ? 0 : vdd}
Vf28 fineb_28 0 {fine > 28 ? 0 : vdd}
Vf29 fineb_29 0 {fine > 29 ? 0 : vdd}
Vf30 fineb_30 0 {fine > 30 ? 0 : vdd}
Vf31 fineb_31 0 {fine > 31 ? 0 : vdd}
Vf32 fineb_32 0 {fine > 32 ? 0 : vdd}
Vf33 fineb_33 0 {fine > 33 ? 0 : vdd}
Vf34 fineb_34 0 {fine > 34 ? 0 : vdd}
Vf35 fineb_35 0 {fine > 35 ? 0 : vdd}
Vf36 fineb_36 0 {fine > 36 ? 0 : vdd}
Vf37 fineb_37 0 {fine > 37 ? 0 : vdd}
Vf38 fineb_38 0 {fine > 38 ? 0 : vdd}
Vf39 fineb_39 0 {fine > 39 ? 0 : vdd}
Vf40 fineb_40 0 {fine > 40 ? 0 : vdd}
Vf41 fineb_41 0 {fine > 41 ? 0 : vdd}
Vf42 fineb_42 0 {fine > 42 ? 0 : vdd}
Vf43 fineb_43 0 {fine > 43 ? 0 : vdd}
Vf44 fineb_44 0 {fine > 44 ? 0 : vdd}
Vf45 fineb_45 0 {fine > 45 ? 0 : vdd}
Vf46 fineb_46 0 {fine > 46 ? 0 : vdd}
Vf47 fineb_47 0 {fine > 47 ? 0 : vdd}
Vf48 fineb_48 0 {fine > 48 ? 0 : vdd}
Vf49 fineb_49 0 {fine > 49 ? 0 : vdd}
Vf50 fineb_50 0 {fine > 50 ? 0 : vdd}
Vf51 fineb_51 0 {fine > 51 ? 0 : vdd}
Vf52 fineb_52 0 {fine > 52 ? 0 : vdd}
Vf53 fineb_53 0 {fine > 53 ? 0 : vdd}
Vf54 fineb_54 0 {fine > 54 ? 0 : vdd}
Vf55 fineb_55 0 {fine > 55 ? 0 : vdd}
Vf56 fineb_56 0 {fine > 56 ? 0 : vdd}
Vf57 fineb_57 0 {fine > 57 ? 0 : vdd}
Vf58 fineb_58 0 {fine > 58 ? 0 : vdd}
Vf59 fineb_59 0 {fine > 59 ? 0 : vdd}
Vf60 fineb_60 0 {fine > 60 ? 0 : vdd}
Vf61 fineb_61 0 {fine > 61 ? 0 : vdd}
Vf62 fineb_62 0 {fine > 62 ? 0 : vdd}
Vf63 fineb_63 0 {fine > 63 ? 0 : vdd}
Vf64 fineb_64 0 {fine > 64 ? 0 : vdd}
Vf65 fineb_65 0 {fine > 65 ? 0 : vdd}
Vf66 fineb_66 0 {fine > 66 ? 0 : vdd}
Vf67 fineb_67 0 {fine > 67 ? 0 : vdd}
Vf68 fineb_68 0 {fine > 68 ? 0 : vdd}
Vf69 fineb_69 0 {fine > 69 ? 0 : vdd}
Vf70 fineb_70 0 {fine > 70 ? 0 : vdd}
Vf71 fineb_71 0 {fine > 71 ? 0 : vdd}
Vf72 fineb_72 0 {fine > 72 ? 0 : vdd}
Vf73 fineb_73 0 {fine > 73 ? 0 : vdd}
Vf74 fineb_74 0 {fine > 74 ? 0 : vdd}
Vf75 fineb_75 0 {fine > 75 ? 0 : vdd}
Vf76 fineb_76 0 {fine > 76 ? 0 : vdd}
Vf77 fineb_77 0 {fine > 77 ? 0 : vdd}
Vf78 fineb_78 0 {fine > 78 ? 0 : vdd}
Vf79 fineb_79 0 {fine > 79 ? 0 : vdd}
Vf80 fineb_80 0 {fine > 80 ? 0 : vdd}
Vf81 fineb_81 0 {fine > 81 ? 0 : vdd}
Vf82 fineb_82 0 {fine > 82 ? 0 : vdd}
Vf83 fineb_83 0 {fine > 83 ? 0 : vdd}
Vf84 fineb_84 0 {fine > 84 ? 0 : vdd}
Vf85 fineb_85 0 {fine > 85 ? 0 : vdd}
Vf86 fineb_86 0 {fine > 86 ? 0 : vdd}
Vf87 fineb_87 0 {fine > 87 ? 0 : vdd}
Vf88 fineb_88 0 {fine > 88 ? 0 : vdd}
Vf89 fineb_89 0 {fine > 89 ? 0 : vdd}
Vf90 fineb_90 0 {fine > 90 ? 0 : vdd}
Vf91 fineb_91 0 {fine > 91 ? 0 : vdd}
Vf92 fineb_92 0 {fine > 92 ? 0 : vdd}
Vf93 fineb_93 0 {fine > 93 ? 0 : vdd}
Vf94 fineb_94 0 {fine > 94 ? 0 : vdd}
Vf95 fineb_95 0 {fine > 95 ? 0 : vdd}
Vf96 fineb_96 0 {fine > 96 ? 0 : vdd}
Vf97 fineb_97 0 {fine > 97 ? 0 : vdd}
Vf98 fineb_98 0 {fine > 98 ? 0 : vdd}
Vf99 fineb_99 0 {fine > 99 ? 0 : vdd}
Vf100 fineb_100 0 {fine > 100 ? 0 : vdd}
Vf101 fineb_101 0 {fine > 101 ? 0 : vdd}
Vf102 fineb_102 0 {fine > 102 ? 0 : vdd}
Vf103 fineb_103 0 {fine > 103 ? 0 : vdd}
Vf104 fineb_104 0 {fine > 104 ? 0 : vdd}
Vf105 fineb_105 0 {fine > 105 ? 0 : vdd}
Vf106 fineb_106 0 {fine > 106 ? 0 : vdd}
Vf107 fineb_107 0 {fine > 107 ? 0 : vdd}
Vf108 fineb_108 0 {fine > 108 ? 0 : vdd}
Vf109 fineb_109 0 {fine > 109 ? 0 : vdd}
Vf110 fineb_110 0 {fine > 110 ? 0 : vdd}
Vf111 fineb_111 0 {fine > 111 ? 0 : vdd}
Vf112 fineb_112 0 {fine > 112 ? 0 : vdd}
Vf113 fineb_113 0 {fine > 113 ? 0 : vdd}
Vf114 fineb_114 0 {fine > 114 ? 0 : vdd}
Vf115 fineb_115 0 {fine > 115 ? 0 : vdd}
Vf116 fineb_116 0 {fine > 116 ? 0 : vdd}
Vf117 fineb_117 0 {fine > 117 ? 0 : vdd}
Vf118 fineb_118 0 {fine > 118 ? 0 : vdd}
Vf119 fineb_119 0 {fine > 119 ? 0 : vdd}
Vf120 fineb_120 0 {fine > 120 ? 0 : vdd}
Vf121 fineb_121 0 {fine > 121 ? 0 : vdd}
Vf122 fineb_122 0 {fine > 122 ? 0 : vdd}
Vf123 fineb_123 0 {fine > 123 ? 0 : vdd}
Vf124 fineb_124 0 {fine > 124 ? 0 : vdd}
Vf125 fineb_125 0 {fine > 125 ? 0 : vdd}
Vf126 fineb_126 0 {fine > 126 ? 0 : vdd}
.option method=trap
.control
op
let vref_v = v(vref)
print vref_v
let tmax = tmax_ps * 1e-12
tran $&tmax $&t_end 0 $&tmax
let vd = v(xdut.tp) - v(xdut.tn)
let n2 = n_cyc + 1
let n3 = 2 * n_cyc + 1
meas tran ta when vd=0 rise=1 td=$&t_w1
meas tran tb when vd=0 rise=$&n2 td=$&t_w1
meas tran tc when vd=0 rise=$&n3 td=$&t_w1
meas tran vhi1 max vd from=$&ta to=$&tb
meas tran vlo1 min vd from=$&ta to=$&tb
meas tran vhi max vd from=$&tb to=$&tc
meas tran vlo min vd from=$&tb to=$&tc
meas tran vreg_v avg v(vreg) from=$&tb to=$&tc
meas tran vclk_v avg v(vclk) from=$&tb to=$&tc
let f1_hz = n_cyc / (tb - ta)
let f_hz = n_cyc / (tc - tb)
let drift_ppm = 1e6 * (f_hz - f1_hz) / f1_hz
let swing1_vpp = vhi1 - vlo1
let swing_vpp = vhi - vlo
print f_hz f1_hz drift_ppm swing_vpp swing1_vpp vreg_v vclk_v
.endc
.end
