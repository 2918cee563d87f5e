// hc_seq: the sequencer: cold acquisition, track, hold, direct start and faults; it sets the loop
// filter's mode and codes each cycle, the analog enables, lock and lol.
//
// The plan, Mode changes and Budgets (lock time); design review findings L3, L4, B4; second review
// of the plan, case 1. The register map (rtl/hc_regs.sv) states what each host command does.
// Cold acquisition from reset, each step ending by a count (cycles of clk_dig, 8 ns):
//   bias          BiasCycles      64   0.51 us  bias_en
//   regulators    RegFastCycles  192   1.54 us  + ldo_en, ldo_fast (R_F shorted)
//   fast off      RegSettleCycles 56   0.45 us  ldo_fast off            (the plan: 2.5 us for the three)
//   oscillator    OscStartCycles  64   0.51 us  band 32, fine 64; at the end the /32 clock must run,
//                                                or osc_fail and fault                  (plan: 0.5)
//   band search   hc_band_search: 6 x 64 = 384, 3.07 us (each refused step retried up to twice;
//                 a third refusal: band_fail and fault)                                (plan: 3.1)
//   FLL           hc_fll: 2 x 132 = 264, 2.11 us (a refused count: fll_fail and fault)  (plan: 2.0)
//   safe-gain     SafeCycles     375   3.00 us  the phase loop at ALPHA, RHO (the set gains) with
//   lock                                        the end-stop pull; at the end e must be within 4 LSB
//                                               (else safe_fail: calibration skipped)  (plan: 3.0)
//   calibration   hc_gain_cal: 126 cycles, 1.01 us (failure: cal_fail, set gains kept) (plan: 1.5)
//   track         the phase loop at the calibrated gains; lock after 64 cycles within 3 LSB
//                                                                                        (plan: 1.5)
// 376 + 384 + 264 + 375 + 126 + 64 = 1,589 cycles (12.7 us) after reset, plus a cycle or two between
// steps (plan: 14.1 us, limit 20 us); the rtl bench's cold starts lock 12.74 us after reset at each
// corner's figures.
// Track: loss of lock (hc_lock_det) raises lol and runs the FLL from the codes in use, then the
// phase loop; lol falls when lock is seen again. Every entry to track masks loss of lock for
// SlewCycles = 375 (3.0 us, the safe-gain lock's budget: the budgeted slew). Re-centring (the
// plan, Budgets: Tuning): when the fine code stays within NearEndCodes = 8 codes of an end for
// RecentreCycles = 256 cycles running, the band moves one towards it and the integrator one band
// step (BAND_STEP) back (hc_loop_filter FiltRecentre), with loss of lock masked; past band 0 or 63
// it sets range_end instead.
// Hold (host, or forced by the reference monitor): band, fine code = the integrator's integer part,
// integrator frozen, TDC ignored. A forced hold ends when the monitor has seen at least 64 good reference
// cycles: from track (or a hold the host asked for, once it asks for track) the FLL preset runs
// from the held codes, then the phase loop (lol masked for SlewCycles); from an acquisition step
// (band search to calibration), the acquisition restarts at band search. lol during a forced hold
// comes from the monitor itself (hc_digital), so it stays up until those 64 good cycles.
// A stopped oscillator (no /32 edge for 4 cycles: hc_jcount) in any state from band search on
// raises osc_dead and lol, drops lock and leads to fault (second review, case 1).
// Fault: codes held, bias and regulators left on, lol high; an acquire command leaves it.
// Direct start (the loop's two runs): band, fine code and integrator load PRESET and INTEG at the
// command's edge; codes held (FiltKeep) until the edge numbered RELEASE (edges counted from 0 at
// the first clk_dig edge after rst_ni rises; the domain leaves reset at edge 2, so cycle_q reads
// 2 there), where the code register makes its first closed-loop update, from the conversion
// sampled at ref rising RELEASE - 2; then track at the set gains (calibration skipped).
// Clock gating (the plan, Budgets: power): the registers take clk_dig through a gate open only when one
// of them would change; cnt_q counts only in the steps that end by a count (cleared on entering each),
// so it stands still in track; the edge counter cycle_q is two gated registers. The acquisition blocks'
// clock enables (bs_clk_en_o, fll_clk_en_o, cal_clk_en_o) are high in each block's step and in the
// cycle that starts it.
// Bench: the rtl bench (cold start at every corner, hold and resume, the reference lost, the
// stopped oscillator, bad register writes, direct start).

