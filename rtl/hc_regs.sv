// hc_regs: the host's register port on clk_host, with the synchronisers that carry the
// configuration and the commands into clk_dig and the status back.
//
// ==== Register map (this is the one place that states it) =====================================
// 16 registers of 16 bits, address host_addr_i[3:0]. Writes: host_we_i high at a clk_host rising
// edge. Reads: host_rdata_o is the register at host_addr_i, combinational from clk_host registers.
// Unused bits read 0; a write to a read-only address (0xA..0xF) changes nothing.
//
// addr name      access  bits    field          reset  meaning
// 0x0  CTRL      rw cmd  [1:0]   mode           0      0 acquire, 1 track, 2 hold, 3 undefined
//                        [2]     direct         0      1: direct start (mode is then not read)
//                        [3]     dith_en        1      the TDC's dither on
//                        [4]     cal_en         1      0: acquisition skips the gain calibration
//                        [5]     recentre_en    1      0: track never re-centres the band
// 0x1  ALPHA     rw      [11:0]  alpha_q4_8     187    set gain alpha = value / 2^8 (0.730)
// 0x2  RHO       rw      [15:0]  rho_q0_16      341    set gain rho = value / 2^16 (0.00520)
// 0x3  PULL      rw      [6:0]   pull_q7_0      40     end-stop pull towards lock, fine LSB
// 0x4  PRESET    rw      [5:0]   band           32     direct start: coarse band
//                        [14:8]  fine           64     direct start: fine code
// 0x5  INTEG_HI  rw      [8:0]   integ[24:16]   0x102  direct start: integrator integ_q7_18
// 0x6  INTEG_LO  rw      [15:0]  integ[15:0]    0      (value / 2^18 fine LSB; reset 64.5)
// 0x7  RELEASE   rw      [15:0]  release_cycle  4      direct start: the clk_dig edge, counted from
//                                                      0 at the first edge after rst_ni rises, at
//                                                      which the code register makes its first
//                                                      closed-loop update (from the conversion
//                                                      sampled at ref rising release_cycle - 2)
// 0x8  FLL_GAIN  rw      [7:0]   fll_gain_q4_4  181    FLL: fine codes for one jstate count over 128
//                                                      cycles (3.906 MHz): 3.906 MHz / K_dco; 181 =
//                                                      11.31 codes, K = 345 kHz (tt)
// 0x9  BAND_STEP rw      [6:0]   band_step      44     fine codes in one coarse band step (nearest
//                                                      band in the FLL, re-centring); 44 = 15.2 MHz
// 0xA  STATUS    ro      [0] lock  [1] lol  [2] ref_bad (hold forced by the reference monitor)
//                        [3] osc_dead (no /32 edge for 4 cycles)  [4] osc_fail (no oscillation at
//                        the end of the start step)  [5] band_fail (no legal count in a band-search
//                        step and its retries)  [6] fll_fail (an FLL count refused)  [7] safe_fail
//                        (phase not within 4 LSB at the end of the safe-gain lock: calibration
//                        skipped)  [8] cal_fail (g out of range, TDC still or at an end stop: set
//                        gains kept)  [9] range_end (re-centring asked past band 0 or 63)
//                        [10] cmd_refused (the last CTRL mode command was refused)  [11] bad_mode
//                        (the last CTRL write had mode 3)  [12] ctrl_dropped (a CTRL write came
//                        while the one before was still in flight, and was dropped)  [13] cal_ok
//                        (the gains in use are calibrated)
// 0xB  STATE     ro      [3:0] sequencer state (hc_pkg::seq_state_e)  [5:4] mode in effect
//                        [14:8] integrator's integer part
// 0xC  CODES     ro      [5:0] band  [14:8] fine code
// 0xD  ALPHA_USE ro      [11:0]  alpha_q4_8 in use (calibrated, or ALPHA)
// 0xE  RHO_USE   ro      [15:0]  rho_q0_16 in use
// 0xF  GAIN_CAL  ro      [15:0]  g_q4_12 measured by the last calibration, signed: g = value / 2^12
//
// What a write does:
// - Registers 0x1..0x9 are copied into clk_dig 2 to 3 clk_dig cycles after the write (a 3-bit
//   Gray count of writes is synchronised; the copy is made when it changes). The sequencer reads
//   each field when it uses it: ALPHA/RHO in the safe-gain lock, a direct start, and in track when
//   calibration is off or failed (a write there takes effect at once); FLL_GAIN and BAND_STEP in
//   the FLL and re-centring; PRESET, INTEG and RELEASE at a direct start only. Writes closer
//   together than 3 clk_dig cycles may be copied as a mix for a cycle, then as written (up to 7
//   writes between two clk_dig edges; 8 would not be seen).
// - Every accepted write to CTRL is one command, taken once, 3 to 4 clk_dig cycles after it; its
//   dith_en, cal_en and recentre_en are copied like 0x1..0x9 whatever becomes of the command. A
//   CTRL write that comes before the last one was taken (the logic's acknowledgement is
//   synchronised back) is dropped: CTRL keeps its value and STATUS.ctrl_dropped is set until the
//   next accepted CTRL write.
// - The command, by sequencer state ("acquisition" is every state from bias to calibration, and a
//   direct start waiting for its release cycle):
//     direct = 1          accepted in every state: band, fine code and integrator take PRESET and
//                         INTEG (the outputs show them from the next clk_dig edge), the gains are
//                         ALPHA and RHO, bias and regulators on (fast off), band search, FLL and
//                         calibration skipped; the loop closes at RELEASE (at once if that edge has
//                         passed), then tracks with lock detection (loss of lock masked for 375
//                         cycles).
//     mode acquire        in track, hold or fault: a cold acquisition from the bias step.
//     mode track          in hold: leave hold (FLL preset from the held codes, then the phase loop
//                         with loss of lock masked for 375 cycles); in track: nothing.
//     mode hold           in track: hold (band, fine code = the integrator's integer part, and the
//                         integrator frozen; TDC ignored); in hold: nothing.
//     refused             acquire, track or hold during acquisition; track or hold in fault: the
//                         state and the mode in effect do not change, STATUS.cmd_refused is set.
//     mode 3 (undefined)  refused in every state: nothing changes, STATUS.bad_mode is set.
//   cmd_refused and bad_mode are cleared by the next accepted command.
// - After reset the mode in effect is acquire and the sequencer runs a cold acquisition by itself.
// The status registers 0xA..0xF are a snapshot of clk_dig, refreshed by a handshake (a new snapshot
// only once the host has taken the last), so a read never mixes two cycles; they lag the logic by
// a few cycles of each clock.
// ==============================================================================================
//
// Clock domains: clk_host (the registers, their read port, the snapshot's host copy) and clk_dig
// (the configuration copy, the command, the snapshot). Every crossing goes through hc_sync; the
// data beside a synchronised count or toggle is stable when it is read. On the clk_dig side the copy
// and the snapshot take clk_dig through clock gates (hc_clock_gate) open only in the cycles in which
// they load, so that a loop in track with a quiet host clocks none of their 200 registers.
// Bench: the rtl bench (register cases: bad writes, writes during acquisition, read-back).

