Taiga-pump error before trim at 20 uA
.include ../spice/taiga_pump.spice
.include closed_loop.inc
.include steady.inc
.include window.inc
.param iload=20u code=16 tstop=1.5u tsettle=0.2u

.control
let err_pct = 100*(vout_v - 2.5)/2.5
echo "err_pct = $&err_pct"
.endc
.end
