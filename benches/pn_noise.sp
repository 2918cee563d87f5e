Hairline-Clock phase-noise bench: every device's noise in hc_dco at the bias points of the cycle, as current into the pinned tank nodes
* Question: with the tank nodes held at the voltages they pass through at phase x of the running cycle
* (v_tp, v_tn), at each of n_bias phases x_j, what noise current does each device of hc_dco (pair, coil, banks and their drivers,
* clock buffers) put into tp and tn? These are the cyclostationary noise sources at that bias point
* (Norton: the short-circuit current at the tank nodes, the quantity the ISF converts into phase).
* Circuit: one hc_dco at the codes, vreg and vclk ideal (noiseless: the regulator's noise enters through
* pushing, in benches/meas_phase_noise.py), the serialiser loads; tp and tn pinned by ideal sources Vtp, Vtn
* at the bias point; nodes behind capacitors (bank units, buffer inputs) keep their DC bias.
* Bias points: v_tp_J, v_tn_J, g_p_J, g_n_J for J = 0 .. n_bias - 1 (benches/meas_phase_noise.py adds them
* as .csparam lines; run alone, the deck has one point from v_tp, v_tn, g_p, g_n). One run visits them all:
* Vtp, Vtn and the weights are altered between points, so the kit is read once (16 runs of their own
* spent ~80 s of the bench's 90 s in reading it).
* Outputs, 1 V per A: i_w = g_p*i(Vtp) + g_n*i(Vtn), the current weighted by the ISF of each node at
* this phase (g_p = Gamma_tp(x), g_n = Gamma_tn(x) = Gamma_tp(x + pi)); i_d = i(Vtp) - i(Vtn) and
* i_c = i(Vtp) + i(Vtn), the differential and common-mode currents; i_p = i(Vtp), i_n = i(Vtn).
* Analyses (no KLU: it breaks .noise):
*   i_w at the carrier f_0: a source whose current reaches the tank unfiltered (the pair) and whose size
*     follows the cycle, weighted phase by phase;
*   i_d at f_0 and 3 f_0, i_c at 2 f_0 and 4 f_0: a source behind a filter (coil, bank capacitors, buffer
*     inputs), at the harmonics that the ISF's odd (differential) and even (common-mode) parts fold down;
*   i_p and i_n from 10 kHz to 100 MHz, 4 points a decade: the slow noise, flicker included, that the
*     ISF's mean turns into 1/f^3 phase noise.
* Written for each point J: pn_w_J.raw, pn_d_J.raw, pn_c_J.raw, pn_p_J.raw, pn_n_J.raw (the spectral density plots: each device's
* output noise and each of its generators, V/rtHz = A/rtHz; 'setplot previous' skips a sweep's
* integrated-noise plot); printed here: i_w_total (A/rtHz at f_0, all devices), for the log.
.include ../levels/hc_dco.spice
.include ../cells/hc_coil.spice
.include ../cells/hc_osc_core.spice
.include ../cells/hc_buf.spice
.param band=32 fine=64 v_reg=0.8 v_clk=1.50 v_tp=0.8 v_tn=0.8 g_p=1 g_n=0 f_0=4e9
.param n_bias=1
.csparam n_bias={n_bias}
.csparam v_tp_0={v_tp}
.csparam v_tn_0={v_tn}
.csparam g_p_0={g_p}
.csparam g_n_0={g_n}
.csparam f_0={f_0}
.csparam f_2={2*f_0}
.csparam f_3={3*f_0}
.csparam f_4={4*f_0}

Xdut vreg vclk 0 band_0 band_1 band_2 band_3 band_4 band_5 fineb_0 fineb_1 fineb_2 fineb_3 fineb_4 fineb_5
+ fineb_6 fineb_7 fineb_8 fineb_9 fineb_10 fineb_11 fineb_12 fineb_13 fineb_14 fineb_15 fineb_16 fineb_17
+ fineb_18 fineb_19 fineb_20 fineb_21 fineb_22 fineb_23 fineb_24 fineb_25 fineb_26 fineb_27 fineb_28 fineb_29
+ fineb_30 fineb_31 fineb_32 fineb_33 fineb_34 fineb_35 fineb_36 fineb_37 fineb_38 fineb_39 fineb_40 fineb_41
+ fineb_42 fineb_43 fineb_44 fineb_45 fineb_46 fineb_47 fineb_48 fineb_49 fineb_50 fineb_51 fineb_52 fineb_53
+ fineb_54 fineb_55 fineb_56 fineb_57 fineb_58 fineb_59 fineb_60 fineb_61 fineb_62 fineb_63 fineb_64 fineb_65
+ fineb_66 fineb_67 fineb_68 fineb_69 fineb_70 fineb_71 fineb_72 fineb_73 fineb_74 fineb_75 fineb_76 fineb_77
+ fineb_78 fineb_79 fineb_80 fineb_81 fineb_82 fineb_83 fineb_84 fineb_85 fineb_86 fineb_87 fineb_88 fineb_89
+ fineb_90 fineb_91 fineb_92 fineb_93 fineb_94 fineb_95 fineb_96 fineb_97 fineb_98 fineb_99 fineb_100 fineb_101
+ fineb_102 fineb_103 fineb_104 fineb_105 fineb_106 fineb_107 fineb_108 fineb_109 fineb_110 fineb_111 fineb_112
+ fineb_113 fineb_114 fineb_115 fineb_116 fineb_117 fineb_118 fineb_119 fineb_120 fineb_121 fineb_122 fineb_123
+ fineb_124 fineb_125 fineb_126 clk_p clk_n clk_d hc_dco
Vreg vreg 0 {v_reg}
Vclk vclk 0 {v_clk}
Clp clk_p 0 70f  $ serialiser clock input 50 fF + 20 fF of wire (the specification)
Cln clk_n 0 70f  $ same
Cld clk_d 0 20f  $ divider input (estimate)
Vtp xdut.tp 0 dc {v_tp} ac 1  $ tp pinned at the bias point (ac 1: .noise needs an input source)
Vtn xdut.tn 0 dc {v_tn} ac 1  $ tn pinned at the bias point
Hp i_p 0 Vtp 1  $ current into tp, 1 V per A
Hn i_n 0 Vtn 1  $ current into tn, 1 V per A
Ewp i_w i_wn i_p 0 {g_p}  $ ISF-weighted current g_p*i_p + g_n*i_n, 1 V per A (gains altered point by point)
Ewn i_wn 0 i_n 0 {g_n}
Hd i_d 0 poly(2) Vtp Vtn 0 1 -1  $ differential current, 1 V per A
Hc i_c 0 poly(2) Vtp Vtn 0 1 1  $ common-mode current, 1 V per A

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

.control
set j = 0
repeat $&n_bias
  let v1 = v_tp_$j
  let v2 = v_tn_$j
  let w1 = g_p_$j
  let w2 = g_n_$j
  alter @vtp[dc] = $&v1
  alter @vtn[dc] = $&v2
  alter @ewp[gain] = $&w1
  alter @ewn[gain] = $&w2
  noise v(i_w) vtp lin 1 $&f_0 $&f_0 1
  let i_w_total = onoise_spectrum
  print i_w_total
  write pn_w_{$j}.raw
  noise v(i_d) vtp lin 2 $&f_0 $&f_3 1
  setplot previous
  write pn_d_{$j}.raw
  noise v(i_c) vtp lin 2 $&f_2 $&f_4 1
  setplot previous
  write pn_c_{$j}.raw
  noise v(i_p) vtp dec 4 10k 100meg 1
  setplot previous
  write pn_p_{$j}.raw
  noise v(i_n) vtn dec 4 10k 100meg 1
  setplot previous
  write pn_n_{$j}.raw
  destroy all
  let jn = $j + 1
  set j = "$&jn"
end
.endc
.end
