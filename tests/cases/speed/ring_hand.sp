* mcml_buf_1 load resistance, gain and pair capacitances at the crossing, for the ring's hand check
.include $ROOT/benches/vn_standin.sp
.param swing=0.35

vdd VDD 0 {vdd}
vss VSS 0 0
vcm cm 0 {vdd - swing / 2}
vdiff diff 0 0
ea A cm diff 0 0.5
ean A_N cm diff 0 -0.5
xdut A A_N Y Y_N VDD VSS VN mcml_buf_1

* probe copies at the cell's own node voltages
evn vn_copy 0 VN 0 1
ecs cs_copy 0 xdut.cs 0 1
ent nt_copy 0 xdut.nt 0 1
eyn yn_copy 0 Y_N 0 1
xtail nt_copy vn_copy VSS VSS sg13_lv_nmos w=12u l=1u ng=4 m=1
xpair yn_copy A cs_copy VSS sg13_lv_nmos w=8u l=0.26u ng=4 m=1

.control
* load resistance from the levels, pair fully steered
alter vdiff dc = 0.35
op
let is_ua = 1e6 * @n.xtail.nsg13_lv_nmos[ids]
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
let cjd_ff = 1e15 * @n.xpair.nsg13_lv_nmos[cjd]
let cgd_ff = 1e15 * (@n.xpair.nsg13_lv_nmos[cgd] + @n.xpair.nsg13_lv_nmos[cgdol])
let cgs_ff = 1e15 * (@n.xpair.nsg13_lv_nmos[cgs] + @n.xpair.nsg13_lv_nmos[cgsol])
let cgb_ff = 1e15 * @n.xpair.nsg13_lv_nmos[cgb]
print cjd_ff cgd_ff cgs_ff cgb_ff
.endc
.end
