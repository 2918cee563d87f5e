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
// Reset: d_cosim hands the deck's rst_n in at 0 from the start, with no event, so no asynchronous reset
// would ever fire (every register would start unknown). This top makes the edge: rst_n_int is 1 at time
// 0, falls at 1 ps and rises when rst_ni has risen; hc_digital and this top are reset by it.
// Presets and gains come from plusargs (d_cosim sim_args after the .vvp file name), in natural
// units, defaults in brackets:
//   +band=N [32]  +fine=N [64]  +integ=X fine LSB [fine + 0.5]  +alpha=X [0.73]  +rho=X [0.0052]
//   +pull=N fine LSB [40]  +dith=0|1 [1]  +preset_ps=X [0: outputs 0 until the first clk_dig edge]
//   +release=N [4]: the release cycle (below); the transistor decks' release_cycle
// alpha and rho defaults are the plan's targets at tt (alpha*g ~ 0.055, rho*g ~ 3.9e-4 with
// g ~ 0.075); pull 40 LSB is about 12 MHz at 300 kHz a code. NTdc (N_TDC) is a parameter:
// iverilog -g2012 -s hc_cosim_top -P hc_cosim_top.NTdc=40, with the sources in this order:
//   rtl/hc_pkg.sv rtl/hc_clock_gate.sv rtl/hc_sync.sv rtl/hc_rst_sync.sv rtl/hc_regs.sv rtl/hc_dither.sv
//   rtl/hc_tdc_decode.sv rtl/hc_loop_filter.sv rtl/hc_jcount.sv rtl/hc_ref_mon.sv
//   rtl/hc_band_search.sv rtl/hc_fll.sv rtl/hc_gain_cal.sv rtl/hc_lock_det.sv rtl/hc_seq.sv
//   rtl/hc_digital.sv rtl/hc_cosim_top.sv
//
// How the logic is started (rtl/hc_regs.sv, the register map: direct start): once rst_ni has
// risen, this top drives hc_digital's host port from a clock of its own (HostHalfNs, a few ns of
// edges, then stopped) and writes ALPHA, RHO, PULL, PRESET, INTEG, RELEASE = +release and CTRL
// (direct start, dither from +dith), all before the first clk_dig edge at the decks' timing (rst_n
// at 1 ns, the first reference falling edge after 6 ns). hc_digital takes the command at its third
// clk_dig edge after reset (edge 2, when its clk_dig domain leaves reset) and its band, fine bank and
// integrator show the presets from that edge; it holds them until the edge numbered +release
// (edges counted from 0 at the first clk_dig rising edge after rst_ni rises), where the code
// register makes its first closed-loop update.
// The first closed-loop update's latency, as it is: with the decks' run_i rising 1 ns after the
// reference's rising edge of cycle R = +release, that update is at the reference's falling edge
// R + 0.5 and uses the conversion sampled at the reference's rising edge R - 2 (retimed at R - 1,
// registered at R - 0.5): the conversion at release - 2. The run_i port is kept for the decks: it
// must rise after R edges of clk_dig; otherwise (a deck whose release cycle is not +release) this top
// prints a line starting "Error:" (which benches/deck.py takes as a failed run) and stops the logic
// ($fatal: ngspice itself runs on). The same if hc_digital has not shown the presets by the release.
// Design review of release 1, R8: d_cosim passes an output on only when it changes after the
// simulation has started, so every output is 0 at the start; from +preset_ps after the start (or,
// without +preset_ps, from the first clk_dig edge after reset, as release 1 showed its codes) the
// outputs show the presets, and they go live (show hc_digital's) at the first reference rising edge
// at which hc_digital's band and fine bank equal the presets, so the oscillator never sees
// hc_digital's reset codes (band 32, fine 64) before release.
// The oscillator's monitors (hc_jcount, hc_ref_mon) need the /32 clock and jstate, which the decks
// do not bring to the logic: they get stand-ins, clk_div_i = ref_i (a /32 clock locked to the
// reference) and jstate_i = 0000 (a legal code, read as exactly f0), so that after release the
// lock detector and the reference monitor see a running, locked oscillator and change nothing.
// Bench: benches/loop_pll.sp (the transistor run) and benches/settle_loop.sp (the settling run).

