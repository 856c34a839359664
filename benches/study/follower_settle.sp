* mcml_buf_1 follower (8 um, L = 0.26 um) as a level shifter at ss, 1.08 V: shift and 90% fall time (to the value at 11.9 ns) into one series-device gate, at the buffer's sink current and at 0.45 I_S
.lib cornerMOSlv.lib mos_ss
.param vdd=1.08 swing=0.35

vdd VDD 0 {vdd}
* a lower-level input falling by one swing at 1 ns
vin IN 0 pwl(0 {vdd} 1n {vdd} 1.02n {vdd - swing})
xslow VDD IN SLOW 0 sg13_lv_nmos w=8u l=0.26u ng=4 m=1
islow SLOW 0 1.8u
xfast VDD IN FAST 0 sg13_lv_nmos w=8u l=0.26u ng=4 m=1
ifast FAST 0 22.5u
* each drives the gate of one 8 um series device, its source near 0.2 V and drain near 0.5 V
xload_slow DS SLOW SS 0 sg13_lv_nmos w=8u l=0.26u ng=4 m=1
xload_fast DF FAST SF 0 sg13_lv_nmos w=8u l=0.26u ng=4 m=1
vds_slow DS 0 0.5
vss_slow SS 0 0.2
vds_fast DF 0 0.5
vss_fast SF 0 0.2

.control
foreach t -40 25 125
  echo "temp_c = $t"
  option temp=$t
  tran 2p 12n
  meas tran slow_start find v(SLOW) at=0.99n
  meas tran fast_start find v(FAST) at=0.99n
  meas tran slow_end find v(SLOW) at=11.9n
  meas tran fast_end find v(FAST) at=11.9n
  let slow_goal = slow_start - 0.9 * (slow_start - slow_end)
  let fast_goal = fast_start - 0.9 * (fast_start - fast_end)
  meas tran slow_t90 when v(SLOW)=slow_goal fall=1
  meas tran fast_t90 when v(FAST)=fast_goal fall=1
  let shift_slow_v = 1.08 - slow_start
  let shift_fast_v = 1.08 - fast_start
  let fall_slow_ns = 1e9 * (slow_t90 - 1n)
  let fall_fast_ns = 1e9 * (fast_t90 - 1n)
  print shift_slow_v shift_fast_v fall_slow_ns fall_fast_ns
end
.endc
.end
