// hc_clock_gate: an integrated clock gate: clk_o follows clk_i while en_i (or test_en_i) was high at
// clk_i's last low phase, and stays low otherwise, so a register behind it keeps its value without
// a clock edge (its clock pin's 41 fJ a cycle at 125 MHz, 5.2 uW, not spent).
//
// The plan, Budgets (power: logic 1.0 mA). The latch is transparent while clk_i is low and holds
// through the high phase, so a change of en_i (a glitch of the logic that makes it included) never
// cuts or adds a clock pulse: en_i needs only to settle before clk_i's rising edge, as a register's
// data does (the gate's setup, which the flow's timing checks as a clock-gating check).
// Synthesis (SYNTHESIS, which read_slang defines): the kit's latch-based gate sky130_fd_sc_hd__dlclkp_1
// (GCLK = CLK and the GATE latched while CLK is low). Simulation (Icarus, Verilator): a behavioural
// model of the same function, the one latch of the logic.
// test_en_i: the scan test enable; high, it opens the gate so that a scan chain shifts through the
// registers behind it. The logic ties it low (there is no scan chain before the flow's release),
// as the field does until scan insertion connects it.
// Bench: the rtl bench (every case runs through the gates of hc_digital; the wake case of tb_modes);
// its power: benches/logic_power.py.

module hc_clock_gate (
  input  logic clk_i,
  input  logic en_i,       // clock the registers behind the gate at the next rising edge of clk_i
  input  logic test_en_i,  // scan test enable: gate open
  output logic clk_o       // gated clock
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 u_icg (
    .CLK  (clk_i),
    .GATE (en_i | test_en_i),
    .GCLK (clk_o)
  );
`else
  logic en_latch;

  always_latch begin
    if (!clk_i) begin
      en_latch = en_i | test_en_i;
    end
  end

  assign clk_o = clk_i & en_latch;
`endif

endmodule
