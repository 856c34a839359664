* 5-stage differential ring of mcml_buf_1 at fan-out 1, beside a 5-stage ring of sg13g2_inv_1
.include $ROOT/benches/vn_standin.sp
.param swing=0.30

vdd VDD 0 {vdd}
vss VSS 0 0

* mcml ring, inverted once by crossing the last pair back to the first
xring1 r1 r1_n r2 r2_n VDD VSS VN mcml_buf_1
xring2 r2 r2_n r3 r3_n VDD VSS VN mcml_buf_1
xring3 r3 r3_n r4 r4_n VDD VSS VN mcml_buf_1
xring4 r4 r4_n r5 r5_n VDD VSS VN mcml_buf_1
xring5 r5 r5_n r1_n r1 VDD VSS VN mcml_buf_1

* inverter ring, on a supply of its own that the second run turns off: its edges would
* hold the time step near 1 ps for the whole of the mcml ring's run
vdd_inv VDD_INV 0 {vdd}
xinv1 i2 i1 VDD_INV VSS sg13g2_inv_1
xinv2 i3 i2 VDD_INV VSS sg13g2_inv_1
xinv3 i4 i3 VDD_INV VSS sg13g2_inv_1
xinv4 i5 i4 VDD_INV VSS sg13g2_inv_1
xinv5 i1 i5 VDD_INV VSS sg13g2_inv_1

* Both rings would rest at their balanced point, so the first stage's
* inputs start held at opposite levels.
.ic v(r1)={vdd - swing} v(r1_n)={vdd} v(i1)=0

.control
* The inverter ring needs its start and eleven periods of at most 0.4 ns, at a step fine
* enough for its edges; the mcml ring runs along at that step, so the run stops there.
tran 5p 15n

* inverter ring: mid-supply crossings of the third stage
let half = v(VDD)[0] / 2
let inv = v(i4) - half
let inv_threshold = 0.25 * half
meas tran inv_on when inv=$&inv_threshold rise=1 > /dev/null
meas tran inv_start when inv=0 rise=3 td=$&inv_on > /dev/null
meas tran inv_end when inv=0 rise=11 td=$&inv_on > /dev/null
let inv_period_ps = 1e12 * (inv_end - inv_start) / 8
let inv_stage_ps = inv_period_ps / 10
let inv_last_start = inv_end - inv_period_ps * 1e-12
meas tran inv_high max inv from=$&inv_last_start to=$&inv_end > /dev/null
meas tran inv_low min inv from=$&inv_last_start to=$&inv_end > /dev/null
if inv_high > inv_threshold and inv_low < -inv_threshold
  print inv_period_ps inv_stage_ps
else
  echo "inverter ring does not oscillate: last period swings $&inv_low to $&inv_high V about mid-supply"
end

* The mcml ring needs its start and eleven periods, about 10 ns each at ss, 125 C for the
* buffer that the sizing loop sized (doc/sizing.rst), and its edges take a coarser step.
alter vdd_inv dc = 0
tran 20p 130n

* mcml ring: differential crossings of the third stage, counted from its
* first swing of 0.1 V so that solver noise about the balanced point at the
* start is not taken for edges
let ring = v(r4) - v(r4_n)
meas tran ring_on when ring=0.1 rise=1 > /dev/null
meas tran ring_start when ring=0 rise=3 td=$&ring_on > /dev/null
meas tran ring_end when ring=0 rise=11 td=$&ring_on > /dev/null
let period_ps = 1e12 * (ring_end - ring_start) / 8
let stage_ps = period_ps / 10

* A ring that rings down towards its balanced point still crosses zero, so
* the period counts only while the last period swings by 0.1 V each way.
let last_start = ring_end - period_ps * 1e-12
meas tran ring_high max ring from=$&last_start to=$&ring_end > /dev/null
meas tran ring_low min ring from=$&last_start to=$&ring_end > /dev/null
if ring_high > 0.1 and ring_low < -0.1
  print period_ps stage_ps
else
  echo "mcml ring does not oscillate: last period swings $&ring_low to $&ring_high V"
end
.endc
.end
