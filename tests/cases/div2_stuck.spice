* A stand-in for hc_div2 in the divider bench's known-answer test (tests/test_meas_divider.py): not a block.
* A divider that does not divide: q follows the clock (ratio 1), qb its inverse. Ports as hc_div2's.
.subckt hc_div2 clk q qb vdd vss
Bq q vss v=(v(clk) > 0.75) ? 1.8 : 0
Bqb qb vss v=(v(clk) > 0.75) ? 0 : 1.8
.ends hc_div2
