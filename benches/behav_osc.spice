* behav_osc: behavioural oscillator for the loop decks: a clock at f = f_lock_hz + band_step_hz*(band - band_lock)
* + fine_step_hz*(fine - fine_lock), band and fine read from the bank codes.
* Ports, in order: out (clock, 0..vdd, single-ended, as hc_buf's output), band_0..band_5 (coarse code,
*   binary, 0/vdd), fineb_0..fineb_126 (fine code, thermometer, active low: 0/vdd), vpwr (vdd), vss.
* Parameters: f_lock_hz (frequency at band_lock and fine_lock), band_step_hz (the plan's coarse step,
*   ~15 MHz), fine_step_hz (the plan's fine step, ~300 kHz), band_lock, fine_lock; phase0 and t_start:
*   the oscillator stands at phase0 (cycles) until t_start and runs from there, so a bench's start is exact.
* Stands in for hc_osc_core + hc_coil + hc_buf (the plan, Blocks) in benches/loop_behav.sp.
* Its phase is phase0 + f_lock_hz*(time - t_start) + v(dph), where dph integrates f - f_lock_hz (cycles):
* the large part is exact and the integrator carries only the deviation.
.subckt behav_osc out band_0 band_1 band_2 band_3 band_4 band_5
+ fineb_0 fineb_1 fineb_2 fineb_3 fineb_4 fineb_5 fineb_6 fineb_7 fineb_8 fineb_9 fineb_10 fineb_11 fineb_12
+ fineb_13 fineb_14 fineb_15 fineb_16 fineb_17 fineb_18 fineb_19 fineb_20 fineb_21 fineb_22 fineb_23 fineb_24
+ fineb_25 fineb_26 fineb_27 fineb_28 fineb_29 fineb_30 fineb_31 fineb_32 fineb_33 fineb_34 fineb_35 fineb_36
+ fineb_37 fineb_38 fineb_39 fineb_40 fineb_41 fineb_42 fineb_43 fineb_44 fineb_45 fineb_46 fineb_47 fineb_48
+ fineb_49 fineb_50 fineb_51 fineb_52 fineb_53 fineb_54 fineb_55 fineb_56 fineb_57 fineb_58 fineb_59 fineb_60
+ fineb_61 fineb_62 fineb_63 fineb_64 fineb_65 fineb_66 fineb_67 fineb_68 fineb_69 fineb_70 fineb_71 fineb_72
+ fineb_73 fineb_74 fineb_75 fineb_76 fineb_77 fineb_78 fineb_79 fineb_80 fineb_81 fineb_82 fineb_83 fineb_84
+ fineb_85 fineb_86 fineb_87 fineb_88 fineb_89 fineb_90 fineb_91 fineb_92 fineb_93 fineb_94 fineb_95 fineb_96
+ fineb_97 fineb_98 fineb_99 fineb_100 fineb_101 fineb_102 fineb_103 fineb_104 fineb_105 fineb_106 fineb_107
+ fineb_108 fineb_109 fineb_110 fineb_111 fineb_112 fineb_113 fineb_114 fineb_115 fineb_116 fineb_117 fineb_118
+ fineb_119 fineb_120 fineb_121 fineb_122 fineb_123 fineb_124 fineb_125 fineb_126
+ vpwr vss
+ f_lock_hz=4e9 band_step_hz=15e6 fine_step_hz=300e3 band_lock=32 fine_lock=64 phase0=0.75 t_start=0
* the codes from the bank voltages
Bband band 0 V = (v(band_0) + 2*v(band_1) + 4*v(band_2) + 8*v(band_3) + 16*v(band_4) + 32*v(band_5)) / v(vpwr, vss)
Bfine fine 0 V = 127 - (v(fineb_0) + v(fineb_1) + v(fineb_2) + v(fineb_3) + v(fineb_4) + v(fineb_5) + v(fineb_6) + v(fineb_7) + v(fineb_8) + v(fineb_9)
+ + v(fineb_10) + v(fineb_11) + v(fineb_12) + v(fineb_13) + v(fineb_14) + v(fineb_15) + v(fineb_16) + v(fineb_17) + v(fineb_18) + v(fineb_19)
+ + v(fineb_20) + v(fineb_21) + v(fineb_22) + v(fineb_23) + v(fineb_24) + v(fineb_25) + v(fineb_26) + v(fineb_27) + v(fineb_28) + v(fineb_29)
+ + v(fineb_30) + v(fineb_31) + v(fineb_32) + v(fineb_33) + v(fineb_34) + v(fineb_35) + v(fineb_36) + v(fineb_37) + v(fineb_38) + v(fineb_39)
+ + v(fineb_40) + v(fineb_41) + v(fineb_42) + v(fineb_43) + v(fineb_44) + v(fineb_45) + v(fineb_46) + v(fineb_47) + v(fineb_48) + v(fineb_49)
+ + v(fineb_50) + v(fineb_51) + v(fineb_52) + v(fineb_53) + v(fineb_54) + v(fineb_55) + v(fineb_56) + v(fineb_57) + v(fineb_58) + v(fineb_59)
+ + v(fineb_60) + v(fineb_61) + v(fineb_62) + v(fineb_63) + v(fineb_64) + v(fineb_65) + v(fineb_66) + v(fineb_67) + v(fineb_68) + v(fineb_69)
+ + v(fineb_70) + v(fineb_71) + v(fineb_72) + v(fineb_73) + v(fineb_74) + v(fineb_75) + v(fineb_76) + v(fineb_77) + v(fineb_78) + v(fineb_79)
+ + v(fineb_80) + v(fineb_81) + v(fineb_82) + v(fineb_83) + v(fineb_84) + v(fineb_85) + v(fineb_86) + v(fineb_87) + v(fineb_88) + v(fineb_89)
+ + v(fineb_90) + v(fineb_91) + v(fineb_92) + v(fineb_93) + v(fineb_94) + v(fineb_95) + v(fineb_96) + v(fineb_97) + v(fineb_98) + v(fineb_99)
+ + v(fineb_100) + v(fineb_101) + v(fineb_102) + v(fineb_103) + v(fineb_104) + v(fineb_105) + v(fineb_106) + v(fineb_107) + v(fineb_108) + v(fineb_109)
+ + v(fineb_110) + v(fineb_111) + v(fineb_112) + v(fineb_113) + v(fineb_114) + v(fineb_115) + v(fineb_116) + v(fineb_117) + v(fineb_118) + v(fineb_119)
+ + v(fineb_120) + v(fineb_121) + v(fineb_122) + v(fineb_123) + v(fineb_124) + v(fineb_125) + v(fineb_126)) / v(vpwr, vss)
* deviation from f_lock_hz integrated from t_start: C = 1 F, I = f - f_lock_hz, so v(dph) in cycles
Bdf 0 dph I = (time > t_start) * (band_step_hz * (v(band) - band_lock) + fine_step_hz * (v(fine) - fine_lock))
Cdph dph 0 1
Rdph dph 0 1e15                  $ a DC path only (time constant 1e15 s)
* the clock: tanh of the sine of the phase, 10-90 % in about 22 ps at 4 GHz
Bout out vss V = v(vpwr, vss) / 2 * (1 + tanh(4 * sin(2 * pi * (phase0 + f_lock_hz * max(time - t_start, 0) + v(dph)))))
.ends behav_osc