module hc_seq
  import hc_pkg::*;
(
  input  logic               clk_i,              // clk_dig
  input  logic               rst_ni,
  input  cfg_t               cfg_i,
  input  logic               cmd_valid_i,        // one cycle: a host command
  input  mode_e              cmd_mode_i,
  input  logic               cmd_direct_i,
  input  logic signed [9:0]  e_q8_2_i,
  input  logic               end_stop_i,
  input  logic               osc_alive_i,        // hc_jcount: the /32 clock runs
  input  logic               ref_bad_i,          // hc_ref_mon, synchronised: hold forced
  input  logic [5:0]         band_i,             // the filter's codes now
  input  logic [6:0]         fine_i,
  input  logic [24:0]        integ_q7_18_i,
  output logic               bs_clk_en_o,        // clock on: band search (its step, or starting it)
  output logic               bs_start_o,
  input  logic [5:0]         bs_band_i,
  input  logic               bs_done_i,
  input  logic               bs_fail_i,
  output logic               fll_clk_en_o,       // clock on: FLL (its step, or starting it)
  output logic               fll_start_o,
  output logic [5:0]         fll_band_start_o,
  output logic [6:0]         fll_fine_start_o,
  input  logic [5:0]         fll_band_i,
  input  logic [6:0]         fll_fine_i,
  input  logic               fll_done_i,
  input  logic               fll_fail_i,
  output logic               cal_clk_en_o,       // clock on: gain calibration (its step, or starting it)
  output logic               cal_start_o,
  input  logic               cal_active_i,
  input  logic               cal_done_i,
  input  logic               cal_ok_i,
  input  logic [11:0]        cal_alpha_q4_8_i,
  input  logic [15:0]        cal_rho_q0_16_i,
  input  logic signed [15:0] cal_g_q4_12_i,
  input  logic               lock_i,             // hc_lock_det
  input  logic               loss_i,
  output logic               lock_en_o,          // hc_lock_det: judge (track)
  output logic               lock_mask_o,        // hc_lock_det: a budgeted slew
  output logic               ref_mon_en_o,       // hc_ref_mon: judge the reference
  output logic               ref_near_o,         // hc_ref_mon: the oscillator is near f0
  output filt_mode_e         filt_mode_o,        // hc_loop_filter
  output logic [5:0]         band_ld_o,
  output logic [6:0]         fine_ld_o,
  output logic [24:0]        integ_ld_q7_18_o,
  output logic               recentre_up_o,
  output logic [11:0]        alpha_use_q4_8_o,   // the gains the filter uses
  output logic [15:0]        rho_use_q0_16_o,
  output logic               bias_en_o,
  output logic               ldo_en_o,
  output logic               ldo_fast_o,
  output logic               lol_o,
  output snap_t              snap_o              // the status the host reads
);

  localparam logic [8:0]  BiasCycles      = 9'd64;
  localparam logic [8:0]  RegFastCycles   = 9'd192;
  localparam logic [8:0]  RegSettleCycles = 9'd56;
  localparam logic [8:0]  OscStartCycles  = 9'd64;
  localparam logic [8:0]  SafeCycles      = 9'd375;
  localparam logic [8:0]  SlewCycles      = 9'd375;
  localparam logic [7:0]  RecentreLast    = 8'd255;    // RecentreCycles - 1: 256 cycles near an end
  localparam logic [6:0]  NearEndCodes    = 7'd8;
  localparam logic signed [9:0] NearQ8_2  = 10'sd16;   // |e| <= 4 LSB at the end of the safe-gain lock
  localparam logic [15:0] CycleReset      = 16'd2;     // the edge index at which this domain leaves reset
  localparam logic [24:0] HalfCode        = 25'd1 << (IntegFrac - 1);

  seq_state_e  state_q, state_d;
  mode_e       mode_q, mode_d;
  logic [8:0]  cnt_q, cnt_d, cnt_next;  // cycles in the present step (steps that end by a count)
  logic [15:0] cycle_q;                 // clk_dig edge index, saturating (below: two registers)
  logic [8:0]  mask_q, mask_d;          // cycles of slew mask left
  logic [7:0]  near_end_q, near_end_d;  // cycles running with the fine code near an end, 0..255
  logic        resume_q, resume_d;      // the FLL is a resume: track follows it
  logic        forced_q, forced_d;      // the hold was forced by the reference monitor
  logic        acq_hold_q, acq_hold_d;  // the forced hold interrupted an acquisition step
  logic        cal_ok_q, cal_ok_d;      // calibrated gains in use
  logic        lol_q, lol_d;
  logic        osc_dead_q, osc_dead_d, osc_fail_q, osc_fail_d, band_fail_q, band_fail_d;
  logic        fll_fail_q, fll_fail_d, safe_fail_q, safe_fail_d, cal_fail_q, cal_fail_d;
  logic        range_end_q, range_end_d, refused_q, refused_d, bad_mode_q, bad_mode_d;
  logic        bias_en_q, ldo_en_q, ldo_fast_q, bias_en_d, ldo_en_d, ldo_fast_d;
  logic        in_start, in_loop, acquiring, counted, step_end, near_lock, near_end;
  logic        enter_track;

  // states in which a host mode command is refused
  assign in_start  = state_q == StBias || state_q == StRegFast || state_q == StRegSettle ||
                     state_q == StOscStart;
  assign in_loop   = state_q == StBand || state_q == StFll || state_q == StSafeLock ||
                     state_q == StCal || state_q == StTrack;
  assign acquiring = (in_start || state_q == StBand || state_q == StFll || state_q == StSafeLock ||
                      state_q == StCal || state_q == StDirect) && !(state_q == StFll && resume_q);
  assign near_lock = !end_stop_i && e_q8_2_i <= NearQ8_2 && e_q8_2_i >= -NearQ8_2;
  assign near_end  = fine_i <= NearEndCodes || fine_i >= 7'(FineMax) - NearEndCodes;
  // the steps that end by a count of cycles: only they advance cnt_q (it is cleared on entering each)
  assign counted   = in_start || state_q == StSafeLock;

  always_comb begin
    case (state_q)
      StBias:      step_end = cnt_q == BiasCycles - 9'd1;
      StRegFast:   step_end = cnt_q == RegFastCycles - 9'd1;
      StRegSettle: step_end = cnt_q == RegSettleCycles - 9'd1;
      StOscStart:  step_end = cnt_q == OscStartCycles - 9'd1;
      StSafeLock:  step_end = cnt_q == SafeCycles - 9'd1;
      default:     step_end = 1'b0;
    endcase
  end

  // ---- next state
  always_comb begin
    state_d     = state_q;
    mode_d      = mode_q;
    cnt_d       = counted ? cnt_q + 9'd1 : cnt_q;
    mask_d      = mask_q != 9'd0 ? mask_q - 9'd1 : 9'd0;
    near_end_d  = 8'd0;
    resume_d    = resume_q;
    forced_d    = forced_q;
    acq_hold_d  = acq_hold_q;
    cal_ok_d    = cal_ok_q;
    lol_d       = lol_q;
    osc_dead_d  = osc_dead_q;
    osc_fail_d  = osc_fail_q;
    band_fail_d = band_fail_q;
    fll_fail_d  = fll_fail_q;
    safe_fail_d = safe_fail_q;
    cal_fail_d  = cal_fail_q;
    range_end_d = range_end_q;
    refused_d   = refused_q;
    bad_mode_d  = bad_mode_q;
    enter_track = 1'b0;
    bs_start_o  = 1'b0;
    fll_start_o = 1'b0;
    cal_start_o = 1'b0;
    fll_band_start_o = band_i;
    fll_fine_start_o = fine_i;
    recentre_up_o    = fine_i >= 7'(FineMax) - NearEndCodes;
    filt_mode_o      = FiltKeep;
    band_ld_o        = BandMid;
    fine_ld_o        = FineMid;
    integ_ld_q7_18_o = IntegReset;

    case (state_q)
      StBias, StRegFast, StRegSettle, StOscStart: begin
        filt_mode_o = FiltLoad;                    // band 32, fine 64, integrator 64.5
        if (step_end) begin
          cnt_d = 9'd0;
          case (state_q)
            StBias:      state_d = StRegFast;
            StRegFast:   state_d = StRegSettle;
            StRegSettle: state_d = StOscStart;
            default: begin
              if (osc_alive_i) begin
                state_d    = StBand;
                bs_start_o = 1'b1;
              end else begin
                state_d    = StFault;
                osc_fail_d = 1'b1;
                lol_d      = 1'b1;
              end
            end
          endcase
        end
      end
      StBand: begin
        filt_mode_o = FiltLoad;
        band_ld_o   = bs_band_i;
        if (bs_done_i) begin
          if (bs_fail_i) begin
            state_d     = StFault;
            band_fail_d = 1'b1;
            lol_d       = 1'b1;
          end else begin
            state_d          = StFll;
            resume_d         = 1'b0;
            fll_start_o      = 1'b1;
            fll_band_start_o = bs_band_i;
            fll_fine_start_o = FineMid;
            band_ld_o        = bs_band_i;
          end
        end
      end
      StFll: begin
        filt_mode_o      = FiltLoad;
        band_ld_o        = fll_band_i;
        fine_ld_o        = fll_fine_i;
        integ_ld_q7_18_o = {fll_fine_i, 18'd0} + HalfCode;
        if (fll_done_i) begin
          cnt_d = 9'd0;
          if (fll_fail_i) begin
            state_d    = StFault;
            fll_fail_d = 1'b1;
            lol_d      = 1'b1;
          end else if (resume_q) begin
            state_d     = StTrack;
            enter_track = 1'b1;
          end else begin
            state_d = StSafeLock;
          end
        end
      end
      StSafeLock: begin
        filt_mode_o = FiltRun;
        if (step_end) begin
          cnt_d = 9'd0;
          if (!near_lock) begin
            safe_fail_d = 1'b1;
            state_d     = StTrack;
            enter_track = 1'b1;
          end else if (cfg_i.cal_en) begin
            state_d     = StCal;
            cal_start_o = 1'b1;
          end else begin
            state_d     = StTrack;
            enter_track = 1'b1;
          end
        end
      end
      StCal: begin
        filt_mode_o = filt_mode_e'(cal_active_i ? FiltCal : FiltRun);
        if (cal_done_i) begin
          state_d     = StTrack;
          enter_track = 1'b1;
          if (cal_ok_i) begin
            cal_ok_d = 1'b1;       // hc_gain_cal holds its alpha and rho until its next calibration
          end else begin
            cal_fail_d = 1'b1;
          end
        end
      end
      StTrack: begin
        filt_mode_o = FiltRun;
        if (lock_i) begin
          lol_d = 1'b0;
        end
        if (loss_i) begin
          lol_d            = 1'b1;
          state_d          = StFll;
          resume_d         = 1'b1;
          fll_start_o      = 1'b1;
          filt_mode_o      = FiltHold;
        end else if (cfg_i.recentre_en && near_end && mask_q == 9'd0) begin
          near_end_d = near_end_q + 8'd1;
          if (near_end_q == RecentreLast) begin
            near_end_d = 8'd0;
            if (recentre_up_o ? band_i == 6'(BandMax) : band_i == 6'd0) begin
              range_end_d = 1'b1;
            end else begin
              filt_mode_o = FiltRecentre;
              mask_d      = SlewCycles;
            end
          end
        end
      end
      StHold: begin
        filt_mode_o = FiltHold;
        if (!ref_bad_i && forced_q) begin
          forced_d = 1'b0;
          if (acq_hold_q) begin
            acq_hold_d = 1'b0;
            state_d    = StBand;
            bs_start_o = 1'b1;
          end else if (mode_q != ModeHold) begin
            state_d     = StFll;
            resume_d    = 1'b1;
            fll_start_o = 1'b1;
          end
        end
      end
      StDirect: begin
        if (cycle_q >= cfg_i.release_cycle) begin
          filt_mode_o = FiltRun;
          state_d     = StTrack;
          enter_track = 1'b1;
        end
      end
      StFault: begin
        filt_mode_o = FiltKeep;
      end
      default: begin
        state_d = StFault;
      end
    endcase

    if (enter_track) begin
      mask_d = SlewCycles;
    end

    // the reference monitor forces hold (from band search on; a direct start from its release)
    if (ref_bad_i && in_loop) begin
      state_d     = StHold;
      forced_d    = 1'b1;
      acq_hold_d  = state_q != StTrack && !(state_q == StFll && resume_q);
      bs_start_o  = 1'b0;
      fll_start_o = 1'b0;
      cal_start_o = 1'b0;
      filt_mode_o = FiltHold;
    end

    // a stopped oscillator: fault (second review, case 1)
    if (!osc_alive_i && (in_loop || state_q == StHold)) begin
      state_d     = StFault;
      osc_dead_d  = 1'b1;
      lol_d       = 1'b1;
      bs_start_o  = 1'b0;
      fll_start_o = 1'b0;
      cal_start_o = 1'b0;
      filt_mode_o = FiltKeep;
    end

    // host commands (rtl/hc_regs.sv states what each does)
    if (cmd_valid_i) begin
      if (cmd_direct_i) begin
        state_d          = StDirect;
        mode_d           = ModeTrack;
        filt_mode_o      = FiltLoad;
        band_ld_o        = cfg_i.band_preset;
        fine_ld_o        = cfg_i.fine_preset;
        integ_ld_q7_18_o = cfg_i.integ_preset_q7_18;
        bs_start_o       = 1'b0;
        fll_start_o      = 1'b0;
        cal_start_o      = 1'b0;
        cnt_d            = 9'd0;
        {resume_d, forced_d, acq_hold_d, cal_ok_d, lol_d} = '0;
        {osc_dead_d, osc_fail_d, band_fail_d, fll_fail_d, safe_fail_d, cal_fail_d, range_end_d} = '0;
        {refused_d, bad_mode_d} = '0;
      end else if (cmd_mode_i == ModeBad) begin
        bad_mode_d = 1'b1;
        refused_d  = 1'b0;
      end else if (acquiring || (state_q == StFault && cmd_mode_i != ModeAcquire)) begin
        refused_d  = 1'b1;
        bad_mode_d = 1'b0;
      end else begin
        refused_d  = 1'b0;
        bad_mode_d = 1'b0;
        case (cmd_mode_i)
          ModeAcquire: begin
            state_d     = StBias;
            mode_d      = ModeAcquire;
            filt_mode_o = FiltLoad;
            band_ld_o   = BandMid;
            fine_ld_o   = FineMid;
            integ_ld_q7_18_o = IntegReset;
            bs_start_o  = 1'b0;
            fll_start_o = 1'b0;
            cal_start_o = 1'b0;
            cnt_d       = 9'd0;
            {resume_d, forced_d, acq_hold_d, cal_ok_d, lol_d} = '0;
            {osc_dead_d, osc_fail_d, band_fail_d, fll_fail_d, safe_fail_d, cal_fail_d, range_end_d} = '0;
          end
          ModeTrack: begin
            mode_d = ModeTrack;
            if (state_q == StHold && !forced_q) begin
              state_d     = StFll;
              resume_d    = 1'b1;
              fll_start_o = 1'b1;
            end
          end
          ModeHold: begin
            mode_d = ModeHold;
            if (state_q == StTrack || (state_q == StFll && resume_q)) begin
              state_d     = StHold;
              fll_start_o = 1'b0;
              filt_mode_o = FiltHold;
            end
          end
          default: ;
        endcase
      end
    end
  end

  // ---- registers
  // The analog enables, registered from the next state; the step's count, cleared on a change of state.
  assign bias_en_d  = 1'b1;
  assign ldo_en_d   = state_d != StBias;
  assign ldo_fast_d = state_d == StRegFast;
  assign cnt_next   = state_d != state_q ? 9'd0 : cnt_d;

  // Clock gating (the plan, Budgets: power). In track nothing here changes for most cycles (the state,
  // the flags, the slew mask once run out, the near-end count while the code is clear of the ends), so
  // these registers take clk_dig through a gate open only when one of them would change: exact, since
  // a closed gate skips only edges that would leave every one as it is.
  logic state_load, clk_state;

  assign state_load = {state_d, mode_d, cnt_next, mask_d, near_end_d, resume_d, forced_d, acq_hold_d,
                       cal_ok_d, lol_d, osc_dead_d, osc_fail_d, band_fail_d, fll_fail_d, safe_fail_d,
                       cal_fail_d, range_end_d, refused_d, bad_mode_d, bias_en_d, ldo_en_d, ldo_fast_d} !=
                      {state_q, mode_q, cnt_q, mask_q, near_end_q, resume_q, forced_q, acq_hold_q,
                       cal_ok_q, lol_q, osc_dead_q, osc_fail_q, band_fail_q, fll_fail_q, safe_fail_q,
                       cal_fail_q, range_end_q, refused_q, bad_mode_q, bias_en_q, ldo_en_q, ldo_fast_q};

  // test_en_i: no scan chain before the flow's release (hc_clock_gate)
  hc_clock_gate u_cg_state (
    .clk_i,
    .en_i      (state_load),
    .test_en_i (1'b0),
    .clk_o     (clk_state)
  );

  always_ff @(posedge clk_state or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= StBias;
      mode_q      <= ModeAcquire;
      cnt_q       <= 9'd0;
      mask_q      <= 9'd0;
      near_end_q  <= 8'd0;
      resume_q    <= 1'b0;
      forced_q    <= 1'b0;
      acq_hold_q  <= 1'b0;
      cal_ok_q    <= 1'b0;
      lol_q       <= 1'b0;
      osc_dead_q  <= 1'b0;
      osc_fail_q  <= 1'b0;
      band_fail_q <= 1'b0;
      fll_fail_q  <= 1'b0;
      safe_fail_q <= 1'b0;
      cal_fail_q  <= 1'b0;
      range_end_q <= 1'b0;
      refused_q   <= 1'b0;
      bad_mode_q  <= 1'b0;
      bias_en_q   <= 1'b0;
      ldo_en_q    <= 1'b0;
      ldo_fast_q  <= 1'b0;
    end else begin
      state_q     <= state_d;
      mode_q      <= mode_d;
      cnt_q       <= cnt_next;
      mask_q      <= mask_d;
      near_end_q  <= near_end_d;
      resume_q    <= resume_d;
      forced_q    <= forced_d;
      acq_hold_q  <= acq_hold_d;
      cal_ok_q    <= cal_ok_d;
      lol_q       <= lol_d;
      osc_dead_q  <= osc_dead_d;
      osc_fail_q  <= osc_fail_d;
      band_fail_q <= band_fail_d;
      fll_fail_q  <= fll_fail_d;
      safe_fail_q <= safe_fail_d;
      cal_fail_q  <= cal_fail_d;
      range_end_q <= range_end_d;
      refused_q   <= refused_d;
      bad_mode_q  <= bad_mode_d;
      bias_en_q   <= bias_en_d;
      ldo_en_q    <= ldo_en_d;
      ldo_fast_q  <= ldo_fast_d;
    end
  end

  // The clk_dig edge index, counting up to 65535 and holding there (524 us after reset), in two
  // registers with a gate each: the low CycleLoBits count every edge until it holds, the rest only at
  // the low part's carry (one edge in 16), so the count costs the clock of 4 registers, not 16, and
  // none once it holds.
  localparam int unsigned CycleLoBits = 4;
  logic [CycleLoBits-1:0]  cycle_lo_q;
  logic [15:CycleLoBits]   cycle_hi_q;
  logic                    cycle_run, cycle_carry, clk_cycle_lo, clk_cycle_hi;

  assign cycle_q     = {cycle_hi_q, cycle_lo_q};
  assign cycle_run   = cycle_q != 16'hFFFF;
  assign cycle_carry = cycle_run && cycle_lo_q == '1;

  // test_en_i: no scan chain before the flow's release (hc_clock_gate)
  hc_clock_gate u_cg_cycle_lo (
    .clk_i,
    .en_i      (cycle_run),
    .test_en_i (1'b0),
    .clk_o     (clk_cycle_lo)
  );

  hc_clock_gate u_cg_cycle_hi (
    .clk_i,
    .en_i      (cycle_carry),
    .test_en_i (1'b0),
    .clk_o     (clk_cycle_hi)
  );

  always_ff @(posedge clk_cycle_lo or negedge rst_ni) begin
    if (!rst_ni) begin
      cycle_lo_q <= CycleReset[CycleLoBits-1:0];
    end else if (cycle_run) begin
      cycle_lo_q <= cycle_lo_q + 1'b1;
    end
  end

  always_ff @(posedge clk_cycle_hi or negedge rst_ni) begin
    if (!rst_ni) begin
      cycle_hi_q <= CycleReset[15:CycleLoBits];
    end else if (cycle_carry) begin
      cycle_hi_q <= cycle_hi_q + 1'b1;
    end
  end

  // ---- outputs
  // The acquisition blocks' clocks (hc_clock_gate in each): on in their own step and in the cycle that
  // starts it; each block keeps its clock on by itself until it is idle (the plan, Budgets: power).
  assign bs_clk_en_o      = state_q == StBand || bs_start_o;
  assign fll_clk_en_o     = state_q == StFll || fll_start_o;
  assign cal_clk_en_o     = state_q == StCal || cal_start_o;
  assign lock_en_o        = state_q == StTrack;
  assign lock_mask_o      = mask_q != 9'd0;
  assign ref_mon_en_o     = in_loop || state_q == StHold;
  assign ref_near_o       = !(state_q == StBand || (state_q == StFll && !resume_q));
  assign alpha_use_q4_8_o = cal_ok_q ? cal_alpha_q4_8_i : cfg_i.alpha_q4_8;
  assign rho_use_q0_16_o  = cal_ok_q ? cal_rho_q0_16_i : cfg_i.rho_q0_16;
  assign bias_en_o        = bias_en_q;
  assign ldo_en_o         = ldo_en_q;
  assign ldo_fast_o       = ldo_fast_q;
  assign lol_o            = lol_q;

  // fields the other blocks read (dither, pull, FLL and re-centring steps), and the integrator's fraction
  logic unused_inputs;
  assign unused_inputs = ^{cfg_i.dith_en, cfg_i.pull_q7_0, cfg_i.fll_gain_q4_4, cfg_i.band_step,
                           integ_q7_18_i[17:0]};

  always_comb begin
    snap_o.status    = {2'd0, cal_ok_q, 1'b0, bad_mode_q, refused_q, range_end_q, cal_fail_q,
                        safe_fail_q, fll_fail_q, band_fail_q, osc_fail_q, osc_dead_q, ref_bad_i,
                        lol_q, lock_i};
    snap_o.state     = {1'b0, integ_q7_18_i[24:18], 2'd0, mode_q, state_q};
    snap_o.codes     = {1'b0, fine_i, 2'd0, band_i};
    snap_o.alpha_use = {4'd0, alpha_use_q4_8_o};
    snap_o.rho_use   = rho_use_q0_16_o;
    snap_o.gain_cal  = cal_g_q4_12_i;
  end

endmodule
