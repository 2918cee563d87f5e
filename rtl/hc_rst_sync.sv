// hc_rst_sync: a clock domain's reset, asserted asynchronously and released synchronously.
//
// The plan, Blocks (logic): the asynchronous reset is asserted at once and released on the
// second edge of the domain's own clock, so that no flop of the domain leaves reset near an edge.
// hc_digital has three: clk_dig, clk_host and the /32 clock (which runs only once the oscillator
// does: that domain stays in reset until then).
// Bench: the rtl bench (the reset case: no unknown output bit from reset on).

module hc_rst_sync (
  input  logic clk_i,
  input  logic rst_ni,   // power-on reset, asynchronous, active low
  output logic rst_no    // the domain's reset: low at once, high on the second clk_i edge after rst_ni rises
);

  logic q1_q, q2_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      q1_q <= 1'b0;
      q2_q <= 1'b0;
    end else begin
      q1_q <= 1'b1;
      q2_q <= q1_q;
    end
  end

  assign rst_no = q2_q;

endmodule
