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
* Steps: trap, tmax 5 ps = 50 a cycle at 4 GHz. Trap reads an LC frequency low by ~(w h)^2/12: at tt
* this bench read 770 ppm below the same run at 2.5 ps. Figures are as simulated (not corrected).
* A single period's crossing-interpolation noise is ~300 ppm, so one fine step (~75 ppm) is never
* measured here as a difference of two windows: model/meas_oscillator.py takes it from 127-step ranges.
* Figures: f1_hz, f2_hz (Hz), swing1_vpp (V, differential peak to peak), i_core1_ma (mA from vreg),
* i_clk1_ma (mA from vclk, three buffers), drift1_ppm, drift2_ppm.
.include ../levels/hc_dco.spice
.include ../cells/hc_coil.spice
.include ../cells/hc_osc_core.spice
.include ../cells/hc_buf.spice
.param band=32 fine_a=0 fine_b=0 v_reg=0.8 v_clk=1.55
.param t_w1=1.5n t_step=5n t_edge=20p t_settle=1.5n n_cyc=10 t_end=5n
.csparam t_w1={t_w1}
.csparam t_w2={t_step + t_settle}
.csparam t_end={t_end}
.csparam n_cyc={n_cyc}

Xdut vreg vclk 0 band_0 band_1 band_2 band_3 band_4 band_5 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6
+ fine_7 fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14 fine_15 fine_16 fine_17 fine_18
+ fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26 fine_27 fine_28 fine_29
+ fine_30 fine_31 fine_32 fine_33 fine_34 fine_35 fine_36 fine_37 fine_38 fine_39 fine_40
+ fine_41 fine_42 fine_43 fine_44 fine_45 fine_46 fine_47 fine_48 fine_49 fine_50 fine_51
+ fine_52 fine_53 fine_54 fine_55 fine_56 fine_57 fine_58 fine_59 fine_60 fine_61 fine_62
+ fine_63 fine_64 fine_65 fine_66 fine_67 fine_68 fine_69 fine_70 fine_71 fine_72 fine_73
+ fine_74 fine_75 fine_76 fine_77 fine_78 fine_79 fine_80 fine_81 fine_82 fine_83 fine_84
+ fine_85 fine_86 fine_87 fine_88 fine_89 fine_90 fine_91 fine_92 fine_93 fine_94 fine_95
+ fine_96 fine_97 fine_98 fine_99 fine_100 fine_101 fine_102 fine_103 fine_104 fine_105 fine_106
+ fine_107 fine_108 fine_109 fine_110 fine_111 fine_112 fine_113 fine_114 fine_115 fine_116
+ fine_117 fine_118 fine_119 fine_120 fine_121 fine_122 fine_123 fine_124 fine_125 fine_126
+ clk_p clk_n clk_div hc_dco
Vreg vreg 0 {v_reg}
Vclk vclk 0 {v_clk}
Clp clk_p 0 70f  $ serialiser clock input 50 fF + 20 fF of wire (the specification)
Cln clk_n 0 70f  $ same
Cld clk_div 0 20f  $ divider input (estimate)
.ic v(xdut.tp)={v_reg + 0.4} v(xdut.tn)={v_reg - 0.4}

