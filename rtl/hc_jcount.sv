// hc_jcount: the oscillator as the logic sees it: hc_div8's Johnson state, sampled each clk_dig
// cycle, as a signed step of the /32 phase, whether that step is from two legal codes, and whether
// the /32 clock still runs.
//
// The plan, Blocks (hc_div8, logic) and Mode changes; design review finding O1; second review of
// the plan, case 1.
// jstate (js_3..js_0 = Q3..Q0 of hc_div8) walks 0000 0001 0011 0111 1111 1110 1100 1000, one state
// each 1 GHz edge (4 oscillator periods), 8 states each /32 period; only one bit changes an edge,
// so the bits are synchronised one by one (hc_sync) and a sample is always the old or the new code.
// Phase index p = position in that ring (0..7); the step of a cycle is (p_now - p_last) mod 8 read
// as -4..3. At 4.000 GHz the ring turns exactly once a reference cycle (step 0); one step is 4
// oscillator periods in 8 ns, 500 MHz; the sum of the steps over C cycles is the count of 1 GHz
// edges beyond 8 C, exact but for the first and last sample (less than one state), so the
// frequency over C cycles is f0 * (1 + sum / (8 C)), unambiguous within +-2 GHz of f0.
// jlegal_o: both samples of the step are legal codes; a count that holds an illegal one is refused
// by its user (O1: hc_div8 can power up in its illegal ring and leaves it within 5 clocks).
// alive_o: a flop toggled by each /32 rising edge, synchronised into clk_dig, changed within the
// last DeadCycles cycles. A stopped oscillator freezes jstate, which would read as a step of 0 a
// cycle, exactly 4.000 GHz; alive_o = 0 says it is not (case 1). After reset alive_o is 0 until
// the first toggle is seen.
// Bench: the rtl bench (the stopped-oscillator, illegal-code and cold-start cases).

module hc_jcount (
  input  logic              clk_i,        // clk_dig
  input  logic              rst_ni,       // clk_dig's reset
  input  logic              rst_raw_ni,   // power-on reset, for the synchronisers
  input  logic              clk_div_i,    // the /32 clock
  input  logic              rst_div_ni,   // the /32 clock's reset
  input  logic [3:0]        jstate_i,     // hc_div8's Q3..Q0, asynchronous
  output logic signed [3:0] jstep_o,      // this cycle's phase step, -4..3 (1 GHz edges beyond 8)
  output logic              jlegal_o,     // both codes of the step legal
  output logic              alive_o       // the /32 clock ran within the last DeadCycles cycles
);

  localparam logic [2:0] DeadCycles = 3'd4;  // the plan: "stops changing for 4 cycles"

  // ---- /32 edge flop and its watch
  logic       tgl_div_q, tgl_dig, tgl_last_q;
  logic [2:0] still_q;

  always_ff @(posedge clk_div_i or negedge rst_div_ni) begin
    if (!rst_div_ni) begin
      tgl_div_q <= 1'b0;
    end else begin
      tgl_div_q <= ~tgl_div_q;
    end
  end

  hc_sync u_sync_tgl (.clk_i, .rst_ni(rst_raw_ni), .d_i(tgl_div_q), .q_o(tgl_dig));

  // still_q stands at 0 while the /32 clock runs (and at DeadCycles while it is stopped): it takes
  // clk_dig through a gate open only when it would change (the plan, Budgets: power; exact).
  logic [2:0] still_d;
  logic       still_load, clk_still;

  always_comb begin
    still_d = still_q;
    if (tgl_dig != tgl_last_q) begin
      still_d = 3'd0;
    end else if (still_q < DeadCycles) begin
      still_d = still_q + 3'd1;
    end
  end

  assign still_load = still_d != still_q;

  // test_en_i: no scan chain before the flow's release (hc_clock_gate)
  hc_clock_gate u_cg_still (
    .clk_i,
    .en_i      (still_load),
    .test_en_i (1'b0),
    .clk_o     (clk_still)
  );

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tgl_last_q <= 1'b0;
    end else begin
      tgl_last_q <= tgl_dig;
    end
  end

  always_ff @(posedge clk_still or negedge rst_ni) begin
    if (!rst_ni) begin
      still_q <= DeadCycles;
    end else begin
      still_q <= still_d;
    end
  end

  assign alive_o = still_q < DeadCycles;

  // ---- Johnson state: synchronised, decoded, differenced
  logic [3:0] js;
  logic [2:0] p_now, p_last_q;
  logic       legal_now, legal_last_q;
  logic [2:0] diff;

  hc_sync #(.Width(4)) u_sync_js (.clk_i, .rst_ni(rst_raw_ni), .d_i(jstate_i), .q_o(js));

  always_comb begin
    legal_now = 1'b1;
    case (js)
      4'b0000: p_now = 3'd0;
      4'b0001: p_now = 3'd1;
      4'b0011: p_now = 3'd2;
      4'b0111: p_now = 3'd3;
      4'b1111: p_now = 3'd4;
      4'b1110: p_now = 3'd5;
      4'b1100: p_now = 3'd6;
      4'b1000: p_now = 3'd7;
      default: begin
        p_now     = 3'd0;
        legal_now = 1'b0;
      end
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      p_last_q     <= 3'd0;
      legal_last_q <= 1'b0;
    end else begin
      p_last_q     <= p_now;
      legal_last_q <= legal_now;
    end
  end

  assign diff     = p_now - p_last_q;           // mod 8
  assign jstep_o  = {diff[2], diff};            // -4..3
  assign jlegal_o = legal_now & legal_last_q;

endmodule
