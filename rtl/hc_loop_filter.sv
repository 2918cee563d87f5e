// hc_loop_filter: the proportional-integral loop filter y = alpha*e + rho*sum(e) and the code
// register that drives the oscillator's banks, in the mode the sequencer sets each cycle.
//
// The plan, Loop equations: L(z) = g*(alpha + rho*z/(z-1))*z^(-d)/(z-1), g = K*T_ref/(f0*D);
// targets alpha*g ~ 0.055 and rho*g ~ 3.9e-4 (alpha ~ 0.73, rho ~ 0.0052 at g ~ 0.075, tt).
// The integral includes the present sample (the z/(z-1) of L(z)) and is kept in output units,
// integ = rho*sum(e), so the integrator is preset directly with a fine code and a change of rho
// moves no code. y = alpha*e + integ, in fine LSB with 18 fractional bits; the fine code is the
// integer part of y saturated to 0..127, registered as the fine bank's 127-cell thermometer, active
// low as the bank's single inverting drivers take it: fineb_o[i] = 0 while the code > i (a higher
// code is a higher frequency). Every sum is wide enough to hold its operands and is clamped, so nothing
// ever wraps.
// End stops (finding L3): while the TDC sits at code 0 or NTdc the integrator holds. With the
// integrator held only alpha acted there, and alpha*e at the end stop (0.055 x half the span,
// 7.7 ps a cycle at the smallest span of 280 ps) is less than the 8 ps a cycle of drift that the
// FLL's 4 MHz residual makes (second review of the plan, case 2): the loop did not pull in. So at
// an end stop a fixed pull of pull_q7_0_i fine LSB (about 12 MHz, 40 LSB at 300 kHz a code) is
// added towards lock (code NTdc: STOP late, the oscillator slow: up), and removed as soon as the
// TDC is back in range; the integrator keeps the value it had when the phase left the range, so
// nothing winds up.
// Modes (hc_pkg::filt_mode_e, from hc_seq):
//   FiltKeep      band, fine code and integrator keep their values; e is not read
//   FiltLoad      band, fine code and integrator take band_ld_i, fine_ld_i, integ_ld_q7_18_i
//   FiltRun       the closed loop above (band kept)
//   FiltHold      hold (the plan, Mode changes): integrator frozen, fine code = its integer part
//                 (the mean code of the loop that ran), band kept; e is not read
//   FiltCal       gain calibration (hc_gain_cal): integrator frozen, alpha = 0, fine code = the
//                 integrator's integer part + cal_step_i, clamped to 0..127
//   FiltRecentre  one cycle: band up (recentre_up_i) or down by one and the integrator down or up
//                 by band_step_i fine codes (clamped), fine code = its new integer part (the plan,
//                 Budgets: Tuning)
// Timing: e_q8_2_i comes from hc_tdc_decode's input register (ref falling k+1.5); the code
// register takes it at ref falling k+2.5, so d = 2.5 cycles (finding O5).
// Reset: band 32, fine 64, integrator 64.5 (the sequencer's start codes).
// Bench: the rtl bench (filter arithmetic against the Python reference, saturation at both ends,
// integrator hold at end stops, every mode, the d = 2.5 step and the end-stop pull-in cases).

module hc_loop_filter
  import hc_pkg::*;
