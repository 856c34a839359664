* two-level stack against an ideal shift of its lower inputs: tail and lower ON headroom (template for scripts/stack_study.py windows)
.options itl1=200 itl2=100

vdd VDD 0 {vdd}
vss VSS 0 0

* stand-in VN fixture on a supply of its own
vfixture fixture_vdd 0 {vdd}
ifixture fixture_vdd VN 50u
xfixture VN VN VSS VSS sg13_lv_nmos w=20u l=1u ng=4 m=1

* loads
rload_y VDD Y {swing / i_s}
rload_y_n VDD Y_N {swing / i_s}

* upper pair at the pin levels
vupper_off VDD upper_off {swing}
xupper_on Y_N VDD CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng=2 m=1
xupper_off Y upper_off CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng=2 m=1

* lower pair, one swept shift below the upper levels
vshift VDD lower_on 0
vlower_off lower_on lower_off {swing}
xlower_on CS lower_on NT VSS sg13_lv_nmos w={pair_w} l={pair_l} ng=2 m=1
xlower_off Y lower_off NT VSS sg13_lv_nmos w={pair_w} l={pair_l} ng=2 m=1

xtail NT VN VSS VSS sg13_lv_nmos w={tail_w} l={tail_l} ng=4 m=1

.control
* a .dc sweep keeps device parameters only when they are saved before it
save all
+ @n.xtail.nsg13_lv_nmos[vds] @n.xtail.nsg13_lv_nmos[vdss] @n.xtail.nsg13_lv_nmos[ids]
+ @n.xlower_on.nsg13_lv_nmos[vds] @n.xlower_on.nsg13_lv_nmos[vdss]
+ @n.xupper_on.nsg13_lv_nmos[vds] @n.xupper_on.nsg13_lv_nmos[vdss] @n.xupper_on.nsg13_lv_nmos[ids]
dc vshift 0 0.7 5m

let shift_v = v(VDD) - v(lower_on)
let tail_mv = 1000 * (@n.xtail.nsg13_lv_nmos[vds] - @n.xtail.nsg13_lv_nmos[vdss])
let lower_on_mv = 1000 * (@n.xlower_on.nsg13_lv_nmos[vds] - @n.xlower_on.nsg13_lv_nmos[vdss])
let upper_on_mv = 1000 * (@n.xupper_on.nsg13_lv_nmos[vds] - @n.xupper_on.nsg13_lv_nmos[vdss])
let steering = @n.xupper_on.nsg13_lv_nmos[ids] / @n.xtail.nsg13_lv_nmos[ids]

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata window.txt shift_v tail_mv lower_on_mv upper_on_mv steering
.endc
.end
