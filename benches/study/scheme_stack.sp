* two-level stack at held current with a shift scheme on each lower input, a level line where the scheme takes one, and one or more stacks on each shifter: shift, currents, headroom, steering, pin load, settling and the amplitude of a shifted clock (template for scripts/shift_schemes.py)
.options itl1=300 itl4=50
.param bit=500p edge=20p hi={vdd} lo={vdd - swing}
.include @ROOT@/benches/study/shifters.inc
.include @ROOT@/benches/study/schemes.inc
.include @ROOT@/benches/study/replica.inc

vdd VDD 0 {vdd}
vss VSS 0 0

* the level line
@LINE@

* the replica's lower gate through a copy of the scheme with its input at VDD
xfixture_shifter fixture_vdd fixture_sh fixture_vdd VSS VN VL @SCHEME@

* the stack below one pair of shifters: ideal loads, upper pair held with its
* ON side at VDD, and wire on each lower gate
.subckt core VDD VSS VN lower_on lower_off
rload_y VDD Y {swing / i_s}
rload_y_n VDD Y_N {swing / i_s}
vupper_off VDD upper_off {swing}
xupper_on Y_N VDD CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1
xupper_off Y upper_off CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1
xlower_on CS lower_on NT VSS sg13_lv_nmos w={lower_w} l={pair_l} ng={lower_ng} m=1
xlower_off Y lower_off NT VSS sg13_lv_nmos w={lower_w} l={pair_l} ng={lower_ng} m=1
xtail NT VN VSS VSS sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng} m=1
@WIRE@
.ends

* one input pair through two shifters, each driving the lower gates of every
* core on it; the shifters' supply and line currents are sensed apart
.subckt stack IN IN_N VDD VSS VN VL lower_on lower_off
vsense_pin IN pin 0
vsense_on VDD shifter_on_vdd 0
vsense_off VDD shifter_off_vdd 0
vsense_line_on VL shifter_on_line 0
vsense_line_off VL shifter_off_line 0
xshifter_on pin lower_on shifter_on_vdd VSS VN shifter_on_line @SCHEME@
xshifter_off IN_N lower_off shifter_off_vdd VSS VN shifter_off_line @SCHEME@
@CORES@
.ends

* the same stack with its upper pair on the pins and its lower pair at an
* ideal shift, for the load of an upper-pair pin
.subckt upper_stack IN IN_N VDD VSS VN
vsense_pin IN pin 0
rload_y VDD Y {swing / i_s}
rload_y_n VDD Y_N {swing / i_s}
xupper_on Y_N pin CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1
xupper_off Y IN_N CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1
vlower_on VDD lower_on {level_shift}
vlower_off VDD lower_off {level_shift + swing}
xlower_on CS lower_on NT VSS sg13_lv_nmos w={lower_w} l={pair_l} ng={lower_ng} m=1
xlower_off Y lower_off NT VSS sg13_lv_nmos w={lower_w} l={pair_l} ng={lower_ng} m=1
xtail NT VN VSS VSS sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng} m=1
.ends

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

xdata A A_N VDD VSS VN VL lower_on lower_off stack
xplain A A_N VDD VSS VN upper_stack

* clocks at 4.5 and 3 GHz on stacks of their own
vclock_fast CLK_FAST 0 pulse({hi} {lo} 0 {edge} {edge} {0.5 / 4.5e9 - edge} {1 / 4.5e9})
bclock_fast_n CLK_FAST_N 0 v = {hi + lo} - v(CLK_FAST)
xclock_fast CLK_FAST CLK_FAST_N VDD VSS VN VL fast_on fast_off stack
vclock_slow CLK_SLOW 0 pulse({hi} {lo} 0 {edge} {edge} {0.5 / 3e9 - edge} {1 / 3e9})
bclock_slow_n CLK_SLOW_N 0 v = {hi + lo} - v(CLK_SLOW)
xclock_slow CLK_SLOW CLK_SLOW_N VDD VSS VN VL slow_on slow_off stack

