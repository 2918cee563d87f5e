* behav_tdc: behavioural signed TDC for the loop decks: STOP - START in steps of delta_ps, 64 stages, code 32
* when STOP and START arrive together, dither delay dith*delta_ps/4 on START, outputs retimed at the next
* START rising edge.
* Ports, in order (as hc_tdc): start, stop (0..vdd), dith_0 dith_1 (0/vdd, sampled at START rising),
*   therm_0..therm_63 (0/vdd; stage i reads 1 when STOP - START - dith*delta_ps/4 > (i + 0.5 - 32)*delta_ps,
*   so more ones = STOP later = oscillator slow), vpwr (vdd), vss.
* Parameters: delta_ps (the step, the plan's D ~ 8 ps at tt); n_tdc = 64 (the stage lines are written for 64).
* How it measures: acc integrates (START - STOP)/vdd over a 4 ns window centred on START's rising edge (both
* low before the edges, both high after, for |STOP - START| < 2 ns): that is the difference of the two edges'
* mid crossings whatever their ramps, in ps, and it does not depend on where the time points fall.
* Control timing from START through XSPICE delays (their edges fall where the integrand is zero, so their
* one-time-step jitter does not count): window [t_k - 2 ns, t_k + 2 ns]; acc - dith*delta_ps/4 sampled into
* s1 over [t_k + 2.2, t_k + 3.0] ns; acc reset over [t_k + 3.5, t_k + 5.5] ns; s1 copied into held over
* [t_k+1, t_k+1 + 0.5] ns (the retime at the next START rising edge); 64 comparators on held drive therm
* through dac_bridges (10 ps ramps).
* Stands in for hc_tdc (the plan, Blocks) in benches/loop_behav.sp.
.subckt behav_tdc start stop dith_0 dith_1
+ therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 therm_6 therm_7 therm_8 therm_9 therm_10 therm_11
+ therm_12 therm_13 therm_14 therm_15 therm_16 therm_17 therm_18 therm_19 therm_20 therm_21 therm_22
+ therm_23 therm_24 therm_25 therm_26 therm_27 therm_28 therm_29 therm_30 therm_31 therm_32 therm_33
+ therm_34 therm_35 therm_36 therm_37 therm_38 therm_39 therm_40 therm_41 therm_42 therm_43 therm_44
+ therm_45 therm_46 therm_47 therm_48 therm_49 therm_50 therm_51 therm_52 therm_53 therm_54 therm_55
+ therm_56 therm_57 therm_58 therm_59 therm_60 therm_61 therm_62 therm_63
+ vpwr vss
+ delta_ps=8 n_tdc=64
* START and dither into the digital domain; the dither sampled at START rising (conversion k's dither)
Bs_n s_n 0 V = v(start, vss) / v(vpwr, vss)
Bd0_n d0_n 0 V = v(dith_0, vss) / v(vpwr, vss)
Bd1_n d1_n 0 V = v(dith_1, vss) / v(vpwr, vss)
Ain [s_n d0_n d1_n] [ds dd0 dd1] tdc_adc
Adq0 dd0 ds null null dq0 dq0_b tdc_dff
Adq1 dd1 ds null null dq1 dq1_b tdc_dff
* control timing from START: delays of 0.5, 2.2, 3.0, 3.5, 5.5 and 6.0 ns
Ad05 ds ds05 tdc_d05
Ad22 ds ds22 tdc_d22
Ad30 ds22 ds30 tdc_d08
Ad35 ds30 ds35 tdc_d05
Ad55 ds35 ds55 tdc_d20
Ad60 ds55 ds60 tdc_d05
Atrk1 [ds22 ~ds30] trk1 tdc_and
Arst [ds35 ~ds55] rst tdc_and
Atrk2 [ds ~ds05] trk2 tdc_and
Actl [ds60 trk1 rst trk2 dq0 dq1] [win_n trk1_n rst_n trk2_n q0_n q1_n] tdc_dac
* the window integral in ps: C = 1 pF, I = 1 A x (START - STOP)/vdd inside the window
Bacc 0 acc I = v(win_n) * (v(start, vss) - v(stop, vss)) / v(vpwr, vss)
Cacc acc 0 1e-12
Racc acc 0 1e15                  $ a DC path only
Sacc acc 0 rst_n 0 tdc_sw
* s1: acc less the dither delay, sampled at the window's end; held: s1 copied at the next START rising edge
Es1 s1_in 0 VOL = 'v(acc) - delta_ps / 4 * (2 * v(q1_n) + v(q0_n))'
S1 s1_in s1 trk1_n 0 tdc_sw
C1 s1 0 1e-12
Eheld held_in 0 s1 0 1
S2 held_in held trk2_n 0 tdc_sw
C2 held 0 1e-12
* the 64 stages
Bc0 c_0 0 V = v(held) - (0 + 0.5 - n_tdc / 2) * delta_ps
Bc1 c_1 0 V = v(held) - (1 + 0.5 - n_tdc / 2) * delta_ps
Bc2 c_2 0 V = v(held) - (2 + 0.5 - n_tdc / 2) * delta_ps
Bc3 c_3 0 V = v(held) - (3 + 0.5 - n_tdc / 2) * delta_ps
Bc4 c_4 0 V = v(held) - (4 + 0.5 - n_tdc / 2) * delta_ps
Bc5 c_5 0 V = v(held) - (5 + 0.5 - n_tdc / 2) * delta_ps
Bc6 c_6 0 V = v(held) - (6 + 0.5 - n_tdc / 2) * delta_ps
Bc7 c_7 0 V = v(held) - (7 + 0.5 - n_tdc / 2) * delta_ps
Bc8 c_8 0 V = v(held) - (8 + 0.5 - n_tdc / 2) * delta_ps
Bc9 c_9 0 V = v(held) - (9 + 0.5 - n_tdc / 2) * delta_ps
Bc10 c_10 0 V = v(held) - (10 + 0.5 - n_tdc / 2) * delta_ps
Bc11 c_11 0 V = v(held) - (11 + 0.5 - n_tdc / 2) * delta_ps
Bc12 c_12 0 V = v(held) - (12 + 0.5 - n_tdc / 2) * delta_ps
Bc13 c_13 0 V = v(held) - (13 + 0.5 - n_tdc / 2) * delta_ps
Bc14 c_14 0 V = v(held) - (14 + 0.5 - n_tdc / 2) * delta_ps
Bc15 c_15 0 V = v(held) - (15 + 0.5 - n_tdc / 2) * delta_ps
Bc16 c_16 0 V = v(held) - (16 + 0.5 - n_tdc / 2) * delta_ps
Bc17 c_17 0 V = v(held) - (17 + 0.5 - n_tdc / 2) * delta_ps
Bc18 c_18 0 V = v(held) - (18 + 0.5 - n_tdc / 2) * delta_ps
Bc19 c_19 0 V = v(held) - (19 + 0.5 - n_tdc / 2) * delta_ps
Bc20 c_20 0 V = v(held) - (20 + 0.5 - n_tdc / 2) * delta_ps
Bc21 c_21 0 V = v(held) - (21 + 0.5 - n_tdc / 2) * delta_ps
Bc22 c_22 0 V = v(held) - (22 + 0.5 - n_tdc / 2) * delta_ps
Bc23 c_23 0 V = v(held) - (23 + 0.5 - n_tdc / 2) * delta_ps
Bc24 c_24 0 V = v(held) - (24 + 0.5 - n_tdc / 2) * delta_ps
Bc25 c_25 0 V = v(held) - (25 + 0.5 - n_tdc / 2) * delta_ps
Bc26 c_26 0 V = v(held) - (26 + 0.5 - n_tdc / 2) * delta_ps
Bc27 c_27 0 V = v(held) - (27 + 0.5 - n_tdc / 2) * delta_ps
Bc28 c_28 0 V = v(held) - (28 + 0.5 - n_tdc / 2) * delta_ps
Bc29 c_29 0 V = v(held) - (29 + 0.5 - n_tdc / 2) * delta_ps
Bc30 c_30 0 V = v(held) - (30 + 0.5 - n_tdc / 2) * delta_ps
Bc31 c_31 0 V = v(held) - (31 + 0.5 - n_tdc / 2) * delta_ps
Bc32 c_32 0 V = v(held) - (32 + 0.5 - n_tdc / 2) * delta_ps
Bc33 c_33 0 V = v(held) - (33 + 0.5 - n_tdc / 2) * delta_ps
Bc34 c_34 0 V = v(held) - (34 + 0.5 - n_tdc / 2) * delta_ps
Bc35 c_35 0 V = v(held) - (35 + 0.5 - n_tdc / 2) * delta_ps
Bc36 c_36 0 V = v(held) - (36 + 0.5 - n_tdc / 2) * delta_ps
Bc37 c_37 0 V = v(held) - (37 + 0.5 - n_tdc / 2) * delta_ps
Bc38 c_38 0 V = v(held) - (38 + 0.5 - n_tdc / 2) * delta_ps
Bc39 c_39 0 V = v(held) - (39 + 0.5 - n_tdc / 2) * delta_ps
Bc40 c_40 0 V = v(held) - (40 + 0.5 - n_tdc / 2) * delta_ps
Bc41 c_41 0 V = v(held) - (41 + 0.5 - n_tdc / 2) * delta_ps
Bc42 c_42 0 V = v(held) - (42 + 0.5 - n_tdc / 2) * delta_ps
Bc43 c_43 0 V = v(held) - (43 + 0.5 - n_tdc / 2) * delta_ps
Bc44 c_44 0 V = v(held) - (44 + 0.5 - n_tdc / 2) * delta_ps
Bc45 c_45 0 V = v(held) - (45 + 0.5 - n_tdc / 2) * delta_ps
Bc46 c_46 0 V = v(held) - (46 + 0.5 - n_tdc / 2) * delta_ps
Bc47 c_47 0 V = v(held) - (47 + 0.5 - n_tdc / 2) * delta_ps
Bc48 c_48 0 V = v(held) - (48 + 0.5 - n_tdc / 2) * delta_ps
Bc49 c_49 0 V = v(held) - (49 + 0.5 - n_tdc / 2) * delta_ps
Bc50 c_50 0 V = v(held) - (50 + 0.5 - n_tdc / 2) * delta_ps
Bc51 c_51 0 V = v(held) - (51 + 0.5 - n_tdc / 2) * delta_ps
Bc52 c_52 0 V = v(held) - (52 + 0.5 - n_tdc / 2) * delta_ps
Bc53 c_53 0 V = v(held) - (53 + 0.5 - n_tdc / 2) * delta_ps
Bc54 c_54 0 V = v(held) - (54 + 0.5 - n_tdc / 2) * delta_ps
Bc55 c_55 0 V = v(held) - (55 + 0.5 - n_tdc / 2) * delta_ps
Bc56 c_56 0 V = v(held) - (56 + 0.5 - n_tdc / 2) * delta_ps
Bc57 c_57 0 V = v(held) - (57 + 0.5 - n_tdc / 2) * delta_ps
Bc58 c_58 0 V = v(held) - (58 + 0.5 - n_tdc / 2) * delta_ps
Bc59 c_59 0 V = v(held) - (59 + 0.5 - n_tdc / 2) * delta_ps
Bc60 c_60 0 V = v(held) - (60 + 0.5 - n_tdc / 2) * delta_ps
Bc61 c_61 0 V = v(held) - (61 + 0.5 - n_tdc / 2) * delta_ps
Bc62 c_62 0 V = v(held) - (62 + 0.5 - n_tdc / 2) * delta_ps
Bc63 c_63 0 V = v(held) - (63 + 0.5 - n_tdc / 2) * delta_ps
Acmp [
+ c_0 c_1 c_2 c_3 c_4 c_5 c_6 c_7 c_8 c_9 c_10 c_11 c_12 c_13 c_14 c_15 c_16 c_17 c_18 c_19 c_20 c_21
+ c_22 c_23 c_24 c_25 c_26 c_27 c_28 c_29 c_30 c_31 c_32 c_33 c_34 c_35 c_36 c_37 c_38 c_39 c_40 c_41
+ c_42 c_43 c_44 c_45 c_46 c_47 c_48 c_49 c_50 c_51 c_52 c_53 c_54 c_55 c_56 c_57 c_58 c_59 c_60 c_61
+ c_62 c_63
+ ] [
+ t_0 t_1 t_2 t_3 t_4 t_5 t_6 t_7 t_8 t_9 t_10 t_11 t_12 t_13 t_14 t_15 t_16 t_17 t_18 t_19 t_20 t_21
+ t_22 t_23 t_24 t_25 t_26 t_27 t_28 t_29 t_30 t_31 t_32 t_33 t_34 t_35 t_36 t_37 t_38 t_39 t_40 t_41
+ t_42 t_43 t_44 t_45 t_46 t_47 t_48 t_49 t_50 t_51 t_52 t_53 t_54 t_55 t_56 t_57 t_58 t_59 t_60 t_61
+ t_62 t_63
+ ] tdc_cmp
Aout [
+ t_0 t_1 t_2 t_3 t_4 t_5 t_6 t_7 t_8 t_9 t_10 t_11 t_12 t_13 t_14 t_15 t_16 t_17 t_18 t_19 t_20 t_21
+ t_22 t_23 t_24 t_25 t_26 t_27 t_28 t_29 t_30 t_31 t_32 t_33 t_34 t_35 t_36 t_37 t_38 t_39 t_40 t_41
+ t_42 t_43 t_44 t_45 t_46 t_47 t_48 t_49 t_50 t_51 t_52 t_53 t_54 t_55 t_56 t_57 t_58 t_59 t_60 t_61
+ t_62 t_63
+ ] [
+ tn_0 tn_1 tn_2 tn_3 tn_4 tn_5 tn_6 tn_7 tn_8 tn_9 tn_10 tn_11 tn_12 tn_13 tn_14 tn_15 tn_16 tn_17
+ tn_18 tn_19 tn_20 tn_21 tn_22 tn_23 tn_24 tn_25 tn_26 tn_27 tn_28 tn_29 tn_30 tn_31 tn_32 tn_33
+ tn_34 tn_35 tn_36 tn_37 tn_38 tn_39 tn_40 tn_41 tn_42 tn_43 tn_44 tn_45 tn_46 tn_47 tn_48 tn_49
+ tn_50 tn_51 tn_52 tn_53 tn_54 tn_55 tn_56 tn_57 tn_58 tn_59 tn_60 tn_61 tn_62 tn_63
+ ] tdc_out
Bt0 therm_0 vss V = v(tn_0) * v(vpwr, vss)
Bt1 therm_1 vss V = v(tn_1) * v(vpwr, vss)
Bt2 therm_2 vss V = v(tn_2) * v(vpwr, vss)
Bt3 therm_3 vss V = v(tn_3) * v(vpwr, vss)
Bt4 therm_4 vss V = v(tn_4) * v(vpwr, vss)
Bt5 therm_5 vss V = v(tn_5) * v(vpwr, vss)
Bt6 therm_6 vss V = v(tn_6) * v(vpwr, vss)
Bt7 therm_7 vss V = v(tn_7) * v(vpwr, vss)
Bt8 therm_8 vss V = v(tn_8) * v(vpwr, vss)
Bt9 therm_9 vss V = v(tn_9) * v(vpwr, vss)
Bt10 therm_10 vss V = v(tn_10) * v(vpwr, vss)
Bt11 therm_11 vss V = v(tn_11) * v(vpwr, vss)
Bt12 therm_12 vss V = v(tn_12) * v(vpwr, vss)
Bt13 therm_13 vss V = v(tn_13) * v(vpwr, vss)
Bt14 therm_14 vss V = v(tn_14) * v(vpwr, vss)
Bt15 therm_15 vss V = v(tn_15) * v(vpwr, vss)
Bt16 therm_16 vss V = v(tn_16) * v(vpwr, vss)
Bt17 therm_17 vss V = v(tn_17) * v(vpwr, vss)
Bt18 therm_18 vss V = v(tn_18) * v(vpwr, vss)
Bt19 therm_19 vss V = v(tn_19) * v(vpwr, vss)
Bt20 therm_20 vss V = v(tn_20) * v(vpwr, vss)
Bt21 therm_21 vss V = v(tn_21) * v(vpwr, vss)
Bt22 therm_22 vss V = v(tn_22) * v(vpwr, vss)
Bt23 therm_23 vss V = v(tn_23) * v(vpwr, vss)
Bt24 therm_24 vss V = v(tn_24) * v(vpwr, vss)
Bt25 therm_25 vss V = v(tn_25) * v(vpwr, vss)
Bt26 therm_26 vss V = v(tn_26) * v(vpwr, vss)
Bt27 therm_27 vss V = v(tn_27) * v(vpwr, vss)
Bt28 therm_28 vss V = v(tn_28) * v(vpwr, vss)
Bt29 therm_29 vss V = v(tn_29) * v(vpwr, vss)
Bt30 therm_30 vss V = v(tn_30) * v(vpwr, vss)
Bt31 therm_31 vss V = v(tn_31) * v(vpwr, vss)
Bt32 therm_32 vss V = v(tn_32) * v(vpwr, vss)
Bt33 therm_33 vss V = v(tn_33) * v(vpwr, vss)
Bt34 therm_34 vss V = v(tn_34) * v(vpwr, vss)
Bt35 therm_35 vss V = v(tn_35) * v(vpwr, vss)
Bt36 therm_36 vss V = v(tn_36) * v(vpwr, vss)
Bt37 therm_37 vss V = v(tn_37) * v(vpwr, vss)
Bt38 therm_38 vss V = v(tn_38) * v(vpwr, vss)
Bt39 therm_39 vss V = v(tn_39) * v(vpwr, vss)
Bt40 therm_40 vss V = v(tn_40) * v(vpwr, vss)
Bt41 therm_41 vss V = v(tn_41) * v(vpwr, vss)
Bt42 therm_42 vss V = v(tn_42) * v(vpwr, vss)
Bt43 therm_43 vss V = v(tn_43) * v(vpwr, vss)
Bt44 therm_44 vss V = v(tn_44) * v(vpwr, vss)
Bt45 therm_45 vss V = v(tn_45) * v(vpwr, vss)
Bt46 therm_46 vss V = v(tn_46) * v(vpwr, vss)
Bt47 therm_47 vss V = v(tn_47) * v(vpwr, vss)
Bt48 therm_48 vss V = v(tn_48) * v(vpwr, vss)
Bt49 therm_49 vss V = v(tn_49) * v(vpwr, vss)
Bt50 therm_50 vss V = v(tn_50) * v(vpwr, vss)
Bt51 therm_51 vss V = v(tn_51) * v(vpwr, vss)
Bt52 therm_52 vss V = v(tn_52) * v(vpwr, vss)
Bt53 therm_53 vss V = v(tn_53) * v(vpwr, vss)
Bt54 therm_54 vss V = v(tn_54) * v(vpwr, vss)
Bt55 therm_55 vss V = v(tn_55) * v(vpwr, vss)
Bt56 therm_56 vss V = v(tn_56) * v(vpwr, vss)
Bt57 therm_57 vss V = v(tn_57) * v(vpwr, vss)
Bt58 therm_58 vss V = v(tn_58) * v(vpwr, vss)
Bt59 therm_59 vss V = v(tn_59) * v(vpwr, vss)
Bt60 therm_60 vss V = v(tn_60) * v(vpwr, vss)
Bt61 therm_61 vss V = v(tn_61) * v(vpwr, vss)
Bt62 therm_62 vss V = v(tn_62) * v(vpwr, vss)
Bt63 therm_63 vss V = v(tn_63) * v(vpwr, vss)
.model tdc_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model tdc_cmp adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model tdc_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12)
.model tdc_d05 d_buffer(rise_delay=0.5e-9 fall_delay=0.5e-9)
.model tdc_d08 d_buffer(rise_delay=0.8e-9 fall_delay=0.8e-9)
.model tdc_d20 d_buffer(rise_delay=2.0e-9 fall_delay=2.0e-9)
.model tdc_d22 d_buffer(rise_delay=2.2e-9 fall_delay=2.2e-9)
.model tdc_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model tdc_dac dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)
.model tdc_out dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)
.model tdc_sw sw(vt=0.5 vh=0 ron=1 roff=1e12)
.ends behav_tdc
