// hc_dither: the TDC's 2-bit subtractive dither, from a 16-bit LFSR with a fixed seed.
//
// The plan, Budgets (random jitter) and design review finding O2: with no dither the TDC's dead
// zone makes a deterministic limit cycle of about one step peak to peak; a dither delay of
// dith/4 of a step on START, subtracted in the decoder, turns it into white quantisation noise.
// The dither delays are 0, 1/4, 1/2 and 3/4 of a step (second review of the plan, case 3).
//
// Timing (clk_i = clk_dig = inverted reference, so clk_i rises at ref falling):
//   dith_o changes at ref falling k-0.5 and is what the TDC's START sees at ref rising k, so it
//   belongs to conversion k; that conversion reaches the logic's input register at ref falling
//   k+1.5, one clk_i edge after dith_used_o has taken the same value (ref falling k+0.5).
//   So dith_used_o is "the dither of the conversion the TDC presents now", and hc_tdc_decode
//   registers it together with therm at ref falling k+1.5.
// Bench: the rtl bench (decode cases: dither added back; the d = 2.5 step).

module hc_dither #(
  parameter logic [15:0] Seed = 16'hACE1  // any non-zero state; fixed so that every run repeats
) (
  input  logic       clk_i,        // clk_dig: rises at ref falling
  input  logic       rst_ni,       // asynchronous, active low
  input  logic       en_i,         // 0: dither off (dith_o held at 0, the LFSR keeps running)
  output logic [1:0] dith_o,       // to the TDC: START delayed by dith_o/4 of a step at the next ref rising edge
  output logic [1:0] dith_used_o   // the dither of the conversion the TDC presents now (dith_o one cycle later)
);

  // Fibonacci LFSR x^16 + x^14 + x^13 + x^11 + 1 (maximal length, 65535 states), two steps a
  // clock so that each conversion gets two fresh bits.
  logic [15:0] lfsr_q, lfsr_d, lfsr_mid;
  logic        fb_first, fb_second;
  logic [1:0]  dith_q, dith_d;
  logic [1:0]  dith_used_q;

  assign fb_first  = lfsr_q[15] ^ lfsr_q[13] ^ lfsr_q[12] ^ lfsr_q[10];
  assign lfsr_mid  = {lfsr_q[14:0], fb_first};
  assign fb_second = lfsr_mid[15] ^ lfsr_mid[13] ^ lfsr_mid[12] ^ lfsr_mid[10];
  assign lfsr_d    = {lfsr_mid[14:0], fb_second};
  assign dith_d    = en_i ? {fb_second, fb_first} : 2'd0;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lfsr_q      <= Seed;
      dith_q      <= 2'd0;
      dith_used_q <= 2'd0;
    end else begin
      lfsr_q      <= lfsr_d;
      dith_q      <= dith_d;
      dith_used_q <= dith_q;
    end
  end

  assign dith_o      = dith_q;
  assign dith_used_o = dith_used_q;

endmodule
