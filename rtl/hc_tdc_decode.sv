// hc_tdc_decode: the logic's input register for the TDC's thermometer code, its bubble-tolerant
// ones count and the phase error e = code - mid + dith/4 in quarter-LSB fixed point.
//
// The plan, Blocks (logic) and Loop equations: e[k] = phi[k]/D with phi = t_STOP - t_START;
// more ones = STOP later than START = oscillator slow = positive e. mid = NTdc/2 (the code
// at which STOP and START arrive together). The dither delays START by dith/4 of a step, which
// lowers the code by dith/4 on average, so it is added back with two fractional bits (second
// review of the plan, case 3). End-stop flags at code 0 and code NTdc hold the integrator
// (finding L3).
// Timing (finding O5): the TDC samples at ref rising k and retimes at ref rising k+1; therm_i is
// registered here at ref falling k+1.5 (clk_i rising) with dith_i, the dither of the same
// conversion (hc_dither dith_used_o); e_q8_2_o is combinational from that register and is taken
// by hc_loop_filter's code register at ref falling k+2.5: d = 2.5 cycles.
// A ones count is bubble tolerant by construction: a bubble (a 0 inside the ones or a 1 inside
// the zeros) moves a bit, it does not change how many there are.
// Bench: the rtl bench (decode cases: ideal codes, bubbles, dither added back, end stops).

module hc_tdc_decode #(
  parameter int unsigned NTdc = 40  // TDC stages: hc_tdc has 40 (n_tdc); at most 126
) (
  input  logic                    clk_i,       // clk_dig: rises at ref falling
  input  logic                    rst_ni,      // asynchronous, active low
  input  logic [NTdc-1:0]         therm_i,     // TDC stage outputs, retimed at ref rising
  input  logic [1:0]              dith_i,      // dither of the conversion therm_i holds
  output logic [6:0]              code_o,      // ones count of the registered therm, 0..NTdc
  output logic signed [9:0]       e_q8_2_o,    // e = code - mid + dith/4; value = e_q8_2_o / 4 LSB
  output logic                    end_lo_o,    // code 0: STOP earlier than the TDC's span (oscillator fast)
  output logic                    end_hi_o     // code NTdc: STOP later than the TDC's span (oscillator slow)
);

  localparam int unsigned Mid = NTdc / 2;
  // A 7-bit code and a 10-bit e hold any NTdc up to 126 (|e| <= 63.75 LSB).
  localparam logic [6:0] CodeMid = 7'(Mid);
  localparam logic [6:0] CodeTop = 7'(NTdc);
  localparam logic [NTdc-1:0] ThermMid = {{(NTdc - Mid){1'b0}}, {Mid{1'b1}}};  // code mid

  logic [NTdc-1:0]   therm_q;
  logic [1:0]        dith_q;
  logic [6:0]        code;
  logic signed [9:0] offset_q8_0;  // code - mid, whole LSB

  // The TDC's code changes in about one cycle in three in track (a locked loop's phase moves by a
  // step now and then), and then in one or two stages near the middle: therm_q is held in groups of
  // ThermGroupBits stages, each taking clk_dig through a gate open only when therm_i differs from it
  // in that group (the plan, Budgets: power), so an edge that would not change a group is not taken
  // (exact). dith_q, which changes most cycles, stays on clk_dig.
  localparam int unsigned ThermGroupBits = 8;
  localparam int unsigned ThermGroups    = (NTdc + ThermGroupBits - 1) / ThermGroupBits;

  for (genvar g = 0; g < ThermGroups; g++) begin : gen_therm
    localparam int unsigned Lo = g * ThermGroupBits;
    localparam int unsigned Hi = (g + 1) * ThermGroupBits > NTdc ? NTdc - 1 : (g + 1) * ThermGroupBits - 1;

    logic [Hi:Lo] group_q;
    logic         group_load, clk_group;

    assign group_load = therm_i[Hi:Lo] != group_q;

    // test_en_i: no scan chain before the flow's release (hc_clock_gate)
    hc_clock_gate u_cg (
      .clk_i,
      .en_i      (group_load),
      .test_en_i (1'b0),
      .clk_o     (clk_group)
    );

    always_ff @(posedge clk_group or negedge rst_ni) begin
      if (!rst_ni) begin
        group_q <= ThermMid[Hi:Lo];  // e = 0 out of reset
      end else begin
        group_q <= therm_i[Hi:Lo];
      end
    end

    assign therm_q[Hi:Lo] = group_q;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      dith_q <= 2'd0;
    end else begin
      dith_q <= dith_i;
    end
  end

  // Ones count.
  always_comb begin
    code = 7'd0;
    for (int unsigned i = 0; i < NTdc; i++) begin
      code = code + 7'(therm_q[i]);
    end
  end

  // e in quarter LSB: 4 * (code - mid) + dith, 10 bits signed.
  assign offset_q8_0 = $signed({3'b000, code}) - $signed({3'b000, CodeMid});
  assign e_q8_2_o    = (offset_q8_0 <<< 2) + $signed({8'd0, dith_q});
  assign code_o   = code;
  assign end_lo_o = (code == 7'd0);
  assign end_hi_o = (code == CodeTop);

endmodule
