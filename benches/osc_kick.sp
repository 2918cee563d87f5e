Hairline-Clock oscillator bench: the code-update kick, the phase step a fine-code change gives beyond its step of frequency
* Question: at this corner, on the 4.000 GHz lock codes, when the logic's code register changes the fine code
* by one (as it does at reference falling, each cycle the code moves), by how much does the oscillator's phase
* jump, beyond the ramp that the new code's frequency makes? (The plan, Budgets: Reference spur: delta <=
* 0.015 rad, 0.6 ps.)
* Circuit: two copies of hc_dco as benches/osc_free.sp runs it (ideal vreg and vclk, the serialiser's 70 fF on
* clk_p and clk_n, 20 fF on clk_div), same band; each copy's fine bank from its own sources (thermometer,
* active low, 0/vdd, t_edge edges as the logic's drive). One time grid for both, so their numerics cancel.
*   Xa: fine -> fine + 1 at t_up (one cell switched on);  Xb: fine -> fine - 1 at t_dn (one cell off).
* Start: from the DC point of the codes, the same differential start pulse into each copy (q_start over
* t_start, as benches/pn_isf.sp starts it); the swing settles within 0.5 ns.
* Reading (benches/meas_kick.py, from the waveforms written below): the phase of Xa against Xb from matching
* rising zero crossings of v(tp) - v(tn), dphi = -2 pi f dt (an advance > 0); identical before t_up; a straight
* line (slope 2 pi df) over each window from t_settle after a step to the next; the kick is the line's jump
* at the step: kick_up_mrad (Xa's, at t_up) and kick_down_mrad (Xb's, at t_dn, sign as seen on Xb).
* Steps: trap, tmax = 1/(100 f_osc) (100 a cycle: two copies for 16 cycles in about a minute at tt; the kick
* is wanted to ~1 % of the plan's 15 mrad, and the copies' matching crossings agree to well under 1 fs).
* Figures printed here: f_b_hz (Xb before t_dn, Hz). Written: osc_kick_wave.txt (v(tp) - v(tn) of Xa and Xb,
* each beside its own time column).
.include ../levels/hc_dco.spice
.include ../cells/hc_coil.spice
.include ../cells/hc_osc_core.spice
.include ../cells/hc_buf.spice
.param band=32 fine=64 v_reg=0.8 v_clk=1.50 f_osc=4e9
.param t_up=1n t_dn=2.5n t_end=4n t_edge=20p q_start=1p t_start=50p
.csparam t_step={1/(100*f_osc)}
.csparam t_end={t_end}
.csparam t_f1={t_up - 0.6n}

Xa vreg vclk 0 band_0 band_1 band_2 band_3 band_4 band_5 fa_0 fa_1 fa_2 fa_3 fa_4 fa_5 fa_6 fa_7 fa_8 fa_9
+ fa_10 fa_11 fa_12 fa_13 fa_14 fa_15 fa_16 fa_17 fa_18 fa_19 fa_20 fa_21 fa_22 fa_23 fa_24 fa_25 fa_26
+ fa_27 fa_28 fa_29 fa_30 fa_31 fa_32 fa_33 fa_34 fa_35 fa_36 fa_37 fa_38 fa_39 fa_40 fa_41 fa_42 fa_43
+ fa_44 fa_45 fa_46 fa_47 fa_48 fa_49 fa_50 fa_51 fa_52 fa_53 fa_54 fa_55 fa_56 fa_57 fa_58 fa_59 fa_60
+ fa_61 fa_62 fa_63 fa_64 fa_65 fa_66 fa_67 fa_68 fa_69 fa_70 fa_71 fa_72 fa_73 fa_74 fa_75 fa_76 fa_77
+ fa_78 fa_79 fa_80 fa_81 fa_82 fa_83 fa_84 fa_85 fa_86 fa_87 fa_88 fa_89 fa_90 fa_91 fa_92 fa_93 fa_94
+ fa_95 fa_96 fa_97 fa_98 fa_99 fa_100 fa_101 fa_102 fa_103 fa_104 fa_105 fa_106 fa_107 fa_108 fa_109 fa_110
+ fa_111 fa_112 fa_113 fa_114 fa_115 fa_116 fa_117 fa_118 fa_119 fa_120 fa_121 fa_122 fa_123 fa_124 fa_125
+ fa_126 clka_p clka_n clka_d hc_dco  $ fine + 1 at t_up
Xb vreg vclk 0 band_0 band_1 band_2 band_3 band_4 band_5 fb_0 fb_1 fb_2 fb_3 fb_4 fb_5 fb_6 fb_7 fb_8 fb_9
+ fb_10 fb_11 fb_12 fb_13 fb_14 fb_15 fb_16 fb_17 fb_18 fb_19 fb_20 fb_21 fb_22 fb_23 fb_24 fb_25 fb_26
+ fb_27 fb_28 fb_29 fb_30 fb_31 fb_32 fb_33 fb_34 fb_35 fb_36 fb_37 fb_38 fb_39 fb_40 fb_41 fb_42 fb_43
+ fb_44 fb_45 fb_46 fb_47 fb_48 fb_49 fb_50 fb_51 fb_52 fb_53 fb_54 fb_55 fb_56 fb_57 fb_58 fb_59 fb_60
+ fb_61 fb_62 fb_63 fb_64 fb_65 fb_66 fb_67 fb_68 fb_69 fb_70 fb_71 fb_72 fb_73 fb_74 fb_75 fb_76 fb_77
+ fb_78 fb_79 fb_80 fb_81 fb_82 fb_83 fb_84 fb_85 fb_86 fb_87 fb_88 fb_89 fb_90 fb_91 fb_92 fb_93 fb_94
+ fb_95 fb_96 fb_97 fb_98 fb_99 fb_100 fb_101 fb_102 fb_103 fb_104 fb_105 fb_106 fb_107 fb_108 fb_109 fb_110
+ fb_111 fb_112 fb_113 fb_114 fb_115 fb_116 fb_117 fb_118 fb_119 fb_120 fb_121 fb_122 fb_123 fb_124 fb_125
+ fb_126 clkb_p clkb_n clkb_d hc_dco  $ fine - 1 at t_dn
Vreg vreg 0 {v_reg}
Vclk vclk 0 {v_clk}
Cap clka_p 0 70f  $ serialiser clock input 50 fF + 20 fF of wire (the specification)
Can clka_n 0 70f  $ same
Cad clka_d 0 20f  $ divider input (estimate)
Cbp clkb_p 0 70f  $ the same loads on Xb
Cbn clkb_n 0 70f
Cbd clkb_d 0 20f
Isa xa.tn xa.tp pulse(0 {q_start/t_start} 0 {t_edge} {t_edge} {t_start - t_edge} 1)  $ start: 1 pC, ~1.3 V differential
Isb xb.tn xb.tp pulse(0 {q_start/t_start} 0 {t_edge} {t_edge} {t_start - t_edge} 1)  $ the same start

