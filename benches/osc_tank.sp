Hairline-Clock oscillator bench: the coil's differential inductance and Q at 4 GHz
* Question: does hc_coil give the inductance and the quality factor {q_coil} it was written for, at
* this corner, seen differentially with its centre tap on an AC ground (vreg)?
* Stimulus: 1 A AC between tn and tp, ct grounded through the vreg source; Z = v(tp) - v(tn).
* Figures: l_coil_nh = Im(Z) / w at 4 GHz (nH; the shunt capacitance to substrate raises it slightly),
* q_coil_meas = Im(Z) / Re(Z) at 4 GHz (the series loss from {q_coil} and the substrate loss together).
.include ../cells/hc_coil.spice
Vct ct 0 0.8
Xcoil tp tn ct 0 hc_coil
Iin tn tp dc 0 ac 1
.control
ac lin 3 3.9g 4.1g
let z = v(tp) - v(tn)
let z_im = imag(z)
let z_re = real(z)
meas ac zim find z_im at=4g
meas ac zre find z_re at=4g
let l_coil_nh = 1e9 * zim / (2 * pi * 4e9)
let q_coil_meas = zim / zre
print l_coil_nh q_coil_meas
.endc
.end
