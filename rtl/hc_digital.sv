// hc_digital: the IP's logic top: the phase loop (dither, TDC decode, PI filter), the acquisition
// that starts it (sequencer, band search, FLL, gain calibration), lock and loss-of-lock detection,
// the reference monitor and the host's register port.
//
// The plan, Blocks (logic), Loop equations, Budgets (lock time, tuning) and Mode changes; design
// review findings O1, O5, L3, L4, B4; second review of the plan, cases 1 and 2.
// Clocks: clk_i = clk_dig, the inverted reference (hc_refin on vdd: it runs from power-on); clk_host_i,
// the host's; clk_div_i, the /32 clock (hc_div8's q), which runs only while the oscillator does.
// rst_ni resets all three domains at once; each releases on the second edge of its own clock
// (hc_rst_sync), so the /32 domain stays in reset until the oscillator runs.
// Clock gating (the plan, Budgets: power): registers that stand still in track take their clock
// through clock gates (hc_clock_gate: the kit's latch-based sky130_fd_sc_hd__dlclkp_1 in synthesis),
// each open only in the cycles in which its registers may change:
//   - band search, FLL and gain calibration: in their own steps (the sequencer's state and the cycle
//     that starts each) and until each is idle;
//   - the configuration copy and the status snapshot (hc_regs): in the cycles in which they load;
//   - every other group, when one of its registers would change (its next value differs): the
//     sequencer's state, flags and counts, and the upper bits of its edge counter (hc_seq); the lock
//     detector's run, end-stop count and jstate sum, and its window's upper bits (hc_lock_det); the
//     integrator's upper bits, band and fine code, and the fine bank's thermometer in groups of 16
//     (hc_loop_filter); the TDC's input register in groups of 8 (hc_tdc_decode); the reference
//     monitor's verdict (hc_ref_mon, on the /32 clock); the stopped-clock count (hc_jcount).
// A closed gate skips only edges at which no register behind it would change, so the logic does
// what it did with free clocks (the rtl bench's cases, unchanged). The gates' scan test enables are
// tied low until the flow's scan insertion. Power at tt in track: benches/logic_power.py.
// Ports and levels: all 1.8 V CMOS logic. therm_i from hc_tdc, retimed at ref rising; jstate_i from
// hc_div8, asynchronous (one bit changes an edge, so it is synchronised bit by bit); dith_o to hc_tdc;
// band_o and fineb_o to hc_osc_core's banks (fineb_o active low: bit i = 0 while the fine code > i);
// bias_en_o, ldo_en_o and ldo_fast_o to hc_bias, hc_ldo and hc_ldo_clk; lock_o and lol_o to the chip.
// Timing (finding O5): TDC sample at ref rising k, retimed at ref rising k+1, input register at ref
// falling k+1.5 (hc_tdc_decode), code register at ref falling k+2.5 (hc_loop_filter): d = 2.5 cycles.
// lock_o and lol_o also follow the reference monitor (on the /32 clock), so a stopped reference,
// which stops clk_dig, still drops lock and raises lol (finding L4).
// The register map and what each write does: rtl/hc_regs.sv. The sequence and its cycle counts:
// rtl/hc_seq.sv.
// Bench: the rtl bench (benches/rtl_bench.py, cases in tests/rtl/); its power: benches/logic_power.py.

module hc_digital
  import hc_pkg::*;
