Taiga-pump start-up from 0 V at 200 uA
.include ../spice/taiga_pump.spice
.include closed_loop.inc
.param iload=200u code=16 trelease=200n vdd_start=0 tstop={trelease+6.5u}
.param target={vrefv/ratio} bound={0.98*target}
.csparam trelease={trelease}
.csparam bound={bound}

* supply ramped from 0 V over 100 ns, reset released at 200 ns
vrst rstn_source 0 pwl(0 0 {trelease} 0 {trelease+150p} {vdd})
rrst rstn_source rstn 1k

* Bench monitor, not part of the macro: a smooth flag for VOUT above 98% of target through a 100 ns RC.
* The run stops once the filtered flag passes 0.9, after about 230 ns within 2% with no dip below.
bmon above 0 v={0.5*(1+tanh((v(vout)-bound)/2m))}
rmon above held 100k
cmon held 0 1p

* every node starts discharged

.tran 2n {tstop} uic

.control
save v(vout) v(held) v(xdut.xcore.x1) v(xdut.xcore.y1) v(xdut.xcore.x2) v(xdut.xcore.y2)
stop when v(held) > 0.9
run

* last entry into the 2% band before the stop; no entry at all fails the measure and the bench
let held_end = v(held)[length(v(held))-1]
let end_time = time[length(time)-1]
let stopped_us = 1e6*end_time
if held_end < 0.9
  echo "VOUT did not hold within 2% of target by $&stopped_us us"
end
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
echo "bound_v = $&bound"
echo "stopped_us = $&stopped_us"
if held_end > 0.9
  echo "time_us = $&time_us"
end
echo "flying_min_v = $&flying_min_v"
.endc
.end
