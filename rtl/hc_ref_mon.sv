// hc_ref_mon: the reference monitor, clocked from the /32 clock: a missing or far-off reference
// forces hold and raises lol until 64 good reference cycles (finding L4).
//
// The plan, Blocks (logic) and Mode changes. clk_dig is the reference itself, so a logic clocked
// by it cannot see it stop; this block counts its edges on the oscillator's /32 clock instead.
// A 3-bit Gray count of clk_dig edges (clk_dig domain) is synchronised into the /32 domain; d, the
// reference edges since the last /32 edge, is its difference (mod 8). A /32 cycle is bad when d = 0
// twice running (reference missing) or d >= 3 (a burst of edges: glitches); a window of
// WindowCycles /32 cycles is bad when its sum of d is off WindowCycles by more than the tolerance of
// the oscillator's state (near_i, from the sequencer):
//   wide (band search, the FLL of an acquisition: the oscillator may sit anywhere in its 3.27-4.80
//     GHz range, 16 f_ref / f_div = 13.3-19.6, +-1 for the window's ends): WideTol = 5, so a
//     reference more than about 30 % off is seen;
//   near (from the safe-gain lock on, hold, the FLL after hold, and locked: the oscillator is within
//     a few MHz of f0): NearTol = 1, so a reference more than 1/16 (6 %) off, two glitches or two
//     missing edges within a window are seen.
// One glitch or one missing edge alone is not: cycle by cycle it reads as the loop's own phase
// slipping one /32 period (a lone 2 or a lone 0), which is the lock detector's to judge, so that a
// loop that loses lock is not taken for a bad reference; the loop takes one wrong conversion.
// A bad cycle or window clears ref_ok at once; ref_ok returns after GoodCycles = 80 /32 cycles
// running with no bad cycle or window: at least 64 good reference cycles (L4), since a reference a
// little off passes the cycle checks between its bad windows, so the count may start up to one
// window (16 cycles) before the reference is restored; and when the window that holds the restore
// is itself bad, it begins up to a window after it: lol falls 64 to 96 cycles after the restore. While en_i is low the monitor judges nothing and ref_ok is 1 (at reset, and until the
// oscillator runs: the /32 domain is in reset until its first edges).
// ref_bad_div_o is the /32 domain's flag (hc_digital gates lock_o and lol_o with it directly, since
// a stopped reference stops clk_dig); ref_bad_o is it synchronised into clk_dig for the sequencer.
// Bench: the rtl bench (the reference stopped, glitched and restored).

