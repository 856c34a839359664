* mcml_buf_1 output swing and threshold margin of the ON input device, in both input states
.include $ROOT/benches/vn_standin.sp
.param swing=0.30

vdd VDD 0 {vdd}
vss VSS 0 0
vstate state 0 0
ba A 0 v = v(VDD) - {swing} * v(state)
ban A_N 0 v = v(VDD) - {swing} * (1 - v(state))
xdut A A_N Y Y_N VDD VSS VN mcml_buf_1

* probe copies of the pair devices at the cell's own node voltages
epair_a_d pair_a_d 0 Y_N 0 1
epair_a_g pair_a_g 0 A 0 1
epair_a_s pair_a_s 0 xdut.cs 0 1
xpair_a pair_a_d pair_a_g pair_a_s VSS sg13_lv_nmos w=37.6u l=0.26u ng=20 m=1
epair_an_d pair_an_d 0 Y 0 1
epair_an_g pair_an_g 0 A_N 0 1
epair_an_s pair_an_s 0 xdut.cs 0 1
xpair_an pair_an_d pair_an_g pair_an_s VSS sg13_lv_nmos w=37.6u l=0.26u ng=20 m=1

* A cell whose tail gate has lost its contact must still solve, so that the
* swing reads low rather than the run failing: every node gets a 1 Tohm shunt
.option rshunt=1e12

.control
* A high, A device on
op
let dv = abs(v(Y) - v(Y_N))
let high_v = (v(Y) + v(Y_N) + dv) / 2
let low_v = (v(Y) + v(Y_N) - dv) / 2
let vth_margin = @n.xpair_a.nsg13_lv_nmos[vth] - dv
print dv vth_margin high_v low_v

* A low, A_N device on
alter vstate dc = 1
op
let dv = abs(v(Y) - v(Y_N))
let high_v = (v(Y) + v(Y_N) + dv) / 2
let low_v = (v(Y) + v(Y_N) - dv) / 2
let vth_margin = @n.xpair_an.nsg13_lv_nmos[vth] - dv
print dv vth_margin high_v low_v
.endc
.end
