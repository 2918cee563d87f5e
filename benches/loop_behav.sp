Hairline-Clock behavioural loop: the real logic (d_cosim, Icarus) around behavioural oscillator, /32 and TDC
*
* One question: does the loop, started on its locking codes with the reference edge 100 ps from the lock
* point, pull the phase in? Figures: phase_start_ps (STOP - START over the 4 cycles before release: the
* start, 100 +- 10 ps), phase_error_ps (largest |STOP - START| over the last 10 cycles), cycles (reference
* cycles run after release, >= 45). STOP - START of every cycle after release goes to stop_minus_start.txt
* in the run folder (cycle, ps).
* Blocks: behav_osc (4 GHz at band 32 / fine 64, 15 MHz a band, 300 kHz a fine code), behav_div32,
* behav_tdc (signed, delta_ps = 8, 64 stages, dither on START, retimed at the next START rising edge); the
* lead swaps each for its transistors, one at a time. g = K*T_ref/(f0*D) = 300 kHz x 8 ns/(4 GHz x 8 ps)
* = 0.075, so the logic's default alpha 0.73 and rho 0.0052 give the plan's alpha*g ~ 0.055, rho*g ~ 3.9e-4.
*
* d_cosim mechanics (the transistor loop deck reuses them):
* - Compile, in the run folder, before ngspice starts (tests/test_loop_behav.py does it):
*     iverilog -g2012 -s hc_cosim_top -P hc_cosim_top.NTdc=64 -o hc_cosim_top.vvp \
*       rtl/hc_dither.sv rtl/hc_tdc_decode.sv rtl/hc_loop_filter.sv rtl/hc_digital.sv rtl/hc_cosim_top.sv
*   hc_cosim_top carries the `timescale (1 ns / 1 ps); NTdc (N_TDC, 33..64) is a compile-time parameter.
* - .model ... d_cosim simulation="ivlng" sim_args=["hc_cosim_top.vvp" "+plusarg" ...]: the first sim_arg is
*   the compiled file (found in ngspice's working folder), the rest are plusargs read by hc_cosim_top:
*   +band +fine +integ (fine LSB, real) +alpha +rho (real) +pull (fine LSB) +dith (0/1); see its header.
* - Ports: Icarus's shim passes at most 32 bits a port, so hc_cosim_top cuts the buses into ports of <= 32
*   bits; d_cosim joins ports in declaration order, each most significant bit first, so the instance lists
*   are: in = ref rst_n run therm_63 ... therm_0; out = band_5 ... band_0 dith_1 dith_0 fine_126 ... fine_0.
*   A port wider than 32 bits hangs ngspice (seen with ngspice 45 and Icarus 13).
* - Outputs reach SPICE only when they change after the start: hc_cosim_top holds them at 0 until the first
*   clk_dig edge after reset, so the reset codes show from then on (here 6 ns, before the oscillator starts).
* - Delays: d_cosim's output delay (parameter delay, default 1 ns) is set to 1 ps; every adc_bridge and
*   XSPICE gate to 1 ps; dac_bridges ramp in 10 ps (a code change is seen 6 ps after clk_dig, whose clock-
*   to-output delay is otherwise not modelled). adc_bridge reads its input only at time points, so an edge
*   it passes on is late by up to one time step: the largest step is 1 ps (tmax_ps) for the whole run,
*   since the oscillator's edges are everywhere. The TDC's own measure is an integral, free of that jitter.
* - queue_size 512: at least the number of inputs that can change at one time point (67).

.include behav_osc.spice
.include behav_div32.spice
.include behav_tdc.spice

* ---- timing of the run
.param t_ref_ns=8 t_ref0_ns=2 ref_edge_ps=20
.param f_lock_hz=4e9       $ behav_osc at the locking codes band 32, fine 64: 32 x 125 MHz
.param phase0=0.75         $ behav_osc's phase (cycles) before it starts: output low, first rising crossing a quarter cycle on
.param phi_start_ps=100    $ the start: STOP this much after START (the lock row's 100 ps)
.param stop_delay_ps=7     $ oscillator rising crossing to STOP's mid crossing: adc 1 + d_fdiv 1 + half the 10 ps ramp
.param osc_cycle0=2        $ the oscillator starts so that STOP's edges fall phi_start_ps after START's from cycle 2
.param release_cycle=6     $ run rises 1 ns after this cycle's START edge: the code register's first update uses conversion 4
.param cycles_after=48     $ reference cycles after release (>= 45)
.param tmax_ps=1
.param t_osc_start='(t_ref0_ns + osc_cycle0 * t_ref_ns) * 1e-9 + (phi_start_ps - stop_delay_ps) * 1e-12 - (1 - phase0) / f_lock_hz'
.param t_release='(t_ref0_ns + release_cycle * t_ref_ns + 1) * 1e-9'
.param t_end='(t_ref0_ns + (release_cycle + cycles_after) * t_ref_ns + 3) * 1e-9'

* ---- supply, reference, reset and run
* The supply node is vpwr: numparam reads a node named vdd inside a B-source expression as the
* parameter vdd, so no node of a deck with B-sources may be called vdd.
Vdd vpwr 0 {vdd}
Vref ref 0 PULSE(0 {vdd} {t_ref0_ns * 1e-9 - ref_edge_ps * 0.5e-12} {ref_edge_ps * 1e-12} {ref_edge_ps * 1e-12}
+ {t_ref_ns * 0.5e-9 - ref_edge_ps * 1e-12} {t_ref_ns * 1e-9})
Vrst rst_n 0 PWL(0 0 1n 0 1.02n {vdd})
Vrun run 0 PWL(0 0 {t_release} 0 {t_release + 20e-12} {vdd})

* ---- the logic: hc_cosim_top in Icarus through d_cosim
Ain [
+ ref rst_n run therm_63 therm_62 therm_61 therm_60 therm_59 therm_58 therm_57 therm_56 therm_55
+ therm_54 therm_53 therm_52 therm_51 therm_50 therm_49 therm_48 therm_47 therm_46 therm_45 therm_44
+ therm_43 therm_42 therm_41 therm_40 therm_39 therm_38 therm_37 therm_36 therm_35 therm_34 therm_33
+ therm_32 therm_31 therm_30 therm_29 therm_28 therm_27 therm_26 therm_25 therm_24 therm_23 therm_22
+ therm_21 therm_20 therm_19 therm_18 therm_17 therm_16 therm_15 therm_14 therm_13 therm_12 therm_11
+ therm_10 therm_9 therm_8 therm_7 therm_6 therm_5 therm_4 therm_3 therm_2 therm_1 therm_0
+ ] [
+ dref drst_n drun dtherm_63 dtherm_62 dtherm_61 dtherm_60 dtherm_59 dtherm_58 dtherm_57 dtherm_56
+ dtherm_55 dtherm_54 dtherm_53 dtherm_52 dtherm_51 dtherm_50 dtherm_49 dtherm_48 dtherm_47 dtherm_46
+ dtherm_45 dtherm_44 dtherm_43 dtherm_42 dtherm_41 dtherm_40 dtherm_39 dtherm_38 dtherm_37 dtherm_36
+ dtherm_35 dtherm_34 dtherm_33 dtherm_32 dtherm_31 dtherm_30 dtherm_29 dtherm_28 dtherm_27 dtherm_26
+ dtherm_25 dtherm_24 dtherm_23 dtherm_22 dtherm_21 dtherm_20 dtherm_19 dtherm_18 dtherm_17 dtherm_16
+ dtherm_15 dtherm_14 dtherm_13 dtherm_12 dtherm_11 dtherm_10 dtherm_9 dtherm_8 dtherm_7 dtherm_6
+ dtherm_5 dtherm_4 dtherm_3 dtherm_2 dtherm_1 dtherm_0
+ ] logic_in
Alogic [
+ dref drst_n drun dtherm_63 dtherm_62 dtherm_61 dtherm_60 dtherm_59 dtherm_58 dtherm_57 dtherm_56
+ dtherm_55 dtherm_54 dtherm_53 dtherm_52 dtherm_51 dtherm_50 dtherm_49 dtherm_48 dtherm_47 dtherm_46
+ dtherm_45 dtherm_44 dtherm_43 dtherm_42 dtherm_41 dtherm_40 dtherm_39 dtherm_38 dtherm_37 dtherm_36
+ dtherm_35 dtherm_34 dtherm_33 dtherm_32 dtherm_31 dtherm_30 dtherm_29 dtherm_28 dtherm_27 dtherm_26
+ dtherm_25 dtherm_24 dtherm_23 dtherm_22 dtherm_21 dtherm_20 dtherm_19 dtherm_18 dtherm_17 dtherm_16
+ dtherm_15 dtherm_14 dtherm_13 dtherm_12 dtherm_11 dtherm_10 dtherm_9 dtherm_8 dtherm_7 dtherm_6
+ dtherm_5 dtherm_4 dtherm_3 dtherm_2 dtherm_1 dtherm_0
+ ] [
+ dband_5 dband_4 dband_3 dband_2 dband_1 dband_0 ddith_1 ddith_0 dfine_126 dfine_125 dfine_124
+ dfine_123 dfine_122 dfine_121 dfine_120 dfine_119 dfine_118 dfine_117 dfine_116 dfine_115 dfine_114
+ dfine_113 dfine_112 dfine_111 dfine_110 dfine_109 dfine_108 dfine_107 dfine_106 dfine_105 dfine_104
+ dfine_103 dfine_102 dfine_101 dfine_100 dfine_99 dfine_98 dfine_97 dfine_96 dfine_95 dfine_94
+ dfine_93 dfine_92 dfine_91 dfine_90 dfine_89 dfine_88 dfine_87 dfine_86 dfine_85 dfine_84 dfine_83
+ dfine_82 dfine_81 dfine_80 dfine_79 dfine_78 dfine_77 dfine_76 dfine_75 dfine_74 dfine_73 dfine_72
+ dfine_71 dfine_70 dfine_69 dfine_68 dfine_67 dfine_66 dfine_65 dfine_64 dfine_63 dfine_62 dfine_61
+ dfine_60 dfine_59 dfine_58 dfine_57 dfine_56 dfine_55 dfine_54 dfine_53 dfine_52 dfine_51 dfine_50
+ dfine_49 dfine_48 dfine_47 dfine_46 dfine_45 dfine_44 dfine_43 dfine_42 dfine_41 dfine_40 dfine_39
+ dfine_38 dfine_37 dfine_36 dfine_35 dfine_34 dfine_33 dfine_32 dfine_31 dfine_30 dfine_29 dfine_28
+ dfine_27 dfine_26 dfine_25 dfine_24 dfine_23 dfine_22 dfine_21 dfine_20 dfine_19 dfine_18 dfine_17
+ dfine_16 dfine_15 dfine_14 dfine_13 dfine_12 dfine_11 dfine_10 dfine_9 dfine_8 dfine_7 dfine_6
+ dfine_5 dfine_4 dfine_3 dfine_2 dfine_1 dfine_0
+ ] hc_logic
Aout [
+ dband_5 dband_4 dband_3 dband_2 dband_1 dband_0 ddith_1 ddith_0 dfine_126 dfine_125 dfine_124
+ dfine_123 dfine_122 dfine_121 dfine_120 dfine_119 dfine_118 dfine_117 dfine_116 dfine_115 dfine_114
+ dfine_113 dfine_112 dfine_111 dfine_110 dfine_109 dfine_108 dfine_107 dfine_106 dfine_105 dfine_104
+ dfine_103 dfine_102 dfine_101 dfine_100 dfine_99 dfine_98 dfine_97 dfine_96 dfine_95 dfine_94
+ dfine_93 dfine_92 dfine_91 dfine_90 dfine_89 dfine_88 dfine_87 dfine_86 dfine_85 dfine_84 dfine_83
+ dfine_82 dfine_81 dfine_80 dfine_79 dfine_78 dfine_77 dfine_76 dfine_75 dfine_74 dfine_73 dfine_72
+ dfine_71 dfine_70 dfine_69 dfine_68 dfine_67 dfine_66 dfine_65 dfine_64 dfine_63 dfine_62 dfine_61
+ dfine_60 dfine_59 dfine_58 dfine_57 dfine_56 dfine_55 dfine_54 dfine_53 dfine_52 dfine_51 dfine_50
+ dfine_49 dfine_48 dfine_47 dfine_46 dfine_45 dfine_44 dfine_43 dfine_42 dfine_41 dfine_40 dfine_39
+ dfine_38 dfine_37 dfine_36 dfine_35 dfine_34 dfine_33 dfine_32 dfine_31 dfine_30 dfine_29 dfine_28
+ dfine_27 dfine_26 dfine_25 dfine_24 dfine_23 dfine_22 dfine_21 dfine_20 dfine_19 dfine_18 dfine_17
+ dfine_16 dfine_15 dfine_14 dfine_13 dfine_12 dfine_11 dfine_10 dfine_9 dfine_8 dfine_7 dfine_6
+ dfine_5 dfine_4 dfine_3 dfine_2 dfine_1 dfine_0
+ ] [
+ band_5 band_4 band_3 band_2 band_1 band_0 dith_1 dith_0 fine_126 fine_125 fine_124 fine_123 fine_122
+ fine_121 fine_120 fine_119 fine_118 fine_117 fine_116 fine_115 fine_114 fine_113 fine_112 fine_111
+ fine_110 fine_109 fine_108 fine_107 fine_106 fine_105 fine_104 fine_103 fine_102 fine_101 fine_100
+ fine_99 fine_98 fine_97 fine_96 fine_95 fine_94 fine_93 fine_92 fine_91 fine_90 fine_89 fine_88
+ fine_87 fine_86 fine_85 fine_84 fine_83 fine_82 fine_81 fine_80 fine_79 fine_78 fine_77 fine_76
+ fine_75 fine_74 fine_73 fine_72 fine_71 fine_70 fine_69 fine_68 fine_67 fine_66 fine_65 fine_64
+ fine_63 fine_62 fine_61 fine_60 fine_59 fine_58 fine_57 fine_56 fine_55 fine_54 fine_53 fine_52
+ fine_51 fine_50 fine_49 fine_48 fine_47 fine_46 fine_45 fine_44 fine_43 fine_42 fine_41 fine_40
+ fine_39 fine_38 fine_37 fine_36 fine_35 fine_34 fine_33 fine_32 fine_31 fine_30 fine_29 fine_28
+ fine_27 fine_26 fine_25 fine_24 fine_23 fine_22 fine_21 fine_20 fine_19 fine_18 fine_17 fine_16
+ fine_15 fine_14 fine_13 fine_12 fine_11 fine_10 fine_9 fine_8 fine_7 fine_6 fine_5 fine_4 fine_3
+ fine_2 fine_1 fine_0
+ ] logic_out
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.model hc_logic d_cosim(simulation="ivlng" sim_args=["hc_cosim_top.vvp" "+band=32" "+fine=64" "+integ=64.5"
+ "+alpha=0.73" "+rho=0.0052" "+pull=40" "+dith=1"] delay=1e-12 queue_size=512)

* ---- the behavioural blocks
Xosc
+ osc band_0 band_1 band_2 band_3 band_4 band_5 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6
+ fine_7 fine_8 fine_9 fine_10 fine_11 fine_12 fine_13 fine_14 fine_15 fine_16 fine_17 fine_18 fine_19
+ fine_20 fine_21 fine_22 fine_23 fine_24 fine_25 fine_26 fine_27 fine_28 fine_29 fine_30 fine_31
+ fine_32 fine_33 fine_34 fine_35 fine_36 fine_37 fine_38 fine_39 fine_40 fine_41 fine_42 fine_43
+ fine_44 fine_45 fine_46 fine_47 fine_48 fine_49 fine_50 fine_51 fine_52 fine_53 fine_54 fine_55
+ fine_56 fine_57 fine_58 fine_59 fine_60 fine_61 fine_62 fine_63 fine_64 fine_65 fine_66 fine_67
+ fine_68 fine_69 fine_70 fine_71 fine_72 fine_73 fine_74 fine_75 fine_76 fine_77 fine_78 fine_79
+ fine_80 fine_81 fine_82 fine_83 fine_84 fine_85 fine_86 fine_87 fine_88 fine_89 fine_90 fine_91
+ fine_92 fine_93 fine_94 fine_95 fine_96 fine_97 fine_98 fine_99 fine_100 fine_101 fine_102 fine_103
+ fine_104 fine_105 fine_106 fine_107 fine_108 fine_109 fine_110 fine_111 fine_112 fine_113 fine_114
+ fine_115 fine_116 fine_117 fine_118 fine_119 fine_120 fine_121 fine_122 fine_123 fine_124 fine_125
+ fine_126 vpwr 0
+ behav_osc f_lock_hz={f_lock_hz} band_step_hz=15e6 fine_step_hz=300e3 band_lock=32 fine_lock=64
+ phase0={phase0} t_start={t_osc_start}
Xdiv osc stop vpwr 0 behav_div32
Xtdc
+ ref stop dith_0 dith_1 therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 therm_6 therm_7 therm_8
+ therm_9 therm_10 therm_11 therm_12 therm_13 therm_14 therm_15 therm_16 therm_17 therm_18 therm_19
+ therm_20 therm_21 therm_22 therm_23 therm_24 therm_25 therm_26 therm_27 therm_28 therm_29 therm_30
+ therm_31 therm_32 therm_33 therm_34 therm_35 therm_36 therm_37 therm_38 therm_39 therm_40 therm_41
+ therm_42 therm_43 therm_44 therm_45 therm_46 therm_47 therm_48 therm_49 therm_50 therm_51 therm_52
+ therm_53 therm_54 therm_55 therm_56 therm_57 therm_58 therm_59 therm_60 therm_61 therm_62 therm_63
+ vpwr 0
+ behav_tdc delta_ps=8

.csparam t_ref_ns={t_ref_ns} t_ref0_ns={t_ref0_ns} release_cycle={release_cycle} cycles_after={cycles_after}
.csparam vsupply={vdd}

.option method=trap
* only what the measures read: every node at 1 ps steps would hold some 2 GB
.save v(ref) v(stop)
.tran 1p {t_end} 0 {tmax_ps * 1e-12}

.control
run
* STOP - START at each reference rising edge k: the first STOP rising crossing after t_k - 2 ns
let ncyc = release_cycle + cycles_after
let half_vdd = vsupply / 2
let phi = vector(ncyc + 1)
echo "cycle_after_release stop_minus_start_ps" > stop_minus_start.txt
let k = 1
while k <= ncyc
  let t_from = (t_ref0_ns + k * t_ref_ns - 2) * 1e-9
  meas tran t_start_k when v(ref)=$&half_vdd rise=1 td=$&t_from
  meas tran t_stop_k when v(stop)=$&half_vdd rise=1 td=$&t_from
  let phi_k = (t_stop_k - t_start_k) * 1e12
  let phi[k] = phi_k
  let n_after = k - release_cycle
  if n_after > 0
    echo "$&n_after $&phi_k" >> stop_minus_start.txt
  end
  let k = k + 1
end
let phase_start_ps = mean(phi[release_cycle - 3, release_cycle])
let phase_error_ps = vecmax(abs(phi[ncyc - 9, ncyc]))
let cycles = ncyc - release_cycle
print phase_start_ps phase_error_ps cycles
.endc
.end
