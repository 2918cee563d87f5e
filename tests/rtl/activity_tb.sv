// activity_tb: hc_digital (RTL or its synthesised netlist) locked in track in a behavioural loop, for the
// switching activity that benches/logic_power.py hands to OpenSTA's report_power.
//
// The input activity it states: the TDC outputs of a locked loop at tt with dither on (D = 8 ps,
// K = 300 kHz a code, N_TDC = 40 (hc_tdc), the plan's gains alpha ~ 0.73, rho ~ 0.0052), with 1 ps rms
// of white jitter on the phase each cycle; the /32 clock (clk_div_i) rising 0.5 ns before each reference
// rising edge (the lock point, STOP = START, less the retime chain) and falling 4 ns later; jstate as
// hc_div8 shows it at each clk_dig edge (1000 or 0000 as the phase is ahead or behind). The loop is put in
// track by the register port's direct start (rtl/hc_regs.sv) at band 32, fine 64, integrator 64.5,
// released at edge ReleaseCycle; clk_host then stops (its registers hold; its clock power is not in
// the figure). The loop runs SettleCycles, then DumpCycles are dumped to activity.vcd.
// Timing as tests/rtl/chip.py: therm of conversion k-1 presented at ref rising k, the code register
// updates at ref falling k+0.5, the plant runs half a cycle on each code.
// The gated clocks: the dump holds every net of the dut, the clock gates' outputs among them (in the
// netlist, each sky130_fd_sc_hd__dlclkp_1's GCLK), so OpenSTA reads each gated clock's activity from
// this run like any other pin's, and a register behind a closed gate is charged no clock power. The
// dumped cycles are those of a loop in track 3.5 to 19.5 us after its release: the sequencer's edge
// counter still counts there (its low 4 bits take every edge, about 30 uW; it holds from 524 us on);
// band search, FLL, calibration, the configuration copy and the snapshot (clk_host stopped) sleep.

