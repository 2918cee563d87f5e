// hc_digital and every block under it, in compile order (the package first, the clock gate before its users).
// One file a line, relative to rtl/; read by the rtl bench, the logic's power, the loop model and the decks'
// co-simulation builds, and by `iverilog -f` or a synthesis script. hc_cosim_top (simulation only) is not here.
hc_pkg.sv
hc_clock_gate.sv
hc_sync.sv
hc_rst_sync.sv
hc_regs.sv
hc_dither.sv
hc_tdc_decode.sv
hc_loop_filter.sv
hc_jcount.sv
hc_ref_mon.sv
hc_band_search.sv
hc_fll.sv
hc_gain_cal.sv
hc_lock_det.sv
hc_seq.sv
hc_digital.sv