module hc_ref_mon (
  input  logic clk_i,          // clk_dig: the reference
  input  logic rst_ni,         // clk_dig's reset
  input  logic rst_raw_ni,     // power-on reset, for the synchronisers
  input  logic clk_div_i,      // the /32 clock
  input  logic rst_div_ni,     // the /32 clock's reset
  input  logic en_i,           // clk_dig: judge the reference (from band search on)
  input  logic near_i,         // clk_dig: the oscillator is near f0 (0: wide)
  output logic ref_bad_div_o,  // /32 domain: the reference is bad (or not yet good again)
  output logic ref_bad_o       // the same, synchronised into clk_dig
);

  localparam int unsigned WindowCycles = 16;
  localparam logic [5:0]  WindowSum    = 6'd16;  // WindowCycles
  localparam logic [5:0]  WideTol      = 6'd5;
  localparam logic [5:0]  NearTol      = 6'd1;
  localparam logic [6:0]  GoodCycles   = 7'd80;   // 64 good reference cycles + one window

  // ---- clk_dig domain: Gray count of reference edges
  logic [2:0] ref_gray_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ref_gray_q <= 3'd0;
    end else begin
      ref_gray_q <= gray(bin(ref_gray_q) + 3'd1);
    end
  end

  function automatic logic [2:0] bin(logic [2:0] g);
    return {g[2], g[2] ^ g[1], g[2] ^ g[1] ^ g[0]};
  endfunction

  function automatic logic [2:0] gray(logic [2:0] b);
    return b ^ (b >> 1);
  endfunction

  // ---- /32 domain
  logic [2:0] gray_div, cnt_now, cnt_last_q, d;
  logic       en_div, near_div;
  logic       zero_last_q;
  logic [3:0] win_q;                 // cycle within the window, 0..WindowCycles-1
  logic [5:0] win_sum_q, win_sum;    // sum of d over the window so far
  logic [5:0] tol;
  logic       cycle_bad, window_end, window_bad;
  logic       ref_ok_q;
  logic [6:0] good_q;

  hc_sync #(.Width(3)) u_sync_gray   (.clk_i(clk_div_i), .rst_ni(rst_raw_ni), .d_i(ref_gray_q), .q_o(gray_div));
  hc_sync              u_sync_en     (.clk_i(clk_div_i), .rst_ni(rst_raw_ni), .d_i(en_i), .q_o(en_div));
  hc_sync              u_sync_near   (.clk_i(clk_div_i), .rst_ni(rst_raw_ni), .d_i(near_i), .q_o(near_div));

  assign cnt_now    = bin(gray_div);
  assign d          = cnt_now - cnt_last_q;   // reference edges since the last /32 edge (mod 8)
  assign win_sum    = win_q == 4'd0 ? {3'd0, d} : win_sum_q + {3'd0, d};
  assign tol        = near_div ? NearTol : WideTol;
  assign window_end = win_q == 4'(WindowCycles - 1);
  assign window_bad = window_end &&
                      (win_sum > WindowSum + tol || win_sum + tol < WindowSum);
  assign cycle_bad  = (d == 3'd0 && zero_last_q) || d >= 3'd3;

  always_ff @(posedge clk_div_i or negedge rst_div_ni) begin
    if (!rst_div_ni) begin
      cnt_last_q  <= 3'd0;
      zero_last_q <= 1'b0;
      win_q       <= 4'd0;
      win_sum_q   <= 6'd0;
    end else begin
      cnt_last_q  <= cnt_now;
      zero_last_q <= en_div && d == 3'd0;
      if (!en_div) begin
        win_q     <= 4'd0;
        win_sum_q <= 6'd0;
      end else begin
        win_q     <= window_end ? 4'd0 : win_q + 4'd1;
        win_sum_q <= win_sum;
      end
    end
  end

  // The verdict and the count of good cycles stand still while the reference is good (or not judged):
  // they take the /32 clock through a gate open only when one of them would change (the plan, Budgets:
  // power); exact, since a closed gate skips only edges that would leave both as they are.
  logic       ref_ok_d, ok_load, clk_ok;
  logic [6:0] good_d;

  always_comb begin
    ref_ok_d = ref_ok_q;
    good_d   = good_q;
    if (!en_div) begin
      ref_ok_d = 1'b1;
      good_d   = 7'd0;
    end else if (cycle_bad || window_bad) begin
      ref_ok_d = 1'b0;
      good_d   = 7'd0;
    end else if (!ref_ok_q) begin
      good_d = good_q + 7'd1;
      if (good_q + 7'd1 >= GoodCycles) begin
        ref_ok_d = 1'b1;
        good_d   = 7'd0;
      end
    end
  end

  assign ok_load = {ref_ok_d, good_d} != {ref_ok_q, good_q};

  // test_en_i: no scan chain before the flow's release (hc_clock_gate)
  hc_clock_gate u_cg_ok (
    .clk_i     (clk_div_i),
    .en_i      (ok_load),
    .test_en_i (1'b0),
    .clk_o     (clk_ok)
  );

  always_ff @(posedge clk_ok or negedge rst_div_ni) begin
    if (!rst_div_ni) begin
      ref_ok_q <= 1'b1;
      good_q   <= 7'd0;
    end else begin
      ref_ok_q <= ref_ok_d;
      good_q   <= good_d;
    end
  end

  assign ref_bad_div_o = ~ref_ok_q;

  hc_sync u_sync_bad (.clk_i, .rst_ni(rst_raw_ni), .d_i(~ref_ok_q), .q_o(ref_bad_o));

endmodule
