* two-level stack at one shift of the lower inputs, its tail held at i_s by a loop on its own sensed current: lower ON headroom at the operating point

vdd VDD 0 {vdd}
vss VSS 0 0

* loads
rload_y VDD Y {swing / i_s}
rload_y_n VDD Y_N {swing / i_s}

* upper pair at the pin levels
vupper_off VDD upper_off {swing}
xupper_on Y_N VDD CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1
xupper_off Y upper_off CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1

* lower pair, one shift below the upper levels
vshift VDD lower_on {shift}
vlower_off lower_on lower_off {swing}
xlower_on CS lower_on NT VSS sg13_lv_nmos w={lower_w} l={pair_l} ng={lower_ng} m=1
xlower_off Y lower_off NT VSS sg13_lv_nmos w={lower_w} l={pair_l} ng={lower_ng} m=1

* tail, held at i_s by an ideal loop on its own current; a gain of 1 V/nA
* leaves it within a nanoamp of i_s, and the clamp keeps VN on the supply's range
vsense NT tail_drain 0
xtail tail_drain VN VSS VSS sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng} m=1
bvn VN 0 v = max(0, min({vdd}, 1e9 * ({i_s} - i(vsense))))

.control
op
let tail_ua = 1e6 * i(vsense)
let lower_on_mv = 1000 * (@n.xlower_on.nsg13_lv_nmos[vds] - @n.xlower_on.nsg13_lv_nmos[vdss])
print tail_ua lower_on_mv
.endc
.end
