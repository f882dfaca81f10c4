Taiga-pump reset while regulating at 200 uA
.include ../spice/taiga_pump.spice
.include closed_loop.inc
.param iload=200u code=16 treset=0.4u tlow=1u tstop=3.4u tprint=2n
.csparam treset={treset}
.csparam trelease={treset+tlow}
.csparam tstop={tstop}

* regulating from the start, reset held low for 1 us, then released
vrst rstn_source 0 pwl(0 {vdd} {treset} {vdd} {treset+150p} 0 {treset+tlow} 0 {treset+tlow+150p} {vdd})
rrst rstn_source rstn 1k

.include operating_point.inc

.tran {tprint} {tstop}

.control
save v(vout) i(vsup) v(xdut.en)
run

* valley before the reset
meas tran before_v min v(vout) from=0.1u to=$&treset

* charge returned into the supply: the largest fall of the charge drawn from it, over any interval
let drawn = integ(-i(vsup))
let most = drawn[0]
let returned = 0
let point = 0
let points = length(drawn)
while point < points
  if drawn[point] > most
    let most = drawn[point]
  end
  if most - drawn[point] > returned
    let returned = most - drawn[point]
  end
  let point = point + 1
end
let reset_return_pc = 1e12*returned

* back in regulation: the last time VOUT rises through 2% below the valley before the reset
let bound = 0.98*before_v
meas tran regained when v(vout)=$&bound rise=last
let reset_regain_us = 1e6*(regained - trelease)
echo "before_v = $&before_v"
echo "reset_return_pc = $&reset_return_pc"
echo "reset_regain_us = $&reset_regain_us"
.endc
.end
