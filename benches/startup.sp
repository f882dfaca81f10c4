Taiga-pump start-up from 0 V at 200 uA
.include ../spice/taiga_pump.spice
.include closed_loop.inc
.param iload=200u code=16 trelease=200n vdd_start=0 tstop=3u
.csparam trelease={trelease}
.csparam tstop={tstop}

* supply ramped from 0 V over 100 ns, reset released at 200 ns
vrst rstn_source 0 pwl(0 0 {trelease} 0 {trelease+150p} {vdd})
rrst rstn_source rstn 1k

* every node starts discharged

.tran 2n {tstop} uic

.control
save v(vout) v(xdut.xcore.x1) v(xdut.xcore.y1) v(xdut.xcore.x2) v(xdut.xcore.y2)
run

* settled valley over the last microsecond
let from_time = tstop - 1u
meas tran settled min v(vout) from=$&from_time to=$&tstop
let bound = 0.98*settled
meas tran reached when v(vout)=$&bound cross=last
let time_us = 1e6*(reached - trelease)

* lowest flying node over the whole start-up
meas tran x1_min min v(xdut.xcore.x1)
meas tran y1_min min v(xdut.xcore.y1)
meas tran x2_min min v(xdut.xcore.x2)
meas tran y2_min min v(xdut.xcore.y2)
let flying_min_v = x1_min
if y1_min < flying_min_v
  let flying_min_v = y1_min
end
if x2_min < flying_min_v
  let flying_min_v = x2_min
end
if y2_min < flying_min_v
  let flying_min_v = y2_min
end
echo "settled_v = $&settled"
echo "time_us = $&time_us"
echo "flying_min_v = $&flying_min_v"
.endc
.end
