// hc_cosim_top: simulation-only top that puts hc_digital into an ngspice deck through d_cosim
// and Icarus Verilog (simulation="ivlng"); not synthesised.
//
// Ports: ref, rst_n and run, the TDC's therm, in; band, dith and the fine thermometer, out.
// Icarus's d_cosim shim passes at most 32 bits a port, so the wide buses are cut into ports of
// 32 bits or fewer, declared in bus order; d_cosim joins the ports in declaration order, each
// most significant bit first, so the deck still sees one input vector and one output vector:
//   in : ref rst_n run therm_{NTdc-1} ... therm_0
//   out: band_5 ... band_0 dith_1 dith_0 fineb_126 ... fineb_0 (the fine bank, active low)
// clk_dig (the logic's clock) is the inverted reference, made here.
// d_cosim passes an output on only when it changes after the simulation has started, so every output
// is 0 at the start. From +preset_ps (default 0: off) after the start, until the first clk_dig edge
// after reset (live_q), the outputs show the presets, so that a transistor deck's oscillator holds its
// start codes from a time that does not depend on the reference's phase; from live_q on they show
// the logic's values (equal to the presets while run_i = 0).
// Presets and gains come from plusargs (d_cosim sim_args after the .vvp file name), in natural
// units, defaults in brackets:
//   +band=N [32]  +fine=N [64]  +integ=X fine LSB [fine + 0.5]  +alpha=X [0.73]  +rho=X [0.0052]
//   +pull=N fine LSB [40]  +dith=0|1 [1]  +preset_ps=X [0: outputs 0 until live_q]
// alpha and rho defaults are the plan's targets at tt (alpha*g ~ 0.055, rho*g ~ 3.9e-4 with
// g ~ 0.075); pull 40 LSB is about 12 MHz at 300 kHz a code. NTdc (N_TDC) is a parameter:
// iverilog -P hc_cosim_top.NTdc=48.
// Bench: benches/loop_behav.sp (the behavioural loop), and the transistor loop deck.

`timescale 1ns / 1ps

module hc_cosim_top #(
  parameter int unsigned NTdc = 40  // hc_tdc's 40; 33..64 here: therm is carried in two ports
) (
  input  logic             ref_i,       // reference, 125 MHz
  input  logic             rst_ni,      // asynchronous reset, active low
  input  logic             run_i,       // 0: held at presets; 1: loop released
  input  logic [NTdc-33:0] therm_hi_i,  // therm[NTdc-1:32]
  input  logic [31:0]      therm_lo_i,  // therm[31:0]
  output logic [5:0]       band_o,      // band[5:0]
  output logic [1:0]       dith_o,      // dith[1:0]
  output logic [30:0]      fineb_3_o,    // fineb[126:96]
  output logic [31:0]      fineb_2_o,    // fineb[95:64]
  output logic [31:0]      fineb_1_o,    // fineb[63:32]
  output logic [31:0]      fineb_0_o     // fineb[31:0]
);

  localparam real AlphaScale = 256.0;     // alpha_q4_8
  localparam real RhoScale   = 65536.0;   // rho_q0_16
  localparam real IntegScale = 262144.0;  // integ_q7_18

  logic [11:0]  alpha_q4_8;
  logic [15:0]  rho_q0_16;
  logic [6:0]   pull_q7_0;
  logic [5:0]   band_preset;
  logic [6:0]   fine_preset;
  logic [24:0]  integ_preset_q7_18;
  logic         dith_en;
  logic [126:0] fineb;
  logic [5:0]   band;
  logic [1:0]   dith;
  logic [6:0]   fine;
  logic         end_stop;
  logic         clk_dig;
  logic         live_q;
  logic         early;             // presets shown before live_q (simulation-only, from +preset_ps)
  logic [126:0] fine_out;

  assign clk_dig = ~ref_i;

  always_ff @(posedge clk_dig or negedge rst_ni) begin
    if (!rst_ni) begin
      live_q <= 1'b0;
    end else begin
      live_q <= 1'b1;
    end
  end

  initial begin
    real preset_ps;
    early = 1'b0;
    preset_ps = 0.0;
    void'($value$plusargs("preset_ps=%f", preset_ps));
    if (preset_ps > 0.0) begin
      #(preset_ps * 1.0e-3);
      early = 1'b1;
    end
  end

  initial begin
    int  band_code, fine_code, pull, dith_on;
    real alpha, rho, integ;
    band_code = 32;
    fine_code = 64;
    pull = 40;
    dith_on = 1;
    alpha = 0.73;
    rho = 0.0052;
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("fine=%d", fine_code));
    integ = fine_code + 0.5;
    void'($value$plusargs("integ=%f", integ));
    void'($value$plusargs("alpha=%f", alpha));
    void'($value$plusargs("rho=%f", rho));
    void'($value$plusargs("pull=%d", pull));
    void'($value$plusargs("dith=%d", dith_on));
    band_preset        = 6'(band_code);
    fine_preset        = 7'(fine_code);
    integ_preset_q7_18 = 25'($rtoi(integ * IntegScale + 0.5));
    alpha_q4_8         = 12'($rtoi(alpha * AlphaScale + 0.5));
    rho_q0_16          = 16'($rtoi(rho * RhoScale + 0.5));
    pull_q7_0          = 7'(pull);
    dith_en            = (dith_on != 0);
    $display("hc_cosim_top: NTdc=%0d band=%0d fine=%0d integ=%f alpha_q4_8=%0d rho_q0_16=%0d pull=%0d dith=%0d",
             NTdc, band_code, fine_code, integ, alpha_q4_8, rho_q0_16, pull, dith_on);
  end

  hc_digital #(
    .NTdc (NTdc)
  ) u_digital (
    .clk_i                (clk_dig),
    .rst_ni,
    .run_i,
    .dith_en_i            (dith_en),
    .therm_i              ({therm_hi_i, therm_lo_i}),
    .alpha_q4_8_i         (alpha_q4_8),
    .rho_q0_16_i          (rho_q0_16),
    .pull_q7_0_i          (pull_q7_0),
    .band_preset_i        (band_preset),
    .fine_preset_i        (fine_preset),
    .integ_preset_q7_18_i (integ_preset_q7_18),
    .dith_o               (dith),
    .band_o               (band),
    .fineb_o              (fineb),
    .fine_o               (fine),
    .end_stop_o           (end_stop)
  );

  // fine (binary) and end_stop are for a waveform viewer only.
  logic unused_obs;
  assign unused_obs = ^{fine, end_stop};

  assign dith_o   = live_q ? dith : 2'd0;
  assign band_o   = live_q ? band : (early ? band_preset : 6'd0);
  assign fine_out = live_q ? fineb : (early ? ~preset_therm(fine_preset) : 127'd0);

  function automatic logic [126:0] preset_therm(logic [6:0] code);
    logic [126:0] t;
    for (int unsigned i = 0; i < 127; i++) begin
      t[i] = (code > 7'(i));
    end
    return t;
  endfunction
  assign fineb_3_o = fine_out[126:96];
  assign fineb_2_o = fine_out[95:64];
  assign fineb_1_o = fine_out[63:32];
  assign fineb_0_o = fine_out[31:0];

endmodule
