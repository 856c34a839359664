* mcml_buf_1 single-wire 50% delay against the differential crossing delay, on every arc, at 5, 25 and 100 fF per output wire
.include $ROOT/benches/vn_standin.sp
.param swing=0.30 ramp={100p / 0.6}

vdd VDD 0 {vdd}
vss VSS 0 0

* A rises at 10 ns and falls at 20 ns, A_N the other way; straight ramps
* with a 20% to 80% time of 100 ps, and 10 ns for every level to settle
va A 0 pwl(0 {vdd - swing} 10n {vdd - swing} {10n + ramp} {vdd} 20n {vdd} {20n + ramp} {vdd - swing})
van A_N 0 pwl(0 {vdd} 10n {vdd} {10n + ramp} {vdd - swing} 20n {vdd - swing} {20n + ramp} {vdd})

xload5 A A_N y5 yn5 VDD VSS VN mcml_buf_1
cy5 y5 VSS 5f
cyn5 yn5 VSS 5f
xload25 A A_N y25 yn25 VDD VSS VN mcml_buf_1
cy25 y25 VSS 25f
cyn25 yn25 VSS 25f
xload100 A A_N y100 yn100 VDD VSS VN mcml_buf_1
cy100 y100 VSS 100f
cyn100 yn100 VSS 100f

.control
* At slow_1p08V_125C steps of 5 and 2 ps give the same skews within 0.01 ps, and
* 0.24 ps at most from those of a 1 ps step, which takes five times as long.
tran 5p 30n

* input levels, 50% points and crossings
let a = v(A)
let an = v(A_N)
let din = a - an
meas tran a_low find a at=9.9n > /dev/null
meas tran a_high find a at=19.9n > /dev/null
meas tran an_high find an at=9.9n > /dev/null
meas tran an_low find an at=19.9n > /dev/null
let a_mid = (a_low + a_high) / 2
let an_mid = (an_low + an_high) / 2
meas tran a_rise when a=$&a_mid rise=1 td=10n > /dev/null
meas tran an_fall when an=$&an_mid fall=1 td=10n > /dev/null
meas tran in_rise when din=0 rise=1 td=10n > /dev/null
meas tran a_fall when a=$&a_mid fall=1 td=20n > /dev/null
meas tran an_rise when an=$&an_mid rise=1 td=20n > /dev/null
meas tran in_fall when din=0 fall=1 td=20n > /dev/null

foreach load 5 25 100
  echo "load $load fF per output wire"
  let y = v(y$load)
  let yn = v(yn$load)
  let dout = y - yn

  * each wire's own settled levels on either side of each edge
  meas tran y_before find y at=9.9n > /dev/null
  meas tran y_between find y at=19.9n > /dev/null
  meas tran y_after find y at=29.9n > /dev/null
  meas tran yn_before find yn at=9.9n > /dev/null
  meas tran yn_between find yn at=19.9n > /dev/null
  meas tran yn_after find yn at=29.9n > /dev/null
  let y_mid_rise = (y_before + y_between) / 2
  let y_mid_fall = (y_between + y_after) / 2
  let yn_mid_fall = (yn_before + yn_between) / 2
  let yn_mid_rise = (yn_between + yn_after) / 2

  * A rises: Y rises, Y_N falls
  meas tran y_rise when y=$&y_mid_rise rise=1 td=10n > /dev/null
  meas tran yn_fall when yn=$&yn_mid_fall fall=1 td=10n > /dev/null
  meas tran out_rise when dout=0 rise=1 td=10n > /dev/null
  let differential = out_rise - in_rise
  let a_y_rise_ps = 1e12 * (y_rise - a_rise - differential)
  let a_yn_fall_ps = 1e12 * (yn_fall - a_rise - differential)
  let an_y_rise_ps = 1e12 * (y_rise - an_fall - differential)
  let an_yn_fall_ps = 1e12 * (yn_fall - an_fall - differential)

  * A falls: Y falls, Y_N rises
  meas tran y_fall when y=$&y_mid_fall fall=1 td=20n > /dev/null
  meas tran yn_rise when yn=$&yn_mid_rise rise=1 td=20n > /dev/null
  meas tran out_fall when dout=0 fall=1 td=20n > /dev/null
  let differential = out_fall - in_fall
  let a_y_fall_ps = 1e12 * (y_fall - a_fall - differential)
  let a_yn_rise_ps = 1e12 * (yn_rise - a_fall - differential)
  let an_y_fall_ps = 1e12 * (y_fall - an_rise - differential)
  let an_yn_rise_ps = 1e12 * (yn_rise - an_rise - differential)

  let skew_ps = a_y_rise_ps
  print a_y_rise_ps skew_ps
  let skew_ps = a_y_fall_ps
  print a_y_fall_ps skew_ps
  let skew_ps = a_yn_rise_ps
  print a_yn_rise_ps skew_ps
  let skew_ps = a_yn_fall_ps
  print a_yn_fall_ps skew_ps
  let skew_ps = an_y_rise_ps
  print an_y_rise_ps skew_ps
  let skew_ps = an_y_fall_ps
  print an_y_fall_ps skew_ps
  let skew_ps = an_yn_rise_ps
  print an_yn_rise_ps skew_ps
  let skew_ps = an_yn_fall_ps
  print an_yn_fall_ps skew_ps
end
.endc
.end
