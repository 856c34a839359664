* mcml_buf_1 stand-in: square-law pair steering a tail current into two loads, with an input
* offset and a common-mode term that make the four noise margins differ
.subckt mcml_buf_1 A A_N Y Y_N VDD VSS VN gain=3 swing=0.35 offset=0 cm_gain=0 tail=100u
.func clip(u) {min(max(u, -0.7071067811865476), 0.7071067811865476)}
.func steer(u) {2*clip(u)*sqrt(1 - clip(u)*clip(u))}
.func input(a, an, vdd) {a - an - offset + cm_gain*((a + an)/2 - vdd + swing/2)}
rload VDD Y {swing/tail}
rload_n VDD Y_N {swing/tail}
bsteer Y VSS i=tail/2*(1 - steer(gain*input(v(A), v(A_N), v(VDD))/(2*swing)))
bsteer_n Y_N VSS i=tail/2*(1 + steer(gain*input(v(A), v(A_N), v(VDD))/(2*swing)))
.ends mcml_buf_1
