* Power of sg13g2_inv_1 and mcml_buf_1 under the same edges and load, and the frequency where they cross
.include $ROOT/benches/vn_standin.sp
.param swing=0.30 edge=50p load=10f

* The inverter's energy per cycle is C*vdd^2 plus its short-circuit charge,
* and both are set by the edges and the load, not by the rate, as long as
* every edge settles within half a period. The buffer's tail sinks a fixed
* current whatever the rate. Both are measured at 0.5 and 2 GHz to show it.

vss VSS 0 0

* 0.5 GHz
vinv_slow inv_slow_vdd 0 {vdd}
vin_slow in_slow 0 pulse(0 {vdd} 0 {edge} {edge} {1n - edge} 2n)
xinv_slow out_slow in_slow inv_slow_vdd VSS sg13g2_inv_1
cinv_slow out_slow VSS {load}

vbuf_slow buf_slow_vdd 0 {vdd}
va_slow a_slow 0 pulse({vdd - swing} {vdd} 0 {edge} {edge} {1n - edge} 2n)
van_slow an_slow 0 pulse({vdd} {vdd - swing} 0 {edge} {edge} {1n - edge} 2n)
xbuf_slow a_slow an_slow y_slow yn_slow buf_slow_vdd VSS VN mcml_buf_1
cy_slow y_slow VSS {load}
cyn_slow yn_slow VSS {load}

* 2 GHz
vinv_fast inv_fast_vdd 0 {vdd}
vin_fast in_fast 0 pulse(0 {vdd} 0 {edge} {edge} {250p - edge} 500p)
xinv_fast out_fast in_fast inv_fast_vdd VSS sg13g2_inv_1
cinv_fast out_fast VSS {load}

vbuf_fast buf_fast_vdd 0 {vdd}
va_fast a_fast 0 pulse({vdd - swing} {vdd} 0 {edge} {edge} {250p - edge} 500p)
van_fast an_fast 0 pulse({vdd} {vdd - swing} 0 {edge} {edge} {250p - edge} 500p)
xbuf_fast a_fast an_fast y_fast yn_fast buf_fast_vdd VSS VN mcml_buf_1
cy_fast y_fast VSS {load}
cyn_fast yn_fast VSS {load}

* inverter leakage, one copy held in each state
vleak_low leak_low_vdd 0 {vdd}
xleak_low leak_low_out VSS leak_low_vdd VSS sg13g2_inv_1
cleak_low leak_low_out VSS {load}
vleak_high leak_high_vdd 0 {vdd}
xleak_high leak_high_out leak_high_vdd leak_high_vdd VSS sg13g2_inv_1
cleak_high leak_high_out VSS {load}

.control
tran 2p 10n

* whole cycles from 2 to 10 ns: 4 at 0.5 GHz, 16 at 2 GHz
let supply = v(inv_slow_vdd)
meas tran leak_low_a avg i(vleak_low) from=2n to=10n > /dev/null
meas tran leak_high_a avg i(vleak_high) from=2n to=10n > /dev/null
let leak_uw = -1e6 * supply[0] * (leak_low_a + leak_high_a) / 2
print leak_uw

meas tran charge_slow integ i(vinv_slow) from=2n to=10n > /dev/null
meas tran buf_slow_a avg i(vbuf_slow) from=2n to=10n > /dev/null
let inv_energy_fj = -1e15 * supply[0] * charge_slow / 4 - 1e-6 * leak_uw * 2e-9 * 1e15
let mcml_power_uw = -1e6 * supply[0] * buf_slow_a
let crossover_ghz = (mcml_power_uw - leak_uw) / inv_energy_fj
echo "at 0.5 GHz"
print inv_energy_fj mcml_power_uw crossover_ghz

meas tran charge_fast integ i(vinv_fast) from=2n to=10n > /dev/null
meas tran buf_fast_a avg i(vbuf_fast) from=2n to=10n > /dev/null
let inv_energy_fj = -1e15 * supply[0] * charge_fast / 16 - 1e-6 * leak_uw * 0.5e-9 * 1e15
let mcml_power_uw = -1e6 * supply[0] * buf_fast_a
let crossover_ghz = (mcml_power_uw - leak_uw) / inv_energy_fj
echo "at 2 GHz"
print inv_energy_fj mcml_power_uw crossover_ghz
.endc
.end