* Codes: band_k = bit k of band; each copy's fineb_k = 0 while k < its fine code.
Vb0 band_0 0 {vdd*(floor(band/1) - 2*floor(band/2))}
Vb1 band_1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 band_2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vb3 band_3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
Vb4 band_4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
Vb5 band_5 0 {vdd*(floor(band/32) - 2*floor(band/64))}
Vfa0 fa_0 0 pwl(0 {fine > 0 ? 0 : vdd} {t_up} {fine > 0 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 0 ? 0 : vdd})
Vfa1 fa_1 0 pwl(0 {fine > 1 ? 0 : vdd} {t_up} {fine > 1 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 1 ? 0 : vdd})
Vfa2 fa_2 0 pwl(0 {fine > 2 ? 0 : vdd} {t_up} {fine > 2 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 2 ? 0 : vdd})
Vfa3 fa_3 0 pwl(0 {fine > 3 ? 0 : vdd} {t_up} {fine > 3 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 3 ? 0 : vdd})
Vfa4 fa_4 0 pwl(0 {fine > 4 ? 0 : vdd} {t_up} {fine > 4 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 4 ? 0 : vdd})
Vfa5 fa_5 0 pwl(0 {fine > 5 ? 0 : vdd} {t_up} {fine > 5 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 5 ? 0 : vdd})
Vfa6 fa_6 0 pwl(0 {fine > 6 ? 0 : vdd} {t_up} {fine > 6 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 6 ? 0 : vdd})
Vfa7 fa_7 0 pwl(0 {fine > 7 ? 0 : vdd} {t_up} {fine > 7 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 7 ? 0 : vdd})
Vfa8 fa_8 0 pwl(0 {fine > 8 ? 0 : vdd} {t_up} {fine > 8 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 8 ? 0 : vdd})
Vfa9 fa_9 0 pwl(0 {fine > 9 ? 0 : vdd} {t_up} {fine > 9 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 9 ? 0 : vdd})
Vfa10 fa_10 0 pwl(0 {fine > 10 ? 0 : vdd} {t_up} {fine > 10 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 10 ? 0 : vdd})
Vfa11 fa_11 0 pwl(0 {fine > 11 ? 0 : vdd} {t_up} {fine > 11 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 11 ? 0 : vdd})
Vfa12 fa_12 0 pwl(0 {fine > 12 ? 0 : vdd} {t_up} {fine > 12 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 12 ? 0 : vdd})
Vfa13 fa_13 0 pwl(0 {fine > 13 ? 0 : vdd} {t_up} {fine > 13 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 13 ? 0 : vdd})
Vfa14 fa_14 0 pwl(0 {fine > 14 ? 0 : vdd} {t_up} {fine > 14 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 14 ? 0 : vdd})
Vfa15 fa_15 0 pwl(0 {fine > 15 ? 0 : vdd} {t_up} {fine > 15 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 15 ? 0 : vdd})
Vfa16 fa_16 0 pwl(0 {fine > 16 ? 0 : vdd} {t_up} {fine > 16 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 16 ? 0 : vdd})
Vfa17 fa_17 0 pwl(0 {fine > 17 ? 0 : vdd} {t_up} {fine > 17 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 17 ? 0 : vdd})
Vfa18 fa_18 0 pwl(0 {fine > 18 ? 0 : vdd} {t_up} {fine > 18 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 18 ? 0 : vdd})
Vfa19 fa_19 0 pwl(0 {fine > 19 ? 0 : vdd} {t_up} {fine > 19 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 19 ? 0 : vdd})
Vfa20 fa_20 0 pwl(0 {fine > 20 ? 0 : vdd} {t_up} {fine > 20 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 20 ? 0 : vdd})
Vfa21 fa_21 0 pwl(0 {fine > 21 ? 0 : vdd} {t_up} {fine > 21 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 21 ? 0 : vdd})
Vfa22 fa_22 0 pwl(0 {fine > 22 ? 0 : vdd} {t_up} {fine > 22 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 22 ? 0 : vdd})
Vfa23 fa_23 0 pwl(0 {fine > 23 ? 0 : vdd} {t_up} {fine > 23 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 23 ? 0 : vdd})
Vfa24 fa_24 0 pwl(0 {fine > 24 ? 0 : vdd} {t_up} {fine > 24 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 24 ? 0 : vdd})
Vfa25 fa_25 0 pwl(0 {fine > 25 ? 0 : vdd} {t_up} {fine > 25 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 25 ? 0 : vdd})
Vfa26 fa_26 0 pwl(0 {fine > 26 ? 0 : vdd} {t_up} {fine > 26 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 26 ? 0 : vdd})
Vfa27 fa_27 0 pwl(0 {fine > 27 ? 0 : vdd} {t_up} {fine > 27 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 27 ? 0 : vdd})
Vfa28 fa_28 0 pwl(0 {fine > 28 ? 0 : vdd} {t_up} {fine > 28 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 28 ? 0 : vdd})
Vfa29 fa_29 0 pwl(0 {fine > 29 ? 0 : vdd} {t_up} {fine > 29 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 29 ? 0 : vdd})
Vfa30 fa_30 0 pwl(0 {fine > 30 ? 0 : vdd} {t_up} {fine > 30 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 30 ? 0 : vdd})
Vfa31 fa_31 0 pwl(0 {fine > 31 ? 0 : vdd} {t_up} {fine > 31 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 31 ? 0 : vdd})
Vfa32 fa_32 0 pwl(0 {fine > 32 ? 0 : vdd} {t_up} {fine > 32 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 32 ? 0 : vdd})
Vfa33 fa_33 0 pwl(0 {fine > 33 ? 0 : vdd} {t_up} {fine > 33 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 33 ? 0 : vdd})
Vfa34 fa_34 0 pwl(0 {fine > 34 ? 0 : vdd} {t_up} {fine > 34 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 34 ? 0 : vdd})
Vfa35 fa_35 0 pwl(0 {fine > 35 ? 0 : vdd} {t_up} {fine > 35 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 35 ? 0 : vdd})
Vfa36 fa_36 0 pwl(0 {fine > 36 ? 0 : vdd} {t_up} {fine > 36 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 36 ? 0 : vdd})
Vfa37 fa_37 0 pwl(0 {fine > 37 ? 0 : vdd} {t_up} {fine > 37 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 37 ? 0 : vdd})
Vfa38 fa_38 0 pwl(0 {fine > 38 ? 0 : vdd} {t_up} {fine > 38 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 38 ? 0 : vdd})
Vfa39 fa_39 0 pwl(0 {fine > 39 ? 0 : vdd} {t_up} {fine > 39 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 39 ? 0 : vdd})
Vfa40 fa_40 0 pwl(0 {fine > 40 ? 0 : vdd} {t_up} {fine > 40 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 40 ? 0 : vdd})
Vfa41 fa_41 0 pwl(0 {fine > 41 ? 0 : vdd} {t_up} {fine > 41 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 41 ? 0 : vdd})
Vfa42 fa_42 0 pwl(0 {fine > 42 ? 0 : vdd} {t_up} {fine > 42 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 42 ? 0 : vdd})
Vfa43 fa_43 0 pwl(0 {fine > 43 ? 0 : vdd} {t_up} {fine > 43 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 43 ? 0 : vdd})
Vfa44 fa_44 0 pwl(0 {fine > 44 ? 0 : vdd} {t_up} {fine > 44 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 44 ? 0 : vdd})
Vfa45 fa_45 0 pwl(0 {fine > 45 ? 0 : vdd} {t_up} {fine > 45 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 45 ? 0 : vdd})
Vfa46 fa_46 0 pwl(0 {fine > 46 ? 0 : vdd} {t_up} {fine > 46 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 46 ? 0 : vdd})
Vfa47 fa_47 0 pwl(0 {fine > 47 ? 0 : vdd} {t_up} {fine > 47 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 47 ? 0 : vdd})
Vfa48 fa_48 0 pwl(0 {fine > 48 ? 0 : vdd} {t_up} {fine > 48 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 48 ? 0 : vdd})
Vfa49 fa_49 0 pwl(0 {fine > 49 ? 0 : vdd} {t_up} {fine > 49 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 49 ? 0 : vdd})
Vfa50 fa_50 0 pwl(0 {fine > 50 ? 0 : vdd} {t_up} {fine > 50 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 50 ? 0 : vdd})
Vfa51 fa_51 0 pwl(0 {fine > 51 ? 0 : vdd} {t_up} {fine > 51 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 51 ? 0 : vdd})
Vfa52 fa_52 0 pwl(0 {fine > 52 ? 0 : vdd} {t_up} {fine > 52 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 52 ? 0 : vdd})
Vfa53 fa_53 0 pwl(0 {fine > 53 ? 0 : vdd} {t_up} {fine > 53 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 53 ? 0 : vdd})
Vfa54 fa_54 0 pwl(0 {fine > 54 ? 0 : vdd} {t_up} {fine > 54 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 54 ? 0 : vdd})
Vfa55 fa_55 0 pwl(0 {fine > 55 ? 0 : vdd} {t_up} {fine > 55 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 55 ? 0 : vdd})
Vfa56 fa_56 0 pwl(0 {fine > 56 ? 0 : vdd} {t_up} {fine > 56 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 56 ? 0 : vdd})
Vfa57 fa_57 0 pwl(0 {fine > 57 ? 0 : vdd} {t_up} {fine > 57 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 57 ? 0 : vdd})
Vfa58 fa_58 0 pwl(0 {fine > 58 ? 0 : vdd} {t_up} {fine > 58 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 58 ? 0 : vdd})
Vfa59 fa_59 0 pwl(0 {fine > 59 ? 0 : vdd} {t_up} {fine > 59 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 59 ? 0 : vdd})
Vfa60 fa_60 0 pwl(0 {fine > 60 ? 0 : vdd} {t_up} {fine > 60 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 60 ? 0 : vdd})
Vfa61 fa_61 0 pwl(0 {fine > 61 ? 0 : vdd} {t_up} {fine > 61 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 61 ? 0 : vdd})
Vfa62 fa_62 0 pwl(0 {fine > 62 ? 0 : vdd} {t_up} {fine > 62 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 62 ? 0 : vdd})
Vfa63 fa_63 0 pwl(0 {fine > 63 ? 0 : vdd} {t_up} {fine > 63 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 63 ? 0 : vdd})
Vfa64 fa_64 0 pwl(0 {fine > 64 ? 0 : vdd} {t_up} {fine > 64 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 64 ? 0 : vdd})
Vfa65 fa_65 0 pwl(0 {fine > 65 ? 0 : vdd} {t_up} {fine > 65 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 65 ? 0 : vdd})
Vfa66 fa_66 0 pwl(0 {fine > 66 ? 0 : vdd} {t_up} {fine > 66 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 66 ? 0 : vdd})
Vfa67 fa_67 0 pwl(0 {fine > 67 ? 0 : vdd} {t_up} {fine > 67 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 67 ? 0 : vdd})
Vfa68 fa_68 0 pwl(0 {fine > 68 ? 0 : vdd} {t_up} {fine > 68 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 68 ? 0 : vdd})
Vfa69 fa_69 0 pwl(0 {fine > 69 ? 0 : vdd} {t_up} {fine > 69 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 69 ? 0 : vdd})
Vfa70 fa_70 0 pwl(0 {fine > 70 ? 0 : vdd} {t_up} {fine > 70 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 70 ? 0 : vdd})
Vfa71 fa_71 0 pwl(0 {fine > 71 ? 0 : vdd} {t_up} {fine > 71 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 71 ? 0 : vdd})
Vfa72 fa_72 0 pwl(0 {fine > 72 ? 0 : vdd} {t_up} {fine > 72 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 72 ? 0 : vdd})
Vfa73 fa_73 0 pwl(0 {fine > 73 ? 0 : vdd} {t_up} {fine > 73 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 73 ? 0 : vdd})
Vfa74 fa_74 0 pwl(0 {fine > 74 ? 0 : vdd} {t_up} {fine > 74 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 74 ? 0 : vdd})
Vfa75 fa_75 0 pwl(0 {fine > 75 ? 0 : vdd} {t_up} {fine > 75 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 75 ? 0 : vdd})
Vfa76 fa_76 0 pwl(0 {fine > 76 ? 0 : vdd} {t_up} {fine > 76 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 76 ? 0 : vdd})
Vfa77 fa_77 0 pwl(0 {fine > 77 ? 0 : vdd} {t_up} {fine > 77 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 77 ? 0 : vdd})
Vfa78 fa_78 0 pwl(0 {fine > 78 ? 0 : vdd} {t_up} {fine > 78 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 78 ? 0 : vdd})
Vfa79 fa_79 0 pwl(0 {fine > 79 ? 0 : vdd} {t_up} {fine > 79 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 79 ? 0 : vdd})
Vfa80 fa_80 0 pwl(0 {fine > 80 ? 0 : vdd} {t_up} {fine > 80 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 80 ? 0 : vdd})
Vfa81 fa_81 0 pwl(0 {fine > 81 ? 0 : vdd} {t_up} {fine > 81 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 81 ? 0 : vdd})
Vfa82 fa_82 0 pwl(0 {fine > 82 ? 0 : vdd} {t_up} {fine > 82 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 82 ? 0 : vdd})
Vfa83 fa_83 0 pwl(0 {fine > 83 ? 0 : vdd} {t_up} {fine > 83 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 83 ? 0 : vdd})
Vfa84 fa_84 0 pwl(0 {fine > 84 ? 0 : vdd} {t_up} {fine > 84 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 84 ? 0 : vdd})
Vfa85 fa_85 0 pwl(0 {fine > 85 ? 0 : vdd} {t_up} {fine > 85 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 85 ? 0 : vdd})
Vfa86 fa_86 0 pwl(0 {fine > 86 ? 0 : vdd} {t_up} {fine > 86 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 86 ? 0 : vdd})
Vfa87 fa_87 0 pwl(0 {fine > 87 ? 0 : vdd} {t_up} {fine > 87 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 87 ? 0 : vdd})
Vfa88 fa_88 0 pwl(0 {fine > 88 ? 0 : vdd} {t_up} {fine > 88 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 88 ? 0 : vdd})
Vfa89 fa_89 0 pwl(0 {fine > 89 ? 0 : vdd} {t_up} {fine > 89 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 89 ? 0 : vdd})
Vfa90 fa_90 0 pwl(0 {fine > 90 ? 0 : vdd} {t_up} {fine > 90 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 90 ? 0 : vdd})
Vfa91 fa_91 0 pwl(0 {fine > 91 ? 0 : vdd} {t_up} {fine > 91 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 91 ? 0 : vdd})
Vfa92 fa_92 0 pwl(0 {fine > 92 ? 0 : vdd} {t_up} {fine > 92 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 92 ? 0 : vdd})
Vfa93 fa_93 0 pwl(0 {fine > 93 ? 0 : vdd} {t_up} {fine > 93 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 93 ? 0 : vdd})
Vfa94 fa_94 0 pwl(0 {fine > 94 ? 0 : vdd} {t_up} {fine > 94 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 94 ? 0 : vdd})
Vfa95 fa_95 0 pwl(0 {fine > 95 ? 0 : vdd} {t_up} {fine > 95 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 95 ? 0 : vdd})
Vfa96 fa_96 0 pwl(0 {fine > 96 ? 0 : vdd} {t_up} {fine > 96 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 96 ? 0 : vdd})
Vfa97 fa_97 0 pwl(0 {fine > 97 ? 0 : vdd} {t_up} {fine > 97 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 97 ? 0 : vdd})
Vfa98 fa_98 0 pwl(0 {fine > 98 ? 0 : vdd} {t_up} {fine > 98 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 98 ? 0 : vdd})
Vfa99 fa_99 0 pwl(0 {fine > 99 ? 0 : vdd} {t_up} {fine > 99 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 99 ? 0 : vdd})
Vfa100 fa_100 0 pwl(0 {fine > 100 ? 0 : vdd} {t_up} {fine > 100 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 100 ? 0 : vdd})
Vfa101 fa_101 0 pwl(0 {fine > 101 ? 0 : vdd} {t_up} {fine > 101 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 101 ? 0 : vdd})
Vfa102 fa_102 0 pwl(0 {fine > 102 ? 0 : vdd} {t_up} {fine > 102 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 102 ? 0 : vdd})
Vfa103 fa_103 0 pwl(0 {fine > 103 ? 0 : vdd} {t_up} {fine > 103 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 103 ? 0 : vdd})
Vfa104 fa_104 0 pwl(0 {fine > 104 ? 0 : vdd} {t_up} {fine > 104 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 104 ? 0 : vdd})
Vfa105 fa_105 0 pwl(0 {fine > 105 ? 0 : vdd} {t_up} {fine > 105 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 105 ? 0 : vdd})
Vfa106 fa_106 0 pwl(0 {fine > 106 ? 0 : vdd} {t_up} {fine > 106 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 106 ? 0 : vdd})
Vfa107 fa_107 0 pwl(0 {fine > 107 ? 0 : vdd} {t_up} {fine > 107 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 107 ? 0 : vdd})
Vfa108 fa_108 0 pwl(0 {fine > 108 ? 0 : vdd} {t_up} {fine > 108 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 108 ? 0 : vdd})
Vfa109 fa_109 0 pwl(0 {fine > 109 ? 0 : vdd} {t_up} {fine > 109 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 109 ? 0 : vdd})
Vfa110 fa_110 0 pwl(0 {fine > 110 ? 0 : vdd} {t_up} {fine > 110 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 110 ? 0 : vdd})
Vfa111 fa_111 0 pwl(0 {fine > 111 ? 0 : vdd} {t_up} {fine > 111 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 111 ? 0 : vdd})
Vfa112 fa_112 0 pwl(0 {fine > 112 ? 0 : vdd} {t_up} {fine > 112 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 112 ? 0 : vdd})
Vfa113 fa_113 0 pwl(0 {fine > 113 ? 0 : vdd} {t_up} {fine > 113 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 113 ? 0 : vdd})
Vfa114 fa_114 0 pwl(0 {fine > 114 ? 0 : vdd} {t_up} {fine > 114 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 114 ? 0 : vdd})
Vfa115 fa_115 0 pwl(0 {fine > 115 ? 0 : vdd} {t_up} {fine > 115 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 115 ? 0 : vdd})
Vfa116 fa_116 0 pwl(0 {fine > 116 ? 0 : vdd} {t_up} {fine > 116 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 116 ? 0 : vdd})
Vfa117 fa_117 0 pwl(0 {fine > 117 ? 0 : vdd} {t_up} {fine > 117 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 117 ? 0 : vdd})
Vfa118 fa_118 0 pwl(0 {fine > 118 ? 0 : vdd} {t_up} {fine > 118 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 118 ? 0 : vdd})
Vfa119 fa_119 0 pwl(0 {fine > 119 ? 0 : vdd} {t_up} {fine > 119 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 119 ? 0 : vdd})
Vfa120 fa_120 0 pwl(0 {fine > 120 ? 0 : vdd} {t_up} {fine > 120 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 120 ? 0 : vdd})
Vfa121 fa_121 0 pwl(0 {fine > 121 ? 0 : vdd} {t_up} {fine > 121 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 121 ? 0 : vdd})
Vfa122 fa_122 0 pwl(0 {fine > 122 ? 0 : vdd} {t_up} {fine > 122 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 122 ? 0 : vdd})
Vfa123 fa_123 0 pwl(0 {fine > 123 ? 0 : vdd} {t_up} {fine > 123 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 123 ? 0 : vdd})
Vfa124 fa_124 0 pwl(0 {fine > 124 ? 0 : vdd} {t_up} {fine > 124 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 124 ? 0 : vdd})
Vfa125 fa_125 0 pwl(0 {fine > 125 ? 0 : vdd} {t_up} {fine > 125 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 125 ? 0 : vdd})
Vfa126 fa_126 0 pwl(0 {fine > 126 ? 0 : vdd} {t_up} {fine > 126 ? 0 : vdd} {t_up + t_edge} {fine + 1 > 126 ? 0 : vdd})
Vfb0 fb_0 0 pwl(0 {fine > 0 ? 0 : vdd} {t_dn} {fine > 0 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 0 ? 0 : vdd})
Vfb1 fb_1 0 pwl(0 {fine > 1 ? 0 : vdd} {t_dn} {fine > 1 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 1 ? 0 : vdd})
Vfb2 fb_2 0 pwl(0 {fine > 2 ? 0 : vdd} {t_dn} {fine > 2 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 2 ? 0 : vdd})
Vfb3 fb_3 0 pwl(0 {fine > 3 ? 0 : vdd} {t_dn} {fine > 3 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 3 ? 0 : vdd})
Vfb4 fb_4 0 pwl(0 {fine > 4 ? 0 : vdd} {t_dn} {fine > 4 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 4 ? 0 : vdd})
Vfb5 fb_5 0 pwl(0 {fine > 5 ? 0 : vdd} {t_dn} {fine > 5 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 5 ? 0 : vdd})
Vfb6 fb_6 0 pwl(0 {fine > 6 ? 0 : vdd} {t_dn} {fine > 6 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 6 ? 0 : vdd})
Vfb7 fb_7 0 pwl(0 {fine > 7 ? 0 : vdd} {t_dn} {fine > 7 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 7 ? 0 : vdd})
Vfb8 fb_8 0 pwl(0 {fine > 8 ? 0 : vdd} {t_dn} {fine > 8 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 8 ? 0 : vdd})
Vfb9 fb_9 0 pwl(0 {fine > 9 ? 0 : vdd} {t_dn} {fine > 9 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 9 ? 0 : vdd})
Vfb10 fb_10 0 pwl(0 {fine > 10 ? 0 : vdd} {t_dn} {fine > 10 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 10 ? 0 : vdd})
Vfb11 fb_11 0 pwl(0 {fine > 11 ? 0 : vdd} {t_dn} {fine > 11 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 11 ? 0 : vdd})
Vfb12 fb_12 0 pwl(0 {fine > 12 ? 0 : vdd} {t_dn} {fine > 12 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 12 ? 0 : vdd})
Vfb13 fb_13 0 pwl(0 {fine > 13 ? 0 : vdd} {t_dn} {fine > 13 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 13 ? 0 : vdd})
Vfb14 fb_14 0 pwl(0 {fine > 14 ? 0 : vdd} {t_dn} {fine > 14 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 14 ? 0 : vdd})
Vfb15 fb_15 0 pwl(0 {fine > 15 ? 0 : vdd} {t_dn} {fine > 15 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 15 ? 0 : vdd})
Vfb16 fb_16 0 pwl(0 {fine > 16 ? 0 : vdd} {t_dn} {fine > 16 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 16 ? 0 : vdd})
Vfb17 fb_17 0 pwl(0 {fine > 17 ? 0 : vdd} {t_dn} {fine > 17 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 17 ? 0 : vdd})
Vfb18 fb_18 0 pwl(0 {fine > 18 ? 0 : vdd} {t_dn} {fine > 18 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 18 ? 0 : vdd})
Vfb19 fb_19 0 pwl(0 {fine > 19 ? 0 : vdd} {t_dn} {fine > 19 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 19 ? 0 : vdd})
Vfb20 fb_20 0 pwl(0 {fine > 20 ? 0 : vdd} {t_dn} {fine > 20 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 20 ? 0 : vdd})
Vfb21 fb_21 0 pwl(0 {fine > 21 ? 0 : vdd} {t_dn} {fine > 21 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 21 ? 0 : vdd})
Vfb22 fb_22 0 pwl(0 {fine > 22 ? 0 : vdd} {t_dn} {fine > 22 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 22 ? 0 : vdd})
Vfb23 fb_23 0 pwl(0 {fine > 23 ? 0 : vdd} {t_dn} {fine > 23 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 23 ? 0 : vdd})
Vfb24 fb_24 0 pwl(0 {fine > 24 ? 0 : vdd} {t_dn} {fine > 24 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 24 ? 0 : vdd})
Vfb25 fb_25 0 pwl(0 {fine > 25 ? 0 : vdd} {t_dn} {fine > 25 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 25 ? 0 : vdd})
Vfb26 fb_26 0 pwl(0 {fine > 26 ? 0 : vdd} {t_dn} {fine > 26 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 26 ? 0 : vdd})
Vfb27 fb_27 0 pwl(0 {fine > 27 ? 0 : vdd} {t_dn} {fine > 27 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 27 ? 0 : vdd})
Vfb28 fb_28 0 pwl(0 {fine > 28 ? 0 : vdd} {t_dn} {fine > 28 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 28 ? 0 : vdd})
Vfb29 fb_29 0 pwl(0 {fine > 29 ? 0 : vdd} {t_dn} {fine > 29 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 29 ? 0 : vdd})
Vfb30 fb_30 0 pwl(0 {fine > 30 ? 0 : vdd} {t_dn} {fine > 30 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 30 ? 0 : vdd})
Vfb31 fb_31 0 pwl(0 {fine > 31 ? 0 : vdd} {t_dn} {fine > 31 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 31 ? 0 : vdd})
Vfb32 fb_32 0 pwl(0 {fine > 32 ? 0 : vdd} {t_dn} {fine > 32 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 32 ? 0 : vdd})
Vfb33 fb_33 0 pwl(0 {fine > 33 ? 0 : vdd} {t_dn} {fine > 33 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 33 ? 0 : vdd})
Vfb34 fb_34 0 pwl(0 {fine > 34 ? 0 : vdd} {t_dn} {fine > 34 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 34 ? 0 : vdd})
Vfb35 fb_35 0 pwl(0 {fine > 35 ? 0 : vdd} {t_dn} {fine > 35 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 35 ? 0 : vdd})
Vfb36 fb_36 0 pwl(0 {fine > 36 ? 0 : vdd} {t_dn} {fine > 36 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 36 ? 0 : vdd})
Vfb37 fb_37 0 pwl(0 {fine > 37 ? 0 : vdd} {t_dn} {fine > 37 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 37 ? 0 : vdd})
Vfb38 fb_38 0 pwl(0 {fine > 38 ? 0 : vdd} {t_dn} {fine > 38 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 38 ? 0 : vdd})
Vfb39 fb_39 0 pwl(0 {fine > 39 ? 0 : vdd} {t_dn} {fine > 39 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 39 ? 0 : vdd})
Vfb40 fb_40 0 pwl(0 {fine > 40 ? 0 : vdd} {t_dn} {fine > 40 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 40 ? 0 : vdd})
Vfb41 fb_41 0 pwl(0 {fine > 41 ? 0 : vdd} {t_dn} {fine > 41 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 41 ? 0 : vdd})
Vfb42 fb_42 0 pwl(0 {fine > 42 ? 0 : vdd} {t_dn} {fine > 42 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 42 ? 0 : vdd})
Vfb43 fb_43 0 pwl(0 {fine > 43 ? 0 : vdd} {t_dn} {fine > 43 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 43 ? 0 : vdd})
Vfb44 fb_44 0 pwl(0 {fine > 44 ? 0 : vdd} {t_dn} {fine > 44 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 44 ? 0 : vdd})
Vfb45 fb_45 0 pwl(0 {fine > 45 ? 0 : vdd} {t_dn} {fine > 45 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 45 ? 0 : vdd})
Vfb46 fb_46 0 pwl(0 {fine > 46 ? 0 : vdd} {t_dn} {fine > 46 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 46 ? 0 : vdd})
Vfb47 fb_47 0 pwl(0 {fine > 47 ? 0 : vdd} {t_dn} {fine > 47 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 47 ? 0 : vdd})
Vfb48 fb_48 0 pwl(0 {fine > 48 ? 0 : vdd} {t_dn} {fine > 48 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 48 ? 0 : vdd})
Vfb49 fb_49 0 pwl(0 {fine > 49 ? 0 : vdd} {t_dn} {fine > 49 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 49 ? 0 : vdd})
Vfb50 fb_50 0 pwl(0 {fine > 50 ? 0 : vdd} {t_dn} {fine > 50 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 50 ? 0 : vdd})
Vfb51 fb_51 0 pwl(0 {fine > 51 ? 0 : vdd} {t_dn} {fine > 51 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 51 ? 0 : vdd})
Vfb52 fb_52 0 pwl(0 {fine > 52 ? 0 : vdd} {t_dn} {fine > 52 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 52 ? 0 : vdd})
Vfb53 fb_53 0 pwl(0 {fine > 53 ? 0 : vdd} {t_dn} {fine > 53 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 53 ? 0 : vdd})
Vfb54 fb_54 0 pwl(0 {fine > 54 ? 0 : vdd} {t_dn} {fine > 54 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 54 ? 0 : vdd})
Vfb55 fb_55 0 pwl(0 {fine > 55 ? 0 : vdd} {t_dn} {fine > 55 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 55 ? 0 : vdd})
Vfb56 fb_56 0 pwl(0 {fine > 56 ? 0 : vdd} {t_dn} {fine > 56 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 56 ? 0 : vdd})
Vfb57 fb_57 0 pwl(0 {fine > 57 ? 0 : vdd} {t_dn} {fine > 57 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 57 ? 0 : vdd})
Vfb58 fb_58 0 pwl(0 {fine > 58 ? 0 : vdd} {t_dn} {fine > 58 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 58 ? 0 : vdd})
Vfb59 fb_59 0 pwl(0 {fine > 59 ? 0 : vdd} {t_dn} {fine > 59 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 59 ? 0 : vdd})
Vfb60 fb_60 0 pwl(0 {fine > 60 ? 0 : vdd} {t_dn} {fine > 60 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 60 ? 0 : vdd})
Vfb61 fb_61 0 pwl(0 {fine > 61 ? 0 : vdd} {t_dn} {fine > 61 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 61 ? 0 : vdd})
Vfb62 fb_62 0 pwl(0 {fine > 62 ? 0 : vdd} {t_dn} {fine > 62 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 62 ? 0 : vdd})
Vfb63 fb_63 0 pwl(0 {fine > 63 ? 0 : vdd} {t_dn} {fine > 63 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 63 ? 0 : vdd})
Vfb64 fb_64 0 pwl(0 {fine > 64 ? 0 : vdd} {t_dn} {fine > 64 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 64 ? 0 : vdd})
Vfb65 fb_65 0 pwl(0 {fine > 65 ? 0 : vdd} {t_dn} {fine > 65 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 65 ? 0 : vdd})
Vfb66 fb_66 0 pwl(0 {fine > 66 ? 0 : vdd} {t_dn} {fine > 66 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 66 ? 0 : vdd})
Vfb67 fb_67 0 pwl(0 {fine > 67 ? 0 : vdd} {t_dn} {fine > 67 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 67 ? 0 : vdd})
Vfb68 fb_68 0 pwl(0 {fine > 68 ? 0 : vdd} {t_dn} {fine > 68 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 68 ? 0 : vdd})
Vfb69 fb_69 0 pwl(0 {fine > 69 ? 0 : vdd} {t_dn} {fine > 69 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 69 ? 0 : vdd})
Vfb70 fb_70 0 pwl(0 {fine > 70 ? 0 : vdd} {t_dn} {fine > 70 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 70 ? 0 : vdd})
Vfb71 fb_71 0 pwl(0 {fine > 71 ? 0 : vdd} {t_dn} {fine > 71 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 71 ? 0 : vdd})
Vfb72 fb_72 0 pwl(0 {fine > 72 ? 0 : vdd} {t_dn} {fine > 72 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 72 ? 0 : vdd})
Vfb73 fb_73 0 pwl(0 {fine > 73 ? 0 : vdd} {t_dn} {fine > 73 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 73 ? 0 : vdd})
Vfb74 fb_74 0 pwl(0 {fine > 74 ? 0 : vdd} {t_dn} {fine > 74 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 74 ? 0 : vdd})
Vfb75 fb_75 0 pwl(0 {fine > 75 ? 0 : vdd} {t_dn} {fine > 75 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 75 ? 0 : vdd})
Vfb76 fb_76 0 pwl(0 {fine > 76 ? 0 : vdd} {t_dn} {fine > 76 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 76 ? 0 : vdd})
Vfb77 fb_77 0 pwl(0 {fine > 77 ? 0 : vdd} {t_dn} {fine > 77 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 77 ? 0 : vdd})
Vfb78 fb_78 0 pwl(0 {fine > 78 ? 0 : vdd} {t_dn} {fine > 78 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 78 ? 0 : vdd})
Vfb79 fb_79 0 pwl(0 {fine > 79 ? 0 : vdd} {t_dn} {fine > 79 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 79 ? 0 : vdd})
Vfb80 fb_80 0 pwl(0 {fine > 80 ? 0 : vdd} {t_dn} {fine > 80 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 80 ? 0 : vdd})
Vfb81 fb_81 0 pwl(0 {fine > 81 ? 0 : vdd} {t_dn} {fine > 81 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 81 ? 0 : vdd})
Vfb82 fb_82 0 pwl(0 {fine > 82 ? 0 : vdd} {t_dn} {fine > 82 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 82 ? 0 : vdd})
Vfb83 fb_83 0 pwl(0 {fine > 83 ? 0 : vdd} {t_dn} {fine > 83 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 83 ? 0 : vdd})
Vfb84 fb_84 0 pwl(0 {fine > 84 ? 0 : vdd} {t_dn} {fine > 84 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 84 ? 0 : vdd})
Vfb85 fb_85 0 pwl(0 {fine > 85 ? 0 : vdd} {t_dn} {fine > 85 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 85 ? 0 : vdd})
Vfb86 fb_86 0 pwl(0 {fine > 86 ? 0 : vdd} {t_dn} {fine > 86 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 86 ? 0 : vdd})
Vfb87 fb_87 0 pwl(0 {fine > 87 ? 0 : vdd} {t_dn} {fine > 87 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 87 ? 0 : vdd})
Vfb88 fb_88 0 pwl(0 {fine > 88 ? 0 : vdd} {t_dn} {fine > 88 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 88 ? 0 : vdd})
Vfb89 fb_89 0 pwl(0 {fine > 89 ? 0 : vdd} {t_dn} {fine > 89 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 89 ? 0 : vdd})
Vfb90 fb_90 0 pwl(0 {fine > 90 ? 0 : vdd} {t_dn} {fine > 90 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 90 ? 0 : vdd})
Vfb91 fb_91 0 pwl(0 {fine > 91 ? 0 : vdd} {t_dn} {fine > 91 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 91 ? 0 : vdd})
Vfb92 fb_92 0 pwl(0 {fine > 92 ? 0 : vdd} {t_dn} {fine > 92 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 92 ? 0 : vdd})
Vfb93 fb_93 0 pwl(0 {fine > 93 ? 0 : vdd} {t_dn} {fine > 93 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 93 ? 0 : vdd})
Vfb94 fb_94 0 pwl(0 {fine > 94 ? 0 : vdd} {t_dn} {fine > 94 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 94 ? 0 : vdd})
Vfb95 fb_95 0 pwl(0 {fine > 95 ? 0 : vdd} {t_dn} {fine > 95 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 95 ? 0 : vdd})
Vfb96 fb_96 0 pwl(0 {fine > 96 ? 0 : vdd} {t_dn} {fine > 96 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 96 ? 0 : vdd})
Vfb97 fb_97 0 pwl(0 {fine > 97 ? 0 : vdd} {t_dn} {fine > 97 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 97 ? 0 : vdd})
Vfb98 fb_98 0 pwl(0 {fine > 98 ? 0 : vdd} {t_dn} {fine > 98 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 98 ? 0 : vdd})
Vfb99 fb_99 0 pwl(0 {fine > 99 ? 0 : vdd} {t_dn} {fine > 99 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 99 ? 0 : vdd})
Vfb100 fb_100 0 pwl(0 {fine > 100 ? 0 : vdd} {t_dn} {fine > 100 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 100 ? 0 : vdd})
Vfb101 fb_101 0 pwl(0 {fine > 101 ? 0 : vdd} {t_dn} {fine > 101 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 101 ? 0 : vdd})
Vfb102 fb_102 0 pwl(0 {fine > 102 ? 0 : vdd} {t_dn} {fine > 102 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 102 ? 0 : vdd})
Vfb103 fb_103 0 pwl(0 {fine > 103 ? 0 : vdd} {t_dn} {fine > 103 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 103 ? 0 : vdd})
Vfb104 fb_104 0 pwl(0 {fine > 104 ? 0 : vdd} {t_dn} {fine > 104 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 104 ? 0 : vdd})
Vfb105 fb_105 0 pwl(0 {fine > 105 ? 0 : vdd} {t_dn} {fine > 105 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 105 ? 0 : vdd})
Vfb106 fb_106 0 pwl(0 {fine > 106 ? 0 : vdd} {t_dn} {fine > 106 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 106 ? 0 : vdd})
Vfb107 fb_107 0 pwl(0 {fine > 107 ? 0 : vdd} {t_dn} {fine > 107 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 107 ? 0 : vdd})
Vfb108 fb_108 0 pwl(0 {fine > 108 ? 0 : vdd} {t_dn} {fine > 108 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 108 ? 0 : vdd})
Vfb109 fb_109 0 pwl(0 {fine > 109 ? 0 : vdd} {t_dn} {fine > 109 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 109 ? 0 : vdd})
Vfb110 fb_110 0 pwl(0 {fine > 110 ? 0 : vdd} {t_dn} {fine > 110 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 110 ? 0 : vdd})
Vfb111 fb_111 0 pwl(0 {fine > 111 ? 0 : vdd} {t_dn} {fine > 111 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 111 ? 0 : vdd})
Vfb112 fb_112 0 pwl(0 {fine > 112 ? 0 : vdd} {t_dn} {fine > 112 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 112 ? 0 : vdd})
Vfb113 fb_113 0 pwl(0 {fine > 113 ? 0 : vdd} {t_dn} {fine > 113 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 113 ? 0 : vdd})
Vfb114 fb_114 0 pwl(0 {fine > 114 ? 0 : vdd} {t_dn} {fine > 114 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 114 ? 0 : vdd})
Vfb115 fb_115 0 pwl(0 {fine > 115 ? 0 : vdd} {t_dn} {fine > 115 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 115 ? 0 : vdd})
Vfb116 fb_116 0 pwl(0 {fine > 116 ? 0 : vdd} {t_dn} {fine > 116 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 116 ? 0 : vdd})
Vfb117 fb_117 0 pwl(0 {fine > 117 ? 0 : vdd} {t_dn} {fine > 117 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 117 ? 0 : vdd})
Vfb118 fb_118 0 pwl(0 {fine > 118 ? 0 : vdd} {t_dn} {fine > 118 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 118 ? 0 : vdd})
Vfb119 fb_119 0 pwl(0 {fine > 119 ? 0 : vdd} {t_dn} {fine > 119 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 119 ? 0 : vdd})
Vfb120 fb_120 0 pwl(0 {fine > 120 ? 0 : vdd} {t_dn} {fine > 120 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 120 ? 0 : vdd})
Vfb121 fb_121 0 pwl(0 {fine > 121 ? 0 : vdd} {t_dn} {fine > 121 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 121 ? 0 : vdd})
Vfb122 fb_122 0 pwl(0 {fine > 122 ? 0 : vdd} {t_dn} {fine > 122 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 122 ? 0 : vdd})
Vfb123 fb_123 0 pwl(0 {fine > 123 ? 0 : vdd} {t_dn} {fine > 123 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 123 ? 0 : vdd})
Vfb124 fb_124 0 pwl(0 {fine > 124 ? 0 : vdd} {t_dn} {fine > 124 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 124 ? 0 : vdd})
Vfb125 fb_125 0 pwl(0 {fine > 125 ? 0 : vdd} {t_dn} {fine > 125 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 125 ? 0 : vdd})
Vfb126 fb_126 0 pwl(0 {fine > 126 ? 0 : vdd} {t_dn} {fine > 126 ? 0 : vdd} {t_dn + t_edge} {fine - 1 > 126 ? 0 : vdd})

.option method=trap klu
.save v(xa.tp) v(xa.tn) v(xb.tp) v(xb.tn)
.control
tran $&t_step $&t_end 0 $&t_step
let vd_a = v(xa.tp) - v(xa.tn)
let vd_b = v(xb.tp) - v(xb.tn)
meas tran tb1 when vd_b=0 rise=1 td=$&t_f1
meas tran tb2 when vd_b=0 rise=3 td=$&t_f1
let f_b_hz = 2 / (tb2 - tb1)
print f_b_hz
wrdata osc_kick_wave.txt vd_a vd_b
.endc
.end
