* mcml_buf_1 with A high under the VN fixture that the test puts in below: tail current and swing
@FIXTURE@

vdd VDD 0 {vdd}
vss VSS 0 0
va A 0 {vdd}
van A_N 0 {vdd - 0.30}
xdut A A_N Y Y_N VDD VSS VN mcml_buf_1

.control
op
let tail_ua = 1e6 * @n.xdut.xmt.nsg13_lv_nmos[ids]
let swing_v = v(Y) - v(Y_N)
print tail_ua swing_v
.endc
.end
