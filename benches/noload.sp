Taiga-pump supply power with no load
.include ../spice/taiga_pump.spice
.include closed_loop.inc
.include steady.inc
.include window.inc
.param iload=0 code=16 tstop=12u tsettle=0.2u

.end
