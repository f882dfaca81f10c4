Divider ratio, current and tap lag

* supply
vsup vsrc 0 {vdd}
rsup vsrc vsl 1
lsup vsl vdd 1n

* output node: 2.3 to 2.7 V and back at 2 mV/ns (40 mV per 20 ns pump cycle), then held at 2.4, 2.5 and 2.6 V
vout vosrc 0 pwl(0 2.3 500n 2.3 700n 2.7 1200n 2.7 1400n 2.3 1600n 2.3 1650n 2.4 2100n 2.4 2150n 2.5 2600n 2.5
+ 2650n 2.6 3100n 2.6)
rout vosrc vout 10

* reference for the preamp loads
vref vrsrc 0 0.9
rref vrsrc vref 10k
xcref vref 0 cap_cmim w=36.5u l=36.5u m=1

* trim levels
rhi vdd hi 1k
rlo lo 0 1k

* code 16
vm16 vout vout16 0
xd16 vdd 0 vout16 lo lo lo lo hi tap16 divider
xp16 vdd 0 vref tap16 op16 on16 preamp

* code 0
vm0 vout vout0 0
xd0 vdd 0 vout0 lo lo lo lo lo tap0 divider
xp0 vdd 0 vref tap0 op0 on0 preamp

* code 31
vm31 vout vout31 0
xd31 vdd 0 vout31 hi hi hi hi hi tap31 divider
xp31 vdd 0 vref tap31 op31 on31 preamp

.save v(vout16) v(tap16) v(xd16.s[153]) v(vout0) v(tap0) v(vout31) v(tap31) i(vm16)
.tran 0.5n 3100n 0 1n

* static ratios at 2.5 V
.meas tran tap_static find v(tap16) at=2550n
.meas tran vout_static find v(vout16) at=2550n
.meas tran ratio16 param='tap_static/vout_static'
.meas tran tap0_static find v(tap0) at=2550n
.meas tran ratio0 param='tap0_static/vout_static'
.meas tran tap31_static find v(tap31) at=2550n
.meas tran ratio31 param='tap31_static/vout_static'
.meas tran idiv find i(vm16) at=2550n
.meas tran idiv_ua param='idiv*1e6'

* lag 150 ns into each ramp, against the held tap at the same output voltage
.meas tran tap_hold_26 find v(tap16) at=3050n
.meas tran tap_hold_24 find v(tap16) at=2050n
.meas tran tap_rise find v(tap16) when v(vout16)=2.6 rise=1
.meas tran tap_fall find v(tap16) when v(vout16)=2.4 fall=1
.meas tran tap_lag_rise_ns param='(tap_hold_26-tap_rise)/(ratio16*2e6)*1e9'
.meas tran tap_lag_fall_ns param='(tap_fall-tap_hold_24)/(ratio16*2e6)*1e9'
.meas tran tap_lag_ns param='max(abs(tap_lag_rise_ns),abs(tap_lag_fall_ns))'

* string node behind the tree
.meas tran s_hold_26 find v(xd16.s[153]) at=3050n
.meas tran s_rise find v(xd16.s[153]) when v(vout16)=2.6 rise=1
.meas tran string_lag_rise_ns param='(s_hold_26-s_rise)/(ratio16*2e6)*1e9'
.end
