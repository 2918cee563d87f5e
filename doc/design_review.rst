Hairline-Clock — the project's review table
===========================================


Each finding of the design review of the plan, and each case of the second review of the plan, with the
test or run that covers it, its last result and the run that gave it. "signoff run" below is
``signoff run signoff/hairline.toml`` of 2026-12-21 00:02 UTC at commit 5c7b4bf (verdict OPEN), the run named in
README.md's results table; a figure "by hand" names its command. Findings that belong to later releases
are listed as not covered yet; they are also on signoff/pending under a key of their own.

The design review of the plan
-----------------------------


.. list-table::
   :header-rows: 1

   * - finding
     - the test or run that covers it
     - last result
     - run
   * - O1 — Johnson /8 powers up in its illegal ring
     - blocks bench: benches/div_join.sp starts hc_div8 from each of the 16 states (figure div8_join_max_clk); row review_o1_divider_start (own row, <= 5 clocks, every corner)
     - met: 5 clocks at every corner
     - signoff run
   * - O2 — TDC dead zone makes a limit cycle
     - the edge model with and without dither (second release); meanwhile the dither delays themselves: tdc bench, dith1/2/3_lsb and row review_case3_dither (second review, case 3)
     - not covered yet (the model is the second release)
     - —
   * - O3 — tail-less pair cannot start with margin
     - blocks bench: benches/osc_startup.sp at bands 0 and 63 (figure startup_gain, with bank losses); row review_o3_startup (own row, >= 2.5, every corner)
     - met: 3.67 (tt), 2.55 (ss_125C_1v71), 2.81 (ss_n40C_1v71), 4.46 (ff_n40C_1v89)
     - signoff run
   * - O4 / L2 — one 4 GHz retime cannot hold the /32 edge
     - blocks bench: benches/retime_margin.sp and retime_aperture.sp over -40, the corner's and 125 C (figure retime_margin_min_ps); row review_o4_retime (own row, >= 40 ps, every corner)
     - met: 88.8 (tt), 68.3 (both ss), 52.9 ps (ff)
     - signoff run
   * - O5 — the vernier has not decided by ref falling; d = 2.5; capture is not lock
     - tdc bench's decide_ns (row review_o5_decide, own, <= 4 ns: half the 8 ns before the retime, every corner); the rtl bench's d = 2.5 step cases; the lock rows (a run from the locking codes, 100 ps start, last 10 of 41 cycles)
     - met: decide 0.19 (tt), 0.28 (ss_125C), 1.06 (ss_n40C), 0.13 ns (ff); lock_typical 18.1 ps at tt, lock_corners 17.5-36.1 ps
     - signoff run
   * - L1 / B3 — coarse bank overlap against fine step
     - the tuning rows tuning_low, tuning_high, band_overlap, fine_step at every corner
     - met at every corner: f_low 3.27-3.82 GHz, f_high 4.30-4.80 GHz, overlap 50.8-70.0 %, fine step 376-403 kHz
     - signoff run
   * - L3 — TDC span smaller than the mode changes' phase excursions
     - the integrator's hold at end stops is in the rtl bench (filter cases); model runs of hold-and-resume and cold start are the second release
     - partly: the hold is tested, rtl bench 0 failures of 19 cases; the model runs not covered yet
     - signoff run (rtl)
   * - L4 — a lost or glitching reference can't be seen or held over
     - hc_refin's hysteresis (blocks bench, refin_hyst_mv, plan >= 100 mV); the monitor, hold and its model and RTL runs are the second release
     - partly: hysteresis 197 (tt), 149 (ss_125C), 351 (ss_n40C), 212 mV (ff); the rest not covered yet
     - signoff run
   * - L5 — lvt followers out of headroom at 1.71 V
     - the psrr row at every corner (ss_n40C_1v71 is the case); blocks bench's ldo_headroom_v
     - met: psrr 46.4-49.4 dB; headroom 0.27 V at ss_n40C_1v71 (0.34-0.48 V elsewhere)
     - signoff run
   * - B1 — 1.8 V clock buffers break the supply-jitter row
     - the clock rail's rejection at 1 MHz (blocks bench, vclk_psrr_1mhz_db); row review_b1_vclk (own, >= 25 dB, every corner). The supply_jitter row itself is the model's (second release)
     - met: 32.1 (tt), 27.8 (ss_125C), 32.3 (ss_n40C), 32.9 dB (ff)
     - signoff run
   * - B4 — lock time left out frequency pull-in
     - the lock_time row from the model with the real sequencer (second release); the end-stop pull-in of the second review's case 2 is in the rtl bench
     - not covered yet (lock_time); case 2: rtl bench 0 failures of 19 (the end-stop cases pass); the planted fault no_endstop_pull is caught
     - signoff run (rtl)
   * - B5 — benches do not fit a two-hour CI
     - CI's own timing: ``report/ci_report.py`` prints each bench's wall time at each corner against its budget (blocks 20, loop 60, tdc 5 min)
     - within budget: blocks 11.2-12.6 min, loop 45.8-51.0 min, tdc 2.6-3.8 min a run (corners and 20 mismatch samples, from the run folders' file times)
     - signoff run


The second review of the plan
-----------------------------


The cases were found by reading the plan; each was checked here by the shortest simulation that shows it.

.. list-table::
   :header-rows: 1

   * - case
     - held for the plan?
     - what was done
     - the test that keeps it
     - last result
   * - 1 — a stopped oscillator reads as locked at exactly 4.000 GHz
     - yes, by reading: jstate frozen on a legal code reads as zero frequency error, and the /32-clocked reference monitor stops with it
     - not built yet: lock detection, the reference monitor and the FLL are the second release. The rule for them: a flop toggled by each /32 edge and sampled on clk_dig; if it stops changing for a few cycles, lock clears, lol rises, jstate counts are refused and acquisition restarts; an oscillator that fails to start must not pass band search
     - on signoff/pending (case_stopped_oscillator)
     - not built
   * - 2 — with the integrator held at the end stop, the loop may not pull in after the FLL
     - yes: at the 280 ps span, from 3 ns and 4 MHz slow, the phase went 3000 -> 3116 ps over the 3 us budget and never entered the TDC's range
     - fixed in hc_loop_filter: at an end stop a fixed pull of 40 fine LSB (about 12 MHz) towards lock, removed back in range; the integrator keeps its value
     - rtl bench: endstop_pull_in_slow and _fast (they fail without the pull: the planted fault no_endstop_pull)
     - rtl bench 0 failures of 19 (the end-stop cases pass); the planted fault no_endstop_pull is caught
   * - 3 — dither in whole TDC steps does not remove the dead zone
     - yes: whole steps are added back exactly, so the quantiser sees the same phase
     - fixed: the dither delays are 0, 1/4, 1/2, 3/4 of the step, built from the vernier's own elements so they follow it over corners, and added back with two fractional bits in hc_tdc_decode
     - tdc bench dith1/2/3_lsb and dither_error_lsb; row review_case3_dither (own, <= 0.1 LSB, every corner); rtl bench dither_timing
     - met: largest dither error 0.004 (tt), 0.043 (ss_125C), 0.044 (ss_n40C), 0.029 LSB (ff)
   * - 4 — the reference buffer on the raw supply puts its ripple on START
     - partly: the Schmitt's rising threshold is set by its NMOS stack, so START moved 2.5 ps peak to peak for 20 mV at 1 MHz with a 1 ns edge (not the 11 ps estimated)
     - fixed in the plan's wiring: START has its own hc_refin on vclk (levels/hc_pll.spice); the logic's clock keeps one on vdd. The input edge is stated: up to 1 ns (10-90 %)
     - blocks bench start_pp_vdd_ps and start_pp_vclk_ps (20 mV sine at 1 MHz through the clock regulator, the slowest edge); row review_case4_start (own, <= 0.6 ps, the plan's in-loop delay line, every corner)
     - met: START through hc_refin on vclk moves 0.19 (tt), 0.25 (ss_125C), 0.40 (ss_n40C), 0.16 ps (ff) peak to peak; on vdd it would move 2.74, 2.48, 0.31, 2.44 ps

