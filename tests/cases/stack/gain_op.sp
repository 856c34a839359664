* two-level stack with its upper pair balanced at one shift of the lower inputs, its tail held at i_s by a loop on its own sensed current: g_m (R || r_o) of an upper device, against the sweep's gain

vdd VDD 0 {vdd}
vss VSS 0 0

rload_y VDD Y {swing / i_s}
rload_y_n VDD Y_N {swing / i_s}

* both upper gates half a swing below VDD
vupper VDD upper {swing / 2}
xupper_on Y_N upper CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1
xupper_off Y upper CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1

vshift VDD lower_on {shift}
vlower_off lower_on lower_off {swing}
xlower_on CS lower_on NT VSS sg13_lv_nmos w={lower_w} l={pair_l} ng={lower_ng} m=1
xlower_off Y lower_off NT VSS sg13_lv_nmos w={lower_w} l={pair_l} ng={lower_ng} m=1

vsense NT tail_drain 0
xtail tail_drain VN VSS VSS sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng} m=1
bvn VN 0 v = max(0, min({vdd}, 1e9 * ({i_s} - i(vsense))))

.control
op
* the load is the drop over the current; the common source is a virtual ground for a difference
let load = (v(VDD) - v(Y_N)) / @n.xupper_on.nsg13_lv_nmos[ids]
let gm_r = @n.xupper_on.nsg13_lv_nmos[gm] / (1 / load + @n.xupper_on.nsg13_lv_nmos[gds])
print gm_r
.endc
.end
