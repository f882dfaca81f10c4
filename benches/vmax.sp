Taiga-pump highest pump node at the highest trim code, no-load start-up then a 200 uA step
.include ../spice/taiga_pump.spice
.include closed_loop.inc
.param code=31 trelease=200n vdd_start=0 tstep=2.4u tstop=3u

* supply ramped from 0 V over 100 ns, reset released at 200 ns
vrst rstn_source 0 pwl(0 0 {trelease} 0 {trelease+150p} {vdd})
rrst rstn_source rstn 1k

* no load until the step, then 200 uA
.param iload=0
istep vout 0 pwl(0 0 {tstep} 0 {tstep+10n} 200u)

* every node of cp_core and cp_drv is watched by the bench command (taiga.deck --highest)
.tran 2n {tstop} uic

.control
run
meas tran vout_max max v(vout)
.endc
.end
