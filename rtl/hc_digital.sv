// hc_digital: the loop's logic, release 1: dither, TDC decode and PI loop filter on clk_dig.
//
// The plan, Blocks (logic): clk_dig is the inverted reference; the asynchronous reset is
// asserted at once and released synchronously (two flops). Release 2 adds band search, FLL,
// gain calibration, lock detection, the reference monitor, the sequencer and the register
// port; here alpha, rho, the end-stop pull and the presets are inputs.
// Ports and levels: all 1.8 V CMOS logic; therm_i from hc_tdc (retimed at ref rising), dith_o
// to hc_tdc, band_o and fineb_o to hc_osc_core's banks.
// Timing (finding O5): TDC sample at ref rising k, retimed at ref rising k+1; therm registered
// at ref falling k+1.5 (hc_tdc_decode), code register at ref falling k+2.5 (hc_loop_filter):
// d = 2.5 cycles.
// Bench: the rtl bench; its power: benches/logic_power.py.

module hc_digital #(
  parameter int unsigned NTdc = 40  // TDC stages: hc_tdc has 40 (n_tdc)
) (
  input  logic            clk_i,                 // clk_dig = inverted reference, 125 MHz
  input  logic            rst_ni,                // asynchronous, active low
  input  logic            run_i,                 // 0: codes and integrator held at their presets
  input  logic            dith_en_i,             // 1: TDC dither on
  input  logic [NTdc-1:0] therm_i,               // TDC stage outputs
  input  logic [11:0]     alpha_q4_8_i,          // alpha = value / 2^8
  input  logic [15:0]     rho_q0_16_i,           // rho = value / 2^16
  input  logic [6:0]      pull_q7_0_i,           // end-stop pull towards lock, fine LSB
  input  logic [5:0]      band_preset_i,
  input  logic [6:0]      fine_preset_i,
  input  logic [24:0]     integ_preset_q7_18_i,  // value / 2^18 fine LSB
  output logic [1:0]      dith_o,                // to hc_tdc: START delay dith_o/4 of a step
  output logic [5:0]      band_o,                // to hc_osc_core's coarse bank
  output logic [126:0]    fineb_o,               // to hc_osc_core's fine bank (thermometer, active low)
  output logic [6:0]      fine_o,                // the fine code, binary (observation)
  output logic            end_stop_o             // TDC at an end stop (observation)
);

  logic              rst_sync_q1, rst_sync_q2;
  logic              rst_n;
  logic [1:0]        dith_used;
  logic [6:0]        code;
  logic signed [9:0] e_q8_2;
  logic              end_lo, end_hi;
  logic [24:0]       integ_q7_18;

  // Reset: asserted asynchronously, released on the second clk_dig edge.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst_sync_q1 <= 1'b0;
      rst_sync_q2 <= 1'b0;
    end else begin
      rst_sync_q1 <= 1'b1;
      rst_sync_q2 <= rst_sync_q1;
    end
  end
  assign rst_n = rst_sync_q2;

  hc_dither u_dither (
    .clk_i,
    .rst_ni      (rst_n),
    .en_i        (dith_en_i),
    .dith_o,
    .dith_used_o (dith_used)
  );

  hc_tdc_decode #(
    .NTdc (NTdc)
  ) u_decode (
    .clk_i,
    .rst_ni   (rst_n),
    .therm_i,
    .dith_i   (dith_used),
    .code_o   (code),
    .e_q8_2_o (e_q8_2),
    .end_lo_o (end_lo),
    .end_hi_o (end_hi)
  );

  hc_loop_filter u_filter (
    .clk_i,
    .rst_ni        (rst_n),
    .run_i,
    .e_q8_2_i      (e_q8_2),
    .end_lo_i      (end_lo),
    .end_hi_i      (end_hi),
    .alpha_q4_8_i,
    .rho_q0_16_i,
    .pull_q7_0_i,
    .band_preset_i,
    .fine_preset_i,
    .integ_preset_q7_18_i,
    .band_o,
    .fine_o,
    .fineb_o,
    .integ_q7_18_o (integ_q7_18)
  );

  assign end_stop_o = end_lo | end_hi;

  // The ones count and the integrator are observed by the rtl bench, not used here.
  logic unused_obs;
  assign unused_obs = ^{code, integ_q7_18};

endmodule
