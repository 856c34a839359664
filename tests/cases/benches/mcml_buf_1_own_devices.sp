* mcml_buf_1 headroom and threshold read from the schematic's own devices, against the probe copies of the benches
.include $ROOT/benches/vn_standin.sp
.param swing=0.30

vdd VDD 0 {vdd}
vss VSS 0 0
vstate state 0 0
ba A 0 v = v(VDD) - {swing} * v(state)
ban A_N 0 v = v(VDD) - {swing} * (1 - v(state))
xdut A A_N Y Y_N VDD VSS VN mcml_buf_1

.control
* A high, A_N low
op
let tail_mv = 1000 * (@n.xdut.xmt.nsg13_lv_nmos[vds] - @n.xdut.xmt.nsg13_lv_nmos[vdss])
let series_mv = 1000 * (@n.xdut.xms.nsg13_lv_nmos[vds] - @n.xdut.xms.nsg13_lv_nmos[vdss])
let follower_mv = 1000 * (@n.xdut.xmsf.nsg13_lv_nmos[vds] - @n.xdut.xmsf.nsg13_lv_nmos[vdss])
let sink_mv = 1000 * (@n.xdut.xmsk.nsg13_lv_nmos[vds] - @n.xdut.xmsk.nsg13_lv_nmos[vdss])
let pair_mv = 1000 * (@n.xdut.xma.nsg13_lv_nmos[vds] - @n.xdut.xma.nsg13_lv_nmos[vdss])
let tail_ua = 1e6 * @n.xdut.xmt.nsg13_lv_nmos[ids]
let shift_v = v(VDD) - v(xdut.sh)
let vth_margin = @n.xdut.xma.nsg13_lv_nmos[vth] - abs(v(Y) - v(Y_N))
print tail_mv series_mv follower_mv sink_mv pair_mv tail_ua shift_v vth_margin

* A low, A_N high
alter vstate dc = 1
op
let tail_mv = 1000 * (@n.xdut.xmt.nsg13_lv_nmos[vds] - @n.xdut.xmt.nsg13_lv_nmos[vdss])
let series_mv = 1000 * (@n.xdut.xms.nsg13_lv_nmos[vds] - @n.xdut.xms.nsg13_lv_nmos[vdss])
let follower_mv = 1000 * (@n.xdut.xmsf.nsg13_lv_nmos[vds] - @n.xdut.xmsf.nsg13_lv_nmos[vdss])
let sink_mv = 1000 * (@n.xdut.xmsk.nsg13_lv_nmos[vds] - @n.xdut.xmsk.nsg13_lv_nmos[vdss])
let pair_mv = 1000 * (@n.xdut.xman.nsg13_lv_nmos[vds] - @n.xdut.xman.nsg13_lv_nmos[vdss])
let tail_ua = 1e6 * @n.xdut.xmt.nsg13_lv_nmos[ids]
let shift_v = v(VDD) - v(xdut.sh)
let vth_margin = @n.xdut.xman.nsg13_lv_nmos[vth] - abs(v(Y) - v(Y_N))
print tail_mv series_mv follower_mv sink_mv pair_mv tail_ua shift_v vth_margin
.endc
.end
