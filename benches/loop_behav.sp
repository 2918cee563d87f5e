Hairline-Clock behavioural loop: the real logic (d_cosim, Icarus) around behavioural oscillator, /32 and TDC
*
* One question: does the loop, started on its locking codes with the reference edge 100 ps from the lock
* point, pull the phase in? Figures: phase_start_ps (STOP - START over the 4 cycles before release: the
* start, 100 +- 10 ps), phase_error_ps (largest |STOP - START| over the last 10 cycles), cycles (reference
* cycles run after release, >= 45). STOP - START of every cycle after release goes to stop_minus_start.txt
* in the run folder (cycle, ps).
* Blocks: behav_osc (4 GHz at band 32 / fine 64, 15 MHz a band, 300 kHz a fine code), behav_div32,
* behav_tdc (signed, delta_ps = 8, 64 stages, dither on START, retimed at the next START rising edge); the
* transistor loop replaces each with its transistors. g = K*T_ref/(f0*D) = 300 kHz x 8 ns/(4 GHz x 8 ps)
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
*   are: in = ref rst_n run therm_63 ... therm_0; out = band_5 ... band_0 dith_1 dith_0 fineb_126 ... fineb_0.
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
+ dband_5 dband_4 dband_3 dband_2 dband_1 dband_0 ddith_1 ddith_0 dfineb_126 dfineb_125 dfineb_124
+ dfineb_123 dfineb_122 dfineb_121 dfineb_120 dfineb_119 dfineb_118 dfineb_117 dfineb_116 dfineb_115 dfineb_114
+ dfineb_113 dfineb_112 dfineb_111 dfineb_110 dfineb_109 dfineb_108 dfineb_107 dfineb_106 dfineb_105 dfineb_104
+ dfineb_103 dfineb_102 dfineb_101 dfineb_100 dfineb_99 dfineb_98 dfineb_97 dfineb_96 dfineb_95 dfineb_94
+ dfineb_93 dfineb_92 dfineb_91 dfineb_90 dfineb_89 dfineb_88 dfineb_87 dfineb_86 dfineb_85 dfineb_84 dfineb_83
+ dfineb_82 dfineb_81 dfineb_80 dfineb_79 dfineb_78 dfineb_77 dfineb_76 dfineb_75 dfineb_74 dfineb_73 dfineb_72
+ dfineb_71 dfineb_70 dfineb_69 dfineb_68 dfineb_67 dfineb_66 dfineb_65 dfineb_64 dfineb_63 dfineb_62 dfineb_61
+ dfineb_60 dfineb_59 dfineb_58 dfineb_57 dfineb_56 dfineb_55 dfineb_54 dfineb_53 dfineb_52 dfineb_51 dfineb_50
+ dfineb_49 dfineb_48 dfineb_47 dfineb_46 dfineb_45 dfineb_44 dfineb_43 dfineb_42 dfineb_41 dfineb_40 dfineb_39
+ dfineb_38 dfineb_37 dfineb_36 dfineb_35 dfineb_34 dfineb_33 dfineb_32 dfineb_31 dfineb_30 dfineb_29 dfineb_28
+ dfineb_27 dfineb_26 dfineb_25 dfineb_24 dfineb_23 dfineb_22 dfineb_21 dfineb_20 dfineb_19 dfineb_18 dfineb_17
+ dfineb_16 dfineb_15 dfineb_14 dfineb_13 dfineb_12 dfineb_11 dfineb_10 dfineb_9 dfineb_8 dfineb_7 dfineb_6
+ dfineb_5 dfineb_4 dfineb_3 dfineb_2 dfineb_1 dfineb_0
+ ] hc_logic
Aout [
+ dband_5 dband_4 dband_3 dband_2 dband_1 dband_0 ddith_1 ddith_0 dfineb_126 dfineb_125 dfineb_124
+ dfineb_123 dfineb_122 dfineb_121 dfineb_120 dfineb_119 dfineb_118 dfineb_117 dfineb_116 dfineb_115 dfineb_114
+ dfineb_113 dfineb_112 dfineb_111 dfineb_110 dfineb_109 dfineb_108 dfineb_107 dfineb_106 dfineb_105 dfineb_104
+ dfineb_103 dfineb_102 dfineb_101 dfineb_100 dfineb_99 dfineb_98 dfineb_97 dfineb_96 dfineb_95 dfineb_94
+ dfineb_93 dfineb_92 dfineb_91 dfineb_90 dfineb_89 dfineb_88 dfineb_87 dfineb_86 dfineb_85 dfineb_84 dfineb_83
+ dfineb_82 dfineb_81 dfineb_80 dfineb_79 dfineb_78 dfineb_77 dfineb_76 dfineb_75 dfineb_74 dfineb_73 dfineb_72
+ dfineb_71 dfineb_70 dfineb_69 dfineb_68 dfineb_67 dfineb_66 dfineb_65 dfineb_64 dfineb_63 dfineb_62 dfineb_61
+ dfineb_60 dfineb_59 dfineb_58 dfineb_57 dfineb_56 dfineb_55 dfineb_54 dfineb_53 dfineb_52 dfineb_51 dfineb_50
+ dfineb_49 dfineb_48 dfineb_47 dfineb_46 dfineb_45 dfineb_44 dfineb_43 dfineb_42 dfineb_41 dfineb_40 dfineb_39
+ dfineb_38 dfineb_37 dfineb_36 dfineb_35 dfineb_34 dfineb_33 dfineb_32 dfineb_31 dfineb_30 dfineb_29 dfineb_28
+ dfineb_27 dfineb_26 dfineb_25 dfineb_24 dfineb_23 dfineb_22 dfineb_21 dfineb_20 dfineb_19 dfineb_18 dfineb_17
+ dfineb_16 dfineb_15 dfineb_14 dfineb_13 dfineb_12 dfineb_11 dfineb_10 dfineb_9 dfineb_8 dfineb_7 dfineb_6
+ dfineb_5 dfineb_4 dfineb_3 dfineb_2 dfineb_1 dfineb_0
+ ] [
+ band_5 band_4 band_3 band_2 band_1 band_0 dith_1 dith_0 fineb_126 fineb_125 fineb_124 fineb_123 fineb_122
+ fineb_121 fineb_120 fineb_119 fineb_118 fineb_117 fineb_116 fineb_115 fineb_114 fineb_113 fineb_112 fineb_111
+ fineb_110 fineb_109 fineb_108 fineb_107 fineb_106 fineb_105 fineb_104 fineb_103 fineb_102 fineb_101 fineb_100
+ fineb_99 fineb_98 fineb_97 fineb_96 fineb_95 fineb_94 fineb_93 fineb_92 fineb_91 fineb_90 fineb_89 fineb_88
+ fineb_87 fineb_86 fineb_85 fineb_84 fineb_83 fineb_82 fineb_81 fineb_80 fineb_79 fineb_78 fineb_77 fineb_76
+ fineb_75 fineb_74 fineb_73 fineb_72 fineb_71 fineb_70 fineb_69 fineb_68 fineb_67 fineb_66 fineb_65 fineb_64
+ fineb_63 fineb_62 fineb_61 fineb_60 fineb_59 fineb_58 fineb_57 fineb_56 fineb_55 fineb_54 fineb_53 fineb_52
+ fineb_51 fineb_50 fineb_49 fineb_48 fineb_47 fineb_46 fineb_45 fineb_44 fineb_43 fineb_42 fineb_41 fineb_40
+ fineb_39 fineb_38 fineb_37 fineb_36 fineb_35 fineb_34 fineb_33 fineb_32 fineb_31 fineb_30 fineb_29 fineb_28
+ fineb_27 fineb_26 fineb_25 fineb_24 fineb_23 fineb_22 fineb_21 fineb_20 fineb_19 fineb_18 fineb_17 fineb_16
+ fineb_15 fineb_14 fineb_13 fineb_12 fineb_11 fineb_10 fineb_9 fineb_8 fineb_7 fineb_6 fineb_5 fineb_4 fineb_3
+ fineb_2 fineb_1 fineb_0
+ ] logic_out
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.model hc_logic d_cosim(simulation="ivlng" sim_args=["hc_cosim_top.vvp" "+band=32" "+fine=64" "+integ=64.5"
+ "+alpha=0.73" "+rho=0.0052" "+pull=40" "+dith=1"] delay=1e-12 queue_size=512)

