* mcml_buf_1 stand-in with a differential gain of 1.5, enough for a 5-stage ring: steering 0.35 V into an RC of 300 ps on each wire
.subckt mcml_buf_1 A A_N Y Y_N VDD VSS VN
bsteer steer 0 v = tanh(4.286 * (v(A) - v(A_N)))
by y_drive 0 v = v(VDD) - 0.175 * (1 - v(steer))
byn yn_drive 0 v = v(VDD) - 0.175 * (1 + v(steer))
ry y_drive Y 3k
cy Y VSS 100f
ryn yn_drive Y_N 3k
cyn Y_N VSS 100f
.ends mcml_buf_1
