* mcml_buf_1 VN charge for a 10 mV step of its bias, a second look at the VN capacitance
.include $ROOT/benches/vn_standin.sp
vvdd VDD 0 {vdd}
vvss VSS 0 0
va A 0 {vdd}
van A_N 0 {vdd - 0.30}
xdut A A_N Y Y_N VDD VSS vn_pin mcml_buf_1
vstep VN vn_pin pwl(0 0 0.5n 0 0.55n -0.01)
.control
tran 0.5p 6n 0 0.5p
meas tran charge integ i(vstep) from=0.25n to=6n
meas tran before find v(vn_pin) at=0.25n
meas tran after find v(vn_pin) at=6n
let capacitance = charge / (after - before)
echo "capacitance = $&capacitance"
quit
.endc
.end
