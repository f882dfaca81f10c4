Comparator: preamp and StrongARM latch at 1 mV

* supply, with a sense source for each block of copy a
vsup vsrc 0 {vdd}
rsup vsrc vsl 1
lsup vsl vdd 1n
vmpre vdd vddpre 0
vmlat vdd vddlat 0

* reference with the on-chip decoupling of the top
vref vrsrc 0 0.9
rref vrsrc vref 10k
xcref vref 0 cap_cmim w=36.5u l=36.5u m=1

* comparator clock, high while the bench CLK is low, 50 ohm and 150 ps edges
vck cksrc 0 pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
rck cksrc ckc 50

* copy a: VREF - TAP = +1 mV, held decision starts at 0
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

* copy c: preamp DC gain, latch held in reset
vtapc tpsrcc 0 0.899
rtapc tpsrcc tapc 100k
ctapc tapc 0 50f
xprec vdd 0 vref tapc outpc outnc preamp
xlatc vdd 0 outpc outnc 0 decc salatch

* Start each copy from the opposite decision, so that the first sample must overturn it.
.ic v(deca)=0 v(decb)={vdd}

.save v(outpc) v(outnc) v(tapc) v(ckc) v(tapa) v(deca) v(decb) v(outpa) v(outna) v(vref) i(vmpre) i(vmlat)
.tran 0.05n 210n 0 0.1n

* first sample at 10 ns overturns the held state
.meas tran t_pos trig v(ckc) val='0.5*vdd' rise=1 targ v(deca) val='0.9*vdd' rise=1
.meas tran t_neg trig v(ckc) val='0.5*vdd' rise=1 targ v(decb) val='0.1*vdd' fall=1
.meas tran resolve_ns param='max(t_pos,t_neg)*1e9'

* decisions after ten cycles of kickback
.meas tran dec_pos_v find v(deca) at=205n
.meas tran dec_neg_v find v(decb) at=205n
.meas tran dec_pos param='dec_pos_v > 0.5*vdd ? 1 : 0'
.meas tran dec_neg param='dec_neg_v > 0.5*vdd ? 1 : 0'

* preamp DC gain, and its effective gain just before a sample with the kick still decaying
.meas tran vdc_out find par('v(outpc)-v(outnc)') at=205n
.meas tran vdc_in find par('v(vref)-v(tapc)') at=205n
.meas tran gain param='vdc_out/vdc_in'
.meas tran vd_out find par('v(outpa)-v(outna)') at=189.5n
.meas tran vd_in find par('v(vref)-v(tapa)') at=189.5n
.meas tran gain_sample param='vd_out/vd_in'

* kickback on TAP over five cycles
.meas tran tap_max max v(tapa) from=100n to=200n
.meas tran tap_min min v(tapa) from=100n to=200n
.meas tran kick_mv param='max(tap_max-0.899,0.899-tap_min)*1e3'

* supply current of copy a over five cycles
.meas tran ipre avg i(vmpre) from=100n to=200n
.meas tran ilat avg i(vmlat) from=100n to=200n
.meas tran ipre_ua param='ipre*1e6'
.meas tran icmp_ua param='(ipre+ilat)*1e6'
.end
