* Valley, ripple and efficiency between burst starts

.control
save v(vout) v(vdd) i(vsup) v(xdut.en) v(xdut.pha)
run

* window between two burst starts, so the decap ends where it began
meas tran first_burst when v(xdut.en)=0.6 rise=1 td=$&tsettle
meas tran last_burst when v(xdut.en)=0.6 rise=last
meas tran valley min v(vout) from=$&first_burst to=$&last_burst
meas tran peak max v(vout) from=$&first_burst to=$&last_burst
meas tran vout_avg avg v(vout) from=$&first_burst to=$&last_burst
let supply_power = -v(vdd)*i(vsup)
meas tran pin_w avg supply_power from=$&first_burst to=$&last_burst

* burst lengths, in pump cycles, from phase A's high time between burst starts
let phase_a = v(xdut.pha) gt 0.6
meas tran pulse_start when v(xdut.pha)=0.6 rise=1 td=$&first_burst
meas tran pulse_end when v(xdut.pha)=0.6 fall=1 td=$&pulse_start
let pulse = pulse_end - pulse_start
let rises = 1
let bursts_n = 0
let longest = 0
let shortest = 1000
let burst_start = first_burst
while burst_start < last_burst
  let rises = rises + 1
  meas tran next_start when v(xdut.en)=0.6 rise=$&rises
  if next_start > first_burst
    meas tran high_time integ phase_a from=$&burst_start to=$&next_start
    let length = floor(high_time/pulse + 0.5)
    let bursts_n = bursts_n + 1
    if length > longest
      let longest = length
    end
    if length < shortest
      let shortest = length
    end
    let burst_start = next_start
  end
end
echo "bursts_n = $&bursts_n"
echo "burst_longest = $&longest"
echo "burst_shortest = $&shortest"
let vout_v = valley
let ripple_mv = 1000*(peak - valley)
let efficiency_pct = 100*vout_avg*iload/pin_w
let pin_uw = 1e6*pin_w
let window_us = 1e6*(last_burst - first_burst)
echo "vout_v = $&vout_v"
echo "ripple_mv = $&ripple_mv"
echo "efficiency_pct = $&efficiency_pct"
echo "pin_uw = $&pin_uw"
echo "power_uw = $&pin_uw"
echo "window_us = $&window_us"
.endc
