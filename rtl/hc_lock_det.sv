// hc_lock_det: lock and loss-of-lock detection in track.
//
// The plan, Budgets (lock time: track and lock detect) and Mode changes; design review finding L3.
// lock: |e| <= 3 LSB (and the TDC off its end stops) for LockCycles = 64 cycles running, and the
// TDC's code (e without its dither) not the same in all of them (a locked loop's phase moves by a
// step or more with the dither; a TDC stuck at one code would otherwise read as locked); lock_o then
// stays high until a loss of lock or until en_i falls (leaving track).
// Loss of lock (loss_o, one cycle), judged while en_i is high and mask_i is low:
//   - a jstate frequency count off by more than 2 MHz: the jstate steps (hc_jcount) summed over
//     FreqCycles = 512 cycles, one count = f0 / (8 x 512) = 0.98 MHz; |sum| > FreqTol = 2 counts
//     (more than 1.95 to 2.9 MHz, as the sum's ends fall), or an illegal code or a stopped /32
//     clock within the window;
//   - the TDC at an end stop for more than EndStopCycles = 128 cycles running.
// While mask_i is high (the budgeted slews after leaving hold, a re-centring or any entry to
// track) both are cleared and restart when it falls: the plan's L3 fix (the old rule of 4 end stops
// in 16 cycles raised lol on every mode change). A stopped /32 clock is also seen at once by the
// sequencer (hc_jcount's alive), masked or not.
// Bench: the rtl bench (cold start, hold and resume, the stopped oscillator, the frequency step).

