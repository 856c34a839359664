* mcml_buf_1 operating point for the sizing loop, on the cell's schematic: V_DS less V_DSAT
* of the tail, series device and tied shifter, and the threshold of the ON input device at
* its operating point, in both input states; the loop sets @SWING@, the library swing
.include $ROOT/benches/vn_standin.sp
.param swing=@SWING@

vdd VDD 0 {vdd}
vss VSS 0 0
vstate state 0 0
ba A 0 v = v(VDD) - {swing} * v(state)
ban A_N 0 v = v(VDD) - {swing} * (1 - v(state))
xdut A A_N Y Y_N VDD VSS VN mcml_buf_1

.control
* A high with the A device on, then A low with the A_N device on
let state = 0
while state lt 2
  alter vstate dc = $&state
  op
  if state eq 0
    let pair_mv = 1000 * (@n.xdut.xma.nsg13_lv_nmos[vds] - @n.xdut.xma.nsg13_lv_nmos[vdss])
    let vth_mv = 1000 * @n.xdut.xma.nsg13_lv_nmos[vth]
  else
    let pair_mv = 1000 * (@n.xdut.xman.nsg13_lv_nmos[vds] - @n.xdut.xman.nsg13_lv_nmos[vdss])
    let vth_mv = 1000 * @n.xdut.xman.nsg13_lv_nmos[vth]
  end
  let tail_mv = 1000 * (@n.xdut.xmt.nsg13_lv_nmos[vds] - @n.xdut.xmt.nsg13_lv_nmos[vdss])
  let series_mv = 1000 * (@n.xdut.xms.nsg13_lv_nmos[vds] - @n.xdut.xms.nsg13_lv_nmos[vdss])
  let follower_mv = 1000 * (@n.xdut.xmsf.nsg13_lv_nmos[vds] - @n.xdut.xmsf.nsg13_lv_nmos[vdss])
  let sink_mv = 1000 * (@n.xdut.xmsk.nsg13_lv_nmos[vds] - @n.xdut.xmsk.nsg13_lv_nmos[vdss])
  let tail_ua = 1e6 * @n.xdut.xmt.nsg13_lv_nmos[ids]
  let swing_mv = 1000 * abs(v(Y) - v(Y_N))
  print tail_mv series_mv follower_mv sink_mv pair_mv vth_mv tail_ua swing_mv
  let state = state + 1
end
.endc
.end
