* stand-in for mcml_bias at its operating point, and after a power-up from every node at 0 V (template for scripts/stack_study.py standin)
.options itl1=300 itl4=50
@FIXTURE@
vss VSS 0 0

.control
save all @n.xfixture_tail.nsg13_lv_nmos[ids]
op
let vn_op_v = v(VN)
let tail_op_ua = 1e6 * @n.xfixture_tail.nsg13_lv_nmos[ids]
let swing_op_v = v(fixture_vdd) - v(fixture_y)
print vn_op_v tail_op_ua swing_op_v

* the supply ramps over 1 us from 0 V, and the loop has 2 us more
tran 1n 3u uic
let tail = 1e6 * @n.xfixture_tail.nsg13_lv_nmos[ids]
let drop = v(fixture_vdd) - v(fixture_y)
meas tran vn_start_v find v(VN) at=3u
meas tran tail_start_ua find tail at=3u
meas tran swing_start_v find drop at=3u
.endc
.end
