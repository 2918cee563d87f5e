// activity_tb: hc_digital (RTL or its synthesised netlist) locked in a behavioural loop, for the
// switching activity that benches/logic_power.py hands to OpenSTA's report_power.
//
// The input activity it states: the TDC outputs of a locked loop at tt with dither on
// (D = 8 ps, K = 300 kHz a code, N_TDC = 40 (hc_tdc), the plan's gains alpha ~ 0.73, rho ~ 0.0052), with
// 1 ps rms of white jitter on the phase each cycle; alpha, rho, the pull and the presets are
// static. The loop runs SettleCycles, then DumpCycles are dumped to activity.vcd.
// Same timing as tb_digital.py: therm of conversion k-1 presented at ref rising k, the code
// register updates at ref falling k+0.5, the plant runs half a cycle on each code.

`timescale 1ns / 1ps

module activity_tb #(
  parameter int unsigned NTdc = 40   // hc_tdc's stages (benches/logic_power.py passes n_tdc)
);

  localparam int unsigned SettleCycles = 300;
  localparam int unsigned DumpCycles   = 2000;
  localparam real         DeltaPs      = 8.0;      // TDC step
  localparam real         KdcoHz       = 300.0e3;  // fine step
  localparam real         TRefPs       = 8000.0;   // 125 MHz
  localparam real         F0Hz         = 4.0e9;
  localparam real         FineLock     = 64.0;     // locking fine code of the plant
  localparam real         JitterPs     = 1.0;      // rms, white, on the phase

  logic            clk_dig, rst_n;
  logic [NTdc-1:0] therm, pending;
  logic [1:0]      dith;
  logic [5:0]      band;
  logic [126:0]    fineb;
  logic [6:0]      fine;
  logic            end_stop;

  hc_digital dut (
    .clk_i                (clk_dig),
    .rst_ni               (rst_n),
    .run_i                (1'b1),
    .dith_en_i            (1'b1),
    .therm_i              (therm),
    .alpha_q4_8_i         (12'd188),           // 0.734
    .rho_q0_16_i          (16'd341),           // 0.00520
    .pull_q7_0_i          (7'd40),
    .band_preset_i        (6'd32),
    .fine_preset_i        (7'd64),
    .integ_preset_q7_18_i (25'd16908288),      // 64.5
    .dith_o               (dith),
    .band_o               (band),
    .fineb_o              (fineb),
    .fine_o               (fine),
    .end_stop_o           (end_stop)
  );

  function automatic logic [NTdc-1:0] tdc(real phi_ps, logic [1:0] d);
    // stage i reads 1 when phi - d*D/4 > (i + 0.5 - mid)*D
    logic [NTdc-1:0] t;
    for (int i = 0; i < NTdc; i++) begin
      t[i] = (phi_ps - d * DeltaPs / 4.0) > ((i + 0.5 - NTdc / 2) * DeltaPs);
    end
    return t;
  endfunction

  real    phi_ps;
  real    fine_before;
  int     seed;
  int     toggles;
  logic [NTdc-1:0] therm_before;

  initial begin
    seed = 1;
    phi_ps = 0.0;
    toggles = 0;
    clk_dig = 1'b1;
    rst_n = 1'b0;
    pending = tdc(0.0, 2'd0);
    therm = pending;
    #4 rst_n = 1'b1;
    fine_before = 64.0;
    for (int k = 0; k < SettleCycles + DumpCycles; k++) begin
      if (k == SettleCycles) begin
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
      end
      clk_dig = 1'b0;                       // ref rising k
      #1;
      therm_before = therm;
      therm = pending;
      // counted bit by bit: Icarus 13's $countones on this 40-bit vector gave different counts in
      // the RTL and netlist runs of the same bench (seen with identical therm sequences)
      if (k >= SettleCycles) begin
        for (int i = 0; i < NTdc; i++) toggles += int'(therm[i] != therm_before[i]);
      end
      pending = tdc(phi_ps, dith);
      #3 clk_dig = 1'b1;                    // ref falling k+0.5
      #1;
      phi_ps = phi_ps - TRefPs * KdcoHz * ((fine_before + fine) / 2.0 - FineLock) / F0Hz
               + JitterPs * $dist_normal(seed, 0, 1000) / 1000.0;
      fine_before = fine;
      #3;
    end
    $dumpoff;
    $display("therm_toggles_per_cycle = %0.4f", toggles * 1.0 / DumpCycles);
    $display("phi_last_ps = %0.3f", phi_ps);
    $finish;
  end

endmodule
