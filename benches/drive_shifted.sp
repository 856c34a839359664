* mcml_buf_1 driving one and four shifted lower-pair inputs: output levels under load, and headroom of the driven stacks
.include $ROOT/benches/vn_standin.sp
.param swing=0.30

* the library shifter, as mcml::shifter_devices S IN OUT gives it
.subckt shifter IN OUT VDD VSS VN
XMSF VDD IN OUT VSS sg13_lv_nmos w=192u l=1u ng=32 m=1
XMSK OUT VN VSS VSS sg13_lv_nmos w=19.2u l=1u ng=8 m=1
.ends shifter

* lower pair of a two-level cell on shifted inputs, upper pair held ON; the lower pair is at
* the library's lower density, as the buffer's series device
.subckt stack IN IN_N VDD VSS VN
xshift IN LOWER VDD VSS VN shifter
xshift_n IN_N LOWER_N VDD VSS VN shifter

vupper_off VDD UPPER_OFF {swing}
xpair_upper Y_N VDD CS VSS sg13_lv_nmos w=37.6u l=0.26u ng=20 m=1
xpair_upper_n Y UPPER_OFF CS VSS sg13_lv_nmos w=37.6u l=0.26u ng=20 m=1
xseries_lower CS LOWER NT VSS sg13_lv_nmos w=9u l=0.26u ng=6 m=1
xseries_lower_n Y LOWER_N NT VSS sg13_lv_nmos w=9u l=0.26u ng=6 m=1
xtail NT VN VSS VSS sg13_lv_nmos w=9u l=1u ng=3 m=1

xrln1 Y_N LN_1 VDD rppd w=0.5u l=3u b=0 m=1
xrln2 LN_1 LN_2 VDD rppd w=0.5u l=3u b=0 m=1
xrln3 LN_2 LN_3 VDD rppd w=0.5u l=3u b=0 m=1
xrln4 LN_3 LN_4 VDD rppd w=0.5u l=3u b=0 m=1
xrln5 LN_4 LN_5 VDD rppd w=0.5u l=3u b=0 m=1
xrln6 LN_5 LN_6 VDD rppd w=0.5u l=3u b=0 m=1
xrln7 LN_6 LN_7 VDD rppd w=0.5u l=3u b=0 m=1
xrln8 LN_7 VDD VDD rppd w=0.5u l=3u b=0 m=1
xrlp1 Y LP_1 VDD rppd w=0.5u l=3u b=0 m=1
xrlp2 LP_1 LP_2 VDD rppd w=0.5u l=3u b=0 m=1
xrlp3 LP_2 LP_3 VDD rppd w=0.5u l=3u b=0 m=1
xrlp4 LP_3 LP_4 VDD rppd w=0.5u l=3u b=0 m=1
xrlp5 LP_4 LP_5 VDD rppd w=0.5u l=3u b=0 m=1
xrlp6 LP_5 LP_6 VDD rppd w=0.5u l=3u b=0 m=1
xrlp7 LP_6 LP_7 VDD rppd w=0.5u l=3u b=0 m=1
xrlp8 LP_7 VDD VDD rppd w=0.5u l=3u b=0 m=1
.ends stack

vdd VDD 0 {vdd}
vss VSS 0 0
vstate state 0 0
ba A 0 v = v(VDD) - {swing} * v(state)
ban A_N 0 v = v(VDD) - {swing} * (1 - v(state))
xdut A A_N Y Y_N VDD VSS VN mcml_buf_1

* Each stack hangs on the driver through a pair of links that the control
* section sets to 1 ohm (driven) or 1 Gohm (open). An open stack's inputs
* still follow the driver, so it solves, but it takes no current from it.
* With 1 Tohm the open stacks were tied so weakly that the operating point
* failed at ss, -40 C.
rlink1 Y in1 1e9
rlink_n1 Y_N in_n1 1e9
xstack1 in1 in_n1 VDD VSS VN stack
rlink2 Y in2 1e9
rlink_n2 Y_N in_n2 1e9
xstack2 in2 in_n2 VDD VSS VN stack
rlink3 Y in3 1e9
rlink_n3 Y_N in_n3 1e9
xstack3 in3 in_n3 VDD VSS VN stack
rlink4 Y in4 1e9
rlink_n4 Y_N in_n4 1e9
xstack4 in4 in_n4 VDD VSS VN stack

.control
* Vectors made before the first analysis live in the const plot, where
* every later op still finds them, so the results are gathered there.
let high = vector(6)
let low = vector(6)
let least = vector(3) + 1e6
let state = 0

* A high, then A low; in each, no stack, one and four driven
while state lt 2
  alter vstate dc = $&state
  let case = 3 * state
  foreach driven 0 1 4
    foreach stack 1 2 3 4
      if $stack le $driven
        alter rlink$stack = 1
        alter rlink_n$stack = 1
      else
        alter rlink$stack = 1e9
        alter rlink_n$stack = 1e9
      end
    end
    op

    let dv = abs(v(Y) - v(Y_N))
    let high[case] = (v(Y) + v(Y_N) + dv) / 2
    let low[case] = (v(Y) + v(Y_N) - dv) / 2

    * driven stacks: tail, lower ON device and both shifter sinks. ngspice
    * reads the dots after $stack as part of the variable's name, so the
    * index [1] is there to end it.
    foreach stack 1 2 3 4
      if $stack le $driven
        let tail = 1000 * (@n.xstack$stack[1].xtail.nsg13_lv_nmos[vds] - @n.xstack$stack[1].xtail.nsg13_lv_nmos[vdss])
        if state eq 0
          let lower = 1000 * (@n.xstack$stack[1].xseries_lower.nsg13_lv_nmos[vds] - @n.xstack$stack[1].xseries_lower.nsg13_lv_nmos[vdss])
        else
          let lower = 1000 * (@n.xstack$stack[1].xseries_lower_n.nsg13_lv_nmos[vds] - @n.xstack$stack[1].xseries_lower_n.nsg13_lv_nmos[vdss])
        end
        let sink = 1000 * (@n.xstack$stack[1].xshift.xmsk.nsg13_lv_nmos[vds] - @n.xstack$stack[1].xshift.xmsk.nsg13_lv_nmos[vdss])
        let sink_n = 1000 * (@n.xstack$stack[1].xshift_n.xmsk.nsg13_lv_nmos[vds] - @n.xstack$stack[1].xshift_n.xmsk.nsg13_lv_nmos[vdss])
        if tail lt least[0]
          let least[0] = tail
        end
        if lower lt least[1]
          let least[1] = lower
        end
        if sink lt least[2]
          let least[2] = sink
        end
        if sink_n lt least[2]
          let least[2] = sink_n
        end
      end
    end
    let case = case + 1
  end
  let state = state + 1
end

* Each level is the worse of the two states: the lower high and the higher low.
let high_unloaded_v = min(high[0], high[3])
let low_unloaded_v = max(low[0], low[3])
let high_one_v = min(high[1], high[4])
let low_one_v = max(low[1], low[4])
let high_four_v = min(high[2], high[5])
let low_four_v = max(low[2], low[5])
let drop = vector(4)
let drop[0] = abs(high[0] - high[2])
let drop[1] = abs(low[0] - low[2])
let drop[2] = abs(high[3] - high[5])
let drop[3] = abs(low[3] - low[5])
let level_drop_mv = 1000 * vecmax(drop)
let tail_mv = least[0]
let lower_mv = least[1]
let shifter_mv = least[2]
print high_unloaded_v low_unloaded_v high_one_v low_one_v high_four_v low_four_v
print level_drop_mv tail_mv lower_mv shifter_mv
.endc
.end