`timescale 1ns / 1ps

module hc_cosim_top #(
  parameter int unsigned NTdc = 40  // hc_tdc's 40; 33..64 here: therm is carried in two ports
) (
  input  logic             ref_i,       // reference, 125 MHz
  input  logic             rst_ni,      // asynchronous reset, active low
  input  logic             run_i,       // rises 1 ns after the reference's rising edge of the release cycle
  input  logic [NTdc-33:0] therm_hi_i,  // therm[NTdc-1:32]
  input  logic [31:0]      therm_lo_i,  // therm[31:0]
  output logic [5:0]       band_o,      // band[5:0]
  output logic [1:0]       dith_o,      // dith[1:0]
  output logic [30:0]      fineb_3_o,    // fineb[126:96]
  output logic [31:0]      fineb_2_o,    // fineb[95:64]
  output logic [31:0]      fineb_1_o,    // fineb[63:32]
  output logic [31:0]      fineb_0_o     // fineb[31:0]
);

  import hc_pkg::*;

  localparam real AlphaScale = 256.0;     // alpha_q4_8
  localparam real RhoScale   = 65536.0;   // rho_q0_16
  localparam real IntegScale = 262144.0;  // integ_q7_18
  localparam real HostHalfNs = 0.1;       // the host port's clock here: 5 GHz, for a few ns

  logic [11:0]  alpha_q4_8;
  logic [15:0]  rho_q0_16;
  logic [6:0]   pull_q7_0;
  logic [5:0]   band_preset;
  logic [6:0]   fine_preset;
  logic [24:0]  integ_preset_q7_18;
  logic [15:0]  release_cycle;
  logic         dith_en;
  logic         clk_dig;
  logic         clk_host, host_we;
  logic [3:0]   host_addr;
  logic [15:0]  host_wdata, host_rdata;
  logic [126:0] fineb, fine_out, preset_fineb;
  logic [5:0]   band;
  logic [1:0]   dith;
  logic         bias_en, ldo_en, ldo_fast, lock, lol;
  logic         live;              // outputs show hc_digital's
  logic         early;             // presets shown before live (from +preset_ps)
  int unsigned  edges;             // clk_dig rising edges since rst_ni rose
  logic         rst_n_int;         // the reset with a falling edge after the start (above)
  logic         rst_seen;

  initial begin
    rst_n_int = 1'b1;
    rst_seen  = 1'b0;
    #0.001 rst_n_int = 1'b0;
    rst_seen = 1'b1;
    wait (rst_ni === 1'b1);
    rst_n_int = 1'b1;
  end

  assign clk_dig = ~ref_i;

  initial begin
    int  band_code, fine_code, pull, dith_on, release_code;
    real alpha, rho, integ;
    band_code = 32;
    fine_code = 64;
    pull = 40;
    dith_on = 1;
    release_code = 4;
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
    void'($value$plusargs("release=%d", release_code));
    band_preset        = 6'(band_code);
    fine_preset        = 7'(fine_code);
    integ_preset_q7_18 = 25'($rtoi(integ * IntegScale + 0.5));
    alpha_q4_8         = 12'($rtoi(alpha * AlphaScale + 0.5));
    rho_q0_16          = 16'($rtoi(rho * RhoScale + 0.5));
    pull_q7_0          = 7'(pull);
    dith_en            = (dith_on != 0);
    release_cycle      = 16'(release_code);
    $display("hc_cosim_top: NTdc=%0d band=%0d fine=%0d integ=%f alpha_q4_8=%0d rho_q0_16=%0d pull=%0d dith=%0d release=%0d",
             NTdc, band_code, fine_code, integ, alpha_q4_8, rho_q0_16, pull, dith_on, release_code);
  end

  // ---- the presets shown from +preset_ps (or the first clk_dig edge) until live
  initial begin
    real preset_ps;
    early = 1'b0;
    preset_ps = 0.0;
    void'($value$plusargs("preset_ps=%f", preset_ps));
    if (preset_ps > 0.0) begin
      #(preset_ps * 1.0e-3);
      early = 1'b1;
    end else begin
      wait (rst_seen === 1'b1 && rst_n_int === 1'b1);
      @(posedge clk_dig);
      early = 1'b1;
    end
  end

  // ---- the host port: the direct start, written once reset has risen
  task automatic host_edge();
    #(HostHalfNs) clk_host = 1'b1;
    #(HostHalfNs) clk_host = 1'b0;
  endtask

  task automatic host_write(logic [3:0] addr, logic [15:0] data);
    host_we    = 1'b1;
    host_addr  = addr;
    host_wdata = data;
    host_edge();
    host_we    = 1'b0;
  endtask

  initial begin
    clk_host   = 1'b0;
    host_we    = 1'b0;
    host_addr  = 4'd0;
    host_wdata = 16'd0;
    wait (rst_seen === 1'b1 && rst_n_int === 1'b1);   // after the deck's reset
    host_edge();                       // clk_host's reset leaves on its second edge
    host_edge();
    host_write(AddrAlpha, {4'd0, alpha_q4_8});
    host_write(AddrRho, rho_q0_16);
    host_write(AddrPull, {9'd0, pull_q7_0});
    host_write(AddrPreset, {1'b0, fine_preset, 2'd0, band_preset});
    host_write(AddrIntegHi, {7'd0, integ_preset_q7_18[24:16]});
    host_write(AddrIntegLo, integ_preset_q7_18[15:0]);
    host_write(AddrRelease, release_cycle);
    // CTRL: recentre_en 1, cal_en 0, dith_en, direct start
    host_write(AddrCtrl, {10'd0, 1'b1, 1'b0, dith_en, 1'b1, 2'd0});
    host_edge();
  end

  hc_digital #(
    .NTdc (NTdc)
  ) u_digital (
    .clk_i        (clk_dig),
    .rst_ni       (rst_n_int),
    .clk_host_i   (clk_host),
    .host_we_i    (host_we),
    .host_addr_i  (host_addr),
    .host_wdata_i (host_wdata),
    .host_rdata_o (host_rdata),
    .therm_i      ({therm_hi_i, therm_lo_i}),
    .jstate_i     (4'b0000),
    .clk_div_i    (ref_i),
    .dith_o       (dith),
    .band_o       (band),
    .fineb_o      (fineb),
    .bias_en_o    (bias_en),
    .ldo_en_o     (ldo_en),
    .ldo_fast_o   (ldo_fast),
    .lock_o       (lock),
    .lol_o        (lol)
  );

  // enables, lock, lol and the read port are for a waveform viewer only
  logic unused_obs;
  assign unused_obs = ^{host_rdata, bias_en, ldo_en, ldo_fast, lock, lol};

  // ---- live once hc_digital shows the presets; the release edge checked against run_i
  always_comb begin
    for (int unsigned i = 0; i < 127; i++) begin
      preset_fineb[i] = ~(fine_preset > 7'(i));
    end
  end

  always @(posedge clk_dig or negedge rst_n_int) begin
    if (!rst_n_int) begin
      edges <= 0;
    end else begin
      edges <= edges + 1;
    end
  end

  always @(posedge ref_i or negedge rst_n_int) begin
    if (!rst_n_int) begin
      live <= 1'b0;
    end else if (!live) begin
      if (band == band_preset && fineb == preset_fineb) begin
        live <= 1'b1;
      end else if (edges >= release_cycle) begin
        $display("\nError: hc_cosim_top: hc_digital did not show the presets before its release edge %0d", release_cycle);
        $fatal(1, "hc_cosim_top: presets not shown before release");
      end
    end
  end

  always @(posedge run_i) begin
    if (rst_n_int === 1'b1 && edges != release_cycle) begin
      $display("\nError: hc_cosim_top: run rose after %0d clk_dig edges, but the loop closes at edge +release=%0d",
               edges, release_cycle);
      $fatal(1, "hc_cosim_top: the deck's release cycle is not +release");
    end
  end

  // the dither passes from reset on (hc_digital's is 0 until its clk_dig domain leaves reset), so the
  // TDC sees the dither that hc_digital subtracts from every conversion

  assign dith_o   = rst_seen ? dith : 2'd0;
  assign band_o   = live ? band : (early ? band_preset : 6'd0);
  assign fine_out = live ? fineb : (early ? preset_fineb : 127'd0);

  assign fineb_3_o = fine_out[126:96];
  assign fineb_2_o = fine_out[95:64];
  assign fineb_1_o = fine_out[63:32];
  assign fineb_0_o = fine_out[31:0];

endmodule
