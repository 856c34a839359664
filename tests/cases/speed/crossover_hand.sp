* mcml_buf_1 supply current and sg13g2_inv_1 output capacitance, for the crossover's hand check
.include $ROOT/benches/vn_standin.sp
.param swing=0.35

vss VSS 0 0
vbuf buf_vdd 0 {vdd}
va A 0 {vdd}
van A_N 0 {vdd - swing}
xbuf A A_N Y Y_N buf_vdd VSS VN mcml_buf_1

vinv inv_vdd 0 {vdd}
vin in 0 0
xinv out in inv_vdd VSS sg13g2_inv_1

* probe copies of the inverter's devices, as drawn in the kit's netlist
eout out_copy 0 out 0 1
xn out_copy in VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
xp out_copy in inv_vdd inv_vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1

.control
op
let supply = v(inv_vdd)
let buf_supply_ua = -1e6 * i(vbuf)
print supply buf_supply_ua

* drain junctions and gate-drain capacitances, output high then low
let cjd_high_ff = 1e15 * (@n.xn.nsg13_lv_nmos[cjd] + @n.xp.nsg13_lv_pmos[cjd])
let cgd_high_ff = 1e15 * (@n.xn.nsg13_lv_nmos[cgd] + @n.xn.nsg13_lv_nmos[cgdol] + @n.xp.nsg13_lv_pmos[cgd] + @n.xp.nsg13_lv_pmos[cgdol])
print cjd_high_ff cgd_high_ff
alter vin dc = $&supply
op
let cjd_low_ff = 1e15 * (@n.xn.nsg13_lv_nmos[cjd] + @n.xp.nsg13_lv_pmos[cjd])
let cgd_low_ff = 1e15 * (@n.xn.nsg13_lv_nmos[cgd] + @n.xn.nsg13_lv_nmos[cgdol] + @n.xp.nsg13_lv_pmos[cgd] + @n.xp.nsg13_lv_pmos[cgdol])
print cjd_low_ff cgd_low_ff
.endc
.end
