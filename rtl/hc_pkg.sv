// hc_pkg: the logic's shared types and constants: the sequencer's states, the loop filter's
// modes, the host's mode codes and the register addresses (rtl/hc_regs.sv states the map).
//
// The plan, Blocks (logic) and Mode changes. Every block of rtl/ that uses one of these imports
// it from here, so that a state or an address is named in one place.

package hc_pkg;

  // ---- Fixed-point scalings used across the blocks (see each port's comment)
  localparam int unsigned IntegFrac = 18;   // integ_q7_18: fine LSB with 18 fractional bits
  localparam int unsigned FineMax   = 127;  // fine bank: 127 cells, codes 0..127
  localparam int unsigned BandMax   = 63;   // coarse bank: 6 bits
  localparam logic [5:0]  BandMid   = 6'd32;
  localparam logic [6:0]  FineMid   = 7'd64;

  // ---- The loop filter's mode, set by the sequencer each clk_dig cycle
  typedef enum logic [2:0] {
    FiltKeep     = 3'd0,  // band, fine code and integrator keep their values (TDC ignored)
    FiltLoad     = 3'd1,  // band, fine code and integrator take the given values
    FiltRun      = 3'd2,  // closed loop: y = alpha*e + integ (+ the end-stop pull)
    FiltHold     = 3'd3,  // hold: fine = integer part of the integrator, integrator frozen, TDC ignored
    FiltCal      = 3'd4,  // gain calibration: integrator frozen, alpha = 0, fine = integer part + step
    FiltRecentre = 3'd5   // one cycle: band +-1, integrator -+ one band step in fine codes
  } filt_mode_e;

  // ---- The host's mode codes (register CTRL, bits 1:0)
  typedef enum logic [1:0] {
    ModeAcquire = 2'd0,
    ModeTrack   = 2'd1,
    ModeHold    = 2'd2,
    ModeBad     = 2'd3    // undefined: refused in every state
  } mode_e;

  // ---- The sequencer's states (register STATE, bits 3:0)
  typedef enum logic [3:0] {
    StBias      = 4'd0,   // bias on, regulators off
    StRegFast   = 4'd1,   // regulators on with R_F shorted (fast)
    StRegSettle = 4'd2,   // fast off, regulators settle
    StOscStart  = 4'd3,   // the oscillator starts at band 32, fine 64
    StBand      = 4'd4,   // band search
    StFll       = 4'd5,   // FLL preset of the fine code (also after hold, loss of lock, re-centring)
    StSafeLock  = 4'd6,   // phase loop at the set (safe) gains
    StCal       = 4'd7,   // loop-gain calibration
    StTrack     = 4'd8,   // phase loop at the calibrated gains, lock detection, re-centring
    StHold      = 4'd9,   // hold (asked by the host, or forced by the reference monitor)
    StDirect    = 4'd10,  // direct start: codes held at the given presets until the release cycle
    StFault     = 4'd11   // a step that could not finish; codes held; left by an acquire command
  } seq_state_e;

  // ---- Register addresses (rtl/hc_regs.sv)
  localparam logic [3:0] AddrCtrl     = 4'h0;
  localparam logic [3:0] AddrAlpha    = 4'h1;
  localparam logic [3:0] AddrRho      = 4'h2;
  localparam logic [3:0] AddrPull     = 4'h3;
  localparam logic [3:0] AddrPreset   = 4'h4;
  localparam logic [3:0] AddrIntegHi  = 4'h5;
  localparam logic [3:0] AddrIntegLo  = 4'h6;
  localparam logic [3:0] AddrRelease  = 4'h7;
  localparam logic [3:0] AddrFllGain  = 4'h8;
  localparam logic [3:0] AddrBandStep = 4'h9;
  localparam logic [3:0] AddrStatus   = 4'hA;
  localparam logic [3:0] AddrState    = 4'hB;
  localparam logic [3:0] AddrCodes    = 4'hC;
  localparam logic [3:0] AddrAlphaUse = 4'hD;
  localparam logic [3:0] AddrRhoUse   = 4'hE;
  localparam logic [3:0] AddrGainCal  = 4'hF;

  // ---- Reset values of the host's registers (rtl/hc_regs.sv states what each means)
  localparam logic [11:0] AlphaReset    = 12'd187;        // 0.730: alpha*g = 0.055 at g = 0.075 (tt)
  localparam logic [15:0] RhoReset      = 16'd341;        // 0.00520: rho*g = 3.9e-4 at g = 0.075
  localparam logic [6:0]  PullReset     = 7'd40;          // 40 fine LSB: about 13.8 MHz at 345 kHz a code
  localparam logic [24:0] IntegReset    = 25'h102_0000;   // 64.5 fine LSB
  localparam logic [15:0] ReleaseReset  = 16'd4;          // the transistor decks' release cycle
  localparam logic [7:0]  FllGainReset  = 8'd181;         // 11.31 fine codes a count: K = 345 kHz (tt)
  localparam logic [6:0]  BandStepReset = 7'd44;          // 15.2 MHz a coarse step at 345 kHz a code

  // ---- The configuration the host sets, as the clk_dig domain holds it
  typedef struct packed {
    logic        dith_en;
    logic        cal_en;
    logic        recentre_en;
    logic [11:0] alpha_q4_8;
    logic [15:0] rho_q0_16;
    logic [6:0]  pull_q7_0;
    logic [5:0]  band_preset;
    logic [6:0]  fine_preset;
    logic [24:0] integ_preset_q7_18;
    logic [15:0] release_cycle;
    logic [7:0]  fll_gain_q4_4;
    logic [6:0]  band_step;
  } cfg_t;

  // ---- The status the clk_dig domain shows the host (snapshot)
  typedef struct packed {
    logic [15:0] status;
    logic [15:0] state;
    logic [15:0] codes;
    logic [15:0] alpha_use;
    logic [15:0] rho_use;
    logic [15:0] gain_cal;
  } snap_t;

endpackage
