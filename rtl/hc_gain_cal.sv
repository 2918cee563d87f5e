// hc_gain_cal: measures the loop gain g = K*T_ref/(f0*D) and sets alpha and rho so that
// alpha*g ~ 0.055 and rho*g ~ 3.9e-4 (bandwidth ~1.5 MHz, peaking 0.8 dB) at every corner.
//
// The plan, Loop equations (calibration) and Budgets (lock time: gain calibration 1.5 us).
// Near lock (|e| <= NearLsb when it starts; the sequencer runs it after the safe-gain lock), with the
// integrator frozen and alpha = 0, the fine code is the integrator's integer part plus a step of
// +-StepCodes (D in the plan; the loop filter's FiltCal mode adds step_o). Each code held makes the
// phase ramp: e moves by -g*(code - y_lock) LSB a cycle. Four segments:
//   +D for HalfCycles, -D for FullCycles (B), +D for FullCycles (A), -D for HalfCycles,
// so the phase swings +-g*D*HalfCycles about its start and comes back. In B and A, after SkipCycles
// (the code reaches the phase 2.5 cycles later), Q = sum(e over the next 16 cycles, second half) -
// sum(e over the 16 before) = 256 x slope; so Q_B - Q_A = 256 x (slope_B - slope_A) = 512 g D LSB,
// in which the offset (code - y_lock of the frozen integrator) cancels. In e_q8_2 units (x4) and
// with D = 2: acc = Q_B - Q_A = 4096 g, so g_q4_12 = acc.
// Then alpha_q4_8 = round(0.055 x 2^8 x 2^12 / acc), by a restoring division (NumBits cycles), and
// rho_q0_16 = alpha_q4_8 x 465 / 2^8, rounded (rho / alpha = 3.9e-4 / 0.055 = 0.00709: 465 / 2^8 in
// these scalings is 1.8164 against 1.8153, 0.06 % off; alpha's own rounding is 0.3 %). Noise: e's quantisation with subtractive dither
// is uniform over 1 LSB (0.29 LSB rms), so acc has ~9 e_q8_2 rms over 64 samples: 3 % at g = 0.075.
// Fails (ok_o low with done_o; the sequencer keeps the set gains) when: e is not near lock at the
// start; the TDC is at an end stop during a measured cycle; or acc is outside [AccMin, AccMax]
// (g outside 0.025..0.2: the plan's g ~ 0.08 with a spread of about 3x; a TDC that never moves
// reads acc = 0). The phase swing is g*D*HalfCycles = 7 LSB at g = 0.2, plus the frozen integrator's
// drift (at most g/2 LSB a cycle over 108 cycles): an end stop (NTdc/2 = 20 LSB) is reached only
// at g above about 0.15 with its fractional part near 0.5, and then reads as a failure.
// Total: 108 cycles of steps + 17 of division + 1 = 126 cycles, 1.0 us. acc is kept after the
// calibration as g_q4_12_o (cleared at the next start).
// Clock (the plan, Budgets: power): the registers run on a gated clk_dig (hc_clock_gate), open while
// clk_en_i (the sequencer: its calibration step, or the cycle that starts it) is high or a calibration
// is still under way or ending (state_q not idle, done_q), so one that the sequencer left (a forced
// hold, a direct start) runs to its end as with a free clock and is idle when the next starts. Closed,
// the block is idle and keeps its values: alpha_q4_8_o, rho_q0_16_o and g_q4_12_o hold the last
// calibration through track, and its 75 registers take no clock there.
// Bench: the rtl bench (cold start at every corner: alpha*g and rho*g after calibration; g out of
// range; a TDC that never moves).

