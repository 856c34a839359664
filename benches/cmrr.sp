* mcml_buf_1 common-mode rejection at the crossing, differential over common-mode small-signal gain
.include $ROOT/benches/vn_standin.sp
.param swing=0.30

vdd VDD 0 {vdd}
vss VSS 0 0
vcm cm 0 dc {vdd - swing / 2} ac 0
vdiff diff 0 dc 0 ac 1
ea A cm diff 0 0.5
ean A_N cm diff 0 -0.5
xdut A A_N Y Y_N VDD VSS VN mcml_buf_1

.control
* differential
ac lin 1 1k 1k
let adm = mag((v(Y) - v(Y_N)) / (v(A) - v(A_N)))

* The second ac opens a new plot, so the differential gain is carried over in a variable.
set differential = $&adm

* common mode
alter @vdiff[acmag] = 0
alter @vcm[acmag] = 1
ac lin 1 1k 1k
let acm = mag((v(Y) + v(Y_N)) / (v(A) + v(A_N)))

let adm = $differential
let ratio = adm / acm
print adm acm ratio
.endc
.end