.control
* A is high at the operating point
op
let shift_v = v(VDD) - v(lower_on)
let lower_swing_v = v(lower_on) - v(lower_off)
let supply_ua = 1e6 * (i(v.xdata.vsense_on) + i(v.xdata.vsense_off))
let line_ua = 1e6 * (i(v.xdata.vsense_line_on) + i(v.xdata.vsense_line_off))
let line_v = v(VL)
let pin_na = 1e9 * i(v.xdata.vsense_pin)
let tail_ua = 1e6 * @n.xdata.xcore1.xtail.nsg13_lv_nmos[ids]
let vn_v = v(VN)
let tail_mv = 1000 * (@n.xdata.xcore1.xtail.nsg13_lv_nmos[vds] - @n.xdata.xcore1.xtail.nsg13_lv_nmos[vdss])
let lower_on_mv = 1000 * (@n.xdata.xcore1.xlower_on.nsg13_lv_nmos[vds] - @n.xdata.xcore1.xlower_on.nsg13_lv_nmos[vdss])
let steering = @n.xdata.xcore1.xupper_on.nsg13_lv_nmos[ids] / @n.xdata.xcore1.xtail.nsg13_lv_nmos[ids]
@ROWS@
print shift_v lower_swing_v supply_ua line_ua line_v pin_na tail_ua vn_v tail_mv lower_on_mv steering

* the 3 GHz stack's tail and lower ON device through the transient
save all @n.xclock_slow.xcore1.xtail.nsg13_lv_nmos[vds] @n.xclock_slow.xcore1.xtail.nsg13_lv_nmos[vdss]
+ @n.xclock_slow.xcore1.xlower_on.nsg13_lv_nmos[vds] @n.xclock_slow.xcore1.xlower_on.nsg13_lv_nmos[vdss]

* 2 ps steps at most, so the 15 mV band is crossed between close samples
tran 1p 74.5n 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata settle.txt v(A) v(lower_on) v(lower_off)

* charge into a shifter's input, and into an upper-pair gate, over the
* first falling edge and the bit after it
let pin_current = i(v.xdata.vsense_pin)
let plain_current = i(v.xplain.vsense_pin)
meas tran pin_charge integ pin_current from=1.99n to=2.49n
meas tran plain_charge integ plain_current from=1.99n to=2.49n
meas tran input_high max v(A)
meas tran input_low min v(A)
let pin_ff = 1e15 * abs(pin_charge) / (input_high - input_low)
let plain_ff = 1e15 * abs(plain_charge) / (input_high - input_low)
print pin_ff plain_ff

* amplitude of each shifted clock over its last ten cycles
let fast = v(fast_on) - v(fast_off)
let slow = v(slow_on) - v(slow_off)
meas tran fast_high max fast from=72.2778n to=74.5n
meas tran fast_low min fast from=72.2778n to=74.5n
meas tran slow_high max slow from=71.1667n to=74.5n
meas tran slow_low min slow from=71.1667n to=74.5n
let clock_fast_mv = 1000 * (fast_high - fast_low) / 2
let clock_slow_mv = 1000 * (slow_high - slow_low) / 2
print clock_fast_mv clock_slow_mv

* the 3 GHz clock's high level, and the headroom of its stack over the last
* high half cycle, 74.187 to 74.333 ns
meas tran slow_top max v(slow_on) from=71.1667n to=74.5n
let clock_shift_v = input_high - slow_top
let clock_tail = 1000 * (@n.xclock_slow.xcore1.xtail.nsg13_lv_nmos[vds] - @n.xclock_slow.xcore1.xtail.nsg13_lv_nmos[vdss])
let clock_lower = 1000 * (@n.xclock_slow.xcore1.xlower_on.nsg13_lv_nmos[vds] - @n.xclock_slow.xcore1.xlower_on.nsg13_lv_nmos[vdss])
meas tran tail_least min clock_tail from=74.21n to=74.33n
meas tran lower_least min clock_lower from=74.21n to=74.33n
let clock_tail_mv = tail_least
let clock_lower_mv = lower_least
print clock_shift_v clock_tail_mv clock_lower_mv
.endc
.end
