* mcml_buf_1 NM/ΔV against A_v, tail current stepped (schematic, ss, 1.08 V, 125 C)
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp 125
.param vdd=1.08
.include @ROOT@/cdl/mcml_buf_1.cdl
.include @ROOT@/benches/study/noise_margin_gain.inc
.end
