Taiga-pump trim range at 20 uA
.include ../spice/taiga_pump.spice
.include closed_loop.inc
.param iload=20u code=16 tstop=1.5u

* reset released before the run
vrst rstn_source 0 {vdd}
rrst rstn_source rstn 1k

* operating point of the code under test
.include operating_point.inc

.tran 2n {tstop}

.control
save v(vout) v(xdut.en)
foreach code 16 0 31
  alterparam code=$code
  reset
  run
  meas tran first_burst when v(xdut.en)=0.6 rise=1 td=0.3u
  meas tran last_burst when v(xdut.en)=0.6 rise=last
  meas tran valley min v(vout) from=$&first_burst to=$&last_burst
  set valley_$code = "$&valley"
  echo "vout_code$code = $&valley"
  destroy
end
let up_pct = 100*($valley_31 - $valley_16)/$valley_16
let down_pct = 100*($valley_16 - $valley_0)/$valley_16
echo "up_pct = $&up_pct"
echo "down_pct = $&down_pct"
.endc
.end
