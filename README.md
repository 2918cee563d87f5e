# Hairline-Clock

Hairline-Clock is an all-digital PLL, integrable IP on SKY130. From a 125 MHz reference it makes the
4.000 GHz (x 32) transmit clock of an 8 Gb/s half-rate serialiser: an NMOS cross-coupled LC oscillator on
a replica-biased 0.8 V regulator, tuned by a 6-bit MIM coarse bank and a 127-cell switched-MOS fine bank;
two TSPC /2 stages and a self-correcting Johnson /8; a signed vernier TDC with quarter-step dither; and
the logic a chip team integrates (`hc_digital`): a start-up sequencer, band search, a frequency-locked
preset, a proportional-integral loop filter at 125 MHz, a loop-gain calibration, lock, loss-of-lock and
reference monitors, and a register port with acquisition, tracking and hold modes. The clock buffers and
retime flops sit on their own regulated clock rail. The specification, the plan and its design reviews are
the project's documents (specification, architecture, design review).

This is **release 3**: the oscillator core (the cross-coupled pair, the coarse MIM bank with its switches and
the fine bank with its drivers) is drawn by a klayout.db script, checked (DRC in the kit's KLayout deck and
Magic's full rules, LVS with Magic and Netgen), extracted (capacitance only) and put back into the loop: every
bench that includes the core simulates its extraction, and the loop model takes its tuning law, gain,
pushing, phase noise and code-update kick from those benches. The coarse bank is drawn as 63 identical units, so
that each bit switches 2^k units' capacitance once extracted, and the bands bench measures the band overlap
directly at the carries (row band_overlap_carries). The coil stays outside the drawn cell as its pi
model. Release 2 brought the logic, the edge-by-edge loop model with the real logic under cocotb, the loop's
two runs of the specification and the repairs from the design review of release 1.

```
 ref ─┬─[hc_refin, vdd]── ref_dig ──► logic clock (clk_dig = not ref_dig)
      └─[hc_refin, vclk]─[hc_retime]── START ─►┌─────────┐ therm[39:0]  ┌─ logic (rtl/), clk_dig ───────┐
                                               │ hc_tdc  │─────────────►│ decode · dither · PI filter   │
               dith[1:0] ─────────────────────►│ vernier │ (retimed at  │ (hc_digital; d = 2.5 cycles)  │
            ┌───────────────────────── STOP ──►└─────────┘  next ref↑)  └──┬──────────┬─────────────────┘
   [hc_retime x3: 1 → 2 → 4 GHz] ◄─ /32 ◄─[hc_div8]◄─[hc_div2]◄─[hc_div2]◄─┐ band[5:0]  fineb[126:0] (active low)
            ▲ clocks from the divider chain                                  │   │          │
            └──────────────────────────────────[hc_buf]◄────────────────────┤  ┌▼──────────▼──┐
          clk_p, clk_n ◄──[hc_buf] x2 ◄──────────────────────────────────────┴──┤ hc_osc_core  │◄─ hc_coil
          (serialiser, 70 fF each)                                             └──────▲───────┘
   hc_buf, hc_retime, START's hc_refin on vclk ◄─[hc_ldo_clk]◄─┐          vreg ◄─[hc_ldo]◄─[hc_bias] (vref)
```

Blocks are one file each in `cells/` (hand-written SPICE; the oscillator core and the TDC are written by
small generators beside them), the levels in `levels/` (`hc_dco`, `hc_pll`), the logic in `rtl/` (one
module a file, compile order in `rtl/hc_digital.f`), the benches and their measurement code in `benches/`
(plain ngspice decks beside the Python that runs them and works out the figures), the loop model in
`model/`, the reporting scripts (results table, CI report, plots) in `report/`, the tests in `tests/`
(inputs the project writes in `tests/cases/`, planted faults in `tests/faults/`), the sign-off
configuration in `signoff/` (`hairline.toml`: every row of the specification; `hairline_core.toml`: the drawn
core alone), the oscillator core's layout script in `layout/`, the review table and the plots in `doc/`, and
every design failure met on the way in `notes/failures.md`.

## Results

The table below is written by `report/results_table.py` (its generator) from the run of record: `make test`
on a clean clone with an empty HOME, which runs `signoff run` on each configuration in `signoff/` (it names
the run, its date and commit). The oscillator core is simulated as extracted from its layout (capacitance
only); every other block is its schematic transistor netlist. The table's last column names each figure's run,
its source and the netlist it rests on:
the blocks bench's transistor benches, the loop model (with the real logic under cocotb, its parameters from
the blocks bench of the same run and corner), the settling run or the ten-cycle transistor run. Random-jitter
figures are estimates. Rows not met or not built are listed with their reasons in `signoff/pending`, which CI
prints.

**Release 3, the drawn core extracted.** The clean-clone CI of commit 6cd7d04 (`.ci/run` with an empty HOME,
started 2026-12-22 23:13 UTC on this machine, the figures as its benches printed them in
`build/signoff/hairline/spec/`) ran every bench at every corner on the core's extraction (its fourth drawing); at
tt, ss_125C_1v71, ss_n40C_1v71 and ff_n40C_1v89:

