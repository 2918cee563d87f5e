Hairline-Clock regulator bench: 1 MHz supply rejection in a transient, the oscillator running on the regulators
* Question: with hc_dco oscillating on hc_ldo (vreg) and hc_ldo_clk (vclk), both fed from hc_bias, what
* fraction of a 1 MHz supply sine reaches the cycle-averaged vreg: does the transient agree with the AC
* figure that models the core by its measured admittance (benches/reg_psrr.sp)?
* Stimulus: two identical copies, A and B, each of hc_bias + hc_ldo + hc_ldo_clk + hc_dco at codes
* (band, fine), with the serialiser's loads. Copy A's supply is {vdd} + amp sin(2 pi f_rip (t - t_on)),
* copy B's {vdd} - amp sin(...), both constant before t_on; en = each copy's supply, fast = 0. From the
* DC point each tank is kicked by .ic (+-0.4 V about vreg) and oscillates at full swing within ~1 ns.
* A full 1 MHz period is beyond the bench's time budget (the core costs ~6 s a ns at 5 ps steps), so
* the sine is followed from its zero crossing for t_end - t_on: there the supply moves at its largest
* slope, 2 pi f_rip amp. Every path of the regulator from the supply to vreg is either fast (the pass
* follower, its cascode, the core: poles above 50 MHz) or filtered at ~13 kHz (R_F C_F, R_C C_C), as
* it is at 1 MHz, so the ratio of vreg's slope to the supply's slope is the 1 MHz rejection to within the
* filtered paths' ~-37 dB share.
* Windows: the difference A - B removes the copies' common start-up drift and most of the tank's
* 2 f0 ripple; it is averaged over n_cyc rising zero crossings of copy A's tank in window 1 (after
* t_w1) and window 2 (after t_w2); rejection = (d_vdd2 - d_vdd1)/(d_vreg2 - d_vreg1), a slope ratio that
* a constant lag in the core's response does not bias.
* Steps: trap, tmax 5 ps = 50 a cycle at 4 GHz; KLU.
* Figures: psrr_1mhz_tran_db (dB); vreg_tran_v (V, copy A, window 1: vreg with the core running).
* vclk is not a figure here: the buffers start switching with the tank and the clock rail is still
* recovering from that load step in these windows (benches/reg_startup.sp measures the step).
.include ../levels/hc_dco.spice
.include ../cells/hc_coil.spice
.include ../cells/hc_osc_core.spice
.include ../cells/hc_buf.spice
.include ../cells/hc_bias.spice
.include ../cells/hc_ldo.spice
.include ../cells/hc_ldo_clk.spice
.param band=32 fine=64 amp=0.5 f_rip=1Meg
.param t_on=2.5n t_w1=4.5n t_w2=9n t_end=12.5n n_cyc=12
.csparam t_w1={t_w1}
.csparam t_w2={t_w2}
.csparam t_end={t_end}
.csparam n_cyc={n_cyc}

