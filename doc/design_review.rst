Hairline-Clock — the project's review table
===========================================


Each finding of the design review of the plan, of the review of release 1 (R1 to R8, and its minor items), of
the review of the revised plan (P1 to P5), and each case of the second review of the plan, with the test or
run that covers it, its last result and the run that gave it. "The run of record" below is ``make test`` (the
README's test command: ``signoff run`` on each configuration) on a clean clone with an empty HOME, 2026-12-21 21:51-22:13
UTC, at commit 7fd79fe (verdict OPEN: all that fails is on signoff/pending), the run that README.md's results table
names; figures are given at tt_027C_1v80, ss_125C_1v71, ss_n40C_1v71 and ff_n40C_1v89 in that order. A figure "by
hand" names its command and date. Random-jitter figures are estimates. These results are release 2's, on the
oscillator core's schematic; release 3's run of record, with the core extracted from its layout, gives every row of
this table that is a row of the sign-off its figure at each corner in README.md's results table (generated from
that run).

The design review of the plan
-----------------------------

.. list-table::
   :header-rows: 1

   * - finding
     - the test or run that covers it
     - last result
     - run
   * - O1 — Johnson /8 powers up in its illegal ring
     - blocks bench: benches/div_join.sp starts hc_div8 from each of its 16 states (div8_join_max_clk); row review_o1_divider_start (own, <= 5 clocks, every corner); rtl bench: illegal_jstate_refused, divider_stuck_illegal
     - 5, 5, 5, 5 clocks; rtl cases pass
     - the run of record
   * - O2 — TDC dead zone makes a limit cycle
     - the loop model with the real logic, rj_ps with the dither on, and rj_nodither_ps with it off (blocks bench, benches/meas_loop_model.py); the dither delays themselves: review_case3_dither
     - rj_ps 0.526, 1.08, 0.558, 0.467 ps with dither; 0.732, 0.782, 0.665, 0.598 ps without (estimates)
     - the run of record
   * - O3 — tail-less pair cannot start with margin
     - blocks bench: benches/osc_startup.sp at bands 0, 31, 32 and 63 (startup_gain, with bank losses); row review_o3_startup (own, >= 2.5, every corner)
     - 3.94, 2.7, 3.06, 4.36
     - the run of record
   * - O4 / L2 — one 4 GHz retime cannot hold the /32 edge
     - blocks bench: benches/retime_margin.sp and retime_aperture.sp at -40 C, the corner's temperature and 125 C (retime_margin_min_ps); row review_o4_retime (own, >= 40 ps, every corner)
     - met: 93.1, 48.5, 48.5, 44.6 ps (hc_div2's outputs from their own inverters and hc_retime's slave on clk, this issue; -10.9 ps at both ss corners before)
     - the run of record
   * - O5 — the vernier has not decided by ref falling; d = 2.5; capture is not lock
     - decide_ns at a near-tie (blocks bench, benches/meas_tdc.py: a pilot conversion bisected to within 0.1 ps of a code boundary; row review_o5_decide, <= 4 ns); the rtl bench's d = 2.5 step cases; the lock rows from the settling run (100 ps start, last 10 of 40 cycles)
     - decide 0.257, 0.38, 0.568, 0.194 ns; lock_corners 9.7, 22.9, 15.7, 4.9 ps
     - the run of record
   * - L1 / B3 — coarse bank overlap against fine step
     - the tuning rows tuning_low, tuning_high, band_overlap and fine_step at every corner (blocks bench)
     - f_low 3.52, 3.27, 3.28, 3.8 GHz; f_high 4.48, 4.28, 4.32, 4.71 GHz; overlap 61.7, 51.8, 50.7, 69.9 %; fine step 369, 365, 370, 373 kHz
     - the run of record
   * - L1 / B3, drawn core — binary weights lost
     - bands bench: each bit's carries and every pair reaching 3.90-4.10 GHz (row band_overlap_carries, >= 30 %)
     - 60.8, 50.6, 49.8, 68.2 % (20.8 % before the fix)
     - clean-clone CI of 6cd7d04
   * - L3 — TDC span smaller than the mode changes' phase excursions
     - the model with the real logic: hold with 1.5 MHz of drift and resume (review_l3_resume, review_l3_relock), the FLL preset (review_b4_fll); rtl bench: integrator_holds_at_end_stops, hold_and_resume, hold_mode; tdc_span row
     - lol after resume 0, 0, 0, 0; relock 4.41, 4.06, 4.29, 5.11 us; span 368, 473, 400, 305 ps
     - the run of record
   * - L4 — a lost or glitching reference can't be seen or held over
     - the model with the real logic: the reference stopped for 3 us and a burst of 12 glitches (review_l4_stopped, review_l4_glitched, review_l4_relock); rtl bench: reference_stopped, reference_glitched, reference_single_glitch, reference_far_off; hc_refin's hysteresis (refin_hyst_mv)
     - lol raised 1, 1, 1, 1 (stopped), 1, 1, 1, 1 (glitched); relock 3.41, 3.41, 3.39, 3.4 us; hysteresis 197, 149, 355, 213 mV
     - the run of record
   * - L5 — lvt followers out of headroom at 1.71 V
     - the psrr row at every corner; the follower gate's headroom, row review_l5_headroom (own, >= 0.25 V)
     - psrr 48.5, 46.3, 47.8, 49.4 dB; headroom 0.403, 0.345, 0.27, 0.478 V
     - the run of record
   * - B1 — 1.8 V clock buffers break the supply-jitter row
     - the supply_jitter row from the model, each path's line printed (sij_osc_pp_ps, sij_loop_pp_ps, sij_tdc_pp_ps, sij_buf_pp_ps, with their phases); the clock rail's rejection, row review_b1_vclk (own, >= 25 dB); the planted fault vref_filter_on_vdd
     - sij 0.314, 0.972, 0.413, 1.24 ps p-p; clock rail 31.6, 28, 32.6, 32.6 dB; the fault vref_filter_on_vdd caught (its four blocks runs, two at a time)
     - the run of record
   * - B4 — lock time left out frequency pull-in
     - the lock_time row (the model's 8 cold starts with the real sequencer, worst); review_b4_fll (model), review_b4_lock_rtl and review_b4_fll_rtl (the rtl bench's cold starts at the four corners' figures)
     - lock 12.8, 12.7, 12.8, 12.8 us; FLL residual 2.95, 2.44, 2.79, 2.42 MHz; RTL cold lock 12.7 us, residual 1.8 MHz
     - the run of record
   * - B5 — benches do not fit a two-hour CI
     - CI's own timing: report/ci_report.py prints each bench's wall time at each corner and each sign-off check's minutes
     - met: make test took 21 min (the spec check 15.4, the faults check 5.9); blocks 6.9-7.5, settle 7.2-9.5, loop 7.3-10.2, tdc 1.2-1.5 min a corner under full load (125 min in the previous run of record, commit 4367ad1)
     - the run of record

The review of release 1
-----------------------

.. list-table::
   :header-rows: 1

   * - finding
     - the test or run that covers it
     - last result
     - run
   * - R1 — eight of eleven cells have no junction capacitance
     - tests/test_cells.py fails on any kit transistor in cells/ without ad, as, pd and ps; every figure measured again (the run of record)
     - passes; hc_div2 toggles to 6, 5, 5, 8 GHz
     - pytest and the run of record
   * - R2 — the tank swings past the 1.8 V devices' rating
     - the locked row tank_peak (benches/osc_peak.sp: hc_dco on its real supply chain at bands 0, 31, 32 and 63, each at the fine code that peaks higher); the tail set per band range from the band code (hc_osc_core, band_5)
     - 1.75, 1.59, 1.63, 1.92 V (limit 1.95)
     - the run of record
   * - R3 — the TDC bench drives START and STOP as the loop never does
     - benches/tdc_ramp.sp drives them through hc_refin and hc_retime on hc_ldo_clk's rail; the tdc rows
     - step 9.42, 12.1, 10.3, 7.85 ps; span 368, 473, 400, 305 ps; ramp error 0.65, 0.65, 0.3, 0.3 LSB
     - the run of record
   * - R4 — the arbiter's decision time is measured far from a tie
     - decide_ns from a pilot conversion bisected by count to within 0.1 ps of a code boundary (benches/meas_tdc.py); row review_o5_decide
     - 0.257, 0.38, 0.568, 0.194 ns
     - the run of record
   * - R5 — neither regulator's stability is measured
     - loop-broken AC benches (Middlebrook's double injection): benches/reg_ldo_loop.sp over the running core's loads with fast off and on, benches/reg_clk_loop.sp from no load to 8 mA; rows review_r5_ldo_pm and review_r5_ldo_clk_pm (own, >= 45 deg)
     - hc_ldo 70.6, 72.4, 72, 70.4 deg; hc_ldo_clk 51.3, 51.1, 51.1, 50.9 deg
     - the run of record
   * - R6 — CI takes 77 minutes, the loop 50-55 minutes a corner, pytest 17
     - the loop's two runs as the benches settle and loop; the behavioural loop out of pytest; the blocks bench's measurements side by side within four simulator runs; CI prints each bench's time
     - met: the behavioural loop is out of pytest (10 s in all); the two runs are benches; CI 21 min on 8 cores
     - the run of record
   * - R7 — most measurement code has no test; the TDC post's tests are bounds
     - known-answer tests of meas_oscillator, meas_reference, meas_regulator, meas_divider, meas_phase_noise, tdc_post (tests/test_*.py): each shown failing on a factor of 2, a swapped edge or sign, a worst value picked in the other order, a missing or garbled input, by a local edit then undone
     - pass (pytest in the run of record)
     - the run of record
   * - R8 — the loop's presets are not what the oscillator sees before release
     - hc_cosim_top goes live when the filter has loaded its presets; the transistor run records the fine code on the bank from time 0 (held_fine_min, held_fine_max) and the rtl bench's presets_and_first_update case
     - the held fine code on the bank from time 0 equals the held code at every corner (held_fine_min = held_fine_max = fine: 72, 44, 69, 75 at the four corners); the first update comes at the conversion's release - 2 cycles, as the case states
     - the run of record
   * - Minor: duty cycle at the serialiser's input
     - row review_duty (own, 47-53 %, every corner): benches/buf_duty.sp, hc_dco at the 4.000 GHz codes on hc_ldo, its buffers on hc_ldo_clk, into 50 fF + 20 fF
     - met: 50.8, 50.6, 49.4, 49.5 % (hc_buf's first stage biased from its third stage's output, this issue; 46.3 % at ss_n40C_1v71 before)
     - the run of record
   * - Minor: coarse switch gates driven from vdd where start-up margin is 2 %
     - review_o3_startup at every corner (start-up is least at band 0)
     - 3.94, 2.7, 3.06, 4.36
     - the run of record
   * - Minor: a 50 ohm reference source with pad capacitance
     - benches/ref_pad.spice (50 ohm and 1 pF) with the slowest edge allowed (1 ns) in every bench that drives the reference: the reference, TDC, TDC noise, settle and loop decks
     - in use
     - the run of record
   * - Minor: the first closed-loop update's latency stated right
     - rtl bench presets_and_first_update (tb_cosim): the first update at the conversion's release - 2
     - passes
     - the run of record
   * - Minor: a planted logic fault that is a slip, not a deleted feature
     - tests/faults/endstop_pull_sign.patch (the end-stop pull's sign swapped) fails logic_bench
     - caught (the run of record's faults check)
     - the run of record
   * - Minor: the review table in the file the specification names
     - this file
     - —
     - —

The review of the revised plan
------------------------------

.. list-table::
   :header-rows: 1

   * - finding
     - the test or run that covers it
     - last result
     - run
   * - P1 — the loop bench cannot hold both runs in 30 minutes
     - the settle bench (behavioural oscillator and dividers fitted at the corner, the TDC bench's step control) and the loop bench (ten cycles); their wall times printed by CI
     - met: settle 7.2-9.5 min and loop 7.3-10.2 min a corner under full load (one probe; the locking code and K from runs of the chain on the loop's rails)
     - the run of record
   * - P2 — "fine-code change of the wrong sign" fails a healthy loop
     - lock_sign as worded: |STOP - START| falling every cycle from the third after release (benches/loop.py, wrong_sign_cycles; tests/test_loop.py: a falling run, the P2 case of a correct loop whose codes unwind, an inverted loop)
     - wrong_sign_cycles 0, 0, 0, 0
     - the run of record
   * - P3 — step_error_pct over the largest change passes a 36 % gain error
     - model_match as worded: the model from the transistor run's start and held frequency, RMS after the loop's delay as a share of the run's change (tests/test_loop.py: a model of gain 1.25 times reads about 23 %)
     - step_error_pct 0.655, 6.79, 6.57, 13.2 %
     - the run of record
   * - P4 — the CI total did not add up; 20 DNL samples of the ramp measure nothing
     - no fault on a loop or settle row; the circuit fault on a model row runs the blocks bench once a corner; tdc_dnl from each sample's pilot conversion, which places every code boundary (benches/tdc_post.py)
     - no fault on a loop or settle row; the model-row fault's four blocks runs, two at a time (the faults check 5.9 min); tdc_dnl: all 20 samples ran and read 0.83-1.68 LSB, not met (tdc_dnl_stretch)
     - the run of record
   * - P5 — no knob shared by every band meets tank_peak and keeps start-up gain
     - the pair's tail set per band range from the band code (hc_osc_core, band_5); tank_peak and review_o3_startup judged at bands 0, 31, 32 and 63
     - tank peak 1.75, 1.59, 1.63, 1.92 V; start-up 3.94, 2.7, 3.06, 4.36
     - the run of record

The second review of the plan
-----------------------------

.. list-table::
   :header-rows: 1

   * - case
     - what was done
     - the test that keeps it
     - last result
   * - 1 — a stopped oscillator reads as locked at exactly 4.000 GHz
     - hc_lock_det: a flop toggled by each /32 edge and sampled on clk_dig; if it stops changing for 4 cycles, lock clears and lol rises; an oscillator that never starts fails band search with a status bit
     - rtl bench: oscillator_stopped, oscillator_never_starts (tb_modes, tb_acquire)
     - pass (the run of record)
   * - 2 — with the integrator held at the end stop, the loop may not pull in after the FLL
     - a fixed pull of 40 fine LSB (about 12 MHz) towards lock at an end stop, removed back in range
     - rtl bench: endstop_pull_in_slow and _fast; the planted fault endstop_pull_sign (the pull's sign swapped)
     - rtl bench passes; endstop_pull_sign caught (the run of record)
   * - 3 — dither in whole TDC steps does not remove the dead zone
     - dither delays of 0, 1/4, 1/2 and 3/4 of the step from the vernier's own elements, added back with two fractional bits
     - review_case3_dither (own, <= 0.1 LSB); rtl bench dither_timing; rj_ps with and without dither (O2)
     - 0.0222, 0.0279, 0.0147, 0.0107 LSB
   * - 4 — the reference buffer on the raw supply puts its ripple on START
     - START has its own hc_refin on vclk; the logic's clock keeps one on vdd
     - review_case4_start (own, <= 0.6 ps): START's movement for 20 mV at 1 MHz, the slowest edge
     - 0.178, 0.244, 0.389, 0.122 ps
