* mcml_buf_1 stand-in that lacks its Y_N port
.subckt mcml_buf_1 A A_N Y VDD VSS VN
bsteer steer 0 v = tanh(20 * (v(A) - v(A_N)))
bydrive y_drive 0 v = v(VDD) - 0.175 * (1 - v(steer))
ry y_drive Y 1k
cy Y VSS 50f
.ends mcml_buf_1