* Copy A: supply rising at t_on.
VddA vdda 0 sin({vdd} {amp} {f_rip} {t_on})
Vfast fast 0 0
XbiasA vdda 0 vdda vrefa iba hc_bias
XldoA vdda 0 vrefa vdda fast vrega iba hc_ldo
XclkA vdda 0 vrefa vdda vclka hc_ldo_clk
XdcoA vrega vclka 0 band_0 band_1 band_2 band_3 band_4 band_5 fine_0 fine_1 fine_2 fine_3 fine_4
+ fine_5 fine_6 fine_7 fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14 fine_15 fine_16 fine_17
+ fine_18 fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26 fine_27 fine_28 fine_29
+ fine_30 fine_31 fine_32 fine_33 fine_34 fine_35 fine_36 fine_37 fine_38 fine_39 fine_40 fine_41
+ fine_42 fine_43 fine_44 fine_45 fine_46 fine_47 fine_48 fine_49 fine_50 fine_51 fine_52 fine_53
+ fine_54 fine_55 fine_56 fine_57 fine_58 fine_59 fine_60 fine_61 fine_62 fine_63 fine_64 fine_65
+ fine_66 fine_67 fine_68 fine_69 fine_70 fine_71 fine_72 fine_73 fine_74 fine_75 fine_76 fine_77
+ fine_78 fine_79 fine_80 fine_81 fine_82 fine_83 fine_84 fine_85 fine_86 fine_87 fine_88 fine_89
+ fine_90 fine_91 fine_92 fine_93 fine_94 fine_95 fine_96 fine_97 fine_98 fine_99 fine_100 fine_101
+ fine_102 fine_103 fine_104 fine_105 fine_106 fine_107 fine_108 fine_109 fine_110 fine_111 fine_112
+ fine_113 fine_114 fine_115 fine_116 fine_117 fine_118 fine_119 fine_120 fine_121 fine_122 fine_123
+ fine_124 fine_125 fine_126 clk_pa clk_na clk_diva hc_dco
ClpA clk_pa 0 70f  $ serialiser clock input 50 fF + 20 fF of wire (the specification)
ClnA clk_na 0 70f  $ same
CldA clk_diva 0 20f  $ divider input (estimate, as the oscillator bench)
* Copy B: the same, supply falling at t_on.
VddB vddb 0 sin({vdd} {-amp} {f_rip} {t_on})
XbiasB vddb 0 vddb vrefb ibb hc_bias
XldoB vddb 0 vrefb vddb fast vregb ibb hc_ldo
XclkB vddb 0 vrefb vddb vclkb hc_ldo_clk
XdcoB vregb vclkb 0 band_0 band_1 band_2 band_3 band_4 band_5 fine_0 fine_1 fine_2 fine_3 fine_4
+ fine_5 fine_6 fine_7 fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14 fine_15 fine_16 fine_17
+ fine_18 fine_19 fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26 fine_27 fine_28 fine_29
+ fine_30 fine_31 fine_32 fine_33 fine_34 fine_35 fine_36 fine_37 fine_38 fine_39 fine_40 fine_41
+ fine_42 fine_43 fine_44 fine_45 fine_46 fine_47 fine_48 fine_49 fine_50 fine_51 fine_52 fine_53
+ fine_54 fine_55 fine_56 fine_57 fine_58 fine_59 fine_60 fine_61 fine_62 fine_63 fine_64 fine_65
+ fine_66 fine_67 fine_68 fine_69 fine_70 fine_71 fine_72 fine_73 fine_74 fine_75 fine_76 fine_77
+ fine_78 fine_79 fine_80 fine_81 fine_82 fine_83 fine_84 fine_85 fine_86 fine_87 fine_88 fine_89
+ fine_90 fine_91 fine_92 fine_93 fine_94 fine_95 fine_96 fine_97 fine_98 fine_99 fine_100 fine_101
+ fine_102 fine_103 fine_104 fine_105 fine_106 fine_107 fine_108 fine_109 fine_110 fine_111 fine_112
+ fine_113 fine_114 fine_115 fine_116 fine_117 fine_118 fine_119 fine_120 fine_121 fine_122 fine_123
+ fine_124 fine_125 fine_126 clk_pb clk_nb clk_divb hc_dco
ClpB clk_pb 0 70f  $ same loads as copy A
ClnB clk_nb 0 70f  $ same
CldB clk_divb 0 20f  $ same
.ic v(xdcoa.tp)=1.2 v(xdcoa.tn)=0.4 v(xdcob.tp)=1.2 v(xdcob.tn)=0.4
.nodeset v(xbiasa.pg)={vdd-0.8} v(xbiasb.pg)={vdd-0.8} v(vclka)=1.5 v(vclkb)=1.5

* Codes (shared by both copies): band_k = bit k of band; fine_k = 1 while k < fine; logic 0 / vdd.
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
.control
tran 5p $&t_end 0 5p
let vd = v(xdcoa.tp) - v(xdcoa.tn)
let dreg = v(vrega) - v(vregb)
let dvdd = v(vdda) - v(vddb)
let n2 = n_cyc + 1
meas tran t10 when vd=0 rise=1 td=$&t_w1
meas tran t11 when vd=0 rise=$&n2 td=$&t_w1
meas tran t20 when vd=0 rise=1 td=$&t_w2
meas tran t21 when vd=0 rise=$&n2 td=$&t_w2
meas tran dreg1 avg dreg from=$&t10 to=$&t11
meas tran dreg2 avg dreg from=$&t20 to=$&t21
meas tran dvdd1 avg dvdd from=$&t10 to=$&t11
meas tran dvdd2 avg dvdd from=$&t20 to=$&t21
meas tran vrega1 avg v(vrega) from=$&t10 to=$&t11
let psrr_1mhz_tran_db = 20 * log10(abs((dvdd2 - dvdd1) / (dreg2 - dreg1)))
let vreg_tran_v = vrega1
print psrr_1mhz_tran_db vreg_tran_v
.endc
.end
