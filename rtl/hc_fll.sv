// hc_fll: the frequency-locked preset of the fine code from two 128-cycle jstate counts, so that
// |f - f0| <= 4 MHz when the phase loop closes (finding B4), and the choice of the nearest band.
//
// The plan, Blocks (logic), Budgets (lock time: FLL preset 2 x 128 cycles) and Mode changes (leaving
// hold runs the FLL preset, then the phase loop).
// Count n (n = 1, 2): hold (band, fine) for SettleCycles, then sum the jstate steps (hc_jcount) over
// CountCycles = 128: one count is f0 / (8 x 128) = 3.906 MHz (the sum is exact but for less than one
// state at each end, so |error| < 1 count). The fine code then moves by -sum x fll_gain_q4_4_i / 16
// (fll_gain = 3.906 MHz / K_dco in fine codes a count, rounded), towards f0.
// Nearest band: after the first count, if the new fine code lies more than half a band step
// (band_step_i, fine codes) plus one count's move (fll_gain / 16, the count's own error) above the
// middle code 64, the band goes up one and the fine code down band_step_i (and the mirror case); the
// second count then corrects what the band step's estimate missed. So the loop closes on the band
// whose fine code is nearest the middle of the bank, within one count (3.9 MHz): its locking code
// lies within half a band step plus one count of code 64.
// The error left after the second count is its own (< 3.906 MHz) plus K_dco's error times the
// second move (fll_gain is K at tt; K spreads -3 to +4 % over the corners) plus half a code.
// A count that held an illegal jstate code or a stopped /32 clock (jvalid_i low) is refused: fail_o
// with done_o, codes left where they are. Fine codes are clamped to 0..127.
// Clock (the plan, Budgets: power): the registers run on a gated clk_dig (hc_clock_gate), open while
// clk_en_i (the sequencer: its FLL step, or the cycle that starts it) is high or a preset is still
// under way or ending (busy_q, done_q), so a preset that the sequencer left runs to its end as with a
// free clock. Closed, the block is idle and keeps its values (no register would change on that edge).
// So in track and hold its 37 registers take no clock; a loss of lock in track opens it with start_i.
// Bench: the rtl bench (cold start at every corner: |f - f0| at the FLL's end; hold and resume).

module hc_fll
  import hc_pkg::*;
(
  input  logic              clk_i,            // clk_dig
  input  logic              rst_ni,
  input  logic              clk_en_i,         // the sequencer's FLL step (and its start): clock on
  input  logic              start_i,          // one cycle: begin at band_i, fine_i
  input  logic [5:0]        band_i,
  input  logic [6:0]        fine_i,
  input  logic [7:0]        fll_gain_q4_4_i,  // fine codes a count (value / 16)
  input  logic [6:0]        band_step_i,      // fine codes in one coarse band step
  input  logic signed [3:0] jstep_i,          // hc_jcount's phase step this cycle
  input  logic              jvalid_i,
  output logic [5:0]        band_o,           // the codes to show: counted, then the preset
  output logic [6:0]        fine_o,
  output logic              done_o,           // one cycle: the preset is band_o, fine_o
  output logic              fail_o            // with done_o: a count was refused
);

  localparam logic [7:0] SettleCycles = 8'd4;
  localparam logic [7:0] LastCycle    = 8'd131;  // SettleCycles + 128 count cycles - 1

  logic               busy_q, second_q, done_q, fail_q;
  logic [7:0]         cyc_q;
  logic signed [10:0] sum_q, sum;       // 128 steps of -4..3
  logic               refused_q, refused, counting;
  logic [5:0]         band_q;
  logic [6:0]         fine_q;
  logic signed [19:0] move_q4_4;        // sum x fll_gain, 4 fractional bits
  logic signed [15:0] move;             // rounded to whole codes
  logic signed [15:0] fine_new, fine_near, half_step;
  logic [5:0]         band_near;
  logic [6:0]         fine_clamped;
  logic               clk_gated;

  // test_en_i: no scan chain before the flow's release (hc_clock_gate)
  hc_clock_gate u_cg (
    .clk_i,
    .en_i      (clk_en_i | busy_q | done_q),
    .test_en_i (1'b0),
    .clk_o     (clk_gated)
  );

  assign counting  = cyc_q >= SettleCycles;
  assign sum       = counting ? sum_q + 11'(jstep_i) : sum_q;
  assign refused   = refused_q | (counting & ~jvalid_i);

  assign move_q4_4 = 20'(sum) * $signed({12'd0, fll_gain_q4_4_i});
  assign move      = 16'((move_q4_4 + 20'sd8) >>> 4);
  assign fine_new  = $signed({9'd0, fine_q}) - move;
  assign half_step = ($signed({9'd0, band_step_i}) >>> 1) + ($signed({8'd0, fll_gain_q4_4_i}) >>> 4);

  // nearest band (after the first count only)
  always_comb begin
    band_near = band_q;
    fine_near = fine_new;
    if (!second_q) begin
      if (fine_new > $signed({9'd0, FineMid}) + half_step && band_q != 6'(BandMax)) begin
        band_near = band_q + 6'd1;
        fine_near = fine_new - $signed({9'd0, band_step_i});
      end else if (fine_new < $signed({9'd0, FineMid}) - half_step && band_q != 6'd0) begin
        band_near = band_q - 6'd1;
        fine_near = fine_new + $signed({9'd0, band_step_i});
      end
    end
  end

  always_comb begin
    if (fine_near < 0) begin
      fine_clamped = 7'd0;
    end else if (fine_near > 16'(FineMax)) begin
      fine_clamped = 7'(FineMax);
    end else begin
      fine_clamped = fine_near[6:0];
    end
  end

  always_ff @(posedge clk_gated or negedge rst_ni) begin
    if (!rst_ni) begin
      busy_q    <= 1'b0;
      second_q  <= 1'b0;
      done_q    <= 1'b0;
      fail_q    <= 1'b0;
      cyc_q     <= 8'd0;
      sum_q     <= '0;
      refused_q <= 1'b0;
      band_q    <= BandMid;
      fine_q    <= FineMid;
    end else begin
      done_q <= 1'b0;
      if (start_i) begin
        busy_q    <= 1'b1;
        second_q  <= 1'b0;
        fail_q    <= 1'b0;
        cyc_q     <= 8'd0;
        sum_q     <= '0;
        refused_q <= 1'b0;
        band_q    <= band_i;
        fine_q    <= fine_i;
      end else if (busy_q) begin
        cyc_q     <= cyc_q + 8'd1;
        sum_q     <= sum;
        refused_q <= refused;
        if (cyc_q == LastCycle) begin
          cyc_q     <= 8'd0;
          sum_q     <= '0;
          refused_q <= 1'b0;
          if (refused) begin
            busy_q <= 1'b0;
            done_q <= 1'b1;
            fail_q <= 1'b1;
          end else begin
            band_q   <= band_near;
            fine_q   <= fine_clamped;
            second_q <= 1'b1;
            if (second_q) begin
              busy_q <= 1'b0;
              done_q <= 1'b1;
            end
          end
        end
      end
    end
  end

  assign band_o = band_q;
  assign fine_o = fine_q;
  assign done_o = done_q;
  assign fail_o = fail_q;

endmodule
