Open-loop pump at VOUT 2.0 and 2.7 V

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdl 1
lsup vdl vdd 1n

* 50 MHz clock, rising edges at 0.3 ns + k 20 ns, pump enabled throughout
vclk sclk 0 pulse(0 {vdd} 0.3n 150p 150p 9.85n 20n)
rclk sclk clk 50
ren vdd en 1k

xclk vdd 0 clk en pha phb cka ckb ckc clkgen

* salatch clock input
cckc ckc 0 20f

* precharge off
vpre spre 0 0
rpre spre pre 50

* pump
xdrv vdd 0 pha phb cka ckb pre pla1 plb1 pla2 plb2 ga gan gb gbn preb cp_drv
xcore vdd 0 vout pre pla1 plb1 pla2 plb2 ga gan gb gbn preb cp_core

* estimated wires between the cells, as at the top
.include ../spice/core_wires.inc
xwires 0 pha phb cka ckb pla1 plb1 pla2 plb2 ga gan gb gbn preb core_wires

* output held through a small resistance
vhold vh 0 2.0
rhold vout vh 1

* threshold replicas at the switches' source-body voltages, gates ramped slowly
* because the pump has no DC operating point for a dc sweep
* stage-1 input NMOS, source on VDD, body on VSS
vrns rns 0 {vdd}
vrnd rnd 0 {vdd+0.05}
vrng rng 0 pwl(0 {vdd+0.2} 501n {vdd+1.7})
xrn rnd rng rns 0 sg13_hv_nmos w=20u l=0.45u ng=4
* PMOS switches, well on the source
vrps rps 0 2.0
vrpd rpd 0 1.95
vrpg rpg 0 pwl(0 1.8 501n 0.6)
xrp rpd rpg rps rps sg13_hv_pmos w=40u l=0.4u ng=4

* The flying, pair and well nodes have no DC path at -40 C, so the operating
* point needs a 10 GOhm shunt on every node (0.3 nA at 3 V).
.option rshunt=1e10

* start near the operating point
.ic v(xcore.v1)=1.5 v(xcore.x1)=1.2 v(xcore.y1)=1.6 v(xcore.x2)=2.0 v(xcore.y2)=1.5
.ic v(xcore.gix1)=2.6 v(xcore.giy1)=1.5 v(xcore.pa)=0.3 v(xcore.qa)=1.5 v(xcore.pb)=1.5 v(xcore.qb)=0.3
.ic v(xcore.oa)=0.8 v(xcore.ra)=2.0 v(xcore.ob)=2.0 v(xcore.rb)=0.8 v(xcore.pg)=2.0 v(xcore.pgn)=0

.save i(vsup) i(vhold) v(vdd) v(rns) v(rng) v(rpg) i(vrnd) i(vrpd)
.save v(xcore.x1) v(xcore.y1) v(xcore.x2) v(xcore.y2) v(xcore.v1) v(vout)
.save v(xcore.gix1) v(xcore.giy1) v(xcore.gox1) v(xcore.goy1) v(xcore.gix2) v(xcore.giy2)
.save v(xcore.gox2) v(xcore.goy2) v(xcore.wx1) v(xcore.wy1) v(xcore.wix2) v(xcore.wiy2)
.save v(xcore.wox2) v(xcore.woy2) v(xcore.oa) v(xcore.ob) v(xcore.ra) v(xcore.rb) v(pla2)
.save v(pha) v(phb)

.control
set num_threads=1

