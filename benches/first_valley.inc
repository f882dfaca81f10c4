* Valley at the first burst after a slow decay
* The run stops 60 ns after the first burst starts; a burst that is on from the start counts as at once.
* A run that sees no burst prints VOUT at its end, which is then known to lie above the threshold.

.csparam tstop={tstop}
.csparam at_once={at_once}

.control
save v(vout) v(xdut.en)
stop when time > 2n when v(xdut.en) > 0.6
run
let last = length(time) - 1
let t_stop = time[last]
let vout_end_v = v(vout)[last]
echo "vout_end_v = $&vout_end_v"
let en_start = v(xdut.en)[0]
if t_stop < 0.999*tstop
if en_start > 0.6
* the burst was already on at the start, so the start lies below the threshold
  let vout_v = v(vout)[0]
  echo "vout_v = $&vout_v"
  echo "first_burst_ns = 0"
else
if t_stop < at_once
* a burst this early only shows that the start lies below the threshold, so the run ends here
  let vout_v = v(vout)[0]
  let first_burst_ns = 1e9*t_stop
  echo "vout_v = $&vout_v"
  echo "first_burst_ns = $&first_burst_ns"
else
  let t_until = t_stop + 60n
  delete all
  stop when time > $&t_until
  resume
  meas tran first_burst when v(xdut.en)=0.6 rise=1
  let window_end = first_burst + 60n
  meas tran valley min v(vout) from=0 to=$&window_end
  let vout_v = valley
  let first_burst_ns = 1e9*first_burst
  echo "vout_v = $&vout_v"
  echo "first_burst_ns = $&first_burst_ns"
end
end
else
  echo "no_burst = 1"
end
.endc
