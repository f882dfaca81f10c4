Comparator: preamp and StrongARM latch at 1 mV, gain, recovery and offset

* supply, with a sense source for each block of copy a
vsup vsrc 0 {vdd}
rsup vsrc vsl 1
lsup vsl vdd 1n
vmpre vdd vddpre 0
vmlat vdd vddlat 0

* reference with the on-chip decoupling of the top, shared by copies a and b
vref vrsrc 0 0.9
rref vrsrc vref 10k
xcref vref 0 cap_cmim w=36.5u l=36.5u m=1

* comparator clock, high while the bench CLK is low, 50 ohm and 150 ps edges
vck cksrc 0 pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
rck cksrc ckc 50

* copy a: VREF - TAP = +1 mV, held decision starts at 0 (moved to the trip point in the rerun)
vtapa tpsrca 0 0.899
rtapa tpsrca tapa 100k
ctapa tapa 0 50f
xprea vddpre 0 vref tapa outpa outna preamp
xlata vddlat 0 outpa outna ckc deca salatch
cdeca deca 0 5f

* copy b: VREF - TAP = -1 mV, held decision starts at 1
vtapb tpsrcb 0 0.901
rtapb tpsrcb tapb 100k
ctapb tapb 0 50f
xpreb vdd 0 vref tapb outpb outnb preamp
xlatb vdd 0 outpb outnb ckc decb salatch
cdecb decb 0 5f

* copies c and e: preamp DC outputs at +1 and -1 mV, latches held in reset, on their own reference
vrefc vrsrcc 0 0.9
rrefc vrsrcc vrefc 10k
xcrefc vrefc 0 cap_cmim w=36.5u l=36.5u m=1
vtapc tpsrcc 0 0.899
rtapc tpsrcc tapc 100k
ctapc tapc 0 50f
xprec vdd 0 vrefc tapc outpc outnc preamp
xlatc vdd 0 outpc outnc 0 decc salatch
vtape tpsrce 0 0.901
rtape tpsrce tape 100k
ctape tape 0 50f
xpree vdd 0 vrefc tape outpe outne preamp
xlate vdd 0 outpe outne 0 dece salatch

* copy d: offset, TAP ramps from VREF - 12 mV to VREF + 12 mV over 2.4 us on its own reference
* The ramp is 10 mV/us, 0.2 mV per clock cycle. The input is read just before the sample
* that changed DEC and half a step is taken off, so the ramp adds at most 0.1 mV. TAP
* follows its source with a time constant near 10 ns, so it lags by 0.1 uV.
vrefd vrsrcd 0 0.9
rrefd vrsrcd vrefd 10k
xcrefd vrefd 0 cap_cmim w=36.5u l=36.5u m=1
vtapd tpsrcd 0 pwl(0 0.888 200n 0.888 2600n 0.912)
rtapd tpsrcd tapd 100k
ctapd tapd 0 50f
xpred vdd 0 vrefd tapd outpd outnd preamp
xlatd vdd 0 outpd outnd ckc decd salatch
cdecd decd 0 5f

* Start copies a and b from the opposite decision, so that the first sample must overturn it.
.ic v(deca)=0 v(decb)={vdd}

.csparam vsup = {vdd}
.save v(outpc) v(outnc) v(tapc) v(outpe) v(outne) v(tape) v(vrefc) v(ckc) v(tapa) v(deca) v(decb) v(outpa) v(outna) v(outpb) v(outnb)
+ v(tapd) v(vrefd) v(decd) i(vmpre) i(vmlat)
.tran 0.05n 2650n 0 0.1n

.control
run
let vhalf = vsup/2
let vhigh = 0.9*vsup
let vlow = 0.1*vsup

* find the sample that turned DEC low on the ramp
meas tran t_trip when v(decd)=$&vhalf fall=1 from=250n
let sample = 10n + 20n*floor((t_trip - 10n)/20n)
let before = sample - 0.1n

* read TAP - VREF at the preamp input just before that sample
let in_d = v(tapd) - v(vrefd)
meas tran vin_trip find in_d at=$&before
let offset_mv = vin_trip*1e3 - 0.1
echo "offset_mv = $&offset_mv"

* Rerun the fixed-input copies 1 mV either side of this sample's own trip point, so that
* they test the same thing with and without mismatch.
let tap_pos = 0.9 + offset_mv*1e-3 - 1e-3
let tap_neg = 0.9 + offset_mv*1e-3 + 1e-3
alter vtapa = $&tap_pos
alter vtapc = $&tap_pos
alter vtapb = $&tap_neg
alter vtape = $&tap_neg
set tap_pos_v = $&tap_pos
tran 0.05n 210n 0 0.1n
let vhalf = vsup/2
let vhigh = 0.9*vsup
let vlow = 0.1*vsup

* first sample at 10 ns overturns the held state
meas tran t_pos trig v(ckc) val=$&vhalf rise=1 targ v(deca) val=$&vhigh rise=1
meas tran t_neg trig v(ckc) val=$&vhalf rise=1 targ v(decb) val=$&vlow fall=1
let resolve_ns = max(t_pos, t_neg)*1e9
echo "resolve_ns = $&resolve_ns"

* decisions after ten cycles of kickback
meas tran dec_pos_v find v(deca) at=205n
meas tran dec_neg_v find v(decb) at=205n
let dec_pos = dec_pos_v gt vhalf
let dec_neg = dec_neg_v gt vhalf
echo "dec_pos = $&dec_pos"
echo "dec_neg = $&dec_neg"

* preamp DC gain
let out_c = v(outpc) - v(outnc)
let out_e = v(outpe) - v(outne)
let in_c = v(vrefc) - v(tapc)
let in_e = v(vrefc) - v(tape)
meas tran vc_pos find out_c at=205n
meas tran vc_neg find out_e at=205n
meas tran vin_pos find in_c at=205n
meas tran vin_neg find in_e at=205n
let gain = (vc_pos - vc_neg)/(vin_pos - vin_neg)
echo "gain = $&gain"

* recovery: output just before the tenth sample against the DC output, for either held decision
let out_a = v(outpa) - v(outna)
let out_b = v(outpb) - v(outnb)
meas tran vs_pos find out_a at=189.9n
meas tran vs_neg find out_b at=189.9n
let vc_mid = (vc_pos + vc_neg)/2
let recovery_pos = (vs_pos - vc_mid)/(vc_pos - vc_mid)
let recovery_neg = (vs_neg - vc_mid)/(vc_neg - vc_mid)
let recovery = min(recovery_pos, recovery_neg)
echo "recovery_pos = $&recovery_pos"
echo "recovery_neg = $&recovery_neg"
echo "recovery = $&recovery"

* kickback on TAP over five cycles
meas tran tap_max max v(tapa) from=100n to=200n
meas tran tap_min min v(tapa) from=100n to=200n
let kick_mv = max(tap_max - $tap_pos_v, $tap_pos_v - tap_min)*1e3
echo "kick_mv = $&kick_mv"

* supply current of copy a over five cycles
meas tran ipre avg i(vmpre) from=100n to=200n
meas tran ilat avg i(vmlat) from=100n to=200n
let ipre_ua = ipre*1e6
let icmp_ua = (ipre + ilat)*1e6
echo "ipre_ua = $&ipre_ua"
echo "icmp_ua = $&icmp_ua"
.endc
.end
