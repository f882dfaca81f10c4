Taiga-pump regulation at 200 uA
.include ../spice/taiga_pump.spice
.include closed_loop.inc
.include steady.inc
.include window.inc
.param iload=200u code=16 tstop=0.6u tsettle=0.15u
.end