`timescale 1ns / 1ps

module activity_tb #(
  parameter int unsigned NTdc = 40   // hc_tdc's stages (benches/logic_power.py passes n_tdc)
);

  localparam int unsigned SettleCycles = 400;     // past the release and the slew mask (375)
  localparam int unsigned DumpCycles   = 2000;
  localparam int unsigned ReleaseCycle = 40;
  localparam real         DeltaPs      = 8.0;      // TDC step
  localparam real         KdcoHz       = 300.0e3;  // fine step
  localparam real         TRefPs       = 8000.0;   // 125 MHz
  localparam real         F0Hz         = 4.0e9;
  localparam real         FineLock     = 64.0;     // locking fine code of the plant
  localparam real         JitterPs     = 1.0;      // rms, white, on the phase

  logic            clk_dig, rst_n, clk_div, clk_host, host_we;
  logic [3:0]      host_addr, jstate;
  logic [15:0]     host_wdata, host_rdata;
  logic [NTdc-1:0] therm, pending;
  logic [1:0]      dith;
  logic [5:0]      band;
  logic [126:0]    fineb;
  logic            bias_en, ldo_en, ldo_fast, lock, lol;

  hc_digital dut (
    .clk_i        (clk_dig),
    .rst_ni       (rst_n),
    .clk_host_i   (clk_host),
    .host_we_i    (host_we),
    .host_addr_i  (host_addr),
    .host_wdata_i (host_wdata),
    .host_rdata_o (host_rdata),
    .therm_i      (therm),
    .jstate_i     (jstate),
    .clk_div_i    (clk_div),
    .dith_o       (dith),
    .band_o       (band),
    .fineb_o      (fineb),
    .bias_en_o    (bias_en),
    .ldo_en_o     (ldo_en),
    .ldo_fast_o   (ldo_fast),
    .lock_o       (lock),
    .lol_o        (lol)
  );

  function automatic logic [NTdc-1:0] tdc(real phi_ps, logic [1:0] d);
    // stage i reads 1 when phi - d*D/4 > (i + 0.5 - mid)*D
    logic [NTdc-1:0] t;
    for (int i = 0; i < NTdc; i++) begin
      t[i] = (phi_ps - d * DeltaPs / 4.0) > ((i + 0.5 - NTdc / 2) * DeltaPs);
    end
    return t;
  endfunction

  function automatic int fine_code(logic [126:0] fb);
    int n;
    n = 0;
    for (int i = 0; i < 127; i++) n += int'(!fb[i]);
    return n;
  endfunction

  task automatic host_write(logic [3:0] addr, logic [15:0] data);
    host_we = 1'b1;
    host_addr = addr;
    host_wdata = data;
    #5 clk_host = 1'b1;
    #5 clk_host = 1'b0;
    host_we = 1'b0;
  endtask

  real    phi_ps;
  real    fine_before;
  int     seed;
  int     toggles;
  int     locked_cycles;
  logic [NTdc-1:0] therm_before;

  initial begin
    seed = 1;
    phi_ps = 0.0;
    toggles = 0;
    locked_cycles = 0;
    clk_dig = 1'b1;
    clk_div = 1'b0;
    clk_host = 1'b0;
    host_we = 1'b0;
    host_addr = 4'd0;
    host_wdata = 16'd0;
    jstate = 4'b0000;
    rst_n = 1'b0;
    pending = tdc(0.0, 2'd0);
    therm = pending;
    #4 rst_n = 1'b1;
    // direct start (rtl/hc_regs.sv): the host port's reset leaves on its second edge
    #5 clk_host = 1'b1;
    #5 clk_host = 1'b0;
    #5 clk_host = 1'b1;
    #5 clk_host = 1'b0;
    host_write(4'h1, 16'd188);           // ALPHA 0.734
    host_write(4'h2, 16'd341);           // RHO 0.00520
    host_write(4'h4, {1'b0, 7'd64, 2'd0, 6'd32});  // PRESET band 32, fine 64
    host_write(4'h5, 16'h0102);          // INTEG 64.5
    host_write(4'h6, 16'h0000);
    host_write(4'h7, 16'(ReleaseCycle));  // RELEASE
    host_write(4'h0, 16'h002c);          // CTRL: direct start, dither on, re-centring on, calibration off
    #5 clk_host = 1'b1;
    #5 clk_host = 1'b0;
    fine_before = 64.0;
    for (int k = 0; k < ReleaseCycle + SettleCycles + DumpCycles; k++) begin
      if (k == ReleaseCycle + SettleCycles) begin
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
      end
      clk_div = 1'b1;                       // the /32 edge, 0.5 ns before ref rising
      #0.5 clk_dig = 1'b0;                  // ref rising k
      #1;
      therm_before = therm;
      therm = pending;
      // counted bit by bit: Icarus 13's $countones on this 40-bit vector gave different counts in
      // the RTL and netlist runs of the same bench (seen with identical therm sequences)
      if (k >= ReleaseCycle + SettleCycles) begin
        for (int i = 0; i < NTdc; i++) toggles += int'(therm[i] != therm_before[i]);
        locked_cycles += int'(lock);
      end
      pending = tdc(phi_ps, dith);
      #2.5 clk_div = 1'b0;
      jstate = phi_ps > 0.0 ? 4'b1000 : 4'b0000;   // hc_div8's state at ref falling: 7 if ahead, 0 if behind
      #0.5 clk_dig = 1'b1;                  // ref falling k+0.5
      #1;
      phi_ps = phi_ps - TRefPs * KdcoHz * ((fine_before + fine_code(fineb)) / 2.0 - FineLock) / F0Hz
               + JitterPs * $dist_normal(seed, 0, 1000) / 1000.0;
      fine_before = fine_code(fineb);
      #2.5;
    end
    $dumpoff;
    $display("therm_toggles_per_cycle = %0.4f", toggles * 1.0 / DumpCycles);
    $display("locked_share = %0.4f", locked_cycles * 1.0 / DumpCycles);
    $display("phi_last_ps = %0.3f", phi_ps);
    $finish;
  end

endmodule