* Codes: band_k = bit k of band; fine_k = 1 while k < fine code (thermometer), logic levels 0 / vdd.
Vb0 band_0 0 {vdd*(floor(band/1) - 2*floor(band/2))}
Vb1 band_1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 band_2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vb3 band_3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
Vb4 band_4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
Vb5 band_5 0 {vdd*(floor(band/32) - 2*floor(band/64))}
Vf0 fine_0 0 pwl(0 {fine_a > 0 ? vdd : 0} {t_step} {fine_a > 0 ? vdd : 0} {t_step + t_edge} {fine_b > 0 ? vdd : 0})
Vf1 fine_1 0 pwl(0 {fine_a > 1 ? vdd : 0} {t_step} {fine_a > 1 ? vdd : 0} {t_step + t_edge} {fine_b > 1 ? vdd : 0})
Vf2 fine_2 0 pwl(0 {fine_a > 2 ? vdd : 0} {t_step} {fine_a > 2 ? vdd : 0} {t_step + t_edge} {fine_b > 2 ? vdd : 0})
Vf3 fine_3 0 pwl(0 {fine_a > 3 ? vdd : 0} {t_step} {fine_a > 3 ? vdd : 0} {t_step + t_edge} {fine_b > 3 ? vdd : 0})
Vf4 fine_4 0 pwl(0 {fine_a > 4 ? vdd : 0} {t_step} {fine_a > 4 ? vdd : 0} {t_step + t_edge} {fine_b > 4 ? vdd : 0})
Vf5 fine_5 0 pwl(0 {fine_a > 5 ? vdd : 0} {t_step} {fine_a > 5 ? vdd : 0} {t_step + t_edge} {fine_b > 5 ? vdd : 0})
Vf6 fine_6 0 pwl(0 {fine_a > 6 ? vdd : 0} {t_step} {fine_a > 6 ? vdd : 0} {t_step + t_edge} {fine_b > 6 ? vdd : 0})
Vf7 fine_7 0 pwl(0 {fine_a > 7 ? vdd : 0} {t_step} {fine_a > 7 ? vdd : 0} {t_step + t_edge} {fine_b > 7 ? vdd : 0})
Vf8 fine_8 0 pwl(0 {fine_a > 8 ? vdd : 0} {t_step} {fine_a > 8 ? vdd : 0} {t_step + t_edge} {fine_b > 8 ? vdd : 0})
Vf9 fine_9 0 pwl(0 {fine_a > 9 ? vdd : 0} {t_step} {fine_a > 9 ? vdd : 0} {t_step + t_edge} {fine_b > 9 ? vdd : 0})
Vf10 fine_10 0 pwl(0 {fine_a > 10 ? vdd : 0} {t_step} {fine_a > 10 ? vdd : 0} {t_step + t_edge} {fine_b > 10 ? vdd : 0})
Vf11 fine_11 0 pwl(0 {fine_a > 11 ? vdd : 0} {t_step} {fine_a > 11 ? vdd : 0} {t_step + t_edge} {fine_b > 11 ? vdd : 0})
Vf12 fine_12 0 pwl(0 {fine_a > 12 ? vdd : 0} {t_step} {fine_a > 12 ? vdd : 0} {t_step + t_edge} {fine_b > 12 ? vdd : 0})
Vf13 fine_13 0 pwl(0 {fine_a > 13 ? vdd : 0} {t_step} {fine_a > 13 ? vdd : 0} {t_step + t_edge} {fine_b > 13 ? vdd : 0})
Vf14 fine_14 0 pwl(0 {fine_a > 14 ? vdd : 0} {t_step} {fine_a > 14 ? vdd : 0} {t_step + t_edge} {fine_b > 14 ? vdd : 0})
Vf15 fine_15 0 pwl(0 {fine_a > 15 ? vdd : 0} {t_step} {fine_a > 15 ? vdd : 0} {t_step + t_edge} {fine_b > 15 ? vdd : 0})
Vf16 fine_16 0 pwl(0 {fine_a > 16 ? vdd : 0} {t_step} {fine_a > 16 ? vdd : 0} {t_step + t_edge} {fine_b > 16 ? vdd : 0})
Vf17 fine_17 0 pwl(0 {fine_a > 17 ? vdd : 0} {t_step} {fine_a > 17 ? vdd : 0} {t_step + t_edge} {fine_b > 17 ? vdd : 0})
Vf18 fine_18 0 pwl(0 {fine_a > 18 ? vdd : 0} {t_step} {fine_a > 18 ? vdd : 0} {t_step + t_edge} {fine_b > 18 ? vdd : 0})
Vf19 fine_19 0 pwl(0 {fine_a > 19 ? vdd : 0} {t_step} {fine_a > 19 ? vdd : 0} {t_step + t_edge} {fine_b > 19 ? vdd : 0})
Vf20 fine_20 0 pwl(0 {fine_a > 20 ? vdd : 0} {t_step} {fine_a > 20 ? vdd : 0} {t_step + t_edge} {fine_b > 20 ? vdd : 0})
Vf21 fine_21 0 pwl(0 {fine_a > 21 ? vdd : 0} {t_step} {fine_a > 21 ? vdd : 0} {t_step + t_edge} {fine_b > 21 ? vdd : 0})
Vf22 fine_22 0 pwl(0 {fine_a > 22 ? vdd : 0} {t_step} {fine_a > 22 ? vdd : 0} {t_step + t_edge} {fine_b > 22 ? vdd : 0})
Vf23 fine_23 0 pwl(0 {fine_a > 23 ? vdd : 0} {t_step} {fine_a > 23 ? vdd : 0} {t_step + t_edge} {fine_b > 23 ? vdd : 0})
Vf24 fine_24 0 pwl(0 {fine_a > 24 ? vdd : 0} {t_step} {fine_a > 24 ? vdd : 0} {t_step + t_edge} {fine_b > 24 ? vdd : 0})
Vf25 fine_25 0 pwl(0 {fine_a > 25 ? vdd : 0} {t_step} {fine_a > 25 ? vdd : 0} {t_step + t_edge} {fine_b > 25 ? vdd : 0})
Vf26 fine_26 0 pwl(0 {fine_a > 26 ? vdd : 0} {t_step} {fine_a > 26 ? vdd : 0} {t_step + t_edge} {fine_b > 26 ? vdd : 0})
Vf27 fine_27 0 pwl(0 {fine_a > 27 ? vdd : 0} {t_step} {fine_a > 27 ? vdd : 0} {t_step + t_edge} {fine_b > 27 ? vdd : 0})
Vf28 fine_28 0 pwl(0 {fine_a > 28 ? vdd : 0} {t_step} {fine_a > 28 ? vdd : 0} {t_step + t_edge} {fine_b > 28 ? vdd : 0})
Vf29 fine_29 0 pwl(0 {fine_a > 29 ? vdd : 0} {t_step} {fine_a > 29 ? vdd : 0} {t_step + t_edge} {fine_b > 29 ? vdd : 0})
Vf30 fine_30 0 pwl(0 {fine_a > 30 ? vdd : 0} {t_step} {fine_a > 30 ? vdd : 0} {t_step + t_edge} {fine_b > 30 ? vdd : 0})
Vf31 fine_31 0 pwl(0 {fine_a > 31 ? vdd : 0} {t_step} {fine_a > 31 ? vdd : 0} {t_step + t_edge} {fine_b > 31 ? vdd : 0})
Vf32 fine_32 0 pwl(0 {fine_a > 32 ? vdd : 0} {t_step} {fine_a > 32 ? vdd : 0} {t_step + t_edge} {fine_b > 32 ? vdd : 0})
Vf33 fine_33 0 pwl(0 {fine_a > 33 ? vdd : 0} {t_step} {fine_a > 33 ? vdd : 0} {t_step + t_edge} {fine_b > 33 ? vdd : 0})
Vf34 fine_34 0 pwl(0 {fine_a > 34 ? vdd : 0} {t_step} {fine_a > 34 ? vdd : 0} {t_step + t_edge} {fine_b > 34 ? vdd : 0})
Vf35 fine_35 0 pwl(0 {fine_a > 35 ? vdd : 0} {t_step} {fine_a > 35 ? vdd : 0} {t_step + t_edge} {fine_b > 35 ? vdd : 0})
Vf36 fine_36 0 pwl(0 {fine_a > 36 ? vdd : 0} {t_step} {fine_a > 36 ? vdd : 0} {t_step + t_edge} {fine_b > 36 ? vdd : 0})
Vf37 fine_37 0 pwl(0 {fine_a > 37 ? vdd : 0} {t_step} {fine_a > 37 ? vdd : 0} {t_step + t_edge} {fine_b > 37 ? vdd : 0})
Vf38 fine_38 0 pwl(0 {fine_a > 38 ? vdd : 0} {t_step} {fine_a > 38 ? vdd : 0} {t_step + t_edge} {fine_b > 38 ? vdd : 0})
Vf39 fine_39 0 pwl(0 {fine_a > 39 ? vdd : 0} {t_step} {fine_a > 39 ? vdd : 0} {t_step + t_edge} {fine_b > 39 ? vdd : 0})
Vf40 fine_40 0 pwl(0 {fine_a > 40 ? vdd : 0} {t_step} {fine_a > 40 ? vdd : 0} {t_step + t_edge} {fine_b > 40 ? vdd : 0})
Vf41 fine_41 0 pwl(0 {fine_a > 41 ? vdd : 0} {t_step} {fine_a > 41 ? vdd : 0} {t_step + t_edge} {fine_b > 41 ? vdd : 0})
Vf42 fine_42 0 pwl(0 {fine_a > 42 ? vdd : 0} {t_step} {fine_a > 42 ? vdd : 0} {t_step + t_edge} {fine_b > 42 ? vdd : 0})
Vf43 fine_43 0 pwl(0 {fine_a > 43 ? vdd : 0} {t_step} {fine_a > 43 ? vdd : 0} {t_step + t_edge} {fine_b > 43 ? vdd : 0})
Vf44 fine_44 0 pwl(0 {fine_a > 44 ? vdd : 0} {t_step} {fine_a > 44 ? vdd : 0} {t_step + t_edge} {fine_b > 44 ? vdd : 0})
Vf45 fine_45 0 pwl(0 {fine_a > 45 ? vdd : 0} {t_step} {fine_a > 45 ? vdd : 0} {t_step + t_edge} {fine_b > 45 ? vdd : 0})
Vf46 fine_46 0 pwl(0 {fine_a > 46 ? vdd : 0} {t_step} {fine_a > 46 ? vdd : 0} {t_step + t_edge} {fine_b > 46 ? vdd : 0})
Vf47 fine_47 0 pwl(0 {fine_a > 47 ? vdd : 0} {t_step} {fine_a > 47 ? vdd : 0} {t_step + t_edge} {fine_b > 47 ? vdd : 0})
Vf48 fine_48 0 pwl(0 {fine_a > 48 ? vdd : 0} {t_step} {fine_a > 48 ? vdd : 0} {t_step + t_edge} {fine_b > 48 ? vdd : 0})
Vf49 fine_49 0 pwl(0 {fine_a > 49 ? vdd : 0} {t_step} {fine_a > 49 ? vdd : 0} {t_step + t_edge} {fine_b > 49 ? vdd : 0})
Vf50 fine_50 0 pwl(0 {fine_a > 50 ? vdd : 0} {t_step} {fine_a > 50 ? vdd : 0} {t_step + t_edge} {fine_b > 50 ? vdd : 0})
Vf51 fine_51 0 pwl(0 {fine_a > 51 ? vdd : 0} {t_step} {fine_a > 51 ? vdd : 0} {t_step + t_edge} {fine_b > 51 ? vdd : 0})
Vf52 fine_52 0 pwl(0 {fine_a > 52 ? vdd : 0} {t_step} {fine_a > 52 ? vdd : 0} {t_step + t_edge} {fine_b > 52 ? vdd : 0})
Vf53 fine_53 0 pwl(0 {fine_a > 53 ? vdd : 0} {t_step} {fine_a > 53 ? vdd : 0} {t_step + t_edge} {fine_b > 53 ? vdd : 0})
Vf54 fine_54 0 pwl(0 {fine_a > 54 ? vdd : 0} {t_step} {fine_a > 54 ? vdd : 0} {t_step + t_edge} {fine_b > 54 ? vdd : 0})
Vf55 fine_55 0 pwl(0 {fine_a > 55 ? vdd : 0} {t_step} {fine_a > 55 ? vdd : 0} {t_step + t_edge} {fine_b > 55 ? vdd : 0})
Vf56 fine_56 0 pwl(0 {fine_a > 56 ? vdd : 0} {t_step} {fine_a > 56 ? vdd : 0} {t_step + t_edge} {fine_b > 56 ? vdd : 0})
Vf57 fine_57 0 pwl(0 {fine_a > 57 ? vdd : 0} {t_step} {fine_a > 57 ? vdd : 0} {t_step + t_edge} {fine_b > 57 ? vdd : 0})
Vf58 fine_58 0 pwl(0 {fine_a > 58 ? vdd : 0} {t_step} {fine_a > 58 ? vdd : 0} {t_step + t_edge} {fine_b > 58 ? vdd : 0})
Vf59 fine_59 0 pwl(0 {fine_a > 59 ? vdd : 0} {t_step} {fine_a > 59 ? vdd : 0} {t_step + t_edge} {fine_b > 59 ? vdd : 0})
Vf60 fine_60 0 pwl(0 {fine_a > 60 ? vdd : 0} {t_step} {fine_a > 60 ? vdd : 0} {t_step + t_edge} {fine_b > 60 ? vdd : 0})
Vf61 fine_61 0 pwl(0 {fine_a > 61 ? vdd : 0} {t_step} {fine_a > 61 ? vdd : 0} {t_step + t_edge} {fine_b > 61 ? vdd : 0})
Vf62 fine_62 0 pwl(0 {fine_a > 62 ? vdd : 0} {t_step} {fine_a > 62 ? vdd : 0} {t_step + t_edge} {fine_b > 62 ? vdd : 0})
Vf63 fine_63 0 pwl(0 {fine_a > 63 ? vdd : 0} {t_step} {fine_a > 63 ? vdd : 0} {t_step + t_edge} {fine_b > 63 ? vdd : 0})
Vf64 fine_64 0 pwl(0 {fine_a > 64 ? vdd : 0} {t_step} {fine_a > 64 ? vdd : 0} {t_step + t_edge} {fine_b > 64 ? vdd : 0})
Vf65 fine_65 0 pwl(0 {fine_a > 65 ? vdd : 0} {t_step} {fine_a > 65 ? vdd : 0} {t_step + t_edge} {fine_b > 65 ? vdd : 0})
Vf66 fine_66 0 pwl(0 {fine_a > 66 ? vdd : 0} {t_step} {fine_a > 66 ? vdd : 0} {t_step + t_edge} {fine_b > 66 ? vdd : 0})
Vf67 fine_67 0 pwl(0 {fine_a > 67 ? vdd : 0} {t_step} {fine_a > 67 ? vdd : 0} {t_step + t_edge} {fine_b > 67 ? vdd : 0})
Vf68 fine_68 0 pwl(0 {fine_a > 68 ? vdd : 0} {t_step} {fine_a > 68 ? vdd : 0} {t_step + t_edge} {fine_b > 68 ? vdd : 0})
Vf69 fine_69 0 pwl(0 {fine_a > 69 ? vdd : 0} {t_step} {fine_a > 69 ? vdd : 0} {t_step + t_edge} {fine_b > 69 ? vdd : 0})
Vf70 fine_70 0 pwl(0 {fine_a > 70 ? vdd : 0} {t_step} {fine_a > 70 ? vdd : 0} {t_step + t_edge} {fine_b > 70 ? vdd : 0})
Vf71 fine_71 0 pwl(0 {fine_a > 71 ? vdd : 0} {t_step} {fine_a > 71 ? vdd : 0} {t_step + t_edge} {fine_b > 71 ? vdd : 0})
Vf72 fine_72 0 pwl(0 {fine_a > 72 ? vdd : 0} {t_step} {fine_a > 72 ? vdd : 0} {t_step + t_edge} {fine_b > 72 ? vdd : 0})
Vf73 fine_73 0 pwl(0 {fine_a > 73 ? vdd : 0} {t_step} {fine_a > 73 ? vdd : 0} {t_step + t_edge} {fine_b > 73 ? vdd : 0})
Vf74 fine_74 0 pwl(0 {fine_a > 74 ? vdd : 0} {t_step} {fine_a > 74 ? vdd : 0} {t_step + t_edge} {fine_b > 74 ? vdd : 0})
Vf75 fine_75 0 pwl(0 {fine_a > 75 ? vdd : 0} {t_step} {fine_a > 75 ? vdd : 0} {t_step + t_edge} {fine_b > 75 ? vdd : 0})
Vf76 fine_76 0 pwl(0 {fine_a > 76 ? vdd : 0} {t_step} {fine_a > 76 ? vdd : 0} {t_step + t_edge} {fine_b > 76 ? vdd : 0})
Vf77 fine_77 0 pwl(0 {fine_a > 77 ? vdd : 0} {t_step} {fine_a > 77 ? vdd : 0} {t_step + t_edge} {fine_b > 77 ? vdd : 0})
Vf78 fine_78 0 pwl(0 {fine_a > 78 ? vdd : 0} {t_step} {fine_a > 78 ? vdd : 0} {t_step + t_edge} {fine_b > 78 ? vdd : 0})
Vf79 fine_79 0 pwl(0 {fine_a > 79 ? vdd : 0} {t_step} {fine_a > 79 ? vdd : 0} {t_step + t_edge} {fine_b > 79 ? vdd : 0})
Vf80 fine_80 0 pwl(0 {fine_a > 80 ? vdd : 0} {t_step} {fine_a > 80 ? vdd : 0} {t_step + t_edge} {fine_b > 80 ? vdd : 0})
Vf81 fine_81 0 pwl(0 {fine_a > 81 ? vdd : 0} {t_step} {fine_a > 81 ? vdd : 0} {t_step + t_edge} {fine_b > 81 ? vdd : 0})
Vf82 fine_82 0 pwl(0 {fine_a > 82 ? vdd : 0} {t_step} {fine_a > 82 ? vdd : 0} {t_step + t_edge} {fine_b > 82 ? vdd : 0})
Vf83 fine_83 0 pwl(0 {fine_a > 83 ? vdd : 0} {t_step} {fine_a > 83 ? vdd : 0} {t_step + t_edge} {fine_b > 83 ? vdd : 0})
Vf84 fine_84 0 pwl(0 {fine_a > 84 ? vdd : 0} {t_step} {fine_a > 84 ? vdd : 0} {t_step + t_edge} {fine_b > 84 ? vdd : 0})
Vf85 fine_85 0 pwl(0 {fine_a > 85 ? vdd : 0} {t_step} {fine_a > 85 ? vdd : 0} {t_step + t_edge} {fine_b > 85 ? vdd : 0})
Vf86 fine_86 0 pwl(0 {fine_a > 86 ? vdd : 0} {t_step} {fine_a > 86 ? vdd : 0} {t_step + t_edge} {fine_b > 86 ? vdd : 0})
Vf87 fine_87 0 pwl(0 {fine_a > 87 ? vdd : 0} {t_step} {fine_a > 87 ? vdd : 0} {t_step + t_edge} {fine_b > 87 ? vdd : 0})
Vf88 fine_88 0 pwl(0 {fine_a > 88 ? vdd : 0} {t_step} {fine_a > 88 ? vdd : 0} {t_step + t_edge} {fine_b > 88 ? vdd : 0})
Vf89 fine_89 0 pwl(0 {fine_a > 89 ? vdd : 0} {t_step} {fine_a > 89 ? vdd : 0} {t_step + t_edge} {fine_b > 89 ? vdd : 0})
Vf90 fine_90 0 pwl(0 {fine_a > 90 ? vdd : 0} {t_step} {fine_a > 90 ? vdd : 0} {t_step + t_edge} {fine_b > 90 ? vdd : 0})
Vf91 fine_91 0 pwl(0 {fine_a > 91 ? vdd : 0} {t_step} {fine_a > 91 ? vdd : 0} {t_step + t_edge} {fine_b > 91 ? vdd : 0})
Vf92 fine_92 0 pwl(0 {fine_a > 92 ? vdd : 0} {t_step} {fine_a > 92 ? vdd : 0} {t_step + t_edge} {fine_b > 92 ? vdd : 0})
Vf93 fine_93 0 pwl(0 {fine_a > 93 ? vdd : 0} {t_step} {fine_a > 93 ? vdd : 0} {t_step + t_edge} {fine_b > 93 ? vdd : 0})
Vf94 fine_94 0 pwl(0 {fine_a > 94 ? vdd : 0} {t_step} {fine_a > 94 ? vdd : 0} {t_step + t_edge} {fine_b > 94 ? vdd : 0})
Vf95 fine_95 0 pwl(0 {fine_a > 95 ? vdd : 0} {t_step} {fine_a > 95 ? vdd : 0} {t_step + t_edge} {fine_b > 95 ? vdd : 0})
Vf96 fine_96 0 pwl(0 {fine_a > 96 ? vdd : 0} {t_step} {fine_a > 96 ? vdd : 0} {t_step + t_edge} {fine_b > 96 ? vdd : 0})
Vf97 fine_97 0 pwl(0 {fine_a > 97 ? vdd : 0} {t_step} {fine_a > 97 ? vdd : 0} {t_step + t_edge} {fine_b > 97 ? vdd : 0})
Vf98 fine_98 0 pwl(0 {fine_a > 98 ? vdd : 0} {t_step} {fine_a > 98 ? vdd : 0} {t_step + t_edge} {fine_b > 98 ? vdd : 0})
Vf99 fine_99 0 pwl(0 {fine_a > 99 ? vdd : 0} {t_step} {fine_a > 99 ? vdd : 0} {t_step + t_edge} {fine_b > 99 ? vdd : 0})
Vf100 fine_100 0 pwl(0 {fine_a > 100 ? vdd : 0} {t_step} {fine_a > 100 ? vdd : 0} {t_step + t_edge} {fine_b > 100 ? vdd : 0})
Vf101 fine_101 0 pwl(0 {fine_a > 101 ? vdd : 0} {t_step} {fine_a > 101 ? vdd : 0} {t_step + t_edge} {fine_b > 101 ? vdd : 0})
Vf102 fine_102 0 pwl(0 {fine_a > 102 ? vdd : 0} {t_step} {fine_a > 102 ? vdd : 0} {t_step + t_edge} {fine_b > 102 ? vdd : 0})
Vf103 fine_103 0 pwl(0 {fine_a > 103 ? vdd : 0} {t_step} {fine_a > 103 ? vdd : 0} {t_step + t_edge} {fine_b > 103 ? vdd : 0})
Vf104 fine_104 0 pwl(0 {fine_a > 104 ? vdd : 0} {t_step} {fine_a > 104 ? vdd : 0} {t_step + t_edge} {fine_b > 104 ? vdd : 0})
Vf105 fine_105 0 pwl(0 {fine_a > 105 ? vdd : 0} {t_step} {fine_a > 105 ? vdd : 0} {t_step + t_edge} {fine_b > 105 ? vdd : 0})
Vf106 fine_106 0 pwl(0 {fine_a > 106 ? vdd : 0} {t_step} {fine_a > 106 ? vdd : 0} {t_step + t_edge} {fine_b > 106 ? vdd : 0})
Vf107 fine_107 0 pwl(0 {fine_a > 107 ? vdd : 0} {t_step} {fine_a > 107 ? vdd : 0} {t_step + t_edge} {fine_b > 107 ? vdd : 0})
Vf108 fine_108 0 pwl(0 {fine_a > 108 ? vdd : 0} {t_step} {fine_a > 108 ? vdd : 0} {t_step + t_edge} {fine_b > 108 ? vdd : 0})
Vf109 fine_109 0 pwl(0 {fine_a > 109 ? vdd : 0} {t_step} {fine_a > 109 ? vdd : 0} {t_step + t_edge} {fine_b > 109 ? vdd : 0})
Vf110 fine_110 0 pwl(0 {fine_a > 110 ? vdd : 0} {t_step} {fine_a > 110 ? vdd : 0} {t_step + t_edge} {fine_b > 110 ? vdd : 0})
Vf111 fine_111 0 pwl(0 {fine_a > 111 ? vdd : 0} {t_step} {fine_a > 111 ? vdd : 0} {t_step + t_edge} {fine_b > 111 ? vdd : 0})
Vf112 fine_112 0 pwl(0 {fine_a > 112 ? vdd : 0} {t_step} {fine_a > 112 ? vdd : 0} {t_step + t_edge} {fine_b > 112 ? vdd : 0})
Vf113 fine_113 0 pwl(0 {fine_a > 113 ? vdd : 0} {t_step} {fine_a > 113 ? vdd : 0} {t_step + t_edge} {fine_b > 113 ? vdd : 0})
Vf114 fine_114 0 pwl(0 {fine_a > 114 ? vdd : 0} {t_step} {fine_a > 114 ? vdd : 0} {t_step + t_edge} {fine_b > 114 ? vdd : 0})
Vf115 fine_115 0 pwl(0 {fine_a > 115 ? vdd : 0} {t_step} {fine_a > 115 ? vdd : 0} {t_step + t_edge} {fine_b > 115 ? vdd : 0})
Vf116 fine_116 0 pwl(0 {fine_a > 116 ? vdd : 0} {t_step} {fine_a > 116 ? vdd : 0} {t_step + t_edge} {fine_b > 116 ? vdd : 0})
Vf117 fine_117 0 pwl(0 {fine_a > 117 ? vdd : 0} {t_step} {fine_a > 117 ? vdd : 0} {t_step + t_edge} {fine_b > 117 ? vdd : 0})
Vf118 fine_118 0 pwl(0 {fine_a > 118 ? vdd : 0} {t_step} {fine_a > 118 ? vdd : 0} {t_step + t_edge} {fine_b > 118 ? vdd : 0})
Vf119 fine_119 0 pwl(0 {fine_a > 119 ? vdd : 0} {t_step} {fine_a > 119 ? vdd : 0} {t_step + t_edge} {fine_b > 119 ? vdd : 0})
Vf120 fine_120 0 pwl(0 {fine_a > 120 ? vdd : 0} {t_step} {fine_a > 120 ? vdd : 0} {t_step + t_edge} {fine_b > 120 ? vdd : 0})
Vf121 fine_121 0 pwl(0 {fine_a > 121 ? vdd : 0} {t_step} {fine_a > 121 ? vdd : 0} {t_step + t_edge} {fine_b > 121 ? vdd : 0})
Vf122 fine_122 0 pwl(0 {fine_a > 122 ? vdd : 0} {t_step} {fine_a > 122 ? vdd : 0} {t_step + t_edge} {fine_b > 122 ? vdd : 0})
Vf123 fine_123 0 pwl(0 {fine_a > 123 ? vdd : 0} {t_step} {fine_a > 123 ? vdd : 0} {t_step + t_edge} {fine_b > 123 ? vdd : 0})
Vf124 fine_124 0 pwl(0 {fine_a > 124 ? vdd : 0} {t_step} {fine_a > 124 ? vdd : 0} {t_step + t_edge} {fine_b > 124 ? vdd : 0})
Vf125 fine_125 0 pwl(0 {fine_a > 125 ? vdd : 0} {t_step} {fine_a > 125 ? vdd : 0} {t_step + t_edge} {fine_b > 125 ? vdd : 0})
Vf126 fine_126 0 pwl(0 {fine_a > 126 ? vdd : 0} {t_step} {fine_a > 126 ? vdd : 0} {t_step + t_edge} {fine_b > 126 ? vdd : 0})

.option method=trap
.control
tran 5p $&t_end 0 5p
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
let swing1_vpp = vhi - vlo
let i_core1_ma = -1000 * ireg
let i_clk1_ma = -1000 * iclk
print f1_hz drift1_ppm swing1_vpp i_core1_ma i_clk1_ma
if t_w2 < t_end
  meas tran tc when vd=0 rise=1 td=$&t_w2
  meas tran ti when vd=0 rise=$&nh td=$&t_w2
  meas tran td when vd=0 rise=$&n2 td=$&t_w2
  let f2_hz = n_cyc / (td - tc)
  let drift2_ppm = 1e6 * abs((ti - tc) / (nh - 1) - (td - ti) / (n2 - nh)) * n_cyc / (td - tc)
  meas tran vhi2 max vd from=$&tc to=$&td
  meas tran vlo2 min vd from=$&tc to=$&td
  let swing2_vpp = vhi2 - vlo2
  print f2_hz drift2_ppm swing2_vpp
end
.endc
.end
