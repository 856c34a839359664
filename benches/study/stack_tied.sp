* the buffer's stack at held current with its series gate on a tied-input shifter: shift, current and headroom (template for scripts/stack_study.py tied)
.options itl1=300 itl2=200
@LIBRARY@
@TIED@
.include @ROOT@/benches/study/replica.inc

vdd VDD 0 {vdd}
vss VSS 0 0

* the replica takes the full library shifter
xfixture_shifter fixture_vdd fixture_sh fixture_vdd VSS VN shifter_library

vsense VDD tied_vdd 0
xtied tied_vdd SH tied_vdd VSS VN shifter_tied

* the buffer with A high
rload_y VDD Y {swing / i_s}
rload_y_n VDD Y_N {swing / i_s}
vlow VDD low {swing}
xpair_a Y_N VDD CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1
xpair_an Y low CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1
xseries CS SH NT VSS sg13_lv_nmos w={lower_w} l={pair_l} ng={lower_ng} m=1
xtail NT VN VSS VSS sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng} m=1

.control
op
let shift_v = v(VDD) - v(SH)
let library_shift_v = v(fixture_vdd) - v(fixture_sh)
let supply_ua = 1e6 * i(vsense)
let sink_mv = 1000 * (@n.xtied.xsink.nsg13_lv_nmos[vds] - @n.xtied.xsink.nsg13_lv_nmos[vdss])
let series_mv = 1000 * (@n.xseries.nsg13_lv_nmos[vds] - @n.xseries.nsg13_lv_nmos[vdss])
let tail_mv = 1000 * (@n.xtail.nsg13_lv_nmos[vds] - @n.xtail.nsg13_lv_nmos[vdss])
print shift_v library_shift_v supply_ua sink_mv series_mv tail_mv
.endc
.end
