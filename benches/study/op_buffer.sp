* one-level buffer at held current fed back on itself: NM0 and NM1 by the series-voltage method, and the threshold of each input device at its operating point (template for scripts/operating_point.py)
.options itl1=300 itl2=200
.include @ROOT@/benches/study/replica.inc

vdd VDD 0 {vdd}
vss VSS 0 0

* series device and the replica's lower gate at one ideal shift
vshift VDD SH {shift}
efixture_sh fixture_sh 0 SH 0 1

rload_y VDD Y {swing / i_s}
rload_y_n VDD Y_N {swing / i_s}
xa Y_N A CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1
xan Y A_N CS VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1
xseries CS SH NT VSS sg13_lv_nmos w={lower_w} l={pair_l} ng={lower_ng} m=1
xtail NT VN VSS VSS sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng} m=1

* a lower pair's OFF side, for the mismatch of the pair
xlower_off VDD SH_OFF NT VSS sg13_lv_nmos w={lower_w} l={pair_l} ng={lower_ng} m=1
vshift_off SH SH_OFF {swing}

* bistable: Y drives A and Y_N drives A_N, each through a lowering and a raising source
vlow_a Y FEED 0
vrise_a A FEED 0
vlow_an Y_N FEED_N 0
vrise_an A_N FEED_N 0

.control
* The sweeps' vectors come before any analysis, so that every plot sees them. Each sweep starts with its source pushing 0.5 V into the stored state and
* follows the stored branch until it flips, as benches/noise_margin.sp does.
let start = -0.5
let stop = 0.5
let step = 0.5m
let zero = floor(-start/step + 0.5)
let stored = 1 - 2*(vector(4) gt 1)
let margin = vector(4)
let swing = vector(4)
let failures = 0
let case = 0

* a .dc sweep keeps device parameters only when they are saved before it
save all
+ @n.xa.nsg13_lv_nmos[vth] @n.xan.nsg13_lv_nmos[vth] @n.xseries.nsg13_lv_nmos[vth]
+ @n.xlower_off.nsg13_lv_nmos[vth] @n.xseries.nsg13_lv_nmos[vds] @n.xseries.nsg13_lv_nmos[vdss]
+ @n.xtail.nsg13_lv_nmos[vds] @n.xtail.nsg13_lv_nmos[vdss]

foreach source vlow_a vrise_an vlow_an vrise_a
  dc $source $&start $&stop $&step
  let noise = "v-sweep"
  let points = length(noise)
  let differential = (v(y) - v(y_n))*stored[case]
  let first = vecmin(vector(points) + points*(differential gt 0))
  let swing[case] = abs(differential[zero])
  if abs(noise[zero]) gt step/10
    echo "error: op_buffer: $source: the sweep misses zero noise"
    let failures = failures + 1
  else
    if first le zero + 1 or first ge points or swing[case] ge abs(start)
      echo "error: op_buffer: $source: the state does not hold at zero noise or does not flip"
      let failures = failures + 1
    else
      let margin[case] = (noise[first - 1] + noise[first])/2
    end
  end
  * thresholds and headroom at zero noise in state 1, the A device on
  if case eq 0
    let vth_on = @n.xa.nsg13_lv_nmos[vth]
    let vth_off = @n.xan.nsg13_lv_nmos[vth]
    let vth_series = @n.xseries.nsg13_lv_nmos[vth]
    let vth_lower_off = @n.xlower_off.nsg13_lv_nmos[vth]
    let series_vds = @n.xseries.nsg13_lv_nmos[vds] - @n.xseries.nsg13_lv_nmos[vdss]
    let tail_vds = @n.xtail.nsg13_lv_nmos[vds] - @n.xtail.nsg13_lv_nmos[vdss]
    let vth_on_mv = 1000 * vth_on[zero]
    let vth_off_mv = 1000 * vth_off[zero]
    let vth_series_mv = 1000 * vth_series[zero]
    let vth_lower_off_mv = 1000 * vth_lower_off[zero]
    let series_mv = 1000 * series_vds[zero]
    let tail_mv = 1000 * tail_vds[zero]
    let held_swing_v = differential[zero]
    print vth_on_mv vth_off_mv vth_series_mv vth_lower_off_mv series_mv tail_mv held_swing_v
  end
  let case = case + 1
end
if failures gt 0
  quit 1
end

* state 1, then state 0
let nm1_high = margin[0]/swing[0]
let nm0_high = margin[1]/swing[1]
let nm1_low = margin[2]/swing[2]
let nm0_low = margin[3]/swing[3]
print nm1_high nm0_high nm1_low nm0_low
.endc
.end
