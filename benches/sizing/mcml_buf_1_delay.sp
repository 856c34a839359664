* mcml_buf_1 stage delay for the sizing loop, on the cell's schematic: a copy of the cell
* drives it and a copy loads it, as in the ring; delay from the input pair's differential
* crossing to the output pair's, the mean of the rising and the falling edge.
* The loop sets @SWING@ (the library swing), and @HALF@ (half a period), @RAMP@ (the
* source's ramp) and @STEP@ (the largest time step) in seconds from its estimate of the delay.
.include $ROOT/benches/vn_standin.sp
.param swing=@SWING@

vdd VDD 0 {vdd}
vss VSS 0 0
va A 0 pulse({vdd - swing} {vdd} @HALF@ @RAMP@ @RAMP@ @HALF@ {2 * @HALF@})
van A_N 0 pulse({vdd} {vdd - swing} @HALF@ @RAMP@ @RAMP@ @HALF@ {2 * @HALF@})
xdrive A A_N B B_N VDD VSS VN mcml_buf_1
xdut B B_N C C_N VDD VSS VN mcml_buf_1
xload C C_N D D_N VDD VSS VN mcml_buf_1
xload2 D D_N E E_N VDD VSS VN mcml_buf_1

.control
let half = @HALF@
let stop = 5 * half
tran @STEP@ $&stop
let in = v(B) - v(B_N)
let out = v(C) - v(C_N)
* the second rise and fall of the input, after the start has settled
meas tran in_rise when in=0 rise=2
meas tran out_rise when out=0 rise=2
meas tran in_fall when in=0 fall=2
meas tran out_fall when out=0 fall=2
let rise_ps = 1e12 * (out_rise - in_rise)
let fall_ps = 1e12 * (out_fall - in_fall)
let delay_ps = (rise_ps + fall_ps) / 2
* each output half-period must settle, or the next edge starts from a partial swing:
* over the last quarter of each half period the output moves by under 1% of the swing
let before_rise = 3 * half
let before_fall = 4 * half
let early_rise = 2.75 * half
let early_fall = 3.75 * half
meas tran out_low find out at=$&before_rise
meas tran out_high find out at=$&before_fall
meas tran out_low_early find out at=$&early_rise
meas tran out_high_early find out at=$&early_fall
let drift = max(abs(out_low - out_low_early), abs(out_high - out_high_early)) / @SWING@
if rise_ps le 0 or fall_ps le 0
  echo "error: delay: an output crossing comes before its input's"
else
  if drift gt 0.01
    echo "error: delay: the output still moves by $&drift of the swing at the end of half a period"
  else
    print rise_ps fall_ps delay_ps drift
  end
end
.endc
.end