| row | limit | tt | ss_125C | ss_n40C | ff_n40C | source |
|---|---|---|---|---|---|---|
| tuning_low (GHz) | <= 3.90 | 3.525 | 3.294 | 3.305 | 3.789 | blocks bench, core extracted |
| tuning_high (GHz) | >= 4.10 | 4.395 | 4.213 | 4.254 | 4.590 | blocks bench, core extracted |
| band_overlap (%) | >= 30 | 67.0 | 57.4 | 57.0 | 74.7 | blocks bench, core extracted: the tuning law through six anchor bands, and the carry 31 -> 32 |
| band_overlap_carries (%) | >= 30 | 60.8 | 50.6 | 49.8 | 68.2 | bands bench, core extracted, on its regulators: every carry of bits 0-5 in each half and every pair reaching 3.90-4.10 GHz, one transient a code |
| fine_step (kHz) | <= 500 | 383.8 | 370.1 | 384.2 | 388.8 | blocks bench, core extracted |
| tank_peak (V) | <= 1.95 | 1.774 | 1.599 | 1.641 | 1.940 | blocks bench, core extracted, on its regulator |
| psrr (dB) | >= 30 | 48.5 | 46.3 | 47.8 | 49.2 | blocks bench, core extracted |
| review_o3_startup | >= 2.5 | 3.94 | 2.67 | 3.09 | 4.37 | blocks bench, core extracted |
| jitter (ps, an estimate) | <= 2.0 | 0.536 | 0.979 | 0.564 | 0.527 | model, parameters from the blocks bench on the extraction |
| supply_jitter (ps) | <= 3.0 | 0.295 | 0.822 | 0.406 | 0.846 | model, same |
| ref_spur (dBc) | <= -40 | -122.6 | -104.0 | -112.4 | -127.7 | model, same |
| bandwidth (MHz) | 1.0-2.0 | 1.45 | 1.44 | 1.50 | 1.52 | model, same |
| peaking (dB) | <= 1.5 | 0.90 | 0.97 | 0.83 | 0.93 | model, same |
| lock_time (us) | <= 20 | 12.78 | 12.75 | 12.75 | 12.82 | model with the real logic, same |
| lock_typical, lock_corners (ps) | <= 40 | 11.1 | 22.1 | 13.9 | 4.8 | settling run, oscillator fitted to the extraction |
| lock_count, lock_sign | = 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | transistor run, core extracted |
| model_match (%) | <= 20 | 1.69 | 5.05 | 6.78 | 3.84 | model against the transistor run |
| power (mW, at tt) | <= 50 | 29.7 | - | - | - | transistor run, core extracted, plus the logic |
| core_tuning (MHz, signoff/hairline_core.toml) | >= 0 | 295.5 | 112.5 | 153.7 | 110.8 | core bench, core extracted (signoff run in the same CI, 2026-12-23 01:02 UTC: SIGNOFF PASS, DRC and LVS pass, the layout fault caught, area 25,312 um2, wiring 1,555 fF) |

