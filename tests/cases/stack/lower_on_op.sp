* two-level stack at one shift of the lower inputs, gates from ground-referred sources: lower ON headroom at the operating point

vdd VDD 0 {vdd}
vss VSS 0 0
vbias_supply BIAS_VDD 0 {vdd}
ibias BIAS_VDD VN 50u
xbias VN VN VSS VSS sg13_lv_nmos w=20u l=1u ng=4 m=1

rleft VDD Y {swing / i_s}
rright VDD Y_N {swing / i_s}

vhigh HIGH 0 {vdd}
vlow LOW 0 {vdd - swing}
vshifted_high SHIFTED_HIGH 0 {vdd - shift}
vshifted_low SHIFTED_LOW 0 {vdd - shift - swing}

xtop_left Y_N HIGH CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng=2 m=1
xtop_right Y LOW CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng=2 m=1
xbottom_left CS SHIFTED_HIGH NT VSS sg13_lv_nmos w={pair_w} l={pair_l} ng=2 m=1
xbottom_right Y SHIFTED_LOW NT VSS sg13_lv_nmos w={pair_w} l={pair_l} ng=2 m=1
xsink NT VN VSS VSS sg13_lv_nmos w={tail_w} l={tail_l} ng=4 m=1

.control
op
let lower_on_mv = 1000 * (@n.xbottom_left.nsg13_lv_nmos[vds] - @n.xbottom_left.nsg13_lv_nmos[vdss])
print lower_on_mv
.endc
.end
