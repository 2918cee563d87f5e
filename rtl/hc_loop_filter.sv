// hc_loop_filter: the proportional-integral loop filter y = alpha*e + rho*sum(e) and the code
// register that drives the oscillator's fine bank; band code held at its preset (release 1).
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
// added towards lock, and removed as soon as the TDC is back in range; the integrator keeps the
// value it had when the phase left the range, so nothing winds up.
// Timing: e_q8_2_i comes from hc_tdc_decode's input register (ref falling k+1.5); the code
// register takes it at ref falling k+2.5, so d = 2.5 cycles (finding O5).
// run_i = 0 holds band, fine and integrator at their presets (a bench's start state); the loop
// is closed from the first clk_i edge with run_i = 1.
// Bench: the rtl bench (filter arithmetic against the Python reference, saturation at both ends,
// integrator hold at end stops, preset, the d = 2.5 step and the end-stop pull-in case).

module hc_loop_filter (
  input  logic               clk_i,                 // clk_dig: rises at ref falling
  input  logic               rst_ni,                // asynchronous, active low
  input  logic               run_i,                 // 0: held at presets; 1: loop closed
  input  logic signed [9:0]  e_q8_2_i,              // phase error; value = e_q8_2_i / 4 TDC LSB
  input  logic               end_lo_i,              // TDC at code 0
  input  logic               end_hi_i,              // TDC at code NTdc
  input  logic [11:0]        alpha_q4_8_i,          // alpha = alpha_q4_8_i / 2^8, 0 .. 15.996
  input  logic [15:0]        rho_q0_16_i,           // rho = rho_q0_16_i / 2^16, 0 .. 0.99998
  input  logic [6:0]         pull_q7_0_i,           // end-stop pull towards lock, fine LSB
  input  logic [5:0]         band_preset_i,         // coarse band code (held in release 1)
  input  logic [6:0]         fine_preset_i,         // fine code while run_i = 0
  input  logic [24:0]        integ_preset_q7_18_i,  // integrator preset; value / 2^18 fine LSB
  output logic [5:0]         band_o,                // coarse band code
  output logic [6:0]         fine_o,                // fine code 0..127 (binary, for observation)
  output logic [126:0]       fineb_o,               // fine bank, active low: bit i = 0 while fine > i
  output logic [24:0]        integ_q7_18_o          // integrator, for observation
);

  localparam int unsigned FineMax  = 127;
  localparam int unsigned FracBits = 18;            // fractional bits of integ and y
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
  logic [126:0]       fineb_q, fineb_d;
  logic [5:0]         band_q, band_d;
  logic               at_end_stop;
  logic               integ_sum_neg, integ_sum_over, y_neg, y_over;
  logic [6:0]         y_int;           // integer part of y
  logic [24:0]        integ_sum_q7_18; // integ + rho*e when in [0, 128)

  assign at_end_stop    = end_lo_i | end_hi_i;
  assign p_alpha_q12_10 = e_q8_2_i * $signed({1'b0, alpha_q4_8_i});
  assign p_rho_q8_18    = e_q8_2_i * $signed({1'b0, rho_q0_16_i});

  // Integrator: add rho*e unless at an end stop; clamp to [0, 128).
  assign integ_sum_q9_18 = $signed({2'b00, integ_q}) + 27'(p_rho_q8_18);
  assign integ_sum_neg   = integ_sum_q9_18[26];
  assign integ_sum_over  = |integ_sum_q9_18[26:25];  // >= 128 (or negative, tested first)
  assign integ_sum_q7_18 = integ_sum_q9_18[24:0];

  always_comb begin
    if (at_end_stop) begin
      integ_d = integ_q;
    end else if (integ_sum_neg) begin
      integ_d = '0;
    end else if (integ_sum_over) begin
      integ_d = IntegMax;
    end else begin
      integ_d = integ_sum_q7_18;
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

  assign y_q13_18 = (31'(p_alpha_q12_10) <<< (FracBits - 10)) + $signed({6'd0, integ_d}) + pull_q13_18;
  assign y_neg    = y_q13_18[30];
  assign y_over   = |y_q13_18[30:FracBits+7];  // integer part >= 128 (or negative, tested first)
  assign y_int    = y_q13_18[FracBits+6:FracBits];

  always_comb begin
    if (y_neg) begin
      fine_d = 7'd0;
    end else if (y_over) begin
      fine_d = 7'(FineMax);
    end else begin
      fine_d = y_int;
    end
  end

  always_comb begin
    for (int unsigned i = 0; i < FineMax; i++) begin
      fineb_d[i] = ~(fine_d > 7'(i));
    end
  end

  assign band_d = band_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      integ_q      <= 25'(64) << FracBits;
      fine_q       <= 7'd64;
      fineb_q      <= ~{63'd0, {64{1'b1}}};
      band_q       <= 6'd32;
    end else if (!run_i) begin
      integ_q      <= integ_preset_q7_18_i;
      fine_q       <= fine_preset_i;
      fineb_q      <= ~thermometer(fine_preset_i);
      band_q       <= band_preset_i;
    end else begin
      integ_q      <= integ_d;
      fine_q       <= fine_d;
      fineb_q      <= fineb_d;
      band_q       <= band_d;
    end
  end

  function automatic logic [126:0] thermometer(logic [6:0] code);
    logic [126:0] t;
    for (int unsigned i = 0; i < FineMax; i++) begin
      t[i] = (code > 7'(i));
    end
    return t;
  endfunction

  // The fractional part of y is dropped: the fine code is its integer part.
  logic unused_y_frac;
  assign unused_y_frac = ^y_q13_18[FracBits-1:0];

  assign band_o        = band_q;
  assign fine_o        = fine_q;
  assign fineb_o       = fineb_q;
  assign integ_q7_18_o = integ_q;

endmodule
