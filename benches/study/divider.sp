* divide-by-two of two MCML D latches whose clock pairs share one pair of level shifters: the slave and master output pairs over the checked clock cycles, and the tail and clock headroom at the start state (template for scripts/divider_probe.py)
.options itl1=300 itl4=50
.param period={1 / freq} edge={min(20p, period / 10)} hi={vdd} lo={vdd - swing}
.include @ROOT@/benches/study/replica.inc

@SHIFTERS@

vdd VDD 0 {vdd}
vss VSS 0 0

* the replica's lower gate through a copy of the shifter with its input at VDD
xfixture_shifter fixture_vdd fixture_sh fixture_vdd VSS VN @SHIFTER@

* one latch: D pair and cross-coupled hold pair over the clock pair, ideal
* loads, one tail
.subckt latch D D_N CLK CLK_N Q Q_N VDD VSS VN
rload_q VDD Q {swing / i_s}
rload_q_n VDD Q_N {swing / i_s}
xd Q_N D SAMPLE VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1
xd_n Q D_N SAMPLE VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1
xhold Q_N Q HOLD VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1
xhold_n Q Q_N HOLD VSS sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} m=1
xclock SAMPLE CLK NT VSS sg13_lv_nmos w={lower_w} l={pair_l} ng={lower_ng} m=1
xclock_n HOLD CLK_N NT VSS sg13_lv_nmos w={lower_w} l={pair_l} ng={lower_ng} m=1
xtail NT VN VSS VSS sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng} m=1
.ends

* clock at the upper levels, high for the first half period, each edge
* centred on a multiple of half a period
vclock CLK 0 pulse({hi} {lo} {period / 2 - edge / 2} {edge} {edge} {period / 2 - edge} {period})
bclock_n CLK_N 0 v = {hi + lo} - v(CLK)

* one pair of shifters for both latches
xshifter CLK clock VDD VSS VN @SHIFTER@
xshifter_n CLK_N clock_n VDD VSS VN @SHIFTER@
cclock clock VSS 5f
cclock_n clock_n VSS 5f

* master transparent on CLK, slave on CLK_N, the slave's Q_N back to the
* master's D
xmaster Q_N Q clock clock_n MASTER_Q MASTER_Q_N VDD VSS VN latch
xslave MASTER_Q MASTER_Q_N clock_n clock Q Q_N VDD VSS VN latch
cmaster_q MASTER_Q VSS 5f
cmaster_q_n MASTER_Q_N VSS 5f
cslave_q Q VSS 5f
cslave_q_n Q_N VSS 5f

* Start: CLK high, the slave holding a one and the transparent master at
* its D, a zero. The first falling clock edge, half a period in, launches the
* first toggle.
.ic v(Q)={vdd} v(Q_N)={vdd - swing} v(MASTER_Q)={vdd - swing} v(MASTER_Q_N)={vdd}

.control
* A bare op settles the hold loops at balance, so the headroom is read at the
* start of the transient, in the state of the .ic. There the master's xclock
* and the slave's xclock_n are the ON clock devices.
save all @n.xmaster.xtail.nsg13_lv_nmos[vds] @n.xmaster.xtail.nsg13_lv_nmos[vdss]
+ @n.xslave.xtail.nsg13_lv_nmos[vds] @n.xslave.xtail.nsg13_lv_nmos[vdss]
+ @n.xmaster.xclock.nsg13_lv_nmos[vds] @n.xmaster.xclock.nsg13_lv_nmos[vdss]
+ @n.xslave.xclock_n.nsg13_lv_nmos[vds] @n.xslave.xclock_n.nsg13_lv_nmos[vdss]
tran @STEP@ @STOP@ 0 @STEP@
let master_tail = 1000 * (@n.xmaster.xtail.nsg13_lv_nmos[vds] - @n.xmaster.xtail.nsg13_lv_nmos[vdss])
let slave_tail = 1000 * (@n.xslave.xtail.nsg13_lv_nmos[vds] - @n.xslave.xtail.nsg13_lv_nmos[vdss])
let master_clock = 1000 * (@n.xmaster.xclock.nsg13_lv_nmos[vds] - @n.xmaster.xclock.nsg13_lv_nmos[vdss])
let slave_clock = 1000 * (@n.xslave.xclock_n.nsg13_lv_nmos[vds] - @n.xslave.xclock_n.nsg13_lv_nmos[vdss])
let vn = v(VN)
let shift = v(VDD) - v(clock)
let start = v(Q) - v(Q_N)
let master_tail_mv = master_tail[0]
let slave_tail_mv = slave_tail[0]
let master_clock_mv = master_clock[0]
let slave_clock_mv = slave_clock[0]
let vn_v = vn[0]
let shift_v = shift[0]
let start_q_v = start[0]
print vn_v shift_v master_tail_mv slave_tail_mv master_clock_mv slave_clock_mv start_q_v

* Steps after each clock edge restart far below the 7-digit resolution of
* the time column, so the data goes out with 15 digits.
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata divider.txt v(Q) v(Q_N) v(MASTER_Q) v(MASTER_Q_N)
.endc
.end