module hc_gain_cal (
  input  logic               clk_i,          // clk_dig
  input  logic               rst_ni,
  input  logic               clk_en_i,       // the sequencer's calibration step (and its start): clock on
  input  logic               start_i,        // one cycle: begin (loop near lock)
  input  logic signed [9:0]  e_q8_2_i,       // hc_tdc_decode's e, the conversion the code register takes now
  input  logic               end_stop_i,     // TDC at code 0 or NTdc
  output logic               active_o,       // the filter in FiltCal: fine = integer part of integ + step_o
  output logic signed [2:0]  step_o,         // +-StepCodes
  output logic               done_o,         // one cycle: the calibration ended
  output logic               ok_o,           // with done_o: alpha_q4_8_o and rho_q0_16_o are valid
  output logic [11:0]        alpha_q4_8_o,
  output logic [15:0]        rho_q0_16_o,
  output logic signed [15:0] g_q4_12_o       // acc: g = value / 2^12 (0 until measured)
);

  localparam logic signed [2:0]  StepCodes  = 3'sd2;        // D
  localparam logic [5:0]         HalfCycles = 6'd18;
  localparam logic [5:0]         FullCycles = 6'd36;
  localparam logic [5:0]         SkipCycles = 6'd4;
  localparam logic [5:0]         SignCycle  = 6'd20;        // SkipCycles + 16: first cycle of the second half
  localparam logic signed [9:0]  NearQ8_2   = 10'sd16;      // |e| <= 4 LSB at the start
  localparam logic signed [15:0] AccMin     = 16'sd102;     // g = 0.025
  localparam logic signed [15:0] AccMax     = 16'sd819;     // g = 0.2
  localparam int unsigned        NumBits    = 17;
  localparam logic [NumBits-1:0] AlphaNum   = 17'd57672;    // 0.055 x 2^8 x 2^12
  localparam logic [8:0]         RhoPerAlpha = 9'd465;      // rho_q0_16 / alpha_q4_8 x 2^8

  typedef enum logic [1:0] {
    CalIdle = 2'd0,
    CalStep = 2'd1,
    CalDiv  = 2'd2
  } cal_state_e;

  cal_state_e         state_q;
  logic [1:0]         seg_q;                // 0: +D half, 1: -D (B), 2: +D (A), 3: -D half
  logic [5:0]         cyc_q, seg_len;
  logic signed [15:0] acc_q;
  logic               bad_q;
  logic               measuring, second_half;
  logic signed [9:0]  e_cal;                // e in the cycles that read it, else 0
  logic signed [15:0] e_ext;
  logic [NumBits-1:0] numquo_q;             // the numerator shifts out as the quotient shifts in
  logic [11:0]        rem_q;
  logic [4:0]         bit_q;
  logic [12:0]        rem_shift;
  logic               quo_bit;
  logic [11:0]        divisor;
  logic               done_q, ok_q;
  logic [11:0]        alpha_q;
  logic [20:0]        rho_prod;             // alpha_q4_8 x RhoPerAlpha + 2^7
  logic               near;
  logic               clk_gated;

  // test_en_i: no scan chain before the flow's release (hc_clock_gate)
  hc_clock_gate u_cg (
    .clk_i,
    .en_i      (clk_en_i | (state_q != CalIdle) | done_q),
    .test_en_i (1'b0),
    .clk_o     (clk_gated)
  );

  assign seg_len     = (seg_q == 2'd0 || seg_q == 2'd3) ? HalfCycles : FullCycles;
  assign measuring   = (seg_q == 2'd1 || seg_q == 2'd2) && cyc_q >= SkipCycles;
  assign second_half = cyc_q >= SignCycle;
  // e is read only while a calibration steps or starts: outside those cycles the sums below see 0, so
  // that e, which changes every cycle in track, does not move them (the plan, Budgets: power)
  assign e_cal       = (state_q == CalStep || start_i) ? e_q8_2_i : '0;
  assign e_ext       = 16'(e_cal);
  assign near        = !end_stop_i && e_cal <= NearQ8_2 && e_cal >= -NearQ8_2;
  assign divisor     = acc_q[11:0];
  assign rem_shift   = {rem_q, numquo_q[NumBits-1]};
  assign quo_bit     = rem_shift >= {1'b0, divisor};

  always_ff @(posedge clk_gated or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= CalIdle;
      seg_q       <= 2'd0;
      cyc_q       <= 6'd0;
      acc_q       <= '0;
      bad_q       <= 1'b0;
      numquo_q    <= '0;
      rem_q       <= '0;
      bit_q       <= 5'd0;
      done_q      <= 1'b0;
      ok_q        <= 1'b0;
    end else begin
      done_q <= 1'b0;
      case (state_q)
        CalIdle: begin
          if (start_i) begin
            if (near) begin
              state_q <= CalStep;
              seg_q   <= 2'd0;
              cyc_q   <= 6'd0;
              acc_q   <= '0;
              bad_q   <= 1'b0;
            end else begin
              done_q <= 1'b1;
              ok_q   <= 1'b0;
            end
          end
        end
        CalStep: begin
          if (measuring) begin
            // B adds (second half - first half), A subtracts it
            if ((seg_q == 2'd1) == second_half) begin
              acc_q <= acc_q + e_ext;
            end else begin
              acc_q <= acc_q - e_ext;
            end
            if (end_stop_i) begin
              bad_q <= 1'b1;
            end
          end
          if (cyc_q == seg_len - 6'd1) begin
            cyc_q <= 6'd0;
            seg_q <= seg_q + 2'd1;
            if (seg_q == 2'd3) begin
              if (bad_q || acc_q < AccMin || acc_q > AccMax) begin
                state_q <= CalIdle;
                done_q  <= 1'b1;
                ok_q    <= 1'b0;
              end else begin
                // rounded quotients: (Num + acc/2) / acc
                state_q     <= CalDiv;
                numquo_q    <= AlphaNum + NumBits'(acc_q[11:1]);
                rem_q       <= '0;
                bit_q       <= 5'(NumBits - 1);
              end
            end
          end else begin
            cyc_q <= cyc_q + 6'd1;
          end
        end
        CalDiv: begin
          numquo_q <= {numquo_q[NumBits-2:0], quo_bit};
          rem_q    <= quo_bit ? 12'(rem_shift - {1'b0, divisor}) : rem_shift[11:0];
          if (bit_q == 5'd0) begin
            state_q <= CalIdle;
            done_q  <= 1'b1;
            ok_q    <= 1'b1;
          end else begin
            bit_q <= bit_q - 5'd1;
          end
        end
        default: state_q <= CalIdle;
      endcase
    end
  end

  // The quotient is complete once CalDiv ends; alpha is taken from it then (a failed calibration
  // leaves the last good one).
  always_ff @(posedge clk_gated or negedge rst_ni) begin
    if (!rst_ni) begin
      alpha_q <= '0;
    end else if (state_q == CalDiv && bit_q == 5'd0) begin
      alpha_q <= 12'({numquo_q[NumBits-2:0], quo_bit});
    end
  end

  assign rho_prod = 21'(alpha_q) * 21'(RhoPerAlpha) + 21'd128;

  // the product's fraction is dropped by the rounding above
  logic unused_rho_frac;
  assign unused_rho_frac = ^rho_prod[7:0];

  assign active_o     = state_q == CalStep;
  assign step_o       = (seg_q == 2'd0 || seg_q == 2'd2) ? StepCodes : -StepCodes;
  assign done_o       = done_q;
  assign ok_o         = ok_q;
  assign alpha_q4_8_o = alpha_q;
  assign rho_q0_16_o  = {3'd0, rho_prod[20:8]};
  assign g_q4_12_o    = acc_q;

endmodule
