Taiga-pump highest pump node, no-load start-up then a 200 uA step
.include ../spice/taiga_pump.spice
.include closed_loop.inc
.param code=16 trelease=200n vdd_start=0 tstep=2.4u tstop=3u

* supply ramped from 0 V over 100 ns, reset released at 200 ns
vrst rstn_source 0 pwl(0 0 {trelease} 0 {trelease+150p} {vdd})
rrst rstn_source rstn 1k

* no load until the step, then 200 uA
.param iload=0
istep vout 0 pwl(0 0 {tstep} 0 {tstep+10n} 200u)


.tran 2n {tstop} uic

.control
save v(xdut.xcore.x1) v(xdut.xcore.y1) v(xdut.xcore.x2) v(xdut.xcore.y2) v(xdut.xcore.v1) v(vout)
run
meas tran x1_max max v(xdut.xcore.x1)
meas tran y1_max max v(xdut.xcore.y1)
meas tran x2_max max v(xdut.xcore.x2)
meas tran y2_max max v(xdut.xcore.y2)
meas tran v1_max max v(xdut.xcore.v1)
meas tran vout_max max v(vout)
let vmax_v = x1_max
if y1_max > vmax_v
  let vmax_v = y1_max
end
if x2_max > vmax_v
  let vmax_v = x2_max
end
if y2_max > vmax_v
  let vmax_v = y2_max
end
if v1_max > vmax_v
  let vmax_v = v1_max
end
echo "vmax_v = $&vmax_v"
.endc
.end
