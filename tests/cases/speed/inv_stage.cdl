* sg13g2_inv_1 stand-in with a known delay: an ideal inverter at mid-supply into an RC of 100 ps
.subckt sg13g2_inv_1 Y A VDD VSS
by drive 0 v = v(VDD) * (1 - tanh(1000 * (v(A) - v(VDD) / 2))) / 2
ry drive Y 1k
cy Y VSS 100f
.ends sg13g2_inv_1
