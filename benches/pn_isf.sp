Hairline-Clock phase-noise bench: impulse sensitivity function of hc_dco from small charge kicks into tp, against an undisturbed copy, in one transient
* Question: at this corner and these codes (the 4.000 GHz lock codes), by how much does a small charge q
* injected into the tank node tp at phase x of the cycle move the oscillator's phase for good? That is
* the impulse sensitivity function (ISF) of tp; by symmetry tn's is the same half a cycle later.
* Circuit: three identical copies of hc_dco on the same ideal vreg, vclk and code sources (no coupling
* between them, one time grid for all): Xref is never disturbed; Xka gets n_kick kicks of q_kick into tp;
* Xkb gets n_kick kicks of q_kick/2 (the halving check of linearity), b_offset = 0.55 cycle after Xka's.
* Kicks: current pulses from vss into tp, trapezoids with t_edge rise and fall, charge q = i*t_pulse
* (centroid at t + (t_pulse + t_edge)/2). Xka's kick k starts at t_first + k*(m_gap + a_step)/f_osc: with
* m_gap = 2 and a_step = 0.1 each kick lands 0.1 cycle later in phase, so 10 kicks cover the cycle; Xkb's
* fall in between, so the run's 20 kicks sample the cycle every 0.05 (if the oscillator runs 2 % off f_osc,
* each copy covers 0.8 of the cycle and the two together all of it, every <= 0.08).
* Start: from the DC point of the codes (every floating bank node at its own bias), each copy gets the
* same differential start pulse, q_start into tp and out of tn over t_start; the swing settles within
* 0.5 ns, the frequency within ~30 ppm by 1 ns, and the first kick comes after t_first = 3 cycles. (An .ic
* start instead leaves charge on the coarse bank's floating nodes that takes tens of ns to leave: at
* ss_n40C the orbit ran 1.3 % low from +-0.8 V, 0.15 % from +-0.4 V, against this start.)
* Windows (model/meas_phase_noise.py, from the waveforms written below): the phase of a copy against
* Xref is the time shift of matching zero crossings of v(tp) - v(tn). After a kick the shift moves on
* while the swing's disturbance dies (measured at tt: to within ~2 % of the largest step by 1.5 cycles,
* 0.3 % by 2.2); a kick's phase step is the shift at the last crossing before the next kick (1.5 to 2.1
* cycles after it) less the same before it; the change between the last two crossings bounds what is
* left (isf_settle_pct). Xref's own slow settling is common to all copies and cancels.
* Definition: Gamma(x) = q_max * dphi/dq (phi in rad; dphi > 0 is an advance, an earlier crossing),
* x = 0 at the rising zero crossing of v(tp) - v(tn); q_max = C_tank * V_d,pk with C_tank = 1/(w0^2 L_diff)
* the differential tank capacitance and V_d,pk the differential peak swing. An ideal LC tank gives
* Gamma_tp(x) = cos(x)/2 on this normalisation (rms 0.354): half the charge goes into the common mode.
* Steps: trap, tmax = 1/(200 f_osc) (200 a cycle, the project's step for jitter); KLU (transient only).
* Precision: matching crossings agree to ~0.2 fs once settled (0.05 % of the largest step at q_kick); the
* run is 3 copies x 24 cycles x 200 steps, ~4 min at tt on this machine (the shortest that resolves it).
* Figures printed here: f_ref_hz (Hz, Xref over its last n_meas cycles), swing_ref_vpp (V, differential
* peak to peak, same window). Written: pn_isf_wave.txt (v(tp)-v(tn) of Xref, Xka, Xkb and v(tp), v(tn)
* of Xref, each vector beside its own time column).
.include ../levels/hc_dco.spice
.include ../cells/hc_coil.spice
.include ../cells/hc_osc_core.spice
.include ../cells/hc_buf.spice
.param band=32 fine=64 v_reg=0.8 v_clk=1.55 f_osc=4e9
.param q_kick=20f t_pulse=5p t_edge=1p n_kick=10 m_gap=2 a_step=0.1 b_offset=0.55 t_first=0.75n n_meas=4
.param q_start=1p t_start=50p
.param t_kick={(m_gap + a_step)/f_osc}
.param i_kick={q_kick/t_pulse}
.csparam t_step={1/(200*f_osc)}
.csparam t_end={t_first + ((n_kick - 1)*(m_gap + a_step) + b_offset + m_gap + a_step)/f_osc}
.csparam t_meas={t_first + ((n_kick - 1)*(m_gap + a_step) + b_offset + m_gap + a_step - n_meas - 1.2)/f_osc}
.csparam n_meas={n_meas}

Xref vreg vclk 0 band_0 band_1 band_2 band_3 band_4 band_5 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5
+ fine_6 fine_7 fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14 fine_15 fine_16 fine_17
+ fine_18 fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26 fine_27 fine_28 fine_29
+ fine_30 fine_31 fine_32 fine_33 fine_34 fine_35 fine_36 fine_37 fine_38 fine_39 fine_40 fine_41
+ fine_42 fine_43 fine_44 fine_45 fine_46 fine_47 fine_48 fine_49 fine_50 fine_51 fine_52 fine_53
+ fine_54 fine_55 fine_56 fine_57 fine_58 fine_59 fine_60 fine_61 fine_62 fine_63 fine_64 fine_65
+ fine_66 fine_67 fine_68 fine_69 fine_70 fine_71 fine_72 fine_73 fine_74 fine_75 fine_76 fine_77
+ fine_78 fine_79 fine_80 fine_81 fine_82 fine_83 fine_84 fine_85 fine_86 fine_87 fine_88 fine_89
+ fine_90 fine_91 fine_92 fine_93 fine_94 fine_95 fine_96 fine_97 fine_98 fine_99 fine_100 fine_101
+ fine_102 fine_103 fine_104 fine_105 fine_106 fine_107 fine_108 fine_109 fine_110 fine_111 fine_112
+ fine_113 fine_114 fine_115 fine_116 fine_117 fine_118 fine_119 fine_120 fine_121 fine_122 fine_123
+ fine_124 fine_125 fine_126 clkr_p clkr_n clkr_d hc_dco  $ undisturbed
Xka vreg vclk 0 band_0 band_1 band_2 band_3 band_4 band_5 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5
+ fine_6 fine_7 fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14 fine_15 fine_16 fine_17
+ fine_18 fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26 fine_27 fine_28 fine_29
+ fine_30 fine_31 fine_32 fine_33 fine_34 fine_35 fine_36 fine_37 fine_38 fine_39 fine_40 fine_41
+ fine_42 fine_43 fine_44 fine_45 fine_46 fine_47 fine_48 fine_49 fine_50 fine_51 fine_52 fine_53
+ fine_54 fine_55 fine_56 fine_57 fine_58 fine_59 fine_60 fine_61 fine_62 fine_63 fine_64 fine_65
+ fine_66 fine_67 fine_68 fine_69 fine_70 fine_71 fine_72 fine_73 fine_74 fine_75 fine_76 fine_77
+ fine_78 fine_79 fine_80 fine_81 fine_82 fine_83 fine_84 fine_85 fine_86 fine_87 fine_88 fine_89
+ fine_90 fine_91 fine_92 fine_93 fine_94 fine_95 fine_96 fine_97 fine_98 fine_99 fine_100 fine_101
+ fine_102 fine_103 fine_104 fine_105 fine_106 fine_107 fine_108 fine_109 fine_110 fine_111 fine_112
+ fine_113 fine_114 fine_115 fine_116 fine_117 fine_118 fine_119 fine_120 fine_121 fine_122 fine_123
+ fine_124 fine_125 fine_126 clka_p clka_n clka_d hc_dco  $ kicked with q_kick
Xkb vreg vclk 0 band_0 band_1 band_2 band_3 band_4 band_5 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5
+ fine_6 fine_7 fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14 fine_15 fine_16 fine_17
+ fine_18 fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26 fine_27 fine_28 fine_29
+ fine_30 fine_31 fine_32 fine_33 fine_34 fine_35 fine_36 fine_37 fine_38 fine_39 fine_40 fine_41
+ fine_42 fine_43 fine_44 fine_45 fine_46 fine_47 fine_48 fine_49 fine_50 fine_51 fine_52 fine_53
+ fine_54 fine_55 fine_56 fine_57 fine_58 fine_59 fine_60 fine_61 fine_62 fine_63 fine_64 fine_65
+ fine_66 fine_67 fine_68 fine_69 fine_70 fine_71 fine_72 fine_73 fine_74 fine_75 fine_76 fine_77
+ fine_78 fine_79 fine_80 fine_81 fine_82 fine_83 fine_84 fine_85 fine_86 fine_87 fine_88 fine_89
+ fine_90 fine_91 fine_92 fine_93 fine_94 fine_95 fine_96 fine_97 fine_98 fine_99 fine_100 fine_101
+ fine_102 fine_103 fine_104 fine_105 fine_106 fine_107 fine_108 fine_109 fine_110 fine_111 fine_112
+ fine_113 fine_114 fine_115 fine_116 fine_117 fine_118 fine_119 fine_120 fine_121 fine_122 fine_123
+ fine_124 fine_125 fine_126 clkb_p clkb_n clkb_d hc_dco  $ kicked with q_kick/2, b_offset cycle later
Vreg vreg 0 {v_reg}
Vclk vclk 0 {v_clk}
Crp clkr_p 0 70f  $ serialiser clock input 50 fF + 20 fF of wire (the specification)
Crn clkr_n 0 70f  $ same
Crd clkr_d 0 20f  $ divider input (estimate)
Cap clka_p 0 70f  $ the same loads on each copy
Can clka_n 0 70f
Cad clka_d 0 20f
Cbp clkb_p 0 70f
Cbn clkb_n 0 70f
Cbd clkb_d 0 20f
Isr xref.tn xref.tp pulse(0 {q_start/t_start} 0 {t_edge} {t_edge} {t_start - t_edge} 1)  $ start: 1 pC, ~1.3 V differential
Isa xka.tn xka.tp pulse(0 {q_start/t_start} 0 {t_edge} {t_edge} {t_start - t_edge} 1)  $ the same start
Isb xkb.tn xkb.tp pulse(0 {q_start/t_start} 0 {t_edge} {t_edge} {t_start - t_edge} 1)  $ the same start
Ika 0 xka.tp pulse(0 {i_kick} {t_first} {t_edge} {t_edge} {t_pulse - t_edge} {t_kick})  $ q_kick a kick, 0.1 cycle later in phase each
Ikb 0 xkb.tp pulse(0 {i_kick/2} {t_first + b_offset/f_osc} {t_edge} {t_edge} {t_pulse - t_edge} {t_kick})  $ q_kick/2, b_offset = 0.55 cycle after Ika's

* Codes: band_k = bit k of band; fine_k = 1 while k < fine (thermometer), logic levels 0 / vdd.
Vb0 band_0 0 {vdd*(floor(band/1) - 2*floor(band/2))}
Vb1 band_1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 band_2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vb3 band_3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
Vb4 band_4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
Vb5 band_5 0 {vdd*(floor(band/32) - 2*floor(band/64))}
Vf0 fine_0 0 {fine > 0 ? vdd : 0}
Vf1 fine_1 0 {fine > 1 ? vdd : 0}
Vf2 fine_2 0 {fine > 2 ? vdd : 0}
Vf3 fine_3 0 {fine > 3 ? vdd : 0}
Vf4 fine_4 0 {fine > 4 ? vdd : 0}
Vf5 fine_5 0 {fine > 5 ? vdd : 0}
Vf6 fine_6 0 {fine > 6 ? vdd : 0}
Vf7 fine_7 0 {fine > 7 ? vdd : 0}
Vf8 fine_8 0 {fine > 8 ? vdd : 0}
Vf9 fine_9 0 {fine > 9 ? vdd : 0}
Vf10 fine_10 0 {fine > 10 ? vdd : 0}
Vf11 fine_11 0 {fine > 11 ? vdd : 0}
Vf12 fine_12 0 {fine > 12 ? vdd : 0}
Vf13 fine_13 0 {fine > 13 ? vdd : 0}
Vf14 fine_14 0 {fine > 14 ? vdd : 0}
Vf15 fine_15 0 {fine > 15 ? vdd : 0}
Vf16 fine_16 0 {fine > 16 ? vdd : 0}
Vf17 fine_17 0 {fine > 17 ? vdd : 0}
Vf18 fine_18 0 {fine > 18 ? vdd : 0}
Vf19 fine_19 0 {fine > 19 ? vdd : 0}
Vf20 fine_20 0 {fine > 20 ? vdd : 0}
Vf21 fine_21 0 {fine > 21 ? vdd : 0}
Vf22 fine_22 0 {fine > 22 ? vdd : 0}
Vf23 fine_23 0 {fine > 23 ? vdd : 0}
Vf24 fine_24 0 {fine > 24 ? vdd : 0}
Vf25 fine_25 0 {fine > 25 ? vdd : 0}
Vf26 fine_26 0 {fine > 26 ? vdd : 0}
Vf27 fine_27 0 {fine > 27 ? vdd : 0}
Vf28 fine_28 0 {fine > 28 ? vdd : 0}
Vf29 fine_29 0 {fine > 29 ? vdd : 0}
Vf30 fine_30 0 {fine > 30 ? vdd : 0}
Vf31 fine_31 0 {fine > 31 ? vdd : 0}
Vf32 fine_32 0 {fine > 32 ? vdd : 0}
Vf33 fine_33 0 {fine > 33 ? vdd : 0}
Vf34 fine_34 0 {fine > 34 ? vdd : 0}
Vf35 fine_35 0 {fine > 35 ? vdd : 0}
Vf36 fine_36 0 {fine > 36 ? vdd : 0}
Vf37 fine_37 0 {fine > 37 ? vdd : 0}
Vf38 fine_38 0 {fine > 38 ? vdd : 0}
Vf39 fine_39 0 {fine > 39 ? vdd : 0}
Vf40 fine_40 0 {fine > 40 ? vdd : 0}
Vf41 fine_41 0 {fine > 41 ? vdd : 0}
Vf42 fine_42 0 {fine > 42 ? vdd : 0}
Vf43 fine_43 0 {fine > 43 ? vdd : 0}
Vf44 fine_44 0 {fine > 44 ? vdd : 0}
Vf45 fine_45 0 {fine > 45 ? vdd : 0}
Vf46 fine_46 0 {fine > 46 ? vdd : 0}
Vf47 fine_47 0 {fine > 47 ? vdd : 0}
Vf48 fine_48 0 {fine > 48 ? vdd : 0}
Vf49 fine_49 0 {fine > 49 ? vdd : 0}
Vf50 fine_50 0 {fine > 50 ? vdd : 0}
Vf51 fine_51 0 {fine > 51 ? vdd : 0}
Vf52 fine_52 0 {fine > 52 ? vdd : 0}
Vf53 fine_53 0 {fine > 53 ? vdd : 0}
Vf54 fine_54 0 {fine > 54 ? vdd : 0}
Vf55 fine_55 0 {fine > 55 ? vdd : 0}
Vf56 fine_56 0 {fine > 56 ? vdd : 0}
Vf57 fine_57 0 {fine > 57 ? vdd : 0}
Vf58 fine_58 0 {fine > 58 ? vdd : 0}
Vf59 fine_59 0 {fine > 59 ? vdd : 0}
Vf60 fine_60 0 {fine > 60 ? vdd : 0}
Vf61 fine_61 0 {fine > 61 ? vdd : 0}
Vf62 fine_62 0 {fine > 62 ? vdd : 0}
Vf63 fine_63 0 {fine > 63 ? vdd : 0}
Vf64 fine_64 0 {fine > 64 ? vdd : 0}
Vf65 fine_65 0 {fine > 65 ? vdd : 0}
Vf66 fine_66 0 {fine > 66 ? vdd : 0}
Vf67 fine_67 0 {fine > 67 ? vdd : 0}
Vf68 fine_68 0 {fine > 68 ? vdd : 0}
Vf69 fine_69 0 {fine > 69 ? vdd : 0}
Vf70 fine_70 0 {fine > 70 ? vdd : 0}
Vf71 fine_71 0 {fine > 71 ? vdd : 0}
Vf72 fine_72 0 {fine > 72 ? vdd : 0}
Vf73 fine_73 0 {fine > 73 ? vdd : 0}
Vf74 fine_74 0 {fine > 74 ? vdd : 0}
Vf75 fine_75 0 {fine > 75 ? vdd : 0}
Vf76 fine_76 0 {fine > 76 ? vdd : 0}
Vf77 fine_77 0 {fine > 77 ? vdd : 0}
Vf78 fine_78 0 {fine > 78 ? vdd : 0}
Vf79 fine_79 0 {fine > 79 ? vdd : 0}
Vf80 fine_80 0 {fine > 80 ? vdd : 0}
Vf81 fine_81 0 {fine > 81 ? vdd : 0}
Vf82 fine_82 0 {fine > 82 ? vdd : 0}
Vf83 fine_83 0 {fine > 83 ? vdd : 0}
Vf84 fine_84 0 {fine > 84 ? vdd : 0}
Vf85 fine_85 0 {fine > 85 ? vdd : 0}
Vf86 fine_86 0 {fine > 86 ? vdd : 0}
Vf87 fine_87 0 {fine > 87 ? vdd : 0}
Vf88 fine_88 0 {fine > 88 ? vdd : 0}
Vf89 fine_89 0 {fine > 89 ? vdd : 0}
Vf90 fine_90 0 {fine > 90 ? vdd : 0}
Vf91 fine_91 0 {fine > 91 ? vdd : 0}
Vf92 fine_92 0 {fine > 92 ? vdd : 0}
Vf93 fine_93 0 {fine > 93 ? vdd : 0}
Vf94 fine_94 0 {fine > 94 ? vdd : 0}
Vf95 fine_95 0 {fine > 95 ? vdd : 0}
Vf96 fine_96 0 {fine > 96 ? vdd : 0}
Vf97 fine_97 0 {fine > 97 ? vdd : 0}
Vf98 fine_98 0 {fine > 98 ? vdd : 0}
Vf99 fine_99 0 {fine > 99 ? vdd : 0}
Vf100 fine_100 0 {fine > 100 ? vdd : 0}
Vf101 fine_101 0 {fine > 101 ? vdd : 0}
Vf102 fine_102 0 {fine > 102 ? vdd : 0}
Vf103 fine_103 0 {fine > 103 ? vdd : 0}
Vf104 fine_104 0 {fine > 104 ? vdd : 0}
Vf105 fine_105 0 {fine > 105 ? vdd : 0}
Vf106 fine_106 0 {fine > 106 ? vdd : 0}
Vf107 fine_107 0 {fine > 107 ? vdd : 0}
Vf108 fine_108 0 {fine > 108 ? vdd : 0}
Vf109 fine_109 0 {fine > 109 ? vdd : 0}
Vf110 fine_110 0 {fine > 110 ? vdd : 0}
Vf111 fine_111 0 {fine > 111 ? vdd : 0}
Vf112 fine_112 0 {fine > 112 ? vdd : 0}
Vf113 fine_113 0 {fine > 113 ? vdd : 0}
Vf114 fine_114 0 {fine > 114 ? vdd : 0}
Vf115 fine_115 0 {fine > 115 ? vdd : 0}
Vf116 fine_116 0 {fine > 116 ? vdd : 0}
Vf117 fine_117 0 {fine > 117 ? vdd : 0}
Vf118 fine_118 0 {fine > 118 ? vdd : 0}
Vf119 fine_119 0 {fine > 119 ? vdd : 0}
Vf120 fine_120 0 {fine > 120 ? vdd : 0}
Vf121 fine_121 0 {fine > 121 ? vdd : 0}
Vf122 fine_122 0 {fine > 122 ? vdd : 0}
Vf123 fine_123 0 {fine > 123 ? vdd : 0}
Vf124 fine_124 0 {fine > 124 ? vdd : 0}
Vf125 fine_125 0 {fine > 125 ? vdd : 0}
Vf126 fine_126 0 {fine > 126 ? vdd : 0}

.option method=trap klu
.save v(xref.tp) v(xref.tn) v(xka.tp) v(xka.tn) v(xkb.tp) v(xkb.tn)
.control
tran $&t_step $&t_end 0 $&t_step
let vd_r = v(xref.tp) - v(xref.tn)
let vd_a = v(xka.tp) - v(xka.tn)
let vd_b = v(xkb.tp) - v(xkb.tn)
let n1 = n_meas + 1
meas tran ta when vd_r=0 rise=1 td=$&t_meas
meas tran tb when vd_r=0 rise=$&n1 td=$&t_meas
let f_ref_hz = n_meas / (tb - ta)
meas tran vhi max vd_r from=$&ta to=$&tb
meas tran vlo min vd_r from=$&ta to=$&tb
let swing_ref_vpp = vhi - vlo
print f_ref_hz swing_ref_vpp
wrdata pn_isf_wave.txt vd_r vd_a vd_b v(xref.tp) v(xref.tn)
.endc
.end