module hc_regs
  import hc_pkg::*;
(
  // host side
  input  logic         clk_host_i,
  input  logic         rst_host_ni,     // clk_host's reset (hc_rst_sync)
  input  logic         host_we_i,
  input  logic [3:0]   host_addr_i,
  input  logic [15:0]  host_wdata_i,
  output logic [15:0]  host_rdata_o,
  // clk_dig side
  input  logic         clk_i,
  input  logic         rst_ni,          // clk_dig's reset (hc_rst_sync)
  input  logic         rst_raw_ni,      // power-on reset, for the synchronisers' flops
  output cfg_t         cfg_o,           // the configuration, as last copied
  output logic         cmd_valid_o,     // one cycle: a CTRL command (fields below)
  output mode_e        cmd_mode_o,
  output logic         cmd_direct_o,
  input  snap_t        snap_i           // status to show the host
);

  localparam logic [5:0] CtrlReset = 6'b11_1000;  // recentre_en, cal_en, dith_en on; mode acquire

  // ---------------------------------------------------------------- host side: the registers
  logic [5:0]  ctrl_q;
  logic [11:0] alpha_q;
  logic [15:0] rho_q;
  logic [6:0]  pull_q;
  logic [5:0]  band_q;
  logic [6:0]  fine_q;
  logic [8:0]  integ_hi_q;
  logic [15:0] integ_lo_q;
  logic [15:0] release_q;
  logic [7:0]  fll_gain_q;
  logic [6:0]  band_step_q;
  logic [2:0]  wr_cnt_q;          // Gray count of accepted writes
  logic        ctrl_req_q;        // toggles on each accepted CTRL write
  logic        ctrl_ack_host;     // the logic's acknowledgement, synchronised to clk_host
  logic        ctrl_busy;
  logic        ctrl_dropped_q;
  logic        we_rw, we_ctrl;
  snap_t       snap_host_q;
  logic        snap_req_host, snap_ack_q;
  snap_t       snap_dig_q;                // clk_dig's snapshot (below), stable while the host copies it

  assign ctrl_busy = ctrl_req_q != ctrl_ack_host;
  assign we_ctrl   = host_we_i && host_addr_i == AddrCtrl;
  assign we_rw     = host_we_i && host_addr_i <= AddrBandStep && !(we_ctrl && ctrl_busy);

  function automatic logic [2:0] gray_inc(logic [2:0] g);
    logic [2:0] b;
    b = {g[2], g[2] ^ g[1], g[2] ^ g[1] ^ g[0]};
    b = b + 3'd1;
    return b ^ (b >> 1);
  endfunction

  always_ff @(posedge clk_host_i or negedge rst_host_ni) begin
    if (!rst_host_ni) begin
      ctrl_q         <= CtrlReset;
      alpha_q        <= AlphaReset;
      rho_q          <= RhoReset;
      pull_q         <= PullReset;
      band_q         <= BandMid;
      fine_q         <= FineMid;
      integ_hi_q     <= IntegReset[24:16];
      integ_lo_q     <= IntegReset[15:0];
      release_q      <= ReleaseReset;
      fll_gain_q     <= FllGainReset;
      band_step_q    <= BandStepReset;
      wr_cnt_q       <= 3'd0;
      ctrl_req_q     <= 1'b0;
      ctrl_dropped_q <= 1'b0;
    end else begin
      if (we_rw) begin
        wr_cnt_q <= gray_inc(wr_cnt_q);
        case (host_addr_i)
          AddrCtrl:     ctrl_q      <= host_wdata_i[5:0];
          AddrAlpha:    alpha_q     <= host_wdata_i[11:0];
          AddrRho:      rho_q       <= host_wdata_i;
          AddrPull:     pull_q      <= host_wdata_i[6:0];
          AddrPreset:   {fine_q, band_q} <= {host_wdata_i[14:8], host_wdata_i[5:0]};
          AddrIntegHi:  integ_hi_q  <= host_wdata_i[8:0];
          AddrIntegLo:  integ_lo_q  <= host_wdata_i;
          AddrRelease:  release_q   <= host_wdata_i;
          AddrFllGain:  fll_gain_q  <= host_wdata_i[7:0];
          AddrBandStep: band_step_q <= host_wdata_i[6:0];
          default: ;
        endcase
      end
      if (we_ctrl) begin
        if (ctrl_busy) begin
          ctrl_dropped_q <= 1'b1;
        end else begin
          ctrl_req_q     <= ~ctrl_req_q;
          ctrl_dropped_q <= 1'b0;
        end
      end
    end
  end

  // Snapshot, host copy: taken when the logic shows a new one (its request toggled).
  always_ff @(posedge clk_host_i or negedge rst_host_ni) begin
    if (!rst_host_ni) begin
      snap_host_q <= '0;
      snap_ack_q  <= 1'b0;
    end else if (snap_req_host != snap_ack_q) begin
      snap_host_q <= snap_dig_q;
      snap_ack_q  <= snap_req_host;
    end
  end

  always_comb begin
    case (host_addr_i)
      AddrCtrl:     host_rdata_o = {10'd0, ctrl_q};
      AddrAlpha:    host_rdata_o = {4'd0, alpha_q};
      AddrRho:      host_rdata_o = rho_q;
      AddrPull:     host_rdata_o = {9'd0, pull_q};
      AddrPreset:   host_rdata_o = {1'b0, fine_q, 2'd0, band_q};
      AddrIntegHi:  host_rdata_o = {7'd0, integ_hi_q};
      AddrIntegLo:  host_rdata_o = integ_lo_q;
      AddrRelease:  host_rdata_o = release_q;
      AddrFllGain:  host_rdata_o = {8'd0, fll_gain_q};
      AddrBandStep: host_rdata_o = {9'd0, band_step_q};
      AddrStatus:   host_rdata_o = snap_host_q.status | {3'd0, ctrl_dropped_q, 12'd0};
      AddrState:    host_rdata_o = snap_host_q.state;
      AddrCodes:    host_rdata_o = snap_host_q.codes;
      AddrAlphaUse: host_rdata_o = snap_host_q.alpha_use;
      AddrRhoUse:   host_rdata_o = snap_host_q.rho_use;
      AddrGainCal:  host_rdata_o = snap_host_q.gain_cal;
      default:      host_rdata_o = '0;
    endcase
  end

  // ---------------------------------------------------------------- clk_dig side
  logic [2:0] wr_cnt_dig, wr_seen_q;
  logic       ctrl_req_dig, ctrl_ack_q;
  logic       snap_ack_dig, snap_req_q;
  cfg_t       cfg_q, cfg_host;
  logic       cmd_valid_q, cmd_direct_q;
  mode_e      cmd_mode_q;

  hc_sync #(.Width(3)) u_sync_wr (.clk_i, .rst_ni(rst_raw_ni), .d_i(wr_cnt_q), .q_o(wr_cnt_dig));
  hc_sync u_sync_ctrl_req (.clk_i, .rst_ni(rst_raw_ni), .d_i(ctrl_req_q), .q_o(ctrl_req_dig));
  hc_sync u_sync_snap_ack (.clk_i, .rst_ni(rst_raw_ni), .d_i(snap_ack_q), .q_o(snap_ack_dig));
  hc_sync u_sync_ctrl_ack (.clk_i(clk_host_i), .rst_ni(rst_raw_ni), .d_i(ctrl_ack_q), .q_o(ctrl_ack_host));
  hc_sync u_sync_snap_req (.clk_i(clk_host_i), .rst_ni(rst_raw_ni), .d_i(snap_req_q), .q_o(snap_req_host));

  // The host's registers as a configuration: read only when a synchronised count says they are stable.
  always_comb begin
    cfg_host.dith_en            = ctrl_q[3];
    cfg_host.cal_en             = ctrl_q[4];
    cfg_host.recentre_en        = ctrl_q[5];
    cfg_host.alpha_q4_8         = alpha_q;
    cfg_host.rho_q0_16          = rho_q;
    cfg_host.pull_q7_0          = pull_q;
    cfg_host.band_preset        = band_q;
    cfg_host.fine_preset        = fine_q;
    cfg_host.integ_preset_q7_18 = {integ_hi_q, integ_lo_q};
    cfg_host.release_cycle      = release_q;
    cfg_host.fll_gain_q4_4      = fll_gain_q;
    cfg_host.band_step          = band_step_q;
  end

  // The copy and the command's fields change only on a new write count or a new command: their
  // registers take clk_dig through a gate open in those cycles alone (the plan, Budgets: power), so
  // in track with no write they take no clock. cmd_valid_q, which falls the cycle after, stays on clk_dig.
  logic cmd_new, cfg_load, clk_cfg;

  assign cmd_new  = ctrl_req_dig != ctrl_ack_q;
  assign cfg_load = wr_cnt_dig != wr_seen_q || cmd_new;

  // test_en_i: no scan chain before the flow's release (hc_clock_gate)
  hc_clock_gate u_cg_cfg (
    .clk_i,
    .en_i      (cfg_load),
    .test_en_i (1'b0),
    .clk_o     (clk_cfg)
  );

  always_ff @(posedge clk_cfg or negedge rst_ni) begin
    if (!rst_ni) begin
      wr_seen_q                <= 3'd0;
      cfg_q.dith_en            <= CtrlReset[3];
      cfg_q.cal_en             <= CtrlReset[4];
      cfg_q.recentre_en        <= CtrlReset[5];
      cfg_q.alpha_q4_8         <= AlphaReset;
      cfg_q.rho_q0_16          <= RhoReset;
      cfg_q.pull_q7_0          <= PullReset;
      cfg_q.band_preset        <= BandMid;
      cfg_q.fine_preset        <= FineMid;
      cfg_q.integ_preset_q7_18 <= IntegReset;
      cfg_q.release_cycle      <= ReleaseReset;
      cfg_q.fll_gain_q4_4      <= FllGainReset;
      cfg_q.band_step          <= BandStepReset;
      ctrl_ack_q               <= 1'b0;
      cmd_mode_q               <= ModeAcquire;
      cmd_direct_q             <= 1'b0;
    end else begin
      // Copied on a new write count or a new command, whichever is seen first: every write made
      // before the command is then stable, so the command finds its fields in cfg_q.
      if (cfg_load) begin
        wr_seen_q <= wr_cnt_dig;
        cfg_q     <= cfg_host;
      end
      // A CTRL command: its fields are stable (no CTRL write is accepted until this one is acknowledged).
      if (cmd_new) begin
        ctrl_ack_q   <= ctrl_req_dig;
        cmd_mode_q   <= mode_e'(ctrl_q[1:0]);
        cmd_direct_q <= ctrl_q[2];
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cmd_valid_q <= 1'b0;
    end else begin
      cmd_valid_q <= cmd_new;
    end
  end

  // Snapshot: a new one only once the host has taken the last (its acknowledgement came back). Its
  // registers take clk_dig through a gate open in those cycles alone: with the host's clock stopped
  // (a host that does not poll) they take none.
  logic snap_take, clk_snap;

  assign snap_take = snap_ack_dig == snap_req_q;

  // test_en_i: no scan chain before the flow's release (hc_clock_gate)
  hc_clock_gate u_cg_snap (
    .clk_i,
    .en_i      (snap_take),
    .test_en_i (1'b0),
    .clk_o     (clk_snap)
  );

  always_ff @(posedge clk_snap or negedge rst_ni) begin
    if (!rst_ni) begin
      snap_dig_q <= '0;
      snap_req_q <= 1'b0;
    end else if (snap_take) begin
      snap_dig_q <= snap_i;
      snap_req_q <= ~snap_req_q;
    end
  end

  assign cfg_o        = cfg_q;
  assign cmd_valid_o  = cmd_valid_q;
  assign cmd_mode_o   = cmd_mode_q;
  assign cmd_direct_o = cmd_direct_q;

endmodule
