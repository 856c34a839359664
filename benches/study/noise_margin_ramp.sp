* mcml_buf_1 NM1 from a transient ramp of the series source, against the bench's DC sweep (schematic, tt, 1.2 V, 25 C)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 25
.param vdd=1.2 ramp=1u
.include @ROOT@/cdl/mcml_buf_1.cdl

vdd VDD 0 {vdd}
vss VSS 0 0
.include @ROOT@/benches/vn_standin.sp

* bistable in state 1, the high wire lowered by 0.3 V over the ramp time
xdut A A_N Y Y_N VDD VSS VN mcml_buf_1
vlow_a Y A pwl 0 0 {ramp} 0.3
van Y_N A_N 0
.ic v(y)=1.2 v(a)=1.2 v(y_n)=0.85 v(a_n)=0.85

.control
foreach ramp 0.3u 3u 30u 300u
  alterparam ramp = $ramp
  reset
  let tstep = $ramp/30000
  tran $&tstep $ramp
  meas tran flip when v(y)=v(y_n) cross=1
  let rate = 0.3/$ramp/1e6
  let nm1 = flip/$ramp*0.3
  echo "rate_v_per_us = $&rate"
  echo "nm1 = $&nm1"
end

* the bench's method: DC sweep from a strong push into state 1
dc vlow_a -0.5 0.5 0.1m
let noise = "v-sweep"
let points = length(noise)
let first = vecmin(vector(points) + points*((v(y) - v(y_n)) gt 0))
let nm1_dc = (noise[first - 1] + noise[first])/2
echo "nm1_dc = $&nm1_dc"
.endc
.end
