* two-level stack with a level shifter on each lower input: shift, supply current, headroom and settling (template for scripts/stack_study.py shifters)
.options itl1=200 itl4=50
.param bit=500p edge=20p hi={vdd} lo={vdd - swing}

* S1, wide low-density follower
.subckt shifter_s1 IN OUT VDD VSS VN
xfollower VDD IN OUT VSS sg13_lv_nmos w=16u l=1u ng=4 m=1
xsink OUT VN VSS VSS sg13_lv_nmos w=2.4u l=1u ng=1 m=1
.ends

* S4, the library's shifter: S1 at 6 um, so that its shift sits in the middle of the window
.subckt shifter_s4 IN OUT VDD VSS VN
xfollower VDD IN OUT VSS sg13_lv_nmos w=6u l=1u ng=4 m=1
xsink OUT VN VSS VSS sg13_lv_nmos w=2.4u l=1u ng=1 m=1
.ends

* S2, NMOS follower, I*R drop on rppd, PMOS follower
.subckt shifter_s2 IN OUT VDD VSS VN
xfollower VDD IN X VSS sg13_lv_nmos w=4u l=0.26u ng=2 m=1
xdrop1 X drop1 VSS rppd w=0.5u l=6u b=0 m=1
xdrop2 drop1 drop2 VSS rppd w=0.5u l=6u b=0 m=1
xdrop3 drop2 drop3 VSS rppd w=0.5u l=6u b=0 m=1
xdrop4 drop3 drop4 VSS rppd w=0.5u l=6u b=0 m=1
xdrop5 drop4 Z VSS rppd w=0.5u l=6u b=0 m=1
xsink Z VN VSS VSS sg13_lv_nmos w=8u l=1u ng=4 m=1
xpfollower VSS Z OUT VDD sg13_lv_pmos w=8u l=0.26u ng=4 m=1
xpsource OUT VSS VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 m=1
.ends

* S3, S2 with a MIM speed-up capacitor across the drop
.subckt shifter_s3 IN OUT VDD VSS VN
xfollower VDD IN X VSS sg13_lv_nmos w=4u l=0.26u ng=2 m=1
xdrop1 X drop1 VSS rppd w=0.5u l=6u b=0 m=1
xdrop2 drop1 drop2 VSS rppd w=0.5u l=6u b=0 m=1
xdrop3 drop2 drop3 VSS rppd w=0.5u l=6u b=0 m=1
xdrop4 drop3 drop4 VSS rppd w=0.5u l=6u b=0 m=1
xdrop5 drop4 Z VSS rppd w=0.5u l=6u b=0 m=1
xspeedup X Z cap_cmim w={mim_side} l={mim_side}
xsink Z VN VSS VSS sg13_lv_nmos w=8u l=1u ng=4 m=1
xpfollower VSS Z OUT VDD sg13_lv_pmos w=8u l=0.26u ng=4 m=1
xpsource OUT VSS VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 m=1
.ends

vdd VDD 0 {vdd}
vss VSS 0 0

* stand-in VN fixture on a supply of its own
vfixture fixture_vdd 0 {vdd}
ifixture fixture_vdd VN 50u
xfixture VN VN VSS VSS sg13_lv_nmos w=20u l=1u ng=4 m=1

* lower input A: four ones, 0101 0101 0, 64 ones, 64 zeros, eight ones
va A 0 pwl(0 {hi}
+ {4*bit} {hi} {4*bit+edge} {lo}
+ {5*bit} {lo} {5*bit+edge} {hi}
+ {6*bit} {hi} {6*bit+edge} {lo}
+ {7*bit} {lo} {7*bit+edge} {hi}
+ {8*bit} {hi} {8*bit+edge} {lo}
+ {9*bit} {lo} {9*bit+edge} {hi}
+ {10*bit} {hi} {10*bit+edge} {lo}
+ {11*bit} {lo} {11*bit+edge} {hi}
+ {12*bit} {hi} {12*bit+edge} {lo}
+ {13*bit} {lo} {13*bit+edge} {hi}
+ {77*bit} {hi} {77*bit+edge} {lo}
+ {141*bit} {lo} {141*bit+edge} {hi})
ba_n A_N 0 v = {hi + lo} - v(A)

* shifters, each on its own supply sense
vsense_on VDD shifter_on_vdd 0
vsense_off VDD shifter_off_vdd 0
xshifter_on A lower_on shifter_on_vdd VSS VN @SHIFTER@
xshifter_off A_N lower_off shifter_off_vdd VSS VN @SHIFTER@

* stack
rload_y VDD Y {swing / i_s}
rload_y_n VDD Y_N {swing / i_s}
vupper_off VDD upper_off {swing}
xupper_on Y_N VDD CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng=2 m=1
xupper_off Y upper_off CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng=2 m=1
xlower_on CS lower_on NT VSS sg13_lv_nmos w={pair_w} l={pair_l} ng=2 m=1
xlower_off Y lower_off NT VSS sg13_lv_nmos w={pair_w} l={pair_l} ng=2 m=1
xtail NT VN VSS VSS sg13_lv_nmos w={tail_w} l={tail_l} ng=4 m=1

.control
* A is high at the operating point
op
let shift_v = v(VDD) - v(lower_on)
let lower_swing_v = v(lower_on) - v(lower_off)
let supply_on_ua = 1e6 * i(vsense_on)
let supply_off_ua = 1e6 * i(vsense_off)
let tail_mv = 1000 * (@n.xtail.nsg13_lv_nmos[vds] - @n.xtail.nsg13_lv_nmos[vdss])
let lower_on_mv = 1000 * (@n.xlower_on.nsg13_lv_nmos[vds] - @n.xlower_on.nsg13_lv_nmos[vdss])
let sink_on_mv = 1000 * (@n.xshifter_on.xsink.nsg13_lv_nmos[vds] - @n.xshifter_on.xsink.nsg13_lv_nmos[vdss])
let sink_off_mv = 1000 * (@n.xshifter_off.xsink.nsg13_lv_nmos[vds] - @n.xshifter_off.xsink.nsg13_lv_nmos[vdss])
let steering = @n.xupper_on.nsg13_lv_nmos[ids] / @n.xtail.nsg13_lv_nmos[ids]
print shift_v lower_swing_v supply_on_ua supply_off_ua tail_mv lower_on_mv sink_on_mv sink_off_mv steering

* 2 ps steps at most, so the 15 mV band is crossed between close samples
tran 1p 74.5n 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata settle.txt v(A) v(lower_on) v(lower_off)
.endc
.end
