Taiga-pump long regulated window, first interval against the whole
.include ../spice/taiga_pump.spice
.include closed_loop.inc
.include steady.inc
.include window.inc
.param iload=0 code=16 tstop={iload > 0 ? 6u : 24u} tsettle=0.2u

* first interval alone, as the first-valley search and noload take it, and the first three,
* as a 0.4 us trim point at 200 uA takes them
.control
meas tran second_burst when v(xdut.en)=0.6 rise=2 td=$&tsettle
meas tran fourth_burst when v(xdut.en)=0.6 rise=4 td=$&tsettle
meas tran first_valley min v(vout) from=$&first_burst to=$&second_burst
meas tran three_valley min v(vout) from=$&first_burst to=$&fourth_burst
meas tran first_pin avg supply_power from=$&first_burst to=$&second_burst
let first_pin_uw = 1e6*first_pin
let valley_shift_mv = 1000*(first_valley - valley)
let three_shift_mv = 1000*(three_valley - valley)
echo "first_valley_v = $&first_valley"
echo "first_pin_uw = $&first_pin_uw"
echo "valley_shift_mv = $&valley_shift_mv"
echo "three_shift_mv = $&three_shift_mv"
.endc
.end
