* mcml_buf_1 gain at the crossing, slope of the differential DC transfer
.include $ROOT/benches/vn_standin.sp
.param swing=0.30

vdd VDD 0 {vdd}
vss VSS 0 0
vcm cm 0 {vdd - swing / 2}
vdiff diff 0 0
ea A cm diff 0 0.5
ean A_N cm diff 0 -0.5
xdut A A_N Y Y_N VDD VSS VN mcml_buf_1

.control
dc vdiff -0.02 0.02 0.001
let vout = v(Y) - v(Y_N)
let slope = deriv(vout)
meas dc av find slope at=0
.endc
.end
