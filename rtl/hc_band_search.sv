// hc_band_search: the coarse band whose frequency at the middle fine code is nearest f0 = 4.000 GHz,
// by a 6-step binary search on jstate counts.
//
// The plan, Blocks (logic) and Budgets (lock time: band search 6 x 64 cycles, 3.1 us); design review
// findings O1 and B4.
// Each step shows a trial band (the result so far with the step's bit set; the sequencer holds the
// fine code at 64), lets the bank and the count settle for SettleCycles, then sums the jstate steps
// (hc_jcount) over CountCycles: sum > 0 means the trial band runs above f0 (one count is
// f0 / (8 x CountCycles) = 8.9 MHz), and the bit is dropped; otherwise it is kept. A higher band
// code is a higher frequency (hc_osc_core switches MIM cells out). After 6 steps the band is the
// highest one that counts at or below f0, so f0 lies between it and the next band up within the
// count's 8.9 MHz; the FLL's first count (hc_fll, 128 cycles, 3.9 MHz a count) then moves to the
// next band up or down when that is nearer f0 (the nearest band, B4).
// Only legal codes count (O1): a step whose count held an illegal jstate code or a stopped /32
// clock (jvalid_i low) is refused and run again, up to Retries times; then the search fails
// (fail_o with done_o, band at the result so far).
// Clock (the plan, Budgets: power): the registers run on a gated clk_dig (hc_clock_gate), open while
// clk_en_i (the sequencer: its band-search step, or the cycle that starts it) is high or a search is
// still under way or ending (busy_q, done_q), so a search that the sequencer left (a forced hold, a
// direct start, a stopped oscillator) runs to its end as with a free clock. Closed, the block is idle
// and keeps its values: no register would change on that edge (idle: busy_q and done_q low, start_i
// low, which clk_en_i covers). So in track and hold its 34 registers take no clock.
// Bench: the rtl bench (cold start at every corner; illegal codes; a stopped oscillator).

module hc_band_search (
  input  logic              clk_i,      // clk_dig
  input  logic              rst_ni,
  input  logic              clk_en_i,   // the sequencer's band-search step (and its start): clock on
  input  logic              start_i,    // one cycle: begin a search
  input  logic signed [3:0] jstep_i,    // hc_jcount's phase step this cycle
  input  logic              jvalid_i,   // the step is from two legal codes and the /32 clock runs
  output logic [5:0]        band_o,     // the trial band while searching, then the result
  output logic              done_o,     // one cycle: the search ended (band_o is its result)
  output logic              fail_o      // with done_o: a step was refused Retries + 1 times
);

  localparam logic [5:0] SettleCycles = 6'd8;
  localparam logic [5:0] LastCycle    = 6'd63;   // SettleCycles + 56 count cycles - 1
  localparam logic [1:0] Retries      = 2'd2;

  logic              busy_q;
  logic [5:0]        result_q, bit_q;   // bit_q: one-hot, the bit this step tries
  logic [5:0]        cyc_q;
  logic signed [9:0] sum_q, sum;        // 56 steps of -4..3
  logic              refused_q, refused;
  logic [1:0]        retry_q;
  logic              done_q, fail_q;
  logic              counting;
  logic              clk_gated;

  // test_en_i: no scan chain before the flow's release (hc_clock_gate)
  hc_clock_gate u_cg (
    .clk_i,
    .en_i      (clk_en_i | busy_q | done_q),
    .test_en_i (1'b0),
    .clk_o     (clk_gated)
  );

  assign counting = cyc_q >= SettleCycles;
  assign sum      = counting ? sum_q + 10'(jstep_i) : sum_q;
  assign refused  = refused_q | (counting & ~jvalid_i);

  always_ff @(posedge clk_gated or negedge rst_ni) begin
    if (!rst_ni) begin
      busy_q    <= 1'b0;
      result_q  <= 6'd0;
      bit_q     <= 6'd0;
      cyc_q     <= 6'd0;
      sum_q     <= '0;
      refused_q <= 1'b0;
      retry_q   <= 2'd0;
      done_q    <= 1'b0;
      fail_q    <= 1'b0;
    end else begin
      done_q <= 1'b0;
      if (start_i) begin
        busy_q    <= 1'b1;
        result_q  <= 6'd0;
        bit_q     <= 6'b10_0000;
        cyc_q     <= 6'd0;
        sum_q     <= '0;
        refused_q <= 1'b0;
        retry_q   <= 2'd0;
        fail_q    <= 1'b0;
      end else if (busy_q) begin
        cyc_q     <= cyc_q + 6'd1;
        sum_q     <= sum;
        refused_q <= refused;
        if (cyc_q == LastCycle) begin
          cyc_q     <= 6'd0;
          sum_q     <= '0;
          refused_q <= 1'b0;
          if (refused) begin
            if (retry_q == Retries) begin
              busy_q <= 1'b0;
              done_q <= 1'b1;
              fail_q <= 1'b1;
            end else begin
              retry_q <= retry_q + 2'd1;
            end
          end else begin
            retry_q <= 2'd0;
            if (sum <= 0) begin
              result_q <= result_q | bit_q;
            end
            bit_q <= bit_q >> 1;
            if (bit_q[0]) begin
              busy_q <= 1'b0;
              done_q <= 1'b1;
            end
          end
        end
      end
    end
  end

  assign band_o = busy_q ? (result_q | bit_q) : result_q;
  assign done_o = done_q;
  assign fail_o = fail_q;

endmodule
