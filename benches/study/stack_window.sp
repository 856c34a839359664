* two-level stack against an ideal shift of its lower inputs at held current: tail and lower ON headroom, the upper pair's gain at its crossing and the threshold of each ON device (template for scripts/stack_study.py windows)
.options itl1=300 itl2=200
.include @ROOT@/benches/study/replica.inc

vdd VDD 0 {vdd}
vss VSS 0 0

* the replica's lower gate follows the swept shift
efixture_sh fixture_sh 0 lower_on 0 1

* loads
rload_y VDD Y {swing / i_s}
rload_y_n VDD Y_N {swing / i_s}

* upper pair at the pin levels
vupper_on VDD upper_on 0
vupper_off VDD upper_off {swing}
xupper_on Y_N upper_on CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1
xupper_off Y upper_off CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1

* lower pair, one swept shift below the upper levels
vshift VDD lower_on 0
vlower_off lower_on lower_off {swing}
xlower_on CS lower_on NT VSS sg13_lv_nmos w={lower_w} l={pair_l} ng={lower_ng} m=1
xlower_off Y lower_off NT VSS sg13_lv_nmos w={lower_w} l={pair_l} ng={lower_ng} m=1

xtail NT VN VSS VSS sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng} m=1

* two copies with the upper pair 10 mV either way across balance, for the gain
* at the crossing at every shift
.subckt gain_stack VDD VSS VN lower_on lower_off offset=0
rload_y VDD Y {swing / i_s}
rload_y_n VDD Y_N {swing / i_s}
vupper_on VDD upper_on {swing / 2 - offset}
vupper_off VDD upper_off {swing / 2 + offset}
xupper_on Y_N upper_on CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1
xupper_off Y upper_off CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1
xlower_on CS lower_on NT VSS sg13_lv_nmos w={lower_w} l={pair_l} ng={lower_ng} m=1
xlower_off Y lower_off NT VSS sg13_lv_nmos w={lower_w} l={pair_l} ng={lower_ng} m=1
xtail NT VN VSS VSS sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng} m=1
.ends
xgain_plus VDD VSS VN lower_on lower_off gain_stack offset=0.005
xgain_minus VDD VSS VN lower_on lower_off gain_stack offset=-0.005

.control
* a .dc sweep keeps device parameters only when they are saved before it
save all
+ @n.xtail.nsg13_lv_nmos[vds] @n.xtail.nsg13_lv_nmos[vdss] @n.xtail.nsg13_lv_nmos[ids]
+ @n.xlower_on.nsg13_lv_nmos[vds] @n.xlower_on.nsg13_lv_nmos[vdss]
+ @n.xupper_on.nsg13_lv_nmos[vds] @n.xupper_on.nsg13_lv_nmos[vdss] @n.xupper_on.nsg13_lv_nmos[ids]
+ @n.xupper_on.nsg13_lv_nmos[vth] @n.xlower_on.nsg13_lv_nmos[vth]
dc vshift 0 0.7 5m

let shift_v = v(VDD) - v(lower_on)
let tail_mv = 1000 * (@n.xtail.nsg13_lv_nmos[vds] - @n.xtail.nsg13_lv_nmos[vdss])
let lower_on_mv = 1000 * (@n.xlower_on.nsg13_lv_nmos[vds] - @n.xlower_on.nsg13_lv_nmos[vdss])
let upper_on_mv = 1000 * (@n.xupper_on.nsg13_lv_nmos[vds] - @n.xupper_on.nsg13_lv_nmos[vdss])
let steering = @n.xupper_on.nsg13_lv_nmos[ids] / @n.xtail.nsg13_lv_nmos[ids]
let tail_ua = 1e6 * @n.xtail.nsg13_lv_nmos[ids]
let vth_upper_mv = 1000 * @n.xupper_on.nsg13_lv_nmos[vth]
let vth_lower_mv = 1000 * @n.xlower_on.nsg13_lv_nmos[vth]
let gain = ((v(xgain_plus.Y) - v(xgain_plus.Y_N)) - (v(xgain_minus.Y) - v(xgain_minus.Y_N))) / 0.020

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata window.txt shift_v tail_mv lower_on_mv upper_on_mv steering tail_ua gain vth_upper_mv vth_lower_mv

.endc
.end
