* stand-in for mcml_bias with its loop opened at the amplifier's output: the replica's output against the drive (template for scripts/stack_study.py standin)
.options itl1=300 itl2=200
@FIXTURE@
vss VSS 0 0
vfixture_open fixture_amp 0 0

.control
save all @n.xfixture_tail.nsg13_lv_nmos[ids]
dc vfixture_open -4 4 0.01
let drive = v(fixture_amp)
let error_v = v(fixture_y) - v(fixture_ref)
let tail_ua = 1e6 * @n.xfixture_tail.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata open.txt drive error_v tail_ua
.endc
.end
