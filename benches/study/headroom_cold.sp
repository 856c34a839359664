* mcml_buf_1 tail headroom over temperature at ss, 1.08 V (schematic, VN from the stand-in for mcml_bias)
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.include @ROOT@/cdl/mcml_buf_1.cdl
.param vdd=1.08 swing=0.30

vdd VDD 0 {vdd}
vss VSS 0 0
.include @ROOT@/benches/vn_standin.sp
va A 0 {vdd}
van A_N 0 {vdd - swing}
xdut A A_N Y Y_N VDD VSS VN mcml_buf_1

.control
foreach t -40 25 125
  echo "temp_c = $t"
  option temp=$t
  op
  let tail_mv = 1000 * (@n.xdut.xmt.nsg13_lv_nmos[vds] - @n.xdut.xmt.nsg13_lv_nmos[vdss])
  let series_mv = 1000 * (@n.xdut.xms.nsg13_lv_nmos[vds] - @n.xdut.xms.nsg13_lv_nmos[vdss])
  let shift_v = v(VDD) - v(xdut.SH)
  let dv = v(Y) - v(Y_N)
  let tail_ua = 1e6 * @n.xdut.xmt.nsg13_lv_nmos[ids]
  print tail_mv series_mv shift_v dv tail_ua
end
.endc
.end
