* ref_pad: the reference as it reaches the chip, for every bench that drives hc_refin
* The plan, Blocks (hc_refin): the reference comes from a 50 ohm source through the pad; the slowest edge
* the input accepts is 1 ns (10-90 %), which the bench's ideal source gives. Ports: src (the ideal source's
* node, a PULSE of 1 ns edges from 0 to {vdd}), pad (the pin that hc_refin's input sees), vss.
* Not IP: a fixture of the benches, outside the drawn blocks.
.subckt ref_pad src pad vss
Rsrc src pad 50          $ the reference source's output resistance
Cpad pad vss 1p          $ pad, ESD diodes and bond wire to ground, lumped
.ends ref_pad