* ---- the behavioural blocks
Xosc
+ osc band_0 band_1 band_2 band_3 band_4 band_5 fineb_0 fineb_1 fineb_2 fineb_3 fineb_4 fineb_5 fineb_6
+ fineb_7 fineb_8 fineb_9 fineb_10 fineb_11 fineb_12 fineb_13 fineb_14 fineb_15 fineb_16 fineb_17 fineb_18 fineb_19
+ fineb_20 fineb_21 fineb_22 fineb_23 fineb_24 fineb_25 fineb_26 fineb_27 fineb_28 fineb_29 fineb_30 fineb_31
+ fineb_32 fineb_33 fineb_34 fineb_35 fineb_36 fineb_37 fineb_38 fineb_39 fineb_40 fineb_41 fineb_42 fineb_43
+ fineb_44 fineb_45 fineb_46 fineb_47 fineb_48 fineb_49 fineb_50 fineb_51 fineb_52 fineb_53 fineb_54 fineb_55
+ fineb_56 fineb_57 fineb_58 fineb_59 fineb_60 fineb_61 fineb_62 fineb_63 fineb_64 fineb_65 fineb_66 fineb_67
+ fineb_68 fineb_69 fineb_70 fineb_71 fineb_72 fineb_73 fineb_74 fineb_75 fineb_76 fineb_77 fineb_78 fineb_79
+ fineb_80 fineb_81 fineb_82 fineb_83 fineb_84 fineb_85 fineb_86 fineb_87 fineb_88 fineb_89 fineb_90 fineb_91
+ fineb_92 fineb_93 fineb_94 fineb_95 fineb_96 fineb_97 fineb_98 fineb_99 fineb_100 fineb_101 fineb_102 fineb_103
+ fineb_104 fineb_105 fineb_106 fineb_107 fineb_108 fineb_109 fineb_110 fineb_111 fineb_112 fineb_113 fineb_114
+ fineb_115 fineb_116 fineb_117 fineb_118 fineb_119 fineb_120 fineb_121 fineb_122 fineb_123 fineb_124 fineb_125
+ fineb_126 vpwr 0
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
