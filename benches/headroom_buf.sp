* mcml_buf_1 headroom, V_DS less V_DSAT of every device in the stack and the shifter, in both input states
.include $ROOT/benches/vn_standin.sp
.param swing=0.30

vdd VDD 0 {vdd}
vss VSS 0 0
vstate state 0 0
ba A 0 v = v(VDD) - {swing} * v(state)
ban A_N 0 v = v(VDD) - {swing} * (1 - v(state))
xdut A A_N Y Y_N VDD VSS VN mcml_buf_1

* probe copies at the cell's own node voltages
evn vn_copy 0 VN 0 1
ecs cs_copy 0 xdut.cs 0 1
ent nt_copy 0 xdut.nt 0 1
esh sh_copy 0 xdut.sh 0 1
ey y_copy 0 Y 0 1
eyn yn_copy 0 Y_N 0 1
xtail nt_copy vn_copy VSS VSS sg13_lv_nmos w=9u l=1u ng=3 m=1
xseries cs_copy sh_copy nt_copy VSS sg13_lv_nmos w=9u l=0.26u ng=6 m=1
xpair_a yn_copy A cs_copy VSS sg13_lv_nmos w=37.6u l=0.26u ng=20 m=1
xpair_an y_copy A_N cs_copy VSS sg13_lv_nmos w=37.6u l=0.26u ng=20 m=1

* tied copy of the shifter on the series gate
xfollower VDD VDD sh_copy VSS sg13_lv_nmos w=10.16u l=1u ng=8 m=1
xsink sh_copy vn_copy VSS VSS sg13_lv_nmos w=0.6u l=1u ng=1 m=1

.control
* A high with the A device on, then A low with the A_N device on
let state = 0
while state lt 2
  alter vstate dc = $&state
  op
  if state eq 0
    let pair_mv = 1000 * (@n.xpair_a.nsg13_lv_nmos[vds] - @n.xpair_a.nsg13_lv_nmos[vdss])
  else
    let pair_mv = 1000 * (@n.xpair_an.nsg13_lv_nmos[vds] - @n.xpair_an.nsg13_lv_nmos[vdss])
  end
  let tail_mv = 1000 * (@n.xtail.nsg13_lv_nmos[vds] - @n.xtail.nsg13_lv_nmos[vdss])
  let series_mv = 1000 * (@n.xseries.nsg13_lv_nmos[vds] - @n.xseries.nsg13_lv_nmos[vdss])
  let follower_mv = 1000 * (@n.xfollower.nsg13_lv_nmos[vds] - @n.xfollower.nsg13_lv_nmos[vdss])
  let sink_mv = 1000 * (@n.xsink.nsg13_lv_nmos[vds] - @n.xsink.nsg13_lv_nmos[vdss])
  let tail_ua = 1e6 * @n.xtail.nsg13_lv_nmos[ids]
  let shift_v = v(VDD) - v(xdut.sh)
  print tail_mv series_mv follower_mv sink_mv pair_mv tail_ua shift_v
  let state = state + 1
end
.endc
.end
