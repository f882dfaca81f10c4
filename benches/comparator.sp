Comparator: preamp and StrongARM latch, offset, gain, recovery and resolve time

* supply, with a sense source for each block
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* Estimated rail capacitance of the other blocks. The 1 nH feed is left out, because with it some mismatch runs
* stopped with a time step too small as the latch fired.
cdd vdd dd 10p
rdd dd 0 10
vmpre vdd vddpre 0
vmlat vdd vddlat 0

* reference with the on-chip decoupling of the top
vref vrsrc 0 0.9
rref vrsrc vref 10k
xcref vref 0 cap_cmim w=36.5u l=36.5u m=1

* comparator clock, high while the bench CLK is low, 50 ohm and 150 ps edges
vck cksrc 0 pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
rck cksrc ckc 50

* TAP through the divider's source resistance. The ramp runs from VREF - 12 mV to VREF + 12 mV
* over 2.4 us, 10 mV/us or 0.2 mV per clock cycle. The input is read just before the sample
* that changed DEC and half a step is taken off, so the ramp adds at most 0.1 mV. The preamp
* output lags its input by a few ns, which is 0.03 mV on this ramp. vstep moves TAP in the reruns.
vramp rmpsrc 0 pwl(0 0.888 200n 0.888 2600n 0.912)
vstep tpsrc rmpsrc pulse(0 0 15n 150p 150p 1 2)
rtap tpsrc tap 100k
ctap tap 0 50f

* one preamp and latch for every figure, so that mismatch shows in all of them
xpre vddpre 0 vref tap outp outn preamp
xlat vddlat 0 outp outn ckc dec salatch
cdec dec 0 5f

.csparam vsup = {vdd}
.save v(tap) v(vref) v(outp) v(outn) v(ckc) v(dec) i(vmpre) i(vmlat)
.tran 0.05n 2650n 0 0.1n

.control
run
let vhalf = vsup/2

* find the sample that turned DEC low on the ramp
meas tran t_trip when v(dec)=$&vhalf fall=1 from=250n
let sample = 10n + 20n*floor((t_trip - 10n)/20n)
let before = sample - 0.1n

* read TAP - VREF at the preamp input just before that sample
let vin = v(tap) - v(vref)
meas tran vin_trip find vin at=$&before
let offset_mv = vin_trip*1e3 - 0.1
echo "offset_mv = $&offset_mv"

* TAP source 1 mV either side of the trip point, while the ramp source holds at 0.888 V
let low = 0.9 + offset_mv*1e-3 - 1e-3 - 0.888
let high = 0.9 + offset_mv*1e-3 + 1e-3 - 0.888
set low_v = $&low
set high_v = $&high

* positive decision: start 1 mV above the trip point, step 1 mV below it at 15 ns
alter @vstep[pulse] = [ $high_v $low_v 15n 150p 150p 1 2 ]
tran 0.05n 200n 0 0.1n
let vhalf = vsup/2
let vhigh = 0.9*vsup
meas tran dec_was find v(dec) at=25n
meas tran t_pos trig v(ckc) val=$&vhalf rise=2 targ v(dec) val=$&vhigh rise=1 td=20n
meas tran dec_pos_v find v(dec) at=195n
let vout = v(outp) - v(outn)
meas tran vs_pos find vout at=189.9n
meas tran kick_max max v(tap) from=100n to=190n
meas tran kick_min min v(tap) from=100n to=190n
let kick_mv = max(kick_max - 0.888 - $low_v, 0.888 + $low_v - kick_min)*1e3
meas tran ipre avg i(vmpre) from=100n to=180n
meas tran ilat avg i(vmlat) from=100n to=180n
set dec_was_v = $&dec_was
set t_pos_v = $&t_pos
set dec_pos_vv = $&dec_pos_v
set vs_pos_v = $&vs_pos
set kick_v = $&kick_mv
set ipre_v = $&ipre
set ilat_v = $&ilat

* negative decision: start 1 mV below the trip point, step 1 mV above it at 15 ns
alter @vstep[pulse] = [ $low_v $high_v 15n 150p 150p 1 2 ]
tran 0.05n 200n 0 0.1n
let vhalf = vsup/2
let vlow = 0.1*vsup
meas tran t_neg trig v(ckc) val=$&vhalf rise=2 targ v(dec) val=$&vlow fall=1 td=20n
meas tran dec_neg_v find v(dec) at=195n
let vout = v(outp) - v(outn)
meas tran vs_neg find vout at=189.9n
set t_neg_v = $&t_neg
set dec_neg_vv = $&dec_neg_v
set vs_neg_v = $&vs_neg

* DC outputs with the latch held in reset
alter @vck[pulse] = [ 0 0 10n 150p 150p 9.85n 20n ]
alter @vstep[pulse] = [ $low_v $low_v 15n 150p 150p 1 2 ]
tran 0.05n 195n 0 0.1n
let vout = v(outp) - v(outn)
let vin = v(vref) - v(tap)
meas tran vc_pos find vout at=190n
meas tran vin_pos find vin at=190n
set vc_pos_v = $&vc_pos
set vin_pos_v = $&vin_pos
alter @vstep[pulse] = [ $high_v $high_v 15n 150p 150p 1 2 ]
tran 0.05n 195n 0 0.1n
let vout = v(outp) - v(outn)
let vin = v(vref) - v(tap)
meas tran vc_neg find vout at=190n
meas tran vin_neg find vin at=190n

* figures
let vhalf = vsup/2
let resolve_ns = max($t_pos_v, $t_neg_v)*1e9
let dec_pos = $dec_pos_vv gt vhalf
let dec_neg = $dec_neg_vv gt vhalf
let dec_start = $dec_was_v gt vhalf
let gain = ($vc_pos_v - vc_neg)/($vin_pos_v - vin_neg)
let vc_mid = ($vc_pos_v + vc_neg)/2
let recovery_pos = ($vs_pos_v - vc_mid)/($vc_pos_v - vc_mid)
let recovery_neg = ($vs_neg_v - vc_mid)/(vc_neg - vc_mid)
let recovery = min(recovery_pos, recovery_neg)
let ipre_ua = $ipre_v*1e6
let icmp_ua = ($ipre_v + $ilat_v)*1e6
echo "resolve_ns = $&resolve_ns"
echo "dec_start = $&dec_start"
echo "dec_pos = $&dec_pos"
echo "dec_neg = $&dec_neg"
echo "gain = $&gain"
echo "recovery_pos = $&recovery_pos"
echo "recovery_neg = $&recovery_neg"
echo "recovery = $&recovery"
echo "kick_mv = $kick_v"
echo "ipre_ua = $&ipre_ua"
echo "icmp_ua = $&icmp_ua"
.endc
.end
