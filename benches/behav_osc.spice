* behav_osc: behavioural oscillator for the loop decks: a clock at f = f_lock_hz + band_step_hz*(band - band_lock)
* + fine_step_hz*(fine - fine_lock), band and fine read from the bank codes.
* Ports, in order: out (clock, 0..vdd, single-ended, as hc_buf's output), band_0..band_5 (coarse code,
*   binary, 0/vdd), fine_0..fine_126 (fine code, thermometer, 0/vdd), vpwr (vdd), vss.
* Parameters: f_lock_hz (frequency at band_lock and fine_lock), band_step_hz (the plan's coarse step,
*   ~15 MHz), fine_step_hz (the plan's fine step, ~300 kHz), band_lock, fine_lock; phase0 and t_start:
*   the oscillator stands at phase0 (cycles) until t_start and runs from there, so a bench's start is exact.
* Stands in for hc_osc_core + hc_coil + hc_buf (the plan, Blocks) in benches/loop_behav.sp.
* Its phase is phase0 + f_lock_hz*(time - t_start) + v(dph), where dph integrates f - f_lock_hz (cycles):
* the large part is exact and the integrator carries only the deviation.
.subckt behav_osc out band_0 band_1 band_2 band_3 band_4 band_5
+ fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 fine_8 fine_9 fine_10 fine_11 fine_12
+ fine_13 fine_14 fine_15 fine_16 fine_17 fine_18 fine_19 fine_20 fine_21 fine_22 fine_23 fine_24
+ fine_25 fine_26 fine_27 fine_28 fine_29 fine_30 fine_31 fine_32 fine_33 fine_34 fine_35 fine_36
+ fine_37 fine_38 fine_39 fine_40 fine_41 fine_42 fine_43 fine_44 fine_45 fine_46 fine_47 fine_48
+ fine_49 fine_50 fine_51 fine_52 fine_53 fine_54 fine_55 fine_56 fine_57 fine_58 fine_59 fine_60
+ fine_61 fine_62 fine_63 fine_64 fine_65 fine_66 fine_67 fine_68 fine_69 fine_70 fine_71 fine_72
+ fine_73 fine_74 fine_75 fine_76 fine_77 fine_78 fine_79 fine_80 fine_81 fine_82 fine_83 fine_84
+ fine_85 fine_86 fine_87 fine_88 fine_89 fine_90 fine_91 fine_92 fine_93 fine_94 fine_95 fine_96
+ fine_97 fine_98 fine_99 fine_100 fine_101 fine_102 fine_103 fine_104 fine_105 fine_106 fine_107
+ fine_108 fine_109 fine_110 fine_111 fine_112 fine_113 fine_114 fine_115 fine_116 fine_117 fine_118
+ fine_119 fine_120 fine_121 fine_122 fine_123 fine_124 fine_125 fine_126
+ vpwr vss
+ f_lock_hz=4e9 band_step_hz=15e6 fine_step_hz=300e3 band_lock=32 fine_lock=64 phase0=0.75 t_start=0
* the codes from the bank voltages
Bband band 0 V = (v(band_0) + 2*v(band_1) + 4*v(band_2) + 8*v(band_3) + 16*v(band_4) + 32*v(band_5)) / v(vpwr, vss)
Bfine fine 0 V = (v(fine_0) + v(fine_1) + v(fine_2) + v(fine_3) + v(fine_4) + v(fine_5) + v(fine_6) + v(fine_7) + v(fine_8) + v(fine_9)
+ + v(fine_10) + v(fine_11) + v(fine_12) + v(fine_13) + v(fine_14) + v(fine_15) + v(fine_16) + v(fine_17) + v(fine_18) + v(fine_19)
+ + v(fine_20) + v(fine_21) + v(fine_22) + v(fine_23) + v(fine_24) + v(fine_25) + v(fine_26) + v(fine_27) + v(fine_28) + v(fine_29)
+ + v(fine_30) + v(fine_31) + v(fine_32) + v(fine_33) + v(fine_34) + v(fine_35) + v(fine_36) + v(fine_37) + v(fine_38) + v(fine_39)
+ + v(fine_40) + v(fine_41) + v(fine_42) + v(fine_43) + v(fine_44) + v(fine_45) + v(fine_46) + v(fine_47) + v(fine_48) + v(fine_49)
+ + v(fine_50) + v(fine_51) + v(fine_52) + v(fine_53) + v(fine_54) + v(fine_55) + v(fine_56) + v(fine_57) + v(fine_58) + v(fine_59)
+ + v(fine_60) + v(fine_61) + v(fine_62) + v(fine_63) + v(fine_64) + v(fine_65) + v(fine_66) + v(fine_67) + v(fine_68) + v(fine_69)
+ + v(fine_70) + v(fine_71) + v(fine_72) + v(fine_73) + v(fine_74) + v(fine_75) + v(fine_76) + v(fine_77) + v(fine_78) + v(fine_79)
+ + v(fine_80) + v(fine_81) + v(fine_82) + v(fine_83) + v(fine_84) + v(fine_85) + v(fine_86) + v(fine_87) + v(fine_88) + v(fine_89)
+ + v(fine_90) + v(fine_91) + v(fine_92) + v(fine_93) + v(fine_94) + v(fine_95) + v(fine_96) + v(fine_97) + v(fine_98) + v(fine_99)
+ + v(fine_100) + v(fine_101) + v(fine_102) + v(fine_103) + v(fine_104) + v(fine_105) + v(fine_106) + v(fine_107) + v(fine_108) + v(fine_109)
+ + v(fine_110) + v(fine_111) + v(fine_112) + v(fine_113) + v(fine_114) + v(fine_115) + v(fine_116) + v(fine_117) + v(fine_118) + v(fine_119)
+ + v(fine_120) + v(fine_121) + v(fine_122) + v(fine_123) + v(fine_124) + v(fine_125) + v(fine_126)) / v(vpwr, vss)
* deviation from f_lock_hz integrated from t_start: C = 1 F, I = f - f_lock_hz, so v(dph) in cycles
Bdf 0 dph I = (time > t_start) * (band_step_hz * (v(band) - band_lock) + fine_step_hz * (v(fine) - fine_lock))
Cdph dph 0 1
Rdph dph 0 1e15                  $ a DC path only (time constant 1e15 s)
* the clock: tanh of the sine of the phase, 10-90 % in about 22 ps at 4 GHz
Bout out vss V = v(vpwr, vss) / 2 * (1 + tanh(4 * sin(2 * pi * (phase0 + f_lock_hz * max(time - t_start, 0) + v(dph)))))
.ends behav_osc