#(
  parameter int unsigned NTdc = 40  // TDC stages: hc_tdc has 40 (n_tdc)
) (
  input  logic            clk_i,         // clk_dig = inverted reference (hc_refin on vdd), 125 MHz
  input  logic            rst_ni,        // power-on reset, asynchronous, active low, both clock domains
  input  logic            clk_host_i,    // host register port clock
  input  logic            host_we_i,     // write strobe (clk_host)
  input  logic [3:0]      host_addr_i,   // register address
  input  logic [15:0]     host_wdata_i,
  output logic [15:0]     host_rdata_o,  // read data of host_addr_i (clk_host)
  input  logic [NTdc-1:0] therm_i,       // hc_tdc's stages, retimed at ref rising
  input  logic [3:0]      jstate_i,      // hc_div8's Johnson state: asynchronous, one bit changes an edge
  input  logic            clk_div_i,     // the /32 clock (hc_div8's q): the reference monitor's clock
  output logic [1:0]      dith_o,        // hc_tdc's dither code
  output logic [5:0]      band_o,        // hc_osc_core's coarse bank
  output logic [126:0]    fineb_o,       // hc_osc_core's fine bank, thermometer, active low
  output logic            bias_en_o,     // hc_bias en
  output logic            ldo_en_o,      // hc_ldo and hc_ldo_clk en
  output logic            ldo_fast_o,    // hc_ldo fast (R_F shorted at start-up)
  output logic            lock_o,
  output logic            lol_o
);

  // ---- resets of the three clock domains
  logic rst_dig_n, rst_host_n, rst_div_n;

  hc_rst_sync u_rst_dig  (.clk_i(clk_i),      .rst_ni, .rst_no(rst_dig_n));
  hc_rst_sync u_rst_host (.clk_i(clk_host_i), .rst_ni, .rst_no(rst_host_n));
  hc_rst_sync u_rst_div  (.clk_i(clk_div_i),  .rst_ni, .rst_no(rst_div_n));

  // ---- host's register port
  cfg_t  cfg;
  logic  cmd_valid, cmd_direct;
  mode_e cmd_mode;
  snap_t snap;

  hc_regs u_regs (
    .clk_host_i,
    .rst_host_ni  (rst_host_n),
    .host_we_i,
    .host_addr_i,
    .host_wdata_i,
    .host_rdata_o,
    .clk_i,
    .rst_ni       (rst_dig_n),
    .rst_raw_ni   (rst_ni),
    .cfg_o        (cfg),
    .cmd_valid_o  (cmd_valid),
    .cmd_mode_o   (cmd_mode),
    .cmd_direct_o (cmd_direct),
    .snap_i       (snap)
  );

  // ---- phase path: dither, TDC decode
  logic [1:0]        dith_used;
  logic [6:0]        tdc_code;
  logic signed [9:0] e_q8_2;
  logic              end_lo, end_hi, end_stop;

  hc_dither u_dither (
    .clk_i,
    .rst_ni      (rst_dig_n),
    .en_i        (cfg.dith_en),
    .dith_o,
    .dith_used_o (dith_used)
  );

  hc_tdc_decode #(
    .NTdc (NTdc)
  ) u_decode (
    .clk_i,
    .rst_ni   (rst_dig_n),
    .therm_i,
    .dith_i   (dith_used),
    .code_o   (tdc_code),
    .e_q8_2_o (e_q8_2),
    .end_lo_o (end_lo),
    .end_hi_o (end_hi)
  );

  assign end_stop = end_lo | end_hi;

  // ---- the oscillator seen by the logic: jstate steps, the /32 edge
  logic signed [3:0] jstep;
  logic              jlegal, osc_alive, jvalid;

  hc_jcount u_jcount (
    .clk_i,
    .rst_ni      (rst_dig_n),
    .rst_raw_ni  (rst_ni),
    .clk_div_i,
    .rst_div_ni  (rst_div_n),
    .jstate_i,
    .jstep_o     (jstep),
    .jlegal_o    (jlegal),
    .alive_o     (osc_alive)
  );

  assign jvalid = jlegal & osc_alive;

  // ---- reference monitor (on the /32 clock)
  logic ref_mon_en, ref_near, ref_bad_div, ref_bad;

  hc_ref_mon u_ref_mon (
    .clk_i,
    .rst_ni       (rst_dig_n),
    .rst_raw_ni   (rst_ni),
    .clk_div_i,
    .rst_div_ni   (rst_div_n),
    .en_i         (ref_mon_en),
    .near_i       (ref_near),
    .ref_bad_div_o(ref_bad_div),
    .ref_bad_o    (ref_bad)
  );

  // ---- acquisition blocks
  logic       bs_clk_en, bs_start, bs_done, bs_fail;
  logic [5:0] bs_band;

  hc_band_search u_band_search (
    .clk_i,
    .rst_ni   (rst_dig_n),
    .clk_en_i (bs_clk_en),
    .start_i  (bs_start),
    .jstep_i  (jstep),
    .jvalid_i (jvalid),
    .band_o   (bs_band),
    .done_o   (bs_done),
    .fail_o   (bs_fail)
  );

  logic       fll_clk_en, fll_start, fll_done, fll_fail;
  logic [5:0] fll_band_start, fll_band;
  logic [6:0] fll_fine_start, fll_fine;

  hc_fll u_fll (
    .clk_i,
    .rst_ni          (rst_dig_n),
    .clk_en_i        (fll_clk_en),
    .start_i         (fll_start),
    .band_i          (fll_band_start),
    .fine_i          (fll_fine_start),
    .fll_gain_q4_4_i (cfg.fll_gain_q4_4),
    .band_step_i     (cfg.band_step),
    .jstep_i         (jstep),
    .jvalid_i        (jvalid),
    .band_o          (fll_band),
    .fine_o          (fll_fine),
    .done_o          (fll_done),
    .fail_o          (fll_fail)
  );

  logic               cal_clk_en, cal_start, cal_active, cal_done, cal_ok;
  logic signed [2:0]  cal_step;
  logic [11:0]        cal_alpha_q4_8;
  logic [15:0]        cal_rho_q0_16;
  logic signed [15:0] cal_g_q4_12;

  hc_gain_cal u_gain_cal (
    .clk_i,
    .rst_ni       (rst_dig_n),
    .clk_en_i     (cal_clk_en),
    .start_i      (cal_start),
    .e_q8_2_i     (e_q8_2),
    .end_stop_i   (end_stop),
    .active_o     (cal_active),
    .step_o       (cal_step),
    .done_o       (cal_done),
    .ok_o         (cal_ok),
    .alpha_q4_8_o (cal_alpha_q4_8),
    .rho_q0_16_o  (cal_rho_q0_16),
    .g_q4_12_o    (cal_g_q4_12)
  );

  logic lock_en, lock_mask, lock, loss;

  hc_lock_det u_lock_det (
    .clk_i,
    .rst_ni     (rst_dig_n),
    .en_i       (lock_en),
    .mask_i     (lock_mask),
    .e_q8_2_i   (e_q8_2),
    .end_stop_i (end_stop),
    .jstep_i    (jstep),
    .jvalid_i   (jvalid),
    .lock_o     (lock),
    .loss_o     (loss)
  );

  // ---- sequencer
  filt_mode_e  filt_mode;
  logic [5:0]  band_ld;
  logic [6:0]  fine_ld;
  logic [24:0] integ_ld_q7_18;
  logic        recentre_up;
  logic [11:0] alpha_use_q4_8;
  logic [15:0] rho_use_q0_16;
  logic [5:0]  band;
  logic [6:0]  fine;
  logic [24:0] integ_q7_18;
  logic        lol;

  hc_seq u_seq (
    .clk_i,
    .rst_ni            (rst_dig_n),
    .cfg_i             (cfg),
    .cmd_valid_i       (cmd_valid),
    .cmd_mode_i        (cmd_mode),
    .cmd_direct_i      (cmd_direct),
    .e_q8_2_i          (e_q8_2),
    .end_stop_i        (end_stop),
    .osc_alive_i       (osc_alive),
    .ref_bad_i         (ref_bad),
    .band_i            (band),
    .fine_i            (fine),
    .integ_q7_18_i     (integ_q7_18),
    .bs_clk_en_o       (bs_clk_en),
    .bs_start_o        (bs_start),
    .bs_band_i         (bs_band),
    .bs_done_i         (bs_done),
    .bs_fail_i         (bs_fail),
    .fll_clk_en_o      (fll_clk_en),
    .fll_start_o       (fll_start),
    .fll_band_start_o  (fll_band_start),
    .fll_fine_start_o  (fll_fine_start),
    .fll_band_i        (fll_band),
    .fll_fine_i        (fll_fine),
    .fll_done_i        (fll_done),
    .fll_fail_i        (fll_fail),
    .cal_clk_en_o      (cal_clk_en),
    .cal_start_o       (cal_start),
    .cal_active_i      (cal_active),
    .cal_done_i        (cal_done),
    .cal_ok_i          (cal_ok),
    .cal_alpha_q4_8_i  (cal_alpha_q4_8),
    .cal_rho_q0_16_i   (cal_rho_q0_16),
    .lock_i            (lock),
    .loss_i            (loss),
    .lock_en_o         (lock_en),
    .lock_mask_o       (lock_mask),
    .ref_mon_en_o      (ref_mon_en),
    .ref_near_o        (ref_near),
    .filt_mode_o       (filt_mode),
    .band_ld_o         (band_ld),
    .fine_ld_o         (fine_ld),
    .integ_ld_q7_18_o  (integ_ld_q7_18),
    .recentre_up_o     (recentre_up),
    .alpha_use_q4_8_o  (alpha_use_q4_8),
    .rho_use_q0_16_o   (rho_use_q0_16),
    .bias_en_o,
    .ldo_en_o,
    .ldo_fast_o,
    .lol_o             (lol),
    .snap_o            (snap),
    .cal_g_q4_12_i     (cal_g_q4_12)
  );

  // ---- loop filter and code register
  hc_loop_filter u_filter (
    .clk_i,
    .rst_ni            (rst_dig_n),
    .mode_i            (filt_mode),
    .e_q8_2_i          (e_q8_2),
    .end_lo_i          (end_lo),
    .end_hi_i          (end_hi),
    .alpha_q4_8_i      (alpha_use_q4_8),
    .rho_q0_16_i       (rho_use_q0_16),
    .pull_q7_0_i       (cfg.pull_q7_0),
    .band_ld_i         (band_ld),
    .fine_ld_i         (fine_ld),
    .integ_ld_q7_18_i  (integ_ld_q7_18),
    .cal_step_i        (cal_step),
    .recentre_up_i     (recentre_up),
    .band_step_i       (cfg.band_step),
    .band_o            (band),
    .fine_o            (fine),
    .fineb_o,
    .integ_q7_18_o     (integ_q7_18)
  );

  assign band_o = band;

  // lock and lol follow the reference monitor at once (its flag on the /32 clock), so that they
  // are right while a stopped reference stops clk_dig.
  assign lock_o = lock & ~ref_bad_div;
  assign lol_o  = lol | ref_bad_div;

  // The ones count is observed by the rtl bench only.
  logic unused_obs;
  assign unused_obs = ^tdc_code;

endmodule