module hc_lock_det (
  input  logic              clk_i,        // clk_dig
  input  logic              rst_ni,
  input  logic              en_i,         // the sequencer is in track
  input  logic              mask_i,       // a budgeted slew: no loss of lock is judged
  input  logic signed [9:0] e_q8_2_i,     // the phase error the code register takes this cycle
  input  logic              end_stop_i,   // TDC at code 0 or NTdc
  input  logic signed [3:0] jstep_i,      // hc_jcount's phase step this cycle
  input  logic              jvalid_i,     // the step is from two legal codes and the /32 clock runs
  output logic              lock_o,
  output logic              loss_o        // one cycle: loss of lock
);

  localparam logic signed [9:0]  LockQ8_2      = 10'sd12;   // 3 LSB
  localparam logic [6:0]         LockCycles    = 7'd64;
  localparam logic [7:0]         EndStopCycles = 8'd128;
  localparam logic [8:0]         FreqLast      = 9'd511;    // FreqCycles - 1
  localparam logic signed [12:0] FreqTol       = 13'sd2;

  logic               near;
  logic [6:0]         near_q, near_d;
  logic [7:0]         code_first_q, code_first_d;  // the TDC's code (e_q8_2 / 4, floor) at the start of the run
  logic               moved_q, moved_d, moved;
  logic [7:0]         end_q, end_d;
  logic [8:0]         win_q, win_d;
  logic signed [12:0] sum_q, sum_d, sum;
  logic               invalid_q, invalid_d;
  logic               lock_q, lock_d, loss_q, loss;
  logic               end_long, freq_bad;

  assign near     = !end_stop_i && e_q8_2_i <= LockQ8_2 && e_q8_2_i >= -LockQ8_2;
  assign moved    = moved_q || e_q8_2_i[9:2] != code_first_q;
  assign sum      = sum_q + 13'(jstep_i);
  assign end_long = end_stop_i && end_q == EndStopCycles;          // the 129th cycle running
  assign freq_bad = win_q == FreqLast && (invalid_q || !jvalid_i || sum > FreqTol || sum < -FreqTol);
  assign loss     = en_i && !mask_i && (end_long || freq_bad);

  always_comb begin
    near_d       = near_q;
    code_first_d = code_first_q;
    moved_d      = moved_q;
    end_d        = end_q;
    win_d        = win_q;
    sum_d        = sum_q;
    invalid_d    = invalid_q;
    lock_d       = lock_q;
    if (!en_i) begin
      near_d    = 7'd0;
      end_d     = 8'd0;
      win_d     = 9'd0;
      sum_d     = '0;
      invalid_d = 1'b0;
      lock_d    = 1'b0;
    end else begin
      // lock
      if (loss || !near) begin
        near_d  = 7'd0;
        moved_d = 1'b0;
        if (loss) begin
          lock_d = 1'b0;
        end
      end else if (near_q == 7'd0) begin
        near_d       = 7'd1;
        code_first_d = e_q8_2_i[9:2];
        moved_d      = 1'b0;
      end else if (near_q + 7'd1 >= LockCycles) begin
        near_d  = LockCycles;
        moved_d = moved;
        if (moved) begin
          lock_d = 1'b1;
        end
      end else begin
        near_d  = near_q + 7'd1;
        moved_d = moved;
      end
      // loss: end stop run and frequency window, restarted while masked and after a loss
      if (mask_i || loss || !end_stop_i) begin
        end_d = 8'd0;
      end else if (end_q != EndStopCycles) begin
        end_d = end_q + 8'd1;
      end
      if (mask_i || loss || win_q == FreqLast) begin
        win_d     = 9'd0;
        sum_d     = '0;
        invalid_d = 1'b0;
      end else begin
        win_d     = win_q + 9'd1;
        sum_d     = sum;
        invalid_d = invalid_q | ~jvalid_i;
      end
    end
  end

  // Clock gating (the plan, Budgets: power). In track the window's count moves every cycle, but a locked
  // loop's lock run, end-stop count, jstate sum (the Johnson state steps a few times a window) and flags
  // stand still: they take clk_dig through a gate open only when one of them would change. The window's
  // low WinLoBits take every edge; its upper bits take clk_dig through a gate open only when they change
  // (one edge in 16 in track). Exact: a closed gate skips only edges that would leave its registers as
  // they are.
  localparam int unsigned WinLoBits = 4;
  logic                 run_load, win_hi_load, clk_run, clk_win_hi;
  logic [WinLoBits-1:0] win_lo_q;
  logic [8:WinLoBits]   win_hi_q;

  assign win_q = {win_hi_q, win_lo_q};

  assign run_load    = {near_d, code_first_d, moved_d, end_d, sum_d, invalid_d, lock_d, loss} !=
                       {near_q, code_first_q, moved_q, end_q, sum_q, invalid_q, lock_q, loss_q};
  assign win_hi_load = win_d[8:WinLoBits] != win_q[8:WinLoBits];

  // test_en_i: no scan chain before the flow's release (hc_clock_gate)
  hc_clock_gate u_cg_run (
    .clk_i,
    .en_i      (run_load),
    .test_en_i (1'b0),
    .clk_o     (clk_run)
  );

  hc_clock_gate u_cg_win_hi (
    .clk_i,
    .en_i      (win_hi_load),
    .test_en_i (1'b0),
    .clk_o     (clk_win_hi)
  );

  always_ff @(posedge clk_run or negedge rst_ni) begin
    if (!rst_ni) begin
      near_q       <= 7'd0;
      code_first_q <= 8'd0;
      moved_q      <= 1'b0;
      end_q        <= 8'd0;
      sum_q        <= '0;
      invalid_q    <= 1'b0;
      lock_q       <= 1'b0;
      loss_q       <= 1'b0;
    end else begin
      near_q       <= near_d;
      code_first_q <= code_first_d;
      moved_q      <= moved_d;
      end_q        <= end_d;
      sum_q        <= sum_d;
      invalid_q    <= invalid_d;
      lock_q       <= lock_d;
      loss_q       <= loss;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      win_lo_q <= '0;
    end else begin
      win_lo_q <= win_d[WinLoBits-1:0];
    end
  end

  always_ff @(posedge clk_win_hi or negedge rst_ni) begin
    if (!rst_ni) begin
      win_hi_q <= '0;
    end else begin
      win_hi_q <= win_d[8:WinLoBits];
    end
  end

  assign lock_o = lock_q;
  assign loss_o = loss_q;

endmodule