(
  input  logic               clk_i,                 // clk_dig: rises at ref falling
  input  logic               rst_ni,                // asynchronous, active low
  input  filt_mode_e         mode_i,                // from hc_seq, this cycle
  input  logic signed [9:0]  e_q8_2_i,              // phase error; value = e_q8_2_i / 4 TDC LSB
  input  logic               end_lo_i,              // TDC at code 0
  input  logic               end_hi_i,              // TDC at code NTdc
  input  logic [11:0]        alpha_q4_8_i,          // alpha = alpha_q4_8_i / 2^8, 0 .. 15.996
  input  logic [15:0]        rho_q0_16_i,           // rho = rho_q0_16_i / 2^16, 0 .. 0.99998
  input  logic [6:0]         pull_q7_0_i,           // end-stop pull towards lock, fine LSB
  input  logic [5:0]         band_ld_i,             // FiltLoad: coarse band
  input  logic [6:0]         fine_ld_i,             // FiltLoad: fine code
  input  logic [24:0]        integ_ld_q7_18_i,      // FiltLoad: integrator; value / 2^18 fine LSB
  input  logic signed [2:0]  cal_step_i,            // FiltCal: fine code offset
  input  logic               recentre_up_i,         // FiltRecentre: 1 band up, 0 band down
  input  logic [6:0]         band_step_i,           // FiltRecentre: fine codes in one band step
  output logic [5:0]         band_o,                // coarse band code
  output logic [6:0]         fine_o,                // fine code 0..127 (binary)
  output logic [126:0]       fineb_o,               // fine bank, active low: bit i = 0 while fine > i
  output logic [24:0]        integ_q7_18_o          // integrator
);

  localparam int unsigned FracBits = IntegFrac;     // fractional bits of integ and y
  // Integrator range [0, 128): unsigned q7_18.
  localparam logic [24:0] IntegMax = 25'h1FF_FFFF;

  // Products.
  logic signed [21:0] p_alpha_q12_10;  // alpha*e: |e| < 64, alpha < 16 -> |p| < 1024; 10 fractional bits
  logic signed [25:0] p_rho_q8_18;     // rho*e:   |e| < 64, rho < 1   -> |p| < 64;   18 fractional bits
  // Sums, in 18 fractional bits; widths hold every operand's full range with a bit to spare.
  logic signed [26:0] integ_sum_q9_18; // integ + rho*e: -64 .. 192
  logic signed [30:0] y_q13_18;        // alpha*e + integ +- pull: |y| < 1024 + 128 + 128
  logic signed [30:0] pull_q13_18;
  logic [24:0]        integ_q, integ_d;
  logic [6:0]         fine_q, fine_d;
  logic [126:0]       fineb_q, fineb_d;  // fineb_q: the groups' registers below
  logic [5:0]         band_q, band_d;
  logic               at_end_stop;
  logic               integ_sum_neg, integ_sum_over, y_neg, y_over;
  logic [6:0]         y_int;           // integer part of y
  logic [24:0]        integ_sum_q7_18; // integ + rho*e when in [0, 128)
  logic [24:0]        integ_run;       // the integrator after a closed-loop update
  logic [6:0]         fine_run;        // the fine code of a closed-loop update
  logic signed [8:0]  cal_sum;         // integer part + calibration step: -4 .. 130
  logic [6:0]         fine_cal;
  logic [24:0]        step_q7_18;      // one band step, fine LSB
  logic signed [26:0] recentre_sum;    // integ -+ step: -128 .. 255
  logic [24:0]        integ_recentre;

  // The products in two parts, e = 4 e_whole + e_quarter, each part exact, their sum the same product:
  // the dither moves e's quarter bits every cycle, but its whole part only when the TDC's code changes
  // (about one cycle in three in track), so the large products of e_whole stand still most cycles and
  // only the small ones of e_quarter and the sums move (the plan, Budgets: power).
  logic signed [7:0]  e_whole;         // e's whole LSB (floor), -64 .. 63
  logic [1:0]         e_quarter;       // e's quarter LSB, 0 .. 3
  logic signed [20:0] pa_whole_q12_8;  // alpha*e_whole: |.| < 64 x 16
  logic [13:0]        pa_quarter_q4_10; // alpha*e_quarter/4: < 3 x 16 / 4
  logic signed [24:0] pr_whole_q8_16;  // rho*e_whole: |.| < 64
  logic [17:0]        pr_quarter_q0_18; // rho*e_quarter/4: < 3/4

  assign at_end_stop      = end_lo_i | end_hi_i;
  assign e_whole          = e_q8_2_i[9:2];
  assign e_quarter        = e_q8_2_i[1:0];
  assign pa_whole_q12_8   = e_whole * $signed({1'b0, alpha_q4_8_i});
  assign pa_quarter_q4_10 = e_quarter * alpha_q4_8_i;
  assign pr_whole_q8_16   = e_whole * $signed({1'b0, rho_q0_16_i});
  assign pr_quarter_q0_18 = e_quarter * rho_q0_16_i;
  assign p_alpha_q12_10   = (22'(pa_whole_q12_8) <<< 2) + $signed({8'd0, pa_quarter_q4_10});
  assign p_rho_q8_18      = (26'(pr_whole_q8_16) <<< 2) + $signed({8'd0, pr_quarter_q0_18});

  // Integrator: add rho*e unless at an end stop; clamp to [0, 128).
  assign integ_sum_q9_18 = $signed({2'b00, integ_q}) + 27'(p_rho_q8_18);
  assign integ_sum_neg   = integ_sum_q9_18[26];
  assign integ_sum_over  = |integ_sum_q9_18[26:25];  // >= 128 (or negative, tested first)
  assign integ_sum_q7_18 = integ_sum_q9_18[24:0];

  always_comb begin
    if (at_end_stop) begin
      integ_run = integ_q;
    end else if (integ_sum_neg) begin
      integ_run = '0;
    end else if (integ_sum_over) begin
      integ_run = IntegMax;
    end else begin
      integ_run = integ_sum_q7_18;
    end
  end

  // Output: proportional part, integrator, end-stop pull towards lock; integer part, clamped.
  always_comb begin
    if (end_hi_i) begin
      pull_q13_18 = $signed({6'd0, pull_q7_0_i, 18'd0});
    end else if (end_lo_i) begin
      pull_q13_18 = -$signed({6'd0, pull_q7_0_i, 18'd0});
    end else begin
      pull_q13_18 = '0;
    end
  end

  assign y_q13_18 = (31'(p_alpha_q12_10) <<< (FracBits - 10)) + $signed({6'd0, integ_run}) + pull_q13_18;
  assign y_neg    = y_q13_18[30];
  assign y_over   = |y_q13_18[30:FracBits+7];  // integer part >= 128 (or negative, tested first)
  assign y_int    = y_q13_18[FracBits+6:FracBits];

  always_comb begin
    if (y_neg) begin
      fine_run = 7'd0;
    end else if (y_over) begin
      fine_run = 7'(FineMax);
    end else begin
      fine_run = y_int;
    end
  end

  // Calibration: the integrator's integer part plus the step, clamped.
  assign cal_sum = $signed({2'b00, integ_q[FracBits+6:FracBits]}) + 9'(cal_step_i);
  always_comb begin
    if (cal_sum < 0) begin
      fine_cal = 7'd0;
    end else if (cal_sum > 9'sd127) begin
      fine_cal = 7'(FineMax);
    end else begin
      fine_cal = cal_sum[6:0];
    end
  end

  // Re-centring: the integrator moves by one band step against the band, clamped to [0, 128).
  assign step_q7_18   = {band_step_i, 18'd0};
  assign recentre_sum = recentre_up_i ? $signed({2'b00, integ_q}) - $signed({2'b00, step_q7_18})
                                      : $signed({2'b00, integ_q}) + $signed({2'b00, step_q7_18});
  always_comb begin
    if (recentre_sum[26]) begin
      integ_recentre = '0;
    end else if (|recentre_sum[26:25]) begin
      integ_recentre = IntegMax;
    end else begin
      integ_recentre = recentre_sum[24:0];
    end
  end

  always_comb begin
    band_d  = band_q;
    fine_d  = fine_q;
    integ_d = integ_q;
    case (mode_i)
      FiltKeep: ;
      FiltLoad: begin
        band_d  = band_ld_i;
        fine_d  = fine_ld_i;
        integ_d = integ_ld_q7_18_i;
      end
      FiltRun: begin
        fine_d  = fine_run;
        integ_d = integ_run;
      end
      FiltHold: begin
        fine_d = integ_q[FracBits+6:FracBits];
      end
      FiltCal: begin
        fine_d = fine_cal;
      end
      FiltRecentre: begin
        band_d  = recentre_up_i ? band_q + 6'd1 : band_q - 6'd1;
        integ_d = integ_recentre;
        fine_d  = integ_recentre[FracBits+6:FracBits];
      end
      default: ;
    endcase
  end

  always_comb begin
    for (int unsigned i = 0; i < FineMax; i++) begin
      fineb_d[i] = ~(fine_d > 7'(i));
    end
  end

  // Clock gating (the plan, Budgets: power). Each register group below takes clk_dig through a gate open
  // only when one of its registers would change, so a closed gate skips only edges that would leave the
  // group as it is (exact). In track:
  //   - the integrator's low IntegLoBits (below 1/64 of a fine LSB) change most cycles: on clk_dig;
  //     its upper bits, the integer part among them, about one cycle in eight: gated;
  //   - band and fine code change about one cycle in four (gated), and the bank's thermometer then
  //     changes in one or two of its FinebGroups groups of FinebGroupBits cells: each group gated on
  //     its own. The thermometer is still the register that drives the bank, so no glitch of the
  //     decoder reaches it.
  localparam int unsigned IntegLoBits    = 12;
  localparam int unsigned FinebGroupBits = 16;
  localparam int unsigned FinebGroups    = (FineMax + FinebGroupBits - 1) / FinebGroupBits;  // 8
  localparam logic [126:0] FinebReset    = ~{63'd0, {64{1'b1}}};                        // code 64

  logic [IntegLoBits-1:0] integ_lo_q;
  logic [24:IntegLoBits]  integ_hi_q;
  logic                   integ_hi_load, codes_load, clk_integ_hi, clk_codes;

  assign integ_q       = {integ_hi_q, integ_lo_q};
  assign integ_hi_load = integ_d[24:IntegLoBits] != integ_hi_q;
  assign codes_load    = fine_d != fine_q || band_d != band_q;

  // test_en_i: no scan chain before the flow's release (hc_clock_gate)
  hc_clock_gate u_cg_integ_hi (
    .clk_i,
    .en_i      (integ_hi_load),
    .test_en_i (1'b0),
    .clk_o     (clk_integ_hi)
  );

  hc_clock_gate u_cg_codes (
    .clk_i,
    .en_i      (codes_load),
    .test_en_i (1'b0),
    .clk_o     (clk_codes)
  );

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      integ_lo_q <= IntegReset[IntegLoBits-1:0];
    end else begin
      integ_lo_q <= integ_d[IntegLoBits-1:0];
    end
  end

  always_ff @(posedge clk_integ_hi or negedge rst_ni) begin
    if (!rst_ni) begin
      integ_hi_q <= IntegReset[24:IntegLoBits];
    end else begin
      integ_hi_q <= integ_d[24:IntegLoBits];
    end
  end

  always_ff @(posedge clk_codes or negedge rst_ni) begin
    if (!rst_ni) begin
      fine_q <= FineMid;
      band_q <= BandMid;
    end else begin
      fine_q <= fine_d;
      band_q <= band_d;
    end
  end

  for (genvar g = 0; g < FinebGroups; g++) begin : gen_fineb
    localparam int unsigned Lo = g * FinebGroupBits;
    localparam int unsigned Hi = (g + 1) * FinebGroupBits > FineMax ? FineMax - 1 : (g + 1) * FinebGroupBits - 1;

    logic [Hi:Lo] group_q;
    logic         group_load, clk_group;

    assign group_load = fineb_d[Hi:Lo] != group_q;

    // test_en_i: no scan chain before the flow's release (hc_clock_gate)
    hc_clock_gate u_cg (
      .clk_i,
      .en_i      (group_load),
      .test_en_i (1'b0),
      .clk_o     (clk_group)
    );

    always_ff @(posedge clk_group or negedge rst_ni) begin
      if (!rst_ni) begin
        group_q <= FinebReset[Hi:Lo];
      end else begin
        group_q <= fineb_d[Hi:Lo];
      end
    end

    assign fineb_q[Hi:Lo] = group_q;
  end

  // The fractional part of y is dropped: the fine code is its integer part.
  logic unused_y_frac;
  assign unused_y_frac = ^y_q13_18[FracBits-1:0];

  assign band_o        = band_q;
  assign fine_o        = fine_q;
  assign fineb_o       = fineb_q;
  assign integ_q7_18_o = integ_q;

endmodule