set run = 1
foreach vheld 2.0 2.7
  alter vhold dc = $vheld
  tran 20p 501n 0 100p

  * thresholds at 100 nA times W/L
  let idn = -i(vrnd)
  meas tran vgn find v(rng) when idn=4.444u
  meas tran vsn find v(rns) at=1n
  let vtn = vgn - vsn
  let idp = i(vrpd)
  meas tran vgp find v(rpg) when idp=10u
  let vtp = 2.0 - vgp
  set vtn = "$&vtn"
  set vtp = "$&vtp"

  * averages over the last ten whole cycles
  meas tran iout avg i(vhold) from=301n to=501n
  meas tran isup avg i(vsup) from=301n to=501n
  meas tran v1avg avg v(xcore.v1) from=301n to=501n
  meas tran vddavg avg v(vdd) from=301n to=501n
  let iout_ua = iout*1e6
  let iin_ua = -isup*1e6
  let eff = 100*$vheld*iout/(-isup*vddavg)

  * highest and lowest nodes in the window
  meas tran nmax1 max v(xcore.x2) from=301n to=501n
  meas tran nmax2 max v(xcore.y2) from=301n to=501n
  meas tran nmax3 max v(xcore.gix1) from=301n to=501n
  meas tran nmax4 max v(xcore.giy1) from=301n to=501n
  meas tran nmax5 max v(xcore.wox2) from=301n to=501n
  meas tran nmax6 max v(xcore.woy2) from=301n to=501n
  meas tran nmax7 max v(xcore.ra) from=301n to=501n
  meas tran nmax8 max v(xcore.rb) from=301n to=501n
  compose tops values $&nmax1 $&nmax2 $&nmax3 $&nmax4 $&nmax5 $&nmax6 $&nmax7 $&nmax8
  let top = vecmax(tops)
  meas tran nmin1 min v(xcore.x1) from=301n to=501n
  meas tran nmin2 min v(xcore.y1) from=301n to=501n
  meas tran nmin3 min v(xcore.x2) from=301n to=501n
  meas tran nmin4 min v(xcore.y2) from=301n to=501n
  compose bottoms values $&nmin1 $&nmin2 $&nmin3 $&nmin4
  let bottom = vecmin(bottoms)

  * forward bias of each switch terminal against its well
  let f1 = v(xcore.x1) - v(xcore.wx1)
  let f2 = v(xcore.y1) - v(xcore.wy1)
  let f3 = v(xcore.v1) - v(xcore.wx1)
  let f4 = v(xcore.v1) - v(xcore.wy1)
  let f5 = v(xcore.v1) - v(xcore.wix2)
  let f6 = v(xcore.v1) - v(xcore.wiy2)
  let f7 = v(xcore.x2) - v(xcore.wix2)
  let f8 = v(xcore.y2) - v(xcore.wiy2)
  let f9 = v(xcore.x2) - v(xcore.wox2)
  let f10 = v(xcore.y2) - v(xcore.woy2)
  let f11 = v(vout) - v(xcore.wox2)
  let f12 = v(vout) - v(xcore.woy2)
  meas tran fw1 max f1 from=301n to=501n
  meas tran fw2 max f2 from=301n to=501n
  meas tran fw3 max f3 from=301n to=501n
  meas tran fw4 max f4 from=301n to=501n
  meas tran fw5 max f5 from=301n to=501n
  meas tran fw6 max f6 from=301n to=501n
  meas tran fw7 max f7 from=301n to=501n
  meas tran fw8 max f8 from=301n to=501n
  meas tran fw9 max f9 from=301n to=501n
  meas tran fw10 max f10 from=301n to=501n
  meas tran fw11 max f11 from=301n to=501n
  meas tran fw12 max f12 from=301n to=501n
  compose fwds values $&fw1 $&fw2 $&fw3 $&fw4 $&fw5 $&fw6 $&fw7 $&fw8 $&fw9 $&fw10 $&fw11 $&fw12
  let fwd = vecmax(fwds)
  echo "forward by switch: out1 $&fw1 $&fw2 $&fw3 $&fw4 in2 $&fw5 $&fw6 $&fw7 $&fw8 out2 $&fw9 $&fw10 $&fw11 $&fw12"

  * end-of-transfer drive, 50 ps before the last falls of PHA and PHB
  let half = 0.5*v(vdd)[0]
  let ta_end = -1
  let tb_end = -1
  meas tran ta_end when v(pha)=$&half fall=last
  meas tran tb_end when v(phb)=$&half fall=last
  if ta_end < 470n or tb_end < 470n
    echo "error: no phase end found near the end of the run"
  end
  let ta = ta_end - 50p
  let tb = tb_end - 50p
  meas tran va1 find v(xcore.v1) at=$&ta
  meas tran vb1 find v(xcore.v1) at=$&tb
  meas tran ga1 find v(xcore.giy1) at=$&ta
  meas tran sa1 find v(xcore.y1) at=$&ta
  meas tran gb1 find v(xcore.gix1) at=$&tb
  meas tran sb1 find v(xcore.x1) at=$&tb
  let d1 = ga1 - sa1
  let d2 = gb1 - sb1
  compose drives values $&d1 $&d2
  let in1 = vecmin(drives) - $vtn
  meas tran ga2 find v(xcore.gox1) at=$&ta
  meas tran sa2 find v(xcore.x1) at=$&ta
  meas tran gb2 find v(xcore.goy1) at=$&tb
  meas tran sb2 find v(xcore.y1) at=$&tb
  let d1 = 0.5*(sa2 + va1 + abs(sa2 - va1)) - ga2
  let d2 = 0.5*(sb2 + vb1 + abs(sb2 - vb1)) - gb2
  compose drives values $&d1 $&d2
  let out1 = vecmin(drives) - $vtp
  meas tran ga3 find v(xcore.gix2) at=$&ta
  meas tran sa3 find v(xcore.x2) at=$&ta
  meas tran gb3 find v(xcore.giy2) at=$&tb
  meas tran sb3 find v(xcore.y2) at=$&tb
  let d1 = 0.5*(sa3 + va1 + abs(sa3 - va1)) - ga3
  let d2 = 0.5*(sb3 + vb1 + abs(sb3 - vb1)) - gb3
  compose drives values $&d1 $&d2
  let in2 = vecmin(drives) - $vtp
  meas tran ga4 find v(xcore.goy2) at=$&ta
  meas tran sa4 find v(xcore.y2) at=$&ta
  meas tran gb4 find v(xcore.gox2) at=$&tb
  meas tran sb4 find v(xcore.x2) at=$&tb
  let d1 = 0.5*(sa4 + $vheld + abs(sa4 - $vheld)) - ga4
  let d2 = 0.5*(sb4 + $vheld + abs(sb4 - $vheld)) - gb4
  compose drives values $&d1 $&d2
  let out2 = vecmin(drives) - $vtp
  echo "drive at end of transfer: in1 $&ga1 $&sa1 $&gb1 $&sb1 out1 $&ga2 $&sa2 $&gb2 $&sb2 in2 $&ga3 $&gb3 out2 $&ga4 $&sa4 $&gb4 $&sb4"

  * plate edges of a 16 pF branch, 10 to 90%
  let lo = 0.1*vddavg
  let hi = 0.9*vddavg
  meas tran pr1 when v(pla2)=lo rise=last
  meas tran pr2 when v(pla2)=hi rise=last
  meas tran pf1 when v(pla2)=hi fall=last
  meas tran pf2 when v(pla2)=lo fall=last
  let edge = 0.5*((pr2 - pr1) + (pf2 - pf1) + abs((pr2 - pr1) - (pf2 - pf1)))*1e9

  * reverse charge from VOUT into the pump in the dead time of each edge
  let irev = 0.5*(abs(i(vhold)) - i(vhold))
  let tpb_f = -1
  let tpa_r = -1
  let tpa_f = -1
  let tpb_r = -1
  meas tran tpb_f when v(phb)=$&half fall=1 td=460n
  meas tran tpa_r when v(pha)=$&half rise=1 td=$&tpb_f
  meas tran tpa_f when v(pha)=$&half fall=1 td=$&tpa_r
  meas tran tpb_r when v(phb)=$&half rise=1 td=$&tpa_f
  if tpb_f < 0 or tpa_r < 0 or tpa_f < 0 or tpb_r < 0
    echo "error: phase edges missing in the reverse-charge cycle"
  end
  let qa_end = tpa_r + 0.4n
  let qb_end = tpb_r + 0.4n
  let cycle_end = tpb_f + 20n
  meas tran qrev_a integ irev from=$&tpb_f to=$&qa_end
  meas tran qrev_b integ irev from=$&tpa_f to=$&qb_end
  meas tran qcyc integ i(vhold) from=$&tpb_f to=$&cycle_end
  let qrev = 50*(qrev_a + qrev_b + abs(qrev_a - qrev_b))/qcyc

  if $run = 1
    echo "vth_in1_v = $vtn"
    echo "vth_p_v = $vtp"
    echo "iout_2v0_ua = $&iout_ua"
    echo "iin_2v0_ua = $&iin_ua"
    echo "v1_2v0_v = $&v1avg"
    echo "eff_2v0_pct = $&eff"
    echo "vov_in1_v = $&in1"
    echo "vov_out1_v = $&out1"
    echo "vov_in2_v = $&in2"
    echo "vov_out2_v = $&out2"
    echo "qrev_2v0_pct = $&qrev"
    echo "plate_edge_ns = $&edge"
    set i20 = "$&iout_ua"
    set top1 = "$&top"
    set bottom1 = "$&bottom"
    set fwd1 = "$&fwd"
  else
    echo "iout_2v7_ua = $&iout_ua"
    echo "iin_2v7_ua = $&iin_ua"
    echo "v1_2v7_v = $&v1avg"
    echo "eff_2v7_pct = $&eff"
    echo "vov_in1_2v7_v = $&in1"
    echo "vov_out1_2v7_v = $&out1"
    echo "vov_in2_2v7_v = $&in2"
    echo "vov_out2_2v7_v = $&out2"
    echo "qrev_2v7_pct = $&qrev"
    set i27 = "$&iout_ua"
    set top2 = "$&top"
    set bottom2 = "$&bottom"
    set fwd2 = "$&fwd"
  end
  set run = 2
  destroy all
end

let rcp = 0.7e3/($i20 - $i27)
compose tops values $top1 $top2
let vmax = vecmax(tops)
compose bottoms values $bottom1 $bottom2
let vmin = vecmin(bottoms)
compose fwds values $fwd1 $fwd2
let vfwd = vecmax(fwds)
echo "rcp_kohm = $&rcp"
echo "vnode_max_v = $&vmax"
echo "vnode_min_v = $&vmin"
echo "vfwd_max_v = $&vfwd"
.endc
.end
