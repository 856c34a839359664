* mcml_buf_1 stand-in with a linear gain around the crossing, clamped at its output levels
.subckt mcml_buf_1 A A_N Y Y_N VDD VSS VN gain=3.0 low_y=0.30 low_yn=0.30 cm_gain=0.12
by Y VSS v = v(VDD) - {low_y / 2} + max(-{low_y / 2}, min({low_y / 2}, {gain / 2} * (v(A) - v(A_N))))
+ - {cm_gain} * ((v(A) + v(A_N)) / 2 - v(VDD) + 0.15)
byn Y_N VSS v = v(VDD) - {low_yn / 2} + max(-{low_yn / 2}, min({low_yn / 2}, {gain / 2} * (v(A_N) - v(A))))
+ - {cm_gain} * ((v(A) + v(A_N)) / 2 - v(VDD) + 0.15)

* inner nets at typical stack voltages
vcs cs VSS 0.74
vnt nt VSS 0.38
vsh sh VSS 0.80
.ends mcml_buf_1
