// hc_sync: two-flop synchroniser for a level (or for a Gray-coded or one-bit-a-change bus, whose
// bits may be sampled apart: hc_div8's Johnson state, hc_regs' write counters).
//
// The first flop may go metastable; the second gives it a whole clock period to resolve. Reset
// is the raw asynchronous power-on reset (not the domain's synchronised one), so that a value
// written before the domain's first clock edges is seen at its third edge; a flop released near
// a clock edge is itself only a synchroniser's first stage.
// Bench: the rtl bench (every clock-domain crossing of hc_digital).

module hc_sync #(
  parameter int unsigned Width = 1,
  parameter logic [Width-1:0] ResetValue = '0
) (
  input  logic             clk_i,
  input  logic             rst_ni,   // asynchronous, active low
  input  logic [Width-1:0] d_i,      // from another clock domain
  output logic [Width-1:0] q_o       // d_i, two clk_i edges later
);

  logic [Width-1:0] meta_q, sync_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      meta_q <= ResetValue;
      sync_q <= ResetValue;
    end else begin
      meta_q <= d_i;
      sync_q <= meta_q;
    end
  end

  assign q_o = sync_q;

endmodule
