* mcml_buf_1 noise margin, series-voltage method on the buffer fed back on itself
.include $ROOT/benches/vn_standin.sp

vdd VDD 0 {vdd}
vss VSS 0 0
xdut A A_N Y Y_N VDD VSS VN mcml_buf_1

* bistable: Y drives A and Y_N drives A_N, each through a lowering and a raising source
vlow_a Y FEED 0
vrise_a A FEED 0
vlow_an Y_N FEED_N 0
vrise_an A_N FEED_N 0

.control
* Each sweep starts with its source pushing 0.5 V into the stored state, where no other
* state exists, and every point starts from the one before, so the sweep follows the
* stored branch until it ends at the flip. A swing of 0.5 V or more voids that argument.
let start = -0.5
let stop = 0.5
let step = 0.5m
let zero = floor(-start/step + 0.5)

* cases: state 1 (Y high) NM1 and NM0, then state 0 NM1 and NM0
let stored = 1 - 2*(vector(4) gt 1)
let margin = vector(4)
let swing = vector(4)
let failures = 0
let case = 0
foreach source vlow_a vrise_an vlow_an vrise_a
  dc $source $&start $&stop $&step
  let noise = "v-sweep"
  let points = length(noise)
  let differential = (v(y) - v(y_n))*stored[case]
  let first = vecmin(vector(points) + points*(differential gt 0))
  let swing[case] = abs(differential[zero])
  if abs(noise[zero]) gt step/10
    echo "error: noise_margin: $source: the sweep misses zero noise"
    let failures = failures + 1
  else
    if swing[case] ge abs(start)
      echo "error: noise_margin: $source: the swing reaches the start of the sweep"
      let failures = failures + 1
    else
      if first le zero + 1
        echo "error: noise_margin: $source: the stored state does not hold at zero noise"
        let failures = failures + 1
      else
        if first ge points
          echo "error: noise_margin: $source: no flip within the sweep"
          let failures = failures + 1
        else
          let margin[case] = (noise[first - 1] + noise[first])/2
        end
      end
    end
  end
  let case = case + 1
end

* One case without a figure would leave the rows judged on the others, so the run fails whole.
if failures gt 0
  quit 1
end

* figures, state 1 then state 0
let state = 0
while state lt 2
  let dv = swing[2*state]
  let nm1 = margin[2*state]
  let nm0 = margin[2*state + 1]
  let nm1_ratio = nm1/swing[2*state]
  let nm0_ratio = nm0/swing[2*state + 1]
  echo "swing = $&dv"
  echo "nm0 = $&nm0"
  echo "nm1 = $&nm1"
  echo "nm0_ratio = $&nm0_ratio"
  echo "nm1_ratio = $&nm1_ratio"
  let state = state + 1
end
.endc
.end
