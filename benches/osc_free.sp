Hairline-Clock oscillator bench: free-running frequency, swing and core current of hc_dco at one band, before and after a fine-code step
* Question: at this corner, what frequency does hc_dco run at with codes (band, fine_a), and then at
* (band, fine_b) once the fine code steps at t_step? Also its differential swing and core current.
* Stimulus: vreg = v_reg and vclk = v_clk (ideal), the serialiser's 70 fF loads on clk_p and clk_n, 20 fF
* of divider input on clk_div; band code constant, fine code thermometer, stepped at t_step (20 ps edge).
* Start: from the DC point of the codes, the tank is kicked by .ic (+-0.4 V about vreg) so that the swing
* reaches its steady value in ~1 ns; the start-up loop gain is measured elsewhere (osc_startup.sp), not here.
* Windows: window 1 = n_cyc rising zero crossings of v(tp) - v(tn) after t_w1; window 2 = n_cyc after
* t_step + t_settle (skipped when t_step >= t_end). Crossing times are interpolated between time
* points; frequency = n_cyc / (last - first crossing). drift_ppm compares the window's two halves:
* a swing still settling shows there.
* Steps: trap, tmax_ps (5 ps = 50 a cycle at 4 GHz; the loop bench asks for its own deck's step).
* Trap reads an LC frequency low by ~(w h)^2/12: at tt
* this bench read 770 ppm below the same run at 2.5 ps. Figures are as simulated (not corrected).
* A single period's crossing-interpolation noise is ~300 ppm, so one fine step (~75 ppm) is never
* measured here as a difference of two windows: benches/meas_oscillator.py takes it from 127-step ranges.
* Figures: f1_hz, f2_hz (Hz), swing1_vpp (V, differential peak to peak), i_core1_ma (mA from vreg),
* i_clk1_ma (mA from vclk, three buffers), drift1_ppm, drift2_ppm, peak1_v, peak2_v (V, the highest of tp
* and tn to ground in the window: on these ideal rails a check of where the peak is highest, not the
* tank_peak figure, which benches/osc_peak.sp measures on the regulator).
.include ../levels/hc_dco.spice
.include ../cells/hc_coil.spice
.include ../cells/hc_osc_core.spice
.include ../cells/hc_buf.spice
.param band=32 fine_a=0 fine_b=0 v_reg=0.8 v_clk=1.50 tmax_ps=5
.param t_w1=1.5n t_step=5n t_edge=20p t_settle=1.5n n_cyc=10 t_end=5n
.csparam t_w1={t_w1}
.csparam t_w2={t_step + t_settle}
.csparam t_end={t_end}
.csparam n_cyc={n_cyc}
.csparam tmax_ps={tmax_ps}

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
Vreg vreg 0 {v_reg}
Vclk vclk 0 {v_clk}
Clp clk_p 0 70f  $ serialiser clock input 50 fF + 20 fF of wire (the specification)
Cln clk_n 0 70f  $ same
Cld clk_div 0 20f  $ divider input (estimate)
.ic v(xdut.tp)={v_reg + 0.4} v(xdut.tn)={v_reg - 0.4}

* Codes: band_k = bit k of band; fineb_k = 0 while k < fine code (thermometer, active low), logic levels 0 / vdd.
Vb0 band_0 0 {vdd*(floor(band/1) - 2*floor(band/2))}
Vb1 band_1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 band_2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vb3 band_3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
Vb4 band_4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
Vb5 band_5 0 {vdd*(floor(band/32) - 2*floor(band/64))}
Vf0 fineb_0 0 pwl(0 {fine_a > 0 ? 0 : vdd} {t_step} {fine_a > 0 ? 0 : vdd} {t_step + t_edge} {fine_b > 0 ? 0 : vdd})
Vf1 fineb_1 0 pwl(0 {fine_a > 1 ? 0 : vdd} {t_step} {fine_a > 1 ? 0 : vdd} {t_step + t_edge} {fine_b > 1 ? 0 : vdd})
Vf2 fineb_2 0 pwl(0 {fine_a > 2 ? 0 : vdd} {t_step} {fine_a > 2 ? 0 : vdd} {t_step + t_edge} {fine_b > 2 ? 0 : vdd})
Vf3 fineb_3 0 pwl(0 {fine_a > 3 ? 0 : vdd} {t_step} {fine_a > 3 ? 0 : vdd} {t_step + t_edge} {fine_b > 3 ? 0 : vdd})
Vf4 fineb_4 0 pwl(0 {fine_a > 4 ? 0 : vdd} {t_step} {fine_a > 4 ? 0 : vdd} {t_step + t_edge} {fine_b > 4 ? 0 : vdd})
Vf5 fineb_5 0 pwl(0 {fine_a > 5 ? 0 : vdd} {t_step} {fine_a > 5 ? 0 : vdd} {t_step + t_edge} {fine_b > 5 ? 0 : vdd})
Vf6 fineb_6 0 pwl(0 {fine_a > 6 ? 0 : vdd} {t_step} {fine_a > 6 ? 0 : vdd} {t_step + t_edge} {fine_b > 6 ? 0 : vdd})
Vf7 fineb_7 0 pwl(0 {fine_a > 7 ? 0 : vdd} {t_step} {fine_a > 7 ? 0 : vdd} {t_step + t_edge} {fine_b > 7 ? 0 : vdd})
Vf8 fineb_8 0 pwl(0 {fine_a > 8 ? 0 : vdd} {t_step} {fine_a > 8 ? 0 : vdd} {t_step + t_edge} {fine_b > 8 ? 0 : vdd})
Vf9 fineb_9 0 pwl(0 {fine_a > 9 ? 0 : vdd} {t_step} {fine_a > 9 ? 0 : vdd} {t_step + t_edge} {fine_b > 9 ? 0 : vdd})
Vf10 fineb_10 0 pwl(0 {fine_a > 10 ? 0 : vdd} {t_step} {fine_a > 10 ? 0 : vdd} {t_step + t_edge} {fine_b > 10 ? 0 : vdd})
Vf11 fineb_11 0 pwl(0 {fine_a > 11 ? 0 : vdd} {t_step} {fine_a > 11 ? 0 : vdd} {t_step + t_edge} {fine_b > 11 ? 0 : vdd})
Vf12 fineb_12 0 pwl(0 {fine_a > 12 ? 0 : vdd} {t_step} {fine_a > 12 ? 0 : vdd} {t_step + t_edge} {fine_b > 12 ? 0 : vdd})
Vf13 fineb_13 0 pwl(0 {fine_a > 13 ? 0 : vdd} {t_step} {fine_a > 13 ? 0 : vdd} {t_step + t_edge} {fine_b > 13 ? 0 : vdd})
Vf14 fineb_14 0 pwl(0 {fine_a > 14 ? 0 : vdd} {t_step} {fine_a > 14 ? 0 : vdd} {t_step + t_edge} {fine_b > 14 ? 0 : vdd})
Vf15 fineb_15 0 pwl(0 {fine_a > 15 ? 0 : vdd} {t_step} {fine_a > 15 ? 0 : vdd} {t_step + t_edge} {fine_b > 15 ? 0 : vdd})
Vf16 fineb_16 0 pwl(0 {fine_a > 16 ? 0 : vdd} {t_step} {fine_a > 16 ? 0 : vdd} {t_step + t_edge} {fine_b > 16 ? 0 : vdd})
Vf17 fineb_17 0 pwl(0 {fine_a > 17 ? 0 : vdd} {t_step} {fine_a > 17 ? 0 : vdd} {t_step + t_edge} {fine_b > 17 ? 0 : vdd})
Vf18 fineb_18 0 pwl(0 {fine_a > 18 ? 0 : vdd} {t_step} {fine_a > 18 ? 0 : vdd} {t_step + t_edge} {fine_b > 18 ? 0 : vdd})
Vf19 fineb_19 0 pwl(0 {fine_a > 19 ? 0 : vdd} {t_step} {fine_a > 19 ? 0 : vdd} {t_step + t_edge} {fine_b > 19 ? 0 : vdd})
Vf20 fineb_20 0 pwl(0 {fine_a > 20 ? 0 : vdd} {t_step} {fine_a > 20 ? 0 : vdd} {t_step + t_edge} {fine_b > 20 ? 0 : vdd})
Vf21 fineb_21 0 pwl(0 {fine_a > 21 ? 0 : vdd} {t_step} {fine_a > 21 ? 0 : vdd} {t_step + t_edge} {fine_b > 21 ? 0 : vdd})
Vf22 fineb_22 0 pwl(0 {fine_a > 22 ? 0 : vdd} {t_step} {fine_a > 22 ? 0 : vdd} {t_step + t_edge} {fine_b > 22 ? 0 : vdd})
Vf23 fineb_23 0 pwl(0 {fine_a > 23 ? 0 : vdd} {t_step} {fine_a > 23 ? 0 : vdd} {t_step + t_edge} {fine_b > 23 ? 0 : vdd})
Vf24 fineb_24 0 pwl(0 {fine_a > 24 ? 0 : vdd} {t_step} {fine_a > 24 ? 0 : vdd} {t_step + t_edge} {fine_b > 24 ? 0 : vdd})
Vf25 fineb_25 0 pwl(0 {fine_a > 25 ? 0 : vdd} {t_step} {fine_a > 25 ? 0 : vdd} {t_step + t_edge} {fine_b > 25 ? 0 : vdd})
Vf26 fineb_26 0 pwl(0 {fine_a > 26 ? 0 : vdd} {t_step} {fine_a > 26 ? 0 : vdd} {t_step + t_edge} {fine_b > 26 ? 0 : vdd})
Vf27 fineb_27 0 pwl(0 {fine_a > 27 ? 0 : vdd} {t_step} {fine_a > 27 ? 0 : vdd} {t_step + t_edge} {fine_b > 27 ? 0 : vdd})
Vf28 fineb_28 0 pwl(0 {fine_a > 28 ? 0 : vdd} {t_step} {fine_a > 28 ? 0 : vdd} {t_step + t_edge} {fine_b > 28 ? 0 : vdd})
Vf29 fineb_29 0 pwl(0 {fine_a > 29 ? 0 : vdd} {t_step} {fine_a > 29 ? 0 : vdd} {t_step + t_edge} {fine_b > 29 ? 0 : vdd})
Vf30 fineb_30 0 pwl(0 {fine_a > 30 ? 0 : vdd} {t_step} {fine_a > 30 ? 0 : vdd} {t_step + t_edge} {fine_b > 30 ? 0 : vdd})
Vf31 fineb_31 0 pwl(0 {fine_a > 31 ? 0 : vdd} {t_step} {fine_a > 31 ? 0 : vdd} {t_step + t_edge} {fine_b > 31 ? 0 : vdd})
Vf32 fineb_32 0 pwl(0 {fine_a > 32 ? 0 : vdd} {t_step} {fine_a > 32 ? 0 : vdd} {t_step + t_edge} {fine_b > 32 ? 0 : vdd})
Vf33 fineb_33 0 pwl(0 {fine_a > 33 ? 0 : vdd} {t_step} {fine_a > 33 ? 0 : vdd} {t_step + t_edge} {fine_b > 33 ? 0 : vdd})
Vf34 fineb_34 0 pwl(0 {fine_a > 34 ? 0 : vdd} {t_step} {fine_a > 34 ? 0 : vdd} {t_step + t_edge} {fine_b > 34 ? 0 : vdd})
Vf35 fineb_35 0 pwl(0 {fine_a > 35 ? 0 : vdd} {t_step} {fine_a > 35 ? 0 : vdd} {t_step + t_edge} {fine_b > 35 ? 0 : vdd})
Vf36 fineb_36 0 pwl(0 {fine_a > 36 ? 0 : vdd} {t_step} {fine_a > 36 ? 0 : vdd} {t_step + t_edge} {fine_b > 36 ? 0 : vdd})
Vf37 fineb_37 0 pwl(0 {fine_a > 37 ? 0 : vdd} {t_step} {fine_a > 37 ? 0 : vdd} {t_step + t_edge} {fine_b > 37 ? 0 : vdd})
Vf38 fineb_38 0 pwl(0 {fine_a > 38 ? 0 : vdd} {t_step} {fine_a > 38 ? 0 : vdd} {t_step + t_edge} {fine_b > 38 ? 0 : vdd})
Vf39 fineb_39 0 pwl(0 {fine_a > 39 ? 0 : vdd} {t_step} {fine_a > 39 ? 0 : vdd} {t_step + t_edge} {fine_b > 39 ? 0 : vdd})
Vf40 fineb_40 0 pwl(0 {fine_a > 40 ? 0 : vdd} {t_step} {fine_a > 40 ? 0 : vdd} {t_step + t_edge} {fine_b > 40 ? 0 : vdd})
Vf41 fineb_41 0 pwl(0 {fine_a > 41 ? 0 : vdd} {t_step} {fine_a > 41 ? 0 : vdd} {t_step + t_edge} {fine_b > 41 ? 0 : vdd})
Vf42 fineb_42 0 pwl(0 {fine_a > 42 ? 0 : vdd} {t_step} {fine_a > 42 ? 0 : vdd} {t_step + t_edge} {fine_b > 42 ? 0 : vdd})
Vf43 fineb_43 0 pwl(0 {fine_a > 43 ? 0 : vdd} {t_step} {fine_a > 43 ? 0 : vdd} {t_step + t_edge} {fine_b > 43 ? 0 : vdd})
Vf44 fineb_44 0 pwl(0 {fine_a > 44 ? 0 : vdd} {t_step} {fine_a > 44 ? 0 : vdd} {t_step + t_edge} {fine_b > 44 ? 0 : vdd})
Vf45 fineb_45 0 pwl(0 {fine_a > 45 ? 0 : vdd} {t_step} {fine_a > 45 ? 0 : vdd} {t_step + t_edge} {fine_b > 45 ? 0 : vdd})
Vf46 fineb_46 0 pwl(0 {fine_a > 46 ? 0 : vdd} {t_step} {fine_a > 46 ? 0 : vdd} {t_step + t_edge} {fine_b > 46 ? 0 : vdd})
Vf47 fineb_47 0 pwl(0 {fine_a > 47 ? 0 : vdd} {t_step} {fine_a > 47 ? 0 : vdd} {t_step + t_edge} {fine_b > 47 ? 0 : vdd})
Vf48 fineb_48 0 pwl(0 {fine_a > 48 ? 0 : vdd} {t_step} {fine_a > 48 ? 0 : vdd} {t_step + t_edge} {fine_b > 48 ? 0 : vdd})
Vf49 fineb_49 0 pwl(0 {fine_a > 49 ? 0 : vdd} {t_step} {fine_a > 49 ? 0 : vdd} {t_step + t_edge} {fine_b > 49 ? 0 : vdd})
Vf50 fineb_50 0 pwl(0 {fine_a > 50 ? 0 : vdd} {t_step} {fine_a > 50 ? 0 : vdd} {t_step + t_edge} {fine_b > 50 ? 0 : vdd})
Vf51 fineb_51 0 pwl(0 {fine_a > 51 ? 0 : vdd} {t_step} {fine_a > 51 ? 0 : vdd} {t_step + t_edge} {fine_b > 51 ? 0 : vdd})
Vf52 fineb_52 0 pwl(0 {fine_a > 52 ? 0 : vdd} {t_step} {fine_a > 52 ? 0 : vdd} {t_step + t_edge} {fine_b > 52 ? 0 : vdd})
Vf53 fineb_53 0 pwl(0 {fine_a > 53 ? 0 : vdd} {t_step} {fine_a > 53 ? 0 : vdd} {t_step + t_edge} {fine_b > 53 ? 0 : vdd})
Vf54 fineb_54 0 pwl(0 {fine_a > 54 ? 0 : vdd} {t_step} {fine_a > 54 ? 0 : vdd} {t_step + t_edge} {fine_b > 54 ? 0 : vdd})
Vf55 fineb_55 0 pwl(0 {fine_a > 55 ? 0 : vdd} {t_step} {fine_a > 55 ? 0 : vdd} {t_step + t_edge} {fine_b > 55 ? 0 : vdd})
Vf56 fineb_56 0 pwl(0 {fine_a > 56 ? 0 : vdd} {t_step} {fine_a > 56 ? 0 : vdd} {t_step + t_edge} {fine_b > 56 ? 0 : vdd})
Vf57 fineb_57 0 pwl(0 {fine_a > 57 ? 0 : vdd} {t_step} {fine_a > 57 ? 0 : vdd} {t_step + t_edge} {fine_b > 57 ? 0 : vdd})
Vf58 fineb_58 0 pwl(0 {fine_a > 58 ? 0 : vdd} {t_step} {fine_a > 58 ? 0 : vdd} {t_step + t_edge} {fine_b > 58 ? 0 : vdd})
Vf59 fineb_59 0 pwl(0 {fine_a > 59 ? 0 : vdd} {t_step} {fine_a > 59 ? 0 : vdd} {t_step + t_edge} {fine_b > 59 ? 0 : vdd})
Vf60 fineb_60 0 pwl(0 {fine_a > 60 ? 0 : vdd} {t_step} {fine_a > 60 ? 0 : vdd} {t_step + t_edge} {fine_b > 60 ? 0 : vdd})
Vf61 fineb_61 0 pwl(0 {fine_a > 61 ? 0 : vdd} {t_step} {fine_a > 61 ? 0 : vdd} {t_step + t_edge} {fine_b > 61 ? 0 : vdd})
Vf62 fineb_62 0 pwl(0 {fine_a > 62 ? 0 : vdd} {t_step} {fine_a > 62 ? 0 : vdd} {t_step + t_edge} {fine_b > 62 ? 0 : vdd})
Vf63 fineb_63 0 pwl(0 {fine_a > 63 ? 0 : vdd} {t_step} {fine_a > 63 ? 0 : vdd} {t_step + t_edge} {fine_b > 63 ? 0 : vdd})
Vf64 fineb_64 0 pwl(0 {fine_a > 64 ? 0 : vdd} {t_step} {fine_a > 64 ? 0 : vdd} {t_step + t_edge} {fine_b > 64 ? 0 : vdd})
Vf65 fineb_65 0 pwl(0 {fine_a > 65 ? 0 : vdd} {t_step} {fine_a > 65 ? 0 : vdd} {t_step + t_edge} {fine_b > 65 ? 0 : vdd})
Vf66 fineb_66 0 pwl(0 {fine_a > 66 ? 0 : vdd} {t_step} {fine_a > 66 ? 0 : vdd} {t_step + t_edge} {fine_b > 66 ? 0 : vdd})
Vf67 fineb_67 0 pwl(0 {fine_a > 67 ? 0 : vdd} {t_step} {fine_a > 67 ? 0 : vdd} {t_step + t_edge} {fine_b > 67 ? 0 : vdd})
Vf68 fineb_68 0 pwl(0 {fine_a > 68 ? 0 : vdd} {t_step} {fine_a > 68 ? 0 : vdd} {t_step + t_edge} {fine_b > 68 ? 0 : vdd})
Vf69 fineb_69 0 pwl(0 {fine_a > 69 ? 0 : vdd} {t_step} {fine_a > 69 ? 0 : vdd} {t_step + t_edge} {fine_b > 69 ? 0 : vdd})
Vf70 fineb_70 0 pwl(0 {fine_a > 70 ? 0 : vdd} {t_step} {fine_a > 70 ? 0 : vdd} {t_step + t_edge} {fine_b > 70 ? 0 : vdd})
Vf71 fineb_71 0 pwl(0 {fine_a > 71 ? 0 : vdd} {t_step} {fine_a > 71 ? 0 : vdd} {t_step + t_edge} {fine_b > 71 ? 0 : vdd})
Vf72 fineb_72 0 pwl(0 {fine_a > 72 ? 0 : vdd} {t_step} {fine_a > 72 ? 0 : vdd} {t_step + t_edge} {fine_b > 72 ? 0 : vdd})
Vf73 fineb_73 0 pwl(0 {fine_a > 73 ? 0 : vdd} {t_step} {fine_a > 73 ? 0 : vdd} {t_step + t_edge} {fine_b > 73 ? 0 : vdd})
Vf74 fineb_74 0 pwl(0 {fine_a > 74 ? 0 : vdd} {t_step} {fine_a > 74 ? 0 : vdd} {t_step + t_edge} {fine_b > 74 ? 0 : vdd})
Vf75 fineb_75 0 pwl(0 {fine_a > 75 ? 0 : vdd} {t_step} {fine_a > 75 ? 0 : vdd} {t_step + t_edge} {fine_b > 75 ? 0 : vdd})
Vf76 fineb_76 0 pwl(0 {fine_a > 76 ? 0 : vdd} {t_step} {fine_a > 76 ? 0 : vdd} {t_step + t_edge} {fine_b > 76 ? 0 : vdd})
Vf77 fineb_77 0 pwl(0 {fine_a > 77 ? 0 : vdd} {t_step} {fine_a > 77 ? 0 : vdd} {t_step + t_edge} {fine_b > 77 ? 0 : vdd})
Vf78 fineb_78 0 pwl(0 {fine_a > 78 ? 0 : vdd} {t_step} {fine_a > 78 ? 0 : vdd} {t_step + t_edge} {fine_b > 78 ? 0 : vdd})
Vf79 fineb_79 0 pwl(0 {fine_a > 79 ? 0 : vdd} {t_step} {fine_a > 79 ? 0 : vdd} {t_step + t_edge} {fine_b > 79 ? 0 : vdd})
Vf80 fineb_80 0 pwl(0 {fine_a > 80 ? 0 : vdd} {t_step} {fine_a > 80 ? 0 : vdd} {t_step + t_edge} {fine_b > 80 ? 0 : vdd})
Vf81 fineb_81 0 pwl(0 {fine_a > 81 ? 0 : vdd} {t_step} {fine_a > 81 ? 0 : vdd} {t_step + t_edge} {fine_b > 81 ? 0 : vdd})
Vf82 fineb_82 0 pwl(0 {fine_a > 82 ? 0 : vdd} {t_step} {fine_a > 82 ? 0 : vdd} {t_step + t_edge} {fine_b > 82 ? 0 : vdd})
Vf83 fineb_83 0 pwl(0 {fine_a > 83 ? 0 : vdd} {t_step} {fine_a > 83 ? 0 : vdd} {t_step + t_edge} {fine_b > 83 ? 0 : vdd})
Vf84 fineb_84 0 pwl(0 {fine_a > 84 ? 0 : vdd} {t_step} {fine_a > 84 ? 0 : vdd} {t_step + t_edge} {fine_b > 84 ? 0 : vdd})
Vf85 fineb_85 0 pwl(0 {fine_a > 85 ? 0 : vdd} {t_step} {fine_a > 85 ? 0 : vdd} {t_step + t_edge} {fine_b > 85 ? 0 : vdd})
Vf86 fineb_86 0 pwl(0 {fine_a > 86 ? 0 : vdd} {t_step} {fine_a > 86 ? 0 : vdd} {t_step + t_edge} {fine_b > 86 ? 0 : vdd})
Vf87 fineb_87 0 pwl(0 {fine_a > 87 ? 0 : vdd} {t_step} {fine_a > 87 ? 0 : vdd} {t_step + t_edge} {fine_b > 87 ? 0 : vdd})
Vf88 fineb_88 0 pwl(0 {fine_a > 88 ? 0 : vdd} {t_step} {fine_a > 88 ? 0 : vdd} {t_step + t_edge} {fine_b > 88 ? 0 : vdd})
Vf89 fineb_89 0 pwl(0 {fine_a > 89 ? 0 : vdd} {t_step} {fine_a > 89 ? 0 : vdd} {t_step + t_edge} {fine_b > 89 ? 0 : vdd})
Vf90 fineb_90 0 pwl(0 {fine_a > 90 ? 0 : vdd} {t_step} {fine_a > 90 ? 0 : vdd} {t_step + t_edge} {fine_b > 90 ? 0 : vdd})
Vf91 fineb_91 0 pwl(0 {fine_a > 91 ? 0 : vdd} {t_step} {fine_a > 91 ? 0 : vdd} {t_step + t_edge} {fine_b > 91 ? 0 : vdd})
Vf92 fineb_92 0 pwl(0 {fine_a > 92 ? 0 : vdd} {t_step} {fine_a > 92 ? 0 : vdd} {t_step + t_edge} {fine_b > 92 ? 0 : vdd})
Vf93 fineb_93 0 pwl(0 {fine_a > 93 ? 0 : vdd} {t_step} {fine_a > 93 ? 0 : vdd} {t_step + t_edge} {fine_b > 93 ? 0 : vdd})
Vf94 fineb_94 0 pwl(0 {fine_a > 94 ? 0 : vdd} {t_step} {fine_a > 94 ? 0 : vdd} {t_step + t_edge} {fine_b > 94 ? 0 : vdd})
Vf95 fineb_95 0 pwl(0 {fine_a > 95 ? 0 : vdd} {t_step} {fine_a > 95 ? 0 : vdd} {t_step + t_edge} {fine_b > 95 ? 0 : vdd})
Vf96 fineb_96 0 pwl(0 {fine_a > 96 ? 0 : vdd} {t_step} {fine_a > 96 ? 0 : vdd} {t_step + t_edge} {fine_b > 96 ? 0 : vdd})
Vf97 fineb_97 0 pwl(0 {fine_a > 97 ? 0 : vdd} {t_step} {fine_a > 97 ? 0 : vdd} {t_step + t_edge} {fine_b > 97 ? 0 : vdd})
Vf98 fineb_98 0 pwl(0 {fine_a > 98 ? 0 : vdd} {t_step} {fine_a > 98 ? 0 : vdd} {t_step + t_edge} {fine_b > 98 ? 0 : vdd})
Vf99 fineb_99 0 pwl(0 {fine_a > 99 ? 0 : vdd} {t_step} {fine_a > 99 ? 0 : vdd} {t_step + t_edge} {fine_b > 99 ? 0 : vdd})
Vf100 fineb_100 0 pwl(0 {fine_a > 100 ? 0 : vdd} {t_step} {fine_a > 100 ? 0 : vdd} {t_step + t_edge} {fine_b > 100 ? 0 : vdd})
Vf101 fineb_101 0 pwl(0 {fine_a > 101 ? 0 : vdd} {t_step} {fine_a > 101 ? 0 : vdd} {t_step + t_edge} {fine_b > 101 ? 0 : vdd})
Vf102 fineb_102 0 pwl(0 {fine_a > 102 ? 0 : vdd} {t_step} {fine_a > 102 ? 0 : vdd} {t_step + t_edge} {fine_b > 102 ? 0 : vdd})
Vf103 fineb_103 0 pwl(0 {fine_a > 103 ? 0 : vdd} {t_step} {fine_a > 103 ? 0 : vdd} {t_step + t_edge} {fine_b > 103 ? 0 : vdd})
Vf104 fineb_104 0 pwl(0 {fine_a > 104 ? 0 : vdd} {t_step} {fine_a > 104 ? 0 : vdd} {t_step + t_edge} {fine_b > 104 ? 0 : vdd})
Vf105 fineb_105 0 pwl(0 {fine_a > 105 ? 0 : vdd} {t_step} {fine_a > 105 ? 0 : vdd} {t_step + t_edge} {fine_b > 105 ? 0 : vdd})
Vf106 fineb_106 0 pwl(0 {fine_a > 106 ? 0 : vdd} {t_step} {fine_a > 106 ? 0 : vdd} {t_step + t_edge} {fine_b > 106 ? 0 : vdd})
Vf107 fineb_107 0 pwl(0 {fine_a > 107 ? 0 : vdd} {t_step} {fine_a > 107 ? 0 : vdd} {t_step + t_edge} {fine_b > 107 ? 0 : vdd})
Vf108 fineb_108 0 pwl(0 {fine_a > 108 ? 0 : vdd} {t_step} {fine_a > 108 ? 0 : vdd} {t_step + t_edge} {fine_b > 108 ? 0 : vdd})
Vf109 fineb_109 0 pwl(0 {fine_a > 109 ? 0 : vdd} {t_step} {fine_a > 109 ? 0 : vdd} {t_step + t_edge} {fine_b > 109 ? 0 : vdd})
Vf110 fineb_110 0 pwl(0 {fine_a > 110 ? 0 : vdd} {t_step} {fine_a > 110 ? 0 : vdd} {t_step + t_edge} {fine_b > 110 ? 0 : vdd})
Vf111 fineb_111 0 pwl(0 {fine_a > 111 ? 0 : vdd} {t_step} {fine_a > 111 ? 0 : vdd} {t_step + t_edge} {fine_b > 111 ? 0 : vdd})
Vf112 fineb_112 0 pwl(0 {fine_a > 112 ? 0 : vdd} {t_step} {fine_a > 112 ? 0 : vdd} {t_step + t_edge} {fine_b > 112 ? 0 : vdd})
Vf113 fineb_113 0 pwl(0 {fine_a > 113 ? 0 : vdd} {t_step} {fine_a > 113 ? 0 : vdd} {t_step + t_edge} {fine_b > 113 ? 0 : vdd})
Vf114 fineb_114 0 pwl(0 {fine_a > 114 ? 0 : vdd} {t_step} {fine_a > 114 ? 0 : vdd} {t_step + t_edge} {fine_b > 114 ? 0 : vdd})
Vf115 fineb_115 0 pwl(0 {fine_a > 115 ? 0 : vdd} {t_step} {fine_a > 115 ? 0 : vdd} {t_step + t_edge} {fine_b > 115 ? 0 : vdd})
Vf116 fineb_116 0 pwl(0 {fine_a > 116 ? 0 : vdd} {t_step} {fine_a > 116 ? 0 : vdd} {t_step + t_edge} {fine_b > 116 ? 0 : vdd})
Vf117 fineb_117 0 pwl(0 {fine_a > 117 ? 0 : vdd} {t_step} {fine_a > 117 ? 0 : vdd} {t_step + t_edge} {fine_b > 117 ? 0 : vdd})
Vf118 fineb_118 0 pwl(0 {fine_a > 118 ? 0 : vdd} {t_step} {fine_a > 118 ? 0 : vdd} {t_step + t_edge} {fine_b > 118 ? 0 : vdd})
Vf119 fineb_119 0 pwl(0 {fine_a > 119 ? 0 : vdd} {t_step} {fine_a > 119 ? 0 : vdd} {t_step + t_edge} {fine_b > 119 ? 0 : vdd})
Vf120 fineb_120 0 pwl(0 {fine_a > 120 ? 0 : vdd} {t_step} {fine_a > 120 ? 0 : vdd} {t_step + t_edge} {fine_b > 120 ? 0 : vdd})
Vf121 fineb_121 0 pwl(0 {fine_a > 121 ? 0 : vdd} {t_step} {fine_a > 121 ? 0 : vdd} {t_step + t_edge} {fine_b > 121 ? 0 : vdd})
Vf122 fineb_122 0 pwl(0 {fine_a > 122 ? 0 : vdd} {t_step} {fine_a > 122 ? 0 : vdd} {t_step + t_edge} {fine_b > 122 ? 0 : vdd})
Vf123 fineb_123 0 pwl(0 {fine_a > 123 ? 0 : vdd} {t_step} {fine_a > 123 ? 0 : vdd} {t_step + t_edge} {fine_b > 123 ? 0 : vdd})
Vf124 fineb_124 0 pwl(0 {fine_a > 124 ? 0 : vdd} {t_step} {fine_a > 124 ? 0 : vdd} {t_step + t_edge} {fine_b > 124 ? 0 : vdd})
Vf125 fineb_125 0 pwl(0 {fine_a > 125 ? 0 : vdd} {t_step} {fine_a > 125 ? 0 : vdd} {t_step + t_edge} {fine_b > 125 ? 0 : vdd})
Vf126 fineb_126 0 pwl(0 {fine_a > 126 ? 0 : vdd} {t_step} {fine_a > 126 ? 0 : vdd} {t_step + t_edge} {fine_b > 126 ? 0 : vdd})

.option method=trap
.control
let tmax = tmax_ps * 1e-12
tran $&tmax $&t_end 0 $&tmax
let vd = v(xdut.tp) - v(xdut.tn)
let n2 = n_cyc + 1
let nh = floor(n_cyc / 2) + 1
meas tran ta when vd=0 rise=1 td=$&t_w1
meas tran th when vd=0 rise=$&nh td=$&t_w1
meas tran tb when vd=0 rise=$&n2 td=$&t_w1
let f1_hz = n_cyc / (tb - ta)
let drift1_ppm = 1e6 * abs((th - ta) / (nh - 1) - (tb - th) / (n2 - nh)) * n_cyc / (tb - ta)
meas tran vhi max vd from=$&ta to=$&tb
meas tran vlo min vd from=$&ta to=$&tb
meas tran ireg avg i(vreg) from=$&ta to=$&tb
meas tran iclk avg i(vclk) from=$&ta to=$&tb
meas tran tpmax1 max v(xdut.tp) from=$&ta to=$&tb
meas tran tnmax1 max v(xdut.tn) from=$&ta to=$&tb
let swing1_vpp = vhi - vlo
let i_core1_ma = -1000 * ireg
let i_clk1_ma = -1000 * iclk
let peak1_v = max(tpmax1, tnmax1)
print f1_hz drift1_ppm swing1_vpp i_core1_ma i_clk1_ma peak1_v
if t_w2 < t_end
  meas tran tc when vd=0 rise=1 td=$&t_w2
  meas tran ti when vd=0 rise=$&nh td=$&t_w2
  meas tran td when vd=0 rise=$&n2 td=$&t_w2
  let f2_hz = n_cyc / (td - tc)
  let drift2_ppm = 1e6 * abs((ti - tc) / (nh - 1) - (td - ti) / (n2 - nh)) * n_cyc / (td - tc)
  meas tran vhi2 max vd from=$&tc to=$&td
  meas tran vlo2 min vd from=$&tc to=$&td
  meas tran tpmax2 max v(xdut.tp) from=$&tc to=$&td
  meas tran tnmax2 max v(xdut.tn) from=$&tc to=$&td
  let swing2_vpp = vhi2 - vlo2
  let peak2_v = max(tpmax2, tnmax2)
  print f2_hz drift2_ppm swing2_vpp peak2_v
end
.endc
.end
