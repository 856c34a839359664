* mcml_buf_1 NM/ΔV against A_v, tail current stepped (schematic, tt, 1.2 V, 25 C)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 25
.param vdd=1.2
.include @ROOT@/cdl/mcml_buf_1.cdl
.include @ROOT@/benches/study/noise_margin_gain.inc
.end