The tank peak at ff_n40C_1v89 (band 31, fine 0) keeps 10 mV to its limit, where the third drawing kept 22 mV: band 31
there runs at 4117.0 MHz and swings 3.858 V p-p, against 4100.6 MHz and 3.837 V on the third drawing (the bands
bench, on the core's regulators), as its lower bits now switch out their whole weight and the fixed capacitor is
smaller.

The TDC rows (its bench holds no core) read step 9.42 / 12.09 / 10.31 / 7.85 ps, span 368 / 473 / 400 / 305 ps and
ramp error 0.65 / 0.65 / 0.30 / 0.30 LSB in the same run, and the logic bench 0 failures. The table below is generated
from the same run (`make table` after `make test`), with the drawn core's configuration under it.

<!-- results:begin (generated by report/results_table.py) -->

Run: `signoff run signoff/hairline.toml`, 2026-12-23 01:01 UTC, at commit 6cd7d04 (the tree as committed then); verdict OPEN. Netlist: hc_osc_core extracted from its drawn layout (capacitance only), every other block its schematic. Each row names the run that made its figure and its source; random-jitter figures are estimates. Open rows are listed, with their reasons, in signoff/pending.

A figure marked * is the one its bench printed at that corner in this run where signoff took no value for the row (a row is voided at every corner when its bench exits 1 at one of them); its status is the row's.

| row | figure | limit | tt_027C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 | status | run and source |
|---|---|---|---|---|---|---|---|---|
| tuning_low | blocks.f_low_ghz | <= 3.9 GHz | 3.525 | 3.294 | 3.305 | 3.789 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| tuning_high | blocks.f_high_ghz | >= 4.1 GHz | 4.395 | 4.213 | 4.254 | 4.59 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| band_overlap | blocks.band_overlap_pct | >= 30 % | 66.99 | 57.44 | 57.01 | 74.67 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| fine_step | blocks.fine_step_khz | <= 500 kHz | 383.8 | 370.1 | 384.2 | 388.8 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| tank_peak | blocks.tank_peak_v | <= 1.95 V | 1.774 | 1.599 | 1.641 | 1.94 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| psrr | blocks.psrr_min_db | >= 30 dB | 48.47 | 46.34 | 47.81 | 49.24 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| tdc_step | tdc.step_ps | <= 20 ps | 9.417 | 12.09 | 10.31 | 7.854 | pass | tdc bench: transistors (schematic) |
| tdc_span | tdc.span_ps | >= 256.4 ps | 368.2 | 472.8 | 399.9 | 304.7 | pass | tdc bench: transistors (schematic) |
| tdc_ramp | tdc.ramp_error_lsb | <= 1.5 LSB | 0.65 | 0.65 | 0.3 | 0.3 | pass | tdc bench: transistors (schematic) |
| tdc_dnl | tdc.dnl_max_lsb | <= 0.5 LSB | 1.684 (worst of 20 samples) | - | - | - | stretch, missed | tdc bench: transistors (schematic) |
| jitter | blocks.rj_ps | <= 2 ps | 0.5357 | 0.9789 | 0.5638 | 0.5267 | pass | model with the real logic, parameters from this blocks run (hc_osc_core extracted from its layout, the rest schematic); an estimate |
| jitter_stretch | blocks.rj_ps | <= 1.5 ps | 0.5357 | 0.9789 | 0.5638 | 0.5267 | stretch, met | model with the real logic, parameters from this blocks run (hc_osc_core extracted from its layout, the rest schematic); an estimate |
| supply_jitter | blocks.sij_pp_ps | <= 3 ps | 0.2954 | 0.8217 | 0.4061 | 0.8458 | pass | model with the real logic, parameters from this blocks run (hc_osc_core extracted from its layout, the rest schematic) |
| ref_spur | blocks.spur_dbc | <= -40 dBc | -122.6 | -104 | -112.4 | -127.7 | pass | model with the real logic, parameters from this blocks run (hc_osc_core extracted from its layout, the rest schematic) |
| bandwidth | blocks.bw_mhz | >= 1 and <= 2 MHz | 1.448 | 1.443 | 1.5 | 1.522 | pass | model with the real logic, parameters from this blocks run (hc_osc_core extracted from its layout, the rest schematic) |
| peaking | blocks.peaking_db | <= 1.5 dB | 0.903 | 0.9728 | 0.825 | 0.9345 | pass | model with the real logic, parameters from this blocks run (hc_osc_core extracted from its layout, the rest schematic) |
| lock_time | blocks.lock_us | <= 20 us | 12.78 | 12.75 | 12.75 | 12.82 | pass | model with the real logic, parameters from this blocks run (hc_osc_core extracted from its layout, the rest schematic) |
| power | loop.power_mw | <= 50 mW | 29.66 | - | - | - | pass | transistor run: every analog block, ten cycles, real logic (hc_osc_core extracted from its layout, the rest schematic) |
| lock_typical | settle.phase_error_ps | <= 40 ps | 11.1 | - | - | - | pass | settling run: behavioural oscillator and dividers fitted at the corner, other blocks transistors, real logic (hc_osc_core extracted from its layout, the rest schematic) |
| lock_corners | settle.phase_error_ps | <= 40 ps | 11.1 | 22.1 | 13.9 | 4.8 | pass | settling run: behavioural oscillator and dividers fitted at the corner, other blocks transistors, real logic (hc_osc_core extracted from its layout, the rest schematic) |
| lock_count | loop.count_errors | <= 0  | 0 | 0 | 0 | 0 | pass | transistor run: every analog block, ten cycles, real logic (hc_osc_core extracted from its layout, the rest schematic) |
| lock_sign | loop.wrong_sign_cycles | <= 0  | 0 | 0 | 0 | 0 | pass | transistor run: every analog block, ten cycles, real logic (hc_osc_core extracted from its layout, the rest schematic) |
| model_match | loop.step_error_pct | <= 20 % | 1.69 | 5.048 | 6.779 | 3.841 | pass | model against the transistor run, same start and held frequency (hc_osc_core extracted from its layout, the rest schematic) |
| logic_bench | rtl.failures | <= 0  | 0 | - | - | - | pass | rtl bench: the logic's RTL under cocotb |
| logic_setup | flow.setup_slack_ns | >= 0 ns | not measured | - | - | - | fail, open (signoff/pending) | the logic's OpenROAD flow |
| logic_hold | flow.hold_slack_ns | >= 0 ns | not measured | - | - | - | fail, open (signoff/pending) | the logic's OpenROAD flow |
| logic_drc | flow.drc_violations | <= 0  | not measured | - | - | - | fail, open (signoff/pending) | the logic's OpenROAD flow |
| logic_lvs | flow.lvs_errors | <= 0  | not measured | - | - | - | fail, open (signoff/pending) | the logic's OpenROAD flow |
| logic_antenna | flow.antenna_violations | <= 0  | not measured | - | - | - | fail, open (signoff/pending) | the logic's OpenROAD flow |
| review_o1_divider_start | blocks.div8_join_max_clk | <= 5 clocks | 5 | 5 | 5 | 5 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| review_o3_startup | blocks.startup_gain | >= 2.5  | 3.937 | 2.669 | 3.094 | 4.37 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| review_o4_retime | blocks.retime_margin_min_ps | >= 40 ps | 93.14 | 48.5 | 48.5 | 44.57 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| review_o5_decide | blocks.tdc_decide_ns | <= 4 ns | 0.2566 | 0.3797 | 0.5678 | 0.1936 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| review_l5_headroom | blocks.ldo_headroom_v | >= 0.25 V | 0.4026 | 0.3449 | 0.2704 | 0.478 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| review_b1_vclk | blocks.vclk_psrr_1mhz_db | >= 25 dB | 31.62 | 27.96 | 32.59 | 32.62 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| review_r5_ldo_pm | blocks.ldo_pm_deg | >= 45 deg | 70.57 | 72.44 | 72.02 | 70.44 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| review_r5_ldo_clk_pm | blocks.ldo_clk_pm_deg | >= 45 deg | 51.3 | 51.13 | 51.08 | 50.93 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| review_duty | blocks.buf_duty_pct | >= 47 and <= 53 % | 51.03 | 50.78 | 49.42 | 49.34 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| review_case3_dither | blocks.tdc_dither_error_lsb | <= 0.1 LSB | 0.02219 | 0.02788 | 0.01471 | 0.01074 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| review_case4_start | blocks.start_pp_vclk_ps | <= 0.6 ps | 0.1779 | 0.2436 | 0.3892 | 0.1223 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| review_tdc_lock_vdd | blocks.tdc_lock_vdd_fs_per_mv | >= -15 and <= 15 fs/mV | 2.539 | 1.159 | 2.458 | 1.253 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| band_overlap_carries | bands.overlap_min_pct | >= 30 % | 60.83 | 50.61 | 49.85 | 68.19 | pass | bands bench: hc_dco held at each code on its supply chain, one transient a code (hc_osc_core extracted from its layout, the rest schematic) |
| review_b4_fll | blocks.fll_residual_mhz | <= 4 MHz | 2.735 | 2.264 | 2.243 | 3.584 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| review_l3_resume | blocks.l3_lol_after_resume | <= 0  | 0 | 0 | 0 | 0 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| review_l3_relock | blocks.l3_relock_us | <= 7 us | 4.376 | 4.056 | 4.152 | 4.712 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| review_l4_stopped | blocks.l4_stopped_lol | >= 1  | 1 | 1 | 1 | 1 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| review_l4_glitched | blocks.l4_glitched_lol | >= 1  | 1 | 1 | 1 | 1 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| review_l4_relock | blocks.l4_stopped_relock_us | <= 7 us | 3.368 | 3.424 | 3.416 | 3.352 | pass | blocks bench: transistor benches of each block (hc_osc_core extracted from its layout, the rest schematic) |
| review_b4_lock_rtl | rtl.cold_lock_us_max | <= 20 us | 12.74 | - | - | - | pass | rtl bench: the logic's RTL under cocotb |
| review_b4_fll_rtl | rtl.fll_residual_mhz_max | <= 4 MHz | 1.8 | - | - | - | pass | rtl bench: the logic's RTL under cocotb |
| review_cal_rtl | rtl.cal_gain_error_pct_max | <= 15 % | 4.158 | - | - | - | pass | rtl bench: the logic's RTL under cocotb |
| budget_logic_power | rtl.logic_power_mw | <= 1.8 mW | 1.657 | - | - | - | pass | rtl bench: the logic's RTL under cocotb |

Block figures that no row judges, from the same run:

| figure | what | tt_027C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|---|
| blocks.startup_gain | Oscillator start-up loop gain, least of bands 0, 31, 32 and 63 (plan: >= 2.5) | 3.937 | 2.669 | 3.094 | 4.37 |
| blocks.k_dco_khz | Fine step at 4.000 GHz (plan: 250-350 kHz) (kHz) | 341.7 | 333 | 343.3 | 346.7 |
| blocks.i_core_ma | Oscillator core current (mA) | 5.945 | 5.721 | 6.098 | 5.914 |
| blocks.pushing_mhz_per_v | Oscillator pushing at vreg (MHz/V) | -3.913 | -35.08 | -20.09 | -7.816 |
| blocks.pn_1mhz_dbc | Oscillator phase noise at 1 MHz (ISF and .noise), free running (dBc/Hz) | -118.9 | -118.1 | -120 | -120.1 |
| blocks.vreg_v | Oscillator supply vreg, loaded by the running core (V) | 0.8086 | 0.7989 | 0.7919 | 0.8127 |
| blocks.vreg_noise_nv_rthz | vreg noise at 1 MHz (plan: <= 30) (nV/rtHz) | 2.158 | 2.268 | 1.415 | 2.36 |
| blocks.vclk_psrr_1mhz_db | Clock rail rejection at 1 MHz (plan: >= 25) (dB) | 31.62 | 27.96 | 32.59 | 32.62 |
| blocks.div8_join_max_clk | Johnson /8: most clocks from any start state to the ring (plan: <= 5) (clocks) | 5 | 5 | 5 | 5 |
| blocks.retime_margin_min_ps | Least retime sampling margin, -40..125 C (plan: >= 40) (ps) | 93.14 | 48.5 | 48.5 | 44.57 |
| blocks.tdc_dither_error_lsb | Dither delays' largest error from d/4 (LSB) | 0.02219 | 0.02788 | 0.01471 | 0.01074 |
| blocks.tdc_decide_ns | Slowest arbiter decision after its STOP edge (ns) | 0.2566 | 0.3797 | 0.5678 | 0.1936 |
| loop.phase_start_ps | Transistor loop: STOP - START at release (ps) | 99.98 | 99.73 | 99.71 | 99.86 |
| loop.supply_power_mw | Transistor loop: 1.8 V supply power, locked (mW) | 28.01 | 24.56 | 23.1 | 32.83 |
| loop.logic_power_tt_mw | Logic power, OpenSTA at tt on the synthesised netlist (mW) | 1.657 | 1.657 | 1.657 | 1.657 |

The drawn core alone: `signoff run signoff/hairline_core.toml`, 2026-12-23 01:02 UTC, verdict PASS; DRC pass, LVS pass, extraction pass, planted faults pass. Area 25312 um2, wiring capacitance 1555 fF (every net, capacitance only).

| row | figure | limit | tt_027C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 | status | run and source |
|---|---|---|---|---|---|---|---|---|
| core_tuning | core.range_margin_mhz | >= 0 MHz | 295.5 | 112.5 | 153.7 | 110.8 | pass | core bench: hc_dco's coil, core and buffers, the core extracted from its layout |

<!-- results:end -->

## The drawn oscillator core (release 3)

![hc_osc_core as drawn](doc/layout.png)

`layout/hc_osc_core.py` draws hc_osc_core with klayout.db on the kit's GDS layers: its own transistors, MIM units,
poly resistors, taps, vias and wiring (no PCell, no device generator, no router); `make layout` writes
`build/gds/hc_osc_core.gds` (never committed) in about a second, and `layout/plot_layout.py` makes the picture
above. The floorplan (the script's docstring gives every band's place):

- the tank's axis of symmetry is vertical, tp on the left and tn on the right, on met5 straps whose tops, beside
  the pair, are where the coil (outside the cell, `cells/hc_coil.spice`) connects;
- the cross-coupled pair, 2 x 16 fingers of 6.5 um interleaved common-centroid about the axis with a dummy at each
  end and one tp/tn crossover on the axis; the fixed capacitor is two anti-parallel MIM halves (one top plate on
  tp, one on tn), so that each side sees the same plates; the tail (XMSW in 50 fingers of 20 um, XRU, XRL) above;
- the coarse bank: 63 identical units, so that each bit's switched capacitance is 2^k units once extracted. The
  switches are a stack of 63 islands on the axis (a unit's 2 fingers of 16 um along x, with its own two y strips);
  the MIMs stand in three columns a side under the straps, widened over them; each unit's x and y lines run at its
  own island's height to its own two plates. Units are filled in code order from the bottom, so a bit's islands are
  consecutive and its plates adjacent, joined only to each other; its bias resistors stand outside the straps
  beside one of its plates;
- the fine bank: each of the 127 cells an inverter beside its two MOS capacitors (one on each tank side, at mirror
  positions), codes 2m and 2m+1 at point-symmetric slots filling outward from the centre, so every code loads tp
  and tn alike and the switched capacitance's centroid stays put; the fineb lines climb from the bottom pins in
  staircases that cross nothing;
- the drivers of the coarse bank and the pins on the bottom edge; the controls on met1-met3, away from the tank.

Sign-off of the drawn core alone is its own configuration, `signoff/hairline_core.toml` (kind analog): DRC with
the kit's KLayout deck and Magic's full rules, LVS with Magic and Netgen (it matches; the extraction holds 751
MOSFETs, one a finger, which the comparison merges into the schematic's devices), the extraction
(capacitance only) and the row core_tuning on the core bench (`benches/core.py`: hc_dco's coil, the extracted core
and its three buffers with the serialiser's loads, at the lowest and highest codes and their neighbours), and the
layout's planted fault. Its results are in the table above, under the drawn core; `hairline.toml` gives the core
its layout key, so every bench that includes it (the oscillator's, the regulators' loaded by it, the phase noise,
the buffers, the kick, the loop and the settling run's fits) simulates the same extraction.

What the drawing cost and what was changed for it (each step in `notes/failures.md`, figures by `signoff extract`
and by hand at tt, 2026-12-22):

| drawing | MOSFETs | coupling capacitors | tp, tn wiring | osc_free at tt, against the schematic | what changed |
|---|---|---|---|---|---|
| first | 1,279 | 11,976 (8,001 between fine controls) | 212 fF each | 146 s against 15 s | drivers far from their cells; 8-finger coarse switches, 200-finger tail switch |
| second | 877 | 2,146 | 149 fF each | 2.35 x | each fine cell's driver beside it; tail above the pair; 4-finger coarse switches, 50-finger tail switch |
| third | 751 | 2,142 | 158 fF each (58 to vss) | 1.30 x | 2-finger coarse switches (126 devices, not 252), the core 32 um taller |
| fourth (this release) | 751 | 2,081 | 152 fF each (47 to vss) | 1.7 x (15.9 s against 9.3 s, one run alone; the third 20.4 s the same way) | the coarse bank as 63 identical units (above): the third's buses did not grow with a bit's units, and the least band overlap at a carry was 20.8 % |

The extracted tank carries ~130 fF a side more than the schematic's estimate of 20 fF, which lowered the range;
the fixed capacitor is centred on the extraction (two halves of 4.10 um a side, where release 2 had one square of 8.6 um)
so that the two tight ends, f_high at ss_125C_1v71 and f_low at ff_n40C_1v89, keep like margins (the core bench,
by hand: 112.5 and 110.8 MHz). The block benches keep ngspice's default sparse solver: KLU ran the first
drawing's extraction 2.3 times faster, but the third's no faster, and with it the tank-peak deck's DC point at
ff_n40C_1v89 went to 8e7 V on a coarse unit's bias node (notes/failures.md).
Runs by hand take the extraction too once `make extract` has written it (`build/extracted/`; `make main` does).

Not modelled, since the extraction is capacitance only: the wires' resistance (the coarse switches' staggered
contacts add an estimated 4-5 ohm to a switch of about 40 ohm), and each unit MIM's top plate contacted at one end.

## The loop's two runs, and the whole transistor loop

The specification's two runs stand in for a whole transistor loop under the sign-off (the specification,
The loop's two runs). Both start on the band, fine code and integrator at which the loop locks at the corner,
with the reference edge 100 ps (± 10 ps) from the lock point, and run the real logic (`hc_cosim_top` in
ngspice's d_cosim, on Icarus):

- **settle** (`benches/settle.py`): hc_dco's tuning near the locking code and the /32 edge's delay at the
  corner (short transistor runs), then the settling run — a behavioural oscillator and divider chain fitted to
  those (`benches/behav_dco_div.spice`: the /32 edge made from the integrated phase), every other block in
  transistors, 40 reference cycles after release; figure `phase_error_ps`, the largest |STOP − START| over the
  last 10.
- **loop** (`benches/loop.py`): the block figures the model needs (the TDC's transfer from its pilot
  conversion, the tuning near the locking code: hc_dco's code on ideal rails, then the chain from the tank to
  STOP on the loop's own regulators, which gives the code nearest f0 there and K as a fit over runs 12 codes
  either side), one probe of the whole loop held at that code (where STOP falls, the held frequency), then ten
  reference cycles after release with every analog block in transistors (`benches/loop_pll.sp`); figures
  `count_errors`, `wrong_sign_cycles`, `power_mw`, and `step_error_pct` from the model (`model/loop.py`,
  `step_response`) run from the same start, codes and held frequency.

In the run of record (`make test` on a clean clone, commit 7fd79fe, 2026-12-21 21:51-22:13 UTC; wall times under
the sign-off's full load on 8 cores, with a designer's block runs on about 3 more of them):

| figure | tt_027C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| settle.phase_error_ps: settling run: largest abs(STOP - START), last 10 of 40 cycles (ps; lock rows <= 40) | 9.7 | 22.9 | 15.7 | 4.9 |
| settle.phase_start_ps: settling run: STOP - START at release (ps) | 99.2 | 99.9 | 100.5 | 100.4 |
| settle.chain_stop_glitches: runts on STOP in the chain run | 0 | 0 | 0 | 0 |
| settle.wall_min: settle bench wall time (min) | 9.5 | 8.6 | 9.2 | 7.2 |
| loop.count_errors: transistor run: count errors (lock_count = 0) | 0 | 0 | 0 | 0 |
| loop.wrong_sign_cycles: transistor run: wrong-sign cycles (lock_sign = 0) | 0 | 0 | 0 | 0 |
| loop.power_mw: transistor run: power, supply and logic (mW; power row at tt <= 50) | 29.7 | 26.3 | 24.9 | 34.9 |
| loop.step_error_pct: model against the transistor run (%; model_match <= 20) | 0.65 | 6.79 | 6.57 | 13.2 |
| loop.phase_start_ps: transistor run: STOP - START at release (ps) | 99.8 | 99.7 | 99.8 | 100.7 |
| loop.fine and integ: held code and integrator preset | 72, 71.67 | 44, 43.98 | 69, 68.59 | 75, 75.31 |
| loop.k_dco_khz: K near the locking code on the loop's rails (kHz) | 318.6 | 314.5 | 317.6 | 320.2 |
| loop.wall_min: loop bench wall time (min) | 10.2 | 7.3 | 7.7 | 7.9 |

lock_typical, lock_corners, lock_count, lock_sign and model_match are met at every corner in this run. The
loop bench now finds the locking code and K on the loop's own rails from runs of the chain from the tank to
STOP (no TDC, a third of a probe's cost), so one probe of the whole deck is enough; before, with a second probe
and K from two probes, the same bench read step_error_pct 7.73 / 9.62 / 3.36 / 13.2 % (the previous run of
record, commit 4367ad1). ff_n40C_1v89 keeps the least margin: there a K reading scatters by about 0.18 MHz rms
a run while the rails recover from the start (notes/failures.md).

**The whole transistor loop** (`make main` at tt, `make loop-corners` at the other three; outside the
sign-off, one core a corner; each run writes its figures, or its failure, to `build/loop_record/CORNER.txt`):

| corner | command | tree | count_errors | wrong_sign_cycles | phase_error_ps (last 10 of 41) | phase_start_ps | power_mw | wall |
|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | `make main`'s command, 2026-12-21 23:37 UTC | b89e676 (uncommitted changes in docs and report scripts only) | 0 | 0 | 11.0 | 99.77 | 29.74 | 8.7 min |
| ss_125C_1v71 | `make loop-corners`' command, the same start | b89e676, as above | 0 | 0 | 30.9 | 99.72 | 26.32 | 8.4 min |
| ss_n40C_1v71 | as above | b89e676, as above | 0 | 0 | 15.2 | 99.78 | 24.93 | 8.8 min |
| ff_n40C_1v89 | as above | b89e676, as above | 0 | 0 | 12.1 | 100.73 | 34.88 | 9.8 min |

The four corners ran side by side, one process each (`HC_CORNER=C python3 -m benches.loop --cycles 41 --record
build/loop_record/C.txt`, the command that `make main` and `make loop-corners` run one corner at a time), on the
tree whose benches and cells are those of the run of record (commit 7fd79fe). Every corner locks with no count
error and no wrong-sign cycle, within 40 ps over the last 10 of 41 cycles. Release 1's records: 18.1 / 33.0 /
36.1 / 17.5 ps from 100 ps.

## Planted faults

Each is a patch in `tests/faults/` whose first lines say it is a deliberate test bug; the sign-off applies it
to a copy of the project and reruns the row or the check it names (a row at every corner).

| fault | slip | row that must fail | last result |
|---|---|---|---|
| tdc_swap | hc_tdc's START and STOP swapped where each pin enters its line (a circuit slip) | tdc_ramp | caught |
| vref_filter_on_vdd | hc_bias's vref filter capacitor on the vdd strap (a circuit slip that moves a model row) | supply_jitter | caught (its four blocks runs, two at a time) |
| endstop_pull_sign | the end-stop pull's sign swapped in the loop filter (a logic slip) | logic_bench | caught |
| fll_gate_no_start | the sequencer's clock enable for the FLL leaves out the cycle that starts it, so the FLL never begins (a logic slip) | logic_bench | caught |
| fine_code0_open | in the layout script's fine bank, `if not code` where `if code is None` was meant, so fine cell 0's wire and via onto its control line are not drawn (a layout slip; signoff/hairline_core.toml, the GDS remade from the patched script) | LVS of the drawn core | caught |
| fineb_gates_test_en | the scan test enable of the fine thermometer's clock gates tied high (the logic works; its power rises) | budget_logic_power | not run in CI since this release's last runs: signoff gives each of n faults 8 // n cores, and a fifth fault left the model-row fault one (signoff/pending, fault_fineb_gates_test_en); caught in the runs before |

The fault that release 2 first aimed at a model row,
hc_ldo's cascode gate on vdd, is no longer seen by supply_jitter and is not run (signoff/pending,
fault_ldo_cascode_gate).

## TDC differential nonlinearity (stretch row tdc_dnl)

The stretch row runs the tdc bench under 20 mismatch samples at tt. A sample runs the pilot conversion alone
(one transient, 0.6-0.9 minutes): every code boundary is placed from each stage's START and STOP tap crossings
and each arbiter's latch, so the code widths, and the DNL, come from the sample's own delays
(`benches/tdc_post.py`). What it leaves out: each latch's own input offset beyond what the crossings show
(a near-tie search at one arbiter put the boundary -1.45 to +1.6 ps from the crossings' prediction; notes/
failures.md). Result in the run of record: every one of the 20 samples ran (their DC point is mended: benches/tdc_ramp.sp goes
by gmin stepping from its nodesets, notes/failures.md), and the row misses in every sample: 0.83 to 1.68 LSB
against 0.5 (the nominal corners 0.14-0.24 LSB); signoff/pending, tdc_dnl_stretch. A stretch row gates nothing.

## The two commands

The project needs the sign-off command **`signoff`** (on this machine's PATH; `signoff help`; only its last
line **SIGNOFF PASS** is signed off), ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys with
read_slang, OpenSTA (`sta`) and the SKY130 kit under `$PDK_ROOT`. Each command sets itself up: the pinned
Python packages (`requirements.txt`) go into `.venv` on first use.

**The main job** — the whole transistor loop at the typical corner, 41 cycles after release (about 10 minutes on
one core of this machine), its figures or its failure printed and kept in `build/loop_record/tt_027C_1v80.txt`:

```
make main
```

**The tests** — what `.ci/run` calls: the drawn core's GDS (`make layout`), pytest (under a minute), then `signoff run`
on each configuration in `signoff/` (release 2's run of record: 21 minutes on 8 cores of a faster machine; release
3's clean-clone CI of 09fa385 on this machine: 95 minutes, exit 0, the spec check 70.7 and the faults check 23
minutes; signoff/pending ci_time), then the open
items and each bench's wall time:

```
make test
```

This release ends in **SIGNOFF OPEN**: everything that fails is on the pending list, with its reason.
`make loop-corners` runs the whole loop at the other three corners.

## Benches

| bench | what it runs | the plan's time a corner | run of record, a corner, under the sign-off's load |
|---|---|---|---|
| blocks | `python3 -m benches.blocks`: every block's measurements side by side, at most four simulator runs at once, the longest chain first (oscillator tuning, start-up, tank peak and pushing; buffers' duty and supply sensitivity; regulators' rejection, noise, load steps and stability; phase noise from the ISF and .noise; dividers; retime margins and START's supply sensitivity; the TDC's transfer and near-tie decision; the TDC's and retime flops' noise and lock point; the code-update kick), then the loop model with the real logic under cocotb | 15 min | 6.9-7.5 min |
| settle | `python3 -m benches.settle`: the settling run (above) | 20 min | 7.2-9.5 min |
| loop | `python3 -m benches.loop`: the ten-cycle transistor run and the model (above) | 30 min | 7.3-10.2 min |
| tdc | `benches/tdc_ramp.sp` and `benches/tdc_post.py`: the pilot conversion (every code boundary), the dither delays, a six-point ramp against a known answer; the tdc_dnl row's 20 mismatch samples run the pilot alone | 4 min | 1.2-1.5 min; samples 0.3-0.5 min |
| rtl | `python3 -m benches.rtl_bench`: the logic's 42 cocotb cases on Icarus (cold starts at the four corners' figures, calibration that cannot succeed, hold and resume, the reference stopped and glitched, a stopped oscillator, bad register writes, a reset with no unknown output bit), and the logic's power from OpenSTA | no corner | 1.6 min |
| bands | `python3 -m benches.bands`: the overlap of adjacent coarse bands measured directly, one transient of hc_dco a held code (`benches/osc_band.sp`: the extracted core on its own supply chain, clk_div into the first hc_div2 and the 4 GHz retime flop), at a carry of each bit in each half of the band code and at every pair that reaches 3.90-4.10 GHz (found by measurement), two at a time: 55-69 transients; row band_overlap_carries | (issue 14) | 18.8-29.4 min by hand (signoff sim, its four corners side by side) |
| core (signoff/hairline_core.toml) | `python3 -m benches.core`: the drawn core's extraction on hc_dco's coil with its three buffers and the serialiser's loads, six free-running transients (bands 0 and 63 from fine 0 to 127, their neighbours 1 and 62, bands 31 and 32 at the ends where the tail switch changes), two at a time; core_tuning's margin | (release 3) | 1.0-1.4 min by hand (signoff sim, two corners side by side) |

With the core extracted (release 3's clean-clone CI of 6cd7d04 on this machine, started 2026-12-22 23:13 UTC, the
benches eight at a time, each corner a job): blocks 17.6-19.1 minutes a corner, settle 21.5-28.0, loop 36.8-45.3,
bands 29.3-39.0 (its corners started 34-46 minutes in, as settle's ended; ff ran alone on its two slots for its last 20 minutes), the core bench
(signoff/hairline_core.toml, alone) 0.9-1.0; the spec check 84.7 minutes, the faults check 22.7 (4 of 4 caught),
make test 108 minutes in all; the CI of 09fa385, before the bands bench, took 95. In release 2's run of record `make test` took 21 minutes on 8 cores: pytest 10 s, the sign-off's spec check 15.4 minutes
(every bench at every corner at once, each slower than alone, and a designer's block runs on about 3 cores beside
them), its faults check 5.9 minutes (signoff gives each of the four faults two cores, so the model-row fault's
blocks runs go two at a time). The previous run of record (commit 4367ad1, on a machine then shared with other
runs) took 125 minutes: the loop bench's second probe, the blocks bench two measurements at a time, and five
faults, which left the model-row fault one core. Machines differ: the tdc bench's nominal corner took
146-173 s on that machine under a load of about 5, and 27 s on this one alone (signoff sim, 2026-12-21).

While designing, run one bench at one corner, for example
`signoff sim signoff/hairline.toml tdc --corner tt_027C_1v80 -j 1 --samples 0`, or one measurement of the
blocks bench by hand: `HC_CORNER=tt_027C_1v80 .venv/bin/python3 -m benches.blocks --only regulator` (a header
written from the locked corner table; figures of record come from `signoff`). Crossing corners that the
specification's ranges allow but the locked table does not hold are in `benches/crossings.toml`, by hand only
(outside CI). Run in this issue, by hand (`HC_CORNER=C python3 -m benches.blocks`):
`ss_n40C_1v71_lowrc` (slow devices, cold, 1.71 V, low R and C; the tree at 0a467d6): every figure that a row
judges within its limit (tuning 3.77-4.65 GHz, overlap 72 %, fine step 390 kHz, tank peak 1.76 V, start-up 3.83,
psrr 44.7 dB, clock rail 29.7 dB, duty 49.6 %, retime margin 50.8 ps, rj 0.54 ps, sij 1.33 ps, bandwidth 1.41 MHz,
peaking 0.83 dB, lock 12.7 us), and its stability bench, which stopped at its DC point then, now runs there (gmin stepping from the
nodesets: hc_ldo_clk's least phase margin 43.0 deg with no load, against R5's 45; by hand, 2026-12-21);
`ff_125C_1v71` (the tree at 0a467d6): every row's figure within its limit (tuning 3.27-4.34 GHz, overlap 47.7 %,
tank peak 1.64 V, psrr 46.6 dB, hc_ldo_clk's phase margin 60.7 deg, duty 50.4 %, retime margin 70.4 ps, rj 0.52 ps,
sij 0.88 ps, lock 16.5 us) but the clock rail's rejection, 19.3 dB against review_b1_vclk's 25 dB; both misses are
on the pending list. A redesign of hc_ldo_clk's mirror met both (27.8 dB, 48.8 deg) but was taken out again, since
the decks' DC points with it were not robust (notes/failures.md). `ff_n40C_1v71_highrc` (fast devices, cold,
1.71 V, high R and C; the tree at 4d34fd6, 2026-12-21): every row's figure within its limit (tuning 3.30-4.39
GHz, overlap 47.1 %, fine step 372 kHz, tank peak 1.74 V, psrr 48.0 dB, clock rail 28.6 dB, hc_ldo_clk's phase
margin 56.6 deg, duty 49.8 %, retime margin 70.4 ps, rj 0.45 ps, sij 0.51 ps, spur -119.9 dBc, bandwidth 1.47
MHz, peaking 0.89 dB, lock 16.7 us).
