* Valley at the first burst after a slow decay

.control
save v(vout) v(xdut.en)
run
meas tran first_burst when v(xdut.en)=0.6 rise=1
let window_end = first_burst + 60n
meas tran valley min v(vout) from=0 to=$&window_end
let vout_v = valley
let first_burst_ns = 1e9*first_burst
echo "vout_v = $&vout_v"
echo "first_burst_ns = $&first_burst_ns"
.endc
