* mcml_buf_1 stand-in with mirror-image RC edges on both wires, except that the rising edge of Y comes 6 ps late
.subckt mcml_buf_1 A A_N Y Y_N VDD VSS VN
bsteer steer 0 v = tanh(20 * (v(A) - v(A_N)))
bydrive y_drive 0 v = v(VDD) - 0.175 * (1 - v(steer))
byndrive yn_drive 0 v = v(VDD) - 0.175 * (1 + v(steer))
ry y_drive y_early 1k
cy y_early VSS 50f
ryn yn_drive yn_early 1k
cyn yn_early VSS 50f

* A matched line delays a copy of the wire by 6 ps, and the lower of the two
* follows the late copy only while it rises.
ecopy copy 0 y_early 0 1
rsend copy line_in 50
tline line_in 0 line_out 0 z0=50 td=6p
rend line_out 0 50
byout Y 0 v = min(v(y_early), 2 * v(line_out))
bynout Y_N 0 v = v(yn_early)
.ends mcml_buf_1
