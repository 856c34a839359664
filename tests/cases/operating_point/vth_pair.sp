* two sg13_lv_nmos of 1 by 1 um at one bias: the threshold of each, for the spread of a pair under mismatch
vg G 0 0.6
vd D 0 0.6
xa D G 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xb D G 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

.control
op
let vth_a_mv = 1000 * @n.xa.nsg13_lv_nmos[vth]
let vth_b_mv = 1000 * @n.xb.nsg13_lv_nmos[vth]
print vth_a_mv vth_b_mv
.endc
.end
