* mcml_buf_1 load resistance, gain and pair capacitances at the crossing, for the ring's hand check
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
* load resistance from the levels, pair fully steered; the schematic's own
* devices are read, so the deck follows the cell's sizes
alter vdiff dc = 0.30
op
let is_ua = 1e6 * @n.xdut.xmt.nsg13_lv_nmos[ids]
let dv = v(Y) - v(Y_N)
let r_ohm = dv / (is_ua * 1e-6)
print is_ua dv r_ohm

* gain at the crossing
dc vdiff -0.002 0.002 0.001
let vout = v(Y) - v(Y_N)
let slope = deriv(vout)
meas dc av find slope at=0 > /dev/null
print av

* pair device at the crossing; overlaps are reported apart from the intrinsic parts
alter vdiff dc = 0
op
let cjd_ff = 1e15 * @n.xdut.xma.nsg13_lv_nmos[cjd]
let cgd_ff = 1e15 * (@n.xdut.xma.nsg13_lv_nmos[cgd] + @n.xdut.xma.nsg13_lv_nmos[cgdol])
let cgs_ff = 1e15 * (@n.xdut.xma.nsg13_lv_nmos[cgs] + @n.xdut.xma.nsg13_lv_nmos[cgsol])
let cgb_ff = 1e15 * @n.xdut.xma.nsg13_lv_nmos[cgb]
print cjd_ff cgd_ff cgs_ff cgb_ff
.endc
.end
